# ---------------------------------------------------------------------------
# bias.tcl   layout of the beta-multiplier bias (leaf bias)
# ---------------------------------------------------------------------------
# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bias.tcl
# Writes build/layout/bias/bias.mag (device subcells beside it) and
# build/layout/bias/bias.gds.
#
# Floorplan (um, origin at the centre of MSENSE1):
#
#   y  30   VSTORE rail (metal1) on the large PMOS's tap rings
#   y  21   DP1 M3 M4 DP2 (pfet_01v8_lvt W=16 L=4); R1 on the right
#   y  15   CSTART MINVP MINJ MLIM MPU2 MPU1, the start-up PMOS, on the left
#   y  10   START and RUNNING tracks (metal2)
#   y   8   VN track (metal2) on the NMOS gate contacts
#   y   0   MSENSE1 MSENSE2 DN1 M2A M2B M1 M2C M2D DN2 MOUT1 MOUT2 MOUT3 DN3
#           (nfet_01v8 W=16 L=4, abutted); MINVN and CRUN on the left
#   y -10   substrate ring (GND), joined to the NMOS bottom tap rings
#
# The K devices sit two each side of the unit M1, and the output sinks
# follow in the same row and orientation (drain on the right), with a
# dummy at each end of both groups. M3 and M4 sit side by side between two
# dummies. R1 is one snake of sixteen fingers over the sinks, at the far
# end from the start-up branch. Metal1 runs vertical on the devices,
# metal2 horizontal, metal3 vertical between the rows.
#
# Cell: 81.05 x 43.65 um (3538 um2), the substrate ring with its implant.

source [file join [file dirname [file normalize [info script]]] shapes.tcl]
new_cell bias build/layout/bias

# via1 from metal1 to metal2 at (x, y), 0.03 um of metal round the via
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# via2 from metal2 to metal3 at (x, y)
proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# a metal2 track at y from x1 to x2
proc track {y x1 x2} {
    rect metal2 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]
}

# metal3 from metal2 at (x, y) straight to the metal2 track at y2
proc jumper {x y y2} {
    via2 $x $y
    via2 $x $y2
    rect metal3 [expr {$x - 0.2}] [expr {min($y, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y, $y2) + 0.2}]
}

# the same from a pin on metal1
proc riser {x y y2} {
    via1 $x $y
    jumper $x $y $y2
}

# place an instance with its centre at (x, y)
proc place {instance x y} {
    select cell $instance
    set size [box size]
    move to [um [expr {$x - [lindex $size 0] / 2.0}]] [um [expr {$y - [lindex $size 1] / 2.0}]]
    select clear
}

# mcon and metal1 along a tap ring's side (x1..x2, y1..y2 its li)
proc tap_rail {x1 x2 y1 y2 m1_y1 m1_y2} {
    rect viali [expr {$x1 + 0.1}] $y1 [expr {$x2 - 0.1}] $y2
    rect metal1 [expr {$x1 + 0.04}] $m1_y1 [expr {$x2 - 0.04}] $m1_y2
}

proc add_port {name layer x1 y1 x2 y2 index} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

proc add_label {name layer x y} {
    box values [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name c $layer
}

# ---- devices ------------------------------------------------------------------
# The kit's generator cell with its own tap ring (nf=1), recorded by the
# centre of its gate. Its metal1 follows from W and L: the source and drain
# strips 0.23 um wide at +-(L/2+0.145), and the gate contact 0.23 um tall,
# 0.205 um (PMOS) or 0.16 um (NMOS) beyond the diffusion.
array set dev {}

proc device {name type w l x y args} {
    set params [sky130::sky130_fd_pr__${type}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nf 1
    foreach {key value} $args { dict set params $key $value }
    box values 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$params
    # With one gate contact the generator's cell is shorter on the other
    # side, so the gate sits 0.155 um (NMOS) or 0.18 um (PMOS) off its centre.
    set pmos [string match p* $type]
    set shift [expr {$pmos ? 0.18 : 0.155}]
    if {[dict get $params botc] == 0} { set shift [expr {-$shift}] }
    if {[dict get $params topc] && [dict get $params botc]} { set shift 0 }
    place $name $x [expr {$y - $shift}]
    set ::dev($name) [list $x $y $w $l $pmos]
}

proc strip_x {name side} {
    lassign $::dev($name) x y w l
    return [expr {$x + $side * ($l / 2.0 + 0.145)}]
}

# bottom of a gate contact (edge = 1 top, -1 bottom); the via pad sits on it
proc pad_y {name edge} {
    lassign $::dev($name) x y w l pmos
    set gap [expr {$pmos ? 0.205 : 0.16}]
    if {$edge > 0} { return [expr {$y + $w / 2.0 + $gap}] }
    return [expr {$y - $w / 2.0 - $gap - 0.32}]
}

# source or drain strip tied to the device's own tap ring on li
proc strip_to_ring {name side} {
    lassign $::dev($name) x y w l
    set inner [expr {$x + $side * ($l / 2.0 + 0.06)}]
    set outer [expr {$x + $side * ($l / 2.0 + 0.8)}]
    set half [expr {$w < 1 ? 0.15 : $w / 2.0 - 0.06}]
    rect locali [expr {min($inner, $outer)}] [expr {$y - $half}] [expr {max($inner, $outer)}] [expr {$y + $half}]
}

# gate contact joined to a strip's end on metal1 (diode or dummy)
proc gate_to_strip {name side edge} {
    lassign $::dev($name) x y w l pmos
    set gap [expr {$pmos ? 0.205 : 0.16}]
    set xs [strip_x $name $side]
    set x1 [expr {$x + $side * ($l / 2.0 - 0.1)}]
    set x2 [expr {$xs + $side * 0.115}]
    set y1 [expr {$y + $edge * ($w / 2.0 - 0.1)}]
    set y2 [expr {$y + $edge * ($w / 2.0 + $gap + 0.23)}]
    rect metal1 [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
}

# strip extended on metal1 into the tap ring's metal1 (edge 1 top, -1 bottom)
proc strip_to_rail {name side edge} {
    lassign $::dev($name) x y w l pmos
    set xs [strip_x $name $side]
    set reach 0.5
    set y1 [expr {$y + $edge * ($w / 2.0 - 0.1)}]
    set y2 [expr {$y + $edge * ($w / 2.0 + $reach)}]
    rect metal1 [expr {$xs - 0.115}] [expr {min($y1, $y2)}] [expr {$xs + 0.115}] [expr {max($y1, $y2)}]
}

# ---- sizes ------------------------------------------------------------------
set unit 5.43                 ;# pitch of abutted W=16 L=4 cells: their tap rings overlap
set yp 21.0                   ;# large PMOS
set ytop 16.4                 ;# top of the start-up PMOS tap rings
set y_vp 3.0                  ;# tracks
set y_source -3.0
set y_start_n 5.0
set y_ib -6.0
set y_vn 8.32                 ;# on the NMOS gate contacts
set y_running 9.7
set y_start 10.7
set ring_box {-11.2 -11.4 69.6 32.0}   ;# substrate ring

# ---- placement -----------------------------------------------------------------
# NMOS row, gate contacts on top
set nrow {M1 MSENSE1 MSENSE2 DN1 M2A M2B M2C M2D DN2 MOUT1 MOUT2 MOUT3 DN3}
set nslot {5 0 1 2 3 4 6 7 8 9 10 11 12}
foreach name $nrow slot $nslot {
    device $name nfet_01v8 16 4 [expr {$unit * $slot}] 0 topc 1 botc 0
}
# start-up NMOS, tap rings level with the row's
device CRUN nfet_01v8 2 2 -4.93 -7.0 topc 1 botc 0
device MINVN nfet_01v8_lvt 2 0.15 -7.935 -7.0 topc 1 botc 0

# large PMOS, gate contacts at the bottom
set pm_x0 21.77
foreach name {M3 DP1 M4 DP2} slot {1 0 2 3} {
    device $name pfet_01v8_lvt 16 4 [expr {$pm_x0 + $unit * $slot}] $yp topc 0 botc 1
}
# start-up PMOS, gate contacts on top
foreach {name type w l x} {
    CSTART pfet_01v8_lvt 2    2   -7.01
    MINVP  pfet_01v8     0.42 4   -2.08
    MINJ   pfet_01v8     1    1    2.35
    MLIM   pfet_01v8_lvt 0.42 8    8.78
    MPU2   pfet_01v8_lvt 0.42 0.5 14.96
    MPU1   pfet_01v8_lvt 0.42 0.5 16.89
} {
    device $name $type $w $l $x [expr {$ytop - $w / 2.0 - 0.92}] topc 1 botc 0
}

# ---- rails on the tap rings ----------------------------------------------------------
# Abutted tap rings put their corner contacts too close when the generator
# draws metal on them (viagb, viagt), so the rails' mcon is drawn here.
tap_rail -8.81 [expr {$unit * 12 + 2.8}] -8.56 -8.39 -8.59 -8.36
tap_rail -8.81 17.94 [expr {$ytop - 0.17}] $ytop [expr {$ytop - 0.2}] [expr {$ytop + 0.2}]
tap_rail [expr {$pm_x0 - 2.8}] [expr {$pm_x0 + 3 * $unit + 2.8}] [expr {$yp + 8.39}] [expr {$yp + 8.56}] \
    [expr {$yp + 8.36}] [expr {$yp + 8.75}]

# R1: one snake of sixteen fingers, extracted as one resistor. Magic
# measures the folded poly 1.95 um short of 16 x l, so fingers of 10.12 um
# extract as L=159.97. Metal on the tap ring's right side only (with viagb
# too, the corner's mcon breaks mcon.1 and mcon.2).
set res [sky130::sky130_fd_pr__res_xhigh_po_0p69_defaults]
dict set res l 10.12
dict set res nx 16
dict set res snake 1
dict set res viagr 100
set r_x 58.19
set r_y $yp
box values 0um 0um 0um 0um
magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p69 R1 {*}$res
place R1 $r_x $r_y

# ---- NMOS row wiring --------------------------------------------------------------
# GND strips to the tap rail
foreach name {M1 MSENSE1 MOUT1 MOUT2 MOUT3} {
    strip_to_rail $name -1 -1
}
strip_to_rail MSENSE2 1 -1   ;# mirrored, so that its drain faces MSENSE1's
foreach name {DN1 DN2 DN3} {
    strip_to_rail $name -1 -1
    strip_to_rail $name 1 -1
    gate_to_strip $name -1 1
}
# M1 diode: drain to its own gate contact
gate_to_strip M1 1 1

# gates on the VN track
set vn_gates {M1 MSENSE1 MSENSE2 M2A M2B M2C M2D MOUT1 MOUT2 MOUT3}
foreach name $vn_gates {
    via1 [lindex $dev($name) 0] [expr {[pad_y $name 1] + 0.16}]
}
track $y_vn -0.2 [expr {$unit * 11 + 0.2}]

# K devices: sources on the SOURCE track, drains on the VP track
foreach name {M2A M2B M2C M2D} {
    via1 [strip_x $name -1] $y_source
    via1 [strip_x $name 1] $y_vp
}
track $y_vp [expr {[strip_x M2A 1] - 0.16}] [expr {[strip_x M2D 1] + 0.16}]

# sense drains to START
via1 [strip_x MSENSE1 1] $y_start_n
via1 [strip_x MSENSE2 -1] $y_start_n
track $y_start_n -1.2 [expr {[strip_x MSENSE2 -1] + 0.16}]
jumper -1.0 $y_start_n $y_start

# sink drains down to the block's edge
foreach name {MOUT1 MOUT2 MOUT3} {
    set x [strip_x $name 1]
    via1 $x $y_ib
    via2 $x $y_ib
    rect metal3 [expr {$x - 0.2}] [lindex $ring_box 1] [expr {$x + 0.2}] [expr {$y_ib + 0.2}]
}

# ---- start-up NMOS ----------------------------------------------------------------
# CRUN
strip_to_ring CRUN -1
strip_to_ring CRUN 1
riser [lindex $dev(CRUN) 0] [expr {[pad_y CRUN 1] + 0.16}] $y_running
# MINVN; its gate contact carried left, clear of the drain's riser
strip_to_ring MINVN -1
riser [strip_x MINVN 1] [lindex $dev(MINVN) 1] $y_running
set p [pad_y MINVN 1]
rect metal1 -9.445 $p [expr {[lindex $dev(MINVN) 0] + 0.145}] [expr {$p + 0.32}]
riser -9.285 [expr {$p + 0.16}] $y_start

# ---- start-up PMOS ----------------------------------------------------------------
# sources to their VSTORE tap rings
foreach name {CSTART MINVP MINJ MLIM} { strip_to_ring $name -1 }
strip_to_ring CSTART 1
# gates down
riser [lindex $dev(CSTART) 0] [expr {[pad_y CSTART 1] + 0.16}] $y_start
riser [lindex $dev(MINVP) 0] [expr {[pad_y MINVP 1] + 0.16}] $y_start
riser [expr {[lindex $dev(MINJ) 0] - 0.32}] [expr {[pad_y MINJ 1] + 0.16}] $y_running
riser [lindex $dev(MLIM) 0] [expr {[pad_y MLIM 1] + 0.16}] $y_vn
# drains down
riser [strip_x MINVP 1] [lindex $dev(MINVP) 1] $y_running
riser [strip_x MINJ 1] [lindex $dev(MINJ) 1] $y_vn
riser [strip_x MPU1 1] [lindex $dev(MPU1) 1] $y_start
# MLIM, MPU2, MPU1 in series
set ys [lindex $dev(MLIM) 1]
rect metal1 [expr {[strip_x MLIM 1] - 0.115}] [expr {$ys - 0.21}] [expr {[strip_x MPU2 -1] + 0.115}] [expr {$ys + 0.21}]
rect metal1 [expr {[strip_x MPU2 1] - 0.115}] [expr {$ys - 0.21}] [expr {[strip_x MPU1 -1] + 0.115}] [expr {$ys + 0.21}]
# MPU2 and MPU1 gates: no room for a riser between the strips of L=0.5
set p [pad_y MPU2 1]
rect metal1 13.74 $p [expr {[lindex $dev(MPU1) 0] + 0.23}] [expr {$p + 0.23}]
riser 13.9 [expr {$p + 0.16}] $y_running

track $y_running -7.915 14.1
track $y_start -9.485 17.485

# VSTORE strap between the two rails
rect metal1 17.8 [expr {$ytop - 0.2}] 18.7 [expr {$ytop + 0.2}]
rect metal1 18.3 [expr {$ytop - 0.2}] 18.7 [expr {$yp + 8.75}]
rect metal1 18.3 [expr {$yp + 8.36}] 19.2 [expr {$yp + 8.75}]

# ---- large PMOS ---------------------------------------------------------------------
# VSTORE strips to the tap rail
foreach name {M3 M4 DP1 DP2} { strip_to_rail $name -1 1 }
foreach name {DP1 DP2} {
    strip_to_rail $name 1 1
    gate_to_strip $name -1 -1
}
# M3 diode, gates joined
gate_to_strip M3 1 -1
set p [pad_y M3 -1]
rect metal1 [expr {[lindex $dev(M3) 0] - 1.98}] [expr {$p + 0.09}] [expr {[lindex $dev(M4) 0] + 1.98}] [expr {$p + 0.32}]
# VP and VN down
riser [strip_x M3 1] 15.0 $y_vp
riser [strip_x M4 1] 15.0 $y_vn

# ---- one n-well for all PMOS ---------------------------------------------------------
rect nwell -8.99 [expr {$yp - 9.1}] [expr {$pm_x0 - 2.98}] [expr {$ytop + 0.18}]
rect nwell [expr {$pm_x0 - 2.98}] [expr {$yp - 9.1}] [expr {[lindex $dev(DP2) 0] + 2.98}] [expr {$yp + 8.74}]

# ---- R1's ends --------------------------------------------------------------------------
# Fingers k = 1..16 at 1.17 um pitch; finger 1's bottom head is SOURCE,
# finger 16's GND through the tap ring's right side and the substrate ring.
proc seg_x {k} { return [expr {$::r_x + ($k - 8.5) * 1.17}] }
# the generator leaves the snake's heads on li: mcon and metal1 here
foreach k {1 16} {
    set x [seg_x $k]
    rect viali [expr {$x - 0.265}] [expr {$r_y - 6.31}] [expr {$x + 0.265}] [expr {$r_y - 4.325}]
    rect metal1 [expr {$x - 0.295}] [expr {$r_y - 6.37}] [expr {$x + 0.295}] [expr {$r_y - 4.265}]
}
rect metal1 [expr {[seg_x 16] - 0.295}] [expr {$r_y - 6.5}] [expr {$r_x + 9.7}] [expr {$r_y - 5.5}]
rect metal1 [expr {$r_x + 9.6}] [expr {$r_y - 1.0}] [expr {[lindex $ring_box 2] - 0.6}] [expr {$r_y + 1.0}]
riser [seg_x 1] [expr {$r_y - 6.0}] $y_source
track $y_source [expr {[strip_x M2A -1] - 0.16}] [expr {[seg_x 1] + 0.2}]

# ---- substrate ring to GND ------------------------------------------------------------
# p+ tap ring 1.2 um wide, its bottom side joined to the NMOS tap rail
ring psubdiff {*}$ring_box 1.2
inset_ring psubdiffcont {*}$ring_box 0.15 0.35
ring locali {*}$ring_box 1.2
inset_ring viali {*}$ring_box 0.7 0.35
ring metal1 {*}$ring_box 1.2
rect metal1 [expr {[lindex $ring_box 0] + 1.2}] [expr {[lindex $ring_box 1] + 1.2}] \
    [expr {[lindex $ring_box 2] - 1.2}] -8.36

# ---- ports, in the schematic's order, and inner net names ---------------------------
add_port VSTORE metal1 38.5 [expr {$yp + 8.4}] 39.5 [expr {$yp + 8.7}] 1
foreach name {MOUT1 MOUT2 MOUT3} net {IB_LDO IB_POR IB_LIM} index {2 3 4} {
    set x [strip_x $name 1]
    add_port $net metal3 [expr {$x - 0.2}] [lindex $ring_box 1] [expr {$x + 0.2}] [expr {[lindex $ring_box 1] + 0.4}] $index
}
add_port GND metal1 [expr {[lindex $ring_box 0] + 0.2}] 10.0 [expr {[lindex $ring_box 0] + 1.0}] 11.0 5
add_label VN metal2 45.0 $y_vn
add_label VP metal2 20.0 $y_vp
add_label SOURCE metal2 45.0 $y_source
add_label START metal2 5.0 $y_start
add_label RUNNING metal2 5.0 $y_running
add_label LIMIT metal1 13.6 $ys
add_label STACK metal1 15.9 $ys

# ---- subcells named after the block ---------------------------------------------------
# after the first device of each (bias_m1: every W=16 L=4 NMOS)
foreach name [concat $nrow {CRUN MINVN M3 DP1 M4 DP2 CSTART MINVP MINJ MLIM MPU2 MPU1 R1}] {
    select cell $name
    set cell [instance list celldef]
    select clear
    if {[string match sky130_fd_pr__* $cell]} {
        cellname rename $cell bias_[string tolower $name]
    }
}

# ---- save ----------------------------------------------------------------------------------
load bias
select top cell
box values [um [lindex $ring_box 0]] [um [lindex $ring_box 1]] [um [lindex $ring_box 2]] [um [lindex $ring_box 3]]
drc on
drc check
drc catchup
set errors [drc list count total]
writeall force
gds write bias.gds
puts "bias: Magic DRC errors $errors"
quit -noprompt
