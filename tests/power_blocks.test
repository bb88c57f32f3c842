# Tolvern -- tests of the power-by-block bench's copy of the macro's wiring: the subcircuit
# tolvern_adc_pb in benches/power_blocks.sp must be tolvern_adc of spice/tolvern_adc.spice
# with each block's VDD on a port of its own, and nothing else changed.
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# The instances of subcircuit NAME in FILE: one line each, continuations joined, comments
# dropped, blanks collapsed, in file order; its port list under the key ports.
proc subckt_of {file name} {
    set f [open $file]
    set text [read $f]
    close $f
    set joined {}
    foreach line [split $text \n] {
        if {[string match "+*" $line] && [llength $joined]} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } elseif {![string match "\\**" $line]} {
            lappend joined $line
        }
    }
    set in 0
    set out {}
    set ports {}
    foreach line $joined {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq [string tolower $name]} {
            set in 1
            set ports [lrange $words 2 end]
            continue
        }
        if {$in && [lindex $words 0] eq ".ends"} { break }
        if {$in && [llength $words]} { lappend out [join $words] }
    }
    if {!$in} { error "no subcircuit $name in $file" }
    return [list ports $ports instances $out]
}

# The copy with every block's VDD port named VDD again.
proc as_one_vdd {d} {
    set blocks {vdd_clk vdd_bias vdd_cm vdd_mdac vdd_cmp vdd_drv vdd_seq}
    set inst [lmap line [dict get $d instances] {join [lmap w [split $line] {expr {$w in $blocks ? "vdd" : $w}}]}]
    set ports [lsearch -all -inline -not -glob [dict get $d ports] vdd_*]
    return [list ports [linsert $ports 0 vdd] instances $inst]
}

test power_blocks-1.1 {the copy has the macro's instances, pins and nets, each block's VDD apart} -body {
    set macro [subckt_of $root/spice/tolvern_adc.spice tolvern_adc]
    set copy [as_one_vdd [subckt_of $root/benches/power_blocks.sp tolvern_adc_pb]]
    list [expr {[dict get $copy ports] eq [dict get $macro ports]}] \
        [expr {[dict get $copy instances] eq [dict get $macro instances]}] \
        [llength [dict get $macro instances]]
} -result {1 1 8}

test power_blocks-1.2 {every block's instance in the copy has a VDD port of its own, and no instance uses VDD itself} -body {
    set copy [subckt_of $root/benches/power_blocks.sp tolvern_adc_pb]
    set firsts [lmap line [dict get $copy instances] {lindex [split $line] 1}]
    list $firsts [lsearch -all [join [dict get $copy instances]] vdd]
} -result {{vdd_clk vdd_bias vdd_cm vdd_mdac vdd_cmp vdd_cmp vdd_drv vdd_seq} {}}

test power_blocks-2.1 {a subcircuit that is not there fails} -body {
    subckt_of $root/benches/power_blocks.sp tolvern_adc_nothing
} -returnCodes error -match glob -result "no subcircuit*"

cleanupTests
