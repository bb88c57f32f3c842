#!/usr/bin/env tclsh
# Tolvern -- gl2spice: types out the sequencer's gate-level SPICE view from its Yosys
# netlist (rtl/synth.tcl):
#   tclsh rtl/gl2spice.tcl build/rtl/tolvern_seq_gl.v build/netlist/tolvern_seq_gl.spice
# The view is subcircuit tolvern_seq with the ports of the d_cosim view, in the same order,
# so that the macro takes either; each instance is a kit standard cell with its pins in the
# order of the kit's SPICE netlist (the deck's simulator supplies those subcircuits).
# Reads a flat netlist as Yosys writes it (write_verilog -noattr): one module, its port and
# wire declarations, and cell instances with named pins. Constants go to VSS and VDD; an
# output pin left open gets a node of its own. Anything else (an assign, a cell the kit
# lacks, a pin the cell lacks, an input pin left open, a net no cell drives, a port missing
# or extra) is an error: the script says what, exits 1 and writes nothing.

# SPICE port, Verilog port bit, direction: the d_cosim view's order (spice/tolvern_seq_cosim.spice)
set ports {
    VDD - supply  VSS - supply
    CLK clk input  RST_N rst_n input  CMP_HI cmp_hi input  CMP_LO cmp_lo input
    a_top_b a_top_b output  a_vin_b a_vin_b output  a_amp_b a_amp_b output
    a_rst_b a_rst_b output  b_rst_b b_rst_b output  b_amp_b b_amp_b output
    lz_b lz_b output  negb negb output
    a_top_a a_top_a output  a_vin_a a_vin_a output  a_smp_a a_smp_a output
    a_hold_a a_hold_a output  a_dec_a a_dec_a output  b_top_a b_top_a output
    b_smp_a b_smp_a output  b_smx_a b_smx_a output  b_hold_a b_hold_a output
    b_dec_a b_dec_a output  idle_a idle_a output  lz_a lz_a output
    CODE8 code[8] output  CODE7 code[7] output  CODE6 code[6] output
    CODE5 code[5] output  CODE4 code[4] output  CODE3 code[3] output
    CODE2 code[2] output  CODE1 code[1] output  CODE0 code[0] output
    VALID valid output
}
set subckt tolvern_seq

proc fail {msg} {
    puts stderr "gl2spice.tcl: $msg"
    exit 1
}

proc slurp {path what} {
    if {![file isfile $path]} { fail "no $what file $path" }
    if {[catch {open $path r} f]} { fail "cannot read $what file $path: $f" }
    set text [read $f]
    close $f
    return $text
}

# Kit cells: name -> SPICE pin order, from the .subckt lines (with + continuations).
proc kit_pins {path} {
    set text [regsub -all {\n\+} [slurp $path "kit SPICE"] " "]
    set d [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name pins]} {
            dict set d $name [regexp -all -inline {\S+} $pins]
        }
    }
    if {[dict size $d] == 0} { fail "no .subckt lines in $path" }
    return $d
}

# Kit cells: name -> {pin direction ...}, from the Liberty file.
proc kit_dirs {path} {
    set d [dict create]
    set cell ""
    set pin ""
    foreach line [split [slurp $path "kit Liberty"] \n] {
        if {[regexp {^\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)} $line -> cell]} {
            dict set d $cell {}
        } elseif {$cell ne "" && [regexp {^\s*pin\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)} $line -> pin]} {
        } elseif {$cell ne "" && $pin ne "" && [regexp {^\s*direction\s*:\s*"?(\w+)"?\s*;} $line -> dir]} {
            dict set d $cell $pin $dir
            set pin ""
        }
    }
    if {[dict size $d] == 0} { fail "no cells in $path" }
    return $d
}

# One bit of a connection: a net name (escaped names lose their backslash), a constant as
# 0 or 1, or "" for an open pin.
proc net_of {expr where} {
    set e [string trim $expr]
    if {$e eq ""} { return "" }
    if {[regexp {^1'[bh]([01])$} $e -> v]} { return "'$v" }
    if {[regexp {^\\(\S+)$} $e -> n]} { return $n }
    if {[regexp {^([A-Za-z_][A-Za-z0-9_$]*)\s*\[\s*(\d+)\s*\]$} $e -> n i]} { return "$n\[$i\]" }
    if {[regexp {^[A-Za-z_][A-Za-z0-9_$]*$} $e]} { return $e }
    fail "$where: cannot read the connection '$e' (one net, one bit, or a 1-bit constant)"
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh rtl/gl2spice.tcl NETLIST.v OUT.spice"
    exit 2
}
lassign $argv vin spout
if {![info exists ::env(PDK_ROOT)] || ![file isdirectory $::env(PDK_ROOT)/ihp-sg13g2]} {
    fail "PDK_ROOT must name the folder that holds ihp-sg13g2"
}
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set pinorder [kit_pins $kit/spice/sg13g2_stdcell.spice]
set pindir [kit_dirs $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib]

# --- read the netlist ---
set text [slurp $vin "netlist"]
regsub -all {/\*.*?\*/} $text " " text
regsub -all {//[^\n]*} $text " " text
# statements end at ';' (Yosys never puts one inside an escaped name of this design)
set stmts [lmap s [split $text ";"] {string trim [regsub -all {\s+} $s " "]}]
set module ""
set decl [dict create]       ;# Verilog port name -> {direction msb lsb}
set cells {}                 ;# {instance type {pin net ...}}
foreach s $stmts {
    if {$s eq ""} continue
    if {[regexp {^module\s+([^\s(]+)\s*\((.*)\)$} $s -> name plist]} {
        if {$module ne ""} { fail "$vin: more than one module ($module, $name); give a flat netlist" }
        set module $name
    } elseif {[regexp {^endmodule\s*(.*)$} $s -> rest]} {
        set s $rest
        if {$s eq ""} continue
        fail "$vin: text after endmodule: '$s'"
    } elseif {[regexp {^(input|output|inout)\s+(?:wire\s+)?(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?(\S+)$} $s -> dir msb lsb name]} {
        if {$dir eq "inout"} { fail "$vin: inout port $name" }
        dict set decl $name [list $dir $msb $lsb]
    } elseif {[regexp {^wire\s} $s]} {
    } elseif {[regexp {^assign\s} $s]} {
        fail "$vin: '$s': assignments are not typed out (synthesise with insbuf so that each port is a cell's pin)"
    } elseif {[regexp {^(\\?[^\s(]+)\s+(\\?[^\s(]+)\s*\((.*)\)$} $s -> type inst body]} {
        set conns {}
        foreach {- pin expr} [regexp -all -inline {\.\s*([A-Za-z0-9_]+)\s*\(([^()]*)\)} $body] {
            lappend conns $pin [net_of $expr "$vin: $inst"]
        }
        if {[string trim [regsub -all {\.\s*[A-Za-z0-9_]+\s*\([^()]*\)|,} $body ""]] ne ""} {
            fail "$vin: instance $inst: pins must be connected by name"
        }
        lappend cells [list [string trimleft $inst \\] [string trimleft $type \\] $conns]
    } else {
        fail "$vin: cannot read the statement '[string range $s 0 80]'"
    }
}
if {$module eq ""} { fail "$vin: no module" }
if {[llength $cells] == 0} { fail "$vin: module $module has no cells" }

# --- ports: the Verilog ports, bit for bit, are the view's ---
set spname [dict create]     ;# Verilog net -> SPICE node
set vbits [dict create]
dict for {name d} $decl {
    lassign $d dir msb lsb
    if {$msb eq ""} {
        dict set vbits $name $dir
    } else {
        for {set i [expr {min($msb, $lsb)}]} {$i <= max($msb, $lsb)} {incr i} {
            dict set vbits "$name\[$i\]" $dir
        }
    }
}
set portlist {}
foreach {sp vb dir} $ports {
    lappend portlist $sp
    if {$dir eq "supply"} continue
    if {![dict exists $vbits $vb]} { fail "$vin: port $vb of the view is missing from module $module" }
    if {[dict get $vbits $vb] ne $dir} { fail "$vin: port $vb is an [dict get $vbits $vb], the view has it as an $dir" }
    dict set spname $vb $sp
    dict unset vbits $vb
}
if {[dict size $vbits]} { fail "$vin: module $module has ports the view lacks: [dict keys $vbits]" }

# --- cells: pins in the kit's order; nets named; drivers counted ---
set used [dict create]       ;# lower-case node -> Verilog net, for clashes
foreach p $portlist { dict set used [string tolower $p] $p }
set driven [dict create]
set loads [dict create]
dict for {vb sp} $spname {
    if {[lsearch -exact {CLK RST_N CMP_HI CMP_LO} $sp] >= 0} { dict set driven $vb "port $sp" }
}
proc node {vnet} {
    global spname used
    if {$vnet eq "'0"} { return VSS }
    if {$vnet eq "'1"} { return VDD }
    if {[dict exists $spname $vnet]} { return [dict get $spname $vnet] }
    set n "n_[regsub -all {[^A-Za-z0-9_]} $vnet _]"
    set k [string tolower $n]
    if {[dict exists $used $k] && [dict get $used $k] ne $vnet} {
        fail "nets [dict get $used $k] and $vnet would share the SPICE node $n"
    }
    dict set used $k $vnet
    dict set spname $vnet $n
    return $n
}
set lines {}
set insts [dict create]
set count [dict create]
foreach c $cells {
    lassign $c inst type conns
    if {![dict exists $pinorder $type] || ![dict exists $pindir $type]} {
        fail "$vin: instance $inst is of cell $type, which is not a kit standard cell"
    }
    set x "x[regsub -all {[^A-Za-z0-9_]} $inst _]"
    if {[dict exists $insts [string tolower $x]]} { fail "$vin: instances $inst and [dict get $insts [string tolower $x]] would both be $x" }
    dict set insts [string tolower $x] $inst
    dict incr count $type
    set dirs [dict get $pindir $type]
    set seen {}
    foreach {pin net} $conns {
        if {![dict exists $dirs $pin]} { fail "$vin: instance $inst: cell $type has no pin $pin" }
        if {[dict exists $seen $pin]} { fail "$vin: instance $inst: pin $pin connected twice" }
        dict set seen $pin 1
    }
    set nodes {}
    foreach pin [dict get $pinorder $type] {
        if {$pin eq "VDD" || $pin eq "VSS"} { lappend nodes $pin; continue }
        if {![dict exists $dirs $pin]} { fail "kit: cell $type pin $pin of its SPICE netlist is not in its Liberty" }
        set dir [dict get $dirs $pin]
        set net [expr {[dict exists $conns $pin] ? [dict get $conns $pin] : ""}]
        if {$dir eq "output"} {
            if {$net eq ""} { lappend nodes "${x}_$pin"; continue }
            if {[string index $net 0] eq "'"} { fail "$vin: instance $inst: output $pin tied to a constant" }
            if {[dict exists $driven $net]} { fail "$vin: net $net is driven by [dict get $driven $net] and by $inst" }
            dict set driven $net $inst
        } else {
            if {$net eq ""} { fail "$vin: instance $inst: input $pin of cell $type is open" }
            if {[string index $net 0] ne "'"} { dict lappend loads $net $inst }
        }
        lappend nodes [node $net]
    }
    lappend lines "$x [join $nodes] $type"
}
dict for {net who} $loads {
    if {![dict exists $driven $net]} { fail "$vin: net $net (input of [lindex $who 0]) has no driver" }
}
foreach {sp vb dir} $ports {
    if {$dir eq "output" && ![dict exists $driven $vb]} { fail "$vin: output port $vb has no driver" }
}

# --- write ---
set summary [lmap t [lsort [dict keys $count]] {format "%d %s" [dict get $count $t] $t}]
set hdr [list \
    "* $subckt, gate-level view. GENERATED by rtl/gl2spice.tcl from [file tail $vin]" \
    "* (module $module, mapped by Yosys with rtl/synth.tcl from rtl/tolvern_seq.sv); do not edit." \
    "* Ports as in the d_cosim view. Kit standard cells (sg13g2_stdcell), pins in the order of" \
    "* the kit's SPICE netlist, which the simulation supplies. [llength $cells] cells:"]
set s ""
foreach item $summary {
    if {[string length $s] + [string length $item] > 84} { lappend hdr "*   [string trimright $s {, }]"; set s "" }
    append s "$item, "
}
lappend hdr "*   [string trimright $s {, }]"
set out [join $hdr \n]\n
set l ".subckt $subckt"
foreach p $portlist {
    if {[string length $l] + [string length $p] > 90} { append out $l\n; set l "+" }
    append l " $p"
}
append out $l\n
append out [join $lines \n]\n
append out ".ends $subckt\n"
file mkdir [file dirname $spout]
set tmp $spout.tmp[pid]
if {[catch {
    set f [open $tmp w]
    puts -nonewline $f $out
    close $f
    file rename -force $tmp $spout
} err]} {
    file delete -force $tmp
    fail "cannot write $spout: $err"
}
