# Servo gates held through power-down

While PD is high the sense tail is off, so the mirror diode of the integrator (X1, M3 and M4) and the reference diode (XR, M3R driving MLB) lose their current and drift towards VCC through their own subthreshold current. Woken from that state, MLB stays off, CB sits near 0 V and the steering pair gives full correction for hundreds of ns (design review H1). The 20 ns power-down of the `wake` testbench moves X1 by only 8 mV, so it never showed this.

Each diode gate is now held like the integrator. MHX sits between the drain D1 of M3 and the gates X1, and is a copy of the integrator switch MSW, so the charge that each injects reaches the integrator with opposite sign once the mirror settles. MHR holds XR and can be small, because XR carries no signal. Half-size dummies on HOLDB (MHXD, MSWD, MHRD) take back each switch's channel charge. While down, MUD, MUO and MUR pull D1, INTO and the reference drain XRD to VCC, so every held gate settles within about 10 ns of PD rising, whatever the power-down time. The new `wake_long` testbench relies on this: it reads the held nodes 17 ns after PD rises and then starts a wake from the powered-down operating point with them held there.

| Run | Result |
|---|---|
| `signoff sim signoff/quadclk.toml wake_long --corner tt --samples 0 -j 1`, commit 850575b | wake 5.89 ns, drift over the last 10 ns 0.086 deg (limit 0.05) |
| `signoff sim signoff/quadclk.toml wake --corner tt --samples 0 -j 1 --out build/runs/wake_tt`, commit e78cd15 (same servo) | wake 5.91 ns, power-down current 1.66 µA, 1.75 µA at 85 C |
| `signoff sim signoff/quadclk.toml wake --corner fast --at temp=85 --samples 0 -j 1`, commit 850575b | wake 5.27 ns, power-down current 1.63 µA (3.23 µA before), Vce 1.135 V |
| `signoff sim signoff/quadclk.toml servo --corner tt` and `--corner slow_cold,fast`, commit 850575b | phase margin 71.0, 67.6 and 68.1 deg |
| `signoff sim signoff/quadclk.toml levels --corner slow_cold`, commit 850575b | correction 19.77 mV, Vce 1.238 V, sense drain 0.187 V (unchanged) |

The wake after a long power-down now meets 20 ns, but the edges still settle with a time constant of about 15 ns from 2.5 deg at 10 ns to 0.03 deg at 50 ns after wake, so the drift row misses at typical. The cause is the entry pedestal of the held gates: pulling the drains to VCC moves the channel charge of M3, M4 and M3R, and X1 and XR rise by about 74 and 80 mV while held (servo cell alone with a behavioural chain, scratch run). At wake the three held nodes come back mostly together, and the residue of INT against XR decays with the mirror. The same pull-ups put the full supply across the off switches MSW and MHX, so the held nodes now droop faster (see the first-lock note). Neither was fixed in the time of this block.

One other topology was simulated on the servo cell alone and dropped. Cutting the sources of M3, M4 and M3R with PMOS switches leaves the common source node floating, and at the powered-down operating point it settles near 0.35 V through the simulator's 1 Tohm shunts. At release it snaps back to VCC and couples about 80 mV into X1 through the gate-source capacitance of M3 and M4.
