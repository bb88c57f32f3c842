* Tolvern -- mdac_core_wires: estimated wire loads of the MDAC core, for the converter's runs
* on the core's schematic (signoff/adc.toml). make inserts these lines into subcircuit
* mdac_core (spice/mdac_core.spice) to write build/netlist/mdac_core_est.spice. The drawn
* core's own sign-off (signoff/mdac_core.toml) takes its extraction instead, where OUT
* carries about 134 fF of wiring in all (34 fF of it to VSS) against the 30 fF here.
* Estimated wire loads (schematic only; the extracted layout replaces them): OUT runs to
* eight switches, the comparators and the CMFB (about 150 um of Metal2 at 0.2 fF/um); each
* summing node to four switches and the OTA's input pair (about 50 um); each capacitor
* bottom plate to its switches (about 30 um).
Cwire_outp OUTP VSS 30f
Cwire_outn OUTN VSS 30f
Cwire_sump SUMP VSS 10f
Cwire_sumn SUMN VSS 10f
Cwire_tap TAP VSS 5f
Cwire_tan TAN VSS 5f
Cwire_tbp TBP VSS 5f
Cwire_tbn TBN VSS 5f
Cwire_bsap BSAP VSS 6f
Cwire_bsan BSAN VSS 6f
Cwire_bfap BFAP VSS 6f
Cwire_bfan BFAN VSS 6f
Cwire_bsbp BSBP VSS 6f
Cwire_bsbn BSBN VSS 6f
Cwire_bfbp BFBP VSS 6f
Cwire_bfbn BFBN VSS 6f
