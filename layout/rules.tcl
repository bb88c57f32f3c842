# Tolvern -- rules: the project's own layout rules on a GDS (LU.b and the wide-metal spacing)
# Usage: tclsh layout/rules.tcl LAYOUT.gds [TOPCELL]
# Runs layout/rules.py in KLayout's Python ($PYTHON_EXE), which states each rule beside its
# check: LU.b (every part of an N+ Activ area outside an N-well within 20 um of a substrate
# tie), M1.e and M2.e..M5.e (0.22 um and 0.24 um beside Metal1 wider than 0.3 um and
# Metal2..5 wider than 0.39 um over a common run above 1 um), M1.f..M5.f (0.6 um beside a
# line wider than 10 um over a run above 10 um) and TM2.bR (5 um beside TopMetal2 wider than
# 5 um over a run above 50 um). The kit's deck runs none of these in its pre-check mode.
# Prints one line a violation (rule, layer, place in um, what was found), then one count
# line a rule ("rules: LU.b 0", ...), and exits 0 when the check ran: violations are
# reported, not an error. A missing or unreadable layout, an absent top cell or a failed
# KLayout run prints "rules: FAILED: reason" on stderr, nothing on stdout, and exits 1.
# It writes no file.

namespace eval rules {
    variable here [file dirname [file normalize [info script]]]
    # every rule the KLayout script must report a count for, in its order
    variable names {LU.b M1.e M2.e M3.e M4.e M5.e M1.f M2.f M3.f M4.f M5.f TM2.bR}
}

# The layout's path, checked: it exists, is a file, can be read and starts as a GDS does
# (its first record, HEADER: length 6, type 0x00, data type 0x02).
proc rules::check_layout {path} {
    if {![file exists $path]} {
        error "no layout $path"
    }
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read the layout $path"
    }
    set f [open $path rb]
    set head [read $f 4]
    close $f
    if {$head ne "\x00\x06\x00\x02"} {
        error "$path is not a GDS file"
    }
    return $path
}

# The KLayout script's output checked: violation lines of known rules, then one count
# line a rule in the order of $names, each count equal to its lines, then "rules: end".
# Returns the lines to print (without the end line).
proc rules::check_output {text} {
    variable names
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines end] ne "rules: end"} {
        error "the KLayout script stopped before its end"
    }
    set lines [lrange $lines 0 end-1]
    set n [llength $names]
    set body [lrange $lines 0 end-$n]
    set tail [lrange $lines end-[expr {$n - 1}] end]
    foreach name $names line $tail {
        if {![regexp {^rules: (\S+) (\d+)$} $line -> got count] || $got ne $name} {
            error "the KLayout script printed no count for $name (\"$line\")"
        }
        set seen 0
        foreach l $body {
            if {[lindex [split $l] 0] eq $name} {incr seen}
        }
        if {$seen != $count} {
            error "the KLayout script counted $count for $name and printed $seen"
        }
    }
    foreach l $body {
        if {[lsearch -exact $names [lindex [split $l] 0]] < 0
                || ![regexp { at -?[0-9.]+ -?[0-9.]+ -?[0-9.]+ -?[0-9.]+ um: } $l]} {
            error "the KLayout script printed an unknown line: \"$l\""
        }
    }
    return $lines
}

# Runs the KLayout script; returns its checked lines, or an error with the reason.
proc rules::run {path top} {
    variable here
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq {}} {
        error "PYTHON_EXE is not set (KLayout's Python, with the klayout module)"
    }
    rules::check_layout $path
    set cmd [list $::env(PYTHON_EXE) [file join $here rules.py] $path]
    if {$top ne {}} {lappend cmd $top}
    # stdout and stderr apart (the count lines on one, a failure's reason on the other),
    # both read as they come
    lassign [chan pipe] err_r err_w
    if {[catch {open |[concat $cmd [list 2>@ $err_w]] r} f]} {
        close $err_r
        close $err_w
        error "KLayout did not run: $f"
    }
    close $err_w
    variable text
    array unset text
    set text($f) {}
    set text($err_r) {}
    foreach c [list $f $err_r] {
        fconfigure $c -blocking 0
        fileevent $c readable [list rules::drain $c]
    }
    while {![info exists text(eof,$f)] || ![info exists text(eof,$err_r)]} {
        vwait rules::text
    }
    set out $text($f)
    set err $text($err_r)
    close $err_r
    # blocking again, so that close waits for the child and reports its exit status
    fconfigure $f -blocking 1
    if {[catch {close $f} msg opts]} {
        set lines [split [string trim $err] \n]
        # the script's own reason ("rules.py: ..."), or KLayout's last line
        set why [lsearch -inline -glob $lines {rules.py: *}]
        if {$why ne {}} {
            error [string range $why 10 end]
        }
        error "KLayout failed: [expr {$lines eq {} ? $msg : [lindex $lines end]}]"
    }
    rules::check_output $out
}

# Reads what a channel has (its text in rules::text), marks its end.
proc rules::drain {c} {
    variable text
    append text($c) [read $c]
    if {[eof $c]} {
        fileevent $c readable {}
        set text(eof,$c) 1
    }
}

proc rules::main {argv} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        error "usage: tclsh layout/rules.tcl LAYOUT.gds \[TOPCELL\]"
    }
    lassign $argv path top
    foreach line [rules::run $path $top] {
        puts $line
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {rules::main $argv} msg]} {
        puts stderr "rules: FAILED: $msg"
        exit 1
    }
    exit 0
}
