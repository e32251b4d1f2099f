# Start-up time of the bias currents

source [file join [file dirname [file normalize [info script]]] measure.tcl]

measure::run {
    set options [measure::arguments $argv {--event {2 1}} 0]
    set events [measure::option $options --event]

    # Read each record
    set records {}
    set running 0.0
    foreach event $events {
        lassign $event event_text path
        set event_time [measure::number $event_text --event]
        set table [measure::read_table $path time 2]
        lassign [dict get $table columns] times currents
        if {$event_time < [lindex $times 0] || $event_time >= [lindex $times end]} {
            measure::fail "event at $event_time s is outside $path"
        }
        set final [lindex $currents end]
        if {$final == 0.0} {
            measure::fail "$path ends at zero current"
        }
        set running [expr {max($running, abs($final))}]
        lappend records $path $event_time $times $currents
    }

    # Measure each record against the running current
    # Every record ends in the same state, so the largest final current is
    # the running one. A record that ends away from it never started, and
    # its time is the whole record after the event.
    set band [expr {0.02 * $running}]
    set worst {}
    foreach {path event_time times currents} $records {
        set final [lindex $currents end]
        if {abs(abs($final) - $running) > $band} {
            set time [expr {1e6 * ([lindex $times end] - $event_time)}]
            measure::progress [format "%s: ends at %.6g A, not within 2%% of the\
                running %.6g A, so it did not start in %.6g us" $path $final\
                $running $time]
        } else {
            set excursion [measure::last_excursion $times $currents $final\
                $band $event_time]
            set time [expr {$excursion eq "" ? 0.0 : 1e6 * ($excursion - $event_time)}]
            measure::progress [format "%s: final %.6g A, within 2%% after %.6g us"\
                $path $final $time]
        }
        if {$worst eq "" || $time > $worst} {
            set worst $time
        }
    }

    measure::figure time_us $worst
}
