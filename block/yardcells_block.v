// Shift register of Fig. 9 of the BCDMR-ACFF paper, with a 2C+K voter stage.
// The yardcells cells are instantiated by name so that synthesis keeps them.

module yardcells_block (
    input  wire CLK,
    input  wire SI,
    input  wire LOOP,
    output wire SO
);
    localparam SERIES = 8;
    localparam RING = 8;
    localparam N = SERIES + RING;

    wire [N-1:0] d;
    wire [N-1:0] q;

    assign d[0] = SI;
    genvar i;
    generate
        for (i = 1; i < N; i = i + 1) begin : chain
            if (i == SERIES)
                assign d[i] = LOOP ? q[N-1] : q[i-1];
            else
                assign d[i] = q[i-1];
        end
        for (i = 0; i < N; i = i + 1) begin : register
            block_reg r (.CLK(CLK), .D(d[i]), .Q(q[i]));
        end
    endgenerate

    // 2C+K voter on two copies of the last bit; the keeper between vote and
    // vote_n joins when ya_keep_x1 is drawn
    wire qa, qb, vote_n, vote;
    block_reg copy_a (.CLK(CLK), .D(q[N-1]), .Q(qa));
    block_reg copy_b (.CLK(CLK), .D(q[N-1]), .Q(qb));
    ya_cinv2_x1 voter_n (.A(qa), .B(qb), .Y(vote_n));
    ya_cinv2_x1 voter (.A(~qa), .B(~qb), .Y(vote));
    // the voted bit is registered in a ya_acff_x1; vote_n needs a load, or synthesis removes voter_n
    ya_acff_x1 out_reg (.D(vote & ~vote_n), .CK(CLK), .Q(SO));
endmodule
