// gr_rxor2_p1: retractile dual-rail XOR2, Y = A xor B, YB = A xnor B. Hand-written model.
`include "gr_crl_common.v"
module gr_rxor2_p1 (input A_N, A_P, AB_N, AB_P, B_N, B_P, BB_N, BB_P, PHI1, PHI2, PHI1B, PHI2B,
                    output Y_N, Y_P, YB_N, YB_P, inout VDD, VSS);
  wire a = A_N & ~A_P, na = AB_N & ~AB_P, b = B_N & ~B_P, nb = BB_N & ~BB_P;
  gr_crl_out y  (.on((a & nb) | (na & b)), .top(PHI1), .bot(PHI1B), .out_n(Y_N),  .out_p(Y_P));
  gr_crl_out yb (.on((a & b) | (na & nb)), .top(PHI1), .bot(PHI1B), .out_n(YB_N), .out_p(YB_P));
endmodule
