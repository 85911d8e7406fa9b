# Probing inside the extracted core

signoff names the nets of an extracted cell flat (x1/n becomes x1_n) and rewrites a probe such as v(xdut.xin0.ta) only where the drawn cell is itself an instance of the testbench deck. The core sits three levels down (xdut.xloops.xcore), so v(xdut.xloops.xcore.xin0.ta) worked on the schematic and failed on the extracted netlist, while nets of the core's own level (P0 to P3, E0 to E3) read the same in both. `lim_in` therefore brings its emitter nodes, rail and steering source out as ports (TA, TB, RAIL1, CS), and `core` names them TA0 to TB3, RAIL0 to RAIL3 and STEER0 to STEER3, which the testbenches and the post steps probe.

The jitter post step sorted noise generators by instance path (xin0.xqa[0], xppf.xr10). The extracted core's devices are renumbered (xcore.x380), so the post step now reads the core's netlist from the run folder and sorts each renumbered device by its nets: a device on a first pair's own nets belongs to that CML1, one on a follower output to the follower, and the remaining resistors and capacitors to the polyphase.
