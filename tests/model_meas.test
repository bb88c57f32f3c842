# Tolvern -- model_meas: tests of the measurement code (model/measure.tcl) and of the model
# driver's reading of codes files (model/model.tcl)
# Known answers: sines quantised here to 9 bits, with and without planted spurs, whose
# expected SNDR and SFDR are computed in the time domain (a one-bin DFT by direct sums and
# the samples' AC power, Parseval), independently of the FFT; code lists of known transfers
# for missing codes, DNL and INL. No test runs the model.
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model model.tcl]
source [file join $root model measure.tcl]

proc near {x t tol} { expr {abs($x - $t) <= $tol} }

# The ideal 9-bit mid-rise code of v (V): floor((v / 1.2 + 0.5) 512) within 0..511.
proc q9 {v} {
    set c [expr {int(floor(($v / 1.2 + 0.5) * 512))}]
    expr {$c < 0 ? 0 : ($c > 511 ? 511 : $c)}
}

# n samples of sum over {bin amplitude_v phase} of amplitude cos(2 pi bin i / n + phase).
proc tones {n tones} {
    set x {}
    set w [expr {2 * acos(-1) / $n}]
    for {set i 0} {$i < $n} {incr i} {
        set v 0.0
        foreach {k a ph} $tones {set v [expr {$v + $a * cos($w * $k * $i + $ph)}]}
        lappend x $v
    }
    return $x
}
proc quantise {x} { lmap v $x {q9 $v} }

# Mean-square value of bin k's component by direct sums (no FFT): for 0 < k < n/2,
# (a^2 + b^2) / 2 with a, b = (2/n) sum x cos, sin; for k = n/2, ((1/n) sum x (-1)^i)^2.
proc bin_power {x k} {
    set n [llength $x]
    set w [expr {2 * acos(-1) * $k / $n}]
    set a 0.0; set b 0.0; set i 0
    foreach v $x {
        set a [expr {$a + $v * cos($w * $i)}]
        set b [expr {$b + $v * sin($w * $i)}]
        incr i
    }
    if {2 * $k == $n} { return [expr {($a / $n) ** 2}] }
    expr {((2.0 * $a / $n) ** 2 + (2.0 * $b / $n) ** 2) / 2}
}
# The AC power of x: the mean square about its mean.
proc ac_power {x} {
    set m [expr {[tcl::mathop::+ {*}$x] / double([llength $x])}]
    set s 0.0
    foreach v $x {set s [expr {$s + ($v - $m) ** 2}]}
    expr {$s / [llength $x]}
}
# The expected SNDR of codes x with the signal in bin k: signal over (AC power - signal).
proc want_sndr {x k} {
    set s [bin_power $x $k]
    expr {10 * log10($s / ([ac_power $x] - $s))}
}
proc want_sfdr {x k j} { expr {10 * log10([bin_power $x $k] / [bin_power $x $j])} }

set N 4096
set K 127
set A [expr {0.6 * pow(10, -0.5 / 20)}]          ;# -0.5 dBFS
set clean [quantise [tones $N [list $K $A 0.3]]]

# --- SNDR of an ideally quantised sine
test model_meas-1.1 {SNDR of a 9-bit quantised sine at -0.5 dBFS: as computed from its own samples} -body {
    set r [measure::sndr_db $clean $K]
    set w [want_sndr $clean $K]
    # 6.02 N + 1.76 - 0.5 dB = 55.44 dB for a -0.5 dBFS sine; the quantisation error of one
    # record of 4096 samples scatters about that by about 0.1 dB, so 0.3 dB is allowed there
    list [near [dict get $r sndr_db] $w 0.01] [near [dict get $r sndr_db] 55.44 0.3] \
        [dict get $r signal_bin] [near [dict get $r signal_dbfs] -0.5 0.01]
} -result {1 1 127 1}

test model_meas-1.2 {SNDR of a full-scale sine (one sample clipped at code 511): as computed} -body {
    set x [quantise [tones $N [list 131 0.6 0.1]]]
    near [dict get [measure::sndr_db $x 131] sndr_db] [want_sndr $x 131] 0.01
} -result 1

test model_meas-1.3 {SNDR of a 6-bit-like coarse record (codes in steps of 8) is 18 dB lower} -body {
    # the same sine quantised with an 8 LSB step: 3 bits fewer, about 18.1 dB lower
    set x [lmap v [tones $N [list $K $A 0.3]] {expr {8 * int(floor(($v / 1.2 + 0.5) * 64))}}]
    set r [dict get [measure::sndr_db $x $K] sndr_db]
    list [near $r [want_sndr $x $K] 0.01] [near $r [expr {55.44 - 18.06}] 0.5]
} -result {1 1}

# --- a planted spur: SFDR at the spur's level, SNDR down as computed
foreach {name t2 t3 worst} {
    h3_larger  0.005  0.01   381
    h2_larger  0.01   0.005  254
} {
    # spurs at 254 and 381 (second and third harmonic of bin 127), -40 and -46 dBc about,
    # in both orders: SFDR must follow the larger one
    test model_meas-2.$name "two spurs, the larger at bin $worst: SFDR and SNDR as computed" -body {
        set a2 [expr {$t2 * $A}]; set a3 [expr {$t3 * $A}]
        set x [quantise [tones $N [list $K $A 0.3 254 $a2 1.0 381 $a3 2.0]]]
        set r [measure::sndr_db $x $K]
        set big [expr {max($t2, $t3)}]
        list [dict get $r spur_bin] [near [dict get $r sfdr_db] [want_sfdr $x $K $worst] 0.01] \
            [near [dict get $r sfdr_db] [expr {-20 * log10($big)}] 0.1] \
            [near [dict get $r sndr_db] [want_sndr $x $K] 0.01] \
            [expr {[dict get $r sndr_db] < [dict get [measure::sndr_db $clean $K] sndr_db] - 10}]
    } -result [list $worst 1 1 1 1]
}

test model_meas-2.nyquist {a spur at N/2 (counted once, not twice): SFDR 40 - 3.01 dB} -body {
    # a cosine of amplitude B at N/2 has power B^2, the sine A^2/2: SFDR 20 log(A/B) - 3.01
    set x [quantise [tones $N [list $K $A 0.3 [expr {$N / 2}] [expr {0.01 * $A}] 0.0]]]
    set r [measure::sndr_db $x $K]
    list [dict get $r spur_bin] [near [dict get $r sfdr_db] [want_sfdr $x $K [expr {$N / 2}]] 0.01] \
        [near [dict get $r sfdr_db] [expr {40 - 10 * log10(2)}] 0.1] \
        [near [dict get $r sndr_db] [want_sndr $x $K] 0.01]
} -result [list 2048 1 1 1]

test model_meas-2.dc {a DC offset of 20 codes changes nothing (DC is excluded)} -body {
    set x [quantise [tones $N [list $K [expr {0.9 * $A}] 0.3]]]
    set y [lmap c $x {expr {$c + 20}}]
    expr {abs([dict get [measure::sndr_db $x $K] sndr_db] - [dict get [measure::sndr_db $y $K] sndr_db]) < 1e-9}
} -result 1

# --- what must fail
foreach {name codes cycles msg} {
    empty      {}                 3   {no codes}
    garbled    {1 2 x 4}          3   {code 2 is not a code 0..511: "x"}
    real       {1 2 3.0 4}        3   {code 2 is not a code 0..511: "3.0"}
    octal      {1 2 017 4}        3   {code 2 is not a code 0..511: "017"}
    over       {1 2 512 4}        3   {code 2 is not a code 0..511: "512"}
    negative   {1 -2 3 4}         3   {code 1 is not a code 0..511: "-2"}
} {
    test model_meas-3.$name "sndr_db refuses codes: $name" -body {
        measure::sndr_db $codes $cycles
    } -returnCodes error -result $msg
}
test model_meas-3.length {a record of 4095 or 32 codes fails} -body {
    list [catch {measure::sndr_db [lrange $clean 1 end] $K} m1] $m1 \
        [catch {measure::sndr_db [lrange $clean 0 31] 3} m2] $m2
} -result {1 {sndr_db: the record must have a power-of-two length >= 64, got 4095} 1 {sndr_db: the record must have a power-of-two length >= 64, got 32}}
test model_meas-3.cycles {a signal bin of 0, 2048 or a word fails} -body {
    list [catch {measure::sndr_db $clean 0} m1] [catch {measure::sndr_db $clean 2048} m2] \
        [catch {measure::sndr_db $clean x} m3] $m3
} -result {1 1 1 {sndr_db: cycles must be an integer 1 .. 2047, got "x"}}
test model_meas-3.wrong_bin {a signal bin that is not the sine's fails} -body {
    measure::sndr_db $clean 131
} -returnCodes error -result {sndr_db: bin 127 holds more than the signal's bin 131 (not a sine of 131 periods, or no conversion)}
test model_meas-3.flat {a constant record (no conversion) fails} -body {
    measure::sndr_db [lrepeat 64 256] 5
} -returnCodes error -result {sndr_db: no signal in bin 5}

# --- code density: ramps as code lists, m samples a code from code 0 to 511
proc ramp_codes {m {widths {}}} {
    set r {}
    for {set c 0} {$c <= 511} {incr c} {
        set w [expr {[dict exists $widths $c] ? [dict get $widths $c] : $m}]
        lappend r {*}[lrepeat $w $c]
    }
    return $r
}

test model_meas-4.none {a ramp of 8 samples a code: no missing code} -body {
    measure::missing_codes [ramp_codes 8]
} -result {count 0 codes {}}
test model_meas-4.one {code 200 planted missing (its samples read 201): found} -body {
    measure::missing_codes [ramp_codes 8 {200 0 201 16}]
} -result {count 1 codes 200}
test model_meas-4.edges {codes 1 and 510 missing (the ends of the counted range): found} -body {
    measure::missing_codes [ramp_codes 8 {1 0 510 0}]
} -result {count 2 codes {1 510}}
test model_meas-4.end_codes {codes 0 and 511 are not counted as missing, but must appear} -body {
    list [catch {measure::missing_codes [ramp_codes 8 {0 0}]} m1] $m1 \
        [catch {measure::missing_codes [ramp_codes 8 {511 0}]} m2] $m2
} -result {1 {code 0 never appears: the ramp does not overdrive that end of the range} 1 {code 511 never appears: the ramp does not overdrive that end of the range}}
test model_meas-4.garbled {a garbled or empty code list fails} -body {
    list [catch {measure::missing_codes [linsert [ramp_codes 8] 100 1e2]} m1] $m1 \
        [catch {measure::missing_codes {}} m2] $m2
} -result {1 {code 100 is not a code 0..511: "1e2"} 1 {no codes}}

# --- DNL and INL
test model_meas-5.ideal {a uniform ramp: DNL and INL zero} -body {
    set r [measure::inl_dnl [ramp_codes 8]]
    list [dict get $r dnl_max] [dict get $r inl_max] [llength [dict get $r dnl]] [llength [dict get $r inl]]
} -result {0.0 0.0 510 511}

test model_meas-5.wide {code 100 twice as wide: DNL 509/511 there, -1/511 elsewhere; INL 410/511 at transition 101} -body {
    # 511 widths' worth of samples over 510 codes: average 511/510 of a normal code, so
    # DNL(100) = 2 * 510/511 - 1 = 509/511, the others 510/511 - 1 = -1/511; INL at
    # transition 101 = -99/511 + 509/511 = 410/511, at transition 100 = -99/511
    set r [measure::inl_dnl [ramp_codes 8 {100 16}]]
    set d [dict get $r dnl]
    list [near [dict get $r dnl_max] [expr {509 / 511.0}] 1e-12] [dict get $r dnl_code] \
        [near [lindex $d 0] [expr {-1 / 511.0}] 1e-12] [near [lindex $d 509] [expr {-1 / 511.0}] 1e-12] \
        [near [dict get $r inl_worst] [expr {410 / 511.0}] 1e-12] [dict get $r inl_transition] \
        [near [lindex [dict get $r inl] 99] [expr {-99 / 511.0}] 1e-12] \
        [near [lindex [dict get $r inl] 0] 0 1e-12] [near [lindex [dict get $r inl] 510] 0 1e-12]
} -result {1 100 1 1 1 101 1 1 1}

# a wide and a narrow code, in both places and with either the larger: the worst |DNL| is
# named with its sign and code; average width (8 * 508 + hits100 + hits300) / 510
foreach {name h100 h300 code} {
    wide_first_larger    14 4  100
    wide_second_larger   4  14 300
    narrow_second_larger 12 2  300
    narrow_first_larger  2  12 100
} {
    test model_meas-5.$name "codes 100 and 300 with $h100 and $h300 hits: worst DNL at $code" -body {
        set avg [expr {(8 * 508 + $h100 + $h300) / 510.0}]
        set hw [expr {$code == 100 ? $h100 : $h300}]
        set r [measure::inl_dnl [ramp_codes 8 [list 100 $h100 300 $h300]]]
        list [dict get $r dnl_code] [near [dict get $r dnl_worst] [expr {$hw / $avg - 1}] 1e-12] \
            [near [dict get $r dnl_max] [expr {abs($hw / $avg - 1)}] 1e-12]
    } -result [list $code 1 1]
}

# A bowed transfer: transitions at T_k = k + bow 4 k (511 - k) / 511^2 LSB (k = 1..511), read
# by a ramp of 64 samples an LSB. Expected end-point INL at transition k, in LSB of the
# average width W = (T_511 - T_1) / 510: (T_k - T_1) / W - (k - 1). The histogram's counts
# are whole samples, 1/64 LSB each: 0.04 LSB is allowed. The bow is flat at its top, so the
# transition named as the worst may lie some codes away from the computed one; the INL read
# at the computed one is checked instead.
proc bowed {bow} {
    set t {}
    for {set k 1} {$k <= 511} {incr k} {
        lappend t [expr {$k + $bow * 4.0 * $k * (511 - $k) / (511.0 * 511.0)}]
    }
    set codes {}
    set c 0
    for {set j 0} {$j < 64 * 516} {incr j} {
        set u [expr {-2 + ($j + 0.5) / 64.0}]
        while {$c < 511 && [lindex $t $c] <= $u} {incr c}
        lappend codes $c
    }
    set w [expr {([lindex $t 510] - [lindex $t 0]) / 510.0}]
    set worst 0.0; set at 0
    for {set k 1} {$k <= 511} {incr k} {
        set i [expr {([lindex $t [expr {$k - 1}]] - [lindex $t 0]) / $w - ($k - 1)}]
        if {abs($i) > abs($worst)} {set worst $i; set at $k}
    }
    list $codes $worst $at
}
foreach {name bow} {up 2.0 down -1.5} {
    test model_meas-5.bow_$name "a bowed transfer ($bow LSB): INL as computed, with its sign" -body {
        lassign [bowed $bow] codes worst at
        set r [measure::inl_dnl $codes]
        list [near [dict get $r inl_worst] $worst 0.04] [near [dict get $r inl_max] [expr {abs($worst)}] 0.04] \
            [near [lindex [dict get $r inl] [expr {$at - 1}]] $worst 0.04] [expr {[dict get $r dnl_max] < 0.1}] \
            [near [dict get $r inl_worst] [expr {$bow * 0.99}] 0.05]
    } -result {1 1 1 1 1}
}

test model_meas-5.sparse {a ramp of 3 samples a code is too coarse: fails} -body {
    measure::inl_dnl [ramp_codes 3]
} -returnCodes error -result {inl_dnl: 1530 samples in codes 1..510, fewer than 4 a code}
test model_meas-5.bad {garbled, empty or end-less ramps fail} -body {
    list [catch {measure::inl_dnl [lreplace [ramp_codes 8] 5 5 {}]} m1] $m1 \
        [catch {measure::inl_dnl {}} m2] $m2 \
        [catch {measure::inl_dnl [ramp_codes 8 {511 0}]} m3] $m3
} -result {1 {code 5 is not a code 0..511: ""} 1 {no codes} 1 {code 511 never appears: the ramp does not overdrive that end of the range}}

# --- the model's codes file
proc case {name} { file join $::root tests cases model_codes_$name.txt }
test model_meas-6.good {a codes file of three codes reads} -body {
    model::read_codes [case good] 3
} -result {0 256 511}
test model_meas-6.count {the good file read for another count fails} -body {
    model::read_codes [case good] 4
} -returnCodes error -result "[case good] holds 3 codes, not 4"
foreach {name n msg} {
    garbled 4 {line 4 is not a code 0..511: "25x"}
    range   3 {line 3 is not a code 0..511: "512"}
    short   4 {holds 2 codes, not 4}
} {
    test model_meas-6.$name "a bad codes file fails: $name" -body {
        model::read_codes [case $name] $n
    } -returnCodes error -result "[case $name] $msg"
}
test model_meas-6.empty {an empty codes file (no banner: written here) and a missing one fail} -setup {
    set f [makeFile {} model_codes_empty.txt]
    close [open $f w]
} -body {
    list [catch {model::read_codes $f 1} m1] [string match "*holds 0 codes, not 1" $m1] \
        [catch {model::read_codes [file join $::root tests cases no_such_file.txt] 1} m2] $m2
} -cleanup {
    removeFile model_codes_empty.txt
} -result [list 1 1 1 "no codes file [file join $root tests cases no_such_file.txt] (the model wrote none)"]

# --- the model's parameters
test model_meas-7.ideal {the ideal parameters as plusargs} -body {
    model::plusargs [model::ideal_params 0.6]
} -result {+gain_a=2 +gain_b=2 +dac_a=1 +dac_b=1 +offset_a_v=0 +offset_b_v=0 +cycle1_offset_v=0 +level_hi_v=0.14999999999999999 +level_lo_v=-0.14999999999999999 +level_zero_v=0 +noise_v=0 +vref_v=0.59999999999999998 +seed=1}
foreach {name edit msg} {
    missing  {dict unset p gain_b}            {model parameter gain_b is missing}
    unknown  {dict set p gain_c 2}            {unknown model parameter gain_c}
    garbled  {dict set p level_hi_v 0.15V}    {level_hi_v is not a number: "0.15V"}
    nan      {dict set p noise_v nan}         {noise_v is not a number: "nan"}
    seed     {dict set p seed 1.5}            {seed is not a decimal integer 0..999999999: "1.5"}
    seed_oct {dict set p seed 017}            {seed is not a decimal integer 0..999999999: "017"}
} {
    test model_meas-7.$name "a bad parameter set fails: $name" -body {
        set p [model::ideal_params 0.6]
        {*}$edit
        model::plusargs $p
    } -returnCodes error -result $msg
}

# --- the input lists
test model_meas-8.dc {the ten DC points are the ideal centres of their codes} -body {
    set v [model::dc_points]
    list [llength $v] [lmap x $v {q9 $x}] \
        [lmap x $v {expr {round(($x + 0.6) / (1.2 / 512) * 2)}}]
} -result {10 {3 64 128 191 255 256 320 384 447 508} {7 129 257 383 511 513 641 769 895 1017}}
test model_meas-8.ramp {a ramp of 8 a code, 4 LSB beyond each end: 8 samples in every code} -body {
    set v [model::ramp 8 4]
    set h [measure::histogram [lmap x $v {q9 $x}]]
    list [llength $v] [lindex $h 0] [lindex $h 511] [lsort -unique [lrange $h 1 510]] \
        [near [lindex $v 0] [expr {-0.6 - 4 * 1.2 / 512 + 1.2 / 512 / 16}] 1e-15]
} -result {4160 40 40 8 1}
test model_meas-8.sine {the coherent sine: amplitude -0.5 dBFS, its bin prime, bad ones refused} -body {
    set v [model::sine 4096 127 -0.5 0.3]
    list [llength $v] [near [tcl::mathfunc::max {*}$v] [expr {0.6 * pow(10, -0.025)}] 1e-6] \
        [catch {model::sine 4096 128 -0.5 0} m1] $m1 [catch {model::sine 4000 127 -0.5 0} m2] $m2
} -result {4096 1 1 {cycles must be a prime below n / 2 = 2048, got 128} 1 {n must be a power of two >= 64, got 4000}}

cleanupTests
