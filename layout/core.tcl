# Core amplifier layout

set root [file dirname [file dirname [file normalize [info script]]]]
set gds [file join $root build layout core.gds]
file mkdir [file dirname $gds]
source [file join $root layout repairs.tcl]

# Devices, as in xschem/core.sch
set pair_finger 25.0
set pair_length 0.5
set pair_unit 10
set tail_finger 27.5
set tail_length 2.0
set tail_fingers 10
set sink_finger 14.0
set sink_length 7.0
set sink_unit 2
set cascode_finger 20.0
set cascode_length 1.0
set mirror_finger 8.0
set mirror_length 4.0
set upper_finger 10.0
set upper_length 1.0
set clamp_finger 10.0
set clamp_length 1.0

# Floor plan (um)
set unit_gap 1.0
set bus_width 0.6
set bus_pitch 2.4
set bus_offset 1.2
set track_width 0.4
set track_space 0.5
set tap_width 1.0
set tap_space 1.5
set tie_pitch 2.2
set well_margin 1.0
set pair_left 5.0
set pair_bottom 60.0
set sink_left 5.0
set sink_bottom 9.2
set cascode_left 45.0
set cascode_bottom 32.0
set mirror_left 74.0
set mirror_bottom 108.0
set upper_bottom 89.2
set tail_left 6.0
set tail_bottom 127.8

# The kit's generator shifts a device 0.095 away from its gate contact and
# puts the contact's Metal1 0.14 to 0.30 beyond the diffusion.
set gate_shift 0.095
set contact_pitch 0.38
set contact_keep 1.5

proc rect {layer x1 y1 x2 y2} {
    box values {*}[lmap value [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] {format %.3fum $value}]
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

proc stack {x y vias {half 0.3}} {
    foreach via $vias {
        rect $via [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc hbus {layer x1 x2 y {width 0.6}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - 0.3}] [expr {$y - $half}] [expr {max($x1, $x2) + 0.3}] [expr {$y + $half}]
}

proc vbus {layer x y1 y2 {width 0.6}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - 0.3}] [expr {$x + $half}] [expr {max($y1, $y2) + 0.3}]
}

# Generate one device cell per size and gate side
# With keep, each strip holds its contacts and Metal1 only over that length at
# the bus end. The Metal1 of a full strip couples about 0.02 fF per um onto
# the gate beside it, and the salicided diffusion carries the current anyway.
proc device {kind w l nf side {keep {}}} {
    global drawn gate_shift contact_pitch
    set cell [string map {. p} "core_${kind}_${w}_${l}_${nf}_$side$keep"]
    if {![info exists drawn($cell)]} {
        set drawn($cell) 1
        load $cell
        box values 0 0 0 0
        set settings [list w $w l $l nf $nf guard 0 viasrc 0 viadrn 0 viagate 0 doports 0 \
            conn_gates 1 topc [expr {$side eq "top"}] botc [expr {$side eq "bottom"}]]
        sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] $settings]
        if {$keep ne ""} {
            set pitch [expr {$l + $contact_pitch}]
            set shift [expr {$side eq "top" ? -$gate_shift : $gate_shift}]
            set bottom [expr {$shift - $w / 2.0}]
            set top [expr {$shift + $w / 2.0}]
            if {$side eq "top"} {
                set y1 [expr {$bottom + $keep}]
                set y2 $top
            } else {
                set y1 $bottom
                set y2 [expr {$top - $keep}]
            }
            set edge [expr {$nf * $pitch / 2.0 + 0.15}]
            for {set k 0} {$k <= $nf} {incr k} {
                set x [expr {($k - $nf / 2.0) * $pitch}]
                set x1 [expr {max($x - 0.19, -$edge)}]
                set x2 [expr {min($x + 0.19, $edge)}]
                box values {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
                erase hvpdc
                erase m1
                paint hvpdiff
            }
        }
    }
    return $cell
}

# Place a row of units left to right, each given as its finger count
# Every unit is returned as a dict of its centre, strips, bar and diffusion.
# widen maps a unit's index to a larger gap after it.
proc row {kind w l side bottom left counts {gap {}} {widen {}} {keep {}}} {
    global unit_gap gate_shift contact_pitch
    if {$gap eq ""} {
        set gap $unit_gap
    }
    set pitch [expr {$l + $contact_pitch}]
    set shift [expr {$side eq "top" ? $gate_shift : -$gate_shift}]
    set y [expr {$bottom + $w / 2.0 + $shift}]
    set top [expr {$bottom + $w}]
    set units {}
    set cursor $left
    foreach nf $counts {
        set cell [device $kind $w $l $nf $side $keep]
        set width [expr {$nf * $pitch + 0.3}]
        set x [expr {$cursor + $width / 2.0}]
        load core
        place $cell $x $y
        set strips {}
        for {set k 0} {$k <= $nf} {incr k} {
            lappend strips [expr {$x + ($k - $nf / 2.0) * $pitch}]
        }
        set reach [expr {$nf > 1 ? $nf * $pitch / 2.0 : $l / 2.0 - 0.02}]
        if {$side eq "top"} {
            set bar [list [expr {$top + 0.14}] [expr {$top + 0.74}]]
        } else {
            set bar [list [expr {$bottom - 0.74}] [expr {$bottom - 0.14}]]
        }
        rect m1 [expr {$x - $reach}] [lindex $bar 0] [expr {$x + $reach}] [lindex $bar 1]
        lappend units [dict create x $x nf $nf pitch $pitch strips $strips side $side \
            bottom $bottom top $top bar $bar left $cursor right [expr {$cursor + $width}]]
        set index [expr {[llength $units] - 1}]
        set after [expr {[dict exists $widen $index] ? [dict get $widen $index] : $gap}]
        set cursor [expr {$cursor + $width + $after}]
    }
    return $units
}

# Run one strip out of its diffusion, away from the gate, to a bus
proc drop {unit x bus} {
    if {[dict get $unit side] eq "top"} {
        set from [expr {[dict get $unit bottom] + 1.0}]
    } else {
        set from [expr {[dict get $unit top] - 1.0}]
    }
    rect m1 [expr {$x - 0.13}] $from [expr {$x + 0.13}] $bus
    stack $x $bus via1
}

# Tie a one-finger dummy's gate, source and drain together at its bar
proc tie {unit} {
    set x [dict get $unit x]
    set half [expr {[dict get $unit pitch] / 2.0 + 0.13}]
    if {[dict get $unit side] eq "top"} {
        set y1 [expr {[dict get $unit top] - 1.0}]
        set y2 [expr {[dict get $unit top] + 0.30}]
    } else {
        set y1 [expr {[dict get $unit bottom] - 0.30}]
        set y2 [expr {[dict get $unit bottom] + 1.0}]
    }
    rect m1 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Centre of a unit's gate via
proc gate_y {unit} {
    expr {([lindex [dict get $unit bar] 0] + [lindex [dict get $unit bar] 1]) / 2.0}
}

# Connect a row's strips: sources and drains by role, dummies to a third net
# roles holds one of dummy, a or b per unit; sources and drains map a role to
# its net, and buses maps each net to its bus y.
proc connect {units roles sources drains dummy buses} {
    foreach unit $units role $roles {
        set k 0
        foreach x [dict get $unit strips] {
            if {$role eq "dummy"} {
                drop $unit $x [dict get $buses $dummy]
            } elseif {$k % 2 == 0} {
                drop $unit $x [dict get $buses [dict get $sources $role]]
            } else {
                drop $unit $x [dict get $buses [dict get $drains $role]]
            }
            incr k
        }
        if {$role eq "dummy"} {
            tie $unit
        }
    }
}

# Draw a tap strip of diffusion and contact with its Metal1
proc tap {kind x y1 y2} {
    global tap_width
    set half [expr {$tap_width / 2.0}]
    rect hv${kind}sd [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    rect hv${kind}sc [expr {$x - 0.17}] [expr {$y1 + 0.2}] [expr {$x + 0.17}] [expr {$y2 - 0.2}]
}

# Lay a MIM array out from its lower left corner, and join its plates
# Each unit's Metal5 abuts the next, and one TopMetal1 sheet covers all top plates.
# A margin widens the Metal5 plate so that it takes the fringe of the sheet's edge.
proc mim {cell columns rows left bottom width height {margin 0}} {
    for {set column 0} {$column < $columns} {incr column} {
        for {set row 0} {$row < $rows} {incr row} {
            place $cell [expr {$left + ($column + 0.5) * $width}] [expr {$bottom + ($row + 0.5) * $height}]
        }
    }
    set right [expr {$left + $columns * $width}]
    set top [expr {$bottom + $rows * $height}]
    rect m5 [expr {$left - $margin}] [expr {$bottom - $margin}] [expr {$right + $margin}] [expr {$top + $margin}]
    rect m6 [expr {$left + 0.8}] [expr {$bottom + 0.8}] [expr {$right - 0.8}] [expr {$top - 0.8}]
    return [list [expr {$left - $margin}] [expr {$bottom - $margin}] [expr {$right + $margin}] [expr {$top + $margin}]]
}

proc mim_cell {cell w l} {
    load $cell
    box values 0 0 0 0
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $w l $l doports 0]]
}

mim_cell core_cmim_c1 60 60
mim_cell core_cmim_vbp 98 50
mim_cell core_cmim_c3 50 50
load core

# Input pair, two rows of A B B A over B A A B between dummies
set top_roles {dummy a b b a dummy}
set bottom_roles {dummy b a a b dummy}
set counts [list 1 $pair_unit $pair_unit $pair_unit $pair_unit 1]
set middle_gap [dict create 2 [expr {2 * $tap_space + $tap_width}]]
set lower [row sg13_hv_pmos $pair_finger $pair_length top $pair_bottom $pair_left $counts {} $middle_gap $contact_keep]
set lower_top [expr {$pair_bottom + $pair_finger}]

# Channel between the rows: shields, vref and in on Metal3
set channel_bottom [expr {$lower_top + 0.74}]
set lines {shield vref shield in shield}
set line_ys {}
set y [expr {$channel_bottom + $track_space + $track_width / 2.0}]
foreach line $lines {
    lappend line_ys $y
    set y [expr {$y + $track_space + $track_width}]
}
set channel_top [expr {$y - $track_width / 2.0}]
set upper_bottom_pair [expr {$channel_top + 0.74}]
set upper [row sg13_hv_pmos $pair_finger $pair_length bottom $upper_bottom_pair $pair_left $counts {} $middle_gap $contact_keep]
set upper_top [expr {$upper_bottom_pair + $pair_finger}]
set pair_right [dict get [lindex $upper end] right]
set vref_y [lindex $line_ys 1]
set in_y [lindex $line_ys 3]

# Bus heights above the top row and below the bottom row
set upper_buses [dict create cs [expr {$upper_top + $bus_offset}] \
    fa [expr {$upper_top + $bus_offset + $bus_pitch}] fb [expr {$upper_top + $bus_offset + 2 * $bus_pitch}]]
set lower_buses [dict create cs [expr {$pair_bottom - $bus_offset}] \
    fa [expr {$pair_bottom - $bus_offset - $bus_pitch}] fb [expr {$pair_bottom - $bus_offset - 2 * $bus_pitch}]]
connect $upper $top_roles {a cs b cs} {a fa b fb} cs $upper_buses
connect $lower $bottom_roles {a cs b cs} {a fa b fb} cs $lower_buses

# Gate stubs from each bar to its track, offset so the rows' stubs never meet
set holes {}
set track_end 0
foreach units [list $upper $lower] roles [list $top_roles $bottom_roles] offset {-1.5 1.5} {
    foreach unit $units role $roles {
        if {$role eq "dummy"} {
            continue
        }
        set x [expr {[dict get $unit x] + $offset}]
        set y [gate_y $unit]
        set track [expr {$role eq "a" ? $in_y : $vref_y}]
        stack $x $y via1
        vbus m2 $x $y $track 0.3
        stack $x $track via2
        lappend holes $x
        set track_end [expr {max($track_end, $x + 0.3)}]
    }
}

# Tracks and shields run from the left edge; the shields close past the tracks' end
set shield_end [expr {$track_end + 1.3}]
foreach line $lines y $line_ys {
    set end [expr {$line eq "shield" ? $shield_end : $track_end}]
    rect m3 0 [expr {$y - $track_width / 2.0}] $end [expr {$y + $track_width / 2.0}]
}
rect m3 [expr {$shield_end - 0.4}] [expr {[lindex $line_ys 0] - $track_width / 2.0}] \
    $shield_end [expr {[lindex $line_ys end] + $track_width / 2.0}]
tag in m3 0 [expr {$in_y - $track_width / 2.0}] 1.0 [expr {$in_y + $track_width / 2.0}]
tag vref m3 0 [expr {$vref_y - $track_width / 2.0}] 1.0 [expr {$vref_y + $track_width / 2.0}]

# Metal2 under the channel on vss, cut around the stubs and tied up to every shield
set plane_bottom [expr {[lindex $line_ys 0] - $track_width / 2.0}]
set plane_top [expr {[lindex $line_ys end] + $track_width / 2.0}]
set start 0
set segments {}
foreach x [lsort -real $holes] {
    lappend segments $start [expr {$x - 0.6}]
    set start [expr {$x + 0.6}]
}
lappend segments $start $shield_end
foreach {x1 x2} $segments {
    if {$x2 - $x1 < 0.8} {
        continue
    }
    rect m2 $x1 $plane_bottom $x2 $plane_top
    set middle [expr {($x1 + $x2) / 2.0}]
    foreach line $lines y $line_ys {
        if {$line eq "shield"} {
            stack $middle $y via2
        }
    }
}

# Pair well with its cs taps, one piece per row so none crosses the channel
# The middle taps keep every part of the pair within 20 um of a tie (LU.a).
set tap_x [expr {$pair_right + $tap_space}]
set pair_taps [list [expr {$pair_left - $tap_space}] \
    [expr {[dict get [lindex $upper 2] right] + $tap_space + $tap_width / 2.0}] $tap_x]
foreach x $pair_taps {
    tap n $x $upper_bottom_pair $upper_top
    drop [dict create side bottom top [expr {$upper_top + 0.8}]] $x [dict get $upper_buses cs]
    tap n $x $pair_bottom $lower_top
    drop [dict create side top bottom [expr {$pair_bottom - 0.8}]] $x [dict get $lower_buses cs]
}

# Tie each end dummy's gate across to the tap beside it
foreach units [list $upper $lower] {
    foreach unit [list [lindex $units 0] [lindex $units end]] x [lmap index {0 end} {lindex $pair_taps $index}] {
        lassign [dict get $unit bar] y1 y2
        if {[dict get $unit side] eq "top"} {
            set y1 [expr {[dict get $unit top] - 0.5}]
        } else {
            set y2 [expr {[dict get $unit bottom] + 0.5}]
        }
        rect m1 [expr {$x - 0.17}] $y1 [dict get $unit x] $y2
    }
}
set clamp_x [expr {$tap_x + 3.0}]
set clamp [lindex [row sg13_hv_pmos $clamp_finger $clamp_length top [expr {$pair_bottom + 2.0}] \
    [expr {$clamp_x - 0.84}] 1] 0]
drop $clamp [lindex [dict get $clamp strips] 0] [dict get $lower_buses fb]
set x [dict get $clamp x]
set y [dict get $clamp top]
rect m1 [expr {$x - 0.35}] [expr {$y - 1.0}] [expr {$x + 0.82}] [expr {$y + 0.30}]
set clamp_via [expr {$y - 0.35}]
stack [expr {$x + 0.23}] $clamp_via {via1 via2}
vbus m3 [expr {$x + 0.23}] $clamp_via [lindex $line_ys 2]
hbus m3 $shield_end [expr {$x + 0.23}] [lindex $line_ys 2] $track_width
set pair_well_right [expr {$clamp_x + 1.6}]
rect nwell [expr {[lindex $pair_taps 0] - $tap_width / 2.0 - $well_margin}] [expr {$pair_bottom - $well_margin}] \
    $pair_well_right [expr {$upper_top + $well_margin}]

# Row buses of the pair, out to the ties at the right
# Each drain bus starts at the first drain of its own units.
set tie_x [dict create cs [expr {$pair_well_right + 1.5}] fa [expr {$pair_well_right + 1.5 + $tie_pitch}] \
    fb [expr {$pair_well_right + 1.5 + 2 * $tie_pitch}]]
foreach buses [list $upper_buses $lower_buses] units [list $upper $lower] roles [list $top_roles $bottom_roles] {
    set starts [dict create cs [lindex $pair_taps 0] \
        fa [lindex [dict get [lindex $units [lsearch $roles a]] strips] 1] \
        fb [lindex [dict get [lindex $units [lsearch $roles b]] strips] 1]]
    dict for {net y} $buses {
        hbus m2 [dict get $starts $net] [dict get $tie_x $net] $y
        stack [dict get $tie_x $net] $y via2
    }
}
set lower_starts $starts

# Sinks, A B B A between dummies, drains up to the fold buses
set fold_buses [dict create vss 24.4 fa 26.0 fb 27.6 vo 29.2 db 30.8]
set roles {dummy a b b a dummy}
set sinks [row sg13_hv_nmos $sink_finger $sink_length bottom $sink_bottom $sink_left \
    [list 1 $sink_unit $sink_unit $sink_unit $sink_unit 1]]
connect $sinks $roles {a vss b vss} {a fa b fb} vss $fold_buses
set vbn_y [gate_y [lindex $sinks 1]]
foreach unit [lrange $sinks 1 end-1] {
    stack [dict get $unit x] $vbn_y via1
}
set sink_right [dict get [lindex $sinks end] right]

# Folded cascodes, sources down to the fold buses and drains to vo and db
set cascodes [row sg13_hv_nmos $cascode_finger $cascode_length top $cascode_bottom $cascode_left {1 1 1 1 1 1}]
connect $cascodes $roles {a fa b fb} {a vo b db} vss $fold_buses
set vcn_y [gate_y [lindex $cascodes 1]]
foreach unit [lrange $cascodes 1 end-1] {
    stack [dict get $unit x] $vcn_y via1
}
set cascode_right [dict get [lindex $cascodes end] right]

# Substrate taps beside the sinks and the cascodes
# The sink row is 81 um long, so its end taps leave its middle beyond 20 um.
# A strip 2 um under the row, below the gate bars, joins them and keeps every
# part of the sinks within 16 um of a tie (LU.b) without moving a unit.
set sink_taps [list [expr {$sink_left - 2.0}] [expr {$sink_right + 2.0}]]
set cascode_taps [list [expr {$cascode_left - 1.5}] [expr {$cascode_right + 1.5}]]
set half [expr {$tap_width / 2.0}]
set strip_y [expr {$sink_bottom - 2.0 - $half}]
foreach x $sink_taps {
    tap p $x [expr {$strip_y - $half}] [expr {$sink_bottom + $sink_finger}]
    drop [dict create side top bottom [expr {$sink_bottom + $sink_finger - 1.0}]] $x [dict get $fold_buses vss]
}
# The strip's contact stops 0.7 um short of the end taps' own, since one
# merged contact area is cut into contacts too close together (Cnt.b);
# its Metal1 runs on over theirs.
lassign $sink_taps x1 x2
rect hvpsd $x1 [expr {$strip_y - $half}] $x2 [expr {$strip_y + $half}]
rect hvpsc [expr {$x1 + 0.7}] [expr {$strip_y - 0.17}] [expr {$x2 - 0.7}] [expr {$strip_y + 0.17}]
rect m1 $x1 [expr {$strip_y - 0.17}] $x2 [expr {$strip_y + 0.17}]
set link_y [expr {$cascode_bottom - 0.6}]
foreach x $cascode_taps strip [list [lindex [dict get [lindex $cascodes 0] strips] 0] \
        [lindex [dict get [lindex $cascodes end] strips] end]] {
    tap p $x $cascode_bottom [expr {$cascode_bottom + $cascode_finger}]
    rect m1 [expr {$x - 0.17}] [expr {$link_y - 0.15}] [expr {$x + 0.17}] [expr {$cascode_bottom + 0.5}]
    rect m1 $x [expr {$link_y - 0.15}] $strip [expr {$link_y + 0.15}]
}

# Mirror and its cascodes in one vdd well
set mirror_buses [dict create vdd 106.8 pa 105.2 pb 103.6 vo 102.0 db 100.4]
set mirror [row sg13_hv_pmos $mirror_finger $mirror_length top $mirror_bottom $mirror_left {1 1 1 1 1 1}]
set mirror_right [dict get [lindex $mirror end] right]
# Each cascode sits under its mirror unit, so their strips never share a column.
set mirror_width [expr {$mirror_length + $contact_pitch + 0.3}]
set upper_width [expr {$upper_length + $contact_pitch + 0.3}]
set upper_left [expr {$mirror_left + ($mirror_width - $upper_width) / 2.0}]
set cascodes_upper [row sg13_hv_pmos $upper_finger $upper_length bottom $upper_bottom $upper_left {1 1 1 1 1 1} \
    [expr {$mirror_width + $unit_gap - $upper_width}]]
connect $mirror $roles {a vdd b vdd} {a pa b pb} vdd $mirror_buses
connect $cascodes_upper $roles {a pa b pb} {a vo b db} vdd $mirror_buses
set db_gate_y [gate_y [lindex $mirror 1]]
foreach unit [lrange $mirror 1 end-1] {
    stack [dict get $unit x] $db_gate_y via1
}
set vcp_y [gate_y [lindex $cascodes_upper 1]]
foreach unit [lrange $cascodes_upper 1 end-1] {
    stack [dict get $unit x] $vcp_y via1
}
set mirror_tap [expr {$mirror_left - $tap_space}]
foreach x [list $mirror_tap [expr {$mirror_right + $tap_space}]] {
    tap n $x $upper_bottom [expr {$mirror_bottom + $mirror_finger}]
    drop [dict create side top bottom [expr {$mirror_bottom + 1.0}]] $x [dict get $mirror_buses vdd]
}
rect nwell [expr {$mirror_tap - 1.5}] [expr {$upper_bottom - $well_margin}] \
    [expr {$mirror_right + $tap_space + 1.5}] [expr {$mirror_bottom + $mirror_finger + $well_margin}]

# Tail, drains down to cs and sources to vdd, in its own vdd well
set tail_buses [dict create cs [expr {$tail_bottom - 2.8}] vdd [expr {$tail_bottom - 1.2}]]
set tail [lindex [row sg13_hv_pmos $tail_finger $tail_length top $tail_bottom $tail_left $tail_fingers] 0]
connect [list $tail] {a} {a vdd} {a cs} vdd $tail_buses
set tail_right [dict get $tail right]
set tail_top [dict get $tail top]
set tail_tap [expr {$tail_left - $tap_space}]
foreach x [list $tail_tap [expr {$tail_right + $tap_space}]] {
    tap n $x $tail_bottom $tail_top
    drop [dict create side top bottom [expr {$tail_bottom + 1.0}]] $x [dict get $tail_buses vdd]
}
rect nwell [expr {$tail_tap - 1.5}] [expr {$tail_bottom - $well_margin}] \
    [expr {$tail_right + $tap_space + 1.5}] [expr {$tail_top + $well_margin}]

# Tail's cs and vdd buses, and the vdd riser to the mirror
set vdd_riser [expr {$mirror_tap - 3.0}]
hbus m2 $tail_tap [dict get $tie_x cs] [dict get $tail_buses cs]
hbus m2 $tail_tap $vdd_riser [dict get $tail_buses vdd]
stack [dict get $tie_x cs] [dict get $tail_buses cs] via2
stack $vdd_riser [dict get $tail_buses vdd] via2
stack $vdd_riser [dict get $mirror_buses vdd] via2
vbus m3 $vdd_riser [dict get $mirror_buses vdd] [dict get $tail_buses vdd]

# Fold buses under the cascodes
set vo_riser [expr {[dict get $tie_x fb] + $tie_pitch}]
set db_riser [expr {$vo_riser + $tie_pitch}]
set cap_link [expr {$sink_right + 8.0}]
hbus m2 0.6 $cap_link [dict get $fold_buses vss]
foreach net {fa fb} first {1 2} last {4 3} {
    set xs [list [dict get $tie_x $net]]
    foreach index [list $first $last] {
        lappend xs [lindex [dict get [lindex $sinks $index] strips] 1] [lindex [dict get [lindex $cascodes $index] strips] 0]
    }
    hbus m2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] [dict get $fold_buses $net]
}
hbus m2 $cascode_left $vo_riser [dict get $fold_buses vo]
hbus m2 $cascode_left $db_riser [dict get $fold_buses db]

# Ties from the pair's buses down to the fold and up to the tail
vbus m3 [dict get $tie_x cs] [dict get $lower_buses cs] [dict get $tail_buses cs]
foreach net {fa fb} {
    set x [dict get $tie_x $net]
    vbus m3 $x [dict get $fold_buses $net] [dict get $upper_buses $net]
    stack $x [dict get $fold_buses $net] via2
}

# Risers for vo and db from the cascodes to the mirror
foreach net {vo db} x [list $vo_riser $db_riser] {
    vbus m3 $x [dict get $fold_buses $net] [dict get $mirror_buses $net]
    stack $x [dict get $fold_buses $net] via2
    stack $x [dict get $mirror_buses $net] via2
}
foreach net {vdd pa pb vo db} {
    set x1 [expr {$net eq "vdd" ? $vdd_riser : ($net eq "vo" ? $vo_riser : ($net eq "db" ? $db_riser : $mirror_left))}]
    hbus m2 $x1 [expr {$mirror_right - 0.3}] [dict get $mirror_buses $net]
}
vbus m3 $db_riser [dict get $mirror_buses db] $db_gate_y
stack $db_riser $db_gate_y via2
hbus m2 $db_riser [dict get [lindex $mirror end-1] x] $db_gate_y

# Gate buses for vbn, vcn and vcp, each out to its port at the bottom edge
set vcn_x [expr {$cascode_left - 3.5}]
set vcp_x [expr {$sink_right + 4.5}]
hbus m2 [dict get [lindex $sinks 1] x] $cap_link $vbn_y
hbus m2 $vcn_x [dict get [lindex $cascodes end-1] x] $vcn_y
stack $vcn_x $vcn_y via2
vbus m3 $vcn_x 0.3 $vcn_y
hbus m2 [expr {min($vcp_x, [dict get [lindex $cascodes_upper 1] x])}] \
    [expr {max($vcp_x, [dict get [lindex $cascodes_upper end-1] x])}] $vcp_y
stack $vcp_x $vcp_y via2
vbus m3 $vcp_x 0.3 $vcp_y
set vbn_x [dict get [lindex $sinks 2] right]
rect m2 [expr {$vbn_x - 0.3}] 0 [expr {$vbn_x + 0.3}] $vbn_y
tag vbn m2 [expr {$vbn_x - 0.3}] 0 [expr {$vbn_x + 0.3}] 1.0
tag vcn m3 [expr {$vcn_x - 0.3}] 0 [expr {$vcn_x + 0.3}] 1.0
tag vcp m3 [expr {$vcp_x - 0.3}] 0 [expr {$vcp_x + 0.3}] 1.0

# Shields down to the fold's vss bus on Metal4 at the left edge
set strap_x 0.6
rect m4 0 [expr {[dict get $fold_buses vss] - 0.3}] 1.2 [expr {[lindex $line_ys end] + 0.3}]
stack $strap_x [dict get $fold_buses vss] {via2 via3}
foreach line $lines y $line_ys {
    if {$line eq "shield"} {
        stack $strap_x $y via3
    }
}
tag vss m4 0 [expr {[dict get $fold_buses vss] + 2.0}] 1.2 [expr {[dict get $fold_buses vss] + 4.0}]

# MIMs beside the devices, each one unit of the schematic's area: the deck
# gave one unit less top-plate capacitance to the substrate than an array
set c3 [mim core_cmim_c3 1 1 [expr {$cap_link + 2.5}] 3.0 51.2 51.2]
set c1 [mim core_cmim_c1 1 1 [expr {$mirror_right + $tap_space + 6.5}] 62.0 61.2 61.2]
set plate_margin 3.0
set c2 [mim core_cmim_vbp 1 1 39.0 130.0 99.2 51.2 $plate_margin]
set width [expr {[lindex $c1 2] + 2.0}]
set height [expr {[lindex $c2 3] + 5.0}]

# Drop a top plate onto a Metal5 island beside its array
proc top_plate {x y edge vias} {
    stack $x $y $vias
    rect via5 [expr {$x - 0.73}] [expr {$y - 0.73}] [expr {$x + 0.73}] [expr {$y + 0.73}]
    rect m6 [expr {$x - 1.05}] [expr {$y - 1.05}] $edge [expr {$y + 1.05}]
}

# C3 on vbn and vss, C1 on vo and vss, their Metal5 plates joined
top_plate $cap_link $vbn_y [expr {[lindex $c3 0] + 1.5}] {via2 via3 via4}
stack $cap_link [dict get $fold_buses vss] {via2 via3 via4}
rect m5 [expr {$cap_link - 0.3}] [expr {[dict get $fold_buses vss] - 0.3}] [lindex $c3 0] \
    [expr {[dict get $fold_buses vss] + 0.3}]
rect m5 [expr {[lindex $c1 0] + 3.0}] [lindex $c3 3] [expr {[lindex $c3 2] - 3.0}] [lindex $c1 1]
set vo_x [expr {[lindex $c1 0] - 3.5}]
hbus m2 $mirror_right $vo_x [dict get $mirror_buses vo]
top_plate $vo_x [dict get $mirror_buses vo] [expr {[lindex $c1 0] + 1.5}] {via2 via3 via4}
set y [expr {([lindex $c1 1] + [lindex $c1 3]) / 2.0}]
tag vo m6 [expr {[lindex $c1 2] - 1.5}] [expr {$y - 1.05}] $width [expr {$y + 1.05}]

# C2 on vbp and vdd, its plate fed from the tail's vdd bus
# The deck gives the top plate about 10 fF to the substrate whatever plate
# lies under it (doc/notes/core-layout.md). A vdd well under C2, reaching
# 9 um past it (the deck's side halo is 8 um), takes part of that onto vdd.
rect nwell [expr {$tail_tap - 1.5}] [expr {[lindex $c1 3] + 0.6}] [expr {[lindex $c2 2] + 9.0}] $height
set x [expr {[lindex $c2 0] + 4.0}]
stack $x [dict get $tail_buses vdd] {via2 via3 via4}
rect m5 [expr {$x - 0.3}] [dict get $tail_buses vdd] [expr {$x + 0.3}] [expr {[lindex $c2 1] + 0.5}]

# Gate of the tail up to vbp on Metal3, over a vdd sheet on Metal2
set tail_x [dict get $tail x]
set tail_gate [gate_y $tail]
set sheet_bottom [expr {$tail_gate + 0.9}]
set sheet_left [expr {$tail_x - 6.0}]
set vbp_y [expr {$sheet_bottom + 4.0}]
set vbp_x [expr {[lindex $c2 0] - 2.5}]
set sheet_right [expr {[lindex $c2 0] - 1.0}]
rect m2 $sheet_left $sheet_bottom $sheet_right $height
set y [expr {$vbp_y + 6.0}]
stack [expr {$sheet_right - 0.6}] $y {via2 via3 via4}
rect m5 [expr {$sheet_right - 0.9}] [expr {$y - 0.3}] [expr {[lindex $c2 0] + 0.5}] [expr {$y + 0.3}]
stack $tail_x $tail_gate {via1 via2}
rect m3 [expr {$tail_x - 0.3}] [expr {$tail_gate - 0.3}] [expr {$tail_x + 0.3}] $height
hbus m3 $tail_x $vbp_x $vbp_y
top_plate $vbp_x $vbp_y [expr {[lindex $c2 0] + $plate_margin + 1.5}] {via3 via4}
tag vbp m3 [expr {$tail_x - 0.3}] [expr {$height - 1.0}] [expr {$tail_x + 0.3}] $height
tag vdd m2 $sheet_left [expr {$height - 1.0}] [expr {$sheet_left + 2.0}] $height

# Label the internal nets
dict for {net y} $lower_buses {
    set x [dict get $lower_starts $net]
    tag $net m2 $x [expr {$y - 0.3}] [expr {$x + 1.0}] [expr {$y + 0.3}]
}
foreach net {pa pb db} {
    set y [dict get $mirror_buses $net]
    tag $net m2 [expr {$mirror_left + 1.0}] [expr {$y - 0.3}] [expr {$mirror_left + 2.0}] [expr {$y + 0.3}]
}

# Write the GDS
select top cell
gds write $gds
puts "wrote $gds"
puts [format "core: %.2f x %.2f um, area %.0f um2" $width $height [expr {$width * $height}]]
quit -noprompt
