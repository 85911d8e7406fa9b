# Wake judged against the lock

The wake benches took the final phase of every output as the circular mean of the last four cycles of their own run. After a long power-down that run still carries the held nodes' lift, which the loop removes only over its microsecond time constant, so an edge that ended 1 deg off its lock read as settled, and no row showed the error.

## Fix

Every wake figure is now taken against the lock, the sampling-edge phase of the same corner and sample running without a power-down.

| Bench | Lock | Wake figures |
|---|---|---|
| `wake` | the last four cycles of 6 ns of running, ahead of PD in the same run | wake time from PD falling to the first edge after which every edge stays within 5 deg of the lock |
| `wake_long` | a separate 6 ns run with PD low, at the wake run's 2 ps step | wake time as above, the largest error 20 ns after wake (`error_20ns_deg`, row `wake_error_long`, at most 1 deg at every corner), and the largest change of adjacent spacing at the same moment (`spacing_change_20ns_deg`, printed) |

A phase that still moves by more than 0.5 deg over the last 4 ns of the run still counts as not awake, whatever the lock says. The long wake's lock has its own deck because a coarser step reads every edge later by a common amount (0.26 deg at 5 ps, 0.08 deg at 3 ps, time step note), so a lock from the 3 ps `quad` deck would have shifted the error.

## Figures with the servo of commit a183c0c

`signoff sim signoff/quadclk.toml wake_long --corner C --samples 0` with the benches of commit da687d8 and the servo of commit a183c0c, 600 ns down:

| Corner | Wake | Error 20 ns after wake | Spacing change at 20 ns | Drift, last 10 ns |
|---|---|---|---|---|
| tt | 5.87 ns | -1.149 to -1.161 deg | 0.011 deg | 0.017 deg |
| slow | 7.15 ns | -0.909 to -0.923 deg | 0.014 deg | 0.012 deg |
| slow_cold | 6.51 ns | -1.143 to -1.156 deg | 0.012 deg | 0.019 deg |
| fast | 4.72 ns | -1.391 to -1.402 deg | 0.011 deg | 0.026 deg |

The four outputs move together within 0.014 deg, so the converter sees a common delay step and its adjacent spacings barely move. The wake row counts each output's own phase, so the error fails `wake_error_long` at tt, slow_cold and fast, and passes at slow by 0.08 deg. The servo's fix for it is in the drain restore note.

Against the end of its own run the same tt wake read 5.888 ns, and the wake times above move by at most 0.02 ns, so the new reference does not change the wake rows. It changes what they can see.
