# Buffer supply current at typical

A buffer chain of 27 tail units (3 for the follower and 24 shared among the three pairs) drew 7.00 to 7.02 mA at typical, at the 7.0 mA share of the power limit. Each hv NMOS tail sits at a higher drain voltage than the diode on NB, so every unit delivers about 4% more than its nominal 250 uA. The chain now uses 26 units (3, 5, 7 and 11) and draws 6.79 mA at typical.
