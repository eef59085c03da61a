// gr_rbuf_p1: retractile dual-rail buffer, Y = A (SET network only). Hand-written model.
`include "gr_crl_common.v"
module gr_rbuf_p1 (input A_N, A_P, AB_N, AB_P, PHI1, PHI2, PHI1B, PHI2B,
                   output Y_N, Y_P, YB_N, YB_P, inout VDD, VSS);
  gr_crl_out y  (.on(A_N & ~A_P),   .top(PHI1), .bot(PHI1B), .out_n(Y_N),  .out_p(Y_P));
  gr_crl_out yb (.on(AB_N & ~AB_P), .top(PHI1), .bot(PHI1B), .out_n(YB_N), .out_p(YB_P));
endmodule
