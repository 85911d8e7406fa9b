* quadclk top level

* macro with its four servo loops closed
.subckt quadclk INP INN IREF PD CK0P CK0N CK90P CK90N CK180P CK180N CK270P CK270N VCC VSS
xloops INP INN IREF PD CK0P CK0N CK90P CK90N CK180P CK180N CK270P CK270N
+ CA0 CA1 CA2 CA3 CA0 CA1 CA2 CA3 VCC VSS quadclk_loops
.ends quadclk

* The servo bench opens each loop between the servo's CS(k) and the first pair's CL(k).
.subckt quadclk_loops INP INN IREF PD CK0P CK0N CK90P CK90N CK180P CK180N CK270P CK270N
+ CS0 CS1 CS2 CS3 CL0 CL1 CL2 CL3 VCC VSS

* polyphase, followers and first pairs, drawn as one cell
xcore INP INN A0P A0N A1P A1N A2P A2N A3P A3N NB HOLDB CL0 CL1 CL2 CL3 CB0 CB1 CB2 CB3 PB0 PB1 PB2 PB3
+ VCC VSS core

* middle pairs
xmid0 A0P A0N B0P B0N NB VCC VSS lim_mid
xmid1 A1P A1N B1P B1N NB VCC VSS lim_mid
xmid2 A2P A2N B2P B2N NB VCC VSS lim_mid
xmid3 A3P A3N B3P B3N NB VCC VSS lim_mid

* output pairs
* P1 - P3 leads P0 - P2 by 90 degrees, so node 3 gives the sampling edge after node 0.
xout0 B0P B0N CK0P CK0N NB VCC VSS lim_out
xout3 B3P B3N CK90P CK90N NB VCC VSS lim_out
xout2 B2P B2N CK180P CK180N NB VCC VSS lim_out
xout1 B1P B1N CK270P CK270N NB VCC VSS lim_out

* offset servos, each from its buffer's output back to its first pair
xservo0 CK0P CK0N CS0 CB0 PB0 NB HOLDB VCC VSS servo
xservo3 CK90P CK90N CS3 CB3 PB3 NB HOLDB VCC VSS servo
xservo2 CK180P CK180N CS2 CB2 PB2 NB HOLDB VCC VSS servo
xservo1 CK270P CK270N CS1 CB1 PB1 NB HOLDB VCC VSS servo

* bias and power-down
xbias IREF PD NB HOLDB VCC VSS bias

.ends quadclk_loops
