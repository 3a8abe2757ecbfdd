// Register place of the routed block, held by the kit's sg13g2_dfrbpq_1 with
// its reset tied off, until ya_bcdmr_acff_x1 is drawn. The flip-flop is
// instantiated by name so that synthesis keeps the two voter copies apart.
module block_reg (
    input  wire CLK,
    input  wire D,
    output wire Q
);
    sg13g2_dfrbpq_1 ff (.CLK(CLK), .D(D), .RESET_B(1'b1), .Q(Q));
endmodule
