# Steering source mismatch in the running-lock skew

## The fault

The `skew_lock_*` rows ran at slow only, and slow_cold and fast had been run over 15 samples. A separate lock search (2.5 ps step, lock within 0.02 mV) read 0.527, 0.605, 0.647 and 0.717 deg over 30 fixed-seed samples at slow_cold, 2 GHz, for the four adjacent spacings (CK0 to CK90 first), a miss of the specification's 0.7 deg on CK270 to CK0.

This project's `quad_lock` on commit 44e38d8 reads 0.509, 0.551, 0.593 and 0.670 deg there (`signoff sim signoff/quadclk.toml quad_lock --corner slow_cold --at fin=2e9 --samples 30`, extracted core), within the row by 4%. Its samples 1 to 15 alone read 0.375, 0.387, 0.376 and 0.538 deg, and samples 17, 21 and 28 sit 1.30 to 1.56 deg off the mean CK270 to CK0 spacing. The last step of samples 1, 5, 10, 17, 21 and 28, rerun with a 1.25 ps step, moved their spacings by at most 0.018 deg, and rerun over 12 ns in place of 6 ns, moved the spacings of its last 2 ns by at most 0.047 deg. So this bench's figures stand for its own lock search, and the 0.05 deg between the two searches was not traced. Either way the margin at slow_cold was small. The `skew_lock_*`, `lock_residual` and `lock_drift` rows now run at slow and slow_cold.

## Cause

The servo nulls each output's mean, so it takes out the duty part of the spacings and leaves the delay-like part, the mean of each output's rising and falling edge. One-unit runs at slow_cold and 2 GHz on the schematic (every cell from its schematic, no kit mismatch, one device of buffer 0 changed per run) gave the change of that delay at buffer 0's load. Each change was turned into one sigma of that device's kit mismatch: 10% of area for an npn13G2 unit, and for a MOS the current sigma of a 60-draw kit mismatch run at typical with the gate voltage held (3.6% for 4/0.5 µm, 1.86% for a 20/0.5 µm tail unit, 1.1% for the 8/0.5 µm PMOS diode and 1.0% for the 40/0.5 µm steering source).

| Device, one sigma | Delay at the load | Units in one buffer | Delay variance per buffer |
|---|---|---|---|
| Middle pair unit | 0.078 deg | 8 | 0.049 deg² |
| CML1 pair unit | 0.034 deg here, 0.020 deg in the buffer across | 8, and 8 across | 0.012 deg² |
| CML1 tail unit | 0.040 deg | 6 | 0.009 deg² |
| CML2 unit | 0.029 deg | 8 | 0.007 deg² |
| Steering diode MPP and source MCT | 0.037 and 0.036 deg | 1 each | 0.003 deg² |
| CML1 degeneration resistor | 0.027 deg | 1 | 0.001 deg² |
| Follower unit, follower tail unit, middle and CML2 tail units | 0.001 to 0.003 deg | | under 0.001 deg² |

The npn13G2 units change the delay through their junction charge, which each unit's 10% area draw scales and which loads a resistive node. The CML1 tail current sets that stage's delay as well, so every source that feeds or draws on that tail enters.

The steering source MNP of each servo (4/0.5 µm, one finger) sets the PB mirror, and MCT takes that current, one tail unit's worth, out of the CML1 tail. Widening MNP by 1% moved the delay by 0.020 deg, which with its 3.6% gives 0.072 deg. A 30-sample run at slow_cold on the schematic with only MNP changed, same seeds, measured its share directly: the per-sample change of each adjacent spacing's delay part has a sigma of 0.16 to 0.25 deg, so MNP alone carried about 0.013 to 0.031 deg² per buffer (0.18 to 0.21 deg and 0.016 to 0.022 deg² at the running lock on the extracted core), as much as the CML1 pair and its tails together. That is more than the 0.005 deg² that the width step predicts, and the cause of the difference was not traced.

## Fix

MNP is a copy of a CML1 tail unit (20/0.5 µm, four fingers) and MPP a copy of MCT (40/0.5 µm, eight fingers), so both mirrors are 1 to 1 and track at every corner. The same 60-draw run gives them 1.86% and 1.0% of current mismatch. The steering current is 250 µA, where MNP's narrow 4 µm channel gave 272 µA before, and each servo draws 200 µA more, 73.0 mW at typical in all (`signoff sim signoff/quadclk.toml quad --corner tt --at fin=2e9 --samples 0`). The correction range reads 18.81 to 19.08 mV and the phase margin 72.6 to 74.7 deg at slow_cold and fast (`signoff sim signoff/quadclk.toml levels servo --corner slow_cold,fast`). No drawn device changed.

## Attempts

| Attempt | Change | Result |
|---|---|---|
| 1 | MNP at 19.5/2 µm in two fingers, 39 µm², 0.67% of current mismatch, the same 54 µA at typical | Schematic, slow_cold, 30 samples at the running lock: 0.390, 0.387, 0.409 and 0.432 deg. Extracted core, same run: 0.450, 0.543, 0.563 and 0.552 deg against 0.509, 0.551, 0.593 and 0.670 deg with the same seeds. Not adopted: at the gate voltage of the tail line its current moved -26% (fast, -40 C) to +21% (slow, 85 C) against a 0.5 µm tail unit, relative to typical, and the steering current and correction range with it |
| 2 | As 1, with two middle-pair units per side in place of four (875 µA each when switched, still below the peak of transit frequency at -40 and 85 C) | Not adopted. One-unit runs keep 0.081 deg per unit with two or three units, so the middle pair's delay variance falls to 0.027 deg² per buffer. But each unit's offset grows, so the duty part at the static null, which the locked `skew_sigma_*` rows read, rose from 0.169 to 0.216 deg to 0.285 to 0.340 deg (30 samples at slow_cold, static null, schematic). At the running lock on the schematic it read 0.386, 0.471, 0.410 and 0.357 deg, no clear gain over attempt 1 with that draw, since removing units shifts every later device's draw |
| 3 | MNP and MPP as 1 to 1 copies (the fix above) | Built. Extracted core, slow_cold, 30 samples at the running lock: 0.453, 0.558, 0.582 and 0.550 deg with the same seeds |

The schematic runs are `signoff sim signoff/quadclk.toml quad` or `quad_lock --corner slow_cold --at fin=2e9 --samples 30 --schematic`, and the extracted ones the same without `--schematic`. The one-unit runs, the 60-draw run, the mirror runs and the split of each spacing into its delay and duty parts were made by decks and scripts outside the project.

## Result

Each servo at its running lock, 30 fixed-seed samples, 2 GHz, extracted core:

| Corner | CK0-CK90 | CK90-CK180 | CK180-CK270 | CK270-CK0 | Largest residual | Largest drift | Run |
|---|---|---|---|---|---|---|---|
| slow | 0.490 deg | 0.612 deg | 0.635 deg | 0.599 deg | 0.098 mV | 0.041 deg | clean-clone CI of commit 9a8f19f |
| slow_cold | 0.453 deg | 0.558 deg | 0.582 deg | 0.550 deg | 0.034 mV | 0.043 deg | the same CI |
| tt | 0.423 deg | 0.528 deg | 0.559 deg | 0.532 deg | 0.056 mV | 0.042 deg | `signoff sim ... quad_lock --corner tt ...` on commit 9a8f19f |
| fast | 0.406 deg | 0.485 deg | 0.524 deg | 0.501 deg | 0.052 mV | 0.043 deg | `signoff sim ... quad_lock --corner fast ...` on commit 9a8f19f |

Before, with the same seeds, slow read 0.525, 0.598, 0.640 and 0.672 deg (clean-clone CIs of commits cf1463a and 44e38d8, the same circuit) and slow_cold the 0.509 to 0.670 deg above. CK90 to CK180 at slow rose by 0.014 deg, within the sampling error of a 30-sample sigma, and every other spacing at slow and slow_cold fell.

In the same CI every row that is built held its limit. Against the clean-clone CI of commit cf1463a, the circuit of commit 44e38d8: power at typical rose from 71.1 to 73.0 mW, the correction range from 19.97 to 21.15 mV to 18.81 to 20.79 mV, the phase margin from 72.3 to 76.6 deg to 72.6 to 76.6 deg with crossover at 0.37 to 1.68 MHz, and the settled power-down current from 0.0719 to 0.0873 µA. The supply current 4.6 to 9.6 ns after PD rises, which no row holds, reads 226.3 µA at fast and 85 C, where the datasheet gave 70.5 µA from an earlier run. The mirror's diode and source are five times wider, and their drains charge towards VCC in the first tens of ns down, which is the likely cause. It was not traced further. The locked `skew_sigma_*` rows at the static null read 0.450 to 0.468 deg against 0.446 to 0.563 deg. The jitter stretch row, a listed miss, reads 287 fs at typical and 316 fs at slow against 287 to 288 fs and 317 fs, and `wake_error_long` 0.30 to 0.53 deg against 0.30 to 0.55 deg. The wake after power-downs of 1 µs and longer (`wake_long_power_down`) was not simulated again; MNP and MPP hold no node through a power-down.
