# Tolvern -- tests of the layout rule script (layout/rules.tcl): LU.b and the wide-metal spacing
# Each rule on small layouts (tests/cases/rules_*.boxes, boxes in um) written as GDS under a
# scratch folder by the GDS writer below: one planted violation found at its place, the same
# shapes made legal, a known count on two violations, the edges of each rule (equal to the
# limit, a run of exactly the limit, touching shapes, shapes of one polygon), and the runs
# that must fail. Each run starts KLayout's Python ($PYTHON_EXE).
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root layout rules.tcl]

# a planted violation that the script misses: listed, not run (tcltest counts it skipped)
testConstraint knownMiss 0

# scratch folders outside the project, removed at the end
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    rules_test_[pid]]
file mkdir $scratch

# --- a small GDS writer: the kit's layers by name, boxes in um on a 1 nm grid
namespace eval gds {
    variable layers {
        Activ {1 0} pSD {14 0} nSD.block {7 21} NWell {31 0} PWell.block {46 21}
        DigiSub {60 0} Metal1 {8 0} Metal2 {10 0} Metal3 {30 0} Metal4 {50 0}
        Metal5 {67 0} TopMetal2 {134 0} IND {27 0}
    }
}
# an 8-byte GDS real: sign, excess-64 exponent of 16, 56-bit mantissa
proc gds::real8 {v} {
    set e 0
    set m [expr {double($v)}]
    while {$m >= 1.0} { set m [expr {$m / 16.0}]; incr e }
    while {$m < 0.0625} { set m [expr {$m * 16.0}]; incr e -1 }
    binary format W [expr {((64 + $e) << 56) | entier(round($m * 2**56))}]
}
proc gds::rec {type dtype {data {}}} {
    return "[binary format Scc [expr {4 + [string length $data]}] $type $dtype]$data"
}
proc gds::str {s} {
    if {[string length $s] % 2} { append s \x00 }
    return $s
}
proc gds::dbu {v} { expr {entier(round($v * 1000.0))} }
# the GDS of a case's text: "cell NAME", "box LAYER x1 y1 x2 y2", "ref NAME x y"
proc gds::write {text path} {
    variable layers
    set date [binary format S12 {125 1 1 0 0 0 125 1 1 0 0 0}]
    set out [rec 0x00 0x02 [binary format S 600]]
    append out [rec 0x01 0x02 $date] [rec 0x02 0x06 [str tolvern]]
    append out [rec 0x03 0x05 "[real8 0.001][real8 1e-9]"]
    set open 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} continue
        switch -- [lindex $line 0] {
            cell {
                if {$open} { append out [rec 0x07 0x00] }
                append out [rec 0x05 0x02 $date] [rec 0x06 0x06 [str [lindex $line 1]]]
                set open 1
            }
            box {
                lassign $line - name x1 y1 x2 y2
                if {!$open || ![dict exists $layers $name] || [llength $line] != 6} {
                    error "test set-up: bad box line \"$line\""
                }
                lassign [dict get $layers $name] ln dt
                lassign [list [dbu $x1] [dbu $y1] [dbu $x2] [dbu $y2]] a b c d
                append out [rec 0x08 0x00] [rec 0x0D 0x02 [binary format S $ln]] \
                    [rec 0x0E 0x02 [binary format S $dt]] \
                    [rec 0x10 0x03 [binary format I10 [list $a $b $c $b $c $d $a $d $a $b]]] \
                    [rec 0x11 0x00]
            }
            ref {
                lassign $line - name x y
                if {!$open || [llength $line] != 4} {
                    error "test set-up: bad ref line \"$line\""
                }
                append out [rec 0x0A 0x00] [rec 0x12 0x06 [str $name]] \
                    [rec 0x10 0x03 [binary format I2 [list [dbu $x] [dbu $y]]]] [rec 0x11 0x00]
            }
            default { error "test set-up: unknown line \"$line\"" }
        }
    }
    if {$open} { append out [rec 0x07 0x00] }
    append out [rec 0x04 0x00]
    set f [open $path wb]
    puts -nonewline $f $out
    close $f
    return $path
}

proc case_text {name} {
    set f [open [file join $::root tests cases rules_$name.boxes]]
    set t [read $f]
    close $f
    return $t
}
# a case's text with each {old new} pair replaced, all required to be there
proc edit {text args} {
    foreach {old new} $args {
        if {[string first $old $text] < 0} {
            error "test set-up: \"$old\" is not in the case"
        }
        set text [string map [list $old $new] $text]
    }
    return $text
}

# Runs the script with these arguments: {exit status, stdout lines, first stderr line}.
proc run_file {args} {
    set err [file join $::scratch stderr.txt]
    set status [catch {exec tclsh $::script {*}$args 2> $err} out]
    set f [open $err]
    set e [string trim [read $f]]
    close $f
    file delete $err
    # exec adds its own note on a non-zero exit to the output: drop it
    if {$status} { regsub {\n?child process exited abnormally$} $out {} out }
    list $status [split [string trim $out] \n] [lindex [split $e \n] 0]
}
# Runs the script on a case's text written as GDS in its own folder.
set runs 0
proc run_text {text args} {
    set d [file join $::scratch run[incr ::runs]]
    file mkdir $d
    run_file [gds::write $text [file join $d case.gds]] {*}$args
}
# The violations of a run that must have run: a list of {rule layer x1 y1 x2 y2 what}.
proc violations {text args} {
    lassign [run_text $text {*}$args] status lines err
    if {$status} { error "the script failed: $err" }
    set found {}
    foreach l $lines {
        if {[string match "rules: *" $l]} continue
        if {![regexp {^(\S+) (\S+) at (\S+) (\S+) (\S+) (\S+) um: (.*)$} $l -> r y a b c d w]} {
            error "not a violation line: $l"
        }
        lappend found [list $r $y $a $b $c $d $w]
    }
    return $found
}
# The count lines of a run as a dict rule -> count.
proc counts {text args} {
    lassign [run_text $text {*}$args] status lines err
    if {$status} { error "the script failed: $err" }
    set c {}
    foreach l $lines {
        if {[regexp {^rules: (\S+) (\d+)$} $l -> r n]} { dict set c $r $n }
    }
    return $c
}
# A violation's rule and layer, and whether its place is {x1 y1 x2 y2} within tol um.
proc at {v place {tol 0.0015}} {
    lassign $v r y a b c d
    set ok 1
    foreach got [list $a $b $c $d] want $place {
        if {abs($got - $want) > $tol} { set ok 0 }
    }
    list $r $y $ok
}
# The number in "space N um", "a part N um" or the run "run N um" of a violation's text.
proc figure {v word} {
    if {![regexp "$word (\[0-9.\]+) um" [lindex $v 6] -> n]} {
        error "no \"$word N um\" in: [lindex $v 6]"
    }
    return $n
}
proc near {x t {tol 0.0015}} { expr {abs($x - $t) <= $tol} }

# --- the output: every rule counted, in order, and nothing found on an empty layout
test rules-1.1 {every rule has its count line; a layout with no shapes of these layers has none} -body {
    lassign [run_text "cell empty\nbox Metal1 0 0 0.2 0.2\n"] status lines err
    list $status $lines $err
} -result {0 {{rules: LU.b 0} {rules: M1.e 0} {rules: M2.e 0} {rules: M3.e 0} {rules: M4.e 0} {rules: M5.e 0} {rules: M1.f 0} {rules: M2.f 0} {rules: M3.f 0} {rules: M4.f 0} {rules: M5.f 0} {rules: TM2.bR 0}} {}}

# --- LU.b: every part of an N+ Activ area outside an N-well within 20 um of a P+ tie
set lub [case_text lub_one]
test rules-2.1 {LU.b planted: the N+ area at 30 um, none within 20 um; the N-well's P+ is no tie} -body {
    set v [violations $lub]
    list [llength $v] {*}[at [lindex $v 0] {30 0 32 2}] [lindex $v 0 6]
} -result {1 LU.b Activ(N+) 1 {none within 20 um}}
test rules-2.2 {LU.b made legal: the N+ area moved to 15..17 um (16.03 um at its far corner)} -body {
    violations [edit $lub "box Activ 30 0 32 2" "box Activ 15 0 17 2"]
} -result {}
test rules-2.3 {LU.b two violations: a part of a strip (in subcells) and an area with none} -body {
    set v [violations [case_text lub_two]]
    set s [lsearch -inline -index 6 -glob $v {a part *}]
    set n [lsearch -inline -index 6 -exact $v {none within 20 um}]
    list [llength $v] [at $s {20.975 0 30 2} 0.003] [near [figure $s {a part}] 29.017 0.01] \
        [at $n {0 40 2 42}]
} -result {2 {LU.b Activ(N+) 1} 1 {LU.b Activ(N+) 1}}
test rules-2.4 {LU.b edge: farthest point exactly 20 um from the tie passes; 20.01 um fails} -body {
    set v [violations [edit $lub "box Activ 30 0 32 2" "box Activ 19 0 21.01 1"]]
    list [violations [edit $lub "box Activ 30 0 32 2" "box Activ 19 0 21 1"]] [llength $v] \
        {*}[at [lindex $v 0] {21 0 21.01 1}] [figure [lindex $v 0] {a part}]
} -result {{} 1 LU.b Activ(N+) 1 20.01}
test rules-2.5 {LU.b: an N+ area inside an N-well is not checked; a tie in a PWell.block is no tie} -body {
    list [violations [edit $lub "box Activ 30 0 32 2" "box Activ 30 0 32 2\nbox NWell 29 -1 33 3"]] \
        [llength [violations [edit $lub "box Activ 30 0 32 2" "box Activ 15 0 17 2\nbox PWell.block -1 -1 2 2"]]]
} -result {{} 1}
test rules-2.6 {LU.b: a tie touching the N+ area (a butted tie) covers it} -body {
    violations [edit $lub "box Activ 30 0 32 2" "box Activ 30 0 32 2\nbox Activ 32 0 33 2\nbox pSD 32 -0.2 33.2 2.2"]
} -result {}

# --- M1.e: 0.22 um beside Metal1 wider than 0.3 um over a common run above 1 um
set m1e [case_text m1e_one]
set narrow "box Metal1 0 0.7 3 0.9"
set wide "box Metal1 0 0 3 0.5"
test rules-3.1 {M1.e planted: 0.2 um over 3 um, at the gap} -body {
    set v [violations $m1e]
    list [llength $v] {*}[at [lindex $v 0] {0 0.5 3 0.7}] [figure [lindex $v 0] space] \
        [figure [lindex $v 0] run]
} -result {1 M1.e Metal1 1 0.200 3.000}
test rules-3.2 {M1.e made legal: 0.25 um} -body {
    violations [edit $m1e $narrow "box Metal1 0 0.75 3 0.95"]
} -result {}
test rules-3.3 {M1.e two violations} -body {
    set v [lsort -index 3 -real [violations [case_text m1e_two]]]
    list [dict get [counts [case_text m1e_two]] M1.e] [at [lindex $v 0] {0.5 -0.2 2.5 0}] \
        [at [lindex $v 1] {0 0.5 3 0.7}]
} -result {2 {M1.e Metal1 1} {M1.e Metal1 1}}
test rules-3.4 {M1.e edge: a space equal to 0.22 um passes} -body {
    violations [edit $m1e $narrow "box Metal1 0 0.72 3 0.92"]
} -result {}
test rules-3.5 {M1.e edge: a run of exactly 1 um passes, 1.001 um fails} -body {
    set v [violations [edit $m1e $narrow "box Metal1 1 0.7 2.001 0.9"]]
    list [violations [edit $m1e $narrow "box Metal1 1 0.7 2 0.9"]] [llength $v] \
        {*}[at [lindex $v 0] {1 0.5 2.001 0.7}]
} -result {{} 1 M1.e Metal1 1}
test rules-3.6 {M1.e edge: a line exactly 0.3 um wide is not wide; 0.31 um is} -body {
    list [violations [edit $m1e $wide "box Metal1 0 0.2 3 0.5"]] \
        [llength [violations [edit $m1e $wide "box Metal1 0 0.19 3 0.5"]]]
} -result {{} 1}
test rules-3.7 {M1.e edge: touching shapes are one shape (no space); two touching 0.25 um lines make a wide one} -body {
    list [violations [edit $m1e $narrow "box Metal1 0 0.5 3 0.7"]] \
        [lindex [violations [edit $m1e $wide "box Metal1 0 0 3 0.25\nbox Metal1 0 0.25 3 0.5"]] 0 0]
} -result {{} M1.e}
test rules-3.8 {M1.e edge: the two lines joined into one polygon (one net, a notch) still fail} -body {
    set v [violations "$m1e\nbox Metal1 3 0 3.5 0.9\n"]
    list [llength $v] {*}[at [lindex $v 0] {0 0.5 3 0.7}]
} -result {1 M1.e Metal1 1}
test rules-3.9 {M1.e: two narrow lines 0.2 um apart are no violation (M1.b's 0.18 um applies)} -body {
    violations [edit $m1e $wide "box Metal1 0 0.3 3 0.5"]
} -result {}
test rules-3.10 {M1.e: two wide lines 0.2 um apart fail (the kit's own form of M1.e, run in KLayout 0.30.12, found none)} -body {
    set v [violations [edit $m1e $narrow "box Metal1 0 0.7 3 1.2"]]
    list [llength $v] {*}[at [lindex $v 0] {0 0.5 3 0.7}]
} -result {1 M1.e Metal1 1}
test rules-3.11 {M1.e known miss: a narrow line with a 5 nm jog, 0.9 um a side, 1.8 um in all} -constraints knownMiss -body {
    llength [violations [case_text m1e_jog]]
} -result 1

# --- M2.e..M5.e: 0.24 um beside Metal2..5 wider than 0.39 um over a run above 1 um
set mne [case_text mne_one]
foreach n {2 3 4 5} {
    test rules-4.$n "M$n.e planted: 0.22 um over 3 um, at the gap; 0.24 um (equal) passes" -body {
        set v [violations [string map [list Metal2 Metal$n] $mne]]
        list [llength $v] {*}[at [lindex $v 0] {0 0.4 3 0.62}] [figure [lindex $v 0] space] \
            [violations [string map [list Metal2 Metal$n "0 0.62 3 0.82" "0 0.64 3 0.84"] $mne]]
    } -result [list 1 M$n.e Metal$n 1 0.220 {}]
}
test rules-4.6 {M2.e two violations} -body {
    dict get [counts [case_text mne_two]] M2.e
} -result 2
test rules-4.7 {M2.e edge: a line exactly 0.39 um wide is not wide} -body {
    violations [edit $mne "box Metal2 0 0 3 0.4" "box Metal2 0 0.01 3 0.4"]
} -result {}

# --- M1.f..M5.f: 0.6 um beside a line wider than 10 um over a run above 10 um
set mnf [case_text mnf_one]
foreach n {1 2 3 4 5} {
    test rules-5.$n "M$n.f planted: 0.5 um over 12 um beside 12 um, at the gap; 0.6 um (equal) passes" -body {
        set v [violations [string map [list Metal1 Metal$n] $mnf]]
        list [llength $v] {*}[at [lindex $v 0] {0 12 12 12.5}] [figure [lindex $v 0] space] \
            [violations [string map [list Metal1 Metal$n "0 12.5 12 12.7" "0 12.6 12 12.8"] $mnf]]
    } -result [list 1 M$n.f Metal$n 1 0.500 {}]
}
test rules-5.6 {M1.f two violations} -body {
    dict get [counts [case_text mnf_two]] M1.f
} -result 2
test rules-5.7 {M1.f edge: a run of exactly 10 um passes} -body {
    violations [edit $mnf "box Metal1 0 12.5 12 12.7" "box Metal1 1 12.5 11 12.7"]
} -result {}
test rules-5.8 {M1.f and M1.e both count a 0.2 um space beside a 12 um wide line} -body {
    set c [counts [edit $mnf "box Metal1 0 12.5 12 12.7" "box Metal1 0 12.2 12 12.4"]]
    list [dict get $c M1.e] [dict get $c M1.f]
} -result {1 1}

# --- TM2.bR: 5 um beside TopMetal2 wider than 5 um over a run above 50 um
set tm2 [case_text tm2_one]
test rules-6.1 {TM2.bR planted: 4 um over 60 um, at the gap} -body {
    set v [violations $tm2]
    list [llength $v] {*}[at [lindex $v 0] {0 6 60 10}] [figure [lindex $v 0] space] \
        [figure [lindex $v 0] run]
} -result {1 TM2.bR TopMetal2 1 4.000 60.000}
test rules-6.2 {TM2.bR made legal: 5 um (equal to the limit)} -body {
    violations [edit $tm2 "box TopMetal2 0 10 60 12" "box TopMetal2 0 11 60 13"]
} -result {}
test rules-6.3 {TM2.bR two violations} -body {
    dict get [counts [case_text tm2_two]] TM2.bR
} -result 2
test rules-6.4 {TM2.bR edge: a run of exactly 50 um passes; a wide line under IND is exempt} -body {
    list [violations [edit $tm2 "box TopMetal2 0 10 60 12" "box TopMetal2 5 10 55 12"]] \
        [violations "$tm2\nbox IND -1 -1 61 7\n"]
} -result {{} {}}

# --- runs that must fail: exit 1, the reason on stderr, nothing on stdout, no file written
proc failed {args} {
    set before [glob -nocomplain -directory $::scratch -tails *]
    lassign [run_file {*}$args] status lines err
    list $status $lines $err [expr {[glob -nocomplain -directory $::scratch -tails *] eq $before}]
}
test rules-7.1 {a missing layout fails} -body {
    failed [file join $scratch none.gds]
} -result [list 1 {} "rules: FAILED: no layout [file join $scratch none.gds]" 1]
test rules-7.2 {a file that is no GDS fails} -setup {
    set f [open [file join $scratch text.gds] w]
    puts $f "box Metal1 0 0 1 1"
    close $f
} -body {
    failed [file join $scratch text.gds]
} -result [list 1 {} "rules: FAILED: [file join $scratch text.gds] is not a GDS file" 1]
test rules-7.3 {a truncated GDS fails in KLayout} -setup {
    set full [gds::write $m1e [file join $scratch full.gds]]
    set f [open $full rb]
    set data [read $f]
    close $f
    set f [open [file join $scratch cut.gds] wb]
    puts -nonewline $f [string range $data 0 [expr {[string length $data] / 2}]]
    close $f
} -body {
    lassign [failed [file join $scratch cut.gds]] status lines err same
    list $status $lines [string match "rules: FAILED: cannot read *cut.gds: *" $err] $same
} -result {1 {} 1 1}
test rules-7.4 {an absent top cell fails, naming the top cells} -setup {
    gds::write $m1e [file join $scratch one.gds]
} -body {
    failed [file join $scratch one.gds] other
} -result [list 1 {} "rules: FAILED: top cell other is not in [file join $scratch one.gds] (top cells: m1e_one)" 1]
test rules-7.5 {two top cells and none named fail; naming one runs it} -setup {
    gds::write "$m1e\ncell spare\nbox Metal1 0 0 1 1\n" [file join $scratch two.gds]
} -body {
    lassign [failed [file join $scratch two.gds]] status lines err same
    lassign [run_file [file join $scratch two.gds] spare] s2 l2
    list $status $lines $err $same $s2 [lindex $l2 0]
} -result [list 1 {} "rules: FAILED: [file join $scratch two.gds] has 2 top cells (m1e_one spare): name the one to check" 1 0 {rules: LU.b 0}]
# each run with PYTHON_EXE set to this, then as it was
proc with_python {exe body} {
    set saved [array get ::env PYTHON_EXE]
    set ::env(PYTHON_EXE) $exe
    set status [catch {uplevel 1 $body} r]
    unset -nocomplain ::env(PYTHON_EXE)
    array set ::env $saved
    return -code $status $r
}
test rules-7.6 {KLayout that does not start, or stops with an error after printing, fails} -setup {
    gds::write $m1e [file join $scratch py.gds]
    set stub [file join $scratch stub.sh]
    set f [open $stub w]
    puts $f "#!/bin/sh\necho 'M1.e Metal1 at 0 0 1 1 um: space 0.1 um'\necho 'rules: M1.e 1'\necho 'Killed in the middle' >&2\nexit 3"
    close $f
    file attributes $stub -permissions 0755
} -body {
    set a [with_python [file join $scratch no_python] {failed [file join $scratch py.gds]}]
    set b [with_python $stub {failed [file join $scratch py.gds]}]
    list [lindex $a 0] [lindex $a 1] [string match "rules: FAILED: KLayout did not run: *" [lindex $a 2]] \
        [lindex $a 3] {*}$b
} -cleanup {
    file delete $stub [file join $scratch py.gds]
} -result {1 {} 1 1 1 {} {rules: FAILED: KLayout failed: Killed in the middle} 1}
test rules-7.7 {PYTHON_EXE not set fails} -setup {
    gds::write $m1e [file join $scratch py.gds]
} -body {
    with_python {} {failed [file join $scratch py.gds]}
} -cleanup {
    file delete [file join $scratch py.gds]
} -result {1 {} {rules: FAILED: PYTHON_EXE is not set (KLayout's Python, with the klayout module)} 1}

# --- the check of KLayout's output: cut, miscounted or unknown lines are refused
source $script
set good "M1.e Metal1 at 0.000 0.500 3.000 0.700 um: space 0.200 um\n[join [lmap r $rules::names {
    format "rules: %s %d" $r [expr {$r eq "M1.e"}]}] \n]\nrules: end\n"
test rules-8.1 {a whole output is taken, without its end line} -body {
    llength [rules::check_output $good]
} -result 13
foreach {name edits msg} {
    cut {"rules: end\n" ""} {the KLayout script stopped before its end}
    miscount {"rules: M1.e 1" "rules: M1.e 2"} {the KLayout script counted 2 for M1.e and printed 1}
    missing {"rules: TM2.bR 0\n" ""} {the KLayout script printed no count for LU.b ("M1.e Metal1 at 0.000 0.500 3.000 0.700 um: space 0.200 um")}
    unknown {"M1.e Metal1 at" "M9.e Metal9 at"} {the KLayout script counted 1 for M1.e and printed 0}
    noplace {"at 0.000 0.500 3.000 0.700 um:" "somewhere:"} {the KLayout script printed an unknown line: "M1.e Metal1 somewhere: space 0.200 um"}
} {
    test rules-8.$name "an output that is $name is refused" -body {
        rules::check_output [edit $good {*}$edits]
    } -returnCodes error -result $msg
}
test rules-7.8 {no arguments: the usage, exit 1} -body {
    failed
} -result {1 {} {rules: FAILED: usage: tclsh layout/rules.tcl LAYOUT.gds [TOPCELL]} 1}

file delete -force $scratch
cleanupTests
