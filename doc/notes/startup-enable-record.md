# Start-up record that held one value

The start-up testbench's second record, the enable with the supply up, read
within 2 % at once at every corner, so the row was set by the supply ramp
alone.

Cause: `reset` reloads the circuit together with its save list. The second
transient saved every node voltage but not the probe, and `let` then read the
device's present value, one number, which `wrdata` wrote against every time
point.

Fix: the probe is saved again after the reset. With the first-cut bias the
enable record then took 0.6 us (tt), 3.7 us (slow) and 5.0 us (fast), so the
fast corner had been read as 3.1 us when it was 5.0 us.
