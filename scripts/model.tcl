# Real-number model against the transistors

source [file join [file dirname [file normalize [info script]]] blocks.tcl]

measure::run {
    set charge 0.1e-12
    set run [blocks::environment]
    set directory [dict get $run SIGNOFF_DIR]
    set root $blocks::root

    # Run the macro
    # The pulse bench's deck, less its copies of the leaves, which the run's
    # netlist replaces. It calibrates itself, and the model then runs at the
    # code that it chose.
    set deck [measure::read_text [file join $root benches pulse.sp]]
    set kept {}
    foreach line [split $deck "\n"] {
        if {[regexp {^\.include\s+benches/leaves\.inc} $line]} {
            continue
        }
        regsub {^\.include\s+(\S+)} $line ".include [file join $root \\1]" line
        lappend kept $line
    }
    set body [file join $directory macro_pulse.inc]
    measure::write_text $body "[join [lrange $kept 1 end] "\n"]\n"
    set macro_run [blocks::spice $run macro_pulse $body {follower_gain tau_code}]
    set code [dict get $macro_run tau_code]
    measure::progress "macro calibrated to code $code"
    foreach record {pulse pulse_peak} {
        file rename -force [file join $directory $record.dat]\
            [file join $directory macro_$record.dat]
    }

    # Characterise the blocks
    set parameters [blocks::characterise $run $code]
    blocks::report $parameters

    # Run the model
    set vvp [file join $directory model_pulse.vvp]
    measure::progress "running the model in Icarus"
    if {[catch {exec iverilog -g2012 {*}[blocks::overrides model_pulse $parameters]\
            -Pmodel_pulse.VDD=$::env(SIGNOFF_VDD) -o $vvp\
            [file join $root rtl mitwell_model.sv]\
            [file join $root benches model_pulse.sv] 2>@1} message]} {
        measure::fail "iverilog failed: $message"
    }
    file delete [file join $directory model_pulse.dat]
    if {[catch {exec sh -c "cd '$directory' && vvp -n '$vvp'" 2>@1} message]} {
        measure::fail "vvp failed: $message"
    }

    # Measure both pulses as the pulse bench does
    # The model steps by 1 ns and writes every 2 ns, so its record serves as
    # its own peak record.
    set gains {}
    foreach record {model_pulse macro_pulse} peak {model_pulse macro_pulse_peak} {
        set path [file join $directory $record.dat]
        set peak_path [file join $directory $peak.dat]
        if {[catch {exec tclsh [file join $root scripts pulse.tcl] --start 2e-6\
                --charge $charge --vref 1.8 --peak $peak_path $path} output]} {
            measure::fail "pulse measure failed on $record: $output"
        }
        if {![regexp -line {^gain_mv_fc = (\S+)$} $output -> gain]} {
            measure::fail "pulse measure printed no gain for $record"
        }
        dict set gains $record [measure::number $gain "$record gain"]
        measure::progress "$record gain [dict get $gains $record] mV/fC"
    }
    set model [dict get $gains model_pulse]
    set macro [dict get $gains macro_pulse]

    measure::figure gain_error_pct [expr {100.0 * abs($model - $macro) / $macro}]
    measure::figure model_gain_mv_fc $model
    measure::figure macro_gain_mv_fc $macro
    measure::figure tau_code $code
    measure::figure rf_mohm [expr {1e-6 * ([dict get $parameters rf_fixed]\
        + $code * [dict get $parameters rf_step])}]
    measure::figure cf_pf [expr {1e12 * [dict get $parameters cf]}]
    measure::figure gm_ms [expr {1e3 * [dict get $parameters gm]}]
    measure::figure go_us [expr {1e6 * [dict get $parameters go]}]
    measure::figure c_in_pf [expr {1e12 * [dict get $parameters c_in]}]
    measure::figure c_load_pf [expr {1e12 * [dict get $parameters c_load]}]
    measure::figure a_buf [dict get $parameters a_buf]
    measure::figure offset_v [dict get $parameters offset]
}
