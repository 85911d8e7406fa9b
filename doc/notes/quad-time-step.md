# Time step of the quad testbench

The quad testbench limits the transient step to 2 ps. To see whether the systematic phase error comes from that step, the typical run was repeated with a 0.5 ps limit on a copy of its deck, with every other line unchanged, and both decks went through the same post step.

| Figure | 2 GHz, 2 ps | 2 GHz, 0.5 ps | 1.6 GHz, 2 ps | 1.6 GHz, 0.5 ps |
|---|---|---|---|---|
| Spacing 0 to 90 | 90.0577 deg | 90.0589 deg | 89.6535 deg | 89.6535 deg |
| Spacing 90 to 180 | 89.9408 deg | 89.9397 deg | 90.3584 deg | 90.3593 deg |
| Spacing 180 to 270 | 90.0635 deg | 90.0647 deg | 89.6412 deg | 89.6403 deg |
| Spacing 270 to 0 | 89.9377 deg | 89.9365 deg | 90.3505 deg | 90.3510 deg |
| Adjacent phase, lowest and highest | 89.9374, 90.0649 deg | 89.9362, 90.0661 deg | 89.6195, 90.3614 deg | 89.6203, 90.3613 deg |
| 20 to 80% edge | 14.67 ps | 14.39 ps | 15.06 ps | 14.77 ps |
| CPU time | 14 s | 54 s | 15 s | 60 s |

The four spacings and the adjacent extremes move by at most 0.0012 degrees (1.7 fs), so the phase figures do not depend on the time step, because the crossing code interpolates between timepoints. The edge reads about 0.3 ps (2%) slower with the 2 ps step, which leaves the slow-corner edge row well inside its limit.

The systematic error of 0.38, 0.06 and 0.36 degrees at 1.6, 2.0 and 2.4 GHz is therefore not a time-step effect. The spacings alternate in sign around the four outputs, which is a quadrature error between the I and Q pairs, and the `ppf_ac` testbench at tt reads the small-signal quadrature at the CML1 inputs as 269.65, 270.06 and 270.33 degrees at the same three frequencies. The polyphase filter's own quadrature error away from its pole frequencies accounts for the systematic error, within 0.03 degrees, and the 2 ps step stays.

Runs: `signoff sim signoff/quadclk.toml quad --corner tt --at fin=2e9 --samples 0` for the deck as signoff writes it, then ngspice on copies of that deck at 2.0 and 1.6 GHz with the `.tran` step limit at 2 ps and 0.5 ps, and `signoff sim signoff/quadclk.toml ppf_ac --corner tt --at fin=1.6e9,2e9,2.4e9`.

## A coarser step to shorten CI

To see whether a larger step limit could shorten CI, the typical deck at 2 GHz from `signoff sim signoff/quadclk.toml quad --corner tt --at fin=2e9 --samples 0` (commit a361291's design) was run again on copies with the limit at 5 ps and 10 ps, and both copies went through the same post step:

| Figure | 2 ps | 5 ps | 10 ps |
|---|---|---|---|
| Spacings 0-90, 90-180, 180-270, 270-0 | 90.086, 89.884, 90.177, 89.861 deg | 90.093, 89.884, 90.179, 89.851 deg | 90.033, 89.930, 90.128, 89.915 deg |
| Drift | 0.0226 deg | 0.0225 deg | 0.0224 deg |
| 20 to 80% edge | 15.96 ps | 17.14 ps | 18.34 ps |
| Wall time, one thread | 67 s | 29 s | 28 s |

At 5 ps a run takes 2.3 times less, but the edge reads 1.2 ps slower, and at 10 ps the spacings move by up to 0.05 deg. The 2 ps step stays.

## Step limit and windows of the wake testbench

The `wake` deck ran 3 ns, powered down for 20 ns and ran 30 ns after wake, with a 2 ps step limit, and its wake time compared each edge with the end of its own run. It now runs 6 ns, whose last four cycles are the lock that the wake is judged against, powers down for 10 ns and runs 22 ns after wake, with a 10 ps step limit. The changes were compared one at a time against the deck of commit a183c0c, each run read by the post step of its own deck:

| Figure | Corner | 2 ps, 53 ns (a183c0c) | 5 ps, same windows | 5 ps, new windows | 10 ps, new windows |
|---|---|---|---|---|---|
| Wake | tt | 5.7865 ns | 5.7869 ns | 5.7697 ns | 5.7698 ns |
| Wake | slow | 7.1881 ns | 7.1885 ns | 7.1722 ns | 7.1728 ns |
| Wake | fast | 4.7584 ns | 4.7588 ns | 4.7404 ns | 4.7406 ns |
| Largest Vce | tt | 1.18635 V | 1.18633 V | 1.17918 V | 1.17913 V |
| Largest Vce | slow | 1.20709 V | 1.20648 V | 1.19971 V | 1.19766 V |
| Largest Vce | fast | 1.31946 V | 1.31969 V | 1.32142 V | 1.32178 V |
| Power-down rest of the outputs | fast | 0.168 mV | 0.168 mV | 0.444 mV | 0.444 mV |

The 5 ps step moves the wake by at most 0.0004 ns and the largest Vce by at most 0.6 mV, and 10 ps moves them by at most 0.0006 ns and 2 mV more. The CML1 offset after wake stays under 0.003 mV. A coarser step reads every edge later by a common amount, which the lock of the same run takes out, and adds about 0.05 deg of noise to the error against the lock, against the 5 deg of the wake rows. A 10 ps run at tt took 148 s of CPU against 176 s at 5 ps. The shorter power-down moves the wake by -0.017 ns at tt, -0.016 ns at slow and -0.018 ns at fast, and read against the end of its own run, as before, the new deck gives the same wake to 0.0001 ns, so the lock does not move it at these corners. The largest Vce comes about 5 ns after wake in both decks, when the hold releases (b1n over the middle pair's tail at slow, a2n over CML1's tail at fast). It reads 2 mV higher at fast, where the Vce rows bind, and 7 mV lower at tt and slow, where no row reads it. The rest level is read 5.5 to 0.5 ns before wake, so it now comes 4.6 to 9.6 ns after PD rises instead of 15 to 20 ns, and it stays far under its 20 mV limit.

KLU was tried and dropped. With `.option klu` the operating point of the running macro fails at slow (gmin and source stepping both fail, "Transient op failed, timestep too small"), while the same deck with the default solver converges.

Runs: `signoff sim signoff/quadclk.toml wake --corner C --samples 0` at commit a183c0c for the first column, the same run folders' decks with `.tran 5p 53n 0 5p` run by ngspice in a copy for the second, `signoff sim signoff/quadclk.toml wake --corner C --samples 0` with the deck of commit a93c304 (5 ps) for the third, and those run folders' decks with `.tran 10p 38.2n 0 10p` for the fourth.

The deck's second transient is no longer a settled power-down from an operating point with PD high. It starts from the running balanced point with the input off, raises PD after 1 ns and runs 600 ns, and the power-down current is the mean over its last 100 ns. It gives 0.0535 µA at fast and 85 C (0.0216 µA from the old settled run), because the held gates and the drains of the servos now sit where a power-down from running leaves them. With a 1 ns step limit that transient took 27 to 66 s of the runs at slow, fast and fast at 85 C by the times of its files, and with 10 ns it took 10.6 s at fast and 85 C and read 0.0533 µA. The `wake_long` hold run has the same form, and with its limit raised from 1 ns to 10 ns every held node at the end of 600 ns at tt moved by at most 0.0011 mV (233 timepoints against 753).

## The crossings' wake runs

The crossing row `crossing_vce_wake` reads only the largest Vce, but its four runs went through the whole `wake` deck: 38.2 ns with the wake 22 ns before its end, then the 600 ns power-down for the power-down current. The largest Vce comes 1.72 to 5.95 ns after wake at these crossings, when the hold releases, and after wake + 8 ns every HBT stays at least 7 mV below it. The deck now takes its end and its long power-down as parameters (`stop`, `hold_run`), the `wake` rows keep 38.2 ns and the power-down, and the crossing row runs a bench of its own, `wake_levels`, on the same deck with `stop = 28.2 ns` and `hold_run = 0`. That ends the run 12 ns after wake, about 6 ns after the latest maximum, and its post step (`quadclk.post wake_levels`) fails unless PD rises after 4 ns of running and the run goes on for 12 ns after wake.

| Crossing | Largest Vce, whole deck | Largest Vce, to wake + 12 ns | Its time after wake | Forward Vbc, both | Run, whole deck | Run, to wake + 12 ns |
|---|---|---|---|---|---|---|
| `slow_cold_high` | 1.31722 V | 1.31722 V | 5.95 ns | 0.19417 V | 112 s | 92 s |
| `fast_high_rc_cold` | 1.39292 V | 1.39292 V | 1.72 ns | 0.41564 V | 126 s | 96 s |
| `fast_iref_high` | 1.30619 V | 1.30619 V | 4.28 ns | 0.25701 V | 139 s | 100 s |
| `fast_iref_pin` | 1.31127 V | 1.31127 V | 4.28 ns | 0.26008 V | 145 s | 105 s |

Every figure is the same to the printed digit, and the four runs take 393 s against 522 s, 25% less, about 3 run-minutes of CI at CI's 180 s per run. The run times are the spans of the run folders on a machine running six to nine other simulations.

Runs: `signoff sim signoff/crossings.toml wake --corner slow_cold_high,fast_high_rc_cold,fast_iref_high,fast_iref_pin --samples 0 -j 2` on the deck of commit 2c0f960 for the whole deck, and `signoff sim signoff/crossings.toml wake_levels --corner C --at stop=28.2e-9 --at hold_run=0 --samples 0` on the changed deck for the other columns.

## The long wake's lead

The wake run of `wake_long` held PD high until 3 ns and ran to 55 ns. PD now falls at 1 ns, as soon as the input's 1 ns ramp has ended, and the run ends at 53 ns, so the drift row still reads the last 10 ns of 52 ns after wake. While PD is high every tail is off and the followers are held at VCC, so the input's phase at wake was the only thing that could move. Every figure of the bench is the same within 0.000002 deg and 0.0001 ns at tt, at slow, where `wake_time_long` binds, and at fast, where `wake_error_long` and `wake_drift_long` bind:

| Corner | Wake | Drift, last 10 ns | Error 20 ns after wake | Spacing change at 20 ns |
|---|---|---|---|---|
| tt, PD at 3 ns / 1 ns | 5.7462 / 5.7462 ns | 0.015214 / 0.015214 deg | 1.0373 / 1.0373 deg | 0.011268 / 0.011270 deg |
| slow | 7.1491 / 7.1491 ns | 0.010571 / 0.010571 deg | 0.85103 / 0.85103 deg | 0.014482 / 0.014482 deg |
| fast | 4.7180 / 4.7180 ns | 0.022546 / 0.022546 deg | 1.2185 / 1.2185 deg | 0.019903 / 0.019904 deg |

The run is 2 ns, or about 4%, shorter, about 1 run-minute of CI. Runs: `make signoff` on commit 0523a63 for the 3 ns lead, and `signoff sim signoff/quadclk.toml wake_long --corner tt,slow,fast --samples 0 -j 3` on a work tree of that commit with the lead changed.

## The model's buffer deck

The model's buffer deck (`benches/model/buffer.sp`) used to run three transients of 3 ns settling and four cycles, each at one pair of constant amplitudes. It now runs one transient that settles for 4 ns and steps every input through five amplitudes, two cycles each, with the same 2 ps step limit and KLU in place of the sparse solver (model lane fit note). To see what the steps and the shorter read windows cost, the new deck was run again with all five amplitudes equal, at 100, 120 and 140 mV, and each lane's delay was read late in those runs (6.5 to 8.5 ns), where it no longer moves. The stepped fit was compared with those delays, and the model's spacings with each set of delays, on the blocks of the 2 GHz run at tt.

| Figure | Stepped deck (fit) | Constant amplitude, read late |
|---|---|---|
| Delay at 120 mV, lanes 0 to 3 | 272.475, 272.476, 272.413, 272.405 ps | 272.472, 272.480, 272.415, 272.414 ps |
| Delay at 100 mV, lanes 0 to 3 | 271.892, 271.890, 271.821, 271.813 ps | 271.852, 271.852, 271.789, 271.778 ps |
| Delay at 140 mV, lanes 0 to 3 | 273.254, 273.260, 273.232, 273.224 ps | 273.294, 273.314, 273.244, 273.254 ps |
| Slope at 120 mV, lanes 0 to 3 | 33.9, 34.1, 35.1, 35.0 fs/mV | 35.8, 36.3, 36.2, 36.7 fs/mV |
| Model spacings 01, 12, 23, 30 at 2 GHz | 90.0658, 89.8877, 90.1648, 89.8817 deg | 90.0752, 89.8838, 90.1642, 89.8769 deg |

The spacings move by at most 0.0093 deg, within the 0.01 deg allowed. At 120 mV, where the macro runs, every lane reads within 9 fs of its settled delay. The stepped slope is about 5% flatter, because part of the delay's change with amplitude settles more slowly than the two cycles that each amplitude is held, so the ends of the range read up to 54 fs towards the middle. KLU and the sparse solver gave the same delays to 0.1 fs on a pair of otherwise identical runs. The model's rows run at tt only, so tt is also their binding corner.

Runs: the 2 GHz point of `signoff sim signoff/quadclk.toml model --corner tt --at fin=2e9 -j 1` of commit df7e27c, then ngspice on its buffer deck with the five amplitudes set equal, on the same header and netlist, read by the model's own `buffer_points`.

## KLU and a coarser step

The tool and kit notes (Simulation speed) measured KLU and a 3 ps step on one typical run. Both were then tried at all twelve points that CI runs the `quad` deck at (tt, slow, slow_cold and fast, each at 1.6, 2.0 and 2.4 GHz), against today's deck (commit a183c0c, 2 ps, SPARSE), and every run went through the same post step. A change is kept only if every adjacent spacing, the adjacent-phase extremes included, stays within 0.01 deg of today's deck, the drift within 0.005 deg, and the edge within 0.3 ps or slower by a recorded amount.

| Deck | Largest spacing change | Largest drift change | Edge | Operating point | Wall time per run |
|---|---|---|---|---|---|
| 2 ps, SPARSE (today) | | | | every point | 57.8 s |
| 2 ps, KLU, `pivrel=0.1` | none in any printed digit at the nine points that ran | none | unchanged | fails at slow (1.6, 2.0, 2.4 GHz) | 39.2 s |
| 2.5 ps, KLU, `pivrel=0.1` | 0.0130 deg (fast, 2.4 GHz, adjacent extremes), 0.0068 deg elsewhere | -0.0043 deg (fast, 1.6 GHz) | 0.14 to 0.22 ps slower | fails at slow | 36.1 s |
| 3 ps, KLU, `pivrel=1e-2` (slow_cold with `pivrel=0.1`) | 0.0229 deg (fast, 2.4 GHz), 0.0090 deg elsewhere | +0.0094 deg (fast, 2.4 GHz), +0.0049 deg (slow_cold, 2.4 GHz) | 0.23 to 0.46 ps slower | fails at slow_cold with `pivrel=1e-2` | 29.9 s |

At the points where the rows bind, the 3 ps deck with KLU stays inside the rule:

| Point | Binds | Today's deck | 3 ps, KLU |
|---|---|---|---|
| tt, 2.0 GHz | typical | spacings 90.086, 89.884, 90.177, 89.861 deg, drift 0.0231 deg, edge 15.96 ps | spacings within 0.0025 deg (adjacent extremes within 0.0080 deg), drift 0.0226 deg, edge 16.29 ps |
| slow, 1.6 GHz | `edge_time`, `edge_drift` | edge 21.41 ps, drift 0.0425 deg | edge 21.64 ps, drift 0.0426 deg, spacings within 0.0009 deg |
| slow, 2.0 GHz | `phase_error` extremes | 89.559 and 90.471 deg | 89.556 and 90.471 deg, spacings within 0.0026 deg |
| slow_cold, 2.4 GHz | `duty_cycle` | duty 50.067 to 50.093% | duty within 0.0023%, spacings within 0.0090 deg, drift +0.0049 deg |

The fast corner at 2.4 GHz, where no row binds today, breaks the rule at 3 ps and at 2.5 ps, because its edges are the fastest (12.3 ps) and a coarse step moves their interpolated crossings most. A step limit that reads a corner's phase 0.02 deg wrong cannot be kept, since that corner's figures are printed with the others and could bind after a design change.

KLU does not find the operating point reliably with this kit (design notes, KLU and the operating point): with its default threshold it fails at slow and slow_cold, `pivrel=1e-2` fails at slow_cold, and `pivrel=0.1` fails at slow. A run that finds no operating point voids the CI, which costs far more than the third or more that KLU saves. SPARSE alone with a 3 ps step saved 10% at tt and 15% at slow 1.6 GHz in CPU time (48.9 to 43.9 s and 57.7 to 48.9 s, on a shared machine, and the tt run overlapped for about 15 s with two other runs of this comparison), with the same figures as the 3 ps KLU deck.

On the single typical point, a 4 ps step moved spacing 0 to 90 by 0.0147 deg, with SPARSE and with KLU alike, and a 5 ps step with SPARSE moved spacing 270 to 0 by 0.0103 deg. A looser `reltol=1e-3` on the 2 ps SPARSE deck moved no spacing by more than 0.0002 deg at any of the twelve points and the edge by under 0.01 ps, but saved no time (693 s of CPU for the twelve runs against 682 s).

The `quad` deck therefore keeps its 2 ps step, SPARSE and `reltol=1e-4`.

The wall times are means over the runs that finished, two at a time on a machine shared with other work, so they compare the decks only roughly. Each CPU time is the user time of the whole `signoff sim` command under `/usr/bin/time`, which includes about 2 s of extraction and the post step besides ngspice. Runs, on the working tree of branch ci-time at commit a183c0c, through copies of `signoff/quadclk.toml` whose `quad` bench names a copy of the deck with the one change (`build/cmp/cfg_*.toml`):

- today's deck: `signoff sim build/cmp/cfg_base.toml quad --corner tt,slow,slow_cold,fast --at fin=1.6e9,2e9,2.4e9 --samples 0 -j 2 --out build/cmp/base_quad12`, and `signoff sim signoff/quadclk.toml quad --corner C --at fin=F --samples 0 --out build/cmp/base_C_F` for tt at 2 GHz and slow at 1.6 GHz, under `/usr/bin/time` for the CPU time
- KLU at 2 and 2.5 ps: the same sweep with `build/cmp/cfg_kp2.toml` and `build/cmp/cfg_kp2.5.toml` (`--out build/cmp/kp2_quad12`, `build/cmp/kp2.5_quad12`)
- KLU at 3 ps: the same sweep with the deck changed in the working tree (`--out build/cmp/new_quad12`), and `signoff sim build/cmp/cfg_p1em1.toml quad --corner slow_cold --at fin=1.6e9,2e9,2.4e9 --samples 0 -j 2 --out build/cmp/p1_slowcold`
- SPARSE at 3, 4 and 5 ps: `signoff sim build/cmp/cfg_sN.toml quad --corner C --at fin=F --samples 0 --out build/cmp/sN_quad_C_F` for tt at 2 GHz and slow at 1.6 GHz, and KLU at 3 and 4 ps at tt (`cfg_k3.toml`, `cfg_k4.toml`)
- `reltol=1e-3`: the sweep with `build/cmp/cfg_rt3.toml` (`--out build/cmp/rt3_quad12`)

