// adtally_block with a cell that has no LEF

module adtally_block (
    input  A,
    output Y
);

    adtally_nand_1 gate (.A(A), .B(A), .Y(Y));

endmodule
