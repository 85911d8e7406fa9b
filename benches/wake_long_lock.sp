quadclk running lock of the long wake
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
* PD stays low, so this is the lock that the long wake is judged against
vpd pdsrc 0 0
rpd pdsrc pd 100

xdut inp inn iref pd ck0p ck0n ck90p ck90n ck180p ck180n ck270p ck270n vcc 0 quadclk
xload0 ck0p ck0n ld0p ld0n pd vtha 0 clkload
xload1 ck90p ck90n ld1p ld1n pd vtha 0 clkload
xload2 ck180p ck180n ld2p ld2n pd vtha 0 clkload
xload3 ck270p ck270n ld3p ld3n pd vtha 0 clkload

* the step limit of the wake deck, so that both read the edges alike
.tran 2p 6n 0 2p

.control
save v(ld0p) v(ld0n) v(ld1p) v(ld1n) v(ld2p) v(ld2n) v(ld3p) v(ld3n) v(inp) v(inn)
run
set wr_singlescale
set wr_vecnames
wrdata lock.dat v(ld0p) v(ld0n) v(ld1p) v(ld1n) v(ld2p) v(ld2n) v(ld3p) v(ld3n) v(inp) v(inn)
.endc
.end
