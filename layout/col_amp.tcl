# ------------------------------------------------------------------------------
# col_amp.tcl: column foot, and the rows that the foot and bias share
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------
# Each device is drawn as parallel units of one finger: unit w, l and count.
# The product of w and count is the schematic's w.

array set size {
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
}

# Passives: cap_cmim side, resistor segment w, l and segment count (even, so
# both ends of a chain land at its foot)
array set passive {
    col_amp.XCc     28.3
    col_amp.XRz     {0.5 20 2}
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
    # A unit under 0.5 um wide has contact pads below the Metal1 area rule
    # (M1.d), so Metal1 is added above each.
    foreach unit $placed {
        lassign $unit name type w l drain gate source
        if {$w < 0.5} {
            foreach term {D S} {
                lassign $::pin($name.$term) x y
                paint_rect metal1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.3}]
            }
        }
        riser $name G [track_of $gate $y0]
        riser $name D [track_of $drain $sd_y0]
        riser $name S [track_of $source $sd_y0]
    }
    return [list $x [expr {$sd_top + 1.0}]]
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
# The tail cascode stands first, by the foot's left edge and the column, on
# the short ctail tracks.
set y_next [lindex [mos_row [list [list avdd $p_avdd]] $x0 $y_next] 1]
passive_row {{rppd XRz zero stage2} {cap XCc cdrain zero}} $x0 $y_next
finish_cell {ctail cdrain mirror col vbp vbpc vbn vbnc avdd gnd} $jumped
