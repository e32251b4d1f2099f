# Floating resistor bodies in the extracted network

The extracted feedback network (`signoff extract signoff/fbnet.toml fbnet`)
carries 50 nodes that no device terminal touches: one beside each of the 32
rhigh pieces (named after the lower corner of the piece, for example
`net_11_45_n48_2`, about 8 to 10 fF to its own well and 2.4 fF to each
neighbouring piece) and one beside each of the 18 rppd units of the divider
(about 5 fF to the substrate). signoff ties each of them to ground through
1e15 ohm.

Cause: they are the resistor bodies. The kit's Magic extraction deck gives
the rhigh and rppd body layers (`xres`, `pres`) a resistance class and
parasitic capacitance of their own, while the devices (`rsubcircuit rhigh`,
`rppd`) take their terminals on the poly at each end. Each body is then
extracted as a node with its area and fringe capacitance, connected to
nothing. The kit's resistor models already place the body capacitance on
their third terminal, so these nodes are a second, floating copy of it. The
layout script cannot remove them, because they come from the extraction
deck and not from anything drawn.

They change no figure. The pulse testbench was run at each corner
(`signoff sim signoff/mitwell.toml pulse --corner C --samples 0`, extracted
network), and its generated deck was run again by ngspice with every
capacitor on the 50 floating nodes and their ties removed. The noise
testbench was treated the same way at fast.

| figure | corner | as extracted | bodies removed |
|---|---|---|---|
| gain (mV/fC) | tt | 1.8777 | 1.8776 |
| tau (us) | tt | 4.9569 | 4.9569 |
| residual (% of peak) | tt | 0.0626 | 0.0654 |
| gain (mV/fC) | slow | 1.7247 | 1.7247 |
| tau (us) | slow | 7.5998 | 7.5999 |
| residual (% of peak) | slow | 0.0843 | 0.0866 |
| gain (mV/fC) | fast | 2.0392 | 2.0390 |
| tau (us) | fast | 2.9057 | 2.9057 |
| residual (% of peak) | fast | 0.0406 | 0.0436 |
| ENC (e rms) | fast | 418.67 | 418.60 |

The operating point starts with dynamic gmin stepping in both versions, and
also with the schematic network (`--schematic`), so the stepping is not
caused by the floating bodies. No singular matrix was reported in these
runs.

To repeat the comparison, copy a run folder from
`build/signoff/mitwell.sim.BENCH/spec/BENCH/CORNER`, drop every `Rfloat`
line and every capacitor on a node that an `Rfloat` line names from
`cells.spice`, and rerun the deck with the `.spiceinit` that signoff writes
beside the run (`SPICE_USERINIT_DIR=build/signoff/mitwell.sim.BENCH/spice
PDK=ihp-sg13g2 ngspice -b run.sp`), then the bench's post script.
