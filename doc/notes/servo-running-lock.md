# Skew at the servos' running lock

The locked `skew_sigma_*` rows read each servo at its static null, the level that the operating point sets with no input. While the chain switches, the running loop crosses over at a few hundred kHz and settles over microseconds, so a real die sits at the running lock instead: the integrator level at which the running mean of the output equals the servo's own null. There the servo nulls the output mean, and with it the duty cycle, against the sense stage's offset. An error of e in that mean moves the sampling edge by about 0.3 deg per mV at slow (0.296 deg per mV, nominal slow run with the integrators 5 mV apart), far more than at the static null, where the same error is divided by the chain's DC gain.

## Bench

`quad_lock` (`quadclk/quad_lock.py`, deck `benches/quad_lock.sp`) runs once for each corner and sample:

1. A 3.5 ns run from the operating point reads each servo's own null (the output differential at the operating point), its integrator level, and the running mean of its output over the last two cycles. At slow and 2 GHz that mean is within 0.04 mV of its value at the end of the full window (12 samples at slow, read from 6 ns runs of the same deck made while this bench was written).
2. Each integrator is set by `.ic` and stepped by a secant until the running mean of its output over the last two cycles is within 0.1 mV of its own null (about 0.03 deg of sampling edge). The first step takes a running gain of -0.2 V/V, measured at slow. A step moves an integrator by at most 0.1 V. Each step is a full `quad` window, 4 ns and four cycles.
3. The last step's window gives the spacings of the falling edges at the loads, as in `quad`, and the drift of each edge over it.

Rows `skew_lock_01` to `skew_lock_30` hold the sigma of each adjacent spacing over 30 fixed-seed samples at slow and 2 GHz, and rows `lock_residual` and `lock_drift` hold every sample's residual and drift. The locked `skew_sigma_*` rows still read the static null at typical.

## The fault

`signoff sim signoff/quadclk.toml quad_lock --corner slow --at fin=2e9 --samples 30 -j 4` on commit 323d6c4 read 0.634, 0.731, 0.781 and 0.712 deg, against 0.523 to 0.573 deg at the static null of the same seeds (`signoff sim signoff/quadclk.toml quad --corner slow --at fin=2e9 --samples 30` on commit 3e0d8f1, the same circuit). Four samples drifted by more than 0.05 deg (0.062 deg at most), and every residual was under 0.096 mV.

Split into the mean of each output's rising and falling edge (delay-like) and half their difference (duty), the delay-like part of the adjacent spacings reads 0.55 to 0.59 deg at both points, and the duty part 0.15 to 0.17 deg at the static null against 0.35 to 0.40 deg at the lock. The split was read from the saved waveforms by a script that is not part of the project, over 26 of the samples at the static null and all 30 at the lock. The own nulls had a sigma of 0.55 to 0.96 mV by buffer, twice the 0.49 mV that the sense pair's threshold mismatch gives. The rest is the sense stage's finite gain. Its output is the integrator, whose level spreads by 30 to 42 mV (sigma) over the samples, and the input pair's drain sat only 0.17 V above its source at slow. Where an integrator sat 50 to 100 mV below centre, the pair neared the edge of saturation and that servo's own null reached -2.6 to -3.8 mV.

## Attempts

All four were run with `signoff sim ... quad_lock --corner slow --at fin=2e9 --samples 30` (or a part of it) on a working copy of commit 323d6c4 with the servo changed as listed. The levels and servo rows came from `signoff sim ... levels` and `servo` on the same copies.

| Attempt | Change | Result |
|---|---|---|
| 1 | Input pair 360/4.5 µm (1620 µm²), tail 4/16 µm (about 1 µA), reference current 4/32 µm | Own nulls 0.21 to 0.32 mV sigma. The mirror's diode and XR rose by 160 mV at a quarter of the current, so CA and CB fell from 0.80 to 0.34 V and the correction range from 19.8 to 15.7 mV. In sample 20 one servo ran out of correction and its own null read +61 mV |
| 2 | As 1, with the mirror and XR devices at 40/40 µm | Range back to 19.8 to 21.2 mV, but XR back at 1.49 V and the pair's source higher, so low integrators gave own nulls of -5.5 and -10.4 mV. The first 13 samples read up to 1.13 deg |
| 3 | Input pair 270/6 µm, mirror 40/40 µm | Static runs only: own nulls of -6.1, -3.4 and -6.5 mV on the three worst servos |
| 4 | As 1, with the mirror and XR devices at 40/20 µm | Built. XR sits at 1.579 V at slow, 90 mV higher, and the pair's drain 0.23 V above its source. The three worst servos read -0.49, -0.18 and -0.54 mV. CA and CB sit at 0.52 V. Correction range 19.97 to 21.15 mV, phase margin 72.3 to 76.6 deg, crossover 0.38 to 1.74 MHz |

## The fix

The sense pair has four times the gate area (1620 µm² each), for 0.25 mV of threshold offset, and a quarter of the tail current, so that the gates' lower sense pole and the lower crossover keep their ratio and the phase margin rises. The mirror and the reference diode run at 0.5 µA in 40/20 µm devices, which holds XR, and with it the integrator's centre, 90 mV above where it was. That keeps the pair saturated over the integrator's spread. The servo's device area goes from 25,184 to 25,358 µm² (gate, MIM and rppd from its netlist).

## Result

The clean-clone CI of commit cf1463a (`signoff run signoff/quadclk.toml` inside `.ci/run`) read 0.525, 0.598, 0.640 and 0.672 deg for the four adjacent spacings at slow, 2 GHz, over the 30 samples at the running lock, against 0.634 to 0.781 deg before. Every residual was under 0.096 mV and every drift under 0.042 deg. 21 samples needed one step, eight two and one three. The own nulls now have a sigma of 0.25 to 0.31 mV by buffer and reach 0.76 mV at most. Split as above, the duty part of the spacings fell from 0.35 to 0.40 deg to 0.16 to 0.20 deg, and the delay-like part reads 0.55 to 0.61 deg, as before.

In the same CI every other row that is built held its limit, apart from the stretch jitter row, which stays pending. Three rows moved noticeably against the clean-clone CI of commit 5b7ec31, all within their limits: `pd_rest` from 0.64 to 0.95 mV up to 3.15 to 3.58 mV, `vce_max_cold` from 1.336 to 1.382 V, and `pd_current` from 0.0594 to 0.0719 µA. Their causes were not traced. The phase margin reads 72.3 to 76.6 deg and the correction range 19.97 to 21.15 mV. `wake_error_long`, pending before at 0.85 to 1.22 deg, reads 0.30 to 0.55 deg, and its pending row is gone. The mirror devices now have half the gate area and a quarter of the current, so their channel charge lifts the held gates less when the drains rise, which is the likely reason. The runs did not separate it.

Outside CI, `signoff sim signoff/quadclk.toml quad_lock --corner C --at fin=2e9 --samples N` on commit cf1463a read:

| Corner | Samples | CK0-CK90 | CK90-CK180 | CK180-CK270 | CK270-CK0 | Largest residual | Largest drift |
|---|---|---|---|---|---|---|---|
| tt | 30 | 0.471 deg | 0.515 deg | 0.563 deg | 0.634 deg | 0.074 mV | 0.040 deg |
| slow_cold | 15 | 0.375 deg | 0.387 deg | 0.376 deg | 0.538 deg | 0.022 mV | 0.043 deg |
| fast | 15 | 0.350 deg | 0.305 deg | 0.373 deg | 0.546 deg | 0.068 mV | 0.043 deg |

The tt run asked for 30 samples and finished. The slow_cold and fast runs asked for 15 samples each to fit the time, so their sigma has a standard error of about 19%. These corners are not CI rows.

The delay-like part, the charge of each device scaled by its area draw, is untouched by any offset servo and is most of what is left.

Commit 9a8f19f made each servo's steering source a copy of a tail unit, and these rows now run at slow_cold as well. The design note on the steering source mismatch gives the skew since.
