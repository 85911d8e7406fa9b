# Tail current ratio

With the nominal ratio of three PMOS diode units to nine output units the 104 tail units drew 28.3 mA at typical, 9% above 26 mA. The 200 kohm in parallel with the reference source adds 8.5 µA at an IREF level of 0.86 V, and channel-length modulation in both mirrors adds a few percent more because each output sits at a higher drain voltage than its diode. The PMOS mirror now has eight output units, which gives 25.2 mA at typical. Note that an ideal 100 µA source without the 200 kohm gives 23.6 mA with this ratio.
