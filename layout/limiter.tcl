# ---------------------------------------------------------------------------
# limiter.tcl   layout of the shunt limiter (leaf limiter)
# ---------------------------------------------------------------------------
# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/limiter.tcl
# Writes build/layout/limiter/limiter.mag (device subcells beside it) and
# build/layout/limiter/limiter.gds.
#
# Floorplan (um, origin at the shunt row's lower left; substrate ring round all):
#
#   y 101..110  sense stack: MSENSE1 (two rows, n-well on VSTORE) under
#               MSENSE2 (two rows, n-well on MID); SENSE bar on top
#   y  95       p mirrors in one VSTORE well: MEXCESSMIRROR | MEXCESS |
#               MEXCESSMIRROR, then MREFERENCE | MBIAS | MREFERENCE
#   y  88       n mirror MSENSEMIRROR | MSENSEDIODE | MSENSEMIRROR at the left,
#               CFEEDFORWARD (10 x 10) at x 36.6, MGATING (n-well on CASCODE)
#               and MGATEDIODE at the right
#   y  11..82   CDEGEN 70 x 70 MIM; RDEGEN and RPULLDOWN standing at its right
#   y   0..10   MSHUNT in five groups of 15 fingers, GND strap below, VSTORE above
#
# Every transistor is the kit's generator cell with its own guard ring as
# its body tap. Its diffusion strips rise on metal2 (odd strips) to a bar
# above it or fall (even strips) to a bar below; its gate pads join on a
# metal1 bar that leaves the ring at one side. Nets between devices run on
# metal3 across and metal2 up and down.

source [file join [file dirname [file normalize [info script]]] shapes.tcl]
new_cell limiter build/layout/limiter

# a square of side s centred on (x, y)
proc square {layer x y s} {
    set h [expr {$s / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# a wire of width w from (x1, y1) to (x2, y2), straight across or up
proc wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    if {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2) - $h}] [expr {$y1 - $h}] [expr {max($x1, $x2) + $h}] [expr {$y1 + $h}]
    } else {
        rect $layer [expr {$x1 - $h}] [expr {min($y1, $y2) - $h}] [expr {$x1 + $h}] [expr {max($y1, $y2) + $h}]
    }
}

# vias with their metal pads, over each cut's least size and enclosure
proc mcon_at {x y} { square locali $x $y 0.23; square viali $x $y 0.17; square metal1 $x $y 0.29 }
proc via12 {x y} { square metal1 $x $y 0.32; square via1 $x $y 0.26; square metal2 $x $y 0.32 }
proc via23 {x y} { square metal2 $x $y 0.4; square via2 $x $y 0.28; square metal3 $x $y 0.5 }
proc via34 {x y} { square metal3 $x $y 0.5; square via3 $x $y 0.32; square metal4 $x $y 0.5 }
proc via13 {x y} { via12 $x $y; via23 $x $y }

proc add_port {name layer x y index} {
    box values [um [expr {$x - 0.2}]] [um [expr {$y - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$y + 0.2}]]
    label $name c $layer
    port make $index
}

# ---- device cells --------------------------------------------------------------
# The rectangles of one generated cell by layer, in um about its origin,
# read back from its .mag (magscale 1 2: 0.005 um a unit).
proc mag_shapes {cell} {
    writeall force $cell
    set shapes [dict create]
    set layer ""
    set f [open $cell.mag]
    foreach line [split [read $f] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            dict lappend shapes $layer [list [expr {$a / 200.0}] [expr {$b / 200.0}] \
                [expr {$c / 200.0}] [expr {$d / 200.0}]]
        }
        if {[regexp {^string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            dict set shapes fixed [list [list [expr {$a / 200.0}] [expr {$b / 200.0}] \
                [expr {$c / 200.0}] [expr {$d / 200.0}]]]
        }
    }
    close $f
    return $shapes
}

# generate device NAME (cell limiter_name) with its origin at (x, y); returns
# its shapes moved there
proc gen {name kind params x y} {
    box values 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__$kind $name {*}$params
    set cell limiter_[string tolower $name]
    select cell $name
    cellname rename [instance list celldef] $cell
    set shapes [mag_shapes $cell]
    select cell $name
    lassign [lindex [dict get $shapes fixed] 0] fx1 fy1
    lassign [instance list abutment] ax1 ay1
    set dx [expr {$x - ($ax1 - $fx1)}]
    set dy [expr {$y - ($ay1 - $fy1)}]
    if {$dx != 0} { move [expr {$dx > 0 ? "e" : "w"}] [um [expr {abs($dx)}]] }
    if {$dy != 0} { move [expr {$dy > 0 ? "n" : "s"}] [um [expr {abs($dy)}]] }
    select clear
    set moved [dict create]
    dict for {layer rects} $shapes {
        foreach r $rects {
            lassign $r a b c d
            dict lappend moved $layer [list [expr {$a + $x}] [expr {$b + $y}] [expr {$c + $x}] [expr {$d + $y}]]
        }
    }
    return $moved
}

# One transistor: gate pads on the top row only where the length allows
# (below 0.26 um the generator alternates them top and bottom), metal1 on
# the gate pads, metal1 on the ring's bottom side. Returns a dict:
#   strips  x of each diffusion strip, left to right
#   sy1 sy2 y span of the strips' metal1
#   gtop gbot  y span of the top and bottom rows of gate pads ({} if none)
#   gx1 gx2 x span of the gate pads
#   ring    {x1 y1 x2 y2} centre line of the guard ring's tap
#   rbot    y span of the ring's bottom metal1
proc mos {name kind w l nf x y {extra {}}} {
    set p [sky130::sky130_fd_pr__${kind}_defaults]
    set p [dict merge $p [list w $w l $l nf $nf guard 1 topc 1 botc 0 viagate 100 viagb 100] $extra]
    set s [gen $name $kind $p $x $y]
    set d [dict create]
    set kindc [expr {[string match n* $kind] ? "ndiffc" : "pdiffc"}]
    set tapc [expr {[string match n* $kind] ? "psubdiffcont" : "nsubdiffcont"}]
    set xs {}
    set ys {}
    foreach r [dict get $s $kindc] {
        lassign $r a b c e
        lappend xs [expr {round(($a + $c) * 100.0) / 200.0}]
        lappend ys $b $e
    }
    dict set d strips [lsort -real -unique $xs]
    dict set d sy1 [expr {[tcl::mathfunc::min {*}$ys] - 0.06}]
    dict set d sy2 [expr {[tcl::mathfunc::max {*}$ys] + 0.06}]
    set gtop {}
    set gbot {}
    set gxs {}
    foreach r [dict get $s polycont] {
        lassign $r a b c e
        lappend gxs $a $c
        if {$b > $y} { set gtop [list [expr {$b - 0.03}] [expr {$e + 0.03}]] } \
        else { set gbot [list [expr {$b - 0.03}] [expr {$e + 0.03}]] }
    }
    dict set d gtop $gtop
    dict set d gbot $gbot
    dict set d gx1 [expr {[tcl::mathfunc::min {*}$gxs] - 0.06}]
    dict set d gx2 [expr {[tcl::mathfunc::max {*}$gxs] + 0.06}]
    set rx {}
    set ry {}
    foreach r [dict get $s $tapc] {
        lassign $r a b c e
        lappend rx $a $c
        lappend ry $b $e
    }
    set r1 [tcl::mathfunc::min {*}$rx]
    set r2 [tcl::mathfunc::max {*}$rx]
    set r3 [tcl::mathfunc::min {*}$ry]
    set r4 [tcl::mathfunc::max {*}$ry]
    dict set d ring [list [expr {$r1 + 0.085}] [expr {$r3 + 0.085}] [expr {$r2 - 0.085}] [expr {$r4 - 0.085}]]
    dict set d rbot [list [expr {$r3 - 0.03}] [expr {$r3 + 0.2}]]
    dict set d x $x
    dict set d y $y
    puts [format "limiter: %-16s strips %2d  x %7.2f..%7.2f  ring %s" $name \
        [llength [dict get $d strips]] [expr {$r1}] [expr {$r2}] \
        [join [lmap v [dict get $d ring] {format %.3f $v}]]]
    return $d
}

# ---- wiring of one transistor ------------------------------------------------
# strips of one parity (0: even, the outer ones) by via1 and a metal2 run
# to y; returns their x
proc strips_to {d parity y} {
    set ym [expr {([dict get $d sy1] + [dict get $d sy2]) / 2.0}]
    set xs {}
    set i 0
    foreach x [dict get $d strips] {
        if {$i % 2 == $parity} {
            via12 $x $ym
            wire metal2 0.26 $x $ym $x $y
            lappend xs $x
        }
        incr i
    }
    return $xs
}

# the gate pads of one row (gtop or gbot) on a metal1 bar from x1 to x2;
# returns the bar's centre y
proc gate_bar {d row x1 x2} {
    lassign [dict get $d $row] y1 y2
    rect metal1 [expr {min($x1, [dict get $d gx1])}] $y1 [expr {max($x2, [dict get $d gx2])}] $y2
    return [expr {($y1 + $y2) / 2.0}]
}

# via1 on the ring's bottom metal1 at each x (the body's tie to metal2)
proc ring_tie {d xs} {
    lassign [dict get $d rbot] y1 y2
    foreach x $xs { via12 $x [expr {($y1 + $y2) / 2.0}] }
    return [expr {($y1 + $y2) / 2.0}]
}

proc ring_of {d i} { return [lindex [dict get $d ring] $i] }

# a metal2 bar and a wider metal3 strap over it, joined by a row of via2
proc strap {x1 x2 y w2 w3} {
    wire metal2 $w2 $x1 $y $x2 $y
    wire metal3 $w3 $x1 $y $x2 $y
    for {set x [expr {$x1 + 0.5}]} {$x <= $x2 - 0.4} {set x [expr {$x + 1.0}]} {
        square via2 $x $y 0.28
    }
}

# ---- MSHUNT ---------------------------------------------------------------------
# W=150 L=0.15 as five groups of 15 two-um fingers, each in its own
# substrate ring, so that a tap column stands between neighbouring groups.
# Odd strips (drain) rise to the VSTORE strap, even strips (source) and each
# ring fall to the GND strap; both straps are metal2 under 3 um of metal3
# for the 2 mA. The gate pads alternate top and bottom at this length: both
# rows join on metal1 bars that run through all the rings and meet at the
# right.
set shunt_groups 5
set shunt_nf 15
set shunt_w 2
set shunt_y 5.6
# the generator's ring, tap centre to tap centre, is 1.14 + 0.48 nf wide
set shunt_pitch [expr {1.14 + 0.48 * $shunt_nf + 0.56}]
set gnd_y 1.6
set vst_y 8.9
set shunt {}
for {set g 0} {$g < $shunt_groups} {incr g} {
    set x [expr {0.23 + (1.14 + 0.48 * $shunt_nf) / 2.0 + $g * $shunt_pitch}]
    set d [mos MSHUNT$g nfet_01v8 $shunt_w 0.15 $shunt_nf $x $shunt_y]
    strips_to $d 1 $vst_y
    set xs [strips_to $d 0 $gnd_y]
    ring_tie $d $xs
    lappend shunt $d
}
set shunt_x1 [expr {[ring_of [lindex $shunt 0] 0] - 0.3}]
set shunt_x2 [expr {[ring_of [lindex $shunt end] 2] + 1.2}]
set gate_top [gate_bar [lindex $shunt 0] gtop $shunt_x1 $shunt_x2]
set gate_bot [gate_bar [lindex $shunt 0] gbot $shunt_x1 $shunt_x2]
wire metal1 0.4 $shunt_x2 $gate_bot $shunt_x2 $gate_top
strap 0 [expr {$shunt_x2 - 1.0}] $gnd_y 1.6 3.0
strap 0 [expr {$shunt_x2 - 1.0}] $vst_y 1.6 3.0

# ---- CDEGEN and the resistors -------------------------------------------------
# A MIM cell: its capm box and its metal3 box, and the metal4 strip at its
# right edge that reaches the bottom plate through via3.
proc mim {name side x y} {
    set c [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    set c [dict merge $c [list w $side l $side wmax 70 lmax 70]]
    set s [gen $name cap_mim_m3_1 $c $x $y]
    set d [dict create]
    foreach {key layer} {capm mimcap m3 metal3} {
        set bx {}; set by {}
        foreach r [dict get $s $layer] { lassign $r a b c e; lappend bx $a $c; lappend by $b $e }
        dict set d $key [list [tcl::mathfunc::min {*}$bx] [tcl::mathfunc::min {*}$by] \
            [tcl::mathfunc::max {*}$bx] [tcl::mathfunc::max {*}$by]]
    }
    return $d
}

# A poly resistor standing upright; returns the centres of its two metal1
# contact pads, {x ybottom ytop}.
proc res {name kind l x y} {
    set p [sky130::sky130_fd_pr__${kind}_defaults]
    set s [gen $name $kind [dict merge $p [list l $l]] $x $y]
    set ys {}
    foreach r [dict get $s xpolycontact] { lassign $r a b c e; lappend ys [expr {($b + $e) / 2.0}] }
    return [list $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
}

# CDEGEN 70 x 70 (10 pF), bottom plate VSTORE on the VSTORE strap's metal3
set cdegen [mim CDEGEN 70 37.0 46.6]
rect metal3 [lindex [dict get $cdegen m3] 0] [expr {$vst_y + 1.0}] [lindex [dict get $cdegen m3] 2] \
    [expr {[lindex [dict get $cdegen m3] 1] + 0.2}]

# RDEGEN 35 um; RPULLDOWN 80 um as two 40 um segments in series, joined at
# their bottom ends: they stand beside the MIM, their tops near row N.
set rdegen [res RDEGEN res_high_po_0p35 35 75.0 60.8]
set rpull1 [res RPULLDOWN1 res_xhigh_po_0p35 40 77.5 58.4]
set rpull2 [res RPULLDOWN2 res_xhigh_po_0p35 40 80.0 58.4]
wire metal1 0.4 77.5 [lindex $rpull1 1] 80.0 [lindex $rpull1 1]

# ---- DEGEN, GATE and the resistors' ground ------------------------------------
set cd_m3 [dict get $cdegen m3]
set cd_cap [dict get $cdegen capm]
set gate_x 84.6
# the MIM's top plate rises on metal4 at its top right corner, over the
# plate's own bottom-plate strip, to x 75 where DEGEN drops to RDEGEN's top
set top_y [expr {[lindex $cd_m3 3] + 1.2}]
wire metal4 1.0 68.0 [expr {[lindex $cd_cap 3] - 0.5}] 68.0 $top_y
wire metal4 1.0 68.0 $top_y 75.0 $top_y
via34 75.0 $top_y
set degen_y 85.6
wire metal3 0.4 75.0 [lindex $rdegen 1] 75.0 $degen_y
via12 75.0 [lindex $rdegen 2]; via23 75.0 [lindex $rdegen 2]
# the resistors' ground ends to the substrate ring's right side
set ring_x2 89.4
wire metal1 0.4 75.0 [lindex $rdegen 1] $ring_x2 [lindex $rdegen 1]
wire metal1 0.4 80.0 [lindex $rpull2 2] $ring_x2 [lindex $rpull2 2]
# GATE: RPULLDOWN's top, and the trunk from the shunt's gate bars
via12 77.5 [lindex $rpull1 2]
wire metal2 0.4 77.5 [lindex $rpull1 2] 77.5 [expr {[lindex $rpull1 2] + 1.0}]
wire metal2 0.4 77.5 [expr {[lindex $rpull1 2] + 1.0}] $gate_x [expr {[lindex $rpull1 2] + 1.0}]
via12 $shunt_x2 $gate_top
wire metal2 0.4 $shunt_x2 $gate_top $gate_x $gate_top
set gate_track 91.6
wire metal2 0.4 $gate_x $gate_top $gate_x $gate_track
via23 $gate_x $gate_track

# ---- row N: the sense mirror and the gain stage ---------------------------------------
# MSENSEMIRROR in two halves of eight 2 um fingers either side of
# MSENSEDIODE (two 2 um fingers): a common centroid in x, one orientation.
# Sources (even strips) fall to GND, the mirror's drains rise to COMPARE,
# the diode's drain joins the shared gate bar (SENSE) in metal1.
set yn 88.0
set msm_a [mos MSENSEMIRRORA nfet_01v8 2 0.5 8 4.9 $yn {topc 0 botc 1}]
set msd   [mos MSENSEDIODE   nfet_01v8 2 0.5 2 [expr {4.9 + 3.73 + 0.6 + 1.36}] $yn {topc 0 botc 1}]
set msm_b [mos MSENSEMIRRORB nfet_01v8 2 0.5 8 [expr {4.9 + 2 * (3.73 + 0.6 + 1.36)}] $yn {topc 0 botc 1}]
set gnd_n [expr {[ring_of $msm_a 1] - 1.3}]
set cmp_n [expr {[ring_of $msm_a 3] + 1.0}]
foreach d [list $msm_a $msd $msm_b] {
    ring_tie $d [strips_to $d 0 $gnd_n]
}
strips_to $msm_a 1 $cmp_n
strips_to $msm_b 1 $cmp_n
set sense_n [gate_bar $msm_a gbot 0.9 29.0]
set xd [lindex [dict get $msd strips] 1]
rect metal1 [expr {$xd - 0.115}] [dict get $msd sy1] [expr {$xd + 0.115}] $sense_n
wire metal2 0.6 0.4 $gnd_n [lindex [dict get $msm_b strips] end] $gnd_n
wire metal2 0.26 -0.8 $cmp_n [lindex [dict get $msm_b strips] end-1] $cmp_n
via12 0.4 $gnd_n
set ring_x1 -4.0
wire metal1 0.4 $ring_x1 $gnd_n 0.4 $gnd_n

# MGATING in its own well on CASCODE; MGATEDIODE two 2 um fingers, as wide
# as each of MSHUNT's, its gate pads in both rows at this length
set mgating [mos MGATING pfet_01v8 0.5 0.15 1 72.4 $yn {topc 0 botc 1}]
set mgd_a [mos MGATEDIODE nfet_01v8 2 0.15 2 75.84 $yn]
set cas_x 71.0
set xs [strips_to $mgating 0 [expr {[ring_of $mgating 1] - 0.6}]]
ring_tie $mgating $xs
wire metal2 0.26 $cas_x [expr {[ring_of $mgating 1] - 0.6}] [lindex $xs 0] [expr {[ring_of $mgating 1] - 0.6}]
# its drain leaves upwards on metal1, its gate pad (IB) sits below
set xd [lindex [dict get $mgating strips] 1]
rect metal1 [expr {$xd - 0.115}] [dict get $mgating sy1] [expr {$xd + 0.115}] [expr {[ring_of $mgating 3] + 0.6}]
via12 $xd [expr {[ring_of $mgating 3] + 0.6}]
wire metal2 0.26 $xd [expr {[ring_of $mgating 3] + 0.6}] $xd $gate_track
via23 $xd $gate_track
set ib_n [gate_bar $mgating gbot 70.0 72.4]
via12 70.0 $ib_n
# sources down to DEGEN, the drain up to the top gate pads and down to
# the bottom ones
set xs [strips_to $mgd_a 0 $degen_y]
foreach x $xs { via23 $x $degen_y }
set xd [lindex [dict get $mgd_a strips] 1]
gate_bar $mgd_a gbot $xd $xd
rect metal1 [expr {$xd - 0.115}] [lindex [dict get $mgd_a gbot] 0] [expr {$xd + 0.115}] [lindex [dict get $mgd_a gtop] 1]
wire metal3 0.4 75.0 $degen_y [lindex $xs end] $degen_y
set gd_y [gate_bar $mgd_a gtop 75.0 79.4]
via12 79.4 $gd_y
wire metal2 0.4 79.4 $gd_y 79.4 $gate_track
via23 79.4 $gate_track
wire metal3 0.4 [lindex [dict get $mgating strips] 1] $gate_track $gate_x $gate_track
lassign [dict get $mgd_a rbot] r1 r2
rect metal1 [ring_of $mgd_a 0] $r1 $ring_x2 $r2

# ---- row P: the p mirrors in one VSTORE well -----------------------------------------------
# MEXCESSMIRROR as 12 + 13 fingers either side of MEXCESS, then MREFERENCE
# as 2 + 2 fingers either side of MBIAS: one orientation, each diode at its
# mirror's centre. Sources (even strips) and rings fall to the VSTORE bar.
set yp 95.0
set vst_p 93.0
set mexm_a [mos MEXCESSMIRRORA pfet_01v8 0.5 0.3 12 5.2 $yp]
set mexc   [mos MEXCESS        pfet_01v8 0.5 0.3 1  [expr {5.2 + 4.11 + 0.6 + 0.87}] $yp]
set mexm_b [mos MEXCESSMIRRORB pfet_01v8 0.5 0.3 13 [expr {5.2 + 4.11 + 0.6 + 0.87 + 0.87 + 0.6 + 4.41}] $yp]
set mref_a [mos MREFERENCEA    pfet_01v8 0.84 8 2 30.6 $yp {topc 0 botc 1}]
set mbias  [mos MBIAS          pfet_01v8 0.84 8 1 [expr {30.6 + 8.86 + 0.6 + 4.72}] $yp {topc 0 botc 1}]
set mref_b [mos MREFERENCEB    pfet_01v8 0.84 8 2 [expr {30.6 + 2 * (8.86 + 0.6 + 4.72)}] $yp {topc 0 botc 1}]
foreach d [list $mexm_a $mexc $mexm_b $mref_a $mbias $mref_b] {
    ring_tie $d [strips_to $d 0 $vst_p]
}
wire metal2 0.6 1.5 $vst_p 68.5 $vst_p
via23 1.5 $vst_p
# MEXCESS and MBIAS are diodes: their drains join their gate bars in metal1
set xd [lindex [dict get $mexc strips] 1]
rect metal1 [expr {$xd - 0.115}] [dict get $mexc sy2] [expr {$xd + 0.115}] [lindex [dict get $mexc gtop] 1]
set xd [lindex [dict get $mbias strips] 1]
rect metal1 [expr {$xd - 0.115}] [lindex [dict get $mbias gbot] 0] [expr {$xd + 0.115}] [dict get $mbias sy1]
# CASCODE: the excess mirror's drains, over to MGATING on metal3
set cas_p [expr {[ring_of $mexm_a 3] + 0.9}]
set xs [concat [strips_to $mexm_a 1 $cas_p] [strips_to $mexm_b 1 $cas_p]]
wire metal2 0.4 [lindex $xs 0] $cas_p [lindex $xs end] $cas_p
# its metal3 runs 0.5 um above the COMPARE bar, not over it: each fF on
# COMPARE raised the 1 mA step's peak by about 1 mV (ff, 0 C)
set cas_3 [expr {$cas_p + 0.75}]
wire metal2 0.26 [lindex $xs end] $cas_p [lindex $xs end] $cas_3
via23 [lindex $xs end] $cas_3
wire metal3 0.4 [lindex $xs end] $cas_3 $cas_x $cas_3
via23 $cas_x $cas_3
wire metal2 0.26 $cas_x $cas_3 $cas_x [expr {[ring_of $mgating 1] - 0.6}]
# COMPARE: the excess pair's gate bar, left to row N's COMPARE bar and right
# to the reference's drains
set cmp_gate [gate_bar $mexm_a gtop -0.8 [expr {[ring_of $mexm_b 2] + 0.7}]]
set link_x [expr {[ring_of $mexm_b 2] + 0.7}]
via12 -0.8 $cmp_gate
wire metal2 0.26 -0.8 $cmp_gate -0.8 $cmp_n
set cmp_p [expr {[ring_of $mref_a 3] + 0.9}]
via12 $link_x $cmp_gate
wire metal2 0.26 $link_x $cmp_gate $link_x $cmp_p
set xs [concat [strips_to $mref_a 1 $cmp_p] [strips_to $mref_b 1 $cmp_p]]
wire metal2 0.26 $link_x $cmp_p [lindex $xs end] $cmp_p
# IB: the reference's gate bar, down to MGATING's gate; the port sits on it
set ib_p [gate_bar $mref_a gbot 70.0 70.0]
via12 70.0 $ib_p
wire metal2 0.26 70.0 $ib_p 70.0 $ib_n

# one n-well over the row: the generator's wells stand 0.6 um apart
set rx {}; set ry {}
foreach d [list $mexm_a $mref_b] { lappend rx [ring_of $d 0] [ring_of $d 2] }
foreach d [list $mexm_a $mref_a] { lappend ry [ring_of $d 1] [ring_of $d 3] }
rect nwell [expr {[tcl::mathfunc::min {*}$rx] - 0.3}] [expr {[tcl::mathfunc::min {*}$ry] - 0.3}] \
    [expr {[tcl::mathfunc::max {*}$rx] + 0.3}] [expr {[tcl::mathfunc::max {*}$ry] + 0.3}]

# ---- row S: the sense stack ---------------------------------------------------------------
# MSENSE1 (VSTORE well) and MSENSE2 (MID well) each as 10 + 9 fingers in
# two rows with their left ends aligned, so every strip of the upper row
# lies over a strip of the same net in the lower one. MSENSE1's drains join
# its gate bars (MID) in metal1; MSENSE2's gate bars run right to the ring.
set vst_s 99.1
set mid_s 105.4
set sense_s 111.5
set x10 43.0
set x9 [expr {43.0 - 8.29 / 2.0}]
set ms1b [mos MSENSE1B pfet_01v8 0.42 8 9  $x9  100.9]
set ms1a [mos MSENSE1A pfet_01v8 0.42 8 10 $x10 103.3]
set ms2b [mos MSENSE2B pfet_01v8 0.42 8 9  $x9  107.3]
set ms2a [mos MSENSE2A pfet_01v8 0.42 8 10 $x10 109.7]
foreach d [list $ms1b $ms1a] {
    ring_tie $d [strips_to $d 0 $vst_s]
    set i 0
    foreach xd [dict get $d strips] {
        if {$i % 2 == 1} {
            rect metal1 [expr {$xd - 0.115}] [dict get $d sy2] [expr {$xd + 0.115}] [lindex [dict get $d gtop] 1]
        }
        incr i
    }
    set ym [gate_bar $d gtop -0.8 [expr {[lindex [dict get $d strips] end] + 0.115}]]
    via12 -0.8 $ym
}
wire metal2 0.26 -0.8 [lindex [dict get $ms1b gtop] 0] -0.8 $mid_s
wire metal2 0.6 -0.8 $mid_s [lindex [dict get $ms2a strips] end-1] $mid_s
wire metal2 0.6 1.5 $vst_s [lindex [dict get $ms1a strips] end] $vst_s
via23 1.5 $vst_s
wire metal3 0.8 1.5 [expr {[lindex $cd_m3 3] - 0.4}] 1.5 $vst_s
foreach d [list $ms2b $ms2a] {
    ring_tie $d [strips_to $d 0 $mid_s]
    strips_to $d 1 $sense_s
    gate_bar $d gtop [ring_of $d 0] $ring_x2
}
wire metal2 0.6 [lindex [dict get $ms2a strips] 1] $sense_s [lindex [dict get $ms2a strips] end] $sense_s
rect nwell [expr {[ring_of $ms1a 0] - 0.3}] [expr {[ring_of $ms1b 1] - 0.3}] \
    [expr {[ring_of $ms1a 2] + 0.3}] [expr {[ring_of $ms1a 3] + 0.3}]
rect nwell [expr {[ring_of $ms2a 0] - 0.3}] [expr {[ring_of $ms2b 1] - 0.3}] \
    [expr {[ring_of $ms2a 2] + 0.3}] [expr {[ring_of $ms2a 3] + 0.3}]

# ---- CFEEDFORWARD -------------------------------------------------------------------------
# 10 x 10 MIM in row N between the sense mirror and the gain stage: bottom
# plate (VSTORE) joined to CDEGEN's, top plate (SENSE) to the sense mirror's
# gate bar and up to the SENSE bar on metal4.
set cff [mim CFEEDFORWARD 10 36.6 88.5]
set cf_m3 [dict get $cff m3]
set cf_cap [dict get $cff capm]
rect metal3 [lindex $cf_m3 0] [expr {[lindex $cd_m3 3] - 0.2}] [lindex $cf_m3 2] [expr {[lindex $cf_m3 1] + 0.2}]
via12 29.0 $sense_n; via23 29.0 $sense_n; via34 29.0 $sense_n
wire metal4 0.6 29.0 $sense_n [expr {[lindex $cf_cap 0] + 0.5}] $sense_n
set xr [expr {([lindex $cf_cap 0] + [lindex $cf_cap 2]) / 2.0}]
wire metal4 1.0 $xr [expr {[lindex $cf_cap 3] - 0.5}] $xr $sense_s
via34 $xr $sense_s; via23 $xr $sense_s

# ---- substrate ring to GND --------------------------------------------------------------
# p+ tap ring 1.2 um wide round the whole, metal1 over it; the GND strap
# under the shunt meets it through metal1 straps.
set sub [list [expr {$ring_x1 - 1.2}] -3.0 [expr {$ring_x2 + 1.2}] 114.4]
ring psubdiff {*}$sub 1.2
inset_ring psubdiffcont {*}$sub 0.15 0.35
ring locali {*}$sub 1.2
inset_ring viali {*}$sub 0.7 0.35
ring metal1 {*}$sub 1.2
for {set x 2.0} {$x < $shunt_x2 - 1.5} {set x [expr {$x + 10.0}]} {
    rect metal1 [expr {$x - 0.5}] -2.0 [expr {$x + 0.5}] [expr {$gnd_y + 0.5}]
    via12 $x $gnd_y
    via12 $x [expr {$gnd_y - 0.45}]
}

# ---- ports, in the schematic's order ---------------------------------------------------
add_port VSTORE metal3 1.5 90.0 1
add_port IB metal2 70.0 [expr {($ib_n + $ib_p) / 2.0}] 2
add_port GND metal1 [expr {$ring_x1 - 0.6}] 50.0 3

# ---- save ----------------------------------------------------------------------------------
select top cell
box values [um [lindex $sub 0]] [um [lindex $sub 1]] [um [lindex $sub 2]] [um [lindex $sub 3]]
drc on
drc check
drc catchup
set errors [drc list count total]
foreach {why boxes} [drc listall why] { puts "limiter: DRC $why at [lindex $boxes 0]" }
writeall force
gds write limiter.gds
puts "limiter: Magic DRC errors $errors"
quit -noprompt
