# Sequencer logic tests

# Load the logic script's procedures into their own interpreter
# The script runs its bench only when started as a program, so sourcing it
# defines the procedures and nothing more.
proc logic_interpreter {} {
    set interpreter [interp create]
    $interpreter eval [list set argv0 [info script]]
    $interpreter eval [list source [file join $::root scripts logic.tcl]]
    return $interpreter
}

# Call one logic procedure and expect it to fail
proc expect_logic_failure {interpreter command pattern} {
    if {![catch {$interpreter eval $command} message options]} {
        error "no failure, returned '$message'"
    }
    if {[dict get $options -errorcode] ne "MEASURE"} {
        error "failed outside measure: $message"
    }
    if {![string match -nocase "*$pattern*" $message]} {
        error "failed for another reason: $message"
    }
}

proc read_case {name} {
    set channel [open [case $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# Run a testbench against a sequencer and return its output
proc logic_run {interpreter top sequencer args} {
    set sources [list $sequencer {*}$args [file join $::root benches $top.sv]]
    return [$interpreter eval [list logic::simulate $::scratch $top $sources]]
}

test logic_outside_signoff {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set result [run_script logic]
    array set ::env $saved
    expect_failure $result "SIGNOFF_DIR is not set"
}

test logic_count_read {
    set interpreter [logic_interpreter]
    set count [$interpreter eval {logic::count "x\nchecks = 12\nfailures = 010\n" seq_bench failures}]
    interp delete $interpreter
    expect {$count == 10} "count is $count, expected 10"
}

test logic_count_missing {
    set interpreter [logic_interpreter]
    expect_logic_failure $interpreter [list logic::count\
        [read_case seq_bench_truncated.log] seq_bench failures] "printed no failures"
    interp delete $interpreter
}

test logic_count_garbled {
    set interpreter [logic_interpreter]
    expect_logic_failure $interpreter [list logic::count\
        [read_case seq_bench_garbled.log] seq_bench failures] "garbled failures"
    expect_logic_failure $interpreter [list logic::count\
        "failures = -1" seq_bench failures] "garbled failures"
    interp delete $interpreter
}

test logic_count_repeated {
    set interpreter [logic_interpreter]
    expect_logic_failure $interpreter [list logic::count\
        [read_case seq_bench_repeated.log] seq_bench failures] "2 times"
    interp delete $interpreter
}

test logic_compile_failure {
    set interpreter [logic_interpreter]
    expect_logic_failure $interpreter [list logic::simulate $::scratch\
        seq_syntax_error [list [case seq_syntax_error.sv]]] "iverilog failed"
    interp delete $interpreter
}

test logic_endless_testbench {
    set interpreter [logic_interpreter]
    $interpreter eval {set logic::limit_seconds 2}
    expect_logic_failure $interpreter [list logic::simulate $::scratch\
        seq_endless [list [case seq_endless.sv]]] "vvp failed"
    interp delete $interpreter
}

test logic_bench_passes_sequencer {
    set interpreter [logic_interpreter]
    set output [logic_run $interpreter seq_bench\
        [file join $::root rtl mitwell_seq.sv] [file join $::root rtl mitwell_model.sv]]
    set checks [$interpreter eval [list logic::count $output seq_bench checks]]
    set failures [$interpreter eval [list logic::count $output seq_bench failures]]
    interp delete $interpreter
    expect {$failures == 0} "$failures failures on the sequencer"
    expect {$checks > 3000} "only $checks checks"
}

test logic_bench_catches_early_ready {
    # ready one cycle early misses the one cycle before the table's edge,
    # and only the second wake reaches ready
    set interpreter [logic_interpreter]
    set output [logic_run $interpreter seq_bench [case seq_ready_early.sv]\
        [file join $::root rtl mitwell_model.sv]]
    set failures [$interpreter eval [list logic::count $output seq_bench failures]]
    interp delete $interpreter
    expect {$failures == 1} "$failures failures, expected 1"
    expect {[regexp -line {^FAIL .*: ready is 1, expected 0$} $output]}\
        "no failed check on ready"
}

test logic_reset_passes_sequencer {
    set interpreter [logic_interpreter]
    set output [logic_run $interpreter seq_reset [file join $::root rtl mitwell_seq.sv]]
    set samples [$interpreter eval [list logic::count $output seq_reset reset_samples]]
    set unknowns [$interpreter eval [list logic::count $output seq_reset reset_unknowns]]
    interp delete $interpreter
    expect {$unknowns == 0} "$unknowns unknowns on the sequencer"
    expect {$samples > 3000} "only $samples samples"
}

test logic_reset_catches_missing_reset {
    # Each output stays unknown from 11 ns to the first rising edge at
    # 250 ns, 240 samples of one nanosecond, one either way for the order
    # of the edge and the sample
    set interpreter [logic_interpreter]
    set output [logic_run $interpreter seq_reset [case seq_no_reset.sv]]
    set unknowns [$interpreter eval [list logic::count $output seq_reset reset_unknowns]]
    interp delete $interpreter
    expect {$unknowns >= 3 * 239 && $unknowns <= 3 * 241}\
        "$unknowns unknowns, expected about 720"
    foreach name {pd rst ready} {
        expect {[regexp -line "^ *11.0 ns: $name first unknown" $output]}\
            "$name not unknown from the start of the count"
    }
}
