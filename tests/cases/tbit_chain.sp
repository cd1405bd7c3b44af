* three adtally_tbit_1 in a ripple chain, each Q_N into the next CLK beside 5 fF of wire
Vdd vdd 0 {vdd}

* reset released at 0.2 ns, then four rising edges of 18.6 ps slew at bit 0
Vrb rb 0 pwl(0 0 0.2n 0 0.231n {vdd})
Vclk clk0 0 pulse(0 {vdd} 1n 31p 31p 1.5n 3n 4)

X0 clk0 rb q0 clk1 vdd 0 adtally_tbit_1
Cwire1 clk1 0 5f
X1 clk1 rb q1 clk2 vdd 0 adtally_tbit_1
Cwire2 clk2 0 5f
X2 clk2 rb q2 q_n2 vdd 0 adtally_tbit_1
Cq_n2 q_n2 0 1f

.control
tran 1p 13n 0 5p
let supply = v(vdd)[0]
let low = 0.2 * supply
let high = 0.8 * supply

* bit 1 sees Q_N of bit 0 rise at edges 2 and 4; its own Q_N falls, then rises
meas tran clk1_rise_first trig v(clk1) val=$&low rise=1 targ v(clk1) val=$&high rise=1
meas tran clk1_rise_second trig v(clk1) val=$&low rise=2 targ v(clk1) val=$&high rise=2
meas tran q_n1_fall trig v(clk2) val=$&high fall=1 targ v(clk2) val=$&low fall=1
meas tran q_n1_rise trig v(clk2) val=$&low rise=1 targ v(clk2) val=$&high rise=1
.endc
.end
