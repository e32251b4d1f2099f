# Output buffer layout

set root [file dirname [file dirname [file normalize [info script]]]]
set gds [file join $root build layout buffer.gds]
file mkdir [file dirname $gds]
source [file join $root layout repairs.tcl]

# Devices, as in xschem/buffer.sch (width per finger)
set follower_width 25.0
set follower_length 1.0
set follower_fingers 8
set source_width 20.0
set source_length 2.0
set source_fingers 2

# Floor plan (um)
set column_gap 0.38
set well_space 2.0
set well_reach 0.87
set tap_height 1.0
set tap_enclosure 0.7
set tap_gap 0.8
set side_tap_offset 0.75
set gate_pad_offset 1.08
set source_top 12.4
set plate_gap 0.7
set track_drop 0.6
set ring_margin 1.2
set ring_width 0.6

# With its gate contacts on one side only, the kit's generator shifts the
# device 0.095 away from them. The gate bar then sits 0.125 past half the
# finger width from the placement point.
set bar_reach 0.125
set bar_half 0.08

proc rect {layer x1 y1 x2 y2} {
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
    paint $layer
}

proc place {cell x y} {
    box values {*}[lmap value [list $x $y $x $y] {format %.3fum $value}]
    getcell $cell child 0 0
}

proc tag {text layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $text c $layer
}

proc stack {x y vias} {
    foreach via $vias {
        rect $via [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
}

proc wire {layer x1 y1 x2 y2 {half 0.15}} {
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# Paint an n-tap strip with its contact row
proc tap {x1 y1 x2 y2} {
    rect hvnsd $x1 $y1 $x2 $y2
    rect hvnsc [expr {$x1 + 0.13}] [expr {$y1 + 0.13}] [expr {$x2 - 0.13}] [expr {$y2 - 0.13}]
}

# Draw one device of each kind
proc device {cell kind settings} {
    load $cell
    box values 0 0 0 0
    sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] $settings]
}

# Gates are contacted on one side and left without vias, so a column can
# leave on Metal2 across the gate bar.
# The follower's drains carry no Metal2 and its sources only a short via at
# the gate end, because full-length Metal2 over the columns adds about 5 fF
# from vo to the columns.
set mos [list guard 0 viagate 0 conn_gates 1 doports 0]
device buffer_follower sg13_hv_pmos [dict merge $mos [list w $follower_width l $follower_length \
    nf $follower_fingers topc 1 botc 0 viadrn 0 viasrc -4]]
device buffer_source sg13_hv_pmos [dict merge $mos [list w $source_width l $source_length \
    nf $source_fingers topc 0 botc 1]]

# Work out the columns of both devices
proc columns {x length fingers} {
    set pitch [expr {$length + $::column_gap}]
    set result {}
    for {set column 0} {$column <= $fingers} {incr column} {
        lappend result [expr {$x + ($column - $fingers / 2.0) * $pitch}]
    }
    return $result
}

set follower_x 0.0
set follower_y 0.0
set follower_columns [columns $follower_x $follower_length $follower_fingers]
set follower_edge [expr {$follower_width / 2.0}]
set follower_bar [expr {$follower_y + $follower_edge + $bar_reach}]
set follower_bottom [expr {$follower_y - $follower_edge - 0.095}]
set side_tap [expr {[lindex $follower_columns end] + $side_tap_offset}]
set follower_right [expr {$side_tap + $tap_height + $tap_enclosure}]
set vo_x [expr {[lindex $follower_columns 0] - $gate_pad_offset}]
set out_tap_low [expr {$follower_bar + $tap_gap}]
set out_tap_high [expr {$out_tap_low + $tap_height}]
set out_bus [expr {($out_tap_low + $out_tap_high) / 2.0}]
set vss_bus [expr {$follower_bottom - 0.6}]

set source_edge [expr {$source_width / 2.0}]
set source_y [expr {$source_top - $source_edge - 0.095}]
set source_left [expr {$follower_right + $well_space}]
set source_side_tap [expr {$source_left + $tap_enclosure}]
set source_x [expr {$source_side_tap + $tap_height + $side_tap_offset + \
    ($source_length + $column_gap) * $source_fingers / 2.0}]
set source_columns [columns $source_x $source_length $source_fingers]
set source_bar [expr {$source_y - $source_edge - $bar_reach}]
set vbp_x [expr {[lindex $source_columns end] + $gate_pad_offset}]
set source_right [expr {$vbp_x + $well_reach}]
set plate_top [expr {$source_bar - $plate_gap}]
set vbp_track [expr {$plate_top - $track_drop}]
set vdd_tap_high [expr {$vbp_track - 0.9}]
set vdd_tap_low [expr {$vdd_tap_high - $tap_height}]

load buffer

# Paint the follower well, on out, and the current source well, on vdd
set follower_well_left [expr {$vo_x - 0.8}]
set follower_well_bottom [expr {$follower_bottom - 0.7}]
set follower_well_top [expr {$out_tap_high + $tap_enclosure}]
rect nwell $follower_well_left $follower_well_bottom $follower_right $follower_well_top
set source_well_bottom [expr {$vdd_tap_low - $tap_enclosure}]
set source_well_top [expr {$source_top + 0.7}]
rect nwell $source_left $source_well_bottom $source_right $source_well_top

# Set the ring around both wells
set inner_left [expr {$follower_well_left - $ring_margin}]
set inner_right [expr {$source_right + $ring_margin}]
set inner_bottom [expr {$follower_well_bottom - $ring_margin}]
set inner_top [expr {$follower_well_top + $ring_margin}]
set outer_left [expr {$inner_left - $ring_width}]
set outer_right [expr {$inner_right + $ring_width}]
set outer_bottom [expr {$inner_bottom - $ring_width}]
set outer_top [expr {$inner_top + $ring_width}]

# Place both devices
place buffer_follower $follower_x $follower_y
place buffer_source $source_x $source_y

# Tie the follower well to out under the out bus and along its right side
set tap_left [expr {[lindex $follower_columns 1] - 0.4}]
set tap_right [expr {$side_tap + $tap_height}]
tap $tap_left $out_tap_low $tap_right $out_tap_high
tap $side_tap $follower_bottom $tap_right $out_tap_high

# Join the follower drains on the vss bus and its sources on the out bus
set column 0
foreach x $follower_columns {
    if {$column % 2} {
        rect m2 [expr {$x - 0.1}] [expr {$follower_bar - 0.4}] [expr {$x + 0.1}] [expr {$out_bus + 0.3}]
    } else {
        rect m1 [expr {$x - 0.15}] $vss_bus [expr {$x + 0.15}] [expr {$follower_bottom + 0.4}]
    }
    incr column
}
wire m1 [lindex $follower_columns 0] $vss_bus [lindex $follower_columns end] $vss_bus 0.2
set out_end [expr {[lindex $source_columns end] + 0.1}]
rect m2 [expr {[lindex $follower_columns 1] - 0.1}] [expr {$out_bus - 0.3}] $out_end [expr {$out_bus + 0.3}]
for {set x [expr {$tap_left + 0.5}]} {$x < $tap_right - 0.4} {set x [expr {$x + 2.0}]} {
    stack $x $out_bus via1
}

# Take the follower gate out to the left end of its bar
rect m1 [expr {$vo_x - 0.3}] [expr {$follower_bar - $bar_half}] [lindex $follower_columns 0] \
    [expr {$follower_bar + $bar_half}]
stack $vo_x $follower_bar {m1 via1}

# Join the current source drains on the out bus
foreach x [list [lindex $source_columns 0] [lindex $source_columns end]] {
    rect m2 [expr {$x - 0.1}] [expr {$source_top - 0.4}] [expr {$x + 0.1}] [expr {$out_bus + 0.3}]
}

# Lay the vdd plate and tap under the vbp track
# The plate is the shield that keeps vbp off the substrate, so it runs on
# under the track to the ring.
set plate_left [expr {$source_left + 0.5}]
rect m1 $plate_left $vdd_tap_low [expr {$inner_right - 0.45}] $plate_top
tap $source_side_tap $vdd_tap_low [expr {$source_right - $tap_enclosure}] $vdd_tap_high
tap $source_side_tap $vdd_tap_low [expr {$source_side_tap + $tap_height}] $source_top

# Drop the current source's own source onto the plate
set x [lindex $source_columns 1]
rect m2 [expr {$x - 0.1}] $vbp_track [expr {$x + 0.1}] [expr {$source_y - $source_edge + 0.5}]
stack $x $vbp_track via1

# Take the current source gate out to the right end of its bar
rect m1 [lindex $source_columns end] [expr {$source_bar - $bar_half}] [expr {$vbp_x + 0.3}] \
    [expr {$source_bar + $bar_half}]
stack $vbp_x $source_bar {m1 via1}

# Place the substrate ring
foreach {x1 y1 x2 y2} [list \
        $outer_left $outer_bottom $outer_right $inner_bottom \
        $outer_left $inner_top $outer_right $outer_top \
        $outer_left $outer_bottom $inner_left $outer_top \
        $inner_right $outer_bottom $outer_right $outer_top] {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.13}] [expr {$y1 + 0.13}] [expr {$x2 - 0.13}] [expr {$y2 - 0.13}]
}

# Drop the vss bus onto the ring
foreach x [list [lindex $follower_columns 0] $follower_x [lindex $follower_columns end]] {
    rect m1 [expr {$x - 0.3}] [expr {$inner_bottom - 0.3}] [expr {$x + 0.3}] $vss_bus
}

# Run each port to the block edge on Metal2
set out_x [expr {($follower_x + [lindex $follower_columns end]) / 2.0}]
wire m2 $out_x $out_bus $out_x $outer_top
tag out m2 [expr {$out_x - 0.3}] [expr {$outer_top - 1.0}] [expr {$out_x + 0.3}] $outer_top
wire m2 $vo_x $follower_bar $vo_x $outer_top
tag vo m2 [expr {$vo_x - 0.3}] [expr {$outer_top - 1.0}] [expr {$vo_x + 0.3}] $outer_top
wire m2 $vbp_x $source_bar $vbp_x $vbp_track
wire m2 $vbp_x $vbp_track $outer_right $vbp_track
tag vbp m2 [expr {$outer_right - 1.0}] [expr {$vbp_track - 0.3}] $outer_right [expr {$vbp_track + 0.3}]
set vdd_x [expr {$source_side_tap + $tap_height + 0.4}]
stack $vdd_x $vbp_track via1
wire m2 $vdd_x $vbp_track $vdd_x $outer_bottom
tag vdd m2 [expr {$vdd_x - 0.3}] $outer_bottom [expr {$vdd_x + 0.3}] [expr {$outer_bottom + 1.0}]
set x [expr {($inner_left + $follower_x) / 2.0}]
tag vss m1 [expr {$x - 1.0}] [expr {$outer_bottom + 0.13}] [expr {$x + 1.0}] [expr {$inner_bottom - 0.13}]

# Write the GDS
select top cell
gds write $gds
puts "wrote $gds"

# Report the cell
set x [expr {$outer_right - $outer_left}]
set y [expr {$outer_top - $outer_bottom}]
puts [format "buffer: %.2f x %.2f um, area %.0f um2" $x $y [expr {$x * $y}]]
quit -noprompt
