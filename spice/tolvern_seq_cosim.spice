* Tolvern -- tolvern_seq, d_cosim view (hand-written): the SystemVerilog sequencer compiled
* by Icarus (build/rtl/tolvern_seq.vvp, from rtl/tolvern_seq.sv and
* rtl/tolvern_seq_cosim.sv) runs inside ngspice. Bridges: inputs read at half the supply;
* outputs are driven rail to rail with 0.2 ns edges into the transistor-level switch drivers
* and the output pins, 0.3 ns after the clock edge (d_cosim delay, about a kit flip-flop's
* clock-to-output at tt; with the default 1 ns one whole-converter run stopped on 'timestep
* too small' at a comparator decision, with 0.3 ns the same run passed). The d_cosim vectors
* list their most significant bit first.
.subckt tolvern_seq VDD VSS CLK RST_N CMP_HI CMP_LO
+ a_top_b a_vin_b a_amp_b a_rst_b b_rst_b b_amp_b lz_b negb
+ a_top_a a_vin_a a_smp_a a_hold_a a_dec_a b_top_a b_smp_a b_smx_a b_hold_a b_dec_a idle_a lz_a
+ CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID
ain [CMP_LO CMP_HI RST_N CLK] [dlo dhi drst dclk] seq_in
.model seq_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=0.2n fall_delay=0.2n
aseq [dlo dhi drst dclk]
+ [dvalid dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0
+  dlz_a didle_a db_dec_a db_hold_a db_smx_a db_smp_a db_top_a da_dec_a da_hold_a da_smp_a
+  da_vin_a da_top_a dnegb dlz_b db_amp_b db_rst_b da_rst_b da_amp_b da_vin_b da_top_b] seq_sim
.model seq_sim d_cosim delay=0.3n simulation="ivlng" sim_args=["$ROOT/build/rtl/tolvern_seq.vvp"]
aout [dvalid dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0
+  dlz_a didle_a db_dec_a db_hold_a db_smx_a db_smp_a db_top_a da_dec_a da_hold_a da_smp_a
+  da_vin_a da_top_a dnegb dlz_b db_amp_b db_rst_b da_rst_b da_amp_b da_vin_b da_top_b]
+ [VALID CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+  lz_a idle_a b_dec_a b_hold_a b_smx_a b_smp_a b_top_a a_dec_a a_hold_a a_smp_a
+  a_vin_a a_top_a negb lz_b b_amp_b b_rst_b a_rst_b a_amp_b a_vin_b a_top_b] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=0.2n t_fall=0.2n
.ends tolvern_seq
