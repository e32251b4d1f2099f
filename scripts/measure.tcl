# Waveform measurements

package require Tcl 8.6

namespace eval measure {
    variable electron 1.602176634e-19
    variable figures {}
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Report a failure
proc measure::fail {message} {
    return -code error -errorcode {MEASURE} $message
}

proc measure::progress {text} {
    puts stdout $text
}

# Queue a figure for printing on success
proc measure::figure {name value} {
    variable figures
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        fail "figure name '$name' is not of the form \[a-z0-9_\]"
    }
    if {![finite $value]} {
        fail "figure $name is not finite ($value)"
    }
    lappend figures $name $value
}

proc measure::finite {value} {
    if {[catch {expr {[string is double -strict $value]
                     && abs($value) <= 1.7976931348623157e308}} result]} {
        return 0
    }
    return $result
}

# Run a script body, print figures or fail
proc measure::run {body} {
    variable figures
    set figures {}
    if {[catch {uplevel 1 $body} message options]} {
        if {[dict get $options -errorcode] ne "MEASURE"} {
            set message "unexpected failure: $message"
        }
        set message [string map {"\n" " "} $message]
        puts stderr "measure: $message"
        exit 1
    }
    foreach {name value} $figures {
        puts stdout [format "%s = %.6g" $name $value]
    }
    flush stdout
    exit 0
}

# Read a whole text file
proc measure::read_text {path} {
    if {![file isfile $path]} {
        fail "cannot read $path: the file is missing"
    }
    if {[catch {
        set channel [open $path r]
        set text [read $channel]
        close $channel
    } message]} {
        fail "cannot read $path: $message"
    }
    return $text
}

proc measure::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Parse one decimal number
proc measure::number {text what} {
    variable number_pattern
    if {![regexp $number_pattern $text] || [scan $text %g value] != 1
            || ![finite $value]} {
        fail "$what: not a number: '$text'"
    }
    return $value
}

# Parse command-line options
# Each entry of spec is an option name, its count of values and whether it
# may repeat. Values of a repeating option come back as a list of groups.
proc measure::arguments {argv spec positional} {
    set result [dict create files {}]
    set index 0
    set total [llength $argv]
    while {$index < $total} {
        set word [lindex $argv $index]
        incr index
        if {[string match --* $word]} {
            if {![dict exists $spec $word]} {
                fail "unknown option $word"
            }
            lassign [dict get $spec $word] count repeat
            if {$index + $count > $total} {
                fail "$word needs $count value(s)"
            }
            set values [lrange $argv $index [expr {$index + $count - 1}]]
            incr index $count
            if {$repeat} {
                dict lappend result $word $values
            } elseif {[dict exists $result $word]} {
                fail "$word given twice"
            } else {
                dict set result $word $values
            }
        } else {
            dict lappend result files $word
        }
    }
    if {[llength [dict get $result files]] != $positional} {
        fail "expected $positional file argument(s), got\
              [llength [dict get $result files]]"
    }
    return $result
}

proc measure::option {options name} {
    if {![dict exists $options $name]} {
        fail "missing option $name"
    }
    return [dict get $options $name]
}

# Read a wrdata table
# Returns a dict with the column names and the columns as lists of doubles.
# The scale must be non-decreasing and named as expected, so a file written
# without wr_vecnames or wr_singlescale is refused rather than misread.
proc measure::read_table {path scale {count {}}} {
    variable number_pattern
    if {![file isfile $path]} {
        fail "cannot read $path: no such file"
    }
    if {[catch {
        set channel [open $path r]
        set text [read $channel]
        close $channel
    } message]} {
        fail "cannot read $path: $message"
    }

    # Split into numbered lines
    set names {}
    set rows {}
    set line_number 0
    foreach line [split $text "\n"] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $names] == 0} {
            set names $fields
            continue
        }
        lappend rows $line_number $fields
    }

    # Check the header
    if {[llength $names] == 0} {
        fail "$path is empty"
    }
    if {[regexp $number_pattern [lindex $names 0]]} {
        fail "$path has no header line of vector names (set wr_vecnames)"
    }
    if {[lindex $names 0] ne $scale} {
        fail "$path: scale is '[lindex $names 0]', expected '$scale'"
    }
    if {$scale in [lrange $names 1 end]} {
        fail "$path repeats the scale '$scale' (set wr_singlescale)"
    }
    set width [llength $names]
    if {$count ne "" && $width != $count} {
        fail "$path has $width columns ([join $names {, }]), expected $count"
    }
    if {$width < 2} {
        fail "$path has no data column"
    }

    # Parse the rows
    set columns [lrepeat $width {}]
    set previous {}
    foreach {line_number fields} $rows {
        if {[llength $fields] != $width} {
            fail "$path line $line_number: expected $width fields, found\
                  [llength $fields]"
        }
        set values {}
        foreach field $fields {
            if {![regexp $number_pattern $field] || [scan $field %g value] != 1
                    || ![finite $value]} {
                fail "$path line $line_number: not a number: '$field'"
            }
            lappend values $value
        }
        set position [lindex $values 0]
        if {$previous ne "" && $position < $previous} {
            fail "$path line $line_number: $scale goes backwards"
        }
        set previous $position
        for {set column 0} {$column < $width} {incr column} {
            lset columns $column end+1 [lindex $values $column]
        }
    }
    if {[llength $rows] == 0} {
        fail "$path has no data rows"
    }
    return [dict create names $names columns $columns]
}

# Pick named columns of a table
proc measure::pick {table path names} {
    set found {}
    foreach name $names {
        set index [lsearch -exact [dict get $table names] $name]
        if {$index < 1} {
            fail "$path has no column '$name' (columns: [join [dict get $table names] {, }])"
        }
        lappend found [lindex [dict get $table columns] $index]
    }
    return $found
}

# Check that a node rests before an event
# Over the last microsecond before the event the node must stay within the
# band (50 mV unless given) of the reference and move by less than 1 mV. An amplifier that is
# still recovering from a poor operating point fails here, not in the fit.
proc measure::check_rest {times values start reference name {band 0.05}} {
    set count 0
    set sum 0.0
    foreach t $times v $values {
        if {$t >= $start - 1e-6 && $t < $start} {
            if {$count == 0} {
                set low $v
                set high $v
            }
            set low [expr {min($low, $v)}]
            set high [expr {max($high, $v)}]
            set sum [expr {$sum + $v}]
            incr count
        }
    }
    if {$count < 5} {
        fail "only $count samples of $name in the microsecond before the\
              event at $start s, need 5"
    }
    set distance [expr {max(abs($low - $reference), abs($high - $reference))}]
    if {$distance > $band} {
        fail [format "%s is not at rest before the event: it reaches %.4g V,\
              %.4g mV from the reference %.4g V" $name\
              [expr {abs($low - $reference) > abs($high - $reference) ? $low : $high}]\
              [expr {1e3 * $distance}] $reference]
    }
    if {$high - $low > 1e-3} {
        fail [format "%s is still moving before the event: %.4g mV in the\
              last microsecond" $name [expr {1e3 * ($high - $low)}]]
    }
    return [expr {$sum / $count}]
}

# Average the samples before an event
proc measure::mean_before {times values start what} {
    set sum 0.0
    set count 0
    foreach t $times v $values {
        if {$t < $start} {
            set sum [expr {$sum + $v}]
            incr count
        }
    }
    if {$count < 5} {
        fail "only $count samples before the start at $start s, need 5\
              for $what"
    }
    return [expr {$sum / $count}]
}

# Find the largest swing of a node from its level before an event
proc measure::excursion {times values start} {
    set rest [mean_before $times $values $start "the rest level"]
    set largest {}
    foreach t $times v $values {
        if {$t >= $start} {
            set distance [expr {abs($v - $rest)}]
            if {$largest eq "" || $distance > $largest} {
                set largest $distance
            }
        }
    }
    if {$largest eq ""} {
        fail "no samples after the start at $start s"
    }
    return $largest
}

# Find the peak of a falling pulse
# The signal is the baseline minus the output, so a positive charge gives a
# positive peak. A pulse that rises further than it falls is refused.
proc measure::pulse_peak {times values start} {
    set baseline [mean_before $times $values $start "the baseline"]

    # Search the signal after the start
    set peak {}
    set lowest {}
    set index 0
    foreach t $times v $values {
        if {$t >= $start} {
            set signal [expr {$baseline - $v}]
            if {$peak eq "" || $signal > $peak} {
                set peak $signal
                set peak_time $t
                set peak_index $index
            }
            if {$lowest eq "" || $signal < $lowest} {
                set lowest $signal
            }
        }
        incr index
    }
    if {$peak eq ""} {
        fail "no samples after the start at $start s"
    }
    if {$peak <= 0.0 || -$lowest > $peak} {
        fail [format "no falling pulse after the start (output falls by\
              %.4g mV, rises by %.4g mV)" [expr {1e3 * $peak}]\
              [expr {-1e3 * $lowest}]]
    }
    return [dict create baseline $baseline peak $peak time $peak_time\
                index $peak_index]
}

# Build the nodes of a fit window
# Each sample is weighted by the part of its own span of time (half way to
# each neighbour) that lies inside the window. A variable simulator step
# then does not bias the fit, and the fit moves smoothly with the window
# end instead of jumping from sample to sample.
proc measure::window_nodes {times signal t1 t2} {
    set xs {}
    set ys {}
    set weights {}
    set inside 0
    set last [expr {[llength $times] - 1}]
    for {set i 0} {$i <= $last} {incr i} {
        set t [lindex $times $i]
        set left [expr {$i > 0 ? 0.5 * ([lindex $times $i-1] + $t) : $t}]
        set right [expr {$i < $last ? 0.5 * ($t + [lindex $times $i+1]) : $t}]
        if {$right < $t1} {
            continue
        }
        if {$left > $t2} {
            break
        }
        set weight [expr {min($right, $t2) - max($left, $t1)}]
        if {$weight > 0.0} {
            lappend xs [expr {$t - $t1}]
            lappend ys [lindex $signal $i]
            lappend weights $weight
        }
        if {$t >= $t1 && $t <= $t2} {
            incr inside
        }
    }
    return [list $xs $ys $weights $inside]
}

# Fit amplitude and offset for one time constant
# Returns the weighted residual sum of squares, the amplitude and the offset.
proc measure::linear_fit {xs ys weights tau} {
    set s0 0.0
    set s1 0.0
    set s2 0.0
    set sy 0.0
    set sey 0.0
    foreach x $xs y $ys w $weights {
        set e [expr {exp(-$x / $tau)}]
        set s0 [expr {$s0 + $w}]
        set s1 [expr {$s1 + $w * $e}]
        set s2 [expr {$s2 + $w * $e * $e}]
        set sy [expr {$sy + $w * $y}]
        set sey [expr {$sey + $w * $e * $y}]
    }
    set determinant [expr {$s2 * $s0 - $s1 * $s1}]
    if {!($determinant > 0.0)} {
        return [list Inf 0.0 0.0]
    }
    set amplitude [expr {($sey * $s0 - $s1 * $sy) / $determinant}]
    set offset [expr {($s2 * $sy - $s1 * $sey) / $determinant}]

    # Sum the residual directly to avoid cancellation near a perfect fit
    set sse 0.0
    foreach x $xs y $ys w $weights {
        set r [expr {$y - $amplitude * exp(-$x / $tau) - $offset}]
        set sse [expr {$sse + $w * $r * $r}]
    }
    return [list $sse $amplitude $offset]
}

# Search the time constant of one window
# A coarse scan on log(tau) brackets the minimum, then a golden-section
# search with a fixed count refines it.
proc measure::best_tau {xs ys weights guess} {
    set points 31
    set span [expr {log(30.0)}]
    set centre [expr {log($guess)}]
    set step [expr {2.0 * $span / ($points - 1)}]
    set best_index -1
    for {set i 0} {$i < $points} {incr i} {
        set u [expr {$centre - $span + $i * $step}]
        set sse [lindex [linear_fit $xs $ys $weights [expr {exp($u)}]] 0]
        if {$best_index < 0 || $sse < $best_sse} {
            set best_index $i
            set best_sse $sse
        }
    }
    if {$best_index == 0 || $best_index == $points - 1} {
        fail [format "exponential fit found no minimum for tau between %.4g\
              and %.4g us" [expr {1e6 * $guess / 30.0}]\
              [expr {1e6 * $guess * 30.0}]]
    }

    # Refine by golden section
    set cost [list apply {{xs ys weights u} {
        lindex [measure::linear_fit $xs $ys $weights [expr {exp($u)}]] 0
    }} $xs $ys $weights]
    set u [golden_minimum $cost [expr {$centre - $span + ($best_index - 1) * $step}]\
        [expr {$centre - $span + ($best_index + 1) * $step}] 50]
    return [expr {exp($u)}]
}

# Search the minimum of a function on an interval by golden section
# The function is a command prefix called with one argument, and the search
# takes a fixed count of steps. Returns the middle of the last interval.
proc measure::golden_minimum {cost a b steps} {
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set c [expr {$b - $ratio * ($b - $a)}]
    set d [expr {$a + $ratio * ($b - $a)}]
    set fc [{*}$cost $c]
    set fd [{*}$cost $d]
    for {set i 0} {$i < $steps} {incr i} {
        if {$fc < $fd} {
            set b $d
            set d $c
            set fd $fc
            set c [expr {$b - $ratio * ($b - $a)}]
            set fc [{*}$cost $c]
        } else {
            set a $c
            set c $d
            set fc $fd
            set d [expr {$a + $ratio * ($b - $a)}]
            set fd [{*}$cost $d]
        }
    }
    return [expr {0.5 * ($a + $b)}]
}

# Fit one exponential with an offset after the peak
# The window opens at t1 and spans five fitted time constants, so the fit
# is repeated with the window end moved until tau stops changing.
proc measure::decay_fit {times signal t1 peak_index peak} {
    set end [lindex $times end]
    if {$t1 >= $end} {
        fail "the fit window opens at [expr {1e6 * $t1}] us, after the data end"
    }

    # Guess tau from the 1/e point
    set tau {}
    set peak_time [lindex $times $peak_index]
    foreach t [lrange $times $peak_index end] s [lrange $signal $peak_index end] {
        if {$s <= $peak / exp(1.0)} {
            set tau [expr {$t - $peak_time}]
            break
        }
    }
    if {$tau eq "" || $tau <= 0.0} {
        set tau [expr {($end - $t1) / 5.0}]
    }

    # Iterate fit and window
    set converged 0
    for {set iteration 1} {$iteration <= 50} {incr iteration} {
        set t2 [expr {min($t1 + 5.0 * $tau, $end)}]
        lassign [window_nodes $times $signal $t1 $t2] xs ys weights inside
        if {$inside < 20} {
            fail "only $inside samples in the fit window, need 20"
        }
        set next [best_tau $xs $ys $weights $tau]
        set change [expr {abs($next - $tau) / $tau}]
        set tau $next
        if {$change < 1e-6} {
            set converged 1
            break
        }
    }
    if {!$converged} {
        fail "exponential fit did not converge in 50 iterations"
    }
    set t2 [expr {$t1 + 5.0 * $tau}]
    if {$t2 > $end} {
        fail [format "the data end at %.4g us, before the fit window end at\
              %.4g us" [expr {1e6 * $end}] [expr {1e6 * $t2}]]
    }

    # Evaluate the final fit on the samples of the window
    lassign [window_nodes $times $signal $t1 $t2] xs ys weights inside
    lassign [linear_fit $xs $ys $weights $tau] sse amplitude offset
    set worst 0.0
    foreach t $times s $signal {
        if {$t >= $t1 && $t <= $t2} {
            set deviation [expr {abs($s - $amplitude * exp(-($t - $t1) / $tau)
                                     - $offset)}]
            set worst [expr {max($worst, $deviation)}]
        }
    }
    return [dict create tau $tau amplitude $amplitude offset $offset\
                residual $worst t2 $t2 iterations $iteration]
}

# Fit a straight line by least squares
proc measure::line_fit {xs ys} {
    set n [llength $xs]
    set mean_x 0.0
    set mean_y 0.0
    foreach x $xs y $ys {
        set mean_x [expr {$mean_x + $x / $n}]
        set mean_y [expr {$mean_y + $y / $n}]
    }
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {!($sxx > 0.0)} {
        fail "the charges do not span a range"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$mean_y - $slope * $mean_x}]]
}

# Integrate a noise density into ENC
# The weight is an ideal CR-RC shaper of time constant tau after a perfect
# integrator, and the integral is a trapezoid sum on the given points.
proc measure::enc {frequencies densities tau} {
    variable electron
    set integral 0.0
    set previous {}
    foreach f $frequencies density $densities {
        set weight [expr {(exp(1.0) * $tau) ** 2
                          / (1.0 + (2.0 * acos(-1.0) * $f * $tau) ** 2) ** 2}]
        set value [expr {$density * $density * $weight}]
        if {$previous ne ""} {
            lassign $previous f0 v0
            set integral [expr {$integral + 0.5 * ($f - $f0) * ($value + $v0)}]
        }
        set previous [list $f $value]
    }
    return [expr {sqrt($integral) / $electron}]
}

# Integrate a positive function piece by piece as a power law
# Each piece between two points is taken as y = a f^k, which is exact for
# white, 1/f and f^2 densities and for the slopes of a shaper. A piece with
# an end at or below zero falls back to a trapezoid.
proc measure::power_integral {xs ys} {
    set integral 0.0
    set previous {}
    foreach x $xs y $ys {
        if {$previous ne ""} {
            lassign $previous x0 y0
            if {$x > $x0} {
                if {$x0 > 0.0 && $y0 > 0.0 && $y > 0.0} {
                    set span [expr {log($x / $x0)}]
                    set exponent [expr {log($y / $y0) + $span}]
                    if {abs($exponent) < 1e-4} {
                        set growth [expr {1.0 + $exponent * (0.5 + $exponent
                                          * (1.0 / 6.0 + $exponent / 24.0))}]
                    } else {
                        set growth [expr {(exp($exponent) - 1.0) / $exponent}]
                    }
                    set piece [expr {$y0 * $x0 * $span * $growth}]
                } else {
                    set piece [expr {0.5 * ($x - $x0) * ($y + $y0)}]
                }
                set integral [expr {$integral + $piece}]
            }
        }
        set previous [list $x $y]
    }
    return $integral
}

# Weights of a linear piece under exp(j theta u), u from 0 to 1
# Returns the real and imaginary parts of the integrals of (1 - u) and u.
proc measure::filon_weights {theta} {
    if {abs($theta) < 0.5} {
        set ar 0.0
        set ai 0.0
        set br 0.0
        set bi 0.0
        set term 1.0
        for {set n 0} {$n <= 9} {incr n} {
            set a [expr {$term / (($n + 1.0) * ($n + 2.0))}]
            set b [expr {$term / ($n + 2.0)}]
            switch [expr {$n % 4}] {
                0 {set ar [expr {$ar + $a}]; set br [expr {$br + $b}]}
                1 {set ai [expr {$ai + $a}]; set bi [expr {$bi + $b}]}
                2 {set ar [expr {$ar - $a}]; set br [expr {$br - $b}]}
                3 {set ai [expr {$ai - $a}]; set bi [expr {$bi - $b}]}
            }
            set term [expr {$term * $theta / ($n + 1.0)}]
        }
        return [list $ar $ai $br $bi]
    }
    set c [expr {cos($theta)}]
    set s [expr {sin($theta)}]
    set whole_re [expr {$s / $theta}]
    set whole_im [expr {(1.0 - $c) / $theta}]
    set br [expr {($s - (1.0 - $c) / $theta) / $theta}]
    set bi [expr {($s / $theta - $c) / $theta}]
    return [list [expr {$whole_re - $br}] [expr {$whole_im - $bi}] $br $bi]
}

# Find the last excursion out of a band
# Returns the time at which the waveform last leaves the band around its
# final value, interpolated to the band edge, or an empty string when that
# happens no later than the given time.
proc measure::last_excursion {times values final band after} {
    set count [llength $times]
    for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} {
        set deviation [expr {abs([lindex $values $i] - $final)}]
        if {$deviation > $band} {
            break
        }
    }
    if {$i < 0} {
        return {}
    }
    set t [lindex $times $i]
    if {$i < $count - 1} {
        set next [expr {abs([lindex $values $i+1] - $final)}]
        set t_next [lindex $times $i+1]
        set t [expr {$t + ($t_next - $t) * ($deviation - $band)
                     / ($deviation - $next)}]
    }
    if {$t <= $after} {
        return {}
    }
    return $t
}

# Find where a logic signal rises
# Returns the first time after the given time at which the waveform rises
# through the level, interpolated, or an empty string when it never does.
proc measure::rising_edge {times values level after} {
    set previous {}
    foreach t $times v $values {
        if {$t >= $after && $previous ne ""} {
            lassign $previous t0 v0
            if {$v0 < $level && $v >= $level} {
                return [expr {$t0 + ($t - $t0) * ($level - $v0) / ($v - $v0)}]
            }
        }
        set previous [list $t $v]
    }
    return {}
}

# Interpolate a waveform at one time inside it
proc measure::value_at {times values time} {
    set previous {}
    foreach t $times v $values {
        if {$t >= $time} {
            if {$previous eq "" || $t == $time} {
                return $v
            }
            lassign $previous t0 v0
            return [expr {$v0 + ($v - $v0) * ($time - $t0) / ($t - $t0)}]
        }
        set previous [list $t $v]
    }
    fail "time $time s is after the data end"
}

# Find the largest distance from a level
# Covers the waveform from the given time to its end, starting with its
# value interpolated at that time.
proc measure::largest_distance {times values reference from} {
    set worst [expr {abs([value_at $times $values $from] - $reference)}]
    foreach t $times v $values {
        if {$t >= $from} {
            set worst [expr {max($worst, abs($v - $reference))}]
        }
    }
    return $worst
}
