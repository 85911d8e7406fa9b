# Hold sequencer of the servo

Each servo holds its integrator INT, its mirror gate X1 and its reference gate XR behind PMOS switches (MSW, MHX, MHR, 124 µm of gate in all) with half-size dummies (MSWD, MHXD, MHRD, 62 µm). The switches took HOLD from an inverter of 2 and 1 µm on HOLDB, while the dummies took HOLDB itself. That inverter drove HOLD up in 1.53 ns (10 to 90%) and down in 1.15 ns, so on entry each dummy turned on about 1.1 ns before its switch opened, and the dummies took their charge from the held node while the loop still drove it (design review of the long power-down repairs, W2).

## The fix

A sequencer of static CMOS in each servo makes both gates from HOLDB and a copy of it delayed through two inverters (HBD):

- HOLD = NAND(HOLDB, HBD). It rises as soon as HOLDB falls and falls only once HBD has risen. Each NAND device is 24/0.45 µm, so the 124 µm of switch gate (about 0.3 pF) moves in about 0.19 ns.
- HOLDBD = OR(HOLDB, HBD), a NOR and an inverter of 12 and 6 µm. It falls only once HBD has fallen, after the switches are open, and rises as soon as HOLDB rises, before they close.
- The first delay inverter has 1 µm channels and sets most of the delay. With 2 µm the dummies turned on 2.7 ns after the switches opened, and with 0.45 µm they were still turning off when the switches began to close.

The NAND's HOLDB inputs load HOLDB with about the 62 µm of gate that the dummies put on it before, so the bias block's HOLDB edges barely move (0.22 ns falling, 0.58 ns rising, against 0.19 and 0.54 ns). Nothing in the sequencer draws current while the macro is down.

## Edges

Mid-supply crossings of servo 0's gates in copies of the `wake` decks, with those nodes saved, the run ended after the release and the long power-down left out. Times are from the start of the run, and PD rises at 6.05 ns and falls at 16.15 ns.

| Edge | tt, servo before | tt | slow | slow_cold | fast |
|---|---|---|---|---|---|
| HOLDB falls (entry) | 6.406 ns | 6.443 ns | 6.569 ns | 6.466 ns | 6.353 ns |
| HOLD rises, switches open, and its 10-90% edge | 7.507 ns, 1534 ps | 6.630 ns, 190 ps | 6.805 ns, 257 ps | 6.649 ns, 222 ps | 6.492 ns, 130 ps |
| HOLDBD falls, dummies on | with HOLDB | 8.127 ns | 8.838 ns | 8.169 ns | 7.573 ns |
| HOLDB rises (release) | 21.547 ns | 21.532 ns | 22.954 ns | 22.288 ns | 20.350 ns |
| HOLDBD rises, dummies off | with HOLDB | 21.911 ns | 23.453 ns | 22.646 ns | 20.641 ns |
| HOLD falls, switches close, and its 10-90% edge | 22.129 ns, 1150 ps | 22.263 ns, 176 ps | 23.956 ns, 229 ps | 22.969 ns, 160 ps | 20.868 ns, 129 ps |

At every corner the dummies turn on 1.1 to 2.0 ns after the switches open and turn off 0.23 to 0.50 ns before they close, and the switch gate moves in 130 to 257 ps. Before, the dummies turned on 1.1 ns before the switches opened.

Runs: ngspice on copies of the decks that `make signoff` wrote for the `wake` bench on commit 0523a63 (tt, slow, slow_cold, fast), and on commit 2c0f960 by `signoff sim signoff/quadclk.toml wake --corner tt --samples 0` for the servo before. The first delay inverter was chosen on copies of the tt deck with it at 2, 1 and 0.45 µm.

## What it gave

Every deck of `signoff/quadclk.toml` converged at every corner with the sequencer, which holds the running operating point of the old servo: HOLD low and HOLDBD high. Figures from `make signoff` on commit 0523a63, against the clean-clone CI of commit ac3fe42 for the servo before:

| Figure | Servo before | With the sequencer |
|---|---|---|
| `wake_error_long` at tt, slow, slow_cold, fast | 1.161, 0.923, 1.156, 1.402 deg | 1.037, 0.851, 1.113, 1.219 deg |
| Change of adjacent spacing 20 ns after that wake | 0.011 to 0.014 deg | 0.011 to 0.020 deg |
| `wake_drift_long`, worst | 0.026 deg (fast) | 0.023 deg (fast) |
| `wake_time`, `wake_time_long`, worst | 7.17, 7.15 ns (slow) | 7.17, 7.15 ns (slow) |
| `pd_current`, fast, 85 C | 0.0533 µA | 0.0594 µA |
| `vce_max_cold`, fast, -40 C | 1.322 V | 1.336 V |
| `servo_stability`, worst | 69.5 deg (fast) | 69.5 deg (fast) |
| `power`, tt | 71.3 mW | 71.3 mW |
| `skew_sigma_01` to `_30`, 30 samples at tt | 0.476 to 0.521 deg | 0.446 to 0.559 deg |

The clean-clone CI of commit 5b7ec31, whose servo is that of 0523a63, gave the same figures. The wake error against the lock falls by 0.07 to 0.18 deg. The sequencer changes only the order and the speed of the switch and dummy edges, so the gain comes from them, but the share of each edge was not separated. The held mirrors' lift while down (drain restore note) still leaves three corners over the 1 deg of `wake_error_long`. The skew sigmas moved by up to 0.04 deg, within what 30 samples resolve (about 13% of a sigma). The sequencer adds 14 devices with mismatch of their own to each servo, and the sample runs were not compared device by device.

The servo's device area, gate plus MIM plus rppd from its netlist, goes from 25,121 to 25,184 µm²: the sequencer adds 63 µm² of gate, net of the 2/0.45 and 1/0.45 µm inverter that it replaces.
