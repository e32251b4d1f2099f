# Start-up measure that passed a dead reference

The first start-up measure judged each record against its own final current.
With the start-up device disconnected, the reference stays off after
power-down, and that record settled at a few nA, within 2% of its own final
value, so the row would have passed.

Cause: a reference that never starts still has a final value.

Fix: every record of the startup testbench ends in the same running state, so
the measure takes the largest final current as the running current. A record
that ends away from it by more than 2% did not start, and its time is the
whole record after the event. The fault with the start-up device open now
gives 38 us against the 10 us limit.
