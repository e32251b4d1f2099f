# Fold-node clamp for large charges

Linearity was met at every corner, but with less than 1.5 times margin at one
crossing. With rhigh and MIM at bcs and ss transistors at 85 C, the 0.4 pC
point sat 0.22 % of full scale above the line (linearity testbench,
`make crossings`, schematic core with the extracted feedback network). The
mirror-side fold node `fb` swung by 1.74 V.

Cause: a large charge steers most of the tail current into M3, more than the
sink M5 draws. The cascode M7 turns off, the mirror loses its input and `fb`
rises almost to the common source. On the way back only the small difference
between the sink and M3 discharges the drain capacitance of the 1000 um input
device, so the mirror stays off for a while and `vo` overshoots. The
overshoot grows with the charge until the bottom of the `vo` swing compresses
the largest point.

Fix: M12, a 10 um by 1 um PMOS from `fb` to `vss` with its gate on `vss`,
takes the excess once `fb` rises about 0.8 V. Its n-well sits on the common
source with the input pair, and the body effect keeps it off at rest (0.5 pA
at the fast corner, against 1.1 uA with the well on its source). The swing of
`fb` falls to 0.7 to 0.95 V and the largest linearity error to 0.14 % at the
same crossing (0.05 % at tt). ENC at the fast corner and the phase margins did
not move by more than 0.5 %.
