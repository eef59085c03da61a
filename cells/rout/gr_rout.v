// gr_rout_p1: dual-rail-to-static output cell: Q follows A while A's level is valid (A_N high and
// A_P low sets, AB_N high and AB_P low resets) and holds while every wire rests. The window pair
// PHI1/PHI1B only cuts the latch's own supply (no logic effect while the writers stay inside it).
// QB is internal. Hand-written model.
`timescale 1ns/1ps
module gr_rout_p1 (input A_N, A_P, AB_N, AB_P, PHI1, PHI2, PHI1B, PHI2B, output reg Q, inout VDD, VSS);
  initial Q = 1'bx;
  always @* begin
    if (A_N & ~A_P & ~AB_N & AB_P) Q = 1'b1;
    else if (AB_N & ~AB_P & ~A_N & A_P) Q = 1'b0;
  end
endmodule
