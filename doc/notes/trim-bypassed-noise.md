# Noise of the bypassed trim sections

With the trim in place, ENC reads 366, 346 and 377 e rms at tt, slow and
fast in the sign-off run named in the README (noise testbench, extracted
network), against 340 and 296 e rms at tt and slow for the untrimmed 10 Mohm
line. The feedback network's share at tt rose from 259 to 288 e rms although
the line in use is as long. The schematic runs that first showed it read
363, 343 and 374 e rms.

Cause: a bypassed section still stands in the network. Its switch shorts
its two ends, and its well sits at the divider node of the same potential,
so it carries no signal. Its own thermal noise, though, drives its body
capacitance to the well, and the noise current returns through its ends
into the line. That is the square-root-of-f noise of a shorted RC line, and
it is largest for a long section next to `in`. The calibrated code at tt
(10) bypasses the 32-piece section at `in` (6.2 Mohm, about 190 fF), and the
code at slow (1) bypasses the four largest sections. At fast the calibrated
code (28) bypasses only the two smallest sections, whose RC of about 40 ns
puts their noise above the shaper's band, so the fast corner gains the full
benefit of the longer line.

No fix is built. Every corner stays under the specification's 400 e rms,
and the fast corner, which set the limit, improves from 415 to 377 e rms
(extracted network).
Tying a bypassed section's well to its own line node would keep the noise
inside the section, but the wells rest about 0.65 V above the line on the
divider, so such a tie would need the divider's tap opened as well.
