# Follower flicker noise in the ENC

The first buffer used a 20 um by 0.5 um follower. Its 1/f noise dominated the
output below 1 kHz and gave 144 e rms of the 397 e rms at the typical corner,
from a prototype .noise run with ideal bias.

Cause: the buffer's noise reaches the ENC as series noise with about the
capacitance of Cf plus half the resistor's stray, and a small follower has a
large 1/f corner.

Fix: the follower is 200 um by 1 um in weak inversion. Its part fell to about
97 e rms. Most of what is left lies above the amplifier's bandwidth, where the
ideal CR-RC weighting of the input-referred noise counts it in full, so the
figure is on the safe side.
