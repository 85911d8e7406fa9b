# IREF power-down switch

The PMOS that ties IREF to VCC while down was first 4 µm wide, and the reference source's 100 µA lifted IREF to 2.65 V at typical, 0.15 V above VCC. A real reference source that is referred to VCC cannot drive its output that far above VCC. The switch is now 20 µm wide with four fingers, and IREF sits about 30 mV above VCC while down.
