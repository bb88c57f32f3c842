# Tolvern -- tests of the dc_edges post script (benches/edges_meas.tcl): transition shifts
# from the residue readout. Known answers in tests/cases/edges_*.log; no test runs ngspice.
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches edges_meas.tcl]
proc case {name} { file join $::root tests cases $name }
proc near {x t} { expr {abs($x - $t) <= 1e-6} }
# one residue line
proc rl {n vin code b9 r8} { format "residue %d: vin_lsb = %s code = %d b9 = %d r8_v = %s" $n $vin $code $b9 $r8 }

# Known answer (edges_known.log): 63/64 moved by +0.2 LSB, 255/256 by -0.1 LSB. With Vref
# taken as 1.2 V in place of 0.6 V the shifts would be 0.1 and -0.175; with the sign swapped,
# -0.2 and +0.1.
test edges-1.1 "known shifts, each side and mean, over-range input skipped" -body {
    set f [edges::measure [case edges_known.log]]
    list [near [dict get $f shift_63_64_lo_lsb] 0.2] [near [dict get $f shift_63_64_hi_lsb] 0.2] \
        [near [dict get $f shift_63_64_lsb] 0.2] [near [dict get $f shift_255_256_lo_lsb] -0.1] \
        [near [dict get $f shift_255_256_hi_lsb] -0.1] [near [dict get $f shift_255_256_lsb] -0.1] \
        [near [dict get $f max_shift_lsb] 0.2] [dict get $f transitions]
} -result {1 1 1 1 1 1 1 2}

# The worst is the largest magnitude, a negative shift included, in either order of input.
set a [list [rl 0 -192.25 63 0 -0.33] [rl 1 -191.75 64 1 0.57]]
set b [list [rl 2 -0.25 256 0 -0.03] [rl 3 0.25 256 0 -0.33]]
test edges-2.1 "worst over transitions: -0.3 beats +0.2" -body {
    set f [edges::shifts [edges::residues [concat $a $b]]]
    list [near [dict get $f shift_255_256_lsb] -0.3] [near [dict get $f max_shift_lsb] 0.3]
} -result {1 1}
test edges-2.2 "worst over transitions, inputs in the other order" -body {
    set f [edges::shifts [edges::residues [lreverse [concat $a $b]]]]
    list [near [dict get $f shift_255_256_lsb] -0.3] [near [dict get $f max_shift_lsb] 0.3]
} -result {1 1}
test edges-2.3 "unequal sides give their mean" -body {
    # lo side shift +0.1 (reading -0.35), hi side shift +0.3 (reading -0.05)
    set f [edges::shifts [edges::residues [list [rl 0 -0.25 255 1 0.21] [rl 1 0.25 255 1 0.03]]]]
    list [near [dict get $f shift_255_256_lo_lsb] 0.1] [near [dict get $f shift_255_256_hi_lsb] 0.3] \
        [near [dict get $f shift_255_256_lsb] 0.2]
} -result {1 1 1}

# What must fail.
test edges-3.1 "missing log" -body {
    edges::measure [case edges_no_such.log]
} -returnCodes error -match glob -result "no readable log*"
test edges-3.2 "garbled value (nan) in a residue line" -body {
    edges::measure [case edges_garbled.log]
} -returnCodes error -match glob -result "*not a number*"
test edges-3.3 "a transition with one side only" -body {
    edges::measure [case edges_one_side.log]
} -returnCodes error -match glob -result "*no input on its hi side*"
test edges-3.4 "no residue line" -body {
    edges::measure [case edges_none.log]
} -returnCodes error -result "no residue line in the log"
test edges-3.5 "a line that begins residue but is cut short" -body {
    edges::residues [list [rl 0 -0.25 255 1 0.09] "residue 1: vin_lsb = 0.25 code = 256"]
} -returnCodes error -match glob -result "not a residue line*"
test edges-3.6 "b9 contradicting the residue's sign" -body {
    edges::shifts [edges::residues [list [rl 0 -0.25 255 0 0.09] [rl 1 0.25 256 0 -0.21]]]
} -returnCodes error -match glob -result "*contradicts*"
test edges-3.7 "a residue beyond Vref at a transition input" -body {
    edges::shifts [edges::residues [list [rl 0 -0.25 255 1 0.65] [rl 1 0.25 256 0 -0.21]]]
} -returnCodes error -match glob -result "*outside +-Vref*"
test edges-3.8 "two inputs on one side" -body {
    edges::shifts [edges::residues [list [rl 0 -0.25 255 1 0.09] [rl 1 -0.2 255 1 0.09]]]
} -returnCodes error -match glob -result "*two inputs on its lo side*"
test edges-3.9 "only over-range inputs" -body {
    edges::shifts [edges::residues [list [rl 0 -264.5 0 0 -0.7]]]
} -returnCodes error -match glob -result "no input near a transition*"

# The script as signoff runs it: figures on stdout, exit 0; a bad log: exit 1, no figure.
test edges-4.1 "script prints the figures" -body {
    set out [exec tclsh [file join $root benches edges_meas.tcl] [case edges_known.log]]
    regexp -line {^max_shift_lsb = 0\.2000$} $out
} -result 1
test edges-4.2 "script fails on a bad log and prints no figure" -body {
    set rc [catch {exec tclsh [file join $root benches edges_meas.tcl] [case edges_one_side.log]} out]
    list $rc [regexp {max_shift_lsb} $out]
} -result {1 0}

cleanupTests
