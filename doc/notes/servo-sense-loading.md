# Sense resistors loading the outputs

With 1 kohm sense resistors the nominal output swing at typical fell from 288 to 270 mV. At 2 GHz each resistor ends on the 1 pF gate of the sense input pair, so it loads its 100 ohm output leg like a resistor to ground. The sense resistors are now 6 kohm (1.6% of swing), which puts the sense low-pass near 15 MHz, and the integrator capacitor went from 4.5 to 9 pF to keep the crossover below it.
