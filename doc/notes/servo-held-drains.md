# Held gates follow their drains through a power-down

The clean-clone CI run of commit a361291 failed: the `pd_current` row read 6.04 µA at fast and 85 C against 5 µA. At commit 850575b it had read 1.63 µA.

## Cause

With the drain pull-ups gone (held gates note), each servo's diode drains D1, INTO and XRD charge to VCC through the held mirror PMOS on their own. Those mirrors keep their running gate voltage, and nothing sinks their current once the sense tail is off, so the drains rise at a few µA into their capacitance and then creep in as the mirrors leave saturation. The `wake` bench read the supply 15 to 20 ns after PD rose, in the tail of that charging.

A copy of the `wake` deck at fast and 85 C with PD held for 500 ns (step limit 20 ps, run to 450 ns, every other line unchanged) gave:

| Time after PD rose | 7 ns | 12 ns | 17 ns | 27 ns | 57 ns | 97 ns | 197 ns | 437 ns |
|---|---|---|---|---|---|---|---|---|
| Supply current | 29.2 µA | 8.26 µA | 5.79 µA | 1.23 µA | 0.93 µA | 0.53 µA | 0.19 µA | 0.065 µA |
| D1 of servo 0, VCC is 2.625 V | 2.169 V | 2.243 V | 2.323 V | 2.438 V | 2.519 V | 2.567 V | 2.611 V | 2.624 V |

The held gates follow their drains. As a mirror's drain-source voltage falls from saturation to zero, its channel charge moves, and since the gate is held on its own charge, its voltage rises. The integrator's node INT has CINT and the much smaller MLA gate, so it moves little. Hold runs of 1 µs at the four corners (`wake_long` hold deck, servo of commit a361291) gave these lifts above the running value, in mV:

| Corner | Node | 17 ns | 97 ns | 297 ns | 597 ns | 1000 ns |
|---|---|---|---|---|---|---|
| tt | X1 | 4.8 | 32.6 | 53.0 | 54.2 | 54.2 |
| tt | XR | 31.3 | 52.7 | 62.7 | 63.2 | 63.3 |
| tt | INT | 15.0 | 15.1 | 15.1 | 15.1 | 15.1 |
| slow | X1 | 3.5 | 34.8 | 59.2 | 61.0 | 61.0 |
| slow | XR | 31.5 | 57.2 | 70.3 | 71.2 | 71.2 |
| slow_cold | X1 | 2.0 | 24.3 | 43.4 | 44.3 | 44.4 |
| slow_cold | XR | 27.4 | 46.7 | 55.0 | 55.4 | 55.4 |
| fast | X1 | 6.2 | 28.4 | 45.1 | 46.0 | 46.1 |
| fast | XR | 30.3 | 46.5 | 53.6 | 54.0 | 54.0 |

So the `wake_long` bench, which read the held nodes 17 ns into the power-down, woke from a state that a long power-down does not leave. The first cut with drain pull-ups reached nearly the settled lift within ns (74 mV on X1 and 80 mV on XR at typical), which is why it missed the drift row. That was the same lift and not a race with the switches.

## Fixes of the benches

- The `wake` deck runs a second transient after its wake run. It starts from the operating point with PD high, so every node has settled, and runs 5 ns. `pd_current_ua` is its mean supply current, and the post step fails if the two halves of that window differ by more than 2% or 10 nA, whichever is larger. The first cut allowed 1 nA, and four of the five mismatch samples at tt failed it in the clean-clone run of commit 4939ac6: each start moves the current by up to 5 nA around its settled 2 to 8 nA. 10 nA is 0.2% of the limit. The 15 to 20 ns figure is still printed, as `pd_current_early_ua`.
- The `wake_long` hold run keeps PD high for 600 ns and reads the held nodes at the end. The post step fails if any held node moved by more than 1 mV over the last 100 ns. Between 603 ns and 1003 ns no held node moved by more than 0.10 mV at any corner. The input sine ramps off from 39 to 40 ns, once every tail is off, so the step can grow. At 603 ns no held node differs by more than 0.002 mV from the run with the sine on, at tt, slow_cold and fast.

## Result with the servo of commit a361291

| Run | Result |
|---|---|
| `signoff sim signoff/quadclk.toml wake --corner fast --at temp=85 --samples 0`, new deck | settled power-down current 0.0216 µA, 15 to 20 ns after PD rose 6.04 µA, wake 5.27 ns |
| `signoff sim signoff/quadclk.toml wake_long --corner C` at tt, slow, slow_cold, fast, hold run of 600 ns | wake 5.89, 7.29, 6.53, 4.86 ns; drift over the last 10 ns 0.058, 0.069, 0.066, 0.038 deg against 0.05 |
| The same at tt, slow_cold and fast with a 1 µs hold run | drift 0.058, 0.066, 0.038 deg |

The slow run with the 1 µs hold hit the signoff time-out of 30 minutes before it ended. That hold run kept the sine on, and its step stayed near 18 ps.

The drift is not the servo settling from the operating point. The `quad` deck at tt run to 55 ns from its operating point, with no power-down, drifts 0.0009 deg over 45 to 55 ns. After the long power-down the drift over successive 10 ns windows from 15 ns is 0.465, 0.140, 0.064 and 0.058 deg. At release the drains are still near VCC. X1 and XR keep most of their lift, and their diode loops take it back only slowly, while the integrator takes up the mirror error in the meantime.

## Design fix

This is the third attempt at the held gates. The first, with pull-ups, read 0.086 deg at tt. The second, without them, read 0.058 to 0.069 deg once the hold run settled, as above. The third adds a 9 pF cap_cmim from X1 to VCC and from XR to VCC in each servo (CX1 and CXR, the same size as CINT), so the same channel charge lifts them less.

| Run, servo with CX1 and CXR | Result |
|---|---|
| `signoff sim signoff/quadclk.toml wake_long --corner C` at tt, slow, slow_cold, fast | wake 5.89, 7.29, 6.53, 4.86 ns; drift over the last 10 ns 0.017, 0.011, 0.019, 0.026 deg |
| Held lifts in those runs | X1 +31.2 mV, XR +27.1 mV at tt; +33.1 and +28.2 mV at slow |
| `signoff sim signoff/quadclk.toml wake --corner slow --samples 0` | wake 7.19 ns |
| `signoff sim signoff/quadclk.toml servo --corner tt,slow_cold,fast` | phase margin 76.7, 71.3, 69.5 deg (71.0, 67.6, 68.1 without) |
| `signoff sim signoff/quadclk.toml quad --corner tt --at fin=2e9 --samples 0` | spacing 89.84 to 90.18 deg, drift 0.023 deg, power 71.32 mW |

A variant with CXR alone read 0.033 deg at tt, and its slow hold run stopped at the operating point with "timestep too small", so it was dropped.

These runs were made on a copy of the project whose netlists and benches equal those of commit 4939ac6, which adds CX1 and CXR. The caps take area: two more 78 by 78 µm plates per servo, like CINT. The servos are not drawn yet.

The servo of commit 578f92e restores each held drain from a buffered copy of its held node at wake and no longer has CX1 and CXR, so the lifts, caps and wake figures above belong to the earlier servo (drain restore note).
