// Register chain from the kit's sg13g2_stdcell cells (instantiated as they are):
// eight sg13g2_dfrbpq_1 in series, clock buffered by one sg13g2_buf_2, asynchronous reset.
module reg_chain (
    input  wire clk,
    input  wire rst_n,
    input  wire d,
    output wire q
);
    localparam N = 8;
    wire clk_b;
    sg13g2_buf_2 u_clkbuf (.X(clk_b), .A(clk));

    wire [N:0] s;
    assign s[0] = d;
    genvar i;
    generate
        for (i = 0; i < N; i = i + 1) begin : stage
            sg13g2_dfrbpq_1 u_ff (.Q(s[i+1]), .D(s[i]), .RESET_B(rst_n), .CLK(clk_b));
        end
    endgenerate
    assign q = s[N];
endmodule
