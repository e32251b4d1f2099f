# Supply rejection of the reset gate

The reset gate's PMOS switch XM1 and its PMOS dummy XM5 have their n-wells on a
filtered rail, `vdd_quiet`, and the rst level shifter (`xrstshift`) runs from
the same rail. While the gate is open, `rstb` therefore sits at the quiet rail,
and so do the gates of XM1 and of the NMOS dummy XM6. The level shifter cell is
unchanged, and the pd shifter still runs from `vdd`, so the power-down clamps
keep their drive.

| device | size | purpose |
|---|---|---|
| R1 to R16 | rhigh, 16 pieces of 0.5 by 192.8 um, 10 Mohm, bodies on `vss` | filter from `vdd` |
| C1, C2 | cap_cmim, 58 by 58 um each, 10 pF together | filter capacitor |
| XM7 | hv PMOS, 10 by 0.45 um, 2 fingers | bypass from `vdd`, on while rst is asserted |
| R17 to R24 | rhigh, 8 pieces of 0.5 by 192.8 um, 5 Mohm, bodies on `vss` | delay from `rstb` to the bypass gate |

The filter's time constant is about 100 us at tt. With the kit's resistor and
MIM corners and rhigh's temperature coefficient it falls to about 59 us at the
fast corner and rises to about 150 us at the slow corner. The resistor bodies
are on the substrate, because a body on `vdd` would carry the step past the
filter through the body capacitance. The rail carries only leakage while the
gate is open, so the 10 Mohm costs no headroom.

The bypass shorts the filter while rst is asserted, so the rail follows `vdd`
through a supply ramp with en high and through power-down. At power-up the
shifter has no supply yet, `rstb` stays low and the bypass is on. In the slow
corner's supply ramp of the startup testbench (hand run of its deck with the
rail saved, schematic) the rail is at 2.67 V when the ramp ends at 3 us and
within 0.1 mV of `vdd` at 4 us.

## Results

Figures from `signoff sim signoff/mitwell.toml psrr --corner CORNER`, with the
feedback network extracted and the other blocks as schematics. The landed
design is the one in which the wells and the shifter were on `vdd`.

| corner | design | vdd to out, 1 kHz | 100 kHz | 1 MHz | supply step |
|---|---|---|---|---|---|
| tt | landed | -43.95 dB | -20.10 dB | -20.28 dB | 320.8 e/mV |
| slow | landed | -42.78 dB | -20.69 dB | -21.32 dB | 322.2 e/mV |
| fast | landed | -43.76 dB | -19.94 dB | -19.29 dB | 317.2 e/mV |
| tt | quiet rail | -46.54 dB | -41.99 dB | -39.95 dB | 25.2 e/mV |
| slow | quiet rail | -47.22 dB | -42.91 dB | -41.39 dB | 23.8 e/mV |
| fast | quiet rail | -44.72 dB | -41.21 dB | -37.71 dB | 27.7 e/mV |
| tt | quiet rail, vbp shield, repaired core | -46.17 dB | -46.54 dB | -44.29 dB | 16.4 e/mV |
| slow | quiet rail, vbp shield, repaired core | -46.71 dB | -49.09 dB | -45.19 dB | 13.0 e/mV |
| fast | quiet rail, vbp shield, repaired core | -44.75 dB | -43.48 dB | -42.38 dB | 22.3 e/mV |

The limits are -40 dB at each frequency and 50 e/mV for the step, at every
corner. With the quiet rail alone the fast corner missed at 1 MHz by 2.3 dB
and tt by 0.05 dB. The last three rows, from the sign-off run named in the
README, meet every limit (see The tail followed the supply). A hand
run of the tt deck at reltol 1e-5 with a 1 ns step moved the step figure by
0.14% and the transfer by less than 0.001 dB.

The release pedestal below is the step of `out` 0.3 us after rst falls, read
from the wake testbench's record (`signoff sim signoff/mitwell.toml wake
--corner CORNER --samples 0`, schematic blocks, extracted network).

| corner | pedestal, landed | pedestal, quiet rail | settle, quiet rail | ready error, quiet rail |
|---|---|---|---|---|
| tt | 2.02 mV | 1.53 mV | 15.2 us | 0.012 mV |
| slow | -0.11 mV | -0.31 mV | 15.1 us | 0.015 mV |
| fast | 2.93 mV | 2.23 mV | 16.6 us | 0.010 mV |

Over five mismatch samples at tt (`--samples 5`) settle is 15.2 to 16.8 us,
the ready error 0.0118 to 0.0122 mV and the pedestal 1.03 to 1.95 mV.

## The rail drooped at the release

In the first cut the bypass was a 2 um PMOS gated by `rstb` itself. At the
release the shifter charges the switch gates from the rail within a few ns,
faster than the bypass can refill it, so the rail fell by 43 mV and recovered
with the filter's 100 us. The tt pedestal rose to 5.4 mV and settle to
20.3 us. A 1.5 pF capacitor on the bypass gate, meant to hold the bypass on,
made the droop 124 mV, because that capacitor is itself charged from `rstb`,
and so from the rail, once the bypass is off.

Fix: the bypass gate follows `rstb` through 5 Mohm of rhigh with no capacitor
of its own. The line's body capacitance and the gate hold the bypass on for
about 0.5 us, while the wider bypass refills the rail from `vdd`. The rail
now ends about 5 mV low, the charge of the line's last few hundred mV, and
that recovers through the filter slowly enough to leave 0.01 to 0.015 mV at
ready.

## What the quiet rail left

Tying `vdd_quiet` to an ideal 3.3 V source in a hand run of the tt deck gave
24.2 e/mV for the step and -45.17, -41.42 and -39.93 dB at 1 kHz, 100 kHz and
1 MHz, so the rest no longer passes through the reset gate. In that
residual `in` stays still (vdd to `in` at -82 dB at 100 kHz at tt) while `vo`
moves at -37 dB. At the slow corner
`vbn` moves by 2.6% of the supply step at 100 kHz, and `vbp` follows `vdd`
by only 84% at 1 MHz, so the sinks' and the tail's currents move with the
supply. Both nodes belong to the bias and the core, whose supply rejection
sets the 1 MHz row and the step figure there. The goal of 10 e/mV is not met.

## The tail followed the supply

After the sinks were repaired and the bias filters enlarged, the fast corner
read -38.5 dB at 100 kHz and -36.8 dB at 1 MHz, against -40 dB, with `in`
still quiet and `vo` moving, as from a current injected into `in`. Hand runs
of the fast deck with one bias node at a time made ideal showed the path: an
ideal vbp (held exactly at its DC drop below vdd) gave -55.7, -49.6 and
-51.3 dB, while ideal vbn, vcn or vcp each moved the figures by under 2 dB.
vdd ripple across the tail's gate (-38.8 dB of vdd) moved the common source
of the input pair, and its 500 um2 of gate area coupled that into `in`.

Cause: vbp is held to vdd at high frequency only by its decoupling, and the
60 fF estimated track load to vss and the tail's gate-drain overlap divide it
down.

Fix: the core's vbp decoupling grew from 50 to 70 um square (3.75 to
7.35 pF), and the vbp track is to run over a vdd shield, so its estimated
load in `spice/mitwell.spice` now goes to vdd. The fast corner then reads
-44.7, -43.5 and -42.4 dB and 22 e per mV (`signoff sim
signoff/mitwell.toml psrr --corner fast`, extracted network). The shield is
a rule for the layout of the macro.
