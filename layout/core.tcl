# ------------------------------------------------------------------------------
# core.tcl: pixel array and drawn core, from the leaf cells
# ------------------------------------------------------------------------------
# Run from the project root by make layout. Cells are written to build/layout.

source layout/common.tcl
foreach leaf_script {pixel col_amp bias} {
    source $root/layout/$leaf_script.tcl
}

# Place a leaf with its own origin at x y
proc place_leaf {name master x y} {
    global leaf
    lassign $leaf($master.box) lx ly
    box [fmt [expr {$x + $lx}]]um [fmt [expr {$y + $ly}]]um \
        [fmt [expr {$x + $lx}]]um [fmt [expr {$y + $ly}]]um
    getcell $master
    identify $name
}

# Label a pixel's sense node on a copy of its Metal3 landing pad
proc sense_label {text x y} {
    lassign $::pixel_port(sense) sx sy
    set x [expr {$x + $sx}]
    set y [expr {$y + $sy}]
    paint_rect metal3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    port_label $text metal3 $x $y
}

# ------------------------------------------------------------------------------
# pixel_array
# ------------------------------------------------------------------------------
# Sixteen rows of three abutted pixels. Each column keeps its own ctail and
# cdrain, and vrst, nwell and gnd are strapped below the array on Metal3.

set array_rows    16
set array_columns 3
set strap_nets    {vrst nwell gnd}

start_cell pixel_array
for {set row 0} {$row < $array_rows} {incr row} {
    for {set column 0} {$column < $array_columns} {incr column} {
        place_leaf pixel_${row}_$column pixel \
            [expr {$column * $pixel_pitch}] [expr {$row * $pixel_pitch}]
    }
}

for {set row 0} {$row < $array_rows} {incr row} {
    for {set column 0} {$column < $array_columns} {incr column} {
        sense_label sense_${row}_$column \
            [expr {$column * $pixel_pitch}] [expr {$row * $pixel_pitch}]
    }
}
foreach line {rst sel} {
    for {set row 0} {$row < $array_rows} {incr row} {
        set y [expr {$row * $pixel_pitch + $pixel_port($line)}]
        hwire metal3 $y 0 0.3 $wire_w
        port_label $line$row metal3 0.15 $y
    }
}
foreach net {ctail cdrain} {
    for {set column 0} {$column < $array_columns} {incr column} {
        set x [expr {$column * $pixel_pitch + $bus($net)}]
        vwire metal4 $x 0 0.4 0.3
        port_label ${net}_$column metal4 $x 0.2
    }
}

set k 0
foreach net $strap_nets {
    set y [expr {-0.8 - $k * 0.7}]
    set xs {}
    for {set column 0} {$column < $array_columns} {incr column} {
        set x [expr {$column * $pixel_pitch + $bus($net)}]
        vwire metal4 $x [expr {$y - 0.15}] 0 0.3
        via_at via3 $x $y
        lappend xs $x
    }
    hwire metal3 $y 0 [expr {[lindex $xs end] + 0.15}] 0.3
    port_label $net metal3 0.15 $y
    incr k
}
save pixel_array

# ------------------------------------------------------------------------------
# core
# ------------------------------------------------------------------------------
# The column stands at the left, bottom up: a dummy pixel, the foot's
# feedback copy, pixels 0 to 15 and a dummy on top. The foot and the bias
# stand beside its foot over one channel holding a track for every net shared
# between them, and the column's buses run straight down to their tracks on
# Metal4 through the dummy below the copy. The copy's cdrain bus stops short of
# pixel 0, so the column's cdrain leaves pixel 0 on Metal5 and drops to its
# track beside the column. The rows of the dummies are strapped to avdd and
# those of the copy to gnd at the column's left.

set shared_ports {vrst ctail cdrain mirror col ibias vbp vbpc vbn vbnc vboot vab vwell avdd gnd}
set leaves {
    foot   col_amp
    bias0  bias
}

start_cell core
set channel_top [channel 0.5 $shared_ports]
set leaf_y [expr {$channel_top + 2.0}]

# column
set column_x 3.5
set avdd_x   1.2
set gnd_x    2.2
set column {dummy_foot pixel feedback pixel_feedback}
for {set row 0} {$row < 16} {incr row} { lappend column pixel$row pixel }
lappend column dummy_top pixel
set slot 0
foreach {name master} $column {
    set y [expr {$leaf_y + $slot * $pixel_pitch}]
    set slot_y($name) $y
    place_leaf $name $master $column_x $y
    incr slot
}

# sense labels first, the core's ports in the schematic's order
for {set row 0} {$row < 16} {incr row} {
    sense_label sense$row $column_x $slot_y(pixel$row)
}
foreach line {rst sel} {
    for {set row 0} {$row < 16} {incr row} {
        set yp [expr {$slot_y(pixel$row) + $pixel_port($line)}]
        hwire metal3 $yp [expr {$column_x - 0.6}] [expr {$column_x + 0.3}] $wire_w
        port_label $line$row metal3 [expr {$column_x - 0.4}] $yp
    }
}

# rows of the dummies and of the copy
foreach {name strap} {dummy_foot avdd dummy_top avdd feedback gnd} {
    set xs [expr {$strap eq "avdd" ? $avdd_x : $gnd_x}]
    foreach line {rst sel} {
        set yp [expr {$slot_y($name) + $pixel_port($line)}]
        hwire metal3 $yp [expr {$xs - 0.15}] [expr {$column_x + 0.3}] $wire_w
        via_at via3 $xs $yp
        lappend strap_top($strap) $yp
    }
}
foreach {strap x} [list avdd $avdd_x gnd $gnd_x] {
    set yc [track_of $strap 0.5]
    set top [lindex [lsort -real $strap_top($strap)] end]
    vwire metal4 $x [expr {$yc - 0.15}] [expr {$top + 0.15}] 0.3
    via_at via3 $x $yc
}

# buses down to the channel
foreach net $pixel_buses {
    set x  [expr {$column_x + $bus($net)}]
    set yc [track_of [dict get {vrst vrst gnd gnd nwell vwell ctail ctail cdrain mirror} $net] 0.5]
    vwire metal4 $x [expr {$yc - 0.15}] [expr {$leaf_y + 0.3}] 0.3
    via_at via3 $x $yc
}

# cdrain from pixel 0, over the copy's bus gap
set yj [expr {$slot_y(pixel0) + 0.3}]
set xb [expr {$column_x + $bus(cdrain)}]
set xd [expr {$column_x + $pixel_pitch + 0.8}]
via_at via4 $xb $yj
via_at via4 $xd $yj
hwire metal5 $yj [expr {$xb - 0.15}] [expr {$xd + 0.15}] 0.3
set yc [track_of cdrain 0.5]
vwire metal4 $xd [expr {$yc - 0.15}] [expr {$yj + 0.15}] 0.3
via_at via3 $xd $yc

# foot and bias
set x [expr {$column_x + $pixel_pitch + 2.0}]
foreach {name master} $leaves {
    set ports $leaf($master.ports)
    set x [expr {$x + [llength $ports] * $jumper_dx + 1.5}]
    place_leaf $name $master $x $leaf_y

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

set core_ports [lsearch -all -inline -not $shared_ports mirror]
draw_tracks 0 $core_ports
port_labels {vrst ctail cdrain col} 0.15
sense_label fb $column_x $slot_y(feedback)
port_labels {ibias vbp vbpc vbn vbnc vboot vab vwell avdd gnd} 0.15
save core

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

writeall force
file mkdir gds
foreach name {pixel pixel_array col_amp bias core} {
    load $name
    gds write gds/$name.gds
}
quit -noprompt
