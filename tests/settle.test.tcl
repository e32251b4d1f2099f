# Settle tests

# Write a settling output
# The output sits at 0.5 V until enable at 5 us, then approaches 1.2 V
# with a step of the given size and time constant.
proc settle_file {path step tau {end 40e-6} {glitch {}}} {
    set times [time_axis 10e-9 $end]
    set values {}
    foreach t $times {
        if {$t < 5e-6} {
            set v 0.5
        } else {
            set v [expr {1.2 + $step * exp(-($t - 5e-6) / $tau)}]
        }
        if {$glitch ne "" && abs($t - $glitch) < 5e-9} {
            set v [expr {$v + 0.01}]
        }
        lappend values $v
    }
    write_table $path {time v(out)} [list $times $values]
}

# Predict the settling time
# The final level is the last sample at 40 us, which still carries a little
# of the step, so the band is crossed slightly before tau ln(step/band).
proc expected_settle_us {step tau band} {
    set x [expr {-$tau * log($band / abs($step) + exp(-35e-6 / $tau))}]
    return [expr {1e6 * $x}]
}

test settle_falling_step {
    settle_file [scratch s.dat] 0.1 2e-6
    set figures [expect_figures [run_script settle [scratch s.dat] --awake 1.0 --enable 5e-6\
        --band 0.002] settle_us]
    near [dict get $figures settle_us] [expected_settle_us 0.1 2e-6 0.002] 1e-3 settle_us
}

test settle_rising_step {
    settle_file [scratch s.dat] -0.1 4e-6
    set figures [expect_figures [run_script settle [scratch s.dat] --awake 1.0 --enable 5e-6\
        --band 0.002] settle_us]
    near [dict get $figures settle_us] [expected_settle_us -0.1 4e-6 0.002] 1e-3 settle_us
}

test settle_inside_band {
    settle_file [scratch s.dat] 0.001 2e-6
    set figures [expect_figures [run_script settle [scratch s.dat] --awake 1.0 --enable 5e-6\
        --band 0.002] settle_us]
    expect {[dict get $figures settle_us] == 0} "settle_us is not 0"
}

test settle_short_record_fails {
    settle_file [scratch s.dat] 0.1 2e-6 20e-6
    expect_failure [run_script settle [scratch s.dat] --awake 1.0 --enable 5e-6 --band 0.002]\
        "need 10 us"
}

test settle_late_glitch_fails {
    settle_file [scratch s.dat] 0.1 2e-6 40e-6 35e-6
    expect_failure [run_script settle [scratch s.dat] --awake 1.0 --enable 5e-6 --band 0.002]\
        "need 10 us"
}

test settle_enable_past_data_fails {
    settle_file [scratch s.dat] 0.1 2e-6
    expect_failure [run_script settle [scratch s.dat] --awake 1.0 --enable 50e-6 --band 0.002]\
        "outside the data"
}

test settle_missing_file_fails {
    expect_failure [run_script settle [scratch absent.dat] --awake 1.0 --enable 5e-6 --band 0.002]\
        "no such file"
}

test settle_nonnumeric_fails {
    expect_failure [run_script settle [case pulse_nonnumeric.dat] --awake 1.0 --enable 1e-6\
        --band 0.002] "line 12: not a number"
}

test settle_truncated_fails {
    expect_failure [run_script settle [case pulse_truncated.dat] --awake 1.0 --enable 1e-6\
        --band 0.002] "line 42: expected 2 fields, found 1"
}

test settle_output_never_wakes {
    settle_file [scratch s.dat] 0.1 2e-6
    set figures [expect_figures [run_script settle [scratch s.dat] --awake 1.5\
        --enable 5e-6 --band 0.002] settle_us]
    near [dict get $figures settle_us] 35.0 1e-3 settle_us
}

test settle_missing_awake_fails {
    settle_file [scratch s.dat] 0.1 2e-6
    expect_failure [run_script settle [scratch s.dat] --enable 5e-6 --band 0.002]\
        "missing option --awake"
}
