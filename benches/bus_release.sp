* adtally_bnlatch_1 released while CLK is low, against the hold current of adtally_buskeep_1
Vdd vdd 0 {vdd}

* released driver with Q forced, and a keeper with its line forced
Vd d 0 0
Vq q 0 0
Xdut 0 d q vdd 0 adtally_bnlatch_1
Vz z 0 0
Xkeep z vdd 0 adtally_buskeep_1

.control
define larger(a, b) (a + b + abs(a - b)) / 2
let supply = @vdd[dc]
let low = 0.1 * supply
let high = 0.9 * supply

* line held at 0: released driver after writing 0 and 1, keeper sinking at the highest 0
alter vz dc = $&low
op
let up_d0 = abs(i(vq))
let sink = abs(i(vz))
alter vd dc = $&supply
op
let up_d1 = abs(i(vq))

* line held at 1: keeper sourcing at the lowest 1
alter vq dc = $&supply
alter vz dc = $&high
op
let down_d1 = abs(i(vq))
let source = abs(i(vz))
alter vd dc = 0
op
let down_d0 = abs(i(vq))

* 255 released drivers against a quarter of the keeper's hold current
* each op leaves its own plot, op1 to op4 in this order
let up_na = 1e9 * larger(op1.up_d0, op2.up_d1)
let down_na = 1e9 * larger(op3.down_d1, op4.down_d0)
let sink_ua = 1e6 * op1.sink
let source_ua = 1e6 * op3.source
let ratio = larger(255 * up_na * 1e-3 / (sink_ua / 4), 255 * down_na * 1e-3 / (source_ua / 4))
echo "release_up_na = $&up_na"
echo "release_down_na = $&down_na"
echo "keep_sink_ua = $&sink_ua"
echo "keep_source_ua = $&source_ua"
echo "release_ratio = $&ratio"
.endc
.end
