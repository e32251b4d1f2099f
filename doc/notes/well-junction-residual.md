# Residual with the n-well junctions on the trimmed network

`make wells` on the trimmed network (2026-12-23, schematic, pulse testbench
with the kit's ddnwpsub junction on each well, sized as drawn) gives a
residual of 0.67, 0.01 and 1.72 % at tt, slow and fast, against 0.03, 0.09
and 0.41 % without the junctions. The specification's limit is 1 %. On the
untrimmed network the same record gave 0.18, 0.15 and 0.19 %. The sign-off
does not see this, because the kit's Magic deck extracts no n-well junction.

What was run: the fast corner's deck with the junctions on the five trim
wells alone gave 1.18 %, and on the eight fixed wells alone 1.01 %. Both
groups take part, so the miss is not the large section wells alone.

What is known of the cause: each well follows its divider tap through the
tap's Thevenin resistance, and its junction capacitance makes it lag. The
divider is trimmed with the same ratios as the line, so at code 28 (fast)
it is 88 units, 825 kohm, where the untrimmed divider was 300 kohm, and
every tap's resistance grew with it. At slow (code 1) the divider is 34
units and the residual stays small. This was not confirmed by a run with a
lower divider resistance.

Not fixed. The row stays in `signoff/pending` as `well_junction_residual`
with its figure. A fix must keep the divider at 300 kohm or more at every
code (the follower's load) while lowering the taps' resistance at the long
codes, or drive the wells from a buffer; neither was tried.

With a series switch at each end of every trim section and a tie that holds
a bypassed section at its well, `make wells` (2026-12-24) gives 0.58, 0.08
and 1.56 % at tt, slow and fast with the junctions, against 0.004, 0.013 and
0.24 % without them. The trim wells grew to 83.3 um in height to hold the
switches, and the junction models in `benches/pulse_wells.sp` follow that
size. The miss stands.
