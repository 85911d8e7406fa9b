# First lock of the servos and the hold through power-down

While the chain switches, each servo's loop gain is about 70 times lower than at the balanced point, because the output mean moves with the duty cycle and not with the chain's small-signal gain. A step run at typical (input offset of 10 mV removed at 5 ns while running, 45 ns, scratch deck outside the repository) moved the integrator at 0.036 V/us towards a point 60 mV away, a running time constant of about 1.7 us.

A rail start was run once at typical on the schematic (the `wake` deck with a 30 mV input offset through the operating point and the first 10 ns, so that every servo sits at full correction, then PD high from 3 to 23 ns and 1.5 us of running, scratch deck outside the repository). After wake the adjacent spacings were 77.7, 89.9, 102.4 and 89.9 deg. The two servos that start at the low end (CK0 and CK270) come within 5 deg of their final phase after about 0.6 us and within 0.5 deg after about 1.3 us. The two that start with the integrator at VCC (CK90 and CK180) had not moved after 1.5 us. Above about 2.2 V the level shift is off, so the integrator first slews back through that range at about 0.14 V/us. At power-up the 9 pF from VCC starts every integrator there too, so the first lock after power-up takes several microseconds (estimated at 5 to 8 us from the slew and the running time constant).

No timed acquire was built. An acquire cannot bring the first lock near 20 ns. While the chain switches, the running time constant of 1.7 us corresponds to a loop crossover near 0.1 MHz, so a lock of about 20 ns would need a crossover near 50 MHz in the switching chain, about 3.5 GHz at the balanced point, which is above the chain's own bandwidth. A gain boost that would matter (ten times the sense current) pulls the mirror's diode down until the sense input pair leaves saturation, and a resized mirror cost 4 to 6 deg of phase margin. A second, faster amplifier would pull every held correction towards its own offset at every wake. The wake after a power-down does not depend on the lock time while the hold lasts.

The held integrator node leaks 14 to 17 pA at fast and 85 C (operating point of the servo cell powered down, with the node held between 1.3 and 1.9 V). That is 1.9 mV/ms on 9 pF. The step run gives 6 mV of integrator per mV of input offset, and 5 deg at the CML1 input is about 11 mV, so a power-down of up to about 36 ms keeps the 20 ns wake within 5 deg at fast and 85 C. This figure is an estimate from leakage and slope, not a simulation of a 36 ms power-down.
