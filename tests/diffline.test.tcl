# Distributed-line tests

source [file join $root scripts line.tcl]

# Expect a measurement failure for the given reason
proc expect_refusal {body pattern} {
    if {![catch {uplevel 1 $body} message options]} {
        error "no failure, expected '$pattern'"
    }
    if {[dict get $options -errorcode] ne "MEASURE"} {
        error "unexpected failure: $message"
    }
    if {![string match -nocase "*$pattern*" $message]} {
        error "failed for another reason: $message"
    }
}

# Write the network tables of a known line
# The admittance is the closed form jwCf + (1/R) theta/sinh(theta), over
# ten points a decade.
proc write_network {resistance stray feedback divider args} {
    set options [dict merge {-low 10.0 -high 10e6 -step 0.02} $args]
    set step [dict get $options -step]
    write_table [scratch line.dat] {v-sweep line_current}\
        [list {1.79 1.81} [list [expr {-0.5 * $step / $resistance}]\
                                [expr {0.5 * $step / $resistance}]]]
    write_table [scratch divider.dat] {v-sweep divider_current}\
        [list {1.79 1.81} [list [expr {-0.5 * $step / $divider}]\
                                [expr {0.5 * $step / $divider}]]]
    set frequencies {}
    set reals {}
    set imaginaries {}
    set decades [expr {log10([dict get $options -high] / [dict get $options -low])}]
    for {set i 0} {$i <= round(10 * $decades)} {incr i} {
        set f [expr {[dict get $options -low] * 10.0 ** ($i / 10.0)}]
        set omega [expr {2.0 * acos(-1.0) * $f}]
        lassign [line::excess $resistance $stray $omega] re im
        lappend frequencies $f
        lappend reals [expr {$re + 1.0 / $resistance}]
        lappend imaginaries [expr {$im + $omega * $feedback}]
    }
    write_table [scratch admittance.dat] {frequency admittance_re admittance_im}\
        [list $frequencies $reals $imaginaries]
}

proc read_network {} {
    line::network [scratch line.dat] [scratch divider.dat] [scratch admittance.dat]
}

test line_two_pole_hand_case {
    # R 10 Mohm, C 0.3 pF, Cf 0.5 pF: 3/(RC) = 1/us and sqrt(1 - 0.4) = 0.7745967
    lassign [line::two_pole 10e6 0.3e-12 0.5e-12] slow slow_residue fast fast_residue
    near $slow -225403.33 1e-7 "slow pole"
    near $fast -1774596.67 1e-7 "fast pole"
    near [expr {$slow_residue * 0.5e-12}] 1.1454972 1e-6 "slow residue"
    near [expr {$fast_residue * 0.5e-12}] -0.1454972 1e-6 "fast residue"
}

test line_two_pole_single_exponential {
    lassign [line::two_pole 10e6 0.0 0.5e-12] pole residue
    near $pole -2e5 1e-12 "pole without stray"
    near $residue 2e12 1e-12 "residue without stray"

    # Approach the same exponential as the stray vanishes
    set terms [line::two_pole 10e6 0.5e-21 0.5e-12]
    foreach t {0.5e-6 5e-6 20e-6} {
        set sum 0.0
        foreach {p r} $terms {
            set sum [expr {$sum + $r * exp($p * $t)}]
        }
        near $sum [expr {2e12 * exp(-$t / 5e-6)}] 1e-8 "response at $t s"
    }
}

test line_two_pole_slow_pole_shift {
    # C/Cf = 0.06, so alpha = C/(6 Cf) = 0.01
    set slow [lindex [line::two_pole 10e6 0.03e-12 0.5e-12] 0]
    set shift [expr {-$slow * 5e-6 - 1.0}]
    expect {abs($shift - 0.01) < 3e-4} "slow pole lies $shift above 1/(R Cf), expected about 0.01"
}

test line_two_pole_complex_fails {
    expect_refusal {line::two_pole 10e6 1e-12 0.5e-12} "complex poles"
    expect_refusal {line::two_pole 0.0 0.3e-12 0.5e-12} "above zero"
    expect_refusal {line::two_pole 10e6 -0.3e-12 0.5e-12} "not a positive number"
}

test line_poles_known_root {
    # With C/Cf = pi/2, phi = pi/2 solves phi sin(phi) = C/Cf, and the
    # denominator's slope there is Cf - C/pi = Cf/2.
    set stray [expr {acos(-1.0) / 2.0 * 0.5e-12}]
    lassign [line::line_poles 10e6 $stray 0.5e-12 3] slow residue
    near $slow [expr {-acos(-1.0) / (2.0 * 5e-6)}] 1e-10 "slow pole"
    near $residue 4e12 1e-10 "slow residue"
}

test line_poles_initial_value {
    # The residues add up to 1/Cf, the step of an ideal charge amplifier
    set sum 0.0
    set previous {}
    foreach {pole residue} [line::line_poles 10e6 0.3e-12 0.5e-12 20] {
        if {$previous ne ""} {
            expect {$pole < $previous} "poles are not in falling order"
        }
        set previous $pole
        set sum [expr {$sum + $residue}]
    }
    near [expr {$sum * 0.5e-12}] 1.0 1e-4 "sum of residues times Cf"
}

test line_poles_slow_pole_shift {
    set slow [lindex [line::line_poles 10e6 0.03e-12 0.5e-12] 0]
    set shift [expr {-$slow * 5e-6 - 1.0}]
    expect {abs($shift - 0.01) < 3e-4} "slow pole lies $shift above 1/(R Cf), expected about 0.01"

    # Compare with the two-pole form at the design's ratio
    set line [lindex [line::line_poles 10e6 0.3e-12 0.5e-12] 0]
    set two_pole [lindex [line::two_pole 10e6 0.3e-12 0.5e-12] 0]
    expect {$line > $two_pole && $line < 0.99 * $two_pole} \
        "line pole $line is not slightly slower than the two-pole $two_pole"
}

test line_poles_complex_fails {
    expect_refusal {line::line_poles 10e6 1e-12 0.5e-12} "complex poles"
}

test line_excess_known_value {
    # With w R C = 2, theta = 1 + j and theta/sinh(theta) = 0.92544 - 0.31759 j
    set stray [expr {2.0 / 10e6}]
    lassign [line::excess 10e6 $stray 1.0] re im
    near [expr {$re * 10e6}] -0.07456 2e-4 "real part"
    near [expr {$im * 10e6}] -0.31759 2e-5 "imaginary part"

    # Take the same point in the two-pole form, w R C / 6 = 1/3
    lassign [line::two_pole_excess 10e6 $stray 1.0] re im
    near [expr {$re * 10e6}] -0.1 1e-12 "two-pole real part"
    near [expr {$im * 10e6}] -0.3 1e-12 "two-pole imaginary part"
}

test line_excess_branches_join {
    # x = sqrt(w R C / 2) switches form at 0.01 and at 40
    foreach x {0.01 40.0} {
        set values {}
        foreach side {0.999999 1.000001} {
            set omega [expr {2.0 * ($x * $side) ** 2 / (10e6 * 0.3e-12)}]
            lappend values [line::excess 10e6 0.3e-12 $omega]
        }
        lassign $values below above
        lassign $below ar ai
        lassign $above br bi
        expect {hypot($ar - $br, $ai - $bi) <= 1e-5 * hypot($br, $bi)}\
            "the excess jumps from $below to $above at x = $x"
    }

    # Go to the low-frequency limit -j w C / 6
    lassign [line::excess 10e6 0.3e-12 10.0] re im
    near $im [expr {-10.0 * 0.3e-12 / 6.0}] 1e-6 "low-frequency imaginary part"
}

test line_inverse_fourier_exponential {
    # 1/(1 + j w tau) is the transform of exp(-t/tau)/tau
    set tau 5e-6
    set frequencies {}
    set reals {}
    set imaginaries {}
    for {set i 0} {$i <= 320} {incr i} {
        set f [expr {10.0 * 10.0 ** ($i / 40.0)}]
        set w [expr {2.0 * acos(-1.0) * $f * $tau}]
        lappend frequencies $f
        lappend reals [expr {1.0 / (1.0 + $w * $w)}]
        lappend imaginaries [expr {-$w / (1.0 + $w * $w)}]
    }
    set times {1e-6 5e-6 20e-6}
    foreach t $times value [line::inverse_fourier $frequencies $reals $imaginaries $times] {
        near $value [expr {exp(-$t / $tau) / $tau}] 1e-3 "response at $t s"
    }
    expect_refusal {line::inverse_fourier {10 10 20} {1 1 1} {0 0 0} {1e-6}} "do not rise"
}

test line_charge_centroid {
    # A trapezoid of 10 ns edges and 20 ns top from 2 us holds 30 ns of its
    # height, centred at 2.02 us
    lassign [line::charge {0 2e-6 2.01e-6 2.03e-6 2.04e-6 3e-6} {0 0 1e-6 1e-6 0 0}] charge centroid
    near $charge 3e-14 1e-12 charge
    near $centroid 2.02e-6 1e-12 centroid

    # Put a triangle's centroid at the mean of its corners
    lassign [line::charge {0 1e-6 4e-6 5e-6} {0 0 3e-6 0}] charge centroid
    near $charge 6e-12 1e-12 "triangle charge"
    near $centroid [expr {(1e-6 + 4e-6 + 5e-6) / 3.0}] 1e-12 "triangle centroid"
    expect_refusal {line::charge {0 1e-6} {0 0}} "no positive charge"
}

test line_resample {
    set values [line::resample {0 1 3} {0 10 30} {0.5 1 2.5 3}]
    foreach value $values expected {5 10 25 30} {
        near $value $expected 1e-12 "resampled value"
    }
    expect_refusal {line::resample {0 1 3} {0 10 30} {3.5}} "outside"
}

# Compare a constant prediction with a signal that has bumps
# Inside the window every sample weighs 1 and the two edge samples 0.5, so
# the scale is 1 plus the weighted bumps over 79, and the gap at a bump is
# its height less that part.
proc bumped_gap {bumps} {
    set times {}
    set signal {}
    set prediction {}
    for {set i 0} {$i < 100} {incr i} {
        lappend times [expr {double($i)}]
        lappend signal 1.0
        lappend prediction 1.0
    }
    foreach {index height} $bumps {
        lset signal $index [expr {1.0 + $height}]
    }
    return [line::compare $times $signal $prediction 10.0 89.0]
}

test line_compare_scale {
    set times {}
    set signal {}
    set prediction {}
    for {set i 0} {$i < 100} {incr i} {
        lappend times [expr {$i * 1e-7}]
        lappend prediction [expr {exp(-$i / 30.0)}]
        lappend signal [expr {2.0 * exp(-$i / 30.0)}]
    }
    set result [line::compare $times $signal $prediction 1e-6 9e-6]
    near [dict get $result scale] 2.0 1e-12 scale
    expect {[dict get $result gap] < 1e-12} "gap is not zero for a scaled copy"
}

test line_compare_worst_in_both_orders {
    foreach bumps {{20 0.03 70 -0.05} {20 -0.05 70 0.03} {20 0.05 70 -0.03} {20 -0.03 70 0.05}} {
        set result [bumped_gap $bumps]
        set sign [expr {[lindex $bumps 1] + [lindex $bumps 3] > 0 ? 1.0 : -1.0}]
        near [dict get $result scale] [expr {1.0 + $sign * 0.02 / 79.0}] 1e-12 "scale for $bumps"
        near [dict get $result gap] [expr {0.05 - 0.02 / 79.0}] 1e-12 "gap for $bumps"
    }

    # Ignore a bump outside the window, and weigh one on its edge by half
    set result [bumped_gap {5 1.0 95 -1.0}]
    expect {[dict get $result gap] < 1e-12} "a bump outside the window counts"
    set result [bumped_gap {10 0.04}]
    near [dict get $result gap] [expr {0.04 * (1.0 - 0.5 / 79.0)}] 1e-12 "gap on the edge"
}

test line_compare_refuses_short_window {
    expect_refusal {line::compare {0 1 2} {1 1 1} {1 1 1} 0.0 2.0} "need 20"
    expect_refusal {line::compare {0 1 2} {1 1 1} {1 1} 0.0 2.0} "length"
}

test line_network_known_line {
    write_network 10e6 0.3e-12 0.5e-12 300e3
    set values [read_network]
    near [dict get $values resistance] 10e6 1e-6 resistance
    near [dict get $values divider] 300e3 1e-6 divider
    near [dict get $values feedback] 0.5e-12 1e-5 "feedback capacitance"
    near [dict get $values stray] 0.3e-12 1e-4 stray
}

test line_network_missing_file_fails {
    write_network 10e6 0.3e-12 0.5e-12 300e3
    file delete [scratch divider.dat]
    expect_refusal read_network "no such file"
}

test line_network_garbled_fails {
    write_network 10e6 0.3e-12 0.5e-12 300e3
    set channel [open [scratch admittance.dat] a]
    puts $channel " 1.00000000e+08  1.0e-07  garbled"
    close $channel
    expect_refusal read_network "not a number"

    write_network 10e6 0.3e-12 0.5e-12 300e3
    set channel [open [scratch line.dat] a]
    puts $channel " 1.83000000e+00"
    close $channel
    expect_refusal read_network "expected 2 fields"

    write_table [scratch line.dat] {v-sweep line_current} {{1.79 1.80 1.81} {-1e-9 0 1e-9}}
    expect_refusal read_network "expected 2"

    write_network 10e6 0.3e-12 0.5e-12 300e3
    write_table [scratch divider.dat] {time divider_current} {{1.79 1.81} {-1e-9 1e-9}}
    expect_refusal read_network "scale is 'time'"
}

test line_network_short_sweep_fails {
    write_network 10e6 0.3e-12 0.5e-12 300e3 -high 1e5
    expect_refusal read_network "high-frequency limit"
    write_network 10e6 0.3e-12 0.5e-12 300e3 -low 1e4
    expect_refusal read_network "low-frequency limit"
}

test line_network_reversed_current_fails {
    write_network 10e6 0.3e-12 0.5e-12 300e3 -step -0.02
    expect_refusal read_network "gives no line"
    write_table [scratch line.dat] {v-sweep line_current} {{1.79 1.81} {1e-9 1e-9}}
    expect_refusal read_network "no change of current"
}

# A netlist with the network and another block
set ::netlist_text {* leaves
.subckt fbnet in vo out vret vss
XR1 in r1 w1 rhigh w=0.5u l=96.4u m=1 b=0
x0 r1 r2
+ w1 rhigh l=96.4u w=0.5u
Xpiece r2 vo w2 RHIGH l=96.4u w=0.5u
* rhigh in a comment stays
X9 w1 t1 vss rppd l=36.65u w=0.5u
Xcf in vo cap_cmim l=18.2u w=18.2u
.ends fbnet
.subckt bias vdd vss
XR1 vdd a vss rhigh l=10u w=0.5u
.ends bias
}

test line_tie_bodies {
    lassign [line::tie_bodies $::netlist_text fbnet rhigh vret] text count
    expect {$count == 3} "$count bodies tied, expected 3"
    foreach line {
        "XR1 in r1 vret rhigh w=0.5u l=96.4u m=1 b=0"
        "x0 r1 r2 vret rhigh l=96.4u w=0.5u"
        "Xpiece r2 vo vret RHIGH l=96.4u w=0.5u"
        "X9 w1 t1 vss rppd l=36.65u w=0.5u"
        "Xcf in vo cap_cmim l=18.2u w=18.2u"
        "XR1 vdd a vss rhigh l=10u w=0.5u"
        "* rhigh in a comment stays"
    } {
        expect {$line in [split $text "\n"]} "missing line: $line"
    }

    # Count bodies that are on vret already
    lassign [line::tie_bodies $text fbnet rhigh vret] again count
    expect {$count == 3} "$count bodies found on the second pass, expected 3"
    expect {$again eq $text} "the second pass changed the netlist"
}

test line_tie_bodies_refusals {
    expect_refusal {line::tie_bodies $::netlist_text core rhigh vret} "no subcircuit core"
    expect_refusal {line::tie_bodies $::netlist_text bias rhigh vret} "not a port"
    expect_refusal {line::tie_bodies $::netlist_text fbnet rsil vret} "no rsil"
    set text [string map {"XR1 in r1 w1 rhigh" "XR1 in w1 rhigh"} $::netlist_text]
    expect_refusal {line::tie_bodies $text fbnet rhigh vret} "2 terminals"
}

# The network with extracted coupling capacitors
set ::coupled_text {* extracted
.subckt fbnet in vo out vret vss
X1 in r1 w1 rhigh l=96.4u w=0.5u
X2 r1 vo w2 rhigh l=96.4u w=0.5u
X3 vret t1 vss rppd l=36.65u w=0.5u
C0 r1 w1 1.5e-16
C1 t1 r1 2e-17
C2 r1 vo 1e-17
C3 in w2 3e-17
C4 vo out 1e-17
C5 w1 t1 4e-17
C6 r1 vss 5e-17
.ends fbnet
.subckt bias vdd vss
X1 vdd a b rhigh l=10u w=0.5u
C0 a b 1e-15
.ends bias
}

test line_tie_couplings {
    # Line to well and line to divider move, in either order of the nodes;
    # line to line, port to port, well to divider and line to a port stay
    lassign [line::tie_couplings $::coupled_text fbnet rhigh vret] text count
    expect {$count == 3} "$count capacitors moved, expected 3"
    foreach line {
        "C0 r1 vret 1.5e-16"
        "C1 vret r1 2e-17"
        "C2 r1 vo 1e-17"
        "C3 in vret 3e-17"
        "C4 vo out 1e-17"
        "C5 w1 t1 4e-17"
        "C6 r1 vss 5e-17"
        "C0 a b 1e-15"
        "X1 in r1 w1 rhigh l=96.4u w=0.5u"
    } {
        expect {$line in [split $text "\n"]} "missing line: $line"
    }
}

test line_tie_couplings_refusals {
    expect_refusal {line::tie_couplings $::coupled_text core rhigh vret} "no subcircuit core"
    expect_refusal {line::tie_couplings $::coupled_text fbnet rsil vret} "no rsil"
}

test line_replace_body {
    set text [line::replace_body $::netlist_text fbnet {"rfeedback in vo 1e7" "cfeedback in vo 5e-13"}]
    set lines [split $text "\n"]
    set start [lsearch -exact $lines ".subckt fbnet in vo out vret vss"]
    expect {$start >= 0} "the network's header is gone"
    set expected [list "rfeedback in vo 1e7" "cfeedback in vo 5e-13" "* rhigh in a comment stays"]
    expect {[lrange $lines $start+1 $start+3] eq $expected} "body is [lrange $lines $start+1 $start+3]"
    expect {[lsearch -glob $lines "X9 *"] < 0} "a divider unit is left"
    expect {"XR1 vdd a vss rhigh l=10u w=0.5u" in $lines} "the other block changed"
    expect_refusal {line::replace_body $::netlist_text core {}} "no subcircuit core"
}

test diffline_needs_signoff {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set result [run_script diffline]
    array set ::env $saved
    expect_failure $result "SIGNOFF_DIR is not set"
}

test diffline_missing_netlist_fails {
    set saved [array get ::env SIGNOFF_*]
    array set ::env [list SIGNOFF_DIR $::scratch SIGNOFF_HEADER [scratch header.spice]\
        SIGNOFF_NETLIST [scratch absent.spice] SIGNOFF_CORNER tt]
    set result [run_script diffline]
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        unset -nocomplain ::env($name)
    }
    array set ::env $saved
    expect_failure $result "cannot read"
}
