# Tolvern -- tests of the loop-gain and phase-margin measurement (benches/loop_pm.ctl) on
# synthetic loops with known return ratios (tests/cases/loop_synth.inc): two-pole loops,
# loaded on both sides of each break, in states of known margin; the worst picked in both
# orders; a state set apart; operating points off or unread, a loop without a crossover, an
# inverted loop and a short state list, which must not give the worst figures.
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# Known answers: T(f) = 1e4 g (5/17) / ((1 + j f/1 kHz)(1 + j f/f2)).
proc t_mag {g f2 f} {
    set a0 [expr {1e4 * abs($g) * 5.0 / 17.0}]
    return [expr {$a0 / sqrt((1 + ($f/1e3)**2) * (1 + ($f/$f2)**2))}]
}
# Crossover (Hz) by bisection in log f.
proc t_fc {g f2} {
    set lo 0.0
    set hi 10.0
    for {set i 0} {$i < 200} {incr i} {
        set m [expr {($lo + $hi)/2}]
        if {[t_mag $g $f2 [expr {10**$m}]] > 1} {set lo $m} else {set hi $m}
    }
    return [expr {10**$lo}]
}
# Phase margin (deg); an inverted loop (g < 0) has the margin less 180.
proc t_pm {g f2} {
    set fc [t_fc $g $f2]
    set pm [expr {180 - (atan($fc/1e3) + atan($fc/$f2)) * 180 / acos(-1)}]
    if {$g < 0} {set pm [expr {$pm - 180}]}
    return $pm
}
proc t_g0 {g f2} {return [expr {20*log10([t_mag $g $f2 1.0])}]}

# A deck of the synthetic loops in the states given: each state a dict with dg df cg cf
# (defaults 1, 30 MHz, 1, 30 MHz), vodr (0), vocmr (0.6) and judged (1); "name" its name.
# Options: -norefs drops the vocm_ref node, -nstates gives another count.
proc loop_deck {states args} {
    global root
    set opts [dict merge {-norefs 0 -nstates {}} $args]
    set names {}
    set judged {}
    set par {}
    set vodr {}
    set vocmr {}
    for {set n 0} {$n < 4} {incr n} {
        set s [dict merge {dg 1 df 30e6 cg 1 cf 30e6 vodr 0 vocmr 0.6 judged 1 name unused} \
                   [lindex [concat $states {{} {} {} {}}] $n]]
        lappend par "dg$n=[dict get $s dg] df$n=[dict get $s df] cg$n=[dict get $s cg] cf$n=[dict get $s cf]"
        lappend vodr [dict get $s vodr]
        lappend vocmr [dict get $s vocmr]
        if {$n < [llength $states]} {
            lappend names [dict get $s name]
            lappend judged [dict get $s judged]
        }
    }
    set ns [dict get $opts -nstates]
    if {$ns eq {}} {set ns [llength $states]}
    set d "* loop_pm test deck (written by tests/loop_pm.test)\n"
    append d ".include $root/tests/cases/loop_synth.inc\n"
    foreach p $par {append d ".param $p\n"}
    append d "Bvodr vod_ref 0 v=sel(v(st),[join $vodr ,])\n"
    if {![dict get $opts -norefs]} {
        append d "Bvocmr vocm_ref 0 v=sel(v(st),[join $vocmr ,])\n"
    }
    append d ".csparam nstates=$ns loop_fstart=1 loop_fstop=10e9 loop_ppd=20 loop_oktol=10e-3\n"
    append d ".control\nset num_threads=1\nset loop_states = ( [join $names] )\n"
    append d "set loop_judged = ( [join $judged] )\n.endc\n"
    append d ".include $root/benches/loop_pm.ctl\n.end\n"
    return $d
}

# Runs ngspice on a deck with an empty HOME; returns a dict of the "name = number" lines
# (key _status: ngspice's exit status, _out: its output).
proc run_loop {text} {
    set dir [makeDirectory loop_pm_run]
    set home [makeDirectory loop_pm_home]
    set f [file join $dir deck.sp]
    set fh [open $f w]; puts $fh $text; close $fh
    set status [catch {exec env HOME=$home ngspice -b $f 2>@1} out]
    set r [dict create _status $status _out $out]
    foreach line [split $out \n] {
        if {[regexp {^(\S+) = (\S+)$} [string trim $line] -> k v] && [string is double -strict $v]} {
            dict set r $k $v
        }
    }
    return $r
}

proc near {a b tol} {return [expr {abs($a - $b) <= $tol}]}

set s_dm_low [dict create name slow_dm df 3e6 cf 20e6]
set s_cm_low [dict create name slow_cm df 30e6 cf 5e6]

test loop-known-1 {two states: each margin, crossover and gain as computed; the worst of each loop} -body {
    set r [run_loop [loop_deck [list $s_dm_low $s_cm_low]]]
    list [near [dict get $r slow_dm_dm_pm_deg] [t_pm 1 3e6] 0.3] \
        [near [dict get $r slow_cm_dm_pm_deg] [t_pm 1 30e6] 0.3] \
        [near [dict get $r slow_dm_cm_pm_deg] [t_pm 1 20e6] 0.3] \
        [near [dict get $r slow_cm_cm_pm_deg] [t_pm 1 5e6] 0.3] \
        [near [dict get $r slow_dm_dm_ugf_mhz] [expr {[t_fc 1 3e6]/1e6}] [expr {0.01*[t_fc 1 3e6]/1e6}]] \
        [near [dict get $r slow_dm_dm_gain_db] [t_g0 1 3e6] 0.05] \
        [near [dict get $r dm_pm_deg] [t_pm 1 3e6] 0.3] \
        [near [dict get $r cm_pm_deg] [t_pm 1 5e6] 0.3] \
        [near [dict get $r ugf_mhz] [expr {[t_fc 1 3e6]/1e6}] [expr {0.01*[t_fc 1 3e6]/1e6}]] \
        [near [dict get $r loop_gain_db] [t_g0 1 3e6] 0.05] \
        [dict get $r op_errors] [dict get $r missing_measures]
} -result {1 1 1 1 1 1 1 1 1 1 0 0}

test loop-known-2 {the same states in the other order give the same worst} -body {
    set r [run_loop [loop_deck [list $s_cm_low $s_dm_low]]]
    list [near [dict get $r dm_pm_deg] [t_pm 1 3e6] 0.3] [near [dict get $r cm_pm_deg] [t_pm 1 5e6] 0.3]
} -result {1 1}

test loop-known-margins {the known margins differ enough that a wrong pick shows} -body {
    list [expr {[t_pm 1 30e6] - [t_pm 1 3e6] > 10}] [expr {[t_pm 1 20e6] - [t_pm 1 5e6] > 5}]
} -result {1 1}

test loop-gain-factor {twice the loop gain moves the margin and the gain as computed} -body {
    set r [run_loop [loop_deck [list [dict create name g2 dg 2 df 3e6]]]]
    list [near [dict get $r dm_pm_deg] [t_pm 2 3e6] 0.3] [near [dict get $r loop_gain_db] [t_g0 2 3e6] 0.05] \
        [expr {abs([t_pm 2 3e6] - [t_pm 1 3e6]) > 5}]
} -result {1 1 1}

test loop-apart {a state set apart is printed and stays out of the worst} -body {
    set r [run_loop [loop_deck [list $s_cm_low [dict create name idle df 0.3e6 judged 0]]]]
    list [near [dict get $r idle_dm_pm_deg] [t_pm 1 0.3e6] 0.3] \
        [near [dict get $r dm_pm_deg] [t_pm 1 30e6] 0.3] [dict exists $r idle_dm_ugf_mhz]
} -result {1 1 0}

test loop-op-off {an output difference 50 mV from its reference: no worst figures} -body {
    set r [run_loop [loop_deck [list $s_dm_low [dict create name off vodr 0.05]]]]
    list [dict get $r op_errors] [dict exists $r dm_pm_deg] [dict exists $r cm_pm_deg] [dict exists $r slow_dm_dm_pm_deg]
} -result {1 0 0 1}

test loop-op-cm-off {an output common mode 20 mV from its reference: no worst figures} -body {
    set r [run_loop [loop_deck [list [dict create name off vocmr 0.62] $s_dm_low]]]
    list [dict get $r op_errors] [dict exists $r dm_pm_deg]
} -result {1 0}

test loop-op-within {5 mV from the reference is within the 10 mV tolerance} -body {
    set r [run_loop [loop_deck [list [dict create name near vodr 0.005 vocmr 0.595]]]]
    list [dict get $r op_errors] [dict exists $r dm_pm_deg]
} -result {0 1}

test loop-no-crossover {a loop whose gain never reaches 1: missing, no worst figures} -body {
    set r [run_loop [loop_deck [list $s_dm_low [dict create name weak dg 1e-5]]]]
    list [dict get $r missing_measures] [dict exists $r weak_dm_pm_deg] [dict exists $r dm_pm_deg]
} -result {1 0 0}

test loop-inverted {an inverted loop reads its margin less 180, a negative one} -body {
    set r [run_loop [loop_deck [list [dict create name inv dg -1 df 3e6]]]]
    list [near [dict get $r inv_dm_pm_deg] [t_pm -1 3e6] 0.3] [expr {[dict get $r dm_pm_deg] < 0}]
} -result {1 1}

test loop-unread-ref {a reference node missing: the point is unread, no worst figures} -body {
    set r [run_loop [loop_deck [list $s_dm_low] -norefs 1]]
    list [expr {[dict get $r op_errors] > 0}] [dict exists $r dm_pm_deg]
} -result {1 0}

test loop-judged-short {a state without its entry in loop_judged: missing, no worst figures} -body {
    set d [loop_deck [list $s_dm_low $s_cm_low]]
    regsub {set loop_judged = \( 1 1 \)} $d {set loop_judged = ( 1 )} d
    set r [run_loop $d]
    list [expr {[dict get $r missing_measures] > 0}] [dict exists $r dm_pm_deg]
} -result {1 0}

test loop-short-list {fewer states run than the deck declares: no worst figures} -body {
    set r [run_loop [loop_deck [list $s_dm_low] -nstates 2]]
    list [expr {[dict get $r missing_measures] > 0}] [dict exists $r dm_pm_deg]
} -result {1 0}

cleanupTests
