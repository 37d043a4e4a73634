# ---------------------------------------------------------------------------
# rectifier.tcl   layout of the five-stage Dickson rectifier (leaf rectifier)
# ---------------------------------------------------------------------------
# Run from the project's root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/rectifier.tcl
# Writes build/layout/rectifier.mag (device subcells beside it),
# build/layout/rectifier.gds and build/layout/wells.txt (well areas and
# perimeters, for the well wrapper and its test).
#
# Floorplan (um, origin at the left end of the diode row's centre line):
#
#   y  41  substrate ring (p+ tap, GND)
#   y  24  RF trunk (metal5) across the coupling MIMs, one via4 to each bottom plate
#   y  10  CC1..CC5  28 x 28 um MIMs, bottom plate (metal3) on RF, top plate (metal4) on N1 N3 N5 N7 N9
#   y   0  MD1..MD10 in ten isolated p-wells over one deep n-well, 22 um apart
#   y -10  CH1..CH4  40 x 40 um MIMs, bottom plate on GND, top plate on N2 N4 N6 N8
#   y -52  GND strip (metal3) over the substrate ring
#
# Node Nk sits half way between MDk and MDk+1 (x = 22k), so every odd node is
# straight under its coupling MIM (x = 22, 66, 110, 154, 198) and every even
# node straight over its hold MIM (x = 44, 88, 132, 176): each node's route is
# one metal1 strap and one metal4 riser, the same for every stage.
#
# Drawn wells (from the drawn shapes; also printed to build/layout/wells.txt):
#   each p-well (MD1..MD10 alike)  2.11 x 12.10 um   area 25.53 um2   perimeter 28.42 um
#   deep n-well                  205.00 x 16.00 um   area 3280.00 um2 perimeter 442.00 um
# The p-well of each device is the hole that the n-well leaves over the deep
# n-well; it is exactly the kit generator's p-well around the device and its
# body tap.
#
# Cell: 212.65 x 94.45 um (20085 um2), the substrate ring with its implant.

source [file join [file dirname [file normalize [info script]]] shapes.tcl]
new_cell rectifier build/layout {wells.txt}

# stacked vias from metal1 up to metal4 at (x, y): 0.6 um via areas (Magic
# draws the cuts inside them) in 0.8 um pads, over each via's least size and
# its metals' enclosure
proc via_stack_m1_m4 {x y} {
    foreach layer {metal1 metal2 metal3 metal4} {
        rect $layer [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    }
    foreach layer {via1 via2 via3} {
        rect $layer [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
}

# place an instance so that its bounding box is centred on x, with its bottom
# (or top) edge at y; returns {llx lly urx ury}
proc place {instance x y edge} {
    select cell $instance
    set size [box size]
    set width [expr {[lindex $size 0]}]
    set height [expr {[lindex $size 1]}]
    set llx [expr {$x - $width / 2.0}]
    set lly [expr {$edge eq "bottom" ? $y : $y - $height}]
    move to [um $llx] [um $lly]
    select clear
    return [list $llx $lly [expr {$llx + $width}] [expr {$lly + $height}]]
}

proc add_port {name layer x1 y1 x2 y2 index} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

# ---- sizes ------------------------------------------------------------------
set stages 5
set diodes [expr {2 * $stages}]
set pitch 22.0              ;# half the MIM pitch: puts each node under or over its own MIM
set cc_side 28              ;# coupling MIM, about 1.6 pF (design review R14: RFIN budget)
set ch_side 40              ;# hold MIM, about 3.2 pF
set cc_bottom 10.0          ;# coupling MIMs 1.6 um above the n-well edge (8.4)
set ch_top -10.0            ;# hold MIMs 1.6 um below it

proc diode_x {k} { return [expr {$::pitch * ($k - 0.5)}] }
proc node_x {k} { return [expr {$::pitch * $k}] }

# ---- the ten diodes -----------------------------------------------------------
# nfet_01v8 W=10 L=0.15 nf=1 as the schematic; the generator's guard ring (p+
# tap on li, 0.34 um from the diffusion) is the body tap. The left diffusion is
# the gate-drain side, the right one the source.
set mos [sky130::sky130_fd_pr__nfet_01v8_defaults]
dict set mos w 10
dict set mos l 0.15
dict set mos nf 1

set wells {}
for {set k 1} {$k <= $diodes} {incr k} {
    set x [diode_x $k]
    box values 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 MD$k {*}$mos
    # centred on the row: its bounding box is its p-well (2.11 x 12.1 um)
    set bbox [place MD$k $x -6.05 bottom]
    lappend wells $bbox

    # body tap to drain: li from the guard ring's left side to the drain's li
    # (0.27 um from the source li, above the 0.17 um li spacing)
    rect locali [expr {$x - 0.875}] -4.5 [expr {$x - 0.135}] 4.5
    # gate to body tap: li from each poly contact to the ring, 0.17 um from
    # the source li as the generator leaves it
    rect locali [expr {$x - 0.165}] 5.19 [expr {$x + 0.165}] 5.87
    rect locali [expr {$x - 0.165}] -5.87 [expr {$x + 0.165}] -5.19
    # the generator's metal1 on each gate contact is under metal1's least
    # area (0.083 um2): grown away from the source to 0.4 x 0.39 um
    rect metal1 [expr {$x - 0.2}] 5.16 [expr {$x + 0.2}] 5.55
    rect metal1 [expr {$x - 0.2}] -5.55 [expr {$x + 0.2}] -5.16
}

# ---- deep n-well, n-well and its tie to VSTORE -----------------------------------
# Deep n-well 1.95 um beyond the p-wells in y and 2.45 um in x (rule: 1.03 um
# of n-well inside the deep n-well's edge), 16 um tall, so that the n+ tap
# ring lies inside it.
set dnw [list 7.5 -8.0 212.5 8.0]
rect dnwell {*}$dnw
# n-well over the deep n-well and 0.4 um beyond its edge (nwell.5a), with a
# hole at each device's p-well: the hole is the isolated p-well.
rect nwell 7.1 -8.4 212.9 8.4
foreach bbox $wells {
    unrect nwell {*}$bbox
}
# n+ tap ring to VSTORE, 0.8 um wide, 0.55 um or more from the p-wells (n-well over
# n+ tap 0.18 um): licon in its outer part (0.13 um inside the tap, over the
# 0.12 um of licon.7) and mcon in its inner part, li and metal1 over all.
set tap [list 8.4 -7.4 211.6 7.4]
ring nsubdiff {*}$tap 0.8
inset_ring nsubdiffcont {*}$tap 0.13 0.22
ring locali {*}$tap 0.8
inset_ring viali {*}$tap 0.45 0.25
ring metal1 {*}$tap 0.8

# ---- the chain on metal1 ------------------------------------------------------
# One 1.2 um strap from each source to the next device's drain: it crosses the
# guard rings on metal1 (no contact there) and stays 0.21 um from the next
# source's metal1.
for {set k 1} {$k < $diodes} {incr k} {
    rect metal1 [expr {[diode_x $k] + 0.105}] -0.6 [expr {[diode_x [expr {$k + 1}]] - 0.105}] 0.6
}
# MD10's source to VSTORE: the strap ends in the tap ring's right side.
rect metal1 [expr {[diode_x $diodes] + 0.105}] -0.6 [lindex $tap 2] 0.6

# ---- substrate ring to GND -------------------------------------------------------
# p+ tap ring 1.2 um wide round the whole: clear of the n-well by more than
# 2 um and of the MIMs' metal3 by 1.4 um or more.
set sub [list 3.8 -53.2 216.2 41.0]
ring psubdiff {*}$sub 1.2
inset_ring psubdiffcont {*}$sub 0.15 0.35
ring locali {*}$sub 1.2
inset_ring viali {*}$sub 0.7 0.35
ring metal1 {*}$sub 1.2

# MD1's gate, drain and body are GND: a metal2 strap from its drain to the
# ring's left side passes over the VSTORE tap ring.
set x1 [diode_x 1]
rect metal1 [expr {$x1 - 0.8}] -0.4 [expr {$x1 - 0.105}] 0.4
rect via1 [expr {$x1 - 0.7}] -0.3 [expr {$x1 - 0.3}] 0.3
rect metal2 [lindex $sub 0] -0.4 [expr {$x1 - 0.25}] 0.4
rect via1 [expr {[lindex $sub 0] + 0.3}] -0.3 [expr {[lindex $sub 0] + 0.9}] 0.3

# ---- the MIMs ----------------------------------------------------------------------
# The kit's generator stops at 30 um; the hold MIMs keep the schematic's 40 um
# by raising its limits (neither KLayout's deck nor Magic's rules limit a
# MIM's size).
set cap [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set cap wmax 40
dict set cap lmax 40

# one stage MIM at node k: the generator's cell placed with its given edge at
# y, and the node's metal4 riser from the chain (y 0) into its top plate
proc stage_mim {name k side y edge riser_y1 riser_y2} {
    set x [node_x $k]
    box values 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name \
        {*}[dict merge $::cap [list w $side l $side]]
    set placed [place $name $x $y $edge]
    via_stack_m1_m4 $x 0
    rect metal4 [expr {$x - 0.5}] $riser_y1 [expr {$x + 0.5}] $riser_y2
    return $placed
}

# the odd nodes rise on metal4 straight into the coupling MIMs' top plates
set cc_boxes {}
for {set s 1} {$s <= $stages} {incr s} {
    lappend cc_boxes [stage_mim XCC$s [expr {2 * $s - 1}] $cc_side $cc_bottom bottom \
        -0.4 [expr {$cc_bottom + 3.0}]]
}

# the even nodes fall on metal4 straight into the hold MIMs' top plates
set ch_boxes {}
for {set s 1} {$s < $stages} {incr s} {
    lappend ch_boxes [stage_mim XCH$s [expr {2 * $s}] $ch_side $ch_top top \
        [expr {$ch_top - 3.0}] 0.4]
}

# ---- RF bus ---------------------------------------------------------------------
# A metal5 trunk 1.6 um wide (met5.1) across the middle of the coupling MIMs:
# over their top plates, which shield it from the substrate, it couples only
# to the odd nodes, in parallel with the MIMs themselves. At each MIM one
# 1.18 um via4 (via4.1 with its metal4 enclosure) lands on the generator's
# bottom-plate strip (metal4 at the MIM's right edge, on metal3 through
# via3), 0.65 um from the top plate (met4 spacing 0.3 um). Every stage gets
# the same via at the same place, and the port sits at the trunk's middle
# (CC3's via), so stages 1 and 5, and 2 and 4, see the same trunk length.
# The trunk starts at CC1's left edge, so that it lies over every top plate
# alike. Over the substrate it crosses only the four 14 um gaps: the
# extracted RF to GND capacitance fell from 92.7 to 88.4 fF against a 1 um
# metal3 trunk 2 um above the MIMs with 2 x 2 um stubs (signoff extract).
set rf_vias {}
foreach bbox $cc_boxes {
    set x2 [expr {[lindex $bbox 2] - 0.02}]
    set y [expr {([lindex $bbox 1] + [lindex $bbox 3]) / 2.0}]
    rect via4 [expr {$x2 - 1.18}] [expr {$y - 0.59}] $x2 [expr {$y + 0.59}]
    lappend rf_vias [expr {$x2 - 0.59}]
}
set rf_y [expr {([lindex [lindex $cc_boxes 0] 1] + [lindex [lindex $cc_boxes 0] 3]) / 2.0}]
set rf_x1 [lindex [lindex $cc_boxes 0] 0]
set rf_x2 [expr {[lindex $rf_vias end] + 0.71}]
rect metal5 $rf_x1 [expr {$rf_y - 0.8}] $rf_x2 [expr {$rf_y + 0.8}]

# ---- GND strip under the hold MIMs ---------------------------------------------------
# The hold MIMs' bottom plates join one metal3 strip that lies over the
# substrate ring's bottom side, with via2 and via1 down to the ring's metal1
# at each MIM.
set ch_bottom [lindex [lindex $ch_boxes 0] 1]
set gnd_x1 [lindex [lindex $ch_boxes 0] 0]
set gnd_x2 [lindex [lindex $ch_boxes end] 2]
rect metal3 $gnd_x1 [lindex $sub 1] $gnd_x2 $ch_bottom
set ring_y [expr {[lindex $sub 1] + 0.6}]
for {set s 1} {$s < $stages} {incr s} {
    set x [node_x [expr {2 * $s}]]
    rect metal2 [expr {$x - 0.5}] [expr {$ring_y - 0.5}] [expr {$x + 0.5}] [expr {$ring_y + 0.5}]
    rect via1 [expr {$x - 0.3}] [expr {$ring_y - 0.3}] [expr {$x + 0.3}] [expr {$ring_y + 0.3}]
    rect via2 [expr {$x - 0.3}] [expr {$ring_y - 0.3}] [expr {$x + 0.3}] [expr {$ring_y + 0.3}]
}

# ---- ports, in the schematic's order ---------------------------------------------------
set rf_mid [lindex $rf_vias 2]
add_port RF metal5 [expr {$rf_mid - 0.5}] [expr {$rf_y - 0.5}] [expr {$rf_mid + 0.5}] [expr {$rf_y + 0.5}] 1
add_port VSTORE metal1 211.0 -0.3 211.4 0.3 2
add_port GND metal1 [expr {[lindex $sub 0] + 0.2}] 10.0 [expr {[lindex $sub 0] + 1.0}] 11.0 3
for {set k 1} {$k < $diodes} {incr k} {
    set x [expr {[node_x $k] - 3.0}]
    add_port N$k metal1 [expr {$x - 0.3}] -0.3 [expr {$x + 0.3}] 0.3 [expr {$k + 3}]
}

# ---- wells to build/layout/wells.txt ----------------------------------------------------
set report [open wells.txt w]
puts $report "# drawn wells of the rectifier, written by layout/rectifier.tcl (generated; um, um2)"
puts $report "# name width height area perimeter"
set k 0
foreach bbox $wells {
    incr k
    set w [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
    set h [expr {[lindex $bbox 3] - [lindex $bbox 1]}]
    puts $report [format "pwell_MD%d %.3f %.3f %.3f %.3f" $k $w $h [expr {$w * $h}] [expr {2 * ($w + $h)}]]
}
set w [expr {[lindex $dnw 2] - [lindex $dnw 0]}]
set h [expr {[lindex $dnw 3] - [lindex $dnw 1]}]
puts $report [format "dnwell %.3f %.3f %.3f %.3f" $w $h [expr {$w * $h}] [expr {2 * ($w + $h)}]]
close $report

# ---- save ----------------------------------------------------------------------------------
select top cell
box values [um [lindex $sub 0]] [um [lindex $sub 1]] [um [lindex $sub 2]] [um [lindex $sub 3]]
drc on
drc check
drc catchup
puts "rectifier: Magic DRC errors [drc list count total]"
writeall force
gds write rectifier.gds
quit -noprompt
