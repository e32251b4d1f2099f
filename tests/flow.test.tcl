# Flow figure tests

source [file join $root scripts flow.tcl]

# Run a flow procedure without its progress lines
proc quietly {script} {
    rename measure::progress measure::progress_shown
    proc measure::progress {text} {}
    try {
        uplevel 1 $script
    } finally {
        rename measure::progress {}
        rename measure::progress_shown measure::progress
    }
}

# Expect a flow procedure to fail for the given reason
proc expect_refusal {script pattern} {
    if {![catch {uplevel 1 [list quietly $script]} message options]} {
        error "accepted, expected a failure on '$pattern'"
    }
    if {[dict get $options -errorcode] ne "MEASURE"} {
        error "failed unexpectedly: $message"
    }
    if {![string match -nocase "*$pattern*" $message]} {
        error "failed for another reason: $message"
    }
}

# Write a stand-in level shifter
# The input is a capacitor with an optional resistor to vss or vddd, and q
# follows the input up to vdd unless stuck is set.
proc write_shifter {capacitance args} {
    set options [dict merge {-leak {} -stuck 0 -name lshift} $args]
    set header [scratch header.spice]
    set channel [open $header w]
    puts $channel "* stand-in corner\n.temp 27\n.param vdd=3.3\n.param vddd=1.2"
    close $channel
    set netlist [scratch cells.spice]
    set channel [open $netlist w]
    puts $channel ".subckt [dict get $options -name] vdd vddd vss a q qb"
    puts $channel "cinput a vss $capacitance"
    if {[dict get $options -leak] ne ""} {
        lassign [dict get $options -leak] node resistance
        puts $channel "rleak a $node $resistance"
    }
    if {[dict get $options -stuck]} {
        puts $channel "rq q vss 1k"
    } else {
        puts $channel "eq q vss a vss 2.75"
    }
    puts $channel "rqb qb vss 1meg\n.ends"
    close $channel
    return [list $header $netlist]
}

test flow_lshift_known_capacitor {
    lassign [write_shifter 10f] header netlist
    set load [quietly {flow::lshift_capacitance $header $netlist $::scratch}]
    near $load 10e-15 0.005 "load"
}

# A leak adds charge on the edge that leaves the input away from its
# resistor's end for longer: 16.95 ns high in the rising window and 18.95 ns
# low in the falling one, against 1.05 ns in the other window.
test flow_lshift_rising_edge_larger {
    lassign [write_shifter 10f -leak {vss 30meg}] header netlist
    set load [quietly {flow::lshift_capacitance $header $netlist $::scratch}]
    near $load [expr {10e-15 + 16.95e-9 / 30e6}] 0.005 "load"
}

test flow_lshift_falling_edge_larger {
    lassign [write_shifter 10f -leak {vddd 30meg}] header netlist
    set load [quietly {flow::lshift_capacitance $header $netlist $::scratch}]
    near $load [expr {10e-15 + 18.95e-9 / 30e6}] 0.005 "load"
}

test flow_lshift_leaky_input {
    lassign [write_shifter 10f -leak {vss 3meg}] header netlist
    expect_refusal {flow::lshift_capacitance $header $netlist $::scratch} "differ by more"
}

test flow_lshift_stuck_output {
    lassign [write_shifter 10f -stuck 1] header netlist
    expect_refusal {flow::lshift_capacitance $header $netlist $::scratch} "did not follow"
}

test flow_lshift_missing_cell {
    lassign [write_shifter 10f -name other] header netlist
    expect_refusal {flow::lshift_capacitance $header $netlist $::scratch} "simulation failed"
}

test flow_lshift_missing_netlist {
    lassign [write_shifter 10f] header netlist
    file delete $netlist
    expect_refusal {flow::lshift_capacitance $header $netlist $::scratch} "simulation failed"
}

# Write route metrics as the flow does
proc write_metrics {path errors} {
    set channel [open $path w]
    puts $channel "\{\n  \"detailedroute__route__wirelength\": 1432,"
    puts $channel "  \"detailedroute__route__drc_errors\": $errors\n\}"
    close $channel
    return $path
}

# route_drc.rpt is the report of the first detailed-route pass of the
# sequencer, which left 8 violations.
test flow_route_violations_counted {
    set count [flow::route_violations [case route_drc.rpt] [write_metrics [scratch m.json] 8]]
    expect {$count == 8} "count is $count, expected 8"
}

test flow_route_clean {
    close [open [scratch clean.rpt] w]
    set count [flow::route_violations [scratch clean.rpt] [write_metrics [scratch m.json] 0]]
    expect {$count == 0} "count is $count, expected 0"
}

test flow_route_report_disagrees {
    close [open [scratch clean.rpt] w]
    expect_refusal {flow::route_violations [scratch clean.rpt] [write_metrics [scratch m.json] 3]}\
        "lists 0 violations"
    expect_refusal {flow::route_violations [case route_drc.rpt] [write_metrics [scratch m.json] 0]}\
        "lists 8 violations"
}

test flow_route_missing_report {
    expect_refusal {flow::route_violations [scratch none.rpt] [write_metrics [scratch m.json] 0]}\
        "missing"
}

test flow_route_garbled_metrics {
    set path [scratch m.json]
    set channel [open $path w]
    puts $channel "\{\"detailedroute__route__drc_errors\": "
    close $channel
    expect_refusal {flow::route_violations [case route_drc.rpt] $path} "not JSON"
    write_metrics $path "\"many\""
    expect_refusal {flow::route_violations [case route_drc.rpt] $path} "drc_errors is"
    set channel [open $path w]
    puts $channel "\{\"detailedroute__route__wirelength\": 1432\}"
    close $channel
    expect_refusal {flow::route_violations [case route_drc.rpt] $path} "has no"
}

test flow_slack_read {
    set slacks [flow::corner_slack "report\nworst setup 79.060943\nworst hold -0.012500\n" 100.0]
    near [dict get $slacks setup] 79.060943 1e-9 "setup slack"
    near [dict get $slacks hold] -0.0125 1e-9 "hold slack"
}

test flow_slack_missing {
    expect_refusal {flow::corner_slack "worst setup 79.06\n" 100.0} "worst hold"
    expect_refusal {flow::corner_slack "worst setup 79.06\nworst hold 0.1\nworst hold 0.2\n" 100.0}\
        "worst hold"
    expect_refusal {flow::corner_slack "worst setup nan\nworst hold 0.1\n" 100.0} "not a number"
}

test flow_slack_untimed {
    expect_refusal {flow::corner_slack "worst setup 1e+30\nworst hold 0.1\n" 100.0} "no path"
    expect_refusal {flow::corner_slack "worst setup 79.0\nworst hold -1e+30\n" 100.0} "no path"
}

test flow_clock_period {
    set period [flow::clock_period [file join $::root flow constraint.sdc]]
    near $period 100.0 1e-9 "period"
    close [open [scratch empty.sdc] w]
    expect_refusal {flow::clock_period [scratch empty.sdc]} "no clk_period"
}
