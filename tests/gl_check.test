# Tolvern -- tests of the sequencer's equivalence check (benches/gl_check.sv): the mapped
# netlist (build/rtl/tolvern_seq_gl.v, from make gl) passes, and the same netlist with one
# gate changed must fail, with its failures printed. Needs Icarus and the kit's cell models.
package require tcltest 2
namespace import ::tcltest::*

# the project root, from this file's place (an environment variable set by tests/all.tcl does not
# outlast the cleanup of the test file run before this one)
set root [file dirname [file dirname [file normalize [info script]]]]

# Compiles and runs the check on the netlist text given; returns {status output}.
proc gl_check {netlist} {
    global root
    set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
    set dir /tmp/gl_check_test[pid]
    file delete -force $dir
    file mkdir $dir
    set f [open $dir/gl.v w]
    puts -nonewline $f $netlist
    close $f
    set status 0
    if {[catch {exec iverilog -g2012 -gno-specify -o $dir/chk.vvp $root/benches/gl_check.sv \
                    $root/rtl/tolvern_seq.sv $dir/gl.v $kit/sg13g2_stdcell.v $kit/sg13g2_udp.v} msg]
        && ![file exists $dir/chk.vvp]} {
        file delete -force $dir
        return [list compile $msg]
    }
    if {[catch {exec vvp -n $dir/chk.vvp 2>@1} out opts]} {
        set status [lindex [dict get $opts -errorcode] end]
    }
    file delete -force $dir
    return [list $status $out]
}

proc netlist {} {
    global root
    set path $root/build/rtl/tolvern_seq_gl.v
    if {![file exists $path]} { error "no $path: make gl first" }
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

test gl_check-1.1 {the mapped netlist passes} -body {
    lassign [gl_check [netlist]] status out
    list $status [regexp {, 0 failures\ngl_check: PASS} $out]
} -result {0 1}

test gl_check-2.1 {one NAND made a NOR: the check fails and prints where} -body {
    set text [netlist]
    set i [string first "sg13g2_nand2_1 " $text]
    set text [string replace $text $i [expr {$i + 13}] sg13g2_nor2_1]
    lassign [gl_check $text] status out
    list $status [regexp {gl_check: FAIL at \d+ ns} $out] [string match "*differs from its RTL*" $out]
} -result {1 1 1}

cleanupTests
