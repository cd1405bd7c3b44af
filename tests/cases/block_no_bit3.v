// adtally_block with bit 3 of the slice left out

module adtally_block (
    input  CLK,
    input  RESET_B,
    output [7:0] Q,
    input  INV_A,
    output INV_Y,
    input  FLOP_CLK,
    input  FLOP_D,
    input  FLOP_RESET_B,
    output FLOP_Q,
    output FLOP_Q_N,
    inout  KEEP_Z
);

    wire [7:0] q_n;

    adtally_tbit_1 bit0 (.CLK(CLK),    .RESET_B(RESET_B), .Q(Q[0]), .Q_N(q_n[0]));
    adtally_tbit_1 bit1 (.CLK(q_n[0]), .RESET_B(RESET_B), .Q(Q[1]), .Q_N(q_n[1]));
    adtally_tbit_1 bit2 (.CLK(q_n[1]), .RESET_B(RESET_B), .Q(Q[2]), .Q_N(q_n[2]));
    adtally_tbit_1 bit4 (.CLK(q_n[2]), .RESET_B(RESET_B), .Q(Q[4]), .Q_N(q_n[4]));
    adtally_tbit_1 bit5 (.CLK(q_n[4]), .RESET_B(RESET_B), .Q(Q[5]), .Q_N(q_n[5]));
    adtally_tbit_1 bit6 (.CLK(q_n[5]), .RESET_B(RESET_B), .Q(Q[6]), .Q_N(q_n[6]));
    adtally_tbit_1 bit7 (.CLK(q_n[6]), .RESET_B(RESET_B), .Q(Q[7]), .Q_N(q_n[7]));

    adtally_inv_1 inverter (.A(INV_A), .Y(INV_Y));

    adtally_dfrtn_1 flop (.CLK(FLOP_CLK), .D(FLOP_D), .RESET_B(FLOP_RESET_B),
                          .Q(FLOP_Q), .Q_N(FLOP_Q_N));

    adtally_buskeep_1 keeper (.Z(KEEP_Z));

endmodule
