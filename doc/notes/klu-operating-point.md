# KLU and the operating point

Every deck that starts from the running macro keeps the SPARSE solver, because KLU does not find the operating point of the running macro reliably at the slow and slow_cold corners. The wake run of `wake_long` starts with the macro powered down, and it takes KLU (below).

With `.option klu` added to a deck and nothing else changed, KLU reported singular matrices during the search (at an internal base node of a core HBT at slow, and at a CML2 tail, a follower output and the emitter of a bias-cell HBT at slow_cold). Dynamic gmin stepping, true gmin stepping and source stepping all failed, and the run ended with "Transient op failed, timestep too small". SPARSE finds the same points with dynamic gmin stepping alone. The cause is KLU's pivoting, since the same netlists converge with SPARSE, and KLU has a relative pivot threshold (`pivrel`) but no absolute one (`pivtol`), which SPARSE uses during gmin stepping. Where KLU did converge, it gave the figures of SPARSE to every printed digit for `quad`, `levels`, `ppf_ac`, `pd_pin` and `core_ac`, and within 1e-4 deg of phase margin for `servo`.

| Deck | KLU setting | Operating point failed at | Found at |
|---|---|---|---|
| `quad`, 3 ps and 4 ps step | default | slow at 1.6, 2.0 and 2.4 GHz, slow_cold at 2.4 GHz | tt at 2 GHz |
| `quad`, 3 ps | `pivrel=1e-2` | slow_cold at 1.6, 2.0 and 2.4 GHz | tt, slow and fast at all three |
| `quad`, 3 ps | `pivrel=0.1` | | slow_cold at all three (the only corner run) |
| `quad`, 2 ps and 2.5 ps | `pivrel=0.1` | slow at 1.6, 2.0 and 2.4 GHz | tt, slow_cold and fast at all three |
| `levels` | default | slow, slow_cold | tt, fast |
| `levels` | `pivrel=0.1` | slow, slow_cold | tt, fast |
| `ppf_ac` | default, 2 GHz | slow, slow_cold | tt, fast |
| `ppf_ac` | `pivrel=0.1`, 1.6 to 2.4 GHz | slow at all three | tt, slow_cold and fast |
| `servo` | default | slow_cold | tt, slow, fast |
| `servo` | `pivrel=0.1` | | every corner |
| `pd_pin`, `core_ac` | default | | every corner |
| `wake_long`, its wake run (PD high at the operating point) | default | | tt, slow, slow_cold, fast, and fast at 85 C (dynamic gmin stepping, with a singular-matrix warning at slow) |

No threshold gave an operating point at every corner, and the failures move between corners with the threshold and even with the step limit, so a setting that passes today could fail after any change to the netlist. A run that finds no operating point voids a whole CI, which costs more than the 30 to 45% that KLU saves on a `quad` run. `pd_pin` and `core_ac` converge with KLU, but they run for under 3 s, and KLU saved them under a second.

A deck's own `.option` line follows the configuration's options in the deck that signoff writes, so it overrides them for that bench alone. In a small deck with both lines, the later `reltol` was the one in force, and `.option sparse` after a `klu` gave SPARSE. A noise deck could therefore keep SPARSE even if the configuration chose KLU.

Runs, on the working tree of branch ci-time at commit a183c0c with only the named deck changed. Each `build/cmp/cfg_*.toml` is `signoff/quadclk.toml` (and `build/cmp/core_klu.toml` is `signoff/core.toml`) with the bench's deck pointed at the changed copy:

- default threshold: `signoff sim build/cmp/cfg_k3.toml quad --corner C --at fin=F --samples 0 --out build/cmp/k3_quad_C_F`, likewise `cfg_k4.toml`, for tt at 2 GHz, slow at 1.6, 2.0 and 2.4 GHz and slow_cold at 2.4 GHz, and `signoff sim build/cmp/cfg_klu.toml B --corner C --samples 0 --out build/cmp/klu_B_C` for `servo`, `levels`, `pd_pin` and `ppf_ac` (`--at fin=2e9`), and `signoff sim build/cmp/core_klu.toml core_ac --corner C --samples 0`, each at tt, slow, slow_cold and fast
- `pivrel=1e-2`, 3 ps: `signoff sim signoff/quadclk.toml quad --corner tt,slow,slow_cold,fast --at fin=1.6e9,2e9,2.4e9 --samples 0 -j 2 --out build/cmp/new_quad12` with the deck changed in the working tree
- `pivrel=0.1`: `signoff sim build/cmp/cfg_p1em1.toml quad --corner slow_cold --at fin=1.6e9,2e9,2.4e9 --samples 0 -j 2 --out build/cmp/p1_slowcold` (3 ps), `signoff sim build/cmp/cfg_kp2.toml quad --corner tt,slow,slow_cold,fast --at fin=1.6e9,2e9,2.4e9 --samples 0 -j 2 --out build/cmp/kp2_quad12` (2 ps, and `cfg_kp2.5.toml` for 2.5 ps), and `signoff sim signoff/quadclk.toml servo levels ppf_ac --corner tt,slow,slow_cold,fast --samples 0 -j 2 --out build/cmp/new_rest` with those decks changed in the working tree
- the SPARSE references: `build/cmp/base_quad12`, `build/cmp/base_rest` and the single-corner `base_*` runs of the CI run-minutes note

## The long wake's wake run

The wake run of `wake_long` holds PD high through its operating point, so every tail is off and the servos' held nodes are set by `.ic`. With `.option klu` added and nothing else changed, its operating point was found at every corner that CI runs it at, and at fast and 85 C. At slow KLU warned of a singular matrix at an internal base node of a core HBT before dynamic gmin stepping finished, as with the running macro, so a later netlist could still lose it. A lost operating point fails the run and the CI, and is never a pass. Every figure that the bench prints was the same as with SPARSE to the last printed digit:

| Run | Wake | Drift, last 10 ns | Error 20 ns after wake, CK0 to CK270 | Spacing change | Wake run, SPARSE | Wake run, KLU |
|---|---|---|---|---|---|---|
| tt, 1 µs down | 5.8713 ns | 0.01728 deg | -1.1583, -1.1477, -1.1569, -1.1596 deg | 0.01057 deg | 449 s | 389 s |
| fast, 85 C, 1 µs down | 5.2289 ns | 0.01614 deg | -1.2080, -1.1975, -1.2071, -1.2081 deg | 0.01051 deg | 496 s | 412 s |
| slow, 600 ns down | 7.1489 ns | 0.01151 deg | -0.9094, -0.9102, -0.9192, -0.9233 deg | 0.01394 deg | 514 s | 457 s |
| slow_cold, 600 ns down | 6.5122 ns | 0.01899 deg | -1.1443, -1.1427, -1.1532, -1.1559 deg | 0.01162 deg | 480 s | 461 s |
| tt, 600 ns down | 5.8713 ns | 0.01723 deg | -1.1596, -1.1490, -1.1583, -1.1609 deg | 0.01056 deg | 482 s | 464 s |
| fast, 600 ns down | 4.7176 ns | 0.02587 deg | -1.4022, -1.3909, -1.4009, -1.4004 deg | 0.01130 deg | 488 s | 495 s |

The times are those of the wake run alone, from its deck's and its table's file times, on a machine running five to nine other simulations, so they compare the solvers only roughly, from 1% slower to 17% faster. A fairer comparison started the two solvers' copies of the same 600 ns deck together, at tt and at slow, four runs at a time with four other simulations on the machine:

| Corner | SPARSE, wall and user time | KLU, wall and user time |
|---|---|---|
| tt | 524.1 s, 463.5 s | 443.8 s, 392.1 s |
| slow | 532.0 s, 482.6 s | 443.0 s, 396.1 s |

KLU takes 15 to 18% off the wake run, about 4.5 run-minutes of the 37.6 that the four `wake_long` runs took in the CI of commit ac3fe42. The lock and hold runs of the same bench start from the running macro and keep SPARSE.

Runs: the SPARSE columns are `signoff sim signoff/quadclk.toml wake_long --corner C --samples 0 -j 4` (600 ns) and `signoff sim signoff/quadclk.toml wake_long --corner C [--at temp=85] --at down_us=1 --samples 0 -j 1` (1 µs) at commit 2c0f960, and the KLU columns are ngspice on copies of those run folders' `wake_long.sp` with `.option klu` added after the includes, read by `quadclk.wake_long.figures` against each folder's own `lock.dat`. The paired runs are ngspice under `/usr/bin/time` on copies of the tt and slow decks of the 600 ns runs, one with `.option klu` added and one as written.

