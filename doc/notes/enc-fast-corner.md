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
follower at 200 um by 1 um, filtered bias. 443 e rms.

Attempt 2, recorded: as attempt 1 with the bias outputs filtered and the
folded branches at 12 uA. 432 e rms.

A prototype run with the tail raised from 110 uA to 165 uA gave 424 e rms at the
fast corner, which is still over the limit and takes the supply current well
past the budget of about 150 uA. The row stays in signoff/pending.
