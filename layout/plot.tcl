# Layout picture of one drawn block: tclsh layout/plot.tcl CELL
# The picture keeps the cell's aspect, 800 pixels on its longer side.

if {$argc != 1} {
    puts stderr "usage: tclsh layout/plot.tcl CELL"
    exit 2
}
set top [lindex $argv 0]
set root [file dirname [file dirname [file normalize [info script]]]]
set gds [file join $root build layout $top.gds]
set mvg [file join $root build layout $top.mvg]
set png [file join $root doc plots ${top}_layout.png]

# Colours by GDS layer, drawn in this order: NWell, Activ, GatPoly, the
# resistor layer, Metal1 to Metal4, Metal5, TopMetal1 and the MIM
set colours {
    31 "#9fd89f80"
    1  "#3a9a3a"
    5  "#d04040"
    128 "#d04040"
    8  "#4060d0a0"
    10 "#30b0c0a0"
    30 "#e060e0a0"
    50 "#c04090a0"
    67 "#d0b03090"
    126 "#e08020a0"
    36 "#8040b0a0"
}

# Read the structures of a GDS file
# Each structure keeps its polygons (layer and points in database units),
# its labels and its placements of other structures.
proc read_gds {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set structures [dict create]
    set at 0
    set element ""
    while {$at + 4 <= [string length $data]} {
        binary scan $data @${at}Sucu length type
        if {$length < 4} {
            break
        }
        set body [string range $data [expr {$at + 4}] [expr {$at + $length - 1}]]
        switch -- $type {
            6 {
                set name [string trimright $body "\0"]
                dict set structures $name {polygons {} labels {} places {}}
            }
            8 - 12 - 10 {
                set element [dict create kind $type layer 0 angle 0.0 reflect 0]
            }
            11 {
                error "$path: arrays of instances are not drawn"
            }
            13 {
                binary scan $body S layer
                dict set element layer $layer
            }
            16 {
                binary scan $body I* points
                dict set element points $points
            }
            18 {
                dict set element sname [string trimright $body "\0"]
            }
            25 {
                dict set element text [string trimright $body "\0"]
            }
            26 {
                binary scan $body Su flags
                dict set element reflect [expr {($flags & 0x8000) != 0}]
            }
            28 {
                binary scan $body Wu word
                dict set element angle [real8 $word]
            }
            17 {
                set kind [dict get $element kind]
                set key [dict get {8 polygons 12 labels 10 places} $kind]
                set list [dict get $structures $name $key]
                lappend list $element
                dict set structures $name $key $list
                set element ""
            }
        }
        incr at $length
    }
    return $structures
}

# Decode a GDS eight-byte real
proc real8 {word} {
    set sign [expr {($word >> 63) ? -1.0 : 1.0}]
    set exponent [expr {(($word >> 56) & 0x7f) - 64}]
    expr {$sign * ($word & 0xffffffffffffff) / 2.0**56 * 16.0**$exponent}
}

# Place a list of points by a reflection, rotation and offset
proc transform {points reflect angle dx dy} {
    set radians [expr {$angle * acos(-1.0) / 180.0}]
    set c [expr {round(cos($radians))}]
    set s [expr {round(sin($radians))}]
    set placed {}
    foreach {x y} $points {
        if {$reflect} {
            set y [expr {-$y}]
        }
        lappend placed [expr {$c * $x - $s * $y + $dx}] [expr {$s * $x + $c * $y + $dy}]
    }
    return $placed
}

# Flatten a structure into polygons and labels
proc flatten {structures name reflect angle dx dy} {
    set polygons {}
    set labels {}
    set cell [dict get $structures $name]
    foreach polygon [dict get $cell polygons] {
        lappend polygons [dict get $polygon layer] \
            [transform [dict get $polygon points] $reflect $angle $dx $dy]
    }
    foreach label [dict get $cell labels] {
        lappend labels [dict get $label text] \
            [transform [dict get $label points] $reflect $angle $dx $dy]
    }
    foreach place [dict get $cell places] {
        lassign [transform [dict get $place points] $reflect $angle $dx $dy] x y
        lassign [flatten $structures [dict get $place sname] \
            [expr {$reflect ^ [dict get $place reflect]}] \
            [expr {$angle + ($reflect ? -1 : 1) * [dict get $place angle]}] $x $y] \
            more_polygons more_labels
        lappend polygons {*}$more_polygons
        lappend labels {*}$more_labels
    }
    return [list $polygons $labels]
}

# Flatten the cell
set structures [read_gds $gds]
if {![dict exists $structures $top]} {
    error "no structure $top in $gds"
}
lassign [flatten $structures $top 0 0.0 0 0] polygons labels
puts "read [expr {[llength $polygons] / 2}] polygons and [expr {[llength $labels] / 2}] labels"

# Scale the cell to the picture
set left Inf
set bottom Inf
set right -Inf
set upper -Inf
foreach {layer points} $polygons {
    foreach {x y} $points {
        set left [expr {min($left, $x)}]
        set bottom [expr {min($bottom, $y)}]
        set right [expr {max($right, $x)}]
        set upper [expr {max($upper, $y)}]
    }
}
set margin 8.0
set long 800.0
set aspect [expr {double($upper - $bottom) / double($right - $left)}]
if {$aspect <= 1.0} {
    set width [expr {int($long)}]
    set height [expr {int(round(2 * $margin + ($long - 2 * $margin) * $aspect))}]
} else {
    set height [expr {int($long)}]
    set width [expr {int(round(2 * $margin + ($long - 2 * $margin) / $aspect))}]
}
set zoom [expr {min(($width - 2 * $margin) / double($right - $left),
                    ($height - 2 * $margin) / double($upper - $bottom))}]
proc pixels {points} {
    set pairs {}
    foreach {x y} $points {
        lappend pairs [format "%.2f,%.2f" [expr {$::margin + ($x - $::left) * $::zoom}] \
            [expr {$::height - $::margin - ($y - $::bottom) * $::zoom}]]
    }
    return $pairs
}

# Draw the layers, then the port names
set out [open $mvg w]
puts $out "viewbox 0 0 $width $height"
puts $out "fill white rectangle 0,0 $width,$height"
dict for {number colour} $colours {
    puts $out "fill \"$colour\" stroke none"
    foreach {layer points} $polygons {
        if {$layer == $number} {
            puts $out "polygon [join [pixels $points]]"
        }
    }
}
puts $out "fill black stroke none font 'DejaVu-Sans' font-size 11"
foreach {text points} $labels {
    lassign [split [lindex [pixels $points] 0] ,] x y
    puts $out [format "text %.2f,%.2f '%s'" [expr {$x + 3}] [expr {$y - 3}] $text]
}
close $out

# Render the picture
exec magick mvg:$mvg -colors 32 PNG8:$png
puts "wrote $png"
