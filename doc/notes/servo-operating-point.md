# Operating point with the servos in

With the first servo sizing the operating point of the levels bench failed at typical: dynamic and true gmin stepping, source stepping and the transient operating point all failed, and every node came back as NaN after the HBT self-heating limiter received NaN. The four integrators close a DC loop with a gain of several thousand around nodes that carry no DC path except through gate capacitance and the hold switch. A 1 Tohm shunt on every node (`rshunt=1e12` in the configuration's spice options) lets gmin stepping converge at every corner. It adds about 2.5 pA per node, which is below every current the benches read (the held integrator node leaks 14 to 17 pA at fast and 85 C).
