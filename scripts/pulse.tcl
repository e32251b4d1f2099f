# Charge gain and decay of one pulse

source [file join [file dirname [file normalize [info script]]] measure.tcl]

measure::run {
    set options [measure::arguments $argv {--start {1 0} --charge {1 0} --vref {1 0} --late {1 0} --peak {1 0}} 1]
    set path [lindex [dict get $options files] 0]
    set start [measure::number [measure::option $options --start] --start]
    set charge [measure::number [measure::option $options --charge] --charge]
    set vref [measure::number [measure::option $options --vref] --vref]
    if {$charge <= 0.0} {
        measure::fail "--charge must be positive"
    }

    # Read the waveforms
    # The peak comes from its own record where one is given, taken with a
    # finer step than the long record that the fit reads.
    set table [measure::read_table $path time]
    set times [lindex [dict get $table columns] 0]
    lassign [measure::pick $table $path {out vo input}] values vo input
    measure::progress "read [llength $times] samples from $path"
    lassign [list $times $values $vo $input] peak_times peak_values peak_vo peak_input
    if {[dict exists $options --peak]} {
        set peak_path [lindex [dict get $options --peak] 0]
        set peak_table [measure::read_table $peak_path time]
        set peak_times [lindex [dict get $peak_table columns] 0]
        lassign [measure::pick $peak_table $peak_path {out vo input}] peak_values peak_vo peak_input
        measure::progress "read [llength $peak_times] samples from $peak_path"

        # Check the long record at rest too
        measure::check_rest $times $vo $start $vref vo
        measure::check_rest $times $input $start $vref input
    }

    # Check the amplifier at rest
    measure::check_rest $peak_times $peak_vo $start $vref vo
    set offset [expr {[measure::check_rest $peak_times $peak_input $start $vref input] - $vref}]
    measure::progress [format "vo and input at rest, input offset %.4g mV"\
        [expr {1e3 * $offset}]]

    # Measure the peak
    set peak [dict get [measure::pulse_peak $peak_times $peak_values $start] peak]
    set pulse [measure::pulse_peak $times $values $start]
    set signal {}
    foreach v $values {
        lappend signal [expr {[dict get $pulse baseline] - $v}]
    }
    measure::progress [format "peak %.6g mV, %.6g mV in the long record at %.6g us"\
        [expr {1e3 * $peak}] [expr {1e3 * [dict get $pulse peak]}]\
        [expr {1e6 * [dict get $pulse time]}]]

    # Fit the decay
    set early 0.3e-6
    set t1 [expr {[dict get $pulse time] + $early}]
    set fit [measure::decay_fit $times $signal $t1 [dict get $pulse index] $peak]
    measure::progress [format "decay fit from %.6g to %.6g us in %d iterations,\
        offset %.4g mV" [expr {1e6 * $t1}] [expr {1e6 * [dict get $fit t2]}]\
        [dict get $fit iterations] [expr {1e3 * [dict get $fit offset]}]]

    # Fit again from later after the peak
    # A large detector capacitance slows the rise, which is then still in
    # the first window.
    if {[dict exists $options --late]} {
        set delay [measure::number [measure::option $options --late] --late]
        if {$delay <= $early} {
            measure::fail [format "--late must open the window after %g us" [expr {1e6 * $early}]]
        }
        set t1 [expr {[dict get $pulse time] + $delay}]
        set late [measure::decay_fit $times $signal $t1 [dict get $pulse index] $peak]
        measure::progress [format "late fit from %.6g to %.6g us, tau %.6g us"\
            [expr {1e6 * $t1}] [expr {1e6 * [dict get $late t2]}]\
            [expr {1e6 * [dict get $late tau]}]]
    }

    measure::figure gain_mv_fc [expr {1e3 * $peak / (1e15 * $charge)}]
    measure::figure tau_us [expr {1e6 * [dict get $fit tau]}]
    measure::figure residual_pct [expr {100.0 * [dict get $fit residual] / $peak}]
    if {[info exists late]} {
        measure::figure residual_late_pct [expr {100.0 * [dict get $late residual] / $peak}]
    }
    measure::figure input_offset_mv [expr {1e3 * $offset}]
}
