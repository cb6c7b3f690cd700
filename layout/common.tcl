# ------------------------------------------------------------------------------
# common.tcl: painting, kit device and track primitives
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Drawing rules
# ------------------------------------------------------------------------------

set pitch      0.7    ;# Metal3 track pitch
set track_w    0.3
set riser_w    0.2    ;# Metal2, as wide as the kit's contact strips
set jumper_w   0.3    ;# Metal4
set jumper_dx  0.8
set gap_p      0.0    ;# PMOS of one well abut, their n-wells merge
set gap_n      0.8
set gap_group  4.5

set root [pwd]
file mkdir $root/build/layout/resistors
cd $root/build/layout
units microns noprint
snap internal

# ------------------------------------------------------------------------------
# Painting helpers
# ------------------------------------------------------------------------------

proc fmt {v} { return [format %.3f $v] }

proc paint_rect {layer x1 y1 x2 y2} {
    box [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
    paint $layer
}

proc hwire {layer y x1 x2 w} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    paint_rect $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}]
}

proc vwire {layer x y1 y2 w} {
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    paint_rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2
}

# Via of 0.2 um square; the wires around it give the metal enclosure
proc via_at {type x y} {
    global reach
    if {$type in {via2 via3}} { lappend reach([fmt $y]) $x }
    set h 0.1
    paint_rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc port_label {text layer x y} {
    box [fmt $x]um [fmt $y]um [fmt $x]um [fmt $y]um
    label $text c $layer
    port make
}

# ------------------------------------------------------------------------------
# Kit devices and their pins
# ------------------------------------------------------------------------------
# A generated cell is written once and its .mag read back for the label
# positions, because batch Magic has no window for findlabel.

proc def_pins {def} {
    global def_cache def_corner def_layers
    if {[info exists def_cache($def)]} { return $def_cache($def) }
    writeall force $def
    set handle [open $def.mag]
    set text [read $handle]
    close $handle
    set scale 0.01
    if {[regexp {magscale (\d+) (\d+)} $text -> a b]} { set scale [expr {0.01 * $a / $b}] }
    set layers {}
    set layer ""
    foreach line [split $text \n] {
        if {[string match "<< labels >>" $line]} { break }
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {$layer eq "checkpaint" || $layer eq ""} { continue }
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> rx1 ry1 rx2 ry2]} { continue }
        if {[dict exists $layers $layer]} {
            lassign [dict get $layers $layer] lx1 ly1 lx2 ly2
            set rx1 [expr {min($rx1, $lx1)}]
            set ry1 [expr {min($ry1, $ly1)}]
            set rx2 [expr {max($rx2, $lx2)}]
            set ry2 [expr {max($ry2, $ly2)}]
        }
        dict set layers $layer [list $rx1 $ry1 $rx2 $ry2]
    }
    if {![regexp {FIXED_BBOX (-?\d+) (-?\d+)} $text -> x1 y1]} {
        set x1 1e9
        set y1 1e9
        dict for {layer extent} $layers {
            set x1 [expr {min($x1, [lindex $extent 0])}]
            set y1 [expr {min($y1, [lindex $extent 1])}]
        }
    }
    set pins {}
    foreach {all lx ly name} [regexp -all -inline -line {^rlabel \S+ (-?\d+) (-?\d+) \S+ \S+ \S+ (\S+)} $text] {
        dict set pins $name [list [expr {($lx - $x1) * $scale}] [expr {($ly - $y1) * $scale}]]
    }
    set def_corner($def) [list [expr {$x1 * $scale}] [expr {$y1 * $scale}]]
    dict for {layer extent} $layers {
        set um {}
        foreach v $extent { lappend um [expr {$v * $scale}] }
        dict set def_layers($def) $layer $um
    }
    set def_cache($def) $pins
    return $pins
}

# Place a kit cell with its lower left at x y, record its pins and box
proc place {name generator x y params} {
    global pin bbox
    box [fmt $x]um [fmt $y]um [fmt $x]um [fmt $y]um
    magic::gencell sg13g2::$generator $name {*}$params
    set bbox($name) [box values]
    set def [instance list celldef $name]
    dict for {term offset} [def_pins $def] {
        set pin($name.$term) [list [expr {$x + [lindex $offset 0]}] [expr {$y + [lindex $offset 1]}]]
    }
    return [lindex $bbox($name) 2]
}

# Magic writes no EXTBlock, and no nSD over rhigh, so a resistor segment is
# generated once, written out, marked by resistor_marks.py and read back
# read-only, which makes Magic copy its GDS as it stands.
proc resistor_cell {generator params} {
    global root def_cache
    set key $generator.$params
    if {[info exists def_cache($key)]} { return $def_cache($key) }
    set current [cellname list self]
    load resistor_scratch
    box 0 0 0 0
    magic::gencell sg13g2::$generator segment {*}$params
    set def [instance list celldef segment]
    def_pins $def
    load $def
    gds write resistors/$def.gds
    exec python3 $root/layout/resistor_marks.py resistors/$def.gds
    load $current
    cellname delete resistor_scratch
    cellname delete $def
    gds readonly true
    gds read resistors/$def.gds
    gds readonly false
    load $current
    set def_cache($key) $def
    return $def
}

proc place_cell {name def x y} {
    global pin bbox
    box [fmt $x]um [fmt $y]um [fmt $x]um [fmt $y]um
    getcell $def
    identify $name
    set bbox($name) [box values]
    dict for {term offset} [def_pins $def] {
        set pin($name.$term) [list [expr {$x + [lindex $offset 0]}] [expr {$y + [lindex $offset 1]}]]
    }
    return [lindex $bbox($name) 2]
}

proc mos_params {w l} {
    return [list w $w l $l nf 1 topc 0 botc 1]
}

proc mos {name type w l x y} {
    return [place $name sg13_hv_$type $x $y [mos_params $w $l]]
}

# ------------------------------------------------------------------------------
# Kit devices by their origin
# ------------------------------------------------------------------------------
# The pixel is drawn to fixed coordinates, so a device is generated once in a
# scratch cell, its layers are read back, and each unit is placed with the
# generator's own origin on a given point.

proc unit_def {generator params} {
    global def_cache
    set key $generator.$params
    if {[info exists def_cache($key)]} { return $def_cache($key) }
    set current [cellname list self]
    load unit_scratch
    box 0 0 0 0
    magic::gencell sg13g2::$generator unit {*}$params
    set def [instance list celldef unit]
    def_pins $def
    load $current
    cellname delete unit_scratch
    set def_cache($key) $def
    return $def
}

# Extent of a layer of a device, around the device's origin
proc extent {def layer} {
    global def_layers
    return [dict get $def_layers($def) $layer]
}

proc unit_at {name def x y} {
    global def_corner
    lassign $def_corner($def) cx cy
    place_cell $name $def [expr {$x + $cx}] [expr {$y + $cy}]
}

proc pin_x {name term} { return [lindex $::pin($name.$term) 0] }
proc pin_y {name term} { return [lindex $::pin($name.$term) 1] }

# Square pad of metal around a via, large enough for the metal's area rule
proc pad {layer x y {side 0.4}} {
    set h [expr {$side / 2}]
    paint_rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# ------------------------------------------------------------------------------
# Tracks, risers and jumpers
# ------------------------------------------------------------------------------
# Nets run on horizontal Metal3 tracks in the channels below and above each
# row. Pins reach them by Metal2 risers, and tracks of one net in different
# channels are joined by Metal4 jumpers at the cell's left.

proc track {net y} {
    global tracks
    lappend tracks($net) $y
    return $y
}

# Tracks upward from y0, one for each net; returns the top track's y
proc channel {y0 nets} {
    global pitch track_y
    set k 0
    foreach net $nets {
        set track_y($net.$y0) [track $net [expr {$y0 + $k * $pitch}]]
        incr k
    }
    return [expr {$y0 + ($k - 1) * $pitch}]
}

proc track_of {net y0} {
    global track_y
    return $track_y($net.$y0)
}

proc riser {name term y} {
    global pin riser_w
    lassign $pin($name.$term) x py
    set end [expr {$y > $py ? $y + 0.15 : $y - 0.15}]
    vwire metal2 $x $py $end $riser_w
    via_at via2 $x $y
}

# A track runs from the cell's left edge (ports) or its first via to its last
proc draw_tracks {x1 ports} {
    global tracks track_w reach
    foreach net [array names tracks] {
        foreach y $tracks($net) {
            set xs [lsort -real $reach([fmt $y])]
            set start [expr {$net in $ports ? $x1 : [lindex $xs 0] - 0.3}]
            hwire metal3 $y $start [expr {[lindex $xs end] + 0.3}] $track_w
        }
    }
}

proc jumpers {nets x0} {
    global tracks jumper_w jumper_dx
    set x $x0
    foreach net $nets {
        set ys [lsort -real $tracks($net)]
        if {[llength $ys] < 2} { continue }
        vwire metal4 $x [expr {[lindex $ys 0] - 0.15}] [expr {[lindex $ys end] + 0.15}] $jumper_w
        foreach y $ys { via_at via3 $x $y }
        set x [expr {$x + $jumper_dx}]
    }
}

proc port_labels {ports x} {
    global tracks
    foreach port $ports {
        port_label $port metal3 $x [lindex [lsort -real $tracks($port)] 0]
    }
}

# ------------------------------------------------------------------------------
# Taps
# ------------------------------------------------------------------------------

# Substrate tie strip to gnd, Metal1 with its own via at the left end
proc ptap {x1 x2 y} {
    box [fmt $x1]um [fmt $y]um [fmt $x2]um [fmt [expr {$y + 0.3}]]um
    sg13g2::hvsubconn_draw
    return [list [expr {$x1 + 0.3}] [expr {$y + 0.15}]]
}

# N-well tie strip, n-well drawn around it and down over the devices
proc ntap {x1 x2 y ybottom} {
    paint_rect hvnsc $x1 $y $x2 [expr {$y + 0.3}]
    paint_rect hvnsd [expr {$x1 - 0.07}] [expr {$y - 0.07}] [expr {$x2 + 0.07}] [expr {$y + 0.37}]
    paint_rect metal1 [expr {$x1 - 0.05}] $y [expr {$x2 + 0.05}] [expr {$y + 0.3}]
    paint_rect nwell [expr {$x1 - 0.8}] $ybottom [expr {$x2 + 0.8}] [expr {$y + 0.3 + 0.8}]
    return [list [expr {$x1 + 0.3}] [expr {$y + 0.15}]]
}

proc tap_riser {xy y} {
    global riser_w
    lassign $xy x ty
    via_at via1 $x $ty
    vwire metal2 $x [expr {$ty - 0.15}] [expr {$y + 0.15}] $riser_w
    via_at via2 $x $y
}


# ------------------------------------------------------------------------------
# Cell frame
# ------------------------------------------------------------------------------

proc start_cell {name} {
    global tracks track_y cell pin bbox reach
    foreach table {tracks track_y reach pin bbox} { array unset $table }
    set cell $name
    load $name
    box 0 0 0 0
}

# Jumper column at the left, then the tracks and the port labels
proc finish_cell {ports jumper_nets} {
    global tracks leaf
    jumpers $jumper_nets 0.5
    draw_tracks 0 $ports
    port_labels $ports 0.15
    foreach port $ports {
        set leaf($::cell.$port) [lindex [lsort -real $tracks($port)] 0]
    }
    set leaf($::cell.ports) $ports
    select top cell
    set leaf($::cell.box) [box values]
    save $::cell
}

proc jumper_width {nets} {
    return [expr {1.0 + [llength $nets] * $::jumper_dx + 1.5}]
}

