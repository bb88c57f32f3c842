* Tolvern -- tolvern_adc: the converter macro (9-bit RSD cyclic ADC, 250 kS/s), hand-written
* Ports: VDD VSS VINP VINN VREFP VREFN CLK RST_N CODE8 .. CODE0 VALID.
* The sequencer (subcircuit tolvern_seq) is defined apart: its d_cosim view in
* spice/tolvern_seq_cosim.spice, or its gate-level netlist of kit cells; the deck includes one.
.subckt tolvern_adc VDD VSS VINP VINN VREFP VREFN CLK RST_N
+ CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID
* clock phases; CK (CLK buffered) confines the drivers' B-to-A bridges to the gap after phase B
xclk VDD VSS CLK PH_A PH_A_N PH_Ae PH_Ae_N PH_B PH_B_N PH_Be PH_Be_N CK clkgen
* references
xbias VDD VSS IOTA bias
xcm VDD VSS VREFP VREFN VCM VCMI VCMO cmref
* MDAC core; its loop-break pairs joined: SUMP = OTA_INN, SUMN = OTA_INP, CMS = CMC
xmdac VDD VSS VINP VINN VREFP VREFN VCM VCMI VCMO IOTA OUTP OUTN
+ SUMP SUMN SUMN SUMP CMFB CMFB PH_A PH_A_N PH_B PH_B_N
+ A_TOP A_TOP_N A_VIN A_VIN_N A_BSO A_BSO_N A_BFO A_BFO_N A_CONN A_CONN_N A_DP A_DP_N
+ A_DN A_DN_N A_DZ A_DZ_N A_BFR A_BFR_N B_TOP B_TOP_N B_BSO B_BSO_N B_BSX B_BSX_N
+ B_BFO B_BFO_N B_CONN B_CONN_N B_DP B_DP_N B_DN B_DN_N B_DZ B_DZ_N B_BFR B_BFR_N
+ IDLE IDLE_N mdac_core
* comparators: upper at +Vref/4 (level zero for b9), lower at -Vref/4 (references swapped);
* LAT is high from the end of phase B (PH_B_N): they redistribute their capacitors over the
* non-overlap gap, after the top plates opened on PH_Be, and fire on phase A (CLKS), about 5 ns
* later; no delay chain of their own (its slow edge stopped the transient)
* At the end of phase B the input capacitors' bottom plates meet VCM while the tracking
* switches, gated by PH_B through the switch drivers, are still opening: the top plates are
* already open (PH_Be), so the held charge is kept, but OUT and VIN see that load for the
* drivers' delay. Not measured yet; the codes at three corners are the only check so far.
xcmph VDD VSS VINP VINN OUTP OUTN VREFP VREFN VCM C_TRKV C_TRKV_N C_TRKR C_TRKR_N
+ PH_Be PH_Be_N PH_B_N PH_B PH_A LZ LZ_N QHI QHIB comparator
xcmpl VDD VSS VINP VINN OUTP OUTN VREFN VREFP VCM C_TRKV C_TRKV_N C_TRKR C_TRKR_N
+ PH_Be PH_Be_N PH_B_N PH_B PH_A VSS VDD QLO QLOB comparator
* switch drivers
xdrv VDD VSS CK PH_A PH_Ae PH_B PH_B_N PH_Be
+ a_top_b a_vin_b a_amp_b a_rst_b b_rst_b b_amp_b lz_b negb
+ a_top_a a_vin_a a_smp_a a_hold_a a_dec_a b_top_a b_smp_a b_smx_a b_hold_a b_dec_a idle_a lz_a
+ QHI QLO
+ A_TOP A_TOP_N A_VIN A_VIN_N A_BSO A_BSO_N A_BFO A_BFO_N A_CONN A_CONN_N A_DP A_DP_N
+ A_DN A_DN_N A_DZ A_DZ_N A_BFR A_BFR_N B_TOP B_TOP_N B_BSO B_BSO_N B_BSX B_BSX_N
+ B_BFO B_BFO_N B_CONN B_CONN_N B_DP B_DP_N B_DN B_DN_N B_DZ B_DZ_N B_BFR B_BFR_N
+ IDLE IDLE_N C_TRKV C_TRKV_N C_TRKR C_TRKR_N LZ LZ_N swdrv
* sequencer, clocked by phase A
xseq VDD VSS PH_A RST_N QHI QLO
+ a_top_b a_vin_b a_amp_b a_rst_b b_rst_b b_amp_b lz_b negb
+ a_top_a a_vin_a a_smp_a a_hold_a a_dec_a b_top_a b_smp_a b_smx_a b_hold_a b_dec_a idle_a lz_a
+ CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID tolvern_seq
.ends tolvern_adc
