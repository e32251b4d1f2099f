# mitwell datasheet

mitwell converts a detector charge into a voltage step at `out` that decays
as a single exponential. The charge gain is about 1.9 mV/fC and the decay time
constant 5 us at the typical corner. Unless a figure names another run, it
comes from `signoff run signoff/mitwell.toml` of 2026-12-23, the run that the
README's table gives. That run simulates the feedback network extracted from
its layout (capacitance only) with the other five blocks as transistor
schematics, and each plot below names it too. Figures of the real-number
model say so.

## Normal operation

You drive `pd` and `rst` from the wake-up sequencer. After `en` rises the
sequencer lowers `pd` within three clock cycles, releases the reset 150
cycles (15 us) later and raises `ready` at 500 cycles (50 us). The output
reaches its baseline within 2 mV some 15 to 17 us after enable, well before
`ready`. A positive charge into `in` makes `out` fall, and the step
decays back with Rf Cf.

![Output pulse](plots/pulse.png)

| figure | tt | slow | fast | unit |
|---|---|---|---|---|
| charge gain, 0.1 pC into 5 pF | 1.878 | 1.725 | 2.039 | mV/fC |
| decay time constant | 4.96 | 7.60 | 2.91 | us |
| residual of the one-exponential fit | 0.063 | 0.084 | 0.041 | % of peak |
| follower gain | 0.985 | 0.985 | 0.986 | |
| input offset from vref | 0.02 | 0.00 | 0.15 | mV |
| settling after enable | 15.6 | 15.1 | 16.6 | us |
| distance from the baseline once `ready` is high | 0.003 | 0.008 | 0.00003 | mV |
| reference start-up | 3.1 | 3.9 | 2.5 | us |

The time constant follows the kit's rhigh corners and its temperature
coefficient, so it is only held to the specification at tt. Over five
mismatch samples at tt the input offset spans -0.75 to +1.84 mV, the residual
0.060 to 0.073 %, start-up 3.1 to 3.2 us and settling 15.2 to 16.6 us.

The pulse testbench starts from nodesets at the rest levels, and its
measurement refuses a record in which `vo` or `in` is not at rest before the
charge. At the slow corner over five mismatch samples
(`signoff sim signoff/mitwell.toml pulse --corner slow --samples 5`, extracted
network) every sample ran, with a residual of 0.080 to 0.098 % and an input
offset of -0.70 to +1.53 mV.

The reset gate carries half-size dummies on `in`, driven in antiphase, which
cancel its channel charge when the reset is released. The output step at
release is a few mV, so the output settles within about 16 us of enable.

![Wake-up of out](plots/wake.png)

![Sequencer outputs](plots/wake_logic.png)

The wake testbench starts powered down, so `out` first falls to `vret` while
the level shifters settle from the operating point. `en` rises at 5 us, `pd`
falls three cycles later and the reset is released at 20 us. `ready` rises at
55 us.

## Ports

| port | direction | level | description |
|---|---|---|---|
| vdd | supply | 3.3 V (3.0 to 3.6 V) | analog supply |
| vddd | supply | 1.2 V (1.08 to 1.32 V) | logic supply of the level-shifter inputs |
| vss | ground | 0 V | substrate and ground |
| in | input | rests at vref | detector input, takes positive charge |
| vref | input | 1.80 V | amplifier reference, draws no DC current |
| vret | input | 1.80 V | divider return, on its own track from the same reference |
| out | output | rests at 2.35 to 2.54 V | buffer output, falls by 1.7 to 2.0 mV/fC, drives 2 pF |
| pd | input | 1.2 V logic | high powers the macro down |
| rst | input | 1.2 V logic | high closes the reset switch |

Connect `vref` and `vret` to the same reference on separate tracks, because
`vret` carries the divider's current (a few uA) and `vref` none. The
sequencer's ports are listed under Sequencer.

## Results by corner

Every row below holds at tt (3.3 V, 27 C), slow (ss, rhigh and MIM at wcs,
3.0 V, -20 C, vddd 1.08 V) and fast (ff, bcs, 3.6 V, 85 C, vddd 1.32 V)
unless it names fewer corners. The source column says what was simulated:
"extracted" is the transistor schematics with the extracted feedback network,
"model" the real-number model in Icarus with parameters from the block decks
at that corner, and "logic" the sequencer's RTL in Icarus.

| row | limit | tt | slow | fast | unit | source |
|---|---|---|---|---|---|---|
| charge gain, 0.1 pC into 5 pF | 1.6 to 2.4 | 1.878 | 1.725 | 2.039 | mV/fC | extracted |
| decay time constant (judged at tt) | 4.5 to 5.5 | 4.957 | 7.60 | 2.91 | us | extracted |
| residual of the one-exponential fit | at most 1 | 0.063 | 0.084 | 0.041 | % of peak | extracted |
| linearity, 0.02 to 0.5 pC | at most 0.3 | 0.049 | 0.049 | 0.091 | % of full scale | extracted |
| ENC at 5 pF, 1 us CR-RC | at most 400 | 343 | 298 | **419, missed** | e rms | extracted, .noise |
| phase margin at 0 pF | at least 60 | 71.1 | 72.0 | 70.0 | deg | extracted |
| phase margin at 20 pF | at least 60 | 86.2 | 86.9 | 84.7 | deg | extracted |
| settling after enable | at most 50 | 15.6 | 15.1 | 16.6 | us | extracted, sequencer co-simulated |
| power-down current, 85 C and 3.6 V | at most 100 | 7.0 | 4.9 | 18.8 | nA | extracted |
| active power (tt) | at most 1 | 0.548 | | | mW | extracted |
| reference start-up | at most 10 | 3.1 | 3.9 | 2.5 | us | extracted |
| model against transistors, charge gain | at most 3 | 0.41 | 0.29 | 0.79 | % | model and extracted |
| extracted discharge against one unsegmented line | at least 1 | 3.40 | 3.12 | 3.89 | % of peak | extracted |
| sequencer testbench, failed checks | 0 | 0 | | | | logic and model |
| reset test, unknown outputs | 0 | 0 | | | | logic |
| routed sequencer, violations and worst slack | see Sequencer | | | | | OpenROAD |

The ENC row at the fast corner is open, because the feedback network's own
noise takes 340 e rms there (see Noise). The rows of the project's own, which
hold the model's gain to the gain row's limits, the wells-on-`vret` run to the
closed form, and the distance from the baseline after `ready`, are given in
their sections.

## Operating point

These figures come from `benches/operating.sp` in `records/mitwell-records.toml`
(`signoff sim records/mitwell-records.toml operating --corner C`), run on the
same sources.

| node | tt | slow | fast | unit |
|---|---|---|---|---|
| in, vo at rest | 1.80 | 1.80 | 1.80 | V |
| out at rest | 2.45 | 2.54 | 2.35 | V |
| common source of the input pair | 2.37 | 2.48 | 2.25 | V |
| fold nodes | 0.56 | 0.52 | 0.56 | V |
| sink current | 69 | 53 | 88 | uA |
| input pair current, each side | 55 | 42 | 73 | uA |
| folded branch current | 14 | 12 | 15 | uA |
| supply current, active | 166 | 128 | 214 | uA |

The bias is a beta multiplier, so the currents rise with temperature. The input
pair runs near weak inversion, where that keeps its transconductance close to
constant. Active power at tt is 0.548 mW.

## Linearity

The peak output is measured at seven charges from 0.02 to 0.5 pC and compared
with a fitted line.

![Linearity](plots/linearity.png)

| figure | tt | slow | fast | unit |
|---|---|---|---|---|
| largest deviation from the line | 0.049 | 0.049 | 0.091 | % of full scale |
| spread of the peak per unit charge | 0.21 | 0.25 | 0.21 | % |
| swing of the output-side fold node | 86 | 80 | 93 | mV |
| swing of the mirror-side fold node | 831 | 952 | 734 | mV |

A large charge turns off the mirror-side cascode. A clamp (M12 in the core)
then holds the mirror-side fold node within about 1 V of its rest level, so
the mirror recovers quickly and the output does not overshoot. The clamp's
n-well sits on the common source, which keeps it off at rest.

## Stability

The loop is opened at the core output and measured with combined voltage and
current injection (loop testbench).

![Loop gain](plots/loop.png)

![Loop phase](plots/loop_phase.png)

| figure | tt | slow | fast | unit |
|---|---|---|---|---|
| phase margin at 0 pF | 71.1 | 72.0 | 70.0 | deg |
| phase margin at 5 pF | 83.9 | 84.4 | 83.1 | deg |
| phase margin at 20 pF | 86.2 | 86.9 | 84.7 | deg |
| crossover at 5 pF | 2.20 | 2.03 | 2.16 | MHz |
| reset mode, margin at 5 pF | 58.2 | 59.5 | 55.7 | deg |
| reset mode, margin at 20 pF | 72.5 | 73.0 | 71.3 | deg |
| open-loop gain at vo = 0.65 V | 54.7 | 68.4 | 43.1 | dB |

The open-loop gain at the bottom of the swing is below the 70 dB that the plan
set for it, because the NMOS cascodes leave saturation there. The linearity row
is still met at every corner.

## Noise

ENC is computed for the chain that you build behind the macro: the output
noise at `out` from `.noise`, through a 1 us CR-RC shaper whose zero cancels
the macro's own decay, over the peak of the same chain for one electron. The
peak comes from an `.ac` of the transfer in the same testbench, because it
needs the phase. The figure does not depend on where the sweep ends
(`doc/notes/enc-chain.md`).

The plot shows the output noise density through the chain's weighting,
divided by the chain's peak per electron, so the square of each curve
integrates to the square of ENC. About 95 % of the noise power lies between
1 kHz and 1 MHz at tt and at fast. Below 100 Hz the flicker noise of the bias
rises, but the band below 1 kHz carries only 1 % of the power.

![Weighted output noise](plots/noise.png)

| source | tt | slow | fast |
|---|---|---|---|
| feedback network (Rf, divider, Cf) | 259 | 209 | 340 |
| input pair | 185 | 177 | 194 |
| current sinks | 77 | 73 | 79 |
| bias, vbp (reference core, start-up and filter) | 54 | 40 | 81 |
| cascode mirror | 49 | 48 | 53 |
| bias, vcn | 44 | 41 | 49 |
| bias, vbn | 41 | 36 | 43 |
| follower | 30 | 32 | 31 |
| folded cascodes | 13 | 11 | 25 |
| tail source | 18 | 16 | 19 |
| switches and level shifters | 1 | 1 | 10 |
| reference sources | 7 | 7 | 8 |
| total | 343 | 298 | 419 |

All values are e rms at 5 pF. The feedback network's share is the total less
every named block, because its extracted netlist is flat. The total misses
the specification's 400 e rms at the fast corner, where the resistor's own
noise, hot and at its low resistance corner, takes 340 e rms. See
`doc/notes/enc-fast-corner.md`. The old figure, the input-referred noise
under an ideal CR-RC weighting, is printed beside it as
`enc_input_referred_e` (361, 320 and 435 e rms).

## Power-down

With `pd` high the bias outputs are clamped, the start-up circuit is held off,
the reset gate is closed and a second gate ties `vo` to `vret`. `in`, `vo` and
`out` then rest at the reference. The currents are taken from a transient
after the level shifters have switched, at 85 C and 3.6 V.

| pin | tt | slow | fast | unit |
|---|---|---|---|---|
| vdd | 0.75 | 0.42 | 1.99 | nA |
| vddd | 1.82 | 0.17 | 12.18 | nA |
| vref | 2.13 | 2.10 | 2.14 | nA |
| vret | 2.32 | 2.20 | 2.54 | nA |
| sum of magnitudes | 7.0 | 4.9 | 18.8 | nA |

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
| RF | 9.999 | 13.905 | 6.554 | Mohm |
| CF, with the open reset gate | 0.5014 | 0.5510 | 0.4518 | pF |
| GM | 1.126 | 1.035 | 1.113 | mS |
| GO | 0.074 | 0.039 | 0.232 | uS |
| C_IN | 1.113 | 1.069 | 1.168 | pF |
| C_LOAD | 5.49 | 6.03 | 4.95 | pF |
| A_BUF | 0.9860 | 0.9850 | 0.9863 | |
| OFFSET | 0.653 | 0.744 | 0.547 | V |
| charge gain of the model | 1.870 | 1.720 | 2.023 | mV/fC |
| charge gain of the transistors | 1.878 | 1.725 | 2.039 | mV/fC |
| difference (row model_gain, at most 3) | 0.41 | 0.29 | 0.79 | % |

A row of the project's own holds the model's gain to the gain row's limits
(1.6 to 2.4 mV/fC). With the follower's n-well tied to `vdd` (a planted
fault) A_BUF falls to about 0.72 and the model's gain to 1.21 to 1.50 mV/fC,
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
61 s in the sign-off run, on 2 cores.

## Feedback network

The drawn network passes DRC and LVS in `signoff run signoff/fbnet.toml`, and
its extraction is what every figure here simulates. With the well straps tied
to the `vret` end of the divider (the planted layout fault), the wells stand
still, the resistor acts as one unsegmented line, and the residual rises to
1.9 to 3.1 % of peak.

The kit's Magic deck extracts no n-well junction capacitance. `make wells`
ran the pulse testbench once on the schematic with the kit's n-well junction
model (ddnwpsub, 6.4 by 98.8 um as drawn) on each well, and once without.

| figure | tt | slow | fast | unit |
|---|---|---|---|---|
| residual, no junctions | 0.030 | 0.046 | 0.020 | % of peak |
| residual, with the junctions | 0.183 | 0.152 | 0.192 | % of peak |
| time constant, no junctions | 4.948 | 7.586 | 2.900 | us |
| time constant, with the junctions | 4.945 | 7.583 | 2.900 | us |

The junctions move the time constant by less than 0.1 % and leave a term of
about 0.1 % of peak that decays within a few microseconds, well inside the
1 % limit.

## Distributed-line comparison

The `diffline` testbench shows what the segmented wells buy. It compares the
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
| R (`r_mohm`) | | 9.999 | 13.905 | 6.554 | Mohm |
| stray (`stray_pf`) | | 0.3074 | 0.3073 | 0.3073 | pF |
| Cf (`cf_pf`) | | 0.5014 | 0.5510 | 0.4518 | pF |
| slow time constant of the line, ideal amplifier (`line_tau_us`) | | 4.457 | 6.894 | 2.592 | us |
| the same in the two-pole form (`two_pole_tau_us`) | | 4.434 | 6.867 | 2.575 | us |
| extracted network against the line (`difference_pct`, row distributed_line) | at least 1 | 3.40 | 3.12 | 3.89 | % of peak |
| wells on `vret` against the line (`closed_form_gap_pct`, row line_closed_form) | at most 0.5 | 0.186 | 0.160 | 0.228 | % of peak |
| wells on `vret` against the two-pole form (`two_pole_gap_pct`) | | 1.13 | 1.02 | 1.18 | % of peak |

A corner takes 32 to 49 s of CPU on one thread. With the planted layout fault
(the well straps on the `vret` end of the divider) the extracted discharge
follows the line, and `difference_pct` falls to 0.12 to 0.13 % at the three
corners of the sign-off run, so the row fails as it must.

### How the figures are taken

R, the stray and Cf come from the extracted network alone at the corner of
the run, because its netlist holds neither R nor the stray as a value. R is
the slope of the current into `in` as `vo` steps 10 mV either side of it.
With `out` and `vret` both held, every well is an AC ground, and the transfer
admittance from `vo` to `in` is jwCf + (1/R) theta/sinh(theta), with
theta = sqrt(jwRC). Its imaginary part over w is Cf - C/6 at 10 Hz and Cf at
10 MHz. The stray comes out at 0.307 pF at every corner.

The closed form is the charge amplifier of the first reference's Section III
with the line's exact admittance. The macro's own amplifier is not ideal,
though. Its finite gain-bandwidth shortens every decay by about 1 % and
slows the line's fast terms, which on their own would leave about 0.8 % of
peak between the wells-on-`vret` run and the ideal-amplifier closed form.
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
factor stays within 0.2 % of 1 for the wells-on-`vret` run. Each gap is the
largest distance between the run and the scaled prediction over the window,
in % of the run's own peak.

The two-pole form (the zero at 6/(RC) and the poles
-3/(RC) [1 +- sqrt(1 - 2C/(3Cf))]) truncates the line's admittance to
1/(R (1 + sRC/6)). Its slow pole is within 0.7 % of the line's, but its
single fast pole stands for a series of faster ones, and it misses the line
by about 1 % of peak early in the window. It is printed for reference and
holds no row. See `doc/notes/diffline-closed-form.md`.

## Crossings

`make -j4 crossings` ran each testbench once at four corners that the
specification's ranges allow, on the same sources as the sign-off run
(2026-12-22, extracted feedback network). The power-down row keeps its own
conditions (85 C and 3.6 V) at every corner, so only the process and the
passives change there.

| corner | process | passives | vdd | temp |
|---|---|---|---|---|
| slow_cold_3v6 | ss | wcs | 3.6 V | -20 C |
| fast_hot_3v0 | ff | bcs | 3.0 V | 85 C |
| passives_wcs_ff_cold | ff | wcs | 3.3 V | -20 C |
| passives_bcs_ss_hot | ss | bcs | 3.3 V | 85 C |

| figure | limit | slow_cold_3v6 | fast_hot_3v0 | passives_wcs_ff_cold | passives_bcs_ss_hot | unit |
|---|---|---|---|---|---|---|
| charge gain | 1.6 to 2.4 | 1.729 | 2.034 | 1.729 | 2.039 | mV/fC |
| decay time constant (judged at tt only) | | 7.60 | 2.90 | 7.61 | 2.90 | us |
| residual | at most 1 | 0.079 | 0.044 | 0.085 | 0.034 | % of peak |
| linearity | at most 0.3 | 0.044 | 0.084 | 0.030 | 0.143 | % of full scale |
| ENC | at most 400 | 295 | **420, missed** | 295 | **421, missed** | e rms |
| phase margin at 0 pF | at least 60 | 71.8 | 70.3 | 72.0 | 69.9 | deg |
| phase margin at 20 pF | at least 60 | 87.0 | 84.6 | 87.0 | 84.6 | deg |
| reset mode, margin at 5 pF | | 60.2 | 55.6 | 60.3 | 55.2 | deg |
| open-loop gain at vo = 0.65 V | | 66.4 | 44.4 | 71.1 | 36.9 | dB |
| settling after enable | at most 50 | 19.4 | 15.1 | 21.7 | 15.1 | us |
| distance from the baseline once `ready` is high | at most 2 | 0.042 | 0.00001 | 0.060 | 0.00001 | mV |
| power-down current | at most 100 | 4.9 | 18.8 | 17.8 | 4.9 | nA |
| reference start-up | at most 10 | 3.7 | 1.3 | 3.4 | 1.4 | us |

Every block works at every crossing. ENC is missed at the two hot corners for
the reason given under Noise, and these cases stand with the ENC row in
`signoff/pending`. The first run of the crossings found the linearity at
passives_bcs_ss_hot at 0.218 %, less than 1.5 times inside the limit, which
led to the fold-node clamp (`doc/notes/fold-clamp.md`). The figures above are
from the run after it.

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

ENC at the fast corner is 419 e rms against the specification's 400 e rms,
and 420 to 421 e rms at the two hot crossings. Three recorded attempts and
the analysis in `doc/notes/enc-fast-corner.md` show it out of reach while the
feedback network alone gives 340 e rms there, so the row stays open in
`signoff/pending` with that figure. Every other row of the specification is
met in the sign-off run, and its six planted faults are caught.
