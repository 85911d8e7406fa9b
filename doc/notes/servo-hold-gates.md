# Servo gates held through power-down

While PD is high the sense tail is off, so the mirror diode of the integrator (X1, M3 and M4) and the reference diode (XR, M3R driving MLB) lose their current and drift towards VCC through their own subthreshold current. Woken from that state, MLB stays off, CB sits near 0 V and the steering pair gives full correction for hundreds of ns (design review H1). The 20 ns power-down of the `wake` testbench moves X1 by only 8 mV, so it never showed this.

Each diode gate is now held like the integrator. MHX sits between the drain D1 of M3 and the gates X1, and is a copy of the integrator switch MSW, so the charge that each injects reaches the integrator with opposite sign once the mirror settles. MHR holds XR and can be small, because XR carries no signal. Half-size dummies on HOLDB (MHXD, MSWD, MHRD) take back each switch's channel charge. While down, each held PMOS still conducts and pulls its own drain (D1, INTO, XRD) towards VCC, which takes some hundreds of ns, and each held gate follows its drains by some tens of mV through the channel charge of its mirror (held drains note). The `wake_long` testbench first read the held nodes 17 ns after PD rose, before they had settled. It now reads them 600 ns after PD rises, once they are still, and then starts a wake from the powered-down operating point with them held there.

## First cut with drain pull-ups

The first cut added PMOS pull-ups on HOLDB (MUD, MUO and MUR) that tied D1, INTO and XRD to VCC while down, so that every held node would settle quickly. They turn on on the same edge that opens the hold switches, and the held gates took the step at once: 17 ns after PD rose, X1 sat 74 mV and XR 80 mV above their running values at typical, and the integrator climbed about 50 mV per power-down cycle. Woken from that state the edges settled with a time constant of about 15 ns, and the drift over the last 10 ns read 0.086 deg against 0.05. The pull-ups also put the full supply across the off hold switches. The held drains note shows that without the pull-ups the held gates reach nearly the same lift (54 mV on X1 and 63 mV on XR at typical) once the drains have settled, so the lift comes from the channel charge of the held mirrors, not from a race with the switches.

With the pull-ups removed, the held PMOS pulls its drain up on its own, after the switch has opened. 17 ns after PD rose X1 sat 5 mV, XR 26 mV and INT 10 mV above their running values, but the drains and X1 and XR were still rising then.

| Run | Result |
|---|---|
| `signoff sim signoff/quadclk.toml wake_long --corner tt --samples 0 -j 1`, commit 850575b (with pull-ups) | wake 5.89 ns, drift over the last 10 ns 0.086 deg (limit 0.05) |
| Same, on a copy of the project whose servo netlist equals that of commit 02b81b1 (without pull-ups), held nodes read 17 ns into the power-down, before they settled | wake 5.89 ns, drift 0.030 deg |
| Same, without pull-ups and with M3R shrunk to 20/5 um | wake 7.89 ns, drift 0.025 deg, XR 128 mV above its running value when held |
| Same, with pull-ups and M3R shrunk to 20/5 um | wake 12.27 ns, drift 0.786 deg |
| `signoff sim signoff/quadclk.toml wake --corner fast --at temp=85 --samples 0 -j 1`, commit 850575b | wake 5.27 ns, power-down current 1.63 µA (3.23 µA before), Vce 1.135 V |
| `signoff sim signoff/quadclk.toml servo --corner tt` and `--corner slow_cold,fast`, commit 850575b | phase margin 71.0, 67.6 and 68.1 deg |
| `signoff sim signoff/quadclk.toml levels --corner slow_cold`, commit 850575b | correction 19.77 mV, Vce 1.238 V, sense drain 0.187 V (unchanged) |

The three runs without the first cut's servo were made on copies of the project with only `cells/servo.sch` changed. A smaller M3R lowers the capacitance on XR, so the same entry charge lifts it further and the wake takes longer.

## Other topology

Cutting the sources of M3, M4 and M3R with PMOS switches was simulated on the servo cell alone and dropped. It leaves the common source node floating, and at the powered-down operating point it settles near 0.35 V through the simulator's 1 Tohm shunts. At release it snaps back to VCC and couples about 80 mV into X1 through the gate-source capacitance of M3 and M4.

The dummies now take HOLDBD, a complement of HOLD made inside each servo, and HOLD releases about 10 ns after HOLDB once the drains have been restored (drain restore note).
