quadclk core alone: polyphase quadrature at the first pairs
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/lim_mid.spice

* supply
vcc vcc 0 {vdd}

* 150 mV per leg open circuit from 50 ohm, at VCC
vsp sp 0 dc {vdd} ac 0.15
vsn sn 0 dc {vdd} ac 0.15 180
rsp sp inp 50
rsn sn inn 50

* tail bias from the macro's own bias cell, running
.param iref_scale=1 iref_pin_cap=0
iref vcc iref {100u*iref_scale}
rref vcc iref 200k
ciref iref 0 {iref_pin_cap}
vpd pdsrc 0 0
rpd pdsrc pd 100
xbias iref pd nb holdb vcc 0 bias

* Steering inputs as the offset servos hold them at balance: the servo's own
* tail reference for PB, and CA = CB at about 0.7 V from an rppd divider.
xmpp pb pb vcc vcc sg13_hv_pmos w=8u l=0.5u ng=2 m=1 as=2.7p ad=1.5p ps=11u pd=6u
xmnp pb nb 0 0 sg13_hv_nmos w=4u l=0.5u ng=1 m=1 as=1.1p ad=1.1p ps=8.5u pd=8.5u
xrca vcc steer 0 rppd w=1e-6 l=69e-6 m=1 b=0
xrcb steer 0 0 rppd w=1e-6 l=27e-6 m=1 b=0

xdut inp inn a0p a0n a1p a1n a2p a2n a3p a3n nb holdb steer steer steer steer steer steer steer steer
+ pb pb pb pb vcc 0 core

* each first pair drives its middle pair, as in the macro
xmid0 a0p a0n b0p b0n nb vcc 0 lim_mid
xmid1 a1p a1n b1p b1n nb vcc 0 lim_mid
xmid2 a2p a2n b2p b2n nb vcc 0 lim_mid
xmid3 a3p a3n b3p b3n nb vcc 0 lim_mid

.ac lin 3 1.6e9 2.4e9

.control
run

* P1 - P3 leads P0 - P2 by 90 degrees; both differences are taken at the CML1 inputs
let i = v(xdut.e0) - v(xdut.e2)
let q = v(xdut.e1) - v(xdut.e3)
let lead = 180/pi*(cph(q) - cph(i))
let quadrature = lead - 360*floor(lead/360)
let amplitude = 1000*min(mag(i), mag(q))
foreach point 0 1 2
  let value = quadrature[$point]
  let signal = amplitude[$point]
  echo "quadrature_deg = $&value"
  echo "cml1_in_mv = $&signal"
end
.endc
.end
