# ---------------------------------------------------------------------------
# por.tcl   layout of the hysteretic power-on reset (leaf por)
# ---------------------------------------------------------------------------
# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/por.tcl
# Writes build/layout/por/por.mag (device subcells beside it) and
# build/layout/por/por.gds.
#
# Floorplan (um, origin at the device row's left end, diffusion bottoms at y 0):
#
#   y   8  substrate ring (p+ tap, GND)
#   y   0  one device row, gates down: PMOS in an n-well with an n+ tap ring
#          (VSTORE) on the left, NMOS in a p+ tap ring (GND) on the right
#   y  -3  channel: one metal3 track a net, metal2 risers from the row above
#          and from the divider below
#   y -15  divider: three res_xhigh_po_0p69 snakes of 50 um fingers side by
#          side, in series (dummy, RTOP 52, RBOTTOM 40, RHYSTERESIS 6, dummy)
#   y -72  substrate ring
#
# Matching: the input pair is MINTAP MINREF MINREF MINTAP (each split into two
# W=4 fingers) between two dummies, the mirror load the same (two W=1
# fingers each); the divider's legs are snakes of one finger length and
# pitch in one row, a dummy finger at each end.
#
# Cell: 132.51 x 80.94 um inside the substrate ring's implant (132.76 x 81.19
# um with it, 10779 um2).

source [file join [file dirname [file normalize [info script]]] shapes.tcl]
new_cell por build/layout/por

# tap ring (nsubdiff or psubdiff) with contacts, li and metal1
proc tap_ring {diff contact x1 y1 x2 y2 width} {
    ring $diff $x1 $y1 $x2 $y2 $width
    inset_ring $contact $x1 $y1 $x2 $y2 0.13 [expr {$width - 0.26}]
    ring locali $x1 $y1 $x2 $y2 $width
    inset_ring viali $x1 $y1 $x2 $y2 0.2 [expr {$width - 0.4}]
    ring metal1 $x1 $y1 $x2 $y2 $width
}

# via1 and via2 at (x, y), each 0.3 um with its metals around
proc via1 {x y} {
    rect metal1 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect metal2 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# bounding box (um) of some layers' paint inside a search box
proc paint_bbox {layers x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    select clear
    select area $layers
    set found [select bbox]
    select clear
    return $found
}

proc add_port {name layer x1 y1 x2 y2 index} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

# ---- devices ------------------------------------------------------------------
# One generator cell each, renamed por_NAME, its diffusion's lower left corner
# at (x, 0); the gate contact faces the channel unless the gate is the supply.
set device_gap 1.4
set devices {}

proc device {name type w l left gate right supply x} {
    set params [sky130::sky130_fd_pr__${type}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nf 1
    dict set params guard 0
    set gate_up [expr {$gate eq $supply}]
    dict set params topc $gate_up
    dict set params botc [expr {!$gate_up}]
    # made out of the way, so that the search below finds only its own paint
    box values 0um -200um 0um -200um
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$params
    cellname rename [instance list celldef $name] por_[string tolower $name]

    select cell $name
    lassign [box values] bx1 by1 bx2 by2
    set diff [paint_bbox ndiff,pdiff,ndiffc,pdiffc $bx1 $by1 $bx2 $by2]
    set dx [expr {$x - [lindex $diff 0]}]
    set dy [expr {0.0 - [lindex $diff 1]}]
    select cell $name
    move to [um [expr {$bx1 + $dx}]] [um [expr {$by1 + $dy}]]
    select clear

    set diff [paint_bbox ndiff,pdiff,ndiffc,pdiffc [expr {$bx1 + $dx}] [expr {$by1 + $dy}] \
        [expr {$bx2 + $dx}] [expr {$by2 + $dy}]]
    set poly [paint_bbox poly [expr {$bx1 + $dx}] [expr {$by1 + $dy}] \
        [expr {$bx2 + $dx}] [expr {$by2 + $dy}]]
    lassign $poly px1 - px2 -
    if {$gate_up} {
        set strip [paint_bbox metal1 $px1 [expr {$w + 0.01}] $px2 [expr {$w + 0.7}]]
    } else {
        set strip [paint_bbox metal1 $px1 -0.7 $px2 -0.01]
    }
    lappend ::devices [dict create name $name left $left gate $gate right $right \
        supply $supply diff $diff strip $strip]
    return [expr {[lindex $diff 2] + $::device_gap}]
}

# PMOS row: bodies on the n-well (VSTORE)
set x 1.8
set pmos_x1 $x
# input pair, ABBA between dummies
set x [device PDUMMY1 pfet_01v8_lvt 4 2 VSTORE VSTORE VSTORE VSTORE $x]
set x [device MINTAP_A pfet_01v8_lvt 4 2 STAGE1 TAP TAIL VSTORE $x]
set x [device MINREF_A pfet_01v8_lvt 4 2 TAIL VREF MIRROR VSTORE $x]
set x [device MINREF_B pfet_01v8_lvt 4 2 MIRROR VREF TAIL VSTORE $x]
set x [device MINTAP_B pfet_01v8_lvt 4 2 TAIL TAP STAGE1 VSTORE $x]
set x [device PDUMMY2 pfet_01v8_lvt 4 2 VSTORE VSTORE VSTORE VSTORE $x]
# tail, bias diode, second-stage load
set x [device MTAIL pfet_01v8_lvt 4 4 TAIL IB VSTORE VSTORE $x]
set x [device MBIAS pfet_01v8_lvt 4 4 VSTORE IB IB VSTORE $x]
set x [device MLOAD2 pfet_01v8_lvt 2 4 VSTORE IB STAGE2 VSTORE $x]
# inverters
set x [device MINV1P pfet_01v8 0.84 0.5 VSTORE STAGE2 ENB VSTORE $x]
set x [device MINV2P pfet_01v8 0.84 0.5 VSTORE ENB EN VSTORE $x]
set pmos_x2 [expr {$x - $device_gap}]

# NMOS row: bodies on the substrate (GND)
set x [expr {$pmos_x2 + 6.0}]
set nmos_x1 $x
# mirror load, ABBA between dummies
set x [device NDUMMY1 nfet_01v8 1 8 GND GND GND GND $x]
set x [device MLOADTAP_A nfet_01v8 1 8 STAGE1 MIRROR GND GND $x]
set x [device MLOADREF_A nfet_01v8 1 8 GND MIRROR MIRROR GND $x]
set x [device MLOADREF_B nfet_01v8 1 8 MIRROR MIRROR GND GND $x]
set x [device MLOADTAP_B nfet_01v8 1 8 GND MIRROR STAGE1 GND $x]
set x [device NDUMMY2 nfet_01v8 1 8 GND GND GND GND $x]
# gain stage, default pull-down, hysteresis switch
set x [device MGAIN nfet_01v8_lvt 1 1 GND STAGE1 STAGE2 GND $x]
set x [device MDEFAULT nfet_01v8_lvt 0.42 1 STAGE2 GND GND GND $x]
set x [device MHYST nfet_01v8 2 0.15 SWITCHED ENB GND GND $x]
# inverters
set x [device MINV1N nfet_01v8 0.42 0.5 ENB STAGE2 GND GND $x]
set x [device MINV2N nfet_01v8 0.42 0.5 EN ENB GND GND $x]
set nmos_x2 [expr {$x - $device_gap}]

# ---- tap rings of the row --------------------------------------------------------
set row_y1 -2.0
set row_y2 6.2
set pring [list [expr {$pmos_x1 - 1.8}] $row_y1 [expr {$pmos_x2 + 1.8}] $row_y2]
set nring [list [expr {$nmos_x1 - 1.8}] $row_y1 [expr {$nmos_x2 + 1.8}] $row_y2]
tap_ring nsubdiff nsubdiffcont {*}$pring 0.8
rect nwell [expr {[lindex $pring 0] - 0.2}] [expr {$row_y1 - 0.2}] \
    [expr {[lindex $pring 2] + 0.2}] [expr {$row_y2 + 0.2}]
tap_ring psubdiff psubdiffcont {*}$nring 0.8

# ---- channel tracks (metal3), top to bottom ---------------------------------------
set tracks {IB TAIL VREF STAGE1 MIRROR STAGE2 ENB EN VSTORE TAP SWITCHED}
set track_y0 -3.0
set track_pitch 1.0
proc track_y {net} {
    return [expr {$::track_y0 - $::track_pitch * [lsearch $::tracks $net]}]
}
foreach net $tracks { set reach($net) {} }

# a metal2 riser from (x, y) to its net's track, with the via2 there
proc riser {net x y} {
    set ty [track_y $net]
    set y1 [expr {min($y, $ty)}]
    set y2 [expr {max($y, $ty)}]
    rect metal2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    via2 $x $ty
    lappend ::reach($net) $x
}

# ---- device wiring ------------------------------------------------------------------
# Supply terminals rise on metal1 to the ring; the others drop on metal2.
foreach dev $devices {
    dict with dev {
        lassign $diff dx1 dy1 dx2 dy2
        lassign $strip gx1 gy1 gx2 gy2
        set gx [expr {($gx1 + $gx2) / 2.0}]
        set top [expr {$row_y2 - 0.4}]
        # source/drain strips, 0.03 um inside the diffusion
        set pad_y [expr {min(0.21, $dy2 / 2.0)}]
        foreach side {left right} net [list $left $right] {
            if {$side eq "left"} {
                set sx1 [expr {$dx1 + 0.03}]; set sx2 [expr {$dx1 + 0.26}]
                set vx [expr {$dx1 - 0.18}]
            } else {
                set sx1 [expr {$dx2 - 0.26}]; set sx2 [expr {$dx2 - 0.03}]
                set vx [expr {$dx2 + 0.18}]
            }
            if {$net eq $supply} {
                rect metal1 $sx1 $dy2 $sx2 $top
            } else {
                rect metal1 [expr {min($sx1, $vx - 0.18)}] [expr {$pad_y - 0.18}] \
                    [expr {max($sx2, $vx + 0.18)}] [expr {$pad_y + 0.18}]
                via1 $vx $pad_y
                riser $net $vx $pad_y
            }
        }
        if {$gate eq $supply} {
            # one block over the gate and supply strips, so no 0.05 um notch
            set bx1 $gx1; set bx2 $gx2
            if {$left eq $supply} { set bx1 [expr {$dx1 + 0.03}] }
            if {$right eq $supply} { set bx2 [expr {$dx2 - 0.03}] }
            rect metal1 $bx1 $gy1 $bx2 $top
        } else {
            rect metal1 [expr {$gx - 0.18}] [expr {$gy1 - 0.4}] [expr {$gx + 0.18}] $gy2
            via1 $gx [expr {$gy1 - 0.22}]
            riser $gate $gx [expr {$gy1 - 0.22}]
        }
    }
}

# ---- divider ---------------------------------------------------------------------------
# One snake a leg, each folded in poly and extracted as one device, its
# fingers 1.17 um apart: dummy, RTOP (52 fingers, VSTORE to TAP), RBOTTOM (40,
# TAP to SWITCHED), RHYSTERESIS (6, SWITCHED to GND), dummy. Each snake is
# turned upside down, so both its ends lie on the top side.
# Magic counts each snake's bends in its own way, so the finger lengths come
# from trial extractions: RTOP 2599.85, RBOTTOM 2000.21, RHYSTERESIS 300.03 um.
# The legs are flattened into one cell, por_divider: as separate cells each
# made its own implant, and KLayout found 0.05 um slots (urpm.2) between them.
set segments 100
set res_top -15.0
set res_x1 1.0
set res_pitch 1.17
proc seg_x {k} { return [expr {$::res_x1 + 0.345 + $::res_pitch * $k}] }

proc divider_leg {name fingers l k} {
    set res [sky130::sky130_fd_pr__res_xhigh_po_0p69_defaults]
    dict set res l $l
    dict set res nx $fingers
    dict set res snake [expr {$fingers > 1}]
    dict set res guard 0
    box values 0um -200um 0um -200um
    magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p69 $name {*}$res
    cellname rename [instance list celldef $name] por_[string tolower $name]
    select cell $name
    upsidedown
    select cell $name
    lassign [box values] bx1 by1 bx2 by2
    set poly [paint_bbox xpres,xpc $bx1 $by1 $bx2 $by2]
    set dx [expr {[seg_x $k] - 0.345 - [lindex $poly 0]}]
    set dy [expr {$::res_top - [lindex $poly 3]}]
    select cell $name
    move to [um [expr {$bx1 + $dx}]] [um [expr {$by1 + $dy}]]
    select clear
    # Deleting the flattened leg's cell crashed Magic, so its unused .mag stays.
    flatten -doinplace $name
}

# divider cell
cellname create por_divider
load por_divider
divider_leg RDUMMY1 1 50.18 0
divider_leg RTOP 52 50.18 1
divider_leg RBOTTOM 40 50.18 53
divider_leg RHYSTERESIS 6 49.98 93
divider_leg RDUMMY2 1 50.18 99
load por
box values 0um 0um 0um 0um
getcell por_divider child 0 0 parent 0 0
expand
select clear
set poly [paint_bbox xpres,xpc -5 -100 200 [expr {$res_top + 1.0}]]
lassign $poly rx1 ry1 rx2 ry2
# end pads of the first dummy
set top_pad [paint_bbox metal1 [expr {[seg_x 0] - 0.4}] [expr {$ry2 - 3.0}] [expr {[seg_x 0] + 0.4}] $ry2]
set bot_pad [paint_bbox metal1 [expr {[seg_x 0] - 0.4}] $ry1 [expr {[seg_x 0] + 0.4}] [expr {$ry1 + 3.0}]]
set pad_half [expr {([lindex $top_pad 2] - [lindex $top_pad 0]) / 2.0}]

# strap between two fingers' pads
proc strap {a b side} {
    set pad [expr {$side eq "top" ? $::top_pad : $::bot_pad}]
    rect metal1 [expr {[seg_x $a] - $::pad_half}] [lindex $pad 1] \
        [expr {[seg_x $b] + $::pad_half}] [lindex $pad 3]
}

# The generator leaves a snake's end contacts without via or metal1, so
# they get the dummy's pad here.
proc end_pad {k} {
    set x [seg_x $k]
    rect metal1 [expr {$x - 0.295}] [expr {$::res_top - 2.135}] [expr {$x + 0.295}] [expr {$::res_top - 0.03}]
    rect viali [expr {$x - 0.265}] [expr {$::res_top - 2.075}] [expr {$x + 0.265}] [expr {$::res_top - 0.09}]
}
foreach k {1 52 53 92 93 98} { end_pad $k }

# legs in series
strap 52 53 top
strap 92 93 top

# ---- substrate ring to GND ------------------------------------------------------------
set sub [list -3.0 [expr {$ry1 - 3.0}] [expr {max([lindex $nring 2], $rx2) + 3.0}] [expr {$row_y2 + 2.4}]]
tap_ring psubdiff psubdiffcont {*}$sub 1.2
set sub_in [list [expr {[lindex $sub 0] + 1.2}] [expr {[lindex $sub 2] - 1.2}]]

# dummies and the chain's GND end to the ring
set last [expr {$segments - 1}]
foreach side {top bottom} {
    set pad [expr {$side eq "top" ? $top_pad : $bot_pad}]
    rect metal1 [lindex $sub_in 0] [lindex $pad 1] [expr {[seg_x 0] + $pad_half}] [lindex $pad 3]
    rect metal1 [expr {[seg_x [expr {$last - ($side eq "top")}]] - $pad_half}] [lindex $pad 1] \
        [lindex $sub_in 1] [lindex $pad 3]
}
# the NMOS ring to the substrate ring
rect metal1 [lindex $nring 2] 1.0 [lindex $sub_in 1] 2.0

# ---- divider nodes to the channel ------------------------------------------------------
set pad_yc [expr {([lindex $top_pad 1] + [lindex $top_pad 3]) / 2.0}]
foreach {net k} {VSTORE 1 TAP 52.5 SWITCHED 92.5} {
    set vx [seg_x $k]
    via1 $vx $pad_yc
    riser $net $vx $pad_yc
}

# VSTORE track to the PMOS ring
set vx [expr {[lindex $pring 0] + 0.4}]
via1 $vx [expr {$row_y1 + 0.4}]
riser VSTORE $vx [expr {$row_y1 + 0.4}]

# ---- tracks ----------------------------------------------------------------------------------
# Each track spans its risers; the ports' tracks run on to the left edge.
# VSTORE's runs the whole width, a shield between EN and TAP (2.4 fF
# without it).
set port_x [expr {[lindex $sub_in 0] + 0.6}]
set all_x {}
foreach net $tracks { lappend all_x {*}$reach($net) }
foreach net $tracks {
    set xs $reach($net)
    if {$net in {IB VREF EN ENB VSTORE}} { lappend xs [expr {$port_x + 0.25}] }
    if {$net eq "VSTORE"} { lappend xs [tcl::mathfunc::max {*}$all_x] }
    set ty [track_y $net]
    rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$ty - 0.25}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$ty + 0.25}]
}

# ---- ports, in the schematic's order ------------------------------------------------------
set vy [expr {$row_y2 - 0.4}]
add_port VSTORE metal1 [expr {[lindex $pring 0] + 0.2}] [expr {$vy - 0.2}] [expr {[lindex $pring 0] + 0.6}] [expr {$vy + 0.2}] 1
set index 2
foreach net {VREF IB EN ENB} {
    set ty [track_y $net]
    add_port $net metal3 $port_x [expr {$ty - 0.2}] [expr {$port_x + 0.4}] [expr {$ty + 0.2}] $index
    incr index
}
add_port GND metal1 [expr {[lindex $sub 0] + 0.3}] -10.0 [expr {[lindex $sub 0] + 0.9}] -9.0 6

# ---- save ----------------------------------------------------------------------------------
select top cell
box values [um [lindex $sub 0]] [um [lindex $sub 1]] [um [lindex $sub 2]] [um [lindex $sub 3]]
drc on
drc check
drc catchup
set errors [drc list count total]
writeall force
gds write por.gds
# the last line, which tells a caller that the script ran to its end
puts "por: Magic DRC errors $errors"
quit -noprompt
