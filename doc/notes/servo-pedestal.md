# Integrator pedestal over power-down cycles

The `pd_cycles` testbench powers the macro down four times at typical (10 ns down, 15 ns up) and reads every integrator just before each entry, late in each hold and 8 ns after PD falls. The figures below are for servo 0; the other three agree within 1 mV.

| Cycle | No gate hold: entry, release, net | Hold with drain pull-ups | Hold without pull-ups |
|---|---|---|---|
| 1 | +17.5, -14.5, +3.2 mV | +36.6, +17.5, +54.3 mV | +12.3, -8.8, +3.3 mV |
| 2 | +17.4, -14.4, +3.2 mV | +35.9, +14.6, +50.3 mV | +12.2, -8.8, +3.3 mV |
| 3 | +17.3, -14.4, +3.0 mV | +36.7, +10.4, +46.3 mV | +12.0, -8.7, +3.1 mV |
| 4 | +17.1, -14.3, +2.9 mV | +37.1, +6.5, +42.4 mV | +11.9, -8.7, +3.0 mV |

Runs at tt with the deck of commit 5f6ae78 and otherwise the design of commit 850575b, with only the servo changed: the first column is `signoff sim runs/servo_before.toml pd_cycles --corner tt --samples 0 -j 1 --out build/runs/pd_before` (the servo of commit 16b9fb8), the second `signoff sim runs/servo.toml pd_cycles --corner tt --samples 0 -j 1 --out build/runs/pd_after`. The third is the same command on a copy of the project whose servo netlist equals that of commit 02b81b1, where the pull-ups are gone.

Before the change the entry step is mostly the level shift turning off. MLA's channel charge moves onto the held gate when its source and drain go to VCC, and it comes back when the leg turns on again, so only about 3 mV per cycle stays. The dummy MSWD was added for the switch's own share.

With the drain pull-ups the integrator climbed by about 50 mV per cycle, because the pull-ups switch on with the edge that opens the hold switches (held gates note). Without them the entry step is smaller than before the gate hold, and about 3 mV per cycle stays, as before. About 13 mV at the integrator moves an edge by 1 deg, so each cycle leaves about 0.25 deg, which the running loop removes with its time constant of about 1.7 µs (first lock note). Cycles faster than that stack their residues, so the datasheet asks for at least 1 µs from one power-down entry to the next, which keeps the stack under about 0.5 deg. That is an estimate from the residue per cycle and the loop's time constant. The cycling run saved the integrators only and ran four cycles of 25 ns, so a cycle time of 1 µs was not simulated.

These cycles were run with 60 µm hold switches whose dummies took HOLDB. The servo of commit 578f92e has 8 µm switches with sequenced dummies, and its integrator is within about 1.1 mV of its running value just before the release and within 1 mV 3 ns after it (drain restore note). The cycling run was not repeated.
