# quadclk

`quadclk` is a hard macro on IHP SG13G2 that turns a differential 2 GHz sine into four CML clocks spaced 90 degrees apart. The clocks drive the track-and-hold inputs of a four-channel, 8 GS/s time-interleaved ADC. A three-stage staggered RC polyphase filter of rppd resistors and cap_cmim capacitors splits the sine into four phases, and four npn13G2 limiting buffers square them up. The macro runs from one 2.375 to 2.625 V supply over -40 to 85 C, and a PD pin powers it down.

Each buffer has an offset servo that nulls the mean of its output with an integrator and steers a small current between the emitters of its first pair, so the sampling edges stay at their designed phase under mismatch. The polyphase filter, the four followers and the four first pairs are drawn as one cell by a KLayout script, and every figure of the macro is simulated with that cell extracted. Rows that are not met stand in `signoff/pending`.

```
 INP ─┬─[5k to VCC]                    ┌─ P0 ─ EF0 ─┬─ CML1 ─ MID ─ CML2 ─ CK0P/N
      └─ ppf3: 3 staggered RC stages ──┼─ P1 ─ EF1 ─┼─ CML1 ─ MID ─ CML2 ─ CK270P/N
 INN ─┬─  (rppd + cap_cmim)            ├─ P2 ─ EF2 ─┼─ CML1 ─ MID ─ CML2 ─ CK180P/N
      └─[5k to VCC]                    └─ P3 ─ EF3 ─┴─ CML1 ─ MID ─ CML2 ─ CK90P/N
 IREF, PD ── bias: 1 mA tail line with wake kick, hold release, power-down switches ── every tail
 CK(k)P/N ── servo k: 6 kohm sense, low-pass, integrator on 9 pF, hold ── CA/CB steering into CML1 k
```

Buffer k squares the difference of followers k and k+2, so each polyphase node drives exactly one follower. P1 minus P3 leads P0 minus P2 by 90 degrees, so the buffer on node 3 gives CK90 and the buffer on node 1 gives CK270.

## Tools

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is on the pending list |
| ngspice 45 | Every bench |
| xschem | Netlists the leaf cells from their schematics |
| KLayout | Draws the core from `layout/core.py` |
| IHP SG13G2 kit under `$PDK_ROOT` | Device models, corners, mismatch, and the KLayout technology of the core |
| Python 3 with numpy, pytest and matplotlib | Measurement, tests and plots (`requirements.txt`) |

## Commands

Run the macro at the typical corner and print its phases:

```
python3 -m pip install -r requirements.txt && make typical
```

`make` stops with a message when `$PDK_ROOT` is unset or holds no ihp-sg13g2.

`make typical` netlists the cells, draws the core, and runs `quad` once at tt and 2 GHz with no mismatch samples, into `build/signoff/typical`, with the core extracted. It prints every row that the run judges, then the view (which cells came from the layout) and the commit, then the phase of each output's falling edge against CK0, the spacing to the next output and the duty cycle. It exits with 0 whenever the run gives its figures, even if a row is missed or pending, and fails only when the simulation or the measurement fails. From a fresh clone it took 50 s, netlisting, drawing and extraction included, and it leaves the clone clean.

Pass the tests, which run the Python tests and then `signoff run` whole on each configuration in `signoff/`, and print the pending list and the run-minutes of each bench (section Simulation time):

```
python3 -m pip install -r requirements.txt && make check
```

`.ci/run` runs the second command. The configurations are `signoff/core.toml`, the drawn core alone (DRC, LVS, extraction, its quadrature row and its planted layout fault), `signoff/quadclk.toml`, the whole macro, and `signoff/crossings.toml`, the crossings rows. On a clean clone of commit 9a8f19f with 8 cores and an empty HOME, `.ci/run` took 31.5 minutes with no other simulation on the machine, and it simulated 224.1 run-minutes (section Simulation time).

Other targets:

| Target | Does |
|---|---|
| `make layout` | Draws the core into `build/layout/core.gds` |
| `make layout-png` | Redraws `doc/core_layout.png` from that GDS |
| `make node-caps` | Prints the extracted wiring capacitance of every P and E node, from the extraction that the core's run left |
| `make plots RUN_NAME=... LOCK_NAME=...` | Redraws the datasheet plots from a whole run of `signoff/quadclk.toml` (`RUN`, default `build/signoff/quadclk`) and a 30-sample `quad_lock` run at tt (`LOCK`, default `build/signoff/lock_tt`). Each plot prints the run names that you give |
| `make crossings` | The corner crossings (section Corner crossings below) |

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| INP, INN | input | biased to VCC on chip | Differential sine, 1.6 to 2.4 GHz, 600 mV peak-to-peak open circuit from 50 ohm per leg |
| IREF | input | 1.75 to 2.05 V running, VCC when down | 100 µA reference current sunk by the macro from a source referred to VCC, which must work with 0.35 V across it at the low supply |
| PD | input | CMOS, 0 to VCC | High powers the macro down |
| CK0P/N, CK90P/N, CK180P/N, CK270P/N | output | CML, common mode about VCC - 0.22 V, 274 mV single-ended swing at slow | Clocks to the four track-and-hold clock inputs. Each samples at its falling crossing of P minus N |
| VCC, VSS | supply | 2.375 to 2.625 V | Single supply |

While PD is high every tail is off, both legs of every output rest at VCC, and IREF is tied to VCC. The track-and-hold clock inputs must power down with PD, because a powered pair would draw base current through the output loads.

## Results

Each figure below names its view and its run. "Extracted" is the whole macro as transistors with the drawn core (polyphase filter, followers and first pairs) extracted from its layout and every other cell from its schematic, and "model" is the `model` bench. "Clean-clone CI 9a8f19f" is `signoff run signoff/quadclk.toml` inside `.ci/run` on a clean clone of commit 9a8f19f with an empty HOME, with `signoff/core.toml` and `signoff/crossings.toml` in `SIGNOFF PASS`. It ended in `SIGNOFF OPEN`, and every failure was a pending logic row. Its table is `build/signoff/quadclk/spec/table.md`. Where the specification names no corner, the worst corner is given. The datasheet (`doc/datasheet.rst`) gives the schematic view beside these, from an earlier design.

| Row | Limit | Typical | Worst (corner) | View, run | Status |
|---|---|---|---|---|---|
| `function_typical`, `function_corners`: four ordered phases at 2 GHz | 1 | 1 | 1 (every corner) | extracted, clean-clone CI 9a8f19f | met |
| `phase_error`: adjacent phase, 1.6 to 2.4 GHz | 87 to 93 deg | 89.56 to 90.46 deg | 89.56 deg (slow_cold and slow, 2 GHz) and 90.47 deg (slow, 2 GHz) | extracted, clean-clone CI 9a8f19f | met |
| `duty_cycle` | 47 to 53% | 50.03 to 50.08% | 50.09% (slow_cold, 2.4 GHz) | extracted, clean-clone CI 9a8f19f | met |
| `edge_time`: 20 to 80% edge at the load | 25 ps max | | 21.4 ps (slow, 1.6 GHz) | extracted, clean-clone CI 9a8f19f | met |
| `edge_swing`: single-ended swing at the load | 250 mV min | | 274.7 mV (slow, 1.6 GHz) | extracted, clean-clone CI 9a8f19f | met |
| `skew_sigma_01` to `_30`: 30 fixed-seed samples at tt, each servo at its static null | 0.7 deg max | 0.450 to 0.468 deg | 0.468 deg (CK180 to CK270) | extracted, clean-clone CI 9a8f19f | met |
| `skew_lock_01` to `_30`: 30 fixed-seed samples at slow and at slow_cold, each servo at its running lock | 0.7 deg max | | 0.490 to 0.635 deg at slow, 0.453 to 0.582 deg at slow_cold; 0.635 deg (CK180 to CK270, slow) | extracted, clean-clone CI 9a8f19f | met |
| `lock_residual`, `lock_drift`: the lock search of those samples | 0.1 mV, 0.05 deg max | | 0.098 mV, 0.043 deg | extracted, clean-clone CI 9a8f19f | met |
| `wake_time`: wake-up to within 5 deg of the lock | 20 ns max | 5.77 ns | 7.17 ns (slow) | extracted, clean-clone CI 9a8f19f | met after 10 ns and 600 ns down; fails after long power-downs (below), pending |
| `pd_current`: power-down current, fast, 85 C, over the last 100 ns of 600 ns down | 5 µA max | | 0.0873 µA | extracted, clean-clone CI 9a8f19f | met |
| `power`: power at typical | 80 mW max | 73.0 mW | | extracted, clean-clone CI 9a8f19f | met |
| `vce_max_cold`, `vce_max_hot`: largest HBT Vce | 1.5 V max | | 1.377 V (fast, -40 C) | extracted, clean-clone CI 9a8f19f | met |
| `servo_stability`: offset servo phase margin | 60 deg min | 76.6 deg | 72.6 deg (fast) | extracted, clean-clone CI 9a8f19f | met |
| `model_agreement`: model against transistors, 2 GHz | 0.5 deg max | 0.022 deg | | model against extracted, clean-clone CI 9a8f19f | met |
| `sndr`: model SNDR, 1.9 GHz at 8 GS/s, stretch | 40 dB min | 48.8 dB | | model with the extracted phase errors, clean-clone CI 9a8f19f | met |
| `jitter`: additive jitter from .noise, stretch | 200 fs max | 287 fs | 316 fs (slow) | extracted, clean-clone CI 9a8f19f | unmet, pending |
| `core_quadrature`: quadrature at the CML1 inputs, core alone | 88.5 to 91.5 deg | 89.55 to 90.28 deg | 89.55 deg (slow) | extracted, `signoff run signoff/core.toml` in the same clean-clone CI (SIGNOFF PASS) | met |
| `cml1_offset`, `cml1_offset_wake`: mean at the CML1 inputs | 0.3 mV max | 0.004, 0.008 mV | 0.006 mV (slow), 0.008 mV (tt) | extracted, clean-clone CI 9a8f19f | met |
| `pd_rest`: output legs below VCC while down | 20 mV max | 3.34 mV | 3.58 mV (slow) | extracted, clean-clone CI 9a8f19f | met |
| `ppf_signal`: loaded signal at every CML1 input | 90 mV min | 110.9 to 125.4 mV | 109.4 mV (slow, 2.4 GHz) | extracted, clean-clone CI 9a8f19f | met |
| `vce_running`, `vbc_running`: HBT levels while running | 1.5 V, 0.2 V max | 1.179 V, 0.131 V | 1.325 V, 0.159 V (slow_cold) | extracted, clean-clone CI 9a8f19f | met |
| `levels_vce`, `levels_vbc_full`: CML1 at full correction | 1.5 V, 0.2 V max | 1.070 V, -0.142 V | 1.233 V (slow_cold), -0.100 V (slow) | extracted, clean-clone CI 9a8f19f | met |
| `correction_range`: offset each servo nulls | 15 mV min | 19.95 mV | 18.81 mV (slow_cold) | extracted, clean-clone CI 9a8f19f | met |
| `edge_drift`, `edge_drift_samples`: sampling-edge drift | 0.05 deg max | 0.030 to 0.039 deg | 0.048 deg (slow, 1.6 GHz); 0.034 deg over 30 samples at tt | extracted, clean-clone CI 9a8f19f | met |
| `wake_time_samples`: five mismatch samples at tt | 20 ns max | 5.77 to 5.90 ns | 5.90 ns | extracted, clean-clone CI 9a8f19f | met |
| `wake_time_long`: wake after a long power-down, held nodes at their values 600 ns into it | 20 ns max | 5.87 ns | 7.27 ns (slow) | extracted, clean-clone CI 9a8f19f | met |
| `wake_error_long`: largest sampling-edge error against the lock 20 ns after that wake | 1 deg max | 0.37 deg | 0.53 deg (slow_cold) | extracted, clean-clone CI 9a8f19f | met |
| `wake_drift_long`: edge drift over the last 10 ns of 52 ns after that wake | 0.05 deg max | 0.033 deg | 0.036 deg (fast) | extracted, clean-clone CI 9a8f19f | met |
| `model_probe`: model against transistors, change for 10 fF on P1 | 0.1 deg max | 0.044 deg | | model against extracted, clean-clone CI 9a8f19f | met |
| `model_amplitude`: model against transistors, signal at every CML1 input, 2 GHz | 1% max | 0.10% | | model against extracted, clean-clone CI 9a8f19f | met |
| `model_band`: model against transistors at 1.6 and 2.4 GHz | 0.15 deg max | 0.026, 0.028 deg | | model against extracted, clean-clone CI 9a8f19f | met |
| `pd_input_low`, `pd_input_high`: PD levels | 0.7 V min, 1.7 V max | 0.99, 1.33 V | 0.94 V (slow_cold), 1.36 V (fast) | schematic bias cell, clean-clone CI 9a8f19f | met |
| `pd_input_capacitance`: PD pin | 150 fF max | 82 to 92 fF | 95 fF (fast) | as above | met |
| Crossing rows of `signoff/crossings.toml` | as each row | | every figure within its limit | extracted, `signoff run signoff/crossings.toml` in the same clean-clone CI (SIGNOFF PASS) | met |

The skew of a running die is the skew at each servo's running lock, where the running mean of its output equals the servo's own null. The `quad_lock` bench finds that lock for each sample by setting the integrators with `.ic` and stepping them over short runs, then measures the spacings as `quad` does (design notes, skew at the running lock). The locked `skew_sigma_*` rows read each servo at its static null, the state that the operating point leaves, and read lower than a settled die. Outside CI it reads 0.423 to 0.559 deg at typical and 0.406 to 0.524 deg at fast over 30 fixed-seed samples each (`signoff sim signoff/quadclk.toml quad_lock --corner C --at fin=2e9 --samples 30` on commit 9a8f19f). Each servo's steering source is a copy of a tail unit, mirrored 1 to 1 into the first pair, because the current mismatch of a smaller source moved every CML1 tail and with it the buffer's delay (design notes, steering source mismatch).

The jitter figure is an estimate, because ngspice has no periodic noise analysis. The `jitter` testbench integrates noise at the balanced point from 1 MHz to 100 GHz with `.noise` and divides it by the slope at the falling crossing in a short transient, at nodes where the chain is still linear: all noise ahead of CML1 at the CML1 input, then the own noise of CML1, of the middle pair and of CML2 with its load, each at that stage's output. Each output's figure is the root sum of squares of the four terms, without the 50 ohm source's own noise. Three attempts at the design did not bring it under 200 fs at slow or typical (design notes, jitter attempts).

The `model` bench builds the polyphase network from the extracted core's devices and wiring, loads it with the follower input admittance simulated at the corner, turns each buffer input into a sampling time through that buffer's own delay against amplitude simulated at the corner, and compares the four adjacent spacings and the signal at every CML1 input with a whole-macro run at typical and 2 GHz. Its follower and buffer benches simulate the followers and first pairs of the extracted core with the polyphase left out, so each lane keeps its own devices and wiring. Its converter part takes the transistors' phase errors and the jitter estimate to an SNDR at 1.9 GHz and 8 GS/s. The datasheet gives its equations and parameters.

Wake-up time runs from PD falling to the first sampling edge after which every sampling edge of every output stays within 5 degrees of its lock, the phase of the same corner and sample running without a power-down. The `wake` bench takes the lock from four cycles of running before PD rises, and `wake_long` from a run of its own with PD low at the same step limit. A phase still moving by more than 0.5 deg over the last 4 ns of a run counts as not awake. `wake_error_long` holds every sampling edge within 1 deg of its lock 20 ns after a wake from 600 ns down. Phase error is the spacing of every adjacent pair on both edges for every cycle of the window. Skew sigma uses the falling edges. The edge time is taken on P minus N at the load, because the track-and-hold pair switches on the difference.

The servos hold their correction through a short power-down, so such a wake needs no new lock. The first lock after power-up was estimated on an earlier servo and was not simulated on this one. It takes microseconds, because every integrator and every held gate starts at VCC. The held correction leaks away while down. Whole-macro runs from the states that 1 µs and 1 ms of power-down leave put every edge 1.02 to 1.05 deg off the lock 20 ns after wake at typical, and 1.02 to 1.04 deg and 3.63 to 3.65 deg at fast and 85 C, so a power-down of up to about 1.5 ms keeps the 20 ns wake there, extrapolated from those two runs (datasheet, Longer and repeated power-downs). Longer power-downs fail the 20 ns wake. After 3 ms down at fast and 85 C, 100 ms at slow and 85 C or 1 s at typical, every edge is still more than 5 deg off the lock 20 ns after wake, and the duty cycle is outside 47 to 53% until the loop has taken the error back. Twenty power-downs of 10 ns at 25 ns intervals leave every edge within 1.08 deg of the lock at typical and 1.22 deg at fast and 85 C, and the stack levels off, so no spacing between power-downs is needed for the 20 ns wake; bursts of more than twenty were not simulated (design notes, longest power-down and repeated power-downs). These power-down runs predate the present sense stage and were not repeated on it.

## Planted faults

Each planted fault is a patch in `tests/faults/` that `signoff run` applies to a copy of the project. The run fails unless the named row or check catches it.

| Fault | Configuration | Slip | Caught by |
|---|---|---|---|
| `swapped_taps` | `signoff/core.toml` | The layout script lists the last polyphase stage in row order, so nodes 2 and 3 reach each other's follower | LVS |
| `swapped_outputs` | `signoff/quadclk.toml` | The middle pairs of buffers 0 and 1 take each other's first-pair outputs | `function_typical`, 0 |
| `tail_diode_units` | `signoff/quadclk.toml` | The tail line's diode has three units instead of four, so every tail runs a third high | `power`, 91.8 mW |

The bias cell also feeds the model's follower and buffer benches, so `tail_diode_units` moves the model. Run on a copy of commit 2d63f1d with the patch applied (`signoff sim signoff/quadclk.toml model --corner tt`), the buffer delay falls from 265.4 to 257.9 ps, the follower input at 2 GHz goes from -42.6 to -46.7 kohm, the jitter estimate rises from 286.0 to 289.9 fs and the SNDR falls from 47.63 to 47.48 dB. The model still agrees with the transistors (0.037 deg), because both see the same bias.

## Corner crossings

`make crossings` runs the shortest testbench of each block once at the crossings that the specification's ranges allow, with the extracted core and no mismatch: slow and cold at the high supply, fast and hot at the low supply, passives at bcs against slow transistors and at wcs against fast ones at both temperature ends, IREF at 80% and 120%, and 0.2 pF on the IREF pin. It writes `doc/crossings.md`, misses included. It is not part of CI and took 17 minutes with `JOBS=8`. With the design of commit 78c75c7 every figure there is within its limit. Each crossing where a block once failed is also a row of `signoff/crossings.toml`, which CI runs: the swing at low resistors or low IREF against slow transistors, CML1's forward bias and the servo's phase margin at high resistors against fast transistors, and the Vce over power-down and wake at the cold, high-supply crossings.

## Simulation time

CI's cost is counted in run-minutes, the sum of the durations of all simulations, where a run's duration is the span between the oldest and the newest file of its run folder. `make check`, and so `.ci/run`, ends by printing the run-minutes of each bench of each configuration, faults listed apart, after every configuration has run. You can print the same table for the runs that `signoff run` left:

```
python3 -m quadclk.runtime build/signoff/core build/signoff/crossings build/signoff/quadclk
```

When a configuration's folder is missing or a run folder cannot be read, it prints the configurations that it could read and no total, and fails, and `make check` fails with it.

The clean-clone CI of commit 9a8f19f simulated 224.1 run-minutes in 31.5 minutes on 8 cores, with no other simulation on the machine. Its `quad` runs took 50.0 s each against 49.1 s in the clean-clone CI of commit 5b7ec31, whose decks are unchanged. That is over the 130 run-minutes of the budget, and `signoff/pending` lists it (`ci_run_minutes`). On 2 cores its simulations alone would take about 112 minutes, inside the 120 minutes that CI must end in, with little margin. The `quad_lock` bench is more than half of it, because each of its 30 samples at slow and at slow_cold makes a short run and one to three full windows (design notes, skew at the running lock). The other benches are the same decks as before.

| Configuration | Bench | Runs | Mean per run | Run-minutes |
|---|---|---|---|---|
| `quadclk` | `quad_lock` | 60 | 117.4 s | 117.4 |
| `quadclk` | `quad` | 42 | 50.0 s | 35.0 |
| `quadclk` | `wake_long` | 4 | 350.4 s | 23.4 |
| `quadclk` | `wake` | 10 | 101.8 s | 17.0 |
| `quadclk` | `jitter` | 4 | 112.6 s | 7.5 |
| `quadclk` | `model` | 3 | 139.6 s | 7.0 |
| `quadclk` | `servo`, `levels`, `ppf_ac`, `pd_pin` | 24 | | 4.7 |
| `quadclk` | `quad`, the two planted faults | 2 | 40.7 s | 1.3 |
| `crossings` | `wake_levels` | 4 | 84.8 s | 5.7 |
| `crossings` | `quad`, `servo` | 5 | | 5.0 |
| `core` | `core_ac` | 4 | 2.2 s | 0.1 |
| All | | 162 | | 224.1 |

Three deck changes took about 9 run-minutes off at the earlier machine's speed, each compared with the deck before it at typical and at the corners where its rows bind. The crossings' wake runs, whose row reads only the largest Vce, now end 12 ns after wake and leave out the 600 ns power-down (bench `wake_levels`, 25% less). The long wake's wake run, whose operating point has the macro powered down, takes KLU, which gave the same figures and took 15 to 18% less, and it wakes at 1 ns in place of 3 ns (design notes, KLU and the operating point, and time step of the quad testbench). The `wake` deck runs 38 ns at a 10 ps step limit, its hold of 600 ns for the power-down current is bounded by a 10 ns step, and the long wake's wake run keeps 53 ns at 2 ps, because its drift row reads the last 10 ns of 52 ns and a 3 ps step adds 0.007 deg of drift that is not there. The `quad` deck keeps the SPARSE solver and its 2 ps step: KLU loses the operating point of the running macro at slow or slow_cold in every deck where it was tried, and a 2.5 or 3 ps step moves the adjacent phase at fast, 2.4 GHz by 0.013 or 0.023 deg. The design notes (CI run-minutes) count the runs of each bench.

## The macro in a schematic

`cells/quadclk.sym` is the macro's xschem symbol, with the inputs on the left, the clocks on the right, VCC on top and VSS at the bottom. To place it, add `cells/` to `XSCHEM_LIBRARY_PATH`. The symbol netlists as an `x` instance of the subcircuit `quadclk` and writes no subcircuit of its own, so your deck must include `spice/quadclk.spice` and the leaf cell netlists that `make netlist` writes to `build/netlist`. `tests/test_symbol.py` netlists the symbol in `tests/cases/quadclk_symbol.sch` and checks its pins against `.subckt quadclk`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | Leaf cells as xschem schematics (`ppf3`, `lim_in`, `lim_mid`, `lim_out`, `servo`, `bias`, and the testbench cells `route` and `tha_clk`) and the macro's symbol `quadclk.sym` |
| `spice/` | Hand-written levels above the leaf cells: the drawn `core`, the top level `quadclk.spice`, and the testbench load `testbench.spice` |
| `layout/` | The KLayout script that draws the core, and the script for its picture |
| `benches/` | ngspice decks `quad`, `quad_lock`, `wake`, `jitter`, `ppf_ac`, `levels`, `servo` and `core_ac`, the three decks of `wake_long` (`wake_long_lock`, `wake_long_hold`, `wake_long`), the model's block decks in `benches/model/`, and decks outside CI that `runs/servo.toml` names (`pd_repeat`, `pd_cycles`, `first_lock`, `servo_leak`, `bias_headroom`) |
| `quadclk/` | Crossing measurement (`measure.py`), the bench post steps (`post.py`), the long power-down wake (`wake_long.py`), the running lock search (`quad_lock.py`), the run-minute table (`runtime.py`), the summary of `make typical` (`typical.py`), the node capacitance reader (`node_caps.py`), and the model of errors and noise: the `model` bench (`model.py`), the polyphase network (`polyphase.py`) and the interleaved converter (`interleave.py`) |
| `crossings/` | The corner crossing runs and their configuration |
| `signoff/` | Configurations, locked limits and the pending list |
| `tests/` | Python tests, their input cases, the planted faults and the published figures they compare with (`fixtures/`) |
| `doc/` | Datasheet, design review, corner crossings, design notes and plots |

## Known warnings

Every rppd instance prints `V(i1,c) voltage is greater than specified by vmax` from the kit's compiled resistor model, where its body sits near VCC above the substrate. The kit's model card for rppd sets no vmax, and the warning was not investigated further.

Every run also prints `The temperature limiting function received NaN` once. It comes from the self-heating node of the HBTs while ngspice searches for the first operating point, and no figure depends on it (design notes, HBT temperature limiting message).
