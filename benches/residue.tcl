# Tolvern -- residue: the converter's reading of its input from a code, b9 and the final residue
# Sourced by the offset bench (benches/offset.tcl) and the dc_edges post script
# (benches/edges_meas.tcl). Tests: tests/offset.test.
#
# From the Tolvern architecture, section Algorithm, with x = Vin / Vref, the digits d1 .. d8,
# b9 = 1 when r8 > 0, and r8 the final residue (a fraction of Vref):
#     x = d1/2 - sum(i=2..8) d_i 2^-i - r8 2^-8,
#     code = 256 + 128 d1 - sum(i=2..8) 2^(8-i) d_i - b9,
# so 256 x = code - 256 + b9 - r8, and with 1 LSB = Vref / 256 the input in LSB is
#     reading = code - 256 + b9 - r8_v / vref_v.
# The digits and b9 enter only through the code, so the comparators' levels drop out; the
# residue's errors (OTA offset, gain, charge injection) stay in, as they do in the code.

namespace eval residue {
    # a finite decimal number (Tcl's string is double takes nan and inf; expr reads a
    # leading 0 as octal, so values are converted with scan, never with expr)
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc residue::check_number {name v} {
    variable number
    set v [string trim $v]
    if {![regexp $number $v] || [scan $v %g x] != 1 || $x != $x || abs($x) > 1e300} {
        error "$name is not a number: \"$v\""
    }
    return $x
}

# A code: a decimal integer 0..511 (no sign, no leading-zero octal).
proc residue::check_code {name c} {
    if {![regexp {^[0-9]{1,3}$} $c] || [scan $c %d n] != 1 || $n > 511} {
        error "$name is not a code 0..511: \"$c\""
    }
    return $n
}

# The converter's reading of its input in LSB. code: 0..511; b9: 0 or 1; r8_v: the final
# residue in volts, OUTP - OUTN at the end of 8B (OUT carries +r8 there, after the reversal
# in cycle 2); vref_v: VREFP - VREFN. A residue beyond +-Vref lies outside the MDAC's range
# and gives no reading (error).
proc residue::reading {code b9 r8_v vref_v} {
    set code [residue::check_code code $code]
    if {$b9 ne "0" && $b9 ne "1"} {
        error "b9 is not 0 or 1: \"$b9\""
    }
    set r8 [residue::check_number r8_v $r8_v]
    set vref [residue::check_number vref_v $vref_v]
    if {$vref <= 0} {
        error "vref_v must be positive, got $vref_v"
    }
    if {abs($r8) > $vref} {
        error "r8 of [format %.4g $r8] V is outside +-Vref ([format %.4g $vref] V): no reading"
    }
    return [expr {$code - 256 + $b9 - $r8 / $vref}]
}

# b9 against the sign of r8: b9 is the upper comparator's decision at level zero on OUT, so
# b9 = 1 must go with r8 > 0 wherever |r8| exceeds margin_v (that comparator's level-zero
# error). A contradiction means a residue read with the wrong sign, at the wrong instant or
# from the wrong node, or a level zero outside its margin. Error, else 1.
proc residue::check_sign {b9 r8_v margin_v} {
    set r8 [residue::check_number r8_v $r8_v]
    set m [residue::check_number margin_v $margin_v]
    if {$b9 ne "0" && $b9 ne "1"} {
        error "b9 is not 0 or 1: \"$b9\""
    }
    if {abs($r8) > $m && ($r8 > 0) != $b9} {
        error "b9 = $b9 contradicts r8 = [format %.4g $r8] V (b9 must be 1 when r8 > 0,\
            beyond +-[format %.3g $m] V)"
    }
    return 1
}

# The confirmation of an estimate e (the converter's reading of 0 V, LSB; the 255/256
# transition at -e): the code at -e + step must be 256 and the code at -e - step 255.
# Error naming both codes when either is not, else 1.
proc residue::confirm {e step code_hi code_lo} {
    set e [residue::check_number e $e]
    if {[residue::check_number step $step] <= 0} {
        error "step must be positive, got $step"
    }
    set code_hi [residue::check_code "confirming code" $code_hi]
    set code_lo [residue::check_code "confirming code" $code_lo]
    if {$code_hi != 256 || $code_lo != 255} {
        error [format "the confirmation contradicts the estimate e = %+.4f LSB: code %d at\
            %+.4f LSB (want 256), code %d at %+.4f LSB (want 255)" $e $code_hi \
            [expr {-$e + $step}] $code_lo [expr {-$e - $step}]]
    }
    return 1
}

# One residue line, "residue N: vin_lsb = X code = C b9 = B r8_v = R", as a dict
# n vin_lsb code b9 r8_v. Error on any other form or a value that is no number.
proc residue::parse_line {line} {
    set re {^\s*residue\s+([0-9]+):\s+vin_lsb\s*=\s*(\S+)\s+code\s*=\s*(\S+)\s+b9\s*=\s*(\S+)\s+r8_v\s*=\s*(\S+)\s*$}
    if {![regexp $re $line -> n vin code b9 r8]} {
        error "not a residue line: \"$line\""
    }
    residue::check_number vin_lsb $vin
    residue::check_number r8_v $r8
    return [dict create n $n vin_lsb $vin code $code b9 $b9 r8_v $r8]
}

# The shift of the transitions at one input, in LSB, from a parsed residue line: the input
# minus the converter's reading of it (a converter that reads vin as vin + e has its
# transitions moved by -e).
proc residue::shift {d vref_v} {
    set vin [residue::check_number vin_lsb [dict get $d vin_lsb]]
    expr {$vin - [residue::reading [dict get $d code] [dict get $d b9] [dict get $d r8_v] $vref_v]}
}
