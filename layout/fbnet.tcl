# Feedback network layout

set root [file dirname [file dirname [file normalize [info script]]]]
set gds [file join $root build layout fbnet.gds]
file mkdir [file dirname $gds]
source [file join $root layout repairs.tcl]

# Devices, as in xschem/fbnet.sch
set width 0.5
set piece_length 59.7
set unit_length 18.19
set cap_side 18.2
set switch_length 0.45
set line_switch_width 1.0
set series_switch_width 0.5
set tie_switch_width 0.5
set divider_finger_width 10.0
set divider_fingers 4

# Wells from in to vo: name, pieces and trim bit
set wells {ws4 32 4 ws3 16 3 ws2 8 2 ws1 4 1 ws0 2 0}
for {set segment 1} {$segment <= 8} {incr segment} {
    lappend wells w$segment 4 {}
}

# Floor plan (um)
set piece_pitch 1.0
set strip_space 1.7
set well_margin 1.0
set well_space 1.9
set well_half 31.05
set strip_half 28.65
set switch_offset 2.3
set switch_reach 4.8
set series_switch_y 32.8
set series_reach 0.9
set series_wire_y 34.6
set line_switch_y 36.1
set divider_switch_y -38.6
set tie_switch_y -32.8
set tie_offset 0.5
set trim_top 38.3
set trim_bottom -45.0
set divider_top -47.1
set trim_offset 0.8
set finger_pitch 0.83
set cap_offset 7.9
set ring_margin 1.5
set ring_width 0.6

# The kit's generator puts each end contact 0.28 past the body and ends the
# poly 0.15 past the contact. pSD, nSD and EXTBlock reach 0.18 beyond the poly.
set contact_reach 0.28
set poly_end 0.15
set implant 0.18

proc rect {layer x1 y1 x2 y2} {
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
    paint $layer
}

proc place {cell x y} {
    box values {*}[lmap value [list $x $y $x $y] {format %.3fum $value}]
    getcell $cell child 0 0
}

proc strap {x1 x2 y} {
    rect m1 [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.15}] \
        [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.15}]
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

# Drop a Metal2 wire onto a Metal1 link, landing beside it
proc drop {x from link} {
    set landing [expr {$link + ($from > $link ? 0.7 : -0.7)}]
    rect m2 [expr {$x - 0.15}] [expr {min($from, $landing) - 0.15}] \
        [expr {$x + 0.15}] [expr {max($from, $landing) + 0.15}]
    stack $x $landing via1
    rect m1 [expr {$x - 0.15}] [expr {min($link, $landing) - 0.15}] \
        [expr {$x + 0.15}] [expr {max($link, $landing) + 0.15}]
}

# Join a section's end piece to a series switch beside it, and the switch's
# other side to a line node on Metal2 above. The switch sits right of the
# piece at the section's start (side 1) and left of it at its end (side -1).
proc series {piece side node} {
    global series_switch_y series_reach series_wire_y piece_contact finger_pitch
    set y $series_switch_y
    set x [expr {$piece + $side * $series_reach}]
    place fbnet_series_switch $x $y
    set contact [expr {$finger_pitch / 2.0}]
    rect m1 [expr {$piece - 0.15}] [expr {$piece_contact - 0.15}] [expr {$piece + 0.15}] [expr {$y + 0.085}]
    rect m1 [expr {min($piece - 0.15, $x - $side * 0.265)}] [expr {$y - 0.275}] \
        [expr {max($piece + 0.15, $x - $side * 0.265)}] [expr {$y + 0.085}]
    set column [expr {$x - $side * $contact}]
    rect m2 [expr {$column - 0.1}] [expr {$y - 0.615}] [expr {$column + 0.1}] [expr {$y + 0.125}]
    set column [expr {$x + $side * $contact}]
    rect m2 [expr {$column - 0.1}] [expr {$y - 0.315}] [expr {$column + 0.1}] [expr {$series_wire_y + 0.15}]
    rect m2 [expr {min($column, $node) - 0.15}] [expr {$series_wire_y - 0.15}] \
        [expr {max($column, $node) + 0.15}] [expr {$series_wire_y + 0.15}]
    rect m1 [expr {$x - 0.15}] [expr {$y + 0.3}] [expr {$x + 0.15}] [expr {$y + 1.2}]
    return $x
}

proc piece_x {index} {
    lindex $::piece_xs $index
}

proc unit_x {index} {
    global piece_xs piece_pitch
    if {$index == 0} {
        return [expr {[lindex $piece_xs 0] - $piece_pitch}]
    } elseif {$index > [llength $piece_xs]} {
        return [expr {[lindex $piece_xs end] + $piece_pitch}]
    }
    lindex $piece_xs [expr {$index - 1}]
}

# Group centres one pitch apart into runs, each given as its two end centres
proc runs {centres} {
    global piece_pitch
    set result {}
    set low [lindex $centres 0]
    set high $low
    foreach x [lrange $centres 1 end] {
        if {$x - $high > $piece_pitch + 0.01} {
            lappend result $low $high
            set low $x
        }
        set high $x
    }
    lappend result $low $high
}

# Draw one device of each kind
proc device {cell kind settings} {
    load $cell
    box values 0 0 0 0
    sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] $settings]
}

set resistor [list w $width bar 0 guard 0 vias 0 doports 0]
device fbnet_rhigh rhigh [dict merge $resistor [list l $piece_length]]
device fbnet_rppd rppd [dict merge $resistor [list l $unit_length]]
device fbnet_cmim cap_cmim [list w $cap_side l $cap_side doports 0]

# Gates are contacted on top only and left without vias, so each gate
# reaches its trim line on Metal1 above the device.
set switch [list l $switch_length guard 0 topc 1 botc 0 viagate 0 doports 0]
device fbnet_line_switch sg13_hv_pmos [dict merge $switch [list w $line_switch_width nf 1]]
device fbnet_series_switch sg13_hv_pmos [dict merge $switch [list w $series_switch_width nf 1]]
device fbnet_tie_switch sg13_hv_pmos [dict merge $switch [list w $tie_switch_width nf 1 viagate 100 viasrc 0 viadrn 0]]
device fbnet_divider_switch sg13_hv_pmos [dict merge $switch \
    [list w $divider_finger_width nf $divider_fingers conn_gates 1]]

# Lay out the wells in a row, each with its n-tap strip in the middle
set piece_xs {}
set floor {}
set left 0.0
foreach {name pieces bit} $wells {
    set half [expr {$pieces / 2}]
    set reach [expr {$half - 1 + $strip_space + $well_margin}]
    set strip [expr {$left + $reach}]
    set right [expr {$strip + ($bit eq "" ? $reach : max($reach, $switch_reach))}]
    set first [llength $piece_xs]
    for {set piece 0} {$piece < $half} {incr piece} {
        lappend piece_xs [expr {$strip - $strip_space - ($half - 1 - $piece) * $piece_pitch}]
    }
    for {set piece 0} {$piece < $half} {incr piece} {
        lappend piece_xs [expr {$strip + $strip_space + $piece * $piece_pitch}]
    }
    if {$bit eq ""} {
        set bottom -$well_half
        set top $well_half
    } else {
        set bottom $trim_bottom
        set top $trim_top
    }
    lappend floor [dict create name $name pieces $pieces bit $bit first $first \
        left $left right $right strip $strip bottom $bottom top $top]
    set left [expr {$right + $well_space}]
}
set count [llength $piece_xs]
set units $count

# Find the gaps between wells, where the line and divider cross
set gaps {}
for {set index 0} {$index < [llength $floor] - 1} {incr index} {
    lappend gaps [expr {([dict get [lindex $floor $index] right] + \
        [dict get [lindex $floor [expr {$index + 1}]] left]) / 2.0}]
}

load fbnet
set piece_contact [expr {$piece_length / 2.0 + $contact_reach}]
set piece_poly [expr {$piece_contact + $poly_end}]
set unit_contact [expr {$unit_length / 2.0 + $contact_reach}]
set unit_poly [expr {$unit_contact + $poly_end}]
set unit_y [expr {$divider_top - $unit_poly}]
set unit_top [expr {$unit_y + $unit_contact}]
set unit_bottom [expr {$unit_y - $unit_contact}]
set markers {}

# Place the wells, each with its n-tap strip and pieces
foreach well $floor {
    dict with well {
        rect nwell $left $bottom $right $top
        rect nsd [expr {$strip - 0.3}] -$strip_half [expr {$strip + 0.3}] $strip_half
        rect nsc [expr {$strip - 0.17}] [expr {0.13 - $strip_half}] \
            [expr {$strip + 0.17}] [expr {$strip_half - 0.13}]
        set centres {}
        for {set index $first} {$index < $first + $pieces} {incr index} {
            place fbnet_rhigh [piece_x $index] 0
            lappend centres [piece_x $index]
        }
    }
    set reach [expr {$piece_poly + $implant}]
    foreach {low high} [runs $centres] {
        set low [expr {$low - $width / 2.0 - $implant}]
        set high [expr {$high + $width / 2.0 + $implant}]
        lappend markers {*}[resistor_marks rhigh $low -$reach $high $reach]
    }
}

# Chain the pieces, bottom links after even pieces and top links after odd ones
# A trim section's end pieces go to its series switches instead.
set cuts {}
foreach well $floor {
    dict with well {
        if {$bit ne ""} {
            lappend cuts [expr {$first - 1}] [expr {$first + $pieces - 1}]
        }
    }
}
for {set index 0} {$index < $count - 1} {incr index} {
    if {$index in $cuts} {
        continue
    }
    set y [expr {$index % 2 ? $piece_contact : -$piece_contact}]
    strap [piece_x $index] [piece_x [expr {$index + 1}]] $y
}

# Place the divider units under their pieces, a dummy at each end
set centres {}
for {set index 0} {$index <= $units + 1} {incr index} {
    place fbnet_rppd [unit_x $index] $unit_y
    lappend centres [unit_x $index]
}
set reach [expr {$unit_poly + $implant}]
foreach {low high} [runs $centres] {
    lappend markers {*}[resistor_marks rppd [expr {$low - $width / 2.0 - $implant}] [expr {$unit_y - $reach}] \
        [expr {$high + $width / 2.0 + $implant}] [expr {$unit_y + $reach}]]
}

# Chain the units from vret at the top of the first, top links after even units
for {set index 1} {$index < $units} {incr index} {
    set y [expr {$index % 2 ? $unit_bottom : $unit_top}]
    strap [unit_x $index] [unit_x [expr {$index + 1}]] $y
}

# Tap each well's mid-point node straight up to its strip
# An odd node sits at the bottom of the divider, and then the middle link of
# the well's pieces also runs along the bottom, so the tap hops over it on
# Metal2.
foreach well $floor {
    dict with well {
        set node [expr {$first + $pieces / 2}]
        if {$node % 2} {
            set below [expr {-$piece_contact - 0.9}]
            set above [expr {0.4 - $strip_half}]
            rect m1 [expr {$strip - 0.17}] [expr {$unit_bottom - 0.15}] \
                [expr {$strip + 0.17}] [expr {$below + 0.3}]
            stack $strip $below via1
            rect m2 [expr {$strip - 0.15}] $below [expr {$strip + 0.15}] $above
            stack $strip $above via1
        } else {
            rect m1 [expr {$strip - 0.17}] [expr {$unit_top - 0.15}] \
                [expr {$strip + 0.17}] [expr {0.5 - $strip_half}]
        }
    }
}

# Place the switches of each trim section
# The series switches cut the section's end pieces from the line nodes, and
# the line switch joins those nodes above them. The divider switch joins the
# section's end units below the pieces.
set lines {}
foreach well $floor {
    if {[dict get $well bit] eq ""} {
        set first_fixed [dict get $well first]
        break
    }
}
foreach well $floor gap_left [concat {{}} $gaps] gap_right $gaps {
    dict with well {
        if {$bit eq ""} {
            continue
        }
        set x [expr {$strip + $switch_offset}]
        set trim_x [expr {$gap_right - $trim_offset}]
        set complement_x [expr {$left - $well_space / 2.0 + $trim_offset}]
        set first_x [piece_x $first]
        set last_x [piece_x [expr {$first + $pieces - 1}]]
        set start [expr {$gap_left eq "" ? $first_x : $gap_left}]

        # Series switches, gates on the complement line
        set gate [expr {$series_switch_y + 1.05}]
        series $first_x 1 $start
        set end [series $last_x -1 $gap_right]
        rect m1 [expr {$complement_x - 0.3}] [expr {$gate - 0.15}] [expr {$end + 0.15}] [expr {$gate + 0.15}]
        stack $complement_x $gate {via1 via2 via3}
        lappend lines trim${bit}b $complement_x $gate
        if {$gap_left eq ""} {
            stack $start $series_wire_y via1
        }

        # Line node in the right gap, down to the first fixed piece after the last section
        # The gap to the left is the previous section's, or in at the first.
        rect m2 [expr {$gap_right - 0.15}] [expr {$series_wire_y - 0.15}] \
            [expr {$gap_right + 0.15}] [expr {$line_switch_y + 0.15}]
        if {$first + $pieces == $first_fixed} {
            strap $gap_right [piece_x $first_fixed] $piece_contact
            drop $gap_right $series_wire_y $piece_contact
        }

        # Line switch
        set y $line_switch_y
        place fbnet_line_switch $x $y
        set contact [expr {$finger_pitch / 2.0}]
        if {$gap_left eq ""} {
            stack $start $y via1
        }
        rect m2 [expr {$start - 0.15}] [expr {$y - 0.15}] [expr {$x - $contact + 0.1}] [expr {$y + 0.15}]
        rect m2 [expr {$x + $contact - 0.1}] [expr {$y - 0.15}] [expr {$gap_right + 0.15}] [expr {$y + 0.15}]
        set gate [expr {$y + 1.3}]
        rect m1 [expr {$x - 0.15}] [expr {$y + 0.65}] [expr {$x + 0.15}] [expr {$gate + 0.15}]
        rect m1 [expr {$x - 0.15}] [expr {$gate - 0.15}] [expr {$trim_x + 0.3}] [expr {$gate + 0.15}]
        stack $trim_x $gate {via1 via2 via3}
        lappend lines trim$bit $trim_x $gate

        # Tie switch below the first pieces, from their bottom link to the strip's tap
        # Its gate reaches the trim line on a stack of its own, above the
        # divider switch's, so each switch's gate has its own way up.
        set tie [expr {$first_x + $tie_offset}]
        set y $tie_switch_y
        place fbnet_tie_switch $tie $y
        rect m1 [expr {$tie - 0.7}] [expr {$y - 0.275}] [expr {$tie - 0.4}] [expr {0.15 - $piece_contact}]
        rect m1 [expr {$tie + 0.265}] [expr {$y - 0.275}] [expr {$strip + 0.17}] [expr {$y + 0.085}]
        set wire [expr {$y + 0.9}]
        set drop [expr {$trim_x - 1.0}]
        set landing [expr {$y + 2.1}]
        rect m2 [expr {$tie - 0.115}] [expr {$y + 0.23}] [expr {$tie + 0.115}] [expr {$wire + 0.15}]
        rect m2 [expr {$tie - 0.115}] [expr {$wire - 0.15}] [expr {$drop + 0.3}] [expr {$wire + 0.15}]
        stack $drop $wire via2
        rect m3 [expr {$drop - 0.15}] $wire [expr {$drop + 0.15}] [expr {$landing + 0.15}]
        rect m3 [expr {$drop - 0.15}] [expr {$landing - 0.15}] [expr {$trim_x + 0.3}] [expr {$landing + 0.15}]
        stack $trim_x $landing via3

        # Divider switch: drains joined below, sources above, gate bar on top
        # With no bottom gate contact the generator sets the device 0.095 low.
        set y $divider_switch_y
        place fbnet_divider_switch $x $y
        set edge [expr {$divider_finger_width / 2.0}]
        set low [expr {$y - $edge - 0.6}]
        set high [expr {$y + $edge + 0.8}]
        for {set finger 0} {$finger <= $divider_fingers} {incr finger} {
            set column [expr {$x + ($finger - $divider_fingers / 2.0) * $finger_pitch}]
            if {$finger % 2} {
                rect m2 [expr {$column - 0.1}] [expr {$y + $edge - 0.4}] [expr {$column + 0.1}] $high
            } else {
                rect m2 [expr {$column - 0.1}] $low [expr {$column + 0.1}] [expr {$y - $edge + 0.4}]
            }
        }
        set outer [expr {$x + $divider_fingers / 2.0 * $finger_pitch}]
        set start [expr {$gap_left eq "" ? [unit_x 1] : $gap_left}]
        rect m2 [expr {$start - 0.15}] [expr {$low - 0.15}] [expr {$outer + 0.1}] [expr {$low + 0.15}]
        drop $start $low $unit_top
        rect m2 [expr {$x - $finger_pitch - 0.1}] [expr {$high - 0.15}] [expr {$gap_right + 0.15}] [expr {$high + 0.15}]
        drop $gap_right $high $unit_top
        set riser [expr {$x + ($divider_fingers - 1) / 2.0 * $finger_pitch}]
        set gate [expr {$y + $edge + 1.9}]
        rect m1 [expr {$riser - 0.15}] [expr {$y + $edge + 0.08}] [expr {$riser + 0.15}] [expr {$gate + 0.15}]
        rect m1 [expr {$riser - 0.15}] [expr {$gate - 0.15}] [expr {$trim_x + 0.3}] [expr {$gate + 0.15}]
        stack $trim_x $gate {via1 via2 via3}
    }
}

# Place Cf over the first well and drop its top plate onto the first piece
set cap_half [expr {$cap_side / 2.0 + 0.6}]
set cap_x [expr {[piece_x 0] + $cap_offset}]
set input_y [expr {$trim_top + 1.12}]
set return_low [expr {$trim_top + 1.8}]
set cap_bottom [expr {$trim_top + 2.6}]
place fbnet_cmim $cap_x [expr {$cap_bottom + $cap_half}]
set x [piece_x 0]
rect m1 [expr {$x - 0.15}] [expr {$series_wire_y - 0.3}] [expr {$x + 0.15}] $input_y
stack $x $input_y {via1 via2 via3 via4}
rect via5 [expr {$x - 0.73}] [expr {$input_y - 0.73}] [expr {$x + 0.73}] [expr {$input_y + 0.73}]
tag in m6 [expr {$x - 1.05}] [expr {$input_y - 1.05}] [expr {$x + 1.05}] [expr {$cap_bottom + 1.5}]

# Return vo from the last piece to the bottom plate on Metal5
set x [piece_x [expr {$count - 1}]]
rect m1 [expr {$x - 0.15}] [expr {$piece_contact - 0.15}] [expr {$x + 0.15}] [expr {$return_low + 0.7}]
foreach via {via1 via2 via3 via4} {
    rect $via [expr {$x - 0.4}] $return_low [expr {$x + 0.4}] [expr {$return_low + 0.8}]
}
tag vo m5 [expr {$cap_x + 5.0}] $return_low [expr {$x + 0.4}] [expr {$cap_bottom + 0.6}]

# Label the divider ends
foreach {name index} [list vret 1 out $units] {
    set x [unit_x $index]
    tag $name m1 [expr {$x - 0.15}] [expr {$unit_top - 0.15}] [expr {$x + 0.15}] [expr {$unit_top + 0.15}]
}

# Surround everything with the substrate ring
set inner_left [expr {min([unit_x 0] - $width / 2.0 - $implant, $cap_x - $cap_half) - $ring_margin}]
set inner_right [expr {[unit_x [expr {$units + 1}]] + $width / 2.0 + $implant + $ring_margin}]
set inner_bottom [expr {$unit_y - $unit_poly - $implant - $ring_margin}]
set inner_top [expr {$cap_bottom + 2 * $cap_half + $ring_margin}]
set outer_left [expr {$inner_left - $ring_width}]
set outer_right [expr {$inner_right + $ring_width}]
set outer_bottom [expr {$inner_bottom - $ring_width}]
set outer_top [expr {$inner_top + $ring_width}]
foreach {x1 y1 x2 y2} [list \
        $outer_left $outer_bottom $outer_right $inner_bottom \
        $outer_left $inner_top $outer_right $outer_top \
        $outer_left $outer_bottom $inner_left $outer_top \
        $inner_right $outer_bottom $outer_right $outer_top] {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.13}] [expr {$y1 + 0.13}] [expr {$x2 - 0.13}] [expr {$y2 - 0.13}]
}
set x [expr {($inner_left + 3 * $inner_right) / 4.0}]
tag vss m1 [expr {$x - 1.0}] [expr {$outer_bottom + 0.13}] [expr {$x + 1.0}] [expr {$inner_bottom - 0.13}]

# Tie both ends of each dummy to the ring
foreach {index side} [list 0 [expr {$inner_left - 0.3}] [expr {$units + 1}] [expr {$inner_right + 0.3}]] {
    strap [unit_x $index] $side $unit_top
    strap [unit_x $index] $side $unit_bottom
}

# Run each trim line and its complement down on Metal4 to pins at the bottom edge
set pin [expr {$inner_bottom + 0.3}]
foreach {name x high} $lines {
    rect m4 [expr {$x - 0.15}] $pin [expr {$x + 0.15}] [expr {$high + 0.3}]
    tag $name m4 [expr {$x - 0.3}] $pin [expr {$x + 0.3}] [expr {$pin + 1.0}]
}

# Write the GDS with the implants that Magic leaves out
# Magic writes no EXTBlock (111/0) over rppd and rhigh and no nSD (7/0) over
# rhigh, so both are appended to the top structure after the write. Each
# rectangle covers one run of pieces or units, as their merged pSD does.
select top cell
gds write $gds
gds_append $gds fbnet $markers
puts "wrote $gds"

# Report the wells and the cell
foreach well $floor {
    dict with well {
        set x [expr {$right - $left}]
        set y [expr {$top - $bottom}]
        puts [format "well %s: %.2f x %.2f um, area %.2f um2, perimeter %.2f um" $name \
            $x $y [expr {$x * $y}] [expr {2 * ($x + $y)}]]
    }
}
set x [expr {$outer_right - $outer_left}]
set y [expr {$outer_top - $outer_bottom}]
puts [format "fbnet: %.2f x %.2f um, area %.0f um2" $x $y [expr {$x * $y}]]
quit -noprompt
