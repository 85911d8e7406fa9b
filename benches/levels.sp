quadclk level plan at the balanced point and at full correction
.param offset=0
.include $ROOT/spice/quadclk.spice
.include $ROOT/spice/testbench.spice

* supplies
vcc vcc 0 {vdd}
vtha vtha 0 {vdd}

* input at VCC through 50 ohm per leg, with a DC offset in series with INP
vsp sp 0 {vdd}
vsn sn 0 {vdd}
voff sp spo dc 0
rsp spo inp 50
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
let vbe_follower = 1000*(v(xdut.xloops.xcore.p0) - v(xdut.xloops.xcore.e0))
let vbe_cml1 = 1000*(v(xdut.xloops.xcore.e0) - v(xdut.xloops.xcore.ta0))
let vbe_mid = 1000*(v(xdut.xloops.a0p) - v(xdut.xloops.xmid0.tail3))
let vbe_cml2 = 1000*(v(xdut.xloops.b0p) - v(xdut.xloops.xout0.tail2))
echo "vbe_follower_mv = $&vbe_follower"
echo "vbe_cml1_mv = $&vbe_cml1"
echo "vbe_mid_mv = $&vbe_mid"
echo "vbe_cml2_mv = $&vbe_cml2"

* rail drops and tail nodes
let drop1 = 1000*(v(vcc) - v(xdut.xloops.xcore.rail0))
let drop3 = 1000*(v(vcc) - v(xdut.xloops.xmid0.rail3))
let drop2 = 1000*(v(vcc) - v(xdut.xloops.xout0.rail2))
echo "rail1_drop_mv = $&drop1"
echo "rail3_drop_mv = $&drop3"
echo "rail2_drop_mv = $&drop2"
let tail1 = v(xdut.xloops.xcore.ta0)
let tail2 = v(xdut.xloops.xout0.tail2)
echo "tail1_v = $&tail1"
echo "tail2_v = $&tail2"

* collector-emitter and collector-base of each device at balance
let vce_follower = v(vcc) - v(xdut.xloops.xcore.e0)
let vce_cml1 = v(xdut.xloops.a0n) - v(xdut.xloops.xcore.ta0)
let vce_mid = v(xdut.xloops.b0n) - v(xdut.xloops.xmid0.tail3)
let vce_cml2 = v(ck0n) - v(xdut.xloops.xout0.tail2)
let vbc_cml1 = v(xdut.xloops.xcore.e0) - v(xdut.xloops.a0n)
let vbc_mid = v(xdut.xloops.a0p) - v(xdut.xloops.b0n)
let vbc_cml2 = v(xdut.xloops.b0p) - v(ck0n)
echo "vce_follower_v = $&vce_follower"
echo "vce_cml1_v = $&vce_cml1"
echo "vce_mid_v = $&vce_mid"
echo "vce_cml2_v = $&vce_cml2"
echo "vbc_cml1_v = $&vbc_cml1"
echo "vbc_mid_v = $&vbc_mid"
echo "vbc_cml2_v = $&vbc_cml2"

* servo levels at balance
let steer_tail = v(vcc) - v(xdut.xloops.xcore.steer0)
let sense_drain = v(xdut.xloops.xservo0.x1) - v(xdut.xloops.xservo0.st)
echo "steer_tail_v = $&steer_tail"
echo "sense_drain_v = $&sense_drain"

* supply current at balance
let supply = -1000*i(vcc)
echo "supply_ma = $&supply"

* input offset that each servo nulls
* The sweep runs past the correction range. A buffer's output leaves balance where its servo reaches full correction.
dc voff -40m 40m 0.5m
let out0 = v(ck0p) - v(ck0n)
let out1 = v(ck270p) - v(ck270n)
let out2 = v(ck180p) - v(ck180n)
let out3 = v(ck90p) - v(ck90n)
meas dc null0_pos when out0=0.1 cross=1
meas dc null0_neg when out0=-0.1 cross=1
meas dc null1_pos when out1=0.1 cross=1
meas dc null1_neg when out1=-0.1 cross=1
meas dc null2_pos when out2=0.1 cross=1
meas dc null2_neg when out2=-0.1 cross=1
meas dc null3_pos when out3=0.1 cross=1
meas dc null3_neg when out3=-0.1 cross=1
let range0 = 1000*min(abs(null0_pos), abs(null0_neg))
let range1 = 1000*min(abs(null1_pos), abs(null1_neg))
let range2 = 1000*min(abs(null2_pos), abs(null2_neg))
let range3 = 1000*min(abs(null3_pos), abs(null3_neg))
echo "correction_mv = $&range0"
echo "correction_mv = $&range1"
echo "correction_mv = $&range2"
echo "correction_mv = $&range3"

* every first pair at either end of the sweep, its servo at full correction
let vce_full = max(vecmax(v(xdut.xloops.a0n) - v(xdut.xloops.xcore.ta0)), vecmax(v(xdut.xloops.a0p) - v(xdut.xloops.xcore.tb0)))
let vbc_full = max(vecmax(v(xdut.xloops.xcore.e0) - v(xdut.xloops.a0n)), vecmax(v(xdut.xloops.xcore.e2) - v(xdut.xloops.a0p)))
echo "vce_cml1_v = $&vce_full"
echo "vbc_cml1_full_v = $&vbc_full"
.endc
.end
