# ------------------------------------------------------------------------------
# core.tcl: drawn core, pixel, col_amp and bias leaf cells
# ------------------------------------------------------------------------------
# Run from the project root by make layout. Cells are written to build/layout.

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------
# Each device is drawn as parallel units of one finger: unit w, l and count.
# The product of w and count is the schematic's w.

array set size {
    pixel.XMin      {3    0.5 1}
    pixel.XMsel     {3    0.5 2}
    pixel.XMrst     {0.3  0.6 1}

    col_amp.XMtail   {3.5 2   7}
    col_amp.XMtailc  {3.5 0.5 7}
    col_amp.XMmd     {3   2   2}
    col_amp.XMmo     {3   2   2}
    col_amp.XMcs     {4   2   2}
    col_amp.XMload   {4   2   4}
    col_amp.XMfol    {5   1   8}
    col_amp.XMsinkc  {7   0.6 3}
    col_amp.XMsink   {7   2   3}
    col_amp.XMcref   {2   2   1}
    col_amp.XMcd1    {4   2   3}
    col_amp.XMcd2    {4   2   3}
    col_amp.XMclamp  {4   2   1}

    bias.XMref  {5    2   1}
    bias.XMpn   {2.35 2   1}
    bias.XMpd   {5    2   1}
    bias.XMnp   {5    2   1}
    bias.XMnd   {2.5  2   1}
    bias.XMcp   {5    2   1}
    bias.XMcd   {0.6  2.4 1}
    bias.XMdn   {2.35 2   1}
    bias.XMdd   {2    2   1}
    bias.XMbn   {0.6  4   1}
    bias.XMbns  {2    2   1}
    bias.XMbf   {4    2   3}
    bias.XMbfs  {4    2   1}
    bias.XMwbp  {5    0.5 8}
}

# The foot's feedback half is drawn as a copy of the pixel's.
set size(col_amp.XMfb)    $size(pixel.XMin)
set size(col_amp.XMfbsel) $size(pixel.XMsel)

# Passives: cap_cmim side, resistor segment w, l and segment count (even, so
# both ends of a chain land at its foot)
array set passive {
    pixel.XCsense   6.32
    col_amp.XCc     28.3
    col_amp.XRz     {0.5 20 2}
    bias.XCres      36.5
    bias.XCwell1    57.7
    bias.XCwell2    57.7
    bias.XCgate     18.26
    bias.XRwell     {0.5 51 10}
    bias.XRgate     {0.5 51 10}
}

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
# Rows
# ------------------------------------------------------------------------------
# A row holds groups of units on one well (gnd for NMOS). Gate nets run in
# the channel below the row, drain and source nets in the channel above it.
# Each unit is {name type w l drain gate source}.

proc unique {items} {
    set seen {}
    foreach item $items { if {$item ni $seen} { lappend seen $item } }
    return $seen
}

# Nets named in order come first, bottom up, in that order
proc ordered {nets order} {
    set first {}
    foreach net $order { if {$net in $nets} { lappend first $net } }
    foreach net $nets { if {$net ni $first} { lappend first $net } }
    return $first
}

proc mos_row {groups x0 y0 {order {}}} {
    global bbox gap_p gap_n gap_group
    set gates {}
    set others {}
    foreach group $groups {
        lassign $group well units
        lappend others $well
        foreach unit $units {
            lassign $unit name type w l drain gate source
            lappend gates $gate
            lappend others $drain $source
        }
    }
    set gates [ordered [unique $gates] $order]
    set others [ordered [unique $others] $order]

    set gate_top [channel $y0 $gates]
    set base [expr {$gate_top + 1.2}]

    # units
    set x $x0
    set top $base
    set placed {}
    foreach group $groups {
        lassign $group well units
        set gx0 $x
        foreach unit $units {
            lassign $unit name type w l drain gate source
            set right [mos $name $type $w $l $x $base]
            set top [expr {max($top, [lindex $bbox($name) 3])}]
            set x [expr {$right + ($type eq "pmos" ? $gap_p : $gap_n)}]
            lappend placed $unit
        }
        lappend spans [list $well $gx0 $x [lindex $units 0 1]]
        set x [expr {$x + $gap_group}]
    }

    # taps above the units
    set tap_y [expr {$top + 0.5}]
    set sd_y0 [expr {$tap_y + 1.3}]
    set sd_top [channel $sd_y0 $others]
    foreach span $spans {
        lassign $span well gx0 gx1 type
        if {$type eq "pmos"} {
            set xy [ntap [expr {$gx0 - 0.8}] $gx1 $tap_y $base]
        } else {
            set xy [ptap [expr {$gx0 - 0.8}] $gx1 $tap_y]
        }
        tap_riser $xy [lindex [track_of $well $sd_y0] 0]
    }

    # risers
    foreach unit $placed {
        lassign $unit name type w l drain gate source
        riser $name G [track_of $gate $y0]
        riser $name D [track_of $drain $sd_y0]
        riser $name S [track_of $source $sd_y0]
    }
    return [list $x [expr {$sd_top + 1.0}]]
}

proc track_of {net y0} {
    global track_y
    return $track_y($net.$y0)
}

# Units of a schematic device, named XM..._1 and so on when split
proc parts {cell dev type drain gate source {first 1} {count 0}} {
    global size
    lassign $size($cell.$dev) w l n
    if {$count == 0} { set count $n }
    set result {}
    for {set k $first} {$k < $first + $count} {incr k} {
        set name [expr {$n > 1 ? "${dev}_$k" : $dev}]
        lappend result [list $name $type $w $l $drain $gate $source]
    }
    return $result
}

proc dummy_units {name type w l net} {
    return [list [list $name $type $w $l $net $net $net]]
}

# ------------------------------------------------------------------------------
# Passives
# ------------------------------------------------------------------------------
# Resistor segments stand side by side and are joined alternately at the top
# and at the foot. A capacitor's bottom plate drops on Metal4 from a via on
# Metal5, and its top plate leaves on TopMetal1 to a landing below it.

proc resistor_chain {cell dev generator from to x y} {
    global passive pin bbox
    lassign $passive($cell.$dev) w l n
    set names {}
    for {set k 1} {$k <= $n} {incr k} {
        set name ${dev}_$k
        set def [resistor_cell $generator [list w $w l $l bar 0 guard 0]]
        set right [place_cell $name $def $x $y]
        lappend names $name
        set x [expr {$right + 1.5}]
    }
    for {set k 0} {$k < $n - 1} {incr k} {
        set term [expr {$k % 2 == 0 ? "R1" : "R2"}]
        lassign $pin([lindex $names $k].$term) xa ya
        lassign $pin([lindex $names $k+1].$term) xb yb
        hwire metal2 $ya [expr {$xa - 0.18}] [expr {$xb + 0.18}] 0.36
    }
    return [list $x [list [lindex $names 0] R2 $from] [list [lindex $names end] R2 $to]]
}

proc mim {cell dev top bottom x y} {
    global passive pin bbox
    set side $passive($cell.$dev)
    set right [place $dev cap_cmim $x $y [list w $side l $side wmax 60 lmax 60]]
    lassign $bbox($dev) bx1 by1 bx2 by2

    # top plate on TopMetal1, led down to a landing below the plate
    paint_rect metal6 [expr {$bx1 + 0.9}] [expr {$by1 + 0.9}] [expr {$bx2 - 0.9}] [expr {$by2 - 0.9}]
    set lx [expr {$bx1 + 2.5}]
    set ly [expr {$by1 - 2.5}]
    vwire metal6 $lx [expr {$ly - 0.95}] [expr {$by1 + 2.0}] 2.0
    paint_rect via5 [expr {$lx - 0.31}] [expr {$ly - 0.31}] [expr {$lx + 0.31}] [expr {$ly + 0.31}]
    paint_rect metal5 [expr {$lx - 0.6}] [expr {$ly - 0.6}] [expr {$lx + 0.6}] [expr {$ly + 0.6}]
    via_at via4 $lx $ly
    set pin($dev.top) [list $lx $ly]

    # bottom plate
    set bx [expr {$bx1 + 6.0}]
    set byv [expr {$by1 + 1.0}]
    via_at via4 $bx $byv
    set pin($dev.bottom) [list $bx $byv]
    return [list [expr {$right + 3.0}] [list $dev top $top] [list $dev bottom $bottom]]
}

# Metal4 drop from a passive's pin to its track
proc drop_to {name term y} {
    global pin jumper_w
    lassign $pin($name.$term) x py
    vwire metal4 $x [expr {$py + 0.15}] [expr {$y - 0.15}] $jumper_w
    via_at via3 $x $y
}

# Passives in a row above their own channel; each item is
# {rhigh|rppd|cap name net net}, the resistor's ends or the top and bottom plate
proc passive_row {items x0 y0} {
    set nets {}
    foreach item $items { lappend nets {*}[lrange $item 2 end] }
    set base [expr {[channel $y0 [unique $nets]] + 4.5}]
    set x $x0
    set links {}
    foreach item $items {
        lassign $item kind dev first second
        if {$kind eq "cap"} {
            set result [mim $::cell $dev $first $second $x $base]
        } else {
            set result [resistor_chain $::cell $dev $kind $first $second $x [expr {$base - 3.0}]]
        }
        set x [lindex $result 0]
        lappend links {*}[lrange $result 1 end]
    }
    foreach link $links {
        lassign $link name term net
        if {$term eq "R2"} {
            riser $name $term [track_of $net $y0]
        } else {
            drop_to $name $term [track_of $net $y0]
        }
    }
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

# ------------------------------------------------------------------------------
# pixel
# ------------------------------------------------------------------------------
# The pixel fills one pitch of the column. Its transistors take a strip 5 um
# wide at the left, and the photodiode, which is not drawn, takes the rest.
# The select units form the lower PMOS row, and the input device stands above
# them beside the n-well tie, unflipped like the foot's feedback half. Reset
# and the substrate tie sit below the n-well. Buses run the whole pitch on
# Metal4, so pixels abut into a column. The sense capacitor is wider than the
# strip and covers it and 2.5 um of the photodiode, with its bottom plate on
# gnd.

set pixel_pitch  10.0
set strip_w      5.0
set pixel_buses  {vrst cdrain gnd ctail nwell}
set bus_x0       2.2
set bus_step     0.6
set bus_w        0.3
set wire_w       0.2
set well_x       0.1    ;# n-well's left edge
set sense_x      0.3    ;# sense riser on Metal2
set reset_y      0.75   ;# reset device's origin
set column_gap   0.3    ;# active space between PMOS columns
set row_gap      0.18   ;# poly space between PMOS rows (Gat.b)
set well_space   0.62   ;# n-well to N+ and to the substrate tie (NW.d1, NW.f1)
set plate_y      0.3

# Metal3 wire through the given x, with end caps past the outer vias
proc link {y xs} {
    set xs [lsort -real $xs]
    hwire metal3 $y [expr {[lindex $xs 0] - 0.15}] [expr {[lindex $xs end] + 0.15}] $::wire_w
}

start_cell pixel
lassign $size(pixel.XMsel) sel_w sel_l sel_n
lassign $size(pixel.XMin)  in_w  in_l  in_n
lassign $size(pixel.XMrst) rst_w rst_l rst_n
if {$sel_n > 2 || $in_n != 1 || $rst_n != 1} {
    error "pixel: the strip holds at most two select units, one input and one reset unit"
}
set sel_def [unit_def sg13_hv_pmos [mos_params $sel_w $sel_l]]
set in_def  [unit_def sg13_hv_pmos [mos_params $in_w $in_l]]
set rst_def [unit_def sg13_hv_nmos [mos_params $rst_w $rst_l]]

# rows, bottom up
lassign [extent $rst_def hvndiff] - rst_y1 - rst_y2
set well_y1 [expr {$reset_y + $rst_y2 + $well_space}]
set row_a   [expr {$well_y1 - [lindex [extent $sel_def nwell] 1]}]
set row_b   [expr {$row_a + [lindex [extent $sel_def poly] 3] \
                   - [lindex [extent $in_def poly] 1] + $row_gap}]
set well_y2 [expr {$row_b + [lindex [extent $in_def nwell] 3]}]

# The next pixel's n-well lies one pitch up, so this pixel's reset row must
# clear the n-well of the pixel below.
set tie_y1 [expr {$well_y2 - $pixel_pitch + $well_space + 0.05}]
if {$tie_y1 > $reset_y + $rst_y1} {
    error "pixel: the rows overrun the pitch by [fmt [expr {$tie_y1 - $reset_y - $rst_y1}]] um"
}

# columns
set col1 [expr {$well_x - [lindex [extent $sel_def nwell] 0]}]
lassign [extent $sel_def hvpdiff] act_x1 - act_x2
set col2    [expr {$col1 + $act_x2 - $act_x1 + $column_gap}]
set well_x2 [expr {$col2 + [lindex [extent $sel_def nwell] 2]}]
set rst_x   [expr {$sense_x + 0.75}]

# units
set sel_units {}
for {set k 1} {$k <= $sel_n} {incr k} {
    set name [expr {$sel_n > 1 ? "XMsel_$k" : "XMsel"}]
    unit_at $name $sel_def [expr {$k == 1 ? $col1 : $col2}] $row_a
    lappend sel_units $name
}
unit_at XMin  $in_def  $col1  $row_b
unit_at XMrst $rst_def $rst_x $reset_y

# The small units' pads fall under the metal area rules (M1.d, M2.d), so each
# pad that no wire enlarges gets a tail where it has room.
foreach name [concat $sel_units XMin] {
    lassign $pin($name.G) x y
    paint_rect metal2 [expr {$x - 0.1}] [expr {$y - 0.55}] [expr {$x + 0.1}] $y
}
lassign $pin(XMrst.G) x y
paint_rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$y + 0.55}]
foreach term {D S} {
    lassign $pin(XMrst.$term) x y
    paint_rect metal1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.3}]
}
lassign $pin(XMrst.S) x y
paint_rect metal2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.46}] [expr {$y + 0.145}]

# buses
set k 0
foreach net $pixel_buses {
    set bus($net) [expr {$bus_x0 + $k * $bus_step}]
    vwire metal4 $bus($net) 0 $pixel_pitch $bus_w
    incr k
}

# n-well and its tie, in the slot beside the input device
paint_rect nwell $well_x $well_y1 $well_x2 $well_y2
set tie_y [pin_y XMin D]
set tie_x1 [expr {$col2 - 0.45}]
set tie_x2 [expr {$col2 + 0.45}]
paint_rect hvnsc $tie_x1 [expr {$tie_y - 0.15}] $tie_x2 [expr {$tie_y + 0.15}]
paint_rect hvnsd [expr {$tie_x1 - 0.07}] [expr {$tie_y - 0.22}] [expr {$tie_x2 + 0.07}] [expr {$tie_y + 0.22}]
paint_rect metal1 [expr {$tie_x1 - 0.05}] [expr {$tie_y - 0.15}] [expr {$tie_x2 + 0.05}] [expr {$tie_y + 0.15}]
set x [expr {$tie_x2 - 0.15}]
via_at via1 $x $tie_y
pad metal2 $x $tie_y
via_at via2 $x $tie_y
via_at via3 $bus(nwell) $tie_y
link $tie_y [list $x $bus(nwell)]

# substrate tie beside the reset device, riser under the gnd bus
set tap_x1 [expr {$rst_x + [lindex [extent $rst_def hvndiff] 2] + 1.0}]
set tap_x2 [expr {$bus(gnd) + 0.1}]
set tap_y1 [expr {$tie_y1 + 0.07}]
set tap_y2 [expr {$reset_y + $rst_y2 - 0.07}]
box [fmt $tap_x1]um [fmt $tap_y1]um [fmt $tap_x2]um [fmt $tap_y2]um
sg13g2::hvsubconn_draw
set tap_y [expr {($tap_y1 + $tap_y2) / 2}]
via_at via1 $bus(gnd) $tap_y
pad metal2 $bus(gnd) $tap_y
via_at via2 $bus(gnd) $tap_y
pad metal3 $bus(gnd) $tap_y
via_at via3 $bus(gnd) $tap_y

# sel, to the strip's right edge, so that it never crosses the sense riser
set sel_y [pin_y [lindex $sel_units 0] G]
set sel_x [expr {$strip_w - 0.15}]
set xs [list $sel_x]
foreach name $sel_units {
    via_at via2 [pin_x $name G] $sel_y
    lappend xs [pin_x $name G]
}
link $sel_y $xs

# ctail
set y [expr {$row_a + [lindex [extent $sel_def hvpdiff] 1] + 0.45}]
set xs [list $bus(ctail)]
foreach name $sel_units {
    via_at via2 [pin_x $name S] $y
    lappend xs [pin_x $name S]
}
via_at via3 $bus(ctail) $y
link $y $xs

# shared, select drains up to the input source, turning at the second
# column's drain strip
set low  [expr {$row_a + [lindex [extent $sel_def hvpdiff] 3] - 0.35}]
set high [expr {$row_b + [lindex [extent $in_def hvpdiff] 1] + 0.45}]
set turn [expr {$col2 + [pin_x [lindex $sel_units 0] D] - $col1}]
set xs [list $turn]
foreach name $sel_units {
    via_at via2 [pin_x $name D] $low
    lappend xs [pin_x $name D]
}
link $low $xs
vwire metal3 $turn $low $high $wire_w
via_at via2 [pin_x XMin S] $high
link $high [list [pin_x XMin S] $turn]

# cdrain
set y [expr {$high + 0.5}]
via_at via2 [pin_x XMin D] $y
via_at via3 $bus(cdrain) $y
link $y [list [pin_x XMin D] $bus(cdrain)]

# rst, to the pixel's left edge, and vrst
set rst_y [pin_y XMrst G]
via_at via2 [pin_x XMrst G] $rst_y
link $rst_y [list 0.15 [pin_x XMrst G]]
set y [pin_y XMrst S]
via_at via2 [pin_x XMrst S] $y
via_at via3 $bus(vrst) $y
link $y [list [pin_x XMrst S] $bus(vrst)]

# sense capacitor, top plate led up past the bottom plate to a landing
# The top plate is contacted along one TopMetal1 strip at its left edge (ccov
# +28), not over its whole area. A full plate of TopMetal1 faced the next
# pixel's across 4 um and coupled the two sense nodes by 0.27 fF.
set side $passive(pixel.XCsense)
place XCsense cap_cmim 0 $plate_y [list w $side l $side wmax 60 lmax 60 ccov +28]
set cap_def [instance list celldef XCsense]
lassign $def_corner($cap_def) cx cy
lassign [extent $cap_def mimcapcontact] c1 c2 c3 c4
set cont_x1 [expr {$c1 - $cx}]
set cont_y1 [expr {$plate_y + $c2 - $cy}]
set cont_x2 [expr {$c3 - $cx}]
set cont_y2 [expr {$plate_y + $c4 - $cy}]
set plate_y2 [lindex $bbox(XCsense) 3]
set land_x [expr {$cont_x1 + 0.82}]
set land_y [expr {$plate_y2 + 0.3 + 0.31}]
paint_rect metal6 $cont_x1 $cont_y1 $cont_x2 $cont_y2
paint_rect metal6 $cont_x1 [expr {$cont_y2 - 1.0}] [expr {$land_x + 0.82}] [expr {$land_y + 0.63}]
paint_rect via5 [expr {$land_x - 0.31}] [expr {$land_y - 0.31}] [expr {$land_x + 0.31}] [expr {$land_y + 0.31}]
via_at via4 $land_x $land_y
pad metal4 $land_x $land_y
via_at via3 $land_x $land_y

# bottom plate onto the gnd bus
for {set y [expr {$plate_y + 1.5}]} {$y < $plate_y2 - 1.0} {set y [expr {$y + 2.0}]} {
    via_at via4 $bus(gnd) $y
}

# sense, one riser on Metal2 from the reset drain to the landing
lassign $pin(XMrst.D) x y
set low [expr {$reset_y + $rst_y1 + 0.005}]
paint_rect metal2 [expr {$sense_x - 0.1}] $low [expr {$x + 0.1}] [expr {$reset_y + $rst_y2 - 0.005}]
vwire metal2 $sense_x $low [expr {$land_y + 0.15}] $wire_w
set gate_y [pin_y XMin G]
via_at via2 $sense_x $gate_y
via_at via2 [pin_x XMin G] $gate_y
link $gate_y [list 0.15 [pin_x XMin G]]
via_at via2 $sense_x $land_y
link $land_y [list $sense_x $land_x]

# ports, in the schematic's order
set pixel_port(sense) $gate_y
set pixel_port(rst)   $rst_y
set pixel_port(sel)   $sel_y
port_label sense  metal3 0.1 $gate_y
port_label vrst   metal4 $bus(vrst) 0.2
port_label rst    metal3 0.1 $rst_y
port_label sel    metal3 $sel_x $sel_y
port_label ctail  metal4 $bus(ctail) 0.2
port_label cdrain metal4 $bus(cdrain) 0.2
port_label nwell  metal4 $bus(nwell) 0.2
port_label gnd    metal4 $bus(gnd) 0.2
select top cell
set leaf(pixel.box) [box values]
save pixel

# ------------------------------------------------------------------------------
# col_amp
# ------------------------------------------------------------------------------
# Mirror units interdigitated between dummies, Md Mo Mo Md.

start_cell col_amp
set jumped {mirror cdrain stage2 gnd avdd ctail clamp stack}
set x0 [jumper_width $jumped]
set mirror [concat \
    [dummy_units XMdummy_1 nmos 3 2 gnd] \
    [parts col_amp XMmd nmos mirror mirror gnd 1 1] \
    [parts col_amp XMmo nmos cdrain mirror gnd 1 1] \
    [parts col_amp XMmo nmos cdrain mirror gnd 2 1] \
    [parts col_amp XMmd nmos mirror mirror gnd 2 1] \
    [dummy_units XMdummy_2 nmos 3 2 gnd]]
set n_units [concat $mirror \
    [parts col_amp XMcs    nmos stage2 cdrain gnd] \
    [parts col_amp XMfol   nmos avdd   stage2 col] \
    [parts col_amp XMsinkc nmos col    vbnc   sink] \
    [parts col_amp XMsink  nmos sink   vbn    gnd] \
    [parts col_amp XMcd1   nmos clamp  clamp  stack] \
    [parts col_amp XMcd2   nmos stack  stack  gnd] \
    [parts col_amp XMclamp nmos avdd   clamp  cdrain]]
set y_next [lindex [mos_row [list [list gnd $n_units]] $x0 0.5] 1]
set p_avdd [concat \
    [parts col_amp XMtailc pmos ctail  vbpc tail] \
    [parts col_amp XMtail  pmos tail   vbp  avdd] \
    [parts col_amp XMload  pmos stage2 vbp  avdd] \
    [parts col_amp XMcref  pmos clamp  vbp  avdd]]
set p_well [concat \
    [parts col_amp XMfb    pmos mirror   fb  fbshared] \
    [parts col_amp XMfbsel pmos fbshared gnd ctail]]
# The feedback half stands first, by the foot's left edge and the pixels,
# with the tail cascode next to it on the short ctail tracks.
set y_next [lindex [mos_row [list [list vwell $p_well] [list avdd $p_avdd]] $x0 $y_next] 1]
passive_row {{rppd XRz zero stage2} {cap XCc cdrain zero}} $x0 $y_next
finish_cell {ctail cdrain col fb vwell vbp vbpc vbn vbnc avdd gnd} $jumped

# ------------------------------------------------------------------------------
# bias
# ------------------------------------------------------------------------------

start_cell bias
set jumped {ibias vbp vbn vbnc vbpc nboot gnd avdd vwell wgate vboot}
set x0 [jumper_width $jumped]
# Mirror rows end in dummies, so no mirror device sits at a row's edge.
set n_units [concat \
    [dummy_units XMdummy_1 nmos 2.5 2 gnd] \
    [parts bias XMref nmos ibias ibias gnd] \
    [parts bias XMpn  nmos vbp   ibias gnd] \
    [parts bias XMnd  nmos vbn   vbn   gnd] \
    [parts bias XMdn  nmos vbpc  vbn   gnd] \
    [parts bias XMcd  nmos vbnc  vbnc  gnd] \
    [parts bias XMbn  nmos nboot nboot gnd] \
    [dummy_units XMdummy_2 nmos 2.5 2 gnd]]
set y_next [lindex [mos_row [list [list gnd $n_units]] $x0 0.5] 1]
set p_avdd [concat \
    [dummy_units XMdummy_3 pmos 5 2 avdd] \
    [parts bias XMpd  pmos vbp   vbp   avdd] \
    [parts bias XMnp  pmos vbn   vbp   avdd] \
    [parts bias XMcp  pmos vbnc  vbp   avdd] \
    [parts bias XMdd  pmos vbpc  vbpc  avdd] \
    [parts bias XMbns pmos nboot vbp   avdd] \
    [parts bias XMbfs pmos vboot vbp   avdd] \
    [dummy_units XMdummy_4 pmos 5 2 avdd] \
    [parts bias XMwbp pmos vwell wgate avdd]]
set p_boot [parts bias XMbf pmos gnd nboot vboot]
set y_next [lindex [mos_row [list [list avdd $p_avdd] [list vboot $p_boot]] $x0 $y_next] 1]
passive_row {
    {rhigh XRwell avdd vwell}
    {rhigh XRgate avdd wgate}
    {cap XCwell1 vwell gnd}
    {cap XCwell2 vwell gnd}
    {cap XCgate wgate gnd}
    {cap XCres vboot gnd}} $x0 $y_next
finish_cell {ibias vbp vbpc vbn vbnc vboot vwell avdd gnd} $jumped

# ------------------------------------------------------------------------------
# core
# ------------------------------------------------------------------------------
# The sixteen pixels abut in a column at the left, and the foot and the bias
# stand beside its foot over one channel holding a track for every port shared between
# leaves. The column's buses run straight down to their tracks on Metal4.
# Each port of the foot and the bias drops to its track on Metal4 in the gap
# to the left of its leaf. A pixel's own lines (sense, rst, sel) end in a
# labelled stub at the pixel's edge, to keep wire off the floating sense node.

set shared_ports {vrst ctail cdrain col fb ibias vbp vbpc vbn vbnc vboot vwell avdd gnd}
set leaves {
    foot   col_amp
    bias0  bias
}

start_cell core
set channel_top [channel 0.5 $shared_ports]
set leaf_y [expr {$channel_top + 2.0}]

# pixel column
set column_x 1.5
lassign $leaf(pixel.box) lx ly rx
for {set row 0} {$row < 16} {incr row} {
    set y [expr {$leaf_y + $row * $pixel_pitch}]
    box [fmt [expr {$column_x + $lx}]]um [fmt [expr {$y + $ly}]]um \
        [fmt [expr {$column_x + $lx}]]um [fmt [expr {$y + $ly}]]um
    getcell pixel
    identify pixel$row
    foreach port {sense rst} {
        set yp [expr {$y + $pixel_port($port)}]
        hwire metal3 $yp [expr {$column_x - 0.6}] [expr {$column_x + 0.3}] $wire_w
        port_label $port$row metal3 [expr {$column_x - 0.4}] $yp
    }
    set xp [expr {$column_x + $sel_x}]
    set yp [expr {$y + $pixel_port(sel)}]
    hwire metal3 $yp [expr {$xp - 0.3}] [expr {$xp + 0.6}] $wire_w
    port_label sel$row metal3 [expr {$xp + 0.4}] $yp
}
foreach net $pixel_buses {
    set x  [expr {$column_x + $bus($net)}]
    set yc [track_of [expr {$net eq "nwell" ? "vwell" : $net}] 0.5]
    vwire metal4 $x [expr {$yc - 0.15}] [expr {$leaf_y + 0.3}] $bus_w
    via_at via3 $x $yc
}

# foot and bias
set x [expr {$column_x + $rx + 1.0}]
foreach {name master} $leaves {
    set ports $leaf($master.ports)
    set x [expr {$x + [llength $ports] * $jumper_dx + 1.5}]
    lassign $leaf($master.box) lx ly
    box [fmt [expr {$x + $lx}]]um [fmt [expr {$leaf_y + $ly}]]um \
        [fmt [expr {$x + $lx}]]um [fmt [expr {$leaf_y + $ly}]]um
    getcell $master
    identify $name

    set k 0
    foreach port $ports {
        set y  [expr {$leaf_y + $leaf($master.$port)}]
        set xd [expr {$x - 0.5 - $k * $jumper_dx}]
        incr k
        hwire metal3 $y [expr {$xd - 0.15}] [expr {$x + 0.5}] $track_w
        via_at via3 $xd $y
        set yc [track_of $port 0.5]
        vwire metal4 $xd [expr {$yc - 0.15}] [expr {$y + 0.15}] $jumper_w
        via_at via3 $xd $yc
    }
    set x [expr {$x + [lindex $leaf($master.box) 2] + 1.0}]
}
draw_tracks 0 $shared_ports
port_labels $shared_ports 0.15
save core

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

writeall force
file mkdir gds
foreach name {pixel col_amp bias core} {
    load $name
    gds write gds/$name.gds
}
quit -noprompt
