# Loop gain from the combined injections

The first loop testbench combined the voltage and current injections with the
current ratio inverted, and found no crossover at all (loop gain near
-75 dB at 10 kHz).

Cause: the current ratio must be the current into the core output over the
current into the load, so that it grows without bound as the core's output
impedance falls to zero, where the voltage injection alone is exact.

Fix: corrected ratio. The margin at 0 pF now agrees with a voltage-only
injection run of the prototype (about 75 degrees).
