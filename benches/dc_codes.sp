* Tolvern -- dc_codes: the whole converter on transistors converts ten DC inputs
*
* The macro tolvern_adc with its sequencer in d_cosim; ten conversions back to back, one input
* each (tests/cases/dc_codes_inputs.spice, code centres across full scale). Prints the
* figures of benches/codes_meas.ctl: max_err_lsb (rows convert_tt and dc_codes),
* valid_errors, unread_values and a "conversion n:" line for each input.
* Timing: from zero (uic) with supply, references and input at their values (the supply pin
* charges through 0.5 ohm in about 2 ns; a 200 ns supply ramp stopped ngspice while the logic
* passed through subthreshold levels, and the start-up bench covers ramps); CLK 2.5 MHz, 0.5 ns
* edges behind 50 ohm, phase A = CLK high, first rising edge at 200 ns; RST_N released at
* 1.7 us; conversion n starts at 1.8 + 4 n us and samples until 2.2 + 4 n us; input n is
* applied at 4 (n - 1) + 2.3 us (5 ns edge); code n is read at 4 n + 6.1 us (VALID high).
* Options: gear (configuration), reltol 1e-3 (1e-4 doubles the points), abstol 0.1 nA
* (0.08 mV on 250 fF over a phase), vntol 10 uV (under 1/200 LSB), cshunt 0.1 fF. ngspice's
* trtol stays at 1 (it lowers it from 7 when XSPICE devices are present): with 7 (1.77 times
* fewer Newton iterations) the runs stopped at ss_cold, ff_hot and tt (Tolvern design
* failures, Whole converter).
.option reltol=1e-3 abstol=1e-10 vntol=1e-5 cshunt=1e-16

.include spice/tolvern_adc.spice
.include spice/tolvern_seq_cosim.spice
.include tests/cases/dc_codes_inputs.spice

.param lsb={1.2/512}
.param vin0={-0.6+(c0+0.5)*lsb} vin1={-0.6+(c1+0.5)*lsb} vin2={-0.6+(c2+0.5)*lsb}
.param vin3={-0.6+(c3+0.5)*lsb} vin4={-0.6+(c4+0.5)*lsb} vin5={-0.6+(c5+0.5)*lsb}
.param vin6={-0.6+(c6+0.5)*lsb} vin7={-0.6+(c7+0.5)*lsb} vin8={-0.6+(c8+0.5)*lsb}
.param vin9={-0.6+(c9+0.5)*lsb}
.csparam vddc={vdd}
.csparam nconv=10 tread0=6.1e-6 tconv=4e-6

* supply: 0.5 ohm and 1 nF of decoupling at the macro's pins
Vdd vdd_s 0 {vdd}
Rdd vdd_s vdd 0.5
Cdd vdd 0 1n

* references: a bench buffer of 10 ohm each, 0.9 V and 0.3 V
Vrp vrp_s 0 0.9
Rrp vrp_s vrefp 10
Vrn vrn_s 0 0.3
Rrn vrn_s vrefn 10

* input: differential about 0.6 V, each side behind 100 ohm; steps of 5 ns
Vid vid 0 pwl(0 {vin0} 2.3u {vin0} 2.305u {vin1} 6.3u {vin1} 6.305u {vin2}
+ 10.3u {vin2} 10.305u {vin3} 14.3u {vin3} 14.305u {vin4} 18.3u {vin4} 18.305u {vin5}
+ 22.3u {vin5} 22.305u {vin6} 26.3u {vin6} 26.305u {vin7} 30.3u {vin7} 30.305u {vin8}
+ 34.3u {vin8} 34.305u {vin9})
Vicm vicm 0 0.6
Bp vinp_s 0 v=v(vicm)+0.5*v(vid)
Bn vinn_s 0 v=v(vicm)-0.5*v(vid)
Rinp vinp_s vinp 100
Rinn vinn_s vinn 100

* clock and reset
Vclk clk_s 0 pulse(0 {vdd} 200n 0.5n 0.5n 199.5n 400n)
Rclk clk_s clk 50
Vrst rst_n 0 pwl(0 0 1.7u 0 1.701u {vdd})

Xadc vdd 0 vinp vinn vrefp vrefn clk rst_n
+ code8 code7 code6 code5 code4 code3 code2 code1 code0 valid tolvern_adc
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
save code8 code7 code6 code5 code4 code3 code2 code1 code0 valid xadc.outp xadc.outn
tran 10n 42.6u uic
rusage all
.endc
.include benches/codes_meas.ctl
.end
