// gr_rout: dual-rail-to-static output cell: a set/reset latch, Q follows A when A's level is up
// (A_N sets, AB_N resets) and holds while both n wires rest. Hand-written model.
`timescale 1ns/1ps
module gr_rout (input A_N, AB_N, PHI1, PHI2, PHI1B, PHI2B, output reg Q, output QB, inout VDD, VSS);
  initial Q = 1'bx;
  always @* begin
    if (A_N & ~AB_N) Q = 1'b1;
    else if (AB_N & ~A_N) Q = 1'b0;
  end
  assign QB = ~Q;
endmodule
