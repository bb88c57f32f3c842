* Tolvern -- loop_pm: loop gain and phase margin by Tian's method, state by state
* (hand-written, product code; tested by tests/loop_pm.test). Included by a deck after a
* .control block that only sets variables (no analysis may run before this file, whose
* accumulators live in the constant plot). The deck defines:
*   a voltage source vst whose DC value n = 0, 1, .. selects state n of the circuit
*   the list variables loop_states (state names in the order of n) and loop_judged (for
*   each state 1: it counts in the worst figures, 0: printed apart)
*   .csparam nstates (the length of the list), loop_fstart, loop_fstop, loop_ppd (the ac
*   sweep: points a decade), loop_oktol (the operating-point tolerance, V)
*   the break of the differential loop: sources Vbp (OTA_INN = SUMP + Vbp) and Vbn (OTA_INP =
*   SUMN + Vbn), current sources Ibp, Ibn into nodes sump and sumn; of the common-mode loop:
*   Vbc (CMC = CMS + Vbc) and Ibc into cms; all with dc 0 and ac 0
*   nodes outp, outn, and vod_ref, vocm_ref: the output difference and common mode that the
*   state's operating point must show
* For each state: an operating point, checked (|vod - vod_ref| and |vocm - vocm_ref| within
* loop_oktol), then four ac sweeps: differential voltage injection (Vbp, Vbn 0.5 V in
* antiphase), differential current injection (Ibp, Ibn 0.5 A in antiphase), common-mode
* voltage (Vbc 1 V), common-mode current (Ibc 1 A). With a the amplifier side (OTA inputs,
* CMC) and b the return side (summing nodes, CMS):
*   Tv = -v(b)/v(a)                 from the voltage injection
*   Ti = i_b/i_a = (Iz + i(V))/(-i(V))   from the current injection (i(V) flows from a to b
*                                   through the break's source, Iz the injected current)
*   T  = (Tv Ti - 1)/(Tv + Ti + 2)  (Tian; equal to the return ratio for a loading break)
* differential quantities being the p side less the n side. From |T| and its continuous
* phase: the gain at the first frequency (dB); each downward crossing of |T| = 1,
* interpolated in log f (the first gives ugf); phase margin 180 + the phase at the crossing
* taken in (-360, 0] degrees, the worst over the crossings. A loop whose sign is wrong (a
* swapped break, positive feedback at the crossover) so shows a negative margin. The phase
* at the first frequency is printed apart: a loop broken at CMS/CMC can read 180 degrees
* there while the common-mode path through the summing nodes is regenerative on its own at
* low frequency (the margin at the crossover is still the CMFB loop's). A loop whose |T|
* never falls through 1 in the sweep, or starts below 1, has no margin.
* Figures: STATE_vocm, STATE_vod, STATE_{dm,cm}_{pm_deg,ugf_mhz,gain_db} for each state;
* over the judged states dm_pm_deg, cm_pm_deg (the worst), ugf_mhz (the lowest differential
* crossover), loop_gain_db (the lowest differential gain at the first frequency); for each
* state not judged, STATE_dm_pm_deg and STATE_cm_pm_deg only; op_errors (states whose point
* is off or unread) and missing_measures (margins, crossings or gains not found). The
* worst figures are printed only when both counts are 0 over all the states and at least
* one judged state gave its margins.
.control
let lp_nmiss = 0
let lp_nop = 0
let lp_wdm = 1e9
let lp_wcm = 1e9
let lp_wugf = 1e99
let lp_wg0 = 1e9
let lp_vocm = 0
let lp_vod = 0
let lp_vodr = 0
let lp_vocmr = 0
let lp_n = 0
let lp_nj = 0
let lp_lpi = 0
let lp_pm = 0
let lp_ugf = 0
let lp_g0 = 0
let lp_ok = 0
let lp_k = 0
foreach lp_st $loop_states
  alter vst dc = $&lp_n
  let lp_vocm = 1e9
  let lp_vod = 1e9
  let lp_vodr = 1e9
  let lp_vocmr = 1e9
  op
  let lp_vocm = (v(outp) + v(outn))/2
  let lp_vod = v(outp) - v(outn)
  let lp_vodr = v(vod_ref)
  let lp_vocmr = v(vocm_ref)
  echo "{$lp_st}_vocm = $&lp_vocm"
  echo "{$lp_st}_vod = $&lp_vod"
  if abs(lp_vocm) > 100 | abs(lp_vod) > 100 | abs(lp_vodr) > 100 | abs(lp_vocmr) > 100
    let lp_nop = lp_nop + 1
    echo "{$lp_st}: operating point not read"
  else
    if abs(lp_vod - lp_vodr) > loop_oktol | abs(lp_vocm - lp_vocmr) > loop_oktol
      let lp_nop = lp_nop + 1
      echo "{$lp_st}: operating point off: vod $&lp_vod against $&lp_vodr, vocm $&lp_vocm against $&lp_vocmr"
    end
  end
  * the four sweeps
  alter @vbp[acmag] = 0.5
  alter @vbn[acmag] = 0.5
  alter @vbn[acphase] = 180
  ac dec $&loop_ppd $&loop_fstart $&loop_fstop
  set lp_p1 = "$curplot"
  alter @vbp[acmag] = 0
  alter @vbn[acmag] = 0
  alter @ibp[acmag] = 0.5
  alter @ibn[acmag] = 0.5
  alter @ibn[acphase] = 180
  ac dec $&loop_ppd $&loop_fstart $&loop_fstop
  set lp_p2 = "$curplot"
  alter @ibp[acmag] = 0
  alter @ibn[acmag] = 0
  alter @vbc[acmag] = 1
  ac dec $&loop_ppd $&loop_fstart $&loop_fstop
  set lp_p3 = "$curplot"
  alter @vbc[acmag] = 0
  alter @ibc[acmag] = 1
  ac dec $&loop_ppd $&loop_fstart $&loop_fstop
  alter @ibc[acmag] = 0
  let lp_tv = -({$lp_p1}.v(sump) - {$lp_p1}.v(sumn))/({$lp_p1}.v(ota_inn) - {$lp_p1}.v(ota_inp))
  let lp_iv = {$lp_p2}.i(vbp) - {$lp_p2}.i(vbn)
  let lp_ti = (1 + lp_iv)/(-lp_iv)
  let lp_tdm = (lp_tv*lp_ti - 1)/(lp_tv + lp_ti + 2)
  let lp_tv = -{$lp_p3}.v(cms)/{$lp_p3}.v(cmc)
  let lp_iv = i(vbc)
  let lp_ti = (1 + lp_iv)/(-lp_iv)
  let lp_tcm = (lp_tv*lp_ti - 1)/(lp_tv + lp_ti + 2)
  let lp_f = real(frequency)
  let lp_nf = length(lp_f)
  let lp_lpi = 0
  foreach lp_lp dm cm
    if lp_lpi = 0
      let lp_t = lp_tdm
    else
      let lp_t = lp_tcm
    end
    let lp_mag = mag(lp_t)
    let lp_ph = cph(lp_t)*180/pi
    let lp_g0 = db(lp_mag[0])
    let lp_pm = 1e9
    let lp_ugf = 0
    let lp_ncr = 0
    let lp_ok = 1
    if lp_mag[0] < 1
      let lp_ok = 0
    end
    let lp_i = 0
    while lp_i < lp_nf - 1
      if lp_mag[lp_i] >= 1 & lp_mag[lp_i + 1] < 1
        let lp_la = log10(lp_mag[lp_i])
        let lp_lb = log10(lp_mag[lp_i + 1])
        let lp_w = lp_la/(lp_la - lp_lb)
        let lp_lf = log10(lp_f[lp_i]) + lp_w*(log10(lp_f[lp_i + 1]) - log10(lp_f[lp_i]))
        let lp_px = lp_ph[lp_i] + lp_w*(lp_ph[lp_i + 1] - lp_ph[lp_i])
        let lp_px = 180 + lp_px - 360*ceil(lp_px/360)
        if lp_ncr = 0
          let lp_ugf = 10^lp_lf
        end
        if lp_px < lp_pm
          let lp_pm = lp_px
        end
        let lp_ncr = lp_ncr + 1
      end
      let lp_i = lp_i + 1
    end
    if lp_ncr = 0
      let lp_ok = 0
    end
    let lp_n1 = lp_n + 1
    set lpix = "$&lp_n1"
    let lp_judge = -1
    let lp_judge = $loop_judged[$lpix]
    if lp_judge < -0.5
      let lp_ok = 0
      echo "{$lp_st}: no entry in loop_judged"
    end
    if lp_ok = 1
      let lp_um = lp_ugf/1e6
      let lp_p0 = lp_ph[0]
      echo "{$lp_st}_{$lp_lp}: $&lp_ncr crossings, phase $&lp_p0 deg at the first frequency"
      if lp_judge > 0.5
        echo "{$lp_st}_{$lp_lp}_pm_deg = $&lp_pm"
        echo "{$lp_st}_{$lp_lp}_ugf_mhz = $&lp_um"
        echo "{$lp_st}_{$lp_lp}_gain_db = $&lp_g0"
      else
        echo "{$lp_st}_{$lp_lp}_pm_deg = $&lp_pm"
        echo "{$lp_st}_{$lp_lp}: crossover $&lp_um MHz, gain $&lp_g0 dB"
      end
      if lp_judge > 0.5 & lp_lpi = 0
        let lp_nj = lp_nj + 1
        if lp_pm < lp_wdm
          let lp_wdm = lp_pm
        end
        if lp_ugf < lp_wugf
          let lp_wugf = lp_ugf
        end
        if lp_g0 < lp_wg0
          let lp_wg0 = lp_g0
        end
      end
      if lp_judge > 0.5 & lp_lpi = 1
        if lp_pm < lp_wcm
          let lp_wcm = lp_pm
        end
      end
    else
      let lp_nmiss = lp_nmiss + 1
      let lp_p0 = lp_ph[0]
      echo "{$lp_st}_{$lp_lp}_pm_deg not found: $&lp_ncr crossings, gain $&lp_g0 dB and phase $&lp_p0 deg at the first frequency"
    end
    let lp_lpi = lp_lpi + 1
  end
  let lp_n = lp_n + 1
end
if lp_n <> nstates
  let lp_nmiss = lp_nmiss + 1
  echo "states run: $&lp_n of $&nstates"
end
if lp_nj = 0
  let lp_nmiss = lp_nmiss + 1
  echo "no judged state gave a margin"
end
echo "op_errors = $&lp_nop"
echo "missing_measures = $&lp_nmiss"
if lp_nop = 0 & lp_nmiss = 0
  let lp_wum = lp_wugf/1e6
  echo "dm_pm_deg = $&lp_wdm"
  echo "cm_pm_deg = $&lp_wcm"
  echo "ugf_mhz = $&lp_wum"
  echo "loop_gain_db = $&lp_wg0"
else
  echo "dm_pm_deg not printed: $&lp_nop operating points off, $&lp_nmiss measures missing"
end
.endc
