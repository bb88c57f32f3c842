* Tolvern -- codes_meas: code measurement of the whole-converter decks (tests/codes_meas.test)
* Included by a deck after its transient; the deck defines the constant vectors (.csparam):
*   nconv         number of conversions read (at most 10)
*   tread0, tconv time of the first reading, spacing of the readings
*   c0 .. c9      the ideal codes, in the order converted
*   vddc          the supply, the logic threshold is half of it
* At each reading it takes CODE8..CODE0 and VALID from the transient (nodes code8 .. code0,
* valid), prints a "conversion n: code, ideal, centre of the ideal code, error" line for each
* (the centre, not the input: a deck converting off-centre inputs prints those itself), then:
*   valid_errors  readings at which VALID was low, plus readings at which VALID was still
*                 high one cycle (tconv/10) later (VALID is one cycle wide)
*   unread_values readings that a measure could not make (a node missing, a time outside
*                 the transient); a failed measure keeps its old value, so each is preset
*   max_err_lsb   worst |code - ideal|, printed only when both counts are 0
.control
let lsbv = 1.2/512
let maxerr = 0
let verr = 0
let garbled = 0
let n = 0
let idl = vector(10)
let idl[0] = c0
let idl[1] = c1
let idl[2] = c2
let idl[3] = c3
let idl[4] = c4
let idl[5] = c5
let idl[6] = c6
let idl[7] = c7
let idl[8] = c8
let idl[9] = c9
let thr = vddc/2
while n < nconv
  let tr = tread0 + n*tconv
  let tr2 = tr + tconv/10
  let vv = -1
  let vv2 = -1
  meas tran vv find v(valid) at=$&tr
  meas tran vv2 find v(valid) at=$&tr2
  if vv < 0 | vv2 < 0
    let garbled = garbled + 1
  end
  let code = 0
  let w = 256
  foreach bit code8 code7 code6 code5 code4 code3 code2 code1 code0
    let vb = -1
    meas tran vb find v($bit) at=$&tr
    if vb < 0
      let garbled = garbled + 1
    end
    if vb > thr
      let code = code + w
    end
    let w = w/2
  end
  if vv < thr
    let verr = verr + 1
  end
  if vv2 > thr
    let verr = verr + 1
  end
  let ideal = floor(idl[n] + 0.5)
  let vin = -0.6 + (ideal + 0.5)*lsbv
  let err = abs(code - ideal)
  if err > maxerr
    let maxerr = err
  end
  echo "conversion $&n: code $&code, ideal $&ideal (centre $&vin V), error $&err"
  let n = n + 1
end
echo "valid_errors = $&verr"
echo "unread_values = $&garbled"
if verr = 0 & garbled = 0
  echo "max_err_lsb = $&maxerr"
else
  echo "max_err_lsb not printed: VALID wrong at $&verr readings, $&garbled values unread"
end
.endc
