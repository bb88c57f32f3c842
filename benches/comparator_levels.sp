* Tolvern -- comparator_levels: decision levels, decision time and power of the comparator
*
* Two instances as in the converter: XU (upper, REFP->REFP, level +Vref/4) tracks its residue
* inputs RESP/RESN, XL (lower, REFP/REFN swapped, level -Vref/4) tracks its converter inputs
* VINP/VINN. Each instance's unused path sits at the opposite differential value, so a leaking
* off switch would show as a level shift. Every search run is two converter cycles:
*   cycle 1 (B1 from 0 to 95 ns, A1 100-295 ns): preset decision far from the level (test value
*   + PRE), which defines the SR latch;
*   cycle 2 (B2 300-495 ns, A2 500-695 ns): tracks the test value (stepped at 150 ns, inside A1,
*   1 kOhm source) and decides; Q is read at 690 ns, as the sequencer reads it at the end of A;
*   B3 (final run only): Q must hold until the end of the next tracking phase (890 ns).
* search_errors counts failed presets and failed holds (0 expected).
* Levels are found by bisection in the control language: 9 halvings of a 256 mV window around
* the nominal +-150 mV (22 to 278 mV: any level inside the redundancy's 0 to 300 mV, beyond
* the row's 100 mV moves) and 8 halvings of a 128 mV window around level zero give 0.5 mV;
* the level printed is the window's midpoint (+-0.25 mV); a level within 1 mV of a window
* edge means the window was missed. First the upper and lower levels
* (LZ low), then level zero on both instances (LZ high); level_zero_mv is the upper instance's,
* level_zero_lo_mv the lower's. XU is always preset below its level (Q = 0 before the decision)
* and XL above (Q = 1), so a memory of the last decision shows as a shift between the two.
* t_decide_ns: one run at level_hi + 1 mV (XU, Q rising) and level_lo - 1 mV (XL, Q falling),
* from CLKS (phase A) crossing VDD/2 to Q crossing VDD/2 in A2; the larger of the two.
* power_uw: average supply current of both instances over cycle 2 of that run, times VDD,
* divided by two (one comparator). The phase drivers have their own supply, so the charge
* they put on the cell's switch gates is not in power_uw.
* Phases: 400 ns period, phase B high 300-495 ns, TOP (early copy of B) falls 1.5 ns earlier,
* phase A high 500-695 ns (4.7 ns non-overlap), 0.3 ns source edges, each through two kit
* inverters. As in the converter, LAT is the complement of phase B (high from 495 ns: the
* capacitors redistribute over the non-overlap gap) and CLKS, the latch clock, is phase A.

.param vtu=0.15 vtl=-0.15 pru=-0.3 prl=0.3 lzv=0
.param vcmv=0.6 vrefp=0.9 vrefn=0.3
* the residue's common mode: the OTA's output sits at VCMO, 0.55 V (cmref); the input's at 0.6 V
.param vcmr=0.55
.csparam vddc={vdd}

* supplies: cell supply through 1 Ohm with 10 pF of decoupling (current measured in Vdd),
* driver supply separate
Vdd vdd_s 0 {vdd}
Rdd vdd_s vdda 1
Cdd vdda 0 10p
Vddd vddd_s 0 {vdd}
Rddd vddd_s vddd 1
Cddd vddd 0 10p

* references and common mode (converter's buffers, 100 Ohm each)
Vrp refp_s 0 {vrefp}
Rrp refp_s refp 100
Vrn refn_s 0 {vrefn}
Rrn refn_s refn 100
Vcm vcm_s 0 {vcmv}
Rcm vcm_s vcm 100

* phase drivers: two kit inverters each
.subckt bufd in out vd
XP1 m in vd vd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XN1 m in 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XP2 out m vd vd sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XN2 out m 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 m=1
.ends bufd
Vb   pb_s  0 PULSE({vdd} 0 95n 0.3n 0.3n 204.7n 400n)
Vbn  pbn_s 0 PULSE(0 {vdd} 95n 0.3n 0.3n 204.7n 400n)
Vt   pt_s  0 PULSE({vdd} 0 93.5n 0.3n 0.3n 206.2n 400n)
Vtn  ptn_s 0 PULSE(0 {vdd} 93.5n 0.3n 0.3n 206.2n 400n)
Va   pa_s  0 PULSE(0 {vdd} 100n 0.3n 0.3n 194.7n 400n)
Xb  pb_s  trkb   vddd bufd
Xbn pbn_s trkb_n vddd bufd
Xt  pt_s  top    vddd bufd
Xtn ptn_s top_n  vddd bufd
Xa  pa_s  clks   vddd bufd
Xl  pbn_s lat    vddd bufd
Xln pb_s  lat_n  vddd bufd
* steady controls: level zero through 1 kOhm, unused track enables tied off
Vlz lz_s 0 {lzv*vdd}
Rlz lz_s lz 1k
Vlzn lzn_s 0 {(1-lzv)*vdd}
Rlzn lzn_s lz_n 1k

* signals through 1 kOhm: test value from 252 ns (inside A1), preset value before
Vup su_p 0 PWL(0 {vcmr+(vtu+pru)/2} 150n {vcmr+(vtu+pru)/2} 152n {vcmr+vtu/2})
Vun su_n 0 PWL(0 {vcmr-(vtu+pru)/2} 150n {vcmr-(vtu+pru)/2} 152n {vcmr-vtu/2})
Rup su_p resp_u 1k
Run su_n resn_u 1k
Vuop uo_p 0 {vcmv-vtu/2}
Vuon uo_n 0 {vcmv+vtu/2}
Ruop uo_p vinp_u 1k
Ruon uo_n vinn_u 1k
Vlp sl_p 0 PWL(0 {vcmv+(vtl+prl)/2} 150n {vcmv+(vtl+prl)/2} 152n {vcmv+vtl/2})
Vln sl_n 0 PWL(0 {vcmv-(vtl+prl)/2} 150n {vcmv-(vtl+prl)/2} 152n {vcmv-vtl/2})
Rlp sl_p vinp_l 1k
Rln sl_n vinn_l 1k
Vlop lo_p 0 {vcmr-vtl/2}
Vlon lo_n 0 {vcmr+vtl/2}
Rlop lo_p resp_l 1k
Rlon lo_n resn_l 1k

*   VDD  VSS VINP   VINN   RESP   RESN   REFP REFN VCM TRKV TRKV_N TRKR TRKR_N TOP TOP_N LAT LAT_N CLKS LZ LZ_N Q  QB
XU vdda 0   vinp_u vinn_u resp_u resn_u refp refn vcm 0    vdda   trkb trkb_n top top_n lat lat_n clks lz lz_n qu qbu comparator
XL vdda 0   vinp_l vinn_l resp_l resn_l refn refp vcm trkb trkb_n 0   vdda   top top_n lat lat_n clks lz lz_n ql qbl comparator
* output SR latches start defined (the operating point would leave them metastable):
* XU at Q = 0, XL at Q = 1, the same states the preset cycle gives
.ic v(xu.qi)=0 v(xl.qbi)=0
* estimated load of the sequencer and DAC switch gates on each output
Cqu qu 0 10f
Cqbu qbu 0 10f
Cql ql 0 10f
Cqbl qbl 0 10f

.control
set noaskquit
save v(qu) v(ql) v(clks) i(vdd)
let vh = vddc/2
set vh = $&vh
set nerr = 0

* ---- search 1: upper and lower levels, LZ low; search 2: level zero, LZ high
* per step: preset (A1) checked, decision read at the end of A2 (690 ns)
let srch = 0
while srch < 2
  if srch = 0
    alterparam lzv = 0
    set lou = 0.022
    set hiu = 0.278
    set lol = -0.278
    set hil = -0.022
    set nhalf = 9
  else
    alterparam lzv = 1
    set lou = -0.064
    set hiu = 0.064
    set lol = -0.064
    set hil = 0.064
    set nhalf = 8
  end
  let k = 0
  while k < $nhalf
    let mu = ($lou + $hiu)/2
    let ml = ($lol + $hil)/2
    set mu = $&mu
    set ml = $&ml
    alterparam vtu = $mu
    alterparam vtl = $ml
    reset
    tran 0.1n 692n 0 5n
    meas tran qu1 find v(qu) at=290n
    meas tran ql1 find v(ql) at=290n
    meas tran qu2 find v(qu) at=690n
    meas tran ql2 find v(ql) at=690n
    if (qu1 > $vh) or (ql1 < $vh)
      let e = $nerr + 1
      set nerr = $&e
    end
    if qu2 > $vh
      set hiu = $mu
    else
      set lou = $mu
    end
    if ql2 > $vh
      set hil = $ml
    else
      set lol = $ml
    end
    destroy all
    let k = k + 1
  end
  let a = 1000*($lou + $hiu)/2
  let b = 1000*($lol + $hil)/2
  if srch = 0
    set lvl_hi = $&a
    set lvl_lo = $&b
  else
    set lvl_z = $&a
    set lvl_zl = $&b
  end
  let srch = srch + 1
end

* ---- decision time, hold and power: 1 mV beyond each level, presets on the far side
alterparam lzv = 0
let mu = $lvl_hi/1000 + 0.001
let ml = $lvl_lo/1000 - 0.001
set mu = $&mu
set ml = $&ml
alterparam vtu = $mu
alterparam vtl = $ml
reset
tran 0.1n 892n 0 5n
meas tran tlat when v(clks)=$vh rise=2
meas tran tqu when v(qu)=$vh rise=1 td=300n
meas tran tql when v(ql)=$vh fall=1 td=300n
meas tran qu3 find v(qu) at=890n
meas tran ql3 find v(ql) at=890n
meas tran iavg avg i(vdd) from=300n to=700n
* Q must hold through B3: XU stays 1, XL stays 0
if (qu3 < $vh) or (ql3 > $vh)
  let e = $nerr + 1
  set nerr = $&e
end
let tdu = (tqu - tlat)*1e9
let tdl = (tql - tlat)*1e9
let tdec = tdu
if tdl > tdu
  let tdec = tdl
end
let pw = -iavg*vddc*1e6/2

echo "level_hi_mv = $lvl_hi"
echo "level_lo_mv = $lvl_lo"
echo "level_zero_mv = $lvl_z"
echo "level_zero_lo_mv = $lvl_zl"
echo "t_decide_ns = $&tdec"
echo "t_decide_rise_ns = $&tdu"
echo "t_decide_fall_ns = $&tdl"
echo "power_uw = $&pw"
echo "search_errors = $nerr"
.endc
.end
