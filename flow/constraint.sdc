# mitwell sequencer constraints

current_design mitwell_seq

# Clock at 10 MHz
set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Derate every cell and net by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive the inputs
set inputs [get_ports {en rst_n}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs

# Budget the inputs
# The chip's digital control drives en and rst_n from its own registers on
# this clock and across the chip, so a fifth of the period goes to that
# route, and the earliest change is one register's clock-to-output delay.
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] $inputs
set_input_delay -clock clk -min 0.2 $inputs

# Load the level-shifter inputs
# pd and rst each drive one level shifter, whose input capacitance in fF
# the flow script measures in ngspice and passes in LSHIFT_INPUT_FF. Loads
# are in pF, the Liberty's unit.
if {![info exists ::env(LSHIFT_INPUT_FF)]} {
    error "LSHIFT_INPUT_FF is not set"
}
set_load [expr {$::env(LSHIFT_INPUT_FF) / 1000.0}] [get_ports {pd rst}]

# Load ready
# ready goes back to a register of the digital control, which is one gate
# input and about 150 um of track at 0.1 fF/um.
set_load 0.02 [get_ports ready]

# Budget the outputs
# A fifth of the period is left outside for the track and the setup of a
# capturing register. The level shifters have no clock, but the wake-up
# timing counts in cycles, so pd and rst get the same budget.
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
