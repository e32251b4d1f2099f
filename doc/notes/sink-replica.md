# Sink replica after the sink resize

The sinks were changed from 61 um by 8 um to 30 um by 12 um to lower their
transconductance. The bias block's replicas for vbn and for the vcp branch
still had L = 8 um, so vcp fell to 1.27 V and the PMOS mirror of the core ran
with 0.38 V less headroom than planned.

Cause: the replica devices must share the sinks' length for their currents to
scale.

Fix: the vbn replica is 1.07 um by 12 um and the vcp branch device
0.59 um by 12 um. vcp is back at 1.89 V at tt.
