# ------------------------------------------------------------------------------
# pixel.tcl: 10 um pixel and its feedback copy
# ------------------------------------------------------------------------------
# The photodiode takes the lower left of the cell. The input device stands to
# its right with the column buses over it, and the select pair, the reset
# device and the sense capacitor fill the upper band. The cell tiles by
# abutment: rst and sel cross it on Metal3, the buses on Metal4, and every
# n-well keeps 0.62 um (NW.d1) from the photodiodes of this cell and of its
# neighbours. The photodiode is 6.28 x 4.52 um, uncovered but for its contact,
# a fill factor of 28 %.

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------

array set size {
    pixel.XMin      {3    0.5 1}
    pixel.XMsel     {3    0.5 2}
    pixel.XMrst     {0.3  0.6 1}
}

# Sense capacitor, cap_cmim w and l, as large as the upper band holds
array set passive {
    pixel.XCsense   {8.54 3.8}
}

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------

set pixel_pitch  10.0
set pixel_buses  {vrst gnd nwell ctail cdrain}
set wire_w       0.2
set well_space   0.62   ;# n-well to N+ (NW.d1) and to the substrate tie (NW.f1)
set column_gap   0.3    ;# active space between the select units
set well_x2      9.72   ;# right edge of the n-well
set lane_step    0.55   ;# Metal4 lanes right of the photodiode
set plate_y      4.87   ;# bottom of the capacitor's Metal5
set plate_margin 0.13   ;# Metal5 to the cell edge, half the wide-line space
set pd_y1        0.30   ;# bottom of the photodiode
set reset_x      3.7
set reset_y      5.45   ;# bottom of the reset device's active
set guard_x      5.0
set tm1_w        1.64   ;# TopMetal1 width (TM1.a)

# Metal3 wire through the given x, with end caps past the outer vias
proc link {y xs} {
    set xs [lsort -real $xs]
    hwire metal3 $y [expr {[lindex $xs 0] - 0.15}] [expr {[lindex $xs end] + 0.15}] $::wire_w
}

proc pmos_params {w l top} {
    return [list w $w l $l nf 1 topc $top botc [expr {!$top}]]
}

# ------------------------------------------------------------------------------
# Pixel
# ------------------------------------------------------------------------------
# cdrain_end is where the cdrain bus stops below the top edge: 0 in the pixel,
# and a gap in the feedback copy, whose drain is the foot's mirror and must
# not join pixel 0's bus above it.

proc draw_pixel {name cdrain_end} {
    global size passive pin bbox def_corner pixel_pitch pixel_buses wire_w \
        well_space column_gap well_x2 lane_step plate_y plate_margin \
        reset_x reset_y guard_x tm1_w pixel_port bus pd_y1 leaf

    start_cell $name
    lassign $size(pixel.XMsel) sel_w sel_l sel_n
    lassign $size(pixel.XMin)  in_w  in_l
    lassign $size(pixel.XMrst) rst_w rst_l
    set sel_def [unit_def sg13_hv_pmos [pmos_params $sel_w $sel_l 1]]
    set in_def  [unit_def sg13_hv_pmos [pmos_params $in_w $in_l 0]]
    set rst_def [unit_def sg13_hv_nmos [list w $rst_w l $rst_l nf 1 topc 1 botc 0]]

    # input column at the right, select pair above it, one n-well
    lassign [extent $in_def nwell] wx1 wy1 wx2 wy2
    lassign [extent $sel_def nwell] - sy1 - sy2
    set well_top  [expr {$pixel_pitch + $pd_y1 - $well_space}]
    set sel_bot   [expr {$well_top - ($sy2 - $sy1)}]
    set in_bot    [expr {$well_top - $pixel_pitch + $well_space}]
    set in_x      [expr {$well_x2 - $wx2}]
    lassign [extent $sel_def hvpdiff] dx1 - dx2
    set sel2_x    $in_x
    set sel1_x    [expr {$in_x - ($dx2 - $dx1) - $column_gap}]
    set well_x1   [expr {$sel1_x + $wx1}]

    unit_at XMin    $in_def  $in_x   [expr {$in_bot - $wy1}]
    unit_at XMsel_1 $sel_def $sel1_x [expr {$sel_bot - $sy1}]
    unit_at XMsel_2 $sel_def $sel2_x [expr {$sel_bot - $sy1}]
    paint_rect nwell [expr {$in_x + $wx1}] $in_bot $well_x2 $sel_bot
    paint_rect nwell $well_x1 $sel_bot $well_x2 $well_top

    # photodiode, bounded by the n-wells and by the landing of the top plate
    set gate_x1 [expr {$in_x - $in_l / 2}]
    set pd_x1 [expr {$well_x2 - $pixel_pitch + $well_space}]
    set pd_x2 [expr {min($gate_x1 - $tm1_w, $in_x + $wx1 - $well_space)}]
    set pd_y2 [expr {$sel_bot - $well_space}]
    paint_rect ndiode $pd_x1 $pd_y1 $pd_x2 $pd_y2

    # Metal4 lanes, the second kept for the sense landing
    set lane1 [expr {$pd_x2 + 0.18}]
    set sense_x [expr {$lane1 + $lane_step}]
    set k 0
    foreach net $pixel_buses {
        set bus($net) [expr {$lane1 + ($k == 0 ? 0 : $k + 1) * $lane_step}]
        incr k
    }

    # reset device and the guard between it and the n-well
    lassign [extent $rst_def hvndiff] - ry1
    unit_at XMrst $rst_def $reset_x [expr {$reset_y - $ry1}]
    foreach term {D S} {
        lassign $pin(XMrst.$term) x y
        paint_rect metal1 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    }
    set guard_y1 [expr {$reset_y - 0.05}]
    set guard_y2 [expr {$well_top - 0.08}]
    box [fmt [expr {$guard_x - 0.08}]]um [fmt [expr {$guard_y1 + 0.07}]]um \
        [fmt [expr {$guard_x + 0.08}]]um [fmt [expr {$guard_y2 - 0.07}]]um
    sg13g2::hvsubconn_draw

    # n-well tie between the input and the select pair
    set tie_y [expr {$pd_y2 + 0.13}]
    set tie_x1 [expr {$in_x - 0.45}]
    set tie_x2 [expr {$in_x + 0.45}]
    paint_rect hvnsc $tie_x1 [expr {$tie_y - 0.15}] $tie_x2 [expr {$tie_y + 0.15}]
    paint_rect hvnsd [expr {$tie_x1 - 0.07}] [expr {$tie_y - 0.22}] [expr {$tie_x2 + 0.07}] [expr {$tie_y + 0.22}]
    paint_rect metal1 [expr {$tie_x1 - 0.05}] [expr {$tie_y - 0.15}] [expr {$tie_x2 + 0.05}] [expr {$tie_y + 0.15}]
    set x [expr {$tie_x2 - 0.16}]
    via_at via1 $x $tie_y
    pad metal2 $x $tie_y
    via_at via2 $x $tie_y
    via_at via3 $bus(nwell) $tie_y
    hwire metal3 $tie_y [expr {$bus(nwell) - 0.25}] [expr {$x + 0.2}] $wire_w

    # buses
    foreach net $pixel_buses {
        set top [expr {$net eq "cdrain" ? $pixel_pitch - $cdrain_end : $pixel_pitch}]
        vwire metal4 $bus($net) 0 $top 0.3
    }

    # sel, along the top edge over the select gates
    set sel_y [pin_y XMsel_1 G]
    foreach unit {XMsel_1 XMsel_2} {
        lassign $pin($unit.G) x y
        paint_rect metal2 [expr {$x - 0.14}] [expr {$y - 0.145}] [expr {$x + 0.14}] [expr {$y + 0.42}]
        via_at via2 $x $sel_y
    }
    hwire metal3 $sel_y 0 $pixel_pitch $wire_w

    # ctail to the select sources
    set y [expr {$sel_bot + $well_space + 0.74}]
    set xs [list $bus(ctail)]
    foreach unit {XMsel_1 XMsel_2} {
        via_at via2 [pin_x $unit S] $y
        lappend xs [pin_x $unit S]
    }
    via_at via3 $bus(ctail) $y
    link $y $xs

    # shared, select drains down to the input source
    # The input's left terminal, which the kit labels D, is its source, so that
    # the jog stands clear of the n-well tie's via.
    set y [expr {$well_top - $well_space - 0.76}]
    foreach unit {XMsel_1 XMsel_2} { via_at via2 [pin_x $unit D] $y }
    link $y [list [pin_x XMsel_1 D] [pin_x XMsel_2 D]]
    set x [pin_x XMin D]
    vwire metal2 $x [expr {$in_bot + $well_space + $in_w - 0.3}] [expr {$sel_bot + $well_space + 0.3}] $wire_w

    # cdrain
    set y [expr {$in_bot + $well_space + 1.5}]
    via_at via2 [pin_x XMin S] $y
    via_at via3 $bus(cdrain) $y
    link $y [list [pin_x XMin S] $bus(cdrain)]

    # gnd from the guard
    set y [expr {$sel_bot + $well_space + 1.44}]
    paint_rect metal1 [expr {$guard_x - 0.15}] [expr {$y - 0.2}] [expr {$guard_x + 0.15}] [expr {$y + 0.2}]
    via_at via1 $guard_x $y
    pad metal2 $guard_x $y
    via_at via2 $guard_x $y
    via_at via3 $bus(gnd) $y
    link $y [list $guard_x $bus(gnd)]

    # vrst to the reset source, rst above the reset gate
    lassign $pin(XMrst.S) x y
    paint_rect metal2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.41}] [expr {$y + 0.145}]
    via_at via2 $x $y
    via_at via3 $bus(vrst) $y
    link $y [list $x $bus(vrst)]
    lassign $pin(XMrst.G) x y
    set rst_y [expr {$y + 0.23}]
    paint_rect metal2 [expr {$x - 0.19}] [expr {$y - 0.1}] [expr {$x + 0.19}] [expr {$rst_y + 0.15}]
    via_at via2 $x $rst_y
    hwire metal3 $rst_y 0 $pixel_pitch $wire_w

    # sense capacitor over the upper band, bottom plate on the gnd bus
    # The top plate is contacted along a strip at its right end, under the
    # TopMetal1 that comes up from the landing beside the input device.
    lassign $passive(pixel.XCsense) cap_w cap_l
    place XCsense cap_cmim $plate_margin $plate_y \
        [list w $cap_w l $cap_l wmax 60 lmax 60 ccov -20]
    set cap_def [instance list celldef XCsense]
    lassign $def_corner($cap_def) cx cy
    lassign [extent $cap_def mimcapcontact] c1 c2 c3 c4
    set cont_x1 [expr {$plate_margin + $c1 - $cx}]
    set cont_y1 [expr {$plate_y + $c2 - $cy}]
    set cont_x2 [expr {$plate_margin + $c3 - $cx}]
    set cont_y2 [expr {$plate_y + $c4 - $cy}]
    lassign $bbox(XCsense) - - - plate_y2
    for {set y [expr {$plate_y + 1.2}]} {$y < $plate_y2 - 0.8} {set y [expr {$y + 2.4}]} {
        via_at via4 $bus(gnd) $y
    }

    # sense landing: TopVia1 on a Metal5 pad below the plate, stacked down
    # to Metal2
    set land_y [expr {$plate_y - 0.26 - 0.31}]
    paint_rect via5 [expr {$sense_x - 0.31}] [expr {$land_y - 0.31}] [expr {$sense_x + 0.31}] [expr {$land_y + 0.31}]
    paint_rect metal6 $pd_x2 [expr {$land_y - 0.21 - 0.42}] $gate_x1 $cont_y1
    paint_rect metal6 $pd_x2 $cont_y1 [expr {max($gate_x1, $cont_x2)}] $cont_y2
    via_at via4 $sense_x $land_y
    paint_rect metal4 [expr {$sense_x - 0.15}] [expr {$land_y - 0.25}] [expr {$sense_x + 0.15}] [expr {$land_y + 0.25}]
    via_at via3 $sense_x $land_y
    paint_rect metal3 [expr {$sense_x - 0.15}] [expr {$land_y - 0.25}] [expr {$sense_x + 0.15}] [expr {$land_y + 0.25}]
    via_at via2 $sense_x $land_y
    set pixel_port(sense) [list $sense_x $land_y]

    # sense riser on Metal2: input gate at its foot, photodiode contact and
    # the reset drain at its head
    lassign $pin(XMin.G) gx gy
    paint_rect metal2 [expr {$gx - 0.14}] [expr {$gy - 0.4}] [expr {$gx + 0.14}] [expr {$gy + 0.145}]
    via_at via2 $gx $gy
    via_at via2 $sense_x $gy
    link $gy [list $sense_x $gx]
    set head [expr {$pd_y2 + 0.23}]
    vwire metal2 $sense_x [expr {$gy - 0.15}] [expr {$head + 0.1}] $wire_w
    set contact_x [expr {$pd_x2 - 0.22}]
    set contact_y [expr {$pd_y2 - 0.22}]
    paint_rect ndic [expr {$contact_x - 0.08}] [expr {$contact_y - 0.08}] [expr {$contact_x + 0.08}] [expr {$contact_y + 0.08}]
    paint_rect metal1 [expr {$contact_x - 0.13}] [expr {$contact_y - 0.1}] [expr {$sense_x + 0.15}] [expr {$contact_y + 0.1}]
    paint_rect metal1 [expr {$sense_x - 0.15}] [expr {$contact_y - 0.15}] [expr {$sense_x + 0.15}] [expr {$contact_y + 0.15}]
    via_at via1 $sense_x $contact_y
    lassign $pin(XMrst.D) x y
    vwire metal2 $x $head $y $wire_w
    hwire metal2 $head [expr {$x - 0.1}] [expr {$sense_x + 0.1}] $wire_w

    # ports, in the schematic's order
    port_label sense  metal3 $sense_x $land_y
    port_label vrst   metal4 $bus(vrst) 0.2
    port_label rst    metal3 0.1 $rst_y
    port_label sel    metal3 0.1 $sel_y
    port_label ctail  metal4 $bus(ctail) 0.2
    port_label cdrain metal4 $bus(cdrain) 0.2
    port_label nwell  metal4 $bus(nwell) 0.2
    port_label gnd    metal4 $bus(gnd) 0.2
    set pixel_port(rst) $rst_y
    set pixel_port(sel) $sel_y
    select top cell
    set leaf($name.box) [box values]
    save $name
}

draw_pixel pixel 0
draw_pixel pixel_feedback 0.3
