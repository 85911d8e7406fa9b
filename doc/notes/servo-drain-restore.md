# Drain restore at wake, tried and not built in

While the macro is down nothing sinks the servo's held mirrors, so their drains D1, INTO and XRD rise to VCC, the mirror devices leave saturation and their channel charge lifts the held gates X1 and XR by tens of mV. At release the drains, still near VCC, share their charge with INT and XR. Against the lock, every edge is still 0.9 to 1.4 deg off 20 ns after a wake from 600 ns down (wake against the lock note), which misses the `wake_error_long` row at tt, slow_cold and fast. Three attempts restored the drains at wake. Each met the row by a wide margin, and each failed an operating point in a deck that CI runs, so the servo stays as it was and the row stands in the pending list.

## The restore

The attempts share one design, in the servo cell of commits 592f0f9, c0998d1, 052825a and 578f92e. They are in the history of this project but not in its tree.

- A small sequencer in each servo makes HOLD and HOLDBD from HOLDB. On entry the hold switches open 0.23 to 0.31 ns after HOLDB falls, with a 0.04 to 0.09 ns edge, and the dummies turn on 0.20 to 0.34 ns after that. At wake a 20.8 kohm and 0.6 pF delay holds the servo's own switches for about 10 ns after HOLDB at typical, and the dummies turn off 0.2 to 0.3 ns before the switches close. The signal path still wakes on HOLDB.
- Three five-transistor OTAs in unity gain, biased from the tail line only while HOLD is high, put D1, INTO and XRD on copies of X1, INT and XR through 4/0.45 µm switches. A mirror in triode puts about half its 1600 µm² of gate on its drain, so each restore moves about 0.6 pC, which needs about 67 µA and 8 ns. That is why the release waits.
- The hold switches are 8/0.45 µm with 4/0.45 µm dummies, and the sense tail's gate is filtered so that it stays on until the switches are open at entry.
- CX1 and CXR are removed, because the restore undoes the lift whatever its size. The servo's device area falls from 25,121 to 13,704 µm². One XR reference shared by the four servos was not tried.

## What it gave

`signoff sim signoff/quadclk.toml wake_long --corner C --samples 0`, with the benches of commit da687d8 and the servo of commit c0998d1 merged in (the last column with `--at down_us=1` and `--at down_us=1000`):

| Corner | Error at 20 ns, servo as built | Error at 20 ns, with restore | Spacing change at 20 ns | Drift, last 10 ns | 1 µs down, 1 ms down |
|---|---|---|---|---|---|
| tt | 1.161 deg | 0.080 deg | 0.007 deg | 0.009 deg | 0.079, 0.127 deg |
| slow | 0.923 deg | 0.063 deg | 0.039 deg | 0.006 deg | |
| slow_cold | 1.156 deg | 0.050 deg | 0.011 deg | 0.008 deg | |
| fast | 1.402 deg | 0.160 deg | 0.014 deg | 0.012 deg | |
| fast, 85 C | | | | | 0.115, 0.265 deg |

The 1 ms power-down was simulated whole: nothing switches while the macro is down, so a 1 ms hold run takes about half a minute. Over it INT drifts by +59.7 mV, X1 by +25.6 mV and XR by +2.1 mV at fast and 85 C with the servo as built. With the restore, X1 and XR lift by 42 to 71 mV while down and are back within 2.7 mV of their running values before release at every corner. After the release every output moves a further 0.2 to 0.3 deg over about 10 ns while INT and X1 rise together by 3 to 4 mV, and the cause was not found. The phase margin falls to 66.6 to 70.5 deg, power at tt is 71.33 mW, and the correction range and levels rows are unchanged. The figures from the release on come from runs of those servo versions with the benches of commit a183c0c, as the drain restore note of commit 8533c0f records them. The 1 ms drift of the servo as built comes from its hold deck run whole at fast and 85 C on a copy of the run folder of `signoff sim signoff/quadclk.toml wake_long --corner fast --samples 0` at commit da687d8, with the temperature set to 85 C and the hold run to 1 ms.

## Why it is not built in

| Servo commit | Restore buffers while the servo runs | Deck whose operating point fails |
|---|---|---|
| 592f0f9 | tail switched in series | `levels` at slow_cold, in its full-correction sweep |
| c0998d1 | tail gates switched, nodes left to leakage | `servo` at fast |
| 052825a | biased from NB, following their held node | `wake_long` hold run at tt |
| 578f92e | tail gates switched, mirror and output parked at VCC | `levels` at tt, `wake` at fast and 85 C |

Each failure ends in "Transient op failed, timestep too small", after gmin and source stepping fail, at a CML1 transistor whose emitter takes the servo's steering current. More Newton iterations (`itl1=1000`), 100 gmin and source steps, source stepping alone and the transient fallback with a 10 µs supply ramp all fail the same way on copies of the failing decks. With the OTAs taken out of 578f92e the `levels` sweep at tt still fails, so the sequencer and the smaller switches take part. A version with a 1 µm keeper from NB on each OTA tail and no parking converged in the `wake` deck at fast and 85 C, but failed in `levels` at tt and `servo` at fast. A design that converges in every deck at every corner is still to be found, and the rows of the servo as built stay as they were.
