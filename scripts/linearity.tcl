# Integral nonlinearity of the charge gain

source [file join [file dirname [file normalize [info script]]] measure.tcl]

measure::run {
    set options [measure::arguments $argv {--start {1 0} --point {2 1}} 0]
    set start [measure::number [measure::option $options --start] --start]
    set points [measure::option $options --point]
    if {[llength $points] < 7} {
        measure::fail "[llength $points] points given, need at least 7"
    }

    # Measure each peak
    set charges {}
    set peaks {}
    foreach point $points {
        lassign $point charge_text path
        set charge [measure::number $charge_text --point]
        set table [measure::read_table $path time 2]
        lassign [dict get $table columns] times values
        set pulse [measure::pulse_peak $times $values $start]
        lappend charges $charge
        lappend peaks [dict get $pulse peak]
    }

    # Fit the line and report each deviation
    lassign [measure::line_fit $charges $peaks] slope offset
    set largest [tcl::mathfunc::max {*}$peaks]
    measure::progress [format "line: %.6g mV/fC, offset %.4g mV"\
        [expr {$slope * 1e3 / 1e15}] [expr {1e3 * $offset}]]
    set worst 0.0
    set number 0
    foreach charge $charges peak $peaks {
        incr number
        set deviation [expr {$peak - ($slope * $charge + $offset)}]
        set percent [expr {100.0 * $deviation / $largest}]
        measure::progress [format "point %d: %.6g fC, peak %.6g mV,\
            deviation %+.4f%% of the largest peak" $number\
            [expr {1e15 * $charge}] [expr {1e3 * $peak}] $percent]
        set worst [expr {max($worst, abs($percent))}]
    }

    measure::figure inl_pct $worst
}
