# Servo phase margin

With the loop opened in one place the phase margin was 28 deg at 5.6 MHz (typical). Three lags cost 10 to 20 deg each near crossover: the sense input pair, whose 10 um channels at 2 uA have a transit frequency near 10 MHz; the mirror doublet of the integrator, with its 400 um2 diode at about 1 MHz; and a hold switch of 40 kohm in series with the integrator capacitor. The sense pair is now 270/1.5 um (the same 405 um2, so the same offset), the mirror is 80/20 um, which puts its doublet a decade below crossover and halves its share of the offset, the switch is 60/0.45 um, and the integrator is 9 pF. The margin is 66 to 71 deg at the four corners with crossover at 1.8 to 6.4 MHz.
