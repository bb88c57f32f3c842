* Tolvern -- offset_sample: one mismatch sample of the converter's offset, three conversions
* Written out by benches/offset.tcl with @HEADER@ (the corner's models, seed, options),
* @NETLIST@ (leaf cells), @ADC@ (spice/tolvern_adc.spice) and @SEQ@ (the sequencer's d_cosim
* view) replaced. One transient: conversion 1 converts 0 V; the run pauses once its code is
* out, sets the inputs of conversions 2 and 3 to -e + 0.1 and -e - 0.1 LSB from the residue
* reading e, and resumes. It prints "off_NAME = value" lines for the bench, which checks
* them and recomputes e (benches/residue.tcl); none is a figure of the row. A measure that
* fails keeps its preset of -1, which the bench refuses.
*
* Timing, from tconv0 (the rising CLK edge that starts cycle 0 of conversion 1; conversion
* k starts at tconv0 + 4 (k - 1) us; cycle i at + 0.4 i us, its phase B from + 0.2 us):
*   r8   OUT at the end of 8B, + 3.599 us (set B amplified r8 in 8B, so OUT = +r8)
*   b9   QHI in 9A, + 3.75 us (latched at the 9A edge, level zero; the sequencer reads it
*        at the end of 9A)
*   code pins at + 4.1 us, in 0A of the next conversion (code and VALID change at + 4.0 us)
*   pin  v(vinp) - v(vinn) at + 0.39 us, 10 ns before the sampling edge that ends 0B
.include @HEADER@
* the converter decks' options (benches/dc_codes.sp)
.option reltol=1e-3 abstol=1e-10 vntol=1e-5 cshunt=1e-16
.include @NETLIST@
.include @ADC@
.include @SEQ@

* reset at 1.3 us: in a run at tt without mismatch (one-conversion deck, reset at 1.7 us)
* the bias had settled by 0.5 us and VCMO was 0.84 mV from final at 1.3 us (0.2 us time
* constant), a common-mode error only
.param trst=1.3u
.param tconv0={trst+100n}
.csparam vddc={vdd}
.csparam vref=0.6
.csparam tc0={tconv0}
.csparam tr8_1={tconv0+3.599u}
.csparam tr8_2={tconv0+7.599u}
.csparam tr8_3={tconv0+11.599u}
.csparam tb9_1={tconv0+3.75u}
.csparam tb9_2={tconv0+7.75u}
.csparam tb9_3={tconv0+11.75u}
.csparam tread1={tconv0+4.1u}
.csparam tread2={tconv0+8.1u}
.csparam tread3={tconv0+12.1u}
.csparam tsamp1={tconv0+0.39u}
.csparam tsamp2={tconv0+4.39u}
.csparam tsamp3={tconv0+8.39u}
* the pause, just after conversion 1's code is read
.csparam tpause={tconv0+4.101u}
* input steps (5 ns edges) 100 ns or more from any clock edge: conversion 2's in 0A,
* 245 ns before its sampling edge (track RC settles to 0.01% in 60 ns); conversion 3's in
* 5A of conversion 2, with the input switches open, 1.7 us before it is tracked
.csparam te2={tconv0+4.15u}
.csparam te2e={tconv0+4.155u}
.csparam te3={tconv0+6.1u}
.csparam te3e={tconv0+6.105u}
* after VALID's third fall (about + 12.4 us)
.csparam tstop={tconv0+12.45u}

* supply: 0.5 ohm and 1 nF of decoupling at the macro's pins
Vdd vdd_s 0 {vdd}
Rdd vdd_s vdd 0.5
Cdd vdd 0 1n

* references: a bench buffer of 10 ohm each, 0.9 V and 0.3 V
Vrp vrp_s 0 0.9
Rrp vrp_s vrefp 10
Vrn vrn_s 0 0.3
Rrn vrn_s vrefn 10

* input: differential about 0.6 V, each side behind 100 ohm. vid carries the input in LSB
* (1 V on vid = 1 LSB: the altered levels go in with 6 decimals, so 1e-6 LSB); 0 V until the
* control block sets the levels at te2 and te3 (the points are here to be breakpoints)
Vid vid 0 pwl(0 0 {tconv0+4.15u} 0 {tconv0+4.155u} 0 {tconv0+6.1u} 0 {tconv0+6.105u} 0)
Vicm vicm 0 0.6
Bp vinp_s 0 v=v(vicm)+0.5*v(vid)*{1.2/512}
Bn vinn_s 0 v=v(vicm)-0.5*v(vid)*{1.2/512}
Rinp vinp_s vinp 100
Rinn vinn_s vinn 100

* clock and reset (first rising CLK edge at 200 ns)
Vclk clk_s 0 pulse(0 {vdd} 200n 0.5n 0.5n 199.5n 400n)
Rclk clk_s clk 50
Vrst rst_n 0 pwl(0 0 {trst} 0 {trst+1n} {vdd})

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
* analog values go out by print (10 digits); echo gives 6
set numdgt=10
save code8 code7 code6 code5 code4 code3 code2 code1 code0 valid vinp vinn
+ xadc.outp xadc.outn xadc.qhi
let thr = vddc/2
let off_tconv0 = tc0
let off_tstop = tstop
let off_te2 = te2
print off_tconv0 off_tstop off_te2

* conversion 1 (0 V), until its code is out
stop when time > $&tpause
tran 10n $&tstop uic
let off_tpause = time[length(time)-1]
print off_tpause
* its code as the deck reads it (the bench reads the pins again, with a rail check)
let cd1 = 0
foreach node code8 code7 code6 code5 code4 code3 code2 code1 code0
  let vb = -1
  meas tran vb find v($node) at=$&tread1
  let cd1 = 2*cd1 + (vb gt thr)
end
let vq = -1
meas tran vq find v(xadc.qhi) at=$&tb9_1
let vop = -1
let von = -1
meas tran vop find v(xadc.outp) at=$&tr8_1
meas tran von find v(xadc.outn) at=$&tr8_1
* the reading of 0 V and the inputs of conversions 2 and 3
let b9 = vq gt thr
let off_e_deck = cd1 - 256 + b9 - (vop - von)/vref
let off_vin2_lsb = -off_e_deck + 0.1
let off_vin3_lsb = -off_e_deck - 0.1
print off_e_deck off_vin2_lsb off_vin3_lsb
let v2 = off_vin2_lsb
let v3 = off_vin3_lsb
alter @vid[pwl] = [ 0 0 $&te2 0 $&te2e $&v2 $&te3 $&v2 $&te3e $&v3 ]

* conversions 2 and 3: the same transient, resumed (the stop removed)
delete all
resume
rusage all
let off_tend = time[length(time)-1]
print off_tend
* each conversion's pins at its reading, b9, r8, and its input at its sampling edge
foreach k 1 2 3
  let trd = tread{$k}
  let tb9 = tb9_{$k}
  let tr8 = tr8_{$k}
  let tsm = tsamp{$k}
  foreach node code8 code7 code6 code5 code4 code3 code2 code1 code0 valid
    let vb = -1
    meas tran vb find v($node) at=$&trd
    let off_c{$k}_$node = vb
    print off_c{$k}_$node
  end
  let vb = -1
  meas tran vb find v(xadc.qhi) at=$&tb9
  let off_c{$k}_qhi = vb
  let vp = -1
  let vn = -1
  meas tran vp find v(xadc.outp) at=$&tr8
  meas tran vn find v(xadc.outn) at=$&tr8
  let off_c{$k}_outp = vp
  let off_c{$k}_outn = vn
  let vp = -1
  let vn = -1
  meas tran vp find v(vinp) at=$&tsm
  meas tran vn find v(vinn) at=$&tsm
  let off_c{$k}_pin_v = vp - vn
  print off_c{$k}_qhi off_c{$k}_outp off_c{$k}_outn off_c{$k}_pin_v
end
* VALID's edges over the whole run, counted on the saved points (no measure can fail;
* mean times length is a count to within rounding, hence the floor of count + 0.5)
let vh = v(valid) gt thr
let np = length(vh)
let dv = vh[1,np-1] - vh[0,np-2]
let off_valid_rises = floor(mean(dv gt 0)*length(dv) + 0.5)
let off_valid_falls = floor(mean(dv lt 0)*length(dv) + 0.5)
print off_valid_rises off_valid_falls
let tr1 = -1
let tr2 = -1
let tr3 = -1
let tf1 = -1
let tf2 = -1
let tf3 = -1
if off_valid_rises = 3 & off_valid_falls = 3
  meas tran tr1 when v(valid)=$&thr rise=1
  meas tran tr2 when v(valid)=$&thr rise=2
  meas tran tr3 when v(valid)=$&thr rise=3
  meas tran tf1 when v(valid)=$&thr fall=1
  meas tran tf2 when v(valid)=$&thr fall=2
  meas tran tf3 when v(valid)=$&thr fall=3
end
let off_valid_rise1 = tr1
let off_valid_rise2 = tr2
let off_valid_rise3 = tr3
let off_valid_fall1 = tf1
let off_valid_fall2 = tf2
let off_valid_fall3 = tf3
let off_done = 1
print off_valid_rise1 off_valid_rise2 off_valid_rise3
print off_valid_fall1 off_valid_fall2 off_valid_fall3
print off_done
.endc
.end
