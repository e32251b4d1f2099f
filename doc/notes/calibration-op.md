# Calibration on an operating point that KLU left unsolved

The temperature sweep of the calibrated pulse (`make tau-sweep`) chose code
8 at the fast corner at -20 C, where the decay came out at 3.46 us, and
codes 7 and 15 at 0 and 27 C (3.17 and 4.03 us). At 50 and 85 C and at
every slow temperature it came within 1.5 % of 5 us.

Cause: at ff with bcs passives below about 30 C, KLU met a singular matrix
on the extracted network's inner nodes in gmin stepping, source stepping
failed, and the transient operating point that followed left the macro in
a state whose transfer gave no decay (the ratio of the two |H| points under
1). The search took that trial as "above 5 us" and dropped the bit, so it
walked down to a code far under 5 us, and the testbench ran its pulse
there without a warning. The same deck with Sparse, or with KLU and a
1 Tohm shunt on every node, solved every trial by gmin stepping and chose
code 18 (4.94 us) at -20 C.

Fix: the calibrating testbenches (pulse, linearity, psrr) and the decay
table (tau_codes) shunt every node with 1 Tohm, as the long power-down
wake testbench does (`extraction-solver.md`). The shunts draw about 2 pA
from each node, and `vo` rests 2 to 4 mV higher across the line (1.8026 V
at fast, 1.8039 V at slow). In the sign-off run that followed, every figure
moved by less than 0.5 % (the time constant at fast from 5.014 to 5.017 us,
the residual from 0.135 to 0.138 %). The search
now ends the run with an error when a trial's decay lies outside 0.1 to
100 us, so a transfer from an unsolved operating point can no longer pick
a code. Two unit tests in `tests/calibration.test.tcl` hold that.
