# mitwell

mitwell is a charge-sensitive preamplifier hard macro on IHP SG13G2 for one
channel of a radiation-detector readout chip. A PMOS-input folded-cascode
amplifier integrates the detector charge on a 0.5 pF MIM capacitor, and a
10 Mohm rhigh resistor discharges it with a 5 us time constant. The resistor
is split into eight segments, each over its own n-well, and a divider from the
buffer output holds every well at the potential of the middle of its segment.
The stray capacitance of the resistor then carries almost no signal current,
and the discharge stays a single exponential. A PMOS source follower drives
the output. The macro powers down between acquisition windows, and a wake-up
sequencer in SystemVerilog holds the feedback capacitor in reset until the
bias has settled.

```
                 +------------- rstsw --------------+
                 +------------- Cf 0.5 pF ----------+
                 +--- Rf 8 x 1.25 Mohm, wells w1..w8 +
  in ------------+--> core (-)                       |
  vref -------------> core (+) --------- vo ---------+--> buffer --+--> out
                                                                   |
                        divider 16 x 18.75 kohm, taps -> w1..w8    |
  vret ------------------------------------------------------------+

  seq (clk, en) --> pd, rst (1.2 V) --> lshift x2 --> bias (pd), rstsw (pd, rst)
  bias --> core, buffer
```

## Results

Every figure below comes from the schematic: all six leaf blocks as
transistors, with the estimated wire loads of `spice/mitwell.spice` and no
drawn layout yet. The run is `signoff run signoff/mitwell.toml` of
2026-12-22 (`make test` and then the sign-off, as `.ci/run` calls them).

| row | limit | tt | slow | fast | unit |
|---|---|---|---|---|---|
| charge gain, 0.1 pC into 5 pF | 1.6 to 2.4 | 1.883 | 1.730 | 2.046 | mV/fC |
| discharge time constant (judged at tt) | 4.5 to 5.5 | 4.947 | 7.59 | 2.90 | us |
| residual of the one-exponential fit | at most 1 | 0.030 | 0.047 | 0.020 | % of peak |
| residual over 5 mismatch samples at tt | at most 1 | 0.034 | | | % of peak |
| linearity, 0.02 to 0.5 pC | at most 0.3 | 0.163 | 0.139 | 0.174 | % of full scale |
| ENC at 5 pF, 1 us CR-RC | at most 400 | 358 | 317 | **432, open** | e rms |
| ENC stretch (tt, gates nothing) | 300 | 358 | | | e rms |
| phase margin at 0 pF | at least 60 | 70.5 | 71.4 | 69.4 | deg |
| phase margin at 20 pF | at least 60 | 86.2 | 86.9 | 84.7 | deg |
| settling after enable, 2 mV band | at most 50 | 32.4 | 42.5 | 25.9 | us |
| power-down supply current, 85 C and 3.6 V | at most 100 | 0.57 | 0.24 | 1.73 | nA |
| active power (tt) | at most 1 | 0.548 | | | mW |
| reference start-up | at most 10 | 4.0 | 9.0 | 3.1 | us |

The corners are tt (3.3 V, 27 C), slow (ss, rhigh and MIM at wcs, 3.0 V,
-20 C, vddd 1.08 V) and fast (ff, bcs, 3.6 V, 85 C, vddd 1.32 V). The
power-down row runs at 85 C and 3.6 V with each process corner in its column.

The ENC row is missed at the fast corner, where the feedback resistor alone
gives 340 e rms. The rows of the real-number model, the distributed-line
comparison, the sequencer's own testbench and its OpenROAD flow are not built
yet. Both stand in `signoff/pending`, with the logic fault. The datasheet
(`doc/datasheet.md`) has the printed figures, the operating point and the
plots.

## Feedback network layout

The feedback network is drawn by `layout/fbnet.tcl` from the kit's own Magic
device generators. The eight n-wells stand in a row, each under its four rhigh
pieces, with an n-tap strip along its left edge. The sixteen divider units and
a dummy at each end lie below at half the well pitch, so each odd node of the
divider is tapped straight up to the strip of its well. Cf sits above the left
end of the row, its top plate dropping onto the first piece, and `vo` returns
to the bottom plate on Metal5. A substrate ring (`vss`) surrounds the cell.

![fbnet layout](doc/plots/fbnet_layout.png)

`signoff run signoff/fbnet.toml` checks the drawn network alone and simulates
the pulse testbench with it extracted and the other blocks as schematics.

| check | result | tt | slow | fast |
|---|---|---|---|---|
| DRC, kit deck | no violation | | | |
| LVS | 49 devices and 5 ports match | | | |
| residual of the one-exponential fit (at most 1%) | pass | 0.061% | 0.082% | 0.038% |
| residual with the well straps on `vret` (planted fault) | caught | 2.74% | 3.13% | 2.06% |

The cell is 75.7 by 164.9 um (12474 um2). The kit's Magic deck extracts no
n-well junction capacitance, so the drawn wells are given here for an
estimate. Every well w1 to w8 is one rectangle of 6.40 by 98.80 um, with an
area of 632.32 um2 and a perimeter of 210.40 um.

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

## Using the project

You need the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45
with its OSDI models, xschem, Icarus Verilog, tclsh 8.6 and ImageMagick for
the plots. The checks are made by the sign-off command `signoff`, which this
project needs and does not contain. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is on the list in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | netlists the schematics, compiles the sequencer, runs every testbench at tt and prints its figures |
| `make test` | runs the unit tests of the measurement scripts and builds the netlists, the sequencer and the layout; CI calls it |
| `make layout` | draws the feedback network into `build/layout/fbnet.gds` and prints its wells and area |
| `make layout-plot` | renders the layout into `doc/plots/fbnet_layout.png` with ImageMagick |
| `make plots` | redraws `doc/plots/*.png` from the last sign-off run |
| `signoff run signoff/mitwell.toml` | every testbench at every corner, the mismatch samples and the two planted faults |
| `signoff run signoff/fbnet.toml` | DRC, LVS and extraction of the drawn feedback network, its residual row at every corner and its planted fault |
| `.ci/run` | installs what is missing, then `make test` and both sign-off runs |

A whole sign-off run takes about 3 minutes on 8 cores.

## Layout of the project

| path | contents |
|---|---|
| `xschem/` | leaf schematics: bias, core, fbnet, buffer, rstsw, lshift |
| `layout/` | Magic script of the feedback network and the script that renders it |
| `spice/mitwell.spice` | the macro above the leaves, with the estimated wire loads |
| `rtl/mitwell_seq.sv` | wake-up sequencer |
| `benches/` | ngspice testbenches and the sequencer's d_cosim wrapper |
| `scripts/` | Tcl measurements (fit, linearity, ENC, settling, start-up) and the plot script |
| `tests/` | unit tests of the measurements, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `doc/` | datasheet, design review, design notes and plots |
