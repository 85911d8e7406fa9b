quadclk wake-up after a long power-down
.param fin=2e9
.include $ROOT/spice/quadclk.spice
.include $ROOT/spice/testbench.spice

* supplies
vcc vcc 0 {vdd}
vtha vtha 0 {vdd}

* sine from 50 ohm per leg, DC-coupled at VCC
* It starts at zero phase with a 1 ns amplitude ramp, so the operating point leaves no offset.
bsp sp 0 v = {vdd} + 0.15*min(time*1e9, 1)*sin({2*pi*fin}*time)
bsn sn 0 v = {vdd} - 0.15*min(time*1e9, 1)*sin({2*pi*fin}*time)
rsp sp inp 50
rsn sn inn 50

* reference current and power-down pin
.param iref_scale=1 iref_pin_cap=0
iref vcc iref {100u*iref_scale}
rref vcc iref 200k
ciref iref 0 {iref_pin_cap}
* PD is high through the operating point, then wakes the macro once the input's ramp has ended
vpd pdsrc 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
rpd pdsrc pd 100

xdut inp inn iref pd ck0p ck0n ck90p ck90n ck180p ck180n ck270p ck270n vcc 0 quadclk
xload0 ck0p ck0n ld0p ld0n pd vtha 0 clkload
xload1 ck90p ck90n ld1p ld1n pd vtha 0 clkload
xload2 ck180p ck180n ld2p ld2n pd vtha 0 clkload
xload3 ck270p ck270n ld3p ld3n pd vtha 0 clkload

* Every node that floats while down starts at its leakage-settled value from the operating point
* with PD high, and the held servo nodes start at the values that the hold run left.
.include held.ic

* A coarser step reads a late drift that is not there (time step note).
.tran 2p {stop} 0 2p
* KLU finds this deck's operating point, which has the macro powered down, at every corner and
* gives the figures of the default solver in less time (KLU and the operating point note). The lock
* and hold decks start from the running macro, where KLU loses it at slow, and keep the default.
.option klu
.param stop=53n

.control
save v(ld0p) v(ld0n) v(ld1p) v(ld1n) v(ld2p) v(ld2n) v(ld3p) v(ld3n) i(vcc) v(pd) v(inp) v(inn) v(xdut.xloops.xservo0.int) v(xdut.xloops.xservo0.x1) v(xdut.xloops.xservo0.xr) v(xdut.xloops.xservo1.int) v(xdut.xloops.xservo1.x1) v(xdut.xloops.xservo1.xr) v(xdut.xloops.xservo2.int) v(xdut.xloops.xservo2.x1) v(xdut.xloops.xservo2.xr) v(xdut.xloops.xservo3.int) v(xdut.xloops.xservo3.x1) v(xdut.xloops.xservo3.xr)
run
set wr_singlescale
set wr_vecnames
wrdata wake_long.dat v(ld0p) v(ld0n) v(ld1p) v(ld1n) v(ld2p) v(ld2n) v(ld3p) v(ld3n) i(vcc) v(pd) v(inp) v(inn) v(xdut.xloops.xservo0.int) v(xdut.xloops.xservo0.x1) v(xdut.xloops.xservo0.xr) v(xdut.xloops.xservo1.int) v(xdut.xloops.xservo1.x1) v(xdut.xloops.xservo1.xr) v(xdut.xloops.xservo2.int) v(xdut.xloops.xservo2.x1) v(xdut.xloops.xservo2.xr) v(xdut.xloops.xservo3.int) v(xdut.xloops.xservo3.x1) v(xdut.xloops.xservo3.xr)
.endc
.end
