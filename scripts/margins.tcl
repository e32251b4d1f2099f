# Saturation margins by device

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# Devices in table order, with their role
# Rows named low_ are read with vo held at the bottom of a 0.5 pC pulse,
# where only saturation itself is required.
set devices {
    core_m1 "tail"
    core_m2 "input pair"
    core_m3 "input pair"
    core_m4 "sink"
    core_m5 "sink"
    core_m6 "folded cascode"
    core_m7 "folded cascode"
    core_m8 "PMOS mirror"
    core_m9 "PMOS mirror"
    core_m10 "mirror cascode"
    core_m11 "mirror cascode"
    bias_mp3 "vbn source"
    bias_mn3 "vbn, sink replica"
    bias_mp4 "vcn source"
    bias_mn4 "vcn, cascode replica"
    bias_mn5 "vcn, follower from vbn"
    bias_mn6 "vcn, foot sink replica"
    bias_mp5 "vcp, cascode replica"
    bias_mp6 "vcp, mirror replica"
    bias_mn7 "vcp sink"
    low_m6 "folded cascode, vo 0.69 V"
    low_m7 "folded cascode, vo 0.69 V"
    low_m4 "sink, vo 0.69 V"
}

measure::run {
    set options [measure::arguments $argv {--corner {2 1} --least {1 0} --table {1 0}} 0]
    set table_path [lindex [measure::option $options --table] 0]
    set least 50.0
    if {[dict exists $options --least]} {
        set least [measure::number [measure::option $options --least] --least]
    }

    # Read each corner's printed values
    set corners {}
    set values [dict create]
    foreach pair [measure::option $options --corner] {
        lassign $pair corner path
        lappend corners $corner
        set count 0
        foreach line [split [measure::read_text $path] "\n"] {
            if {[regexp {^([a-z][a-z0-9_]*) += +(\S+)$} $line -> name text]} {
                dict set values $corner $name [measure::number $text "$name in $path"]
                incr count
            }
        }
        measure::progress "read $count values for $corner from $path"
    }

    # Refuse a corner at which vo was not held where the low rows assume
    # An operating point on another branch (vo at a rail) would give margins
    # of a state that no pulse reaches.
    foreach corner $corners {
        if {![dict exists $values $corner low_vo_v]} {
            measure::fail "no low_vo_v for $corner"
        }
        set held [dict get $values $corner low_vo_v]
        if {abs($held - 0.69) > 5e-3} {
            measure::fail [format "vo is held at %.4g V, not 0.69 V, at %s" $held $corner]
        }
    }

    # Write the table and count the short margins
    set lines [list "| device | role | corner | I_D (uA) | V_DS (V) | V_dsat (V) | margin (mV) |"]
    lappend lines "|---|---|---|---|---|---|---|"
    set short 0
    foreach {key role} $devices {
        lassign [split $key _] block device
        foreach corner $corners {
            set row {}
            foreach quantity {id_ua vds vdsat margin_mv} {
                if {![dict exists $values $corner ${key}_$quantity]} {
                    measure::fail "no ${key}_$quantity for $corner"
                }
                lappend row [dict get $values $corner ${key}_$quantity]
            }
            lassign $row current drain saturation margin
            set mark ""
            if {$block eq "low" && $margin < 0.0} {
                set mark " (triode)"
                incr short
            } elseif {$block ne "low" && $margin < $least} {
                set mark " (under [format %g $least])"
                incr short
            }
            lappend lines [format "| %s %s | %s | %s | %.2f | %.3f | %.3f | %.0f%s |" $block\
                [string toupper $device] $role $corner $current $drain $saturation\
                $margin $mark]
        }
    }
    if {[catch {measure::write_text $table_path "[join $lines "\n"]\n"} message]} {
        measure::fail "cannot write $table_path: $message"
    }
    measure::progress "wrote $table_path"
    measure::progress "$short margins under [format %g $least] mV at rest or in\
        triode with vo held low"
    measure::figure short_margins $short
}
