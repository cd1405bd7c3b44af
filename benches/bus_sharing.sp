* adtally_bnlatch_1 on a 16-pixel line: each pixel read in turn against the other 15 holding the opposite value
Vdd vdd 0 {vdd}

* slot k starts at 2 ns + k x 10 ns: data set at its start, CLK of pixel k high from 2 ns to 6 ns into it
* pixel k reads 1 in even slots and 0 in odd ones, and the other pixels hold the opposite
.param edge=30p slot=10n
Vheld held 0 pulse(0 {vdd} {2n+slot} {edge} {edge} {slot-edge} {2*slot})
Vd0 d0 held pulse(0 {vdd} {2n+0*slot} {edge} {edge} {slot-edge} 1)
Vd1 d1 held pulse(0 {-vdd} {2n+1*slot} {edge} {edge} {slot-edge} 1)
Vd2 d2 held pulse(0 {vdd} {2n+2*slot} {edge} {edge} {slot-edge} 1)
Vd3 d3 held pulse(0 {-vdd} {2n+3*slot} {edge} {edge} {slot-edge} 1)
Vd4 d4 held pulse(0 {vdd} {2n+4*slot} {edge} {edge} {slot-edge} 1)
Vd5 d5 held pulse(0 {-vdd} {2n+5*slot} {edge} {edge} {slot-edge} 1)
Vd6 d6 held pulse(0 {vdd} {2n+6*slot} {edge} {edge} {slot-edge} 1)
Vd7 d7 held pulse(0 {-vdd} {2n+7*slot} {edge} {edge} {slot-edge} 1)
Vd8 d8 held pulse(0 {vdd} {2n+8*slot} {edge} {edge} {slot-edge} 1)
Vd9 d9 held pulse(0 {-vdd} {2n+9*slot} {edge} {edge} {slot-edge} 1)
Vd10 d10 held pulse(0 {vdd} {2n+10*slot} {edge} {edge} {slot-edge} 1)
Vd11 d11 held pulse(0 {-vdd} {2n+11*slot} {edge} {edge} {slot-edge} 1)
Vd12 d12 held pulse(0 {vdd} {2n+12*slot} {edge} {edge} {slot-edge} 1)
Vd13 d13 held pulse(0 {-vdd} {2n+13*slot} {edge} {edge} {slot-edge} 1)
Vd14 d14 held pulse(0 {vdd} {2n+14*slot} {edge} {edge} {slot-edge} 1)
Vd15 d15 held pulse(0 {-vdd} {2n+15*slot} {edge} {edge} {slot-edge} 1)
Vclk0 clk0 0 pulse(0 {vdd} {4n+0*slot} {edge} {edge} {4n-edge} 1)
Vclk1 clk1 0 pulse(0 {vdd} {4n+1*slot} {edge} {edge} {4n-edge} 1)
Vclk2 clk2 0 pulse(0 {vdd} {4n+2*slot} {edge} {edge} {4n-edge} 1)
Vclk3 clk3 0 pulse(0 {vdd} {4n+3*slot} {edge} {edge} {4n-edge} 1)
Vclk4 clk4 0 pulse(0 {vdd} {4n+4*slot} {edge} {edge} {4n-edge} 1)
Vclk5 clk5 0 pulse(0 {vdd} {4n+5*slot} {edge} {edge} {4n-edge} 1)
Vclk6 clk6 0 pulse(0 {vdd} {4n+6*slot} {edge} {edge} {4n-edge} 1)
Vclk7 clk7 0 pulse(0 {vdd} {4n+7*slot} {edge} {edge} {4n-edge} 1)
Vclk8 clk8 0 pulse(0 {vdd} {4n+8*slot} {edge} {edge} {4n-edge} 1)
Vclk9 clk9 0 pulse(0 {vdd} {4n+9*slot} {edge} {edge} {4n-edge} 1)
Vclk10 clk10 0 pulse(0 {vdd} {4n+10*slot} {edge} {edge} {4n-edge} 1)
Vclk11 clk11 0 pulse(0 {vdd} {4n+11*slot} {edge} {edge} {4n-edge} 1)
Vclk12 clk12 0 pulse(0 {vdd} {4n+12*slot} {edge} {edge} {4n-edge} 1)
Vclk13 clk13 0 pulse(0 {vdd} {4n+13*slot} {edge} {edge} {4n-edge} 1)
Vclk14 clk14 0 pulse(0 {vdd} {4n+14*slot} {edge} {edge} {4n-edge} 1)
Vclk15 clk15 0 pulse(0 {vdd} {4n+15*slot} {edge} {edge} {4n-edge} 1)

Xbus foot
+ p0 clk0 d0 p1 clk1 d1 p2 clk2 d2 p3 clk3 d3 p4 clk4 d4 p5 clk5 d5 p6 clk6 d6 p7 clk7 d7
+ p8 clk8 d8 p9 clk9 d9 p10 clk10 d10 p11 clk11 d11 p12 clk12 d12 p13 clk13 d13 p14 clk14 d14 p15 clk15 d15
+ 0 vdd 0 adtally_bus_16_own0_1_2_3_4_5_6_7_8_9_10_11_12_13_14_15

.control
define larger(a, b) (a + b + abs(a - b)) / 2
tran 100p 174n

* foot at the end of each read and after the next slot's data change, 2 ns before the next read
let supply = v(vdd)[0]
let worst = 0
let k = 0
while k < 16
  let read_at = 7.9n + k * 10n
  let held_at = 13.9n + k * 10n
  meas tran read find v(foot) at=$&read_at
  meas tran held find v(foot) at=$&held_at
  if k % 2 = 0
    let miss = larger(supply - read, supply - held)
  else
    let miss = larger(read, held)
  end
  let worst = larger(worst, miss)
  let k = k + 1
end
let share_16_pct = 100 * worst / supply
print share_16_pct
.endc

* begin generated: adtally bus --pixels 16 --own 0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15
* adtally_bus_16_own0_1_2_3_4_5_6_7_8_9_10_11_12_13_14_15: 16 pixels at 55 um, 20 pi sections
* Metal2 0.2 um wide, 880 um long: R 453.2 ohm, C 0.0818576 pF
* Metal2 figures from $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
* n0 is the top of the column, FOOT the foot with the keeper
.SUBCKT adtally_bus_16_own0_1_2_3_4_5_6_7_8_9_10_11_12_13_14_15 FOOT P0 CLK0 D0 P1 CLK1
+ D1 P2 CLK2 D2 P3 CLK3 D3 P4 CLK4 D4 P5 CLK5 D5 P6 CLK6 D6 P7 CLK7 D7 P8 CLK8 D8 P9
+ CLK9 D9 P10 CLK10 D10 P11 CLK11 D11 P12 CLK12 D12 P13 CLK13 D13 P14 CLK14 D14 P15
+ CLK15 D15 DREL VDD VSS
R0 n0 n1 22.66
R1 n1 n2 22.66
R2 n2 n3 22.66
R3 n3 n4 22.66
R4 n4 n5 22.66
R5 n5 n6 22.66
R6 n6 n7 22.66
R7 n7 n8 22.66
R8 n8 n9 22.66
R9 n9 n10 22.66
R10 n10 n11 22.66
R11 n11 n12 22.66
R12 n12 n13 22.66
R13 n13 n14 22.66
R14 n14 n15 22.66
R15 n15 n16 22.66
R16 n16 n17 22.66
R17 n17 n18 22.66
R18 n18 n19 22.66
R19 n19 FOOT 22.66
C0 n0 VSS 2.04644f
C1 n1 VSS 4.09288f
C2 n2 VSS 4.09288f
C3 n3 VSS 4.09288f
C4 n4 VSS 4.09288f
C5 n5 VSS 4.09288f
C6 n6 VSS 4.09288f
C7 n7 VSS 4.09288f
C8 n8 VSS 4.09288f
C9 n9 VSS 4.09288f
C10 n10 VSS 4.09288f
C11 n11 VSS 4.09288f
C12 n12 VSS 4.09288f
C13 n13 VSS 4.09288f
C14 n14 VSS 4.09288f
C15 n15 VSS 4.09288f
C16 n16 VSS 4.09288f
C17 n17 VSS 4.09288f
C18 n18 VSS 4.09288f
C19 n19 VSS 4.09288f
C20 FOOT VSS 2.04644f
XD0 CLK0 D0 n1 VDD VSS adtally_bnlatch_1
RP0 P0 n1 1m
XD1 CLK1 D1 n2 VDD VSS adtally_bnlatch_1
RP1 P1 n2 1m
XD2 CLK2 D2 n3 VDD VSS adtally_bnlatch_1
RP2 P2 n3 1m
XD3 CLK3 D3 n4 VDD VSS adtally_bnlatch_1
RP3 P3 n4 1m
XD4 CLK4 D4 n6 VDD VSS adtally_bnlatch_1
RP4 P4 n6 1m
XD5 CLK5 D5 n7 VDD VSS adtally_bnlatch_1
RP5 P5 n7 1m
XD6 CLK6 D6 n8 VDD VSS adtally_bnlatch_1
RP6 P6 n8 1m
XD7 CLK7 D7 n9 VDD VSS adtally_bnlatch_1
RP7 P7 n9 1m
XD8 CLK8 D8 n11 VDD VSS adtally_bnlatch_1
RP8 P8 n11 1m
XD9 CLK9 D9 n12 VDD VSS adtally_bnlatch_1
RP9 P9 n12 1m
XD10 CLK10 D10 n13 VDD VSS adtally_bnlatch_1
RP10 P10 n13 1m
XD11 CLK11 D11 n14 VDD VSS adtally_bnlatch_1
RP11 P11 n14 1m
XD12 CLK12 D12 n16 VDD VSS adtally_bnlatch_1
RP12 P12 n16 1m
XD13 CLK13 D13 n17 VDD VSS adtally_bnlatch_1
RP13 P13 n17 1m
XD14 CLK14 D14 n18 VDD VSS adtally_bnlatch_1
RP14 P14 n18 1m
XD15 CLK15 D15 n19 VDD VSS adtally_bnlatch_1
RP15 P15 n19 1m
XK FOOT VDD VSS adtally_buskeep_1
.ENDS adtally_bus_16_own0_1_2_3_4_5_6_7_8_9_10_11_12_13_14_15
* end generated
.end
