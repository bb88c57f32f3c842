* Tolvern -- dc_edges: the whole converter converts ten inputs off the code centres
*
* Design bench, no locked row (Design review of the Tolvern plan, R12 and R18). The converter
* set-up of dc_codes (supply, references and input behind their real impedances, real
* edges, the sequencer in d_cosim); ten conversions back to back: a quarter LSB either side
* of the transitions 63/64, 255/256, 319/320 (+Vref/4 at the input, the first cycle's upper
* level) and 447/448, then the over-range inputs -0.62 V and +0.62 V. The transition
* between codes c-1 and c lies at -0.6 V + c LSB, c - 256 LSB from 0 V (1 LSB = 1.2 V/512).
* Prints the figures of benches/codes_meas.ctl (max_err_lsb against the ideal codes below)
* and, for each conversion N = 0..9, one line
*     residue N: vin_lsb = X code = C b9 = B r8_v = R
* X the input in LSB from 0 V as applied, C the code read, B the upper comparator's decision
* at level zero in 9A (QHI at tconv + 3.75 us, the sequencer's b9), R the final residue
* v(xadc.outp) - v(xadc.outn) in volts at the end of 8B (tconv + 3.599 us, 1 ns before the
* CLK edge that ends 8B); tconv = 1.8 us + 4 N us is the conversion's first rising CLK edge
* (cycle 0). A value that could not be read is printed as "unread" (no number).
*
* Timing as dc_codes: RST_N released at 1.7 us; input n applied at 4 (n - 1) + 2.3 us (5 ns
* edge, in cycle 1A of the conversion before), sampled until 4 n + 2.2 us; code n read at
* 4 n + 6.1 us (0B of conversion n + 1, VALID high).
.option reltol=1e-3 abstol=1e-10 vntol=1e-5 cshunt=1e-16

.include spice/tolvern_adc.spice
.include spice/tolvern_seq_cosim.spice

.param lsb={1.2/512}
* inputs in LSB from 0 V, in conversion order; over-range: 0.62 V / LSB = 264.5333 LSB
.param x0=-192.25 x1=-191.75 x2=-0.25 x3=0.25 x4=63.75 x5=64.25
.param x6=191.75 x7=192.25 x8={-0.62/lsb} x9={0.62/lsb}
.param vin0={x0*lsb} vin1={x1*lsb} vin2={x2*lsb} vin3={x3*lsb} vin4={x4*lsb}
.param vin5={x5*lsb} vin6={x6*lsb} vin7={x7*lsb} vin8={x8*lsb} vin9={x9*lsb}
* ideal codes of the ten inputs, for benches/codes_meas.ctl
.csparam c0=63 c1=64 c2=255 c3=256 c4=319 c5=320 c6=447 c7=448 c8=0 c9=511
.csparam x0={x0} x1={x1} x2={x2} x3={x3} x4={x4}
.csparam x5={x5} x6={x6} x7={x7} x8={x8} x9={x9}
.csparam vddc={vdd}
.csparam nconv=10 tread0=6.1e-6 tconv=4e-6 tfirst=1.8e-6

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
save code8 code7 code6 code5 code4 code3 code2 code1 code0 valid xadc.outp xadc.outn xadc.qhi
tran 10n 42.6u uic
rusage all
* residue lines; each measure is preset so that a failed one (which keeps its old value)
* is seen, and printed as "unread"
let xin = vector(10)
let xin[0] = x0
let xin[1] = x1
let xin[2] = x2
let xin[3] = x3
let xin[4] = x4
let xin[5] = x5
let xin[6] = x6
let xin[7] = x7
let xin[8] = x8
let xin[9] = x9
let thr = vddc/2
let n = 0
while n < nconv
  let tc = tfirst + n*tconv
  let tr8 = tc + 3.599e-6
  let tb9 = tc + 3.75e-6
  let trd = tread0 + n*tconv
  let xv = xin[n]
  let ok = 1
  let vop = -99
  let von = -99
  let vq = -99
  meas tran vop find v(xadc.outp) at=$&tr8
  meas tran von find v(xadc.outn) at=$&tr8
  meas tran vq find v(xadc.qhi) at=$&tb9
  if vop < -10 | von < -10 | vq < -10
    let ok = 0
  end
  let code = 0
  let w = 256
  foreach bit code8 code7 code6 code5 code4 code3 code2 code1 code0
    let vb = -99
    meas tran vb find v($bit) at=$&trd
    if vb < -10
      let ok = 0
    end
    if vb > thr
      let code = code + w
    end
    let w = w/2
  end
  let b9 = 0
  if vq > thr
    let b9 = 1
  end
  let r8 = vop - von
  if ok = 1
    echo "residue $&n: vin_lsb = $&xv code = $&code b9 = $&b9 r8_v = $&r8"
  else
    echo "residue $&n: vin_lsb = $&xv code = unread b9 = unread r8_v = unread"
  end
  let n = n + 1
end
.endc
.include benches/codes_meas.ctl
.end
