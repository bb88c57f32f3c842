* Tolvern -- power_meas: power measurement of the whole-converter power deck (hand-written,
* product code; tested by tests/power_meas.test). Included by a deck after its transient.
* The deck provides:
*   Vipin          a 0 V source in series with the macro's VDD pin, its + node on the supply
*                  side and its - node, vdd_m, the pin: i(vipin) is the current into the pin
*   nodes valid, code8 .. code0   the macro's VALID and CODE pins
*   Vrp, Vrn, Vclk the bench's reference and clock sources, + node the source (clk_s for
*                  Vclk), - node ground
*   .csparam vddc  the supply; the logic threshold is half of it
*   .csparam tp0, tconv, npw   start of the first conversion averaged, length of a conversion,
*                  number of conversions averaged (whole conversions, back to back)
*   .csparam tvalid  time after the end of a conversion at which VALID, high for the cycle 0
*                  that follows each conversion, is read with the conversion's code: the pulse
*                  shows that the sequencer counted the conversion's ten cycles
* Prints:
*   pconv_mw_n     average power into the VDD pin over conversion n of the window,
*                  (1/T) integral of v(vdd_m) i(vipin) dt
*   code_n         the code of conversion n (for reading only)
*   iref_p_ua, iref_n_ua   average current from the bench into VREFP and VREFN over the window
*   pclk_uw        average power from the clock source over the window, its 50 ohm included
*   valid_errors   conversions without VALID high at their end + tvalid
*   unread_values  measures that could not be made (a vector missing, a window or a reading
*                  outside the transient, which ngspice would clip silently); each measure is
*                  preset, and a failed one keeps its preset
*   power_mw       average power into the VDD pin over the npw conversions, printed only when
*                  both counts are 0
.control
let unread = 0
let verr = 0
let thr = vddc/2
let tend = time[length(time) - 1]
let t1 = tp0 + npw*tconv
let tlast = t1 + tvalid
if tp0 < 0 | npw < 1 | tconv <= 0 | tvalid <= 0
  let unread = unread + 1
  echo "power_meas: window tp0 = $&tp0, npw = $&npw, tconv = $&tconv, tvalid = $&tvalid is not one"
end
if tlast > tend*(1 + 1e-9)
  let unread = unread + 1
  echo "power_meas: the last reading is at $&tlast s, after the transient ($&tend s)"
end
let pin = v(vdd_m)*i(vipin)
let n = 0
let pw = -1e30
if unread > 0
* no measure in a window that is not in the transient: ngspice clips it silently
  let n = npw
end
while n < npw
  let ta = tp0 + n*tconv
  let tb = ta + tconv
  let pc = -1e30
  meas tran pc avg pin from=$&ta to=$&tb
  if pc < -1e29
    let unread = unread + 1
  else
    let pcm = pc*1e3
    echo "pconv_mw_$&n = $&pcm"
  end
  let tv = tb + tvalid
  let vv = -1
  meas tran vv find v(valid) at=$&tv
  if vv < 0
    let unread = unread + 1
  end
  if vv < thr
    let verr = verr + 1
  end
  let code = 0
  let w = 256
  let cbad = 0
  foreach bit code8 code7 code6 code5 code4 code3 code2 code1 code0
    let vb = -1
    meas tran vb find v($bit) at=$&tv
    if vb < 0
      let cbad = cbad + 1
    end
    if vb > thr
      let code = code + w
    end
    let w = w/2
  end
  if cbad = 0
    echo "code_$&n = $&code"
  end
  let unread = unread + cbad
  let n = n + 1
  if n = npw
    meas tran pw avg pin from=$&tp0 to=$&t1
    if pw < -1e29
      let unread = unread + 1
    end
  end
end
* the bench's sources, for information: currents into the macro's pins
let irp = -1e30
let irn = -1e30
let pck = -1e30
if unread = 0
  let pclkv = -v(clk_s)*i(vclk)
  meas tran irp avg i(vrp) from=$&tp0 to=$&t1
  meas tran irn avg i(vrn) from=$&tp0 to=$&t1
  meas tran pck avg pclkv from=$&tp0 to=$&t1
end
if irp > -1e29
  let irpu = -irp*1e6
  echo "iref_p_ua = $&irpu"
end
if irn > -1e29
  let irnu = -irn*1e6
  echo "iref_n_ua = $&irnu"
end
if pck > -1e29
  let pcku = pck*1e6
  echo "pclk_uw = $&pcku"
end
echo "valid_errors = $&verr"
echo "unread_values = $&unread"
if verr = 0 & unread = 0
  let pmw = pw*1e3
  echo "power_mw = $&pmw"
else
  echo "power_mw not printed: $&verr conversions without their VALID pulse, $&unread values unread"
end
.endc
