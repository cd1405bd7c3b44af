* RC step with the resistor value left out
Va a 0 pwl(0 0 1p {vdd})
Rb a b
Cb b 0 1p

.control
tran 1p 6n 0 2p
meas tran b_1ns find v(b) at=1n
.endc
.end
