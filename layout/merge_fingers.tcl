# Tolvern -- merge_fingers: the drawn core's extraction with each transistor's fingers merged
# back into one device, as the schematic has them
# Usage: tclsh layout/merge_fingers.tcl IN.spice OUT.spice
# Magic extracts every finger of a multi-finger transistor as a device of its own (the core:
# 453 MOS against the schematic's 133), which makes each converter run cost about 40 % more
# for the same circuit. Fingers of one model with the same gate, bulk and length, joining the
# same two nets (in either orientation), become one device: w and ng add up, and the
# diffusion areas and perimeters on each of the two nets add up (ad and pd on the first
# net, as and ps on the second). Every other line (capacitors, resistors, MIM capacitors,
# the subcircuit's lines) is copied unchanged, so all of the extracted capacitance stays.
# A missing or unreadable input, a transistor line that does not parse, or an input with no
# transistor fails: "merge_fingers: FAILED: reason" on stderr, exit 1, no output written.

namespace eval merge_fingers {
    variable models {sg13_lv_nmos sg13_lv_pmos}
}

# A SPICE number with an optional scale suffix, as a double; an error when it is not one.
proc merge_fingers::number {text} {
    set t [string tolower $text]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[afpnumk])?$} \
            $t -> num scale]} {
        error "\"$text\" is not a number"
    }
    return [expr {$num * [dict get {"" 1.0 a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3
        k 1e3 meg 1e6} $scale]}]
}

# The netlist's lines with continuation lines joined.
proc merge_fingers::lines {text} {
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $out]} {
            lset out end "[lindex $out end] $rest"
        } else {
            lappend out $line
        }
    }
    return $out
}

# The merged netlist text from the extracted one; the count of transistors read and written.
proc merge_fingers::merge {text} {
    variable models
    set out {}
    set groups [dict create]
    set order {}
    set nin 0
    foreach line [merge_fingers::lines $text] {
        set f [regexp -all -inline {\S+} $line]
        if {[llength $f] >= 6 && [lindex $f 5] in $models && [regexp -nocase {^x} [lindex $f 0]]} {
            lassign $f name d g s b model
            set p [dict create]
            foreach kv [lrange $f 6 end] {
                if {![regexp {^(\w+)=(\S+)$} $kv -> k v]} {
                    error "transistor line does not parse: \"$line\""
                }
                dict set p [string tolower $k] $v
            }
            foreach k {w l ad as pd ps} {
                if {![dict exists $p $k]} {
                    error "transistor $name has no $k: \"$line\""
                }
                dict set p $k [merge_fingers::number [dict get $p $k]]
            }
            set ng [expr {[dict exists $p ng] ? [dict get $p ng] : 1}]
            if {![string is integer -strict $ng] || $ng < 1} {
                error "transistor $name has ng \"$ng\""
            }
            incr nin
            # the two channel nets in a fixed order, and this finger's areas on each
            if {[string compare $d $s] <= 0} {
                set key [list $model $g $b [dict get $p l] $d $s]
                set on1 [list [dict get $p ad] [dict get $p pd]]
                set on2 [list [dict get $p as] [dict get $p ps]]
            } else {
                set key [list $model $g $b [dict get $p l] $s $d]
                set on1 [list [dict get $p as] [dict get $p ps]]
                set on2 [list [dict get $p ad] [dict get $p pd]]
            }
            if {![dict exists $groups $key]} {
                dict set groups $key [list $name 0.0 0 0.0 0.0 0.0 0.0]
                lappend order $key
                # the merged device takes the place of its first finger
                lappend out [list MOS $key]
            }
            lassign [dict get $groups $key] first w n a1 p1 a2 p2
            dict set groups $key [list $first [expr {$w + [dict get $p w]}] [expr {$n + $ng}] \
                [expr {$a1 + [lindex $on1 0]}] [expr {$p1 + [lindex $on1 1]}] \
                [expr {$a2 + [lindex $on2 0]}] [expr {$p2 + [lindex $on2 1]}]]
        } else {
            lappend out [list TEXT $line]
        }
    }
    if {$nin == 0} { error "no transistor of [join $models { or }] in the netlist" }
    set text {}
    foreach item $out {
        lassign $item kind v
        if {$kind eq "TEXT"} {
            lappend text $v
            continue
        }
        lassign $v model g b l n1 n2
        lassign [dict get $groups $v] first w n a1 p1 a2 p2
        lappend text [format "%s %s %s %s %s %s w=%.6gu l=%.6gu ng=%d ad=%.6gp pd=%.6gu as=%.6gp ps=%.6gu pre_layout=0" \
            $first $n1 $g $n2 $b $model [expr {$w * 1e6}] [expr {$l * 1e6}] $n \
            [expr {$a1 * 1e12}] [expr {$p1 * 1e6}] [expr {$a2 * 1e12}] [expr {$p2 * 1e6}]]
    }
    return [list [join $text \n] $nin [llength $order]]
}

proc merge_fingers::main {argv} {
    if {[llength $argv] != 2} { error "usage: tclsh layout/merge_fingers.tcl IN.spice OUT.spice" }
    lassign $argv in outpath
    if {![file readable $in]} { error "cannot read the extracted netlist $in" }
    set fh [open $in r]
    set text [read $fh]
    close $fh
    lassign [merge_fingers::merge $text] merged nin nout
    set fh [open $outpath w]
    puts -nonewline $fh $merged
    close $fh
    return "merge_fingers: $nin transistors merged into $nout ($outpath)"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {merge_fingers::main $argv} result]} {
        puts stderr "merge_fingers: FAILED: $result"
        exit 1
    }
    puts $result
}
