* adtally_dfrtn_1 schematic proof: capture, reset at either clock level, 1 ms holds
Vdd vdd 0 {vdd}

* hold ends: clock stopped high (stored 1, then 0), then low (stored 1, then 0), 1 ms each
.param edge=20p
.param ta=1000022n tb=2000024n tc=3000028n td=4000030n
* the measure windows below repeat these times as numbers

* clock: 2 ns half period, stopped high twice and low twice
Vclk clk 0 pwl(
+ 0 0 2n 0 {2n+edge} {vdd} 4n {vdd} {4n+edge} 0
+ 6n 0 {6n+edge} {vdd} 8n {vdd} {8n+edge} 0
+ 10n 0 {10n+edge} {vdd} 12n {vdd} {12n+edge} 0
+ 14n 0 {14n+edge} {vdd} 16n {vdd} {16n+edge} 0
+ 18n 0 {18n+edge} {vdd} 20n {vdd} {20n+edge} 0
+ 22n 0 {22n+edge} {vdd} {ta} {vdd} {ta+edge} 0
+ {ta+2n} 0 {ta+2n+edge} {vdd} {tb} {vdd} {tb+edge} 0
+ {tb+2n} 0 {tb+2n+edge} {vdd} {tb+4n} {vdd} {tb+4n+edge} 0
+ {tc} 0 {tc+edge} {vdd} {tc+2n} {vdd} {tc+2n+edge} 0
+ {td} 0 {td+edge} {vdd} {td+2n} {vdd} {td+2n+edge} 0)

* data: opposite to the stored value through every hold
Vd d 0 pwl(
+ 0 {vdd} 4.5n {vdd} {4.5n+edge} 0 8.5n 0 {8.5n+edge} {vdd}
+ 22.5n {vdd} {22.5n+edge} 0 {ta+2.5n} 0 {ta+2.5n+edge} {vdd}
+ {tb+4.5n} {vdd} {tb+4.5n+edge} 0 {tc+2.5n} 0 {tc+2.5n+edge} {vdd})

* reset: at power-up, with the clock low, with the clock high
Vrb rb 0 pwl(
+ 0 0 1n 0 {1n+edge} {vdd}
+ 12.5n {vdd} {12.5n+edge} 0 13.5n 0 {13.5n+edge} {vdd}
+ 18.5n {vdd} {18.5n+edge} 0 19.5n 0 {19.5n+edge} {vdd})

Xdut clk d rb q q_n vdd 0 adtally_dfrtn_1
Cq q 0 1f
Cq_n q_n 0 1f

.control
define larger(a, b) (a + b + abs(a - b)) / 2

* capture and reset, at a fine step
tran 1p 24n 0 5p
let supply = v(vdd)[0]
meas tran q_capture_one find v(q) at=3.9n
meas tran q_n_capture_one find v(q_n) at=3.9n
meas tran q_capture_zero find v(q) at=7.9n
meas tran q_n_capture_zero find v(q_n) at=7.9n
meas tran q_reset_clk_low find v(q) at=13.4n
meas tran q_n_reset_clk_low find v(q_n) at=13.4n
meas tran q_after_reset_low find v(q) at=15.9n
meas tran q_reset_clk_high find v(q) at=19.4n
meas tran q_n_reset_clk_high find v(q_n) at=19.4n
meas tran q_released_clk_high find v(q) at=21.9n
meas tran q_n_released_clk_high find v(q_n) at=21.9n

* distance from the expected rail, in percent of the supply
let capture_one_pct = 100 * larger(abs(supply - q_capture_one), abs(q_n_capture_one)) / supply
let capture_zero_pct = 100 * larger(abs(q_capture_zero), abs(supply - q_n_capture_zero)) / supply
let after_reset_low_pct = 100 * abs(supply - q_after_reset_low) / supply
let reset_clk_low_pct = 100 * larger(abs(q_reset_clk_low), abs(supply - q_n_reset_clk_low)) / supply
let reset_clk_high_pct = 100 * larger(abs(q_reset_clk_high), abs(supply - q_n_reset_clk_high)) / supply
let released_clk_high_pct = 100 * larger(abs(q_released_clk_high), abs(supply - q_n_released_clk_high)) / supply
let capture_pct = larger(larger(capture_one_pct, capture_zero_pct), after_reset_low_pct)
let reset_pct = larger(larger(reset_clk_low_pct, reset_clk_high_pct), released_clk_high_pct)
print capture_one_pct capture_zero_pct after_reset_low_pct capture_pct
print reset_clk_low_pct reset_clk_high_pct released_clk_high_pct reset_pct
let early_pct = larger(capture_pct, reset_pct)
set early_pct = $&early_pct

* the four holds, at most 1 us per step
tran 1p 4000034n 0 1u
let supply = v(vdd)[0]
meas tran q_hold_high_one min v(q) from=23n to=1000021n
meas tran q_n_hold_high_one max v(q_n) from=23n to=1000021n
meas tran q_hold_high_zero max v(q) from=1000025n to=2000023n
meas tran q_n_hold_high_zero min v(q_n) from=1000025n to=2000023n
meas tran q_hold_low_one min v(q) from=2000029n to=3000027n
meas tran q_n_hold_low_one max v(q_n) from=2000029n to=3000027n
meas tran q_hold_low_zero max v(q) from=3000031n to=4000029n
meas tran q_n_hold_low_zero min v(q_n) from=3000031n to=4000029n
meas tran q_after_holds find v(q) at=4000033.9n
meas tran q_n_after_holds find v(q_n) at=4000033.9n
let hold_high_one_pct = 100 * larger(abs(supply - q_hold_high_one), abs(q_n_hold_high_one)) / supply
let hold_high_zero_pct = 100 * larger(abs(q_hold_high_zero), abs(supply - q_n_hold_high_zero)) / supply
let hold_low_one_pct = 100 * larger(abs(supply - q_hold_low_one), abs(q_n_hold_low_one)) / supply
let hold_low_zero_pct = 100 * larger(abs(q_hold_low_zero), abs(supply - q_n_hold_low_zero)) / supply
let after_holds_pct = 100 * larger(abs(supply - q_after_holds), abs(q_n_after_holds)) / supply
let hold_pct = larger(larger(larger(hold_high_one_pct, hold_high_zero_pct), larger(hold_low_one_pct, hold_low_zero_pct)), after_holds_pct)
print hold_high_one_pct hold_high_zero_pct hold_low_one_pct hold_low_zero_pct after_holds_pct hold_pct

* worst of every check
let worst_pct = larger(hold_pct, $early_pct)
print worst_pct
.endc
.end
