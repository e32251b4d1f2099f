# Capacitance budgets of the drawn blocks

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# Join a netlist's continuation lines and drop its comments
proc netlist_lines {path} {
    set lines {}
    foreach line [split [measure::read_text $path] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {$lines eq ""} {
                measure::fail "$path: a continuation line opens the file"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Read a value with an optional SPICE scale suffix
proc spice_value {text where} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set text [string tolower $text]
    if {![regexp {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?f?$} $text -> number suffix]} {
        measure::fail "$where: '$text' is no value"
    }
    set value [measure::number $number $where]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales $suffix]}]
    }
    return $value
}

# Read a subcircuit's ports and its capacitors
proc read_block {path cell} {
    set ports {}
    set capacitors {}
    set inside 0
    foreach line [netlist_lines $path] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {[lindex $words 1] eq $cell} {
                set ports [lrange $words 2 end]
                set inside 1
            }
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string index $first 0] eq "c"} {
            if {[llength $words] < 4} {
                measure::fail "$path: capacitor line '$line' is short"
            }
            lassign $words name a b text
            lappend capacitors $a $b [spice_value $text "$path: $name"]
        }
    }
    if {$ports eq ""} {
        measure::fail "$path: no .subckt $cell"
    }
    return [list $ports $capacitors]
}

# Find the instance lines of a subcircuit, by instance name
# The cell "" stands for the top level of a deck.
proc instances {lines cell} {
    set result [dict create]
    set ports {}
    set top [expr {$cell eq ""}]
    set inside $top
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            if {$inside} {
                set ports [lrange $words 2 end]
            }
        } elseif {$first eq ".ends"} {
            set inside $top
        } elseif {$inside && [string index $first 0] eq "x"} {
            dict set result $first [lrange $words 1 end]
        }
    }
    return [list $ports $result]
}

# Read a nested dictionary's value, or a default where it has none
proc lookup {dictionary keys default} {
    if {[dict exists $dictionary {*}$keys]} {
        return [dict get $dictionary {*}$keys]
    }
    return $default
}

# Name a testbench node as the macro's net
proc display {node} {
    if {$node eq "0"} {
        return vss
    }
    regsub {^xdut\.(xsplit\.)?} $node {} node
    return $node
}

# Read the node voltages of a one-point ASCII raw file
proc read_raw {path} {
    set text [measure::read_text $path]
    if {![regexp {\nNo\. Variables: *([0-9]+)} $text -> count]
        || ![regexp {\nNo\. Points: *([0-9]+)} $text -> points]
        || ![regexp {\nFlags: *(\S+)} $text -> flags]} {
        measure::fail "$path: no ASCII raw header"
    }
    if {$points != 1 || $flags ne "complex"} {
        measure::fail "$path: $points points of $flags data, not one complex point"
    }
    set variables [string first "\nVariables:" $text]
    set values [string first "\nValues:" $text]
    if {$variables < 0 || $values < $variables} {
        measure::fail "$path: no variables or values"
    }
    set names {}
    foreach line [split [string range $text [expr {$variables + 11}] $values] "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] >= 2} {
            lappend names [lindex $words 1]
        }
    }
    set words [regexp -all -inline {\S+} [string range $text [expr {$values + 8}] end]]
    if {[llength $names] != $count || [llength $words] != $count + 1} {
        measure::fail "$path: [llength $names] names and [expr {[llength $words] - 1}]\
            values for $count variables"
    }
    set result [dict create]
    foreach name $names word [lrange $words 1 end] {
        if {![regexp {^([^,]+),([^,]+)$} $word -> real imaginary]} {
            measure::fail "$path: '$word' for $name is no complex value"
        }
        set real [measure::number $real "$name in $path"]
        set imaginary [measure::number $imaginary "$name in $path"]
        if {[regexp {^v\((.*)\)$} $name -> node]} {
            dict set result [string tolower $node] [expr {hypot($real, $imaginary)}]
        }
    }
    return $result
}

measure::run {
    set options [measure::arguments $argv {--weights {1 0} --deck {1 0} --top {1 0}
        --block {3 1} --wiring {2 1} --weighted {2 0} --control {2 1}
        --to-ground {2 1} --wells {3 0} --table {1 0}} 0]
    lassign [measure::option $options --weights] weights_path
    lassign [measure::option $options --deck] deck_path
    lassign [measure::option $options --top] top_path
    lassign [measure::option $options --table] table_path

    # Read the ripple of every node relative to vdd
    set ripple [read_raw $weights_path]
    if {![dict exists $ripple vdd] || [dict get $ripple vdd] <= 0.0} {
        measure::fail "$weights_path: no ripple on vdd"
    }
    set supply [dict get $ripple vdd]
    measure::progress "read the ripple of [dict size $ripple] nodes from $weights_path"

    # Map the macro's nets to the testbench's
    lassign [instances [netlist_lines $deck_path] ""] {} bench
    if {![dict exists $bench xdut]} {
        measure::fail "$deck_path: no instance xdut"
    }
    set bench_nodes [lrange [dict get $bench xdut] 0 end-1]
    set top_lines [netlist_lines $top_path]
    lassign [instances $top_lines mitwell] macro_ports macro
    lassign [instances $top_lines mitwell_split] split_ports split
    if {$macro_ports eq "" || $split_ports eq "" || ![dict exists $macro xsplit]} {
        measure::fail "$top_path: no mitwell with its xsplit"
    }
    if {[llength $bench_nodes] != [llength $macro_ports]} {
        measure::fail "$deck_path: xdut has [llength $bench_nodes] nodes for\
            [llength $macro_ports] ports"
    }
    set split_nodes [lrange [dict get $macro xsplit] 0 end-1]

    # Name a block's net as the testbench's node
    proc node_of {net} {
        global ports nodes instance split_ports split_nodes macro_ports bench_nodes
        set net [string tolower $net]
        set index [lsearch -exact $ports $net]
        if {$index < 0} {
            return xdut.xsplit.$instance.$net
        }
        set net [lindex $nodes $index]
        set index [lsearch -exact $split_ports $net]
        if {$index < 0} {
            return xdut.xsplit.$net
        }
        set net [lindex $split_nodes $index]
        set index [lsearch -exact $macro_ports $net]
        if {$index < 0} {
            return xdut.$net
        }
        return [lindex $bench_nodes $index]
    }

    # Read each block and sum its capacitance by pair of nodes
    set blocks {}
    set pairs [dict create]
    set wiring [dict create]
    set internal [dict create]
    foreach triple [measure::option $options --block] {
        lassign $triple cell instance path
        set instance [string tolower $instance]
        if {![dict exists $split $instance]} {
            measure::fail "$top_path: no instance $instance in mitwell_split"
        }
        set nodes [lrange [dict get $split $instance] 0 end-1]
        lassign [read_block $path $cell] ports capacitors
        set ports [string tolower $ports]
        if {[llength $ports] != [llength $nodes]} {
            measure::fail "$path: $cell has [llength $ports] ports, $instance\
                [llength $nodes] nodes"
        }
        lappend blocks $cell
        foreach {a b value} $capacitors {
            set a [node_of $a]
            set b [node_of $b]
            if {$a eq $b} {
                continue
            }
            foreach node [list $a $b] {
                if {[string match xdut.xsplit.$instance.* $node]} {
                    dict set internal $node $cell
                } elseif {$node ne "0" && ![dict exists $ripple $node]} {
                    measure::fail "no ripple for $node of $cell in $weights_path"
                }
                dict set wiring $cell $node [expr {[lookup $wiring [list $cell $node] 0.0] + $value}]
            }
            set key [lsort [list $a $b]]
            dict set pairs $cell $key [expr {[lookup $pairs [list $cell $key] 0.0] + $value}]
        }
        measure::progress "read [expr {[llength $capacitors] / 3}] capacitors of $cell from $path"
    }

    # Weigh a node's ripple relative to vdd
    proc weight {node} {
        global ripple supply weights_path
        if {$node eq "0"} {
            return 0.0
        }
        if {![dict exists $ripple $node]} {
            measure::fail "no ripple for $node in $weights_path"
        }
        expr {[dict get $ripple $node] / $supply}
    }

    # List a node's neighbours in one block, each with its capacitance
    proc neighbours {cell node} {
        global pairs
        set result {}
        dict for {key value} [lookup $pairs [list $cell] {}] {
            set index [lsearch -exact $key $node]
            if {$index >= 0} {
                lappend result [lindex $key [expr {1 - $index}]] $value
            }
        }
        return $result
    }

    # Sum the capacitance between a node and the nodes that a test picks
    proc coupling {cell node test} {
        set total 0.0
        foreach {other value} [neighbours $cell $node] {
            set total [expr {$total + [apply $test $other] * $value}]
        }
        return $total
    }

    # Build the table, one budget a row
    set rows {}
    set failures 0
    proc add_row {name unit limit values} {
        global rows failures
        set sum 0.0
        foreach value $values {
            set sum [expr {$sum + $value}]
        }
        set met [expr {$sum <= $limit}]
        if {!$met} {
            incr failures
        }
        lappend rows [list $name $unit $values $sum $limit $met]
    }

    lassign [measure::option $options --weighted] in_node in_limit
    foreach pair [measure::option $options --wiring] {
        lassign $pair node limit
        set values [lmap cell $blocks {expr {1e15 * [lookup $wiring [list $cell $node] 0.0]}}]
        add_row "wiring on [display $node]" fF $limit $values
    }
    set values [lmap cell $blocks {
        expr {1e15 * [coupling $cell $in_node {{other} {weight $other}}]}
    }]
    add_row "weighted coupling onto [display $in_node]" fF $in_limit $values

    # Report the largest weighted couplings of each block
    foreach cell $blocks {
        set terms {}
        foreach {other value} [neighbours $cell $in_node] {
            lappend terms [list $other $value [expr {[weight $other] * $value}]]
        }
        foreach term [lrange [lsort -real -decreasing -index 2 $terms] 0 4] {
            lassign $term other value weighted
            measure::progress [format "%s: %s onto %s %.3g fF, weight %.3g, %.3g fF weighted" \
                $cell [display $other] [display $in_node] [expr {1e15 * $value}] \
                [weight $other] [expr {1e15 * $weighted}]]
        }
    }
    foreach pair [measure::option $options --control] {
        lassign $pair node limit
        set values [lmap cell $blocks {
            expr {1e15 * [coupling $cell $in_node [list {other} "expr {\$other eq \"$node\"}"]]}
        }]
        add_row "[display $node] onto [display $in_node]" fF $limit $values
    }
    foreach pair [measure::option $options --to-ground] {
        lassign $pair node limit
        set values [lmap cell $blocks {
            expr {1e15 * [coupling $cell $node {{other} {expr {$other eq "0"}}}]}
        }]
        add_row "[display $node] to vss" fF $limit $values
    }

    # Weigh vdd-following couplings onto the network's inner nodes
    # A net whose ripple is a tenth of vdd's or more counts as following vdd,
    # and its coupling onto a well or divider node reaches in at 1/55 of its
    # value at most (the measured factor at w4, the largest).
    lassign [measure::option $options --wells] wells_cell wells_factor wells_limit
    set values {}
    foreach cell $blocks {
        set total 0.0
        if {$cell eq $wells_cell} {
            dict for {key value} [lookup $pairs [list $cell] {}] {
                lassign $key a b
                foreach inner [list $a $b] outer [list $b $a] {
                    if {[dict exists $internal $inner] && ![dict exists $internal $outer]
                            && [weight $outer] >= 0.1} {
                        set total [expr {$total + [weight $outer] * $value / $wells_factor}]
                    }
                }
            }
        }
        lappend values [expr {1e15 * $total}]
    }
    add_row "vdd-following nets onto $wells_cell's inner nodes, weighted" fF $wells_limit $values

    # Write the table
    set lines [list "| budget | [join $blocks { | }] | sum | limit | met |"]
    lappend lines "|---|[string repeat ---| [llength $blocks]]---|---|---|"
    foreach row $rows {
        lassign $row name unit values sum limit met
        set cells [lmap value $values {format %.3g $value}]
        lappend lines [format "| %s (%s) | %s | %.3g | %g | %s |" $name $unit \
            [join $cells { | }] $sum $limit [expr {$met ? "yes" : "no"}]]
    }
    if {[catch {measure::write_text $table_path "[join $lines "\n"]\n"} message]} {
        measure::fail "cannot write $table_path: $message"
    }
    foreach line $lines {
        measure::progress $line
    }
    measure::figure budgets_missed $failures
}
