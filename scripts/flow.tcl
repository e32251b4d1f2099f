# Sequencer flow and routed slack

package require Tcl 8.6
package require json

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable steps {synth floorplan place cts route finish}
    variable corners {slow fast}
}

# Run a tool into its log
proc flow::run_logged {log what args} {
    if {[catch {exec {*}$args > $log 2>@1} message]} {
        measure::fail "$what failed ([lindex [split $message "\n"] 0]), see $log"
    }
}

# Write the typical corner for a run by hand
# signoff supplies the header, the cells and the simulator's start-up file.
# Without it, the kit's typical models, the schematic netlist and the kit's
# OSDI models stand in.
proc flow::typical_inputs {work} {
    variable root
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    set models [file join $kit libs.tech ngspice models]
    set schematic [file join $root build xschem lshift.spice]
    if {![file isfile $schematic]} {
        measure::fail "missing $schematic, run make netlists first"
    }
    set header [file join $work header.spice]
    measure::write_text $header [join [list "* typical corner"\
        ".lib $models/cornerMOSlv.lib mos_tt"\
        ".lib $models/cornerMOShv.lib mos_tt"\
        ".temp 27" ".param vdd=3.3" ".param vddd=1.2" ""] "\n"]
    set netlist [file join $work cells.spice]
    measure::write_text $netlist [join [list "* level shifter"\
        ".include $kit/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"\
        ".include $schematic" ""] "\n"]
    set init {set num_threads=1}
    foreach model [lsort [glob -nocomplain -directory [file join $kit libs.tech ngspice osdi] *.osdi]] {
        append init "\nosdi $model"
    }
    measure::write_text [file join $work .spiceinit] "$init\n"
    set ::env(SPICE_USERINIT_DIR) $work
    return [list $header $netlist]
}

# Measure the input capacitance of the level shifter
# The input steps up and back down, and the charge that its source delivers
# over each edge, divided by the swing, is the capacitance. The Miller charge
# of the first inverter is included, as a driver sees it. Returns the larger
# of the two edges in F.
proc flow::lshift_capacitance {header netlist work} {
    set deck [file join $work lshift.sp]
    measure::write_text $deck [string map [list HEADER $header NETLIST $netlist] {lshift input capacitance
.include "HEADER"
.include "NETLIST"

* Supplies at the corner's levels
vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}

* Step the input up and back down
vinput a 0 pwl(0 0 2n 0 2.1n {vddd} 20n {vddd} 20.1n 0 40n 0)
xshift vdd vddd 0 a q qb lshift

.control
set num_threads=1
tran 5p 40n
meas tran charge_rise integ i(vinput) from=1n to=19n
meas tran charge_fall integ i(vinput) from=19n to=39n
meas tran swing find v(a) at=19n
meas tran supply find v(vdd) at=19n
meas tran q_high find v(q) at=19n
meas tran q_low find v(q) at=39n
.endc
.end
}]
    set log [file join $work lshift.log]
    set here [pwd]
    cd $work
    set status [catch {run_logged $log "the level-shifter simulation" ngspice -b $deck} message options]
    cd $here
    if {$status} {
        return -options $options $message
    }

    # Check the log
    set text [measure::read_text $log]
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*error|simulation interrupted|timestep too small|no simulations run} $line]} {
            measure::fail "the level-shifter simulation failed: [string trim $line]"
        }
    }
    set values {}
    foreach name {charge_rise charge_fall swing supply q_high q_low} {
        set found [regexp -all -inline -line "^$name\\s+=\\s+(\\S+)" $text]
        if {[llength $found] != 2} {
            measure::fail "$log has no single value of $name"
        }
        dict set values $name [measure::number [lindex $found 1] $name]
    }
    dict with values {}

    # Check that the shifter followed its input
    if {$swing <= 0.0} {
        measure::fail "the input swing is $swing V"
    }
    if {$q_high < 0.9 * $supply || $q_low > 0.1 * $supply} {
        measure::fail [format "the level shifter did not follow its input (q %.3g V\
            high, %.3g V low, supply %.3g V)" $q_high $q_low $supply]
    }
    set rise [expr {-$charge_rise / $swing}]
    set fall [expr {$charge_fall / $swing}]
    measure::progress [format "level-shifter input: %.4g fF rising, %.4g fF falling,\
        swing %.4g V" [expr {1e15 * $rise}] [expr {1e15 * $fall}] $swing]

    # Compare the two edges
    # The charge in must come back out, so edges that disagree mean that the
    # input leaks or had not settled.
    if {min($rise, $fall) < 0.1e-15} {
        measure::fail "no charge flows into the level-shifter input"
    }
    if {abs($rise - $fall) > 0.1 * max($rise, $fall)} {
        measure::fail [format "the rising and falling charges differ by more than\
            10%% (%.4g and %.4g fF)" [expr {1e15 * $rise}] [expr {1e15 * $fall}]]
    }
    return [expr {max($rise, $fall)}]
}

# Read the clock period from the constraints
proc flow::clock_period {sdc} {
    if {![regexp -line {^set clk_period (\S+)$} [measure::read_text $sdc] -> period]} {
        measure::fail "$sdc sets no clk_period"
    }
    set period [measure::number $period clk_period]
    if {$period <= 0.0} {
        measure::fail "clk_period is $period"
    }
    return $period
}

# Count the violations of the final route
# The report lists each violation, and the metrics count them. Both must be
# there and agree.
proc flow::route_violations {report metrics} {
    set listed [regexp -all -line {^violation type:} [measure::read_text $report]]
    set text [measure::read_text $metrics]
    if {[catch {json::json2dict $text} data]} {
        measure::fail "$metrics is not JSON"
    }
    set key detailedroute__route__drc_errors
    if {![dict exists $data $key]} {
        measure::fail "$metrics has no $key"
    }
    set counted [dict get $data $key]
    if {![string is integer -strict $counted] || $counted < 0} {
        measure::fail "$key is '$counted'"
    }
    if {$counted != $listed} {
        measure::fail "$report lists $listed violations, the metrics count $counted"
    }
    return $counted
}

# Read the worst slacks of one corner
# A slack as large as the period means that no path was timed.
proc flow::corner_slack {text period} {
    set result {}
    foreach kind {setup hold} {
        set found [regexp -all -inline -line "^worst $kind (\\S+)$" $text]
        if {[llength $found] != 2} {
            measure::fail "no single worst $kind slack"
        }
        set slack [measure::number [lindex $found 1] "$kind slack"]
        if {abs($slack) >= $period} {
            measure::fail "$kind slack is $slack ns, so no path was timed"
        }
        dict set result $kind $slack
    }
    return $result
}

proc flow::main {} {
    variable root
    variable steps
    variable corners
    set start [clock seconds]

    # Set the tool defaults
    # Yosys's abc writes its scratch files under TMPDIR, which must exist.
    if {![info exists ::env(FLOW_HOME)]} {
        set ::env(FLOW_HOME) /opt/orfs/flow
    }
    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    set ::env(TMPDIR) /tmp

    # Drop the settings of a calling make
    # make passes its command-line variables down through MAKEFLAGS, where
    # the flow's own make would take them as its settings.
    foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
        unset -nocomplain ::env($name)
    }

    # Choose the work area
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set work [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set work [file join $root build flow]
    }
    file mkdir $work
    measure::progress "working in $work"

    # Load the sequencer outputs with the level shifter
    if {[info exists ::env(SIGNOFF_NETLIST)]} {
        foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
            if {![info exists ::env($name)] || ![file isfile $::env($name)]} {
                measure::fail "$name names no file"
            }
        }
        set header $::env(SIGNOFF_HEADER)
        set netlist $::env(SIGNOFF_NETLIST)
    } else {
        measure::progress "no signoff netlist, so the typical corner and the schematic stand in"
        lassign [typical_inputs $work] header netlist
    }
    set load [expr {1e15 * [lshift_capacitance $header $netlist $work]}]
    set ::env(LSHIFT_INPUT_FF) [format %.4f $load]

    # Run the flow step by step
    # The flow's own folders are emptied first, so every step runs afresh.
    set orfs [file join $work orfs]
    file delete -force $orfs
    file mkdir $orfs
    set make [list make -C $orfs -f [file join $::env(FLOW_HOME) Makefile]\
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$orfs NUM_CORES=2]
    foreach step $steps {
        set begun [clock seconds]
        run_logged [file join $orfs $step.log] "flow step $step" {*}$make $step
        measure::progress "flow step $step done in [expr {[clock seconds] - $begun}] s"
    }
    set base [file join ihp-sg13g2 mitwell_seq base]
    set results [file join $orfs results $base]
    set reports [file join $orfs reports $base]
    set logs [file join $orfs logs $base]

    # Count the route violations
    set violations [route_violations [file join $reports 5_route_drc.rpt]\
        [file join $logs 5_2_route.json]]
    measure::progress "final route: $violations violations"

    # Time each corner with its own Liberty
    set sdc [file join $root flow constraint.sdc]
    set period [clock_period $sdc]
    set slacks {}
    foreach corner $corners {
        set variable [string toupper $corner]_LIB_FILES
        set query [exec {*}$make -s print-$variable 2>@1]
        if {![regexp -line "^$variable: (\\S+)$" $query -> liberty] || ![file isfile $liberty]} {
            measure::fail "the flow names no single $corner Liberty ($query)"
        }
        set ::env(FLOW_ODB) [file join $results 6_final.odb]
        set ::env(FLOW_SPEF) [file join $results 6_final.spef]
        set ::env(FLOW_SDC) $sdc
        set ::env(FLOW_LIBERTY) $liberty
        set log [file join $orfs slack_$corner.log]
        run_logged $log "timing at $corner" openroad -exit -no_init -no_splash\
            [file join $root flow slack.tcl]
        dict set slacks $corner [corner_slack [measure::read_text $log] $period]
        measure::progress [format "%s corner: setup slack %.4f ns, hold slack %.4f ns"\
            $corner [dict get $slacks $corner setup] [dict get $slacks $corner hold]]
    }
    measure::progress "flow and timing took [expr {[clock seconds] - $start}] s"

    measure::figure lshift_input_ff $load
    measure::figure route_violations $violations
    foreach corner $corners {
        measure::figure setup_slack_${corner}_ns [dict get $slacks $corner setup]
        measure::figure hold_slack_${corner}_ns [dict get $slacks $corner hold]
    }
}

# Run unless sourced by the tests
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    measure::run {
        flow::main
    }
}
