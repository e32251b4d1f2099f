# Model bench decks that printed nothing

The first runs of the model bench stopped in the core deck with "indexing a
scalar", and the macro's pulse record was missing from the run folder.

Cause: two traps of ngspice. `ac lin 2 10k 1meg` ran a single point, so the
vectors that the deck indexed at [0] and [1] were scalars. And the decks ran
with the project's root as the working folder, so `wrdata pulse.dat` wrote
into the root instead of the run folder.

Fix: the core deck sweeps `ac dec 1 10k 1meg` and takes points 0 (10 kHz) and
2 (1 MHz), and `blocks::spice` runs every deck from the run folder. The first
working run also read gm with the wrong sign (-1.13 mS), which the range check
on gm refused. gm is the current that the core pulls out of the held `vo`,
and the deck now takes it with that sign.
