# Distributed-line closed form

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval line {}

# Multiply and divide complex numbers held as {re im}
proc line::product {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc line::quotient {a b} {
    lassign $a ar ai
    lassign $b br bi
    set square [expr {$br * $br + $bi * $bi}]
    if {!($square > 0.0)} {
        measure::fail "division by a zero complex number"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $square}]\
                 [expr {($ai * $br - $ar * $bi) / $square}]]
}

# Check the values of a line
proc line::check {resistance stray feedback} {
    foreach {name value} [list resistance $resistance stray $stray\
                              "feedback capacitance" $feedback] {
        if {![measure::finite $value] || $value < 0.0} {
            measure::fail "the line's $name is not a positive number ($value)"
        }
    }
    if {!($resistance > 0.0) || !($feedback > 0.0)} {
        measure::fail "the line needs a resistance and a feedback capacitance above zero"
    }
}

# Evaluate the excess transfer admittance of a line at one frequency
# The short-circuit transfer admittance of a line of resistance R and
# stray C is (1/R) theta/sinh(theta) with theta = sqrt(j w R C), and the
# excess is that less 1/R. Small theta takes the series, and large theta
# the asymptote 2 theta exp(-theta), to avoid overflow in sinh.
proc line::excess {resistance stray omega} {
    set x [expr {sqrt(0.5 * $omega * $resistance * $stray)}]
    if {$x < 1e-2} {
        set x2 [expr {$x * $x}]
        set ratio [list [expr {-28.0 * $x2 * $x2 / 360.0}] [expr {-2.0 * $x2 / 6.0}]]
    } elseif {$x > 40.0} {
        set decay [expr {2.0 * $x * exp(-$x)}]
        set ratio [product [list $decay $decay] [list [expr {cos($x)}] [expr {-sin($x)}]]]
        lset ratio 0 [expr {[lindex $ratio 0] - 1.0}]
    } else {
        set sinh [list [expr {sinh($x) * cos($x)}] [expr {cosh($x) * sin($x)}]]
        set ratio [quotient [list $x $x] $sinh]
        lset ratio 0 [expr {[lindex $ratio 0] - 1.0}]
    }
    return [list [expr {[lindex $ratio 0] / $resistance}]\
                 [expr {[lindex $ratio 1] / $resistance}]]
}

# Evaluate the same excess for the two-pole form
# The two-pole form keeps the line's admittance to its first order, as
# 1/(R (1 + s R C / 6)), which is the truncation behind its zero at 6/(RC).
proc line::two_pole_excess {resistance stray omega} {
    set omega_tau [expr {$omega * $resistance * $stray / 6.0}]
    set denominator [expr {$resistance * (1.0 + $omega_tau * $omega_tau)}]
    return [list [expr {-$omega_tau * $omega_tau / $denominator}] [expr {-$omega_tau / $denominator}]]
}

# Find the poles and residues of the two-pole form
# The transfer -R (1 + s RC/6) / (1 + s R Cf + s^2 R^2 C Cf / 6) has its
# zero at -6/(RC) and its poles at -3/(RC) (1 -+ sqrt(1 - 2C/(3Cf))).
# Returns pole and residue pairs, slow pole first, for the discharge per
# unit charge, so the output falls by Q times the sum of residue exp(pole t).
proc line::two_pole {resistance stray feedback} {
    check $resistance $stray $feedback
    if {$stray == 0.0} {
        return [list [expr {-1.0 / ($resistance * $feedback)}] [expr {1.0 / $feedback}]]
    }
    set ratio [expr {2.0 * $stray / (3.0 * $feedback)}]
    if {$ratio >= 1.0} {
        measure::fail [format "the two-pole form has complex poles for C/Cf = %.4g" \
            [expr {$stray / $feedback}]]
    }
    set root [expr {sqrt(1.0 - $ratio)}]

    # Take the slow pole in the form that keeps its precision for small C
    set slow [expr {-2.0 / ($resistance * $feedback * (1.0 + $root))}]
    set fast [expr {-3.0 * (1.0 + $root) / ($resistance * $stray)}]
    set zero_time [expr {$resistance * $stray / 6.0}]
    set spread [expr {$zero_time * $slow + 0.5 * (1.0 + $root)}]
    set slow_residue [expr {(1.0 + $slow * $zero_time) / ($feedback * $spread)}]
    set fast_residue [expr {-0.5 * (1.0 - $root) / ($feedback * $spread)}]
    return [list $slow $slow_residue $fast $fast_residue]
}

# Find the poles and residues of the line
# With an ideal amplifier the transfer is -1/(s Cf + (1/R) theta/sinh(theta)),
# and its poles are s = -phi^2/(RC) with phi sin(phi) = C/Cf. Each interval
# from 2k pi to (2k+1) pi holds two of them, either side of the peak of
# phi sin(phi), and the other intervals none. Returns count pairs of
# intervals as pole and residue pairs, slow pole first.
proc line::line_poles {resistance stray feedback {count 10}} {
    check $resistance $stray $feedback
    if {$stray == 0.0} {
        return [list [expr {-1.0 / ($resistance * $feedback)}] [expr {1.0 / $feedback}]]
    }
    set pi [expr {acos(-1.0)}]
    set ratio [expr {$stray / $feedback}]
    set time [expr {$resistance * $stray}]
    set phis {}
    for {set k 0} {$k < $count} {incr k} {
        set low [expr {2.0 * $k * $pi}]
        set high [expr {(2.0 * $k + 1.0) * $pi}]

        # Find the peak where sin + phi cos is zero
        set a [expr {$low + 0.5 * $pi}]
        set b $high
        for {set i 0} {$i < 80} {incr i} {
            set middle [expr {0.5 * ($a + $b)}]
            if {sin($middle) + $middle * cos($middle) > 0.0} {
                set a $middle
            } else {
                set b $middle
            }
        }
        set peak [expr {0.5 * ($a + $b)}]
        if {$peak * sin($peak) <= $ratio} {
            measure::fail [format "the line has complex poles for C/Cf = %.4g" $ratio]
        }

        # Bisect each side of the peak
        foreach {a b rising} [list $low $peak 1 $peak $high 0] {
            for {set i 0} {$i < 80} {incr i} {
                set middle [expr {0.5 * ($a + $b)}]
                set above [expr {$middle * sin($middle) > $ratio}]
                if {$above == $rising} {
                    set b $middle
                } else {
                    set a $middle
                }
            }
            lappend phis [expr {0.5 * ($a + $b)}]
        }
    }

    # Take each residue from the derivative of the denominator
    set terms {}
    foreach phi $phis {
        set sine [expr {sin($phi)}]
        set slope [expr {$feedback - $stray * ($sine - $phi * cos($phi))
                         / (2.0 * $phi * $sine * $sine)}]
        lappend terms [expr {-$phi * $phi / $time}] [expr {1.0 / $slope}]
    }
    return $terms
}

# Invert a sampled transfer into its impulse response
# The transfer is taken as linear in its real and imaginary parts between
# the points, and as its first value from zero to the first point. Each
# piece is integrated exactly against the oscillation, and the response of
# a real system is twice the real part over positive frequencies.
proc line::inverse_fourier {frequencies reals imaginaries times} {
    set pieces {}
    set previous {}
    foreach f $frequencies re $reals im $imaginaries {
        if {$previous eq ""} {
            lappend pieces 0.0 $f $re $im $re $im
        } else {
            lassign $previous f0 re0 im0
            if {!($f > $f0)} {
                measure::fail "the transfer's frequencies do not rise at $f Hz"
            }
            lappend pieces $f0 [expr {$f - $f0}] $re0 $im0 $re $im
        }
        set previous [list $f $re $im]
    }
    if {[llength $pieces] < 12} {
        measure::fail "the transfer has fewer than two points"
    }
    set responses {}
    foreach t $times {
        set k [expr {2.0 * acos(-1.0) * $t}]
        set sum 0.0
        foreach {start width ar ai br bi} $pieces {
            lassign [measure::filon_weights [expr {$k * $width}]] war wai wbr wbi
            set xr [expr {$ar * $war - $ai * $wai + $br * $wbr - $bi * $wbi}]
            set xi [expr {$ar * $wai + $ai * $war + $br * $wbi + $bi * $wbr}]
            set phase [expr {$k * $start}]
            set sum [expr {$sum + $width * ($xr * cos($phase) - $xi * sin($phase))}]
        }
        lappend responses [expr {2.0 * $sum}]
    }
    return $responses
}

# Measure a charge and its centroid
# The current is linear between its samples, so both integrals are exact.
proc line::charge {times current} {
    set charge 0.0
    set moment 0.0
    set previous {}
    foreach t $times i $current {
        if {$previous ne ""} {
            lassign $previous t0 i0
            set width [expr {$t - $t0}]
            set charge [expr {$charge + 0.5 * $width * ($i0 + $i)}]
            set moment [expr {$moment + $width * ($i0 * (2.0 * $t0 + $t)
                                                  + $i * ($t0 + 2.0 * $t)) / 6.0}]
        }
        set previous [list $t $i]
    }
    if {!($charge > 0.0)} {
        measure::fail "the detector delivers no positive charge"
    }
    return [list $charge [expr {$moment / $charge}]]
}

# Interpolate a waveform at rising times
# Both time lists rise, so one pass serves them all. A time outside the
# waveform fails.
proc line::resample {times values at} {
    set count [llength $times]
    set results {}
    set i 0
    foreach t $at {
        if {$t < [lindex $times 0] || $t > [lindex $times end]} {
            measure::fail [format "time %.6g s lies outside the waveform" $t]
        }
        while {$i < $count - 2 && [lindex $times $i+1] < $t} {
            incr i
        }
        set t0 [lindex $times $i]
        set t1 [lindex $times $i+1]
        set v0 [lindex $values $i]
        set v1 [lindex $values $i+1]
        if {$t1 > $t0} {
            lappend results [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        } else {
            lappend results $v1
        }
    }
    return $results
}

# Compare a signal with a prediction over a window
# One least-squares scale factor, weighted by each sample's span of time,
# takes the prediction onto the signal. Returns the factor and the largest
# gap over the samples inside the window.
proc line::compare {times signal prediction t1 t2} {
    if {[llength $signal] != [llength $times] || [llength $prediction] != [llength $times]} {
        measure::fail "the signal and the prediction differ in length"
    }
    lassign [measure::window_nodes $times $signal $t1 $t2] xs ys weights inside
    lassign [measure::window_nodes $times $prediction $t1 $t2] xs ps weights inside
    if {$inside < 20} {
        measure::fail "only $inside samples in the comparison window, need 20"
    }
    set cross 0.0
    set square 0.0
    foreach y $ys p $ps w $weights {
        set cross [expr {$cross + $w * $y * $p}]
        set square [expr {$square + $w * $p * $p}]
    }
    if {!($square > 0.0)} {
        measure::fail "the prediction is zero over the comparison window"
    }
    set scale [expr {$cross / $square}]
    set gap 0.0
    foreach t $times y $signal p $prediction {
        if {$t >= $t1 && $t <= $t2} {
            set gap [expr {max($gap, abs($y - $scale * $p))}]
        }
    }
    return [dict create scale $scale gap $gap samples $inside]
}

# Take a resistance from a current at two voltages
proc line::step_resistance {path} {
    set table [measure::read_table $path v-sweep 2]
    lassign [dict get $table columns] sweep current
    if {[llength $current] != 2} {
        measure::fail "$path has [llength $current] rows, expected 2"
    }
    set change [expr {[lindex $current 1] - [lindex $current 0]}]
    if {$change == 0.0} {
        measure::fail "$path shows no change of current"
    }
    return [expr {([lindex $sweep 1] - [lindex $sweep 0]) / $change}]
}

# Read R, the stray and Cf from the runs of the network alone
# The first table holds the current into in with vo a step either side of
# in, the second the current with out a step either side of vret, and the
# third the transfer admittance from vo to in, with out and vret at AC
# ground. Its lowest frequency gives Cf - C/6 and its highest Cf.
proc line::network {line_path divider_path admittance_path} {
    set resistance [step_resistance $line_path]
    set divider [step_resistance $divider_path]

    set table [measure::read_table $admittance_path frequency]
    lassign [measure::pick $table $admittance_path {admittance_re admittance_im}] reals imaginaries
    set frequencies [lindex [dict get $table columns] 0]
    if {[llength $frequencies] < 4} {
        measure::fail "$admittance_path has [llength $frequencies] rows, need 4"
    }

    # Check that each end of the sweep is flat
    set pi [expr {acos(-1.0)}]
    set capacitances {}
    foreach index {0 1 end-1 end} {
        lappend capacitances [expr {[lindex $imaginaries $index]
                                    / (2.0 * $pi * [lindex $frequencies $index])}]
    }
    lassign $capacitances low next before high
    if {abs($next - $low) > 1e-5 * abs($low)} {
        measure::fail [format "the admittance has not reached its low-frequency\
            limit at %.4g Hz" [lindex $frequencies 0]]
    }
    if {abs($high - $before) > 1e-4 * abs($high)} {
        measure::fail [format "the admittance has not reached its high-frequency\
            limit at %.4g Hz" [lindex $frequencies end]]
    }
    set stray [expr {6.0 * ($high - $low)}]
    if {!($resistance > 0.0) || !($divider > 0.0) || !($high > 0.0) || !($stray > 0.0)} {
        measure::fail [format "the network gives no line: R %.4g ohm, divider %.4g ohm,\
            Cf %.4g F, stray %.4g F" $resistance $divider $high $stray]
    }
    return [dict create resistance $resistance divider $divider feedback $high stray $stray]
}

# Rewrite one subcircuit of a netlist
# Continuation lines are joined first. The command is called with the
# words of each instance line inside the subcircuit and its port list, and
# returns the line to keep (an empty string drops it) and whether the line
# was one of its targets. Returns the new text and the count of targets.
proc line::rewrite {text cell command} {
    set lines {}
    foreach line [split $text "\n"] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set inside 0
    set found 0
    set targets 0
    set result {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
            set inside 1
            set found 1
            set ports [lrange $words 2 end]
            lappend result $line
            continue
        }
        if {$inside && $first eq ".ends"} {
            set inside 0
        }
        if {$inside && $first ne "" && ![string match {[*.]*} $first]} {
            lassign [{*}$command $words $ports] kept target
            incr targets $target
            if {$kept ne ""} {
                lappend result $kept
            }
            continue
        }
        lappend result $line
    }
    if {!$found} {
        measure::fail "the netlist has no subcircuit $cell"
    }
    return [list [join $result "\n"] $targets]
}

# Give the nodes of an instance of a device, or nothing for another line
# Parameters are the words with an equals sign, and the word before them
# names the device, so the rule holds whatever the instances are called.
proc line::instance_nodes {words device} {
    set end [lsearch -glob $words *=*]
    if {$end < 0} {
        set end [llength $words]
    }
    if {![string match -nocase x* [lindex $words 0]]
            || ![string equal -nocase [lindex $words $end-1] $device]} {
        return {}
    }
    return [lrange $words 1 $end-2]
}

# Tie the third terminal of every instance of a device to one port
proc line::tie_bodies {text cell device net} {
    set command [list apply {{device net words ports} {
        if {$net ni $ports} {
            measure::fail "$net is not a port of the subcircuit ([join $ports { }])"
        }
        set nodes [line::instance_nodes $words $device]
        if {$nodes eq ""} {
            return [list [join $words " "] 0]
        }
        if {[llength $nodes] != 3} {
            measure::fail "[lindex $words 0] has [llength $nodes] terminals, expected 3"
        }
        return [list [join [lreplace $words 3 3 $net] " "] 1]
    }} $device $net]
    lassign [rewrite $text $cell $command] result count
    if {$count == 0} {
        measure::fail "the subcircuit $cell has no $device instance"
    }
    return [list $result $count]
}

# Replace the body of a subcircuit
proc line::replace_body {text cell body} {
    set command [list apply {{words ports} {return [list "" 1]}}]
    lassign [rewrite $text $cell $command] result count
    if {$count == 0} {
        measure::fail "the subcircuit $cell is empty"
    }
    set lines [split $result "\n"]
    set index [lsearch -regexp $lines "(?i)^\\s*\\.subckt\\s+$cell\\s"]
    return [join [linsert $lines [expr {$index + 1}] {*}$body] "\n"]
}

# Move the line's coupling to inner nets onto one port
# A capacitor between a terminal of the device and an inner net of the cell
# that is no terminal of it (a well, a divider node) is moved onto the port,
# because in the unsegmented line those nets stand still like the bodies.
# Returns the new text and the count of capacitors moved.
proc line::tie_couplings {text cell device net} {
    variable terminals {}
    set collect [list apply {{device words ports} {
        lappend line::terminals {*}[lrange [line::instance_nodes $words $device] 0 1]
        return [list [join $words " "] 0]
    }} $device]
    rewrite $text $cell $collect
    if {[llength $terminals] == 0} {
        measure::fail "the subcircuit $cell has no $device instance"
    }
    set move [list apply {{terminals net words ports} {
        if {![string match -nocase c* [lindex $words 0]] || [llength $words] < 4} {
            return [list [join $words " "] 0]
        }
        lassign [lrange $words 1 2] a b
        foreach {line other index} [list $a $b 2 $b $a 1] {
            if {$line in $terminals && $other ni $terminals && $other ni $ports} {
                return [list [join [lreplace $words $index $index $net] " "] 1]
            }
        }
        return [list [join $words " "] 0]
    }} $terminals $net]
    return [rewrite $text $cell $move]
}
