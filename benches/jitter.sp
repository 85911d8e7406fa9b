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
iref vcc iref 100u
rref vcc iref 200k
vpd pdsrc 0 0
rpd pdsrc pd 100

xdut inp inn iref pd ck0p ck0n ck90p ck90n ck180p ck180n ck270p ck270n vcc 0 quadclk
xload0 ck0p ck0n ld0p ld0n pd vtha 0 clkload
xload1 ck90p ck90n ld1p ld1n pd vtha 0 clkload
xload2 ck180p ck180n ld2p ld2n pd vtha 0 clkload
xload3 ck270p ck270n ld3p ld3n pd vtha 0 clkload

.tran 1p {1.5n + 2/fin} 0 2p

.control
* integrate output noise at the balanced point
* ngspice has no periodic noise analysis, so the noise at the balanced point divided by the crossing slope is an estimate.
op
noise v(ld0p, ld0n) vnoise dec 20 1e6 1e11
print onoise_total
noise v(ld1p, ld1n) vnoise dec 20 1e6 1e11
print onoise_total
noise v(ld2p, ld2n) vnoise dec 20 1e6 1e11
print onoise_total
noise v(ld3p, ld3n) vnoise dec 20 1e6 1e11
print onoise_total

* take the crossing slope from a short run
run
set wr_singlescale
set wr_vecnames
wrdata jitter.dat v(ld0p) v(ld0n) v(ld1p) v(ld1n) v(ld2p) v(ld2n) v(ld3p) v(ld3n)
.endc
.end
