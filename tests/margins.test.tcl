# Margin table tests

# Write an operating-point log
# Every device gets 10 uA, V_DS 0.5 V and the given margin (default 100 mV),
# and vo is held at the given level (default 0.69 V) for the low rows.
proc write_operating {path margins {skip {}} {held 0.69}} {
    set keys {core_m1 core_m2 core_m3 core_m4 core_m5 core_m6 core_m7 core_m8
              core_m9 core_m10 core_m11 bias_mp3 bias_mn3 bias_mp4 bias_mn4
              bias_mn5 bias_mn6 bias_mp5 bias_mp6 bias_mn7 low_m6 low_m7 low_m4}
    set lines {}
    foreach key $keys {
        set margin 100.0
        if {[dict exists $margins $key]} {
            set margin [dict get $margins $key]
        }
        foreach {quantity value} [list id_ua 10.0 vds 0.5 vdsat [expr {0.5 - 1e-3 * $margin}]\
                margin_mv $margin] {
            if {"${key}_$quantity" ne $skip} {
                lappend lines [format "%s = %.6e" ${key}_$quantity $value]
            }
        }
    }
    if {"low_vo_v" ne $skip} {
        lappend lines [format "low_vo_v = %.10e" $held]
    }
    set channel [open $path w]
    puts $channel "Circuit: * mitwell operating point"
    puts $channel [join $lines "\n"]
    close $channel
}

test margins_marks_short_and_triode {
    write_operating [scratch tt.log] {core_m4 30 low_m6 -10 low_m4 20}
    write_operating [scratch fast.log] {}
    set result [run_script margins --corner tt [scratch tt.log] --corner fast [scratch fast.log]\
        --table [scratch margins.md]]
    set figures [expect_figures $result {short_margins}]
    near [dict get $figures short_margins] 2 0 short_margins
    set channel [open [scratch margins.md] r]
    set table [read $channel]
    close $channel
    foreach line [split [string trimright $table "\n"] "\n"] {
        expect {[string match "|*|" $line]} "the table holds a line that is no row: $line"
    }
    expect {![string match "*|*" [dict get $result stdout]]} "a table row went to the log"
    expect {[regexp {\| core M4 \| sink \| tt \|[^\n]*\| 30 \(under 50\) \|} $table]}\
        "the short sink margin is not marked"
    expect {[regexp {\| low M6 \|[^\n]*\| tt \|[^\n]*\| -10 \(triode\) \|} $table]}\
        "the cascode in triode is not marked"
    expect {[regexp {\| low M4 \|[^\n]*\| tt \|[^\n]*\| 20 \|} $table]}\
        "a saturated device at low vo is marked"
    expect {![regexp {fast[^\n]*under} $table]} "a corner without short margins is marked"
}

test margins_corner_order {
    write_operating [scratch a.log] {core_m8 40}
    write_operating [scratch b.log] {}
    foreach order {{a b} {b a}} {
        set arguments {}
        foreach name $order {
            lappend arguments --corner $name [scratch $name.log]
        }
        set result [run_script margins {*}$arguments --table [scratch margins.md]]
        near [dict get [expect_figures $result {short_margins}] short_margins] 1 0 short_margins
        expect {[regexp {\| core M8 \|[^\n]*\| a \|[^\n]*\| 40 \(under 50\) \|} [exec cat [scratch margins.md]]]}\
            "the short margin is not on its own corner"
    }
}

test margins_missing_value_fails {
    write_operating [scratch tt.log] {} core_m5_vdsat
    expect_failure [run_script margins --corner tt [scratch tt.log] --table [scratch margins.md]] "no core_m5_vdsat for tt"
}

test margins_garbled_value_fails {
    write_operating [scratch tt.log] {}
    set channel [open [scratch tt.log] a]
    puts $channel "core_m1_vds = 0.5x"
    close $channel
    expect_failure [run_script margins --corner tt [scratch tt.log] --table [scratch margins.md]] "core_m1_vds"
}

test margins_missing_file_fails {
    expect_failure [run_script margins --corner tt [scratch absent.log] --table [scratch margins.md]] "the file is missing"
}

test margins_vo_off_its_level_fails {
    # vo at the rail, as an operating point on the wrong branch gave at tt
    write_operating [scratch tt.log] {}
    write_operating [scratch fast.log] {} {} 3.298
    expect_failure [run_script margins --corner tt [scratch tt.log] --corner fast [scratch fast.log]\
        --table [scratch margins.md]] "vo is held at 3.298 V, not 0.69 V, at fast"
    write_operating [scratch fast.log] {} {} 0.68
    expect_failure [run_script margins --corner fast [scratch fast.log] --corner tt [scratch tt.log]\
        --table [scratch margins.md]] "vo is held at 0.68 V, not 0.69 V, at fast"
    write_operating [scratch fast.log] {} {} 0.6904
    near [dict get [expect_figures [run_script margins --corner fast [scratch fast.log]\
        --table [scratch margins.md]] {short_margins}] short_margins] 0 0 short_margins
}

test margins_missing_held_vo_fails {
    write_operating [scratch tt.log] {} low_vo_v
    expect_failure [run_script margins --corner tt [scratch tt.log] --table [scratch margins.md]] "no low_vo_v for tt"
}

test margins_missing_table_option_fails {
    write_operating [scratch tt.log] {}
    expect_failure [run_script margins --corner tt [scratch tt.log]] "missing option --table"
}
