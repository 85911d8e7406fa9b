quadclk servo cell through a power-down entry, a long hold and a wake
.include $ROOT/build/netlist/servo.spice
.include $ROOT/build/netlist/bias.spice

* supplies
vcc vcc 0 {vdd}

* reference current and power-down pin
.param entry=100n wake=700n stop=760n
iref vcc iref 100u
rref vcc iref 200k
vpd pdsrc 0 pwl(0 0 {entry} 0 {entry+0.1n} {vdd} {wake} {vdd} {wake+0.1n} 0)
rpd pdsrc pd 100
xbias iref pd nb holdb vcc 0 bias

* 4 pF stands for the tail gates of the rest of the macro, which take about 2.6 pC to bring NB up
.param nb_load=4p
cnb nb 0 {nb_load}

* Buffer outputs: the mean of each leg rests at VCC while down and sits 0.2 V below it while
* the tails run. The servo closes through a gain of 0.01 from CA - CB, about a hundredth of
* the balanced point's, as while the chain switches, so a step at wake stays for the 20 ns read.
.param loop_gain=0.01 offset=0
bdiff diff 0 v = {loop_gain}*(v(ca) - v(cb)) + {offset}
brun run 0 v = min(1, max(0, (v(nb) - 0.3)/0.3))
bop outp 0 v = {vdd} - v(run)*(0.2 - v(diff)/2)
bon outn 0 v = {vdd} - v(run)*(0.2 + v(diff)/2)
xservo outp outn ca cb pb nb holdb vcc 0 servo
rpb pb 0 1t

.tran 10p {stop}

.control
save v(xservo.int) v(xservo.x1) v(xservo.xr) v(xservo.d1) v(xservo.into) v(xservo.xrd) v(ca) v(cb) v(nb) v(holdb) i(vcc) v(xservo.hold) v(xservo.holdbd)
run
set wr_singlescale
set wr_vecnames
wrdata servo_wake.dat v(xservo.int) v(xservo.x1) v(xservo.xr) v(xservo.d1) v(xservo.into) v(xservo.xrd) v(ca) v(cb) v(nb) v(holdb) i(vcc) v(xservo.hold) v(xservo.holdbd)

* held node steps against the running state, in mV
let before = 99n
let late = 699n
let read = 720n
foreach node int x1 xr
  meas tran run_$node find v(xservo.$node) at=$&before
  meas tran held_$node find v(xservo.$node) at=$&late
  meas tran woken_$node find v(xservo.$node) at=$&read
  let lift = (held_$node - run_$node)*1e3
  let step = (woken_$node - run_$node)*1e3
  echo "lift_{$node}_mv = $&lift"
  echo "step_{$node}_mv = $&step"
end
meas tran run_ca find v(ca) at=$&before
meas tran run_cb find v(cb) at=$&before
meas tran woken_ca find v(ca) at=$&read
meas tran woken_cb find v(cb) at=$&read
let correction = ((woken_ca - woken_cb) - (run_ca - run_cb))*1e3
echo "correction_step_mv = $&correction"
meas tran nb_back when v(nb)=0.5 rise=1 td=$&late
meas tran holdb_back when v(holdb)=1.25 rise=1 td=$&late
let nb_ns = (nb_back - 700n)*1e9
let holdb_ns = (holdb_back - 700n)*1e9
echo "nb_back_ns = $&nb_ns"
echo "holdb_back_ns = $&holdb_ns"
meas tran down_current avg i(vcc) from=600n to=699n
let down_ua = -down_current*1e6
echo "down_current_ua = $&down_ua"
.endc
.end
