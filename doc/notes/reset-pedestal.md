# Reset release pedestal at the slow corner

When rst falls, the reset gate injects charge into the input, and the output
steps by about 57 mV at the slow corner. The step decays with Rf Cf, which is
7.6 us at that corner, so the output reaches the 2 mV band only about 37 us
after enable (wake testbench, slow corner, 42.5 us in all).

Cause: the gate's PMOS is four times the width of its NMOS and has about twice
the overdrive at 1.8 V, so the two channel charges do not cancel, and the full
3 V gate swing couples through the overlap capacitance.

Status: the settle row is met at every corner with 7.5 us to spare at the slow
corner. A balanced or dummy-compensated gate would widen that margin.
