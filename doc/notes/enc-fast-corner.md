# ENC at the fast corner

ENC at 5 pF with 1 us CR-RC shaping is 432 e rms at the fast corner, against
the specification's 400 e rms. It is 358 e rms at tt and 317 e rms at the slow
corner (noise testbench in `signoff run`, schematic).

Cause: the feedback resistor alone gives 340 e rms at the fast corner, because
rhigh is at its low-resistance corner and hot, and its square-root-of-f rise
from the stray capacitance is not removed by the driven wells. That leaves
211 e rms for everything else, where the input pair gives 203 e rms, the bias
132 e rms and the follower 110 e rms.

Attempt 1, recorded: pair at 1000 um by 0.5 um, sinks at 30 um by 12 um,
follower at 200 um by 1 um, bias outputs behind 625 kohm filters. 443 e rms.

Attempt 2, recorded: filters at 312 kohm, folded branches at 12 uA (the design
now in the schematics). 432 e rms.

Attempt 3, recorded: the netlist of attempt 2 with the tail doubled to 220 uA
and the sinks widened to match, run outside the sign-off on the fast corner's noise deck.
411 e rms, with the pair at 164 e rms and the bias at 122 e rms. The supply
current would then be about 280 uA at tt (0.92 mW), far past the budget of
about 150 uA and close to the 1 mW row, and the row is still missed.

The three attempts and the budget show the row out of reach at the fast
corner while the resistor alone takes 340 e rms. It stays printed as unmet in
signoff/pending with its best figure, 432 e rms within the current budget.

The three attempts used the input-referred weighting, which counted the
follower's noise above the amplifier's bandwidth in full. With ENC taken
through the shaped chain (`enc-chain.md`) and the feedback network extracted,
the row reads 343, 298 and 419 e rms at tt, slow and fast in the sign-off run
named in the README, and 420 and 421 e rms at the two hot crossings. The
feedback network alone is still 340 e rms at the fast corner, so the
conclusion stands and the best figure is now 419 e rms.

After the sinks were brought into saturation and the bias filters enlarged
(`core-sink-margins.md`) and the vbp decoupling grown for the supply
rejection, the sign-off run named in the README reads 340, 296 and 415 e rms
at tt, slow and fast. The sinks rose from 79 to 102 e rms at fast and the
bias terms fell (vbp 81 to 56, vcn 49 to 27, vbn 43 to 16 e rms). The
feedback network is still 340 e rms there, so the conclusion stands and the
best figure is now 415 e rms.

With the 5-bit trim of the feedback line the row is met. The calibrated code
at fast (28) uses 11.2 Mohm of line instead of 6.6 Mohm, the network's share
falls from 340 to 294 e rms, and the sign-off run named in the README reads
366, 346 and 377 e rms at tt, slow and fast. The row left
`signoff/pending`.
