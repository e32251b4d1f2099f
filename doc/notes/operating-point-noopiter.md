# Operating point after the reset gate's rail filter

With the reset gate's rail filter in place, two runs failed before any
transient:
- The distributed-line testbench's reference run (ideal R and Cf in place of
  the network) reported `singular matrix: check nodes ...xrstsw.xm7#GP and
  ...xrstsw.filter_12` at tt. Gmin stepping then converged, but the command
  refuses any log that reports a singular matrix, so the rows
  distributed_line and line_closed_form had no value.
- Under the planted follower-well fault, the pulse testbench at tt and slow
  reported a singular matrix at `...xrstsw.delay_2`, after which dynamic and
  true gmin stepping and source stepping all failed. The transient fallback
  left `vo` at the rail, the pulse measurement refused the record, and the
  fault counted as not caught.

Cause: ngspice first tries a direct Newton iteration from zero. The long
rhigh chains of the rail filter and the bypass delay make its matrix
singular at that point for some decks, and after that failure the stepping
started from a state from which it did not recover. Every testbench already
reached its operating point by dynamic gmin stepping after the failed
direct iteration.

Fix: both sign-off configurations add `noopiter` to the simulator options,
so every operating point starts with gmin stepping. The faulty pulse deck
then converges with `vo` at 1.800 V, the reference run reports no singular
matrix, and the supply-rejection figures at tt are unchanged to the printed
digits (`signoff sim signoff/mitwell.toml psrr --corner tt --samples 0`).
