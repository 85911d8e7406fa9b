quadclk level plan at the balanced point
.include $ROOT/spice/quadclk.spice
.include $ROOT/spice/testbench.spice

* supplies
vcc vcc 0 {vdd}
vtha vtha 0 {vdd}

* input at VCC through 50 ohm per leg
vsp sp 0 {vdd}
vsn sn 0 {vdd}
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

.control
op

* base-emitter drops of buffer 0
let vbe_follower = 1000*(v(xdut.p0) - v(xdut.e0))
let vbe_cml1 = 1000*(v(xdut.e0) - v(xdut.xin0.tail1))
let vbe_mid = 1000*(v(xdut.a0p) - v(xdut.xmid0.tail3))
let vbe_cml2 = 1000*(v(xdut.b0p) - v(xdut.xout0.tail2))
echo "vbe_follower_mv = $&vbe_follower"
echo "vbe_cml1_mv = $&vbe_cml1"
echo "vbe_mid_mv = $&vbe_mid"
echo "vbe_cml2_mv = $&vbe_cml2"

* rail drops and tail nodes
let drop1 = 1000*(v(vcc) - v(xdut.xin0.rail1))
let drop3 = 1000*(v(vcc) - v(xdut.xmid0.rail3))
let drop2 = 1000*(v(vcc) - v(xdut.xout0.rail2))
echo "rail1_drop_mv = $&drop1"
echo "rail3_drop_mv = $&drop3"
echo "rail2_drop_mv = $&drop2"
let tail1 = v(xdut.xin0.tail1)
let tail2 = v(xdut.xout0.tail2)
echo "tail1_v = $&tail1"
echo "tail2_v = $&tail2"

* collector-emitter and collector-base of each device at balance
let vce_follower = v(vcc) - v(xdut.e0)
let vce_cml1 = v(xdut.a0n) - v(xdut.xin0.tail1)
let vce_mid = v(xdut.b0n) - v(xdut.xmid0.tail3)
let vce_cml2 = v(ck0n) - v(xdut.xout0.tail2)
let vbc_cml1 = v(xdut.e0) - v(xdut.a0n)
let vbc_mid = v(xdut.a0p) - v(xdut.b0n)
let vbc_cml2 = v(xdut.b0p) - v(ck0n)
echo "vce_follower_v = $&vce_follower"
echo "vce_cml1_v = $&vce_cml1"
echo "vce_mid_v = $&vce_mid"
echo "vce_cml2_v = $&vce_cml2"
echo "vbc_cml1_v = $&vbc_cml1"
echo "vbc_mid_v = $&vbc_mid"
echo "vbc_cml2_v = $&vbc_cml2"

* supply current at balance
let supply = -1000*i(vcc)
echo "supply_ma = $&supply"
.endc
.end
