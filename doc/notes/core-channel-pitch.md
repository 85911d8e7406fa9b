# Polyphase signal after extraction

With the first drawn core, whose channel buses and VSS shields sat on a 0.7 um pitch, the `core_ac` testbench read 110 to 124 mV peak differential at the CML1 inputs at typical over 1.6 to 2.4 GHz, against 133 to 144 mV for the schematic. Each polyphase output node carried 32 fF of wiring, most of it bus-to-shield coupling, where the schematic had estimated 5 fF, and the inner nodes about 35 fF. A 1.0 um pitch brings the output nodes to 25 fF and the signal to 115 to 128 mV for 11 um more height. A 1.4 um pitch gave only 1.5 mV more for another 14 um and a wider spread between the nodes, so the pitch is 1.0 um. The `ppf_signal` row (at least 90 mV) holds at every corner.

The P and E buses have since become 1 um wide with the same 0.7 um gaps, to cut their resistance (design note on wire resistance in the core), and the last stage's P drops have VSS lines beside them. That brings the P nodes to 33.2 to 33.9 fF and the signal at typical to 110.8 to 124.9 mV over 1.6 to 2.4 GHz (`signoff run signoff/core.toml` of commit ffb463f).
