# Loop testbench on a transient operating point

With the feedback network extracted, the loop testbench at the slow corner
printed an open-loop gain of -64 dB at `vo` = 0.65 V, where the schematic had
given 68 dB. The phase margins were unchanged.

Cause: the extracted network adds a floating node on each resistor body. The
operating point then failed its gmin and source stepping, and ngspice's
transient fallback left the amplifier off its rest point, so the DC sweep that
finds the detector current for 0.65 V found none.

Fix: the loop testbench sets nodesets on `in` and `vo` at 1.8 V, as the pulse
and linearity testbenches do. The operating point converges by gmin stepping
alone, and the open-loop gain at the slow corner is 68.4 dB again.
