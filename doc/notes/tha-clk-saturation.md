# THA clock pair saturation

The tha_clk pair was forward biased by up to 0.35 V at fast and -40 C, because its bases sit less than 0.15 V below VTHA while its 200 ohm loads swung more than 0.4 V. Its tail current also rises to about 2.5 mA at fast and -40 C, since the bias resistor is fed from VTHA. Loads of 120 ohm with three units per side still left 0.19 V at fast and -40 C and cut the full-swing input capacitance to 21 fF at typical. Four units per side with 60 ohm loads take 24 fF per leg at typical, 29 fF at slow and 21 fF at fast, close to the earlier load, and the pair's forward bias now stays under 0.08 V at every corner. Note that the small-signal capacitance at balance fell from 48 to 37 fF at typical, because the smaller load removes most of the Miller part.
