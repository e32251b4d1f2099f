# Calibration search tests

# Take the search lines of one deck
proc calibration_lines {deck} {
    set channel [open [file join $::root benches $deck] r]
    set text [read $channel]
    close $channel
    set first [string first "* Calibrate the time constant" $text]
    set marker "echo \"decay_us = \$&decay_us\"\n"
    set last [string first $marker $text]
    if {$first < 0 || $last < $first} {
        error "no calibration search in $deck"
    }
    return [string range $text $first [expr {$last + [string length $marker] - 1}]]
}

# Run the search on a parallel RC whose resistor grows with the code
# The decay is then exactly C (fixed + code step), and the search must
# print the code and that decay.
proc search {fixed step args} {
    set options [dict merge {calibrate 1 code 10 drive "dc 0 ac 1" log 0} $args]
    set deck [scratch calibration.sp]
    set channel [open $deck w]
    puts $channel "* calibration search on an RC"
    puts $channel ".param tau_code=[dict get $options code] calibrate=[dict get $options calibrate]"
    puts $channel ".csparam calibrate={calibrate}"
    puts $channel ".csparam code_given={tau_code}"
    puts $channel "idet 0 out [dict get $options drive]"
    puts $channel "rline out 0 {$fixed + tau_code * $step}"
    puts $channel "cline out 0 1p"
    puts $channel ".control"
    puts $channel [calibration_lines pulse.sp]
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    set status 0
    if {[catch {exec ngspice -b $deck 2>@1} log options_exec]} {
        set status [lindex [dict get $options_exec -errorcode] end]
    }
    if {[dict get $options log]} {
        return [list $status $log]
    }
    if {$status != 0} {
        error "ngspice ended with status $status"
    }
    set figures {}
    foreach name {tau_code decay_us} {
        if {![regexp -line "^$name = (\\S+)\$" $log -> value]} {
            error "the search printed no $name"
        }
        dict set figures $name $value
    }
    return $figures
}

test calibration_same_search_in_every_bench {
    set reference [calibration_lines pulse.sp]
    foreach deck {linearity.sp noise.sp noise_blocks.sp psrr.sp} {
        expect {[calibration_lines $deck] eq $reference} "$deck runs another search"
    }
}

test calibration_takes_the_next_code_up {
    # Codes 9 and 10 give 4.85 and 5.05 us, so the code above 5 us is nearer
    set figures [search 3.05e6 0.2e6]
    near [dict get $figures tau_code] 10 0 tau_code
    near [dict get $figures decay_us] 5.05 1e-3 decay_us
}

test calibration_keeps_the_code_below {
    # Codes 10 and 11 give 4.95 and 5.15 us
    set figures [search 2.95e6 0.2e6]
    near [dict get $figures tau_code] 10 0 tau_code
    near [dict get $figures decay_us] 4.95 1e-3 decay_us
}

test calibration_steps_by_one_code {
    # One code apart from the cases above, so a search that moved by two
    # codes or rounded the wrong way would fail one of them
    near [dict get [search 2.75e6 0.2e6] tau_code] 11 0 "tau_code at 2.75 Mohm"
    near [dict get [search 3.25e6 0.2e6] tau_code] 9 0 "tau_code at 3.25 Mohm"
}

test calibration_ends_of_the_range {
    # Every code above 5 us gives code 0, every code below gives code 31
    set figures [search 5.5e6 0.1e6]
    near [dict get $figures tau_code] 0 0 "tau_code above the range"
    near [dict get $figures decay_us] 5.5 1e-3 "decay_us above the range"
    set figures [search 1.0e6 0.1e6]
    near [dict get $figures tau_code] 31 0 "tau_code below the range"
    near [dict get $figures decay_us] 4.1 1e-3 "decay_us below the range"
}

test calibration_off_keeps_the_code {
    set figures [search 3.05e6 0.2e6 calibrate 0 code 7]
    near [dict get $figures tau_code] 7 0 tau_code
    near [dict get $figures decay_us] 4.45 1e-3 decay_us
}

test calibration_dead_transfer_fails {
    # With no AC drive the decay cannot be formed, and ngspice reports an
    # error, which voids a sign-off run
    lassign [search 3.05e6 0.2e6 drive "dc 0" log 1] status log
    expect {[regexp -line {^Error} $log]} "a dead transfer gave no error"
    expect {![regexp -line {^decay_us = [-0-9.e+]+$} $log]} "a dead transfer printed a decay"
}

test calibration_decay_out_of_range_fails {
    # A 1 kohm line on 1 pF decays in 1 ns at code 0 and 32 ns at code 31,
    # as a transfer from an operating point on the wrong branch may. The
    # search must end ngspice with an error and print no code.
    lassign [search 1e3 1e3 log 1] status log
    expect {$status == 1} "the search ended with status $status, not 1"
    expect {[regexp -line {^Error: the transfer at code 16 gives no decay} $log]}\
        "the first trial's missing decay was not reported"
    expect {![regexp -line {^tau_code = } $log]} "a code was printed after the error"
    # The same with the search off: the one measurement at the given code
    lassign [search 1e3 1e3 calibrate 0 code 7 log 1] status log
    expect {$status == 1} "the measurement at a given code ended with status $status"
    expect {[regexp -line {^Error: the transfer at code 7 gives no decay} $log]}\
        "the given code's missing decay was not reported"
}

test calibration_decay_above_range_fails {
    # A 1 Gohm line on 1 pF decays in 1 ms: no code of a working macro
    lassign [search 1e9 1e6 log 1] status log
    expect {$status == 1} "the search ended with status $status, not 1"
    expect {[regexp -line {^Error: the transfer at code 16 gives no decay} $log]}\
        "a decay of 1 ms was not refused"
}
