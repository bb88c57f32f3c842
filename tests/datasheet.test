# Tolvern -- tests of the datasheet's generator (doc/datasheet.tcl) on typed sign-off output
# (tests/cases/datasheet_*): a known input gives the right tables, and a missing or garbled
# input stops it with an error and leaves the datasheet as it was.
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases $root/tests/cases
source $root/doc/datasheet.tcl

proc readfile {path} { set f [open $path]; set t [read $f]; close $f; return $t }
proc writefile {path text} { set f [open $path w]; puts -nonewline $f $text; close $f }

# A fresh copy of the typed datasheet and of the typed sign-off folders, under a folder of
# this test file's own in /tmp that cleanupTests' hook removes; returns the folder.
set scratch_base [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] tolvern_datasheet_[pid]]
proc scratch {} {
    global cases scratch_base
    set dir [file join $scratch_base [incr ::scratch_n]]
    file delete -force $dir
    file mkdir $dir
    file copy $cases/datasheet_adc $dir/adc
    file copy $cases/datasheet_core $dir/core
    file copy $cases/datasheet_doc.md $dir/doc.md
    return $dir
}

# Runs the generator as a command, as the README gives it; returns {exit-code output}.
proc generate {dir args} {
    global root cases
    set opts [list -adc $dir/adc -core $dir/core -adc-limits $cases/datasheet_limits.toml \
        -core-limits $cases/datasheet_core_limits.toml -pending $cases/datasheet_pending \
        -records $cases/datasheet_records.md -doc $dir/doc.md]
    foreach {k v} $args { lappend opts $k $v }
    set code [catch {exec tclsh $root/doc/datasheet.tcl {*}$opts "CI of commit 0000000, 2026-12-25" 2>@1} out]
    return [list $code $out]
}

proc row_of {text name} {
    foreach line [split $text \n] {
        if {[string match "| $name |*" $line]} { return $line }
    }
    return ""
}

test datasheet-1.1 {known input: each row's worst figure by corner, its netlist and status} -body {
    set dir [scratch]
    lassign [generate $dir] code out
    set t [readfile $dir/doc.md]
    list $code \
        [row_of $t dc_codes] \
        [row_of $t power] \
        [row_of $t mdac_gain] \
        [row_of $t loop_pm]
} -result [list 0 \
    "| dc_codes | Codes for ten DC inputs within 1 LSB | <= 1.0 LSB | 0 LSB | 1 LSB | 0 LSB | schematic | CI of commit 0000000, 2026-12-25 | met |" \
    "| power | Power at typical | <= 1.6 mW | 0.25 mW | - | - | schematic | CI of commit 0000000, 2026-12-25 | met |" \
    "| mdac_gain | MDAC gain error | <= 0.1 % | 0.0083 % | 0.12 % | 0.054 % | extracted core | CI of commit 0000000, 2026-12-25 | missed |" \
    "| loop_pm | Loop phase margin | >= 60 deg | 64.1 deg | 61.2 deg | 62 deg | extracted core | CI of commit 0000000, 2026-12-25 | met |"]

test datasheet-1.2 {known input: the worst of the samples (largest in the middle), held at tt alone, with its pending note} -body {
    set dir [scratch]
    generate $dir
    set t [readfile $dir/doc.md]
    list [row_of $t offset] [string match "*1. `adc:spec:offset`: sample 2 of 3 is out of reach here*" $t]
} -result [list "| offset | Converter offset, worst of 3 samples | <= 0.5 LSB | 0.31 LSB (worst of 3 of 3 samples) | - | - | schematic | CI of commit 0000000, 2026-12-25 | met; pending, note 1 |" 1]

test datasheet-1.3 {known input: the drawn core's row after mdac_gain, extracted; unmeasured rows say so with their pending reason} -body {
    set dir [scratch]
    generate $dir
    set t [readfile $dir/doc.md]
    list [expr {[string first "| mdac_gain_drawn |" $t] > [string first "| mdac_gain |" $t]}] \
        [row_of $t mdac_gain_drawn] \
        [row_of $t no_missing_codes] \
        [row_of $t sndr] \
        [string match "*2. `adc:spec:no_missing_*`: the model is not built*" $t]
} -result [list 1 \
    "| mdac_gain_drawn | Drawn core: gain error | <= 0.1 % | 0.0142 % | 0.0064 % | 0.0342 % | extracted | CI of commit 0000000, 2026-12-25 | met |" \
    "| no_missing_codes | Missing codes, model | <= 0 codes | not measured | not measured | not measured | model | - | not measured; pending, note 2 |" \
    "| sndr | Model SNDR \\| near full scale | >= 53 dB (stretch) | not measured | not measured | not measured | model | - | not measured; not on the pending list |" \
    1]

test datasheet-1.4 {known input: FOM from the power row and the records' SNDR (ENOB 9: 0.25 mW / (512 x 250 kS/s))} -body {
    set dir [scratch]
    generate $dir
    set t [readfile $dir/doc.md]
    list [string match "*| SNDR, near-full-scale sine at tt | 55.94 dB | the model's records*" $t] \
        [string match "*| ENOB = (SNDR - 1.76 dB) / 6.02 dB | 9.00 bit |*" $t] \
        [string match "*| FOM = P / (2^ENOB fs) | 1953 fJ/conversion-step (1.95 pJ) |*" $t]
} -result {1 1 1}

test datasheet-1.5 {the run's own SNDR row is taken before the records} -body {
    set dir [scratch]
    file copy -force $cases/datasheet_values_sndr.csv $dir/adc/values.csv
    set d [datasheet::read_values $dir/adc/values.csv]
    datasheet::fom [dict merge $d [dict create power {{tt 0.5 mW schematic}}]] $cases/datasheet_records.md RUN
} -match glob -result "*| SNDR, near-full-scale sine at tt | 55.94 dB | row sndr of the same run (model) |*| FOM = P / (2^ENOB fs) | 3906 fJ*"

test datasheet-1.6 {only the marked parts change; the pending part lists every entry} -body {
    set dir [scratch]
    generate $dir
    set t [readfile $dir/doc.md]
    list [string match "<!-- Tolvern -- datasheet_doc:*-->\n# head\n<!-- BEGIN*" $t] \
        [string match "*<!-- END generated by doc/datasheet.tcl: electrical -->\nmiddle text\n*" $t] \
        [string match "*<!-- END generated by doc/datasheet.tcl: pending -->\ntail text\n" $t] \
        [string match "*old table*" $t] \
        [string match "*- `run_time`: a part of the project's own*" $t]
} -result {1 1 1 0 1}

test datasheet-1.7 {a second run over its own output gives the same file} -body {
    set dir [scratch]
    generate $dir
    set first [readfile $dir/doc.md]
    generate $dir
    expr {[readfile $dir/doc.md] eq $first}
} -result 1

# Inputs that must stop it: the datasheet stays as it was.
foreach {name file words} {
    2.1 datasheet_values_garbled.csv "*line 4: value 'abc' is not a number*"
    2.2 datasheet_values_short.csv   "*line 3: garbled*"
    2.3 datasheet_values_unknown.csv "*values name row settle, which its limits file does not have*"
    2.4 datasheet_values_unit.csv    "*unit 'mV', the limits say 'LSB'*"
    2.5 datasheet_values_nan.csv     "*value 'nan' is not a number*"
    2.6 datasheet_values_header.csv  "*not the header row,where,value,unit,netlist*"
} {
    test datasheet-$name "a bad values file ($file) fails and changes nothing" -body {
        set dir [scratch]
        file copy -force $cases/$file $dir/adc/values.csv
        lassign [generate $dir] code out
        list $code [string match $words $out] [expr {[readfile $dir/doc.md] eq [readfile $cases/datasheet_doc.md]}]
    } -result {1 1 1}
}

test datasheet-2.7 {a missing values file fails and changes nothing} -body {
    set dir [scratch]
    file delete $dir/core/values.csv
    lassign [generate $dir] code out
    list $code [string match "*values file*core/values.csv: no such file*" $out] \
        [expr {[readfile $dir/doc.md] eq [readfile $cases/datasheet_doc.md]}]
} -result {1 1 1}

test datasheet-2.8 {a missing pending list fails} -body {
    set dir [scratch]
    lassign [generate $dir -pending $dir/no_pending] code out
    list $code [string match "*pending list*no such file*" $out]
} -result {1 1}

test datasheet-2.9 {a pending key with no reason fails} -body {
    set dir [scratch]
    lassign [generate $dir -pending $cases/datasheet_pending_garbled] code out
    list $code [string match "*a key with no reason*" $out] \
        [expr {[readfile $dir/doc.md] eq [readfile $cases/datasheet_doc.md]}]
} -result {1 1 1}

test datasheet-2.10 {a run whose cells are missing (schematic or extracted unknown) fails} -body {
    set dir [scratch]
    file delete $dir/adc/loop/ss_cold/cells.spice
    lassign [generate $dir] code out
    list $code [string match "*cells of the run*loop/ss_cold/cells.spice: no such file*" $out] \
        [expr {[readfile $dir/doc.md] eq [readfile $cases/datasheet_doc.md]}]
} -result {1 1 1}

test datasheet-2.11 {a datasheet without a part's markers fails and changes nothing} -body {
    set dir [scratch]
    file copy -force $cases/datasheet_doc_nomarker.md $dir/doc.md
    lassign [generate $dir] code out
    list $code [string match "*markers of part fom are missing*" $out] \
        [expr {[readfile $dir/doc.md] eq [readfile $cases/datasheet_doc_nomarker.md]}]
} -result {1 1 1}

test datasheet-2.12 {no run name fails} -body {
    set dir [scratch]
    set code [catch {exec tclsh $root/doc/datasheet.tcl -doc $dir/doc.md 2>@1} out]
    list $code [string match "usage:*" $out]
} -result {1 1}

test datasheet-2.13 {no SNDR in the run and none in the records fails} -body {
    set dir [scratch]
    lassign [generate $dir -records $cases/datasheet_doc.md] code out
    list $code [string match "*no sndr_db row with a figure at tt*" $out]
} -result {1 1}

file delete -force $scratch_base
cleanupTests
