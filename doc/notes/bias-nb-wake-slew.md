# Tail line wake without a kick

The 1 mA reference branch alone cannot bring NB up in time. The 104 tail gates and the four diode units take about 2.6 pC to reach 0.87 to 0.99 V, which is 2.6 ns of the whole 1 mA before the diode even starts to settle with its 1 ns time constant. With no kick capacitors the line settled to 1% in 5.6 ns at typical, against the 3 ns budget. The fix is a 1.25 pF cap_cmim from NB to a strong inverter output (KN) that rises at wake, and a 0.09 pF kick on the reference gate RG, which 100 µA alone lifts in about 2.5 ns. The line now settles in 1.2 to 2.4 ns at the project corners.
