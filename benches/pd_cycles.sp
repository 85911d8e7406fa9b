quadclk integrator pedestal over power-down cycles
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
* four power-down cycles: 10 ns down, 15 ns up
vpd pdsrc 0 pulse(0 {vdd} 5n 100p 100p 10n 25n 4)
rpd pdsrc pd 100

xdut inp inn iref pd ck0p ck0n ck90p ck90n ck180p ck180n ck270p ck270n vcc 0 quadclk
xload0 ck0p ck0n ld0p ld0n pd vtha 0 clkload
xload1 ck90p ck90n ld1p ld1n pd vtha 0 clkload
xload2 ck180p ck180n ld2p ld2n pd vtha 0 clkload
xload3 ck270p ck270n ld3p ld3n pd vtha 0 clkload

.tran 2p 105n 0 2p

.control
save v(xdut.xloops.xservo0.int) v(xdut.xloops.xservo1.int) v(xdut.xloops.xservo2.int) v(xdut.xloops.xservo3.int)
run
* integrator just before each entry (run), late in each hold (held) and 8 ns after PD falls (back)
meas tran run0_s0 find v(xdut.xloops.xservo0.int) at=4.5n
meas tran held0_s0 find v(xdut.xloops.xservo0.int) at=14.5n
meas tran back0_s0 find v(xdut.xloops.xservo0.int) at=23n
meas tran run0_s1 find v(xdut.xloops.xservo1.int) at=4.5n
meas tran held0_s1 find v(xdut.xloops.xservo1.int) at=14.5n
meas tran back0_s1 find v(xdut.xloops.xservo1.int) at=23n
meas tran run0_s2 find v(xdut.xloops.xservo2.int) at=4.5n
meas tran held0_s2 find v(xdut.xloops.xservo2.int) at=14.5n
meas tran back0_s2 find v(xdut.xloops.xservo2.int) at=23n
meas tran run0_s3 find v(xdut.xloops.xservo3.int) at=4.5n
meas tran held0_s3 find v(xdut.xloops.xservo3.int) at=14.5n
meas tran back0_s3 find v(xdut.xloops.xservo3.int) at=23n
meas tran run1_s0 find v(xdut.xloops.xservo0.int) at=29.5n
meas tran held1_s0 find v(xdut.xloops.xservo0.int) at=39.5n
meas tran back1_s0 find v(xdut.xloops.xservo0.int) at=48n
meas tran run1_s1 find v(xdut.xloops.xservo1.int) at=29.5n
meas tran held1_s1 find v(xdut.xloops.xservo1.int) at=39.5n
meas tran back1_s1 find v(xdut.xloops.xservo1.int) at=48n
meas tran run1_s2 find v(xdut.xloops.xservo2.int) at=29.5n
meas tran held1_s2 find v(xdut.xloops.xservo2.int) at=39.5n
meas tran back1_s2 find v(xdut.xloops.xservo2.int) at=48n
meas tran run1_s3 find v(xdut.xloops.xservo3.int) at=29.5n
meas tran held1_s3 find v(xdut.xloops.xservo3.int) at=39.5n
meas tran back1_s3 find v(xdut.xloops.xservo3.int) at=48n
meas tran run2_s0 find v(xdut.xloops.xservo0.int) at=54.5n
meas tran held2_s0 find v(xdut.xloops.xservo0.int) at=64.5n
meas tran back2_s0 find v(xdut.xloops.xservo0.int) at=73n
meas tran run2_s1 find v(xdut.xloops.xservo1.int) at=54.5n
meas tran held2_s1 find v(xdut.xloops.xservo1.int) at=64.5n
meas tran back2_s1 find v(xdut.xloops.xservo1.int) at=73n
meas tran run2_s2 find v(xdut.xloops.xservo2.int) at=54.5n
meas tran held2_s2 find v(xdut.xloops.xservo2.int) at=64.5n
meas tran back2_s2 find v(xdut.xloops.xservo2.int) at=73n
meas tran run2_s3 find v(xdut.xloops.xservo3.int) at=54.5n
meas tran held2_s3 find v(xdut.xloops.xservo3.int) at=64.5n
meas tran back2_s3 find v(xdut.xloops.xservo3.int) at=73n
meas tran run3_s0 find v(xdut.xloops.xservo0.int) at=79.5n
meas tran held3_s0 find v(xdut.xloops.xservo0.int) at=89.5n
meas tran back3_s0 find v(xdut.xloops.xservo0.int) at=98n
meas tran run3_s1 find v(xdut.xloops.xservo1.int) at=79.5n
meas tran held3_s1 find v(xdut.xloops.xservo1.int) at=89.5n
meas tran back3_s1 find v(xdut.xloops.xservo1.int) at=98n
meas tran run3_s2 find v(xdut.xloops.xservo2.int) at=79.5n
meas tran held3_s2 find v(xdut.xloops.xservo2.int) at=89.5n
meas tran back3_s2 find v(xdut.xloops.xservo2.int) at=98n
meas tran run3_s3 find v(xdut.xloops.xservo3.int) at=79.5n
meas tran held3_s3 find v(xdut.xloops.xservo3.int) at=89.5n
meas tran back3_s3 find v(xdut.xloops.xservo3.int) at=98n
meas tran run4_s0 find v(xdut.xloops.xservo0.int) at=104.5n
meas tran run4_s1 find v(xdut.xloops.xservo1.int) at=104.5n
meas tran run4_s2 find v(xdut.xloops.xservo2.int) at=104.5n
meas tran run4_s3 find v(xdut.xloops.xservo3.int) at=104.5n
set wr_singlescale
set wr_vecnames
wrdata pd_cycles.dat v(xdut.xloops.xservo0.int) v(xdut.xloops.xservo1.int) v(xdut.xloops.xservo2.int) v(xdut.xloops.xservo3.int)
.endc
.end
