# The follower-well fault once the buffer was drawn

Once signoff/mitwell.toml gave the buffer its layout key, the planted fault
follower_well_on_vdd and its model twin were no longer caught: the sign-off
run reported that no item of spec:gain (or spec:model_gain_range) went from
pass to fail.

Cause: the fault's patch moved the follower's n-well to vdd in
xschem/buffer.sch only, and its build remade the netlists. Every row now
simulates the buffer extracted from build/layout/buffer.gds, which the patch
did not touch, so the simulated follower kept its well on out.

Fix: the patch makes the same error in the drawing as in the schematic. In
layout/buffer.tcl the follower's taps lose their vias to the out bus and
reach over to the current source's vdd tap on Metal1, so LVS still matches,
and the fault's build is `make netlists layout`. The sign-off run then
catches both again (gain 1.20 to 1.57 mV/fC, the model's 1.20 to 1.56), and
signoff/buffer.toml carries the same fault on its gain row.
