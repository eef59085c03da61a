// gr_rin_p1: static-to-dual-rail input cell: IN (static CMOS) -> Y = IN on the level-0 rails. Hand-written model.
`include "gr_crl_common.v"
module gr_rin_p1 (input IN, PHI1, PHI2, PHI1B, PHI2B, output Y_N, Y_P, YB_N, YB_P, inout VDD, VSS);
  gr_crl_out y  (.on(IN),  .top(PHI1), .bot(PHI1B), .out_n(Y_N),  .out_p(Y_P));
  gr_crl_out yb (.on(~IN), .top(PHI1), .bot(PHI1B), .out_n(YB_N), .out_p(YB_P));
endmodule
