# Gate charge of the trim bypass switches on the line

The first cut of the trim bypassed each line section with a 10 um hv PMOS,
sized so that the five switches in series moved the fixed part by under
0.1 %. On the schematic at tt the residual of the one-exponential fit then
depended on the code: 0.07 % at codes 0, 1 and 2 and 0.19 % at code 31, but
0.30 % at code 4, 1.15 % at code 8, 2.06 % at code 16 and 0.77 % at the
calibrated code 10 (`signoff sim signoff/mitwell.toml pulse --schematic
--at calibrate=0 --at tau_code=...`).

Cause: a closed switch holds its gate at vss under an inverted channel, so
its gate capacitance (about 14 fF at 10 um) sits between a line node and AC
ground. A bypassed section leaves that node in the middle of the line, where
it carries signal, and four closed switches at code 16 put 56 fF on the
line's mid-point. That lump makes a pole of about 170 ns, close to the fit
window's opening. An open switch holds its gate over its own well, which
the line does not see, so code 31 and the codes that bypass only sections
next to `in` were clean.

Fix: the line switches are 1 um wide (under 2 fF each). Each then has about
9 kohm on, which the calibration takes up with the rest of the line. The
same runs give 0.072, 0.042, 0.026, 0.057 and 0.136 % at codes 0, 8, 10, 16
and 31. The divider switches stay at 40 um, because their channels load
only divider nodes, whose time constant stays under 10 ns.
