* adtally_dfrtn_1 CLK to Q beside sg13g2_dfrbp_1
Vdd vdd 0 {vdd}

* release reset, then capture 1 at 1 ns and 0 at 3 ns
Vrb rb 0 pwl(0 0 500p 0 531p {vdd})
Vd d 0 pwl(0 {vdd} 2000p {vdd} 2031p 0)
Vclk clk 0 pwl(0 0 1000p 0 1031p {vdd} 2000p {vdd} 2031p 0 3000p 0 3031p {vdd})

* devices under test, Q loaded with 1 fF and Q_N open
Xff clk d rb q q_n vdd 0 adtally_dfrtn_1
Xkit q_kit q_n_kit clk d rb vdd 0 sg13g2_dfrbp_1
Cq q 0 1f
Cq_kit q_kit 0 1f

.control
tran 0.1p 4n 0 1p

* set thresholds from the supply
let supply = v(vdd)[0]
let half = 0.5 * supply

* CLK rising to Q rising and falling
meas tran rise_s trig v(clk) val=$&half rise=1 targ v(q) val=$&half rise=1
meas tran fall_s trig v(clk) val=$&half rise=2 targ v(q) val=$&half fall=1
meas tran kit_rise_s trig v(clk) val=$&half rise=1 targ v(q_kit) val=$&half rise=1
meas tran kit_fall_s trig v(clk) val=$&half rise=2 targ v(q_kit) val=$&half fall=1

* print in ps
let rise_ps = rise_s * 1e12
let fall_ps = fall_s * 1e12
let kit_rise_ps = kit_rise_s * 1e12
let kit_fall_ps = kit_fall_s * 1e12
print rise_ps fall_ps kit_rise_ps kit_fall_ps
.endc
.end
