# Closed form of the distributed-line comparison

The first cut of the `diffline` testbench compared the discharge with every
rhigh body on `vret` against the two-pole, one-zero transfer of the first
reference's Section III, inverted by partial fractions, with an ideal
amplifier. The row of the project's own on that run (at most 0.5 % of peak)
was missed at tt.

Cause: two errors of about the same size. The two-pole form truncates the
line's admittance (1/R) theta/sinh(theta) to 1/(R (1 + sRC/6)), so one fast
pole stands for the line's whole series of them. And the macro's amplifier is
not ideal: its finite gain-bandwidth shortens each decay by about 1 % and
slows the line's fast terms, which matter early in the window.

These hand runs at tt used the same extracted network, stimulus, R, stray
and Cf as the testbench, a window from 0.3 us after the peak over five time
constants, and one scale factor. The ideal amplifier was a voltage source of
gain 1e6 with an ideal follower.

| run | closed form | largest gap | unit |
|---|---|---|---|
| ideal amplifier, wells on `vret` | two-pole, ideal amplifier | 1.2 | % of peak |
| ideal amplifier, wells on `vret` | line, ideal amplifier | 0.1 | % of peak |
| macro, wells on `vret` | two-pole, ideal amplifier | 0.8 | % of peak |
| macro, wells on `vret` | line, ideal amplifier | 0.8 | % of peak |

With the ideal amplifier the extracted network follows the line's own
closed form within 0.1 %, so R, the stray and Cf were right. Two cheaper
corrections for the amplifier left 0.66 to 0.70 % (a pure integrator of the
bandwidth that the reference's decay gives) and 0.73 to 0.75 % (the reference
discharge filtered by the ratio of the line's transfer to an ideal
resistor's), because the line's fast terms meet the loop near its crossover.

Fix: the testbench runs a reference discharge of the macro with an ideal R
and Cf of the measured values, and its `.ac` transfers Hvo and Hout. The
line's excess admittance dY enters that loop as feedback, so the prediction
is the reference discharge with Hout Hvo dY / (1 - Hvo dY) taken off through
an inverse Fourier integral. The wells-on-`vret` run then lies within 0.16
to 0.23 % of peak of it at the three corners. The part of the line's stray
that loads `in` is left out of the loop term, because it is small beside the
detector.

The two-pole form is still printed as `two_pole_gap_pct` (1.0 to 1.2 %) and
holds no row.
