# Block characterisation for the model

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval blocks {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cells {bias core fbnet buffer rstsw lshift}
}

# Read the run's environment
# signoff sets these for a command bench. The netlist must define every
# leaf, or the decks would fall back on nothing and fail late.
proc blocks::environment {} {
    variable cells
    set run {}
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            measure::fail "$name is not set"
        }
        dict set run $name $::env($name)
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![file isfile [dict get $run $name]]} {
            measure::fail "$name: no file [dict get $run $name]"
        }
    }
    set text [measure::read_text [dict get $run SIGNOFF_NETLIST]]
    foreach cell $cells {
        if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s" $text]} {
            measure::fail "the netlist defines no subcircuit $cell"
        }
    }
    return $run
}

# Run one deck in batch
# The deck is included after the header, the netlist of the run and any
# parameters given, and every "name = value" line that it echoes comes back
# as a dict. A missing name, a failed run or an error message fails.
proc blocks::spice {run name deck expected {includes {}} {parameters {}}} {
    variable root
    set directory [dict get $run SIGNOFF_DIR]
    set path [file join $directory $name.sp]
    set channel [open $path w]
    puts $channel "* $name at [dict get $run SIGNOFF_CORNER]"
    puts $channel ".include [dict get $run SIGNOFF_HEADER]"
    puts $channel ".include [dict get $run SIGNOFF_NETLIST]"
    foreach include $includes {
        puts $channel ".include [file join $root $include]"
    }
    dict for {key value} $parameters {
        puts $channel ".param $key=$value"
    }
    puts $channel ".include [file join $root $deck]"
    close $channel

    measure::progress "running $name"
    set log [file join $directory $name.log]
    set here [pwd]
    cd $directory
    set failed [catch {exec -ignorestderr ngspice -b $path > $log 2>@1} message]
    cd $here
    if {$failed} {
        measure::fail "ngspice failed on $name: $message (see $log)"
    }
    set text [measure::read_text $log]
    foreach pattern {{(?i)^error} {(?i)timestep too small} {(?i)no such}} {
        if {[regexp -line $pattern $text line]} {
            measure::fail "$name: ngspice reports '$line' (see $log)"
        }
    }
    set values {}
    foreach line [split $text "\n"] {
        if {[regexp {^([a-z][a-z0-9_]*) = (\S+)\s*$} $line -> key value]} {
            dict set values $key [measure::number $value "$name $key"]
        }
    }
    foreach key $expected {
        if {![dict exists $values $key]} {
            measure::fail "$name printed no $key (see $log)"
        }
    }
    return $values
}

# Check that a parameter is in a plausible range
proc blocks::within {name value low high} {
    if {!($value >= $low && $value <= $high)} {
        measure::fail [format "%s = %.4g lies outside %.4g to %.4g" $name\
            $value $low $high]
    }
}

# Characterise the blocks at the corner of the run
# The line is measured at codes 0 and 31, and the follower with the divider
# of the given code.
proc blocks::characterise {run code} {
    set network [spice $run model_network benches/model_network.sp {rf_fixed rf_full cf}]
    set core [spice $run model_core benches/model_core.sp {gm c_in go c_load}\
        spice/mitwell.spice]
    set follower [spice $run model_buffer benches/model_buffer.sp {a_buf offset}\
        spice/mitwell.spice [list tau_code $code]]
    set parameters [dict merge $core $follower]
    dict set parameters rf_fixed [dict get $network rf_fixed]
    dict set parameters rf_step [expr {([dict get $network rf_full]\
        - [dict get $network rf_fixed]) / 31.0}]
    dict set parameters cf [dict get $network cf]
    dict set parameters tau_code $code

    # Refuse a dead bias or an open network
    # A reference that stayed off gives gm near zero, and the model would
    # then compare a fiction with the macro.
    within rf_fixed [dict get $parameters rf_fixed] 2e6 20e6
    within rf_step [dict get $parameters rf_step] 0.05e6 2e6
    within cf [dict get $parameters cf] 0.3e-12 0.8e-12
    within gm [dict get $parameters gm] 0.1e-3 20e-3
    within c_in [dict get $parameters c_in] 0.05e-12 5e-12
    within go [dict get $parameters go] 0.0 [expr {[dict get $parameters gm] / 10.0}]
    within c_load [dict get $parameters c_load] 0.5e-12 50e-12
    within a_buf [dict get $parameters a_buf] 0.5 1.0
    within offset [dict get $parameters offset] 0.2 1.5
    return $parameters
}

# Print the parameters as progress
proc blocks::report {parameters} {
    foreach {key scale unit} {rf_fixed 1e-6 Mohm rf_step 1e-6 Mohm tau_code 1 {}\
                              cf 1e12 pF gm 1e3 mS go 1e6 uS\
                              c_in 1e12 pF c_load 1e12 pF a_buf 1 {} offset 1 V} {
        measure::progress [format "%s %.5g %s" $key\
            [expr {$scale * [dict get $parameters $key]}] $unit]
    }
}

# Turn the parameters into Icarus overrides of a top module
proc blocks::overrides {top parameters} {
    set names {rf_fixed RF_FIXED rf_step RF_STEP cf CF gm GM go GO c_in C_IN\
               c_load C_LOAD a_buf A_BUF offset OFFSET}
    set options {}
    foreach {key name} $names {
        lappend options -P$top.$name=[format %.10g [dict get $parameters $key]]
    }
    lappend options -P$top.TAU_CODE=[expr {int(round([dict get $parameters tau_code]))}]
    return $options
}
