* core: polyphase, followers and first pairs

* The drawn cell. Buffer k squares E(k) - E(k+2), so each polyphase node drives exactly one follower.
* The emitter, rail and steering nodes of each first pair are named here, so that testbenches
* probe them by the same name in the schematic and in the extracted netlist.
.subckt core INP INN A0P A0N A1P A1N A2P A2N A3P A3N NB HOLDB
+ CA0 CA1 CA2 CA3 CB0 CB1 CB2 CB3 PB0 PB1 PB2 PB3 VCC VSS
xppf INP INN P0 P1 P2 P3 VCC VSS ppf3
xin0 P0 E0 E2 A0P A0N NB HOLDB CA0 CB0 PB0 VCC VSS TA0 TB0 RAIL0 STEER0 lim_in
xin1 P1 E1 E3 A1P A1N NB HOLDB CA1 CB1 PB1 VCC VSS TA1 TB1 RAIL1 STEER1 lim_in
xin2 P2 E2 E0 A2P A2N NB HOLDB CA2 CB2 PB2 VCC VSS TA2 TB2 RAIL2 STEER2 lim_in
xin3 P3 E3 E1 A3P A3N NB HOLDB CA3 CB3 PB3 VCC VSS TA3 TB3 RAIL3 STEER3 lim_in
.ends core
