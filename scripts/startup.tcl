# Start-up time of the bias currents

source [file join [file dirname [file normalize [info script]]] measure.tcl]

measure::run {
    set options [measure::arguments $argv {--event {2 1}} 0]
    set events [measure::option $options --event]

    # Measure each file
    set worst {}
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
        set excursion [measure::last_excursion $times $currents $final\
            [expr {0.02 * abs($final)}] $event_time]
        set time [expr {$excursion eq "" ? 0.0 : 1e6 * ($excursion - $event_time)}]
        measure::progress [format "%s: final %.6g A, within 2%% after %.6g us"\
            $path $final $time]
        if {$worst eq "" || $time > $worst} {
            set worst $time
        }
    }

    measure::figure time_us $worst
}
