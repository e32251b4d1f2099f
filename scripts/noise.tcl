# Equivalent noise charge of the shaped output

source [file join [file dirname [file normalize [info script]]] measure.tcl]

measure::run {
    set options [measure::arguments $argv {--tau {1 0} --transfer {1 0} --spectrum {1 0}} 1]
    set path [lindex [dict get $options files] 0]
    set transfer_path [lindex [measure::option $options --transfer] 0]
    set tau [measure::number [measure::option $options --tau] --tau]
    if {$tau <= 0.0} {
        measure::fail "--tau must be positive"
    }
    set pi [expr {acos(-1.0)}]
    set corner [expr {1.0 / (2.0 * $pi * $tau)}]

    # Read the output noise
    set table [measure::read_table $path frequency]
    set names [dict get $table names]
    set columns [dict get $table columns]
    set frequencies [lindex $columns 0]
    lassign [measure::pick $table $path {onoise_total inoise_total}] output input
    measure::progress "read [llength $frequencies] frequencies and\
        [expr {[llength $names] - 3}] groups from $path"

    # Read the transfer
    set transfer [measure::read_table $transfer_path frequency 3]
    set transfer_frequencies [lindex [dict get $transfer columns] 0]
    lassign [measure::pick $transfer $transfer_path {transfer_re transfer_im}] reals imaginaries
    measure::progress "read [llength $transfer_frequencies] transfer points from $transfer_path"

    # Check both spans around the shaper's band
    # Two decades each side of the shaper's corner keep the truncated tails
    # near 1% for white and f^2 noise.
    foreach {what list} [list $path $frequencies $transfer_path $transfer_frequencies] {
        set lowest [lindex $list 0]
        set highest [lindex $list end]
        if {[llength $list] < 2 || $lowest > 0.01 * $corner || $highest < 100.0 * $corner} {
            measure::fail [format "%s: frequencies %.4g to %.4g Hz do not span\
                %.4g to %.4g Hz" $what $lowest $highest [expr {0.01 * $corner}]\
                [expr {100.0 * $corner}]]
        }
    }

    # Check the transfer against the noise analysis's own gain
    # The transfer is interpolated as a power law onto each noise frequency
    # inside its span.
    set worst 0.0
    set worst_frequency {}
    set index 0
    set last [expr {[llength $transfer_frequencies] - 1}]
    foreach f $frequencies onoise $output inoise $input {
        if {!($onoise > 0.0 && $inoise > 0.0)} {
            measure::fail [format "%s: the noise is not positive at %.4g Hz" $path $f]
        }
        while {$index < $last && [lindex $transfer_frequencies $index+1] < $f} {
            incr index
        }
        set f0 [lindex $transfer_frequencies $index]
        if {$f < $f0 || $index == $last} {
            continue
        }
        set f1 [lindex $transfer_frequencies $index+1]
        set h0 [expr {hypot([lindex $reals $index], [lindex $imaginaries $index])}]
        set h1 [expr {hypot([lindex $reals $index+1], [lindex $imaginaries $index+1])}]
        if {!($h0 > 0.0 && $h1 > 0.0)} {
            measure::fail [format "%s: the transfer is zero near %.4g Hz" $transfer_path $f]
        }
        if {$f1 > $f0} {
            set gain [expr {$h0 * ($h1 / $h0) ** (log($f / $f0) / log($f1 / $f0))}]
        } else {
            set gain $h0
        }
        set deviation [expr {abs($onoise / $inoise / $gain - 1.0)}]
        if {$deviation > $worst} {
            set worst $deviation
            set worst_frequency $f
        }
    }
    if {$worst > 0.01} {
        measure::fail [format "the transfer is %.3g%% off the noise gain at %.4g Hz"\
            [expr {100.0 * $worst}] $worst_frequency]
    }
    measure::progress [format "transfer within %.2g%% of the noise gain" [expr {100.0 * $worst}]]

    # Find the decay to cancel
    set band [expr {$corner / 20.0}]
    set decay [measure::decay_rate $transfer_frequencies $reals $imaginaries $band]
    set rate [dict get $decay rate]
    if {$rate * $tau < -1e-3} {
        measure::fail [format "the transfer grows below %.4g Hz (pole at %.4g Hz in\
            the right half-plane)" $band [expr {-$rate / (2.0 * $pi)}]]
    }
    if {$rate * $tau > 1e-6} {
        measure::progress [format "decay %.4g us from %d points below %.4g Hz,\
            fit within %.2g%%" [expr {1e6 / $rate}] [dict get $decay points]\
            $band [expr {100.0 * [dict get $decay residual]}]]
    } else {
        measure::progress "no decay within a million shaping times: the\
            transfer is an integrator"
    }

    # Find the chain's peak per unit charge
    set pieces [measure::chain_pieces $transfer_frequencies $reals $imaginaries\
        $rate $tau 8]
    set peak [measure::chain_peak $pieces $tau]
    set volts_per_electron [expr {[dict get $peak peak] * $measure::electron}]
    measure::progress [format "chain peak %.4g mV/fC at %.4g us"\
        [expr {1e-12 * [dict get $peak peak]}] [expr {1e6 * [dict get $peak time]}]]

    # Integrate the shaped output noise
    set weights {}
    foreach f $frequencies {
        lappend weights [measure::shaper_power $f $rate $tau]
    }
    set powers {}
    foreach density $output weight $weights {
        lappend powers [expr {$density * $density * $weight}]
    }
    set total [expr {sqrt([measure::power_integral $frequencies $powers]) / $volts_per_electron}]

    # Write the weighted spectrum for the datasheet
    # shaped_e is the shaped output noise in electrons per root hertz, so its
    # square integrates to the square of enc_e.
    if {[dict exists $options --spectrum]} {
        set spectrum_path [lindex [dict get $options --spectrum] 0]
        set channel [open $spectrum_path w]
        puts $channel " frequency  onoise  shaped_e"
        foreach f $frequencies density $output weight $weights {
            puts $channel [format " %.8e  %.8e  %.8e" $f $density\
                [expr {$density * sqrt($weight) / $volts_per_electron}]]
        }
        close $channel
        measure::progress "wrote the weighted spectrum to $spectrum_path"
    }
    set referred [measure::enc $frequencies $input $tau]

    measure::figure enc_e $total
    measure::figure enc_input_referred_e $referred
    measure::figure peak_mv_fc [expr {1e-12 * [dict get $peak peak]}]
    if {$rate * $tau > 1e-6} {
        measure::figure decay_us [expr {1e6 / $rate}]
    }
    measure::progress [format "total %.4g e rms, input-referred with an ideal\
        CR-RC %.4g e rms" $total $referred]

    # Integrate each group
    set used {input_referred feedback_network}
    set rest {}
    foreach density $output {
        lappend rest [expr {$density * $density}]
    }
    foreach name $names density $columns {
        if {$name in {frequency onoise_total inoise_total}} {
            continue
        }
        set clean [string trim [regsub -all {[^a-z0-9_]+} [string tolower $name] _] _]
        set clean [regsub -all {_+} $clean _]
        if {$clean eq ""} {
            measure::fail "column '$name' gives no figure name"
        }
        if {$clean in $used} {
            measure::fail "two groups give the figure name enc_${clean}_e"
        }
        lappend used $clean
        set powers {}
        set remaining {}
        foreach value $density weight $weights left $rest {
            lappend powers [expr {$value * $value * $weight}]
            lappend remaining [expr {$left - $value * $value}]
        }
        set rest $remaining
        set value [expr {sqrt([measure::power_integral $frequencies $powers]) / $volts_per_electron}]
        measure::figure enc_${clean}_e $value
        measure::progress [format "group %s: %.4g e rms, %.1f%% of the total\
            power" $name $value [expr {100.0 * ($value / $total) ** 2}]]
    }

    # Give the feedback network what the named groups leave
    # Rounding leaves a few parts in 1e15 of the total where the network is
    # negligible, so only an excess above 1e-6 of the total is an error.
    set powers {}
    set worst 0.0
    foreach f $frequencies left $rest density $output weight $weights {
        set excess [expr {-$left / ($density * $density)}]
        if {$excess > $worst} {
            set worst $excess
            set worst_frequency $f
        }
        lappend powers [expr {max($left, 0.0) * $weight}]
    }
    if {$worst > 1e-6} {
        measure::fail [format "the named groups exceed the total output noise by\
            %.3g%% at %.4g Hz" [expr {100.0 * $worst}] $worst_frequency]
    }
    set value [expr {sqrt([measure::power_integral $frequencies $powers]) / $volts_per_electron}]
    measure::figure enc_feedback_network_e $value
    measure::progress [format "feedback network, the rest: %.4g e rms, %.1f%% of\
        the total power" $value [expr {100.0 * ($value / $total) ** 2}]]
}
