# Tails that track 1/R

The corner crossings on the extracted core missed four rows of the whole macro at 1.6 GHz and one servo row. Every tail was IREF times fixed mirror ratios and every load an rppd, so each swing and rail drop moved with the resistor corner and with IREF, and the crossings pair resistors and transistors the other way round from the project corners.

| Crossing | Testbench | Figure | Before | Limit |
|---|---|---|---|---|
| slow_low_rc_hot | quad | swing_mv | 239.1 | at least 250 |
| slow_low_rc_cold | quad | swing_mv | 233.2 | at least 250 |
| slow_iref_low | quad | swing_mv | 243.4 | at least 250 |
| fast_high_rc_hot | quad | vbc_max_v | 0.273 | at most 0.2 |
| fast_high_rc_cold | servo | phase_margin_deg | 54.28 | at least 60 |

## Cause

The 0.273 V forward bias is on CML1. Split by device, the eight CML1 sides of the four buffers reached 0.261 to 0.273 V (the worst is QB of buffer 1, base on follower 3 and collector on A1P), 0.250 to 0.255 V within the measured cycles, while the next device, CML2, reached only 0.162 V. These come from `signoff sim crossings/crossings.toml quad --corner fast_high_rc_hot --at fin=1.6e9 --samples 0 -j 1`, with the largest Vbc taken per device over the node map of the quad post step. CML1 has the largest rail drop, and its base sits one follower Vbe below VCC. At fast_high_rc_hot the resistors are at wcs while ff transistors and the high supply raise the mirror current, so the CML1 rail drop was 543 mV against 463 mV at slow, and at 85 C the follower's Vbe is only 750 mV. The swing misses are the same effect the other way: resistors at bcs with ss transistors and the low supply, or IREF at 80%. The rail drop of the middle pair, which is a plain I times R, spread from 209 to 293 mV over the crossings. The servo's loop gain also scales with I times R, and its crossover reached 9.5 MHz at fast_high_rc_cold.

## Fix

IREF now biases a reference that forces a voltage across an rppd. IREF flows through the NMOS diode MR into the HBT diode QR. Three NMOS units on the same gate follow it at nearly the same current density, so their common source VR sits at QR's Vbe and R1 (3.1 kohm) carries Vbe over R. Eight HBT units with their base on QR and R2 in their emitters add the Vbe difference over R2, which rises with temperature, so the sum is flat from -40 to 85 C. Both currents enter the PMOS mirror diode PG, which feeds NB as before. Every swing and rail drop is then set by a resistor ratio and a Vbe, and IREF enters only through the logarithm in the Vbe. The series switch on IREF is an hv PMOS, because RG now sits near 1.8 V. IREF rests at 1.75 to 2.05 V while running instead of 0.86 V, so the reference source must work with 0.35 V across it at 2.375 V and -40 C.

The wake kicks had to be retuned. RG now rises about 1.8 V at wake, and with the old 90 fF RG kick and a 0.12 pF kick on PG the tail line reached 1% of its running level 6.78 ns after PD fell at typical, against 5.91 ns before. A larger RG kick and a kick on PG, which briefly overdrives the PMOS mirror as the old RG overshoot did, bring it back.

| Attempt | RG kick | PG kick | NB to 1%, typical |
|---|---|---|---|
| Mirror of IREF (before) | 7.75 µm square | none | 5.91 ns |
| Reference, old RG kick | 7.75 µm square | 9 µm square | 6.78 ns |
| Larger RG kick | 13 µm square | 9 µm square | 6.41 ns |
| Both kicks larger | 13 µm square | 13 µm square | 6.04 ns |
| Chosen | 13 µm square | 16 µm square | 5.66 ns |

The settling times come from a copy of the wake deck at typical cut to 33 ns, which saves NB, and are measured against NB's level before power-down.

## Results

The crossing figures are from `python3 crossings/crossings.py --bench levels --bench servo --bench quad --bench ppf_ac --bench wake` (the corner crossings document), the project corner figures from `signoff sim signoff/quadclk.toml BENCH --corner CORNER --samples 0 -j 1` into `build/f3`. The before column of the crossings is the previous crossing table.

| Figure | Before | After | Limit |
|---|---|---|---|
| Swing over the crossings | 233.2 to 342.6 mV | 262.8 to 296.8 mV | at least 250 mV |
| Forward Vbc over the crossings | 0.273 V | 0.176 V | at most 0.2 V |
| Servo phase margin over the crossings | 54.3 deg | 63.8 deg | at least 60 deg |
| Edge over the crossings | 22.5 ps | 21.6 ps | at most 25 ps |
| Middle pair rail drop over the crossings | 209 to 293 mV | 228 to 259 mV | |
| Wake time over the crossings | | 4.8 to 7.2 ns | at most 20 ns |
| Power at typical, 2 GHz | | 71.3 mW | at most 80 mW |
| Swing and edge at slow, 1.6 GHz | | 274.0 mV, 21.2 ps | at least 250 mV, at most 25 ps |
| Servo phase margin, project corners | | 67.4 to 70.7 deg | at least 60 deg |
| Wake time, typical | 5.66 ns | 5.66 ns | at most 20 ns |
| Wake time, slow | | 7.19 ns | at most 20 ns |
| Wake time, slow_cold and fast | | 6.55 ns, 4.76 ns | at most 20 ns |
| Power-down current, typical | 3.96 µA | 3.97 µA | |
| Power-down current, fast, 85 C | | 3.24 µA | at most 5 µA |
| Tail line to 1% after wake, typical | 5.91 ns | 5.66 ns | |

With 0.2 pF on the IREF pin (slow_iref_pin) the wake time is now the same as without it (7.19 ns), because the pin falls from VCC to about 1.9 V instead of 0.86 V and dumps less charge into RG.

The wake testbench at the cold crossings at high supply reaches 1.52 to 1.64 V of Vce (slow_cold_high, fast_high_rc_cold, fast_iref_high, fast_iref_pin). In each case the peak is on a middle pair 0.3 ns after PD rises, which is the power-down entry of the `vce_max_cold` row (design note on the middle-pair Vce at power-down). It is not mended here. At the fast corner the reference raises the tail current a little against the old mirror, because the resistors are at bcs, and the peak at fast is 1.580 V against the 1.570 V of that note.
