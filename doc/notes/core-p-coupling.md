# Coupling between the P nodes

In the core of commit 16b9fb8 every P node had the same wire length, but the channel search placed the last stage's drops wherever the follower taps left room. P2's resistor drop ran 0.4 um from P1's follower tap for about 8 um, so P1 to P2 coupled 1.96 fF where the other pairs coupled 0.83 to 1.37 fF. Because that coupling is not shared evenly round the four lanes, it moved the extracted quadrature by about 0.4 deg.

The last stage's drops now sit in fixed slots halfway between the follower taps, 2.9 um from each tap, and every P drop from that stage has a VSS line 1 um to each side, tied to every channel shield it crosses. The last stage's row is spaced at three slots per resistor, so every resistor contact lands on a slot. The two dummy drops sit between P0 and P1 taps and between P3 and P2 taps, so every lane has one VSS dummy beside it. The P buses are 1 um wide (design note on wire resistance in the core).

| Pair | Coupling at 16b9fb8 (fF) | Coupling at ffb463f (fF) |
|---|---|---|
| P0 to P1 | 1.06 | 1.51 |
| P0 to P2 | 1.09 | 1.28 |
| P0 to P3 | 1.37 | 1.42 |
| P1 to P2 | 1.96 | 1.41 |
| P1 to P3 | 0.83 | 1.35 |
| P2 to P3 | 1.15 | 1.69 |
| Spread | 1.13 | 0.41 |
| P node totals | 24.60 to 25.87 | 33.18 to 33.90 |

The wider buses and the VSS lines add about 8 fF to every P node and take about 2% of the signal at the CML1 inputs (120.6 to 117.1 mV at typical and 2 GHz). What is left of the spread comes mostly from the row order 0 1 3 2, which puts the bottom plates of lanes 0 and 1, 1 and 3, and 3 and 2 next to each other.

| `core_ac` at typical | 1.6 GHz | 2.0 GHz | 2.4 GHz |
|---|---|---|---|
| Quadrature at 16b9fb8 (deg) | 90.663 | 90.269 | 90.018 |
| Quadrature at ffb463f (deg) | 90.284 | 89.848 | 89.561 |

The 0.42 deg step at 2 GHz matches the 0.37 deg that averaging the P parasitics over the four lane rotations had predicted. The coupling figures are printed by `make node-caps` after `signoff run signoff/core.toml`, and the quadrature figures by the same run (`build/signoff/core/spec/values.csv`), each of the commit named.

The E nodes still couple unevenly round the ring: E0 to E1 8.59 fF and E2 to E3 9.03 fF against E1 to E2 5.98 fF and E3 to E0 6.41 fF at ffb463f (5.94, 9.00, 3.62 and 4.04 fF at 16b9fb8, where E0 to E1 was the only pair of that kind above 5 fF). The E nodes are driven by the followers, so the quadrature at the CML1 inputs moves much less with them than with the P nodes, but their drops have not been given slots yet.
