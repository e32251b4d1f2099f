# Start-up tail behind the vbp filter

The reference took 9.0 us at the slow corner to come within 2 % of its
running current, against the 10 us limit, and most of that was a slow creep
after the loop had started.

Cause: the filter bypass MS8 was gated by the sense node, so it opened with
the kick, at the peak of the loop's overshoot. vbp was left about 30 mV from
its running level, and the difference drained through R2 (435 kohm at the
slow corner) into the reference diode, whose current it shifts. vbp carries
not only C2 but also the core's 3.75 pF and the gate of its 275 um by 2 um
tail source, about 20 pF in all, so the drain had a time constant of about
8 us. With the core's load on vbp replaced by an ideal buffer, the same bias
started in 2.8 us.

Fix: MS8 is held on by a timer of its own until the loop has settled, so vbp
leaves the start at its running level. Once the kick stops, MS11 lets MS9, a
tenth of the reference current, charge C4 (0.6 pF). The hold therefore scales
with the loop: 2.6 us at slow, 1.9 us at tt and 1.4 us at fast after the kick.
An inverter squares the ramp, and MS15 with MS14, another tenth of the
reference current, turns it into a release edge of about 0.5 us on C5
(54 fF). The gate of MS8 sits at 0 V through the hold, and the loop absorbs
the channel charge of MS8 as it opens.

Two first attempts failed. Gating MS8 from the hold ramp itself let its body
effect (its n-well is on vdd) turn it off with its gate near 1 V, and vbp was
again left behind. A hold that ended with a sharp inverter edge released the
channel charge of MS8 into vbp_raw, and the reference current dipped by 4 to
6 % for about 50 ns, which the measure counted as a new excursion.

| corner | start-up time | unit |
|---|---|---|
| tt | 3.2 | us |
| slow | 3.9 | us |
| fast | 2.5 | us |
| tt, five mismatch samples | 3.18 to 3.29 | us |
| slow, five mismatch samples | 3.84 to 4.18 | us |

The filters R2, C2, R4 and C3 and every bias current are unchanged, and the
hold devices carry no current once the bias runs or while it is powered down.
As the core wakes it still draws charge from vbp, so the reference current
reads up to 1.5 % above its running value for a few microseconds after the
release.
