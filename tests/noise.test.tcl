# Noise tests

set electron 1.602176634e-19
set pi [expr {acos(-1.0)}]

# Evaluate a charge-sensitive transfer
# H = sign / (C (s + rate)) * (1 - s zero) / (1 + s pole), in V/A.
proc transfer_at {f shape} {
    dict with shape {}
    set w [expr {2.0 * $::pi * $f}]
    set re [expr {$rate - $w * $w * $pole}]
    set im [expr {$w + $rate * $w * $pole}]
    set nr 1.0
    set ni [expr {-$w * $zero}]
    set square [expr {$re * $re + $im * $im}]
    set scale [expr {$sign / ($capacitance * $square)}]
    return [list [expr {$scale * ($nr * $re + $ni * $im)}]\
                 [expr {$scale * ($ni * $re - $nr * $im)}]]
}

# Write a transfer and its noise as the noise testbench does
# The sources are white current noise of 10 fA/rtHz and 3 nV/rtHz on 5 pF,
# referred to the input and written at the output through the transfer.
proc chain_files {stem args} {
    set options [dict merge {-capacitance 1e-12 -rate 0.0 -zero 0.0 -pole 0.0
        -sign 1.0 -low 0 -high 180 -step 20 -names {white series}
        -output_white 0.0} $args]
    set shape [dict create capacitance [dict get $options -capacitance]\
        rate [dict get $options -rate] zero [dict get $options -zero]\
        pole [dict get $options -pole] sign [dict get $options -sign]]
    set frequencies {}
    set reals {}
    set imaginaries {}
    set output {}
    set input {}
    set white {}
    set series {}
    for {set k [dict get $options -low]} {$k <= [dict get $options -high]} {incr k} {
        set f [expr {10.0 ** (double($k) / [dict get $options -step])}]
        lassign [transfer_at $f $shape] re im
        set gain [expr {hypot($re, $im)}]
        set w [expr {1e-14 * $gain}]
        set s [expr {2.0 * $::pi * $f * 5e-12 * 3e-9 * $gain}]
        set o [dict get $options -output_white]
        set total [expr {sqrt($w * $w + $s * $s + $o * $o)}]
        lappend frequencies $f
        lappend reals $re
        lappend imaginaries $im
        lappend output $total
        lappend input [expr {$total / $gain}]
        lappend white $w
        lappend series $s
    }
    set names [list frequency onoise_total inoise_total {*}[dict get $options -names]]
    set columns [list $frequencies $output $input $white $series]
    write_table [scratch ${stem}_noise.dat] [lrange $names 0 [llength $columns]-1] $columns
    write_table [scratch ${stem}_transfer.dat] {frequency transfer_re transfer_im}\
        [list $frequencies $reals $imaginaries]
}

proc run_chain {stem args} {
    run_script noise [scratch ${stem}_noise.dat] --tau 1e-6\
        --transfer [scratch ${stem}_transfer.dat] {*}$args
}

proc white_enc {tau} {
    expr {sqrt(exp(2.0) * 1e-28 * $tau / 8.0) / $::electron}
}

proc series_enc {tau} {
    expr {sqrt(exp(2.0) * (5e-12 * 3e-9) ** 2 / (8.0 * $tau)) / $::electron}
}

# Evaluate the chain's impulse response in closed form
# The chain is (1 - s zero) / ((1 + s pole) (1 + s tau)^2) tau / C, split
# into partial fractions.
proc chain_response {t tau capacitance zero pole} {
    set alpha [expr {1.0 / $tau}]
    set beta [expr {1.0 / $pole}]
    set n0 [expr {1.0 / ($pole * $tau * $capacitance)}]
    set n1 [expr {-$zero * $n0}]
    set at_alpha [expr {$n0 - $n1 * $alpha}]
    set at_beta [expr {$n0 - $n1 * $beta}]
    set d [expr {$at_beta / ($alpha - $beta) ** 2}]
    set b [expr {$at_alpha / ($beta - $alpha)}]
    set a [expr {($n1 * ($beta - $alpha) - $at_alpha) / ($beta - $alpha) ** 2}]
    return [expr {($a + $b * $t) * exp(-$alpha * $t) + $d * exp(-$beta * $t)}]
}

# Find the largest excursion by dense sampling
proc largest_excursion {tau capacitance zero pole} {
    set largest 0.0
    for {set i 1} {$i <= 20000} {incr i} {
        set value [chain_response [expr {$i * 1e-3 * $tau}] $tau $capacitance $zero $pole]
        if {abs($value) > abs($largest)} {
            set largest $value
        }
    }
    return $largest
}

proc integrator_figures {} {
    return {enc_e enc_input_referred_e peak_mv_fc enc_white_e enc_series_e
        enc_feedback_network_e}
}

proc decay_figures {} {
    return [list {*}[integrator_figures] decay_us]
}

test noise_integrator_peak {
    chain_files c -capacitance 1e-12
    set figures [expect_figures [run_chain c] [integrator_figures]]
    near [dict get $figures peak_mv_fc] [expr {exp(-1.0)}] 2e-3 peak_mv_fc
}

test noise_closed_forms {
    chain_files c -capacitance 0.5e-12
    set figures [expect_figures [run_chain c] [integrator_figures]]
    set white [white_enc 1e-6]
    set series [series_enc 1e-6]
    near [dict get $figures peak_mv_fc] [expr {exp(-1.0) / 0.5}] 2e-3 peak_mv_fc
    near [dict get $figures enc_white_e] $white 5e-3 enc_white_e
    near [dict get $figures enc_series_e] $series 5e-3 enc_series_e
    near [dict get $figures enc_e] [expr {hypot($white, $series)}] 5e-3 enc_e
    near [dict get $figures enc_input_referred_e] [expr {hypot($white, $series)}]\
        5e-3 enc_input_referred_e
    expect {[dict get $figures enc_feedback_network_e] < 1e-3 * [dict get $figures enc_e]}\
        "the feedback network keeps [dict get $figures enc_feedback_network_e] e"
}

test noise_decay_cancelled {
    foreach decay {2.9e-6 7.6e-6} sign {-1.0 1.0} {
        chain_files c -capacitance 0.5e-12 -rate [expr {1.0 / $decay}] -sign $sign
        set figures [expect_figures [run_chain c] [decay_figures]]
        near [dict get $figures decay_us] [expr {1e6 * $decay}] 1e-4 decay_us
        near [dict get $figures peak_mv_fc] [expr {exp(-1.0) / 0.5}] 2e-3 peak_mv_fc
        near [dict get $figures enc_e] [expr {hypot([white_enc 1e-6], [series_enc 1e-6])}]\
            5e-3 enc_e
    }
}

test noise_decay_apart_from_rise {
    chain_files c -capacitance 0.5e-12 -rate [expr {1.0 / 5e-6}] -pole 80e-9 -sign -1.0
    set figures [expect_figures [run_chain c] [decay_figures]]
    near [dict get $figures decay_us] 5.0 1e-3 decay_us
    set expected [largest_excursion 1e-6 0.5e-12 0.0 80e-9]
    near [dict get $figures peak_mv_fc] [expr {1e-12 * abs($expected)}] 2e-3 peak_mv_fc
}

test noise_larger_lobe_first {
    chain_files c -zero 2e-6 -pole 0.2e-6
    set expected [largest_excursion 1e-6 1e-12 2e-6 0.2e-6]
    expect {$expected < 0.0} "the first lobe is not the larger"
    set figures [expect_figures [run_chain c] [integrator_figures]]
    near [dict get $figures peak_mv_fc] [expr {-1e-12 * $expected}] 2e-3 peak_mv_fc
}

test noise_larger_lobe_second {
    chain_files c -zero 0.5e-6 -pole 0.2e-6
    set expected [largest_excursion 1e-6 1e-12 0.5e-6 0.2e-6]
    expect {$expected > 0.0} "the second lobe is not the larger"
    set figures [expect_figures [run_chain c] [integrator_figures]]
    near [dict get $figures peak_mv_fc] [expr {1e-12 * $expected}] 2e-3 peak_mv_fc
}

test noise_sweep_end {
    foreach stem {short long} high {160 180} {
        chain_files $stem -capacitance 0.5e-12 -rate 2e5 -pole 80e-9 -sign -1.0\
            -high $high -output_white 3e-8
        dict set figures $stem [expect_figures [run_chain $stem] [decay_figures]]
    }
    set short [dict get $figures short]
    set long [dict get $figures long]
    near [dict get $long enc_e] [dict get $short enc_e] 1e-3 enc_e
    set growth [expr {[dict get $long enc_input_referred_e]
                      / [dict get $short enc_input_referred_e] - 1.0}]
    expect {$growth > 0.01} "the input-referred figure grew by only $growth"
}

test noise_case_file {
    set figures [expect_figures [run_script noise [case noise.dat] --tau 1e-6\
        --transfer [case transfer.dat]] {enc_e enc_input_referred_e peak_mv_fc\
        decay_us enc_white_e enc_feedback_network_e}]
    near [dict get $figures decay_us] 5.0 1e-3 decay_us
    near [dict get $figures enc_white_e] [white_enc 1e-6] 0.01 enc_white_e
}

test noise_narrow_span_fails {
    chain_files c -low 60 -high 140
    expect_failure [run_chain c] "do not span"
}

test noise_narrow_transfer_fails {
    chain_files c
    chain_files d -low 80
    expect_failure [run_script noise [scratch c_noise.dat] --tau 1e-6\
        --transfer [scratch d_transfer.dat]] "transfer.dat: frequencies"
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
    chain_files c -names {white series}
    set channel [open [scratch c_noise.dat] r]
    set text [read $channel]
    close $channel
    set channel [open [scratch c_noise.dat] w]
    puts -nonewline $channel [string map {onoise_total output} $text]
    close $channel
    expect_failure [run_chain c] "no column 'onoise_total'"
}

# Scale the transfer over part of the sweep
proc scale_transfer {stem first last factor} {
    set table [scratch ${stem}_transfer.dat]
    set channel [open $table r]
    set lines [split [string trimright [read $channel] "\n"] "\n"]
    close $channel
    set channel [open $table w]
    puts $channel [lindex $lines 0]
    set row 0
    foreach line [lrange $lines 1 end] {
        lassign $line f re im
        if {$row >= $first && $row <= $last} {
            set re [expr {$factor * $re}]
            set im [expr {$factor * $im}]
        }
        puts $channel [format " %.8e  %.8e  %.8e " $f $re $im]
        incr row
    }
    close $channel
}

test noise_transfer_off_low_fails {
    chain_files c
    scale_transfer c 10 12 0.5
    scale_transfer c 150 150 0.95
    expect_failure [run_chain c] "100% off the noise gain at 3.162 Hz"
}

test noise_transfer_off_high_fails {
    chain_files c
    scale_transfer c 10 10 0.95
    scale_transfer c 148 150 0.5
    expect_failure [run_chain c] "100% off the noise gain at 2.512e+07 Hz"
}

test noise_transfer_zero_fails {
    chain_files c
    scale_transfer c 90 90 0.0
    expect_failure [run_chain c] "zero"
}

test noise_transfer_turns_fails {
    chain_files c
    scale_transfer c 130 130 -1.0
    expect_failure [run_chain c] "turns by"
}

# Raise one group above the total at one frequency
proc overrun_group {stem rows factors} {
    set table [scratch ${stem}_noise.dat]
    set channel [open $table r]
    set lines [split [string trimright [read $channel] "\n"] "\n"]
    close $channel
    set channel [open $table w]
    puts $channel [lindex $lines 0]
    set index 0
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        set position [lsearch -exact $rows $index]
        if {$position >= 0} {
            lset fields 3 [format %.8e [expr {[lindex $factors $position]
                                             * [lindex $fields 1]}]]
        }
        puts $channel " [join $fields {  }] "
        incr index
    }
    close $channel
}

test noise_groups_exceed_low_fails {
    chain_files c
    overrun_group c {20 160} {2.0 1.5}
    expect_failure [run_chain c] "exceed the total output noise by 300% at 10 Hz"
}

test noise_groups_exceed_high_fails {
    chain_files c
    overrun_group c {20 160} {1.5 2.0}
    expect_failure [run_chain c] "exceed the total output noise by 400% at 1e+08 Hz"
}

test noise_ringing_transfer_fails {
    set frequencies {}
    set reals {}
    set imaginaries {}
    set output {}
    set input {}
    for {set k 0} {$k <= 180} {incr k} {
        set f [expr {10.0 ** ($k / 20.0)}]
        set x [expr {$f / 2e3}]
        set re [expr {1.0 - $x * $x}]
        set im [expr {$x / 2.0}]
        set square [expr {$re * $re + $im * $im}]
        lappend frequencies $f
        lappend reals [expr {1e7 * $re / $square}]
        lappend imaginaries [expr {-1e7 * $im / $square}]
        lappend output [expr {1e-7 / sqrt($square)}]
        lappend input 1e-14
    }
    write_table [scratch c_noise.dat] {frequency onoise_total inoise_total white}\
        [list $frequencies $output $input $output]
    write_table [scratch c_transfer.dat] {frequency transfer_re transfer_im}\
        [list $frequencies $reals $imaginaries]
    expect_failure [run_chain c] "no real decay"
}

test noise_time_scale_fails {
    chain_files c
    set channel [open [scratch c_noise.dat] r]
    set text [read $channel]
    close $channel
    set channel [open [scratch c_noise.dat] w]
    puts -nonewline $channel [regsub {frequency} $text time]
    close $channel
    expect_failure [run_chain c] "expected 'frequency'"
}

test noise_missing_tau_fails {
    chain_files c
    expect_failure [run_script noise [scratch c_noise.dat] --transfer\
        [scratch c_transfer.dat]] "missing option --tau"
}

test noise_missing_transfer_option_fails {
    chain_files c
    expect_failure [run_script noise [scratch c_noise.dat] --tau 1e-6]\
        "missing option --transfer"
}

test noise_missing_file_fails {
    chain_files c
    expect_failure [run_script noise [scratch absent.dat] --tau 1e-6\
        --transfer [scratch c_transfer.dat]] "no such file"
}

test noise_missing_transfer_fails {
    chain_files c
    expect_failure [run_script noise [scratch c_noise.dat] --tau 1e-6\
        --transfer [scratch absent.dat]] "no such file"
}

test noise_magnitude_only_fails {
    chain_files c
    write_table [scratch m.dat] {frequency transfer_mag} {{1 10} {1e6 1e5}}
    expect_failure [run_script noise [scratch c_noise.dat] --tau 1e-6\
        --transfer [scratch m.dat]] "expected 3"
}

test noise_nonnumeric_fails {
    expect_failure [run_script noise [case noise_nonnumeric.dat] --tau 1e-6\
        --transfer [case transfer.dat]] "line 20: not a number"
}

test noise_truncated_fails {
    expect_failure [run_script noise [case noise_truncated.dat] --tau 1e-6\
        --transfer [case transfer.dat]] "line 31: expected 4 fields, found 3"
}

test noise_transfer_nonnumeric_fails {
    expect_failure [run_script noise [case noise.dat] --tau 1e-6\
        --transfer [case transfer_nonnumeric.dat]] "line 12: not a number"
}

test noise_transfer_truncated_fails {
    expect_failure [run_script noise [case noise.dat] --tau 1e-6\
        --transfer [case transfer_truncated.dat]] "line 40: expected 3 fields, found 2"
}

test noise_weighted_spectrum {
    # The square of the weighted spectrum integrates to the square of enc_e
    set figures [expect_figures [run_script noise [case noise.dat] --tau 1e-6\
        --transfer [case transfer.dat] --spectrum [scratch spectrum.dat]]\
        {enc_e enc_input_referred_e peak_mv_fc decay_us enc_white_e enc_feedback_network_e}]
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
