# CI run-minutes

CI's cost is counted in run-minutes, the sum of the durations of every simulation that `signoff run` makes (architecture, CI time). A run's duration is the span between the oldest and the newest file of its run folder, `build/signoff/NAME/spec/BENCH/POINT/`, which starts with `cells.spice` and ends with the run's log and the post step's output. A planted fault's runs are written to `build/signoff/NAME/faults/FAULT/run/spec/BENCH/POINT/`. The budget is 130 run-minutes for today's content with the wake repairs.

`make signoff`, and with it `.ci/run`, ends by printing the run-minutes of every bench of every configuration, faults listed apart:

```
python3 -m quadclk.runtime build/signoff/core build/signoff/crossings build/signoff/quadclk
```

The table is read from the run folders' file times after the configurations have run, whatever their verdicts. It fails, and `make signoff` with it, when a configuration's folder or its `spec` folder is missing, when a run folder holds no files, or when a bench folder holds a file where a run folder belongs. It still prints the configurations that it could read, names the others, and then prints no total, so a partial sum is never taken for the whole CI.

## Runs per CI

Each row runs at every corner of its configuration unless it names its own, at each of its `at` points, and rows that ask for the same bench, corner, point and sample share one run. A row with samples runs them at tt, in addition to the nominal run.

| Configuration | Bench | Runs | Made up of |
|---|---|---|---|
| `quadclk` | `quad` | 42 | 4 corners at 1.6, 2.0 and 2.4 GHz, and 30 samples at tt, 2 GHz (the four skew rows and `edge_drift_samples` share them) |
| `quadclk` | `quad`, faults | 2 | `swapped_outputs` reruns `function_typical` and `tail_diode_units` reruns `power`, each at tt, 2 GHz |
| `quadclk` | `jitter` | 4 | 4 corners |
| `quadclk` | `ppf_ac` | 12 | 4 corners at 3 frequencies |
| `quadclk` | `levels`, `servo`, `pd_pin` | 4 each | 4 corners |
| `quadclk` | `model` | 3 | tt, tt at 1.6 GHz, tt at 2.4 GHz |
| `quadclk` | `quad_lock` | 60 | 30 samples each at slow and slow_cold, 2 GHz; each is a 3.5 ns run and one to four full `quad` windows (design notes, skew at the running lock) |
| `quadclk` | `wake`, `wake_long` | 10, 4 | 4 corners, fast at 85 C and 5 samples at tt; 4 corners |
| `crossings` | `quad` | 4 | three swing crossings and one forward-bias crossing, at 1.6 GHz |
| `crossings` | `servo` | 1 | `fast_high_rc_cold` |
| `crossings` | `wake` | 4 | the four cold and IREF crossings of `crossing_vce_wake` |
| `core` | `core_ac` | 4 | 4 corners, 3 frequencies in one run |

A run of `signoff run signoff/quadclk.toml --only faults -j 2 --out build/cmp/faults_probe` (working tree of branch ci-time at commit a183c0c, with a changed `quad` deck) first ran a clean copy of the rows with an empty item list (`--only =spec --items=`), which went through all twelve `quad` points and into the samples before it was stopped. A whole run seems not to do this. The clean-clone CI of commit 4939ac6 took 34 minutes 27 seconds, of which the tests, `signoff/core.toml` and `signoff/crossings.toml` took about 8 and the spec rows of `signoff/quadclk.toml` 26, which leaves no time for a second pass over the spec. The table therefore counts two fault runs, and the table that CI prints will show whether that holds.

## Estimate

Every figure in this table except the last CI's is an estimate: the runs per CI above times the duration of one run measured here, with two runs at a time on a machine shared with other work (load average 7 to 12 on 8 cores). The last clean-clone CI ran eight at a time and is known only by three group totals (design review of the architecture, review of the long power-down repairs, S1). Its `quad` total, 65 run-minutes, is 1.4 times the estimate here, so the CI column scales the estimate by 1.4.

Only the `jitter` deck changed. It no longer starts with an `op` of its own, because each of its noise analyses solves the operating point again, and every figure that its post step prints is unchanged at all four corners. Its runs took 119.2 s on average against 122.3 s, a saving of about 0.3 run-minutes per CI scaled as below, which is within the spread of a shared machine. The other decks are unchanged (section Levers that were not taken), so their run-minutes after this work equal those before it.

| Bench | Runs | Seconds per run, here | Run-minutes, here | Run-minutes, scaled to CI | Last CI |
|---|---|---|---|---|---|
| `quad` | 48 | 57.8 | 46.2 | 65 | 65 |
| `jitter`, with its `op` | 4 | 122.3 | 8.2 | 11.5 | |
| `jitter`, without it | 4 | 119.2 | 7.9 | 11.2 | |
| `servo` | 5 | 20.6 | 1.7 | 2.4 | |
| `levels` | 4 | 22.9 | 1.5 | 2.2 | |
| `ppf_ac` | 12 | 5.3 | 1.1 | 1.5 | |
| `pd_pin`, `core_ac` | 8 | 1.9 | 0.3 | 0.4 | |
| `model` | 3 | not measured | | about 4, the rest of the last CI's 22 | |
| Rest together | | | | | 22 |
| `wake`, `wake_long` (quadclk and crossings) | 18 | see below | | 72.7 in CI | 157 |
| Total without the wake benches, after this work | | | | 87 | 87 |

Without the wake benches, CI stays at about 87 run-minutes, so the reworked wake benches must fit in about 43 run-minutes for CI to meet its 130.

The seconds per run come from these runs, on the working tree of branch ci-time at commit a183c0c with today's decks:

- `quad`: `signoff sim build/cmp/cfg_base.toml quad --corner tt,slow,slow_cold,fast --at fin=1.6e9,2e9,2.4e9 --samples 0 -j 2 --out build/cmp/base_quad12`, where `build/cmp/cfg_base.toml` is `signoff/quadclk.toml` with each bench's deck pointed at a copy of that commit's deck, mean of the twelve runs
- `jitter`, with its `op`: `signoff sim signoff/quadclk.toml jitter --corner tt --samples 0 --out build/cmp/base_jitter_tt` and `signoff sim signoff/quadclk.toml jitter --corner slow,slow_cold,fast --samples 0 -j 2 --out build/cmp/base_jitter3`
- `jitter`, without it: `signoff sim build/cmp/cfg_noop.toml jitter --corner tt,slow,slow_cold,fast --samples 0 -j 2 --out build/cmp/noop_jitter4`, where `build/cmp/cfg_noop.toml` names a copy of the deck without the `op` line, which differs from the committed deck only in its comment
- `servo`, `levels`, `ppf_ac`: `signoff sim build/cmp/cfg_base.toml servo levels ppf_ac --corner tt,slow,slow_cold,fast --samples 0 -j 2 --out build/cmp/base_rest`, and the single-corner runs below
- `servo`, `levels`, `pd_pin`: `signoff sim signoff/quadclk.toml B --corner C --samples 0 --out build/cmp/base_B_C` for each corner, `ppf_ac`: the same with `--at fin=2e9`, and `core_ac`: `signoff sim signoff/core.toml core_ac --corner C --samples 0 --out build/cmp/base_core_ac_C`

Each mean is over every run of that bench listed here. The crossing corners were not timed, so their `quad` and `servo` runs are counted at those means. The `model` bench belongs to the model's own work and was not run, since it starts several ngspice runs at once.

## Levers that were not taken

- KLU takes about a third off a 2 ps `quad` run and up to half off a `servo` or `levels` run, with the same figures, but it does not find the operating point reliably at slow and slow_cold (design notes, KLU and the operating point).
- A 2.5 ps or 3 ps step limit on `quad` moves the adjacent phase at fast, 2.4 GHz by 0.013 and 0.023 deg (design notes, time step of the quad testbench). SPARSE with a 3 ps step would save only 10 to 15% anyway.
- `reltol=1e-3` on the 2 ps SPARSE `quad` deck moved no spacing by more than 0.0002 deg at any of the twelve points and saved no time (693 s of CPU for the twelve runs against 682 s).
- The `jitter` deck spends most of its time on operating points, because ngspice solves the operating point again before each of its 16 `noise` analyses. In a profiled run at tt, the first `op` took 6.9 s, each noise analysis about 5.9 s and the closing transient 21.7 s, out of 154 s, and 22208 of the run's 26171 Newton iterations were spent on operating points. `.option noopiter`, which skips the direct Newton attempt, lost the operating point at tt on today's design ("DC solution failed"), although the HBT temperature limiting note found the same point with it at every corner of an earlier design. A supplied starting point (`.nodeset`) or fewer noise analyses would change the figure's last digits or its method, so either needs a recorded comparison first. The `op` at the start of the deck fed no measurement and has been dropped (above).

The profiled runs were copies of the deck that `signoff sim signoff/quadclk.toml jitter --corner tt --samples 0 --out build/cmp/base_jitter_tt` wrote, with `rusage` lines added (and `.option noopiter` in the second), run by ngspice directly in their own folders (`build/cmp/prof_A`, `build/cmp/prof_B`).

## Measured in CI

The clean-clone CI of commit ac3fe42 printed this table, eight runs at a time on 8 cores with nothing else on the machine:

| Configuration | Bench | Runs | Mean per run | Run-minutes |
|---|---|---|---|---|
| `quadclk` | `quad` | 42 | 67.3 s | 47.1 |
| `quadclk` | `quad`, faults | 2 | 70.3 s | 2.3 |
| `quadclk` | `wake_long` | 4 | 563.6 s | 37.6 |
| `quadclk` | `wake` | 10 | 138.7 s | 23.1 |
| `quadclk` | `model` | 3 | 178.7 s | 8.9 |
| `quadclk` | `jitter` | 4 | 124.4 s | 8.3 |
| `quadclk` | `servo`, `levels`, `ppf_ac`, `pd_pin` | 24 | | 4.6 |
| `crossings` | `wake` | 4 | 180.4 s | 12.0 |
| `crossings` | `quad`, `servo` | 5 | | 5.7 |
| `core` | `core_ac` | 4 | 3.4 s | 0.2 |
| All | | 102 | | 150.1 |

The faults ran once each, so the whole run does not repeat the spec before its faults. The estimate above for everything but the wake benches was 87 run-minutes, and CI measured 77.4, so the scale of 1.4 was high. The wake benches took 72.7 run-minutes against 157, and CI is 20 run-minutes over its budget of 130. It took 24 minutes 53 seconds.

## Measured in the CI of commit 5b7ec31

After the crossings' wake runs were shortened to what their row reads (`wake_levels`), the long wake's wake run took KLU and woke at 1 ns, and the servos took the hold sequencer, the clean-clone CI of commit 5b7ec31 printed this table, eight runs at a time on 8 cores with nothing else on the machine. It took 16 minutes 44 seconds.

| Configuration | Bench | Runs | Mean per run | Run-minutes |
|---|---|---|---|---|
| `quadclk` | `quad` | 42 | 49.1 s | 34.4 |
| `quadclk` | `quad`, faults | 2 | 51.0 s | 1.7 |
| `quadclk` | `wake_long` | 4 | 353.2 s | 23.5 |
| `quadclk` | `wake` | 10 | 98.2 s | 16.4 |
| `quadclk` | `jitter` | 4 | 114.7 s | 7.6 |
| `quadclk` | `model` | 3 | 132.3 s | 6.6 |
| `quadclk` | `servo`, `levels`, `ppf_ac`, `pd_pin` | 24 | | 4.1 |
| `crossings` | `wake_levels` | 4 | 93.1 s | 6.2 |
| `crossings` | `quad`, `servo` | 5 | | 4.8 |
| `core` | `core_ac` | 4 | 2.5 s | 0.2 |
| All | | 102 | | 105.6 |

The total is within the budget of 130, but most of the fall from 150.1 is the machine's. The `quad` and `model` decks did not change and ran 27% and 26% faster than in the CI of commit ac3fe42, and `jitter`, also unchanged, 8% faster. The three deck changes were measured on this machine against the decks before them: the crossings' wake runs took 25% less (time step note, the crossings' wake runs), the long wake's wake run 15 to 18% less with KLU (KLU note) and about 4% less for its shorter lead (time step note, the long wake's lead). At the speed of the earlier CI's machine they would save about 3, 5 and 1 run-minutes, so the content of commit 5b7ec31 would take about 140 to 145 run-minutes there. A `make signoff` on commit 0523a63 on this machine, with one other simulation running beside it, printed 130.2 run-minutes, with `quad` at 57.0 s per run.

Two more levers were tried while the CI of commit 5b7ec31 was prepared, and neither was taken:

- Reading the long wake's drift over an earlier window would let its wake run end sooner, but the phase is still settling there. In runs from 1 µs and 1 ms down on commit 2c0f960, the drift over the 10 ns ending 31.9 ns after wake read 0.055 deg at typical, over the 0.05 deg of `wake_drift_long`, against 0.017 deg over the last 10 ns of 52 ns. The window stays where it is.
- Each of the `jitter` deck's 15 operating points takes dynamic gmin stepping. On a copy of its tt deck from `make signoff` on commit 0523a63, `.option gminsteps=0` sent the search to source stepping, which failed and fell back to the transient operating point, and `.option itl1=1000` still needed gmin stepping. Both copies were stopped, and the deck is unchanged.


## With the running-lock bench

The clean-clone CI of commit cf1463a printed 543.7 run-minutes in 78 minutes on 8 cores. Other simulations of this work ran on the machine at the same time, so every run was slower than alone. Its `quad` runs took 131.5 s on average against 49.1 s in the clean-clone CI of commit 5b7ec31, with the same deck. Scaled by that ratio, the content takes about 203 run-minutes, of which `quad_lock` is about 66. That is over the budget of 130, and `signoff/pending` lists it as `ci_run_minutes`. On 2 cores the same content would take about 100 minutes of simulation, inside the 120 minutes that CI must end in, but with little margin. The lock search costs a 3.5 ns run and one to three full windows per sample at slow (21 samples took one step, eight two and one three), so each sample costs about 2.5 `quad` runs at slow. The budget needs a design review before the trim benches are added.

## With the running lock at slow_cold

The clean-clone CI of commit 9a8f19f, with the `skew_lock_*` rows at slow and slow_cold, printed 224.1 run-minutes in 31.5 minutes on 8 cores, with no other simulation on the machine. Its `quad` runs took 50.0 s on average against 49.1 s in the clean-clone CI of commit 5b7ec31, so this machine ran at about that speed. `quad_lock` took 117.4 run-minutes over its 60 samples, 117.4 s each, and the rest 106.7. On 2 cores the simulations alone take about 112 minutes, inside the 120 minutes that CI must end in, with little margin. `signoff/pending` keeps `ci_run_minutes` until a design review settles the budget.
