# Tolvern -- tests of the summing-node-to-output capacitance (benches/sum_out_cap.tcl): a
# known answer on a hand-written netlist (tests/cases/sum_out_cap_known.spice) and inputs
# it must refuse.
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches sum_out_cap.tcl]
set known [file join $root tests cases sum_out_cap_known.spice]

# the figures of a run as a dict
proc figures {text} {
    set d [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> k v]} { dict set d $k $v }
    }
    return $d
}
proc near {x t} { expr {abs($x - $t) <= 1e-6} }

# scratch netlists outside the project
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    sum_out_cap_test_[pid]]
file mkdir $scratch
proc netlist {name text} {
    set p [file join $::scratch $name.spice]
    set fh [open $p w]
    puts $fh $text
    close $fh
    return $p
}

test sum_out_cap-1.1 "known answer: each pair and the total (0.5 fF)" -body {
    set f [figures [sum_out_cap::main [list $known]]]
    list [near [dict get $f cpar_tap_outp_ff] 0.2] [near [dict get $f cpar_tan_outn_ff] 0.15] \
        [near [dict get $f cpar_sump_outp_ff] 0.1] [near [dict get $f cpar_ota_inn_outn_ff] 0.05] \
        [near [dict get $f cpar_tap_outn_ff] 0.0] [near [dict get $f cpar_sum_out_ff] 0.5]
} -result {1 1 1 1 1 1}

test sum_out_cap-1.2 "every summing net and output printed once" -body {
    set f [figures [sum_out_cap::main [list $known]]]
    dict size $f
} -result 17

foreach {name text want} {
    pico   1p      1e-12
    femto  2.5f    2.5e-15
    farad  3e-15   3e-15
    fF     0.4fF   4e-16
    atto   7a      7e-18
} {
    test sum_out_cap-2.$name "value $text" -body {
        near [expr {[sum_out_cap::value $text] / $want}] 1.0
    } -result 1
}

test sum_out_cap-3.1 "a missing netlist fails" -body {
    sum_out_cap::main [list [file join $scratch none.spice]]
} -returnCodes error -match glob -result {cannot read the netlist *}

test sum_out_cap-3.2 "a schematic (no capacitor in mdac_core) fails" -body {
    sum_out_cap::main [list [netlist schematic ".subckt mdac_core TAP OUTP\nX1 TAP B cap_cmim w=9u l=9u\n.ends"]]
} -returnCodes error -result {subcircuit mdac_core has no capacitor: not an extracted netlist}

test sum_out_cap-3.3 "no mdac_core fails" -body {
    sum_out_cap::main [list [netlist other ".subckt ota A B\nC1 A B 1f\n.ends"]]
} -returnCodes error -result {no subcircuit mdac_core in the netlist}

test sum_out_cap-3.4 "a garbled capacitor value fails" -body {
    sum_out_cap::main [list [netlist garbled ".subckt mdac_core TAP OUTP\nC1 TAP OUTP 0.2x\n.ends"]]
} -returnCodes error -result {"0.2x" is not a capacitance}

test sum_out_cap-3.5 "a truncated subcircuit (no .ends) fails" -body {
    sum_out_cap::main [list [netlist truncated ".subckt mdac_core TAP OUTP\nC1 TAP OUTP 0.2f"]]
} -returnCodes error -result {subcircuit mdac_core has no .ends}

test sum_out_cap-3.6 "a capacitor line without a value fails" -body {
    sum_out_cap::main [list [netlist short ".subckt mdac_core TAP OUTP\nC1 TAP OUTP\n.ends"]]
} -returnCodes error -match glob -result {capacitor line does not parse*}

test sum_out_cap-3.7 "the command exits 1 with its message on stderr" -body {
    set rc [catch {exec tclsh [file join $root benches sum_out_cap.tcl] \
        [file join $scratch none.spice]} msg]
    list $rc [string match "*sum_out_cap: FAILED: cannot read the netlist*" $msg]
} -result {1 1}

file delete -force $scratch
cleanupTests
