// gr_crlinv_p1..p4: CRL dual-rail inverter: Y = /A. Hand-written model; ports as the layout's pins.
`include "gr_crl_common.v"
module gr_crlinv_core (input A_N, A_P, AB_N, AB_P, RA_N, RA_P, RAB_N, RAB_P, TOP, BOT,
                        output Y_N, Y_P, YB_N, YB_P);
  gr_crl_out y  (.on((AB_N & ~AB_P) | (RAB_N & ~RAB_P)), .top(TOP), .bot(BOT), .out_n(Y_N),  .out_p(Y_P));
  gr_crl_out yb (.on((A_N & ~A_P) | (RA_N & ~RA_P)), .top(TOP), .bot(BOT), .out_n(YB_N), .out_p(YB_P));
endmodule
module gr_crlinv_p1 (input A_N, A_P, AB_N, AB_P, RA_N, RA_P, RAB_N, RAB_P, PHI1, PHI2, PHI1B, PHI2B,
                      output Y_N, Y_P, YB_N, YB_P, inout VDD, VSS);
  gr_crlinv_core c (.A_N(A_N), .A_P(A_P), .AB_N(AB_N), .AB_P(AB_P), .RA_N(RA_N), .RA_P(RA_P),
    .RAB_N(RAB_N), .RAB_P(RAB_P), .TOP(PHI1), .BOT(PHI1B), .Y_N(Y_N), .Y_P(Y_P), .YB_N(YB_N), .YB_P(YB_P));
endmodule
module gr_crlinv_p2 (input A_N, A_P, AB_N, AB_P, RA_N, RA_P, RAB_N, RAB_P, PHI1, PHI2, PHI1B, PHI2B,
                      output Y_N, Y_P, YB_N, YB_P, inout VDD, VSS);
  gr_crlinv_core c (.A_N(A_N), .A_P(A_P), .AB_N(AB_N), .AB_P(AB_P), .RA_N(RA_N), .RA_P(RA_P),
    .RAB_N(RAB_N), .RAB_P(RAB_P), .TOP(PHI2), .BOT(PHI2B), .Y_N(Y_N), .Y_P(Y_P), .YB_N(YB_N), .YB_P(YB_P));
endmodule
module gr_crlinv_p3 (input A_N, A_P, AB_N, AB_P, RA_N, RA_P, RAB_N, RAB_P, PHI1, PHI2, PHI1B, PHI2B,
                      output Y_N, Y_P, YB_N, YB_P, inout VDD, VSS);
  gr_crlinv_core c (.A_N(A_N), .A_P(A_P), .AB_N(AB_N), .AB_P(AB_P), .RA_N(RA_N), .RA_P(RA_P),
    .RAB_N(RAB_N), .RAB_P(RAB_P), .TOP(PHI1B), .BOT(PHI1), .Y_N(Y_N), .Y_P(Y_P), .YB_N(YB_N), .YB_P(YB_P));
endmodule
module gr_crlinv_p4 (input A_N, A_P, AB_N, AB_P, RA_N, RA_P, RAB_N, RAB_P, PHI1, PHI2, PHI1B, PHI2B,
                      output Y_N, Y_P, YB_N, YB_P, inout VDD, VSS);
  gr_crlinv_core c (.A_N(A_N), .A_P(A_P), .AB_N(AB_N), .AB_P(AB_P), .RA_N(RA_N), .RA_P(RA_P),
    .RAB_N(RAB_N), .RAB_P(RAB_P), .TOP(PHI2B), .BOT(PHI2), .Y_N(Y_N), .Y_P(Y_P), .YB_N(YB_N), .YB_P(YB_P));
endmodule
// Drive x2 (pass gates twice as wide): the same function.
module gr_crlinv2_p1 (input A_N, A_P, AB_N, AB_P, RA_N, RA_P, RAB_N, RAB_P, PHI1, PHI2, PHI1B, PHI2B,
                      output Y_N, Y_P, YB_N, YB_P, inout VDD, VSS);
  gr_crlinv_p1 x1 (.A_N(A_N), .A_P(A_P), .AB_N(AB_N), .AB_P(AB_P), .RA_N(RA_N), .RA_P(RA_P), .RAB_N(RAB_N), .RAB_P(RAB_P),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B), .Y_N(Y_N), .Y_P(Y_P), .YB_N(YB_N), .YB_P(YB_P), .VDD(VDD), .VSS(VSS));
endmodule
module gr_crlinv2_p2 (input A_N, A_P, AB_N, AB_P, RA_N, RA_P, RAB_N, RAB_P, PHI1, PHI2, PHI1B, PHI2B,
                      output Y_N, Y_P, YB_N, YB_P, inout VDD, VSS);
  gr_crlinv_p2 x1 (.A_N(A_N), .A_P(A_P), .AB_N(AB_N), .AB_P(AB_P), .RA_N(RA_N), .RA_P(RA_P), .RAB_N(RAB_N), .RAB_P(RAB_P),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B), .Y_N(Y_N), .Y_P(Y_P), .YB_N(YB_N), .YB_P(YB_P), .VDD(VDD), .VSS(VSS));
endmodule
module gr_crlinv2_p3 (input A_N, A_P, AB_N, AB_P, RA_N, RA_P, RAB_N, RAB_P, PHI1, PHI2, PHI1B, PHI2B,
                      output Y_N, Y_P, YB_N, YB_P, inout VDD, VSS);
  gr_crlinv_p3 x1 (.A_N(A_N), .A_P(A_P), .AB_N(AB_N), .AB_P(AB_P), .RA_N(RA_N), .RA_P(RA_P), .RAB_N(RAB_N), .RAB_P(RAB_P),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B), .Y_N(Y_N), .Y_P(Y_P), .YB_N(YB_N), .YB_P(YB_P), .VDD(VDD), .VSS(VSS));
endmodule
module gr_crlinv2_p4 (input A_N, A_P, AB_N, AB_P, RA_N, RA_P, RAB_N, RAB_P, PHI1, PHI2, PHI1B, PHI2B,
                      output Y_N, Y_P, YB_N, YB_P, inout VDD, VSS);
  gr_crlinv_p4 x1 (.A_N(A_N), .A_P(A_P), .AB_N(AB_N), .AB_P(AB_P), .RA_N(RA_N), .RA_P(RA_P), .RAB_N(RAB_N), .RAB_P(RAB_P),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B), .Y_N(Y_N), .Y_P(Y_P), .YB_N(YB_N), .YB_P(YB_P), .VDD(VDD), .VSS(VSS));
endmodule
