* Tolvern -- power_blocks: the converter's power from its 1.2 V supply, block by block (design bench)
*
* Design bench with no locked row (datasheet, section Power by block). It is the power bench
* (benches/power.sp: the macro on transistors, its sequencer as kit standard cells, one DC
* input at code centre 300, one whole conversion from the operating point) with the macro's
* top-level wiring copied from spice/tolvern_adc.spice into tolvern_adc_pb below, which is
* the same wiring with each block's VDD pin taken to a port of its own. The bench feeds every
* such port from the one supply node through a 0 V source, so each source's current is that
* block's supply current and nothing else changes: the blocks still share one supply, its
* 0.5 ohm and 1 nF, and Vipin still reads the whole macro's pin current.
* Figures (averages over conversion 0, 0.6 us to 4.6 us, of v(VDD) x i(source)):
*   p_mdac_core_uw   the MDAC core: OTA, its CMFB, switches and capacitor array
*   p_comparators_uw the two comparators (upper and lower), together
*   p_bias_uw        the bias block, including the OTA's reference current that it sources
*                    into IOTA from VDD (the OTA's own VDD pin carries its mirrored branches)
*   p_cmref_uw       the common-mode reference (VCM, VCMI, VCMO); its divider between VREFP
*                    and VREFN is fed by the bench's references, which the row leaves out
*   p_clkgen_uw      the clock generator, with the phases' load of every block it drives
*   p_swdrv_uw       the switch drivers, with the switch gates' load in the core and the
*                    comparators
*   p_sequencer_uw   the sequencer's kit cells, with the drivers' control inputs as load
*   p_sum_uw         the sum of the seven, and p_pin_uw the macro's whole VDD pin (Vipin);
*                    sum_err_pct, their difference in percent of the pin, shows that every
*                    block's VDD is read (0 but for rounding)
* and through benches/power_meas.ctl, as in the power bench: pconv_mw_0, code_0, power_mw
* (the same total as p_pin_uw), the reference currents, the clock source's power,
* valid_errors and unread_values.
* The currents between blocks on signal pins (IOTA, gate drive) are counted in the block
* whose VDD supplies them, as said above.
* Run time: that of the power bench; 624 CPU-s of ngspice analysis at tt (21,360 Newton
* iterations) on a shared machine, 2026-12-25. It runs at one corner while designing,
* outside CI (signoff sim CONFIG power_blocks --corner tt); its figures are in the datasheet.
.option klu cshunt=1e-16 reltol=1e-3

.include spice/tolvern_adc.spice
.include build/netlist/tolvern_seq_gl.spice

* Copy of tolvern_adc (spice/tolvern_adc.spice) with one VDD port a block; keep it in step
* with that file: every instance, pin and net as there, only the VDD nets differ.
.subckt tolvern_adc_pb VDD_CLK VDD_BIAS VDD_CM VDD_MDAC VDD_CMP VDD_DRV VDD_SEQ
+ VSS VINP VINN VREFP VREFN CLK RST_N
+ CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID
xclk VDD_CLK VSS CLK PH_A PH_A_N PH_Ae PH_Ae_N PH_B PH_B_N PH_Be PH_Be_N CK clkgen
xbias VDD_BIAS VSS IOTA bias
xcm VDD_CM VSS VREFP VREFN VCM VCMI VCMO cmref
xmdac VDD_MDAC VSS VINP VINN VREFP VREFN VCM VCMI VCMO IOTA OUTP OUTN
+ SUMP SUMN SUMN SUMP CMFB CMFB PH_A PH_A_N PH_B PH_B_N
+ A_TOP A_TOP_N A_VIN A_VIN_N A_BSO A_BSO_N A_BFO A_BFO_N A_CONN A_CONN_N A_DP A_DP_N
+ A_DN A_DN_N A_DZ A_DZ_N A_BFR A_BFR_N B_TOP B_TOP_N B_BSO B_BSO_N B_BSX B_BSX_N
+ B_BFO B_BFO_N B_CONN B_CONN_N B_DP B_DP_N B_DN B_DN_N B_DZ B_DZ_N B_BFR B_BFR_N
+ IDLE IDLE_N mdac_core
* the lower comparator's level-zero control is tied to VSS and VDD as in the macro; its VDD
* tie is the comparators' own supply, so it stays on the comparators' port
xcmph VDD_CMP VSS VINP VINN OUTP OUTN VREFP VREFN VCM C_TRKV C_TRKV_N C_TRKR C_TRKR_N
+ PH_Be PH_Be_N PH_B_N PH_B PH_A LZ LZ_N QHI QHIB comparator
xcmpl VDD_CMP VSS VINP VINN OUTP OUTN VREFN VREFP VCM C_TRKV C_TRKV_N C_TRKR C_TRKR_N
+ PH_Be PH_Be_N PH_B_N PH_B PH_A VSS VDD_CMP QLO QLOB comparator
xdrv VDD_DRV VSS CK PH_A PH_Ae PH_B PH_B_N PH_Be
+ a_top_b a_vin_b a_amp_b a_rst_b b_rst_b b_amp_b lz_b negb
+ a_top_a a_vin_a a_smp_a a_hold_a a_dec_a b_top_a b_smp_a b_smx_a b_hold_a b_dec_a idle_a lz_a
+ QHI QLO
+ A_TOP A_TOP_N A_VIN A_VIN_N A_BSO A_BSO_N A_BFO A_BFO_N A_CONN A_CONN_N A_DP A_DP_N
+ A_DN A_DN_N A_DZ A_DZ_N A_BFR A_BFR_N B_TOP B_TOP_N B_BSO B_BSO_N B_BSX B_BSX_N
+ B_BFO B_BFO_N B_CONN B_CONN_N B_DP B_DP_N B_DN B_DN_N B_DZ B_DZ_N B_BFR B_BFR_N
+ IDLE IDLE_N C_TRKV C_TRKV_N C_TRKR C_TRKR_N LZ LZ_N swdrv
xseq VDD_SEQ VSS PH_A RST_N QHI QLO
+ a_top_b a_vin_b a_amp_b a_rst_b b_rst_b b_amp_b lz_b negb
+ a_top_a a_vin_a a_smp_a a_hold_a a_dec_a b_top_a b_smp_a b_smx_a b_hold_a b_dec_a idle_a lz_a
+ CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID tolvern_seq
.ends tolvern_adc_pb

.param lsb={1.2/512}
.param cin=300
.param vin={-0.6+(cin+0.5)*lsb}
.csparam vddc={vdd}
.csparam tp0=0.6e-6 tconv=4e-6 npw=1 tvalid=0.3e-6

* supply as in the power bench: 0.5 ohm and 1 nF of decoupling; Vipin reads the pin's current
Vdd vdd_s 0 dc {vdd}
Rdd vdd_s vdd 0.5
Cdd vdd 0 1n
Vipin vdd vdd_m 0
* one 0 V source a block, + node on the pin side: i(Vb_*) is the current into that block
Vb_clk vdd_m vdd_clk 0
Vb_bias vdd_m vdd_bias 0
Vb_cm vdd_m vdd_cm 0
Vb_mdac vdd_m vdd_mdac 0
Vb_cmp vdd_m vdd_cmp 0
Vb_drv vdd_m vdd_drv 0
Vb_seq vdd_m vdd_seq 0

* references: a bench buffer of 10 ohm each, 0.9 V and 0.3 V
Vrp vrp_s 0 dc 0.9
Rrp vrp_s vrefp 10
Vrn vrn_s 0 dc 0.3
Rrn vrn_s vrefn 10

* input: differential about 0.6 V, each side behind 100 ohm
Vid vid 0 dc {vin}
Vicm vicm 0 dc 0.6
Bp vinp_s 0 v=v(vicm)+0.5*v(vid)
Bn vinn_s 0 v=v(vicm)-0.5*v(vid)
Rinp vinp_s vinp 100
Rinn vinn_s vinn 100

* clock and reset
Vclk clk_s 0 pulse(0 {vdd} 200n 0.5n 0.5n 199.5n 400n)
Rclk clk_s clk 50
Vrst rst_n 0 pwl(0 0 0.5u 0 0.501u {vdd})

Xadc vdd_clk vdd_bias vdd_cm vdd_mdac vdd_cmp vdd_drv vdd_seq 0 vinp vinn vrefp vrefn clk rst_n
+ code8 code7 code6 code5 code4 code3 code2 code1 code0 valid tolvern_adc_pb
* output pins loaded as by a pad-less on-chip consumer
Cl8 code8 0 20f
Cl7 code7 0 20f
Cl6 code6 0 20f
Cl5 code5 0 20f
Cl4 code4 0 20f
Cl3 code3 0 20f
Cl2 code2 0 20f
Cl1 code1 0 20f
Cl0 code0 0 20f
Clv valid 0 20f

.control
set noaskquit
save vdd_m i(vipin) i(vrp) i(vrn) i(vclk) clk_s valid
+ code8 code7 code6 code5 code4 code3 code2 code1 code0
+ i(vb_clk) i(vb_bias) i(vb_cm) i(vb_mdac) i(vb_cmp) i(vb_drv) i(vb_seq)
tran 10n 4.95u
rusage all
.endc
.include benches/power_meas.ctl
* Each block's average over the same window as power_mw; a measure that fails keeps its
* preset and is counted, and no block figure is printed unless all eight were read.
.control
let t1b = tp0 + npw*tconv
let bunread = 0
foreach src vb_mdac vb_cmp vb_bias vb_cm vb_clk vb_drv vb_seq vipin
  let pw_$src = -1e30
  let pbw = v(vdd_m)*i($src)
  meas tran pw_$src avg pbw from=$&tp0 to=$&t1b
  if pw_$src < -1e29
    let bunread = bunread + 1
  end
end
echo "block_unread = $&bunread"
if bunread = 0
  let p1 = pw_vb_mdac*1e6
  let p2 = pw_vb_cmp*1e6
  let p3 = pw_vb_bias*1e6
  let p4 = pw_vb_cm*1e6
  let p5 = pw_vb_clk*1e6
  let p6 = pw_vb_drv*1e6
  let p7 = pw_vb_seq*1e6
  let ppin = pw_vipin*1e6
  let psum = p1 + p2 + p3 + p4 + p5 + p6 + p7
  let serr = 100*(psum - ppin)/ppin
  echo "p_mdac_core_uw = $&p1"
  echo "p_comparators_uw = $&p2"
  echo "p_bias_uw = $&p3"
  echo "p_cmref_uw = $&p4"
  echo "p_clkgen_uw = $&p5"
  echo "p_swdrv_uw = $&p6"
  echo "p_sequencer_uw = $&p7"
  echo "p_sum_uw = $&psum"
  echo "p_pin_uw = $&ppin"
  echo "sum_err_pct = $&serr"
else
  echo "block figures not printed: $&bunread averages unread"
end
.endc
.end
