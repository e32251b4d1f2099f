# Equivalent noise charge after a CR-RC shaper

source [file join [file dirname [file normalize [info script]]] measure.tcl]

measure::run {
    set options [measure::arguments $argv {--tau {1 0}} 1]
    set path [lindex [dict get $options files] 0]
    set tau [measure::number [measure::option $options --tau] --tau]
    if {$tau <= 0.0} {
        measure::fail "--tau must be positive"
    }

    # Read the spectra
    set table [measure::read_table $path frequency]
    set names [dict get $table names]
    set columns [dict get $table columns]
    set frequencies [lindex $columns 0]
    if {[llength $frequencies] < 2} {
        measure::fail "$path has [llength $frequencies] frequency, need 2"
    }
    measure::progress "read [llength $frequencies] frequencies and\
        [expr {[llength $names] - 2}] sources from $path"

    # Check the span around the shaper's band
    # Two decades each side of the shaper's corner keep the truncated tails
    # near 1% for white and f^2 noise.
    set corner [expr {1.0 / (2.0 * acos(-1.0) * $tau)}]
    set lowest [lindex $frequencies 0]
    set highest [lindex $frequencies end]
    if {$lowest > 0.01 * $corner || $highest < 100.0 * $corner} {
        measure::fail [format "frequencies %.4g to %.4g Hz do not span %.4g to\
            %.4g Hz" $lowest $highest [expr {0.01 * $corner}]\
            [expr {100.0 * $corner}]]
    }

    # Integrate the total
    set total [measure::enc $frequencies [lindex $columns 1] $tau]
    measure::figure enc_e $total
    measure::progress [format "total %.4g e rms" $total]

    # Integrate each source
    set used {}
    foreach name [lrange $names 2 end] density [lrange $columns 2 end] {
        set clean [string trim [regsub -all {[^a-z0-9_]+} [string tolower $name] _] _]
        set clean [regsub -all {_+} $clean _]
        if {$clean eq ""} {
            measure::fail "column '$name' gives no figure name"
        }
        if {$clean in $used} {
            measure::fail "two columns give the figure name enc_${clean}_e"
        }
        lappend used $clean
        set value [measure::enc $frequencies $density $tau]
        measure::figure enc_${clean}_e $value
        set share [expr {$total > 0.0 ? 100.0 * ($value / $total) ** 2 : 0.0}]
        measure::progress [format "source %s: %.4g e rms, %.1f%% of the total\
            power" $name $value $share]
    }
}
