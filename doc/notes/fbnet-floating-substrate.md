# Feedback network with a floating substrate

The first fbnet netlist tied the bodies of the divider's rppd units to a net
named vss that was not a port. The operating point then failed its gmin steps
and settled with `in` at 0.95 V and `vo` at the supply, and a DC check of the
network alone showed 127 nA through Rf where 20 nA was expected.

Cause: the substrate of the divider floated inside the subcircuit.

Fix: fbnet has a vss port, and the macro ties it to the substrate.
