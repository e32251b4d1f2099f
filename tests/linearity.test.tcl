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
    set figures [expect_figures [run_script linearity --start 1e-6 --vref 1.8\
        {*}[linearity_points $deviations]] {inl_pct gain_spread_pct fold_vo_excursion_mv fold_mirror_excursion_mv}]
    near [dict get $figures inl_pct] [expected_inl $deviations] 1e-4 inl_pct
}

test linearity_worst_at_last_point {
    set deviations {0.2e-3 0 0 0 0 0 -0.6e-3}
    set figures [expect_figures [run_script linearity --start 1e-6 --vref 1.8\
        {*}[linearity_points $deviations]] {inl_pct gain_spread_pct fold_vo_excursion_mv fold_mirror_excursion_mv}]
    near [dict get $figures inl_pct] [expected_inl $deviations] 1e-4 inl_pct
}

test linearity_straight_line {
    set figures [expect_figures [run_script linearity --start 1e-6 --vref 1.8\
        {*}[linearity_points {0 0 0 0 0 0 0}]] {inl_pct gain_spread_pct fold_vo_excursion_mv fold_mirror_excursion_mv}]
    expect {[dict get $figures inl_pct] < 1e-4} "INL of a straight line is not zero"
}

test linearity_prints_each_point {
    set result [run_script linearity --start 1e-6 --vref 1.8 {*}[linearity_points {0 0 0 0 0 0 0}]]
    expect_figures $result {inl_pct gain_spread_pct fold_vo_excursion_mv fold_mirror_excursion_mv}
    expect {[regexp -all -line {^point [1-7]: } [dict get $result stdout]] == 7}\
        "not one progress line per point"
}

test linearity_six_points_fails {
    expect_failure [run_script linearity --start 1e-6 --vref 1.8\
        {*}[linearity_points {0 0 0 0 0 0}]] "need at least 7"
}

test linearity_rising_point_fails {
    set arguments [linearity_points {0 0 0 0 0 0 0}]
    write_pulse [scratch point4.dat] {{0.072 5e-6}} -end 10e-6 -step 50e-9 -sign -1.0
    expect_failure [run_script linearity --start 1e-6 --vref 1.8 {*}$arguments] "no falling pulse"
}

test linearity_missing_file_fails {
    set arguments [linearity_points {0 0 0 0 0 0 0}]
    file delete [scratch point7.dat]
    expect_failure [run_script linearity --start 1e-6 --vref 1.8 {*}$arguments] "no such file"
}

test linearity_garbled_file_fails {
    set arguments [linearity_points {0 0 0 0 0 0}]
    lappend arguments --point 70e-15 [case pulse_truncated.dat]
    expect_failure [run_script linearity --start 1e-6 --vref 1.8 {*}$arguments] "found 1"
}

test linearity_fold_excursions {
    set arguments [linearity_points {0 0 0 0 0 0 0} -fold {-0.1 0.3}]
    set figures [expect_figures [run_script linearity --start 1e-6 --vref 1.8 {*}$arguments]\
        {inl_pct gain_spread_pct fold_vo_excursion_mv fold_mirror_excursion_mv}]
    near [dict get $figures fold_vo_excursion_mv] 12.6 1e-4 fold_vo_excursion_mv
    near [dict get $figures fold_mirror_excursion_mv] 37.8 1e-4 fold_mirror_excursion_mv

    set arguments [linearity_points {0 0 0 0 0 0 0} -fold {0.3 -0.1}]
    set figures [expect_figures [run_script linearity --start 1e-6 --vref 1.8 {*}$arguments]\
        {inl_pct gain_spread_pct fold_vo_excursion_mv fold_mirror_excursion_mv}]
    near [dict get $figures fold_vo_excursion_mv] 37.8 1e-4 fold_vo_excursion_mv
    near [dict get $figures fold_mirror_excursion_mv] 12.6 1e-4 fold_mirror_excursion_mv
}

# Spread of the peak per unit charge
# A deviation d at charge q moves that point's gain by d/q. With +0.2 mV at
# 10 fC and -0.2 mV at 70 fC the gains are 1.82 and 1.7971 mV/fC around a
# mean of 1.8024 mV/fC, a spread of 1.268%.
proc expected_spread {deviations} {
    set ratios {}
    set number 0
    foreach deviation $deviations {
        incr number
        lappend ratios [expr {1.8 + 1e3 * $deviation / (10.0 * $number)}]
    }
    set mean [expr {[tcl::mathop::+ {*}$ratios] / [llength $ratios]}]
    expr {100.0 * ([tcl::mathfunc::max {*}$ratios] - [tcl::mathfunc::min {*}$ratios]) / $mean}
}

test linearity_gain_spread {
    foreach deviations {{0.2e-3 0 0 0 0 0 -0.2e-3} {-0.2e-3 0 0 0 0 0 0.2e-3}} {
        set figures [expect_figures [run_script linearity --start 1e-6 --vref 1.8\
            {*}[linearity_points $deviations]]\
            {inl_pct gain_spread_pct fold_vo_excursion_mv fold_mirror_excursion_mv}]
        near [dict get $figures gain_spread_pct] [expected_spread $deviations] 1e-4 gain_spread_pct
    }
    expect {abs([expected_spread {0.2e-3 0 0 0 0 0 -0.2e-3}] - 1.268) < 0.001}\
        "the expected spread itself is off"
}

test linearity_not_at_rest_fails {
    set arguments [linearity_points {0 0 0 0 0 0 0}]
    write_pulse [scratch point3.dat] {{0.054 5e-6}} -end 10e-6 -step 50e-9 -input 0.85
    expect_failure [run_script linearity --start 1e-6 --vref 1.8 {*}$arguments]\
        "input is not at rest"
}

test linearity_vo_band {
    set arguments [linearity_points {0 0 0 0 0 0 0} -vo 1.7]
    expect_failure [run_script linearity --start 1e-6 --vref 1.8 {*}$arguments]\
        "vo is not at rest"
    expect_figures [run_script linearity --start 1e-6 --vref 1.8 --vo-band 0.2 {*}$arguments]\
        {inl_pct gain_spread_pct fold_vo_excursion_mv fold_mirror_excursion_mv}
    expect_failure [run_script linearity --start 1e-6 --vref 1.8 --vo-band 0.05 {*}$arguments]\
        "vo is not at rest"
}

test linearity_vo_band_keeps_input_fails {
    set arguments [linearity_points {0 0 0 0 0 0 0} -vo 1.7 -input 1.7]
    expect_failure [run_script linearity --start 1e-6 --vref 1.8 --vo-band 0.2 {*}$arguments]\
        "input is not at rest"
}

test linearity_missing_fold_column_fails {
    set arguments [linearity_points {0 0 0 0 0 0}]
    write_table [scratch point7.dat] {time out vo input fold_vo} {{0 1e-9} {0.9 0.9} {1.8 1.8} {1.8 1.8} {0.5 0.5}}
    lappend arguments --point 70e-15 [scratch point7.dat]
    expect_failure [run_script linearity --start 1e-6 --vref 1.8 {*}$arguments]\
        "no column 'fold_mirror'"
}

test linearity_table {
    # The table holds each point in charge order with its signed deviation
    # Equal bumps at both ends leave a bow: the ends above the line, the
    # middle below it.
    set deviations {0.6e-3 0 0 0 0 0 0.6e-3}
    set arguments [linearity_points $deviations]
    set reversed {}
    foreach {option charge path} $arguments {
        set reversed [linsert $reversed 0 $option $charge $path]
    }
    set figures [expect_figures [run_script linearity --start 1e-6 --vref 1.8\
        --table [scratch points.dat] {*}$reversed] {inl_pct gain_spread_pct\
        fold_vo_excursion_mv fold_mirror_excursion_mv}]
    set table [read_points [scratch points.dat]]
    expect {[llength $table] == 7} "the table has [llength $table] rows"
    lassign [lindex $table 0] charge peak first
    lassign [lindex $table end] charge_last peak_last last
    near $charge 10e-15 1e-6 "first charge"
    near $peak 18e-3 0.05 "first peak"
    set middle [lindex $table 3 2]
    expect {$first > 0.0 && $middle < 0.0} "deviations $first and $middle have the wrong signs"
    near $first [dict get $figures inl_pct] 1e-4 "first deviation"
    near $middle [expr {-0.4 * [dict get $figures inl_pct]}] 1e-3 "middle deviation"
}

# Read a table's rows after its header
proc read_points {path} {
    set channel [open $path r]
    set lines [lrange [split [string trim [read $channel]] "\n"] 1 end]
    close $channel
    set rows {}
    foreach line $lines {
        lappend rows [regexp -all -inline {\S+} $line]
    }
    return $rows
}
