* adtally_inv_1 delay beside sg13g2_inv_1
Vdd vdd 0 {vdd}

* drive both cells from one ramp
Va a 0 pwl(0 {vdd} 200p {vdd} 231p 0 1200p 0 1231p {vdd})

* devices under test
Xinv a y vdd 0 adtally_inv_1
Xkit ykit a vdd 0 sg13g2_inv_1

* loads
Cy y 0 1f
Cykit ykit 0 1f

.control
tran 0.1p 2n 0 1p

* set thresholds from the supply
let supply = v(vdd)[0]
let half = 0.5 * supply
let low = 0.2 * supply
let high = 0.8 * supply

* measure adtally_inv_1
meas tran rise_s trig v(a) val=$&half fall=1 targ v(y) val=$&half rise=1
meas tran fall_s trig v(a) val=$&half rise=1 targ v(y) val=$&half fall=1
meas tran rise_slew_s trig v(y) val=$&low rise=1 targ v(y) val=$&high rise=1
meas tran fall_slew_s trig v(y) val=$&high fall=1 targ v(y) val=$&low fall=1

* measure sg13g2_inv_1
meas tran kit_rise_s trig v(a) val=$&half fall=1 targ v(ykit) val=$&half rise=1
meas tran kit_fall_s trig v(a) val=$&half rise=1 targ v(ykit) val=$&half fall=1
meas tran kit_rise_slew_s trig v(ykit) val=$&low rise=1 targ v(ykit) val=$&high rise=1
meas tran kit_fall_slew_s trig v(ykit) val=$&high fall=1 targ v(ykit) val=$&low fall=1

* print in ps
let rise_ps = rise_s * 1e12
let fall_ps = fall_s * 1e12
let rise_slew_ps = rise_slew_s * 1e12
let fall_slew_ps = fall_slew_s * 1e12
let kit_rise_ps = kit_rise_s * 1e12
let kit_fall_ps = kit_fall_s * 1e12
let kit_rise_slew_ps = kit_rise_slew_s * 1e12
let kit_fall_slew_ps = kit_fall_slew_s * 1e12
print rise_ps fall_ps rise_slew_ps fall_slew_ps
print kit_rise_ps kit_fall_ps kit_rise_slew_ps kit_fall_slew_ps
.endc
.end
