# Measurement tests

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join /tmp measure-tests-[pid]]
set tests {}

# Register a test
proc test {name body} {
    lappend ::tests $name $body
}

# Fail the current test
proc expect {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        error $message
    }
}

proc near {actual expected tolerance what} {
    if {!([string is double -strict $actual]
          && abs($actual - $expected) <= $tolerance * abs($expected))} {
        error "$what is $actual, expected $expected within [expr {100.0 * $tolerance}]%"
    }
}

proc case {name} {
    return [file join $::cases $name]
}

proc scratch {name} {
    return [file join $::scratch $name]
}

# Run one measurement script
# Returns its status, output, error text and figures. Lines that look like
# a figure but are not one, or other lines that mention an error on success,
# are listed as problems.
proc run_script {name args} {
    set out [scratch stdout.txt]
    set err [scratch stderr.txt]
    set status 0
    set script [file join $::root scripts $name.tcl]
    if {[catch {exec [info nameofexecutable] $script {*}$args > $out 2> $err} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "cannot run $name.tcl: $message"
        }
        set status [lindex $code 2]
    }
    set result [dict create status $status figures {} problems {}]
    foreach {key path} [list stdout $out stderr $err] {
        set channel [open $path r]
        dict set result $key [string trimright [read $channel] "\n"]
        close $channel
    }
    foreach line [split [dict get $result stdout] "\n"] {
        if {[regexp {^([a-z][a-z0-9_]*) = (\S+)$} $line -> figure value]} {
            dict set result figures $figure $value
            continue
        } elseif {[string match *=* $line]} {
            dict lappend result problems "stray '=' in: $line"
        }
        if {$status == 0 && [string match -nocase *error* $line]} {
            dict lappend result problems "error on success: $line"
        }
    }
    return $result
}

# Check a successful run and return its figures
proc expect_figures {result names} {
    if {[dict get $result status] != 0} {
        error "exit [dict get $result status]: [dict get $result stderr]"
    }
    if {[dict get $result problems] ne ""} {
        error [join [dict get $result problems] "; "]
    }
    if {[dict get $result stderr] ne ""} {
        error "unexpected output on stderr: [dict get $result stderr]"
    }
    set figures [dict get $result figures]
    if {[lsort [dict keys $figures]] ne [lsort $names]} {
        error "figures are [dict keys $figures], expected $names"
    }
    return $figures
}

# Check a failed run
# The failure must be exit 1 with one stderr line and no figure, and its
# message must contain the given pattern so that it fails for the right reason.
proc expect_failure {result {pattern *}} {
    set stderr [dict get $result stderr]
    if {[dict get $result status] != 1} {
        error "exit [dict get $result status], expected 1 ([dict get $result stdout])"
    }
    if {[dict get $result figures] ne ""} {
        error "figures printed on failure: [dict get $result figures]"
    }
    if {[llength [split $stderr "\n"]] != 1 || ![string match "measure: *" $stderr]} {
        error "stderr is not one 'measure:' line: $stderr"
    }
    if {![string match -nocase "*$pattern*" $stderr]} {
        error "failed for another reason: $stderr"
    }
}

# Write a table as wrdata does
proc write_table {path names columns} {
    set channel [open $path w]
    puts $channel " [join $names {  }]"
    set rows [llength [lindex $columns 0]]
    for {set i 0} {$i < $rows} {incr i} {
        set line ""
        foreach column $columns {
            append line [format " %.8e " [lindex $column $i]]
        }
        puts $channel $line
    }
    close $channel
}

# Make a time axis
# Each time is rounded as the file will hold it, so the signal is computed
# at exactly the time that the script reads.
proc time_axis {step end} {
    set times {}
    set count [expr {int(round($end / $step))}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend times [expr {double([format %.8e [expr {$i * $step}]])}]
    }
    return $times
}

# Write a falling pulse
# The signal is a sum of exponentials from the start plus an offset, and
# the output is the baseline minus sign times the signal. The amplifier's
# vo and input rest at their levels, vo moving at a constant slope if one is
# given, and the fold nodes follow the signal with the gains in -fold.
proc write_pulse {path terms args} {
    set options [dict merge {-start 1e-6 -end 30e-6 -step 10e-9 -offset 0.0
                             -baseline 0.9 -sign 1.0 -vo 1.8 -input 1.8
                             -slope 0.0 -fold {0.0 0.0}} $args]
    dict with options {}
    lassign ${-fold} fold_vo_gain fold_mirror_gain
    set times [time_axis ${-step} ${-end}]
    set values {}
    set vo {}
    set input {}
    set fold_vo {}
    set fold_mirror {}
    foreach t $times {
        set signal 0.0
        if {$t >= ${-start}} {
            set signal ${-offset}
            foreach term $terms {
                lassign $term amplitude tau
                set signal [expr {$signal + $amplitude * exp(-($t - ${-start}) / $tau)}]
            }
        }
        lappend values [expr {${-baseline} - ${-sign} * $signal}]
        lappend vo [expr {${-vo} + ${-slope} * $t}]
        lappend input ${-input}
        lappend fold_vo [expr {0.5 + $fold_vo_gain * $signal}]
        lappend fold_mirror [expr {0.6 + $fold_mirror_gain * $signal}]
    }
    write_table $path {time out vo input fold_vo fold_mirror}\
        [list $times $values $vo $input $fold_vo $fold_mirror]
}

# Write a wake record
# The output rests until enable, then sits at the final level plus the
# exponential terms {start amplitude tau} and the one-sample spikes
# {time amplitude}. ready rises from 0 to vddd over 20 ns from its rise
# time (or falls there with -fall 1), and an empty rise time keeps it low.
proc write_wake {path args} {
    set options [dict merge {-end 40e-6 -step 10e-9 -enable 5e-6 -rest 0.5
                             -final 1.2 -terms {} -spikes {} -ready 25e-6
                             -vddd 1.2 -fall 0} $args]
    dict with options {}
    set times [time_axis ${-step} ${-end}]
    set outputs {}
    set readies {}
    foreach t $times {
        if {$t < ${-enable}} {
            set v ${-rest}
        } else {
            set v ${-final}
            foreach term ${-terms} {
                lassign $term start amplitude tau
                if {$t >= $start} {
                    set v [expr {$v + $amplitude * exp(-($t - $start) / $tau)}]
                }
            }
        }
        foreach spike ${-spikes} {
            lassign $spike time amplitude
            if {abs($t - $time) < 0.5 * ${-step}} {
                set v [expr {$v + $amplitude}]
            }
        }
        lappend outputs $v
        set high 0.0
        if {${-ready} ne ""} {
            set high [expr {min(max(($t - ${-ready}) / 20e-9, 0.0), 1.0)}]
        }
        if {${-fall}} {
            set high [expr {1.0 - $high}]
        }
        lappend readies [expr {${-vddd} * $high}]
    }
    write_table $path {time v(out) v(ready)} [list $times $outputs $readies]
}

# Load the tests
foreach file [lsort [glob -nocomplain -directory [file join $root tests] *.test.tcl]] {
    source $file
}
if {[llength $tests] == 0} {
    puts "no tests found"
    puts "0 passed, 1 failed"
    exit 1
}

# Run every test in its own scratch folder
set passed 0
set failed 0
foreach {name body} $tests {
    file delete -force $scratch
    file mkdir $scratch
    cd $scratch
    if {[catch {apply [list {} $body]} message]} {
        puts "FAIL  $name: $message"
        incr failed
    } else {
        puts "pass  $name"
        incr passed
    }
    cd /
}
file delete -force $scratch

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
