# Well taps and vo loading in the drawn buffer

The first layout of the buffer tied each well with one n-tap strip at one
end of its device. The kit's DRC deck then reported LU.a twice, because the
far end of each 25 um and 20 um finger lay more than 20 um from an n-tap.

Fix: each well now has an L-shaped tap, with a second strip along the side
of its device, so no P+ diffusion is more than about 12 um from a tap. DRC is
clean and LVS matches (`signoff run signoff/buffer.toml --only drc`, then
`--only lvs`).

The kit generator's full-length Metal2 over every drain and source column
added about 5 fF from vo to those columns, and about 9 fF from out to vss.
The follower's drains are therefore joined on Metal1 below the device, and
its sources keep only a short via at the gate end.

Note that the kit's Magic deck counts poly area over an n-well, the gate
area included, as capacitance to the well. You will therefore see about
18.6 fF from vo to out in `build/extracted/buffer.spice` for the follower's
200 um² of gate. It is not wiring, and because out follows vo it loads vo
only by about 1% of that value (the follower gain is 0.99).
