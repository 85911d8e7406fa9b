quadclk power-down and wake-up
.param fin=2e9 amp=0.15
.include $ROOT/spice/quadclk.spice
.include $ROOT/spice/testbench.spice

* supplies
vcc vcc 0 {vdd}
vtha vtha 0 {vdd}

* sine from 50 ohm per leg, DC-coupled at VCC
* It starts at zero phase with a 1 ns amplitude ramp, so the operating point leaves no offset.
bsp sp 0 v = {vdd} + {amp}*min(time*1e9, 1)*sin({2*pi*fin}*time)
bsn sn 0 v = {vdd} - {amp}*min(time*1e9, 1)*sin({2*pi*fin}*time)
rsp sp inp 50
rsn sn inn 50

* reference current and power-down pin
.param iref_scale=1 iref_pin_cap=0
iref vcc iref {100u*iref_scale}
rref vcc iref 200k
ciref iref 0 {iref_pin_cap}
* PD rises after 6 ns of running, whose last four cycles are the lock, and falls 10 ns later
vpd pdsrc 0 pulse(0 {vdd} 6n 100p 100p 10n 1)
rpd pdsrc pd 100

xdut inp inn iref pd ck0p ck0n ck90p ck90n ck180p ck180n ck270p ck270n vcc 0 quadclk
xload0 ck0p ck0n ld0p ld0n pd vtha 0 clkload
xload1 ck90p ck90n ld1p ld1n pd vtha 0 clkload
xload2 ck180p ck180n ld2p ld2n pd vtha 0 clkload
xload3 ck270p ck270n ld3p ld3n pd vtha 0 clkload

* The step limit and the windows were set against the earlier deck (time step note). The
* crossings' rows read only the levels: they end the run 12 ns after wake, after the hold has
* released, and leave out the long power-down (stop and hold_run).
.param stop=38.2n hold_run=1
.csparam hold_run={hold_run}
.tran 10p {stop} 0 10p

.control
save v(ld0p) v(ld0n) v(ld1p) v(ld1n) v(ld2p) v(ld2n) v(ld3p) v(ld3n) i(vcc) v(pd)
save v(vcc) v(inp) v(inn) v(ck0n) v(ck0p) v(ck180n) v(ck180p) v(ck270n) v(ck270p) v(ck90n) v(ck90p) v(xdut.xloops.a0n) v(xdut.xloops.a0p) v(xdut.xloops.a1n) v(xdut.xloops.a1p) v(xdut.xloops.a2n) v(xdut.xloops.a2p) v(xdut.xloops.a3n) v(xdut.xloops.a3p) v(xdut.xloops.b0n) v(xdut.xloops.b0p) v(xdut.xloops.b1n) v(xdut.xloops.b1p) v(xdut.xloops.b2n) v(xdut.xloops.b2p) v(xdut.xloops.b3n) v(xdut.xloops.b3p) v(xdut.xloops.xcore.e0) v(xdut.xloops.xcore.e1) v(xdut.xloops.xcore.e2) v(xdut.xloops.xcore.e3) v(xdut.xloops.xcore.p0) v(xdut.xloops.xcore.p1) v(xdut.xloops.xcore.p2) v(xdut.xloops.xcore.p3) v(xdut.xloops.xcore.ta0) v(xdut.xloops.xcore.tb0) v(xdut.xloops.xcore.ta1) v(xdut.xloops.xcore.tb1) v(xdut.xloops.xcore.ta2) v(xdut.xloops.xcore.tb2) v(xdut.xloops.xcore.ta3) v(xdut.xloops.xcore.tb3) v(xdut.xloops.xmid0.tail3) v(xdut.xloops.xmid1.tail3) v(xdut.xloops.xmid2.tail3) v(xdut.xloops.xmid3.tail3) v(xdut.xloops.xout0.tail2) v(xdut.xloops.xout1.tail2) v(xdut.xloops.xout2.tail2) v(xdut.xloops.xout3.tail2) v(xdut.xloops.xbias.vbe) v(xdut.xloops.xbias.qc) v(xdut.xloops.xbias.ve)
run
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(ld0p) v(ld0n) v(ld1p) v(ld1n) v(ld2p) v(ld2n) v(ld3p) v(ld3n) i(vcc) v(pd) v(vcc) v(inp) v(inn) v(ck0n) v(ck0p) v(ck180n) v(ck180p) v(ck270n) v(ck270p) v(ck90n) v(ck90p) v(xdut.xloops.a0n) v(xdut.xloops.a0p) v(xdut.xloops.a1n) v(xdut.xloops.a1p) v(xdut.xloops.a2n) v(xdut.xloops.a2p) v(xdut.xloops.a3n) v(xdut.xloops.a3p) v(xdut.xloops.b0n) v(xdut.xloops.b0p) v(xdut.xloops.b1n) v(xdut.xloops.b1p) v(xdut.xloops.b2n) v(xdut.xloops.b2p) v(xdut.xloops.b3n) v(xdut.xloops.b3p) v(xdut.xloops.xcore.e0) v(xdut.xloops.xcore.e1) v(xdut.xloops.xcore.e2) v(xdut.xloops.xcore.e3) v(xdut.xloops.xcore.p0) v(xdut.xloops.xcore.p1) v(xdut.xloops.xcore.p2) v(xdut.xloops.xcore.p3) v(xdut.xloops.xcore.ta0) v(xdut.xloops.xcore.tb0) v(xdut.xloops.xcore.ta1) v(xdut.xloops.xcore.tb1) v(xdut.xloops.xcore.ta2) v(xdut.xloops.xcore.tb2) v(xdut.xloops.xcore.ta3) v(xdut.xloops.xcore.tb3) v(xdut.xloops.xmid0.tail3) v(xdut.xloops.xmid1.tail3) v(xdut.xloops.xmid2.tail3) v(xdut.xloops.xmid3.tail3) v(xdut.xloops.xout0.tail2) v(xdut.xloops.xout1.tail2) v(xdut.xloops.xout2.tail2) v(xdut.xloops.xout3.tail2) v(xdut.xloops.xbias.vbe) v(xdut.xloops.xbias.qc) v(xdut.xloops.xbias.ve)
* Long power-down from the balanced running point, with no input. The held mirrors' drains
* take some hundreds of ns to settle while down (held drains note), so the power-down current
* is read over the last 100 ns of 600 ns.
if hold_run > 0
  alterparam amp=0
  reset
  let pdhigh = v(vcc)[0]
  alter @vpd[pulse] = [ 0 $&pdhigh 1n 100p 100p 1 2 ]
  tran 20p 601n 0 10n
  wrdata wake_down.dat i(vcc) v(pd)
end
.endc
.end
