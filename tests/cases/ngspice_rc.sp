* RC step with a 1 ns time constant
Va a 0 pwl(0 0 1p {vdd})
Rb a b 1k
Cb b 0 1p

.control
tran 1p 6n 0 2p
meas tran supply find v(a) at=5n
meas tran b_1ns find v(b) at=1n
meas tran b_max max v(b) from=1n to=5n
meas tran rise_s trig v(b) val=0.12 rise=1 targ v(b) val=1.08 rise=1
let rise_ps = rise_s * 1e12
print rise_ps
.endc
.end
