# Reference start stalled on its filter capacitor

After the 5.4 pF filter was put behind 312 kohm on vbp, the reference did not
start after power-down at the slow corner. The wake testbench showed the output
resting at vret, and the first settle measure reported it as settled.

Cause: the start-up circuit senses the unfiltered vbp. The kick pulled it down,
the sense node tripped, and the kick stopped while the filter capacitor was
still near vdd. The capacitor then pulled vbp back up through the resistor and
the loop fell back to zero current. A bleed on the sense node restarted the
kick but left the sense node at mid-rail, and sensing the filtered node kept the
kick on for 10 us at the slow corner.

Fix: a PMOS across the filter resistor (MS8) shorts the filter until the loop
runs, and the settle measure takes an output that never leaves its power-down
level as not woken. MS8 was first gated by the sense node and opened with the
kick. It now has a hold of its own, described in `startup-filter-tail.md`, and
the reference is within 2 % after 3.2 us (tt), 3.9 us (slow) and 2.5 us
(fast).
