# Tolvern -- model: tests of the real-number model (model/tolvern_model.sv) with the
# sequencer's RTL, run in Icarus through its Tcl driver (model/model.tcl)
# Ideal parameters must give the ideal mid-rise code floor((vin / 1.2 + 0.5) 512) on the ten
# DC points, a ramp and a sine (the sign conventions of the front end against the RTL's
# reconstruction); comparator levels moved 100 mV keep every code; a level beyond the
# redundancy loses codes; a gain, the offsets and the noise move the codes as computed here.
# The model is compiled once; without iverilog or vvp every test fails (nothing is skipped).
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model model.tcl]
source [file join $root model measure.tcl]

proc near {x t tol} { expr {abs($x - $t) <= $tol} }

# scratch folder outside the project, removed at the end
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    model_test_[pid]]
set built [catch {model::compile [file join $scratch build]} vvp]
proc model {pars inputs} {
    if {$::built} {error "the model did not compile: $::vvp"}
    model::run $::vvp $pars $inputs [file join $::scratch run]
}
proc ideal {inputs} { lmap v $inputs {model::ideal_code $v} }
# the inputs where two code lists differ, as {input code_a code_b} triples
proc diffs {inputs a b} {
    set d {}
    foreach v $inputs x $a y $b {
        if {$x != $y} {lappend d [list $v $x $y]}
    }
    return $d
}

set P [model::ideal_params 0.6]
set ramp [model::ramp 8 4]
set ideal_ramp [ideal $ramp]

test model-0.compile {the model compiles with the sequencer's RTL} -body {
    list $built [file exists $vvp]
} -result {0 1}

# --- ideal parameters: the ideal code
test model-1.dc {ideal parameters: the ten DC points convert to their codes} -body {
    model $P [model::dc_points]
} -result {3 64 128 191 255 256 320 384 447 508}

test model-1.ramp {ideal parameters: a ramp of 8 a code converts to the ideal codes, none missing} -body {
    set c [model $P $ramp]
    list [llength [diffs $ramp $c $ideal_ramp]] [measure::missing_codes $c] \
        [lindex $c 0] [lindex $c end]
} -result {0 {count 0 codes {}} 0 511}

test model-1.sine {ideal parameters: a -0.5 dBFS sine of 4096 samples converts to the ideal codes} -body {
    set v [model::sine 4096 127 -0.5 0.3]
    set c [model $P $v]
    list [llength [diffs $v $c [ideal $v]]] \
        [near [dict get [measure::sndr_db $c 127] sndr_db] [dict get [measure::sndr_db [ideal $v] 127] sndr_db] 1e-9]
} -result {0 1}

# --- comparator levels moved 100 mV (1/6 of Vref, inside the redundancy of +-Vref/4):
# every code kept, and with the gains ideal even every code unchanged
foreach {name par v} {
    hi_up    level_hi_v  0.25
    hi_down  level_hi_v  0.05
    lo_up    level_lo_v -0.05
    lo_down  level_lo_v -0.25
} {
    test model-2.$name "$par at $v V (moved 100 mV): no missing code" -body {
        set c [model [dict replace $P $par $v] $ramp]
        list [measure::missing_codes $c] [llength [diffs $ramp $c $ideal_ramp]]
    } -result {{count 0 codes {}} 0}
}

# --- a level beyond the redundancy: residues leave +-Vref and codes go missing
foreach {name par v} {
    hi_beyond level_hi_v  0.33
    lo_beyond level_lo_v -0.33
} {
    test model-3.$name "$par at $v V (beyond +-Vref/2): codes missing" -body {
        set m [measure::missing_codes [model [dict replace $P $par $v] $ramp]]
        expr {[dict get $m count] > 0}
    } -result 1
}

# --- gain_a 2.02 and dac_a 1.02 (Cs/Cf 1.02) at vin = 0.42 V, by hand, V (set A: OUT = 2.02 v - 1.02 d 0.6,
# set B: OUT = 2 v - d 0.6, comparators at +-0.15 V):
#   c1: 0.42 > 0.15, d1 = +1; OUT1 = 2.02 (0.42) - 1.02 (0.6) = 0.2364
#   c2: OUT1 > 0.15, comparator digit +1, d2 = -1; OUT2 = 2 (-0.2364) + 0.6 = 0.1272
#   c3: d3 = 0; OUT3 = 2.02 (0.1272) = 0.256944
#   c4: d4 = +1; OUT4 = 2 (0.256944) - 0.6 = -0.086112
#   c5: d5 = 0; OUT5 = 2.02 (-0.086112) = -0.17394624
#   c6: d6 = -1; OUT6 = 2 (-0.17394624) + 0.6 = 0.25210752
#   c7: d7 = +1; OUT7 = 2.02 (0.25210752) - 1.02 (0.6) = -0.10274281
#   c8: d8 = 0; OUT8 = 2 (-0.10274281) = -0.20548562;  c9: b9 = 0
#   code = 256 + 128 + 64 - 0 - 16 - 0 + 4 - 2 - 0 - 0 = 434
# Ideal (gain 2): d = +1 -1 0 +1 0 -1 0 +1, b9 0: code 435 = floor((0.42/1.2 + 0.5) 512).
test model-4.gain_a {gain_a 2.02, dac_a 1.02: 0.42 V converts to 434, not the ideal 435} -body {
    list [model [dict replace $P gain_a 2.02 dac_a 1.02] {0.42}] [model $P {0.42}]
} -result {434 435}

# --- offsets. A residue offset e (fraction of Vref) in every amplification reads as the
# input plus e LSB (the reversal leaves e 2^-8 of Vref; Tolvern architecture, section
# Algorithm): 60 mV = 0.1 Vref moves every transition 0.1 LSB down, past the ramp's sample
# 1/16 LSB below it (which reads one code higher) and short of the one 3/16 below. An
# offset c in cycle 1 alone reads as the input plus c / 2 of Vref: 1.2 mV is 0.256 LSB,
# past the samples 1/16 and 3/16 LSB below each transition, short of the one 5/16 below
# (the same offset also in cycles 3, 5 and 7 would read as c (1/2 - 1/8 - 1/32 - 1/128),
# 0.172 LSB: one sample). Negative offsets move the transitions up: the samples above each
# read one code lower. A wrong sign, a missing reversal or a wrong weight breaks it.
# The result: how many ramp samples read one code higher (up) or lower (down) than ideal,
# by their place against the nearest transition in 1/16 LSB, and how many differ otherwise.
proc offset_pattern {pars} {
    set c [model $pars $::ramp]
    set r [dict create up-1 0 up-3 0 down1 0 down3 0 other 0]
    foreach v $::ramp x $c y $::ideal_ramp {
        if {$x == $y} continue
        set t [expr {($v + 0.6) / (1.2 / 512)}]
        set u [expr {round(16 * ($t - round($t)))}]
        if {$x == $y + 1 && $u in {-1 -3}} {
            dict incr r up$u
        } elseif {$x == $y - 1 && $u in {1 3}} {
            dict incr r down$u
        } else {
            dict incr r other
        }
    }
    return $r
}
foreach {name edit want} {
    residue_pos {offset_a_v  0.06  offset_b_v  0.06}  {up-1 511 up-3 0 down1 0 down3 0 other 0}
    residue_neg {offset_a_v -0.06  offset_b_v -0.06}  {up-1 0 up-3 0 down1 511 down3 0 other 0}
    cycle1_pos  {cycle1_offset_v  0.0012}             {up-1 511 up-3 511 down1 0 down3 0 other 0}
    cycle1_neg  {cycle1_offset_v -0.0012}             {up-1 0 up-3 0 down1 511 down3 511 other 0}
} {
    test model-5.$name "offsets $edit: the transitions move as computed" -body {
        offset_pattern [dict replace $P {*}$edit]
    } -result $want
}

# --- noise: 0.5 mV rms (0.2133 LSB) adds its power to the quantisation error of the same
# sine: expected SNDR = signal / (NAD of the ideal codes + (0.5 mV / LSB)^2). The noise power
# of 4096 draws scatters by about 2 %, 0.1 dB here; 0.3 dB allowed. Sigma taken twice as
# large would give 2.3 dB less.
test model-6.noise {noise 0.5 mV rms: SNDR as computed; the same seed repeats, another does not} -body {
    set v [model::sine 4096 127 -0.5 0.3]
    set q [measure::sndr_db [ideal $v] 127]
    set s0 [expr {10 * log10(pow(10, -0.5 / 10) * 256 * 256 / 2)}]   ;# signal, LSB^2, dB
    set nad [expr {pow(10, ($s0 - [dict get $q sndr_db]) / 10)}]
    set want [expr {$s0 - 10 * log10($nad + pow(0.0005 / (1.2 / 512), 2))}]
    set p [dict replace $P noise_v 0.0005 seed 11]
    set c1 [model $p $v]
    set c2 [model $p $v]
    set c3 [model [dict replace $p seed 12] $v]
    list [near [dict get [measure::sndr_db $c1 127] sndr_db] $want 0.3] [expr {$c1 eq $c2}] \
        [expr {$c1 ne $c3}]
} -result {1 1 1}

# --- the model refuses to run without its inputs
test model-7.plusarg {a missing plusarg stops the model with its name} -body {
    if {$built} {error "the model did not compile: $vvp"}
    set pa [lsearch -all -inline -not [model::plusargs $P] +level_zero_v=*]
    list [catch {exec vvp -n $vvp {*}$pa +inputs=x +codes=y 2>@1} out] \
        [regexp {plusarg \+level_zero_v= is missing \(no default\)} $out]
} -result {1 1}
foreach {name arg msg} {
    gain     +gain_a=2.0x    {+gain_a=2.0x is not a number}
    infinite +gain_b=1e400   {+gain_b=1e400 is not a number}
    seed     +seed=x         {+seed=x is not a decimal integer of 1 to 9 digits}
} {
    test model-7.garbled_$name "a garbled plusarg stops the model: $arg" -body {
        if {$built} {error "the model did not compile: $vvp"}
        set k [lindex [split $arg =] 0]
        set pa [lsearch -all -inline -not [model::plusargs $P] $k=*]
        list [catch {exec vvp -n $vvp {*}$pa $arg +inputs=x +codes=y 2>@1} out] \
            [expr {[string first $msg $out] >= 0}]
    } -result {1 1}
}
test model-7.inputs {a garbled inputs file stops the model at its line; a missing one too} -body {
    if {$built} {error "the model did not compile: $vvp"}
    set f [file join $root tests cases model_inputs_garbled.txt]
    set c [file join $scratch run no_codes.txt]
    list [catch {exec vvp -n $vvp {*}[model::plusargs $P] +inputs=$f +codes=$c 2>@1} out] \
        [regexp {model_inputs_garbled.txt line 4 is not a voltage: 0.3x} $out] \
        [catch {exec vvp -n $vvp {*}[model::plusargs $P] +inputs=$f.none +codes=$c 2>@1} out2] \
        [regexp {cannot read the inputs file} $out2] [file exists $c]
} -result {1 1 1 1 0}
test model-7.run {model::run fails on a vvp failure, with the model's message} -body {
    model [dict replace $P vref_v -0.6] {0.1}
} -returnCodes error -match glob -result {the model failed (vvp):*+vref_v= is not positive*}

file delete -force $scratch
cleanupTests
