* Tolvern -- datasheet_adc cells: the cells a run simulated, typed for tests/datasheet.test
* The cells of bench dc_codes
* clkgen
.subckt clkgen A
.ends
* mdac_core
.subckt mdac_core A
.ends
