# Line plots for the datasheet, as Magick vector graphics

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# Map a value onto an axis
proc axis_position {value low high log size} {
    if {$log} {
        set value [expr {log10($value)}]
        set low [expr {log10($low)}]
        set high [expr {log10($high)}]
    }
    return [expr {$size * ($value - $low) / ($high - $low)}]
}

# Pick round tick values
proc axis_ticks {low high log} {
    set ticks {}
    if {$log} {
        for {set e [expr {int(floor(log10($low)))}]} {$e <= int(ceil(log10($high)))} {incr e} {
            set value [expr {10.0 ** $e}]
            if {$value >= $low * 0.999 && $value <= $high * 1.001} {
                lappend ticks $value
            }
        }
        return $ticks
    }
    set span [expr {$high - $low}]
    set step [expr {10.0 ** floor(log10($span / 5.0))}]
    foreach factor {1 2 5 10} {
        if {$span / ($step * $factor) <= 7} {
            set step [expr {$step * $factor}]
            break
        }
    }
    for {set value [expr {ceil($low / $step) * $step}]} {$value <= $high + 1e-9 * $span} \
            {set value [expr {$value + $step}]} {
        lappend ticks $value
    }
    return $ticks
}

# Write a tick value
# Decades are written as powers of ten, and a zero that rounding left
# slightly negative loses its sign.
proc tick_label {value log} {
    if {$log} {
        set exponent [expr {int(round(log10($value)))}]
        if {$exponent < -2 || $exponent > 3} {
            return "1e$exponent"
        }
    }
    if {abs($value) < 1e-12} {
        return 0
    }
    return [format %g $value]
}

measure::run {
    set options [measure::arguments $argv {--title {1 0} --x {1 0} --y {1 0}\
        --xrange {2 0} --yrange {2 0} --log {1 0} --series {7 1} --out {1 0}\
        --note {1 0}} 0]
    set title [lindex [measure::option $options --title] 0]
    lassign [measure::option $options --xrange] x_low x_high
    lassign [measure::option $options --yrange] y_low y_high
    set log [lindex [measure::option $options --log] 0]
    set x_log [expr {$log in {x xy}}]
    set y_log [expr {$log in {y xy}}]
    set width 560
    set height 320
    set left 70
    set top 40
    set colours {#1f5fa8 #c0392b #2e8b57 #8e44ad #d68910 #17a589}

    # Draw the frame and the ticks
    set total_width [expr {$width + 170}]
    set total_height [expr {$height + ([dict exists $options --note] ? 106 : 90)}]
    set mvg [list "viewbox 0 0 $total_width $total_height" "fill white"\
        "rectangle 0,0 $total_width,$total_height" "font 'DejaVu-Sans'"\
        "font-size 12" "stroke-width 1"]
    foreach tick [axis_ticks $x_low $x_high $x_log] {
        set x [expr {$left + [axis_position $tick $x_low $x_high $x_log $width]}]
        lappend mvg "stroke '#dddddd'" "line $x,$top $x,[expr {$top + $height}]"
        lappend mvg "stroke none" "fill black" "text-anchor middle"\
            "text $x,[expr {$top + $height + 16}] '[tick_label $tick $x_log]'"
    }
    foreach tick [axis_ticks $y_low $y_high $y_log] {
        set y [expr {$top + $height - [axis_position $tick $y_low $y_high $y_log $height]}]
        lappend mvg "stroke '#dddddd'" "line $left,$y [expr {$left + $width}],$y"
        lappend mvg "stroke none" "fill black" "text-anchor end"\
            "text [expr {$left - 6}],[expr {$y + 4}] '[tick_label $tick $y_log]'"
    }
    lappend mvg "fill none" "stroke black" "rectangle $left,$top [expr {$left + $width}],[expr {$top + $height}]"
    lappend mvg "stroke none" "fill black" "text-anchor middle" "font-size 14"\
        "text [expr {$left + $width / 2}],22 '$title'" "font-size 12"\
        "text [expr {$left + $width / 2}],[expr {$top + $height + 38}] '[lindex [measure::option $options --x] 0]'"
    lappend mvg "push graphic-context" "translate 18,[expr {$top + $height / 2}]" "rotate -90"\
        "text 0,0 '[lindex [measure::option $options --y] 0]'" "pop graphic-context"

    # Draw each series
    set number 0
    foreach series [measure::option $options --series] {
        lassign $series label path scale column x_scale y_scale relative
        set table [measure::read_table $path $scale]
        set names [dict get $table names]
        set index [lsearch -exact $names $column]
        if {$index < 1} {
            measure::fail "$path has no column $column"
        }
        set xs [lindex [dict get $table columns] 0]
        set ys [lindex [dict get $table columns] $index]
        set offset [expr {$relative ? [lindex $ys 0] : 0.0}]
        set points {}
        foreach x $xs y $ys {
            set x [expr {$x * $x_scale}]
            set y [expr {($y - $offset) * $y_scale}]
            if {$x < $x_low || $x > $x_high || ($y_log && $y <= 0)} {
                continue
            }
            set y [expr {min(max($y, $y_low), $y_high)}]
            lappend points [format "%.1f,%.1f"\
                [expr {$left + [axis_position $x $x_low $x_high $x_log $width]}]\
                [expr {$top + $height - [axis_position $y $y_low $y_high $y_log $height]}]]
        }
        set colour [lindex $colours [expr {$number % [llength $colours]}]]
        lappend mvg "fill none" "stroke '$colour'" "stroke-width 1.5" "polyline [join $points { }]"
        set key_y [expr {$top + 16 + 18 * $number}]
        lappend mvg "stroke-width 2" "line [expr {$left + $width + 8}],$key_y [expr {$left + $width + 28}],$key_y"
        lappend mvg "stroke none" "fill black" "stroke-width 1" "text-anchor start"\
            "text [expr {$left + $width + 32}],[expr {$key_y + 4}] '$label'"
        incr number
        measure::progress "plotted $label from $path ([llength $points] points)"
    }

    # Name the run under the axes
    if {[dict exists $options --note]} {
        lappend mvg "stroke none" "fill '#555555'" "font-size 10" "text-anchor start"\
            "text 8,[expr {$total_height - 8}] '[lindex [dict get $options --note] 0]'"
    }

    # Write the picture
    set out [lindex [measure::option $options --out] 0]
    set channel [open $out w]
    puts $channel [join $mvg "\n"]
    close $channel
    measure::progress "wrote $out"
}
