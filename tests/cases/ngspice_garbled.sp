* RC step followed by a figure line that cannot be read
Va a 0 pwl(0 0 1p {vdd})
Rb a b 1k
Cb b 0 1p

.control
tran 1p 6n 0 2p
meas tran b_1ns find v(b) at=1n
echo garbled_ps = 1.2.3
.endc
.end
