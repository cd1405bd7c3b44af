* RC step measured at a level it never reaches
Va a 0 pwl(0 0 1p {vdd})
Rb a b 1k
Cb b 0 1p

.control
tran 1p 6n 0 2p
meas tran b_1ns find v(b) at=1n
meas tran above_vdd when v(b)=5
.endc
.end
