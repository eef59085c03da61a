// gr_crlsink_p1..p4: CRL pipeline end (sink box). Hand-written model; ports as the layout's pins.
// An output follows its rail while the SET input conducts (as every CRL box); when the input has
// gone it keeps its level (the wire floats) until the clears return it to rest: n wires to 0 while
// NXT and BOT are 1, p wires to 1 while TOP and PRV are 0.
`include "gr_crl_common.v"
module gr_crlsink_core (input A_N, A_P, AB_N, AB_P, TOP, BOT, NXT, PRV, output reg Y_N, Y_P, YB_N, YB_P);
  wire a = A_N & ~A_P, ab = AB_N & ~AB_P;
  wire clr_n = NXT & BOT, clr_p = ~TOP & ~PRV;
  initial begin Y_N = 0; YB_N = 0; Y_P = 1; YB_P = 1; end
  always @* begin
    if (a) begin Y_N = TOP; Y_P = BOT; end
    else begin if (clr_n) Y_N = 0; if (clr_p) Y_P = 1; end
    if (ab) begin YB_N = TOP; YB_P = BOT; end
    else begin if (clr_n) YB_N = 0; if (clr_p) YB_P = 1; end
  end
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
