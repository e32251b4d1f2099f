# mitwell datasheet

mitwell converts a detector charge into a voltage step at `out` that decays
as a single exponential. The charge gain is about 1.9 mV/fC, and the decay
time constant is 5 us at every corner once the trim code `tau[4:0]` is set
for the part's operating point (see Time-constant calibration). Unless a figure names another run, it
comes from `signoff run signoff/mitwell.toml` of 2026-12-25, the run that the
README's table gives. That run simulates the feedback network, the core, the
buffer and the reset switch extracted from their layouts (capacitance only),
with the bias and the level shifters as transistor schematics, and each plot
below names it too. Records that were run before the core, the buffer and the
reset switch were drawn, with only the feedback network extracted, say so,
and so do records of the previous release (2026-12-23), before the trim's
series and tie switches were added. Records of 2026-12-24 with the drawn
blocks extracted ran before the substrate strip under the core's sinks was
drawn, whose extraction adds 0.22 fF from vbn to vss and 0.02 fF from vcn
to vss (`doc/notes/core-layout.md`). The pulse testbench at tt, run on both
sources on 2026-12-25, gave the same trim codes and time constants with and
without the strip, and residuals within 0.005 % of peak of each other.
Figures of the real-number model say so.

## Normal operation

You drive `pd` and `rst` from the wake-up sequencer. After `en` rises the
sequencer lowers `pd` within three clock cycles, releases the reset 150
cycles (15 us) later and raises `ready` at 500 cycles (50 us). The output
reaches its baseline within 2 mV some 3 to 17 us after enable, well before
`ready`. A positive charge into `in` makes `out` fall, and the step
decays back with Rf Cf.

![Output pulse](plots/pulse.png)

| figure | tt | slow | fast | unit |
|---|---|---|---|---|
| trim code found by the testbench | 10 | 1 | 27 | |
| charge gain, 0.1 pC into 5 pF | 1.894 | 1.706 | 2.111 | mV/fC |
| decay time constant, calibrated | 5.034 | 5.023 | 4.958 | us |
| residual of the one-exponential fit | 0.087 | 0.023 | 0.019 | % of peak |
| follower gain | 0.991 | 0.986 | 0.993 | |
| input offset from vref | 0.02 | 0.00 | 0.03 | mV |
| settling after enable | 4.1 | 5.7 | 15.3 | us |
| settling after enable, from a long power-down | 15.1 | 16.7 | 3.2 | us |
| distance from the baseline once `ready` is high | 0.077 | 0.078 | 0.015 | mV |
| reference start-up | 3.1 | 3.4 | 1.9 | us |

The pulse testbench sets the trim code itself at each corner and sample, as
you would at the operating point, and the gain and the residual are taken at
that code. The wake, start-up, power and power-down testbenches run at the
default code 10. Over five mismatch samples at tt every sample chose code 10;
the calibrated time constant spans 5.064 to 5.073 us, the input offset -0.34
to +0.19 mV, the residual 0.083 to 0.092 %, start-up 3.00 to 3.17 us and
settling 4.1 to 4.2 us. With the core as a schematic the offset spanned
-2.19 to +3.06 mV: there the input pair is one device of 40 fingers, drawn
it is 40 devices, each with its own mismatch sample. Which of the two the
kit's mismatch model gets right was not examined.

The pulse testbench starts from nodesets at the rest levels, and its
measurement refuses a record in which `vo` or `in` is not at rest before the
charge. At the slow corner over five mismatch samples
(`signoff sim signoff/mitwell.toml pulse --corner slow --samples 5`, extracted
network, 2026-12-23, before the amplifier was drawn) every sample ran and chose code 1, with a calibrated
time constant of 5.033 to 5.042 us, a residual of 0.119 to 0.126 % and an
input offset of -1.88 to +2.67 mV.

The reset gate carries half-size dummies on `in`, driven in antiphase, which
cancel its channel charge when the reset is released. With the reset switch
drawn, the output step at release is 1.0 mV at tt, 0.3 mV at slow and 1.9 mV
at fast, inside the 2 mV band, so the output settles within 4 to 6 us of
enable at tt and slow. At fast a brief excursion just past the band after the
release sets the figure at 15.3 us. On the schematic the steps were 2.1, 0.0
and 3.0 mV and the output settled 15 to 16 us after enable. The
reset gate's PMOS wells and the rst level shifter run from a filtered copy of
vdd (10 Mohm and 10 pF), which a PMOS bypass ties to vdd while rst is
asserted and for about 0.5 us after the release. Supply ripple therefore does
not reach `in` through the gate (see Supply rejection).

![Wake-up of out](plots/wake.png)

![Sequencer outputs](plots/wake_logic.png)

The wake testbench starts powered down, so `out` first falls to `vret` while
the level shifters settle from the operating point. `en` rises at 5 us, `pd`
falls three cycles later and the reset is released at 20 us. `ready` rises at
55 us. A second run holds `pd` and `rst` high through the operating point,
so that it starts from the state of a long power-down, with the core's
floating nodes at their leakage levels (row settle_asleep). It runs in a
testbench of its own with a 1 Tohm shunt on every node, because the
solver left its operating point unsolved at fast without them
(`doc/notes/extraction-solver.md`). At slow it settles in 22.7 us against
5.7 us for the normal wake. At -20 C the shunts conduct more than the
leakage that they stand beside, so they may set the floating nodes' levels
there. That cause was not examined further.

## Ports

| port | direction | level | description |
|---|---|---|---|
| vdd | supply | 3.3 V (3.0 to 3.6 V) | analog supply |
| vddd | supply | 1.2 V (1.08 to 1.32 V) | logic supply of the level-shifter inputs |
| vss | ground | 0 V | substrate and ground |
| in | input | rests at vref | detector input, takes positive charge |
| vref | input | 1.80 V | amplifier reference, draws no DC current |
| vret | input | 1.80 V | divider return, on its own track from the same reference |
| out | output | rests at 2.35 to 2.55 V | buffer output, falls by 1.7 to 2.0 mV/fC, drives 2 pF |
| pd | input | 1.2 V logic | high powers the macro down |
| rst | input | 1.2 V logic | high closes the reset switch |
| tau[4:0] | input | 1.2 V logic, static | time-constant code, one step 1/16 of the line at code 0; 10 gives 5 us at tt |

Connect `vref` and `vret` to the same reference on separate tracks, because
`vret` carries the divider's current (a few uA) and `vref` none. The
sequencer's ports are listed under Sequencer.

## Time-constant calibration

The discharge time constant is Rf Cf, and both follow the kit's corners:
rhigh by about +-25 % and -2300 ppm/K, the MIM capacitor by about +-10 %.
Untrimmed, the 10 Mohm line gave 2.9 us at fast and 7.6 us at slow. A
shaper's pole-zero cancellation is set for one time constant, so the line
carries a 5-bit trim, and the macro is used calibrated: at its operating
point you set the code whose time constant lies nearest 5 us.

The line is a fixed part of 32 rhigh pieces (6.24 Mohm at tt as extracted)
and five trim sections of 32, 16, 8, 4 and 2 pieces at the `in` end, the
largest nearest `in`. Bit k of `tau[4:0]` high puts the section of 2^(k+1)
pieces in the line, so code n adds n/16 of the fixed part:

    Rf(n) = Rf_fixed (1 + n/16),   n = 0 to 31

One step is 6.25 % of the fixed part, which is the largest relative step,
at code 0, so the nearest code lies within about 3 % of 5 us wherever the
range reaches. The divider that drives the wells is trimmed by the same
bits with the same ratios, so every well stays at the potential of its
section's middle at every code. Each section sits over its own n-well with
its switches in that well: a PMOS bypass across it, a series switch at each
end, driven by the complement of its bit, and a tie to the well. A
bypassed section is therefore cut off the line at both ends and held at its
well, so neither its thermal noise nor its body capacitance reaches the
line (see Noise). Five more level shifters take the bits to 3.3 V, with
true and complement outputs, on the reset gate's filtered rail. The code is static: set it
before `en` rises, and don't move it during an acquisition window.

![Decay against trim code](plots/tau_codes.png)

`make tau-codes` measured the decay at every code at the three corners
(2026-12-24, transistors with the four drawn blocks extracted, the same |H|
measure as the calibration):

| figure | tt | slow | fast | unit |
|---|---|---|---|---|
| decay at code 0 | 3.077 | 4.718 | 1.806 | us |
| decay at code 31 | 9.159 | 13.989 | 5.421 | us |
| code nearest 5 us | 10 | 1 | 27 | |
| decay at that code | 5.030 | 5.024 | 4.953 | us |
| mean step | 0.196 | 0.299 | 0.117 | us |
| step from code 15 to 16 | 0.194 | 0.304 | 0.108 | us |
| smallest and largest step | 0.172, 0.207 | 0.272, 0.312 | 0.094, 0.127 | us |

The range reaches 5.6 % below 5 us at slow and 8.4 % above it at fast, so
mismatch and temperature have room at both ends. Every step is positive, so
the decay rises with the code at every corner, and no step is more than
9 % from the mean, the one from code 15 to 16 included, where the largest
section comes in for the four smaller ones.

The testbenches calibrate as a user would, and each does it for itself. At
the operating point, with the macro awake and settled, the search tries the
bits from the top: it sets the bit, measures the decay, and keeps the bit
while the decay stays at or under 5 us. After the five bits it compares the
decay of the code found with that of the next code up, and keeps the one
nearer 5 us. That is six or seven measurements. The testbenches take the
decay from the transfer from a detector current to `out`: with one pole at
1/tau, |H(10 Hz)/H(f)|^2 = 1 + (2 pi f tau)^2, with f = 31.83 kHz. On the
chip you can equally take it from the fitted decay of a test charge. Any
measure serves if it is the same at every code. Calibrate again when the
temperature moves by more than about 10 C: the sweep below moves the code
by one step in 12 to 25 C.

| figure | limit | tt | slow | fast | unit | source |
|---|---|---|---|---|---|---|
| code found by the pulse testbench | | 10 | 1 | 27 | | extracted |
| calibrated time constant (row tau_calibrated) | 4.75 to 5.25 | 5.034 | 5.023 | 4.958 | us | extracted |
| the same over 5 mismatch samples at tt | 4.75 to 5.25 | 5.064 to 5.073 | | | us | extracted |
| Rf at the code found (model bench) | | 10.15 | 9.20 | 11.06 | Mohm | extracted |
| ENC at the code found (row enc_goal, stretch) | at most 380 | 333 | 313 | 366 | e rms | extracted, .noise |
| ENC with the corner at 85 C (row enc_hot) | at most 400 | 372 | 385 | 366 | e rms | extracted, .noise |

The residual row holds at the calibrated code at every corner. A row of the
project's own also runs the pulse testbench at tt at three forced codes, 24,
6 and 21 (11000, 00110 and 10101), so that every pair of bits differs at
least once. A bit wired to the wrong section would show as a residual there.

| forced code | 24 | 6 | 21 | unit |
|---|---|---|---|---|
| residual (row residual_codes, at most 1) | 0.266 | 0.034 | 0.344 | % of peak |

With the most significant section's divider switch driven by the least
significant bit (a planted fault), the wells beyond that section sit at the
wrong potential, and the residual at code 24 rises to 5.3 %, so the row
fails. Each closed series or bypass switch puts about 1 fF of gate on the
line, and eight are closed at code 21, the worst of the three codes.

The trim cost the feedback network 9737 um2 of area: the drawn cell grew
from 12474 to 22211 um2, of which 560 um2 hold the series and tie switches.
At the fast corner it cut ENC from 415 to 377 e rms (both with the amplifier
as schematics), because the calibrated line there is 11.2 Mohm instead of
6.6 Mohm. At tt and slow the untrimmed 10 Mohm line gave 340 and 296 e rms,
and the trimmed one gives 333 and 313 e rms with the amplifier drawn, since
a bypassed section is cut off the line (see Noise).

`make tau-sweep` ran the calibrated pulse testbench from -20 to 85 C at the
slow corner's process (ss, wcs passives, 3.0 V) and the fast corner's (ff,
bcs passives, 3.6 V), each run calibrating at its own temperature (2026-12-24,
transistors with the four drawn blocks extracted):

| temperature | -20 | 0 | 27 | 50 | 85 | C |
|---|---|---|---|---|---|---|
| slow: code found | 1 | 2 | 3 | 4 | 5 | |
| slow: time constant | 5.023 | 5.083 | 5.059 | 5.034 | 4.887 | us |
| slow: residual | 0.023 | 0.024 | 0.038 | 0.042 | 0.055 | % of peak |
| fast: code found | 18 | 20 | 22 | 24 | 27 | |
| fast: time constant | 4.978 | 5.034 | 5.005 | 4.981 | 4.958 | us |
| fast: residual | 0.229 | 0.183 | 0.160 | 0.028 | 0.019 | % of peak |

The calibrated time constant stays within 2.3 % of 5 us over the whole
range at both corners, and the code moves by 4 at slow and by 9 at fast
over the 105 C. A part calibrated at one temperature drifts by about one
code step in 25 C at slow and in 12 C at fast.

## Results by corner

Every row below holds at tt (3.3 V, 27 C), slow (ss, rhigh and MIM at wcs,
3.0 V, -20 C, vddd 1.08 V) and fast (ff, bcs, 3.6 V, 85 C, vddd 1.32 V)
unless it names fewer corners. The source column says what was simulated:
"extracted" is the feedback network, core, buffer and reset switch extracted
from their layouts with the bias and level shifters as transistor schematics,
"model" the real-number model in Icarus with parameters from the block decks
at that corner, and "logic" the sequencer's RTL in Icarus.

| row | limit | tt | slow | fast | unit | source |
|---|---|---|---|---|---|---|
| charge gain, 0.1 pC into 5 pF | 1.6 to 2.4 | 1.894 | 1.706 | 2.111 | mV/fC | extracted |
| decay time constant (judged at tt) | 4.5 to 5.5 | 5.034 | 5.023 | 4.958 | us | extracted, calibrated |
| residual of the one-exponential fit | at most 1 | 0.087 | 0.023 | 0.019 | % of peak | extracted |
| residual over 5 mismatch samples at tt | at most 1 | 0.092 | | | % of peak | extracted |
| linearity, 0.02 to 0.5 pC | at most 0.3 | 0.062 | 0.077 | 0.052 | % of full scale | extracted |
| ENC at 5 pF, 1 us CR-RC | at most 400 | 333 | 313 | 366 | e rms | extracted, .noise |
| the same with the corner at 85 C (own row enc_hot) | at most 400 | 372 | 385 | 366 | e rms | extracted, .noise |
| ENC stretch (tt, gates nothing) | 300 | 333 | | | e rms | extracted, .noise |
| phase margin at 0 pF | at least 60 | 67.1 | 68.1 | 66.0 | deg | extracted |
| phase margin at 20 pF | at least 60 | 86.4 | 87.1 | 85.0 | deg | extracted |
| settling after enable | at most 50 | 4.1 | 5.7 | 15.3 | us | extracted, sequencer co-simulated |
| power-down current, 85 C and 3.6 V | at most 100 | 10.7 | 4.2 | 50.0 | nA | extracted |
| active power (tt) | at most 1 | 0.541 | | | mW | extracted |
| reference start-up | at most 10 | 3.1 | 3.4 | 1.9 | us | extracted |
| model against transistors, charge gain | at most 3 | 0.56 | 0.47 | 0.46 | % | model and extracted |
| extracted discharge against one unsegmented line, code 0 | at least 1 | 2.75 | 2.40 | 3.27 | % of peak | extracted |
| sequencer testbench, failed checks | 0 | 0 | | | | logic and model |
| reset test, unknown outputs | 0 | 0 | | | | logic |
| routed sequencer, violations and worst slack | see Sequencer | | | | | OpenROAD |

Every row is met. The decay time constant is the calibrated one at every
corner; the specification judges it at tt only. The specification's ranges
allow every process corner at 85 C, and the row enc_hot holds ENC there;
the datasheet's Crossings gives ENC over every crossing of the supply and
temperature ranges. The section The drawn amplifier gives every row of the
previous release before and after the core, the buffer and the reset
switch were drawn. The rows of the project's
own are given in their sections: the calibrated time constant, the residual
at three trim codes and the ENC goal (Time-constant calibration), the
open-loop gain at rest, the supply rejection, the residual at 20 pF,
settling from a long power-down, the distance from the baseline after
`ready`, the model's gain against the gain row's limits, and the
wells-on-`vret` run against the closed form.

### Simulator tolerances

Every run uses gear integration at reltol 1e-4. The pulse testbench takes its
peak from a run with a 1 ns step and its decay from a 60 us record with a
10 ns step, and the linearity testbench steps by 0.5 ns, because with a 10 ns
step the peak sat 0.18 % deeper than with 1 ns at any reltol. `make
tolerance` runs both testbenches at tt and fast once more with reltol and
every step tightened tenfold (`tighten = 10`); the calibration search runs
in both. The pulse rows below are of the previous release's sources with
the four drawn blocks extracted (2026-12-23), before the trim's series and
tie switches, whose testbenches and tolerances are unchanged. With the blocks extracted, the
tightened linearity run at tt did not finish within the sign-off's
30-minute time-out, so the linearity rows are those of the run before the
amplifier was drawn, with only the feedback network extracted:

| figure | corner | as signed off | tightened | unit |
|---|---|---|---|---|
| charge gain | tt | 1.8845 | 1.8845 | mV/fC |
| charge gain | fast | 2.1126 | 2.1126 | mV/fC |
| calibrated time constant | tt | 5.0063 | 5.0064 | us |
| calibrated time constant | fast | 5.0171 | 5.0171 | us |
| residual | tt | 0.1155 | 0.1178 | % of peak |
| residual | fast | 0.1493 | 0.1492 | % of peak |
| residual at 20 pF, from 1 us | tt | 0.0580 | 0.0583 | % of peak |
| residual at 20 pF, from 1 us | fast | 0.0782 | 0.0787 | % of peak |
| residual at code 24, 6, 21, worst | tt | 0.2266 | 0.2298 | % of peak |
| linearity | tt | 0.06985 | 0.06988 | % of full scale |
| linearity | fast | 0.05025 | 0.05031 | % of full scale |

The other testbenches have no tolerance parameter, so their generated decks
from the sign-off run before the amplifier was drawn (feedback network
extracted, 2026-12-23) were run once more by hand, with reltol 1e-5 and the
step and the largest step of each transient divided by ten (the same deck
otherwise, same corner, same code):

| testbench | corner | figure | as signed off | tightened | unit |
|---|---|---|---|---|---|
| noise | fast | ENC | 376.802 | 376.806 | e rms |
| psrr | fast | vdd to `out` at 1 kHz, 100 kHz, 1 MHz | -44.898, -42.040, -42.372 | -44.898, -42.040, -42.372 | dB |
| psrr | fast | 50 mV vdd step | 24.680 | 24.713 | e per mV |
| loop | tt | phase margin at 0 and 20 pF | 73.057, 86.591 | 73.057, 86.591 | deg |
| wake | fast | settling after enable | 16.132 | 16.156 | us |
| wake_asleep | slow | settling from a long power-down | 22.328 | 22.309 | us |
| powerdown | fast | current into vddd | 43.306 | 43.306 | nA |
| power | tt | active power | 0.54137 | 0.54136 | mW |
| startup | tt | reference start-up | 3.004 | 3.020 | us |

The noise and psrr testbenches of the previous release's sign-off run were
run once more the same way at fast, with the four blocks extracted: ENC moved from
365.854 to 365.857 e rms, vdd to `out` at 1 kHz, 100 kHz and 1 MHz and its
worst (-44.878, -49.067, -45.181 and -37.00 dB) by less than 0.001 dB, and
the supply step from 11.426 to 11.427 e per mV.

Each figure moves by far less than its limit's margin. The model and
distributed-line commands generate their decks internally and were not run
tightened. The tightened runs were not repeated on this release.

## Operating point

These figures come from `benches/operating.sp` in `records/mitwell-records.toml`
(`signoff sim records/mitwell-records.toml operating --corner C --schematic`),
run on the schematics of the previous release (2026-12-23). The trim's
series and tie switches, added since, carry no DC current, and the
operating point was not run again.

| node | tt | slow | fast | unit |
|---|---|---|---|---|
| in, vo at rest | 1.80 | 1.80 | 1.80 | V |
| out at rest | 2.46 | 2.55 | 2.35 | V |
| common source of the input pair | 2.37 | 2.48 | 2.25 | V |
| fold nodes | 0.41 | 0.35 | 0.50 | V |
| vbp | 2.42 | 2.07 | 2.78 | V |
| vbn | 1.01 | 1.02 | 1.01 | V |
| vcn | 1.18 | 1.17 | 1.22 | V |
| vcp | 1.84 | 1.59 | 2.04 | V |
| sink current | 68 | 52 | 90 | uA |
| input pair current, each side | 55 | 42 | 73 | uA |
| folded branch current | 13 | 10 | 17 | uA |
| supply current, active | 165 | 126 | 218 | uA |

The bias is a beta multiplier, so the currents rise with temperature. The input
pair runs near weak inversion, where that keeps its transconductance close to
constant. Active power at tt is 0.541 mW.

The vcn generator places the fold nodes a fixed distance above the sinks'
saturation voltage rather than at a fixed level: its foot node sits one
weak-inversion gate-source drop below vbn, which follows the sinks' own
overdrive over process and temperature. `make margins` prints the margin
V_DS - V_dsat of every core device and bias replica at rest (V_dsat is the
PSP model's vdss), and of the folded cascodes and a sink with `vo` held at
0.69 V, the lowest `vo` of a 0.5 pC pulse at the fast corner. It runs on the
schematic, because a drawn block keeps no device values. Every device at rest
keeps at least 50 mV, and the cascode stays saturated at the bottom of the
swing.

| device | role | corner | I_D (uA) | V_DS (V) | V_dsat (V) | margin (mV) |
|---|---|---|---|---|---|---|
| core M1 | tail | tt | 109.41 | 0.927 | 0.192 | 735 |
| core M1 | tail | slow | 83.17 | 0.522 | 0.159 | 363 |
| core M1 | tail | fast | 145.67 | 1.349 | 0.235 | 1113 |
| core M2 | input pair | tt | 54.70 | 1.961 | 0.108 | 1853 |
| core M2 | input pair | slow | 41.58 | 2.128 | 0.091 | 2037 |
| core M2 | input pair | fast | 72.82 | 1.752 | 0.128 | 1624 |
| core M3 | input pair | tt | 54.71 | 1.959 | 0.108 | 1851 |
| core M3 | input pair | slow | 41.58 | 2.128 | 0.091 | 2037 |
| core M3 | input pair | fast | 72.85 | 1.748 | 0.128 | 1620 |
| core M4 | sink | tt | 68.09 | 0.412 | 0.343 | 69 |
| core M4 | sink | slow | 51.97 | 0.350 | 0.294 | 56 |
| core M4 | sink | fast | 90.27 | 0.499 | 0.411 | 88 |
| core M5 | sink | tt | 68.10 | 0.414 | 0.343 | 72 |
| core M5 | sink | slow | 51.97 | 0.350 | 0.294 | 56 |
| core M5 | sink | fast | 90.30 | 0.503 | 0.411 | 92 |
| core M6 | folded cascode | tt | 13.39 | 1.388 | 0.129 | 1259 |
| core M6 | folded cascode | slow | 10.39 | 1.450 | 0.109 | 1341 |
| core M6 | folded cascode | fast | 17.45 | 1.301 | 0.154 | 1147 |
| core M7 | folded cascode | tt | 13.39 | 1.733 | 0.129 | 1605 |
| core M7 | folded cascode | slow | 10.39 | 1.486 | 0.109 | 1376 |
| core M7 | folded cascode | fast | 17.45 | 1.942 | 0.153 | 1788 |
| core M8 | PMOS mirror | tt | 13.39 | 0.433 | 0.335 | 98 |
| core M8 | PMOS mirror | slow | 10.39 | 0.346 | 0.277 | 69 |
| core M8 | PMOS mirror | fast | 17.45 | 0.553 | 0.412 | 140 |
| core M9 | PMOS mirror | tt | 13.39 | 0.432 | 0.335 | 97 |
| core M9 | PMOS mirror | slow | 10.39 | 0.346 | 0.277 | 69 |
| core M9 | PMOS mirror | fast | 17.45 | 0.552 | 0.412 | 139 |
| core M10 | mirror cascode | tt | 13.39 | 1.067 | 0.186 | 881 |
| core M10 | mirror cascode | slow | 10.39 | 0.854 | 0.155 | 699 |
| core M10 | mirror cascode | fast | 17.45 | 1.247 | 0.227 | 1020 |
| core M11 | mirror cascode | tt | 13.39 | 0.720 | 0.186 | 534 |
| core M11 | mirror cascode | slow | 10.39 | 0.818 | 0.155 | 663 |
| core M11 | mirror cascode | fast | 17.45 | 0.604 | 0.228 | 376 |
| bias MP3 | vbn source | tt | 2.00 | 2.290 | 0.191 | 2098 |
| bias MP3 | vbn source | slow | 1.52 | 1.975 | 0.158 | 1817 |
| bias MP3 | vbn source | fast | 2.66 | 2.590 | 0.235 | 2355 |
| bias MN3 | vbn, sink replica | tt | 2.00 | 1.010 | 0.342 | 668 |
| bias MN3 | vbn, sink replica | slow | 1.52 | 1.025 | 0.293 | 732 |
| bias MN3 | vbn, sink replica | fast | 2.66 | 1.010 | 0.411 | 598 |
| bias MP4 | vcn source | tt | 1.03 | 2.116 | 0.191 | 1925 |
| bias MP4 | vcn source | slow | 0.79 | 1.829 | 0.158 | 1670 |
| bias MP4 | vcn source | fast | 1.37 | 2.382 | 0.235 | 2147 |
| bias MN4 | vcn, cascode replica | tt | 1.03 | 0.773 | 0.128 | 645 |
| bias MN4 | vcn, cascode replica | slow | 0.79 | 0.822 | 0.108 | 714 |
| bias MN4 | vcn, cascode replica | fast | 1.37 | 0.723 | 0.155 | 568 |
| bias MN5 | vcn, follower from vbn | tt | 0.48 | 2.890 | 0.102 | 2788 |
| bias MN5 | vcn, follower from vbn | slow | 0.36 | 2.651 | 0.086 | 2565 |
| bias MN5 | vcn, follower from vbn | fast | 0.65 | 3.105 | 0.122 | 2983 |
| bias MN6 | vcn, foot sink replica | tt | 1.51 | 0.410 | 0.342 | 68 |
| bias MN6 | vcn, foot sink replica | slow | 1.15 | 0.349 | 0.292 | 57 |
| bias MN6 | vcn, foot sink replica | fast | 2.01 | 0.495 | 0.411 | 84 |
| bias MP5 | vcp, cascode replica | tt | 0.91 | 0.862 | 0.107 | 755 |
| bias MP5 | vcp, cascode replica | slow | 0.69 | 0.919 | 0.090 | 829 |
| bias MP5 | vcp, cascode replica | fast | 1.22 | 0.805 | 0.128 | 677 |
| bias MP6 | vcp, mirror replica | tt | 0.91 | 0.600 | 0.512 | 89 |
| bias MP6 | vcp, mirror replica | slow | 0.69 | 0.487 | 0.414 | 73 |
| bias MP6 | vcp, mirror replica | fast | 1.22 | 0.757 | 0.645 | 111 |
| bias MN7 | vcp sink | tt | 0.91 | 1.837 | 0.341 | 1497 |
| bias MN7 | vcp sink | slow | 0.69 | 1.594 | 0.291 | 1304 |
| bias MN7 | vcp sink | fast | 1.22 | 2.038 | 0.411 | 1627 |
| low M6 | folded cascode, vo 0.69 V | tt | 13.43 | 0.286 | 0.130 | 156 |
| low M6 | folded cascode, vo 0.69 V | slow | 10.41 | 0.348 | 0.111 | 237 |
| low M6 | folded cascode, vo 0.69 V | fast | 17.50 | 0.201 | 0.156 | 45 |
| low M7 | folded cascode, vo 0.69 V | tt | 13.32 | 1.734 | 0.128 | 1606 |
| low M7 | folded cascode, vo 0.69 V | slow | 10.33 | 1.487 | 0.109 | 1377 |
| low M7 | folded cascode, vo 0.69 V | fast | 17.34 | 1.943 | 0.153 | 1790 |
| low M4 | sink, vo 0.69 V | tt | 68.05 | 0.404 | 0.343 | 61 |
| low M4 | sink, vo 0.69 V | slow | 51.94 | 0.342 | 0.294 | 47 |
| low M4 | sink, vo 0.69 V | fast | 90.21 | 0.489 | 0.411 | 78 |

The row that holds the core's operating point in the sign-off is the
open-loop gain at rest from the loop testbench (see Stability), because it
reads only ports and top-level nodes.

## Linearity

The linearity testbench calibrates the trim code, then measures the peak
output at seven charges from 0.02 to 0.5 pC and compares it with a fitted
line.

![Linearity](plots/linearity.png)

| figure | tt | slow | fast | unit |
|---|---|---|---|---|
| trim code found by the testbench | 10 | 1 | 27 | |
| largest deviation from the line | 0.062 | 0.077 | 0.052 | % of full scale |
| spread of the peak per unit charge | 0.17 | 0.21 | 0.14 | % |
| swing of the output-side fold node | 70 | 65 | 76 | mV |
| swing of the mirror-side fold node | 987 | 1136 | 801 | mV |

The fold nodes are read at the labels fa and fb of the drawn core.

A large charge turns off the mirror-side cascode. A clamp (M12 in the core)
then holds the mirror-side fold node within 0.8 to 1.1 V of its rest level, so
the mirror recovers quickly and the output does not overshoot. The clamp's
n-well sits on the common source, which keeps it off at rest.

### Detector leakage

A DC leakage current from the detector flows through Rf, so `vo` rests below
vref by its drop across Rf at the calibrated code (about 10 mV per nA at tt,
9 at slow and 11 at fast) and a 0.5 pC pulse has less room below it. The
linearity testbench was run with a DC current into `in` (`signoff sim
records/mitwell-records.toml linearity_leakage --corner C --samples 0
--at leakage=...`, extracted network, 2026-12-23, before the amplifier was
drawn), each run calibrating with its leakage applied:

| leakage | tt | slow | fast | unit |
|---|---|---|---|---|
| 0 | 0.070 | 0.090 | 0.050 | % of full scale |
| 10 nA | 0.072 | 0.092 | 0.091 | % of full scale |
| 20 nA | 0.077 | 0.094 | **0.434** | % of full scale |
| 30 nA | 0.095 | 0.096 | **1.60** | % of full scale |
| 35 nA | 0.132 | 0.098 | **2.40** | % of full scale |
| 40 nA | 0.260 | 0.100 | **3.24** | % of full scale |
| 45 nA | **0.590** | 0.103 | **4.10** | % of full scale |

The linearity stays within the specification's 0.3 % up to 10 nA of leakage
at every corner (40 nA at tt, 45 nA at slow). At fast the row breaks
between 10 and 20 nA, where `vo` rests 110 to 220 mV low. The untrimmed line
(6.6 Mohm at fast) broke between 30 and 35 nA, at 200 to 230 mV, where the
output-side folded cascode left saturation at the bottom of the largest
pulses; the calibrated line at fast is 11.2 Mohm, so the same drop comes at
a lower leakage. That cause was not traced again on the trimmed line. Keep
the detector's leakage under 10 nA for hot parts, or reduce the largest
charge.

## Stability

The loop is opened at the core output and measured with combined voltage and
current injection (loop testbench), at the default trim code 10.

![Loop gain](plots/loop.png)

![Loop phase](plots/loop_phase.png)

| figure | tt | slow | fast | unit |
|---|---|---|---|---|
| phase margin at 0 pF | 67.1 | 68.1 | 66.0 | deg |
| crossover at 0 pF | 11.2 | 10.0 | 12.3 | MHz |
| phase margin at 5 pF | 84.0 | 84.4 | 83.5 | deg |
| phase margin at 20 pF | 86.4 | 87.1 | 85.0 | deg |
| crossover at 5 pF | 2.40 | 2.16 | 2.63 | MHz |
| reset mode, margin at 5 pF | 60.6 | 61.3 | 59.1 | deg |
| reset mode, margin at 20 pF | 73.9 | 74.1 | 73.1 | deg |
| open-loop gain at rest, Rf as load (row, at least 70) | 77.4 | 78.8 | 75.3 | dB |
| open-loop gain at vo = 0.65 V | 73.8 | 76.2 | 65.7 | dB |

On the schematics the margin at 0 pF was 73.1, 73.6 and 72.5 deg (previous
release, 2026-12-23). The extracted pair has less gate
capacitance than the schematic's (see The drawn amplifier), so at 0 pF the
feedback factor and the crossover rise, towards the folding pole.

The open-loop gain is `vo` over the input difference at 10 Hz, with the
loop closed through the feedback network and driven by a detector current,
so it reads only ports and top-level nodes and stays valid once the core is
drawn. At `vo` = 0.65 V, below the lowest `vo` of a 0.5 pC pulse at any
corner, the gain falls to 65.7 dB at fast, where the sinks lose part of their
margin. The linearity row holds at every corner.

## Noise

ENC is computed for the chain that you build behind the macro. The noise
testbench places a pole-zero-cancelled 1 us CR-RC shaper behind `out`
(`benches/shaper.inc`, controlled sources and capacitors, so it adds no noise
and does not load the output). It first calibrates the trim code (see
Time-constant calibration), then takes the macro's decay at that code from
|H| of the transfer at 10 Hz and 31.83 kHz and sets the shaper's zero on it. ENC is
then the `.noise` output at the shaper, integrated from 1 Hz to 100 MHz, over
the chain's peak per electron from a transient of 0.1 pC through the same
chain. Ending the sweep at 1 GHz moves the figure by less than 0.001 %
(`doc/notes/enc-shaper-circuit.md`).

The plot shows the shaped output noise density over the chain's peak per
electron, so the square of each curve integrates to the square of ENC.

![Weighted output noise](plots/noise.png)

| figure | limit | tt | slow | fast | tt, 85 C | slow, 85 C | unit |
|---|---|---|---|---|---|---|---|
| trim code | | 10 | 1 | 27 | 13 | 5 | |
| ENC at 5 pF (rows enc and enc_hot) | at most 400 | 333.2 | 312.8 | 365.9 | 372.1 | 384.8 | e rms |
| input-referred, ideal CR-RC weighting | | 348.8 | 332.5 | 378.7 | 390.4 | 410.4 | e rms |

The fast corner already runs at 85 C, so its enc_hot figure is the enc run.

The sign-off's noise testbench prints the totals only, because a drawn
block's devices are renumbered in its extraction. The breakdown by block
comes from `make noise-blocks` (2026-12-24, sources of this release), which
runs `benches/noise_blocks.sp` with every leaf as a transistor schematic,
the feedback network included, and from the same testbench at 85 C
(`signoff sim records/mitwell-records.toml noise_blocks --corner tt,slow
--at temp=85 --schematic --samples 0`, same day):

| source | tt | slow | fast | tt, 85 C | slow, 85 C |
|---|---|---|---|---|---|
| trim code | 10 | 1 | 28 | 14 | 6 |
| feedback network (Rf with its trim, divider, Cf) | 259 | 240 | 290 | 286 | 288 |
| input pair | 185 | 177 | 196 | 207 | 219 |
| current sinks | 98 | 93 | 103 | 110 | 118 |
| cascode mirror | 45 | 44 | 47 | 50 | 54 |
| bias, vbp (reference core, start-up and filter) | 33 | 31 | 41 | 37 | 37 |
| follower | 29 | 32 | 27 | 32 | 38 |
| bias, vcn | 19 | 13 | 27 | 21 | 17 |
| tail source | 17 | 15 | 18 | 18 | 19 |
| bias, vbn | 11 | 8 | 16 | 13 | 11 |
| folded cascodes | 10 | 9 | 11 | 11 | 11 |
| reset gate, its rail filter and the level shifters | 2 | 2 | 14 | 13 | 11 |
| reference sources | 7 | 7 | 8 | 8 | 8 |
| core capacitors, bias vcp, supply | 0.2 | 0.2 | 0.2 | 0.2 | 0.2 |
| total, every leaf a schematic | 340 | 320 | 373 | 378 | 389 |

All values are e rms at 5 pF; they add in quadrature. The network's share
is what the named groups leave, since its netlist names no groups. The
totals lie 4 to 8 e rms above the sign-off's, which simulates the four
drawn blocks extracted: the schematic's devices carry the kit's pre-layout
estimate of gate capacitance, which raises the input capacitance and with it
the pair's share (see The drawn amplifier).

Each trim section has a series switch at each end, driven by the complement
of its bit, and a tie switch on the bit itself. A bypassed section is
therefore cut off the line and held at its own well, and neither its thermal
noise nor its body capacitance reaches `in`; left in the line with its ends
shorted, its noise would drive its body and return into `in`
(`doc/notes/trim-bypassed-noise.md`). ENC is highest at slow process and
85 C, where the calibrated line is shortest and every thermal term is
largest. The input-referred noise under an ideal CR-RC weighting does not
converge with the sweep's end, so it is printed for reference only.

### Reference noise

These figures assume a quiet reference: the testbenches feed `vref` and
`vret` from an ideal source through 10 ohm and 100 nF, which adds 7 to 8 e rms.
Noise on `vref` enters at the amplifier's input like the pair's own series
noise. A recorded run with a white noise source in series with the `vref`
pin (`signoff sim records/mitwell-records.toml noise_vref --corner C
--at vref_noise=0,1e-9,2e-9,5e-9`, extracted network, 2026-12-23, before the
amplifier was drawn) gives:

| noise on vref | ENC at tt | ENC at fast | unit |
|---|---|---|---|
| none | 366 | 377 | e rms |
| 1 nV/rtHz | 368 | 378 | e rms |
| 2 nV/rtHz | 373 | 383 | e rms |
| 5 nV/rtHz | 407 | 415 | e rms |

The reference's noise adds in quadrature at 35 e rms per nV/rtHz at both
corners (each run calibrates its code, 10 at tt and 28 at fast). The
400 e rms row leaves room for 3.8 nV/rtHz on `vref` at fast. Keep the
reference's noise density on `vref` under 0.5 nV/rtHz from 1 kHz to 1 MHz,
which adds 17 e rms in quadrature, under 0.5 e rms to the total.

## Supply rejection

A readout chip's digital activity moves the analog supply by millivolts, so
the macro keeps vdd away from `in`. The reset gate's PMOS switch and dummy
have their n-wells, and the rst level shifter its supply, on a filtered rail:
10 Mohm of rhigh and 10 pF of MIM from vdd (about 100 us at tt), bypassed
by a PMOS while rst is asserted so that the rail follows a
supply ramp and stays charged through power-down. The bypass opens about
0.5 us after the release, through 5 Mohm of rhigh on its gate, so the rail
does not droop as the shifter switches. The tail current source and the
follower's current source hold their gate to vdd through 12.8 pF of
decoupling on vbp, and the vbp track runs over a vdd shield, so their
currents do not follow the ripple.

The psrr testbench calibrates the trim code, then measures the transfer
from the vdd pin to `out` from 100 Hz to 100 MHz, prints it at 1 kHz,
100 kHz and 1 MHz and its worst value from 1 kHz to 10 MHz with the
frequency at which it lies (on the sweep's grid of 20 points a decade), and
passes a 50 mV vdd step through the same 1 us CR-RC chain as the ENC. The
step's peak over the chain's peak per electron gives the charge that a user
would see, in electrons per mV of step.

![Supply rejection](plots/psrr.png)

| figure | limit | tt | slow | fast | unit |
|---|---|---|---|---|---|
| trim code | | 10 | 1 | 27 | |
| vdd pin to `out`, 1 kHz | at most -40 | -46.7 | -46.6 | -44.9 | dB |
| vdd pin to `out`, 100 kHz | at most -40 | -55.6 | -62.3 | -49.1 | dB |
| vdd pin to `out`, 1 MHz | at most -40 | -45.4 | -44.8 | -45.2 | dB |
| the same with vdd at 3.0 V (row psrr_1m_3v0) | at most -40 | -44.7 | -44.8 | -44.2 | dB |
| worst from 1 kHz to 10 MHz | | -37.6 | -37.7 | -37.0 | dB |
| at | | 6.3 | 5.6 | 6.3 | MHz |
| worst from 1 kHz to 10 MHz, vdd at 3.0 V | | -37.2 | -37.7 | -36.3 | dB |
| 50 mV vdd step through the chain | at most 50 | 5.6 | 5.5 | 11.4 | e per mV |

Before the filtered rail the transfer was about -20 dB from 100 kHz to
1 MHz and the step 320 e per mV. The limits are rows of the project's own,
at the three frequencies; the slow corner runs at 3.0 V already. Two
stretch rows hold psrr_1m 1 dB inside its limit at fast, at 3.6 V and at
3.0 V (at most -41 dB): they read -45.2 and -44.2 dB, 5.2 and 4.2 dB
inside the -40 dB limit. Between 3 and 10 MHz, above the loop's crossover
at 5 pF, the transfer rises to its worst, -36.3 to -37.7 dB, where the
shaper's weighting is already small. On the schematics it was -39.0 dB at
5.6 MHz at fast on the same sweep, and the same with the feedback network
and the reset switch extracted; the drawn core and buffer raise it (-37.2
and -38.6 dB with either alone extracted beside the feedback network,
`signoff sim` at fast on copies of the configuration). The five trim level shifters run from the same
filtered rail, because an off bypass switch's gate sits at its shifter's
high rail and couples onto the line and the wells.

## Power-down

With `pd` high the bias outputs are clamped, the start-up circuit is held off,
the reset gate is closed and a second gate ties `vo` to `vret`. `in`, `vo` and
`out` then rest at the reference. The currents are taken from a transient
after the level shifters have switched, at 85 C and 3.6 V.

| pin | tt | slow | fast | unit |
|---|---|---|---|---|
| vdd | 1.10 | 0.54 | 3.40 | nA |
| vddd | 6.44 | 0.62 | 43.28 | nA |
| vref | 1.49 | 1.48 | 1.49 | nA |
| vret | 1.65 | 1.56 | 1.86 | nA |
| sum of magnitudes (row powerdown, at most 100) | 10.7 | 4.2 | 50.0 | nA |

The testbench runs at the default code 10, with the `tau` inputs static at
vddd or vss. The current into vddd is the leakage of the level shifters'
input stages. The five trim shifters added to the reset and power-down
shifters raised it from 12.2 to 43.3 nA at fast, and the sum from 18.9 to
53.9 nA (with the amplifier as schematics; drawn, the sum is 50.0 nA).

## Real-number model

`rtl/mitwell_model.sv` is a SystemVerilog model with the macro's ports, for
system simulations where the transistors would be too slow. `in` is the
detector current as a real number. The model solves the two node equations
of the amplifier, at `in` and at `vo`, with the feedback network between
them, and steps them by the trapezoidal rule every nanosecond:

    (C_DET + C_IN) d(x_in)/dt = i_in - CF d(x_in - x_vo)/dt - (x_in - x_vo)/RF
    C_LOAD d(x_vo)/dt         = -GM x_in - GO x_vo - CF d(x_vo - x_in)/dt - (x_vo - x_in)/RF

where x_in and x_vo are the excursions of `in` and `vo` from `vref`. `out` is
vref + OFFSET + A_BUF x_vo. In reset both excursions are held at zero, and in
power-down `out` equals `vret`. The closed-loop rise (a time constant of
about 70 ns at 5 pF and tt) puts the peak 4 to 7 % under A_BUF Q/CF, so the
model's gain is taken from the peak of its own pulse, as the pulse testbench
measures the macro.

The model bench (`scripts/model.tcl`) takes every parameter from short
decks of the blocks at the corner of the run: RF and CF from the extracted
network with the open reset gate, GM, GO, C_IN and C_LOAD from the core with
its bias and the follower as load, and A_BUF and OFFSET from the follower
with the divider and the 2 pF next stage over the swing of a 0.1 pC pulse.
It then runs the model's 0.1 pC pulse in Icarus and the macro's pulse
testbench in ngspice, and measures both with the pulse measurement.

| parameter or figure | tt | slow | fast | unit |
|---|---|---|---|---|
| TAU_CODE, from the macro's own calibration | 10 | 1 | 27 | |
| RF_FIXED, the line at code 0 | 6.237 | 8.659 | 4.102 | Mohm |
| RF_STEP, (RF at code 31 - RF_FIXED) / 31 | 0.3909 | 0.5423 | 0.2575 | Mohm |
| RF = RF_FIXED + TAU_CODE RF_STEP | 10.147 | 9.202 | 11.056 | Mohm |
| CF, with the open reset gate | 0.5025 | 0.5521 | 0.4529 | pF |
| GM | 1.141 | 1.030 | 1.257 | mS |
| GO | 0.056 | 0.048 | 0.067 | uS |
| C_IN | 0.591 | 0.574 | 0.614 | pF |
| C_LOAD | 5.52 | 6.06 | 4.98 | pF |
| A_BUF | 0.9911 | 0.9859 | 0.9943 | |
| OFFSET | 0.656 | 0.745 | 0.552 | V |
| charge gain of the model | 1.883 | 1.698 | 2.102 | mV/fC |
| charge gain of the transistors | 1.894 | 1.706 | 2.111 | mV/fC |
| difference (row model_gain, at most 3) | 0.56 | 0.47 | 0.46 | % |

GM, GO, C_IN and C_LOAD come from the extracted core, A_BUF and OFFSET from
the extracted buffer. With the core as a schematic C_IN was 1.044, 1.009
and 1.089 pF (see The drawn amplifier).

A row of the project's own holds the model's gain to the gain row's limits
(1.6 to 2.4 mV/fC). With the follower's n-well tied to `vdd` (a planted
fault) A_BUF falls to about 0.72 and the model's gain to 1.20 to 1.56 mV/fC,
so that row fails at every corner, as the transistors' gain row does.

## Sequencer

The wake-up sequencer is a small synchronous block on the 1.2 V supply. It
passes `en` through a two-flop synchroniser, counts clock cycles while the
synchronised enable is high, and drives `pd` and `rst` of the macro through
the level shifters. Its outputs come from registers with an asynchronous
reset.

| port | direction | description |
|---|---|---|
| clk | input | 10 MHz clock |
| rst_n | input | asynchronous reset, low active; sets pd = 1, rst = 1 and ready = 0 |
| en | input | high wakes the macro, low powers it down; need not be synchronous to clk |
| pd | output | drives the macro's pd |
| rst | output | drives the macro's rst |
| ready | output | high once `out` has settled at its baseline |

| time after en rises | event |
|---|---|
| 2 to 3 cycles | en is synchronised and pd falls |
| 150 cycles (15 us) | rst falls and releases Cf |
| 500 cycles (50 us) | ready rises |

Each event falls on the first rising clock edge at least its count of cycles
after `en` rises. When `en` falls, the synchroniser sees it within two cycles,
and on the next edge pd and rst rise and ready falls.

The logic testbench runs the sequencer with the real-number model in Icarus,
with the model's parameters taken from the block decks. It wakes the
sequencer, disables it after 300 cycles (after the reset release and before
ready), wakes it again through ready, keeps it active for 200 more cycles and
powers it down. At every clock cycle it compares pd, rst and ready with the
timing table, and it checks that `out` equals vret in power-down and lies
within 2 mV of its baseline (vref plus the follower's offset) in reset and
once ready is high. A 0.1 pC detector charge in power-down and another in
reset must leave `out` there.

The reset test starts with every input unknown. It drives rst_n low at 10 ns,
starts the clock at 200 ns (first rising edge at 250 ns), sets en low,
releases rst_n and then wakes the sequencer. From 11 ns on it counts unknown
or floating values on each output every nanosecond and on every change.

| figure | result | limit |
|---|---|---|
| failed checks of the logic testbench | 0 of 3893 | 0 |
| unknown output samples in the reset test | 0 of 3070 | 0 |

These figures come from the sign-off run, where the logic bench takes the
model's parameters from the block decks at tt. With the reset released one
cycle after the synchronised enable (a planted fault), 397 checks fail. With
the output register clocked without a reset (the other planted fault), each
output is unknown in 240 samples, 720 in all. Both faults are caught in the
same run.

### Flow

The sequencer goes through the kit's stock OpenROAD flow scripts (platform
ihp-sg13g2) by `scripts/flow.tcl`, with `flow/config.mk` and
`flow/constraint.sdc`. The clock is 10 MHz. The flow repairs timing at the
slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty of the kit's standard
cells, and the constraints derate every cell and net by 5 %, early and late.
Before the flow, the script simulates one level shifter in ngspice at tt and
takes the charge that its input draws over an edge, divided by the swing, as
the load on `pd` and `rst`. The routed design is then timed with its
extracted parasitics at each corner, with that corner's Liberty alone.

| figure | limit | value | unit |
|---|---|---|---|
| level-shifter input capacitance | | 3.75 | fF |
| violations after detailed routing | 0 | 0 | |
| worst setup slack, slow | at least 0 | 79.06 | ns |
| worst hold slack, slow | at least 0 | 0.238 | ns |
| worst setup slack, fast | at least 0 | 79.55 | ns |
| worst hold slack, fast | at least 0 | 0.103 | ns |

The setup slack is large because the period is 100 ns. The fast hold slack is
the 0.1 ns margin to which the flow repairs hold. The flow and its timing took
70 s in the sign-off run, on 2 cores.

## The drawn amplifier

Four of the six leaves are drawn, each by one Magic Tcl script on the kit's
own device generators: the feedback network (`layout/fbnet.tcl`), the core
(`layout/core.tcl`), the buffer (`layout/buffer.tcl`) and the reset switch
(`layout/rstsw.tcl`). They share `layout/repairs.tcl`, the GDS repairs that
the kit's generators need (EXTBlock on rppd and rhigh, nSD on rhigh). The bias
and the level shifters remain transistor schematics. `make layout` draws the
four blocks, and every row of the sign-off simulates them extracted
(capacitance only). The estimated loads in `spice/mitwell.spice` stand only
for the tracks between blocks, which the macro's assembly draws later.

| block | size | area | DRC and LVS | own configuration and its row |
|---|---|---|---|---|
| fbnet | 169.7 x 130.9 um | 22211 um2 | pass | `signoff/fbnet.toml`, residual |
| core | 178.3 x 189.2 um | 33731 um2 | pass | `signoff/core.toml`, psrr_1m |
| buffer | 30.1 x 32.0 um | 980 um2 | pass | `signoff/buffer.toml`, gain |
| rstsw | 204.7 x 91.4 um | 18727 um2 | pass | `signoff/rstsw.toml`, psrr_1m |

The areas are the sign-off's `area_um2` figures. Each block configuration
lists its block as the only cell, so the other leaves stay schematics there,
and runs DRC, LVS, the extraction and its row at tt, slow and fast.

![core layout](plots/core_layout.png)

The core. The input pair stands in two rows, A B B A over B A A B, each unit
ten 25 um fingers, with an off dummy at each row end, in one n-well on `cs`.
The `in` and vref gate tracks run on Metal3 in the channel between the rows,
of equal length, each between vss shields and over a vss Metal2 sheet. The
sinks lie A B B A between dummies below, over a substrate strip that joins
the taps at the row's ends and keeps every part of them within 16 um of a
tie (IHP's latch-up rule LU.b asks 20 um), the folded cascodes above them,
and the PMOS mirror with its cascodes in one vdd well to the right. The tail
sits above the pair in its own vdd well, and its gate runs up to vbp on
Metal3 over a vdd Metal2 sheet. C1 (60 x 60 um, top plate `vo`, Metal5 plate
vss), C2 (98 x 50 um, top plate vbp, Metal5 plate vdd, over a vdd n-well) and
C3 (50 x 50 um, vbn and vss) lie beside the transistors, not over them.

![buffer layout](plots/buffer_layout.png)

The buffer. The follower, eight 25 um fingers, in its own n-well tied to
`out` by an L-shaped tap, and its current source beside it in a vdd well,
with the vbp track over a vdd Metal1 plate; a substrate ring around both
(`doc/notes/buffer-layout.md`).

![rstsw layout](plots/rstsw_layout.png)

The reset switch. The reset PMOS and its half-size dummy side by side in one
n-well on `vdd_quiet`, the NMOS and its dummy likewise, with equal finger
widths and gate tracks; the power-down switches; the bypass in its own vdd
well; the rail filter's and the delay's rhigh pieces over the substrate; and
the rail's two MIMs. The `in` strips keep their contacts over their top
0.7 um only (`doc/notes/rstsw-layout.md`).

![fbnet layout](plots/fbnet_layout.png)

The pictures show the n-wells (light green), the active areas, taps and
substrate rings (dark green), gate poly and resistor bodies (red), Metal1
(blue), Metal2 (cyan), Metal3 (pink), Metal4 (magenta), Metal5 and
TopMetal1 (yellow and orange) and the MIMs (purple).

### Budgets

`make budget` (2026-12-24) extracts the four drawn
blocks with `signoff extract` and prints each capacitance budget of the plan
beside its limit, block by block and summed. Each net's weight is its ripple
at 1 MHz relative to vdd's, read from `psrr_nodes.raw` of a run of the psrr
testbench at fast on the calibrated macro with the four blocks extracted
(`signoff sim signoff/mitwell.toml psrr --corner fast`, code 27). It printed:

| budget | core | buffer | rstsw | fbnet | sum | limit | met |
|---|---|---|---|---|---|---|---|
| wiring on in (fF) | 69.4 | 0 | 12.4 | 7.37 | 89.1 | 100 | yes |
| wiring on xcore.fa (fF) | 45 | 0 | 0 | 0 | 45 | 50 | yes |
| wiring on xcore.fb (fF) | 47.8 | 0 | 0 | 0 | 47.8 | 50 | yes |
| wiring on vo (fF) | 36 | 33.2 | 13.9 | 17.7 | 101 | 100 | no |
| weighted coupling onto in (fF) | 0.103 | 0 | 0.00705 | 0.0105 | 0.121 | 0.25 | yes |
| pdh onto in (fF) | 0 | 0 | 0 | 0 | 0 | 0.5 | yes |
| pdhb onto in (fF) | 0 | 0 | 0 | 0 | 0 | 0.5 | yes |
| rsth onto in (fF) | 0 | 0 | 0.282 | 0 | 0.282 | 0.5 | yes |
| rsthb onto in (fF) | 0 | 0 | 0.362 | 0 | 0.362 | 0.5 | yes |
| trim0 onto in (fF) | 0 | 0 | 0 | 0 | 0 | 0.5 | yes |
| trim1 onto in (fF) | 0 | 0 | 0 | 0 | 0 | 0.5 | yes |
| trim2 onto in (fF) | 0 | 0 | 0 | 0 | 0 | 0.5 | yes |
| trim3 onto in (fF) | 0 | 0 | 0 | 0 | 0 | 0.5 | yes |
| trim4 onto in (fF) | 0 | 0 | 0 | 0.0211 | 0.0211 | 0.5 | yes |
| trim0b onto in (fF) | 0 | 0 | 0 | 0 | 0 | 0.5 | yes |
| trim1b onto in (fF) | 0 | 0 | 0 | 0 | 0 | 0.5 | yes |
| trim2b onto in (fF) | 0 | 0 | 0 | 0 | 0 | 0.5 | yes |
| trim3b onto in (fF) | 0 | 0 | 0 | 0 | 0 | 0.5 | yes |
| trim4b onto in (fF) | 0 | 0 | 0 | 0.239 | 0.239 | 0.5 | yes |
| vbp to vss (fF) | 7.81 | 0.428 | 0 | 0 | 8.24 | 5 | no |
| vdd-following nets onto fbnet's inner nodes, weighted (fF) | 0 | 0 | 0 | 0 | 0 | 0.25 | yes |

The largest weighted couplings onto `in` that it listed are `cs` in the core
(51.9 fF at a weight of 0.0016, 0.084 fF), fa (1.7 fF at 0.0099, 0.017 fF)
and `vo` in fbnet and rstsw (1.63 and 1.08 fF at 0.0055). The weighted sum,
0.121 fF, is half its budget. The complement line trim4b lies 0.239 fF from
`in`, through the gate of the series switch at `in`; it sits at the quiet
rail's level, so its weight is 0.001.

Two budgets are missed, both by capacitance that the kit's Magic deck adds:

- `vo`, 100.8 fF against 100 fF. 26 fF of the buffer's 33.2 fF lies
  between `vo` and `out`: the deck counts the follower's gate area over its
  well as poly capacitance on top of the model's own gate capacitance, and
  `out` follows `vo` with a gain of 0.99, so it loads `vo` by about 0.3 fF.
  About 8 fF of the core's 36 fF is C1's top plate to the substrate (below).
- vbp to vss, 8.24 fF against 5 fF. The deck gives a MIM's top plate a
  capacitance to the substrate that no Metal5 plate under it removes: a lone
  98 x 50 um unit read 10.5 fF with its Metal5 plate reaching 0, 3 and 9 um
  past the top plate. Beside C2's 7.3 pF, 7.8 fF moves vbp's ripple by 0.1 %.

Both stay open in `signoff/pending` with the three drawings tried for each
(`doc/notes/core-layout.md`). The same deck gives every MOS gate's area as
capacitance to its well or substrate (pending row `gate_area_capacitance`),
which is most of the core's 51.9 fF from `in` to `cs`.

### Supply rejection with the amplifier drawn

psrr_1m stays at least 1 dB inside its limit at fast: -45.2 dB at 3.6 V and
-44.2 dB at 3.0 V, 5.2 and 4.2 dB inside -40 dB (stretch rows
psrr_1m_margin and psrr_1m_3v0_margin, at most -41 dB). On the schematic,
with only the feedback network extracted, the same testbench gave -42.4 and
-41.5 dB.

The core's planted layout fault runs vbp on Metal3 along both sides of the
`in` track, in place of its two vss shields, at the minimum spacing to
`in`'s via pads and with no vdd sheet under it. The `in` track in the core is
46.8 um long, so the two sides and the loop round its end give 95 um beside
`in`, the most that the track allows, and the extracted coupling from vbp
onto `in` rises from none to about 14 fF. LVS still matches. In
`signoff run signoff/core.toml` (2026-12-25) psrr_1m reads -45.5, -45.1 and
-45.2 dB at tt, slow and fast without the fault, and -29.8 dB at fast with
it: the clean core passes by 5.2 dB and the fault fails by 10.2 dB.

### Every row before and after

"Before" is the sign-off run of 2026-12-23 on the sources before the core,
the buffer and the reset switch were drawn, with only the feedback network
extracted; "after" is the previous release's sign-off run of the same day
with the four blocks extracted, before the trim's series and tie switches.
Results by corner gives this release's figures. Mismatch rows give their worst sample, the logic and flow rows
their one run.

| row | limit | tt before | tt after | slow before | slow after | fast before | fast after | unit |
|---|---|---|---|---|---|---|---|---|
| charge gain | 1.6 to 2.4 | 1.881 | 1.884 | 1.693 | 1.696 | 2.107 | 2.113 | mV/fC |
| decay time constant (judged at tt) | 4.5 to 5.5 | 5.004 | 5.006 |  |  |  |  | us |
| residual of the one-exponential fit | at most 1 | 0.124 | 0.116 | 0.121 | 0.117 | 0.138 | 0.149 | % of peak |
| the same, 5 mismatch samples at tt | at most 1 | 0.133 | 0.122 |  |  |  |  | % of peak |
| linearity, 0.02 to 0.5 pC | at most 0.3 | 0.070 | 0.076 | 0.090 | 0.088 | 0.050 | 0.052 | % of full scale |
| ENC at 5 pF | at most 400 | 366.0 | 357.6 | 346.0 | 338.2 | 377.0 | 365.9 | e rms |
| ENC stretch (tt) | 300 | 366.0 | 357.6 |  |  |  |  | e rms |
| phase margin at 0 pF | at least 60 | 73.1 | 68.6 | 73.6 | 69.4 | 72.5 | 67.8 | deg |
| phase margin at 20 pF | at least 60 | 86.6 | 86.5 | 87.3 | 87.3 | 85.1 | 85.1 | deg |
| settling after enable | at most 50 | 15.2 | 4.1 | 15.1 | 5.7 | 16.1 | 15.3 | us |
| power-down current, 85 C and 3.6 V | at most 100 | 12.0 | 10.7 | 5.5 | 4.2 | 53.9 | 50.0 | nA |
| active power (tt) | at most 1 | 0.541 | 0.541 |  |  |  |  | mW |
| reference start-up | at most 10 | 3.0 | 3.1 | 3.1 | 3.4 | 1.9 | 1.9 | us |
| model against transistors, charge gain | at most 3 | 0.07 | 0.09 | 0.27 | 0.15 | 0.24 | 0.47 | % |
| extracted discharge against one unsegmented line | at least 1 | 2.85 | 2.83 | 2.46 | 2.46 | 3.33 | 3.32 | % of peak |
| sequencer testbench, failed checks | 0 | 0 | 0 |  |  |  |  |  |
| reset test, unknown outputs | 0 | 0 | 0 |  |  |  |  |  |
| sequencer, violations after routing | 0 | 0 | 0 |  |  |  |  |  |
| setup slack, slow Liberty | at least 0 | 79.06 | 79.06 |  |  |  |  | ns |
| hold slack, slow Liberty | at least 0 | 0.238 | 0.238 |  |  |  |  | ns |
| setup slack, fast Liberty | at least 0 | 79.55 | 79.55 |  |  |  |  | ns |
| hold slack, fast Liberty | at least 0 | 0.103 | 0.103 |  |  |  |  | ns |
| time constant after calibration | 4.75 to 5.25 | 5.004 | 5.006 | 5.000 | 5.005 | 5.017 | 5.017 | us |
| the same, 5 mismatch samples at tt (farthest from 5 us) | 4.75 to 5.25 | 5.043 | 5.052 |  |  |  |  | us |
| residual at forced codes 24, 6 and 21 (tt) | at most 1 | 0.237 | 0.227 |  |  |  |  | % of peak |
| ENC goal (stretch) | at most 380 | 366.0 | 357.6 | 346.0 | 338.2 | 377.0 | 365.9 | e rms |
| open-loop gain at rest | at least 70 | 77.3 | 77.3 | 78.7 | 78.7 | 75.2 | 75.2 | dB |
| vdd to out at 1 kHz | at most -40 | -46.5 | -46.7 | -46.6 | -46.6 | -44.9 | -44.9 | dB |
| vdd to out at 100 kHz | at most -40 | -46.2 | -55.5 | -49.6 | -62.3 | -42.0 | -49.1 | dB |
| vdd to out at 1 MHz | at most -40 | -44.3 | -45.3 | -45.1 | -44.6 | -42.4 | -45.2 | dB |
| the same with vdd at 3.0 V | at most -40 |  | -44.7 |  | -44.6 |  | -44.2 | dB |
| psrr_1m at fast, stretch | at most -41 |  |  |  |  |  | -45.2 | dB |
| psrr_1m_3v0 at fast, stretch | at most -41 |  |  |  |  |  | -44.2 | dB |
| 50 mV vdd step through the chain | at most 50 | 16.9 | 5.6 | 12.2 | 5.7 | 24.7 | 11.4 | e per mV |
| residual at 20 pF, from 1 us | at most 1 | 0.066 | 0.058 | 0.100 | 0.092 | 0.065 | 0.078 | % of peak |
| settling from a long power-down | at most 50 | 15.7 | 16.7 | 22.3 | 22.7 | 15.1 | 15.1 | us |
| distance from the baseline after ready | at most 2 | 0.081 | 0.077 | 0.099 | 0.079 | 0.010 | 0.015 | mV |
| the same, 5 mismatch samples at tt | at most 2 | 0.085 | 0.079 |  |  |  |  | mV |
| start-up, 5 mismatch samples at tt | at most 10 | 3.1 | 3.2 |  |  |  |  | us |
| settling, 5 mismatch samples at tt | at most 50 | 16.5 | 4.2 |  |  |  |  | us |
| model's charge gain | 1.6 to 2.4 | 1.882 | 1.883 | 1.697 | 1.698 | 2.102 | 2.103 | mV/fC |
| wells on vret against the closed form | at most 0.5 | 0.071 | 0.067 | 0.122 | 0.121 | 0.099 | 0.099 | % of peak |

The row with vdd at 3.0 V and the two stretch rows came with the drawing,
so they have no figure before it.

What moved, and why, from runs with one block extracted at a time (copies of
the configuration, `signoff sim` at one corner):

- ENC fell by 8 to 11 e rms and the phase margin at 0 pF by about 4.5 deg.
  vdd to `out` improved by 7 to 13 dB at 100 kHz, and at 1 MHz by 2.8 dB
  at fast and 1.0 dB at tt, while at slow it moved 0.5 dB the other way.
  ENC and the supply rejection move with the core alone (357.6 e rms at tt
  and -45.3 dB at 1 MHz at fast with only the core extracted; the loop was
  not run block by block). The kit's transistor models carry a pre-layout
  estimate of the gate's overlap, fringe and charge length
  (`pre_layout = 1`, the default, in the schematic), which an extracted
  netlist sets to 0 because it gives the wiring itself. The model bench
  reads the core's input capacitance C_IN as 0.591 pF at tt extracted
  against 1.044 pF on the schematic. A smaller input capacitance lowers the
  series noise at the shaper and raises the feedback factor at 0 pF, and
  with it the crossover (11.0 MHz at tt); whether it also accounts for the
  supply rejection was not shown by a run. Removing the 51.9 fF from `in`
  to `cs` from the extracted core moved neither ENC (357.1 e rms) nor
  psrr_1m (-45.3 dB).
- Settling after enable fell from 15.2 to 4.1 us at tt and from 15.1 to
  5.7 us at slow, from the reset switch alone (4.10 us at tt with only it
  extracted). The extracted switch leaves a release step of 1.0 mV at tt
  and 0.3 mV at slow, inside the 2 mV band, where the schematic left 2.1 mV
  at tt.
- The offset over mismatch samples shrank (see Normal operation), and the
  supply step fell from 24.7 to 11.4 e per mV at fast (12.4 with only the
  core extracted).

### ENC against detector capacitance

`make enc-cdet` (2026-12-24) ran the noise
testbench at each detector capacitance with the four blocks extracted, each
run calibrating its own code:

| detector capacitance | 0 | 2 | 5 | 10 | 20 | pF |
|---|---|---|---|---|---|---|
| ENC at tt | 268.2 | 285.8 | 333.2 | 439.8 | 676.7 | e rms |
| ENC at slow | 248.3 | 266.0 | 312.8 | 415.9 | 643.1 | e rms |
| ENC at fast | 301.4 | 318.6 | 365.9 | 474.1 | 722.7 | e rms |

A least-squares line through the five points has a slope of 20.9 e per pF
at tt, 20.2 at slow and 21.6 at fast; from 10 to 20 pF, where the
capacitance's share dominates, the slope is 23.7, 22.7 and 24.9 e per pF.
Read off the line between 5 and 10 pF, the 400 e rms limit holds up to about
6.6 pF at fast. The code found moves by one at 10 pF at fast (28) and at
20 pF at tt and fast (11 and 29); the cause was not examined.

## Feedback network

The drawn network passes DRC and LVS in `signoff run signoff/fbnet.toml`, and
its extraction is what every figure here simulates. The run of 2026-12-24
gives:

| check | result | tt | slow | fast |
|---|---|---|---|---|
| DRC, kit deck | no violation | | | |
| LVS | 214 devices and 15 ports match | | | |
| extracted wiring | 1124 fF | | | |
| trim code found by the pulse testbench | | 10 | 1 | 28 |
| residual of the one-exponential fit (at most 1 %) | pass | 0.096 % | 0.030 % | 0.030 % |

The cell is 169.7 by 130.9 um (22211 um2). With the well straps tied to the
`vret` end of the divider (the planted layout fault), the wells stand still,
the resistor acts as one unsegmented line, and the residual rises to 1.1 to
10.8 % of peak over the three corners.

The kit's Magic deck extracts no n-well junction capacitance, so no row of
the sign-off sees the wells' junctions to the substrate. `make wells` ran the
pulse testbench on the schematic once with the kit's n-well junction model
(ddnwpsub) on each of the thirteen wells, sized as drawn, and once without
(2026-12-24, sources of this release; each run calibrates):

| figure | tt | slow | fast | unit |
|---|---|---|---|---|
| code found, no junctions | 10 | 1 | 28 | |
| code found, with the junctions | 10 | 1 | 27 | |
| residual, no junctions | 0.004 | 0.013 | 0.238 | % of peak |
| residual, with the junctions | 0.577 | 0.077 | **1.564** | % of peak |
| time constant, no junctions | 5.023 | 5.010 | 5.043 | us |
| time constant, with the junctions | 5.015 | 5.010 | 4.882 | us |
| charge gain, no junctions | 1.896 | 1.707 | 2.118 | mV/fC |
| charge gain, with the junctions | 1.912 | 1.712 | 2.141 | mV/fC |

With the junctions the residual at fast is 1.56 %, over the specification's
1 %, and 0.58 % at tt. On the untrimmed network the same record gave 0.18,
0.15 and 0.19 %. The trim's section wells are larger (ws4 is 2949 um2
against 460 um2 for a fixed segment), and the extraction that the sign-off
uses cannot show their load. This miss stays open in `signoff/pending`
under `well_junction_residual` with its figure; see
`doc/notes/well-junction-residual.md`.

### Residual against detector capacitance

A larger detector capacitance lowers the loop's feedback factor, so the
amplifier's rise slows (about 100 ns at 5 pF, 370 ns at 20 pF) and stays in
a fit window that opens 0.3 us after the peak. The pulse testbench therefore
also fits from 1 us after the peak, and a row of the project's own holds
that residual to 1 % at 20 pF. The figures come from
`signoff sim records/mitwell-records.toml pulse --corner C --samples 0
--at cdet=0,5p,10p,20p` (2026-12-23, extracted network, before the amplifier
was drawn). The row itself, at 20 pF, is in the sign-off run above.

| detector | figure | tt | slow | fast | unit |
|---|---|---|---|---|---|
| 0 pF | code found | 10 | 1 | 27 | |
| 0 pF | residual, window from 0.3 us | 0.181 | 0.175 | 0.136 | % of peak |
| 0 pF | residual, window from 1 us | 0.019 | 0.004 | 0.092 | % of peak |
| 5 pF | code found | 10 | 1 | 28 | |
| 5 pF | residual, window from 0.3 us (row residual) | 0.124 | 0.121 | 0.138 | % of peak |
| 5 pF | residual, window from 1 us | 0.015 | 0.002 | 0.084 | % of peak |
| 10 pF | code found | 10 | 1 | 28 | |
| 10 pF | residual, window from 0.3 us | 0.283 | 0.349 | 0.108 | % of peak |
| 10 pF | residual, window from 1 us | 0.016 | 0.005 | 0.082 | % of peak |
| 20 pF | code found | 11 | 2 | 29 | |
| 20 pF | residual, window from 0.3 us | 1.11 | 1.38 | 0.66 | % of peak |
| 20 pF | residual, window from 1 us (row residual_20pf) | 0.066 | 0.100 | 0.065 | % of peak |

Each run calibrates at its own detector capacitance. The lower feedback
factor at 20 pF moves the |H| measure, so the search picks one code higher
there, and the fitted time constant comes out at 5.02 to 5.16 us. The charge
gain falls with the detector capacitance through the loop's finite gain and
rise: at tt it is 2.002, 1.881, 1.837 and 1.771 mV/fC at 0, 5, 10 and 20 pF.
The forced-code runs of the same sweep also miss 1 % at 20 pF with the
window from 0.3 us (1.36 % at code 6, tt), as the calibrated run does.

## Distributed-line comparison

The `diffline` testbench shows what the segmented wells buy. It runs at
trim code 0, where every section is bypassed and the line in use is the
fixed part of 32 pieces, uniform from end to end. The bypassed sections are
then cut off the line and held at their wells, and the nodes of their
switches all sit at `in`. At a code in between, the wiring of those nodes
and the closed series switches would hang lumped along the line, and the
closed form of a uniform line would no longer hold. That run also moves the
extracted coupling between the rhigh terminals and the wells and divider
nodes onto `vret` (`doc/notes/diffline-tied-bodies.md`). The testbench
compares the
discharge of the macro with the extracted network against the closed form of
one unsegmented resistor of the same R and stray, over the pulse testbench's
fit window (from 0.3 us after the peak over five fitted time constants). It
also runs the same pieces with every rhigh body tied to `vret`, which is the
unsegmented line, and holds that run to the closed form. This second figure
checks R, the stray and the closed form, because a minimum on the first one
alone would pass with a wrong R.

The figures below come from the sign-off run. While you work on the network,
you can run one corner with
`signoff sim signoff/mitwell.toml diffline --corner tt`.

| figure | limit | tt | slow | fast | unit |
|---|---|---|---|---|---|
| R at code 0 (`r_mohm`) | | 6.237 | 8.659 | 4.102 | Mohm |
| stray (`stray_pf`) | | 0.1984 | 0.1979 | 0.1992 | pF |
| Cf (`cf_pf`) | | 0.5015 | 0.5511 | 0.4519 | pF |
| slow time constant of the line, ideal amplifier (`line_tau_us`) | | 2.911 | 4.473 | 1.710 | us |
| the same in the two-pole form (`two_pole_tau_us`) | | 2.906 | 4.467 | 1.706 | us |
| extracted network against the line (`difference_pct`, row distributed_line) | at least 1 | 2.75 | 2.40 | 3.27 | % of peak |
| wells on `vret` against the line (`closed_form_gap_pct`, row line_closed_form) | at most 0.5 | 0.035 | 0.033 | 0.049 | % of peak |
| wells on `vret` against the two-pole form (`two_pole_gap_pct`) | | 0.53 | 0.61 | 0.39 | % of peak |

With the planted layout fault (the well straps on the `vret` end of the
divider) the extracted discharge follows the line, and `difference_pct`
falls to 0.03 to 0.05 % at the three corners of the sign-off run, so the
row fails as it must.

### How the figures are taken

R, the stray and Cf come from the extracted network alone at the corner of
the run, because its netlist holds neither R nor the stray as a value. R is
the slope of the current into `in` as `vo` steps 10 mV either side of it.
With `out` and `vret` both held, every well is an AC ground, and the transfer
admittance from `vo` to `in` is jwCf + (1/R) theta/sinh(theta), with
theta = sqrt(jwRC). Its imaginary part over w is Cf - C/6 at 10 Hz and Cf at
10 MHz. At code 0 the stray comes out at 0.198 to 0.199 pF.

The closed form is the charge amplifier of the first reference's Section III
with the line's exact admittance. The macro's own amplifier is not ideal,
though. Its finite gain-bandwidth shortens every decay by about 1 % and
slows the line's fast terms, which on their own left about 0.8 % of peak
between the wells-on-`vret` run and the ideal-amplifier closed form on the
untrimmed 10 Mohm line (`doc/notes/diffline-closed-form.md`).
The testbench therefore runs a reference discharge of the macro with `fbnet`
replaced by an ideal R and Cf of the measured values (and a resistor for the
divider), and takes its transfers Hvo and Hout from the detector current to
`vo` and `out` by `.ac`. The line adds its excess admittance
dY = (1/R) (theta/sinh(theta) - 1) to the feedback, so `out` moves by
Hout Hvo dY / (1 - Hvo dY) more than in the reference. That change, turned
into time by an inverse Fourier integral with the charge at its centroid
(2.02 us), is taken from the reference discharge to give the line's
discharge in the macro.

One least-squares scale factor over the window takes that prediction onto
each run, with the baseline from the rest level before the charge. The
follower's gain and the loop's static error then drop out, and the scale
factor stays within 0.5 % of 1 for the wells-on-`vret` run. Each gap is the
largest distance between the run and the scaled prediction over the window,
in % of the run's own peak.

The two-pole form (the zero at 6/(RC) and the poles
-3/(RC) [1 +- sqrt(1 - 2C/(3Cf))]) truncates the line's admittance to
1/(R (1 + sRC/6)). Its slow pole is within 0.3 % of the line's at code 0,
but its single fast pole stands for a series of faster ones, and it misses
the line by 0.4 to 0.6 % of peak early in the window. It is printed for reference and
holds no row. See `doc/notes/diffline-closed-form.md`.

## Crossings

`make -j4 crossings` ran each testbench once at four corners that the
specification's ranges allow (2026-12-24, the four drawn blocks
extracted). The power-down row keeps its own conditions (85 C
and 3.6 V) at every corner, so only the process and the passives change
there, and the ENC row runs each corner again at 85 C.

| corner | process | passives | vdd | temp |
|---|---|---|---|---|
| slow_cold_3v6 | ss | wcs | 3.6 V | -20 C |
| fast_hot_3v0 | ff | bcs | 3.0 V | 85 C |
| passives_wcs_ff_cold | ff | wcs | 3.3 V | -20 C |
| passives_bcs_ss_hot | ss | bcs | 3.3 V | 85 C |

| figure | limit | slow_cold_3v6 | fast_hot_3v0 | passives_wcs_ff_cold | passives_bcs_ss_hot | unit |
|---|---|---|---|---|---|---|
| trim code found | | 1 | 28 | 1 | 27 | |
| charge gain | 1.6 to 2.4 | 1.711 | 2.109 | 1.712 | 2.106 | mV/fC |
| decay time constant, calibrated | 4.75 to 5.25 | 5.027 | 5.056 | 5.019 | 4.984 | us |
| residual | at most 1 | 0.017 | 0.050 | 0.018 | 0.072 | % of peak |
| residual at forced codes 24, 6 and 21, worst | at most 1 | 0.484 | 0.086 | 0.501 | 0.080 | % of peak |
| residual at 20 pF, from 1 us after the peak | at most 1 | 0.064 | 0.054 | 0.060 | 0.029 | % of peak |
| linearity | at most 0.3 | 0.076 | 0.049 | 0.072 | 0.052 | % of full scale |
| ENC | at most 400 | 310 | 367 | 309 | 369 | e rms |
| ENC with the corner at 85 C | at most 400 | 382 | 367 | 377 | 369 | e rms |
| phase margin at 0 pF | at least 60 | 67.8 | 66.3 | 68.2 | 65.9 | deg |
| phase margin at 20 pF | at least 60 | 87.1 | 84.9 | 87.2 | 84.8 | deg |
| reset mode, margin at 5 pF | | 62.0 | 58.9 | 62.5 | 58.1 | deg |
| open-loop gain at rest | at least 70 | 79.1 | 75.0 | 79.2 | 74.9 | dB |
| open-loop gain at vo = 0.65 V | | 76.4 | 66.8 | 76.6 | 64.3 | dB |
| vdd pin to `out`, 1 kHz | at most -40 | -46.4 | -45.7 | -47.4 | -45.5 | dB |
| vdd pin to `out`, 100 kHz | at most -40 | -61.6 | -49.2 | -61.3 | -49.5 | dB |
| vdd pin to `out`, 1 MHz | at most -40 | -46.0 | -44.2 | -46.1 | -44.4 | dB |
| the same with vdd at 3.0 V | at most -40 | -44.8 | -44.2 | -45.5 | -43.7 | dB |
| 50 mV vdd step through the chain | at most 50 | 4.8 | 11.2 | 4.5 | 10.8 | e per mV |
| settling after enable | at most 50 | 18.0 | 15.1 | 18.0 | 4.0 | us |
| settling from a long power-down | at most 50 | 15.1 | 3.9 | 15.1 | 4.3 | us |
| distance from the baseline once `ready` is high | at most 2 | 0.105 | 0.008 | 0.106 | 0.032 | mV |
| power-down current | at most 100 | 4.2 | 50.0 | 46.1 | 4.3 | nA |
| reference start-up | at most 10 | 4.5 | 3.4 | 4.3 | 3.7 | us |

Every block works at every crossing, and every row is met. The
time-constant testbenches calibrate at each crossing: the code comes out at
1 where the passives are at wcs and cold, and at 27 or 28 where they are at
bcs and hot. At fast_hot_3v0 and passives_bcs_ss_hot the corner is already
at 85 C, so both ENC rows are one run. An earlier run of the crossings found
the linearity at passives_bcs_ss_hot at 0.218 %, less than 1.5 times inside
the limit, which led to the fold-node clamp (`doc/notes/fold-clamp.md`).

The ENC row was also run over every crossing of the supply and temperature
ranges with each process corner and its own passives, each run calibrating
at its operating point (`signoff sim signoff/mitwell.toml noise --corner
tt,slow,fast --at vdd=3.0,3.6 --at temp=-20,85 --samples 0`, 2026-12-24):

| process and passives | -20 C, 3.0 V | -20 C, 3.6 V | 85 C, 3.0 V | 85 C, 3.6 V | unit |
|---|---|---|---|---|---|
| tt | 303.8 (7) | 301.4 (7) | 373.2 (13) | 370.9 (13) | e rms (code) |
| ss, wcs | 312.8 (1) | 310.1 (1) | 384.8 (5) | 382.3 (5) | e rms (code) |
| ff, bcs | 298.0 (18) | 295.8 (18) | 367.0 (28) | 365.9 (27) | e rms (code) |

The worst case is slow process hot at the low supply, 15 e rms inside the
specification's 400. Every figure rises with temperature, because every
thermal term does and the calibrated line is shortest there.

These crossings, the ENC sweep, the detector-capacitance sweep and the
trim's decay and temperature records ran before each tie switch's gate got
its own via stack up to the trim line, a change of static wiring only. The
sign-off's ENC at tt, slow, fast and 85 C came out the same to the printed
digits before and after it.

## Gate stress

At vdd = 3.6 V these devices see more than the kit's 3.3 V rating across their
gate oxide. No row depends on it.

| block | devices | worst gate voltage |
|---|---|---|
| lshift | output inverters and the cross-coupled pair | 3.6 V gate to source |
| rstsw | all four switch devices and both dummies | 3.6 V gate to body |
| bias | power-down clamps MC1 to MC5, start-up logic MS3 to MS7, hold logic MS10 to MS13 and MS15 | 3.6 V gate to source |
| bias | filter bypass MS8 | 3.6 V gate to body |
| bias | vbn and vcn filter shorts MS16 and MS17 | 3.6 V gate to source |
| rstsw | rail bypass XM7 | 3.6 V gate to source |

## Limits of this release

Every row of the specification and every row of the project's own is met
in the sign-off run, with the feedback network, the core, the buffer and the
reset switch extracted. The ENC stretch row (300 e rms at tt) is missed at
333 e rms; it gates nothing. The bias and the level shifters are still
schematics, and the tracks between the blocks are estimated loads.

Two capacitance budgets of the drawn blocks are missed, on `vo` (100.8 fF
against 100 fF) and from vbp to vss (8.24 fF against 5 fF), both by
capacitance that the kit's Magic deck adds to gate areas and MIM top plates
(see The drawn amplifier). They stay in `signoff/pending`.

The worst supply rejection lies between 5 and 7 MHz, -36.3 dB at fast with
vdd at 3.0 V; no row holds it.

With the kit's n-well junction model placed on the wells of the schematic,
the residual at fast is 1.56 % against the specification's 1 % (see
Feedback network). The sign-off's extraction leaves the junctions out, so
this stands outside it, in `signoff/pending` as `well_junction_residual`.

The time constant is 5 us only at the calibrated code: the part must be
calibrated at its operating point, and again when its temperature moves by
more than about 10 C (one code step in about 12 C at fast). The default
code 10 gives 5 us at tt only.

A detector leakage over 10 nA breaks the linearity row at fast, where the
calibrated line is 11.2 Mohm (see Detector leakage).

The power-down current at fast is 50.0 nA, of which 43 nA flows into vddd,
which feeds only the seven level shifters. The startup testbench reads the
reference's device current, so it must move to a labelled node before the
bias is drawn.
