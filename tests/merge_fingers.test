# Tolvern -- tests of the finger merge of the drawn core's extraction
# (layout/merge_fingers.tcl): a known answer on a hand-written netlist
# (tests/cases/merge_fingers_known.spice) and inputs it must refuse.
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout merge_fingers.tcl]
set known [file join $root tests cases merge_fingers_known.spice]
proc slurp {p} { set fh [open $p r]; set t [read $fh]; close $fh; return $t }
proc near {x t} { expr {abs($x - $t) <= 1e-9 * max(1.0, abs($t))} }

# the parameters of one output device line as a dict (numbers in SI), and its nodes
proc device {text name} {
    foreach line [split $text \n] {
        set f [regexp -all -inline {\S+} $line]
        if {[lindex $f 0] eq $name} {
            set d [dict create nodes [lrange $f 1 4] model [lindex $f 5]]
            foreach kv [lrange $f 6 end] {
                regexp {^(\w+)=(\S+)$} $kv -> k v
                dict set d $k [expr {$k in {ng pre_layout} ? $v : [merge_fingers::number $v]}]
            }
            return $d
        }
    }
    error "no device $name"
}

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    merge_fingers_test_[pid]]
file mkdir $scratch
proc netlist {name text} {
    set p [file join $::scratch $name.spice]
    set fh [open $p w]; puts $fh $text; close $fh
    return $p
}

test merge_fingers-1.1 "three nmos fingers, one reversed, become one device" -body {
    lassign [merge_fingers::merge [slurp $known]] text nin nout
    set d [device $text X1]
    # nets a and b; areas on a: X1 ad 0.1p, X2 as 0.4p, X3 ad 0.5p; on b: 0.2p, 0.3p, 0.6p
    list $nin $nout [dict get $d nodes] [near [dict get $d w] 6e-6] [near [dict get $d l] 0.5e-6] \
        [dict get $d ng] [near [dict get $d ad] 1.0e-12] [near [dict get $d pd] 10e-6] \
        [near [dict get $d as] 1.1e-12] [near [dict get $d ps] 11e-6]
} -result {6 3 {a g b VSS} 1 1 3 1 1 1 1}

test merge_fingers-1.2 "another gate stays apart; the pmos pair on a continuation line merges" -body {
    lassign [merge_fingers::merge [slurp $known]] text
    set d4 [device $text X4]
    set d5 [device $text X5]
    list [dict get $d4 ng] [near [dict get $d4 w] 2e-6] [dict get $d5 nodes] [dict get $d5 ng] \
        [near [dict get $d5 w] 8e-6] [near [dict get $d5 ad] 3e-12] [near [dict get $d5 as] 3e-12] \
        [regexp {\nX2 } $text] [regexp {\nX6 } $text]
} -result {1 1 {VDD g a VDD} 2 1 1 1 0 0}

test merge_fingers-1.3 "other lines copied unchanged" -body {
    lassign [merge_fingers::merge [slurp $known]] text
    list [regexp {\nR1 a b 1k\n} $text] [regexp {\nC1 a b 1f\n} $text] \
        [regexp {\nX7 a b cap_cmim l=5u w=5u\n} $text] [regexp {\.subckt core a b g g2 VDD VSS\n} $text]
} -result {1 1 1 1}

test merge_fingers-2.1 "a missing input fails and writes nothing" -body {
    set out [file join $scratch out1.spice]
    list [catch {merge_fingers::main [list [file join $scratch none.spice] $out]} msg] \
        [string match "cannot read the extracted netlist *" $msg] [file exists $out]
} -result {1 1 0}

test merge_fingers-2.2 "a garbled width fails and writes nothing" -body {
    set out [file join $scratch out2.spice]
    set in [netlist garbled ".subckt c a b g VSS\nX1 a g b VSS sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=2x l=1u\n.ends"]
    list [catch {merge_fingers::main [list $in $out]} msg] $msg [file exists $out]
} -result {1 {"2x" is not a number} 0}

test merge_fingers-2.3 "a transistor without its areas fails" -body {
    merge_fingers::merge ".subckt c a b g VSS\nX1 a g b VSS sg13_lv_nmos w=2u l=1u\n.ends"
} -returnCodes error -match glob -result {transistor X1 has no ad*}

test merge_fingers-2.4 "no transistor at all fails" -body {
    merge_fingers::merge ".subckt c a b\nC1 a b 1f\n.ends"
} -returnCodes error -result {no transistor of sg13_lv_nmos or sg13_lv_pmos in the netlist}

test merge_fingers-2.5 "the command exits 1 with its message on stderr" -body {
    set rc [catch {exec tclsh [file join $root layout merge_fingers.tcl] \
        [file join $scratch none.spice] [file join $scratch out3.spice]} msg]
    list $rc [string match "*merge_fingers: FAILED: cannot read the extracted netlist*" $msg]
} -result {1 1}

file delete -force $scratch
cleanupTests
