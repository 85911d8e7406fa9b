quadclk buffer delay against input amplitude
* The model puts the corner, the cells, fin and the extracted wiring of the
* emitter nodes ahead of this text.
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
* Pair 0/2 and pair 1/3 take their own amplitude, so one run gives two points.
.param amp02=0.13 amp13=0.13 rsource=100
bs0 s0 0 v = {vdd} + {amp02/2}*min(time*1e9, 1)*sin({2*pi*fin}*time)
bs1 s1 0 v = {vdd} + {amp13/2}*min(time*1e9, 1)*sin({2*pi*fin}*time + {pi/2})
bs2 s2 0 v = {vdd} - {amp02/2}*min(time*1e9, 1)*sin({2*pi*fin}*time)
bs3 s3 0 v = {vdd} - {amp13/2}*min(time*1e9, 1)*sin({2*pi*fin}*time + {pi/2})
rs0 s0 p0 {rsource}
rs1 s1 p1 {rsource}
rs2 s2 p2 {rsource}
rs3 s3 p3 {rsource}

* followers and first pairs wired as in the core
xin0 p0 e0 e2 a0p a0n nb holdb steer steer pb vcc 0 ta0 tb0 rail0 cs0 lim_in
xin1 p1 e1 e3 a1p a1n nb holdb steer steer pb vcc 0 ta1 tb1 rail1 cs1 lim_in
xin2 p2 e2 e0 a2p a2n nb holdb steer steer pb vcc 0 ta2 tb2 rail2 cs2 lim_in
xin3 p3 e3 e1 a3p a3n nb holdb steer steer pb vcc 0 ta3 tb3 rail3 cs3 lim_in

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

.tran 1p {3n + 4/fin} 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(p0) v(p1) v(p2) v(p3) v(ld0p) v(ld0n) v(ld1p) v(ld1n) v(ld2p) v(ld2n) v(ld3p) v(ld3n)

* three runs, six amplitudes around the loaded polyphase output
compose amps02 values 0.100 0.115 0.130
compose amps13 values 0.160 0.145 0.130
foreach run 0 1 2
  let amp02 = amps02[$run]
  let amp13 = amps13[$run]
  alterparam amp02 = $&amp02
  alterparam amp13 = $&amp13
  reset
  run
  wrdata buffer_{$run}.dat v(p0) v(p1) v(p2) v(p3) v(ld0p) v(ld0n) v(ld1p) v(ld1n) v(ld2p) v(ld2n) v(ld3p) v(ld3n)
end
.endc
.end
