# Tolvern -- tests of the MDAC gain fit (benches/gain_fit.ctl) on synthetic readings: a
# chain of amplifications of known gain and offset, laid out in time as the mdac_gain bench
# lays its conversions out (short conversions reading cycles 1 and 2, full ones cycles 1 to
# nlast), written as PWL sources; the fit must give the known gains, offsets and cycle-1
# offset, pick the worse set and reading in either order, and print no gain when a node is
# missing, a digit is garbled, a reading lies past the transient or the points do not
# spread.
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# RSD digit of a residue (V) at +-Vref/4
proc digit {r vref} {
    if {$r > $vref/4} {return 1}
    if {$r < -$vref/4} {return -1}
    return 0
}

# The synthetic readings of a model (a dict):
#   vins      inputs, one a conversion; nfull, nlast as the bench's csparams
#   sa_end sa_hold sb_end sb_hold   slopes of set A (cycle 1) and set B (cycle 2), each
#             reading
#   sa_str sb_str   slopes of set A and set B in the later cycles (sampling OUT straight), at
#             both readings; without them a set's hold slope
#   oa1 ob2 oa ob   offsets (V): set A cycle 1, set B cycle 2, set A later, set B later
#   vref      the reference difference (0.9 - 0.3 V)
#   bump      {k i dv}: add dv to both readings of amplification i of conversion k
# Returns a list of amplifications {k i vs d ideal end hold}.
proc model_chain {m} {
    set vref [dict get $m vref]
    set nconv [llength [dict get $m vins]]
    set nshort [expr {$nconv - [dict get $m nfull]}]
    set amps {}
    set k 0
    foreach vin [dict get $m vins] {
        set last [expr {$k < $nshort ? 2 : [dict get $m nlast]}]
        set vs $vin
        for {set i 1} {$i <= $last} {incr i} {
            if {$i == 2} {set vs [expr {-$hold}]} elseif {$i > 2} {set vs $hold}
            set d [digit $vs $vref]
            set id [expr {2*$vs - $d*$vref}]
            if {$i == 1} {
                set end [expr {[dict get $m sa_end]*$id + [dict get $m oa1]}]
                set hold [expr {[dict get $m sa_hold]*$id + [dict get $m oa1]}]
            } elseif {$i == 2} {
                set end [expr {[dict get $m sb_end]*$id + [dict get $m ob2]}]
                set hold [expr {[dict get $m sb_hold]*$id + [dict get $m ob2]}]
            } elseif {$i % 2} {
                set sl [expr {[dict exists $m sa_str] ? [dict get $m sa_str] : [dict get $m sa_hold]}]
                set end [expr {$sl*$id + [dict get $m oa]}]
                set hold $end
            } else {
                set sl [expr {[dict exists $m sb_str] ? [dict get $m sb_str] : [dict get $m sb_hold]}]
                set end [expr {$sl*$id + [dict get $m ob]}]
                set hold $end
            }
            if {[dict exists $m bump] && [lrange [dict get $m bump] 0 1] eq [list $k $i]} {
                set dv [lindex [dict get $m bump] 2]
                set end [expr {$end + $dv}]
                set hold [expr {$hold + $dv}]
            }
            lappend amps [list $k $i $vs $d $id $end $hold]
        }
        incr k
    }
    return $amps
}

# PWL points from segments {t1 t2 v}, in time order, starting at 0 with the first value.
proc pwl {segs} {
    set segs [lsort -real -index 0 $segs]
    set pts [list 0 [lindex $segs 0 2]]
    foreach s $segs {
        lassign $s t1 t2 v
        lappend pts [format %.6e $t1] $v [format %.6e $t2] $v
    }
    return [join $pts { }]
}

set t0 200e-9
set tcyc 400e-9

# The deck of a model. Options: -drop {node ..} leaves nodes out, -garble {k i v} puts v
# on the digit read for amplification i of conversion k, -tstop cuts the transient.
proc gain_deck {m args} {
    global root t0 tcyc
    set opts [dict merge {-drop {} -garble {} -tstop {}} $args]
    set amps [model_chain $m]
    set nconv [llength [dict get $m vins]]
    set nfull [dict get $m nfull]
    set nlast [dict get $m nlast]
    set nshort [expr {$nconv - $nfull}]
    set vo {}; set da {}; set db {}; set vid {}
    set tend 0
    foreach a $amps {
        lassign $a k i vs d id end hold
        set s0 [expr {$k < $nshort ? 4*$k : 4*$nshort + ($k - $nshort)*($nlast + 2)}]
        set r [expr {$t0 + ($s0 + $i + 1)*$tcyc}]
        lappend vo [list [expr {$r - 50e-9}] [expr {$r + 50e-9}] $end]
        lappend vo [list [expr {$r + 150e-9}] [expr {$r + 250e-9}] $hold]
        set g [dict get $opts -garble]
        if {$g ne {} && [lrange $g 0 1] eq [list $k $i]} {set d [lindex $g 2]}
        if {$i % 2} {
            lappend da [list [expr {$r - 100e-9}] [expr {$r + 100e-9}] $d]
        } else {
            lappend db [list [expr {$r - 100e-9}] [expr {$r + 100e-9}] $d]
        }
        if {$i == 1} {
            set ts [expr {$t0 + ($s0 + 1)*$tcyc}]
            lappend vid [list [expr {$ts - 100e-9}] [expr {$ts + 100e-9}] $vs]
        }
        set tend [expr {max($tend, $r + 300e-9)}]
    }
    if {[dict get $opts -tstop] ne {}} {set tend [dict get $opts -tstop]}
    set vref [dict get $m vref]
    set d "* gain_fit test deck (written by tests/gain_fit.test)\n"
    set nodes [dict create \
        vo "Vvo vo 0 pwl([pwl $vo])\nRvo vo 0 1meg\nBop outp 0 v=0.6+0.5*v(vo)\nBon outn 0 v=0.6-0.5*v(vo)" \
        vid "Vvid vid 0 pwl([pwl $vid])\nRvid vid 0 1meg\nBvp vinp 0 v=0.6+0.5*v(vid)\nBvn vinn 0 v=0.6-0.5*v(vid)" \
        vref "Vrp vrefp 0 [expr {0.6 + $vref/2}]\nVrn vrefn 0 [expr {0.6 - $vref/2}]" \
        da "Vda da 0 pwl([pwl $da])\nRda da 0 1meg" \
        db "Vdb db 0 pwl([pwl $db])\nRdb db 0 1meg"]
    dict for {n text} $nodes {
        if {$n ni [dict get $opts -drop]} {append d "$text\n"}
    }
    append d ".csparam nconv=$nconv nfull=$nfull nlast=$nlast t0c=$t0 tcycc=$tcyc tholdc=200e-9\n"
    append d ".control\nset num_threads=1\ntran 5n $tend\n.endc\n"
    append d ".include $root/benches/gain_fit.ctl\n.end\n"
    return $d
}

proc run_gain {text} {
    set dir [makeDirectory gain_fit_run]
    set home [makeDirectory gain_fit_home]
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

# Least squares in Tcl (an implementation apart from the ngspice one): {slope offset
# worst-residual} of points {x y}.
proc lsq {pts} {
    set n [llength $pts]
    set sx 0.0; set sy 0.0
    foreach p $pts {lassign $p x y; set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]}
    set mx [expr {$sx/$n}]; set my [expr {$sy/$n}]
    set sxx 0.0; set sxy 0.0
    foreach p $pts {
        lassign $p x y
        set sxx [expr {$sxx + ($x - $mx)**2}]
        set sxy [expr {$sxy + ($x - $mx)*($y - $my)}]
    }
    set s [expr {$sxy/$sxx}]
    set o [expr {$my - $s*$mx}]
    set w 0.0
    foreach p $pts {lassign $p x y; set w [expr {max($w, abs($y - $s*$x - $o))}]}
    return [list $s $o $w]
}

proc near {a b tol} {return [expr {abs($a - $b) <= $tol}]}

# the bench's own inputs and conversions: one short, three full ones to cycle 8
set base [dict create vins {0.113 0.58226 -0.58224 -0.18183} nfull 3 nlast 8 vref 0.6 \
    sa_end 0.999 sa_hold 0.999 sb_end 1.0005 sb_hold 1.0005 \
    oa1 0.3e-3 ob2 -0.2e-3 oa 0.1e-3 ob -0.4e-3]

test gain-known {known slopes and offsets give the known gains, offsets and cycle-1 offset} -body {
    set r [run_gain [gain_deck $base]]
    # cycles 3 to 8 of the three full conversions: set A (0.1 mV) and set B (-0.4 mV) alike
    set c1 [expr {0.3 - (0.1 - 0.4)/2.0}]
    list [near [dict get $r gain_a] 1.998 1e-5] [near [dict get $r gain_b] 2.001 1e-5] \
        [near [dict get $r gain_err_pct] 0.1 1e-3] \
        [near [dict get $r offset_a1_end_mv] 0.3 1e-3] [near [dict get $r offset_b2_hold_mv] -0.2 1e-3] \
        [near [dict get $r gain_as_end] 1.998 1e-5] [near [dict get $r gain_bs_hold] 2.001 1e-5] \
        [near [dict get $r offset_as_hold_mv] 0.1 1e-3] [near [dict get $r offset_bs_end_mv] -0.4 1e-3] \
        [dict get $r points_as] [dict get $r points_bs] \
        [near [dict get $r cycle1_offset_mv] $c1 1e-3] [expr {[dict get $r fit_resid_pct] < 1e-4}] \
        [dict get $r unread_values] [dict get $r garbled_digits]
} -result {1 1 1 1 1 1 1 1 1 9 9 1 1 0 0}

test gain-straight-worse {set A's straight transfer worse than its cycle 1: it counts} -body {
    set m [dict merge $base {sa_end 0.9996 sa_hold 0.9996 sa_str 0.9985}]
    set r [run_gain [gain_deck $m]]
    list [near [dict get $r gain_err_pct] 0.15 1e-3] [near [dict get $r gain_a] 1.997 1e-5] \
        [near [dict get $r gain_as_end] 1.997 1e-5] [near [dict get $r gain_a1_end] 1.9992 1e-5]
} -result {1 1 1 1}

test gain-cycle1-worse {set A's cycle 1 worse than its straight transfer: it counts} -body {
    set m [dict merge $base {sa_end 0.9985 sa_hold 0.9985 sa_str 0.9996}]
    set r [run_gain [gain_deck $m]]
    list [near [dict get $r gain_err_pct] 0.15 1e-3] [near [dict get $r gain_a] 1.997 1e-5] \
        [near [dict get $r gain_as_hold] 1.9992 1e-5]
} -result {1 1 1}

test gain-straight-b-above {set B's straight transfer above 2, the worst: it counts as set B} -body {
    set m [dict merge $base {sb_str 1.0013}]
    set r [run_gain [gain_deck $m]]
    list [near [dict get $r gain_err_pct] 0.13 1e-3] [near [dict get $r gain_b] 2.0026 1e-5] \
        [near [dict get $r gain_a] 1.998 1e-5]
} -result {1 1 1}

test gain-no-straight {full conversions read to cycle 3 only: set B has no straight points, no gain} -body {
    set m [dict merge $base {nlast 3}]
    set r [run_gain [gain_deck $m]]
    list [dict exists $r gain_err_pct] [dict exists $r gain_b] [dict get $r unread_values]
} -result {0 0 0}

test gain-set-b-worse {set B the worse set: its error counts} -body {
    set m [dict merge $base {sa_end 0.9996 sa_hold 0.9996 sb_end 1.0012 sb_hold 1.0012}]
    set r [run_gain [gain_deck $m]]
    list [near [dict get $r gain_err_pct] 0.12 1e-3] [near [dict get $r gain_b] 2.0024 1e-5] \
        [near [dict get $r gain_a] 1.9992 1e-5]
} -result {1 1 1}

test gain-hold-worse {the hold reading worse than the end: it counts} -body {
    set m [dict merge $base {sb_end 1.0005 sb_hold 0.9985}]
    set r [run_gain [gain_deck $m]]
    list [near [dict get $r gain_err_pct] 0.15 1e-3] [near [dict get $r gain_b] 1.997 1e-5] \
        [near [dict get $r gain_b2_end] 2.001 1e-5] [near [dict get $r gain_b2_hold] 1.997 1e-5]
} -result {1 1 1 1}

test gain-end-worse {the end reading worse than the hold: it counts} -body {
    set m [dict merge $base {sb_end 0.9985 sb_hold 1.0005}]
    set r [run_gain [gain_deck $m]]
    list [near [dict get $r gain_err_pct] 0.15 1e-3] [near [dict get $r gain_b] 1.997 1e-5]
} -result {1 1}

test gain-above-two {a gain above 2 is an error of the same size} -body {
    set m [dict merge $base {sa_end 1.001 sa_hold 1.001}]
    set r [run_gain [gain_deck $m]]
    list [near [dict get $r gain_err_pct] 0.1 1e-3] [near [dict get $r gain_a] 2.002 1e-5]
} -result {1 1}

test gain-residual {one point off by 1.2 mV: the fit and its residual as a least squares apart} -body {
    set m [dict merge $base {bump {0 1 1.2e-3}}]
    set r [run_gain [gain_deck $m]]
    set pts {}
    foreach a [model_chain $m] {
        lassign $a k i vs d id end hold
        if {$i == 1} {lappend pts [list $id $end]}
    }
    lassign [lsq $pts] s o w
    list [near [dict get $r gain_a1_end] [expr {2*$s}] 1e-5] \
        [near [dict get $r offset_a1_end_mv] [expr {1000*$o}] 1e-3] \
        [near [dict get $r fit_resid_pct] [expr {100*$w/1.2}] 1e-4] [expr {$w > 0.5e-3}]
} -result {1 1 1 1}

test gain-missing-node {no digit node of set B: unread, no gain} -body {
    set r [run_gain [gain_deck $base -drop db]]
    list [expr {[dict get $r unread_values] > 0}] [dict exists $r gain_err_pct] [dict exists $r gain_b]
} -result {1 0 0}

test gain-missing-output {no output nodes: unread, no gain} -body {
    set r [run_gain [gain_deck $base -drop vo]]
    list [expr {[dict get $r unread_values] > 0}] [dict exists $r gain_err_pct]
} -result {1 0}

test gain-garbled-digit {a digit read as 0.5: garbled, no gain} -body {
    set r [run_gain [gain_deck $base -garble {1 2 0.5}]]
    list [dict get $r garbled_digits] [dict exists $r gain_err_pct] [dict exists $r cycle1_offset_mv]
} -result {1 0 0}

test gain-past-transient {readings past the end of the transient: unread, no gain} -body {
    set r [run_gain [gain_deck $base -tstop 5e-6]]
    list [expr {[dict get $r unread_values] > 0}] [dict exists $r gain_err_pct]
} -result {1 0}

test gain-no-spread {all conversions at one input: no spread, no gain} -body {
    set m [dict merge $base {vins {0.41 0.41 0.41 0.41}}]
    set r [run_gain [gain_deck $m]]
    dict exists $r gain_err_pct
} -result 0

cleanupTests
