# Buried layer under the well taps of the drawn network

The first layout of the feedback network drew the n-tap strip of each well
and the substrate ring with Magic's `ntap` and `ptap` types. The kit's DRC
deck then reported NBL.c and NBL.d between neighbouring wells.

Cause: Magic writes a buried layer (nBuLay, 32/0) under any n-well that holds
an `ntap`, and the wells of the network stand only 1.9 um apart, closer than
the buried layer's own spacing rules allow.

Fix: the strips and the ring are drawn as plain n+ and p+ diffusion with
contacts (`nsd`, `psd`), which ties the wells and the substrate the same way
without the buried layer. DRC is clean and LVS matches
(`signoff run signoff/fbnet.toml`).

Magic also writes the rppd and rhigh pieces without EXTBlock (111/0) and the
rhigh pieces without nSD (7/0). `layout/fbnet.tcl` appends both layers to the
top structure after `gds write`, with nSD equal to the merged pSD of each
well's pieces.
