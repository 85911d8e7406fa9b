# Per-lane delay fit and amplitude row of the model

The `model` bench now simulates its followers and first pairs as the drawn core has them. The model writes the extracted core again as the subcircuit `lanes`, with the polyphase devices left out and P0 to P3 and E0 to E3 as ports. Wiring capacitors among polyphase nodes stay with the nodal solve. A capacitor from a polyphase node to a lane net stays on the lane side, to ground, and a capacitor from a P node to an emitter stays in the lanes, because it belongs to the follower's input admittance. The 88 dummy devices with every terminal on one net are left out, because they carry nothing and cost time. The follower bench and the buffer bench both use this subcircuit, so every lane keeps its own extracted devices and wiring, tails, rails and A nodes included.

The buffer bench drives the four P nodes through 100 ohm. After 4 ns of settling, each input holds each of five amplitudes (100 to 140 mV peak differential at the source) for two cycles and steps to the next at its own rising zero crossing, all in one run. A falling edge at the load is read when the input crossing that it follows comes at least 3/8 period after the step and the edge itself comes at least 1/8 period before the next step. Each buffer gets its own quadratic fit of delay against amplitude from its five points, and each output's sampling time uses the fit of its own buffer.

The `model_amplitude` row compares the signal at every CML1 input. The model takes E(k) as the follower gain of the follower bench times P(k), and the transistors give the fundamental of E(k) minus E(k+2) in the whole-macro run over the window of the spacings (4 ns plus four cycles). The row allows 1%.

## Why the shared fit missed

The old buffer bench used the `lim_in` schematic with only the extracted capacitors that touch an E node, so the first pairs ran without the wiring of their A nodes, tails and rails. Its delay was about 7 ps shorter than the transistors'. Its buffers k and k+2 agreed within 17 fs, where the transistors' differ by 42 and 83 fs, so the difference (d3 - d0) - (d1 - d2) of the delays, which parts spacing 01 from 23, was 0.000 ps against -0.125 ps in the transistors. The lanes bench gives -0.137 ps. With one fit for all four buffers the old model gave spacing 01 equal to 23 and 12 equal to 30 in any case (design review Q2).

Delay from the fundamental of P(k) minus P(k+2) to the falling edge at the load, at 117.9 mV for buffers 0 and 2 and 118.1 mV (118.2 mV in the model) for buffers 1 and 3:

| Buffer | Transistors | Old bench, schematic first pairs | Lanes bench |
|---|---|---|---|
| 0 | 272.407 ps | 265.463 ps | 272.397 ps |
| 1 | 272.412 ps | 265.382 ps | 272.405 ps |
| 2 | 272.365 ps | 265.446 ps | 272.333 ps |
| 3 | 272.329 ps | 265.399 ps | 272.332 ps |

The transistor figures are read from the `quad` run that the model bench makes, averaged over its four cycles. The old bench's figures come from a straight line through its three points per buffer (100 to 130 mV for buffers 0 and 2, 130 to 160 mV for 1 and 3), and the lanes figures are the fits of the model.

## Figures before and after

"Before" is commit a183c0c and "after" is commit df7e27c. Each pair of runs was made at the same time on the same machine, one thread each, with `signoff sim signoff/quadclk.toml model --corner tt --at fin=F -j 1` at F = 2e9, 1.6e9 and 2.4e9, the old commit from an exported copy of its tree with the same netlists and layout.

| Figure | Before | After | Limit |
|---|---|---|---|
| `model_error_deg`, 2 GHz (`model_agreement`) | 0.0576 deg | 0.0210 deg | 0.5 deg, aim 0.03 deg |
| Spacings 01, 12, 23, 30, model, 2 GHz (transistors 90.086, 89.884, 90.177, 89.861 deg) | 90.119, 89.881, 90.119, 89.881 deg | 90.066, 89.888, 90.165, 89.882 deg | |
| `model_error_deg`, 1.6 GHz (`model_band`) | 0.0385 deg | 0.0231 deg | 0.15 deg |
| `model_error_deg`, 2.4 GHz (`model_band`) | 0.0678 deg | 0.0275 deg | 0.15 deg |
| `probe_error_deg`, 2 GHz (`model_probe`) | 0.0433 deg | 0.0442 deg | 0.1 deg |
| `amplitude_error_pct`, 2 GHz (`model_amplitude`) | 0.30% | 0.10% | 1% |
| CML1 input amplitudes 0 and 2, 1 and 3, model (transistors 117.02 and 117.55 mV) | 117.35, 117.90 mV | 117.12, 117.67 mV | |
| Model images at fs/4 +- fin (transistors -70.4 and -70.8 dBc) | -88.8, -94.8 dBc | -69.9, -70.4 dBc | |
| Buffer delay fit residual, largest of the four | 55 fs (one fit) | 19.5 fs | |
| Span of the run folder, 2 GHz | 258.0 s | 249.6 s | |
| Span of the run folder, 1.6 GHz | 101.0 s | 91.0 s | |
| Span of the run folder, 2.4 GHz | 83.0 s | 78.3 s | |

The whole bench as CI runs it, `signoff sim signoff/quadclk.toml model --corner tt -j 2` of commit 0b1025a (the commit that adds this note, with the same model code), gave every "after" figure of the three points again to the last printed digit, and met `model_agreement`, `model_probe`, `model_amplitude` and `model_band`.

The "before" amplitudes are not a figure of the old bench, which did not compare amplitudes. They come from its follower gains and nodal solve, read again from the blocks of its 2 GHz run with the comparison code of commit df7e27c. The model's SNDR at 1.9 GHz moves from 48.95 to 48.91 dB, and the SNDR row, which uses the transistors' phases, stays at 48.82 dB.

The buffer block alone takes 45.8 s in place of 52.5 s at 2 GHz, 43.9 s in place of 50.1 s at 1.6 GHz and 34.6 s in place of 41.2 s at 2.4 GHz, because one run of 8.5 ns on the extracted lanes replaces three runs of 5 ns on the schematic ones. The run-folder spans vary by several seconds with the load on the machine, so only the paired figures above compare.

## Loads and the amplitude row

The recorded 2 GHz case in `tests/cases/model_tt_2ghz.json` holds the blocks and the transistor figures of the "after" run. With every follower load removed, the model's CML1 amplitude is 2.06% off, and with every load doubled it is 1.88% off, so both miss the 1% row, while the worst spacing error stays at 0.0204 and 0.0212 deg. The spacings alone cannot see the loads, because equal loads on all four P nodes leave quadrature unchanged (design review Q1). With the fits of buffers 0 and 2, and of 1 and 3, swapped, the worst spacing error becomes 0.111 deg.

## Failures met on the way

Edges across a step. The first stepped deck read every edge whose input crossing lay inside a level's window. Buffers 2 and 3 cross zero half a period after their pair's step, so their last crossing came a quarter period before the next step, and the edge, about 0.54 period later, came after it. Lanes 0 and 2 then differed by up to 0.24 ps, with a sign that followed the direction of the step. An edge now counts only when it comes 1/8 period before the next step.

Settling. A run at a constant 118 mV shows every lane's delay still rising by about 50 fs between 3 and 4.5 ns, and steady from about 4.5 ns on. With the first read at 3 ns the fit residual was 50 to 64 fs. The deck now settles for 4 ns, which gives 14 to 20 fs.

ngspice expressions. A B-source `pwl()` accepts only literal points, and a brace expression inside a B-source is put in as text without parentheses, so `{amp1 - amp0}*u(...)` became `amp1 - amp0*u(...)`. The deck steps with `u()` and puts every brace expression in parentheses.
