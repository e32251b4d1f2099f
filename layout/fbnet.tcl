# Feedback network layout

set root [file dirname [file dirname [file normalize [info script]]]]
set gds [file join $root build layout fbnet.gds]
file mkdir [file dirname $gds]

# Devices, as in xschem/fbnet.sch
set width 0.5
set piece_length 96.4
set unit_length 36.65
set cap_side 18.2
set segments 8
set pieces 4
set units 16

# Floor plan (um)
set piece_pitch 1.0
set first_piece 2.4
set strip_x 0.7
set well_width 6.4
set well_pitch 8.3
set well_half 49.4
set strip_half 47.0
set unit_pitch [expr {$well_pitch / 2.0}]
set divider_top -51.5
set cap_x 10.3
set cap_bottom 52.0
set input_y 50.52
set return_low 51.2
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

proc piece_x {index} {
    global pieces well_pitch first_piece piece_pitch
    expr {($index / $pieces) * $well_pitch + $first_piece + ($index % $pieces) * $piece_pitch}
}

proc unit_x {index} {
    global strip_x unit_pitch
    expr {$strip_x + ($index - 1.5) * $unit_pitch}
}

# Add rectangles (um) to one structure of a GDS file
proc gds_append {path structure shapes} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set at 0
    set inside 0
    set end -1
    set scale 0
    while {$at + 4 <= [string length $data]} {
        binary scan $data @${at}Sucu length type
        if {$length < 4} {
            break
        }
        if {$type == 0x03} {
            binary scan $data @[expr {$at + 12}]Wu word
            set exponent [expr {(($word >> 56) & 0x7f) - 64}]
            set metres [expr {($word & 0xffffffffffffff) / 2.0**56 * 16.0**$exponent}]
            set scale [expr {1e-6 / $metres}]
        } elseif {$type == 0x06} {
            set name [string trimright [string range $data [expr {$at + 4}] [expr {$at + $length - 1}]] "\0"]
            set inside [expr {$name eq $structure}]
        } elseif {$type == 0x07 && $inside} {
            set end $at
            break
        }
        incr at $length
    }
    if {$end < 0 || $scale == 0} {
        error "no structure $structure in $path"
    }
    set records ""
    foreach {layer datatype x1 y1 x2 y2} $shapes {
        set points [lmap value [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
            expr {round($value * $scale)}
        }]
        append records [binary format Scc 4 0x08 0x00]
        append records [binary format SccS 6 0x0d 0x02 $layer]
        append records [binary format SccS 6 0x0e 0x02 $datatype]
        append records [binary format SccI10 44 0x10 0x03 $points]
        append records [binary format Scc 4 0x11 0x00]
    }
    set channel [open $path wb]
    puts -nonewline $channel [string range $data 0 [expr {$end - 1}]]$records[string range $data $end end]
    close $channel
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

load fbnet
set piece_contact [expr {$piece_length / 2.0 + $contact_reach}]
set piece_poly [expr {$piece_contact + $poly_end}]
set unit_contact [expr {$unit_length / 2.0 + $contact_reach}]
set unit_poly [expr {$unit_contact + $poly_end}]
set unit_y [expr {$divider_top - $unit_poly}]
set unit_top [expr {$unit_y + $unit_contact}]
set unit_bottom [expr {$unit_y - $unit_contact}]
set count [expr {$segments * $pieces}]
set markers {}

# Place the wells, each with its n-tap strip and pieces
for {set segment 0} {$segment < $segments} {incr segment} {
    set left [expr {$segment * $well_pitch}]
    set strip [expr {$left + $strip_x}]
    rect nwell $left -$well_half [expr {$left + $well_width}] $well_half
    rect nsd [expr {$strip - 0.3}] -$strip_half [expr {$strip + 0.3}] $strip_half
    rect nsc [expr {$strip - 0.17}] [expr {0.13 - $strip_half}] \
        [expr {$strip + 0.17}] [expr {$strip_half - 0.13}]
    for {set piece 0} {$piece < $pieces} {incr piece} {
        place fbnet_rhigh [piece_x [expr {$segment * $pieces + $piece}]] 0
    }
    set low [expr {[piece_x [expr {$segment * $pieces}]] - $width / 2.0 - $implant}]
    set high [expr {[piece_x [expr {($segment + 1) * $pieces - 1}]] + $width / 2.0 + $implant}]
    set reach [expr {$piece_poly + $implant}]
    lappend markers 111 0 $low -$reach $high $reach 7 0 $low -$reach $high $reach
}

# Chain the pieces, bottom links after even pieces and top links after odd ones
for {set index 0} {$index < $count - 1} {incr index} {
    set y [expr {$index % 2 ? $piece_contact : -$piece_contact}]
    strap [piece_x $index] [piece_x [expr {$index + 1}]] $y
}

# Place the divider units, a dummy at each end
for {set index 0} {$index <= $units + 1} {incr index} {
    set x [unit_x $index]
    place fbnet_rppd $x $unit_y
    set reach [expr {$unit_poly + $implant}]
    lappend markers 111 0 [expr {$x - $width / 2.0 - $implant}] [expr {$unit_y - $reach}] \
        [expr {$x + $width / 2.0 + $implant}] [expr {$unit_y + $reach}]
}

# Chain the units, top links after odd units and bottom links after even ones
for {set index 1} {$index < $units} {incr index} {
    set y [expr {$index % 2 ? $unit_top : $unit_bottom}]
    strap [unit_x $index] [unit_x [expr {$index + 1}]] $y
}

# Tap each odd node of the divider straight up to its well's strip
for {set segment 0} {$segment < $segments} {incr segment} {
    set strip [expr {$segment * $well_pitch + $strip_x}]
    rect m1 [expr {$strip - 0.17}] [expr {$unit_top - 0.15}] \
        [expr {$strip + 0.17}] [expr {0.5 - $strip_half}]
}

# Place Cf over the first well and drop its top plate onto the first piece
set cap_half [expr {$cap_side / 2.0 + 0.6}]
place fbnet_cmim $cap_x [expr {$cap_bottom + $cap_half}]
set x [piece_x 0]
rect m1 [expr {$x - 0.15}] [expr {$piece_contact - 0.15}] [expr {$x + 0.15}] $input_y
foreach via {via1 via2 via3 via4} {
    rect $via [expr {$x - 0.3}] [expr {$input_y - 0.3}] [expr {$x + 0.3}] [expr {$input_y + 0.3}]
}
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
    tag $name m1 [expr {$x - 0.15}] [expr {$unit_bottom - 0.15}] [expr {$x + 0.15}] [expr {$unit_bottom + 0.15}]
}

# Surround everything with the substrate ring
set inner_left [expr {[unit_x 0] - $width / 2.0 - $implant - $ring_margin}]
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
set x [expr {($inner_left + $inner_right) / 2.0}]
tag vss m1 [expr {$x - 1.0}] [expr {$outer_bottom + 0.13}] [expr {$x + 1.0}] [expr {$inner_bottom - 0.13}]

# Tie both ends of each dummy to the ring
foreach {index side} [list 0 [expr {$inner_left - 0.3}] [expr {$units + 1}] [expr {$inner_right + 0.3}]] {
    strap [unit_x $index] $side $unit_top
    strap [unit_x $index] $side $unit_bottom
}

# Write the GDS with the implants that Magic leaves out
# Magic writes no EXTBlock (111/0) over rppd and rhigh and no nSD (7/0) over
# rhigh, so both are appended to the top structure after the write. nSD
# must equal the merged pSD of each well's pieces.
select top cell
gds write $gds
gds_append $gds fbnet $markers
puts "wrote $gds"

# Report the wells and the cell
for {set segment 1} {$segment <= $segments} {incr segment} {
    set height [expr {2 * $well_half}]
    puts [format "well w%d: %.2f x %.2f um, area %.2f um2, perimeter %.2f um" $segment \
        $well_width $height [expr {$well_width * $height}] [expr {2 * ($well_width + $height)}]]
}
set x [expr {$outer_right - $outer_left}]
set y [expr {$outer_top - $outer_bottom}]
puts [format "fbnet: %.2f x %.2f um, area %.0f um2" $x $y [expr {$x * $y}]]
quit -noprompt
