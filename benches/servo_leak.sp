quadclk held servo nodes drooping while powered down
vcc vcc 0 {vdd}
iref vcc iref 100u
rref vcc iref 200k
vpd pd 0 {vdd}
xbias iref pd nb holdb vcc 0 bias

* outputs rest at VCC while down
vop outp 0 {vdd}
von outn 0 {vdd}
xservo outp outn ca cb pb nb holdb vcc 0 servo

* held nodes start near their running lock
.param held=1.65
.ic v(xservo.int)={held} v(xservo.x1)={held} v(xservo.xr)={held}
.tran 5n 40u

.control
run
* droop rate of each held node from 20 to 40 us, in mV per ms
foreach node int x1 xr
  meas tran early_$node find v(xservo.$node) at=20u
  meas tran late_$node find v(xservo.$node) at=40u
  let rate = (late_$node - early_$node) / 20e-6
  echo "droop_{$node}_mv_per_ms = $&rate"
end
.endc
.end
