# Longest power-down and repeated power-downs

The datasheet gave the longest power-down that keeps the 20 ns wake, about 1 ms at fast and 85 C, and asked for 1 µs between power-downs. Both came from droop rates and a sensitivity of the phase to the integrator measured before the 9 pF caps on X1 and XR, and from a residue per cycle and the loop's time constant (integrator pedestal note), not from runs of the whole macro (design review of the long power-down repairs, W5). Both are now taken from whole-macro runs outside CI, with the servo as built, before and after the hold sequencer (hold sequencer note).

## Longest power-down

`wake_long` holds the macro down for a chosen time (`down_us`), reads the held nodes once they are still, wakes from the powered-down operating point with them held there, and compares every edge with a run of the same corner that never powers down. Largest error against the lock 20 ns after wake, the four outputs' range, and the largest change of adjacent spacing at that moment:

| Corner | Power-down | Servo of commit 2c0f960 | With the sequencer, commit 0523a63 | Spacing change, with the sequencer |
|---|---|---|---|---|
| tt | 1 µs | -1.148 to -1.160 deg | -1.024 to -1.036 deg | 0.011 deg |
| tt | 1 ms | -1.163 to -1.175 deg | -1.039 to -1.051 deg | 0.011 deg |
| fast, 85 C | 1 µs | -1.197 to -1.208 deg | -1.024 to -1.035 deg | 0.010 deg |
| fast, 85 C | 1 ms | -3.765 to -3.783 deg | -3.629 to -3.645 deg | 0.017 deg |

The wake itself took 5.75 and 5.10 ns with the sequencer, at typical and at fast and 85 C, after both power-downs. Between 1 µs and 1 ms the error grows by 0.015 deg per ms at typical and by 2.61 deg per ms at fast and 85 C (2.58 before the sequencer), because the held nodes droop by leakage, fastest when hot. A wake is done once every edge stays within 5 deg of the lock, so at a constant rate the 20 ns wake holds for power-downs up to 1 µs + (5 - 1.035) / 2.61 ms, about 1.5 ms, at fast and 85 C, and for hundreds of ms at typical. That is a straight-line extrapolation from two runs: the droop of a held node by a leakage current is close to linear over that range, but a power-down of 1.5 ms was not simulated.

Runs: `signoff sim signoff/quadclk.toml wake_long --corner C --at down_us=D --samples 0 -j 1`, with `--at temp=85` at fast, for D = 1 and 1000, on commit 2c0f960 and on commit 0523a63.

## Repeated power-downs

`pd_repeat` runs the whole macro for 6 ns, whose last four cycles are the lock, then powers it down twenty times for 10 ns with 15 ns of running between, and reads every edge against the lock over the end of each running stretch. Largest error after the first and the last power-down, and the change of adjacent spacing after the last:

| Corner | Servo of commit 2c0f960: first, last, spacing change | With the sequencer: first, last, spacing change |
|---|---|---|
| tt | 0.111, 1.118, 0.280 deg | 0.091, 1.084, 0.155 deg |
| fast, 85 C | 0.120, 1.245, 0.207 deg | 0.100, 1.218, 0.156 deg |

Each power-down moves the integrators up by about 3 mV at first and 1.5 mV by the twentieth, and the error grows by 0.09 to 0.10 deg at first and by 0.03 to 0.05 deg by the twentieth. The stack grows more slowly than the count, since the loop takes part of each step back while it runs, but the runs do not show how much each cause gives. A geometric stack with the first step and the twentieth total of these runs levels at about 1.5 deg at typical and 1.8 deg at fast and 85 C, under the 5 deg of the wake, so no spacing between power-downs is needed for the 20 ns wake. That is an extrapolation: bursts of more than twenty power-downs, and power-downs longer than 10 ns inside a burst, were not simulated. A long power-down right after a burst adds its own error (above) to the stack.

Runs: `signoff sim runs/servo.toml pd_repeat --corner C --samples 0 -j 1`, with `--at temp=85` at fast, on commit 2c0f960 and on commit 0523a63.
