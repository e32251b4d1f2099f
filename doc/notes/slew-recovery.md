# Linearity lost to slew recovery

With the folded branches at 6 uA, the linearity testbench gave 0.39 % at tt
and 0.57 % at the fast corner, and the deviations changed sign from one charge
to the next (overshoot at 0.3 pC, deficit at 0.5 pC).

Cause: for any charge above about 0.05 pC the input step unbalances the pair
by more than the 6 uA cascode current. The diode side of the mirror then cuts
off and its fold node rises to the pair's common source, near 2.3 V. Only the
cascode current is left to pull it back, so the loop stays open for about
0.2 us and recovers with an overshoot that depends on the charge.

Fix: the folded branches carry 12 uA (sinks 33 um by 12 um, cascodes and
mirror at twice the width, so the bias voltages hold). Linearity is 0.16 % at
tt, 0.17 % at the fast corner and 0.14 % at the slow corner, for 12 uA more
supply current.
