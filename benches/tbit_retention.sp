* adtally_tbit_1 retention: 1 and 0 held 1 ms with CLK stopped high and low, each edge toggling Q
Vdd vdd 0 {vdd}

* rising (e) and falling (f) clock edges, 1 ms apart around each hold
.param edge=20p
.param e1=2n f1=1000002n e2=1000004n f2=2000004n e3=2000006n
.param f3=2000008n e4=3000008n f4=3000010n e5=4000010n
* the measure windows below repeat these times as numbers

* clock: stopped high after e1 and e2, stopped low after f3 and f4
Vclk clk 0 pwl(
+ 0 0 {e1} 0 {e1+edge} {vdd}
+ {f1} {vdd} {f1+edge} 0 {e2} 0 {e2+edge} {vdd}
+ {f2} {vdd} {f2+edge} 0 {e3} 0 {e3+edge} {vdd}
+ {f3} {vdd} {f3+edge} 0 {e4} 0 {e4+edge} {vdd}
+ {f4} {vdd} {f4+edge} 0 {e5} 0 {e5+edge} {vdd})

* reset at power-up only
Vrb rb 0 pwl(0 0 1n 0 {1n+edge} {vdd})

* the inner D is Q_N, so it is the opposite of the held value through every hold
Xdut clk rb q q_n vdd 0 adtally_tbit_1
Cq q 0 1f
Cq_n q_n 0 1f

* Keep the step at 5 ps or less around every clock edge. ngspice must land on each corner
* of these 0 V pulse trains, which drive nothing.
Vstep_e1 step_e1 0 pulse(0 0 {e1-40p} 5p 5p 5p 20p 32)
Vstep_f1 step_f1 0 pulse(0 0 {f1-40p} 5p 5p 5p 20p 32)
Vstep_e2 step_e2 0 pulse(0 0 {e2-40p} 5p 5p 5p 20p 32)
Vstep_f2 step_f2 0 pulse(0 0 {f2-40p} 5p 5p 5p 20p 32)
Vstep_e3 step_e3 0 pulse(0 0 {e3-40p} 5p 5p 5p 20p 32)
Vstep_f3 step_f3 0 pulse(0 0 {f3-40p} 5p 5p 5p 20p 32)
Vstep_e4 step_e4 0 pulse(0 0 {e4-40p} 5p 5p 5p 20p 32)
Vstep_f4 step_f4 0 pulse(0 0 {f4-40p} 5p 5p 5p 20p 32)
Vstep_e5 step_e5 0 pulse(0 0 {e5-40p} 5p 5p 5p 20p 32)

.control
define larger(a, b) (a + b + abs(a - b)) / 2
define from_rail(low, high, rail) larger(abs(rail - low), abs(rail - high))

* simulate the four holds at 1 us per step at most
tran 1p 4000012n 0 1u
let supply = v(vdd)[0]

* hold levels, from 0.6 ns after the capture up to the next rising edge
meas tran q_min_high_one min v(q) from=2.6n to=1000004n
meas tran q_max_high_one max v(q) from=2.6n to=1000004n
meas tran q_n_min_high_one min v(q_n) from=2.6n to=1000004n
meas tran q_n_max_high_one max v(q_n) from=2.6n to=1000004n
meas tran q_min_high_zero min v(q) from=1000004.6n to=2000006n
meas tran q_max_high_zero max v(q) from=1000004.6n to=2000006n
meas tran q_n_min_high_zero min v(q_n) from=1000004.6n to=2000006n
meas tran q_n_max_high_zero max v(q_n) from=1000004.6n to=2000006n
meas tran q_min_low_one min v(q) from=2000006.6n to=3000008n
meas tran q_max_low_one max v(q) from=2000006.6n to=3000008n
meas tran q_n_min_low_one min v(q_n) from=2000006.6n to=3000008n
meas tran q_n_max_low_one max v(q_n) from=2000006.6n to=3000008n
meas tran q_min_low_zero min v(q) from=3000008.6n to=4000010n
meas tran q_max_low_zero max v(q) from=3000008.6n to=4000010n
meas tran q_n_min_low_zero min v(q_n) from=3000008.6n to=4000010n
meas tran q_n_max_low_zero max v(q_n) from=3000008.6n to=4000010n

* levels after the next rising edge, which toggles Q
meas tran q_min_next_high_one min v(q) from=1000004.6n to=1000005n
meas tran q_max_next_high_one max v(q) from=1000004.6n to=1000005n
meas tran q_n_min_next_high_one min v(q_n) from=1000004.6n to=1000005n
meas tran q_n_max_next_high_one max v(q_n) from=1000004.6n to=1000005n
meas tran q_min_next_high_zero min v(q) from=2000006.6n to=2000007n
meas tran q_max_next_high_zero max v(q) from=2000006.6n to=2000007n
meas tran q_n_min_next_high_zero min v(q_n) from=2000006.6n to=2000007n
meas tran q_n_max_next_high_zero max v(q_n) from=2000006.6n to=2000007n
meas tran q_min_next_low_one min v(q) from=3000008.6n to=3000009n
meas tran q_max_next_low_one max v(q) from=3000008.6n to=3000009n
meas tran q_n_min_next_low_one min v(q_n) from=3000008.6n to=3000009n
meas tran q_n_max_next_low_one max v(q_n) from=3000008.6n to=3000009n
meas tran q_min_next_low_zero min v(q) from=4000010.6n to=4000011n
meas tran q_max_next_low_zero max v(q) from=4000010.6n to=4000011n
meas tran q_n_min_next_low_zero min v(q_n) from=4000010.6n to=4000011n
meas tran q_n_max_next_low_zero max v(q_n) from=4000010.6n to=4000011n

* distance from the expected rail, in percent of the supply
let hold_high_one_pct = 100 * larger(from_rail(q_min_high_one, q_max_high_one, supply), from_rail(q_n_min_high_one, q_n_max_high_one, 0)) / supply
let hold_high_zero_pct = 100 * larger(from_rail(q_min_high_zero, q_max_high_zero, 0), from_rail(q_n_min_high_zero, q_n_max_high_zero, supply)) / supply
let hold_low_one_pct = 100 * larger(from_rail(q_min_low_one, q_max_low_one, supply), from_rail(q_n_min_low_one, q_n_max_low_one, 0)) / supply
let hold_low_zero_pct = 100 * larger(from_rail(q_min_low_zero, q_max_low_zero, 0), from_rail(q_n_min_low_zero, q_n_max_low_zero, supply)) / supply
let hold_pct = larger(larger(hold_high_one_pct, hold_high_zero_pct), larger(hold_low_one_pct, hold_low_zero_pct))
print hold_high_one_pct hold_high_zero_pct hold_low_one_pct hold_low_zero_pct hold_pct

* the next edge toggles Q to the opposite of the held value
let next_high_one_pct = 100 * larger(from_rail(q_min_next_high_one, q_max_next_high_one, 0), from_rail(q_n_min_next_high_one, q_n_max_next_high_one, supply)) / supply
let next_high_zero_pct = 100 * larger(from_rail(q_min_next_high_zero, q_max_next_high_zero, supply), from_rail(q_n_min_next_high_zero, q_n_max_next_high_zero, 0)) / supply
let next_low_one_pct = 100 * larger(from_rail(q_min_next_low_one, q_max_next_low_one, 0), from_rail(q_n_min_next_low_one, q_n_max_next_low_one, supply)) / supply
let next_low_zero_pct = 100 * larger(from_rail(q_min_next_low_zero, q_max_next_low_zero, supply), from_rail(q_n_min_next_low_zero, q_n_max_next_low_zero, 0)) / supply
let next_pct = larger(larger(next_high_one_pct, next_high_zero_pct), larger(next_low_one_pct, next_low_zero_pct))
print next_high_one_pct next_high_zero_pct next_low_one_pct next_low_zero_pct next_pct
.endc
.end
