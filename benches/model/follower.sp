quadclk follower input admittance
* The model puts the corner, the cells and the first pairs of the extracted core
* (subcircuit lanes) ahead of this text.

* supply
vcc vcc 0 {vdd}

* tail bias from the macro's own bias cell, running
iref vcc iref 100u
rref vcc iref 200k
vpd pd 0 0
xbias iref pd nb holdb vcc 0 bias

* steering inputs held at the balanced point
xmpp pb pb vcc vcc sg13_hv_pmos w=8u l=0.5u ng=2 m=1 as=2.7p ad=1.5p ps=11u pd=6u
xmnp pb nb 0 0 sg13_hv_nmos w=4u l=0.5u ng=1 m=1 as=1.1p ad=1.1p ps=8.5u pd=8.5u
xrca vcc steer 0 rppd w=1e-6 l=69e-6 m=1 b=0
xrcb steer 0 0 rppd w=1e-6 l=27e-6 m=1 b=0

* polyphase nodes as four phases, P1 leading P0 by 90 degrees
vp0 p0 0 dc {vdd} ac 1 0
vp1 p1 0 dc {vdd} ac 1 90
vp2 p2 0 dc {vdd} ac 1 180
vp3 p3 0 dc {vdd} ac 1 270

* followers and first pairs of the drawn core
xlanes p0 p1 p2 p3 e0 e1 e2 e3 a0p a0n a1p a1n a2p a2n a3p a3n nb holdb
+ steer steer steer steer steer steer steer steer pb pb pb pb vcc 0 lanes

* middle pairs as the first pairs' load
xmid0 a0p a0n b0p b0n nb vcc 0 lim_mid
xmid1 a1p a1n b1p b1n nb vcc 0 lim_mid
xmid2 a2p a2n b2p b2n nb vcc 0 lim_mid
xmid3 a3p a3n b3p b3n nb vcc 0 lim_mid

.ac lin {points} {fstart} {fstop}

.control
set num_threads=1
run
let y0 = -i(vp0)/v(p0)
let y1 = -i(vp1)/v(p1)
let y2 = -i(vp2)/v(p2)
let y3 = -i(vp3)/v(p3)
let g0 = v(e0)/v(p0)
let g1 = v(e1)/v(p1)
let g2 = v(e2)/v(p2)
let g3 = v(e3)/v(p3)
set wr_singlescale
set wr_vecnames
wrdata follower.dat real(y0) imag(y0) real(y1) imag(y1) real(y2) imag(y2) real(y3) imag(y3) real(g0) imag(g0) real(g1) imag(g1) real(g2) imag(g2) real(g3) imag(g3)
.endc
.end
