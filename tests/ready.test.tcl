# Ready tests

proc ready_error {path args} {
    return [run_script settle $path --awake 1.0 --enable 5e-6 --band 0.002 --vddd 1.2 {*}$args]
}

proc ready_figure {path} {
    set figures [expect_figures [ready_error $path] {settle_us ready_error_mv}]
    return [dict get $figures ready_error_mv]
}

# Write a release pedestal
# The output settles from enable, then a pedestal of the given size
# decays with 7.6 us from 20 us, and ready rises at 55 us.
proc pedestal_file {path pedestal args} {
    write_wake $path -end 150e-6 -ready 55e-6\
        -terms [list {5e-6 0.1 1e-6} [list 20e-6 $pedestal 7.6e-6]] {*}$args
}

# Predict the error once ready
# ready crosses half the supply 10 ns after its rise, and the final
# baseline still holds the pedestal at 150 us.
proc expected_error_mv {pedestal} {
    set at_ready [expr {exp(-(55.01e-6 - 20e-6) / 7.6e-6)}]
    set at_end [expr {exp(-(150e-6 - 20e-6) / 7.6e-6)}]
    return [expr {1e3 * abs($pedestal) * ($at_ready - $at_end)}]
}

test ready_falling_pedestal {
    pedestal_file [scratch w.dat] -0.06
    near [ready_figure [scratch w.dat]] [expected_error_mv -0.06] 1e-3 ready_error_mv
}

test ready_rising_pedestal {
    pedestal_file [scratch w.dat] 0.03
    near [ready_figure [scratch w.dat]] [expected_error_mv 0.03] 1e-3 ready_error_mv
}

test ready_takes_the_rising_edge {
    write_wake [scratch w.dat] -end 60e-6 -ready 30e-6\
        -spikes {{20e-6 0.005} {35e-6 0.001}}
    near [ready_figure [scratch w.dat]] 1.0 1e-3 ready_error_mv
}

test ready_picks_the_larger_bump_first {
    write_wake [scratch w.dat] -end 60e-6 -ready 30e-6\
        -spikes {{35e-6 0.0015} {40e-6 -0.0009}}
    near [ready_figure [scratch w.dat]] 1.5 1e-3 ready_error_mv
}

test ready_picks_the_larger_bump_last {
    write_wake [scratch w.dat] -end 60e-6 -ready 30e-6\
        -spikes {{35e-6 0.0009} {40e-6 -0.0015}}
    near [ready_figure [scratch w.dat]] 1.5 1e-3 ready_error_mv
}

test ready_settled_output_reads_zero {
    write_wake [scratch w.dat] -end 60e-6 -ready 30e-6
    expect {[ready_figure [scratch w.dat]] == 0} "ready_error_mv is not 0"
}

test ready_never_rises_fails {
    write_wake [scratch w.dat] -end 60e-6 -ready {}
    expect_failure [ready_error [scratch w.dat]] "ready never rises"
}

test ready_falling_edge_fails {
    write_wake [scratch w.dat] -end 60e-6 -ready 30e-6 -fall 1
    expect_failure [ready_error [scratch w.dat]] "already high at enable"
}

test ready_below_half_supply_fails {
    write_wake [scratch w.dat] -end 60e-6 -ready 30e-6 -vddd 0.5
    expect_failure [ready_error [scratch w.dat]] "ready never rises"
}

test ready_short_record_fails {
    write_wake [scratch w.dat] -end 60e-6 -ready 52e-6
    expect_failure [ready_error [scratch w.dat]] "after ready rises, need 10 us"
}

test ready_missing_column_fails {
    write_table [scratch w.dat] {time v(out)} {{0 1e-6 2e-6} {2.4 2.4 2.4}}
    expect_failure [ready_error [scratch w.dat]] "has 2 columns"
}

test ready_swapped_columns_fail {
    write_wake [scratch w.dat] -end 60e-6 -ready 30e-6
    set channel [open [scratch w.dat] r]
    set text [read $channel]
    close $channel
    set channel [open [scratch w.dat] w]
    puts -nonewline $channel [string map {v(out) v(ready) v(ready) v(out)} $text]
    close $channel
    expect_failure [ready_error [scratch w.dat]] "expected time, v(out), v(ready)"
}

test ready_missing_supply_fails {
    write_wake [scratch w.dat] -end 60e-6 -ready 30e-6
    expect_failure [run_script settle [scratch w.dat] --awake 1.0 --enable 5e-6\
        --band 0.002] "missing option --vddd"
}

test ready_bad_supply_fails {
    write_wake [scratch w.dat] -end 60e-6 -ready 30e-6
    expect_failure [run_script settle [scratch w.dat] --awake 1.0 --enable 5e-6\
        --band 0.002 --vddd 1.2v] "not a number"
}
