* Tolvern -- datasheet_adc cells: the cells a run simulated, typed for tests/datasheet.test
* The cells of bench loop
* bias
.subckt bias A
.ends
* mdac_core, extracted by the project
* mdac_core
.subckt mdac_core A
.ends
