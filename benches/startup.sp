* Tolvern -- startup: bias and cmref from a supply ramp of 1 us and of 1 ms
*
* Figures (signoff row bias_startup judges settle_us):
*   settle_us       worst over the bias currents and both ramps: time from the end of the
*                   supply ramp until the current stays within 2% of its final value
*   settle_us_1us, settle_us_1ms   the same for each ramp
*   iota_ua         IOTA at the end of the 1 ms ramp run
*   ibias_total_ua  supply current of the bias block at the end of the 1 ms ramp run
*   cm_err_mv       worst DC error of VCM, VCMI (0.6 V) and VCMO (0.55 V) at the end of both runs
*   bias_final_ok   1 if every final current of both runs lies in its window below, else 0;
*                   settle_us is printed only when it is 1: a bias that never starts has
*                   final "currents" that are leakage, settled on themselves, and must fail.
* Bias currents and their windows (value at tt; the window covers the three corners with
* room for mismatch: the weak-inversion constant-gm core gives a current proportional to
* T/R, 0.68x at ss_cold and 1.49x at ff_hot; a core that never started sits at nA or below):
*   IOTA                     10 uA   5.5 to 18 uA
*   bias supply current    15.4 uA   8.5 to 29 uA
*   core current (supply current less IOTA, both core branches and the start-up pull-up)
*                           5.2 uA   2.5 to 9.5 uA
*   branch B current, read as its drop across Rb, V(PG) - V(PC)
*                           0.2 V    0.10 to 0.36 V
* Each settling time is the last sample outside the 2% band, less the end of the ramp
* (resolution: the maximum step, 2 ns for the 1 us ramp, 0.2 us for the 1 ms ramp).

.param tr=1u
.param tstart=1u

* supply: ramp 0 to vdd after tstart, behind 5 ohm
Vsup vsup 0 pwl(0 0 {tstart} 0 {tstart+tr} {vdd})
Rsup vsup vdd 5
* 0 V source measuring the bias block's supply current
Vidd vdd vdd_bias 0

* reference pins, ramped with the supply, each behind 100 ohm
Vrp vrp_s 0 pwl(0 0 {tstart} 0 {tstart+tr} 0.9)
Rrp vrp_s vrefp 100
Vrn vrn_s 0 pwl(0 0 {tstart} 0 {tstart+tr} 0.3)
Rrn vrn_s vrefn 100

Xbias vdd_bias 0 iota bias
Xcm vdd 0 vrefp vrefn vcm vcmi vcmo cmref

* IOTA load: the OTA itself, as in the converter, in its idle (unity gain: outputs to
* inputs), clocks held (phase A high), its CMFB sense joined to its control, VCMO from
* cmref; 0.3 pF on each output for the switches and capacitors it sees. Viota measures
* the current into its IBIAS pin.
* the OTA's schematic netlist (part of mdac_core, not a cell of its own in the configuration)
.include build/netlist/ota.spice
Viota iota iota_l 0
Xota vdd 0 outn outp outp outn vcmo iota_l vdd 0 0 vdd cmfb cmfb ota
Clp outp 0 0.3p
Cln outn 0 0.3p

.control
set noaskquit
save time i(Vidd) i(Viota) v(xbias.pg) v(xbias.pc) v(vcm) v(vcmi) v(vcmo) v(vdd)
let ok = 1
let settle1 = 0
let settle2 = 0
let iota_f = 0
let idd_f = 0
let cmerr = 0

* ---- run 1: 1 us ramp, 20 us after its end ----
tran 2n 22u 0 2n
let tend_r = 2e-6
let n = length(time) - 1
let iota = i(Viota)
let idd = i(Vidd)
let icore = idd - iota
let vrb = v(xbias.pg) - v(xbias.pc)
let fi = iota[n]
let fd = idd[n]
let fc = icore[n]
let fb = vrb[n]
if (fi < 5.5e-6) or (fi > 18e-6) or (fd < 8.5e-6) or (fd > 29e-6)
  let ok = 0
end
if (fc < 2.5e-6) or (fc > 9.5e-6) or (fb < 0.10) or (fb > 0.36)
  let ok = 0
end
let fi = abs(fi) + 1e-15
let fd = abs(fd) + 1e-15
let fc = abs(fc) + 1e-15
let fb = abs(fb) + 1e-9
let bad = (abs(iota/fi - 1) gt 0.02) or (abs(idd/fd - 1) gt 0.02) or (abs(icore/fc - 1) gt 0.02) or (abs(vrb/fb - 1) gt 0.02)
let tl = vecmax(time * bad)
let settle1 = (tl - tend_r) * 1e6
if settle1 < 0
  let settle1 = 0
end
let e1 = abs(v(vcm)[n] - 0.6)
let e2 = abs(v(vcmi)[n] - 0.6)
let e3 = abs(v(vcmo)[n] - 0.55)
let cmerr = e1
if e2 > cmerr
  let cmerr = e2
end
if e3 > cmerr
  let cmerr = e3
end

* ---- run 2: 1 ms ramp, 20 us after its end ----
alterparam tr=1m
reset
tran 0.2u 1.021m 0 0.2u
let tend_r = 1.001e-3
let n = length(time) - 1
let iota = i(Viota)
let idd = i(Vidd)
let icore = idd - iota
let vrb = v(xbias.pg) - v(xbias.pc)
let fi = iota[n]
let fd = idd[n]
let fc = icore[n]
let fb = vrb[n]
let iota_f = fi
let idd_f = fd
if (fi < 5.5e-6) or (fi > 18e-6) or (fd < 8.5e-6) or (fd > 29e-6)
  let ok = 0
end
if (fc < 2.5e-6) or (fc > 9.5e-6) or (fb < 0.10) or (fb > 0.36)
  let ok = 0
end
let fi = abs(fi) + 1e-15
let fd = abs(fd) + 1e-15
let fc = abs(fc) + 1e-15
let fb = abs(fb) + 1e-9
let bad = (abs(iota/fi - 1) gt 0.02) or (abs(idd/fd - 1) gt 0.02) or (abs(icore/fc - 1) gt 0.02) or (abs(vrb/fb - 1) gt 0.02)
let tl = vecmax(time * bad)
let settle2 = (tl - tend_r) * 1e6
if settle2 < 0
  let settle2 = 0
end
let e1 = abs(v(vcm)[n] - 0.6)
let e2 = abs(v(vcmi)[n] - 0.6)
let e3 = abs(v(vcmo)[n] - 0.55)
if e1 > cmerr
  let cmerr = e1
end
if e2 > cmerr
  let cmerr = e2
end
if e3 > cmerr
  let cmerr = e3
end

* ---- figures ----
let settle = settle1
if settle2 > settle
  let settle = settle2
end
let iota_ua = iota_f * 1e6
let ibias_total_ua = idd_f * 1e6
let cm_err_mv = cmerr * 1e3
echo "bias_final_ok = $&ok"
if ok > 0.5
  echo "settle_us = $&settle"
end
echo "settle_us_1us = $&settle1"
echo "settle_us_1ms = $&settle2"
echo "iota_ua = $&iota_ua"
echo "ibias_total_ua = $&ibias_total_ua"
echo "cm_err_mv = $&cm_err_mv"
.endc

.end
