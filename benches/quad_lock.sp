quadclk four-phase run with each servo set to its running lock
.param fin=2e9 stop=6e-9
.include $ROOT/spice/quadclk.spice
.include $ROOT/spice/testbench.spice

* supplies
vcc vcc 0 {vdd}
vtha vtha 0 {vdd}

* sine from 50 ohm per leg, DC-coupled at VCC, with the quad deck's 1 ns amplitude ramp
bsp sp 0 v = {vdd} + 0.15*min(time*1e9, 1)*sin({2*pi*fin}*time)
bsn sn 0 v = {vdd} - 0.15*min(time*1e9, 1)*sin({2*pi*fin}*time)
rsp sp inp 50
rsn sn inn 50

* reference current and power-down pin
iref vcc iref 100u
rref vcc iref 200k
vpd pdsrc 0 0
rpd pdsrc pd 100

xdut inp inn iref pd ck0p ck0n ck90p ck90n ck180p ck180n ck270p ck270n vcc 0 quadclk
xload0 ck0p ck0n ld0p ld0n pd vtha 0 clkload
xload1 ck90p ck90n ld1p ld1n pd vtha 0 clkload
xload2 ck180p ck180n ld2p ld2n pd vtha 0 clkload
xload3 ck270p ck270n ld3p ld3n pd vtha 0 clkload

* integrator levels of this step, none on the first
.include integrators.ic

.tran 1p {stop} 0 2p

.control
save v(ld0p) v(ld0n) v(ld1p) v(ld1n) v(ld2p) v(ld2n) v(ld3p) v(ld3n) v(inp) v(inn)
save v(ck0p) v(ck0n) v(ck90p) v(ck90n) v(ck180p) v(ck180n) v(ck270p) v(ck270n)
save v(xdut.xloops.xservo0.int) v(xdut.xloops.xservo1.int) v(xdut.xloops.xservo2.int) v(xdut.xloops.xservo3.int)
run
set wr_singlescale
set wr_vecnames
wrdata lock.dat v(ld0p) v(ld0n) v(ld1p) v(ld1n) v(ld2p) v(ld2n) v(ld3p) v(ld3n) v(inp) v(inn) v(ck0p) v(ck0n) v(ck90p) v(ck90n) v(ck180p) v(ck180n) v(ck270p) v(ck270n) v(xdut.xloops.xservo0.int) v(xdut.xloops.xservo1.int) v(xdut.xloops.xservo2.int) v(xdut.xloops.xservo3.int)
.endc
.end
