// gr_block: CRL netlist, four wires a signal (<s>_n, <s>_p, <s>_bn, <s>_bp)
// written from gr_block.py by gilt_ramp/netlist.py; do not edit
`default_nettype none
module gr_block (
  input  wire PHI1, PHI2, PHI1B, PHI2B,
  input  wire a0_n, a0_p, a0_bn, a0_bp,
  input  wire b0_n, b0_p, b0_bn, b0_bp,
  input  wire c0_n, c0_p, c0_bn, c0_bp,
  input  wire h0_n, h0_p, h0_bn, h0_bp,  // held
  input  wire h1_n, h1_p, h1_bn, h1_bp,  // held
  input  wire h2_n, h2_p, h2_bn, h2_bp,  // held
  input  wire sin,  // static
  input  wire en,  // static
  input  wire enb,  // static
  output wire a4_n, a4_p, a4_bn, a4_bp,
  output wire b4_n, b4_p, b4_bn, b4_bp,
  output wire n1_n, n1_p, n1_bn, n1_bp,
  output wire n2_n, n2_p, n2_bn, n2_bp,
  output wire n3_n, n3_p, n3_bn, n3_bp,
  output wire n4_n, n4_p, n4_bn, n4_bp,
  output wire m3_n, m3_p, m3_bn, m3_bp,
  output wire m4_n, m4_p, m4_bn, m4_bp,
  output wire rb_n, rb_p, rb_bn, rb_bp,
  output wire rx_n, rx_p, rx_bn, rx_bp,
  output wire rm_n, rm_p, rm_bn, rm_bp,
  output wire q  // static
);
  wire a1_n, a1_p, a1_bn, a1_bp;
  wire a2_n, a2_p, a2_bn, a2_bp;
  wire a3_n, a3_p, a3_bn, a3_bp;
  wire b1_n, b1_p, b1_bn, b1_bp;
  wire b2_n, b2_p, b2_bn, b2_bp;
  wire b3_n, b3_p, b3_bn, b3_bp;
  wire e2_n, e2_p, e2_bn, e2_bp;
  wire m1_n, m1_p, m1_bn, m1_bp;
  wire m2_n, m2_p, m2_bn, m2_bp;
  wire q_i;  // static
  wire r1_n, r1_p, r1_bn, r1_bp;
  wire x1_n, x1_p, x1_bn, x1_bp;
  wire x2_n, x2_p, x2_bn, x2_bp;
  wire x3_n, x3_p, x3_bn, x3_bp;
  wire x4_n, x4_p, x4_bn, x4_bp;
  wire ya1_n, ya1_p, ya1_bn, ya1_bp;
  wire ya2_n, ya2_p, ya2_bn, ya2_bp;
  wire ya3_n, ya3_p, ya3_bn, ya3_bp;
  wire ya4_n, ya4_p, ya4_bn, ya4_bp;
  wire ya4_z_n, ya4_z_p, ya4_z_bn, ya4_z_bp;
  wire yb1_n, yb1_p, yb1_bn, yb1_bp;
  wire yb2_n, yb2_p, yb2_bn, yb2_bp;
  wire yb3_n, yb3_p, yb3_bn, yb3_bp;
  wire yb4_n, yb4_p, yb4_bn, yb4_bp;
  wire yb4_z_n, yb4_z_p, yb4_z_bn, yb4_z_bp;
  wire ye2_n, ye2_p, ye2_bn, ye2_bp;
  wire ye2_z_n, ye2_z_p, ye2_z_bn, ye2_z_bp;
  wire yx1_n, yx1_p, yx1_bn, yx1_bp;
  wire yx1_z_n, yx1_z_p, yx1_z_bn, yx1_z_bp;
  wire yx2_n, yx2_p, yx2_bn, yx2_bp;
  wire yx2_z_n, yx2_z_p, yx2_z_bn, yx2_z_bp;
  wire yx3_n, yx3_p, yx3_bn, yx3_bp;
  wire yx3_z_n, yx3_z_p, yx3_z_bn, yx3_z_bp;
  wire yx4_n, yx4_p, yx4_bn, yx4_bp;
  wire yx4_z_n, yx4_z_p, yx4_z_bn, yx4_z_bp;
  // stage 1 forward: r1 = static input sin on the rails of its pair
  gr_rin_p1 u_rin (
    .Y_N(r1_n), .Y_P(r1_p), .YB_N(r1_bn), .YB_P(r1_bp),
    .IN(sin),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 1 forward: a1 = buf(a0), reset by ya1
  gr_crlbuf_p1 u_fa1 (
    .A_N(a0_n), .A_P(a0_p), .AB_N(a0_bn), .AB_P(a0_bp),
    .RA_N(ya1_n), .RA_P(ya1_p), .RAB_N(ya1_bn), .RAB_P(ya1_bp),
    .Y_N(a1_n), .Y_P(a1_p), .YB_N(a1_bn), .YB_P(a1_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 2 inverse: ya1 = buf(a1), reset by ya2
  gr_crlbuf_p2 u_ia1 (
    .A_N(a1_n), .A_P(a1_p), .AB_N(a1_bn), .AB_P(a1_bp),
    .RA_N(ya2_n), .RA_P(ya2_p), .RAB_N(ya2_bn), .RAB_P(ya2_bp),
    .Y_N(ya1_n), .Y_P(ya1_p), .YB_N(ya1_bn), .YB_P(ya1_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 1 forward: b1 = inv(b0), reset by yb1
  gr_crlinv_p1 u_fb1 (
    .A_N(b0_n), .A_P(b0_p), .AB_N(b0_bn), .AB_P(b0_bp),
    .RA_N(yb1_n), .RA_P(yb1_p), .RAB_N(yb1_bn), .RAB_P(yb1_bp),
    .Y_N(b1_n), .Y_P(b1_p), .YB_N(b1_bn), .YB_P(b1_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 2 inverse: yb1 = inv(b1), reset by yb2
  gr_crlinv_p2 u_ib1 (
    .A_N(b1_n), .A_P(b1_p), .AB_N(b1_bn), .AB_P(b1_bp),
    .RA_N(yb2_n), .RA_P(yb2_p), .RAB_N(yb2_bn), .RAB_P(yb2_bp),
    .Y_N(yb1_n), .Y_P(yb1_p), .YB_N(yb1_bn), .YB_P(yb1_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 1 forward: n1 = nand2(a0, b0), reset by ya1, yb1
  gr_crlnand2_p1 u_nand1 (
    .A_N(a0_n), .A_P(a0_p), .AB_N(a0_bn), .AB_P(a0_bp),
    .B_N(b0_n), .B_P(b0_p), .BB_N(b0_bn), .BB_P(b0_bp),
    .RA_N(ya1_n), .RA_P(ya1_p), .RAB_N(ya1_bn), .RAB_P(ya1_bp),
    .RB_N(yb1_n), .RB_P(yb1_p), .RBB_N(yb1_bn), .RBB_P(yb1_bp),
    .Y_N(n1_n), .Y_P(n1_p), .YB_N(n1_bn), .YB_P(n1_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 1 forward: x1 = inv2(c0), reset by yx1
  gr_crlinv2_p1 u_fx1 (
    .A_N(c0_n), .A_P(c0_p), .AB_N(c0_bn), .AB_P(c0_bp),
    .RA_N(yx1_n), .RA_P(yx1_p), .RAB_N(yx1_bn), .RAB_P(yx1_bp),
    .Y_N(x1_n), .Y_P(x1_p), .YB_N(x1_bn), .YB_P(x1_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 2 inverse: yx1 = inv2(x1), reset by ~yx1_z
  gr_crlinv2_p2 u_ix1 (
    .A_N(x1_n), .A_P(x1_p), .AB_N(x1_bn), .AB_P(x1_bp),
    .RA_N(yx1_z_bn), .RA_P(yx1_z_bp), .RAB_N(yx1_z_n), .RAB_P(yx1_z_p),
    .Y_N(yx1_n), .Y_P(yx1_p), .YB_N(yx1_bn), .YB_P(yx1_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 1 forward: m1 = maj3(a0, b0, c0), reset by ya1, yb1, yx1
  gr_crlmaj3_p1 u_maj1 (
    .A_N(a0_n), .A_P(a0_p), .AB_N(a0_bn), .AB_P(a0_bp),
    .B_N(b0_n), .B_P(b0_p), .BB_N(b0_bn), .BB_P(b0_bp),
    .C_N(c0_n), .C_P(c0_p), .CB_N(c0_bn), .CB_P(c0_bp),
    .RA_N(ya1_n), .RA_P(ya1_p), .RAB_N(ya1_bn), .RAB_P(ya1_bp),
    .RB_N(yb1_n), .RB_P(yb1_p), .RBB_N(yb1_bn), .RBB_P(yb1_bp),
    .RC_N(yx1_n), .RC_P(yx1_p), .RCB_N(yx1_bn), .RCB_P(yx1_bp),
    .Y_N(m1_n), .Y_P(m1_p), .YB_N(m1_bn), .YB_P(m1_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 2 forward: a2 = buf(a1), reset by ya2
  gr_crlbuf_p2 u_fa2 (
    .A_N(a1_n), .A_P(a1_p), .AB_N(a1_bn), .AB_P(a1_bp),
    .RA_N(ya2_n), .RA_P(ya2_p), .RAB_N(ya2_bn), .RAB_P(ya2_bp),
    .Y_N(a2_n), .Y_P(a2_p), .YB_N(a2_bn), .YB_P(a2_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 3 inverse: ya2 = buf(a2), reset by ya3
  gr_crlbuf_p3 u_ia2 (
    .A_N(a2_n), .A_P(a2_p), .AB_N(a2_bn), .AB_P(a2_bp),
    .RA_N(ya3_n), .RA_P(ya3_p), .RAB_N(ya3_bn), .RAB_P(ya3_bp),
    .Y_N(ya2_n), .Y_P(ya2_p), .YB_N(ya2_bn), .YB_P(ya2_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 2 forward: b2 = inv(b1), reset by yb2
  gr_crlinv_p2 u_fb2 (
    .A_N(b1_n), .A_P(b1_p), .AB_N(b1_bn), .AB_P(b1_bp),
    .RA_N(yb2_n), .RA_P(yb2_p), .RAB_N(yb2_bn), .RAB_P(yb2_bp),
    .Y_N(b2_n), .Y_P(b2_p), .YB_N(b2_bn), .YB_P(b2_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 3 inverse: yb2 = inv(b2), reset by yb3
  gr_crlinv_p3 u_ib2 (
    .A_N(b2_n), .A_P(b2_p), .AB_N(b2_bn), .AB_P(b2_bp),
    .RA_N(yb3_n), .RA_P(yb3_p), .RAB_N(yb3_bn), .RAB_P(yb3_bp),
    .Y_N(yb2_n), .Y_P(yb2_p), .YB_N(yb2_bn), .YB_P(yb2_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 2 forward: n2 = nand2(a1, b1), reset by ya2, yb2
  gr_crlnand2_p2 u_nand2 (
    .A_N(a1_n), .A_P(a1_p), .AB_N(a1_bn), .AB_P(a1_bp),
    .B_N(b1_n), .B_P(b1_p), .BB_N(b1_bn), .BB_P(b1_bp),
    .RA_N(ya2_n), .RA_P(ya2_p), .RAB_N(ya2_bn), .RAB_P(ya2_bp),
    .RB_N(yb2_n), .RB_P(yb2_p), .RBB_N(yb2_bn), .RBB_P(yb2_bp),
    .Y_N(n2_n), .Y_P(n2_p), .YB_N(n2_bn), .YB_P(n2_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 2 forward: x2 = buf2(m1), reset by yx2
  gr_crlbuf2_p2 u_fx2 (
    .A_N(m1_n), .A_P(m1_p), .AB_N(m1_bn), .AB_P(m1_bp),
    .RA_N(yx2_n), .RA_P(yx2_p), .RAB_N(yx2_bn), .RAB_P(yx2_bp),
    .Y_N(x2_n), .Y_P(x2_p), .YB_N(x2_bn), .YB_P(x2_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 3 inverse: yx2 = buf2(x2), reset by yx2_z
  gr_crlbuf2_p3 u_ix2 (
    .A_N(x2_n), .A_P(x2_p), .AB_N(x2_bn), .AB_P(x2_bp),
    .RA_N(yx2_z_n), .RA_P(yx2_z_p), .RAB_N(yx2_z_bn), .RAB_P(yx2_z_bp),
    .Y_N(yx2_n), .Y_P(yx2_p), .YB_N(yx2_bn), .YB_P(yx2_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 2 forward: m2 = maj3(a1, r1, m1), reset by ya2, ye2, yx2
  gr_crlmaj3_p2 u_maj2 (
    .A_N(a1_n), .A_P(a1_p), .AB_N(a1_bn), .AB_P(a1_bp),
    .B_N(r1_n), .B_P(r1_p), .BB_N(r1_bn), .BB_P(r1_bp),
    .C_N(m1_n), .C_P(m1_p), .CB_N(m1_bn), .CB_P(m1_bp),
    .RA_N(ya2_n), .RA_P(ya2_p), .RAB_N(ya2_bn), .RAB_P(ya2_bp),
    .RB_N(ye2_n), .RB_P(ye2_p), .RBB_N(ye2_bn), .RBB_P(ye2_bp),
    .RC_N(yx2_n), .RC_P(yx2_p), .RCB_N(yx2_bn), .RCB_P(yx2_bp),
    .Y_N(m2_n), .Y_P(m2_p), .YB_N(m2_bn), .YB_P(m2_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 3 forward: a3 = buf(a2), reset by ya3
  gr_crlbuf_p3 u_fa3 (
    .A_N(a2_n), .A_P(a2_p), .AB_N(a2_bn), .AB_P(a2_bp),
    .RA_N(ya3_n), .RA_P(ya3_p), .RAB_N(ya3_bn), .RAB_P(ya3_bp),
    .Y_N(a3_n), .Y_P(a3_p), .YB_N(a3_bn), .YB_P(a3_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 4 inverse: ya3 = buf(a3), reset by ya4
  gr_crlbuf_p4 u_ia3 (
    .A_N(a3_n), .A_P(a3_p), .AB_N(a3_bn), .AB_P(a3_bp),
    .RA_N(ya4_n), .RA_P(ya4_p), .RAB_N(ya4_bn), .RAB_P(ya4_bp),
    .Y_N(ya3_n), .Y_P(ya3_p), .YB_N(ya3_bn), .YB_P(ya3_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 3 forward: b3 = inv(b2), reset by yb3
  gr_crlinv_p3 u_fb3 (
    .A_N(b2_n), .A_P(b2_p), .AB_N(b2_bn), .AB_P(b2_bp),
    .RA_N(yb3_n), .RA_P(yb3_p), .RAB_N(yb3_bn), .RAB_P(yb3_bp),
    .Y_N(b3_n), .Y_P(b3_p), .YB_N(b3_bn), .YB_P(b3_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 4 inverse: yb3 = inv(b3), reset by yb4
  gr_crlinv_p4 u_ib3 (
    .A_N(b3_n), .A_P(b3_p), .AB_N(b3_bn), .AB_P(b3_bp),
    .RA_N(yb4_n), .RA_P(yb4_p), .RAB_N(yb4_bn), .RAB_P(yb4_bp),
    .Y_N(yb3_n), .Y_P(yb3_p), .YB_N(yb3_bn), .YB_P(yb3_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 3 forward: n3 = nand2(a2, b2), reset by ya3, yb3
  gr_crlnand2_p3 u_nand3 (
    .A_N(a2_n), .A_P(a2_p), .AB_N(a2_bn), .AB_P(a2_bp),
    .B_N(b2_n), .B_P(b2_p), .BB_N(b2_bn), .BB_P(b2_bp),
    .RA_N(ya3_n), .RA_P(ya3_p), .RAB_N(ya3_bn), .RAB_P(ya3_bp),
    .RB_N(yb3_n), .RB_P(yb3_p), .RBB_N(yb3_bn), .RBB_P(yb3_bp),
    .Y_N(n3_n), .Y_P(n3_p), .YB_N(n3_bn), .YB_P(n3_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 3 forward: x3 = inv2(m2), reset by yx3
  gr_crlinv2_p3 u_fx3 (
    .A_N(m2_n), .A_P(m2_p), .AB_N(m2_bn), .AB_P(m2_bp),
    .RA_N(yx3_n), .RA_P(yx3_p), .RAB_N(yx3_bn), .RAB_P(yx3_bp),
    .Y_N(x3_n), .Y_P(x3_p), .YB_N(x3_bn), .YB_P(x3_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 4 inverse: yx3 = inv2(x3), reset by ~yx3_z
  gr_crlinv2_p4 u_ix3 (
    .A_N(x3_n), .A_P(x3_p), .AB_N(x3_bn), .AB_P(x3_bp),
    .RA_N(yx3_z_bn), .RA_P(yx3_z_bp), .RAB_N(yx3_z_n), .RAB_P(yx3_z_p),
    .Y_N(yx3_n), .Y_P(yx3_p), .YB_N(yx3_bn), .YB_P(yx3_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 3 forward: m3 = maj3(a2, b2, m2), reset by ya3, yb3, yx3
  gr_crlmaj3_p3 u_maj3 (
    .A_N(a2_n), .A_P(a2_p), .AB_N(a2_bn), .AB_P(a2_bp),
    .B_N(b2_n), .B_P(b2_p), .BB_N(b2_bn), .BB_P(b2_bp),
    .C_N(m2_n), .C_P(m2_p), .CB_N(m2_bn), .CB_P(m2_bp),
    .RA_N(ya3_n), .RA_P(ya3_p), .RAB_N(ya3_bn), .RAB_P(ya3_bp),
    .RB_N(yb3_n), .RB_P(yb3_p), .RBB_N(yb3_bn), .RBB_P(yb3_bp),
    .RC_N(yx3_n), .RC_P(yx3_p), .RCB_N(yx3_bn), .RCB_P(yx3_bp),
    .Y_N(m3_n), .Y_P(m3_p), .YB_N(m3_bn), .YB_P(m3_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 4 forward: a4 = buf(a3), reset by ya4
  gr_crlbuf_p4 u_fa4 (
    .A_N(a3_n), .A_P(a3_p), .AB_N(a3_bn), .AB_P(a3_bp),
    .RA_N(ya4_n), .RA_P(ya4_p), .RAB_N(ya4_bn), .RAB_P(ya4_bp),
    .Y_N(a4_n), .Y_P(a4_p), .YB_N(a4_bn), .YB_P(a4_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 5 inverse: ya4 = buf(a4), reset by ya4_z
  gr_crlbuf_p1 u_ia4 (
    .A_N(a4_n), .A_P(a4_p), .AB_N(a4_bn), .AB_P(a4_bp),
    .RA_N(ya4_z_n), .RA_P(ya4_z_p), .RAB_N(ya4_z_bn), .RAB_P(ya4_z_bp),
    .Y_N(ya4_n), .Y_P(ya4_p), .YB_N(ya4_bn), .YB_P(ya4_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 4 forward: b4 = inv(b3), reset by yb4
  gr_crlinv_p4 u_fb4 (
    .A_N(b3_n), .A_P(b3_p), .AB_N(b3_bn), .AB_P(b3_bp),
    .RA_N(yb4_n), .RA_P(yb4_p), .RAB_N(yb4_bn), .RAB_P(yb4_bp),
    .Y_N(b4_n), .Y_P(b4_p), .YB_N(b4_bn), .YB_P(b4_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 5 inverse: yb4 = inv(b4), reset by ~yb4_z
  gr_crlinv_p1 u_ib4 (
    .A_N(b4_n), .A_P(b4_p), .AB_N(b4_bn), .AB_P(b4_bp),
    .RA_N(yb4_z_bn), .RA_P(yb4_z_bp), .RAB_N(yb4_z_n), .RAB_P(yb4_z_p),
    .Y_N(yb4_n), .Y_P(yb4_p), .YB_N(yb4_bn), .YB_P(yb4_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 4 forward: n4 = nand2(a3, b3), reset by ya4, yb4
  gr_crlnand2_p4 u_nand4 (
    .A_N(a3_n), .A_P(a3_p), .AB_N(a3_bn), .AB_P(a3_bp),
    .B_N(b3_n), .B_P(b3_p), .BB_N(b3_bn), .BB_P(b3_bp),
    .RA_N(ya4_n), .RA_P(ya4_p), .RAB_N(ya4_bn), .RAB_P(ya4_bp),
    .RB_N(yb4_n), .RB_P(yb4_p), .RBB_N(yb4_bn), .RBB_P(yb4_bp),
    .Y_N(n4_n), .Y_P(n4_p), .YB_N(n4_bn), .YB_P(n4_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 4 forward: x4 = buf2(m3), reset by yx4
  gr_crlbuf2_p4 u_fx4 (
    .A_N(m3_n), .A_P(m3_p), .AB_N(m3_bn), .AB_P(m3_bp),
    .RA_N(yx4_n), .RA_P(yx4_p), .RAB_N(yx4_bn), .RAB_P(yx4_bp),
    .Y_N(x4_n), .Y_P(x4_p), .YB_N(x4_bn), .YB_P(x4_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 5 inverse: yx4 = buf2(x4), reset by yx4_z
  gr_crlbuf2_p1 u_ix4 (
    .A_N(x4_n), .A_P(x4_p), .AB_N(x4_bn), .AB_P(x4_bp),
    .RA_N(yx4_z_n), .RA_P(yx4_z_p), .RAB_N(yx4_z_bn), .RAB_P(yx4_z_bp),
    .Y_N(yx4_n), .Y_P(yx4_p), .YB_N(yx4_bn), .YB_P(yx4_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 4 forward: m4 = maj3(a3, b3, m3), reset by ya4, yb4, yx4
  gr_crlmaj3_p4 u_maj4 (
    .A_N(a3_n), .A_P(a3_p), .AB_N(a3_bn), .AB_P(a3_bp),
    .B_N(b3_n), .B_P(b3_p), .BB_N(b3_bn), .BB_P(b3_bp),
    .C_N(m3_n), .C_P(m3_p), .CB_N(m3_bn), .CB_P(m3_bp),
    .RA_N(ya4_n), .RA_P(ya4_p), .RAB_N(ya4_bn), .RAB_P(ya4_bp),
    .RB_N(yb4_n), .RB_P(yb4_p), .RBB_N(yb4_bn), .RBB_P(yb4_bp),
    .RC_N(yx4_n), .RC_P(yx4_p), .RCB_N(yx4_bn), .RCB_P(yx4_bp),
    .Y_N(m4_n), .Y_P(m4_p), .YB_N(m4_bn), .YB_P(m4_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 2 forward: e2 = buf(r1), reset by ye2
  gr_crlbuf_p2 u_fe2 (
    .A_N(r1_n), .A_P(r1_p), .AB_N(r1_bn), .AB_P(r1_bp),
    .RA_N(ye2_n), .RA_P(ye2_p), .RAB_N(ye2_bn), .RAB_P(ye2_bp),
    .Y_N(e2_n), .Y_P(e2_p), .YB_N(e2_bn), .YB_P(e2_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 3 inverse: ye2 = buf(e2), reset by ye2_z
  gr_crlbuf_p3 u_ie2 (
    .A_N(e2_n), .A_P(e2_p), .AB_N(e2_bn), .AB_P(e2_bp),
    .RA_N(ye2_z_n), .RA_P(ye2_z_p), .RAB_N(ye2_z_bn), .RAB_P(ye2_z_bp),
    .Y_N(ye2_n), .Y_P(ye2_p), .YB_N(ye2_bn), .YB_P(ye2_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // static output q_i latches e2 (stage 2) while its window pair is up
  gr_rout_p1 u_rout (
    .A_N(e2_n), .A_P(e2_p), .AB_N(e2_bn), .AB_P(e2_bp),
    .Q(q_i),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // switch: q_i <-> q while en = 1 and enb = 0 (static)
  gr_drvsw1 u_sw (
    .A(q_i), .B(q), .EN_N(en), .EN_P(enb),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 1 retractile: rb = rbuf(h0), held inputs, retracts with its rails
  gr_rbuf_p1 u_rbuf (
    .A_N(h0_n), .A_P(h0_p), .AB_N(h0_bn), .AB_P(h0_bp),
    .Y_N(rb_n), .Y_P(rb_p), .YB_N(rb_bn), .YB_P(rb_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 1 retractile: rx = rxor2(h0, h1), held inputs, retracts with its rails
  gr_rxor2_p1 u_rxor (
    .A_N(h0_n), .A_P(h0_p), .AB_N(h0_bn), .AB_P(h0_bp),
    .B_N(h1_n), .B_P(h1_p), .BB_N(h1_bn), .BB_P(h1_bp),
    .Y_N(rx_n), .Y_P(rx_p), .YB_N(rx_bn), .YB_P(rx_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 1 retractile: rm = rmaj3(h0, h1, h2), held inputs, retracts with its rails
  gr_rmaj3_p1 u_rmaj (
    .A_N(h0_n), .A_P(h0_p), .AB_N(h0_bn), .AB_P(h0_bp),
    .B_N(h1_n), .B_P(h1_p), .BB_N(h1_bn), .BB_P(h1_bp),
    .C_N(h2_n), .C_P(h2_p), .CB_N(h2_bn), .CB_P(h2_bp),
    .Y_N(rm_n), .Y_P(rm_p), .YB_N(rm_bn), .YB_P(rm_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 3 end: yx1_z = sink(yx1), reset by its clears
  gr_crlsink_p3 u_ix1_sink (
    .A_N(yx1_n), .A_P(yx1_p), .AB_N(yx1_bn), .AB_P(yx1_bp),
    .Y_N(yx1_z_n), .Y_P(yx1_z_p), .YB_N(yx1_z_bn), .YB_P(yx1_z_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 4 end: yx2_z = sink(yx2), reset by its clears
  gr_crlsink_p4 u_ix2_sink (
    .A_N(yx2_n), .A_P(yx2_p), .AB_N(yx2_bn), .AB_P(yx2_bp),
    .Y_N(yx2_z_n), .Y_P(yx2_z_p), .YB_N(yx2_z_bn), .YB_P(yx2_z_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 5 end: yx3_z = sink(yx3), reset by its clears
  gr_crlsink_p1 u_ix3_sink (
    .A_N(yx3_n), .A_P(yx3_p), .AB_N(yx3_bn), .AB_P(yx3_bp),
    .Y_N(yx3_z_n), .Y_P(yx3_z_p), .YB_N(yx3_z_bn), .YB_P(yx3_z_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 6 end: ya4_z = sink(ya4), reset by its clears
  gr_crlsink_p2 u_ia4_sink (
    .A_N(ya4_n), .A_P(ya4_p), .AB_N(ya4_bn), .AB_P(ya4_bp),
    .Y_N(ya4_z_n), .Y_P(ya4_z_p), .YB_N(ya4_z_bn), .YB_P(ya4_z_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 6 end: yb4_z = sink(yb4), reset by its clears
  gr_crlsink_p2 u_ib4_sink (
    .A_N(yb4_n), .A_P(yb4_p), .AB_N(yb4_bn), .AB_P(yb4_bp),
    .Y_N(yb4_z_n), .Y_P(yb4_z_p), .YB_N(yb4_z_bn), .YB_P(yb4_z_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 6 end: yx4_z = sink(yx4), reset by its clears
  gr_crlsink_p2 u_ix4_sink (
    .A_N(yx4_n), .A_P(yx4_p), .AB_N(yx4_bn), .AB_P(yx4_bp),
    .Y_N(yx4_z_n), .Y_P(yx4_z_p), .YB_N(yx4_z_bn), .YB_P(yx4_z_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 4 end: ye2_z = sink(ye2), reset by its clears
  gr_crlsink_p4 u_ie2_sink (
    .A_N(ye2_n), .A_P(ye2_p), .AB_N(ye2_bn), .AB_P(ye2_bp),
    .Y_N(ye2_z_n), .Y_P(ye2_z_p), .YB_N(ye2_z_bn), .YB_P(ye2_z_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
endmodule
`default_nettype wire
