# Tolvern -- logic: the sequencer's self-checking bench around the model and its reset test, in Icarus
# Command bench of the sign-off (tclsh benches/logic.tcl, no arguments), run once: no corner
# bears on it. Works in $SIGNOFF_DIR (build/logic when run by hand).
#
# Compiles and runs two benches with Icarus (iverilog -g2012, vvp):
#   rtl/tolvern_seq_tb.sv        the sequencer driving the model's front end (tolvern_model_fe,
#                                model/tolvern_model.sv) with its ideal parameters (model/model.tcl,
#                                model::ideal_params, vref 0.6 V, seed 1): every code at VALID
#                                against the ideal code, VALID's timing, the controls' schedule
#                                and edges; prints "failures = N"
#   rtl/tolvern_seq_reset_tb.sv  the sequencer from time 0 in reset with unknown comparator
#                                outputs; prints "unknown_outputs = N"
# Figures: failures (row logic_bench), unknown_outputs (row logic_reset). Each bench's output
# stays in its log (tolvern_seq_tb.log, tolvern_seq_reset_tb.log); its first failure lines
# are repeated here. The bench exits 1 with "logic: FAILED: reason" on stderr, and prints
# no figure, when a simulator is missing or fails, a simulation runs past its time limit,
# or an output lacks its figure, its end marker or is otherwise not as the bench prints it.

source [file join [file dirname [file dirname [file normalize [info script]]]] model model.tcl]

namespace eval logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # each simulation takes about a second; a run past this is stuck
    variable limit_s 40
    # failure lines repeated on the bench's output
    variable show 20
    # the two benches: top module, sources, figure, end marker, prefix of a failure line
    variable benches [dict create \
        tolvern_seq_tb [dict create \
            sources {rtl/tolvern_seq_tb.sv model/tolvern_model.sv rtl/tolvern_seq.sv} \
            figure failures done "tolvern_seq_tb: done" fail "tolvern_seq_tb: FAIL"] \
        tolvern_seq_reset_tb [dict create \
            sources {rtl/tolvern_seq_reset_tb.sv rtl/tolvern_seq.sv} \
            figure unknown_outputs done "tolvern_seq_reset_tb: done" \
            fail "tolvern_seq_reset_tb: at"]]
}

# Compiles bench top (a key of logic::benches) into dir; returns the vvp file's path.
proc logic::compile {top dir} {
    variable root
    variable benches
    if {[auto_execok iverilog] eq ""} {
        error "iverilog is not on the PATH: the logic benches cannot be compiled"
    }
    set srcs {}
    foreach s [dict get $benches $top sources] {
        set p [file join $root $s]
        if {![file isfile $p]} {error "no $s: $top cannot be compiled"}
        lappend srcs $p
    }
    file mkdir $dir
    set vvp [file join [file normalize $dir] $top.vvp]
    file delete $vvp
    if {[catch {exec iverilog -g2012 -s $top -o $vvp {*}$srcs 2>@1} out]} {
        error "iverilog failed on $top:\n$out"
    }
    if {![file isfile $vvp]} {error "iverilog wrote no $vvp"}
    return $vvp
}

# Runs cmd (a list) with its standard error merged into its output, stopping it after
# limit_s seconds. Returns {status output}, status the exit code. Error when it cannot
# start or runs past its limit.
proc logic::run_cmd {cmd limit_s} {
    variable state
    variable out
    if {[auto_execok [lindex $cmd 0]] eq ""} {
        error "[lindex $cmd 0] is not on the PATH"
    }
    set out ""
    set state running
    set ch [open |[concat $cmd [list 2>@1]] r]
    fconfigure $ch -blocking 0 -translation auto
    fileevent $ch readable [list logic::gather $ch]
    set timer [after [expr {int($limit_s * 1000)}] [list set [namespace current]::state timeout]]
    vwait [namespace current]::state
    after cancel $timer
    if {$state eq "timeout"} {
        foreach p [pid $ch] {catch {exec kill $p}}
        catch {close $ch}
        error "[file tail [lindex $cmd 0]] did not end in $limit_s s"
    }
    fconfigure $ch -blocking 1
    set status 0
    if {[catch {close $ch} msg opts]} {
        set code [dict get $opts -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
    }
    return [list $status $out]
}

proc logic::gather {ch} {
    variable state
    variable out
    append out [read $ch]
    if {[eof $ch]} {set state done}
}

# The figure of a bench's output text: exactly one line "NAME = N" (N a non-negative
# decimal integer), followed somewhere by the end marker line, no simulator error, and
# as many failure lines as N says where N is 0. Error otherwise.
proc logic::read_output {text name done fail} {
    if {[string trim $text] eq ""} {error "empty output"}
    set lines [split [string map {\r ""} $text] \n]
    set err [lsearch -inline -regexp $lines {^(FATAL|ERROR|VVP error|Error|.*: error:)}]
    if {$err ne ""} {error "the simulator reported an error: $err"}
    set at [lsearch -all -regexp $lines "^[regsub -all {\W} $name {\\&}] *="]
    if {[llength $at] == 0} {error "no \"$name = N\" line"}
    if {[llength $at] > 1} {error "\"$name =\" printed [llength $at] times"}
    set i [lindex $at 0]
    set line [lindex $lines $i]
    if {![regexp "^$name = (0|\[1-9\]\[0-9\]{0,8})\$" $line -> n]} {
        error "garbled figure line: \"$line\""
    }
    set d [lsearch -exact [lrange $lines $i end] $done]
    if {$d < 0} {error "no \"$done\" after the figure: the bench did not reach its end"}
    set nfail [llength [lsearch -all [lrange $lines 0 $i] "$fail*"]]
    if {$n == 0 && $nfail > 0} {
        error "$name is 0 but $nfail failure lines are printed"
    }
    if {$n > 0 && $nfail == 0} {
        error "$name is $n but no failure line is printed"
    }
    return $n
}

# The failure lines of an output text, the first `count`.
proc logic::failure_lines {text fail count} {
    lrange [lsearch -all -inline [split $text \n] "$fail*"] 0 [expr {$count - 1}]
}

# Compiles and runs one bench in dir with the plusargs; returns its figure. Its output goes
# to dir/TOP.log.
proc logic::simulate {top dir plusargs} {
    variable benches
    variable limit_s
    variable show
    set b [dict get $benches $top]
    set vvp [logic::compile $top $dir]
    lassign [logic::run_cmd [concat [list vvp -n $vvp] $plusargs] $limit_s] status text
    set log [file join [file normalize $dir] $top.log]
    set fh [open $log w]
    puts -nonewline $fh $text
    close $fh
    if {$status != 0} {
        error "vvp exited with status $status on $top (see $log)"
    }
    if {[catch {logic::read_output $text [dict get $b figure] [dict get $b done] \
            [dict get $b fail]} n]} {
        error "$top: $n (see $log)"
    }
    foreach line [logic::failure_lines $text [dict get $b fail] $show] {
        puts "logic: $line"
    }
    return $n
}

proc logic::main {argv} {
    variable root
    if {[llength $argv] != 0} {
        error "takes no arguments (it works in \$SIGNOFF_DIR)"
    }
    set dir [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) \
        : [file join $root build logic]}]
    if {[auto_execok vvp] eq ""} {error "vvp is not on the PATH: the logic benches cannot run"}
    set t0 [clock milliseconds]
    set pa [model::plusargs [model::ideal_params 0.6]]
    puts "logic: tolvern_seq_tb around the model, ideal parameters: [join $pa { }]"
    set failures [logic::simulate tolvern_seq_tb $dir $pa]
    puts "logic: tolvern_seq_reset_tb"
    set unknown [logic::simulate tolvern_seq_reset_tb $dir {}]
    puts [format "logic: both benches compiled and run in %.1f s" \
        [expr {([clock milliseconds] - $t0) / 1000.0}]]
    puts "failures = $failures"
    puts "unknown_outputs = $unknown"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {logic::main $argv} msg]} {
        puts stderr "logic: FAILED: $msg"
        exit 1
    }
    exit 0
}
