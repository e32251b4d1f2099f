# Model tests

# Run the model's pulse with some parameters and measure it
proc model_pulse {overrides} {
    set options {}
    foreach {name value} $overrides {
        lappend options -Pmodel_pulse.$name=$value
    }
    exec iverilog -g2012 {*}$options -o [scratch model.vvp]\
        [file join $::root rtl mitwell_model.sv]\
        [file join $::root benches model_pulse.sv]
    exec vvp -n [scratch model.vvp]
    return [expect_figures [run_script pulse [scratch model_pulse.dat] --start 2e-6\
        --charge 1e-13 --vref 1.8] {gain_mv_fc tau_us residual_pct input_offset_mv}]
}

test model_fast_amplifier {
    # A fast, high-gain amplifier leaves the ideal a_buf Q/Cf less the decay
    # over the 20 ns to the charge's centroid (0.4%).
    set figures [model_pulse {GM 1.0 GO 1e-9 C_LOAD 1e-14 C_IN 1e-12 CF 0.5e-12
                              RF_FIXED 10e6 RF_STEP 0 A_BUF 0.9}]
    near [dict get $figures gain_mv_fc] [expr {1.8 * exp(-20e-9 / 5e-6)}] 2e-3 gain_mv_fc
    near [dict get $figures tau_us] 5.0 2e-3 tau_us
}

test model_code_sets_resistor {
    # Rf is the fixed part plus one step a code: 4 + 24 x 0.25 = 10 Mohm
    # gives 5 us, and code 8 gives 6 Mohm and 3 us.
    foreach code {24 8} tau {5.0 3.0} {
        set figures [model_pulse [list GM 1.0 GO 1e-9 C_LOAD 1e-14 C_IN 1e-12 CF 0.5e-12\
                                  RF_FIXED 4e6 RF_STEP 0.25e6 TAU_CODE $code A_BUF 0.9]]
        near [dict get $figures tau_us] $tau 2e-3 "tau_us at code $code"
    }
}

# Peak of the two-node amplifier's response to the bench's charge
# The node equations give vo = -I (Gm - G - s Cf) / (a2 s^2 + a1 s + a0),
# inverted here by residues and summed over 1 ns slices of the trapezoid.
proc amplifier_peak {gm go cin cload cf rf cdet charge} {
    set g [expr {1.0 / $rf}]
    set ct [expr {$cdet + $cin}]
    set a2 [expr {$cload * ($ct + $cf) + $cf * $ct}]
    set a1 [expr {$cload * $g + $go * ($ct + $cf) + $cf * $gm + $g * $ct}]
    set a0 [expr {$go * $g + $g * $gm}]
    set root [expr {sqrt($a1 * $a1 - 4.0 * $a2 * $a0)}]
    set poles [list [expr {(-$a1 + $root) / (2.0 * $a2)}]\
                    [expr {(-$a1 - $root) / (2.0 * $a2)}]]
    set residues {}
    foreach pole $poles other [lreverse $poles] {
        lappend residues [expr {($gm - $g - $pole * $cf) / ($a2 * ($pole - $other))}]
    }
    set slices {}
    for {set i 0} {$i < 40} {incr i} {
        set t [expr {$i + 0.5}]
        set weight [expr {$t < 10 ? $t / 10.0 : ($t > 30 ? (40.0 - $t) / 10.0 : 1.0)}]
        lappend slices [expr {$t * 1e-9}] [expr {$charge * $weight / 30.0}]
    }
    set peak 0.0
    for {set t 0.0} {$t < 2e-6} {set t [expr {$t + 1e-9}]} {
        set value 0.0
        foreach {time share} $slices {
            if {$t > $time} {
                foreach pole $poles residue $residues {
                    set value [expr {$value + $share * $residue * exp($pole * ($t - $time))}]
                }
            }
        }
        set peak [expr {max($peak, $value)}]
    }
    return $peak
}

test model_rise_deficit {
    # A 100 ns closed-loop rise against the 5 us decay puts the peak about
    # 8% under Q/Cf, and the model must land on the equations' own answer.
    set cf 0.5e-12
    set beta [expr {$cf / ($cf + 5e-12 + 1e-12)}]
    set load 5e-12
    set gm [expr {($load + $cf * (1.0 - $beta)) / ($beta * 100e-9)}]
    set figures [model_pulse [list GM $gm GO 1e-9 C_LOAD $load C_IN 1e-12 CF $cf\
                              RF_FIXED 10e6 RF_STEP 0 A_BUF 1.0]]
    set peak [amplifier_peak $gm 1e-9 1e-12 $load $cf 10e6 5e-12 1e-13]
    near [dict get $figures gain_mv_fc] [expr {10.0 * $peak}] 2e-3 gain_mv_fc
    expect {[dict get $figures gain_mv_fc] < 1.9} "no deficit from the rise"
}

test model_bench_outside_signoff {
    # Without the run's environment the bench must stop, not print a figure
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set result [run_script model]
    array set ::env $saved
    expect_failure $result "SIGNOFF_DIR is not set"
}

test model_bench_missing_cell {
    set header [scratch header.spice]
    set netlist [scratch cells.spice]
    close [open $header w]
    set channel [open $netlist w]
    foreach cell {bias core fbnet buffer rstsw} {
        puts $channel ".subckt $cell a b\n.ends"
    }
    close $channel
    set saved [array get ::env SIGNOFF_*]
    array set ::env [list SIGNOFF_DIR $::scratch SIGNOFF_HEADER $header\
        SIGNOFF_NETLIST $netlist SIGNOFF_CORNER tt SIGNOFF_VDD 3.3]
    set result [run_script model]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $saved
    expect_failure $result "no subcircuit lshift"
}
