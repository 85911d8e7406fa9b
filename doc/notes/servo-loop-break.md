# Servo loop gain read through a second path

The first servo bench read a loop gain of -25 (positive feedback) at 1 kHz, although the levels bench nulled a 20 mV input offset. The probe opened CA only, while CB came from the same servo: the two level-shift legs shared one power-down switch, so the CA leg's current moved CB through the switch's 1.4 kohm, and the CB leg copied the integrator's mirror diode, which carries the sense signal without integration. The loop reached the steering pair through CB as well, and the bench saw the difference of the two paths. CB now comes from a static copy of the mirror's diode (XR, biased at half the sense tail), and each leg has its own power-down switch, so CA is the only path from the integrator to the steering pair and the probe at the correction input opens the whole loop.
