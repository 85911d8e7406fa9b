# Middle-pair Vce when the macro powers down, fast and cold

The `vce_max_cold` row (at most 1.5 V, fast corner, -40 C, wake testbench) was missed. The largest value was on a middle pair about 0.3 ns after PD rises. HOLDB falls 0.2 to 0.3 ns after PD, while the tail line only starts to fall about 0.35 ns after PD and is off about 0.3 ns later. The 20u/0.45u hold switches (about 2.6 mA each at fast and -40 C) pulled every follower output, and so every CML1 base, about 0.5 V up within 0.1 ns while the tails still carried current. The CML1 emitter nodes followed, their charging current dipped both CML1 outputs, and the still running middle-pair tail took its emitter node down to about 0.95 V while its collector sat near VCC.

| Netlist of the core | Largest Vce | Run |
|---|---|---|
| Schematic with the wire estimates, before the drawn core | 1.504 V | `signoff sim signoff/quadclk.toml wake --corner fast --samples 0` on a copy of the project before the drawn core |
| Schematic without the wire estimates | 1.550 V | `signoff sim signoff/quadclk.toml wake --corner fast --samples 0 --schematic` |
| Extracted core | 1.570 V | `signoff sim signoff/quadclk.toml wake --corner fast --samples 0` |

The mechanism was confirmed on a copy of the fast deck that `signoff sim` writes, run to 7 ns with NB, HOLDB, PDD and the follower, CML1 and middle-pair nodes saved. The peak of 1.570 V is at 3.375 ns on the middle pair of buffer 3. At 3.4 ns the follower outputs are already at 2.39 V and NB is still at 0.84 V.

## Fix

Each hold switch is now 10u/0.45u with two fingers (about 1.3 mA at fast and -40 C). Against the 0.75 mA follower tail it lifts the follower output about three times slower while the tails still run, and the follower outputs reach VCC once the tails are off. The drawn core has the same device in each hold position, and `signoff run signoff/core.toml` ends in SIGNOFF PASS (DRC, LVS, extraction, `core_quadrature` and the `swapped_taps` fault).

The hold switch cannot simply be made weak, because it must also hold the follower outputs while the tail line comes up at wake. With 5u/1u the PD entry peak went away, but the follower outputs dropped with the tails at wake. The CML1 collectors were still near VCC because the rail drop had not built up, and a CML1 pair reached 1.510 V about 0.85 ns after PD fell (the same `wake` run at fast, with the core drawn at 5u/1u). A stronger switch lifts the CML1 emitter nodes further above their running level, so the step at the hold release grows.

## Results, extracted core

| Corner | vce_max_v | wake_ns | rest_mv | pd_current_ua | Run |
|---|---|---|---|---|---|
| fast, -40 C | 1.405 V | 4.63 ns | 0.160 mV | 3.34 µA | `signoff sim signoff/quadclk.toml wake --corner fast --samples 0 -j 1` |
| fast, 85 C | 1.163 V | 5.02 ns | 0.182 mV | 3.24 µA | same run |
| tt | 1.226 V | 5.66 ns | 0.170 mV | 3.95 µA | `signoff sim signoff/quadclk.toml wake --corner tt,slow --samples 0 -j 1` |
| slow | 1.233 V | 6.94 ns | 0.129 mV | 4.21 µA | same run |

At fast and -40 C the PD entry now reads 1.299 V, the same as running. The largest value is on a CML1 pair at the hold release, 4.1 ns after PD falls.

A `quad` run at tt and 2 GHz (`signoff sim signoff/quadclk.toml quad --corner tt --at fin=2e9 --samples 0 -j 1`) met every row: adjacent phase 89.686 to 90.304 deg, duty cycle 50.04 to 50.06%, edge 15.75 ps, swing 284 mV, power 72.7 mW, largest Vce 1.188 V and drift 0.022 deg.

## Sizes that were tried

Each size below was run on a shortened copy of the fast wake deck (6 ns powered down, 16 ns in all, extracted core with the hold devices replaced). The shortened deck reads up to 0.03 V below the full one.

| Hold switch | At PD entry | At wake | At wake, 0.2 pF on IREF |
|---|---|---|---|
| 20u/0.45u, 4 fingers | 1.546 V | 1.497 V | 1.591 V |
| 15u/0.45u, 3 fingers | 1.439 V | 1.473 V | not run |
| 10u/0.45u, 2 fingers | 1.299 V | 1.400 V | 1.923 V |
| 5u/1u, 1 finger | 1.469 V | 1.489 V | not run |

## 0.2 pF on IREF

With the plain IREF mirror, the charge on the pin overdrove the tail line at wake (see the IREF pin charge note). The tails then carried several times their current, and the 10u/0.45u switch could not hold the follower outputs against them. A middle pair reached 1.951 V about 1.1 ns after PD fell (`python3 crossings/crossings.py --bench wake --corner fast_iref_pin`), against 1.674 V with the former switch. The tracking reference of the tails-that-track-1/R note keeps IREF near 1.8 V while running, so the pin swings far less at wake. With both changes the crossing reads 1.379 V, and every crossing reads at most 1.400 V (`python3 crossings/crossings.py --jobs 8` on commit 78c75c7, corner crossings table).
