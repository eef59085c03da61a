// gr_rmaj3_p1: retractile dual-rail majority, Y = MAJ(A,B,C), YB = MAJ(/A,/B,/C). Hand-written model.
`include "gr_crl_common.v"
module gr_rmaj3_p1 (input A_N, A_P, AB_N, AB_P, B_N, B_P, BB_N, BB_P, C_N, C_P, CB_N, CB_P,
                    input PHI1, PHI2, PHI1B, PHI2B, output Y_N, Y_P, YB_N, YB_P, inout VDD, VSS);
  wire a = A_N & ~A_P, b = B_N & ~B_P, c = C_N & ~C_P;
  wire na = AB_N & ~AB_P, nb = BB_N & ~BB_P, nc = CB_N & ~CB_P;
  gr_crl_out y  (.on((a & (b | c)) | (b & c)),      .top(PHI1), .bot(PHI1B), .out_n(Y_N),  .out_p(Y_P));
  gr_crl_out yb (.on((na & (nb | nc)) | (nb & nc)), .top(PHI1), .bot(PHI1B), .out_n(YB_N), .out_p(YB_P));
endmodule
