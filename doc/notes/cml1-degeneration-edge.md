# Edge with the degenerated first pair

The 140 ohm between the CML1 emitters lowers the pair's gain from about 7 to 2.9 and slowed the edge at slow and 1.6 GHz from 18.7 to 23.9 ps, against the 25 ps limit. A 1 pF cap_cmim across the resistor restores the gain at the signal frequency and leaves the correction as it was, because the capacitor holds the mean emitter voltage and the pair crosses where the corrected input crosses zero. The edge is 20.0 ps at slow and 1.6 GHz with it. The servo's phase margin moved by less than 1 deg, since the capacitor is an open circuit at the loop's crossover.
