quadclk offset servo loop gain
.include $ROOT/spice/quadclk.spice
.include $ROOT/spice/testbench.spice

* supplies
vcc vcc 0 {vdd}
vtha vtha 0 {vdd}

* no input: INP and INN at VCC through 50 ohm per leg
vsp sp 0 {vdd}
vsn sn 0 {vdd}
rsp sp inp 50
rsn sn inn 50

* reference current and power-down pin
.param iref_scale=1 iref_pin_cap=0
iref vcc iref {100u*iref_scale}
rref vcc iref 200k
ciref iref 0 {iref_pin_cap}
vpd pdsrc 0 0
rpd pdsrc pd 100

* macro with each loop opened by a probe between servo output and first pair
xdut inp inn iref pd ck0p ck0n ck90p ck90n ck180p ck180n ck270p ck270n
+ cs0 cs1 cs2 cs3 cl0 cl1 cl2 cl3 vcc 0 quadclk_loops
vprobe0 cl0 cs0 dc 0 ac 0
vprobe1 cl1 cs1 dc 0 ac 0
vprobe2 cl2 cs2 dc 0 ac 0
vprobe3 cl3 cs3 dc 0 ac 0
xload0 ck0p ck0n ld0p ld0n pd vtha 0 clkload
xload1 ck90p ck90n ld1p ld1n pd vtha 0 clkload
xload2 ck180p ck180n ld2p ld2n pd vtha 0 clkload
xload3 ck270p ck270n ld3p ld3n pd vtha 0 clkload

.control
* inject into one loop at a time
* The probe drives a gate from the 9 pF integrator (CINT in the servo cell), so voltage injection reads the loop gain directly.
foreach k 0 1 2 3
  alter vprobe0 acmag=0
  alter vprobe1 acmag=0
  alter vprobe2 acmag=0
  alter vprobe3 acmag=0
  alter vprobe$k acmag=1
  ac dec 40 1e3 1e10
  let gain = -v(cs$k)/v(cl$k)
  let gain_db = db(gain)
  let gain_deg = 180/pi*cph(gain)
  meas ac unity when gain_db=0 fall=1
  meas ac phase_at_unity find gain_deg at=unity
  meas ac dc_gain_db find gain_db at=1e3
  meas ac dc_phase_deg find gain_deg at=1e3
  let margin = 180 + phase_at_unity
  let unity_mhz = unity/1e6
  echo "phase_margin_deg = $&margin"
  echo "unity_mhz = $&unity_mhz"
  echo "loop_gain_1khz_db = $&dc_gain_db"
  echo "loop_phase_1khz_deg = $&dc_phase_deg"
end
.endc
.end
