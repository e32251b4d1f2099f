# Sign-off run slowed by the trimmed network's extraction

The first sign-off run with the trimmed network drawn had not finished after
20 minutes on 8 cores, against 7 minutes before. The linearity testbench
alone ran for over 13 CPU minutes at each corner, and the loop testbench at
slow fell back on a transient operating point after gmin and source stepping
failed.

Cause: the extraction of the trimmed network holds 1811 capacitors (455
before), many of them a few aF between neighbouring nets, so the circuit
matrix fills in. One 3 us transient of the linearity testbench took 159 s,
of which 134 s were spent factoring the matrix with ngspice's default Sparse
solver, at an ordinary 6020 time points and 2 iterations each.

Fix: every testbench but the noise one sets `.options klu`. The same
transient takes 14 s, the linearity testbench at tt 117 s in all, and the
loop testbench's operating point at slow converges by gmin stepping again.
The noise testbench keeps Sparse, because KLU breaks `.noise`.

With KLU, the wake testbench's run from the state of a long power-down
(row settle_asleep) failed its operating point at fast: KLU met a singular
matrix on the extracted network's inner nodes in gmin stepping, source
stepping failed, and the transient operating point stopped on a step too
small. That run now has a testbench of its own, `benches/wake_asleep.sp`,
which shunts every node with 1 Tohm (`.options rshunt=1e12`), and converges
by gmin stepping. The shunts stay out of the other wake rows, because on the
active run at fast they moved settling from 16.1 to 15.1 us.
