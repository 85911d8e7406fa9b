# First tail line kick overshoot

The first kick put 2.5 pF on NB from a 30 µm inverter at the end of a three-inverter chain. The kick arrived 0.7 ns after wake, the line overshot to 1.13 V at typical (0.95 V final) and settled to 1% only after 6.7 ns, because the diode's time constant on NB is about 1 ns. The chain was resized with a 140 µm kick inverter, which swings KN within 0.3 ns, and the kick capacitor was cut to 1.25 pF, chosen by sweeping it against the RG kick at the five project corners. A 10% change in the kick capacitor moves the worst project corner to 2.9 ns, so the kick must be retuned whenever the line load changes.
