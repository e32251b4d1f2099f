# Settling of the output after enable

source [file join [file dirname [file normalize [info script]]] measure.tcl]

measure::run {
    set options [measure::arguments $argv {--enable {1 0} --band {1 0} --awake {1 0}\
        --vddd {1 0}} 1]
    set path [lindex [dict get $options files] 0]
    set enable [measure::number [measure::option $options --enable] --enable]
    set band [measure::number [measure::option $options --band] --band]
    set awake [measure::number [measure::option $options --awake] --awake]
    set vddd [measure::number [measure::option $options --vddd] --vddd]
    if {$band <= 0.0} {
        measure::fail "--band must be positive"
    }
    if {$vddd <= 0.0} {
        measure::fail "--vddd must be positive"
    }

    # Read the waveforms
    set table [measure::read_table $path time 3]
    set names [dict get $table names]
    if {[lrange $names 1 end] ne {v(out) v(ready)}} {
        measure::fail "$path has columns [join $names {, }], expected time, v(out),\
            v(ready)"
    }
    lassign [dict get $table columns] times values ready
    set end [lindex $times end]
    if {$enable < [lindex $times 0] || $enable >= $end} {
        measure::fail "enable at $enable s is outside the data"
    }
    set final [lindex $values end]
    measure::progress [format "read %d samples, final level %.6g V"\
        [llength $times] $final]

    # Check that the output woke up
    # A macro that never wakes rests at its power-down level and would look
    # settled, so its time is the whole record after enable.
    set woken [expr {$final >= $awake}]
    if {!$woken} {
        measure::progress [format "final level %.6g V is below the awake level\
            %.6g V, so the output did not wake" $final $awake]
        set settled $end
    } else {
        # Find the last excursion
        # The run must go on 10 us past it, or the last sample is no baseline.
        set excursion [measure::last_excursion $times $values $final $band $enable]
        set settled [expr {$excursion eq "" ? $enable : $excursion}]
        if {$end - $settled < 10e-6} {
            measure::fail [format "the data end %.4g us after the last excursion,\
                need 10 us" [expr {1e6 * ($end - $settled)}]]
        }
        if {$excursion eq ""} {
            measure::progress "output stays in the band after enable"
        } else {
            measure::progress [format "output last leaves the band at %.6g us"\
                [expr {1e6 * $excursion}]]
        }
    }

    # Find where ready rises
    # The threshold is half the logic supply, as in the sequencer's bridges.
    set threshold [expr {0.5 * $vddd}]
    if {[measure::value_at $times $ready $enable] >= $threshold} {
        measure::fail "ready is already high at enable"
    }
    set rise [measure::rising_edge $times $ready $threshold $enable]
    if {$rise eq ""} {
        measure::fail "ready never rises after enable"
    }
    if {$end - $rise < 10e-6} {
        measure::fail [format "the data end %.4g us after ready rises, need 10 us"\
            [expr {1e6 * ($end - $rise)}]]
    }
    measure::progress [format "ready rises at %.6g us" [expr {1e6 * $rise}]]

    # Measure the output against its baseline once ready
    # An output that never wakes has no baseline, so it is measured against
    # the awake level instead.
    set reference [expr {$woken ? $final : $awake}]
    set error [measure::largest_distance $times $values $reference $rise]

    measure::figure settle_us [expr {1e6 * ($settled - $enable)}]
    measure::figure ready_error_mv [expr {1e3 * $error}]
}
