# Noise tests

set electron 1.602176634e-19

# Write white and f^2 sources
# White current noise of 10 fA/rtHz and 3 nV/rtHz on 5 pF, 50 points a
# decade from 1 Hz to 1 GHz.
proc noise_file {path names {low 0} {high 450}} {
    set frequencies {}
    set white {}
    set series {}
    set total {}
    for {set k $low} {$k <= $high} {incr k} {
        set f [expr {10.0 ** ($k / 50.0)}]
        set w 1e-14
        set s [expr {2.0 * acos(-1.0) * $f * 5e-12 * 3e-9}]
        lappend frequencies $f
        lappend white $w
        lappend series $s
        lappend total [expr {sqrt($w * $w + $s * $s)}]
    }
    write_table $path $names [list $frequencies $total $white $series]
}

proc white_enc {tau} {
    expr {sqrt(exp(2.0) * 1e-28 * $tau / 8.0) / $::electron}
}

proc series_enc {tau} {
    expr {sqrt(exp(2.0) * (5e-12 * 3e-9) ** 2 / (8.0 * $tau)) / $::electron}
}

test noise_closed_forms {
    noise_file [scratch n.dat] {frequency inoise_total Rf.White M1(thermal)}
    set figures [expect_figures [run_script noise [scratch n.dat] --tau 1e-6]\
        {enc_e enc_rf_white_e enc_m1_thermal_e}]
    near [dict get $figures enc_rf_white_e] [white_enc 1e-6] 5e-3 enc_rf_white_e
    near [dict get $figures enc_m1_thermal_e] [series_enc 1e-6] 5e-3 enc_m1_thermal_e
    near [dict get $figures enc_e] [expr {hypot([white_enc 1e-6], [series_enc 1e-6])}]\
        5e-3 enc_e
}

test noise_longer_shaping {
    noise_file [scratch n.dat] {frequency total white series}
    set figures [expect_figures [run_script noise [scratch n.dat] --tau 4e-6]\
        {enc_e enc_white_e enc_series_e}]
    near [dict get $figures enc_white_e] [white_enc 4e-6] 5e-3 enc_white_e
    near [dict get $figures enc_series_e] [series_enc 4e-6] 5e-3 enc_series_e
}

test noise_total_only {
    noise_file [scratch n.dat] {frequency total white series}
    set channel [open [scratch n.dat] r]
    set lines [split [string trimright [read $channel] "\n"] "\n"]
    close $channel
    set channel [open [scratch t.dat] w]
    foreach line $lines {
        puts $channel [join [lrange [regexp -all -inline {\S+} $line] 0 1] "  "]
    }
    close $channel
    expect_figures [run_script noise [scratch t.dat] --tau 1e-6] enc_e
}

test noise_case_file {
    set figures [expect_figures [run_script noise [case noise.dat] --tau 1e-6]\
        {enc_e enc_white_e}]
    near [dict get $figures enc_white_e] [white_enc 1e-6] 0.05 enc_white_e
}

test noise_narrow_span_fails {
    noise_file [scratch n.dat] {frequency total white series} 150 350
    expect_failure [run_script noise [scratch n.dat] --tau 1e-6] "do not span"
}

test noise_duplicate_names_fail {
    noise_file [scratch n.dat] {frequency total M1.id m1:id}
    expect_failure [run_script noise [scratch n.dat] --tau 1e-6] "two columns"
}

test noise_time_scale_fails {
    noise_file [scratch n.dat] {time total white series}
    expect_failure [run_script noise [scratch n.dat] --tau 1e-6] "expected 'frequency'"
}

test noise_missing_tau_fails {
    noise_file [scratch n.dat] {frequency total white series}
    expect_failure [run_script noise [scratch n.dat]] "missing option --tau"
}

test noise_missing_file_fails {
    expect_failure [run_script noise [scratch absent.dat] --tau 1e-6] "no such file"
}

test noise_nonnumeric_fails {
    expect_failure [run_script noise [case noise_nonnumeric.dat] --tau 1e-6]\
        "line 20: not a number"
}

test noise_truncated_fails {
    expect_failure [run_script noise [case noise_truncated.dat] --tau 1e-6]\
        "line 31: expected 3 fields, found 2"
}
