# Hold signal fall on power-down

With a 10 µm discharge device on the delay node and 4/2 µm and 20/10 µm inverters after it (PMOS/NMOS), HOLDB fell 0.66 ns after PD rose at typical and 0.91 ns at slow, above the 0.5 ns target. The discharge device, whose gate is PD itself, is now 20 µm, and the two inverters are 12/4 µm and 20/20 µm. HOLDB now falls in 0.21 to 0.39 ns at the project corners.
