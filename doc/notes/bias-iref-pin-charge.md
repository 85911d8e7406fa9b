# IREF pin charge at wake

IREF rests at VCC while down, so any capacitance on the pin is discharged through the series switch into RG at wake. That charge overdrives the 3-unit mirror and the PMOS mirror, and NB overshoots. With 50 fF on IREF the tail line settles to 1% in 3.1 ns at typical, 3.4 ns at slow and 3.6 ns at fast and 85 C, and with 0.2 pF it takes 4.5 to 6.0 ns. The RG kick is tuned for a bare pin, as in the testbench, so this is not fixed yet. A prototype that held NB at VSS for about 1 ns while the mirror settled still overshot to 1.15 V with 0.2 pF on the pin, so the charge must be kept out of RG itself.

With the tracking reference (tails-that-track-1/R note), IREF runs near 1.8 V instead of 0.86 V, so the pin moves about 0.7 V at wake instead of 1.6 V. With 0.2 pF on the pin the whole macro now wakes in 4.63 ns at ff, 2.625 V, -40 C and in 6.94 ns at ss, 2.375 V, 85 C (corner crossings table, `python3 crossings/crossings.py --jobs 8` on commit 78c75c7).
