# ---------------------------------------------------------------------------
# shapes.tcl   cell set-up and shape helpers of the block scripts
# ---------------------------------------------------------------------------
# Each block script sources this file before it leaves the project's root.

# a new top cell, drawn in folder after its old files there are removed
proc new_cell {name folder {also {}}} {
    file mkdir $folder
    cd $folder
    foreach old [glob -nocomplain *.mag *.gds *.ext {*}$also] { file delete $old }
    drc off
    cellname create $name
    load $name
    cellname delete (UNNAMED)   ;# Magic's empty start-up cell, which writeall cannot name
    units microns
    snap internal
}

# ---- shapes in um ------------------------------------------------------------
proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc unrect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    erase $layer
}

# a rectangular ring of one layer: outer box and width
proc ring {layer x1 y1 x2 y2 width} {
    rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
    rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
}

# the same ring moved inwards by inset
proc inset_ring {layer x1 y1 x2 y2 inset width} {
    ring $layer [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
        [expr {$x2 - $inset}] [expr {$y2 - $inset}] $width
}
