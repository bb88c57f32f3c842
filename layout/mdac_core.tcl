# Tolvern -- mdac_core: the MDAC core drawn in Magic: the OTA, the capacitor array and its
# switches placed, joined and labelled
# Run from the project's root, after layout/ota.tcl, cap_array.tcl and mdac_sw.tcl:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/mdac_core.tcl
# Writes build/layout/mdac_core.mag and build/layout/mdac_core.gds. Units are um.
#
# Floorplan (x to the right, y up, the lower-left corner of the OTA at the origin):
#   ota        turned a quarter (orientation 90): x 0..64, y 0..162, its pins on its right
#              edge (x 63..64), its VDD rail along that edge and its VSS rail along its left.
#   mdac_sw    at (74, 10): its left edge (summing nodes SUMP/SUMN, VCMI, the top-plate and
#              in-loop controls) faces the OTA's inputs across a 10 um channel, so that the
#              level above joins SUMP/SUMN to OTA_INN/OTA_INP with short wires; its right
#              edge carries OUT, the inputs, the references and the other controls.
#   cap_array  at (74, 68.8), on top of mdac_sw: the twelve plate pins abut, x aligned.
# Wires of this level, straight, 1 um Metal3 for OUT, away from the summing nodes:
#   OUTP  from the OTA's pin up the channel, over the top of the array and down its right
#         side to mdac_sw's OUTP pin; it passes no summing-node pin of the OTA (OTA_INP/INN
#         sit at y 80..84, OUTP leaves at y 123.5 upwards).
#   OUTN  from the OTA's pin down the channel, under mdac_sw and up its right side.
#   VDD   Metal2 across the channel from the OTA's rail to mdac_sw's VDD pin.
#   VSS   a Metal1 spine in the channel joins both VSS rails of mdac_sw (the array's VSS pin
#         lands on the upper one through a via), and a Metal2 strap under the block joins
#         the spine to the OTA's VSS rail.
# Every port of the schematic (spice/mdac_core.spice) is labelled in this cell, on a piece
# of metal over the pin of the cell that serves it.

# any error stops the run with a non-zero exit (Magic alone would exit 0)
if {![info exists ::mdac_core_inner]} {
    set ::mdac_core_inner 1
    if {[catch {source [info script]} err]} { puts stderr "mdac_core.tcl: $err"; exit 1 }
    exit 0
}

drc off
addpath build/layout

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# A pin of a drawn cell: its label's rectangle and layer, read from the cell itself, so that
# this level follows the cells' scripts.
proc pin_of {cell name} {
    load $cell -silent
    select top cell
    if {[catch {findlabel $name} err]} { error "no label $name in cell $cell" }
    set b [box values]
    select area label
    set layer [lindex [setlabel layer] 0]
    select clear
    if {$layer eq ""} { error "label $name in cell $cell is on no layer" }
    return [list $layer {*}[lmap v $b { expr {$v} }]]
}

# ---------------------------------------------------------------- the pins, read first
set OTA_H 162.0           ;# the OTA's width before the quarter turn
set SW_X 74.0
set SW_Y 10.0
set CA_Y [expr {$SW_Y + 58.8}]
# the OTA's pins in this cell: (x, y) -> (y, OTA_H - x) under orientation 90
set ota_pins {}
foreach {port pin} {VCMO VCMO IBIAS IBIAS PH_A PH_A PH_A_N PH_A_N PH_B PH_B PH_B_N PH_B_N
                    CMS CMS CMC CMC OTA_INP INP OTA_INN INN OUTP OUTP OUTN OUTN} {
    lassign [pin_of ota $pin] layer x1 y1 x2 y2
    dict set ota_pins $port [list $layer $y1 [expr {$OTA_H - $x2}] $y2 [expr {$OTA_H - $x1}]]
}
set sw_pins {}
foreach port {VINP VINN VREFP VREFN VCM VCMI SUMP SUMN OUTP OUTN
              A_TOP A_TOP_N A_VIN A_VIN_N A_BSO A_BSO_N A_BFO A_BFO_N A_CONN A_CONN_N
              A_DP A_DP_N A_DN A_DN_N A_DZ A_DZ_N A_BFR A_BFR_N
              B_TOP B_TOP_N B_BSO B_BSO_N B_BSX B_BSX_N B_BFO B_BFO_N B_CONN B_CONN_N
              B_DP B_DP_N B_DN B_DN_N B_DZ B_DZ_N B_BFR B_BFR_N IDLE IDLE_N} {
    lassign [pin_of mdac_sw $port] layer x1 y1 x2 y2
    dict set sw_pins $port [list $layer [expr {$x1 + $SW_X}] [expr {$y1 + $SW_Y}] \
        [expr {$x2 + $SW_X}] [expr {$y2 + $SW_Y}]]
}

lassign [pin_of mdac_sw VDD] - vx1 vy1 vx2 vy2

# ---------------------------------------------------------------- placement
# (no cell is loaded after this point: a load would make that cell the one painted)
cellname create mdac_core
load mdac_core
select top cell
box values 0 0 0 0
getcell ota 90
box values [f $SW_X]um [f $SW_Y]um [f $SW_X]um [f $SW_Y]um
getcell mdac_sw
box values [f $SW_X]um [f $CA_Y]um [f $SW_X]um [f $CA_Y]um
getcell cap_array
select clear

# ---------------------------------------------------------------- OUT (Metal3, 1 um)
lassign [dict get $ota_pins OUTP] - ox1 oy1 ox2 oy2
lassign [dict get $sw_pins OUTP] - sx1 sy1 sx2 sy2
set top [expr {$CA_Y + 83.9 + 5.3}]            ;# 5.3 um above the array's top edge
set right [expr {$SW_X + 83.15 + 4.0}]         ;# 4 um right of mdac_sw's edge
R metal3 $ox1 $oy1 69.0 $oy2
R metal3 68.0 $oy1 69.0 [expr {$top + 1.0}]
R metal3 68.0 $top [expr {$right + 1.0}] [expr {$top + 1.0}]
R metal3 $right $sy1 [expr {$right + 1.0}] [expr {$top + 1.0}]
R metal3 $sx1 $sy1 [expr {$right + 1.0}] $sy2
set outp_y $top

lassign [dict get $ota_pins OUTN] - ox1 oy1 ox2 oy2
lassign [dict get $sw_pins OUTN] - sx1 sy1 sx2 sy2
set bot 3.0                                    ;# 6 um under mdac_sw
set right2 [expr {$right + 3.0}]
if {$sy2 > [lindex [dict get $sw_pins OUTP] 2] - 0.24} {
    error "mdac_sw's OUTN pin is not below its OUTP pin: the OUT wires would cross"
}
R metal3 $ox1 $oy1 71.0 $oy2
R metal3 70.0 $bot 71.0 $oy2
R metal3 70.0 $bot [expr {$right2 + 1.0}] [expr {$bot + 1.0}]
R metal3 $right2 $bot [expr {$right2 + 1.0}] $sy2
R metal3 $sx1 $sy1 [expr {$right2 + 1.0}] $sy2

# ---------------------------------------------------------------- supplies
# VDD: Metal2 from the OTA's rail (x 61.58..64) to mdac_sw's VDD pin
set vy1 [expr {$vy1 + $SW_Y}]
set vy2 [expr {$vy2 + $SW_Y}]
R metal2 61.6 $vy1 [expr {$vx2 + $SW_X}] $vy2
# VSS: Metal1 spine in the channel to both of mdac_sw's rails (y 0..2 and 56.8..58.8 of the
# cell), the array's VSS pin (Metal2, x 39..41 of the cell) down to the upper rail, and a
# Metal2 strap under the block to the OTA's VSS rail (x 0..2.4)
set sp1 65.0
set sp2 67.0
R metal1 $sp1 -4.0 $sp2 [expr {$SW_Y + 58.8}]
R metal1 $sp1 $SW_Y [expr {$SW_X + 1.0}] [expr {$SW_Y + 2.0}]
R metal1 $sp1 [expr {$SW_Y + 56.8}] [expr {$SW_X + 1.0}] [expr {$SW_Y + 58.8}]
set cx1 [expr {$SW_X + 39.0}]
set cx2 [expr {$SW_X + 41.0}]
R metal2 $cx1 [expr {$SW_Y + 56.8}] $cx2 [expr {$CA_Y + 2.0}]
R via1 [expr {$cx1 + 0.9}] [expr {$SW_Y + 57.7}] [expr {$cx1 + 1.1}] [expr {$SW_Y + 57.9}]
R metal2 0.0 -4.0 $sp2 -2.0
R metal2 0.0 -4.0 2.4 1.0
R via1 [expr {$sp1 + 0.9}] -3.1 [expr {$sp1 + 1.1}] -2.9

# ---------------------------------------------------------------- ports
foreach port {VCMO IBIAS PH_A PH_A_N PH_B PH_B_N CMS CMC OTA_INP OTA_INN} {
    pin $port {*}[dict get $ota_pins $port]
}
foreach port [dict keys $sw_pins] {
    if {$port in {OUTP OUTN}} { continue }
    pin $port {*}[dict get $sw_pins $port]
}
pin OUTP metal3 100.0 $outp_y 101.0 [expr {$outp_y + 1.0}]
pin OUTN metal3 100.0 $bot 101.0 [expr {$bot + 1.0}]
pin VDD metal2 68.0 $vy1 70.0 $vy2
pin VSS metal2 30.0 -4.0 32.0 -2.0

# ---------------------------------------------------------------- write
select clear
load mdac_core
select top cell
set b [box values]
puts "mdac_core: [f [expr {[lindex $b 2] - [lindex $b 0]}]] x [f [expr {[lindex $b 3] - [lindex $b 1]}]] um"
# the GDS from the project's root (the OTA's resistor cells are read-only GDS named from
# there), the cell in its folder (a path given to save would become the cell's name)
gds write build/layout/mdac_core.gds
cd build/layout
writeall force mdac_core
quit -noprompt
