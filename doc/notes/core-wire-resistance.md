# Wire resistance in the core

The sign-off extracts capacitance only, so the resistance of the P and E buses is not in any simulated figure. In the core of commit 16b9fb8 the P buses were 0.3 um Metal3, about 89 um and 26 ohm end to end, and the last stage's drops sat far from the follower taps of P0 and P2 but near those of P1 and P3. The E buses were 0.3 um as well, and each E node feeds one first pair near the follower centroid and one at the far end of the core.

Both bus sets are now 1 um wide (Metal3 at 0.088 ohm per square, 7.8 ohm end to end) and each drop lands on them through two cuts. The last stage's drops sit in fixed slots (design note on coupling between the P nodes), so the sources stay where the row puts them. Feeding the buses from their middle was not done, because that needs a second low-resistance line per lane, whose length would differ from lane to lane.

## Estimates

The resistances below are estimates from the drawn lengths of `layout/core.py` and the kit's typical figures (Metal1 0.110 and Metal2 to Metal5 0.088 ohm per square, 9 ohm per Via1 to Via4 cut). Series parts are the same in every lane. Bus figures are from the resistor's drop along the bus to each follower tap (P), or from the centroid of the follower taps to the centre of each first pair (E).

| Node | Series parts, 16b9fb8 (ohm) | Series parts, ffb463f (ohm) | Bus, 16b9fb8 (ohm) | Bus, ffb463f (ohm) |
|---|---|---|---|---|
| P0 | resistor end 39.8, capacitor plate 20.9, each follower base 34.7 | 35.3, 16.4, 30.2 | 5.5, 6.4, 11.5, 16.6 (mean 10.0) | 1.8, 1.8, 3.3, 4.8 (mean 2.9) |
| P1 | as P0 | as P0 | 8.8, 0.3, 8.2, 9.9 (mean 6.8) | 2.8, 0.3, 2.3, 2.8 (mean 2.0) |
| P2 | as P0 | as P0 | 17.2, 12.1, 7.0, 4.9 (mean 10.3) | 5.4, 3.8, 2.3, 1.3 (mean 3.2) |
| P3 | as P0 | as P0 | 10.4, 8.7, 0.2, 8.3 (mean 6.9) | 3.3, 2.8, 0.3, 2.3 (mean 2.2) |
| E0 | each follower emitter 34.4, each CML1 base 33.3 | 29.9, 28.8 | buffer 0: 14.8, buffer 2: 5.7 | 4.4, 1.7 |
| E1 | as E0 | as E0 | buffer 1: 4.5, buffer 3: 15.9 | 1.4, 4.8 |
| E2 | as E0 | as E0 | buffer 2: 5.7, buffer 0: 14.8 | 1.7, 4.4 |
| E3 | as E0 | as E0 | buffer 3: 15.9, buffer 1: 4.5 | 4.8, 1.4 |

The resistor end of each P node climbs from Metal1 to Metal4 through three single cuts, which is 27 of its 35 ohm.

## Effect on quadrature

The resistances were added as resistors to the extracted core in the run folder of `signoff sim signoff/core.toml core_ac --corner tt`, and that deck was rerun with ngspice. Each bus was split at its sources, taps and first-pair centres, and the extracted wiring capacitance stayed on the bus point nearest the middle. The script that edits the netlist is a scratch estimate and is not in the project, so the figures below are estimates, at typical and 2 GHz.

| P network added | 16b9fb8 (deg) | ffb463f (deg) |
|---|---|---|
| none (as signed off) | 90.269 | 89.848 |
| buses only | 90.358 (+0.089) | 89.877 (+0.029) |
| series parts only | 90.107 (-0.162) | 89.693 (-0.155) |
| both | 90.195 (-0.073) | 89.722 (-0.126) |

The buses, which differ from lane to lane, now move quadrature by 0.03 deg against 0.09 deg. The series parts are the same in every lane and still move it by about -0.16 deg, because they change how the loaded network divides. Two cuts per via in the P drops would roughly halve that part.

The E buses set the delay of each first pair against its neighbours, which the quadrature at the E nodes cannot see, so the four adjacent spacings were read at the CML1 bases of each buffer instead.

| Adjacent spacing at the CML1 bases | none (deg) | E network, 0.3 um buses at 5d835de (deg) | none (deg) | E network, 1 um buses at ffb463f (deg) |
|---|---|---|---|---|
| buffer 0 to buffer 1 | 89.860 | 89.939 | 89.848 | 89.859 |
| buffer 1 to buffer 2 | 90.140 | 90.172 | 90.152 | 90.171 |
| buffer 2 to buffer 3 | 89.860 | 89.654 | 89.847 | 89.780 |
| buffer 3 to buffer 0 | 90.140 | 90.235 | 90.152 | 90.189 |

With 0.3 um E buses the resistance moved one spacing by 0.21 deg, and with 1 um buses by 0.07 deg at most. The wider E buses add about 10 fF to every E node (62.7 to 63.3 fF before, 72.8 to 73.6 fF at ffb463f), which the followers drive at low impedance. The P and E networks were not run together, and no corner other than typical was run.
