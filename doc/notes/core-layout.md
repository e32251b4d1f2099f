# Core layout and the extracted coupling onto in

The input pair of layout/core.tcl is drawn as units of the kit's own PMOS
generator. Magic's deck for the kit treats the gate as poly, so the Metal1 of
every source and drain strip couples onto the gate beside it (about 0.02 fF
per um of strip edge), and the gate area couples onto the n-well. With strips
contacted over their whole 25 um, C(fa, in) read 21 fF, which alone cost more
than the core's share of the weighted coupling. The pair's cells therefore keep
their contacts and Metal1 over only the 1.5 um at the bus end of each strip,
and the salicided diffusion carries the current. C(fa, in) is then 1.7 fF. The
gate area over the cs well (about 44 fF for the 500 um2 of M2) can't be moved
(pending row gate_area_capacitance).

## Fold nodes over their budget

The first drawing put the six drain buses of the pair (cs, fa, fb above and
below the rows) at a 1.6 um pitch, each running from the pair's first strip,
and tied the fold buses across the whole sink row. The extraction gave 60.1 fF
on fa and 61.8 fF on fb, against 50 fF each.

Fix: the pair's buses are at a 2.4 um pitch, each starts at the first drain of
its own units, and each fold bus spans only the sinks and cascodes that it
joins. fa is now 45.0 fF and fb 47.8 fF (`make budget`).

## vbp and vo to vss, and the MIM top plate

The deck gives the top plate of every MIM a capacitance to the substrate that
no Metal5 plate under it removes. A lone 98 x 50 um unit of the kit's
generator, extracted flat and hierarchically with its Metal5 plate reaching
0, 3 and 9 um past the top plate (the deck's side halo is 8 um), read
10.53 fF from the top plate to the substrate each time. Physically the
bottom plate screens the top plate's area; only its edge sees the substrate.

For C2 that capacitance lands on vbp. A vdd n-well under C2, reaching 9 um
past it, moves part of it onto vdd. Three drawings of C2 were extracted:

| C2 drawn as | vbp to vss |
|---|---|
| six 30 x 27.2 um units | 8.0 fF |
| one 98 x 50 um unit | 7.58 fF |
| one unit, Metal5 plate 9 um past the top plate (lone cell) | unchanged from 3 um |

The budget of 5 fF stays missed (pending row budget:vbp_to_vss). 7.6 fF
against C2's 7.3 pF moves vbp's ripple by 0.1 %.

For C1 the same capacitance lands on vo. Four 30 um units gave 42.5 fF of
wiring on vo in the core; one 60 x 60 um unit, the schematic's own size,
gives 36.0 fF, and C3 is likewise drawn as one 50 x 50 um unit. Moving the
fold buses 0.4 um apart took vo only to 35.7 fF and broke DRC, so it was not
kept.

## Substrate ties under the sinks

IHP's latch-up rule LU.b allows no part of an N+ active area outside an
n-well more than 20 um from a substrate tie. The sink row is 81 um long,
so taps at its two ends alone leave four stretches of its middle, from
x = 23.5 to 67.1 um, beyond reach. The kit's KLayout deck flags only an
N+ area that no tie sized by 20 um touches at all, so it passes that row.

Fix: a 1 um substrate strip runs under the whole row, 2 um below the sinks
and below their gate bars, joined to both end taps in diffusion and Metal1.
Every part of the sinks is now within 16 um of a tie, and no unit moved.
The strip's contact first ran into the end taps' contacts, and Magic cut
the merged area into contacts closer than Cnt.b allows (and Metal1 notches,
M1.b); the strip's contact now stops 0.7 um short of theirs and its Metal1
bridges the gap.
The extraction changes by 0.22 fF more from vbn to vss and 0.02 fF more
from vcn to vss (`signoff extract signoff/core.toml core` before and
after), beside C3's 5 pF on vbn.
