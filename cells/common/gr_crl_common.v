// Behavioural models of the gilt-ramp CRL cells (Younis-Knight charge recovery logic), for
// simulating whole pipelines in an event simulator with the four phases as digital clocks.
//
// A pass gate "X" conducts when its n wire is 1 and its p wire is 0 (X_N & ~X_P); a SET pass gate
// and its RESET twin are in parallel ("on" below is the cell's conducting network). Idle inputs
// (n = 0, p = 1) turn every gate off.
//
// One output (its n wire and p wire) of a box, with the box's top rail as a clock:
//   * rising edge of the top rail (SET): the output captures its network (on: n wire 1, p wire 0);
//     otherwise it stays at rest (n wire 0, p wire 1);
//   * falling edge (RESET): the output returns to rest. Its charge returns through the network
//     only if the network still conducts (RESET inputs valid, or the SET inputs still held): an
//     output captured high whose network is off at the falling edge is stranded and goes X, and
//     stays X until a SET drives it again (its network on): a stranded n wire is still high when the
//     next SET leaves it off, so a missing or late reset shows up in the next box's input.
// Outputs change with non-blocking assignments, so every box that sees an edge reads the values
// from before it: at a handover (a box's SET input going idle on the same edge as its RESET input
// or its own rail) the result does not depend on the order of events. An edge at time 0 (from X)
// captures nothing: boxes start at rest, as in the extracted simulation's start-up.
// The bottom rail is the top rail's complement in every legal pipeline: it is a port only.
`timescale 1ns/1ps
`ifndef GR_CRL_COMMON
`define GR_CRL_COMMON
module gr_crl_out (input on, input top, input bot, output reg out_n, output out_p);
  initial out_n = 1'b0;
  assign out_p = ~out_n;
  always @(posedge top)
    if ($realtime > 0)
      out_n <= (top !== 1'b1) ? 1'bx : (on === 1'b1) ? 1'b1 : (on === 1'b0 && out_n === 1'b0) ? 1'b0 : 1'bx;
  always @(negedge top)
    if ($realtime > 0)
      out_n <= (top === 1'b0 && (out_n === 1'b0 || on === 1'b1)) ? 1'b0 : 1'bx;
endmodule
`endif
