# Gate coupling onto in in the drawn reset switch

In the first layout of the reset switch (`layout/rstsw.tcl`) the extracted
coupling from the gate lines onto `in` was 1.27 fF for rstb and 1.20 fF for
rst, against 0.5 fF each.

Cause: the contact strips of the `in` diffusion run beside every gate finger,
0.06 um from the poly, and Magic's extraction gives each metal edge a fringe
capacitance to the gate beside it. A test cell of six 4 um fingers gave about
21 aF per um of finger for each gate edge that faces an `in` strip. Every
finger of the switches and the dummies has at least one such edge, so the
coupling scales with the total width on each gate line, 60 um for rst and
60 um for rstb. The number of fingers does not change it.

Fix: the script cuts the `in` contacts back to the top 0.7 um of each strip
and leaves the rest of the strip as silicided diffusion, so the contact metal
runs beside the gate over that length only. The `vo` strips keep full
contacts. Extracted with `signoff extract signoff/rstsw.toml rstsw`, the
coupling is now as follows.

| net | contact over the whole strip | top 1.0 um | top 0.7 um |
|---|---|---|---|
| rstb | 1.27 fF | 0.45 fF | 0.36 fF |
| rst | 1.20 fF | 0.37 fF | 0.28 fF |
| vo | 3.53 fF | 1.32 fF | 1.08 fF |

The extraction gives no diffusion resistance, so the shorter contacts do not
show in simulation. The current reaches each contact through the silicide of
a 0.38 um strip at most 3.3 um long, which is small beside the switch's own
on resistance.
