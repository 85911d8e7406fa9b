quadclk buffer delay against input amplitude
* The model puts the corner, the cells, the first pairs of the extracted core
* (subcircuit lanes) and the parameters fin, first and amp0 to amp4 ahead of this text.
.include $ROOT/spice/testbench.spice

* supplies
vcc vcc 0 {vdd}
vtha vtha 0 {vdd}

* tail bias from the macro's own bias cell, running
iref vcc iref 100u
rref vcc iref 200k
vpd pd 0 0
xbias iref pd nb holdb vcc 0 bias

* steering inputs held at the balanced point, since no offset needs a servo here
xmpp pb pb vcc vcc sg13_hv_pmos w=8u l=0.5u ng=2 m=1 as=2.7p ad=1.5p ps=11u pd=6u
xmnp pb nb 0 0 sg13_hv_nmos w=4u l=0.5u ng=1 m=1 as=1.1p ad=1.1p ps=8.5u pd=8.5u
xrca vcc steer 0 rppd w=1e-6 l=69e-6 m=1 b=0
xrcb steer 0 0 rppd w=1e-6 l=27e-6 m=1 b=0

* four phases from about the polyphase's own output impedance
* Every input holds each of five amplitudes for two cycles and steps to the next at its own rising
* zero crossing, so that one run gives five points per buffer without a jump in the wave.
* Every brace expression inside a B-source sits in parentheses, because ngspice puts it in as text.
.param rsource=100 period={1/fin}
.param step1={first + period} step2={first + 3*period} step3={first + 5*period} step4={first + 7*period}
.param stop={first + 9*period}
bs0 s0 0 v = {vdd} + 0.5*min(time*1e9, 1)*(({amp0}) + ({amp1 - amp0})*u(time - ({step1}))
+ + ({amp2 - amp1})*u(time - ({step2})) + ({amp3 - amp2})*u(time - ({step3}))
+ + ({amp4 - amp3})*u(time - ({step4}))) * sin({2*pi*fin}*time)
bs1 s1 0 v = {vdd} + 0.5*min(time*1e9, 1)*(({amp0}) + ({amp1 - amp0})*u(time - ({step1 - period/4}))
+ + ({amp2 - amp1})*u(time - ({step2 - period/4})) + ({amp3 - amp2})*u(time - ({step3 - period/4}))
+ + ({amp4 - amp3})*u(time - ({step4 - period/4}))) * sin({2*pi*fin}*time + ({pi/2}))
bs2 s2 0 v = {2*vdd} - v(s0)
bs3 s3 0 v = {2*vdd} - v(s1)
rs0 s0 p0 {rsource}
rs1 s1 p1 {rsource}
rs2 s2 p2 {rsource}
rs3 s3 p3 {rsource}

* followers and first pairs of the drawn core
xlanes p0 p1 p2 p3 e0 e1 e2 e3 a0p a0n a1p a1n a2p a2n a3p a3n nb holdb
+ steer steer steer steer steer steer steer steer pb pb pb pb vcc 0 lanes

* middle and output pairs, each buffer named by its node
xmid0 a0p a0n b0p b0n nb vcc 0 lim_mid
xmid1 a1p a1n b1p b1n nb vcc 0 lim_mid
xmid2 a2p a2n b2p b2n nb vcc 0 lim_mid
xmid3 a3p a3n b3p b3n nb vcc 0 lim_mid
xout0 b0p b0n ck0p ck0n nb vcc 0 lim_out
xout1 b1p b1n ck1p ck1n nb vcc 0 lim_out
xout2 b2p b2n ck2p ck2n nb vcc 0 lim_out
xout3 b3p b3n ck3p ck3n nb vcc 0 lim_out

* clock lines and track-and-hold inputs
xload0 ck0p ck0n ld0p ld0n pd vtha 0 clkload
xload1 ck1p ck1n ld1p ld1n pd vtha 0 clkload
xload2 ck2p ck2n ld2p ld2n pd vtha 0 clkload
xload3 ck3p ck3n ld3p ld3n pd vtha 0 clkload

* KLU gives the same delays as the sparse default to 0.1 fs and runs a little faster. The deck
* has no noise analysis, which KLU breaks.
.option klu
.tran 1p {stop} 0 2p

.control
set num_threads=1
save v(p0) v(p1) v(p2) v(p3) v(ld0p) v(ld0n) v(ld1p) v(ld1n) v(ld2p) v(ld2n) v(ld3p) v(ld3n)
run
set wr_singlescale
set wr_vecnames
wrdata buffer.dat v(p0) v(p1) v(p2) v(p3) v(ld0p) v(ld0n) v(ld1p) v(ld1n) v(ld2p) v(ld2n) v(ld3p) v(ld3n)
.endc
.end
