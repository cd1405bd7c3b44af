* adtally_dfrtn_1 stand-in flop
.subckt dfrtn_stub_flop CLK D RESET_B Q Q_N q_high=1 q_low=0 q_n_high=1 q_n_low=0

* slice the inputs at half the supply
Ain [CLK D RESET_B] [clk_bit d_bit reset_b_bit] slicer

* store on the rising edge, clear while RESET_B is low
Aflop d_bit clk_bit null ~reset_b_bit q_bit q_n_bit flop

* drive the outputs at the given fractions of vdd
Aq [q_bit] [Q] q_driver
Aq_n [q_n_bit] [Q_N] q_n_driver

* The bridges and d_dff default to 1 ns delays, which push Q past the proof's
* sample times, so every delay is set to 10 ps. vdd is the deck's parameter.
.model slicer adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model flop d_dff(clk_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model q_driver dac_bridge(out_low={q_low*vdd} out_high={q_high*vdd} t_rise=50p t_fall=50p)
.model q_n_driver dac_bridge(out_low={q_n_low*vdd} out_high={q_n_high*vdd} t_rise=50p t_fall=50p)
.ends
