* adtally_tbit_1 stand-in, a latch open while CLK is high, so Q_N runs round the loop
.subckt adtally_tbit_1 CLK RESET_B Q Q_N VDD VSS
Ain [CLK Q_N RESET_B] [clk_bit d_bit reset_b_bit] slicer
Alatch d_bit clk_bit null ~reset_b_bit q_bit q_n_bit latch
Aout [q_bit q_n_bit] [Q Q_N] driver
.model slicer adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model latch d_dlatch(data_delay=10p enable_delay=10p reset_delay=10p)
.model driver dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.ends
