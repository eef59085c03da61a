// gr_crlmaj3_p1..p4: pipelined CRL majority (carry), Y = MAJ(A,B,C), YB = MAJ(/A,/B,/C). Hand-written model.
// Each position of a series path conducts through its SET or its RESET pass gate (they share the
// inner nodes).
`include "gr_crl_common.v"
module gr_crlmaj3_core (input A_N, A_P, AB_N, AB_P, B_N, B_P, BB_N, BB_P, C_N, C_P, CB_N, CB_P,
                        input RA_N, RA_P, RAB_N, RAB_P, RB_N, RB_P, RBB_N, RBB_P, RC_N, RC_P, RCB_N, RCB_P, TOP, BOT,
                        output Y_N, Y_P, YB_N, YB_P);
  wire a  = (A_N & ~A_P) | (RA_N & ~RA_P);
  wire b  = (B_N & ~B_P) | (RB_N & ~RB_P);
  wire c  = (C_N & ~C_P) | (RC_N & ~RC_P);
  wire na = (AB_N & ~AB_P) | (RAB_N & ~RAB_P);
  wire nb = (BB_N & ~BB_P) | (RBB_N & ~RBB_P);
  wire nc = (CB_N & ~CB_P) | (RCB_N & ~RCB_P);
  gr_crl_out y  (.on((a & (b | c)) | (b & c)),      .top(TOP), .bot(BOT), .out_n(Y_N),  .out_p(Y_P));
  gr_crl_out yb (.on((na & (nb | nc)) | (nb & nc)), .top(TOP), .bot(BOT), .out_n(YB_N), .out_p(YB_P));
endmodule
module gr_crlmaj3_p1 (input A_N, A_P, AB_N, AB_P, B_N, B_P, BB_N, BB_P, C_N, C_P, CB_N, CB_P,
  input RA_N, RA_P, RAB_N, RAB_P, RB_N, RB_P, RBB_N, RBB_P, RC_N, RC_P, RCB_N, RCB_P, PHI1, PHI2, PHI1B, PHI2B,
  output Y_N, Y_P, YB_N, YB_P, inout VDD, VSS);
  gr_crlmaj3_core c (.A_N(A_N), .A_P(A_P), .AB_N(AB_N), .AB_P(AB_P), .B_N(B_N), .B_P(B_P), .BB_N(BB_N), .BB_P(BB_P), .C_N(C_N), .C_P(C_P), .CB_N(CB_N), .CB_P(CB_P), .RA_N(RA_N), .RA_P(RA_P), .RAB_N(RAB_N), .RAB_P(RAB_P), .RB_N(RB_N), .RB_P(RB_P), .RBB_N(RBB_N), .RBB_P(RBB_P), .RC_N(RC_N), .RC_P(RC_P), .RCB_N(RCB_N), .RCB_P(RCB_P),
    .TOP(PHI1), .BOT(PHI1B), .Y_N(Y_N), .Y_P(Y_P), .YB_N(YB_N), .YB_P(YB_P));
endmodule
module gr_crlmaj3_p2 (input A_N, A_P, AB_N, AB_P, B_N, B_P, BB_N, BB_P, C_N, C_P, CB_N, CB_P,
  input RA_N, RA_P, RAB_N, RAB_P, RB_N, RB_P, RBB_N, RBB_P, RC_N, RC_P, RCB_N, RCB_P, PHI1, PHI2, PHI1B, PHI2B,
  output Y_N, Y_P, YB_N, YB_P, inout VDD, VSS);
  gr_crlmaj3_core c (.A_N(A_N), .A_P(A_P), .AB_N(AB_N), .AB_P(AB_P), .B_N(B_N), .B_P(B_P), .BB_N(BB_N), .BB_P(BB_P), .C_N(C_N), .C_P(C_P), .CB_N(CB_N), .CB_P(CB_P), .RA_N(RA_N), .RA_P(RA_P), .RAB_N(RAB_N), .RAB_P(RAB_P), .RB_N(RB_N), .RB_P(RB_P), .RBB_N(RBB_N), .RBB_P(RBB_P), .RC_N(RC_N), .RC_P(RC_P), .RCB_N(RCB_N), .RCB_P(RCB_P),
    .TOP(PHI2), .BOT(PHI2B), .Y_N(Y_N), .Y_P(Y_P), .YB_N(YB_N), .YB_P(YB_P));
endmodule
module gr_crlmaj3_p3 (input A_N, A_P, AB_N, AB_P, B_N, B_P, BB_N, BB_P, C_N, C_P, CB_N, CB_P,
  input RA_N, RA_P, RAB_N, RAB_P, RB_N, RB_P, RBB_N, RBB_P, RC_N, RC_P, RCB_N, RCB_P, PHI1, PHI2, PHI1B, PHI2B,
  output Y_N, Y_P, YB_N, YB_P, inout VDD, VSS);
  gr_crlmaj3_core c (.A_N(A_N), .A_P(A_P), .AB_N(AB_N), .AB_P(AB_P), .B_N(B_N), .B_P(B_P), .BB_N(BB_N), .BB_P(BB_P), .C_N(C_N), .C_P(C_P), .CB_N(CB_N), .CB_P(CB_P), .RA_N(RA_N), .RA_P(RA_P), .RAB_N(RAB_N), .RAB_P(RAB_P), .RB_N(RB_N), .RB_P(RB_P), .RBB_N(RBB_N), .RBB_P(RBB_P), .RC_N(RC_N), .RC_P(RC_P), .RCB_N(RCB_N), .RCB_P(RCB_P),
    .TOP(PHI1B), .BOT(PHI1), .Y_N(Y_N), .Y_P(Y_P), .YB_N(YB_N), .YB_P(YB_P));
endmodule
module gr_crlmaj3_p4 (input A_N, A_P, AB_N, AB_P, B_N, B_P, BB_N, BB_P, C_N, C_P, CB_N, CB_P,
  input RA_N, RA_P, RAB_N, RAB_P, RB_N, RB_P, RBB_N, RBB_P, RC_N, RC_P, RCB_N, RCB_P, PHI1, PHI2, PHI1B, PHI2B,
  output Y_N, Y_P, YB_N, YB_P, inout VDD, VSS);
  gr_crlmaj3_core c (.A_N(A_N), .A_P(A_P), .AB_N(AB_N), .AB_P(AB_P), .B_N(B_N), .B_P(B_P), .BB_N(BB_N), .BB_P(BB_P), .C_N(C_N), .C_P(C_P), .CB_N(CB_N), .CB_P(CB_P), .RA_N(RA_N), .RA_P(RA_P), .RAB_N(RAB_N), .RAB_P(RAB_P), .RB_N(RB_N), .RB_P(RB_P), .RBB_N(RBB_N), .RBB_P(RBB_P), .RC_N(RC_N), .RC_P(RC_P), .RCB_N(RCB_N), .RCB_P(RCB_P),
    .TOP(PHI2B), .BOT(PHI2), .Y_N(Y_N), .Y_P(Y_P), .YB_N(YB_N), .YB_P(YB_P));
endmodule
