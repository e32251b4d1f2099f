# Saturation margins of the core (finding R28)

The sinks M4 and M5 (33 um by 12 um) sat 87 mV into triode at rest at the
fast corner (V_DS 0.558 V, V_dsat 0.645 V). They had 25 mV at tt. The vcn
generator's long device MN5 had 22 mV at fast and the vcp generator's MP6
20 mV at slow, and the PMOS mirror had 39 mV at slow. The open-loop gain at
rest was 69 dB at fast, and 43 dB with vo held at 0.65 V.

Cause: the tail is PTAT, so the sinks carry 88 uA at fast against 67 uA at
tt, and their overdrive rises with it. The vcn generator held the fold node
near 0.56 V at every corner (MN6 flattened it over temperature), so the
sinks' rising V_dsat ran into a fixed V_DS.

Fix, every margin at rest now at least 56 mV at tt, slow and fast
(`make margins`):

- Sinks M4 and M5 at 56 um by 7 um (392 um2): V_dsat 0.343, 0.294 and
  0.411 V at tt, slow and fast. The replicas that share their length follow:
  MN3 (vbn) 1.77 um by 7 um, MN7 (vcp branch) 0.84 um by 7 um.
- The vcn generator tracks the sinks' V_dsat. MN6 is now a sink replica
  (1.38 um by 7 um, gate on vbn) under the foot node, and MN5 a wide source
  follower (80 um by 1 um, weak inversion) from vbn onto the foot. The foot
  sits a weak-inversion V_GS below vbn = V_t + V_ov, so it moves with the
  sinks' overdrive, and MN4 (2.86 um by 1 um, at the cascodes' current
  density) lifts it to vcn. The fold node then sits 69, 56 and 88 mV above
  the sinks' V_dsat at tt, slow and fast, and MN6, which has the sinks'
  current density and drain voltage, has the same margin.
- Folded cascodes M6 and M7 at 40 um by 1 um, so M6 keeps 45 mV with vo held
  at 0.69 V at fast. The linearity bench's 0.5 pC point at fast reaches
  0.76 V with vo - fa = 0.27 V.
- vcp lower: MP5 at 40 um (weak inversion) and MP6 at 10 um long. The mirror
  has 69 mV at slow and MP6 73 mV. The mirror is 16 um by 4 um for less gm.

Open-loop gain at rest (new `open_loop_gain_db` of the loop bench, from
ports only): 77.3, 78.7 and 75.1 dB at tt, slow and fast; at vo = 0.65 V
73.7, 76.1 and 65.7 dB.

## Noise

The sinks' share at fast rose from 79 to 103 e rms. The bias filters take it
back:

| node | filter | pole at tt (slow, fast) | before |
|---|---|---|---|
| vbp | R2 1.56 Mohm, C2 5.4 pF, with the core's load | 9.0 kHz (6.0, 14.9) | 45 kHz |
| vcn | R4 3.9 Mohm, C3 2.4 pF | 15.8 kHz (10.4, 26.7) | 205 kHz |
| vbn | R5 3.9 Mohm (new), the core's C3 3.75 pF and the sink gates | 6.4 kHz (4.4, 10.2) | none |

MN5, MN6 and MN7 take their gates from the unfiltered vbn_raw, so the vcn
filter also removes their noise. ENC at fast is 415.7 e rms against 418.8
before (tt 341.0, slow 296.4).

`benches/noise.sp` does not name R5, MS16 or MS17, so their noise is counted
in `enc_feedback_network_e`. With them added to the vbn and vcn groups in a
copy of the deck, bias_vbn reads 16.3 e rms at fast (almost all of it R5)
instead of 2.1, and the feedback network 339.9 e rms instead of 340.3.

The poles of vbp and vcn stay above the 5 kHz aimed at. Two limits stopped
them:

- Larger resistors made the operating point of the pulse and noise decks
  fail its gmin and source stepping at some mismatch seeds and corners. The
  transient fallback then left `in` near 1.0 V and the pulse bench saw vo at
  the rail. R2 964 um with R4 and R5 1800 um failed 2 of 48 pulse-deck
  operating points (seeds 1 to 16 at tt, slow and fast), and a 2.4 pF MIM on
  vbn did the same. The chosen values fail none of 96 (seeds 1 to 32), nor
  the noise deck at any corner. The unchanged design fails 1 of the 96 (slow,
  seed 23). Nodesets on vbn, vcn and vbp (nets of `mitwell_split`) made both
  failing seeds converge.
- Larger capacitors could not be charged through the hold: MP4 gives vcn
  about 0.8 uA at slow, and C3 at 5.4 pF pushed the settle row to 51.5 us.

## Start-up and wake

The vbn and vcn filters are shorted through the hold, as vbp is. MS16 and
MS17 (NMOS 1 um by 1 um, gate on hold_b) short R5 and R4. The hold capacitor
C4 is 1.9 pF (was 0.6 pF), so the hold lasts about 9 us after the enable at
slow, long enough for MP3 and MP4 to charge vbn and vcn to their running
levels. Start-up is 3.86 us at slow, settle 5.3 us (15.1 us over the
mismatch samples) and the distance after ready 0.12 mV.
