# GDS repairs for the kit's Magic setup, sourced by every layout script
#
# Magic writes the kit's rppd and rhigh without their EXTBlock (111/0) and
# rhigh without its nSD (7/0), and the kit's DRC deck then refuses them. A
# script collects one marker rectangle over each run of resistor bodies with
# resistor_marks, writes its GDS, and appends the markers with gds_append.
# An n-tap strip is drawn at least 1 um wide (the deck's NBL.a), which the
# scripts size themselves.

# Marker rectangles (layer, datatype and um) over one run of resistor bodies
proc resistor_marks {kind x1 y1 x2 y2} {
    switch -- $kind {
        rhigh {return [list 111 0 $x1 $y1 $x2 $y2 7 0 $x1 $y1 $x2 $y2]}
        rppd {return [list 111 0 $x1 $y1 $x2 $y2]}
        default {error "no GDS repair for resistor kind $kind"}
    }
}

# Add rectangles (layer, datatype and um) to one structure of a GDS file
proc gds_append {path structure shapes} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set at 0
    set inside 0
    set end -1
    set scale 0
    while {$at + 4 <= [string length $data]} {
        binary scan $data @${at}Sucu length type
        if {$length < 4} {
            break
        }
        if {$type == 0x03} {
            binary scan $data @[expr {$at + 12}]Wu word
            set exponent [expr {(($word >> 56) & 0x7f) - 64}]
            set metres [expr {($word & 0xffffffffffffff) / 2.0**56 * 16.0**$exponent}]
            set scale [expr {1e-6 / $metres}]
        } elseif {$type == 0x06} {
            set name [string trimright [string range $data [expr {$at + 4}] [expr {$at + $length - 1}]] "\0"]
            set inside [expr {$name eq $structure}]
        } elseif {$type == 0x07 && $inside} {
            set end $at
            break
        }
        incr at $length
    }
    if {$end < 0 || $scale == 0} {
        error "no structure $structure in $path"
    }
    set records ""
    foreach {layer datatype x1 y1 x2 y2} $shapes {
        set points [lmap value [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
            expr {round($value * $scale)}
        }]
        append records [binary format Scc 4 0x08 0x00]
        append records [binary format SccS 6 0x0d 0x02 $layer]
        append records [binary format SccS 6 0x0e 0x02 $datatype]
        append records [binary format SccI10 44 0x10 0x03 $points]
        append records [binary format Scc 4 0x11 0x00]
    }
    set channel [open $path wb]
    puts -nonewline $channel [string range $data 0 [expr {$end - 1}]]$records[string range $data $end end]
    close $channel
}
