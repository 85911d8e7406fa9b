# Tail line kick at process crossings

The NB kick delivers Ck(VCC - VNB), and the charge per picofarad moves by about 11% either way between slow and fast, while the charge that the line needs moves by only 5% (2.5 to 2.75 pC). At the project corners the capacitor corner moves with the MOS corner and the line settles within 2.4 ns, but with the MOS and capacitor corners crossed it takes 3.8 ns (ss, bcs, 85 C), 3.6 ns (ff, wcs, 85 C) and 3.1 ns (ss, bcs, -40 C). An extra 0.25 pF of wiring on NB gives 3.1 ns at slow. A floating kick node, which takes the kick capacitor off NB after the edge, and a precharged MOS replica of the tail gates were tried, but neither narrowed the spread enough. These cases are listed as misses until the line load is known from layout.
