# Start-up tests

# Write a supply current
# The current is zero until the event, then rises to its final value with
# the given time constant.
proc startup_file {path event tau final} {
    set times [time_axis 10e-9 30e-6]
    set currents {}
    foreach t $times {
        if {$t < $event} {
            lappend currents 0.0
        } else {
            lappend currents [expr {$final * (1.0 - exp(-($t - $event) / $tau))}]
        }
    }
    write_table $path {time i(vdd)} [list $times $currents]
}

test startup_worst_last {
    startup_file [scratch a.dat] 2e-6 1e-6 10e-6
    startup_file [scratch b.dat] 1e-6 2e-6 10e-6
    set figures [expect_figures [run_script startup --event 2e-6 [scratch a.dat]\
        --event 1e-6 [scratch b.dat]] time_us]
    near [dict get $figures time_us] [expr {2.0 * log(50.0)}] 1e-3 time_us
}

test startup_worst_first {
    startup_file [scratch a.dat] 2e-6 1e-6 10e-6
    startup_file [scratch b.dat] 1e-6 2e-6 10e-6
    set figures [expect_figures [run_script startup --event 1e-6 [scratch b.dat]\
        --event 2e-6 [scratch a.dat]] time_us]
    near [dict get $figures time_us] [expr {2.0 * log(50.0)}] 1e-3 time_us
}

test startup_negative_current {
    startup_file [scratch a.dat] 2e-6 1e-6 -10e-6
    set figures [expect_figures [run_script startup --event 2e-6 [scratch a.dat]]\
        time_us]
    near [dict get $figures time_us] [expr {log(50.0)}] 1e-3 time_us
}

test startup_dead_record_takes_its_length {
    startup_file [scratch a.dat] 2e-6 1e-6 10e-6
    startup_file [scratch b.dat] 1e-6 2e-6 0.5e-6
    set figures [expect_figures [run_script startup --event 2e-6 [scratch a.dat]\
        --event 1e-6 [scratch b.dat]] time_us]
    near [dict get $figures time_us] 29.0 1e-3 time_us
}

test startup_dead_record_first {
    startup_file [scratch a.dat] 2e-6 1e-6 10e-6
    startup_file [scratch b.dat] 1e-6 2e-6 0.5e-6
    set figures [expect_figures [run_script startup --event 1e-6 [scratch b.dat]\
        --event 2e-6 [scratch a.dat]] time_us]
    near [dict get $figures time_us] 29.0 1e-3 time_us
}

test startup_zero_current_fails {
    startup_file [scratch a.dat] 2e-6 1e-6 0.0
    expect_failure [run_script startup --event 2e-6 [scratch a.dat]] "zero current"
}

test startup_no_file_fails {
    expect_failure [run_script startup] "missing option --event"
}

test startup_missing_file_fails {
    startup_file [scratch a.dat] 2e-6 1e-6 10e-6
    expect_failure [run_script startup --event 2e-6 [scratch a.dat]\
        --event 1e-6 [scratch absent.dat]] "no such file"
}

test startup_nonnumeric_fails {
    expect_failure [run_script startup --event 1e-6 [case pulse_nonnumeric.dat]]\
        "line 12: not a number"
}

test startup_truncated_fails {
    expect_failure [run_script startup --event 1e-6 [case pulse_truncated.dat]]\
        "line 42: expected 2 fields, found 1"
}
