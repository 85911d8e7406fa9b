quadclk additive jitter estimate
.param fin=2e9
.include $ROOT/spice/quadclk.spice
.include $ROOT/spice/testbench.spice

* supplies
vcc vcc 0 {vdd}
vtha vtha 0 {vdd}

* sine from 50 ohm per leg, DC-coupled at VCC
* It starts at zero phase with a 1 ns amplitude ramp, so the operating point is the balanced point.
bsp sp 0 v = {vdd} + 0.15*min(time*1e9, 1)*sin({2*pi*fin}*time)
bsn sn 0 v = {vdd} - 0.15*min(time*1e9, 1)*sin({2*pi*fin}*time)
vnoise sp spn dc 0 ac 1
rsp spn inp 50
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

.tran 1p {1.5n + 2/fin} 0 2p

.control
* Each noise run lists every noise generator's integrated share at its node,
* so the post step can split the noise by stage. ngspice has no periodic
* noise analysis, so noise at the balanced point over the crossing slope is
* an estimate. Each noise run solves its own operating point, so the deck
* has no op of its own.

* CML1 inputs, E0 - E2 for buffers 0 and 2, E1 - E3 for buffers 1 and 3
noise v(xdut.xloops.xcore.e0, xdut.xloops.xcore.e2) vnoise dec 20 1e6 1e11 1
print all > noise_e02.txt
noise v(xdut.xloops.xcore.e1, xdut.xloops.xcore.e3) vnoise dec 20 1e6 1e11 1
print all > noise_e13.txt

* CML1 outputs
noise v(xdut.xloops.a0p, xdut.xloops.a0n) vnoise dec 20 1e6 1e11 1
print all > noise_a0.txt
noise v(xdut.xloops.a1p, xdut.xloops.a1n) vnoise dec 20 1e6 1e11 1
print all > noise_a1.txt
noise v(xdut.xloops.a2p, xdut.xloops.a2n) vnoise dec 20 1e6 1e11 1
print all > noise_a2.txt
noise v(xdut.xloops.a3p, xdut.xloops.a3n) vnoise dec 20 1e6 1e11 1
print all > noise_a3.txt

* middle pair outputs
noise v(xdut.xloops.b0p, xdut.xloops.b0n) vnoise dec 20 1e6 1e11 1
print all > noise_b0.txt
noise v(xdut.xloops.b1p, xdut.xloops.b1n) vnoise dec 20 1e6 1e11 1
print all > noise_b1.txt
noise v(xdut.xloops.b2p, xdut.xloops.b2n) vnoise dec 20 1e6 1e11 1
print all > noise_b2.txt
noise v(xdut.xloops.b3p, xdut.xloops.b3n) vnoise dec 20 1e6 1e11 1
print all > noise_b3.txt

* loads, fed by buffers 0, 3, 2 and 1
noise v(ld0p, ld0n) vnoise dec 20 1e6 1e11 1
print all > noise_ld0.txt
noise v(ld1p, ld1n) vnoise dec 20 1e6 1e11 1
print all > noise_ld1.txt
noise v(ld2p, ld2n) vnoise dec 20 1e6 1e11 1
print all > noise_ld2.txt
noise v(ld3p, ld3n) vnoise dec 20 1e6 1e11 1
print all > noise_ld3.txt

* take the crossing slopes at the same nodes from a short run
save v(xdut.xloops.xcore.e0) v(xdut.xloops.xcore.e1) v(xdut.xloops.xcore.e2) v(xdut.xloops.xcore.e3) v(xdut.xloops.a0p) v(xdut.xloops.a0n) v(xdut.xloops.a1p) v(xdut.xloops.a1n) v(xdut.xloops.a2p) v(xdut.xloops.a2n) v(xdut.xloops.a3p) v(xdut.xloops.a3n) v(xdut.xloops.b0p) v(xdut.xloops.b0n) v(xdut.xloops.b1p) v(xdut.xloops.b1n) v(xdut.xloops.b2p) v(xdut.xloops.b2n) v(xdut.xloops.b3p) v(xdut.xloops.b3n) v(ld0p) v(ld0n) v(ld1p) v(ld1n) v(ld2p) v(ld2n) v(ld3p) v(ld3n)
run
set wr_singlescale
set wr_vecnames
wrdata jitter.dat v(xdut.xloops.xcore.e0) v(xdut.xloops.xcore.e1) v(xdut.xloops.xcore.e2) v(xdut.xloops.xcore.e3) v(xdut.xloops.a0p) v(xdut.xloops.a0n) v(xdut.xloops.a1p) v(xdut.xloops.a1n) v(xdut.xloops.a2p) v(xdut.xloops.a2n) v(xdut.xloops.a3p) v(xdut.xloops.a3n) v(xdut.xloops.b0p) v(xdut.xloops.b0n) v(xdut.xloops.b1p) v(xdut.xloops.b1n) v(xdut.xloops.b2p) v(xdut.xloops.b2n) v(xdut.xloops.b3p) v(xdut.xloops.b3n) v(ld0p) v(ld0n) v(ld1p) v(ld1n) v(ld2p) v(ld2n) v(ld3p) v(ld3n)
.endc
.end
