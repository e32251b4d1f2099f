# Sequencer logic testbenches

source [file join [file dirname [file normalize [info script]]] blocks.tcl]

namespace eval logic {
    variable limit_seconds 300
}

# Compile and run one testbench in Icarus
# Returns what the run printed. A compile error, a crash or a run that
# outlives its time limit fails.
proc logic::simulate {directory top sources {options {}}} {
    variable limit_seconds
    set vvp [file join $directory $top.vvp]
    file delete $vvp
    measure::progress "compiling $top"
    if {[catch {exec iverilog -g2012 -s $top {*}$options -o $vvp {*}$sources 2>@1}\
            message]} {
        measure::fail "iverilog failed on $top: [string trim $message]"
    }

    # Run in the run's own folder
    # timeout stops a run that never reaches its end, so a hung testbench
    # fails instead of holding the run.
    measure::progress "running $top"
    set here [pwd]
    cd $directory
    set failed [catch {exec timeout $limit_seconds vvp -n $vvp 2>@1} output]
    cd $here
    if {$failed} {
        measure::fail "vvp failed on $top: [string trim $output]"
    }
    return $output
}

# Read one count from a testbench's output
# The testbench prints each count once, at its end, so a missing, repeated
# or garbled count means that it did not finish as written.
proc logic::count {output top name} {
    set lines [regexp -all -line -inline "^$name = .*\$" $output]
    if {[llength $lines] == 0} {
        measure::fail "$top printed no $name"
    }
    if {[llength $lines] > 1} {
        measure::fail "$top printed $name [llength $lines] times"
    }
    if {![regexp "^$name = (\[0-9\]+)\$" [lindex $lines 0] -> value]
            || [scan $value %d count] != 1} {
        measure::fail "$top printed a garbled $name: '[lindex $lines 0]'"
    }
    return $count
}

# Pass a testbench's lines on as progress
# Its count lines are left out, because only the script's own figures may
# reach stdout as "name = number".
proc logic::echo {output} {
    foreach line [split $output "\n"] {
        if {[string trim $line] ne "" && ![regexp {^[a-z_]+ = } $line]} {
            measure::progress "  $line"
        }
    }
}

# Run the sequence against the model
proc logic::bench {directory parameters vdd vddd} {
    variable ::blocks::root
    set output [simulate $directory seq_bench\
        [list [file join $root rtl mitwell_seq.sv]\
              [file join $root rtl mitwell_model.sv]\
              [file join $root benches seq_bench.sv]]\
        [list {*}[blocks::overrides seq_bench $parameters]\
              -Pseq_bench.VDD=$vdd -Pseq_bench.VDDD=$vddd]]
    echo $output
    set checks [count $output seq_bench checks]
    if {$checks == 0} {
        measure::fail "seq_bench made no checks"
    }
    return [dict create checks $checks failures [count $output seq_bench failures]]
}

# Run the reset test
proc logic::reset {directory} {
    variable ::blocks::root
    set output [simulate $directory seq_reset\
        [list [file join $root rtl mitwell_seq.sv]\
              [file join $root benches seq_reset.sv]]]
    echo $output
    set samples [count $output seq_reset reset_samples]
    if {$samples == 0} {
        measure::fail "seq_reset took no samples"
    }
    return [dict create samples $samples unknowns\
        [count $output seq_reset reset_unknowns]]
}

# Run both testbenches under signoff
# The model's parameters come from the block decks at the run's corner, so
# the sequencer drives the macro as the netlist has it.
if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    measure::run {
        set run [blocks::environment]
        set directory [dict get $run SIGNOFF_DIR]
        foreach name {SIGNOFF_VDD SIGNOFF_VDDD} {
            if {![info exists ::env($name)]} {
                measure::fail "$name is not set"
            }
        }
        set vdd [measure::number $::env(SIGNOFF_VDD) SIGNOFF_VDD]
        set vddd [measure::number $::env(SIGNOFF_VDDD) SIGNOFF_VDDD]

        # Characterise the blocks at the default code
        set parameters [blocks::characterise $run 10]
        blocks::report $parameters

        # Run the testbenches
        set bench [logic::bench $directory $parameters $vdd $vddd]
        measure::progress "seq_bench: [dict get $bench failures] of\
            [dict get $bench checks] checks failed"
        set reset [logic::reset $directory]
        measure::progress "seq_reset: [dict get $reset unknowns] unknowns in\
            [dict get $reset samples] samples"

        measure::figure failures [dict get $bench failures]
        measure::figure checks [dict get $bench checks]
        measure::figure reset_unknowns [dict get $reset unknowns]
        measure::figure reset_samples [dict get $reset samples]
    }
}
