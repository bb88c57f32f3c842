# Tolvern -- synth: maps the sequencer (rtl/tolvern_seq.sv) to the kit's standard cells at
# typical (1.2 V, 25 C) and writes the gate-level netlist build/rtl/tolvern_seq_gl.v, module
# tolvern_seq_gl (named apart from the RTL so that both can run in one Icarus simulation;
# the SPICE view that rtl/gl2spice.tcl types out from it is subcircuit tolvern_seq again).
# Usage, from the project's root: yosys -c rtl/synth.tcl   (PDK_ROOT names the kit's folder)
#
# The netlist is made to be simulated on transistors inside the whole converter, where each
# kit MOS costs time at every step, so it is mapped for area (transistors) alone: no clock,
# no timing-driven buffering, and a small cell set. Its timing at 2.5 MHz (200 ns a phase)
# is far from critical; the OpenROAD flow of the sequencer times its own netlist.
yosys -import

if {![info exists ::env(PDK_ROOT)] || ![file isdirectory $::env(PDK_ROOT)/ihp-sg13g2]} {
    puts stderr "synth.tcl: PDK_ROOT must name the folder that holds ihp-sg13g2"
    exit 2
}
set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/rtl/tolvern_seq_gl.v

# Cells the mapping may not use: the kit flow's own exclusions (sg13g2_lgcp_1, sg13g2_sighold,
# sg13g2_slgcp_1, sg13g2_dfrbp_2), the scan and set-reset flip-flops (larger, pins unused),
# the latches (the RTL has none), delay, tri-state and clock-gating cells, every drive above
# _1 (the loads are a few gate inputs and 20 fF at the code pins), and the non-inverting
# gates and multiplexers, which are an inverting gate and an inverter in one (abc then finds
# fewer transistors: 2994 against 3222 with them, 1568 of them in the 49 flip-flops).
set dont_use {
    sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1
    sg13g2_sdfbbp_1 sg13g2_sdfrbp_* sg13g2_sdfrbpq_* sg13g2_dl*
    sg13g2_ebufn_* sg13g2_einvn_* sg13g2_antennanp sg13g2_decap_* sg13g2_fill_*
    *_2 *_4 *_8 *_16
    sg13g2_and* sg13g2_or* sg13g2_a21o_1 sg13g2_mux*
}
set du {}
foreach c $dont_use { lappend du -dont_use $c }

# the cells as black boxes with their pins' directions, for the checks
read_liberty -lib $lib
read_slang rtl/tolvern_seq.sv --top tolvern_seq
hierarchy -check -top tolvern_seq
synth -top tolvern_seq -flatten
# Flip-flops: the kit's have an active-low reset to 0 only (sg13g2_dfrbpq_1, sg13g2_dfrbp_1
# with its Q_N); a register reset to 1 is stored inverted, and the negative-edge registers
# share one clock inverter.
dfflibmap -liberty $lib {*}$du
opt -purge
# abc for area: its resyn2 rewriting, then choice computation and the area mapper
abc -liberty $lib {*}$du -script "+strash;ifraig;scorr;dc2;strash;balance;rewrite;refactor;balance;rewrite;rewrite,-z;balance;refactor,-z;rewrite,-z;balance;dch,-f;amap;topo"
opt_clean -purge
# Registers that yosys merged (equal inputs) drive more than one port: a port joined to
# another net gets a buffer, so that each port is a net of its own in the SPICE view.
insbuf -buf sg13g2_buf_1 A X
# constants from tie cells
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert
yosys rename tolvern_seq tolvern_seq_gl
file mkdir [file dirname $out]
tee -o [file rootname $out].stat stat -liberty $lib
write_verilog -noattr -noexpr -nohex -nodec $out
