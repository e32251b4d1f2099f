# Settle tests

# Write a settling output
# The output sits at 0.5 V until enable at 5 us, then approaches 1.2 V
# with a step of the given size and time constant. ready rises at 25 us.
proc settle_file {path step tau {end 40e-6} {glitch {}}} {
    set spikes {}
    if {$glitch ne ""} {
        set spikes [list [list $glitch 0.01]]
    }
    write_wake $path -end $end -terms [list [list 5e-6 $step $tau]] -spikes $spikes
}

# Predict the settling time
# The final level is the last sample at 40 us, which still carries a little
# of the step, so the band is crossed slightly before tau ln(step/band).
proc expected_settle_us {step tau band} {
    set x [expr {-$tau * log($band / abs($step) + exp(-35e-6 / $tau))}]
    return [expr {1e6 * $x}]
}

proc settle {path args} {
    return [run_script settle $path --awake 1.0 --enable 5e-6 --band 0.002 --vddd 1.2 {*}$args]
}

test settle_falling_step {
    settle_file [scratch s.dat] 0.1 2e-6
    set figures [expect_figures [settle [scratch s.dat]] {settle_us ready_error_mv}]
    near [dict get $figures settle_us] [expected_settle_us 0.1 2e-6 0.002] 1e-3 settle_us
}

test settle_rising_step {
    settle_file [scratch s.dat] -0.1 4e-6
    set figures [expect_figures [settle [scratch s.dat]] {settle_us ready_error_mv}]
    near [dict get $figures settle_us] [expected_settle_us -0.1 4e-6 0.002] 1e-3 settle_us
}

test settle_inside_band {
    settle_file [scratch s.dat] 0.001 2e-6
    set figures [expect_figures [settle [scratch s.dat]] {settle_us ready_error_mv}]
    expect {[dict get $figures settle_us] == 0} "settle_us is not 0"
}

test settle_short_record_fails {
    settle_file [scratch s.dat] 0.1 2e-6 20e-6
    expect_failure [settle [scratch s.dat]] "after the last excursion, need 10 us"
}

test settle_late_glitch_fails {
    settle_file [scratch s.dat] 0.1 2e-6 40e-6 35e-6
    expect_failure [settle [scratch s.dat]] "after the last excursion, need 10 us"
}

test settle_enable_past_data_fails {
    settle_file [scratch s.dat] 0.1 2e-6
    expect_failure [run_script settle [scratch s.dat] --awake 1.0 --enable 50e-6\
        --band 0.002 --vddd 1.2] "outside the data"
}

test settle_missing_file_fails {
    expect_failure [settle [scratch absent.dat]] "no such file"
}

test settle_nonnumeric_fails {
    expect_failure [settle [case wake_nonnumeric.dat]] "line 12: not a number"
}

test settle_truncated_fails {
    expect_failure [settle [case wake_truncated.dat]] "line 42: expected 3 fields, found 2"
}

test settle_output_never_wakes {
    settle_file [scratch s.dat] 0.1 2e-6
    set figures [expect_figures [run_script settle [scratch s.dat] --awake 1.5\
        --enable 5e-6 --band 0.002 --vddd 1.2] {settle_us ready_error_mv}]
    near [dict get $figures settle_us] 35.0 1e-3 settle_us
    near [dict get $figures ready_error_mv] 300.0 1e-3 ready_error_mv
}

test settle_missing_awake_fails {
    settle_file [scratch s.dat] 0.1 2e-6
    expect_failure [run_script settle [scratch s.dat] --enable 5e-6 --band 0.002\
        --vddd 1.2] "missing option --awake"
}
