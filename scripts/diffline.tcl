# Distributed-line comparison

source [file join [file dirname [file normalize [info script]]] line.tcl]

namespace eval diffline {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable vref 1.8
    variable grid 50e-9
}

proc diffline::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        measure::fail "$name is not set; run the bench through signoff"
    }
    return $::env($name)
}

# Build a run deck from a template
# The title stays first, the header and the netlist follow it, and the
# template's own includes are made absolute, because ngspice runs in the
# run folder.
proc diffline::deck {template header netlist} {
    variable root
    set lines [split [measure::read_text [file join $root benches $template]] "\n"]
    set result [list [lindex $lines 0] ".include $header" ".include $netlist"]
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)\s*$} $line -> path]
                && [file pathtype $path] eq "relative"} {
            set line ".include [file join $root $path]"
        }
        lappend result $line
    }
    return [join $result "\n"]
}

# Run one deck in its own folder
# A non-zero exit, an error, a warning of a missing vector, an operating
# point left to the transient fallback or a missing output fails the bench.
# A singular matrix met during gmin stepping is only a step on the way when
# source stepping then converges, as it does with KLU at fast.
proc diffline::simulate {folder text outputs} {
    file mkdir $folder
    foreach output $outputs {
        file delete -force [file join $folder $output]
    }
    measure::write_text [file join $folder run.sp] $text
    set log [file join $folder run.log]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b run.sp >& run.log} message options]
    cd $here
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            measure::fail "ngspice exited with [lindex $code 2] in $folder (see $log)"
        }
        measure::fail "cannot run ngspice in $folder: $message"
    }
    foreach line [split [measure::read_text $log] "\n"] {
        if {[regexp -nocase {\merror\M|aborted|too small|source stepping failed|transient op|not available} $line]} {
            measure::fail "ngspice reported in $folder: [string trim $line]"
        }
    }
    foreach output $outputs {
        if {![file isfile [file join $folder $output]]} {
            measure::fail "ngspice wrote no $output in $folder"
        }
    }
}

# Read one discharge and find its window
proc diffline::discharge {folder} {
    variable vref
    set path [file join $folder pulse.dat]
    set table [measure::read_table $path time]
    set times [lindex [dict get $table columns] 0]
    lassign [measure::pick $table $path {out vo input detector}] out vo input detector
    if {[lindex $times end] < 59.9e-6} {
        measure::fail [format "%s ends at %.4g us, before 60 us" $path\
            [expr {1e6 * [lindex $times end]}]]
    }

    # Start at the last sample before the detector current
    set start {}
    foreach t $times i $detector {
        if {$i > 0.0} {
            break
        }
        set start $t
    }
    if {$start eq "" || $start == [lindex $times end]} {
        measure::fail "no detector current in $path"
    }
    lassign [line::charge $times $detector] charge centroid

    # Check the amplifier at rest
    measure::check_rest $times $vo $start $vref vo
    measure::check_rest $times $input $start $vref input

    # Find the peak and the pulse bench's fit window
    set pulse [measure::pulse_peak $times $out $start]
    set peak [dict get $pulse peak]
    set signal {}
    foreach v $out {
        lappend signal [expr {[dict get $pulse baseline] - $v}]
    }
    set t1 [expr {[dict get $pulse time] + 0.3e-6}]
    set fit [measure::decay_fit $times $signal $t1 [dict get $pulse index] $peak]
    return [dict create times $times signal $signal peak $peak\
                peak_time [dict get $pulse time] charge $charge centroid $centroid\
                t1 $t1 t2 [dict get $fit t2] tau [dict get $fit tau]]
}

# Predict the discharge of the unsegmented line in the macro's loop
# The reference run has an ideal R and Cf in place of the network, and its
# transfer from the detector to vo holds the amplifier. The line adds its
# excess admittance dY to the feedback, so vo becomes Hvo/(1 - Hvo dY) and
# out changes by Hout Hvo dY/(1 - Hvo dY). That change, inverted and taken
# from the reference discharge, is the prediction.
proc diffline::predict {reference transfer excess values times} {
    variable grid
    set pi [expr {acos(-1.0)}]
    set frequencies [lindex [dict get $transfer columns] 0]
    lassign [lrange [dict get $transfer columns] 1 4] out_re out_im vo_re vo_im
    set reals {}
    set imaginaries {}
    foreach f $frequencies a $out_re b $out_im c $vo_re d $vo_im {
        set admittance [{*}$excess [dict get $values resistance]\
            [dict get $values stray] [expr {2.0 * $pi * $f}]]
        set loop [line::product [list $c $d] $admittance]
        set change [line::quotient [line::product [list $a $b] $loop]\
            [list [expr {1.0 - [lindex $loop 0]}] [expr {-[lindex $loop 1]}]]]
        lappend reals [lindex $change 0]
        lappend imaginaries [lindex $change 1]
    }

    # Invert on a regular grid, then interpolate at the samples
    set centroid [dict get $reference centroid]
    set first [expr {[lindex $times 0] - $centroid - $grid}]
    set count [expr {int(ceil(([lindex $times end] - $centroid + $grid - $first) / $grid))}]
    set delays {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend delays [expr {$first + $i * $grid}]
    }
    set responses [line::inverse_fourier $frequencies $reals $imaginaries $delays]
    set shifted {}
    foreach t $times {
        lappend shifted [expr {$t - $centroid}]
    }
    set charge [dict get $reference charge]
    set prediction {}
    foreach base [line::resample [dict get $reference times] [dict get $reference signal] $times]\
            response [line::resample $delays $responses $shifted] {
        lappend prediction [expr {$base - $charge * $response}]
    }
    return $prediction
}

# Take the samples around a run's window
proc diffline::slice {run} {
    set times {}
    set signal {}
    set low [expr {[dict get $run t1] - 0.1e-6}]
    set high [expr {[dict get $run t2] + 0.1e-6}]
    foreach t [dict get $run times] s [dict get $run signal] {
        if {$t >= $low && $t <= $high} {
            lappend times $t
            lappend signal $s
        }
    }
    return [list $times $signal]
}

measure::run {
    set folder [diffline::environment SIGNOFF_DIR]
    set header [diffline::environment SIGNOFF_HEADER]
    set netlist [diffline::environment SIGNOFF_NETLIST]
    set corner [diffline::environment SIGNOFF_CORNER]
    set text [measure::read_text $netlist]
    measure::progress "diffline at $corner in $folder"

    # Measure the network alone
    set network [file join $folder network]
    diffline::simulate $network [diffline::deck diffline_network.sp $header $netlist]\
        {network_line.dat network_divider.dat network_admittance.dat}
    set values [line::network [file join $network network_line.dat]\
        [file join $network network_divider.dat]\
        [file join $network network_admittance.dat]]
    dict with values {}
    measure::progress [format "network: R %.6g Mohm, stray %.6g pF, Cf %.6g pF,\
        divider %.6g kohm" [expr {1e-6 * $resistance}] [expr {1e12 * $stray}]\
        [expr {1e12 * $feedback}] [expr {1e-3 * $divider}]]

    # Write the two other netlists
    lassign [line::tie_bodies $text fbnet rhigh vret] tied count
    lassign [line::tie_couplings $tied fbnet rhigh vret] tied moved
    set tied_path [file join $folder wells_on_vret.spice]
    measure::write_text $tied_path $tied
    measure::progress "wells on vret: $count rhigh bodies and $moved coupling\
        capacitors tied to vret"
    set ideal [line::replace_body $text fbnet [list\
        [format "rfeedback in vo %.9g" $resistance]\
        [format "cfeedback in vo %.9g" $feedback]\
        [format "rdivider out vret %.9g" $divider]]]
    set ideal_path [file join $folder reference.spice]
    measure::write_text $ideal_path $ideal

    # Run the three discharges
    set runs {}
    foreach {name path} [list reference $ideal_path segmented $netlist\
                             wells_on_vret $tied_path] {
        set run_folder [file join $folder $name]
        diffline::simulate $run_folder [diffline::deck diffline.sp $header $path]\
            {pulse.dat transfer.dat}
        set run [diffline::discharge $run_folder]
        dict set runs $name $run
        measure::progress [format "%s: peak %.6g mV at %.6g us, window %.6g to\
            %.6g us, decay %.6g us" $name [expr {1e3 * [dict get $run peak]}]\
            [expr {1e6 * [dict get $run peak_time]}] [expr {1e6 * [dict get $run t1]}]\
            [expr {1e6 * [dict get $run t2]}] [expr {1e6 * [dict get $run tau]}]]
    }
    set reference [dict get $runs reference]
    measure::progress [format "charge %.6g pC, centroid %.6g us"\
        [expr {1e12 * [dict get $reference charge]}]\
        [expr {1e6 * [dict get $reference centroid]}]]

    # Read the reference transfer
    set transfer_path [file join $folder reference transfer.dat]
    set transfer [measure::read_table $transfer_path frequency 5]
    if {[dict get $transfer names] ne {frequency out_re out_im vo_re vo_im}} {
        measure::fail "$transfer_path has columns [dict get $transfer names]"
    }

    # Compare each run with each form over its own window
    set gaps {}
    foreach {name form excess} {
        segmented line line::excess
        wells_on_vret line line::excess
        wells_on_vret two_pole line::two_pole_excess
    } {
        set run [dict get $runs $name]
        lassign [diffline::slice $run] times signal
        set prediction [diffline::predict $reference $transfer $excess $values $times]
        set result [line::compare $times $signal $prediction [dict get $run t1] [dict get $run t2]]
        set gap [expr {100.0 * [dict get $result gap] / [dict get $run peak]}]
        dict set gaps $name $form $gap
        measure::progress [format "%s against the %s form: scale %.6g, largest gap\
            %.4g%% of peak over %d samples" $name [string map {_ -} $form]\
            [dict get $result scale] $gap [dict get $result samples]]
    }

    # Take the slow time constants of the closed forms
    set line_tau [expr {-1.0 / [lindex [line::line_poles $resistance $stray $feedback] 0]}]
    set two_pole_tau [expr {-1.0 / [lindex [line::two_pole $resistance $stray $feedback] 0]}]

    measure::figure r_mohm [expr {1e-6 * $resistance}]
    measure::figure stray_pf [expr {1e12 * $stray}]
    measure::figure cf_pf [expr {1e12 * $feedback}]
    measure::figure line_tau_us [expr {1e6 * $line_tau}]
    measure::figure two_pole_tau_us [expr {1e6 * $two_pole_tau}]
    measure::figure difference_pct [dict get $gaps segmented line]
    measure::figure closed_form_gap_pct [dict get $gaps wells_on_vret line]
    measure::figure two_pole_gap_pct [dict get $gaps wells_on_vret two_pole]
}
