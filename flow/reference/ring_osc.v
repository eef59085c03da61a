// Static ring oscillator from the kit's sg13g2_stdcell cells (instantiated as they are).
// 13 inverting stages: one sg13g2_nand2_1 (enable) and 12 sg13g2_inv_1.
// The ring is tapped through sg13g2_buf_1, divided by 16 by a ripple counter of four
// sg13g2_dfrbpq_1 (held in reset while en = 0) and driven out by sg13g2_buf_4 (pad input).
module ring_osc (
    input  wire en,
    output wire out
);
    localparam N_INV = 12;
    wire [N_INV:0] r;           // r[0] = NAND output, r[N_INV] fed back to the NAND

    sg13g2_nand2_1 u_nand (.Y(r[0]), .A(en), .B(r[N_INV]));
    genvar i;
    generate
        for (i = 0; i < N_INV; i = i + 1) begin : stage
            sg13g2_inv_1 u_inv (.Y(r[i+1]), .A(r[i]));
        end
    endgenerate

    wire tap;
    sg13g2_buf_1 u_tap (.X(tap), .A(r[N_INV]));

    // divide by 16: four toggle flip-flops, each clocked by the previous stage's inverted output
    wire [3:0] q, qn;
    wire [4:0] ck;
    assign ck[0] = tap;
    generate
        for (i = 0; i < 4; i = i + 1) begin : div
            sg13g2_dfrbpq_1 u_ff  (.Q(q[i]), .D(qn[i]), .RESET_B(en), .CLK(ck[i]));
            sg13g2_inv_1    u_inv (.Y(qn[i]), .A(q[i]));
            assign ck[i+1] = qn[i];
        end
    endgenerate

    sg13g2_buf_4 u_out (.X(out), .A(q[3]));
endmodule
