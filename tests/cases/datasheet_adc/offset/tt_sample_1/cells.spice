* Tolvern -- datasheet_adc cells: the cells a run simulated, typed for tests/datasheet.test
* The cells of bench offset
* mdac_core
.subckt mdac_core A
.ends
