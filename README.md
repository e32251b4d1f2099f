# mitwell

mitwell is a charge-sensitive preamplifier hard macro on IHP SG13G2 for one
channel of a radiation-detector readout chip. A PMOS-input folded-cascode
amplifier integrates the detector charge on a 0.5 pF MIM capacitor, and an
rhigh resistor discharges it with a 5 us time constant. The resistor is split
into sections, each over its own n-well, and a divider from the buffer output
holds every well at the potential of the middle of its section. The stray
capacitance of the resistor then carries almost no signal current, and the
discharge stays a single exponential. A 5-bit trim on `tau[4:0]` bypasses
binary sections of the line and the matching units of the divider, so you
set the time constant to 5 us at the operating point whatever the process
corner and temperature. A bypassed section is cut off the line at both ends
and held at its own well, so its thermal noise stays out of the input. A
PMOS source follower drives the output. The macro powers down between
acquisition windows, and a wake-up sequencer in SystemVerilog holds the
feedback capacitor in reset until the bias has settled. The reset gate's
wells and the level shifters of the reset and the trim run from a filtered
copy of vdd, so that supply ripple does not reach the input.

```
                 +------------- rstsw ----------------------------------+
                 +------------- Cf 0.5 pF ------------------------------+
                 +--- Rf: trim 32/16/8/4/2 pieces, 8 x 4 fixed pieces --+
  in ------------+--> core (-)     wells ws4..ws0, w1..w8               |
  vref -------------> core (+) --------- vo ----------------------------+--> buffer --+--> out
                                                                                     |
                        divider, one unit a piece, trimmed with the line             |
  vret ------------------------------------------------------------------------------+

  seq (clk, en) --> pd, rst (1.2 V) --> lshift x2 --> bias (pd), rstsw (pd, rst)
  tau[4:0] (1.2 V) --> lshift x5 --> trim switches of the line and divider
  bias --> core, buffer
```

## Results

Four of the six leaves are drawn: the feedback network, the core, the
buffer and the reset switch (`layout/*.tcl`). The bias and the level
shifters remain transistor schematics. Every analog figure below simulates
the four drawn blocks as extracted from their layouts (capacitance only),
with the bias and the level shifters as schematics and the estimated loads
of the tracks between blocks in `spice/mitwell.spice`. The model's figures
come from the real-number model in Icarus, with its parameters from block
decks at the same corner, and the logic's from the sequencer's RTL in Icarus
and the OpenROAD flow. The run is `signoff run signoff/mitwell.toml` of
2026-12-25 on the sources of this release, as `.ci/run` calls it. It ends
`SIGNOFF PASS`, in 31.3 minutes on 8 cores. The benches that depend on the
time constant set the trim code themselves at each corner and sample, as you
would at the part's operating point: 10 at tt, 1 at slow and 27 at fast.

| row | limit | tt | slow | fast | unit |
|---|---|---|---|---|---|
| charge gain, 0.1 pC into 5 pF | 1.6 to 2.4 | 1.894 | 1.706 | 2.111 | mV/fC |
| discharge time constant (judged at tt), calibrated | 4.5 to 5.5 | 5.034 | 5.023 | 4.958 | us |
| residual of the one-exponential fit | at most 1 | 0.087 | 0.023 | 0.019 | % of peak |
| residual over 5 mismatch samples at tt | at most 1 | 0.092 | | | % of peak |
| linearity, 0.02 to 0.5 pC | at most 0.3 | 0.062 | 0.077 | 0.052 | % of full scale |
| ENC at 5 pF, 1 us CR-RC | at most 400 | 333 | 313 | 366 | e rms |
| ENC stretch (tt, gates nothing) | 300 | **333, missed** | | | e rms |
| phase margin at 0 pF | at least 60 | 67.1 | 68.1 | 66.0 | deg |
| phase margin at 20 pF | at least 60 | 86.4 | 87.1 | 85.0 | deg |
| settling after enable, 2 mV band | at most 50 | 4.1 | 5.7 | 15.3 | us |
| power-down current, 85 C and 3.6 V | at most 100 | 10.7 | 4.2 | 50.0 | nA |
| active power (tt) | at most 1 | 0.541 | | | mW |
| reference start-up | at most 10 | 3.1 | 3.4 | 1.9 | us |
| model's charge gain against the transistors | at most 3 | 0.56 | 0.47 | 0.46 | % |
| extracted discharge against one unsegmented line, code 0 | at least 1 | 2.75 | 2.40 | 3.27 | % of peak |
| failed checks of the sequencer's testbench (model and RTL) | 0 | 0 | | | |
| unknown sequencer outputs in the reset test | 0 | 0 | | | |
| violations after detailed routing of the sequencer | 0 | 0 | | | |
| worst setup and hold slack, slow Liberty, 5% derate | at least 0 | 79.06, 0.238 | | | ns |
| worst setup and hold slack, fast Liberty, 5% derate | at least 0 | 79.55, 0.103 | | | ns |

The project's own rows of the same run:

| row | limit | tt | slow | fast | unit |
|---|---|---|---|---|---|
| ENC with the corner at 85 C | at most 400 | 372 | 385 | 366 | e rms |
| time constant after calibration | 4.75 to 5.25 | 5.034 | 5.023 | 4.958 | us |
| the same over 5 mismatch samples at tt | 4.75 to 5.25 | 5.064 to 5.073 | | | us |
| residual at forced codes 24, 6 and 21 (tt) | at most 1 | 0.344 | | | % of peak |
| ENC goal (stretch, gates nothing) | at most 380 | 333 | 313 | 366 | e rms |
| open-loop gain at rest, Rf as load | at least 70 | 77.4 | 78.8 | 75.3 | dB |
| vdd pin to `out` at 1 kHz | at most -40 | -46.7 | -46.6 | -44.9 | dB |
| vdd pin to `out` at 100 kHz | at most -40 | -55.6 | -62.3 | -49.1 | dB |
| vdd pin to `out` at 1 MHz | at most -40 | -45.4 | -44.8 | -45.2 | dB |
| the same with vdd at 3.0 V | at most -40 | -44.7 | -44.8 | -44.2 | dB |
| the same at fast, 3.6 V and 3.0 V, 1 dB inside (stretch) | at most -41 | | | -45.2, -44.2 | dB |
| 50 mV vdd step through the 1 us CR-RC chain | at most 50 | 5.6 | 5.5 | 11.4 | e per mV |
| residual at 20 pF, window from 1 us after the peak | at most 1 | 0.069 | 0.083 | 0.007 | % of peak |
| settling after enable from a long power-down | at most 50 | 15.1 | 16.7 | 3.2 | us |
| distance of `out` from its baseline after `ready` | at most 2 | 0.077 | 0.078 | 0.015 | mV |
| the same over 5 mismatch samples at tt | at most 2 | 0.079 | | | mV |
| start-up over 5 mismatch samples at tt | at most 10 | 3.2 | | | us |
| settling over 5 mismatch samples at tt | at most 50 | 4.2 | | | us |
| model's charge gain | 1.6 to 2.4 | 1.883 | 1.698 | 2.102 | mV/fC |
| every rhigh body on `vret` against the closed-form line, code 0 | at most 0.5 | 0.035 | 0.033 | 0.049 | % of peak |

The corners are tt (3.3 V, 27 C), slow (ss, rhigh and MIM at wcs, 3.0 V,
-20 C, vddd 1.08 V) and fast (ff, bcs, 3.6 V, 85 C, vddd 1.32 V). The
power-down row runs at 85 C and 3.6 V with each process corner in its column,
and sums the currents into vdd, vddd, vref and vret. A mismatch row gives its
worst sample. The logic rows run once, and the flow times its own slow and
fast corners.

The same run plants seven faults and catches each one:

| fault | row that fails | figure |
|---|---|---|
| start-up device left open in the bias | startup | 38 us at every corner |
| follower's n-well on `vdd` | gain | 1.21 to 1.57 mV/fC |
| the same fault, seen by the model | model's charge gain (own row) | 1.20 to 1.56 mV/fC |
| well straps tied to the `vret` end of the divider | distributed line | 0.03 to 0.05 % |
| largest trim section's divider switch on the least significant bit | residual at forced codes | 5.27 % at code 24 |
| sequencer releases the reset one cycle after enable | sequencer testbench | 397 failed checks |
| sequencer's output register without a reset | reset test | 720 unknown samples |

`signoff run signoff/fbnet.toml` catches the well-strap fault on the residual
too (see below).

The trim brought ENC at the fast corner from 415 to 377 e rms with the
amplifier as schematics, because the calibrated line there is 11.2 Mohm
instead of 6.6 Mohm (`doc/notes/enc-fast-corner.md`); with the amplifier
drawn it is 366 e rms. ENC is worst at slow process hot, where the
calibrated line is shortest: 385 e rms at 85 C and 3.0 V, the highest over
every crossing of the supply and temperature ranges with each process
corner (see the datasheet's Crossings).

Three figures outside the sign-off are not met. With the kit's n-well
junction model on each well, which the kit's extraction deck leaves out, the
residual on the schematic reaches 1.56 % at fast against the 1 % limit
(`make wells`); it stands in `signoff/pending` as `well_junction_residual`
(`doc/notes/well-junction-residual.md`). Two capacitance budgets of the
drawn blocks are missed by what the kit's Magic deck adds (see Amplifier
layout). The datasheet
(`doc/datasheet.md`) has the other printed figures, the calibration and its
procedure, the saturation margins, the supply rejection, the model's
parameters, the distributed-line comparison, the sequencer, the crossings
and the plots.

## Feedback network layout

The feedback network is drawn by `layout/fbnet.tcl` from the kit's own Magic
device generators. Thirteen n-wells stand in a row: the trim sections of 32,
16, 8, 4 and 2 rhigh pieces next to `in`, then the eight fixed segments of
four pieces. Each well has an n-tap strip down its middle. The 94 divider
units lie below, each under its own piece, with a dummy at each end, so the
mid-point node of every well is tapped straight up to its strip. The trim
wells reach further up and down to hold their switches: above the pieces a
series switch at each end of the section with the line switch over them,
below the pieces the tie switch and the divider switch. Each trim line runs
down on Metal4 at the right of its well, and its complement at the left, to
pins at the bottom edge. Cf sits above the left end of the row, its top
plate dropping onto `in` above the first piece, and `vo` returns to the
bottom plate on Metal5. A substrate ring (`vss`) surrounds the cell.

![fbnet layout](doc/plots/fbnet_layout.png)

The picture shows the n-wells (light green), the resistor bodies (red), the
n-tap strips and the ring (dark green), Metal1 (blue), Metal2 (cyan), Metal3
(pink), Metal4 (magenta), Metal5 and TopMetal1 (yellow and orange) and Cf (purple).

`signoff run signoff/fbnet.toml` checks the drawn network alone and simulates
the pulse testbench with it extracted and the other blocks as schematics. The
testbench picks the trim code at each corner (10 at tt, 1 at slow, 28 at
fast). The run of 2026-12-24 ends `SIGNOFF PASS`.

| check | result | tt | slow | fast |
|---|---|---|---|---|
| DRC, kit deck | no violation | | | |
| LVS | 214 devices and 15 ports match | | | |
| residual of the one-exponential fit (at most 1%) | pass | 0.096% | 0.030% | 0.030% |
| residual with the well straps on `vret` (planted fault) | caught, 1.1 to 10.8% over the corners | | | |

The cell is 169.7 by 130.9 um (22211 um2), with 1124 fF of extracted wiring.

| well | size | area | perimeter |
|---|---|---|---|
| ws4 | 35.40 by 83.30 um | 2948.82 um2 | 237.40 um |
| ws3 | 19.40 by 83.30 um | 1616.02 um2 | 205.40 um |
| ws2 | 11.40 by 83.30 um | 949.62 um2 | 189.40 um |
| ws1 | 8.50 by 83.30 um | 708.05 um2 | 183.60 um |
| ws0 | 7.50 by 83.30 um | 624.75 um2 | 181.60 um |
| w1 to w8 | 7.40 by 62.10 um | 459.54 um2 | 139.00 um |

The kit's Magic deck extracts no n-well junction capacitance, so the residual
above leaves the well junctions out.

## Amplifier layout

The core, the buffer and the reset switch are drawn by `layout/core.tcl`,
`layout/buffer.tcl` and `layout/rstsw.tcl` on the kit's own device
generators, each track where the floorplan puts it; the four scripts share
the kit's GDS repairs in `layout/repairs.tcl`. In the core, the input pair
stands in two rows, A B B A over B A A B, in one n-well on `cs`, with the
`in` and vref tracks on Metal3 between vss shields over a vss Metal2 sheet;
the vbp track runs over a vdd sheet; C1's Metal5 plate is on vss and C2's on
vdd. The datasheet's section The drawn amplifier gives the floorplans, the
pictures and the capacitance budgets.

![core layout](doc/plots/core_layout.png)

Each block has a configuration of its own, with the block as its only cell,
so the other leaves stay schematics there. The core's run below is of
2026-12-25, the buffer's and the reset switch's of 2026-12-24, and each ends
`SIGNOFF PASS`.

| block | size | area | configuration | row at tt, slow and fast | figures |
|---|---|---|---|---|---|
| core | 178.3 by 189.2 um | 33731 um2 | `signoff/core.toml` | psrr_1m, at most -40 dB | -45.5, -45.1, -45.2 dB |
| buffer | 30.1 by 32.0 um | 980 um2 | `signoff/buffer.toml` | gain, 1.6 to 2.4 mV/fC | 1.896, 1.707, 2.118 mV/fC |
| rstsw | 204.7 by 91.4 um | 18727 um2 | `signoff/rstsw.toml` | psrr_1m, at most -40 dB | -44.2, -45.1, -42.3 dB |

The core's planted fault runs vbp along both sides of the `in` track in
place of its vss shields, 95 um beside `in` at minimum spacing with no vdd
sheet under it; psrr_1m then reads -29.8 dB at fast, and the run catches it.
The buffer's run plants the follower's n-well on `vdd`, in the schematic and
the drawing alike, and its gain falls to 1.21 to 1.57 mV/fC. The reset
switch's run plants no fault.

Two of the plan's capacitance budgets are missed, both by capacitance that
the kit's Magic deck adds to gate areas and MIM top plates: 100.8 fF on
`vo` against 100 fF, and 8.24 fF from vbp to vss against 5 fF (`make
budget`). They stand in `signoff/pending` with the drawings tried.

## Sequencer flow

`scripts/flow.tcl` runs the kit's stock OpenROAD flow scripts (platform
ihp-sg13g2) on the sequencer with `flow/config.mk` and `flow/constraint.sdc`:
a 10 MHz clock, repair at the slow and fast Liberty of the kit's standard
cells, and a 5% derate. It loads `pd` and `rst` with the input capacitance of
one level shifter, which it simulates first (3.75 fF at tt), and times the
routed design with its extracted parasitics at each corner, with that
corner's Liberty alone. In the sign-off run the flow and its timing took 70 s
on 2 cores. The die is 140 by 140 um, because the kit's power ring needs a
core of 100 um. `make flow` runs the same script by hand into `build/flow`,
with the kit's typical models and the level shifter's schematic. The
datasheet gives the figures.

## Ports

| port | direction | level | description |
|---|---|---|---|
| vdd | supply | 3.3 V (3.0 to 3.6 V) | analog supply |
| vddd | supply | 1.2 V (1.08 to 1.32 V) | logic supply of the level-shifter inputs |
| vss | ground | 0 V | substrate and ground |
| in | input | rests at vref | detector input, takes positive charge |
| vref | input | 1.80 V | amplifier reference, draws no DC current |
| vret | input | 1.80 V | divider return, on its own track from the same reference |
| out | output | rests near 2.45 V | buffer output, falls by about 1.9 mV/fC |
| pd | input | 1.2 V logic | high powers the macro down |
| rst | input | 1.2 V logic | high closes the reset switch |
| tau[4:0] | input | 1.2 V logic, static | time-constant code, one step 1/16 of the line at code 0; 10 gives 5 us at tt |

## Using the project

You need the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45
with its OSDI models, xschem, Icarus Verilog, Magic, Netgen and KLayout (for
the layout and its checks), OpenROAD, Yosys and the OpenROAD flow scripts
under `$FLOW_HOME` (default `/opt/orfs/flow`, for the sequencer's flow),
tclsh 8.6 with tcllib, and ImageMagick for the plots. The checks are made by the sign-off command `signoff`, which this
project needs and does not contain. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is on the list in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | netlists the schematics, draws the four drawn blocks, compiles the sequencer, runs every testbench at tt and prints its figures |
| `make test` | runs the unit tests of the measurement scripts and builds the netlists, the sequencer and the layouts; CI calls it |
| `make layout` | draws the feedback network, the core, the buffer and the reset switch into `build/layout/BLOCK.gds` and prints their areas |
| `make layout-plot` | renders each layout into `doc/plots/BLOCK_layout.png` with ImageMagick |
| `make plots` | redraws `doc/plots/*.png` from the last sign-off run |
| `signoff run signoff/mitwell.toml` | every testbench at every corner, the mismatch samples, the model, the distributed-line comparison, the sequencer's testbench and flow, and the seven planted faults |
| `signoff run signoff/fbnet.toml` | DRC, LVS and extraction of the drawn feedback network, its residual row at every corner and its planted fault |
| `signoff run signoff/core.toml` | DRC, LVS and extraction of the drawn core, psrr_1m at every corner with the core extracted, and its planted fault |
| `signoff run signoff/buffer.toml` | DRC, LVS and extraction of the drawn buffer, and the gain row at every corner with the buffer extracted |
| `signoff run signoff/rstsw.toml` | DRC, LVS and extraction of the drawn reset switch, and psrr_1m at every corner with it extracted |
| `.ci/run` | installs what is missing, then `make test` and the five sign-off runs, the four drawn blocks' one after another beside the macro's |
| `make -j4 crossings` | runs the testbenches once at the four crossing corners of `records/mitwell-records.toml`, outside CI |
| `make wells` | runs the pulse testbench on the schematic with and without the kit's n-well junction on each well |
| `make tau-codes` | measures the decay at every trim code at tt, slow and fast, and plots it into `doc/plots/tau_codes.png` |
| `make tau-sweep` | runs the calibrated pulse testbench from -20 to 85 C at slow and fast |
| `make margins` | prints the saturation margin of every core device and bias replica at tt, slow and fast, on the schematic |
| `make budget` | extracts the four drawn blocks and prints the capacitance budgets on `in`, the fold nodes, `vo` and vbp beside their limits |
| `make noise-blocks` | breaks the ENC down by block at tt, slow and fast, on the schematic |
| `make enc-cdet` | runs the noise testbench at 0, 2, 5, 10 and 20 pF at tt, slow and fast, with the drawn blocks extracted |
| `make tolerance` | runs the pulse and linearity testbenches at tt and fast with the simulator's tolerances tightened tenfold |
| `make flow` | runs the sequencer's OpenROAD flow into `build/flow` and prints its route and slack figures |

`signoff run signoff/mitwell.toml` took 31.3 minutes on 8 cores
(2026-12-25), with the four block configurations running one after another
beside it, of which the faults took 6.6 minutes; the whole of `.ci/run`
took 31.9 minutes. That is more than the 30 minutes that CI aims at. The
same sources but for the core's substrate strip took 48.9 minutes on
2026-12-24, and the previous release's record gives 19.4 minutes for its
own, although on this machine a testbench of that release runs about as
long as this one's (the linearity testbench at tt, alone: 456 s against
477 s), so the time varies with the machine by more than with the sources.
`signoff/fbnet.toml`, `signoff/core.toml`, `signoff/buffer.toml` and
`signoff/rstsw.toml` took 2 to 5 minutes each.

## Layout of the project

| path | contents |
|---|---|
| `xschem/` | leaf schematics: bias, core, fbnet, buffer, rstsw, lshift |
| `layout/` | Magic scripts of the feedback network, the core, the buffer and the reset switch, their shared GDS repairs, and the script that renders them |
| `spice/mitwell.spice` | the macro above the leaves, with the estimated loads of the tracks between blocks |
| `rtl/` | wake-up sequencer and the real-number model |
| `flow/` | configuration, constraints and hooks of the sequencer's OpenROAD flow |
| `benches/` | ngspice testbenches, the model's block decks, the sequencer's d_cosim wrapper and its SystemVerilog testbenches |
| `scripts/` | Tcl measurements (fit, linearity, ENC, settling, start-up), the model, distributed-line, logic and flow benches, and the plot script |
| `tests/` | unit tests of the measurements, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations, the locked limits and the open items |
| `records/` | the configuration of the runs recorded outside CI (crossings, well load, operating point) |
| `doc/` | datasheet, design review, design notes and plots |
