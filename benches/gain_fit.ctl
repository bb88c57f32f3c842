* Tolvern -- gain_fit: gain fit of the MDAC's capacitor sets (hand-written, product code;
* tested by tests/gain_fit.test). Included by a deck after its transient. The deck defines
* the constant vectors (.csparam):
*   nconv, nfull  conversions run; the last nfull of them are full, the others short
*   nlast         last amplifying cycle read in a full conversion (a short one reads 1, 2)
*   t0c, tcycc    the bench's slots (cycles): slot s starts at t0c + s tcycc; a conversion
*                 that reads cycles 1 .. L takes L + 2 slots, its cycle c is its slot c
*   tholdc        delay from a cycle's start to its early phase-A edge, where the next set
*                 samples
* and the nodes outp, outn (MDAC output), vinp, vinn (input), vrefp, vrefn (references),
* da and db (the digit that set A and set B apply, +1, 0 or -1, set B's already negated
* where the sequencer negates it). Set A amplifies in the odd cycles, set B in the even.
* Readings of the amplification of cycle i (amplify in phase iB, hold in phase (i+1)A):
*   end   OUT at the end of iB (the start of cycle i+1), with the digit and the reference
*   hold  OUT at the next set's sampling edge, tholdc into cycle i+1
* The input each amplification sampled: VIN at the end of 0B for cycle 1; OUT of cycle 1 at
* its hold reading, crossed (negated), for cycle 2; OUT of the cycle before at its hold
* reading for cycles 3 on. The ideal output is 2 Vin - d Vref.
* Fits: least squares of OUT against the ideal output, OUT = s ideal + o, gain = 2 s, each
* transfer apart and at both readings: a1, set A in cycle 1 (out of the idle, from VIN); b2,
* set B in cycle 2 (the crossed transfer); as, set A in cycles 3, 5, 7 .. nlast of the full
* conversions and bs, set B in cycles 4, 6, 8 .. nlast (each sampling OUT straight). A fit
* takes at least 3 points.
* Figures:
*   gain_a1_end, gain_a1_hold, gain_b2_end, gain_b2_hold, gain_as_end, gain_as_hold,
*   gain_bs_end, gain_bs_hold, and offset_..._mv (o, in mV at the output, differential),
*                     the eight fits; points_as, points_bs, the straight fits' points
*   gain_a, gain_b    each set's gain at its worst transfer and reading (farther from 2)
*   gain_err_pct      max |s - 1| 100 over the eight fits: the worst transfer and reading,
*                     in % of the ideal gain 2
*   fit_resid_pct     worst |OUT - (s ideal + o)| over the eight fits, in % of the 1.2 V
*                     differential full scale
*   cycle1_offset_mv  offset of the cycle-1 amplification against cycles 3 to nlast of the
*                     full conversions (both sets): o of a1 at the hold reading, less the
*                     mean of OUT - s ideal (hold reading, s of the set's a1 or b2 hold fit)
*                     over those cycles; printed when nfull >= 1 and nlast >= 3
*   unread_values     readings that a measure could not make (each is preset: a failed
*                     measure keeps its old value); garbled_digits, digits that are not -1, 0
*                     or +1
* A line "amp K I : ..." gives each reading. The figures above are printed only when
* nothing is unread or garbled, there are at least 3 conversions, and each fit's ideal
* outputs spread over more than 0.2 V rms, the straight fits' (outputs of +-0.3 V for their
* digit-0 samples) over more than 0.1 V rms; so a deck needs full conversions to cycle 4 or
* later, with at least 3 points in each straight fit.
.control
let gf_nrow = nlast + 1
let gf_n = nconv*gf_nrow
let gf_vout = v(outp) - v(outn)
let gf_vin = v(vinp) - v(vinn)
let gf_vref = v(vrefp) - v(vrefn)
let gf_oa = vector(gf_n)*0
let gf_oh = vector(gf_n)*0
let gf_dg = vector(gf_n)*0
let gf_vr = vector(gf_n)*0
let gf_vs = vector(gf_n)*0
let gf_id = vector(gf_n)*0
let gf_len = vector(nconv)*0
let gf_unread = 0
let gf_garbled = 0
let gf_nshort = nconv - nfull
let gf_k = 0
while gf_k < nconv
  if gf_k < gf_nshort
    let gf_s0 = 4*gf_k
    let gf_len[gf_k] = 2
  else
    let gf_s0 = 4*gf_nshort + (gf_k - gf_nshort)*(nlast + 2)
    let gf_len[gf_k] = nlast
  end
  let gf_t = t0c + (gf_s0 + 1)*tcycc
  let gf_x = 1e9
  meas tran gf_x find gf_vin at=$&gf_t
  if abs(gf_x) > 10
    let gf_unread = gf_unread + 1
  end
  let gf_vs[gf_k*gf_nrow + 1] = gf_x
  let gf_i = 1
  while gf_i <= gf_len[gf_k]
    let gf_j = gf_k*gf_nrow + gf_i
    let gf_t = t0c + (gf_s0 + gf_i + 1)*tcycc
    let gf_th = gf_t + tholdc
    let gf_x = 1e9
    meas tran gf_x find gf_vout at=$&gf_t
    if abs(gf_x) > 10
      let gf_unread = gf_unread + 1
    end
    let gf_oa[gf_j] = gf_x
    let gf_x = 1e9
    meas tran gf_x find gf_vout at=$&gf_th
    if abs(gf_x) > 10
      let gf_unread = gf_unread + 1
    end
    let gf_oh[gf_j] = gf_x
    let gf_x = 1e9
    meas tran gf_x find gf_vref at=$&gf_t
    if abs(gf_x) > 10
      let gf_unread = gf_unread + 1
    end
    let gf_vr[gf_j] = gf_x
    let gf_x = 1e9
    if gf_i - 2*floor(gf_i/2) = 1
      meas tran gf_x find v(da) at=$&gf_t
    else
      meas tran gf_x find v(db) at=$&gf_t
    end
    if abs(gf_x) > 10
      let gf_unread = gf_unread + 1
    else
      if abs(gf_x - 1) > 0.05 & abs(gf_x) > 0.05 & abs(gf_x + 1) > 0.05
        let gf_garbled = gf_garbled + 1
      end
    end
    let gf_dg[gf_j] = gf_x
    let gf_i = gf_i + 1
  end
  let gf_k = gf_k + 1
end

* sampled inputs and ideal outputs
let gf_k = 0
while gf_k < nconv
  let gf_i = 1
  while gf_i <= gf_len[gf_k]
    let gf_j = gf_k*gf_nrow + gf_i
    if gf_i = 2
      let gf_vs[gf_j] = -gf_oh[gf_j - 1]
    end
    if gf_i > 2
      let gf_vs[gf_j] = gf_oh[gf_j - 1]
    end
    let gf_id[gf_j] = 2*gf_vs[gf_j] - gf_dg[gf_j]*gf_vr[gf_j]
    let gf_pa = gf_vs[gf_j]
    let gf_pb = gf_dg[gf_j]
    let gf_pc = gf_id[gf_j]
    let gf_pd = gf_oa[gf_j]
    let gf_pe = gf_oh[gf_j]
    echo "amp $&gf_k $&gf_i : vin $&gf_pa d $&gf_pb ideal $&gf_pc end $&gf_pd hold $&gf_pe"
    let gf_i = gf_i + 1
  end
  let gf_k = gf_k + 1
end

* the fits: f = 0 a1 end, 1 a1 hold, 2 b2 end, 3 b2 hold (one point a conversion), 4 as end,
* 5 as hold (set A sampling OUT straight: cycles 3, 5, 7 of the full conversions), 6 bs end,
* 7 bs hold (set B straight: cycles 4, 6, 8); gf_w marks a fit's points, gf_np counts them
let gf_s = vector(8)*0
let gf_o = vector(8)*0
let gf_r = vector(8)*0
let gf_np = vector(8)*0
let gf_spread_ok = 1
let gf_f = 0
while gf_f < 8
  let gf_w = vector(gf_n)*0
  if gf_f < 4
    let gf_k = 0
    while gf_k < nconv
      let gf_w[gf_k*gf_nrow + 1 + floor(gf_f/2)] = 1
      let gf_k = gf_k + 1
    end
  else
    let gf_par = 1 - floor((gf_f - 4)/2)
    let gf_k = gf_nshort
    while gf_k < nconv
      let gf_i = 3
      while gf_i <= nlast
        if gf_i - 2*floor(gf_i/2) = gf_par
          let gf_w[gf_k*gf_nrow + gf_i] = 1
        end
        let gf_i = gf_i + 1
      end
      let gf_k = gf_k + 1
    end
  end
  let gf_fx = gf_id
  if gf_f - 2*floor(gf_f/2) = 0
    let gf_fy = gf_oa
  else
    let gf_fy = gf_oh
  end
  let gf_mw = mean(gf_w)
  let gf_np[gf_f] = gf_mw*gf_n
  if gf_np[gf_f] > 2.5
    let gf_mx = mean(gf_w*gf_fx)/gf_mw
    let gf_my = mean(gf_w*gf_fy)/gf_mw
    let gf_sxx = mean(gf_w*(gf_fx - gf_mx)*(gf_fx - gf_mx))/gf_mw
    let gf_sxy = mean(gf_w*(gf_fx - gf_mx)*(gf_fy - gf_my))/gf_mw
  else
    let gf_mx = 0
    let gf_my = 0
    let gf_sxx = 0
    let gf_sxy = 0
  end
  let gf_smin = 0.04
  if gf_f > 3
    let gf_smin = 0.01
  end
  if gf_sxx > gf_smin
    let gf_s[gf_f] = gf_sxy/gf_sxx
  else
    let gf_spread_ok = 0
    let gf_s[gf_f] = 0
  end
  let gf_o[gf_f] = gf_my - gf_s[gf_f]*gf_mx
  let gf_r[gf_f] = vecmax(abs(gf_w*(gf_fy - gf_s[gf_f]*gf_fx - gf_o[gf_f])))
  let gf_f = gf_f + 1
end

let gf_ok = 1
if gf_unread > 0 | gf_garbled > 0 | gf_spread_ok = 0 | nconv < 3
  let gf_ok = 0
end
echo "unread_values = $&gf_unread"
echo "garbled_digits = $&gf_garbled"
if gf_ok = 1
  let gf_g = 2*gf_s
  let gf_om = 1000*gf_o
  let gf_e = 100*abs(gf_s - 1)
  let gf_f = 0
  while gf_f < 8
    let gf_v = gf_g[gf_f]
    let gf_w2 = gf_om[gf_f]
    let gf_x = gf_np[gf_f]
    if gf_f = 0
      echo "gain_a1_end = $&gf_v"
      echo "offset_a1_end_mv = $&gf_w2"
    end
    if gf_f = 1
      echo "gain_a1_hold = $&gf_v"
      echo "offset_a1_hold_mv = $&gf_w2"
    end
    if gf_f = 2
      echo "gain_b2_end = $&gf_v"
      echo "offset_b2_end_mv = $&gf_w2"
    end
    if gf_f = 3
      echo "gain_b2_hold = $&gf_v"
      echo "offset_b2_hold_mv = $&gf_w2"
    end
    if gf_f = 4
      echo "gain_as_end = $&gf_v"
      echo "offset_as_end_mv = $&gf_w2"
      echo "points_as = $&gf_x"
    end
    if gf_f = 5
      echo "gain_as_hold = $&gf_v"
      echo "offset_as_hold_mv = $&gf_w2"
    end
    if gf_f = 6
      echo "gain_bs_end = $&gf_v"
      echo "offset_bs_end_mv = $&gf_w2"
      echo "points_bs = $&gf_x"
    end
    if gf_f = 7
      echo "gain_bs_hold = $&gf_v"
      echo "offset_bs_hold_mv = $&gf_w2"
    end
    let gf_f = gf_f + 1
  end
  let gf_ga = gf_g[0]
  let gf_ea = gf_e[0]
  let gf_gb = gf_g[2]
  let gf_eb = gf_e[2]
  let gf_f = 1
  while gf_f < 8
    if gf_f = 1 | gf_f = 4 | gf_f = 5
      if gf_e[gf_f] > gf_ea
        let gf_ga = gf_g[gf_f]
        let gf_ea = gf_e[gf_f]
      end
    end
    if gf_f = 3 | gf_f = 6 | gf_f = 7
      if gf_e[gf_f] > gf_eb
        let gf_gb = gf_g[gf_f]
        let gf_eb = gf_e[gf_f]
      end
    end
    let gf_f = gf_f + 1
  end
  let gf_err = vecmax(gf_e)
  let gf_res = 100*vecmax(gf_r)/1.2
  echo "gain_a = $&gf_ga"
  echo "gain_b = $&gf_gb"
  echo "fit_resid_pct = $&gf_res"
  echo "gain_err_pct = $&gf_err"
  if nfull >= 1 & nlast >= 3
    let gf_e3 = 0
    let gf_n3 = 0
    let gf_k = gf_nshort
    while gf_k < nconv
      let gf_i = 3
      while gf_i <= nlast
        let gf_j = gf_k*gf_nrow + gf_i
        if gf_i - 2*floor(gf_i/2) = 1
          let gf_sl = gf_s[1]
        else
          let gf_sl = gf_s[3]
        end
        let gf_e3 = gf_e3 + gf_oh[gf_j] - gf_sl*gf_id[gf_j]
        let gf_n3 = gf_n3 + 1
        let gf_i = gf_i + 1
      end
      let gf_k = gf_k + 1
    end
    let gf_c1 = 1000*(gf_o[1] - gf_e3/gf_n3)
    echo "cycle1_offset_mv = $&gf_c1"
  else
    echo "cycle1_offset_mv not printed: no full conversion reads cycle 3"
  end
else
  echo "gain_err_pct not printed: $&gf_unread readings unread, $&gf_garbled digits garbled, spread ok $&gf_spread_ok, $&nconv conversions"
end
.endc
