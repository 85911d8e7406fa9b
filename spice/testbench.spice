* quadclk testbench load

* clock line and track-and-hold input of one channel
.subckt clkload CKP CKN LDP LDN PD VTHA VSS
xroute CKP CKN LDP LDN VSS route
xtha LDP LDN VTHA PD VSS tha_clk
.ends clkload
