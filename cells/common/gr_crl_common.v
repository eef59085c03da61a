// Behavioural models of the gilt-ramp CRL cells (Younis-Knight charge recovery logic).
// A pass gate "X" conducts when its n wire is 1 and its p wire is 0 (X_N & ~X_P); a SET pass
// gate and its RESET twin are in parallel. An output n wire follows the top rail (phase) through
// a conducting network and otherwise rests at 0 (held there by its clamp); an output p wire
// follows the bottom rail and otherwise rests at 1. Idle inputs (n = 0, p = 1) turn every gate off.
`timescale 1ns/1ps
`ifndef GR_CRL_COMMON
`define GR_CRL_COMMON
module gr_crl_out (input on, input top, input bot, output out_n, output out_p);
  assign out_n = on ? top : 1'b0;
  assign out_p = on ? bot : 1'b1;
endmodule
`endif
