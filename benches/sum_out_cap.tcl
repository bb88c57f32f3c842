# Tolvern -- sum_out_cap: wiring capacitance from the MDAC's summing nodes to its outputs
# in the extracted core (Design review of the Tolvern plan, R16: 0.25 fF from a summing-node
# wire to OUT is 0.1 % of Cf). Post script of the gain bench on the drawn core:
#     tclsh benches/sum_out_cap.tcl [NETLIST]     (default: $SIGNOFF_DIR/cells.spice)
# It reads subcircuit mdac_core of the netlist and adds up its two-terminal capacitors (the
# extraction's wiring capacitance; devices are subcircuit instances and are not counted)
# between a summing-node net and OUTP or OUTN. Summing-node nets: the capacitors' top
# plates TAP, TAN, TBP, TBN, the switch side of the summing nodes SUMP, SUMN, and the OTA's
# inputs OTA_INP, OTA_INN (joined to SUMN, SUMP in the converter). Prints, in fF,
#     cpar_NET_OUTP_ff, cpar_NET_OUTN_ff   for each summing-node net
#     cpar_sum_out_ff                      their total
# A missing or unreadable netlist, no mdac_core subcircuit, a capacitor line that does not
# parse, or a subcircuit with no capacitor at all (a schematic, not an extraction) is an
# error: "sum_out_cap: FAILED: reason" on stderr, exit 1, no figure.

namespace eval sum_out_cap {
    variable sum_nets {TAP TAN TBP TBN SUMP SUMN OTA_INP OTA_INN}
    variable out_nets {OUTP OUTN}
}

# A SPICE value with an optional scale suffix (f p n u m a k meg, then an optional unit
# letter F), in farads; an error when it is not one.
proc sum_out_cap::value {text} {
    set t [string tolower $text]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[afpnumk])?f?$} \
            $t -> num scale]} {
        error "\"$text\" is not a capacitance"
    }
    set mult [dict get {"" 1.0 a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6} $scale]
    return [expr {$num * $mult}]
}

# The lines of subcircuit NAME in the netlist text, continuation lines joined.
proc sum_out_cap::subckt_lines {text name} {
    set joined {}
    foreach line [split $text \n] {
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $joined]} {
            lset joined end "[lindex $joined end] $rest"
        } else {
            lappend joined $line
        }
    }
    set inside 0
    set found 0
    set body {}
    foreach line $joined {
        set l [string trim $line]
        if {[regexp -nocase {^\.subckt\s+(\S+)} $l -> n]} {
            if {[string equal -nocase $n $name]} {
                if {$found} { error "subcircuit $name appears twice" }
                set inside 1
                set found 1
                continue
            }
        }
        if {$inside && [regexp -nocase {^\.ends} $l]} {
            set inside 0
            continue
        }
        if {$inside} { lappend body $l }
    }
    if {!$found} { error "no subcircuit $name in the netlist" }
    if {$inside} { error "subcircuit $name has no .ends" }
    return $body
}

# Dict "NET OUT" -> farads from the capacitors of the subcircuit's lines, and the count of
# capacitors read.
proc sum_out_cap::coupling {lines} {
    variable sum_nets
    variable out_nets
    set c [dict create]
    foreach s $sum_nets { foreach o $out_nets { dict set c "$s $o" 0.0 } }
    set n 0
    foreach l $lines {
        if {![regexp -nocase {^c} $l]} { continue }
        set f [regexp -all -inline {\S+} $l]
        if {[llength $f] < 4} { error "capacitor line does not parse: \"$l\"" }
        lassign $f name a b v
        set farads [sum_out_cap::value $v]
        incr n
        foreach {x y} [list $a $b $b $a] {
            set x [string toupper $x]
            set y [string toupper $y]
            if {$x in $sum_nets && $y in $out_nets} {
                dict set c "$x $y" [expr {[dict get $c "$x $y"] + $farads}]
            }
        }
    }
    return [list $c $n]
}

proc sum_out_cap::main {argv} {
    if {[llength $argv] > 1} { error "usage: tclsh benches/sum_out_cap.tcl \[NETLIST\]" }
    if {[llength $argv] == 1} {
        set path [lindex $argv 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) cells.spice]
    } else {
        error "no netlist given and SIGNOFF_DIR is not set"
    }
    if {![file readable $path]} { error "cannot read the netlist $path" }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    lassign [sum_out_cap::coupling [sum_out_cap::subckt_lines $text mdac_core]] c n
    if {$n == 0} {
        error "subcircuit mdac_core has no capacitor: not an extracted netlist"
    }
    set total 0.0
    set out {}
    dict for {pair f} $c {
        lassign $pair s o
        lappend out [format "cpar_%s_%s_ff = %.4f" [string tolower $s] [string tolower $o] \
            [expr {$f * 1e15}]]
        set total [expr {$total + $f}]
    }
    lappend out [format "cpar_sum_out_ff = %.4f" [expr {$total * 1e15}]]
    return [join $out \n]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {sum_out_cap::main $argv} result]} {
        puts stderr "sum_out_cap: FAILED: $result"
        exit 1
    }
    puts $result
}
