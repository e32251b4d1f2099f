# Bias noise in the ENC

With the beta-multiplier reference in place, the ENC at the typical corner rose
from 357 to 419 e rms (noise testbench at tt), and the part not assigned to a
core or buffer device was 231 e rms.

Cause: the noise of the reference reaches the tail and the buffer source
through vbp, and the fold nodes through vcn, where the input pair's output
conductance turns it into signal current. A test with 1 nF on each bias node
located both paths.

Fix: vbp and vcn leave the bias block through 625 kohm of rhigh and a MIM
capacitor (5.4 pF and 2.4 pF), poles near 47 kHz and 100 kHz. The gate nodes
draw no current, so the resistors cost no headroom. ENC at tt fell to
368 e rms.
