# KLU and the operating point

Every deck keeps the SPARSE solver, because KLU does not find the operating point of the macro reliably at the slow and slow_cold corners.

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

No threshold gave an operating point at every corner, and the failures move between corners with the threshold and even with the step limit, so a setting that passes today could fail after any change to the netlist. A run that finds no operating point voids a whole CI, which costs more than the 30 to 45% that KLU saves on a `quad` run. `pd_pin` and `core_ac` converge with KLU, but they run for under 3 s, and KLU saved them under a second.

A deck's own `.option` line follows the configuration's options in the deck that signoff writes, so it overrides them for that bench alone. In a small deck with both lines, the later `reltol` was the one in force, and `.option sparse` after a `klu` gave SPARSE. A noise deck could therefore keep SPARSE even if the configuration chose KLU.

Runs, on the working tree of branch ci-time at commit a183c0c with only the named deck changed. Each `build/cmp/cfg_*.toml` is `signoff/quadclk.toml` (and `build/cmp/core_klu.toml` is `signoff/core.toml`) with the bench's deck pointed at the changed copy:

- default threshold: `signoff sim build/cmp/cfg_k3.toml quad --corner C --at fin=F --samples 0 --out build/cmp/k3_quad_C_F`, likewise `cfg_k4.toml`, for tt at 2 GHz, slow at 1.6, 2.0 and 2.4 GHz and slow_cold at 2.4 GHz, and `signoff sim build/cmp/cfg_klu.toml B --corner C --samples 0 --out build/cmp/klu_B_C` for `servo`, `levels`, `pd_pin` and `ppf_ac` (`--at fin=2e9`), and `signoff sim build/cmp/core_klu.toml core_ac --corner C --samples 0`, each at tt, slow, slow_cold and fast
- `pivrel=1e-2`, 3 ps: `signoff sim signoff/quadclk.toml quad --corner tt,slow,slow_cold,fast --at fin=1.6e9,2e9,2.4e9 --samples 0 -j 2 --out build/cmp/new_quad12` with the deck changed in the working tree
- `pivrel=0.1`: `signoff sim build/cmp/cfg_p1em1.toml quad --corner slow_cold --at fin=1.6e9,2e9,2.4e9 --samples 0 -j 2 --out build/cmp/p1_slowcold` (3 ps), `signoff sim build/cmp/cfg_kp2.toml quad --corner tt,slow,slow_cold,fast --at fin=1.6e9,2e9,2.4e9 --samples 0 -j 2 --out build/cmp/kp2_quad12` (2 ps, and `cfg_kp2.5.toml` for 2.5 ps), and `signoff sim signoff/quadclk.toml servo levels ppf_ac --corner tt,slow,slow_cold,fast --samples 0 -j 2 --out build/cmp/new_rest` with those decks changed in the working tree
- the SPARSE references: `build/cmp/base_quad12`, `build/cmp/base_rest` and the single-corner `base_*` runs of the CI run-minutes note
