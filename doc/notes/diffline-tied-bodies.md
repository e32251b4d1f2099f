# Line comparison refused the layout fault

With the planted layout fault (well straps on the `vret` end of the divider)
the distributed-line bench stopped before it printed a figure, so the fault
would not have counted as caught.

Cause: the bench rewrites the extracted netlist so that every rhigh body sits
on `vret`, and it counted the instances that the rewrite changed, failing
when that count was zero. Under the fault the extraction already has the
bodies on `vret`, so no line changed.

Fix: the rewrite counts the rhigh instances that it targets, changed or not,
and a test holds a netlist whose bodies are already on `vret`. Under the
fault the bench now prints 0.12 to 0.13 % and the row fails as it must.

## Coupling of the trimmed network's wiring

With the trimmed network drawn, the wells-on-vret run lay 0.36, 0.41 and
0.51 % of peak from the closed form at tt, slow and fast at code 31, and
0.53 % at fast at code 0, against the row's 0.5 %. The schematic at code 0
gave 0.08 %.

Cause: the extraction puts about 18 fF of wiring capacitance between the
line's inner nodes and their wells, and 5 fF to divider nodes (the links
between pieces run over the wells, and each divider unit lies under its
piece). The network's AC run counts that wiring as stray, because it holds
every well still, but the discharge with only the bodies on vret left it on
wells that the divider still drives.

Fix: the unsegmented run also moves every capacitor between a terminal of an
rhigh piece and an inner net that is no terminal of one (a well or a divider
node) onto vret, 400 capacitors in the drawn network. The run at fast and
code 0 then lies 0.10 % from the closed form. The comparison also moved to
code 0, where the switch nodes and the bypassed bodies sit at `in`.
