quadclk power-down pin levels and capacitance

* supplies and reference current
vcc vcc 0 {vdd}
iref vcc iref 100u
rref vcc iref 200k

* PD driven from a source with an ac part for the pin capacitance
vpd pd 0 dc 0 ac 1
xbias iref pd nb holdb vcc 0 bias

.control
op
let supply = v(vcc)
let half = supply / 2
set supply = "$&supply"
set half = "$&half"

* threshold and unity-gain levels of the input inverter
dc vpd 0 $supply 1m
meas dc pd_threshold_v find v(pd) when v(xbias.pdb)=$half fall=1
let gain = abs(deriv(v(xbias.pdb)))
meas dc pd_low_level_v find v(pd) when gain=1 rise=1
meas dc pd_high_level_v find v(pd) when gain=1 fall=1

* pin capacitance while running and while down
ac lin 1 10meg 10meg
let pin_ff = 1e15 * imag(-i(vpd)) / (2 * pi * 10e6)
echo "pd_capacitance_ff = $&pin_ff"
alter vpd dc = $supply
ac lin 1 10meg 10meg
let pin_ff = 1e15 * imag(-i(vpd)) / (2 * pi * 10e6)
echo "pd_capacitance_ff = $&pin_ff"
.endc
.end
