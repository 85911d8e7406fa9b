# Servo hold with drain restore at wake

Each servo holds INT, X1 and XR through a power-down with PMOS switches (MSW, MHX, MHR) whose gate is HOLD. While down, nothing sinks the held mirrors, so their drains D1, INTO and XRD rise to VCC, M3, M4 and M3R fall out of saturation, and their channel charge lifts the held gates by tens of mV. The servo no longer fights that lift while down. Instead it undoes it at wake: after the tail line returns and before HOLD releases, each drain is put on a unity-gain copy of its own held node, so every held mirror is back at its running drain voltage when its switch closes. The lift is reversed by the same channel charge that made it, and no drain at VCC is left to share charge with a held node at release.

## Hold sequence

HOLD and HOLDBD are made inside each servo from HOLDB.

| Signal | High means | Made by |
|---|---|---|
| HOLD | switches MSW, MHX, MHR open, restore buffers biased through NBH | NAND of HOLDB and LATE2, then two inverters, the last 60/24 µm |
| HOLDBD | dummies MSWD, MHXD, MHRD and restore switches MRX, MRI, MRR off | NAND of HOLD and STOP, then two inverters |
| LATE | HOLDB has been high for the release delay | RLATE (20.8 kΩ) and CLATE (0.6 pF) from HOLDB, emptied at once by MQD on entry |
| LATE2 | LATE, four gates later | four small inverters |
| STOP | not (HOLDB and LATE) | NAND |

On entry HOLD rises one NAND and two inverters after HOLDB falls, and HOLDBD falls only after HOLD is high, so every dummy turns on after its switch has opened. At wake LATE rises about 10 ns after HOLDB at typical. STOP then raises HOLDBD, and HOLD falls four gates later, once LATE2 is high, so the dummies and restore switches are off before the switches close. The signal path wakes on HOLDB as before. Only the servo's own switches wait, and the correction stays held meanwhile.

The sense tail MS takes its gate from NBS, which is NB through RTS (10.4 kΩ) and CTS (0.15 pF). At entry NB starts to fall only about 0.1 to 0.25 ns after HOLD has risen, and the filter keeps the sense tail on until the switches are open.

The hold switches are now 8/0.45 µm (MSW and MHX) with 4/0.45 µm dummies. Over a whole power-down cycle the dummy's charge returns, but about half of the switch's channel charge stays on INT, because at entry it splits between INT and INTO while at release all of it comes from INT. The integrator's hold switch sees only the high impedance of INTO, so its resistance does not enter the loop.

## Restore buffers

There are three buffers per servo, one for each held node (X1 to D1, INT to INTO, XR to XRD). Each is a five-transistor OTA in unity gain (hv NMOS pair 8/1 µm, hv PMOS mirror 8/1 µm) with a 4/0.45 µm PMOS restore switch on HOLDBD. Its tail is 6/0.5 µm, about 67 µA at typical, with its gate on NBH. NBH is NB passed by an NMOS on HOLD and pulled to VSS while HOLD is low, so a buffer draws current only while HOLD is high and NB is up, which is the 10 to 19 ns between the tail line's return and the release. While down NB is at VSS, and while the servo runs NBH is at VSS, so the buffers draw nothing in either state. While HOLD is low, two 1/0.45 µm PMOS also park each buffer's mirror node and output at VCC, so no buffer node is left to leakage.

The tail must be large because a mirror in triode puts about half of its 1600 µm² of gate on its drain, about 4 pF, so the restore moves about 0.6 pC and not the 0.2 pF times 0.85 V of the drain's own capacitance. A 20 µA buffer had moved D1 by only 0.17 V when HOLDB rose. With about 67 µA every drain is restored about 9 ns after NB returns at typical, which is why the release waits for LATE rather than for HOLDB. The buffer's offset moves the restored drain by a few mV, not the held node.

## Held-node capacitors

CX1 and CXR (9 pF each, 6084 µm² each) were added to halve the held gates' lift. With the drains restored the lift is undone whatever its size, so both are removed. X1 and XR now lift by 42 to 60 mV and 55 to 71 mV while down, and return to within 2.7 mV of their running values before release at every corner. The phase margin falls by 4 to 6 deg but stays at 66.6 deg or more. One XR reference shared by the four servos was not tried, because the `wake_long` post step reads and holds XR inside each servo by name and benches were not to be changed.

| Servo device area | Before | After |
|---|---|---|
| cap_cmim | 18,384 µm² | 6,716 µm² |
| MOS (w times l) | 6,079 µm² | 6,211 µm² |
| rppd | 658 µm² | 778 µm² |
| Total | 25,121 µm² | 13,704 µm² |

Both columns sum w times l over the netlist of `cells/servo.sch` (commit a183c0c before, commit 578f92e after).

## Faults met on the way

| Fault | Cause | Fix |
|---|---|---|
| Drains still near VCC when HOLDB rose, D1 only 0.17 V down | A mirror in triode puts about half its gate (about 4 pF) on its drain, and a 20 µA buffer slews that at about 10 mV/ns | 67 µA tails, and the release waits for LATE (about 10 ns after HOLDB at typical) |
| INT +8 mV at entry and 4.7 mV low 1 ns after release, cell testbench at typical | HOLD rose about 0.5 ns after HOLDB, and the channel charge of the 60 µm MSW lifted INTO by 0.38 V while MSW was still half on. Over a cycle about half of that charge stays on INT | HOLD path resized (0.31 ns), the NBS filter on the sense tail, and 8 µm hold switches with 4 µm dummies |
| The powered-down operating point of the `wake_long` wake deck failed at fast with "Transient op failed, timestep too small" | HOLDBD fed the HOLD NAND, so six inversions formed a loop with positive gain while the supply ramps | Open sequence: HOLD waits for LATE2, four gates after LATE |
| The full-correction sweep of `levels` failed at slow_cold with the same message (commit 592f0f9) | A series switch under each buffer tail left the tail nodes to leakage while the servo ran | The tail gates are switched instead (NBH, commit c0998d1) |
| The operating point of the `servo` testbench failed at fast (commit c0998d1) | With the tails off, each buffer's mirror node and output were still left to leakage | Biasing the buffers while running (commit 052825a) failed the running operating point of the `wake_long` hold deck at tt instead. The buffers stay off while running and are parked at VCC (commit 578f92e) |

The convergence faults were found and checked on copies of the failing decks, with each variant of the servo netlist. The wake and hold decks were cut to 0.05 ns, and the `levels` and `servo` decks were run whole. The servo of commit a183c0c converges in all of them, and so does the servo of commit 578f92e. Each failure sits at an HBT of the drawn core at -40 C or at the closed servo loops, so these operating points are fragile, and a change to the servo must be run at every corner of every row before it is kept.

## Results

You find the error 20 ns after a wake from a long power-down by running `signoff sim signoff/quadclk.toml wake_long --corner C --samples 0 --out build/eval/NAME` and `signoff sim signoff/quadclk.toml quad --corner C --at fin=2e9 --samples 0 --out build/eval/NAME`, then comparing each output's circular-mean sampling-edge phase (`quadclk.measure.edge_phase`) over 1 ns from 20 ns after PD falls in the wake run with the same over the `quad` window, wrapped to ±180 deg. The script that did this is not part of the project. "Before" is commit a183c0c (out folders `base_wake_long_tt` and `base_quad_tt`). The servo changed three times while these runs were made, so every "after" figure names the commit whose servo it ran, with the rest of the design and every bench of commit a183c0c. The servos of commits 592f0f9, c0998d1 and 578f92e differ only in how the restore buffers are kept while the servo runs. That changes the release a little, because the buffers are switched off and parked as HOLD falls, and the error 30 to 50 ns after PD falls reads -0.245 deg at tt and -0.294 deg at fast with 578f92e against -0.258 and -0.305 deg with c0998d1.

| Corner | Error at 20 ns, before | Error at 20 ns, after | Error 30 to 50 ns, after | Spacing change at 20 ns, after | Release after PD falls | `wake_ns`, `late_drift_deg` after | Commit, out folders |
|---|---|---|---|---|---|---|---|
| tt | -1.163 deg | -0.064 deg | -0.245 deg | 0.015 deg | 14.9 ns | 5.77 ns, 0.008 deg | 578f92e, `v9_wake_long_tt`, `v9_quad_tt` |
| tt | -1.163 deg | -0.082 deg | -0.258 deg | 0.014 deg | 14.9 ns | 5.77 ns, 0.009 deg | c0998d1, `v7_wake_long_tt`, `v7_quad_tt` |
| slow | not run | +0.063 deg | -0.191 deg | 0.040 deg | 19.2 ns | 7.17 ns, 0.006 deg | c0998d1, `v7_wake_long_slow`, `v7_quad_slow` |
| slow_cold | not run | -0.042 deg | -0.213 deg | 0.015 deg | 17.6 ns | 6.53 ns, 0.007 deg | 592f0f9, `v5_wake_long_slow_cold`, `v5_quad_slow_cold` |
| fast | not run | -0.142 deg | -0.294 deg | 0.010 deg | 11.4 ns | 4.74 ns, 0.010 deg | 578f92e, `v9_wake_long_fast`, `v9_quad_fast` |
| fast | not run | -0.159 deg | -0.305 deg | 0.010 deg | 11.4 ns | 4.74 ns, 0.012 deg | c0998d1, `v7_wake_long_fast`, `v7_quad_fast` |

The error is the largest over the four outputs, which agree within 0.05 deg. Before, the error was -1.226 deg at 25 ns and -1.241 deg at 30 ns at tt, and the spacing change at 20 ns was 0.015 deg. At slow the 20 ns window starts 0.8 ns after the release. The release is read from the steepest slope of INT in the wake run. The same runs with the servo of commit 592f0f9 gave -0.160 deg at fast and +0.145 deg at slow at 20 ns, where the slow release came 0.4 ns later.

After the release every output moves by a further -0.2 to -0.3 deg over about 10 ns and then stays, so that is the figure to hold against the aim of 0.3 deg. The servo of commit 578f92e keeps it under 0.3 deg at tt and fast, while slow and slow_cold were run only with the earlier servos. It is not a release step. INT and X1 rise together by 3 to 3.8 mV over that time at every corner while XR stays within 0.2 mV of its running value, and INT and X1 were within 1.3 mV of their running values just before the release. Its cause was not found. It moves every output alike, so the spacings change by 0.04 deg or less.

Held nodes of servo 0, against their values 0.15 ns before PD rose, from the same runs (all four servos agree within 0.2 mV). Rows without a commit are from the commit of the table above:

| Corner | Node | Lift at 603 ns | Before release | 3 ns after release | At 55 ns |
|---|---|---|---|---|---|
| tt, before | INT | +15.1 mV | +8.7 mV | +35.5 mV | +37.3 mV |
| tt, before | X1 | +31.2 mV | +32.2 mV | +17.9 mV | +19.5 mV |
| tt, before | XR | +27.1 mV | +20.2 mV | +19.2 mV | +18.0 mV |
| tt, 578f92e | INT | +11.9 mV | -1.10 mV | +0.92 mV | +3.80 mV |
| tt, 578f92e | X1 | +51.8 mV | -1.10 mV | +0.87 mV | +3.66 mV |
| tt, 578f92e | XR | +63.8 mV | -2.53 mV | +0.19 mV | +0.19 mV |
| tt, c0998d1 | INT | +11.9 mV | -1.11 mV | +0.63 mV | +3.61 mV |
| tt, c0998d1 | X1 | +51.8 mV | -1.11 mV | +0.59 mV | +3.48 mV |
| tt, c0998d1 | XR | +63.8 mV | -2.54 mV | -0.40 mV | -0.14 mV |
| slow | INT | +10.6 mV | -1.04 mV | +0.77 mV | +3.23 mV |
| slow | X1 | +59.7 mV | -1.25 mV | +0.73 mV | +3.34 mV |
| slow | XR | +71.3 mV | -2.67 mV | -0.51 mV | -0.20 mV |
| slow_cold | INT | +9.7 mV | -0.91 mV | +0.77 mV | +2.75 mV |
| slow_cold | X1 | +44.0 mV | -0.99 mV | +0.82 mV | +2.90 mV |
| slow_cold | XR | +55.3 mV | -2.14 mV | -0.08 mV | +0.05 mV |
| fast, 578f92e | INT | +13.3 mV | -1.08 mV | +0.79 mV | +3.80 mV |
| fast, 578f92e | X1 | +42.5 mV | -0.99 mV | +0.64 mV | +3.28 mV |
| fast, 578f92e | XR | +54.9 mV | -2.30 mV | +0.31 mV | +0.28 mV |
| fast, c0998d1 | INT | +13.3 mV | -1.09 mV | +0.47 mV | +3.58 mV |
| fast, c0998d1 | X1 | +42.5 mV | -1.00 mV | +0.37 mV | +3.11 mV |
| fast, c0998d1 | XR | +54.9 mV | -2.31 mV | -0.24 mV | -0.06 mV |

INT still lifts by about 10 to 15 mV while down, from the level shift MLA turning off (pedestal note). That lift comes back when NB returns, before the release.

| Row or figure | Before | After | Commit, run |
|---|---|---|---|
| `servo_stability`, phase margin | 76.7 (tt), 71.3 (slow_cold), 69.5 (fast) deg, held drains note | 70.5 (tt), 67.9 (slow), 66.6 (slow_cold), 67.4 (fast) deg | 592f0f9 at every corner, and 578f92e at tt (70.5 deg) and fast (67.4 deg): `signoff sim signoff/quadclk.toml servo --corner C --samples 0 --out build/eval/v5_servo_C`, `v9_servo_tt`, `v9_servo_fast` |
| `power` at tt | 71.322 mW | 71.329 mW | 578f92e, `signoff sim signoff/quadclk.toml quad --corner tt --at fin=2e9 --samples 0 --out build/eval/v9_quad_tt` |
| `edge_drift` at 2 GHz | 0.0231 deg (tt) | 0.0209 (tt), 0.0237 (slow), 0.0189 (slow_cold), 0.0163 (fast) deg | c0998d1, `v7_quad_C`. 578f92e gave the same at tt and fast |
| `pd_current` at fast, 85 C, settled | 0.0216 µA (README, clean-clone CI of commit 4939ac6) | 0.0273 µA, and 9.18 µA 15 to 20 ns after PD rose | 592f0f9, `signoff sim signoff/quadclk.toml wake --corner fast --at temp=85 --samples 0 --out build/eval/v5_wake_fast85`. With 578f92e this deck did not converge (open items) |
| `correction_range`, `levels_vce`, `levels_vbc_full` at slow_cold | 19.77 mV, 1.238 V, -0.246 V, from a copy of the same deck with the servo of commit a183c0c | 19.77 mV, 1.238 V, -0.246 V | 578f92e, `signoff sim signoff/quadclk.toml levels --corner slow_cold --samples 0 --out build/eval/v9_levels_slow_cold` |

The "before" power and drift are from `signoff sim signoff/quadclk.toml quad --corner tt --at fin=2e9 --samples 0 --out build/eval/base_quad_tt` at commit a183c0c. A servo draws 143 µA from VCC while running at typical (0.36 mW), from an operating point of the servo and bias cells of commit 592f0f9 with the outputs held at VCC - 0.2 V. The buffers are off while running, so they add nothing to it.

## Open items

- The operating point of the `wake` testbench at fast and 85 C (`signoff sim signoff/quadclk.toml wake --corner fast --at temp=85 --samples 0 --out build/eval/v9_wake_fast`) does not converge with the servo of commit 578f92e ("Transient op failed, timestep too small" at an HBT of the drawn core). So `pd_current`, `wake_time`, `pd_rest` and `cml1_offset_wake` are not measured there with that servo. The servo of commit 592f0f9 converged in that deck but not in `levels` at slow_cold.
- The full-correction sweep of `levels` at tt (`signoff sim signoff/quadclk.toml levels --corner tt --samples 0 --out build/eval/v9_levels_tt`) does not converge with the servo of commit 578f92e either, so `correction_range`, `levels_vce` and `levels_vbc_full` are not measured at tt with it. The restore buffers are the likely cause, because the `levels` deck at slow_cold converged with them removed, and a buffer that keeps its nodes on strong devices in every state without changing the others is still to be found.
- `levels` at slow and fast and `servo` at slow and slow_cold were not rerun with the servo of commit 578f92e, nor `wake_long` and `quad` at slow and slow_cold.
- The -0.2 to -0.3 deg that follows the release, described above.
- One XR reference shared by the four servos, which needs the `wake_long` post step to read XR elsewhere.
- The droop of the held nodes while down (`servo_leak`) was not rerun, so the longest power-down in the first lock note and the README belongs to the servo of commit a183c0c. The smaller hold switches should leak less, and the removed caps make X1 and XR droop faster.

## Cell testbench

`benches/servo_wake.sp` (run with `signoff sim runs/servo.toml servo_wake --corner C --samples 0`, outside CI) takes the bias cell and one servo through an entry at 100 ns, a 600 ns hold and a wake, with OUTP and OUTN driven from CA - CB at a hundredth of the balanced point's loop gain, as while the chain switches. It runs in about a minute, against about 12 minutes for `wake_long`. It prints each held node's lift and its step 20 ns after the wake, the change of CA - CB, and the supply current while down. With the servo of commit c0998d1 (`signoff sim runs/servo.toml servo_wake --corner C --samples 0 --out build/eval/cell_v7_C`):

| Corner | Step at 20 ns: INT, X1, XR | CA - CB | HOLD after HOLDB, entry | HOLD edge, 10 to 90% | HOLDBD after HOLD, entry | HOLD after HOLDB, release | HOLDBD ahead of HOLD, release |
|---|---|---|---|---|---|---|---|
| tt | +0.77, +0.75, -0.16 mV | -2.4 mV | 0.31 ns | 0.06 to 0.09 ns | 0.34 ns | 9.55 ns | 0.27 ns |
| fast | +1.29, +1.09, -0.03 mV | -4.0 mV | 0.23 ns | 0.04 to 0.07 ns | 0.25 ns | 7.24 ns | 0.20 ns |

Before, HOLD rose 1.06 ns after HOLDB and took 0.79 ns more to 90% (Review of the long power-down repairs, W2).
