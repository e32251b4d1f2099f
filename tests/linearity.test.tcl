# Linearity tests

# Write seven pulses with given deviations
# Peaks follow 1.8 mV/fC from 10 to 70 fC plus one deviation (V) per point.
proc linearity_points {deviations args} {
    set arguments {}
    set number 0
    foreach deviation $deviations {
        incr number
        set charge [expr {$number * 10e-15}]
        set peak [expr {1.8e-3 * 1e15 * $charge + $deviation}]
        set path [scratch point$number.dat]
        write_pulse $path [list [list $peak 5e-6]] -end 10e-6 -step 50e-9 {*}$args
        lappend arguments --point $charge $path
    }
    return $arguments
}

# Compute the expected INL by the hat matrix
# The residual of a least-squares line is (I - H) d, with H built from the
# charges alone, so it does not depend on the fitted slope.
proc expected_inl {deviations} {
    set n [llength $deviations]
    set xs {}
    for {set i 1} {$i <= $n} {incr i} {
        lappend xs [expr {10.0 * $i}]
    }
    set mean [expr {[tcl::mathop::+ {*}$xs] / $n}]
    set sxx 0.0
    foreach x $xs {
        set sxx [expr {$sxx + ($x - $mean) ** 2}]
    }
    set worst 0.0
    set largest 0.0
    foreach xi $xs di $deviations {
        set residual $di
        foreach xj $xs dj $deviations {
            set h [expr {1.0 / $n + ($xi - $mean) * ($xj - $mean) / $sxx}]
            set residual [expr {$residual - $h * $dj}]
        }
        set worst [expr {max($worst, abs($residual))}]
        set largest [expr {max($largest, 1.8e-3 * $xi + $di)}]
    }
    return [expr {100.0 * $worst / $largest}]
}

test linearity_worst_at_first_point {
    set deviations {0.6e-3 0 0 0 0 0 -0.2e-3}
    set figures [expect_figures [run_script linearity --start 1e-6\
        {*}[linearity_points $deviations]] inl_pct]
    near [dict get $figures inl_pct] [expected_inl $deviations] 1e-4 inl_pct
}

test linearity_worst_at_last_point {
    set deviations {0.2e-3 0 0 0 0 0 -0.6e-3}
    set figures [expect_figures [run_script linearity --start 1e-6\
        {*}[linearity_points $deviations]] inl_pct]
    near [dict get $figures inl_pct] [expected_inl $deviations] 1e-4 inl_pct
}

test linearity_straight_line {
    set figures [expect_figures [run_script linearity --start 1e-6\
        {*}[linearity_points {0 0 0 0 0 0 0}]] inl_pct]
    expect {[dict get $figures inl_pct] < 1e-4} "INL of a straight line is not zero"
}

test linearity_prints_each_point {
    set result [run_script linearity --start 1e-6 {*}[linearity_points {0 0 0 0 0 0 0}]]
    expect_figures $result inl_pct
    expect {[regexp -all -line {^point [1-7]: } [dict get $result stdout]] == 7}\
        "not one progress line per point"
}

test linearity_six_points_fails {
    expect_failure [run_script linearity --start 1e-6\
        {*}[linearity_points {0 0 0 0 0 0}]] "need at least 7"
}

test linearity_rising_point_fails {
    set arguments [linearity_points {0 0 0 0 0 0 0}]
    write_pulse [scratch point4.dat] {{0.072 5e-6}} -end 10e-6 -step 50e-9 -sign -1.0
    expect_failure [run_script linearity --start 1e-6 {*}$arguments] "no falling pulse"
}

test linearity_missing_file_fails {
    set arguments [linearity_points {0 0 0 0 0 0 0}]
    file delete [scratch point7.dat]
    expect_failure [run_script linearity --start 1e-6 {*}$arguments] "no such file"
}

test linearity_garbled_file_fails {
    set arguments [linearity_points {0 0 0 0 0 0}]
    lappend arguments --point 70e-15 [case pulse_truncated.dat]
    expect_failure [run_script linearity --start 1e-6 {*}$arguments] "found 1"
}
