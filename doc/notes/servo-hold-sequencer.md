# Hold sequencer of the servo

Each servo holds its integrator INT, its mirror gate X1 and its reference gate XR behind PMOS switches (MSW, MHX, MHR, 124 µm of gate in all) with half-size dummies (MSWD, MHXD, MHRD, 62 µm). The switches took HOLD from an inverter of 2 and 1 µm on HOLDB, while the dummies took HOLDB itself. That inverter drove HOLD up in 1.53 ns (10 to 90%) and down in 1.15 ns, so on entry each dummy turned on about 1.1 ns before its switch opened, and the dummies took their charge from the held node while the loop still drove it (design review of the long power-down repairs, W2).

## The fix

A sequencer of static CMOS in each servo makes both gates from HOLDB and a copy of it delayed through two inverters (HBD):

- HOLD = NAND(HOLDB, HBD). It rises as soon as HOLDB falls and falls only once HBD has risen. Each NAND device is 24/0.45 µm, so the 124 µm of switch gate (about 0.3 pF) moves in about 0.19 ns.
- HOLDBD = OR(HOLDB, HBD), a NOR and an inverter of 12 and 6 µm. It falls only once HBD has fallen, after the switches are open, and rises as soon as HOLDB rises, before they close.
- The first delay inverter has 1 µm channels and sets most of the delay. With 2 µm the dummies turned on 2.7 ns after the switches opened, and with 0.45 µm they were still turning off when the switches began to close.

The NAND's HOLDB inputs load HOLDB with about the 62 µm of gate that the dummies put on it before, so the bias block's HOLDB edges barely move (0.22 ns falling, 0.58 ns rising, against 0.19 and 0.54 ns). Nothing in the sequencer draws current while the macro is down.

## Edges at typical

Mid-supply crossings in a copy of the `wake` deck at tt, with the servo's nodes saved:

| Edge | Servo before | With the sequencer |
|---|---|---|
| HOLDB falls (entry) | 6.406 ns | 6.443 ns |
| HOLD rises, switches open | 7.507 ns, 1534 ps 10-90% | 6.630 ns, 190 ps |
| HOLDBD falls, dummies on | with HOLDB, 6.406 ns | 8.127 ns, 219 ps |
| HOLDB rises (release) | 21.547 ns | 21.532 ns |
| HOLDBD rises, dummies off | with HOLDB, 21.547 ns | 21.911 ns, 178 ps |
| HOLD falls, switches close | 22.129 ns, 1150 ps | 22.263 ns, 176 ps |

Runs: ngspice on copies of the tt decks that `signoff sim signoff/quadclk.toml wake --corner tt --samples 0` wrote, for the servo of commit 2c0f960 and for the sequencer with the first delay inverter at 2 µm, 1 µm and 0.45 µm (the netlist edited in the copy), each with the run ended at 23.5 ns and without the long power-down.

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

The wake error against the lock falls by 0.07 to 0.18 deg. The sequencer changes only the order and the speed of the switch and dummy edges, so the gain comes from them, but the share of each edge was not separated. The held mirrors' lift while down (drain restore note) still leaves three corners over the 1 deg of `wake_error_long`. The skew sigmas moved by up to 0.04 deg, within what 30 samples resolve (about 13% of a sigma). The sequencer adds 14 devices with mismatch of their own to each servo, and the sample runs were not compared device by device.
