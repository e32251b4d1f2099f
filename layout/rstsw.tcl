# Reset switch layout

set root [file dirname [file dirname [file normalize [info script]]]]
set gds [file join $root build layout rstsw.gds]
file mkdir [file dirname $gds]
source [file join $root layout repairs.tcl]

# Devices, as in xschem/rstsw.sch
set width 0.5
set piece_length 192.8
set filter_pieces 16
set delay_pieces 8
set cap_side 58.0
set gate_length 0.45

# Floor plan (um), from the inner corner of the substrate ring
set inner_right 203.5
set inner_top 90.2
set ring_width 0.6
set ring_margin 1.5
set piece_pitch 1.0
set delay_y 2.0
set filter_y 12.0
set cap_gap 4.0
set plate_bottom 29.5
set finger_pitch 0.83
set switch_left 140.0
set switch_bottom 81.0
set pair_gap 4.0
set well_gap 1.5
set well_margin 1.0
set tap_width 1.0
set tap_space 0.6
set cluster_x 184.0
set clamp_spacing 8.0
set clamp_bottom 55.0
set bypass_bottom 37.5

# Gate bars under the diffusion, contacts beside the device
set bar_low 0.75
set bar_high 0.35
set pad_offset 1.0
set side_pad 0.8
set tie_low 1.45
set in_contact 0.7

# The in channel: via row, bar and shields on Metal3 over a Metal2 plane
set via_row 86.0
set bar_bottom 86.9
set bar_top 87.4
set shield_space 0.6
set shield_width 0.5
set lower_shield 84.9
set plane_bottom 86.6
set in_x 159.2
set vo_x 136.5

# Buses and lines to the right edge
set rstb_y 78.0
set rst_y 76.0
set vo_y 70.0
set quiet_y 73.0
set vss_y 58.5
set vret_y 53.7
set pd_y 52.7
set pdb_y 51.7
set drain_y 43.5
set vdd_y 38.0
set bypass_y 34.0

# Risers at the right end of the resistor rows
set bypass_x 196.3
set quiet_x 197.3
set vdd_x 198.3
set rstb_x 199.3

# The kit's generator puts each end contact 0.28 past the body and ends the
# poly 0.15 past the contact. pSD, nSD and EXTBlock reach 0.18 beyond the poly.
set contact_reach 0.28
set poly_end 0.15
set implant 0.18

proc rect {layer x1 y1 x2 y2} {
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
    paint $layer
}

proc place {cell x y {orient 0}} {
    box values {*}[lmap value [list $x $y $x $y] {format %.3fum $value}]
    getcell $cell $orient child 0 0
}

proc tag {text layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $text c $layer
}

proc stack {x y vias {half 0.3}} {
    foreach via $vias {
        rect $via [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc hwire {layer x1 x2 y} {
    rect $layer [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.15}] \
        [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.15}]
}

proc vwire {layer x y1 y2} {
    rect $layer [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.15}] \
        [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.15}]
}

# Draw one device of each kind
proc device {cell kind settings} {
    load $cell
    box values 0 0 0 0
    sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] $settings]
}

# Place a transistor by the lower left corner of its diffusion
# It returns the contact columns, the finger centres and the diffusion box.
proc transistor {cell left bottom fingers finger_width} {
    global finger_pitch
    set span [expr {$fingers * $finger_pitch}]
    set x [expr {$left + $span / 2.0 + 0.15}]
    place $cell $x [expr {$bottom + $finger_width / 2.0}]
    set columns {}
    for {set index 0} {$index <= $fingers} {incr index} {
        lappend columns [expr {$x + ($index - $fingers / 2.0) * $finger_pitch}]
    }
    set centres {}
    for {set index 0} {$index < $fingers} {incr index} {
        lappend centres [expr {$x + ($index + 0.5 - $fingers / 2.0) * $finger_pitch}]
    }
    list $columns $centres [list $left $bottom [expr {$left + $span + 0.3}] [expr {$bottom + $finger_width}]]
}

# Join the fingers under the diffusion and contact the bar at pad_x
proc gate_bar {centres bottom pad_x} {
    global bar_low bar_high gate_length
    set half [expr {$gate_length / 2.0}]
    foreach x $centres {
        rect poly [expr {$x - $half}] [expr {$bottom - $bar_low}] [expr {$x + $half}] [expr {$bottom - 0.1}]
    }
    set low [expr {min([lindex $centres 0] - $half, $pad_x - 0.2)}]
    set high [expr {max([lindex $centres end] + $half, $pad_x + 0.2)}]
    rect poly $low [expr {$bottom - $bar_low}] $high [expr {$bottom - $bar_high}]
    set y [expr {$bottom - ($bar_low + $bar_high) / 2.0}]
    rect pc [expr {$pad_x - 0.1}] [expr {$y - 0.1}] [expr {$pad_x + 0.1}] [expr {$y + 0.1}]
    rect m1 [expr {$pad_x - 0.15}] [expr {$y - 0.15}] [expr {$pad_x + 0.15}] [expr {$y + 0.15}]
    return $y
}

proc strip {x from to} {
    rect m1 [expr {$x - 0.13}] [expr {min($from, $to)}] [expr {$x + 0.13}] [expr {max($from, $to)}]
}

proc tap {diffusion contact x1 y1 x2 y2} {
    rect $diffusion $x1 $y1 $x2 $y2
    set middle [expr {($x1 + $x2) / 2.0}]
    rect $contact [expr {$middle - 0.17}] [expr {$y1 + 0.13}] [expr {$middle + 0.17}] [expr {$y2 - 0.13}]
}

# Cut the contacts of the given columns back to the top of the diffusion
# The contact metal beside each gate finger couples about 20 aF/um from
# rst or rstb onto in, so the in strips are contacted over their top end only
# and the silicided diffusion carries the current along the rest.
proc trim_contacts {cell diffusion contact fingers finger_width columns} {
    global finger_pitch in_contact
    load $cell
    set bottom [expr {-$finger_width / 2.0 - 0.05}]
    set top [expr {$finger_width / 2.0 - $in_contact}]
    foreach index $columns {
        set x [expr {($index - $fingers / 2.0) * $finger_pitch}]
        rect $contact [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] $top
        erase $contact
        erase m1
        rect $diffusion [expr {$x - 0.15}] [expr {$bottom + 0.05}] [expr {$x + 0.15}] $top
    }
}

set resistor [list w $width bar 0 guard 0 vias 0 doports 0]
device rstsw_rhigh rhigh [dict merge $resistor [list l $piece_length]]
device rstsw_cmim cap_cmim [list w $cap_side l $cap_side doports 0]
set mos [list l $gate_length guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 \
    doports 0 conn_gates 0]
foreach {cell kind fingers finger_width} {
    rstsw_switch_p sg13_hv_pmos 12 4.0
    rstsw_dummy_p sg13_hv_pmos 6 4.0
    rstsw_switch_n sg13_hv_nmos 4 3.0
    rstsw_dummy_n sg13_hv_nmos 2 3.0
    rstsw_clamp_p sg13_hv_pmos 1 2.0
    rstsw_clamp_n sg13_hv_nmos 1 1.0
    rstsw_bypass sg13_hv_pmos 2 5.0
} {
    device $cell $kind [dict merge $mos [list w $finger_width nf $fingers]]
    set size($cell) [list $fingers $finger_width]
}

# Trim the in contacts, the odd columns of a switch and all of a dummy
foreach {cell diffusion contact} {
    rstsw_switch_p hvpdiff hvpdc
    rstsw_dummy_p hvpdiff hvpdc
    rstsw_switch_n hvndiff hvndc
    rstsw_dummy_n hvndiff hvndc
} {
    lassign $size($cell) fingers finger_width
    set columns {}
    for {set index 0} {$index <= $fingers} {incr index} {
        if {[string match *dummy* $cell] || $index % 2} {
            lappend columns $index
        }
    }
    trim_contacts $cell $diffusion $contact $fingers $finger_width $columns
}

load rstsw
set markers {}
set pin_right [expr {$inner_right + $ring_width - 0.15}]
set edge [expr {$inner_top + $ring_width}]

# Place the resistor rows, delay below and filter above
# Links alternate between the left and right ends, so each chain starts and
# ends on the right, next to the risers.
set piece_contact [expr {$piece_length / 2.0 + $contact_reach}]
set piece_poly [expr {$piece_contact + $poly_end}]
set reach [expr {$piece_poly + $implant}]
set row_x [expr {$ring_margin + $reach}]
set left_end [expr {$row_x - $piece_contact}]
set right_end [expr {$row_x + $piece_contact}]
foreach {chain first pieces} [list delay $delay_y $delay_pieces filter $filter_y $filter_pieces] {
    for {set index 0} {$index < $pieces} {incr index} {
        place rstsw_rhigh $row_x [expr {$first + $index * $piece_pitch}] 90
    }
    set last [expr {$first + ($pieces - 1) * $piece_pitch}]
    set across [expr {$width / 2.0 + $implant}]
    lappend markers {*}[resistor_marks rhigh [expr {$row_x - $reach}] [expr {$first - $across}] \
        [expr {$row_x + $reach}] [expr {$last + $across}]]
    for {set index 0} {$index < $pieces - 1} {incr index} {
        set x [expr {$index % 2 ? $right_end : $left_end}]
        set y [expr {$first + $index * $piece_pitch}]
        tag ${chain}_[expr {$index + 1}] m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + $piece_pitch + 0.15}]
    }
}
set delay_top [expr {$delay_y + ($delay_pieces - 1) * $piece_pitch}]
set filter_top [expr {$filter_y + ($filter_pieces - 1) * $piece_pitch}]

# Bring the chain ends out to the risers
hwire m1 $right_end $rstb_x $delay_y
stack $rstb_x $delay_y {via1 via2 via3}
hwire m1 $right_end $bypass_x $delay_top
stack $bypass_x $delay_top via1 0.15
hwire m1 $right_end $vdd_x $filter_y
stack $vdd_x $filter_y via1 0.15
hwire m1 $right_end $quiet_x $filter_top
stack $quiet_x $filter_top {via1 via2 via3}
vwire m4 $rstb_x $delay_y $rstb_y
vwire m2 $bypass_x $delay_top $bypass_y
tag bypass_gate m2 [expr {$bypass_x - 0.15}] [expr {$delay_top + 1.0}] \
    [expr {$bypass_x + 0.15}] [expr {$delay_top + 2.0}]
vwire m2 $vdd_x $filter_y $vdd_y
vwire m4 $quiet_x $filter_top $quiet_y

# Place the two MIMs on one Metal5 plate
set cap_half [expr {$cap_side / 2.0 + 0.6}]
set cap_pitch [expr {$cap_side + $cap_gap}]
set cap_y [expr {$plate_bottom + $cap_half}]
set cap_left [expr {$ring_margin + $cap_half}]
set cap_right [expr {$cap_left + $cap_pitch}]
place rstsw_cmim $cap_left $cap_y
place rstsw_cmim $cap_right $cap_y
set plate_right [expr {$cap_right + $cap_half}]
set plate_top [expr {$plate_bottom + 2 * $cap_half}]
rect m5 -$ring_width $plate_bottom $plate_right $plate_top

# Tie the plate down to the ring at the left edge
for {set y [expr {$plate_bottom + 2.0}]} {$y < $plate_top - 1.0} {set y [expr {$y + 8.0}]} {
    stack [expr {-$ring_width / 2.0}] $y {via1 via2 via3 via4} 0.25
}

# Join the top plates and carry vdd_quiet across on TopMetal1
set contact_half [expr {$cap_side / 2.0 - 0.2}]
rect m6 [expr {$cap_left + $contact_half - 1.0}] [expr {$cap_y - 2.0}] \
    [expr {$cap_right - $contact_half + 1.0}] [expr {$cap_y + 2.0}]
rect m6 [expr {$cap_right + $contact_half - 10.0}] [expr {$quiet_y - 1.1}] \
    [expr {$quiet_x + 1.2}] [expr {$quiet_y + 1.1}]
stack $quiet_x $quiet_y {via4 via5} 0.6

# Place the switches and their dummies in one row
# The p switch stands 3 um inside its well, to leave room for a tap on the left.
lassign [transistor rstsw_dummy_n $switch_left $switch_bottom {*}$size(rstsw_dummy_n)] dummy_n_columns dummy_n_fingers dummy_n_box
set switch_n_left [expr {[lindex $dummy_n_box 2] + $pair_gap}]
lassign [transistor rstsw_switch_n $switch_n_left $switch_bottom {*}$size(rstsw_switch_n)] switch_n_columns switch_n_fingers switch_n_box
set well_left [expr {[lindex $switch_n_box 2] + $well_gap}]
set switch_p_left [expr {$well_left + 3.0}]
lassign [transistor rstsw_switch_p $switch_p_left $switch_bottom {*}$size(rstsw_switch_p)] switch_p_columns switch_p_fingers switch_p_box
set dummy_p_left [expr {[lindex $switch_p_box 2] + $pair_gap}]
lassign [transistor rstsw_dummy_p $dummy_p_left $switch_bottom {*}$size(rstsw_dummy_p)] dummy_p_columns dummy_p_fingers dummy_p_box
set switch_p_top [lindex $switch_p_box 3]
set switch_n_top [lindex $switch_n_box 3]

# Draw the well of the p switch and its dummy, tapped at both ends
# The left tap is reached only through the well, because vo and the in
# channel close it in. It keeps the switch within 20 um of a tie (LU.a).
set quiet_tap_left [expr {[lindex $dummy_p_box 2] + $well_margin}]
set quiet_tap_x [expr {$quiet_tap_left + $tap_width / 2.0}]
rect nwell $well_left [expr {$switch_bottom - $well_margin}] \
    [expr {$quiet_tap_left + $tap_width + $well_margin}] [expr {$switch_p_top + $well_margin}]
tap hvnsd hvnsc $quiet_tap_left $switch_bottom [expr {$quiet_tap_left + $tap_width}] $switch_p_top
tap hvnsd hvnsc [expr {$well_left + 0.7}] $switch_bottom [expr {$well_left + 0.7 + $tap_width}] $switch_p_top

# Tap the substrate left of the n dummy
set vss_tap_x [expr {$switch_left - $tap_space - $tap_width / 2.0}]
tap hvpsd hvpsc [expr {$vss_tap_x - 0.5}] $switch_bottom [expr {$vss_tap_x + 0.5}] $switch_n_top

# Contact the gate bars in the gap between each switch and its dummy
# Each pair has its contacts 2 um apart and its buses 2 um apart, so rst and
# rstb reach a switch and its dummy over the same track length.
set pad_rstb_n [expr {[lindex $dummy_n_box 2] + $pad_offset}]
set pad_rst_n [expr {$switch_n_left - $pad_offset}]
set pad_rstb_p [expr {[lindex $switch_p_box 2] + $pad_offset}]
set pad_rst_p [expr {$dummy_p_left - $pad_offset}]
set pad_y [gate_bar $dummy_n_fingers $switch_bottom $pad_rstb_n]
gate_bar $switch_n_fingers $switch_bottom $pad_rst_n
gate_bar $switch_p_fingers $switch_bottom $pad_rstb_p
gate_bar $dummy_p_fingers $switch_bottom $pad_rst_p

# Drop the gates to the rst and rstb buses
foreach {x y} [list $pad_rstb_n $rstb_y $pad_rst_n $rst_y $pad_rstb_p $rstb_y $pad_rst_p $rst_y] {
    vwire m1 $x $pad_y $y
    stack $x $y via1 0.15
}
hwire m2 $pad_rstb_n $pin_right $rstb_y
hwire m2 $pad_rst_n $pin_right $rst_y
stack $rstb_x $rstb_y {via2 via3}

# Sort the strips into in (up) and vo (down)
set in_columns $dummy_n_columns
set vo_columns {}
foreach columns [list $switch_n_columns $switch_p_columns] {
    for {set index 0} {$index < [llength $columns]} {incr index} {
        if {$index % 2} {
            lappend in_columns [lindex $columns $index]
        } else {
            lappend vo_columns [lindex $columns $index]
        }
    }
}
lappend in_columns {*}$dummy_p_columns

# Collect vo under the switches and run it out to its pin and the clamps
set vo_bar [expr {$switch_bottom - ($tie_low - 0.15)}]
foreach x $vo_columns {
    strip $x [expr {$switch_bottom + 0.2}] [expr {$vo_bar - 0.15}]
}
hwire m1 [lindex $vo_columns 0] [lindex $vo_columns end] $vo_bar
set vo_start [lindex $vo_columns 0]
stack $vo_start $vo_bar via1 0.15
hwire m2 $vo_x $vo_start $vo_bar
vwire m2 $vo_x $vo_bar [expr {$edge - 0.15}]
tag vo m2 [expr {$vo_x - 0.15}] $inner_top [expr {$vo_x + 0.15}] $edge
set vo_drop [expr {([lindex $switch_n_box 2] + $well_left) / 2.0}]
vwire m1 $vo_drop $vo_bar $vo_y
stack $vo_drop $vo_y via1 0.15

# Raise every in strip to the via row
foreach x $in_columns {
    set top [expr {$x < $switch_p_left ? $switch_n_top : $switch_p_top}]
    strip $x [expr {$top - 0.2}] [expr {$via_row + 0.25}]
    foreach via {via1 via2} {
        rect $via [expr {$x - 0.15}] [expr {$via_row - 0.25}] [expr {$x + 0.15}] [expr {$via_row + 0.25}]
    }
    rect m3 [expr {$x - 0.15}] $via_row [expr {$x + 0.15}] $bar_bottom
}

# Draw the in bar and its pin
set in_left [expr {[lindex $in_columns 0] - 0.25}]
set in_right [expr {[lindex $in_columns end] + 0.25}]
rect m3 $in_left $bar_bottom $in_right $bar_top
rect m3 [expr {$in_x - 0.25}] $bar_top [expr {$in_x + 0.25}] $edge
tag in m3 [expr {$in_x - 0.25}] [expr {$edge - 0.5}] [expr {$in_x + 0.25}] $edge

# Shield the channel on Metal3 and lay the Metal2 plane under it
set wall_left [expr {$in_left - $shield_space - $shield_width}]
set wall_right [expr {$in_right + $shield_space + $shield_width}]
set upper_shield [expr {$bar_top + $shield_space}]
set upper_top [expr {$upper_shield + $shield_width}]
set stub_gap [expr {0.25 + $shield_space}]
rect m3 $wall_left $lower_shield $wall_right [expr {$lower_shield + $shield_width}]
rect m3 $wall_left $lower_shield [expr {$wall_left + $shield_width}] $upper_top
rect m3 [expr {$wall_right - $shield_width}] $lower_shield $wall_right $upper_top
rect m3 $wall_left $upper_shield [expr {$in_x - $stub_gap}] $upper_top
rect m3 [expr {$in_x + $stub_gap}] $upper_shield $wall_right $upper_top
rect m3 [expr {$in_x - $stub_gap - $shield_width}] $upper_shield [expr {$in_x - $stub_gap}] $edge
rect m3 [expr {$in_x + $stub_gap}] $upper_shield [expr {$in_x + $stub_gap + $shield_width}] $edge
set plane_left [expr {$vss_tap_x - 0.4}]
rect m2 $plane_left $plane_bottom $wall_right $edge
for {set x [expr {$wall_left + 0.5}]} {$x < $wall_right - 0.4} {set x [expr {$x + 2.0}]} {
    if {abs($x - $in_x) > $stub_gap + $shield_width} {
        stack $x [expr {$upper_shield + $shield_width / 2.0}] via2 0.15
    }
    stack $x [expr {$inner_top + $ring_width / 2.0}] via1 0.15
}
foreach x [list [expr {$in_x - $stub_gap - $shield_width / 2.0}] [expr {$in_x + $stub_gap + $shield_width / 2.0}]] {
    stack $x [expr {$edge - 1.0}] via2 0.15
}

# Tie the n switches' substrate tap to the plane
vwire m1 $vss_tap_x [expr {$switch_n_top - 0.3}] [expr {$plane_bottom + 0.5}]
stack $vss_tap_x [expr {$plane_bottom + 0.5}] via1 0.15

# Run the quiet well tap down to TopMetal1
set quiet_bottom [expr {$switch_bottom + 0.2}]
vwire m1 $quiet_tap_x $quiet_bottom $quiet_y
stack $quiet_tap_x $quiet_y {via1 via2 via3 via4 via5} 0.6

# Place the power-down clamps, n left and p right
set single_half [expr {$finger_pitch / 2.0 + 0.15}]
set clamp_n_left [expr {$cluster_x - $clamp_spacing - $single_half}]
set clamp_p_left [expr {$cluster_x - $single_half}]
lassign [transistor rstsw_clamp_n $clamp_n_left $clamp_bottom {*}$size(rstsw_clamp_n)] clamp_n_columns clamp_n_fingers clamp_n_box
lassign [transistor rstsw_clamp_p $clamp_p_left $clamp_bottom {*}$size(rstsw_clamp_p)] clamp_p_columns clamp_p_fingers clamp_p_box
set pad_pd [expr {[lindex $clamp_n_box 2] + $side_pad}]
set pad_pdb [expr {[lindex $clamp_p_box 2] + $side_pad}]
set clamp_pad_y [gate_bar $clamp_n_fingers $clamp_bottom $pad_pd]
gate_bar $clamp_p_fingers $clamp_bottom $pad_pdb
foreach {columns box} [list $clamp_n_columns $clamp_n_box $clamp_p_columns $clamp_p_box] {
    lassign $columns vo_column vret_column
    strip $vo_column [expr {[lindex $box 3] - 0.2}] [expr {$vo_y + 0.15}]
    stack $vo_column $vo_y via1 0.15
    strip $vret_column [expr {$clamp_bottom + 0.2}] [expr {$vret_y - 0.15}]
    stack $vret_column $vret_y via1 0.15
}
hwire m2 $vo_drop [lindex $clamp_p_columns 0] $vo_y
hwire m2 [lindex $clamp_n_columns 1] $pin_right $vret_y
foreach {x y} [list $pad_pd $pd_y $pad_pdb $pdb_y] {
    vwire m1 $x $clamp_pad_y $y
    stack $x $y via1 0.15
    hwire m2 $x $pin_right $y
}

# Draw the well of the p clamp, tapped on the right
set tap_left [expr {$cluster_x + 2.0}]
set tap_x [expr {$tap_left + $tap_width / 2.0}]
set tap_right [expr {$tap_left + $tap_width + 0.62}]
set clamp_p_top [lindex $clamp_p_box 3]
rect nwell [expr {$clamp_p_left - 1.2}] [expr {$clamp_bottom - $well_margin}] \
    $tap_right [expr {$clamp_p_top + $well_margin}]
tap hvnsd hvnsc $tap_left $clamp_bottom [expr {$tap_left + $tap_width}] $clamp_p_top

# Tap the substrate beside the n clamp and tie it to the ring on the right
set clamp_vss_x [expr {$clamp_n_left - $tap_space - $tap_width / 2.0}]
set clamp_n_top [lindex $clamp_n_box 3]
tap hvpsd hvpsc [expr {$clamp_vss_x - 0.5}] $clamp_bottom [expr {$clamp_vss_x + 0.5}] $clamp_n_top
vwire m1 $clamp_vss_x [expr {$clamp_n_top - 0.3}] $vss_y
stack $clamp_vss_x $vss_y via1 0.15
hwire m2 $clamp_vss_x [expr {$inner_right + $ring_width / 2.0}] $vss_y
stack [expr {$inner_right + $ring_width / 2.0}] $vss_y via1 0.15

# Place the bypass in its own well
set bypass_left [expr {$cluster_x - $finger_pitch - 0.15}]
lassign [transistor rstsw_bypass $bypass_left $bypass_bottom {*}$size(rstsw_bypass)] bypass_columns bypass_fingers bypass_box
set pad_bypass [expr {$bypass_left - $side_pad}]
set bypass_pad_y [gate_bar $bypass_fingers $bypass_bottom $pad_bypass]
vwire m1 $pad_bypass $bypass_pad_y $bypass_y
stack $pad_bypass $bypass_y via1 0.15
hwire m2 $pad_bypass $bypass_x $bypass_y
set bypass_top [lindex $bypass_box 3]
rect nwell [expr {$bypass_left - 1.2}] [expr {$bypass_bottom - $well_margin}] \
    $tap_right [expr {$bypass_top + $well_margin}]
tap hvnsd hvnsc $tap_left $bypass_bottom [expr {$tap_left + $tap_width}] $bypass_top

# Join the sources and the tap to vdd and the drain to vdd_quiet
set source_bar [expr {$bypass_bottom - ($tie_low - 0.15)}]
lassign $bypass_columns source_left drain source_right
foreach x [list $source_left $source_right] {
    strip $x [expr {$bypass_bottom + 0.2}] [expr {$source_bar - 0.15}]
}
hwire m1 $source_left $tap_x $source_bar
vwire m1 $tap_x $source_bar [expr {$bypass_bottom + 0.3}]
stack $tap_x $vdd_y via1 0.15
hwire m2 $tap_x $pin_right $vdd_y
strip $drain [expr {$bypass_top - 0.2}] [expr {$drain_y + 0.15}]
stack $drain $drain_y via1 0.15
hwire m2 $drain $pin_right $drain_y
stack $quiet_x $drain_y {via2 via3}

# Tie the clamp well to the bypass well tap
vwire m1 $tap_x [expr {$bypass_top - 0.3}] [expr {$clamp_bottom + 0.3}]

# Surround everything with the substrate ring
set outer_left -$ring_width
set outer_bottom -$ring_width
set outer_right [expr {$inner_right + $ring_width}]
set outer_top [expr {$inner_top + $ring_width}]
foreach {x1 y1 x2 y2} [list \
        $outer_left $outer_bottom $outer_right 0 \
        $outer_left $inner_top $outer_right $outer_top \
        $outer_left $outer_bottom 0 $outer_top \
        $inner_right $outer_bottom $outer_right $outer_top] {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.13}] [expr {$y1 + 0.13}] [expr {$x2 - 0.13}] [expr {$y2 - 0.13}]
    rect m1 $x1 $y1 $x2 $y2
}
tag vss m1 [expr {$row_x - 1.0}] $outer_bottom [expr {$row_x + 1.0}] 0

# Label the pins on the right edge
foreach {name y} [list rstb $rstb_y rst $rst_y vret $vret_y pd $pd_y pdb $pdb_y \
        vdd_quiet $drain_y vdd $vdd_y] {
    tag $name m2 [expr {$outer_right - 1.0}] [expr {$y - 0.15}] $outer_right [expr {$y + 0.15}]
}

# Write the GDS with the implants that Magic leaves out
select top cell
gds write $gds
gds_append $gds rstsw $markers
puts "wrote $gds"

# Report the cell
set x [expr {$outer_right - $outer_left}]
set y [expr {$outer_top - $outer_bottom}]
puts [format "rstsw: %.2f x %.2f um, area %.0f um2" $x $y [expr {$x * $y}]]
quit -noprompt
