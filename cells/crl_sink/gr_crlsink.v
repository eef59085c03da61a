// gr_crlsink_p1..p4: CRL pipeline end (latching sink box). Hand-written model; ports as the layout's pins.
// The sink keeps a copy g of its input, taken while TOP is low and PRV high (the quarter before its
// SET, the input valid) and held otherwise; its outputs are CRL outputs (gr_crl_out) whose network
// is that copy: at TOP's rising edge an output captures g, at TOP's falling edge it returns to rest
// (g still held: the input has left, the copy has not). An idle input gives an idle copy.
`include "gr_crl_common.v"
module gr_crlsink_core (input A_N, A_P, AB_N, AB_P, TOP, BOT, NXT, PRV, output Y_N, Y_P, YB_N, YB_P);
  reg g = 1'b0, gb = 1'b0;
  always @* if (TOP === 1'b0 && PRV === 1'b1) begin g = A_N & ~A_P; gb = AB_N & ~AB_P; end
  gr_crl_out y (.on(g), .top(TOP), .bot(BOT), .out_n(Y_N), .out_p(Y_P));
  gr_crl_out yb (.on(gb), .top(TOP), .bot(BOT), .out_n(YB_N), .out_p(YB_P));
endmodule
module gr_crlsink_p1 (input A_N, A_P, AB_N, AB_P, PHI1, PHI2, PHI1B, PHI2B,
                       output Y_N, Y_P, YB_N, YB_P, inout VDD, VSS);
  gr_crlsink_core c (.A_N(A_N), .A_P(A_P), .AB_N(AB_N), .AB_P(AB_P), .TOP(PHI1), .BOT(PHI1B), .NXT(PHI2), .PRV(PHI2B),
    .Y_N(Y_N), .Y_P(Y_P), .YB_N(YB_N), .YB_P(YB_P));
endmodule
module gr_crlsink_p2 (input A_N, A_P, AB_N, AB_P, PHI1, PHI2, PHI1B, PHI2B,
                       output Y_N, Y_P, YB_N, YB_P, inout VDD, VSS);
  gr_crlsink_core c (.A_N(A_N), .A_P(A_P), .AB_N(AB_N), .AB_P(AB_P), .TOP(PHI2), .BOT(PHI2B), .NXT(PHI1B), .PRV(PHI1),
    .Y_N(Y_N), .Y_P(Y_P), .YB_N(YB_N), .YB_P(YB_P));
endmodule
module gr_crlsink_p3 (input A_N, A_P, AB_N, AB_P, PHI1, PHI2, PHI1B, PHI2B,
                       output Y_N, Y_P, YB_N, YB_P, inout VDD, VSS);
  gr_crlsink_core c (.A_N(A_N), .A_P(A_P), .AB_N(AB_N), .AB_P(AB_P), .TOP(PHI1B), .BOT(PHI1), .NXT(PHI2B), .PRV(PHI2),
    .Y_N(Y_N), .Y_P(Y_P), .YB_N(YB_N), .YB_P(YB_P));
endmodule
module gr_crlsink_p4 (input A_N, A_P, AB_N, AB_P, PHI1, PHI2, PHI1B, PHI2B,
                       output Y_N, Y_P, YB_N, YB_P, inout VDD, VSS);
  gr_crlsink_core c (.A_N(A_N), .A_P(A_P), .AB_N(AB_N), .AB_P(AB_P), .TOP(PHI2B), .BOT(PHI2), .NXT(PHI1), .PRV(PHI1B),
    .Y_N(Y_N), .Y_P(Y_P), .YB_N(YB_N), .YB_P(YB_P));
endmodule
