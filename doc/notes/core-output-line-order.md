# Output balance of the first pairs

In the first extraction each first pair's P output (A(k)P) carried 36.8 fF and its N output 27.5 fF. Under each row of pair units the collector and emitter lines ran OUTN, OUTP, TA, TB, so OUTP lay next to TA for both 33 um rows (10.2 fF of coupling against 7.6 fF for OUTN), and the load row's OUTP line was shorter than its OUTN line. The lines now run OUTN, TA, TB, OUTP, which is the same order read from either side, and the two load lines are mirror images about the column centre. The P output then carries 31.7 fF and the N output 27.7 fF. The rest comes from the longer collector stubs of the B units, which cross the TA and TB lines.
