* adtally_bnlatch_1 writes 1 over 0 and 0 over 1 into 50 fF and into the 256-pixel line
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}

* CLK starts high with D low, so the operating point holds both lines at 0
* writes: 1 from 4 ns to 104 ns, 0 from 126 ns to 226 ns; the samples below repeat these times
.param edge=30p
Vclk clk 0 pwl(0 {vdd} 1n {vdd} {1n+edge} 0 4n 0 {4n+edge} {vdd}
+ 104n {vdd} {104n+edge} 0 126n 0 {126n+edge} {vdd} 226n {vdd} {226n+edge} 0)
Vd d 0 pwl(0 0 2n 0 {2n+edge} {vdd} 124n {vdd} {124n+edge} 0)

* the other 255 pixels hold the opposite value
Vdrel drel 0 pwl(0 {vdd} 2n {vdd} {2n+edge} 0 124n 0 {124n+edge} {vdd})

* 50 fF with a keeper
Xdut clk d q vdd 0 adtally_bnlatch_1
Xkeep q vdd 0 adtally_buskeep_1
Cq q 0 50f

* 256-pixel line, driven from the pixel farthest from the keeper
Xbus foot p0 clk d drel vddb 0 adtally_bus_256_own0

.control
define larger(a, b) (a + b + abs(a - b)) / 2
tran 100p 246n

* levels at the end of each write and 20 ns after each release
let supply = v(vdd)[0]
meas tran q_one find v(q) at=103.9n
meas tran zi_one find v(xkeep.zi) at=103.9n
meas tran q_one_held find v(q) at=123.9n
meas tran q_zero find v(q) at=225.9n
meas tran zi_zero find v(xkeep.zi) at=225.9n
meas tran q_zero_held find v(q) at=245.9n
meas tran p0_one find v(p0) at=103.9n
meas tran foot_one find v(foot) at=103.9n
meas tran zib_one find v(xbus.xk.zi) at=103.9n
meas tran foot_one_held find v(foot) at=123.9n
meas tran zib_one_held find v(xbus.xk.zi) at=123.9n
meas tran p0_zero find v(p0) at=225.9n
meas tran foot_zero find v(foot) at=225.9n
meas tran zib_zero find v(xbus.xk.zi) at=225.9n
meas tran foot_zero_held find v(foot) at=245.9n
meas tran zib_zero_held find v(xbus.xk.zi) at=245.9n

* distance from the rail in percent of the supply
let load_one = larger(larger(supply - q_one, zi_one), supply - q_one_held)
let load_zero = larger(larger(q_zero, supply - zi_zero), q_zero_held)
let write_50f_pct = 100 * larger(load_one, load_zero) / supply
let bus_one = larger(larger(supply - p0_one, supply - foot_one), zib_one)
let bus_zero = larger(larger(p0_zero, foot_zero), supply - zib_zero)
let write_bus_pct = 100 * larger(bus_one, bus_zero) / supply
let held_one = larger(supply - foot_one_held, zib_one_held)
let held_zero = larger(foot_zero_held, supply - zib_zero_held)
let hold_bus_pct = 100 * larger(held_one, held_zero) / supply
print write_50f_pct write_bus_pct hold_bus_pct

* delay from CLK to the stated levels at the foot, and the line's mean supply current
let half = 0.5 * supply
let top = 0.9 * supply
let bottom = 0.1 * supply
meas tran rise_s trig v(clk) val=$&half rise=1 targ v(foot) val=$&top rise=1
meas tran fall_s trig v(clk) val=$&half rise=2 targ v(foot) val=$&bottom fall=1
meas tran charge_one integ i(vddb) from=4n to=104n
meas tran charge_zero integ i(vddb) from=126n to=226n
let bus_rise_ns = 1e9 * rise_s
let bus_fall_ns = 1e9 * fall_s
let bus_supply_ua = -1e6 * (charge_one + charge_zero) / 200e-9
print bus_rise_ns bus_fall_ns bus_supply_ua
.endc

* begin generated: adtally bus --pixels 256 --own 0
* adtally_bus_256_own0: 256 pixels at 55 um, 20 pi sections
* Metal2 0.2 um wide, 14080 um long: R 7251.2 ohm, C 1.30972 pF
* Metal2 figures from $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
* n0 is the top of the column, FOOT the foot with the keeper
.SUBCKT adtally_bus_256_own0 FOOT P0 CLK0 D0 DREL VDD VSS
R0 n0 n1 362.56
R1 n1 n2 362.56
R2 n2 n3 362.56
R3 n3 n4 362.56
R4 n4 n5 362.56
R5 n5 n6 362.56
R6 n6 n7 362.56
R7 n7 n8 362.56
R8 n8 n9 362.56
R9 n9 n10 362.56
R10 n10 n11 362.56
R11 n11 n12 362.56
R12 n12 n13 362.56
R13 n13 n14 362.56
R14 n14 n15 362.56
R15 n15 n16 362.56
R16 n16 n17 362.56
R17 n17 n18 362.56
R18 n18 n19 362.56
R19 n19 FOOT 362.56
C0 n0 VSS 32.743f
C1 n1 VSS 65.4861f
C2 n2 VSS 65.4861f
C3 n3 VSS 65.4861f
C4 n4 VSS 65.4861f
C5 n5 VSS 65.4861f
C6 n6 VSS 65.4861f
C7 n7 VSS 65.4861f
C8 n8 VSS 65.4861f
C9 n9 VSS 65.4861f
C10 n10 VSS 65.4861f
C11 n11 VSS 65.4861f
C12 n12 VSS 65.4861f
C13 n13 VSS 65.4861f
C14 n14 VSS 65.4861f
C15 n15 VSS 65.4861f
C16 n16 VSS 65.4861f
C17 n17 VSS 65.4861f
C18 n18 VSS 65.4861f
C19 n19 VSS 65.4861f
C20 FOOT VSS 32.743f
XD0 CLK0 D0 n0 VDD VSS adtally_bnlatch_1
RP0 P0 n0 1m
XN0 VSS DREL n0 VDD VSS adtally_bnlatch_1 m=5
XN1 VSS DREL n1 VDD VSS adtally_bnlatch_1 m=13
XN2 VSS DREL n2 VDD VSS adtally_bnlatch_1 m=13
XN3 VSS DREL n3 VDD VSS adtally_bnlatch_1 m=13
XN4 VSS DREL n4 VDD VSS adtally_bnlatch_1 m=13
XN5 VSS DREL n5 VDD VSS adtally_bnlatch_1 m=12
XN6 VSS DREL n6 VDD VSS adtally_bnlatch_1 m=13
XN7 VSS DREL n7 VDD VSS adtally_bnlatch_1 m=13
XN8 VSS DREL n8 VDD VSS adtally_bnlatch_1 m=13
XN9 VSS DREL n9 VDD VSS adtally_bnlatch_1 m=13
XN10 VSS DREL n10 VDD VSS adtally_bnlatch_1 m=12
XN11 VSS DREL n11 VDD VSS adtally_bnlatch_1 m=13
XN12 VSS DREL n12 VDD VSS adtally_bnlatch_1 m=13
XN13 VSS DREL n13 VDD VSS adtally_bnlatch_1 m=13
XN14 VSS DREL n14 VDD VSS adtally_bnlatch_1 m=13
XN15 VSS DREL n15 VDD VSS adtally_bnlatch_1 m=12
XN16 VSS DREL n16 VDD VSS adtally_bnlatch_1 m=13
XN17 VSS DREL n17 VDD VSS adtally_bnlatch_1 m=13
XN18 VSS DREL n18 VDD VSS adtally_bnlatch_1 m=13
XN19 VSS DREL n19 VDD VSS adtally_bnlatch_1 m=13
XN20 VSS DREL FOOT VDD VSS adtally_bnlatch_1 m=6
XK FOOT VDD VSS adtally_buskeep_1
.ENDS adtally_bus_256_own0
* end generated
.end
