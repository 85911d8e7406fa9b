# Integrator pedestal over power-down cycles

The `pd_cycles` testbench powers the macro down four times at typical (10 ns down, 15 ns up) and reads every integrator just before each entry, late in each hold and 8 ns after PD falls. The figures below are for servo 0; the other three agree within 1 mV.

| Cycle | Before: entry, release, net per cycle | After: entry, release, net per cycle |
|---|---|---|
| 1 | +17.5, -14.5, +3.2 mV | +36.6, +17.5, +54.3 mV |
| 2 | +17.4, -14.4, +3.2 mV | +35.9, +14.6, +50.3 mV |
| 3 | +17.3, -14.4, +3.0 mV | +36.7, +10.4, +46.3 mV |
| 4 | +17.1, -14.3, +2.9 mV | +37.1, +6.5, +42.4 mV |

Runs at tt with the deck of commit 5f6ae78 and otherwise the design of commit 850575b, with only the servo changed: before is `signoff sim runs/servo_before.toml pd_cycles --corner tt --samples 0 -j 1 --out build/runs/pd_before` (the servo of commit 16b9fb8), after is `signoff sim runs/servo.toml pd_cycles --corner tt --samples 0 -j 1 --out build/runs/pd_after`.

Before the change the entry step is mostly the level shift turning off. MLA's channel charge moves onto the held gate when its source and drain go to VCC, and it comes back when the leg turns on again, so only about 3 mV per cycle stays. The dummy MSWD was added for the switch's own share.

After the change the integrator climbs by about 50 mV per cycle. The held mirror gate X1 and reference gate XR rise by a similar amount while down (see the held gates note), so the three move mostly together, and a single long power-down at typical ended with INT minus XR within 1.5 mV of its lock value 52 ns after wake (`wake_long` run of commit 850575b). The cycling run saved the integrators only, so the correction itself per cycle was not measured, and no minimum power-down cycle time was established. Until a cycling run with the output phases is made, the datasheet cannot state that fast cycles keep the phases.
