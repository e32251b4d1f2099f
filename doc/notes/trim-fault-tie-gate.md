# Trim fault and the tie switch's gate

With the series and tie switches drawn, the planted fault that drives the
most significant section's divider switch from the least significant bit
went uncaught: the row residual_codes read 0.34, 0.76 and 0.03 % at codes
21, 24 and 6 (tt), all under its 1 %, where it had read 6.0 % at code 24.

Cause: the tie switch's gate reached the trim line through the divider
switch's own via stack. The patch stops that stack on Metal3 and carries it
to the trim0 line, so it moved the tie as well. At code 24 the tie then
closed across the active 32-piece section and held its first piece at the
well, which the faulted divider held at `vret`, and the discharge no longer
showed the wells' wrong potentials.

Fix: the tie's gate reaches the trim line on Metal3 and a via stack of its
own, above the divider switch's. With the fault the residual at code 24 now
reads 5.27 % (`signoff sim signoff/mitwell.toml pulse --corner tt --at
calibrate=0 --at tau_code=24,6,21` on a patched copy, and the sign-off run
of 2026-12-24).
