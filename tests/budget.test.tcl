# Capacitance budget tests

# Write a macro of one block, its testbench line, extraction and ripple
# The block amp sits in mitwell_split as xamp. vdd's ripple is 2 (1.2 + 1.6j),
# so each weight is half the node's ripple.
proc write_macro {args} {
    set options [dict merge {-capacitor "C1 in node_a 1e-15" -ripple {} -points 1} $args]
    set channel [open [scratch top.spice] w]
    puts $channel {.subckt mitwell vdd vss in out ctl
xsplit vdd vss in out ctl vo vo mitwell_split
.ends mitwell
.subckt mitwell_split vdd vss in out ctl vo voload
xamp vdd vss in vo ctl quiet
+ amp
.ends mitwell_split}
    close $channel
    set channel [open [scratch deck.sp] w]
    puts $channel "* testbench\nxdut vdd 0 in out ctl mitwell\n.end"
    close $channel
    set channel [open [scratch amp.spice] w]
    puts $channel ".subckt amp vdd vss in vo ctl quiet
* extracted
C0 in vdd 2f
[dict get $options -capacitor]
C2 in ctl 0.3f
C3 vo vss 4f
C4 in vss 10f
C5 quiet node_b 6f
.ends"
    close $channel
    set ripple [dict merge {vdd {1.2 1.6} in {0.001 0} xdut.xsplit.xamp.node_a {0.6 0.8}
        ctl {0 0.2} xdut.vo {0.02 0} xdut.xsplit.quiet {0.4 0} xdut.xsplit.xamp.node_b {0.02 0}
        out {0 0}} [dict get $options -ripple]]
    set channel [open [scratch nodes.raw] w]
    puts $channel "Title: testbench\nPlotname: AC Analysis\nFlags: complex"
    puts $channel "No. Variables: [expr {[dict size $ripple] + 1}]\nNo. Points: [dict get $options -points]"
    puts $channel "Variables:\n\t0\tfrequency\tfrequency"
    set index 0
    dict for {node value} $ripple {
        puts $channel "\t[incr index]\tv($node)\tvoltage"
    }
    puts $channel "Values:\n 0\t1.0e+06,0.0e+00"
    dict for {node value} $ripple {
        puts $channel "\t[format %.6e,%.6e {*}$value]"
    }
    close $channel
}

proc run_budget {{weighted 3}} {
    run_script budget --weights [scratch nodes.raw] --deck [scratch deck.sp] --top [scratch top.spice] \
        --block amp xamp [scratch amp.spice] --wiring in 100 --wiring xdut.vo 100 \
        --weighted in $weighted --control ctl 0.5 --to-ground xdut.vo 5 --wells amp 55 0.25 \
        --table [scratch budget.md]
}

# Read the sum column of each row of the written table
proc budget_sums {} {
    set channel [open [scratch budget.md] r]
    set sums [dict create]
    foreach line [lrange [split [string trim [read $channel]] "\n"] 2 end] {
        set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
        dict set sums [lindex $cells 0] [lindex $cells end-2]
    }
    close $channel
    return $sums
}

test budget_known_couplings {
    write_macro
    near [dict get [expect_figures [run_budget] {budgets_missed}] budgets_missed] 0 0 budgets_missed
    set sums [budget_sums]
    near [dict get $sums "weighted coupling onto in (fF)"] 2.53 1e-3 weighted
    near [dict get $sums "wiring on in (fF)"] 13.3 1e-3 "in wiring"
    near [dict get $sums "wiring on vo (fF)"] 4.0 1e-3 "vo wiring"
    near [dict get $sums "ctl onto in (fF)"] 0.3 1e-3 "ctl onto in"
    near [dict get $sums "vo to vss (fF)"] 4.0 1e-3 "vo to vss"
    near [dict get $sums "vdd-following nets onto amp's inner nodes, weighted (fF)"] \
        [expr {0.2 * 6.0 / 55.0}] 1e-2 wells
}

test budget_counts_a_missed_budget {
    write_macro
    set result [run_budget 2]
    near [dict get [expect_figures $result {budgets_missed}] budgets_missed] 1 0 budgets_missed
    expect {[regexp {\| weighted coupling onto in \(fF\) \| 2.53 \| 2.53 \| 2 \| no \|} \
        [exec cat [scratch budget.md]]]} "the missed budget is not marked"
}

test budget_weight_follows_ripple {
    write_macro -ripple {xdut.xsplit.xamp.node_a {0 1.6}}
    expect_figures [run_budget] {budgets_missed}
    near [dict get [budget_sums] "weighted coupling onto in (fF)"] 2.83 1e-3 weighted
}

test budget_missing_ripple_fails {
    write_macro -capacitor "C1 in node_c 1e-15"
    expect_failure [run_budget] "no ripple for xdut.xsplit.xamp.node_c"
}

test budget_garbled_capacitor_fails {
    write_macro -capacitor "C1 in node_a 1x"
    expect_failure [run_budget] "'1x' is no value"
}

test budget_short_capacitor_fails {
    write_macro -capacitor "C1 in node_a"
    expect_failure [run_budget] "is short"
}

test budget_raw_of_two_points_fails {
    write_macro -points 2
    expect_failure [run_budget] "not one complex point"
}

test budget_missing_block_fails {
    write_macro
    file delete [scratch amp.spice]
    expect_failure [run_budget] "the file is missing"
}
