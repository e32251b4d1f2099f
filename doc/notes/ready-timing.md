# ready before the baseline

In the first cut the sequencer raised `ready` at 400 cycles, 40 us after `en`.
At the slow corner the reset release stepped `out` by about 63 mV, which
decays with Rf Cf (7.6 us there), so `out` was still 2.76 mV from its final
baseline when `ready` rose.

Cause: the timing table put `ready` ahead of the end of settling, and no
figure looked at `out` once `ready` was high.

Fix: `ready` rises at 500 cycles, and the reset gate's pedestal is cancelled
(`reset-pedestal.md`). The wake testbench writes `v(ready)` beside `v(out)`,
and its measure prints `ready_error_mv`, the largest distance of `out` from its
final baseline from the moment `ready` rises through half the logic supply to
the end of the record. The measure fails with no figure if `ready` never
rises, is already high at enable, or rises less than 10 us before the record
ends.

| corner | ready_error_mv | settle_us |
|---|---|---|
| tt | 0.0076 | 17.9 |
| slow | 0.067 | 15.2 |
| fast | 0.00004 | 17.0 |
| tt, five mismatch samples | 0.0068 to 0.0088 | 15.2 to 19.3 |

The testbench first raised `en` on a clock edge, so which edge sampled it first
was decided by the delays of the bridges. The clock now rises 50 ns into each
100 ns period, and `ready` rises at 55.05 us, 500 cycles after `en`.
