// gr_drvseq: sequencer of the stepwise power-clock driver, N = 8, 40 slots a period.
// Generated from gilt_ramp/driver_spec.py by gilt_ramp/drvseq.py: do not edit.
// Output index l * 9 + j: line l in (PHI1, PHI2, PHI1B, PHI2B), level j (0: VSS, 8: VDD_DRV).
// Pair a = PHI1 / PHI1B, pair b = PHI2 / PHI2B: a complement's level j is its phase's level
// 8 - j in every slot, so one decoded enable serves both (en_n[PHI1B, 8 - j] = en_n[PHI1, j]).
// The slot boundary is clk's falling edge. At each boundary exactly one pair's ring counter is
// clocked (its quarter's pair): its gated clock (a kit clock gate on ~clk) is high while clk is
// low, and masks every enable of that pair (NOR), so a switch that turns on waits for clk to rise
// while the one it follows is off from the falling edge; the other pair is not clocked and its
// enables do not move.
module gr_drvseq (
    input  wire clk,
    input  wire rst_n,
    output wire [35:0] en_n,
    output wire [35:0] en_p,
    output wire start,
    output wire start_b
);
    wire clkn;
    sg13g2_inv_1 u_clkn (.A(clk), .Y(clkn));
    reg [3:0] ra, rb;          // Gray rings: slot of the pair's quarter, states 0 .. 9
    reg qa, qb;                 // quarter (qa qb = 00 01 11 10), each moved by its ring's wrap
    wire gclk_a, gclk_b;
    wire a_end = ra[3] & ~ra[1] & ~ra[0];   // ring in its last state
    wire b_end = rb[3] & ~rb[1] & ~rb[0];
    wire turn_b = qa ^ qb;      // the pair whose quarter this slot is (1: b)
    wire clock_a = turn_b ? b_end : ~a_end;   // pair a's quarter holds the next slot
    sg13g2_lgcp_1 u_icg_a (.CLK(clkn), .GATE(clock_a), .GCLK(gclk_a));
    sg13g2_lgcp_1 u_icg_b (.CLK(clkn), .GATE(~clock_a), .GCLK(gclk_b));
    always @(posedge gclk_a or negedge rst_n)
        if (!rst_n) ra <= 4'b1000;
        else case (ra)
            4'b0000: ra <= 4'b0001;
            4'b0001: ra <= 4'b0011;
            4'b0011: ra <= 4'b0010;
            4'b0010: ra <= 4'b0110;
            4'b0110: ra <= 4'b1110;
            4'b1110: ra <= 4'b1010;
            4'b1010: ra <= 4'b1011;
            4'b1011: ra <= 4'b1001;
            4'b1001: ra <= 4'b1000;
            4'b1000: ra <= 4'b0000;
            default: ra <= 4'b0000;
        endcase
    always @(posedge gclk_b or negedge rst_n)
        if (!rst_n) rb <= 4'b1000;
        else case (rb)
            4'b0000: rb <= 4'b0001;
            4'b0001: rb <= 4'b0011;
            4'b0011: rb <= 4'b0010;
            4'b0010: rb <= 4'b0110;
            4'b0110: rb <= 4'b1110;
            4'b1110: rb <= 4'b1010;
            4'b1010: rb <= 4'b1011;
            4'b1011: rb <= 4'b1001;
            4'b1001: rb <= 4'b1000;
            4'b1000: rb <= 4'b0000;
            default: rb <= 4'b0000;
        endcase
    // the quarter flops move when their ring wraps (its top bit falls: the pair's quarter begins)
    always @(negedge ra[3] or negedge rst_n) if (!rst_n) qa <= 1'b1; else qa <= qb;
    always @(negedge rb[3] or negedge rst_n) if (!rst_n) qb <= 1'b0; else qb <= ~qa;
    wire up_a = ~qa, up_b = qb; // the pair's true line went / goes up in its last / current quarter
    wire [9:0] ka, kb;      // ring state, one-hot
    assign ka[0] = ~ra[3] & ~ra[1] & ~ra[0]; assign kb[0] = ~rb[3] & ~rb[1] & ~rb[0];
    assign ka[1] = ~ra[3] & ~ra[1] & ra[0]; assign kb[1] = ~rb[3] & ~rb[1] & rb[0];
    assign ka[2] = ~ra[3] & ra[1] & ra[0]; assign kb[2] = ~rb[3] & rb[1] & rb[0];
    assign ka[3] = ~ra[3] & ~ra[2] & ra[1] & ~ra[0]; assign kb[3] = ~rb[3] & ~rb[2] & rb[1] & ~rb[0];
    assign ka[4] = ~ra[3] & ra[2]; assign kb[4] = ~rb[3] & rb[2];
    assign ka[5] = ra[3] & ra[2]; assign kb[5] = rb[3] & rb[2];
    assign ka[6] = ra[3] & ~ra[2] & ra[1] & ~ra[0]; assign kb[6] = rb[3] & ~rb[2] & rb[1] & ~rb[0];
    assign ka[7] = ra[3] & ra[1] & ra[0]; assign kb[7] = rb[3] & rb[1] & rb[0];
    assign ka[8] = ra[3] & ~ra[1] & ra[0]; assign kb[8] = rb[3] & ~rb[1] & rb[0];
    assign ka[9] = ra[3] & ~ra[1] & ~ra[0]; assign kb[9] = rb[3] & ~rb[1] & ~rb[0];
    wire [8:0] lv_a, lv_b;      // level of the pair's true line, one-hot
    assign lv_a[0] = (~up_a & ka[7]) | (~up_a & ka[8]) | (~up_a & ka[9]);
    assign lv_b[0] = (~up_b & kb[7]) | (~up_b & kb[8]) | (~up_b & kb[9]);
    assign lv_a[1] = (up_a & ka[0]) | (~up_a & ka[6]);
    assign lv_b[1] = (up_b & kb[0]) | (~up_b & kb[6]);
    assign lv_a[2] = (up_a & ka[1]) | (~up_a & ka[5]);
    assign lv_b[2] = (up_b & kb[1]) | (~up_b & kb[5]);
    assign lv_a[3] = (up_a & ka[2]) | (~up_a & ka[4]);
    assign lv_b[3] = (up_b & kb[2]) | (~up_b & kb[4]);
    assign lv_a[4] = (up_a & ka[3]) | (~up_a & ka[3]);
    assign lv_b[4] = (up_b & kb[3]) | (~up_b & kb[3]);
    assign lv_a[5] = (up_a & ka[4]) | (~up_a & ka[2]);
    assign lv_b[5] = (up_b & kb[4]) | (~up_b & kb[2]);
    assign lv_a[6] = (up_a & ka[5]) | (~up_a & ka[1]);
    assign lv_b[6] = (up_b & kb[5]) | (~up_b & kb[1]);
    assign lv_a[7] = (up_a & ka[6]) | (~up_a & ka[0]);
    assign lv_b[7] = (up_b & kb[6]) | (~up_b & kb[0]);
    assign lv_a[8] = (up_a & ka[7]) | (up_a & ka[8]) | (up_a & ka[9]);
    assign lv_b[8] = (up_b & kb[7]) | (up_b & kb[8]) | (up_b & kb[9]);
    wire [8:0] nlv_a = ~lv_a;
    wire [8:0] nlv_b = ~lv_b;
    wire [8:0] mk_a, mk_b;
    sg13g2_nor2_1 u_mk_a0 (.A(nlv_a[0]), .B(gclk_a), .Y(mk_a[0]));
    assign en_n[0] = mk_a[0];
    sg13g2_inv_1 u_enp0 (.A(mk_a[0]), .Y(en_p[0]));
    sg13g2_inv_1 u_enp26 (.A(mk_a[0]), .Y(en_p[26]));
    sg13g2_inv_1 u_enn26 (.A(en_p[26]), .Y(en_n[26]));
    sg13g2_nor2_1 u_mk_a1 (.A(nlv_a[1]), .B(gclk_a), .Y(mk_a[1]));
    assign en_n[1] = mk_a[1];
    sg13g2_inv_1 u_enp1 (.A(mk_a[1]), .Y(en_p[1]));
    sg13g2_inv_1 u_enp25 (.A(mk_a[1]), .Y(en_p[25]));
    sg13g2_inv_1 u_enn25 (.A(en_p[25]), .Y(en_n[25]));
    sg13g2_nor2_1 u_mk_a2 (.A(nlv_a[2]), .B(gclk_a), .Y(mk_a[2]));
    assign en_n[2] = mk_a[2];
    sg13g2_inv_1 u_enp2 (.A(mk_a[2]), .Y(en_p[2]));
    sg13g2_inv_1 u_enp24 (.A(mk_a[2]), .Y(en_p[24]));
    sg13g2_inv_1 u_enn24 (.A(en_p[24]), .Y(en_n[24]));
    sg13g2_nor2_1 u_mk_a3 (.A(nlv_a[3]), .B(gclk_a), .Y(mk_a[3]));
    assign en_n[3] = mk_a[3];
    sg13g2_inv_1 u_enp3 (.A(mk_a[3]), .Y(en_p[3]));
    sg13g2_inv_1 u_enp23 (.A(mk_a[3]), .Y(en_p[23]));
    sg13g2_inv_1 u_enn23 (.A(en_p[23]), .Y(en_n[23]));
    sg13g2_nor2_1 u_mk_a4 (.A(nlv_a[4]), .B(gclk_a), .Y(mk_a[4]));
    assign en_n[4] = mk_a[4];
    sg13g2_inv_1 u_enp4 (.A(mk_a[4]), .Y(en_p[4]));
    sg13g2_inv_1 u_enp22 (.A(mk_a[4]), .Y(en_p[22]));
    sg13g2_inv_1 u_enn22 (.A(en_p[22]), .Y(en_n[22]));
    sg13g2_nor2_1 u_mk_a5 (.A(nlv_a[5]), .B(gclk_a), .Y(mk_a[5]));
    assign en_n[5] = mk_a[5];
    sg13g2_inv_1 u_enp5 (.A(mk_a[5]), .Y(en_p[5]));
    sg13g2_inv_1 u_enp21 (.A(mk_a[5]), .Y(en_p[21]));
    sg13g2_inv_1 u_enn21 (.A(en_p[21]), .Y(en_n[21]));
    sg13g2_nor2_1 u_mk_a6 (.A(nlv_a[6]), .B(gclk_a), .Y(mk_a[6]));
    assign en_n[6] = mk_a[6];
    sg13g2_inv_1 u_enp6 (.A(mk_a[6]), .Y(en_p[6]));
    sg13g2_inv_1 u_enp20 (.A(mk_a[6]), .Y(en_p[20]));
    sg13g2_inv_1 u_enn20 (.A(en_p[20]), .Y(en_n[20]));
    sg13g2_nor2_1 u_mk_a7 (.A(nlv_a[7]), .B(gclk_a), .Y(mk_a[7]));
    assign en_n[7] = mk_a[7];
    sg13g2_inv_1 u_enp7 (.A(mk_a[7]), .Y(en_p[7]));
    sg13g2_inv_1 u_enp19 (.A(mk_a[7]), .Y(en_p[19]));
    sg13g2_inv_1 u_enn19 (.A(en_p[19]), .Y(en_n[19]));
    sg13g2_nor2_1 u_mk_a8 (.A(nlv_a[8]), .B(gclk_a), .Y(mk_a[8]));
    assign en_n[8] = mk_a[8];
    sg13g2_inv_1 u_enp8 (.A(mk_a[8]), .Y(en_p[8]));
    sg13g2_inv_1 u_enp18 (.A(mk_a[8]), .Y(en_p[18]));
    sg13g2_inv_1 u_enn18 (.A(en_p[18]), .Y(en_n[18]));
    sg13g2_nor2_1 u_mk_b0 (.A(nlv_b[0]), .B(gclk_b), .Y(mk_b[0]));
    assign en_n[9] = mk_b[0];
    sg13g2_inv_1 u_enp9 (.A(mk_b[0]), .Y(en_p[9]));
    sg13g2_inv_1 u_enp35 (.A(mk_b[0]), .Y(en_p[35]));
    sg13g2_inv_1 u_enn35 (.A(en_p[35]), .Y(en_n[35]));
    sg13g2_nor2_1 u_mk_b1 (.A(nlv_b[1]), .B(gclk_b), .Y(mk_b[1]));
    assign en_n[10] = mk_b[1];
    sg13g2_inv_1 u_enp10 (.A(mk_b[1]), .Y(en_p[10]));
    sg13g2_inv_1 u_enp34 (.A(mk_b[1]), .Y(en_p[34]));
    sg13g2_inv_1 u_enn34 (.A(en_p[34]), .Y(en_n[34]));
    sg13g2_nor2_1 u_mk_b2 (.A(nlv_b[2]), .B(gclk_b), .Y(mk_b[2]));
    assign en_n[11] = mk_b[2];
    sg13g2_inv_1 u_enp11 (.A(mk_b[2]), .Y(en_p[11]));
    sg13g2_inv_1 u_enp33 (.A(mk_b[2]), .Y(en_p[33]));
    sg13g2_inv_1 u_enn33 (.A(en_p[33]), .Y(en_n[33]));
    sg13g2_nor2_1 u_mk_b3 (.A(nlv_b[3]), .B(gclk_b), .Y(mk_b[3]));
    assign en_n[12] = mk_b[3];
    sg13g2_inv_1 u_enp12 (.A(mk_b[3]), .Y(en_p[12]));
    sg13g2_inv_1 u_enp32 (.A(mk_b[3]), .Y(en_p[32]));
    sg13g2_inv_1 u_enn32 (.A(en_p[32]), .Y(en_n[32]));
    sg13g2_nor2_1 u_mk_b4 (.A(nlv_b[4]), .B(gclk_b), .Y(mk_b[4]));
    assign en_n[13] = mk_b[4];
    sg13g2_inv_1 u_enp13 (.A(mk_b[4]), .Y(en_p[13]));
    sg13g2_inv_1 u_enp31 (.A(mk_b[4]), .Y(en_p[31]));
    sg13g2_inv_1 u_enn31 (.A(en_p[31]), .Y(en_n[31]));
    sg13g2_nor2_1 u_mk_b5 (.A(nlv_b[5]), .B(gclk_b), .Y(mk_b[5]));
    assign en_n[14] = mk_b[5];
    sg13g2_inv_1 u_enp14 (.A(mk_b[5]), .Y(en_p[14]));
    sg13g2_inv_1 u_enp30 (.A(mk_b[5]), .Y(en_p[30]));
    sg13g2_inv_1 u_enn30 (.A(en_p[30]), .Y(en_n[30]));
    sg13g2_nor2_1 u_mk_b6 (.A(nlv_b[6]), .B(gclk_b), .Y(mk_b[6]));
    assign en_n[15] = mk_b[6];
    sg13g2_inv_1 u_enp15 (.A(mk_b[6]), .Y(en_p[15]));
    sg13g2_inv_1 u_enp29 (.A(mk_b[6]), .Y(en_p[29]));
    sg13g2_inv_1 u_enn29 (.A(en_p[29]), .Y(en_n[29]));
    sg13g2_nor2_1 u_mk_b7 (.A(nlv_b[7]), .B(gclk_b), .Y(mk_b[7]));
    assign en_n[16] = mk_b[7];
    sg13g2_inv_1 u_enp16 (.A(mk_b[7]), .Y(en_p[16]));
    sg13g2_inv_1 u_enp28 (.A(mk_b[7]), .Y(en_p[28]));
    sg13g2_inv_1 u_enn28 (.A(en_p[28]), .Y(en_n[28]));
    sg13g2_nor2_1 u_mk_b8 (.A(nlv_b[8]), .B(gclk_b), .Y(mk_b[8]));
    assign en_n[17] = mk_b[8];
    sg13g2_inv_1 u_enp17 (.A(mk_b[8]), .Y(en_p[17]));
    sg13g2_inv_1 u_enp27 (.A(mk_b[8]), .Y(en_p[27]));
    sg13g2_inv_1 u_enn27 (.A(en_p[27]), .Y(en_n[27]));
    // start: high from reset until the 5th rise of up_a (pair a's quarter 0 begins: slot 0 of
    // each period), i.e. for the first 4 periods; it drives the resistor string's switches only.
    reg [4:0] st;
    always @(posedge up_a or negedge rst_n)
        if (!rst_n) st <= 5'b0; else st <= {st[3:0], 1'b1};
    assign start = ~st[4];
    assign start_b = st[4];
endmodule
