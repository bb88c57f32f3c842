* Tolvern -- convert2: the whole converter on transistors converts two DC inputs (codes 64 and 447)
*
* The dc_codes set-up (benches/dc_codes.sp) cut to two conversions, the converter's shortest
* whole run, for the crossings (benches/crossings.toml, `make crossings`). The macro
* tolvern_adc with its sequencer in d_cosim; start from zero (uic), reset released at 1.7 us,
* conversion n samples its input until 4 n + 2.2 us, its code is read at 4 n + 6.1 us.
* Figures (benches/codes_meas.ctl): max_err_lsb (worst |code - ideal| over the two; the
* dc_codes row's limit is 1 LSB), valid_errors, unread_values, a "conversion n:" line each.
* Simulator options: those of the converter decks (dc_codes); trtol left at ngspice's 1.
.option reltol=1e-3 abstol=1e-10 vntol=1e-5 cshunt=1e-16

.include spice/tolvern_adc.spice
.include spice/tolvern_seq_cosim.spice

* the two ideal codes, code centres a quarter and three quarters up the range; c2 .. c9 are
* not read (nconv = 2)
.param c0=64 c1=447
.csparam c0={c0} c1={c1} c2=0 c3=0 c4=0 c5=0 c6=0 c7=0 c8=0 c9=0
.param lsb={1.2/512}
.param vin0={-0.6+(c0+0.5)*lsb} vin1={-0.6+(c1+0.5)*lsb}
.csparam vddc={vdd}
.csparam nconv=2 tread0=6.1e-6 tconv=4e-6

* supply: 0.5 ohm and 1 nF of decoupling at the macro's pins
Vdd vdd_s 0 {vdd}
Rdd vdd_s vdd 0.5
Cdd vdd 0 1n

* references: a bench buffer of 10 ohm each, 0.9 V and 0.3 V
Vrp vrp_s 0 0.9
Rrp vrp_s vrefp 10
Vrn vrn_s 0 0.3
Rrn vrn_s vrefn 10

* input: differential about 0.6 V, each side behind 100 ohm; input 1 from 2.3 us (5 ns edge)
Vid vid 0 pwl(0 {vin0} 2.3u {vin0} 2.305u {vin1})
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
* the second code's VALID is checked again one cycle after its reading (10.5 us)
tran 10n 10.6u uic
rusage all
.endc
.include benches/codes_meas.ctl
.end
