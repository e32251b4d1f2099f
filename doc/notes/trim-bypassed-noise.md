# Noise of the bypassed trim sections

ENC at the slow corner's process and passives (ss, wcs) at 85 C and 3.0 V
read 407.1 e rms against the specification's 400 (noise testbench, the four
drawn blocks extracted, calibrated code 6). The sign-off ran the slow
process only at -20 C, where its calibrated line is longest, so the row
enc_hot now holds the enc figure at 85 C at every process corner.

Cause: a bypassed section stayed in the network. Its switch shorted its two
ends and its well sat at the divider node of the same potential, so it
carried no signal, but its own thermal noise drove its body capacitance to
the well and returned through its ends into the line. At code 6 the 32- and
16-piece sections next to `in` were bypassed. `noise_blocks` on the
schematic at slow and 85 C (total 413.5 e rms) gave 99.9 e rms from the
32-piece section, 37.8 from the 16-piece one and 29.8 from the closed bypass
switches, and the sections' 280 fF of body also sat on `in`, which raised
the input pair's and the sinks' share.

Attempts, each with `noise_blocks` at slow and 85 C on the schematic:

1. The least significant section next to `in`, so that the large bypassed
   sections collapse a quarter of the way along the line: 426.9 e rms. Their
   bodies then hang on one line node whose wells are AC grounds, and the
   noise of the active sections between that node and `in` rose from 143
   and 92 to 200 and 151 e rms. Not kept.
2. A series switch of 1 um at each end of every section, on the complement
   of its bit, so that a bypassed section leaves the line: 390.3 e rms. The
   residual at forced code 21 (tt) rose from 0.024 to 0.289 % of peak,
   because six closed switches then put about 2 fF of gate each on the
   middle of the line.
3. The same with 0.5 um series switches: 389.1 e rms, and 0.136 % at code
   21. Drawn and extracted, its operating point then failed at tt and slow
   at code 16: a section cut off at both ends had no DC path, gmin pulled
   it towards 0 V, and the rhigh model left its range.

Fix: attempt 3, with a tie switch on each section's own bit that holds a
bypassed section at its well. The tie closes the section's noise loop
through the well alone, so the line sees neither the noise nor the body.
With the series switches and the ties drawn and extracted, the noise
testbench reads 384.8 e rms at slow and 85 C and 372.1 e rms at tt and 85 C,
and 333.2 and 312.8 e rms at tt and slow (`signoff sim signoff/mitwell.toml
noise`, 2026-12-24). The datasheet gives the sign-off figures, the
breakdown and the crossings of supply and temperature.
