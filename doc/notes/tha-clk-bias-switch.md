# THA clock bias switch

The hv PMOS in series with the tail bias resistor of tha_clk was first drawn at w=4u, and it dropped 0.37 V at 200 µA even with its gate at VSS. That left the THA tail at 1.7 mA instead of 2 mA at typical. Widening it to w=10u with two fingers cuts the drop to 0.16 V and gives 1.96 mA at typical.
