# Tolvern -- tests of the code measurement of the whole-converter decks
# (benches/codes_meas.ctl): known codes on the pins, in ngspice, must give the known
# figures; a missing node or a reading outside the transient must not give max_err_lsb.
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set meas [file join $root benches codes_meas.ctl]

# A deck that drives CODE8..CODE0 and VALID with the readings of one case: each reading n
# holds its code from tread0 + n*tconv - 200 ns to + 200 ns, VALID as given at the reading
# and at the reading + tconv/10. Returns the deck's text.
proc codes_deck {readings {drop {}} {tstop {}}} {
    set tread0 6.1e-6
    set tconv 4e-6
    set n [llength $readings]
    set vdd 1.2
    set bits {code8 code7 code6 code5 code4 code3 code2 code1 code0}
    foreach b $bits {set pwl($b) {0 0}}
    set pwl(valid) {0 0}
    set k 0
    foreach r $readings {
        lassign $r ideal code v1 v2
        set t0 [expr {$tread0 + $k*$tconv - 200e-9}]
        set t1 [expr {$tread0 + $k*$tconv + 200e-9}]
        set tv [expr {$tread0 + $k*$tconv + $tconv/10.0}]
        set w 256
        foreach b $bits {
            set v [expr {($code & $w) ? $vdd : 0}]
            lappend pwl($b) $t0 $v $t1 $v [expr {$t1 + 1e-9}] 0
            set w [expr {$w/2}]
        }
        lappend pwl(valid) $t0 [expr {$v1*$vdd}] $t1 [expr {$v1*$vdd}] \
            [expr {$t1 + 1e-9}] [expr {$v2*$vdd}] [expr {$tv + 50e-9}] [expr {$v2*$vdd}] \
            [expr {$tv + 51e-9}] 0
        incr k
    }
    set ideals {}
    set k 0
    foreach r $readings {lappend ideals "c$k=[lindex $r 0]"; incr k}
    for {} {$k < 10} {incr k} {lappend ideals "c$k=0"}
    if {$tstop eq {}} {set tstop [expr {$tread0 + $n*$tconv}]}
    set d "* code measurement test deck (written by tests/codes_meas.test)\n"
    foreach b [concat $bits valid] {
        if {$b in $drop} continue
        append d "V$b $b 0 pwl([join $pwl($b) { }])\nR$b $b 0 1meg\n"
    }
    append d ".csparam [join $ideals { }]\n"
    append d ".csparam vddc=$vdd nconv=$n tread0=$tread0 tconv=$tconv\n"
    append d ".control\ntran 10n $tstop\n.endc\n"
    append d ".include [file join $::root benches codes_meas.ctl]\n.end\n"
    return $d
}

# Runs ngspice on a deck; returns {exit-status output}.
proc run_deck {text} {
    set dir [makeDirectory codes_meas_run]
    set f [file join $dir deck.sp]
    set fh [open $f w]; puts $fh $text; close $fh
    set status [catch {exec ngspice -b $f 2>@1} out]
    return [list $status $out]
}

# The figures a run printed, as a dict name -> value.
proc figures {out} {
    set r {}
    foreach line [split $out \n] {
        if {[regexp {^\s*(max_err_lsb|valid_errors|unread_values)\s*=\s*(\S+)} $line -> k v]} {
            dict set r $k [expr {double($v)}]
        }
    }
    return $r
}

set fh [open [file join $root tests cases codes_meas.cases]]
set cases [read $fh]; close $fh
regsub -all -line {^#.*$} $cases {} cases
foreach {name expect readings} $cases {
    test codes_meas-$name "code measurement: $name" -body {
        lassign [run_deck [codes_deck $readings]] status out
        set got [figures $out]
        set res {}
        if {[lindex $expect 0] eq "no"} {
            if {[dict exists $got max_err_lsb]} {lappend res "max_err_lsb printed"}
            set expect [lrange $expect 2 end]
        }
        foreach {k v} $expect {
            if {![dict exists $got $k]} {lappend res "$k missing"; continue}
            if {[dict get $got $k] != $v} {lappend res "$k = [dict get $got $k], not $v"}
        }
        join $res {; }
    } -result {}
}

test codes_meas-missing-node "a code node missing: ngspice fails, no max_err_lsb" -body {
    lassign [run_deck [codes_deck {{3 3 1 0} {256 256 1 0}} code4]] status out
    list [expr {$status != 0 || [string match -nocase *error* $out]}] \
        [dict exists [figures $out] max_err_lsb]
} -result {1 0}

test codes_meas-short-transient "readings beyond the transient: no max_err_lsb" -body {
    lassign [run_deck [codes_deck {{3 3 1 0} {256 256 1 0}} {} 7e-6]] status out
    dict exists [figures $out] max_err_lsb
} -result 0

cleanupTests
