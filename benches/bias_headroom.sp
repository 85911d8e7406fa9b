quadclk bias mirror headroom
vcc vcc 0 {vdd}
iref vcc iref 100u
rref vcc iref 200k
vpd pd 0 0
xbias iref pd nb holdb vcc 0 bias

.control
* mirror drain-source voltage at the corner's supply
op
let vds_mirror = v(xbias.pg) - v(xbias.vr)
let vds_cascode = v(xbias.pg) - v(xbias.qc)
let nb_nominal = v(nb)
let supply = v(vcc)
echo "mirror_vds_v = $&vds_mirror"
echo "cascode_vds_v = $&vds_cascode"
set nominal = $&nb_nominal
set mirror = $&vds_mirror

* lower the supply until NB moves 0.1% and 1%
dc vcc $&supply 1.8 -0.002
let vds_sweep = v(xbias.pg) - v(xbias.vr)
let shift = abs(v(nb) - $nominal) / $nominal
meas dc knee_vcc when shift=1e-3 rise=1
meas dc knee_vds find vds_sweep when shift=1e-3 rise=1
meas dc drop_vcc when shift=1e-2 rise=1
let margin = ($mirror - knee_vds) * 1000
echo "knee_vcc_v = $&knee_vcc"
echo "knee_vds_v = $&knee_vds"
echo "drop_1pct_vcc_v = $&drop_vcc"
echo "headroom_mv = $&margin"
.endc
.end
