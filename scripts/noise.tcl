# Equivalent noise charge of the shaped output

source [file join [file dirname [file normalize [info script]]] measure.tcl]

measure::run {
    set options [measure::arguments $argv {--tau {1 0} --charge {1 0} --start {1 0}
        --pulse {1 0} --spectrum {1 0}} 1]
    set path [lindex [dict get $options files] 0]
    set pulse_path [lindex [measure::option $options --pulse] 0]
    set tau [measure::number [measure::option $options --tau] --tau]
    set charge [measure::number [measure::option $options --charge] --charge]
    set start [measure::number [measure::option $options --start] --start]
    foreach {name value} [list --tau $tau --charge $charge] {
        if {$value <= 0.0} {
            measure::fail "$name must be positive"
        }
    }
    set corner [expr {1.0 / (2.0 * acos(-1.0) * $tau)}]

    # Read the shaped noise
    set table [measure::read_table $path frequency]
    set names [dict get $table names]
    set columns [dict get $table columns]
    set frequencies [lindex $columns 0]
    lassign [measure::pick $table $path {onoise_total inoise_total}] output input
    measure::progress "read [llength $frequencies] frequencies and\
        [expr {[llength $names] - 3}] groups from $path"

    # Check the span around the shaper's band
    # Two decades each side of the shaper's corner keep the truncated tails
    # near 1% for white and f^2 noise.
    set lowest [lindex $frequencies 0]
    set highest [lindex $frequencies end]
    if {[llength $frequencies] < 2 || $lowest > 0.01 * $corner || $highest < 100.0 * $corner} {
        measure::fail [format "%s: frequencies %.4g to %.4g Hz do not span\
            %.4g to %.4g Hz" $path $lowest $highest [expr {0.01 * $corner}]\
            [expr {100.0 * $corner}]]
    }
    foreach f $frequencies onoise $output inoise $input {
        if {!($onoise > 0.0 && $inoise > 0.0)} {
            measure::fail [format "%s: the noise is not positive at %.4g Hz" $path $f]
        }
    }

    # Find the chain's peak per electron
    set pulse [measure::read_table $pulse_path time 2]
    set times [lindex [dict get $pulse columns] 0]
    lassign [measure::pick $pulse $pulse_path shaped] shaped
    set peak [measure::pulse_peak $times $shaped $start]
    if {[dict get $peak index] == [llength $times] - 1} {
        measure::fail [format "%s: the shaped pulse still grows at %.4g us"\
            $pulse_path [expr {1e6 * [lindex $times end]}]]
    }
    set volts_per_electron [expr {[dict get $peak peak] * $measure::electron / $charge}]
    measure::progress [format "chain peak %.4g mV/fC at %.4g us after the start"\
        [expr {1e-12 * [dict get $peak peak] / $charge}]\
        [expr {1e6 * ([dict get $peak time] - $start)}]]

    # Integrate the shaped output noise
    set powers {}
    foreach density $output {
        lappend powers [expr {$density * $density}]
    }
    set total [expr {sqrt([measure::power_integral $frequencies $powers]) / $volts_per_electron}]

    # Write the weighted spectrum for the datasheet
    # shaped_e is the shaped output noise in electrons per root hertz, so its
    # square integrates to the square of enc_e.
    if {[dict exists $options --spectrum]} {
        set spectrum_path [lindex [dict get $options --spectrum] 0]
        set channel [open $spectrum_path w]
        puts $channel " frequency  onoise  shaped_e"
        foreach f $frequencies density $output {
            puts $channel [format " %.8e  %.8e  %.8e" $f $density\
                [expr {$density / $volts_per_electron}]]
        }
        close $channel
        measure::progress "wrote the weighted spectrum to $spectrum_path"
    }
    set referred [measure::enc $frequencies $input $tau]

    measure::figure enc_e $total
    measure::figure enc_input_referred_e $referred
    measure::figure peak_mv_fc [expr {1e-12 * [dict get $peak peak] / $charge}]
    measure::progress [format "total %.4g e rms, input-referred with an ideal\
        CR-RC %.4g e rms" $total $referred]

    # Integrate each group
    set used {input_referred feedback_network}
    set groups 0
    set rest $powers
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
        incr groups
        set group {}
        set remaining {}
        foreach value $density left $rest {
            lappend group [expr {$value * $value}]
            lappend remaining [expr {$left - $value * $value}]
        }
        set rest $remaining
        set value [expr {sqrt([measure::power_integral $frequencies $group]) / $volts_per_electron}]
        measure::figure enc_${clean}_e $value
        measure::progress [format "group %s: %.4g e rms, %.1f%% of the total\
            power" $name $value [expr {100.0 * ($value / $total) ** 2}]]
    }

    # Give the feedback network what the named groups leave
    # A table of totals alone names no group, and then no block is given
    # the rest.
    if {$groups > 0} {
        # Rounding leaves a few parts in 1e15 of the total where the network is
        # negligible, so only an excess above 1e-6 of the total is an error.
        set group {}
        set worst 0.0
        foreach f $frequencies left $rest power $powers {
            set excess [expr {-$left / $power}]
            if {$excess > $worst} {
                set worst $excess
                set worst_frequency $f
            }
            lappend group [expr {max($left, 0.0)}]
        }
        if {$worst > 1e-6} {
            measure::fail [format "the named groups exceed the total output noise by\
                %.3g%% at %.4g Hz" [expr {100.0 * $worst}] $worst_frequency]
        }
        set value [expr {sqrt([measure::power_integral $frequencies $group]) / $volts_per_electron}]
        measure::figure enc_feedback_network_e $value
        measure::progress [format "feedback network, the rest: %.4g e rms, %.1f%% of\
            the total power" $value [expr {100.0 * ($value / $total) ** 2}]]
    }
}
