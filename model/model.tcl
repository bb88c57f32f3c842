# Tolvern -- model: Tcl driver of the real-number model (model/tolvern_model.sv) in Icarus
# Sourced by the model bench and by tests/model.test. Compiles the model with the
# sequencer's RTL, runs it on a list of input voltages with a dict of parameters, and builds
# the input lists: the ten DC points, a ramp for code density, a coherent sine.
#
# Input range +-0.6 V differential, 1 LSB = 1.2 V / 512 (Tolvern architecture, section
# Algorithm); the ideal mid-rise code of vin is floor((vin / 1.2 + 0.5) 512), 0..511.

source [file join [file dirname [file dirname [file normalize [info script]]]] benches residue.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # the model's run-time parameters, every one required (model/tolvern_model.sv)
    variable params {gain_a gain_b dac_a dac_b offset_a_v offset_b_v cycle1_offset_v level_hi_v level_lo_v
        level_zero_v noise_v vref_v seed}
    variable fs_v 1.2
    variable lsb_v [expr {1.2 / 512}]
    # the code centres of the ten DC points (Tolvern architecture, section Sign-off, dc_codes)
    variable dc_codes {3 64 128 191 255 256 320 384 447 508}
}

# A finite decimal number (the project's one reader, benches/residue.tcl).
proc model::check_number {name v} {
    residue::check_number $name $v
}

# A positive decimal integer of at most 9 digits, no leading zero.
proc model::check_count {name v} {
    if {![regexp {^[1-9][0-9]{0,8}$} $v]} {
        error "$name is not a positive integer: \"$v\""
    }
    scan $v %d n
    return $n
}

# Compiles the model and the sequencer's RTL into dir; returns the path of the vvp file.
proc model::compile {dir} {
    variable root
    if {[auto_execok iverilog] eq ""} {
        error "iverilog is not on the PATH: the model cannot be compiled"
    }
    file mkdir $dir
    set vvp [file join [file normalize $dir] tolvern_model.vvp]
    file delete $vvp
    if {[catch {exec iverilog -g2012 -o $vvp [file join $root model tolvern_model.sv] \
            [file join $root rtl tolvern_seq.sv] 2>@1} out]} {
        error "iverilog failed on the model:\n$out"
    }
    if {![file exists $vvp]} {
        error "iverilog wrote no $vvp"
    }
    return $vvp
}

# The plusargs of a parameter dict: exactly the model's parameters, each a number (seed a
# non-negative decimal integer). Error on a missing, unknown or garbled one.
proc model::plusargs {pars} {
    variable params
    if {[catch {dict size $pars}]} {
        error "the parameters are not a dict: \"$pars\""
    }
    foreach k [dict keys $pars] {
        if {$k ni $params} {error "unknown model parameter $k"}
    }
    set args {}
    foreach k $params {
        if {![dict exists $pars $k]} {error "model parameter $k is missing"}
        set v [dict get $pars $k]
        if {$k eq "seed"} {
            if {![regexp {^(0|[1-9][0-9]{0,8})$} $v]} {
                error "seed is not a decimal integer 0..999999999: \"$v\""
            }
            lappend args +seed=$v
        } else {
            lappend args +$k=[format %.17g [model::check_number $k $v]]
        }
    }
    return $args
}

# The ideal parameters for a reference of vref_v: gains 2, DAC steps 1, no offset, levels +-vref/4 and
# 0, no noise.
proc model::ideal_params {vref_v} {
    set vref [model::check_number vref_v $vref_v]
    dict create gain_a 2.0 gain_b 2.0 dac_a 1.0 dac_b 1.0 offset_a_v 0.0 offset_b_v 0.0 cycle1_offset_v 0.0 \
        level_hi_v [expr {$vref / 4}] level_lo_v [expr {-$vref / 4}] level_zero_v 0.0 \
        noise_v 0.0 vref_v $vref seed 1
}

# Runs the compiled model (vvp from model::compile) on the input voltages with the
# parameters; inputs and codes files in dir (written over). Returns the codes, one per
# input, in order. Error on a vvp failure, a missing codes file, a wrong number of codes,
# or a line that is no code 0..511.
proc model::run {vvp pars inputs dir} {
    if {![file isfile $vvp]} {error "no compiled model at $vvp (model::compile first)"}
    if {[auto_execok vvp] eq ""} {error "vvp is not on the PATH: the model cannot run"}
    set pa [model::plusargs $pars]
    if {[llength $inputs] == 0} {error "no input voltage to convert"}
    file mkdir $dir
    set fin [file join [file normalize $dir] inputs.txt]
    set fcodes [file join [file normalize $dir] codes.txt]
    file delete $fcodes
    set fh [open $fin w]
    set i 0
    foreach v $inputs {
        incr i
        puts $fh [format %.17g [model::check_number "input $i" $v]]
    }
    close $fh
    if {[catch {exec vvp -n $vvp {*}$pa +inputs=$fin +codes=$fcodes 2>@1} out opts]} {
        error "the model failed (vvp):\n[string trim $out]"
    }
    if {[regexp -line {^(FATAL|ERROR|VVP error)[^\n]*} $out line]} {
        error "the model failed (vvp): $line"
    }
    model::read_codes $fcodes [llength $inputs]
}

# The codes of a codes file: n lines, each a code 0..511 (decimal, no sign, no leading
# zero); lines starting with '#' are comments (the model writes none). Error on a missing
# file, another count, or any other line.
proc model::read_codes {file n} {
    if {![file readable $file]} {
        error "no codes file $file (the model wrote none)"
    }
    set fh [open $file]
    set text [read $fh]
    close $fh
    set codes {}
    set lineno 0
    foreach line [split [string trimright $text \n] \n] {
        incr lineno
        if {[string index $line 0] eq "#"} continue
        set c [string trim $line]
        if {![regexp {^(0|[1-9][0-9]{0,2})$} $c] || $c > 511} {
            error "$file line $lineno is not a code 0..511: \"$line\""
        }
        lappend codes $c
    }
    if {[llength $codes] != $n} {
        error "$file holds [llength $codes] codes, not $n"
    }
    return $codes
}

# The ideal mid-rise code of vin (V): floor((vin / 1.2 + 0.5) 512) within 0..511.
proc model::ideal_code {vin} {
    variable fs_v
    set c [expr {int(floor(([model::check_number vin $vin] / $fs_v + 0.5) * 512))}]
    expr {$c < 0 ? 0 : ($c > 511 ? 511 : $c)}
}

# The ten DC points: the centres of codes 3 64 128 191 255 256 320 384 447 508,
# vin = -0.6 + (c + 0.5) LSB.
proc model::dc_points {} {
    variable dc_codes
    variable lsb_v
    set v {}
    foreach c $dc_codes {lappend v [expr {-0.6 + ($c + 0.5) * $lsb_v}]}
    return $v
}

# A ramp for code density: per_code samples in each LSB, from beyond_lsb LSB below the
# range to beyond_lsb LSB above it, each sample in the middle of its 1/per_code LSB step (so
# that none lies on an ideal transition). (512 + 2 beyond_lsb) per_code samples.
proc model::ramp {per_code beyond_lsb} {
    variable lsb_v
    set m [model::check_count per_code $per_code]
    set b [model::check_count beyond_lsb $beyond_lsb]
    if {$m < 8} {error "per_code must be at least 8, got $m"}
    set v {}
    set n [expr {(512 + 2 * $b) * $m}]
    for {set j 0} {$j < $n} {incr j} {
        lappend v [expr {-0.6 + (($j + 0.5) / $m - $b) * $lsb_v}]
    }
    return $v
}

proc model::is_prime {n} {
    if {$n < 2} {return 0}
    for {set d 2} {$d * $d <= $n} {incr d} {
        if {$n % $d == 0} {return 0}
    }
    return 1
}

# A coherent sine of n samples (a power of two, at least 64) over `cycles` whole periods (a
# prime below n / 2), amplitude amp_dbfs relative to the 0.6 V full-scale peak (at most 0),
# phase in radians.
proc model::sine {n cycles amp_dbfs phase} {
    set n [model::check_count n $n]
    set k [model::check_count cycles $cycles]
    set a [model::check_number amp_dbfs $amp_dbfs]
    set ph [model::check_number phase $phase]
    if {$n < 64 || ($n & ($n - 1)) != 0} {error "n must be a power of two >= 64, got $n"}
    if {![model::is_prime $k] || 2 * $k >= $n} {
        error "cycles must be a prime below n / 2 = [expr {$n / 2}], got $k"
    }
    if {$a > 0} {error "amp_dbfs must be at most 0, got $amp_dbfs"}
    set amp [expr {0.6 * pow(10.0, $a / 20.0)}]
    set w [expr {2 * acos(-1) * $k / $n}]
    set v {}
    for {set i 0} {$i < $n} {incr i} {
        lappend v [expr {$amp * sin($w * $i + $ph)}]
    }
    return $v
}
