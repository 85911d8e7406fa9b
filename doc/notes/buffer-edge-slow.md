# Buffer output edge at the slow corner

At slow (ss, 2.375 V, 85 C, wcs) with a 1.6 GHz input of 90 mV peak differential, the clock at the THA input rose from 20 to 80% in 45.9 ps with the first CML1 sizing (0.38 V rail drop and 200 ohm loads), against the 25 ps limit. The chain is limited by gain, not by the output RC. Driven by an ideal 5 ps step through 140 ohm, lim_out with its route and THA load rises in 13.9 ps, but CML1 delivers only 3.9 mV/ps at its output crossing, because a CML gain is its swing over twice the thermal voltage and the level window caps the CML1 swing. The 28.5 ohm emitter resistance of each Nx=1 unit also takes about a fifth of the gain of both pairs. A 0.33 V rail drop with 270 ohm loads uses the whole window and gives 39.4 ps, eight CML1 units per side gave 37.5 ps, and a 180 mV input gave 25.8 ps. The fix is a third pair, lim_mid, between CML1 and CML2, with the level window shared among the three pairs as the buffer level stack note describes. In the block testbench the edge is then 19.7 ps at 110 mV and 21.2 ps at 90 mV.
