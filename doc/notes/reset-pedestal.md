# Reset release pedestal

The reset gate is a transmission gate between `in` and `vo`: a PMOS of
48 um by 0.45 um (12 fingers) and an NMOS of 12 um by 0.45 um (4 fingers),
250 ohm at the slow corner (180 ohm at tt, 160 ohm at fast). A half-size dummy
of each sits on `in` with its drain and source shorted: a PMOS of 24 um
(6 fingers) driven by `rst` and an NMOS of 6 um (2 fingers) driven by `rstb`.
When the gate opens, each dummy turns on as its switch turns off and takes
back the channel charge that the switch releases into `in`. Each dummy also
carries the same overlap capacitance to `in` as its switch, with the opposite
gate swing.

| corner | out step at release, no dummies | with dummies | unit |
|---|---|---|---|
| tt | -68.3 | 2.1 | mV |
| slow | -62.9 | 0.0 | mV |
| fast | -76.9 | 3.0 | mV |

The steps are taken 0.3 us after `rst` falls, with the bias running and the
loop settled. The wake testbench now gives a settling time of 17.9 us (tt),
15.2 us (slow) and 17.0 us (fast), and once `ready` rises the output lies
within 0.07 mV of its final baseline at every corner. The output now leaves the
2 mV band for the last time within 3 us of the release at 150 cycles, with the
small pedestal at tt and fast and with a transient of about 0.1 us at slow.

## How the pedestal arose

Without dummies the output stepped down by about 63 mV at the slow corner and
decayed with Rf Cf (7.6 us there), so it reached the 2 mV band only 37 us
after enable (42.5 us in all). The gate releases about 35 fC into `in`,
mostly holes from the PMOS, because the PMOS is four times as wide as the NMOS
and has about twice the overdrive at 1.8 V, and the full gate swing couples
through its overlap capacitance.

## Sizing alone does not cancel it

Equal widths (28 um each, 250 ohm at slow) balance the two channel charges at
the slow corner only. The NMOS overdrive grows with vdd while the PMOS
overdrive is fixed by vref, so the step at `vo` was -4 mV at slow, +12 mV at
tt and +30 mV at fast. Gate edges slowed to about 100 ns left the step at the
fast corner nearly as it was (31 mV against 34 mV), because the loop in reset
mode takes back little of the charge while the gate still conducts. Dummies
driven by the same level shifter follow vdd and the process, so they hold the
step within 3 mV at all three corners.

## Cost

The dummies add 87 fF to `in` while the macro amplifies, because both are on
then (the gate's own load on `in` goes from 19 to 106 fF). ENC at the fast
corner rises from 432.3 to 434.3 e rms, most of it in the input pair's term
(202.6 to 205.4 e rms). R_on and the reset-mode margins are unchanged
(55.7 deg at 5 pF and 71.3 deg at 20 pF at fast, 59.5 and 73.0 deg at slow).
