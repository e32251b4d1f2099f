# Integral nonlinearity of the charge gain

source [file join [file dirname [file normalize [info script]]] measure.tcl]

measure::run {
    set options [measure::arguments $argv {--start {1 0} --vref {1 0} --point {2 1}\
        --table {1 0} --vo-band {1 0}} 0]
    set start [measure::number [measure::option $options --start] --start]
    set vref [measure::number [measure::option $options --vref] --vref]

    # Take the band in which vo must rest
    # A detector leakage moves vo from vref by its drop across Rf, so a run
    # with leakage widens the band. The input must still rest at vref.
    set vo_band 0.05
    if {[dict exists $options --vo-band]} {
        set vo_band [measure::number [measure::option $options --vo-band] --vo-band]
        if {$vo_band <= 0.0} {
            measure::fail "--vo-band must be positive"
        }
    }
    set points [measure::option $options --point]
    if {[llength $points] < 7} {
        measure::fail "[llength $points] points given, need at least 7"
    }

    # Measure each peak and the swing of the fold nodes
    set charges {}
    set peaks {}
    set excursions {0.0 0.0}
    foreach point $points {
        lassign $point charge_text path
        set charge [measure::number $charge_text --point]
        if {$charge <= 0.0} {
            measure::fail "--point charge must be positive"
        }
        set table [measure::read_table $path time]
        set times [lindex [dict get $table columns] 0]
        lassign [measure::pick $table $path {out vo input fold_vo fold_mirror}]\
            values vo input fold_vo fold_mirror
        measure::check_rest $times $vo $start $vref vo $vo_band
        measure::check_rest $times $input $start $vref input
        set pulse [measure::pulse_peak $times $values $start]
        lappend charges $charge
        lappend peaks [dict get $pulse peak]
        set index 0
        foreach fold [list $fold_vo $fold_mirror] {
            set excursion [measure::excursion $times $fold $start]
            lset excursions $index [expr {max([lindex $excursions $index], $excursion)}]
            incr index
        }
    }

    # Fit the line and report each deviation
    lassign [measure::line_fit $charges $peaks] slope offset
    set largest [tcl::mathfunc::max {*}$peaks]
    measure::progress [format "line: %.6g mV/fC, offset %.4g mV"\
        [expr {$slope * 1e3 / 1e15}] [expr {1e3 * $offset}]]
    set worst 0.0
    set number 0
    set rows {}
    foreach charge $charges peak $peaks {
        incr number
        set deviation [expr {$peak - ($slope * $charge + $offset)}]
        set percent [expr {100.0 * $deviation / $largest}]
        lappend rows [format " %.8e  %.8e  %.8e" $charge $peak $percent]
        measure::progress [format "point %d: %.6g fC, peak %.6g mV,\
            deviation %+.4f%% of the largest peak" $number\
            [expr {1e15 * $charge}] [expr {1e3 * $peak}] $percent]
        set worst [expr {max($worst, abs($percent))}]
    }

    # Write the points for the datasheet
    if {[dict exists $options --table]} {
        set table_path [lindex [dict get $options --table] 0]
        set channel [open $table_path w]
        puts $channel " charge  peak  deviation_pct"
        puts $channel [join [lsort -real -index 0 $rows] "\n"]
        close $channel
        measure::progress "wrote the points to $table_path"
    }

    # Compare the peak per unit charge
    set ratios {}
    foreach charge $charges peak $peaks {
        lappend ratios [expr {$peak / $charge}]
    }
    set mean [expr {[tcl::mathop::+ {*}$ratios] / [llength $ratios]}]
    set spread [expr {100.0 * ([tcl::mathfunc::max {*}$ratios]
                               - [tcl::mathfunc::min {*}$ratios]) / $mean}]
    measure::progress [format "peak per unit charge spreads by %.4f%%, fold nodes\
        swing by %.4g and %.4g mV" $spread [expr {1e3 * [lindex $excursions 0]}]\
        [expr {1e3 * [lindex $excursions 1]}]]

    measure::figure inl_pct $worst
    measure::figure gain_spread_pct $spread
    measure::figure fold_vo_excursion_mv [expr {1e3 * [lindex $excursions 0]}]
    measure::figure fold_mirror_excursion_mv [expr {1e3 * [lindex $excursions 1]}]
}
