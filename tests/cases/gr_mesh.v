// gr_mesh: CRL netlist, four wires a signal (<s>_n, <s>_p, <s>_bn, <s>_bp)
// written from gr_mesh.py by gilt_ramp/netlist.py; do not edit
`default_nettype none
module gr_mesh (
  input  wire PHI1, PHI2, PHI1B, PHI2B,
  input  wire a_n, a_p, a_bn, a_bp,
  input  wire b_n, b_p, b_bn, b_bp,
  input  wire c_n, c_p, c_bn, c_bp,
  input  wire d_n, d_p, d_bn, d_bp,
  output wire a9_n, a9_p, a9_bn, a9_bp,
  output wire b9_n, b9_p, b9_bn, b9_bp,
  output wire c9_n, c9_p, c9_bn, c9_bp,
  output wire d9_n, d9_p, d9_bn, d9_bp,
  output wire p2_n, p2_p, p2_bn, p2_bp,
  output wire q2_n, q2_p, q2_bn, q2_bp,
  output wire p3_n, p3_p, p3_bn, p3_bp,
  output wire q3_n, q3_p, q3_bn, q3_bp,
  output wire p4_n, p4_p, p4_bn, p4_bp,
  output wire q4_n, q4_p, q4_bn, q4_bp,
  output wire p5_n, p5_p, p5_bn, p5_bp,
  output wire q5_n, q5_p, q5_bn, q5_bp,
  output wire p6_n, p6_p, p6_bn, p6_bp,
  output wire q6_n, q6_p, q6_bn, q6_bp,
  output wire p7_n, p7_p, p7_bn, p7_bp,
  output wire q7_n, q7_p, q7_bn, q7_bp,
  output wire p8_n, p8_p, p8_bn, p8_bp,
  output wire q8_n, q8_p, q8_bn, q8_bp,
  output wire p9_n, p9_p, p9_bn, p9_bp,
  output wire q9_n, q9_p, q9_bn, q9_bp,
  output wire t_n, t_p, t_bn, t_bp
);
  wire a1_n, a1_p, a1_bn, a1_bp;
  wire a1_r_n, a1_r_p, a1_r_bn, a1_r_bp;
  wire a2_n, a2_p, a2_bn, a2_bp;
  wire a2_r_n, a2_r_p, a2_r_bn, a2_r_bp;
  wire a3_n, a3_p, a3_bn, a3_bp;
  wire a3_r_n, a3_r_p, a3_r_bn, a3_r_bp;
  wire a4_n, a4_p, a4_bn, a4_bp;
  wire a4_r_n, a4_r_p, a4_r_bn, a4_r_bp;
  wire a5_n, a5_p, a5_bn, a5_bp;
  wire a5_r_n, a5_r_p, a5_r_bn, a5_r_bp;
  wire a6_n, a6_p, a6_bn, a6_bp;
  wire a6_r_n, a6_r_p, a6_r_bn, a6_r_bp;
  wire a7_n, a7_p, a7_bn, a7_bp;
  wire a7_r_n, a7_r_p, a7_r_bn, a7_r_bp;
  wire a8_n, a8_p, a8_bn, a8_bp;
  wire a8_r_n, a8_r_p, a8_r_bn, a8_r_bp;
  wire a9_r_n, a9_r_p, a9_r_bn, a9_r_bp;
  wire a9_r_z_n, a9_r_z_p, a9_r_z_bn, a9_r_z_bp;
  wire b1_n, b1_p, b1_bn, b1_bp;
  wire b1_r_n, b1_r_p, b1_r_bn, b1_r_bp;
  wire b2_n, b2_p, b2_bn, b2_bp;
  wire b2_r_n, b2_r_p, b2_r_bn, b2_r_bp;
  wire b3_n, b3_p, b3_bn, b3_bp;
  wire b3_r_n, b3_r_p, b3_r_bn, b3_r_bp;
  wire b4_n, b4_p, b4_bn, b4_bp;
  wire b4_r_n, b4_r_p, b4_r_bn, b4_r_bp;
  wire b5_n, b5_p, b5_bn, b5_bp;
  wire b5_r_n, b5_r_p, b5_r_bn, b5_r_bp;
  wire b6_n, b6_p, b6_bn, b6_bp;
  wire b6_r_n, b6_r_p, b6_r_bn, b6_r_bp;
  wire b7_n, b7_p, b7_bn, b7_bp;
  wire b7_r_n, b7_r_p, b7_r_bn, b7_r_bp;
  wire b8_n, b8_p, b8_bn, b8_bp;
  wire b8_r_n, b8_r_p, b8_r_bn, b8_r_bp;
  wire b9_r_n, b9_r_p, b9_r_bn, b9_r_bp;
  wire b9_r_z_n, b9_r_z_p, b9_r_z_bn, b9_r_z_bp;
  wire c1_n, c1_p, c1_bn, c1_bp;
  wire c1_r_n, c1_r_p, c1_r_bn, c1_r_bp;
  wire c2_n, c2_p, c2_bn, c2_bp;
  wire c2_r_n, c2_r_p, c2_r_bn, c2_r_bp;
  wire c3_n, c3_p, c3_bn, c3_bp;
  wire c3_r_n, c3_r_p, c3_r_bn, c3_r_bp;
  wire c4_n, c4_p, c4_bn, c4_bp;
  wire c4_r_n, c4_r_p, c4_r_bn, c4_r_bp;
  wire c5_n, c5_p, c5_bn, c5_bp;
  wire c5_r_n, c5_r_p, c5_r_bn, c5_r_bp;
  wire c6_n, c6_p, c6_bn, c6_bp;
  wire c6_r_n, c6_r_p, c6_r_bn, c6_r_bp;
  wire c7_n, c7_p, c7_bn, c7_bp;
  wire c7_r_n, c7_r_p, c7_r_bn, c7_r_bp;
  wire c8_n, c8_p, c8_bn, c8_bp;
  wire c8_r_n, c8_r_p, c8_r_bn, c8_r_bp;
  wire c9_r_n, c9_r_p, c9_r_bn, c9_r_bp;
  wire c9_r_z_n, c9_r_z_p, c9_r_z_bn, c9_r_z_bp;
  wire d1_n, d1_p, d1_bn, d1_bp;
  wire d1_r_n, d1_r_p, d1_r_bn, d1_r_bp;
  wire d2_n, d2_p, d2_bn, d2_bp;
  wire d2_r_n, d2_r_p, d2_r_bn, d2_r_bp;
  wire d3_n, d3_p, d3_bn, d3_bp;
  wire d3_r_n, d3_r_p, d3_r_bn, d3_r_bp;
  wire d4_n, d4_p, d4_bn, d4_bp;
  wire d4_r_n, d4_r_p, d4_r_bn, d4_r_bp;
  wire d5_n, d5_p, d5_bn, d5_bp;
  wire d5_r_n, d5_r_p, d5_r_bn, d5_r_bp;
  wire d6_n, d6_p, d6_bn, d6_bp;
  wire d6_r_n, d6_r_p, d6_r_bn, d6_r_bp;
  wire d7_n, d7_p, d7_bn, d7_bp;
  wire d7_r_n, d7_r_p, d7_r_bn, d7_r_bp;
  wire d8_n, d8_p, d8_bn, d8_bp;
  wire d8_r_n, d8_r_p, d8_r_bn, d8_r_bp;
  wire d9_r_n, d9_r_p, d9_r_bn, d9_r_bp;
  wire d9_r_z_n, d9_r_z_p, d9_r_z_bn, d9_r_z_bp;
  wire p1_n, p1_p, p1_bn, p1_bp;
  wire p1_f_n, p1_f_p, p1_f_bn, p1_f_bp;
  wire p1_f_r_n, p1_f_r_p, p1_f_r_bn, p1_f_r_bp;
  wire p1_f_r_z_n, p1_f_r_z_p, p1_f_r_z_bn, p1_f_r_z_bp;
  wire p2_f_n, p2_f_p, p2_f_bn, p2_f_bp;
  wire p2_f_r_n, p2_f_r_p, p2_f_r_bn, p2_f_r_bp;
  wire p2_f_r_z_n, p2_f_r_z_p, p2_f_r_z_bn, p2_f_r_z_bp;
  wire q1_n, q1_p, q1_bn, q1_bp;
  wire q1_f_n, q1_f_p, q1_f_bn, q1_f_bp;
  wire q1_f_r_n, q1_f_r_p, q1_f_r_bn, q1_f_r_bp;
  wire q1_f_r_z_n, q1_f_r_z_p, q1_f_r_z_bn, q1_f_r_z_bp;
  wire q3_f_n, q3_f_p, q3_f_bn, q3_f_bp;
  wire q3_f_r_n, q3_f_r_p, q3_f_r_bn, q3_f_r_bp;
  wire q3_f_r_z_n, q3_f_r_z_p, q3_f_r_z_bn, q3_f_r_z_bp;
  wire r_n, r_p, r_bn, r_bp;
  wire r_f_n, r_f_p, r_f_bn, r_f_bp;
  wire r_f_r_n, r_f_r_p, r_f_r_bn, r_f_r_bp;
  wire r_f_r_z_n, r_f_r_z_p, r_f_r_z_bn, r_f_r_z_bp;
  wire s_n, s_p, s_bn, s_bp;
  wire s_f_n, s_f_p, s_f_bn, s_f_bp;
  wire s_f_r_n, s_f_r_p, s_f_r_bn, s_f_r_bp;
  wire s_f_r_z_n, s_f_r_z_p, s_f_r_z_bn, s_f_r_z_bp;
  // stage 1 forward: a1 = buf(a), reset by a1_r
  gr_crlbuf_p1 u_a1 (
    .A_N(a_n), .A_P(a_p), .AB_N(a_bn), .AB_P(a_bp),
    .RA_N(a1_r_n), .RA_P(a1_r_p), .RAB_N(a1_r_bn), .RAB_P(a1_r_bp),
    .Y_N(a1_n), .Y_P(a1_p), .YB_N(a1_bn), .YB_P(a1_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 2 inverse: a1_r = buf(a1), reset by a2_r
  gr_crlbuf_p2 u_a1_r (
    .A_N(a1_n), .A_P(a1_p), .AB_N(a1_bn), .AB_P(a1_bp),
    .RA_N(a2_r_n), .RA_P(a2_r_p), .RAB_N(a2_r_bn), .RAB_P(a2_r_bp),
    .Y_N(a1_r_n), .Y_P(a1_r_p), .YB_N(a1_r_bn), .YB_P(a1_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 1 forward: b1 = inv(b), reset by b1_r
  gr_crlinv_p1 u_b1 (
    .A_N(b_n), .A_P(b_p), .AB_N(b_bn), .AB_P(b_bp),
    .RA_N(b1_r_n), .RA_P(b1_r_p), .RAB_N(b1_r_bn), .RAB_P(b1_r_bp),
    .Y_N(b1_n), .Y_P(b1_p), .YB_N(b1_bn), .YB_P(b1_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 2 inverse: b1_r = inv(b1), reset by b2_r
  gr_crlinv_p2 u_b1_r (
    .A_N(b1_n), .A_P(b1_p), .AB_N(b1_bn), .AB_P(b1_bp),
    .RA_N(b2_r_n), .RA_P(b2_r_p), .RAB_N(b2_r_bn), .RAB_P(b2_r_bp),
    .Y_N(b1_r_n), .Y_P(b1_r_p), .YB_N(b1_r_bn), .YB_P(b1_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 1 forward: c1 = inv(c), reset by c1_r
  gr_crlinv_p1 u_c1 (
    .A_N(c_n), .A_P(c_p), .AB_N(c_bn), .AB_P(c_bp),
    .RA_N(c1_r_n), .RA_P(c1_r_p), .RAB_N(c1_r_bn), .RAB_P(c1_r_bp),
    .Y_N(c1_n), .Y_P(c1_p), .YB_N(c1_bn), .YB_P(c1_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 2 inverse: c1_r = inv(c1), reset by c2_r
  gr_crlinv_p2 u_c1_r (
    .A_N(c1_n), .A_P(c1_p), .AB_N(c1_bn), .AB_P(c1_bp),
    .RA_N(c2_r_n), .RA_P(c2_r_p), .RAB_N(c2_r_bn), .RAB_P(c2_r_bp),
    .Y_N(c1_r_n), .Y_P(c1_r_p), .YB_N(c1_r_bn), .YB_P(c1_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 1 forward: d1 = buf(d), reset by d1_r
  gr_crlbuf_p1 u_d1 (
    .A_N(d_n), .A_P(d_p), .AB_N(d_bn), .AB_P(d_bp),
    .RA_N(d1_r_n), .RA_P(d1_r_p), .RAB_N(d1_r_bn), .RAB_P(d1_r_bp),
    .Y_N(d1_n), .Y_P(d1_p), .YB_N(d1_bn), .YB_P(d1_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 2 inverse: d1_r = buf(d1), reset by d2_r
  gr_crlbuf_p2 u_d1_r (
    .A_N(d1_n), .A_P(d1_p), .AB_N(d1_bn), .AB_P(d1_bp),
    .RA_N(d2_r_n), .RA_P(d2_r_p), .RAB_N(d2_r_bn), .RAB_P(d2_r_bp),
    .Y_N(d1_r_n), .Y_P(d1_r_p), .YB_N(d1_r_bn), .YB_P(d1_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 2 forward: a2 = buf(a1), reset by a2_r
  gr_crlbuf_p2 u_a2 (
    .A_N(a1_n), .A_P(a1_p), .AB_N(a1_bn), .AB_P(a1_bp),
    .RA_N(a2_r_n), .RA_P(a2_r_p), .RAB_N(a2_r_bn), .RAB_P(a2_r_bp),
    .Y_N(a2_n), .Y_P(a2_p), .YB_N(a2_bn), .YB_P(a2_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 3 inverse: a2_r = buf(a2), reset by a3_r
  gr_crlbuf_p3 u_a2_r (
    .A_N(a2_n), .A_P(a2_p), .AB_N(a2_bn), .AB_P(a2_bp),
    .RA_N(a3_r_n), .RA_P(a3_r_p), .RAB_N(a3_r_bn), .RAB_P(a3_r_bp),
    .Y_N(a2_r_n), .Y_P(a2_r_p), .YB_N(a2_r_bn), .YB_P(a2_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 2 forward: b2 = inv(b1), reset by b2_r
  gr_crlinv_p2 u_b2 (
    .A_N(b1_n), .A_P(b1_p), .AB_N(b1_bn), .AB_P(b1_bp),
    .RA_N(b2_r_n), .RA_P(b2_r_p), .RAB_N(b2_r_bn), .RAB_P(b2_r_bp),
    .Y_N(b2_n), .Y_P(b2_p), .YB_N(b2_bn), .YB_P(b2_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 3 inverse: b2_r = inv(b2), reset by b3_r
  gr_crlinv_p3 u_b2_r (
    .A_N(b2_n), .A_P(b2_p), .AB_N(b2_bn), .AB_P(b2_bp),
    .RA_N(b3_r_n), .RA_P(b3_r_p), .RAB_N(b3_r_bn), .RAB_P(b3_r_bp),
    .Y_N(b2_r_n), .Y_P(b2_r_p), .YB_N(b2_r_bn), .YB_P(b2_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 2 forward: c2 = inv(c1), reset by c2_r
  gr_crlinv_p2 u_c2 (
    .A_N(c1_n), .A_P(c1_p), .AB_N(c1_bn), .AB_P(c1_bp),
    .RA_N(c2_r_n), .RA_P(c2_r_p), .RAB_N(c2_r_bn), .RAB_P(c2_r_bp),
    .Y_N(c2_n), .Y_P(c2_p), .YB_N(c2_bn), .YB_P(c2_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 3 inverse: c2_r = inv(c2), reset by c3_r
  gr_crlinv_p3 u_c2_r (
    .A_N(c2_n), .A_P(c2_p), .AB_N(c2_bn), .AB_P(c2_bp),
    .RA_N(c3_r_n), .RA_P(c3_r_p), .RAB_N(c3_r_bn), .RAB_P(c3_r_bp),
    .Y_N(c2_r_n), .Y_P(c2_r_p), .YB_N(c2_r_bn), .YB_P(c2_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 2 forward: d2 = buf(d1), reset by d2_r
  gr_crlbuf_p2 u_d2 (
    .A_N(d1_n), .A_P(d1_p), .AB_N(d1_bn), .AB_P(d1_bp),
    .RA_N(d2_r_n), .RA_P(d2_r_p), .RAB_N(d2_r_bn), .RAB_P(d2_r_bp),
    .Y_N(d2_n), .Y_P(d2_p), .YB_N(d2_bn), .YB_P(d2_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 3 inverse: d2_r = buf(d2), reset by d3_r
  gr_crlbuf_p3 u_d2_r (
    .A_N(d2_n), .A_P(d2_p), .AB_N(d2_bn), .AB_P(d2_bp),
    .RA_N(d3_r_n), .RA_P(d3_r_p), .RAB_N(d3_r_bn), .RAB_P(d3_r_bp),
    .Y_N(d2_r_n), .Y_P(d2_r_p), .YB_N(d2_r_bn), .YB_P(d2_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 3 forward: a3 = buf(a2), reset by a3_r
  gr_crlbuf_p3 u_a3 (
    .A_N(a2_n), .A_P(a2_p), .AB_N(a2_bn), .AB_P(a2_bp),
    .RA_N(a3_r_n), .RA_P(a3_r_p), .RAB_N(a3_r_bn), .RAB_P(a3_r_bp),
    .Y_N(a3_n), .Y_P(a3_p), .YB_N(a3_bn), .YB_P(a3_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 4 inverse: a3_r = buf(a3), reset by a4_r
  gr_crlbuf_p4 u_a3_r (
    .A_N(a3_n), .A_P(a3_p), .AB_N(a3_bn), .AB_P(a3_bp),
    .RA_N(a4_r_n), .RA_P(a4_r_p), .RAB_N(a4_r_bn), .RAB_P(a4_r_bp),
    .Y_N(a3_r_n), .Y_P(a3_r_p), .YB_N(a3_r_bn), .YB_P(a3_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 3 forward: b3 = inv(b2), reset by b3_r
  gr_crlinv_p3 u_b3 (
    .A_N(b2_n), .A_P(b2_p), .AB_N(b2_bn), .AB_P(b2_bp),
    .RA_N(b3_r_n), .RA_P(b3_r_p), .RAB_N(b3_r_bn), .RAB_P(b3_r_bp),
    .Y_N(b3_n), .Y_P(b3_p), .YB_N(b3_bn), .YB_P(b3_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 4 inverse: b3_r = inv(b3), reset by b4_r
  gr_crlinv_p4 u_b3_r (
    .A_N(b3_n), .A_P(b3_p), .AB_N(b3_bn), .AB_P(b3_bp),
    .RA_N(b4_r_n), .RA_P(b4_r_p), .RAB_N(b4_r_bn), .RAB_P(b4_r_bp),
    .Y_N(b3_r_n), .Y_P(b3_r_p), .YB_N(b3_r_bn), .YB_P(b3_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 3 forward: c3 = inv(c2), reset by c3_r
  gr_crlinv_p3 u_c3 (
    .A_N(c2_n), .A_P(c2_p), .AB_N(c2_bn), .AB_P(c2_bp),
    .RA_N(c3_r_n), .RA_P(c3_r_p), .RAB_N(c3_r_bn), .RAB_P(c3_r_bp),
    .Y_N(c3_n), .Y_P(c3_p), .YB_N(c3_bn), .YB_P(c3_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 4 inverse: c3_r = inv(c3), reset by c4_r
  gr_crlinv_p4 u_c3_r (
    .A_N(c3_n), .A_P(c3_p), .AB_N(c3_bn), .AB_P(c3_bp),
    .RA_N(c4_r_n), .RA_P(c4_r_p), .RAB_N(c4_r_bn), .RAB_P(c4_r_bp),
    .Y_N(c3_r_n), .Y_P(c3_r_p), .YB_N(c3_r_bn), .YB_P(c3_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 3 forward: d3 = buf(d2), reset by d3_r
  gr_crlbuf_p3 u_d3 (
    .A_N(d2_n), .A_P(d2_p), .AB_N(d2_bn), .AB_P(d2_bp),
    .RA_N(d3_r_n), .RA_P(d3_r_p), .RAB_N(d3_r_bn), .RAB_P(d3_r_bp),
    .Y_N(d3_n), .Y_P(d3_p), .YB_N(d3_bn), .YB_P(d3_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 4 inverse: d3_r = buf(d3), reset by d4_r
  gr_crlbuf_p4 u_d3_r (
    .A_N(d3_n), .A_P(d3_p), .AB_N(d3_bn), .AB_P(d3_bp),
    .RA_N(d4_r_n), .RA_P(d4_r_p), .RAB_N(d4_r_bn), .RAB_P(d4_r_bp),
    .Y_N(d3_r_n), .Y_P(d3_r_p), .YB_N(d3_r_bn), .YB_P(d3_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 4 forward: a4 = buf(a3), reset by a4_r
  gr_crlbuf_p4 u_a4 (
    .A_N(a3_n), .A_P(a3_p), .AB_N(a3_bn), .AB_P(a3_bp),
    .RA_N(a4_r_n), .RA_P(a4_r_p), .RAB_N(a4_r_bn), .RAB_P(a4_r_bp),
    .Y_N(a4_n), .Y_P(a4_p), .YB_N(a4_bn), .YB_P(a4_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 5 inverse: a4_r = buf(a4), reset by a5_r
  gr_crlbuf_p1 u_a4_r (
    .A_N(a4_n), .A_P(a4_p), .AB_N(a4_bn), .AB_P(a4_bp),
    .RA_N(a5_r_n), .RA_P(a5_r_p), .RAB_N(a5_r_bn), .RAB_P(a5_r_bp),
    .Y_N(a4_r_n), .Y_P(a4_r_p), .YB_N(a4_r_bn), .YB_P(a4_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 4 forward: b4 = inv(b3), reset by b4_r
  gr_crlinv_p4 u_b4 (
    .A_N(b3_n), .A_P(b3_p), .AB_N(b3_bn), .AB_P(b3_bp),
    .RA_N(b4_r_n), .RA_P(b4_r_p), .RAB_N(b4_r_bn), .RAB_P(b4_r_bp),
    .Y_N(b4_n), .Y_P(b4_p), .YB_N(b4_bn), .YB_P(b4_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 5 inverse: b4_r = inv(b4), reset by b5_r
  gr_crlinv_p1 u_b4_r (
    .A_N(b4_n), .A_P(b4_p), .AB_N(b4_bn), .AB_P(b4_bp),
    .RA_N(b5_r_n), .RA_P(b5_r_p), .RAB_N(b5_r_bn), .RAB_P(b5_r_bp),
    .Y_N(b4_r_n), .Y_P(b4_r_p), .YB_N(b4_r_bn), .YB_P(b4_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 4 forward: c4 = inv(c3), reset by c4_r
  gr_crlinv_p4 u_c4 (
    .A_N(c3_n), .A_P(c3_p), .AB_N(c3_bn), .AB_P(c3_bp),
    .RA_N(c4_r_n), .RA_P(c4_r_p), .RAB_N(c4_r_bn), .RAB_P(c4_r_bp),
    .Y_N(c4_n), .Y_P(c4_p), .YB_N(c4_bn), .YB_P(c4_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 5 inverse: c4_r = inv(c4), reset by c5_r
  gr_crlinv_p1 u_c4_r (
    .A_N(c4_n), .A_P(c4_p), .AB_N(c4_bn), .AB_P(c4_bp),
    .RA_N(c5_r_n), .RA_P(c5_r_p), .RAB_N(c5_r_bn), .RAB_P(c5_r_bp),
    .Y_N(c4_r_n), .Y_P(c4_r_p), .YB_N(c4_r_bn), .YB_P(c4_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 4 forward: d4 = buf(d3), reset by d4_r
  gr_crlbuf_p4 u_d4 (
    .A_N(d3_n), .A_P(d3_p), .AB_N(d3_bn), .AB_P(d3_bp),
    .RA_N(d4_r_n), .RA_P(d4_r_p), .RAB_N(d4_r_bn), .RAB_P(d4_r_bp),
    .Y_N(d4_n), .Y_P(d4_p), .YB_N(d4_bn), .YB_P(d4_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 5 inverse: d4_r = buf(d4), reset by d5_r
  gr_crlbuf_p1 u_d4_r (
    .A_N(d4_n), .A_P(d4_p), .AB_N(d4_bn), .AB_P(d4_bp),
    .RA_N(d5_r_n), .RA_P(d5_r_p), .RAB_N(d5_r_bn), .RAB_P(d5_r_bp),
    .Y_N(d4_r_n), .Y_P(d4_r_p), .YB_N(d4_r_bn), .YB_P(d4_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 5 forward: a5 = buf(a4), reset by a5_r
  gr_crlbuf_p1 u_a5 (
    .A_N(a4_n), .A_P(a4_p), .AB_N(a4_bn), .AB_P(a4_bp),
    .RA_N(a5_r_n), .RA_P(a5_r_p), .RAB_N(a5_r_bn), .RAB_P(a5_r_bp),
    .Y_N(a5_n), .Y_P(a5_p), .YB_N(a5_bn), .YB_P(a5_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 6 inverse: a5_r = buf(a5), reset by a6_r
  gr_crlbuf_p2 u_a5_r (
    .A_N(a5_n), .A_P(a5_p), .AB_N(a5_bn), .AB_P(a5_bp),
    .RA_N(a6_r_n), .RA_P(a6_r_p), .RAB_N(a6_r_bn), .RAB_P(a6_r_bp),
    .Y_N(a5_r_n), .Y_P(a5_r_p), .YB_N(a5_r_bn), .YB_P(a5_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 5 forward: b5 = inv(b4), reset by b5_r
  gr_crlinv_p1 u_b5 (
    .A_N(b4_n), .A_P(b4_p), .AB_N(b4_bn), .AB_P(b4_bp),
    .RA_N(b5_r_n), .RA_P(b5_r_p), .RAB_N(b5_r_bn), .RAB_P(b5_r_bp),
    .Y_N(b5_n), .Y_P(b5_p), .YB_N(b5_bn), .YB_P(b5_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 6 inverse: b5_r = inv(b5), reset by b6_r
  gr_crlinv_p2 u_b5_r (
    .A_N(b5_n), .A_P(b5_p), .AB_N(b5_bn), .AB_P(b5_bp),
    .RA_N(b6_r_n), .RA_P(b6_r_p), .RAB_N(b6_r_bn), .RAB_P(b6_r_bp),
    .Y_N(b5_r_n), .Y_P(b5_r_p), .YB_N(b5_r_bn), .YB_P(b5_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 5 forward: c5 = inv(c4), reset by c5_r
  gr_crlinv_p1 u_c5 (
    .A_N(c4_n), .A_P(c4_p), .AB_N(c4_bn), .AB_P(c4_bp),
    .RA_N(c5_r_n), .RA_P(c5_r_p), .RAB_N(c5_r_bn), .RAB_P(c5_r_bp),
    .Y_N(c5_n), .Y_P(c5_p), .YB_N(c5_bn), .YB_P(c5_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 6 inverse: c5_r = inv(c5), reset by c6_r
  gr_crlinv_p2 u_c5_r (
    .A_N(c5_n), .A_P(c5_p), .AB_N(c5_bn), .AB_P(c5_bp),
    .RA_N(c6_r_n), .RA_P(c6_r_p), .RAB_N(c6_r_bn), .RAB_P(c6_r_bp),
    .Y_N(c5_r_n), .Y_P(c5_r_p), .YB_N(c5_r_bn), .YB_P(c5_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 5 forward: d5 = buf(d4), reset by d5_r
  gr_crlbuf_p1 u_d5 (
    .A_N(d4_n), .A_P(d4_p), .AB_N(d4_bn), .AB_P(d4_bp),
    .RA_N(d5_r_n), .RA_P(d5_r_p), .RAB_N(d5_r_bn), .RAB_P(d5_r_bp),
    .Y_N(d5_n), .Y_P(d5_p), .YB_N(d5_bn), .YB_P(d5_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 6 inverse: d5_r = buf(d5), reset by d6_r
  gr_crlbuf_p2 u_d5_r (
    .A_N(d5_n), .A_P(d5_p), .AB_N(d5_bn), .AB_P(d5_bp),
    .RA_N(d6_r_n), .RA_P(d6_r_p), .RAB_N(d6_r_bn), .RAB_P(d6_r_bp),
    .Y_N(d5_r_n), .Y_P(d5_r_p), .YB_N(d5_r_bn), .YB_P(d5_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 6 forward: a6 = buf(a5), reset by a6_r
  gr_crlbuf_p2 u_a6 (
    .A_N(a5_n), .A_P(a5_p), .AB_N(a5_bn), .AB_P(a5_bp),
    .RA_N(a6_r_n), .RA_P(a6_r_p), .RAB_N(a6_r_bn), .RAB_P(a6_r_bp),
    .Y_N(a6_n), .Y_P(a6_p), .YB_N(a6_bn), .YB_P(a6_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 7 inverse: a6_r = buf(a6), reset by a7_r
  gr_crlbuf_p3 u_a6_r (
    .A_N(a6_n), .A_P(a6_p), .AB_N(a6_bn), .AB_P(a6_bp),
    .RA_N(a7_r_n), .RA_P(a7_r_p), .RAB_N(a7_r_bn), .RAB_P(a7_r_bp),
    .Y_N(a6_r_n), .Y_P(a6_r_p), .YB_N(a6_r_bn), .YB_P(a6_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 6 forward: b6 = inv(b5), reset by b6_r
  gr_crlinv_p2 u_b6 (
    .A_N(b5_n), .A_P(b5_p), .AB_N(b5_bn), .AB_P(b5_bp),
    .RA_N(b6_r_n), .RA_P(b6_r_p), .RAB_N(b6_r_bn), .RAB_P(b6_r_bp),
    .Y_N(b6_n), .Y_P(b6_p), .YB_N(b6_bn), .YB_P(b6_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 7 inverse: b6_r = inv(b6), reset by b7_r
  gr_crlinv_p3 u_b6_r (
    .A_N(b6_n), .A_P(b6_p), .AB_N(b6_bn), .AB_P(b6_bp),
    .RA_N(b7_r_n), .RA_P(b7_r_p), .RAB_N(b7_r_bn), .RAB_P(b7_r_bp),
    .Y_N(b6_r_n), .Y_P(b6_r_p), .YB_N(b6_r_bn), .YB_P(b6_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 6 forward: c6 = inv(c5), reset by c6_r
  gr_crlinv_p2 u_c6 (
    .A_N(c5_n), .A_P(c5_p), .AB_N(c5_bn), .AB_P(c5_bp),
    .RA_N(c6_r_n), .RA_P(c6_r_p), .RAB_N(c6_r_bn), .RAB_P(c6_r_bp),
    .Y_N(c6_n), .Y_P(c6_p), .YB_N(c6_bn), .YB_P(c6_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 7 inverse: c6_r = inv(c6), reset by c7_r
  gr_crlinv_p3 u_c6_r (
    .A_N(c6_n), .A_P(c6_p), .AB_N(c6_bn), .AB_P(c6_bp),
    .RA_N(c7_r_n), .RA_P(c7_r_p), .RAB_N(c7_r_bn), .RAB_P(c7_r_bp),
    .Y_N(c6_r_n), .Y_P(c6_r_p), .YB_N(c6_r_bn), .YB_P(c6_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 6 forward: d6 = buf(d5), reset by d6_r
  gr_crlbuf_p2 u_d6 (
    .A_N(d5_n), .A_P(d5_p), .AB_N(d5_bn), .AB_P(d5_bp),
    .RA_N(d6_r_n), .RA_P(d6_r_p), .RAB_N(d6_r_bn), .RAB_P(d6_r_bp),
    .Y_N(d6_n), .Y_P(d6_p), .YB_N(d6_bn), .YB_P(d6_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 7 inverse: d6_r = buf(d6), reset by d7_r
  gr_crlbuf_p3 u_d6_r (
    .A_N(d6_n), .A_P(d6_p), .AB_N(d6_bn), .AB_P(d6_bp),
    .RA_N(d7_r_n), .RA_P(d7_r_p), .RAB_N(d7_r_bn), .RAB_P(d7_r_bp),
    .Y_N(d6_r_n), .Y_P(d6_r_p), .YB_N(d6_r_bn), .YB_P(d6_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 7 forward: a7 = buf(a6), reset by a7_r
  gr_crlbuf_p3 u_a7 (
    .A_N(a6_n), .A_P(a6_p), .AB_N(a6_bn), .AB_P(a6_bp),
    .RA_N(a7_r_n), .RA_P(a7_r_p), .RAB_N(a7_r_bn), .RAB_P(a7_r_bp),
    .Y_N(a7_n), .Y_P(a7_p), .YB_N(a7_bn), .YB_P(a7_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 8 inverse: a7_r = buf(a7), reset by a8_r
  gr_crlbuf_p4 u_a7_r (
    .A_N(a7_n), .A_P(a7_p), .AB_N(a7_bn), .AB_P(a7_bp),
    .RA_N(a8_r_n), .RA_P(a8_r_p), .RAB_N(a8_r_bn), .RAB_P(a8_r_bp),
    .Y_N(a7_r_n), .Y_P(a7_r_p), .YB_N(a7_r_bn), .YB_P(a7_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 7 forward: b7 = inv(b6), reset by b7_r
  gr_crlinv_p3 u_b7 (
    .A_N(b6_n), .A_P(b6_p), .AB_N(b6_bn), .AB_P(b6_bp),
    .RA_N(b7_r_n), .RA_P(b7_r_p), .RAB_N(b7_r_bn), .RAB_P(b7_r_bp),
    .Y_N(b7_n), .Y_P(b7_p), .YB_N(b7_bn), .YB_P(b7_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 8 inverse: b7_r = inv(b7), reset by b8_r
  gr_crlinv_p4 u_b7_r (
    .A_N(b7_n), .A_P(b7_p), .AB_N(b7_bn), .AB_P(b7_bp),
    .RA_N(b8_r_n), .RA_P(b8_r_p), .RAB_N(b8_r_bn), .RAB_P(b8_r_bp),
    .Y_N(b7_r_n), .Y_P(b7_r_p), .YB_N(b7_r_bn), .YB_P(b7_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 7 forward: c7 = inv(c6), reset by c7_r
  gr_crlinv_p3 u_c7 (
    .A_N(c6_n), .A_P(c6_p), .AB_N(c6_bn), .AB_P(c6_bp),
    .RA_N(c7_r_n), .RA_P(c7_r_p), .RAB_N(c7_r_bn), .RAB_P(c7_r_bp),
    .Y_N(c7_n), .Y_P(c7_p), .YB_N(c7_bn), .YB_P(c7_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 8 inverse: c7_r = inv(c7), reset by c8_r
  gr_crlinv_p4 u_c7_r (
    .A_N(c7_n), .A_P(c7_p), .AB_N(c7_bn), .AB_P(c7_bp),
    .RA_N(c8_r_n), .RA_P(c8_r_p), .RAB_N(c8_r_bn), .RAB_P(c8_r_bp),
    .Y_N(c7_r_n), .Y_P(c7_r_p), .YB_N(c7_r_bn), .YB_P(c7_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 7 forward: d7 = buf(d6), reset by d7_r
  gr_crlbuf_p3 u_d7 (
    .A_N(d6_n), .A_P(d6_p), .AB_N(d6_bn), .AB_P(d6_bp),
    .RA_N(d7_r_n), .RA_P(d7_r_p), .RAB_N(d7_r_bn), .RAB_P(d7_r_bp),
    .Y_N(d7_n), .Y_P(d7_p), .YB_N(d7_bn), .YB_P(d7_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 8 inverse: d7_r = buf(d7), reset by d8_r
  gr_crlbuf_p4 u_d7_r (
    .A_N(d7_n), .A_P(d7_p), .AB_N(d7_bn), .AB_P(d7_bp),
    .RA_N(d8_r_n), .RA_P(d8_r_p), .RAB_N(d8_r_bn), .RAB_P(d8_r_bp),
    .Y_N(d7_r_n), .Y_P(d7_r_p), .YB_N(d7_r_bn), .YB_P(d7_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 8 forward: a8 = buf(a7), reset by a8_r
  gr_crlbuf_p4 u_a8 (
    .A_N(a7_n), .A_P(a7_p), .AB_N(a7_bn), .AB_P(a7_bp),
    .RA_N(a8_r_n), .RA_P(a8_r_p), .RAB_N(a8_r_bn), .RAB_P(a8_r_bp),
    .Y_N(a8_n), .Y_P(a8_p), .YB_N(a8_bn), .YB_P(a8_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 9 inverse: a8_r = buf(a8), reset by a9_r
  gr_crlbuf_p1 u_a8_r (
    .A_N(a8_n), .A_P(a8_p), .AB_N(a8_bn), .AB_P(a8_bp),
    .RA_N(a9_r_n), .RA_P(a9_r_p), .RAB_N(a9_r_bn), .RAB_P(a9_r_bp),
    .Y_N(a8_r_n), .Y_P(a8_r_p), .YB_N(a8_r_bn), .YB_P(a8_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 8 forward: b8 = inv(b7), reset by b8_r
  gr_crlinv_p4 u_b8 (
    .A_N(b7_n), .A_P(b7_p), .AB_N(b7_bn), .AB_P(b7_bp),
    .RA_N(b8_r_n), .RA_P(b8_r_p), .RAB_N(b8_r_bn), .RAB_P(b8_r_bp),
    .Y_N(b8_n), .Y_P(b8_p), .YB_N(b8_bn), .YB_P(b8_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 9 inverse: b8_r = inv(b8), reset by b9_r
  gr_crlinv_p1 u_b8_r (
    .A_N(b8_n), .A_P(b8_p), .AB_N(b8_bn), .AB_P(b8_bp),
    .RA_N(b9_r_n), .RA_P(b9_r_p), .RAB_N(b9_r_bn), .RAB_P(b9_r_bp),
    .Y_N(b8_r_n), .Y_P(b8_r_p), .YB_N(b8_r_bn), .YB_P(b8_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 8 forward: c8 = inv(c7), reset by c8_r
  gr_crlinv_p4 u_c8 (
    .A_N(c7_n), .A_P(c7_p), .AB_N(c7_bn), .AB_P(c7_bp),
    .RA_N(c8_r_n), .RA_P(c8_r_p), .RAB_N(c8_r_bn), .RAB_P(c8_r_bp),
    .Y_N(c8_n), .Y_P(c8_p), .YB_N(c8_bn), .YB_P(c8_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 9 inverse: c8_r = inv(c8), reset by c9_r
  gr_crlinv_p1 u_c8_r (
    .A_N(c8_n), .A_P(c8_p), .AB_N(c8_bn), .AB_P(c8_bp),
    .RA_N(c9_r_n), .RA_P(c9_r_p), .RAB_N(c9_r_bn), .RAB_P(c9_r_bp),
    .Y_N(c8_r_n), .Y_P(c8_r_p), .YB_N(c8_r_bn), .YB_P(c8_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 8 forward: d8 = buf(d7), reset by d8_r
  gr_crlbuf_p4 u_d8 (
    .A_N(d7_n), .A_P(d7_p), .AB_N(d7_bn), .AB_P(d7_bp),
    .RA_N(d8_r_n), .RA_P(d8_r_p), .RAB_N(d8_r_bn), .RAB_P(d8_r_bp),
    .Y_N(d8_n), .Y_P(d8_p), .YB_N(d8_bn), .YB_P(d8_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 9 inverse: d8_r = buf(d8), reset by d9_r
  gr_crlbuf_p1 u_d8_r (
    .A_N(d8_n), .A_P(d8_p), .AB_N(d8_bn), .AB_P(d8_bp),
    .RA_N(d9_r_n), .RA_P(d9_r_p), .RAB_N(d9_r_bn), .RAB_P(d9_r_bp),
    .Y_N(d8_r_n), .Y_P(d8_r_p), .YB_N(d8_r_bn), .YB_P(d8_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 9 forward: a9 = buf(a8), reset by a9_r
  gr_crlbuf_p1 u_a9 (
    .A_N(a8_n), .A_P(a8_p), .AB_N(a8_bn), .AB_P(a8_bp),
    .RA_N(a9_r_n), .RA_P(a9_r_p), .RAB_N(a9_r_bn), .RAB_P(a9_r_bp),
    .Y_N(a9_n), .Y_P(a9_p), .YB_N(a9_bn), .YB_P(a9_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 10 inverse: a9_r = buf(a9), reset by a9_r_z
  gr_crlbuf_p2 u_a9_r (
    .A_N(a9_n), .A_P(a9_p), .AB_N(a9_bn), .AB_P(a9_bp),
    .RA_N(a9_r_z_n), .RA_P(a9_r_z_p), .RAB_N(a9_r_z_bn), .RAB_P(a9_r_z_bp),
    .Y_N(a9_r_n), .Y_P(a9_r_p), .YB_N(a9_r_bn), .YB_P(a9_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 9 forward: b9 = inv(b8), reset by b9_r
  gr_crlinv_p1 u_b9 (
    .A_N(b8_n), .A_P(b8_p), .AB_N(b8_bn), .AB_P(b8_bp),
    .RA_N(b9_r_n), .RA_P(b9_r_p), .RAB_N(b9_r_bn), .RAB_P(b9_r_bp),
    .Y_N(b9_n), .Y_P(b9_p), .YB_N(b9_bn), .YB_P(b9_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 10 inverse: b9_r = inv(b9), reset by ~b9_r_z
  gr_crlinv_p2 u_b9_r (
    .A_N(b9_n), .A_P(b9_p), .AB_N(b9_bn), .AB_P(b9_bp),
    .RA_N(b9_r_z_bn), .RA_P(b9_r_z_bp), .RAB_N(b9_r_z_n), .RAB_P(b9_r_z_p),
    .Y_N(b9_r_n), .Y_P(b9_r_p), .YB_N(b9_r_bn), .YB_P(b9_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 9 forward: c9 = inv(c8), reset by c9_r
  gr_crlinv_p1 u_c9 (
    .A_N(c8_n), .A_P(c8_p), .AB_N(c8_bn), .AB_P(c8_bp),
    .RA_N(c9_r_n), .RA_P(c9_r_p), .RAB_N(c9_r_bn), .RAB_P(c9_r_bp),
    .Y_N(c9_n), .Y_P(c9_p), .YB_N(c9_bn), .YB_P(c9_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 10 inverse: c9_r = inv(c9), reset by ~c9_r_z
  gr_crlinv_p2 u_c9_r (
    .A_N(c9_n), .A_P(c9_p), .AB_N(c9_bn), .AB_P(c9_bp),
    .RA_N(c9_r_z_bn), .RA_P(c9_r_z_bp), .RAB_N(c9_r_z_n), .RAB_P(c9_r_z_p),
    .Y_N(c9_r_n), .Y_P(c9_r_p), .YB_N(c9_r_bn), .YB_P(c9_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 9 forward: d9 = buf(d8), reset by d9_r
  gr_crlbuf_p1 u_d9 (
    .A_N(d8_n), .A_P(d8_p), .AB_N(d8_bn), .AB_P(d8_bp),
    .RA_N(d9_r_n), .RA_P(d9_r_p), .RAB_N(d9_r_bn), .RAB_P(d9_r_bp),
    .Y_N(d9_n), .Y_P(d9_p), .YB_N(d9_bn), .YB_P(d9_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 10 inverse: d9_r = buf(d9), reset by d9_r_z
  gr_crlbuf_p2 u_d9_r (
    .A_N(d9_n), .A_P(d9_p), .AB_N(d9_bn), .AB_P(d9_bp),
    .RA_N(d9_r_z_n), .RA_P(d9_r_z_p), .RAB_N(d9_r_z_bn), .RAB_P(d9_r_z_bp),
    .Y_N(d9_r_n), .Y_P(d9_r_p), .YB_N(d9_r_bn), .YB_P(d9_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 1 forward: p1 = nand2(a, b), reset by a1_r, b1_r
  gr_crlnand2_p1 u_p1 (
    .A_N(a_n), .A_P(a_p), .AB_N(a_bn), .AB_P(a_bp),
    .B_N(b_n), .B_P(b_p), .BB_N(b_bn), .BB_P(b_bp),
    .RA_N(a1_r_n), .RA_P(a1_r_p), .RAB_N(a1_r_bn), .RAB_P(a1_r_bp),
    .RB_N(b1_r_n), .RB_P(b1_r_p), .RBB_N(b1_r_bn), .RBB_P(b1_r_bp),
    .Y_N(p1_n), .Y_P(p1_p), .YB_N(p1_bn), .YB_P(p1_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 1 forward: q1 = nand2(c, d), reset by c1_r, d1_r
  gr_crlnand2_p1 u_q1 (
    .A_N(c_n), .A_P(c_p), .AB_N(c_bn), .AB_P(c_bp),
    .B_N(d_n), .B_P(d_p), .BB_N(d_bn), .BB_P(d_bp),
    .RA_N(c1_r_n), .RA_P(c1_r_p), .RAB_N(c1_r_bn), .RAB_P(c1_r_bp),
    .RB_N(d1_r_n), .RB_P(d1_r_p), .RBB_N(d1_r_bn), .RBB_P(d1_r_bp),
    .Y_N(q1_n), .Y_P(q1_p), .YB_N(q1_bn), .YB_P(q1_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 2 forward: p2 = nand2(a1, b1), reset by a2_r, b2_r
  gr_crlnand2_p2 u_p2 (
    .A_N(a1_n), .A_P(a1_p), .AB_N(a1_bn), .AB_P(a1_bp),
    .B_N(b1_n), .B_P(b1_p), .BB_N(b1_bn), .BB_P(b1_bp),
    .RA_N(a2_r_n), .RA_P(a2_r_p), .RAB_N(a2_r_bn), .RAB_P(a2_r_bp),
    .RB_N(b2_r_n), .RB_P(b2_r_p), .RBB_N(b2_r_bn), .RBB_P(b2_r_bp),
    .Y_N(p2_n), .Y_P(p2_p), .YB_N(p2_bn), .YB_P(p2_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 2 forward: q2 = nand2(c1, d1), reset by c2_r, d2_r
  gr_crlnand2_p2 u_q2 (
    .A_N(c1_n), .A_P(c1_p), .AB_N(c1_bn), .AB_P(c1_bp),
    .B_N(d1_n), .B_P(d1_p), .BB_N(d1_bn), .BB_P(d1_bp),
    .RA_N(c2_r_n), .RA_P(c2_r_p), .RAB_N(c2_r_bn), .RAB_P(c2_r_bp),
    .RB_N(d2_r_n), .RB_P(d2_r_p), .RBB_N(d2_r_bn), .RBB_P(d2_r_bp),
    .Y_N(q2_n), .Y_P(q2_p), .YB_N(q2_bn), .YB_P(q2_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 3 forward: p3 = nand2(a2, b2), reset by a3_r, b3_r
  gr_crlnand2_p3 u_p3 (
    .A_N(a2_n), .A_P(a2_p), .AB_N(a2_bn), .AB_P(a2_bp),
    .B_N(b2_n), .B_P(b2_p), .BB_N(b2_bn), .BB_P(b2_bp),
    .RA_N(a3_r_n), .RA_P(a3_r_p), .RAB_N(a3_r_bn), .RAB_P(a3_r_bp),
    .RB_N(b3_r_n), .RB_P(b3_r_p), .RBB_N(b3_r_bn), .RBB_P(b3_r_bp),
    .Y_N(p3_n), .Y_P(p3_p), .YB_N(p3_bn), .YB_P(p3_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 3 forward: q3 = nand2(c2, d2), reset by c3_r, d3_r
  gr_crlnand2_p3 u_q3 (
    .A_N(c2_n), .A_P(c2_p), .AB_N(c2_bn), .AB_P(c2_bp),
    .B_N(d2_n), .B_P(d2_p), .BB_N(d2_bn), .BB_P(d2_bp),
    .RA_N(c3_r_n), .RA_P(c3_r_p), .RAB_N(c3_r_bn), .RAB_P(c3_r_bp),
    .RB_N(d3_r_n), .RB_P(d3_r_p), .RBB_N(d3_r_bn), .RBB_P(d3_r_bp),
    .Y_N(q3_n), .Y_P(q3_p), .YB_N(q3_bn), .YB_P(q3_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 4 forward: p4 = nand2(a3, b3), reset by a4_r, b4_r
  gr_crlnand2_p4 u_p4 (
    .A_N(a3_n), .A_P(a3_p), .AB_N(a3_bn), .AB_P(a3_bp),
    .B_N(b3_n), .B_P(b3_p), .BB_N(b3_bn), .BB_P(b3_bp),
    .RA_N(a4_r_n), .RA_P(a4_r_p), .RAB_N(a4_r_bn), .RAB_P(a4_r_bp),
    .RB_N(b4_r_n), .RB_P(b4_r_p), .RBB_N(b4_r_bn), .RBB_P(b4_r_bp),
    .Y_N(p4_n), .Y_P(p4_p), .YB_N(p4_bn), .YB_P(p4_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 4 forward: q4 = nand2(c3, d3), reset by c4_r, d4_r
  gr_crlnand2_p4 u_q4 (
    .A_N(c3_n), .A_P(c3_p), .AB_N(c3_bn), .AB_P(c3_bp),
    .B_N(d3_n), .B_P(d3_p), .BB_N(d3_bn), .BB_P(d3_bp),
    .RA_N(c4_r_n), .RA_P(c4_r_p), .RAB_N(c4_r_bn), .RAB_P(c4_r_bp),
    .RB_N(d4_r_n), .RB_P(d4_r_p), .RBB_N(d4_r_bn), .RBB_P(d4_r_bp),
    .Y_N(q4_n), .Y_P(q4_p), .YB_N(q4_bn), .YB_P(q4_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 5 forward: p5 = nand2(a4, b4), reset by a5_r, b5_r
  gr_crlnand2_p1 u_p5 (
    .A_N(a4_n), .A_P(a4_p), .AB_N(a4_bn), .AB_P(a4_bp),
    .B_N(b4_n), .B_P(b4_p), .BB_N(b4_bn), .BB_P(b4_bp),
    .RA_N(a5_r_n), .RA_P(a5_r_p), .RAB_N(a5_r_bn), .RAB_P(a5_r_bp),
    .RB_N(b5_r_n), .RB_P(b5_r_p), .RBB_N(b5_r_bn), .RBB_P(b5_r_bp),
    .Y_N(p5_n), .Y_P(p5_p), .YB_N(p5_bn), .YB_P(p5_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 5 forward: q5 = nand2(c4, d4), reset by c5_r, d5_r
  gr_crlnand2_p1 u_q5 (
    .A_N(c4_n), .A_P(c4_p), .AB_N(c4_bn), .AB_P(c4_bp),
    .B_N(d4_n), .B_P(d4_p), .BB_N(d4_bn), .BB_P(d4_bp),
    .RA_N(c5_r_n), .RA_P(c5_r_p), .RAB_N(c5_r_bn), .RAB_P(c5_r_bp),
    .RB_N(d5_r_n), .RB_P(d5_r_p), .RBB_N(d5_r_bn), .RBB_P(d5_r_bp),
    .Y_N(q5_n), .Y_P(q5_p), .YB_N(q5_bn), .YB_P(q5_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 6 forward: p6 = nand2(a5, b5), reset by a6_r, b6_r
  gr_crlnand2_p2 u_p6 (
    .A_N(a5_n), .A_P(a5_p), .AB_N(a5_bn), .AB_P(a5_bp),
    .B_N(b5_n), .B_P(b5_p), .BB_N(b5_bn), .BB_P(b5_bp),
    .RA_N(a6_r_n), .RA_P(a6_r_p), .RAB_N(a6_r_bn), .RAB_P(a6_r_bp),
    .RB_N(b6_r_n), .RB_P(b6_r_p), .RBB_N(b6_r_bn), .RBB_P(b6_r_bp),
    .Y_N(p6_n), .Y_P(p6_p), .YB_N(p6_bn), .YB_P(p6_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 6 forward: q6 = nand2(c5, d5), reset by c6_r, d6_r
  gr_crlnand2_p2 u_q6 (
    .A_N(c5_n), .A_P(c5_p), .AB_N(c5_bn), .AB_P(c5_bp),
    .B_N(d5_n), .B_P(d5_p), .BB_N(d5_bn), .BB_P(d5_bp),
    .RA_N(c6_r_n), .RA_P(c6_r_p), .RAB_N(c6_r_bn), .RAB_P(c6_r_bp),
    .RB_N(d6_r_n), .RB_P(d6_r_p), .RBB_N(d6_r_bn), .RBB_P(d6_r_bp),
    .Y_N(q6_n), .Y_P(q6_p), .YB_N(q6_bn), .YB_P(q6_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 7 forward: p7 = nand2(a6, b6), reset by a7_r, b7_r
  gr_crlnand2_p3 u_p7 (
    .A_N(a6_n), .A_P(a6_p), .AB_N(a6_bn), .AB_P(a6_bp),
    .B_N(b6_n), .B_P(b6_p), .BB_N(b6_bn), .BB_P(b6_bp),
    .RA_N(a7_r_n), .RA_P(a7_r_p), .RAB_N(a7_r_bn), .RAB_P(a7_r_bp),
    .RB_N(b7_r_n), .RB_P(b7_r_p), .RBB_N(b7_r_bn), .RBB_P(b7_r_bp),
    .Y_N(p7_n), .Y_P(p7_p), .YB_N(p7_bn), .YB_P(p7_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 7 forward: q7 = nand2(c6, d6), reset by c7_r, d7_r
  gr_crlnand2_p3 u_q7 (
    .A_N(c6_n), .A_P(c6_p), .AB_N(c6_bn), .AB_P(c6_bp),
    .B_N(d6_n), .B_P(d6_p), .BB_N(d6_bn), .BB_P(d6_bp),
    .RA_N(c7_r_n), .RA_P(c7_r_p), .RAB_N(c7_r_bn), .RAB_P(c7_r_bp),
    .RB_N(d7_r_n), .RB_P(d7_r_p), .RBB_N(d7_r_bn), .RBB_P(d7_r_bp),
    .Y_N(q7_n), .Y_P(q7_p), .YB_N(q7_bn), .YB_P(q7_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 8 forward: p8 = nand2(a7, b7), reset by a8_r, b8_r
  gr_crlnand2_p4 u_p8 (
    .A_N(a7_n), .A_P(a7_p), .AB_N(a7_bn), .AB_P(a7_bp),
    .B_N(b7_n), .B_P(b7_p), .BB_N(b7_bn), .BB_P(b7_bp),
    .RA_N(a8_r_n), .RA_P(a8_r_p), .RAB_N(a8_r_bn), .RAB_P(a8_r_bp),
    .RB_N(b8_r_n), .RB_P(b8_r_p), .RBB_N(b8_r_bn), .RBB_P(b8_r_bp),
    .Y_N(p8_n), .Y_P(p8_p), .YB_N(p8_bn), .YB_P(p8_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 8 forward: q8 = nand2(c7, d7), reset by c8_r, d8_r
  gr_crlnand2_p4 u_q8 (
    .A_N(c7_n), .A_P(c7_p), .AB_N(c7_bn), .AB_P(c7_bp),
    .B_N(d7_n), .B_P(d7_p), .BB_N(d7_bn), .BB_P(d7_bp),
    .RA_N(c8_r_n), .RA_P(c8_r_p), .RAB_N(c8_r_bn), .RAB_P(c8_r_bp),
    .RB_N(d8_r_n), .RB_P(d8_r_p), .RBB_N(d8_r_bn), .RBB_P(d8_r_bp),
    .Y_N(q8_n), .Y_P(q8_p), .YB_N(q8_bn), .YB_P(q8_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 9 forward: p9 = nand2(a8, b8), reset by a9_r, b9_r
  gr_crlnand2_p1 u_p9 (
    .A_N(a8_n), .A_P(a8_p), .AB_N(a8_bn), .AB_P(a8_bp),
    .B_N(b8_n), .B_P(b8_p), .BB_N(b8_bn), .BB_P(b8_bp),
    .RA_N(a9_r_n), .RA_P(a9_r_p), .RAB_N(a9_r_bn), .RAB_P(a9_r_bp),
    .RB_N(b9_r_n), .RB_P(b9_r_p), .RBB_N(b9_r_bn), .RBB_P(b9_r_bp),
    .Y_N(p9_n), .Y_P(p9_p), .YB_N(p9_bn), .YB_P(p9_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 9 forward: q9 = nand2(c8, d8), reset by c9_r, d9_r
  gr_crlnand2_p1 u_q9 (
    .A_N(c8_n), .A_P(c8_p), .AB_N(c8_bn), .AB_P(c8_bp),
    .B_N(d8_n), .B_P(d8_p), .BB_N(d8_bn), .BB_P(d8_bp),
    .RA_N(c9_r_n), .RA_P(c9_r_p), .RAB_N(c9_r_bn), .RAB_P(c9_r_bp),
    .RB_N(d9_r_n), .RB_P(d9_r_p), .RBB_N(d9_r_bn), .RBB_P(d9_r_bp),
    .Y_N(q9_n), .Y_P(q9_p), .YB_N(q9_bn), .YB_P(q9_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 2 forward: r = nand2(p1, q1), reset by p1_f_r, q1_f_r
  gr_crlnand2_p2 u_r (
    .A_N(p1_n), .A_P(p1_p), .AB_N(p1_bn), .AB_P(p1_bp),
    .B_N(q1_n), .B_P(q1_p), .BB_N(q1_bn), .BB_P(q1_bp),
    .RA_N(p1_f_r_n), .RA_P(p1_f_r_p), .RAB_N(p1_f_r_bn), .RAB_P(p1_f_r_bp),
    .RB_N(q1_f_r_n), .RB_P(q1_f_r_p), .RBB_N(q1_f_r_bn), .RBB_P(q1_f_r_bp),
    .Y_N(r_n), .Y_P(r_p), .YB_N(r_bn), .YB_P(r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 3 forward: s = nand2(r, p2), reset by r_f_r, p2_f_r
  gr_crlnand2_p3 u_s (
    .A_N(r_n), .A_P(r_p), .AB_N(r_bn), .AB_P(r_bp),
    .B_N(p2_n), .B_P(p2_p), .BB_N(p2_bn), .BB_P(p2_bp),
    .RA_N(r_f_r_n), .RA_P(r_f_r_p), .RAB_N(r_f_r_bn), .RAB_P(r_f_r_bp),
    .RB_N(p2_f_r_n), .RB_P(p2_f_r_p), .RBB_N(p2_f_r_bn), .RBB_P(p2_f_r_bp),
    .Y_N(s_n), .Y_P(s_p), .YB_N(s_bn), .YB_P(s_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 4 forward: t = nand2(s, q3), reset by s_f_r, q3_f_r
  gr_crlnand2_p4 u_t (
    .A_N(s_n), .A_P(s_p), .AB_N(s_bn), .AB_P(s_bp),
    .B_N(q3_n), .B_P(q3_p), .BB_N(q3_bn), .BB_P(q3_bp),
    .RA_N(s_f_r_n), .RA_P(s_f_r_p), .RAB_N(s_f_r_bn), .RAB_P(s_f_r_bp),
    .RB_N(q3_f_r_n), .RB_P(q3_f_r_p), .RBB_N(q3_f_r_bn), .RBB_P(q3_f_r_bp),
    .Y_N(t_n), .Y_P(t_p), .YB_N(t_bn), .YB_P(t_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 2 forward: p1_f = buf(p1), reset by p1_f_r
  gr_crlbuf_p2 u_p1_f (
    .A_N(p1_n), .A_P(p1_p), .AB_N(p1_bn), .AB_P(p1_bp),
    .RA_N(p1_f_r_n), .RA_P(p1_f_r_p), .RAB_N(p1_f_r_bn), .RAB_P(p1_f_r_bp),
    .Y_N(p1_f_n), .Y_P(p1_f_p), .YB_N(p1_f_bn), .YB_P(p1_f_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 3 inverse: p1_f_r = buf(p1_f), reset by p1_f_r_z
  gr_crlbuf_p3 u_p1_f_r (
    .A_N(p1_f_n), .A_P(p1_f_p), .AB_N(p1_f_bn), .AB_P(p1_f_bp),
    .RA_N(p1_f_r_z_n), .RA_P(p1_f_r_z_p), .RAB_N(p1_f_r_z_bn), .RAB_P(p1_f_r_z_bp),
    .Y_N(p1_f_r_n), .Y_P(p1_f_r_p), .YB_N(p1_f_r_bn), .YB_P(p1_f_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 2 forward: q1_f = buf(q1), reset by q1_f_r
  gr_crlbuf_p2 u_q1_f (
    .A_N(q1_n), .A_P(q1_p), .AB_N(q1_bn), .AB_P(q1_bp),
    .RA_N(q1_f_r_n), .RA_P(q1_f_r_p), .RAB_N(q1_f_r_bn), .RAB_P(q1_f_r_bp),
    .Y_N(q1_f_n), .Y_P(q1_f_p), .YB_N(q1_f_bn), .YB_P(q1_f_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 3 inverse: q1_f_r = buf(q1_f), reset by q1_f_r_z
  gr_crlbuf_p3 u_q1_f_r (
    .A_N(q1_f_n), .A_P(q1_f_p), .AB_N(q1_f_bn), .AB_P(q1_f_bp),
    .RA_N(q1_f_r_z_n), .RA_P(q1_f_r_z_p), .RAB_N(q1_f_r_z_bn), .RAB_P(q1_f_r_z_bp),
    .Y_N(q1_f_r_n), .Y_P(q1_f_r_p), .YB_N(q1_f_r_bn), .YB_P(q1_f_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 3 forward: r_f = buf(r), reset by r_f_r
  gr_crlbuf_p3 u_r_f (
    .A_N(r_n), .A_P(r_p), .AB_N(r_bn), .AB_P(r_bp),
    .RA_N(r_f_r_n), .RA_P(r_f_r_p), .RAB_N(r_f_r_bn), .RAB_P(r_f_r_bp),
    .Y_N(r_f_n), .Y_P(r_f_p), .YB_N(r_f_bn), .YB_P(r_f_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 4 inverse: r_f_r = buf(r_f), reset by r_f_r_z
  gr_crlbuf_p4 u_r_f_r (
    .A_N(r_f_n), .A_P(r_f_p), .AB_N(r_f_bn), .AB_P(r_f_bp),
    .RA_N(r_f_r_z_n), .RA_P(r_f_r_z_p), .RAB_N(r_f_r_z_bn), .RAB_P(r_f_r_z_bp),
    .Y_N(r_f_r_n), .Y_P(r_f_r_p), .YB_N(r_f_r_bn), .YB_P(r_f_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 3 forward: p2_f = buf(p2), reset by p2_f_r
  gr_crlbuf_p3 u_p2_f (
    .A_N(p2_n), .A_P(p2_p), .AB_N(p2_bn), .AB_P(p2_bp),
    .RA_N(p2_f_r_n), .RA_P(p2_f_r_p), .RAB_N(p2_f_r_bn), .RAB_P(p2_f_r_bp),
    .Y_N(p2_f_n), .Y_P(p2_f_p), .YB_N(p2_f_bn), .YB_P(p2_f_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 4 inverse: p2_f_r = buf(p2_f), reset by p2_f_r_z
  gr_crlbuf_p4 u_p2_f_r (
    .A_N(p2_f_n), .A_P(p2_f_p), .AB_N(p2_f_bn), .AB_P(p2_f_bp),
    .RA_N(p2_f_r_z_n), .RA_P(p2_f_r_z_p), .RAB_N(p2_f_r_z_bn), .RAB_P(p2_f_r_z_bp),
    .Y_N(p2_f_r_n), .Y_P(p2_f_r_p), .YB_N(p2_f_r_bn), .YB_P(p2_f_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 4 forward: s_f = buf(s), reset by s_f_r
  gr_crlbuf_p4 u_s_f (
    .A_N(s_n), .A_P(s_p), .AB_N(s_bn), .AB_P(s_bp),
    .RA_N(s_f_r_n), .RA_P(s_f_r_p), .RAB_N(s_f_r_bn), .RAB_P(s_f_r_bp),
    .Y_N(s_f_n), .Y_P(s_f_p), .YB_N(s_f_bn), .YB_P(s_f_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 5 inverse: s_f_r = buf(s_f), reset by s_f_r_z
  gr_crlbuf_p1 u_s_f_r (
    .A_N(s_f_n), .A_P(s_f_p), .AB_N(s_f_bn), .AB_P(s_f_bp),
    .RA_N(s_f_r_z_n), .RA_P(s_f_r_z_p), .RAB_N(s_f_r_z_bn), .RAB_P(s_f_r_z_bp),
    .Y_N(s_f_r_n), .Y_P(s_f_r_p), .YB_N(s_f_r_bn), .YB_P(s_f_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 4 forward: q3_f = buf(q3), reset by q3_f_r
  gr_crlbuf_p4 u_q3_f (
    .A_N(q3_n), .A_P(q3_p), .AB_N(q3_bn), .AB_P(q3_bp),
    .RA_N(q3_f_r_n), .RA_P(q3_f_r_p), .RAB_N(q3_f_r_bn), .RAB_P(q3_f_r_bp),
    .Y_N(q3_f_n), .Y_P(q3_f_p), .YB_N(q3_f_bn), .YB_P(q3_f_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 5 inverse: q3_f_r = buf(q3_f), reset by q3_f_r_z
  gr_crlbuf_p1 u_q3_f_r (
    .A_N(q3_f_n), .A_P(q3_f_p), .AB_N(q3_f_bn), .AB_P(q3_f_bp),
    .RA_N(q3_f_r_z_n), .RA_P(q3_f_r_z_p), .RAB_N(q3_f_r_z_bn), .RAB_P(q3_f_r_z_bp),
    .Y_N(q3_f_r_n), .Y_P(q3_f_r_p), .YB_N(q3_f_r_bn), .YB_P(q3_f_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 11 end: a9_r_z = sink(a9_r), reset by its clears
  gr_crlsink_p3 u_a9_r_sink (
    .A_N(a9_r_n), .A_P(a9_r_p), .AB_N(a9_r_bn), .AB_P(a9_r_bp),
    .Y_N(a9_r_z_n), .Y_P(a9_r_z_p), .YB_N(a9_r_z_bn), .YB_P(a9_r_z_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 11 end: b9_r_z = sink(b9_r), reset by its clears
  gr_crlsink_p3 u_b9_r_sink (
    .A_N(b9_r_n), .A_P(b9_r_p), .AB_N(b9_r_bn), .AB_P(b9_r_bp),
    .Y_N(b9_r_z_n), .Y_P(b9_r_z_p), .YB_N(b9_r_z_bn), .YB_P(b9_r_z_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 11 end: c9_r_z = sink(c9_r), reset by its clears
  gr_crlsink_p3 u_c9_r_sink (
    .A_N(c9_r_n), .A_P(c9_r_p), .AB_N(c9_r_bn), .AB_P(c9_r_bp),
    .Y_N(c9_r_z_n), .Y_P(c9_r_z_p), .YB_N(c9_r_z_bn), .YB_P(c9_r_z_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 11 end: d9_r_z = sink(d9_r), reset by its clears
  gr_crlsink_p3 u_d9_r_sink (
    .A_N(d9_r_n), .A_P(d9_r_p), .AB_N(d9_r_bn), .AB_P(d9_r_bp),
    .Y_N(d9_r_z_n), .Y_P(d9_r_z_p), .YB_N(d9_r_z_bn), .YB_P(d9_r_z_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 4 end: p1_f_r_z = sink(p1_f_r), reset by its clears
  gr_crlsink_p4 u_p1_f_r_sink (
    .A_N(p1_f_r_n), .A_P(p1_f_r_p), .AB_N(p1_f_r_bn), .AB_P(p1_f_r_bp),
    .Y_N(p1_f_r_z_n), .Y_P(p1_f_r_z_p), .YB_N(p1_f_r_z_bn), .YB_P(p1_f_r_z_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 4 end: q1_f_r_z = sink(q1_f_r), reset by its clears
  gr_crlsink_p4 u_q1_f_r_sink (
    .A_N(q1_f_r_n), .A_P(q1_f_r_p), .AB_N(q1_f_r_bn), .AB_P(q1_f_r_bp),
    .Y_N(q1_f_r_z_n), .Y_P(q1_f_r_z_p), .YB_N(q1_f_r_z_bn), .YB_P(q1_f_r_z_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 5 end: r_f_r_z = sink(r_f_r), reset by its clears
  gr_crlsink_p1 u_r_f_r_sink (
    .A_N(r_f_r_n), .A_P(r_f_r_p), .AB_N(r_f_r_bn), .AB_P(r_f_r_bp),
    .Y_N(r_f_r_z_n), .Y_P(r_f_r_z_p), .YB_N(r_f_r_z_bn), .YB_P(r_f_r_z_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 5 end: p2_f_r_z = sink(p2_f_r), reset by its clears
  gr_crlsink_p1 u_p2_f_r_sink (
    .A_N(p2_f_r_n), .A_P(p2_f_r_p), .AB_N(p2_f_r_bn), .AB_P(p2_f_r_bp),
    .Y_N(p2_f_r_z_n), .Y_P(p2_f_r_z_p), .YB_N(p2_f_r_z_bn), .YB_P(p2_f_r_z_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 6 end: s_f_r_z = sink(s_f_r), reset by its clears
  gr_crlsink_p2 u_s_f_r_sink (
    .A_N(s_f_r_n), .A_P(s_f_r_p), .AB_N(s_f_r_bn), .AB_P(s_f_r_bp),
    .Y_N(s_f_r_z_n), .Y_P(s_f_r_z_p), .YB_N(s_f_r_z_bn), .YB_P(s_f_r_z_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 6 end: q3_f_r_z = sink(q3_f_r), reset by its clears
  gr_crlsink_p2 u_q3_f_r_sink (
    .A_N(q3_f_r_n), .A_P(q3_f_r_p), .AB_N(q3_f_r_bn), .AB_P(q3_f_r_bp),
    .Y_N(q3_f_r_z_n), .Y_P(q3_f_r_z_p), .YB_N(q3_f_r_z_bn), .YB_P(q3_f_r_z_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
endmodule
`default_nettype wire
