* Tolvern -- mdac_gain_drawn: the gain bench (benches/mdac_gain.sp) on the drawn MDAC core
* The drawn core's configuration (signoff/mdac_core.toml) lists the core alone, so the row
* mdac_gain_drawn judges its extraction; the bias block and cmref feed it here from their
* schematics (build/netlist, make netlists), as they do in the converter's configuration,
* where they are listed cells. Figures: those of benches/mdac_gain.sp.
.include build/netlist/bias.spice
.include build/netlist/cmref.spice
.include benches/mdac_gain.sp
