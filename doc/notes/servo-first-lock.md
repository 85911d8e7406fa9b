# First lock of the servos and the hold through power-down

While the chain switches, each servo's loop gain is about 70 times lower than at the balanced point, because the output mean moves with the duty cycle and not with the chain's small-signal gain. The first lock after power-up is therefore set by how fast the integrator moves at each point of its range with the clock running.

## Integrator slope across its range

The `first_lock` testbench holds all four integrators at one value through the operating point with `.ic`, lets them go with the 2 GHz clock running, and fits the integrator's slope from 6 to 14 ns. It also reads each output's sampling-edge phase against the input. Runs: `signoff sim runs/servo.toml first_lock --corner CORNER --at vint=0.6,1.0,1.4,1.8,2.2 --samples 0 -j 1`, deck of commit 5f6ae78 on the servo of commit 850575b. Below are the mean integrator voltage over the window, its slope and the phase of CK0 (the four servos agree within 0.3%).

| Corner | INT | Slope | CK0 phase |
|---|---|---|---|
| tt | 0.64 V | +3.88 V/µs | 212.6 deg |
| tt | 1.04 V | +3.77 V/µs | 212.6 deg |
| tt | 1.41 V | +0.66 V/µs | 212.6 deg |
| tt | 1.80 V | -0.39 V/µs | 198.8 deg |
| tt | 2.20 V | -0.40 V/µs | 198.6 deg |
| slow_cold | 0.61 V | +0.77 V/µs | 223.8 deg |
| slow_cold | 1.01 V | +0.75 V/µs | 223.8 deg |
| slow_cold | 1.40 V | +0.41 V/µs | 218.0 deg |
| slow_cold | 1.80 V | -0.33 V/µs | 209.7 deg |
| slow_cold | 2.20 V | -0.33 V/µs | 209.7 deg |
| fast | 0.68 V | +7.59 V/µs | 193.6 deg |
| fast | 1.07 V | +7.27 V/µs | 193.6 deg |
| fast | 1.42 V | +2.37 V/µs | 193.6 deg |
| fast | 1.80 V | -0.33 V/µs | 184.1 deg |
| fast | 2.20 V | -0.36 V/µs | 177.8 deg |

The correction sits at one end below about 1.0 V at every corner, and at the other end above about 1.8 V at typical and slow_cold, where the phase stays flat and the full span is about 14 deg. At fast the phase still moves between 1.8 and 2.2 V, because the level shift there turns off higher. No latch or wrong-sign region shows: the slope points towards the lock from both sides at every corner. The integrator moves far faster from below, where the level shift's leg carries its full current, than from above, where the leg is off.

## First-lock time

Integrating dV over the slope (a short script on the printed figures, outside the repository), with the slope interpolated linearly between the points and the lock taken where it crosses zero, gives the time to come within 5 deg of the lock.

| Corner | Lock (INT, CK0 phase) | From VCC | From 0.6 V |
|---|---|---|---|
| tt | 1.65 V, 203.9 deg | 1.8 µs | 0.5 µs |
| slow_cold | 1.62 V, 213.4 deg | already within 5 deg (the upper end is 3.7 deg from the lock) | 1.2 µs |
| fast | 1.75 V, 185.3 deg | 1.6 µs | 0.2 µs |

The phase between the points is interpolated linearly over 0.4 V steps, so these times are estimates to perhaps 30%, and they hold for the servos without mismatch. Above the highest point the slope of that point is used up to VCC. A servo that has to null a large offset locks nearer one end and takes correspondingly longer from the other. Allow 5 µs after the first power-up before you rely on the phases.

The first lock after power-up starts with every integrator at VCC, because its 9 pF capacitor ties it there, so the time from the upper rail is the one to allow. A lock from the lower rail takes only a fraction of it. A wake from power-down does not depend on these times while the hold lasts.

## Longest power-down

The `servo_leak` testbench holds the servo cell powered down at fast and 85 C with INT, X1 and XR started at 1.65 V and reads each held node's droop from 20 to 40 µs (`signoff sim runs/servo.toml servo_leak --corner fast,tt --at temp=85 --samples 0 -j 1 --out build/runs/leak`, commit 5f6ae78 with the servo of 850575b, which still had the drain pull-ups). Every held node rises towards VCC.

| Node | Fast, 85 C | Typical, 85 C |
|---|---|---|
| INT (9 pF) | 61 mV/ms | 17 mV/ms |
| X1 (mirror gates) | 40 mV/ms | 13 mV/ms |
| XR (reference gate) | 4.4 mV/ms | 1.0 mV/ms |

About 66 mV at the integrator moves an edge by 5 deg (6 mV of integrator per mV of CML1 input offset, and 11 mV of input for 5 deg, from a step run at typical recorded in an earlier version of this note). Counting the integrator alone, a power-down of up to about 1 ms keeps the held correction within 5 deg at fast and 85 C. A rising XR and a rising X1 both act against a rising INT, so the true figure is longer, but this was not simulated over a millisecond. The integrator droops about 30 times faster than the 1.9 mV/ms that the earlier estimate of 36 ms used. While down, the held mirror gate keeps M4 on, so M4 pulls INTO to VCC and the full supply minus the held level sits across the off hold switch MSW, whose 0.45 µm channel leaks. The same run on the servo without the drain pull-ups (the design of commit 02b81b1, run on a copy of the project with the same servo netlist) gave the same droop: 61, 40 and 4.35 mV/ms at fast and 85 C, and 17, 13 and 1.0 mV/ms at typical and 85 C.

No timed acquire was built. While the chain switches, the running time constant of about 1.7 µs corresponds to a loop crossover near 0.1 MHz, so a lock of about 20 ns would need a crossover above the chain's own bandwidth.
