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
