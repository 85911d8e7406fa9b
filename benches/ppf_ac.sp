quadclk polyphase signal at the first pairs
.param fin=2e9
.include $ROOT/spice/quadclk.spice
.include $ROOT/spice/testbench.spice

* supplies
vcc vcc 0 {vdd}
vtha vtha 0 {vdd}

* 150 mV per leg open circuit from 50 ohm, at VCC
vsp sp 0 dc {vdd} ac 0.15
vsn sn 0 dc {vdd} ac 0.15 180
rsp sp inp 50
rsn sn inn 50

* reference current and power-down pin
.param iref_scale=1 iref_pin_cap=0
iref vcc iref {100u*iref_scale}
rref vcc iref 200k
ciref iref 0 {iref_pin_cap}
vpd pdsrc 0 0
rpd pdsrc pd 100

xdut inp inn iref pd ck0p ck0n ck90p ck90n ck180p ck180n ck270p ck270n vcc 0 quadclk
xload0 ck0p ck0n ld0p ld0n pd vtha 0 clkload
xload1 ck90p ck90n ld1p ld1n pd vtha 0 clkload
xload2 ck180p ck180n ld2p ld2n pd vtha 0 clkload
xload3 ck270p ck270n ld3p ld3n pd vtha 0 clkload

.ac lin 1 {fin} {fin}

.control
run

* peak differential at each CML1 input
let in02 = 1000*mag(v(xdut.xloops.xcore.e0) - v(xdut.xloops.xcore.e2))
let in13 = 1000*mag(v(xdut.xloops.xcore.e1) - v(xdut.xloops.xcore.e3))
let quad = 180/pi*(cph(v(xdut.xloops.xcore.e1) - v(xdut.xloops.xcore.e3)) - cph(v(xdut.xloops.xcore.e0) - v(xdut.xloops.xcore.e2)))
echo "cml1_in_mv = $&in02"
echo "cml1_in_mv = $&in13"
echo "ppf_quadrature_deg = $&quad"
.endc
.end
