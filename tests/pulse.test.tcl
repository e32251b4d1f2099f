# Pulse tests

test pulse_exact_exponential {
    write_pulse [scratch p.dat] {{0.18 5e-6}} -offset 0.002
    set figures [expect_figures [run_script pulse [scratch p.dat] --start 1e-6\
        --charge 1e-13 --vref 1.8] {gain_mv_fc tau_us residual_pct input_offset_mv}]
    near [dict get $figures gain_mv_fc] 1.82 1e-6 gain_mv_fc
    near [dict get $figures tau_us] 5.0 1e-4 tau_us
    expect {[dict get $figures residual_pct] < 1e-4} "residual is not near zero"
}

test pulse_long_time_constant {
    write_pulse [scratch p.dat] {{0.1 10e-6}} -end 56e-6
    set figures [expect_figures [run_script pulse [scratch p.dat] --start 1e-6\
        --charge 50e-15 --vref 1.8] {gain_mv_fc tau_us residual_pct input_offset_mv}]
    near [dict get $figures gain_mv_fc] 2.0 1e-6 gain_mv_fc
    near [dict get $figures tau_us] 10.0 1e-4 tau_us
}

# Integrate x^n exp(-a x) from 0 to length
proc moment {n a length} {
    set e [expr {exp(-$a * $length)}]
    switch $n {
        0 {expr {(1.0 - $e) / $a}}
        1 {expr {(1.0 - $e * (1.0 + $a * $length)) / $a ** 2}}
        2 {expr {(2.0 - $e * (($a * $length) ** 2 + 2.0 * $a * $length + 2.0)) / $a ** 3}}
    }
}

proc determinant3 {matrix} {
    lassign $matrix row0 row1 row2
    lassign $row0 a b c
    lassign $row1 d e f
    lassign $row2 g h i
    expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g)
          + $c * ($d * $h - $e * $g)}
}

# Solve a 3 by 3 system by Cramer's rule
proc solve3 {matrix vector} {
    set total [determinant3 $matrix]
    set solution {}
    for {set column 0} {$column < 3} {incr column} {
        set replaced $matrix
        for {set row 0} {$row < 3} {incr row} {
            lset replaced $row $column [lindex $vector $row]
        }
        lappend solution [expr {[determinant3 $replaced] / $total}]
    }
    return $solution
}

# Predict the residual left by a small extra term
# A small term f = F0 exp(-x/tau_fast) on top of the main decay moves the
# fit by its projection on exp(-x/tau), 1 and x exp(-x/tau) (the last from
# the change of tau), over a window of five time constants. The residual
# is f minus that projection, so it is found here in closed form, without
# the script's fit.
proc projected_residual_pct {peak fraction tau tau_fast {delay 0.3e-6}} {
    set length [expr {5.0 * $tau}]
    set slow [expr {1.0 / $tau}]
    set fast [expr {1.0 / $tau_fast}]
    set double [expr {2.0 * $slow}]
    set mixed [expr {$slow + $fast}]
    set gram [list \
        [list [moment 0 $double $length] [moment 0 $slow $length] [moment 1 $double $length]] \
        [list [moment 0 $slow $length] $length [moment 1 $slow $length]] \
        [list [moment 1 $double $length] [moment 1 $slow $length] [moment 2 $double $length]]]
    set overlap [list [moment 0 $mixed $length] [moment 0 $fast $length]\
        [moment 1 $mixed $length]]
    lassign [solve3 $gram $overlap] c1 c2 c3
    set f0 [expr {$fraction * $peak * exp(-$delay / $tau_fast)}]
    set worst 0.0
    for {set i 0} {$i <= 2500} {incr i} {
        set x [expr {$i * $length / 2500.0}]
        set residual [expr {$f0 * (exp(-$x * $fast) - $c1 * exp(-$x * $slow) - $c2
                                   - $c3 * $x * exp(-$x * $slow))}]
        set worst [expr {max($worst, abs($residual))}]
    }
    return [expr {100.0 * $worst / $peak}]
}

test pulse_fast_term_residual {
    write_pulse [scratch p.dat] {{0.097 5e-6} {0.003 50e-9}}
    set figures [expect_figures [run_script pulse [scratch p.dat] --start 1e-6 --charge 1e-13 --vref 1.8] {gain_mv_fc tau_us residual_pct input_offset_mv}]
    near [dict get $figures tau_us] 5.0 1e-3 tau_us
    near [dict get $figures residual_pct] [projected_residual_pct 0.1 0.03 5e-6 50e-9] 0.005 residual_pct
}

test pulse_slow_term_residual {
    write_pulse [scratch p.dat] {{0.097 5e-6} {0.003 300e-9}}
    set figures [expect_figures [run_script pulse [scratch p.dat] --start 1e-6 --charge 1e-13 --vref 1.8] {gain_mv_fc tau_us residual_pct input_offset_mv}]
    near [dict get $figures residual_pct] [projected_residual_pct 0.1 0.03 5e-6 300e-9] 0.005 residual_pct
}

test pulse_late_window_residual {
    write_pulse [scratch p.dat] {{0.097 5e-6} {0.003 300e-9}}
    set figures [expect_figures [run_script pulse [scratch p.dat] --start 1e-6 --charge 1e-13\
        --vref 1.8 --late 1e-6] {gain_mv_fc tau_us residual_pct residual_late_pct input_offset_mv}]
    near [dict get $figures residual_pct] [projected_residual_pct 0.1 0.03 5e-6 300e-9] 0.005 residual_pct
    near [dict get $figures residual_late_pct] [projected_residual_pct 0.1 0.03 5e-6 300e-9 1e-6]\
        0.01 residual_late_pct
    expect {[dict get $figures residual_late_pct] < 0.2 * [dict get $figures residual_pct]}\
        "the late window leaves as much as the early one"
}

test pulse_late_window_too_early_fails {
    write_pulse [scratch p.dat] {{0.18 5e-6}}
    expect_failure [run_script pulse [scratch p.dat] --start 1e-6 --charge 1e-13 --vref 1.8\
        --late 0.2e-6] "--late must open the window after 0.3 us"
}

test pulse_peak_record {
    foreach {long short} {0.18 0.1818 0.1818 0.18} {
        write_pulse [scratch long.dat] [list [list $long 5e-6]] -end 40e-6
        write_pulse [scratch short.dat] [list [list $short 5e-6]] -end 6e-6 -step 1e-9
        set figures [expect_figures [run_script pulse [scratch long.dat] --start 1e-6\
            --charge 1e-13 --vref 1.8 --peak [scratch short.dat]]\
            {gain_mv_fc tau_us residual_pct input_offset_mv}]
        near [dict get $figures gain_mv_fc] [expr {$short * 1e1}] 1e-6 gain_mv_fc
        near [dict get $figures tau_us] 5.0 1e-4 tau_us
    }
}

test pulse_peak_record_missing_fails {
    write_pulse [scratch p.dat] {{0.18 5e-6}}
    expect_failure [run_script pulse [scratch p.dat] --start 1e-6 --charge 1e-13 --vref 1.8\
        --peak [scratch absent.dat]] "no such file"
}

test pulse_peak_record_rising_fails {
    write_pulse [scratch p.dat] {{0.18 5e-6}}
    write_pulse [scratch short.dat] {{0.18 5e-6}} -end 6e-6 -sign -1.0
    expect_failure [run_script pulse [scratch p.dat] --start 1e-6 --charge 1e-13 --vref 1.8\
        --peak [scratch short.dat]] "no falling pulse"
}

test pulse_rising_fails {
    write_pulse [scratch p.dat] {{0.18 5e-6}} -sign -1.0
    expect_failure [run_script pulse [scratch p.dat] --start 1e-6 --charge 1e-13 --vref 1.8]\
        "no falling pulse"
}

test pulse_short_record_fails {
    write_pulse [scratch p.dat] {{0.18 5e-6}} -end 20e-6
    expect_failure [run_script pulse [scratch p.dat] --start 1e-6 --charge 1e-13 --vref 1.8]\
        "data end"
}

test pulse_short_baseline_fails {
    write_pulse [scratch p.dat] {{0.18 5e-6}} -start 40e-9 -step 10e-9
    expect_failure [run_script pulse [scratch p.dat] --start 40e-9 --charge 1e-13 --vref 1.8]\
        "need 5"
}

test pulse_negative_charge_fails {
    write_pulse [scratch p.dat] {{0.18 5e-6}}
    expect_failure [run_script pulse [scratch p.dat] --start 1e-6 --charge -1e-13 --vref 1.8]\
        "charge"
}

test pulse_case_file {
    set figures [expect_figures [run_script pulse [case pulse.dat] --start 1e-6\
        --charge 1e-13 --vref 1.8] {gain_mv_fc tau_us residual_pct input_offset_mv}]
    near [dict get $figures tau_us] 1.0 1e-4 tau_us
}

test pulse_missing_file_fails {
    expect_failure [run_script pulse [scratch absent.dat] --start 1e-6 --charge 1e-13 --vref 1.8]\
        "no such file"
}

test pulse_nonnumeric_fails {
    expect_failure [run_script pulse [case pulse_rest_nonnumeric.dat] --start 1e-6\
        --charge 1e-13 --vref 1.8] "line 12: not a number"
}

test pulse_truncated_fails {
    expect_failure [run_script pulse [case pulse_rest_truncated.dat] --start 1e-6\
        --charge 1e-13 --vref 1.8] "line 42: expected 4 fields, found 3"
}

test pulse_input_offset {
    foreach offset {0.003 -0.004} {
        write_pulse [scratch p.dat] {{0.18 5e-6}} -input [expr {1.8 + $offset}]
        set figures [expect_figures [run_script pulse [scratch p.dat] --start 1e-6\
            --charge 1e-13 --vref 1.8] {gain_mv_fc tau_us residual_pct input_offset_mv}]
        near [dict get $figures input_offset_mv] [expr {1e3 * $offset}] 1e-4 input_offset_mv
    }
}

test pulse_vo_moving_fails {
    write_pulse [scratch p.dat] {{0.18 5e-6}} -slope 2e3
    expect_failure [run_script pulse [scratch p.dat] --start 1e-6 --charge 1e-13\
        --vref 1.8] "vo is still moving"
}

test pulse_vo_slow_drift_passes {
    write_pulse [scratch p.dat] {{0.18 5e-6}} -slope 5e2
    expect_figures [run_script pulse [scratch p.dat] --start 1e-6 --charge 1e-13\
        --vref 1.8] {gain_mv_fc tau_us residual_pct input_offset_mv}
}

test pulse_input_away_fails {
    foreach level {0.85 2.4} {
        write_pulse [scratch p.dat] {{0.18 5e-6}} -input $level
        expect_failure [run_script pulse [scratch p.dat] --start 1e-6 --charge 1e-13\
            --vref 1.8] "input is not at rest"
    }
}

test pulse_vo_at_rail_fails {
    write_pulse [scratch p.dat] {{0.18 5e-6}} -vo 3.3
    expect_failure [run_script pulse [scratch p.dat] --start 1e-6 --charge 1e-13\
        --vref 1.8] "vo is not at rest"
}

test pulse_missing_column_fails {
    write_table [scratch p.dat] {time out input} {{0 1e-9} {0.9 0.9} {1.8 1.8}}
    expect_failure [run_script pulse [scratch p.dat] --start 1e-6 --charge 1e-13\
        --vref 1.8] "no column 'vo'"
}

test pulse_missing_vref_fails {
    write_pulse [scratch p.dat] {{0.18 5e-6}}
    expect_failure [run_script pulse [scratch p.dat] --start 1e-6 --charge 1e-13]\
        "missing option --vref"
}
