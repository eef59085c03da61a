// gr_crlxor2_p1..p4: pipelined CRL XOR2/XNOR2, Y = A xor B, YB = A xnor B. Hand-written model.
// Not in the library (cells.STUDY): cells/crl_xor2/crl_xor2.py.
// The SET network (A, AB, B, BB) and the RESET network (RA, RAB, RB, RBB) have inner nodes of their
// own: an output conducts through a SET path or a RESET path, never a mixed one (cells/crl_xor2).
`include "gr_crl_common.v"
module gr_crlxor2_core (input A_N, A_P, AB_N, AB_P, B_N, B_P, BB_N, BB_P,
                        input RA_N, RA_P, RAB_N, RAB_P, RB_N, RB_P, RBB_N, RBB_P, TOP, BOT,
                        output Y_N, Y_P, YB_N, YB_P);
  wire a   = A_N & ~A_P,   na  = AB_N & ~AB_P,   b   = B_N & ~B_P,   nb  = BB_N & ~BB_P;
  wire ra  = RA_N & ~RA_P, rna = RAB_N & ~RAB_P, rb  = RB_N & ~RB_P, rnb = RBB_N & ~RBB_P;
  gr_crl_out y  (.on((a & nb) | (na & b) | (ra & rnb) | (rna & rb)), .top(TOP), .bot(BOT), .out_n(Y_N),  .out_p(Y_P));
  gr_crl_out yb (.on((a & b) | (na & nb) | (ra & rb) | (rna & rnb)), .top(TOP), .bot(BOT), .out_n(YB_N), .out_p(YB_P));
endmodule
module gr_crlxor2_p1 (input A_N, A_P, AB_N, AB_P, B_N, B_P, BB_N, BB_P,
  input RA_N, RA_P, RAB_N, RAB_P, RB_N, RB_P, RBB_N, RBB_P, PHI1, PHI2, PHI1B, PHI2B,
  output Y_N, Y_P, YB_N, YB_P, inout VDD, VSS);
  gr_crlxor2_core c (.A_N(A_N), .A_P(A_P), .AB_N(AB_N), .AB_P(AB_P), .B_N(B_N), .B_P(B_P), .BB_N(BB_N), .BB_P(BB_P),
    .RA_N(RA_N), .RA_P(RA_P), .RAB_N(RAB_N), .RAB_P(RAB_P), .RB_N(RB_N), .RB_P(RB_P), .RBB_N(RBB_N), .RBB_P(RBB_P),
    .TOP(PHI1), .BOT(PHI1B), .Y_N(Y_N), .Y_P(Y_P), .YB_N(YB_N), .YB_P(YB_P));
endmodule
module gr_crlxor2_p2 (input A_N, A_P, AB_N, AB_P, B_N, B_P, BB_N, BB_P,
  input RA_N, RA_P, RAB_N, RAB_P, RB_N, RB_P, RBB_N, RBB_P, PHI1, PHI2, PHI1B, PHI2B,
  output Y_N, Y_P, YB_N, YB_P, inout VDD, VSS);
  gr_crlxor2_core c (.A_N(A_N), .A_P(A_P), .AB_N(AB_N), .AB_P(AB_P), .B_N(B_N), .B_P(B_P), .BB_N(BB_N), .BB_P(BB_P),
    .RA_N(RA_N), .RA_P(RA_P), .RAB_N(RAB_N), .RAB_P(RAB_P), .RB_N(RB_N), .RB_P(RB_P), .RBB_N(RBB_N), .RBB_P(RBB_P),
    .TOP(PHI2), .BOT(PHI2B), .Y_N(Y_N), .Y_P(Y_P), .YB_N(YB_N), .YB_P(YB_P));
endmodule
module gr_crlxor2_p3 (input A_N, A_P, AB_N, AB_P, B_N, B_P, BB_N, BB_P,
  input RA_N, RA_P, RAB_N, RAB_P, RB_N, RB_P, RBB_N, RBB_P, PHI1, PHI2, PHI1B, PHI2B,
  output Y_N, Y_P, YB_N, YB_P, inout VDD, VSS);
  gr_crlxor2_core c (.A_N(A_N), .A_P(A_P), .AB_N(AB_N), .AB_P(AB_P), .B_N(B_N), .B_P(B_P), .BB_N(BB_N), .BB_P(BB_P),
    .RA_N(RA_N), .RA_P(RA_P), .RAB_N(RAB_N), .RAB_P(RAB_P), .RB_N(RB_N), .RB_P(RB_P), .RBB_N(RBB_N), .RBB_P(RBB_P),
    .TOP(PHI1B), .BOT(PHI1), .Y_N(Y_N), .Y_P(Y_P), .YB_N(YB_N), .YB_P(YB_P));
endmodule
module gr_crlxor2_p4 (input A_N, A_P, AB_N, AB_P, B_N, B_P, BB_N, BB_P,
  input RA_N, RA_P, RAB_N, RAB_P, RB_N, RB_P, RBB_N, RBB_P, PHI1, PHI2, PHI1B, PHI2B,
  output Y_N, Y_P, YB_N, YB_P, inout VDD, VSS);
  gr_crlxor2_core c (.A_N(A_N), .A_P(A_P), .AB_N(AB_N), .AB_P(AB_P), .B_N(B_N), .B_P(B_P), .BB_N(BB_N), .BB_P(BB_P),
    .RA_N(RA_N), .RA_P(RA_P), .RAB_N(RAB_N), .RAB_P(RAB_P), .RB_N(RB_N), .RB_P(RB_P), .RBB_N(RBB_N), .RBB_P(RBB_P),
    .TOP(PHI2B), .BOT(PHI2), .Y_N(Y_N), .Y_P(Y_P), .YB_N(YB_N), .YB_P(YB_P));
endmodule
