* quadclk testbench load

* clock line and track-and-hold input of one channel
* load_scale scales the line and the input pair with its tail and loads. The rows run at 1.
.subckt clkload CKP CKN LDP LDN PD VTHA VSS load_scale=1
xroute CKP CKN LDP LDN VSS route
xtha LDP LDN VTHA PD VSS tha_clk
.ends clkload
