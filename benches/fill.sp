* adtally_fill_1 supply current
Vdd vdd 0 {vdd}
Xfill vdd 0 adtally_fill_1

.control
op
let supply_current_na = -i(vdd) * 1e9
print supply_current_na
.endc
.end
