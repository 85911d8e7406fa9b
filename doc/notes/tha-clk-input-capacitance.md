# THA clock input capacitance

With four units per side, tha_clk took 30 fF per leg over a full 350 mV swing at typical (60 fF small-signal at balance), above the 25 fF that the edge budget allows for the THA. Three units per side take 24 fF at typical, 27 fF at slow and 21 fF at fast, so the cell first used three. The fix for the pair's saturation later went back to four units with smaller loads (THA clock pair saturation note). The small-signal value at balance is still 47 fF, and the edge sees part of it because the THA pair switches while its input crosses. Note that the THA pair saturates by up to 0.35 V (fast, -40 C), because its bases sit only 0.15 V below VCC while its 200 ohm loads swing 0.4 V below VTHA, which is VCC in the testbench.
