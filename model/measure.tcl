# Tolvern -- measure: SNDR and SFDR of a coherent sine, missing codes, DNL and INL from codes
# Sourced by the model bench; pure Tcl. Tests: tests/model_meas.test.
#
# Codes are the converter's 9-bit output, integers 0..511. The sine measurements take a
# coherent record (a power-of-two length, a whole number of periods, no window); the
# code-density ones take a ramp that overdrives both ends of the range, so that codes 0 and
# 511 appear and every inner code gets samples in proportion to its width.

namespace eval measure {}

# The codes of a list, as integers: each a decimal code 0..511 (no sign, no leading zero,
# no fraction). Error on an empty list or any other element.
proc measure::check_codes {codes} {
    if {[catch {llength $codes} n]} {error "the codes are not a list"}
    if {$n == 0} {error "no codes"}
    set i 0
    foreach c $codes {
        if {![regexp {^(0|[1-9][0-9]{0,2})$} $c] || $c > 511} {
            error "code $i is not a code 0..511: \"$c\""
        }
        incr i
    }
    return $codes
}

# In-place iterative radix-2 FFT (decimation in time) of re + j im, both of a power-of-two
# length; X_k = sum_n x_n exp(-j 2 pi k n / N). Returns {re im}.
proc measure::fft {re im} {
    set n [llength $re]
    if {$n < 2 || ($n & ($n - 1)) != 0 || [llength $im] != $n} {
        error "fft: the length must be a power of two, the same for both parts (got\
            $n and [llength $im])"
    }
    # bit-reversed order
    set bits 0
    while {(1 << $bits) < $n} {incr bits}
    for {set i 0} {$i < $n} {incr i} {
        set r 0
        for {set b 0; set x $i} {$b < $bits} {incr b} {
            set r [expr {($r << 1) | ($x & 1)}]
            set x [expr {$x >> 1}]
        }
        if {$r > $i} {
            set t [lindex $re $i]; lset re $i [lindex $re $r]; lset re $r $t
            set t [lindex $im $i]; lset im $i [lindex $im $r]; lset im $r $t
        }
    }
    # twiddles exp(-j 2 pi k / n), k = 0 .. n/2 - 1
    set wr {}; set wi {}
    set th [expr {-2 * acos(-1) / $n}]
    for {set k 0} {$k < $n / 2} {incr k} {
        lappend wr [expr {cos($th * $k)}]
        lappend wi [expr {sin($th * $k)}]
    }
    for {set size 2} {$size <= $n} {set size [expr {2 * $size}]} {
        set half [expr {$size / 2}]
        set step [expr {$n / $size}]
        for {set s 0} {$s < $n} {incr s $size} {
            for {set k 0} {$k < $half} {incr k} {
                set a [expr {$s + $k}]
                set b [expr {$a + $half}]
                set cr [lindex $wr [expr {$k * $step}]]
                set ci [lindex $wi [expr {$k * $step}]]
                set br [lindex $re $b]
                set bi [lindex $im $b]
                set tr [expr {$cr * $br - $ci * $bi}]
                set ti [expr {$cr * $bi + $ci * $br}]
                set ar [lindex $re $a]
                set ai [lindex $im $a]
                lset re $a [expr {$ar + $tr}]
                lset im $a [expr {$ai + $ti}]
                lset re $b [expr {$ar - $tr}]
                lset im $b [expr {$ai - $ti}]
            }
        }
    }
    list $re $im
}

# One-sided power spectrum of real samples, bins 0 .. N/2, each the mean-square value
# (per sample) of that bin's component: |X_0|^2 / N^2, 2 |X_k|^2 / N^2 for 0 < k < N/2,
# |X_(N/2)|^2 / N^2. The bins sum to the mean square of the samples (Parseval).
proc measure::power_spectrum {x} {
    set n [llength $x]
    set im [lrepeat $n 0.0]
    lassign [measure::fft $x $im] re im
    set p {}
    set n2 [expr {double($n) * $n}]
    for {set k 0} {$k <= $n / 2} {incr k} {
        set m [expr {([lindex $re $k] ** 2 + [lindex $im $k] ** 2) / $n2}]
        lappend p [expr {($k == 0 || 2 * $k == $n) ? $m : 2 * $m}]
    }
    return $p
}

# SNDR and SFDR of the codes of a coherent sine with `cycles` periods in the record (the
# signal's bin). The record's length must be a power of two, at least 64. Signal: the power
# in the signal bin; noise and distortion: all other bins up to N/2 except DC; the largest
# spur: the largest of those bins. Error when the codes are garbled, the record is too
# short or not a power of two, the signal bin is not the largest one, or nothing but the
# signal is there. Returns a dict:
#   sndr_db      10 log10(signal / (noise + distortion))
#   sfdr_db      10 log10(signal / largest spur)
#   signal_bin   cycles
#   spur_bin     the largest spur's bin
#   signal_dbfs  the signal's amplitude against a full-scale sine (256 LSB peak)
proc measure::sndr_db {codes cycles} {
    set codes [measure::check_codes $codes]
    set n [llength $codes]
    if {$n < 64 || ($n & ($n - 1)) != 0} {
        error "sndr_db: the record must have a power-of-two length >= 64, got $n"
    }
    if {![regexp {^[1-9][0-9]*$} $cycles] || 2 * $cycles >= $n} {
        error "sndr_db: cycles must be an integer 1 .. [expr {$n / 2 - 1}], got \"$cycles\""
    }
    set p [measure::power_spectrum $codes]
    set sig [lindex $p $cycles]
    set nad 0.0
    set spur 0.0
    set spur_bin -1
    for {set k 1} {$k <= $n / 2} {incr k} {
        if {$k == $cycles} continue
        set v [lindex $p $k]
        set nad [expr {$nad + $v}]
        if {$v > $spur} {set spur $v; set spur_bin $k}
    }
    if {$sig <= 0.0} {
        error "sndr_db: no signal in bin $cycles"
    }
    if {$spur >= $sig} {
        error "sndr_db: bin $spur_bin holds more than the signal's bin $cycles (not a sine\
            of $cycles periods, or no conversion)"
    }
    if {$nad <= 0.0} {
        error "sndr_db: nothing but the signal in the record (no quantisation error)"
    }
    dict create sndr_db [expr {10 * log10($sig / $nad)}] \
        sfdr_db [expr {10 * log10($sig / $spur)}] \
        signal_bin $cycles spur_bin $spur_bin \
        signal_dbfs [expr {20 * log10(sqrt(2 * $sig) / 256.0)}]
}

# The hits of each code 0..511 in the codes, a list of 512 counts.
proc measure::histogram {codes} {
    set h [lrepeat 512 0]
    foreach c $codes {lset h $c [expr {[lindex $h $c] + 1}]}
    return $h
}

# A ramp's histogram, the end codes required: codes 0 and 511 must be hit, else the ramp
# did not cover the range and the inner codes' counts say nothing.
proc measure::ramp_histogram {codes} {
    set h [measure::histogram [measure::check_codes $codes]]
    foreach c {0 511} {
        if {[lindex $h $c] == 0} {
            error "code $c never appears: the ramp does not overdrive that end of the range"
        }
    }
    return $h
}

# Missing codes of a ramp: the codes 1..510 that are never hit. Returns a dict
# count (how many) and codes (the list, ascending).
proc measure::missing_codes {codes} {
    set h [measure::ramp_histogram $codes]
    set miss {}
    for {set c 1} {$c <= 510} {incr c} {
        if {[lindex $h $c] == 0} {lappend miss $c}
    }
    dict create count [llength $miss] codes $miss
}

# Code-density DNL and INL of a ramp, in LSB. The end codes are excluded: the average width
# is that of codes 1..510, DNL_c = hits_c / average - 1 for c = 1..510, and the INL at
# transition k (the lower edge of code k, k = 1..511) is sum(j = 1..k-1) DNL_j, the end-point
# INL: zero at transitions 1 and 511, positive where a transition lies above the line
# through those two. The ramp must give at least 4 samples a code on average (a resolution
# of 1/4 LSB or finer). Returns a dict:
#   dnl_max  worst |DNL|, dnl_worst its signed value, dnl_code its code
#   inl_max  worst |INL|, inl_worst its signed value, inl_transition its transition
#   dnl      DNL of codes 1..510,  inl  INL of transitions 1..511
# Where two codes share the worst magnitude, the lower one is named.
proc measure::inl_dnl {codes} {
    set h [measure::ramp_histogram $codes]
    set total 0
    for {set c 1} {$c <= 510} {incr c} {incr total [lindex $h $c]}
    if {$total < 4 * 510} {
        error "inl_dnl: $total samples in codes 1..510, fewer than 4 a code"
    }
    set avg [expr {$total / 510.0}]
    set dnl {}
    set inl {0.0}
    set acc 0.0
    set dnl_max -1; set inl_max 0.0; set dnl_worst 0; set dnl_code 0
    set inl_worst 0.0; set inl_tr 1
    for {set c 1} {$c <= 510} {incr c} {
        set d [expr {[lindex $h $c] / $avg - 1.0}]
        lappend dnl $d
        if {abs($d) > $dnl_max} {set dnl_max [expr {abs($d)}]; set dnl_worst $d; set dnl_code $c}
        set acc [expr {$acc + $d}]
        # transition c + 1; the last one (511) is zero up to rounding
        set i [expr {$c == 510 ? 0.0 : $acc}]
        lappend inl $i
        if {abs($i) > $inl_max} {
            set inl_max [expr {abs($i)}]; set inl_worst $i; set inl_tr [expr {$c + 1}]
        }
    }
    dict create dnl_max $dnl_max dnl_worst $dnl_worst dnl_code $dnl_code \
        inl_max $inl_max inl_worst $inl_worst inl_transition $inl_tr dnl $dnl inl $inl
}
