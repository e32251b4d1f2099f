# Noise tests

set electron 1.602176634e-19
set pi [expr {acos(-1.0)}]

# Write the shaped noise and pulse as the noise testbench does
# The chain is an integrator on the feedback capacitance followed by a
# CR-RC of 1 us, so its gain is tau / (C (1 + (w tau)^2)) and a charge Q
# peaks at Q / (C e) one tau after the start. The sources are white current
# noise of 10 fA/rtHz and 3 nV/rtHz on 5 pF, both referred to the input.
proc chain_files {stem args} {
    set options [dict merge {-capacitance 0.5e-12 -tau 1e-6 -charge 1e-13
        -start 2e-6 -end 8e-6 -step 5e-9 -baseline 1.9 -sign 1.0 -low 0
        -high 160 -points 20 -names {white series}} $args]
    dict with options {}

    # Write the densities
    set frequencies {}
    set output {}
    set input {}
    set white {}
    set series {}
    for {set k ${-low}} {$k <= ${-high}} {incr k} {
        set f [expr {10.0 ** (double($k) / ${-points})}]
        set gain [expr {${-tau} / (${-capacitance}
                        * (1.0 + (2.0 * $::pi * $f * ${-tau}) ** 2))}]
        set w [expr {1e-14 * $gain}]
        set s [expr {2.0 * $::pi * $f * 5e-12 * 3e-9 * $gain}]
        set total [expr {hypot($w, $s)}]
        lappend frequencies $f
        lappend output $total
        lappend input [expr {$total / $gain}]
        lappend white $w
        lappend series $s
    }
    set names [list frequency onoise_total inoise_total {*}${-names}]
    set columns [list $frequencies $output $input $white $series]
    write_table [scratch ${stem}_noise.dat] $names [lrange $columns 0 [llength $names]-1]

    # Write the pulse
    set times [time_axis ${-step} ${-end}]
    set shaped {}
    foreach t $times {
        set x [expr {max($t - ${-start}, 0.0) / ${-tau}}]
        lappend shaped [expr {${-baseline} - ${-sign} * ${-charge} / ${-capacitance}
                              * $x * exp(-$x)}]
    }
    write_table [scratch ${stem}_shaped.dat] {time shaped} [list $times $shaped]
}

proc run_chain {stem args} {
    set options [dict merge [list --tau 1e-6 --charge 1e-13 --start 2e-6\
        --pulse [scratch ${stem}_shaped.dat]] $args]
    run_script noise [scratch ${stem}_noise.dat] {*}$options
}

proc white_enc {tau} {
    expr {sqrt(exp(2.0) * 1e-28 * $tau / 8.0) / $::electron}
}

proc series_enc {tau} {
    expr {sqrt(exp(2.0) * (5e-12 * 3e-9) ** 2 / (8.0 * $tau)) / $::electron}
}

proc chain_figures {} {
    return {enc_e enc_input_referred_e peak_mv_fc enc_white_e enc_series_e
        enc_feedback_network_e}
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Rewrite one column of a table by a command prefix
proc edit_column {path column command} {
    set channel [open $path r]
    set lines [split [string trimright [read $channel] "\n"] "\n"]
    close $channel
    set channel [open $path w]
    puts $channel [lindex $lines 0]
    set row 0
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        lset fields $column [format %.8e [{*}$command $row $fields]]
        puts $channel " [join $fields {  }] "
        incr row
    }
    close $channel
}

test noise_closed_forms {
    chain_files c
    set figures [expect_figures [run_chain c] [chain_figures]]
    set white [white_enc 1e-6]
    set series [series_enc 1e-6]
    near [dict get $figures peak_mv_fc] [expr {exp(-1.0) / 0.5}] 1e-4 peak_mv_fc
    near [dict get $figures enc_white_e] $white 5e-3 enc_white_e
    near [dict get $figures enc_series_e] $series 5e-3 enc_series_e
    near [dict get $figures enc_e] [expr {hypot($white, $series)}] 5e-3 enc_e
    near [dict get $figures enc_input_referred_e] [expr {hypot($white, $series)}]\
        5e-3 enc_input_referred_e
    expect {[dict get $figures enc_feedback_network_e] < 1e-3 * [dict get $figures enc_e]}\
        "the feedback network keeps [dict get $figures enc_feedback_network_e] e"
}

test noise_peak_follows_charge_and_capacitance {
    chain_files c -capacitance 1e-12 -charge 2e-13 -baseline 0.4
    set figures [expect_figures [run_chain c --charge 2e-13] [chain_figures]]
    near [dict get $figures peak_mv_fc] [expr {exp(-1.0)}] 1e-4 peak_mv_fc
    near [dict get $figures enc_e] [expr {hypot([white_enc 1e-6], [series_enc 1e-6])}]\
        5e-3 enc_e
}

test noise_wrong_charge_scales_enc {
    chain_files c
    set right [expect_figures [run_chain c] [chain_figures]]
    set wrong [expect_figures [run_chain c --charge 2e-13] [chain_figures]]
    near [dict get $wrong enc_e] [expr {2.0 * [dict get $right enc_e]}] 1e-5 enc_e
}

test noise_feedback_network_remainder {
    chain_files c -names {white}
    set figures [expect_figures [run_chain c] {enc_e enc_input_referred_e peak_mv_fc
        enc_white_e enc_feedback_network_e}]
    near [dict get $figures enc_feedback_network_e] [series_enc 1e-6] 5e-3\
        enc_feedback_network_e
}

test noise_sweep_end {
    foreach stem {short long} high {160 180} {
        chain_files $stem -high $high
        dict set figures $stem [expect_figures [run_chain $stem] [chain_figures]]
    }
    near [dict get $figures long enc_e] [dict get $figures short enc_e] 1e-3 enc_e
}

test noise_case_files {
    set figures [expect_figures [run_script noise [case shaped_noise.dat] --tau 1e-6\
        --charge 1e-13 --start 2e-6 --pulse [case shaped_pulse.dat]] [chain_figures]]
    near [dict get $figures enc_e] [expr {hypot([white_enc 1e-6], [series_enc 1e-6])}]\
        5e-3 enc_e
    near [dict get $figures peak_mv_fc] [expr {exp(-1.0) / 0.5}] 1e-3 peak_mv_fc
}

test noise_weighted_spectrum {
    chain_files c
    set figures [expect_figures [run_chain c --spectrum [scratch spectrum.dat]]\
        [chain_figures]]
    set channel [open [scratch spectrum.dat] r]
    set lines [lrange [split [string trim [read $channel]] "\n"] 1 end]
    close $channel
    set total 0.0
    set previous {}
    foreach line $lines {
        lassign [regexp -all -inline {\S+} $line] f onoise shaped
        if {$previous ne ""} {
            lassign $previous f0 s0
            set total [expr {$total + 0.5 * ($s0 * $s0 + $shaped * $shaped) * ($f - $f0)}]
        }
        set previous [list $f $shaped]
    }
    near [expr {sqrt($total)}] [dict get $figures enc_e] 0.02 "integrated spectrum"
}

test noise_rising_pulse_fails {
    chain_files c -sign -1.0
    expect_failure [run_chain c] "no falling pulse"
}

test noise_pulse_still_growing_fails {
    chain_files c -end 2.5e-6
    expect_failure [run_chain c] "still grows"
}

test noise_pulse_without_baseline_fails {
    chain_files c
    expect_failure [run_chain c --start 1e-8] "only 2 samples before the start"
}

test noise_narrow_span_fails {
    chain_files c -low 60 -high 140
    expect_failure [run_chain c] "do not span"
}

test noise_zero_density_fails {
    chain_files c
    edit_column [scratch c_noise.dat] 1 {apply {{row fields} {
        expr {$row == 90 ? 0.0 : [lindex $fields 1]}
    }}}
    expect_failure [run_chain c] "not positive at 3.162e+04 Hz"
}

test noise_duplicate_names_fail {
    chain_files c -names {M1.id m1:id}
    expect_failure [run_chain c] "two groups"
}

test noise_reserved_name_fails {
    chain_files c -names {white feedback_network}
    expect_failure [run_chain c] "two groups"
}

test noise_missing_total_fails {
    chain_files c
    set path [scratch c_noise.dat]
    write_text $path [string map {onoise_total output} [read_text $path]]
    expect_failure [run_chain c] "no column 'onoise_total'"
}

test noise_missing_shaped_column_fails {
    chain_files c
    set path [scratch c_shaped.dat]
    write_text $path [string map {shaped out} [read_text $path]]
    expect_failure [run_chain c] "no column 'shaped'"
}

test noise_groups_exceed_low_fails {
    chain_files c
    edit_column [scratch c_noise.dat] 3 {apply {{row fields} {
        expr {($row == 20 ? 2.0 : 1.0) * [lindex $fields 1]}
    }}}
    expect_failure [run_chain c] "exceed the total output noise by 300% at 10 Hz"
}

test noise_groups_exceed_high_fails {
    chain_files c
    edit_column [scratch c_noise.dat] 4 {apply {{row fields} {
        expr {$row == 160 ? 2.0 * [lindex $fields 1] : [lindex $fields 4]}
    }}}
    expect_failure [run_chain c] "at 1e+08 Hz"
}

test noise_time_scale_fails {
    chain_files c
    set path [scratch c_noise.dat]
    write_text $path [regsub {frequency} [read_text $path] time]
    expect_failure [run_chain c] "expected 'frequency'"
}

test noise_pulse_frequency_scale_fails {
    chain_files c
    expect_failure [run_script noise [scratch c_noise.dat] --tau 1e-6 --charge 1e-13\
        --start 2e-6 --pulse [scratch c_noise.dat]] "expected 'time'"
}

test noise_missing_options_fail {
    chain_files c
    set noise [scratch c_noise.dat]
    set pulse [scratch c_shaped.dat]
    expect_failure [run_script noise $noise --charge 1e-13 --start 2e-6 --pulse $pulse]\
        "missing option --tau"
    expect_failure [run_script noise $noise --tau 1e-6 --start 2e-6 --pulse $pulse]\
        "missing option --charge"
    expect_failure [run_script noise $noise --tau 1e-6 --charge 1e-13 --pulse $pulse]\
        "missing option --start"
    expect_failure [run_script noise $noise --tau 1e-6 --charge 1e-13 --start 2e-6]\
        "missing option --pulse"
}

test noise_negative_charge_fails {
    chain_files c
    expect_failure [run_chain c --charge -1e-13] "--charge must be positive"
}

test noise_missing_files_fail {
    chain_files c
    expect_failure [run_script noise [scratch absent.dat] --tau 1e-6 --charge 1e-13\
        --start 2e-6 --pulse [scratch c_shaped.dat]] "no such file"
    expect_failure [run_script noise [scratch c_noise.dat] --tau 1e-6 --charge 1e-13\
        --start 2e-6 --pulse [scratch absent.dat]] "no such file"
}

test noise_nonnumeric_fails {
    expect_failure [run_script noise [case noise_nonnumeric.dat] --tau 1e-6\
        --charge 1e-13 --start 2e-6 --pulse [case shaped_pulse.dat]] "line 20: not a number"
}

test noise_truncated_fails {
    expect_failure [run_script noise [case noise_truncated.dat] --tau 1e-6\
        --charge 1e-13 --start 2e-6 --pulse [case shaped_pulse.dat]]\
        "line 31: expected 4 fields, found 3"
}

test noise_pulse_nonnumeric_fails {
    expect_failure [run_script noise [case shaped_noise.dat] --tau 1e-6 --charge 1e-13\
        --start 2e-6 --pulse [case shaped_pulse_nonnumeric.dat]] "line 100: not a number"
}

test noise_pulse_truncated_fails {
    expect_failure [run_script noise [case shaped_noise.dat] --tau 1e-6 --charge 1e-13\
        --start 2e-6 --pulse [case shaped_pulse_truncated.dat]] "line 160: expected 2 fields, found 1"
}

test noise_totals_only_name_no_rest {
    chain_files t -names {}
    expect_figures [run_chain t] {enc_e enc_input_referred_e peak_mv_fc}
}
