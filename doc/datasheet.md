# mitwell datasheet

mitwell converts a detector charge into a voltage step at `out` that decays
as a single exponential. The charge gain is about 1.9 mV/fC and the decay time
constant 5 us at the typical corner. All figures here come from the schematic
with estimated wire loads, in the sign-off run named in the README, unless a
figure names another run.

## Normal operation

The macro is used with `pd` and `rst` driven by the wake-up sequencer. After
`en` rises the sequencer lowers `pd` within three clock cycles, releases the
reset 150 cycles (15 us) later and raises `ready` at 500 cycles (50 us). The
output is then within 2 mV of its baseline. A positive charge into `in` makes
`out` fall, and the step decays back with Rf Cf.

![Output pulse](plots/pulse.png)

| figure | tt | slow | fast | unit |
|---|---|---|---|---|
| charge gain, 0.1 pC into 5 pF | 1.883 | 1.730 | 2.046 | mV/fC |
| decay time constant | 4.95 | 7.59 | 2.90 | us |
| follower gain | 0.985 | 0.985 | 0.986 | |
| out at rest | 2.45 | 2.54 | 2.35 | V |
| supply current, active | 166 | 128 | 214 | uA |

The time constant follows the kit's rhigh corners and its temperature
coefficient, so it is only held to the specification at tt.

## Operating point

| node | tt | slow | fast | unit |
|---|---|---|---|---|
| in, vo at rest | 1.80 | 1.80 | 1.80 | V |
| common source of the input pair | 2.37 | 2.48 | 2.25 | V |
| fold nodes | 0.56 | 0.52 | 0.56 | V |
| sink current | 69 | 53 | 88 | uA |
| input pair current, each side | 55 | 42 | 73 | uA |

The bias is a beta multiplier, so the currents rise with temperature. The input
pair runs near weak inversion, where that keeps its transconductance close to
constant.

## Stability

The loop is opened at the core output and measured with combined voltage and
current injection (loop testbench).

| figure | tt | slow | fast | unit |
|---|---|---|---|---|
| phase margin at 0 pF | 70.5 | 71.4 | 69.4 | deg |
| phase margin at 5 pF | 83.9 | 84.4 | 83.1 | deg |
| phase margin at 20 pF | 86.2 | 86.9 | 84.7 | deg |
| crossover at 5 pF | 2.22 | 2.05 | 2.18 | MHz |
| reset mode, margin at 5 pF | 58.2 | 59.5 | 55.7 | deg |
| reset mode, margin at 20 pF | 72.5 | 73.0 | 71.3 | deg |
| open-loop gain at vo = 0.65 V | 54.7 | 68.4 | 43.1 | dB |

The open-loop gain at the bottom of the swing is below the 70 dB that the plan
set for it, because the NMOS cascodes leave saturation there. The linearity row
is still met at every corner (0.17 % at the fast corner against 0.3 %).

## Noise

ENC is the input-referred noise current of `.noise`, weighted by an ideal 1 us
CR-RC after a perfect integrator, from 1 Hz to 100 MHz. Above the amplifier's
bandwidth this weighting counts the follower's noise in full, so the estimate
is on the safe side.

![Input-referred noise](plots/noise.png)

| source | tt | slow | fast |
|---|---|---|---|
| feedback resistor | 259 | 208 | 340 |
| input pair | 193 | 186 | 203 |
| bias, switches and level shifters | 81 | 68 | 105 |
| follower | 85 | 94 | 89 |
| current sinks | 80 | 77 | 83 |
| cascode mirror | 52 | 50 | 56 |
| tail, cascodes, divider and reference sources | 32 | 30 | 41 |
| total | 358 | 317 | 432 |

All values are e rms at 5 pF. The total misses the specification's 400 e rms
at the fast corner, where the resistor's own noise, hot and at its low
resistance corner, takes 340 e rms. See `doc/notes/enc-fast-corner.md`.

## Power-down

With `pd` high the bias outputs are clamped, the start-up circuit is held off,
the reset gate is closed and a second gate ties `vo` to `vret`. `in`, `vo` and
`out` then rest at the reference and the supply current is 0.57 nA (tt),
0.24 nA (ss) and 1.73 nA (ff) at 85 C and 3.6 V, taken from a transient after
the level shifters have switched.

## Gate stress

At vdd = 3.6 V these devices see more than the kit's 3.3 V rating across their
gate oxide. No row depends on it.

| block | devices | worst gate voltage |
|---|---|---|
| lshift | output inverters and the cross-coupled pair | 3.6 V gate to source |
| rstsw | all four switch devices and both dummies | 3.6 V gate to body |
| bias | power-down clamps MC1 to MC5, start-up logic MS3 to MS7, hold logic MS10 to MS13 and MS15 | 3.6 V gate to source |
| bias | filter bypass MS8 | 3.6 V gate to body |

## Limits of this release

The feedback network is drawn and passes its own sign-off
(`signoff/fbnet.toml`), but the figures here still come from its schematic,
because `signoff/mitwell.toml` does not take the layout yet. The real-number
model, the distributed-line comparison, the sequencer's
own testbench and its OpenROAD flow are not built. `signoff/pending` lists
them.
