quadclk held servo state after power-down entry
.include $ROOT/spice/quadclk.spice
.include $ROOT/spice/testbench.spice

* supplies
vcc vcc 0 {vdd}
vtha vtha 0 {vdd}

* no input: INP and INN at VCC through 50 ohm per leg
* Running without an input leaves the servos at the balanced point, which is their lock within
* the servo's small running share, and lets the step grow once the macro is down.
vsp sp 0 {vdd}
vsn sn 0 {vdd}
rsp sp inp 50
rsn sn inn 50

* reference current and power-down pin
.param iref_scale=1 iref_pin_cap=0
iref vcc iref {100u*iref_scale}
rref vcc iref 200k
ciref iref 0 {iref_pin_cap}
* PD rises from the running state and stays high
* While down, the diode drains D1, INTO and XRD charge to VCC through the held mirrors over some
* hundreds of ns, and each held gate follows its drains through the channel charge (held drains
* note). The held nodes are read at the end, 600 ns after PD rises unless the run asks for a longer
* power-down, once the post step has found them still over the last 100 ns.
vpd pdsrc 0 pwl(0 0 1n 0 1.1n {vdd})
rpd pdsrc pd 100

xdut inp inn iref pd ck0p ck0n ck90p ck90n ck180p ck180n ck270p ck270n vcc 0 quadclk
xload0 ck0p ck0n ld0p ld0n pd vtha 0 clkload
xload1 ck90p ck90n ld1p ld1n pd vtha 0 clkload
xload2 ck180p ck180n ld2p ld2n pd vtha 0 clkload
xload3 ck270p ck270n ld3p ld3n pd vtha 0 clkload

* Nothing switches once the macro is down, so the step may grow to a sixtieth of the run.
* The held nodes are judged by their values, not by edge times. The long wake sets hold_stop
* for longer power-downs, up to 1 ms outside CI.
.param hold_stop=601n
.tran 20p {hold_stop} 0 {hold_stop/60}

.control
save v(xdut.xloops.xservo0.int) v(xdut.xloops.xservo0.x1) v(xdut.xloops.xservo0.xr) v(xdut.xloops.xservo1.int) v(xdut.xloops.xservo1.x1) v(xdut.xloops.xservo1.xr) v(xdut.xloops.xservo2.int) v(xdut.xloops.xservo2.x1) v(xdut.xloops.xservo2.xr) v(xdut.xloops.xservo3.int) v(xdut.xloops.xservo3.x1) v(xdut.xloops.xservo3.xr) i(vcc)
run
set wr_singlescale
set wr_vecnames
wrdata held.dat v(xdut.xloops.xservo0.int) v(xdut.xloops.xservo0.x1) v(xdut.xloops.xservo0.xr) v(xdut.xloops.xservo1.int) v(xdut.xloops.xservo1.x1) v(xdut.xloops.xservo1.xr) v(xdut.xloops.xservo2.int) v(xdut.xloops.xservo2.x1) v(xdut.xloops.xservo2.xr) v(xdut.xloops.xservo3.int) v(xdut.xloops.xservo3.x1) v(xdut.xloops.xservo3.xr) i(vcc)
.endc
.end
