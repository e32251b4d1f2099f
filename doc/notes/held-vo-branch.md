# Operating points with vo held low landed on another branch

The margins record (`make margins`) printed the folded cascode M6 at 0 uA
and a sink with 2.36 V across it at tt and slow, with `vo` held at 0.69 V,
where the release before had 13.4 uA and 0.40 V. The crossings record's
loop testbench printed an open-loop gain of -31 dB at `vo` = 0.65 V at
passives_bcs_ss_hot, where the other crossings gave 67 to 77 dB.

Cause: both testbenches find the detector current that holds `vo` low with
a DC sweep, then solve a fresh operating point at that current. That
operating point starts from the rest nodesets, and with KLU on the trimmed
network it converged with `vo` at the rail (3.30 V in both cases), a state
that no pulse reaches.

Fix, operating testbench: the values are read at the last point of a
second sweep that ends at the holding current, so the solution stays on the
sweep's branch, and `scripts/margins.tcl` fails a corner whose held `vo` is
more than 5 mV off 0.69 V (two unit tests). The margins at fast came out
as before (M6 17.5 uA, 0.201 V).

Not fixed, loop testbench: its gain at 0.65 V is an AC analysis, which
always solves its own operating point, so the sweep's last point cannot be
reused. That figure holds no row; the datasheet gives it as not solved at
passives_bcs_ss_hot.
