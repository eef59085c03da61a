// gr_parity8: CRL netlist, four wires a signal (<s>_n, <s>_p, <s>_bn, <s>_bp)
// written from gr_parity8.py by gilt_ramp/netlist.py; do not edit
`default_nettype none
module gr_parity8 (
  input  wire PHI1, PHI2, PHI1B, PHI2B,
  input  wire d0_n, d0_p, d0_bn, d0_bp,
  input  wire d1_n, d1_p, d1_bn, d1_bp,
  input  wire d2_n, d2_p, d2_bn, d2_bp,
  input  wire d3_n, d3_p, d3_bn, d3_bp,
  input  wire d4_n, d4_p, d4_bn, d4_bp,
  input  wire d5_n, d5_p, d5_bn, d5_bp,
  input  wire d6_n, d6_p, d6_bn, d6_bp,
  input  wire d7_n, d7_p, d7_bn, d7_bp,
  output wire y0_n, y0_p, y0_bn, y0_bp,
  output wire y1_n, y1_p, y1_bn, y1_bp,
  output wire par_n, par_p, par_bn, par_bp
);
  wire par_a_n, par_a_p, par_a_bn, par_a_bp;
  wire par_a_f_n, par_a_f_p, par_a_f_bn, par_a_f_bp;
  wire par_a_f_r_n, par_a_f_r_p, par_a_f_r_bn, par_a_f_r_bp;
  wire par_a_f_r_z_n, par_a_f_r_z_p, par_a_f_r_z_bn, par_a_f_r_z_bp;
  wire par_b_n, par_b_p, par_b_bn, par_b_bp;
  wire par_b_f_n, par_b_f_p, par_b_f_bn, par_b_f_bp;
  wire par_b_f_r_n, par_b_f_r_p, par_b_f_r_bn, par_b_f_r_bp;
  wire par_b_f_r_z_n, par_b_f_r_z_p, par_b_f_r_z_bn, par_b_f_r_z_bp;
  wire par_na_n, par_na_p, par_na_bn, par_na_bp;
  wire par_na_f_n, par_na_f_p, par_na_f_bn, par_na_f_bp;
  wire par_na_f_r_n, par_na_f_r_p, par_na_f_r_bn, par_na_f_r_bp;
  wire par_na_f_r_z_n, par_na_f_r_z_p, par_na_f_r_z_bn, par_na_f_r_z_bp;
  wire par_na_r_n, par_na_r_p, par_na_r_bn, par_na_r_bp;
  wire par_nb_n, par_nb_p, par_nb_bn, par_nb_bp;
  wire par_nb_f_n, par_nb_f_p, par_nb_f_bn, par_nb_f_bp;
  wire par_nb_f_r_n, par_nb_f_r_p, par_nb_f_r_bn, par_nb_f_r_bp;
  wire par_nb_f_r_z_n, par_nb_f_r_z_p, par_nb_f_r_z_bn, par_nb_f_r_z_bp;
  wire par_nb_r_n, par_nb_r_p, par_nb_r_bn, par_nb_r_bp;
  wire par_p_n, par_p_p, par_p_bn, par_p_bp;
  wire par_p_f_n, par_p_f_p, par_p_f_bn, par_p_f_bp;
  wire par_p_f_r_n, par_p_f_r_p, par_p_f_r_bn, par_p_f_r_bp;
  wire par_p_f_r_z_n, par_p_f_r_z_p, par_p_f_r_z_bn, par_p_f_r_z_bp;
  wire par_q_n, par_q_p, par_q_bn, par_q_bp;
  wire par_q_f_n, par_q_f_p, par_q_f_bn, par_q_f_bp;
  wire par_q_f_r_n, par_q_f_r_p, par_q_f_r_bn, par_q_f_r_bp;
  wire par_q_f_r_z_n, par_q_f_r_z_p, par_q_f_r_z_bn, par_q_f_r_z_bp;
  wire x01_n, x01_p, x01_bn, x01_bp;
  wire x01_a_n, x01_a_p, x01_a_bn, x01_a_bp;
  wire x01_a_f_n, x01_a_f_p, x01_a_f_bn, x01_a_f_bp;
  wire x01_a_f_r_n, x01_a_f_r_p, x01_a_f_r_bn, x01_a_f_r_bp;
  wire x01_a_f_r_z_n, x01_a_f_r_z_p, x01_a_f_r_z_bn, x01_a_f_r_z_bp;
  wire x01_b_n, x01_b_p, x01_b_bn, x01_b_bp;
  wire x01_b_f_n, x01_b_f_p, x01_b_f_bn, x01_b_f_bp;
  wire x01_b_f_r_n, x01_b_f_r_p, x01_b_f_r_bn, x01_b_f_r_bp;
  wire x01_b_f_r_z_n, x01_b_f_r_z_p, x01_b_f_r_z_bn, x01_b_f_r_z_bp;
  wire x01_na_n, x01_na_p, x01_na_bn, x01_na_bp;
  wire x01_na_f_n, x01_na_f_p, x01_na_f_bn, x01_na_f_bp;
  wire x01_na_f_r_n, x01_na_f_r_p, x01_na_f_r_bn, x01_na_f_r_bp;
  wire x01_na_f_r_z_n, x01_na_f_r_z_p, x01_na_f_r_z_bn, x01_na_f_r_z_bp;
  wire x01_na_r_n, x01_na_r_p, x01_na_r_bn, x01_na_r_bp;
  wire x01_nb_n, x01_nb_p, x01_nb_bn, x01_nb_bp;
  wire x01_nb_f_n, x01_nb_f_p, x01_nb_f_bn, x01_nb_f_bp;
  wire x01_nb_f_r_n, x01_nb_f_r_p, x01_nb_f_r_bn, x01_nb_f_r_bp;
  wire x01_nb_f_r_z_n, x01_nb_f_r_z_p, x01_nb_f_r_z_bn, x01_nb_f_r_z_bp;
  wire x01_nb_r_n, x01_nb_r_p, x01_nb_r_bn, x01_nb_r_bp;
  wire x01_p_n, x01_p_p, x01_p_bn, x01_p_bp;
  wire x01_p_f_n, x01_p_f_p, x01_p_f_bn, x01_p_f_bp;
  wire x01_p_f_r_n, x01_p_f_r_p, x01_p_f_r_bn, x01_p_f_r_bp;
  wire x01_p_f_r_z_n, x01_p_f_r_z_p, x01_p_f_r_z_bn, x01_p_f_r_z_bp;
  wire x01_q_n, x01_q_p, x01_q_bn, x01_q_bp;
  wire x01_q_f_n, x01_q_f_p, x01_q_f_bn, x01_q_f_bp;
  wire x01_q_f_r_n, x01_q_f_r_p, x01_q_f_r_bn, x01_q_f_r_bp;
  wire x01_q_f_r_z_n, x01_q_f_r_z_p, x01_q_f_r_z_bn, x01_q_f_r_z_bp;
  wire x23_n, x23_p, x23_bn, x23_bp;
  wire x23_a_n, x23_a_p, x23_a_bn, x23_a_bp;
  wire x23_a_f_n, x23_a_f_p, x23_a_f_bn, x23_a_f_bp;
  wire x23_a_f_r_n, x23_a_f_r_p, x23_a_f_r_bn, x23_a_f_r_bp;
  wire x23_a_f_r_z_n, x23_a_f_r_z_p, x23_a_f_r_z_bn, x23_a_f_r_z_bp;
  wire x23_b_n, x23_b_p, x23_b_bn, x23_b_bp;
  wire x23_b_f_n, x23_b_f_p, x23_b_f_bn, x23_b_f_bp;
  wire x23_b_f_r_n, x23_b_f_r_p, x23_b_f_r_bn, x23_b_f_r_bp;
  wire x23_b_f_r_z_n, x23_b_f_r_z_p, x23_b_f_r_z_bn, x23_b_f_r_z_bp;
  wire x23_na_n, x23_na_p, x23_na_bn, x23_na_bp;
  wire x23_na_f_n, x23_na_f_p, x23_na_f_bn, x23_na_f_bp;
  wire x23_na_f_r_n, x23_na_f_r_p, x23_na_f_r_bn, x23_na_f_r_bp;
  wire x23_na_f_r_z_n, x23_na_f_r_z_p, x23_na_f_r_z_bn, x23_na_f_r_z_bp;
  wire x23_na_r_n, x23_na_r_p, x23_na_r_bn, x23_na_r_bp;
  wire x23_nb_n, x23_nb_p, x23_nb_bn, x23_nb_bp;
  wire x23_nb_f_n, x23_nb_f_p, x23_nb_f_bn, x23_nb_f_bp;
  wire x23_nb_f_r_n, x23_nb_f_r_p, x23_nb_f_r_bn, x23_nb_f_r_bp;
  wire x23_nb_f_r_z_n, x23_nb_f_r_z_p, x23_nb_f_r_z_bn, x23_nb_f_r_z_bp;
  wire x23_nb_r_n, x23_nb_r_p, x23_nb_r_bn, x23_nb_r_bp;
  wire x23_p_n, x23_p_p, x23_p_bn, x23_p_bp;
  wire x23_p_f_n, x23_p_f_p, x23_p_f_bn, x23_p_f_bp;
  wire x23_p_f_r_n, x23_p_f_r_p, x23_p_f_r_bn, x23_p_f_r_bp;
  wire x23_p_f_r_z_n, x23_p_f_r_z_p, x23_p_f_r_z_bn, x23_p_f_r_z_bp;
  wire x23_q_n, x23_q_p, x23_q_bn, x23_q_bp;
  wire x23_q_f_n, x23_q_f_p, x23_q_f_bn, x23_q_f_bp;
  wire x23_q_f_r_n, x23_q_f_r_p, x23_q_f_r_bn, x23_q_f_r_bp;
  wire x23_q_f_r_z_n, x23_q_f_r_z_p, x23_q_f_r_z_bn, x23_q_f_r_z_bp;
  wire x45_n, x45_p, x45_bn, x45_bp;
  wire x45_a_n, x45_a_p, x45_a_bn, x45_a_bp;
  wire x45_a_f_n, x45_a_f_p, x45_a_f_bn, x45_a_f_bp;
  wire x45_a_f_r_n, x45_a_f_r_p, x45_a_f_r_bn, x45_a_f_r_bp;
  wire x45_a_f_r_z_n, x45_a_f_r_z_p, x45_a_f_r_z_bn, x45_a_f_r_z_bp;
  wire x45_b_n, x45_b_p, x45_b_bn, x45_b_bp;
  wire x45_b_f_n, x45_b_f_p, x45_b_f_bn, x45_b_f_bp;
  wire x45_b_f_r_n, x45_b_f_r_p, x45_b_f_r_bn, x45_b_f_r_bp;
  wire x45_b_f_r_z_n, x45_b_f_r_z_p, x45_b_f_r_z_bn, x45_b_f_r_z_bp;
  wire x45_na_n, x45_na_p, x45_na_bn, x45_na_bp;
  wire x45_na_f_n, x45_na_f_p, x45_na_f_bn, x45_na_f_bp;
  wire x45_na_f_r_n, x45_na_f_r_p, x45_na_f_r_bn, x45_na_f_r_bp;
  wire x45_na_f_r_z_n, x45_na_f_r_z_p, x45_na_f_r_z_bn, x45_na_f_r_z_bp;
  wire x45_na_r_n, x45_na_r_p, x45_na_r_bn, x45_na_r_bp;
  wire x45_nb_n, x45_nb_p, x45_nb_bn, x45_nb_bp;
  wire x45_nb_f_n, x45_nb_f_p, x45_nb_f_bn, x45_nb_f_bp;
  wire x45_nb_f_r_n, x45_nb_f_r_p, x45_nb_f_r_bn, x45_nb_f_r_bp;
  wire x45_nb_f_r_z_n, x45_nb_f_r_z_p, x45_nb_f_r_z_bn, x45_nb_f_r_z_bp;
  wire x45_nb_r_n, x45_nb_r_p, x45_nb_r_bn, x45_nb_r_bp;
  wire x45_p_n, x45_p_p, x45_p_bn, x45_p_bp;
  wire x45_p_f_n, x45_p_f_p, x45_p_f_bn, x45_p_f_bp;
  wire x45_p_f_r_n, x45_p_f_r_p, x45_p_f_r_bn, x45_p_f_r_bp;
  wire x45_p_f_r_z_n, x45_p_f_r_z_p, x45_p_f_r_z_bn, x45_p_f_r_z_bp;
  wire x45_q_n, x45_q_p, x45_q_bn, x45_q_bp;
  wire x45_q_f_n, x45_q_f_p, x45_q_f_bn, x45_q_f_bp;
  wire x45_q_f_r_n, x45_q_f_r_p, x45_q_f_r_bn, x45_q_f_r_bp;
  wire x45_q_f_r_z_n, x45_q_f_r_z_p, x45_q_f_r_z_bn, x45_q_f_r_z_bp;
  wire x67_n, x67_p, x67_bn, x67_bp;
  wire x67_a_n, x67_a_p, x67_a_bn, x67_a_bp;
  wire x67_a_f_n, x67_a_f_p, x67_a_f_bn, x67_a_f_bp;
  wire x67_a_f_r_n, x67_a_f_r_p, x67_a_f_r_bn, x67_a_f_r_bp;
  wire x67_a_f_r_z_n, x67_a_f_r_z_p, x67_a_f_r_z_bn, x67_a_f_r_z_bp;
  wire x67_b_n, x67_b_p, x67_b_bn, x67_b_bp;
  wire x67_b_f_n, x67_b_f_p, x67_b_f_bn, x67_b_f_bp;
  wire x67_b_f_r_n, x67_b_f_r_p, x67_b_f_r_bn, x67_b_f_r_bp;
  wire x67_b_f_r_z_n, x67_b_f_r_z_p, x67_b_f_r_z_bn, x67_b_f_r_z_bp;
  wire x67_na_n, x67_na_p, x67_na_bn, x67_na_bp;
  wire x67_na_f_n, x67_na_f_p, x67_na_f_bn, x67_na_f_bp;
  wire x67_na_f_r_n, x67_na_f_r_p, x67_na_f_r_bn, x67_na_f_r_bp;
  wire x67_na_f_r_z_n, x67_na_f_r_z_p, x67_na_f_r_z_bn, x67_na_f_r_z_bp;
  wire x67_na_r_n, x67_na_r_p, x67_na_r_bn, x67_na_r_bp;
  wire x67_nb_n, x67_nb_p, x67_nb_bn, x67_nb_bp;
  wire x67_nb_f_n, x67_nb_f_p, x67_nb_f_bn, x67_nb_f_bp;
  wire x67_nb_f_r_n, x67_nb_f_r_p, x67_nb_f_r_bn, x67_nb_f_r_bp;
  wire x67_nb_f_r_z_n, x67_nb_f_r_z_p, x67_nb_f_r_z_bn, x67_nb_f_r_z_bp;
  wire x67_nb_r_n, x67_nb_r_p, x67_nb_r_bn, x67_nb_r_bp;
  wire x67_p_n, x67_p_p, x67_p_bn, x67_p_bp;
  wire x67_p_f_n, x67_p_f_p, x67_p_f_bn, x67_p_f_bp;
  wire x67_p_f_r_n, x67_p_f_r_p, x67_p_f_r_bn, x67_p_f_r_bp;
  wire x67_p_f_r_z_n, x67_p_f_r_z_p, x67_p_f_r_z_bn, x67_p_f_r_z_bp;
  wire x67_q_n, x67_q_p, x67_q_bn, x67_q_bp;
  wire x67_q_f_n, x67_q_f_p, x67_q_f_bn, x67_q_f_bp;
  wire x67_q_f_r_n, x67_q_f_r_p, x67_q_f_r_bn, x67_q_f_r_bp;
  wire x67_q_f_r_z_n, x67_q_f_r_z_p, x67_q_f_r_z_bn, x67_q_f_r_z_bp;
  wire y0_a_n, y0_a_p, y0_a_bn, y0_a_bp;
  wire y0_a_f_n, y0_a_f_p, y0_a_f_bn, y0_a_f_bp;
  wire y0_a_f_r_n, y0_a_f_r_p, y0_a_f_r_bn, y0_a_f_r_bp;
  wire y0_a_f_r_z_n, y0_a_f_r_z_p, y0_a_f_r_z_bn, y0_a_f_r_z_bp;
  wire y0_b_n, y0_b_p, y0_b_bn, y0_b_bp;
  wire y0_b_f_n, y0_b_f_p, y0_b_f_bn, y0_b_f_bp;
  wire y0_b_f_r_n, y0_b_f_r_p, y0_b_f_r_bn, y0_b_f_r_bp;
  wire y0_b_f_r_z_n, y0_b_f_r_z_p, y0_b_f_r_z_bn, y0_b_f_r_z_bp;
  wire y0_na_n, y0_na_p, y0_na_bn, y0_na_bp;
  wire y0_na_f_n, y0_na_f_p, y0_na_f_bn, y0_na_f_bp;
  wire y0_na_f_r_n, y0_na_f_r_p, y0_na_f_r_bn, y0_na_f_r_bp;
  wire y0_na_f_r_z_n, y0_na_f_r_z_p, y0_na_f_r_z_bn, y0_na_f_r_z_bp;
  wire y0_na_r_n, y0_na_r_p, y0_na_r_bn, y0_na_r_bp;
  wire y0_nb_n, y0_nb_p, y0_nb_bn, y0_nb_bp;
  wire y0_nb_f_n, y0_nb_f_p, y0_nb_f_bn, y0_nb_f_bp;
  wire y0_nb_f_r_n, y0_nb_f_r_p, y0_nb_f_r_bn, y0_nb_f_r_bp;
  wire y0_nb_f_r_z_n, y0_nb_f_r_z_p, y0_nb_f_r_z_bn, y0_nb_f_r_z_bp;
  wire y0_nb_r_n, y0_nb_r_p, y0_nb_r_bn, y0_nb_r_bp;
  wire y0_p_n, y0_p_p, y0_p_bn, y0_p_bp;
  wire y0_p_f_n, y0_p_f_p, y0_p_f_bn, y0_p_f_bp;
  wire y0_p_f_r_n, y0_p_f_r_p, y0_p_f_r_bn, y0_p_f_r_bp;
  wire y0_p_f_r_z_n, y0_p_f_r_z_p, y0_p_f_r_z_bn, y0_p_f_r_z_bp;
  wire y0_q_n, y0_q_p, y0_q_bn, y0_q_bp;
  wire y0_q_f_n, y0_q_f_p, y0_q_f_bn, y0_q_f_bp;
  wire y0_q_f_r_n, y0_q_f_r_p, y0_q_f_r_bn, y0_q_f_r_bp;
  wire y0_q_f_r_z_n, y0_q_f_r_z_p, y0_q_f_r_z_bn, y0_q_f_r_z_bp;
  wire y1_a_n, y1_a_p, y1_a_bn, y1_a_bp;
  wire y1_a_f_n, y1_a_f_p, y1_a_f_bn, y1_a_f_bp;
  wire y1_a_f_r_n, y1_a_f_r_p, y1_a_f_r_bn, y1_a_f_r_bp;
  wire y1_a_f_r_z_n, y1_a_f_r_z_p, y1_a_f_r_z_bn, y1_a_f_r_z_bp;
  wire y1_b_n, y1_b_p, y1_b_bn, y1_b_bp;
  wire y1_b_f_n, y1_b_f_p, y1_b_f_bn, y1_b_f_bp;
  wire y1_b_f_r_n, y1_b_f_r_p, y1_b_f_r_bn, y1_b_f_r_bp;
  wire y1_b_f_r_z_n, y1_b_f_r_z_p, y1_b_f_r_z_bn, y1_b_f_r_z_bp;
  wire y1_na_n, y1_na_p, y1_na_bn, y1_na_bp;
  wire y1_na_f_n, y1_na_f_p, y1_na_f_bn, y1_na_f_bp;
  wire y1_na_f_r_n, y1_na_f_r_p, y1_na_f_r_bn, y1_na_f_r_bp;
  wire y1_na_f_r_z_n, y1_na_f_r_z_p, y1_na_f_r_z_bn, y1_na_f_r_z_bp;
  wire y1_na_r_n, y1_na_r_p, y1_na_r_bn, y1_na_r_bp;
  wire y1_nb_n, y1_nb_p, y1_nb_bn, y1_nb_bp;
  wire y1_nb_f_n, y1_nb_f_p, y1_nb_f_bn, y1_nb_f_bp;
  wire y1_nb_f_r_n, y1_nb_f_r_p, y1_nb_f_r_bn, y1_nb_f_r_bp;
  wire y1_nb_f_r_z_n, y1_nb_f_r_z_p, y1_nb_f_r_z_bn, y1_nb_f_r_z_bp;
  wire y1_nb_r_n, y1_nb_r_p, y1_nb_r_bn, y1_nb_r_bp;
  wire y1_p_n, y1_p_p, y1_p_bn, y1_p_bp;
  wire y1_p_f_n, y1_p_f_p, y1_p_f_bn, y1_p_f_bp;
  wire y1_p_f_r_n, y1_p_f_r_p, y1_p_f_r_bn, y1_p_f_r_bp;
  wire y1_p_f_r_z_n, y1_p_f_r_z_p, y1_p_f_r_z_bn, y1_p_f_r_z_bp;
  wire y1_q_n, y1_q_p, y1_q_bn, y1_q_bp;
  wire y1_q_f_n, y1_q_f_p, y1_q_f_bn, y1_q_f_bp;
  wire y1_q_f_r_n, y1_q_f_r_p, y1_q_f_r_bn, y1_q_f_r_bp;
  wire y1_q_f_r_z_n, y1_q_f_r_z_p, y1_q_f_r_z_bn, y1_q_f_r_z_bp;
  // stage 1 forward: x01_na = inv(d0), reset by x01_na_r
  gr_crlinv_p1 u_x01_na (
    .A_N(d0_n), .A_P(d0_p), .AB_N(d0_bn), .AB_P(d0_bp),
    .RA_N(x01_na_r_n), .RA_P(x01_na_r_p), .RAB_N(x01_na_r_bn), .RAB_P(x01_na_r_bp),
    .Y_N(x01_na_n), .Y_P(x01_na_p), .YB_N(x01_na_bn), .YB_P(x01_na_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 2 inverse: x01_na_r = inv(x01_na), reset by x01_na_f_r
  gr_crlinv_p2 u_x01_na_r (
    .A_N(x01_na_n), .A_P(x01_na_p), .AB_N(x01_na_bn), .AB_P(x01_na_bp),
    .RA_N(x01_na_f_r_n), .RA_P(x01_na_f_r_p), .RAB_N(x01_na_f_r_bn), .RAB_P(x01_na_f_r_bp),
    .Y_N(x01_na_r_n), .Y_P(x01_na_r_p), .YB_N(x01_na_r_bn), .YB_P(x01_na_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 1 forward: x01_nb = inv(d1), reset by x01_nb_r
  gr_crlinv_p1 u_x01_nb (
    .A_N(d1_n), .A_P(d1_p), .AB_N(d1_bn), .AB_P(d1_bp),
    .RA_N(x01_nb_r_n), .RA_P(x01_nb_r_p), .RAB_N(x01_nb_r_bn), .RAB_P(x01_nb_r_bp),
    .Y_N(x01_nb_n), .Y_P(x01_nb_p), .YB_N(x01_nb_bn), .YB_P(x01_nb_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 2 inverse: x01_nb_r = inv(x01_nb), reset by x01_nb_f_r
  gr_crlinv_p2 u_x01_nb_r (
    .A_N(x01_nb_n), .A_P(x01_nb_p), .AB_N(x01_nb_bn), .AB_P(x01_nb_bp),
    .RA_N(x01_nb_f_r_n), .RA_P(x01_nb_f_r_p), .RAB_N(x01_nb_f_r_bn), .RAB_P(x01_nb_f_r_bp),
    .Y_N(x01_nb_r_n), .Y_P(x01_nb_r_p), .YB_N(x01_nb_r_bn), .YB_P(x01_nb_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 1 forward: x01_a = buf(d0), reset by x01_na_r
  gr_crlbuf_p1 u_x01_a (
    .A_N(d0_n), .A_P(d0_p), .AB_N(d0_bn), .AB_P(d0_bp),
    .RA_N(x01_na_r_n), .RA_P(x01_na_r_p), .RAB_N(x01_na_r_bn), .RAB_P(x01_na_r_bp),
    .Y_N(x01_a_n), .Y_P(x01_a_p), .YB_N(x01_a_bn), .YB_P(x01_a_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 1 forward: x01_b = buf(d1), reset by x01_nb_r
  gr_crlbuf_p1 u_x01_b (
    .A_N(d1_n), .A_P(d1_p), .AB_N(d1_bn), .AB_P(d1_bp),
    .RA_N(x01_nb_r_n), .RA_P(x01_nb_r_p), .RAB_N(x01_nb_r_bn), .RAB_P(x01_nb_r_bp),
    .Y_N(x01_b_n), .Y_P(x01_b_p), .YB_N(x01_b_bn), .YB_P(x01_b_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 2 forward: x01_p = nand2(x01_a, x01_nb), reset by x01_a_f_r, x01_nb_f_r
  gr_crlnand2_p2 u_x01_p (
    .A_N(x01_a_n), .A_P(x01_a_p), .AB_N(x01_a_bn), .AB_P(x01_a_bp),
    .B_N(x01_nb_n), .B_P(x01_nb_p), .BB_N(x01_nb_bn), .BB_P(x01_nb_bp),
    .RA_N(x01_a_f_r_n), .RA_P(x01_a_f_r_p), .RAB_N(x01_a_f_r_bn), .RAB_P(x01_a_f_r_bp),
    .RB_N(x01_nb_f_r_n), .RB_P(x01_nb_f_r_p), .RBB_N(x01_nb_f_r_bn), .RBB_P(x01_nb_f_r_bp),
    .Y_N(x01_p_n), .Y_P(x01_p_p), .YB_N(x01_p_bn), .YB_P(x01_p_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 2 forward: x01_q = nand2(x01_na, x01_b), reset by x01_na_f_r, x01_b_f_r
  gr_crlnand2_p2 u_x01_q (
    .A_N(x01_na_n), .A_P(x01_na_p), .AB_N(x01_na_bn), .AB_P(x01_na_bp),
    .B_N(x01_b_n), .B_P(x01_b_p), .BB_N(x01_b_bn), .BB_P(x01_b_bp),
    .RA_N(x01_na_f_r_n), .RA_P(x01_na_f_r_p), .RAB_N(x01_na_f_r_bn), .RAB_P(x01_na_f_r_bp),
    .RB_N(x01_b_f_r_n), .RB_P(x01_b_f_r_p), .RBB_N(x01_b_f_r_bn), .RBB_P(x01_b_f_r_bp),
    .Y_N(x01_q_n), .Y_P(x01_q_p), .YB_N(x01_q_bn), .YB_P(x01_q_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 3 forward: x01 = nand2(x01_p, x01_q), reset by x01_p_f_r, x01_q_f_r
  gr_crlnand2_p3 u_x01 (
    .A_N(x01_p_n), .A_P(x01_p_p), .AB_N(x01_p_bn), .AB_P(x01_p_bp),
    .B_N(x01_q_n), .B_P(x01_q_p), .BB_N(x01_q_bn), .BB_P(x01_q_bp),
    .RA_N(x01_p_f_r_n), .RA_P(x01_p_f_r_p), .RAB_N(x01_p_f_r_bn), .RAB_P(x01_p_f_r_bp),
    .RB_N(x01_q_f_r_n), .RB_P(x01_q_f_r_p), .RBB_N(x01_q_f_r_bn), .RBB_P(x01_q_f_r_bp),
    .Y_N(x01_n), .Y_P(x01_p), .YB_N(x01_bn), .YB_P(x01_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 1 forward: x23_na = inv(d2), reset by x23_na_r
  gr_crlinv_p1 u_x23_na (
    .A_N(d2_n), .A_P(d2_p), .AB_N(d2_bn), .AB_P(d2_bp),
    .RA_N(x23_na_r_n), .RA_P(x23_na_r_p), .RAB_N(x23_na_r_bn), .RAB_P(x23_na_r_bp),
    .Y_N(x23_na_n), .Y_P(x23_na_p), .YB_N(x23_na_bn), .YB_P(x23_na_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 2 inverse: x23_na_r = inv(x23_na), reset by x23_na_f_r
  gr_crlinv_p2 u_x23_na_r (
    .A_N(x23_na_n), .A_P(x23_na_p), .AB_N(x23_na_bn), .AB_P(x23_na_bp),
    .RA_N(x23_na_f_r_n), .RA_P(x23_na_f_r_p), .RAB_N(x23_na_f_r_bn), .RAB_P(x23_na_f_r_bp),
    .Y_N(x23_na_r_n), .Y_P(x23_na_r_p), .YB_N(x23_na_r_bn), .YB_P(x23_na_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 1 forward: x23_nb = inv(d3), reset by x23_nb_r
  gr_crlinv_p1 u_x23_nb (
    .A_N(d3_n), .A_P(d3_p), .AB_N(d3_bn), .AB_P(d3_bp),
    .RA_N(x23_nb_r_n), .RA_P(x23_nb_r_p), .RAB_N(x23_nb_r_bn), .RAB_P(x23_nb_r_bp),
    .Y_N(x23_nb_n), .Y_P(x23_nb_p), .YB_N(x23_nb_bn), .YB_P(x23_nb_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 2 inverse: x23_nb_r = inv(x23_nb), reset by x23_nb_f_r
  gr_crlinv_p2 u_x23_nb_r (
    .A_N(x23_nb_n), .A_P(x23_nb_p), .AB_N(x23_nb_bn), .AB_P(x23_nb_bp),
    .RA_N(x23_nb_f_r_n), .RA_P(x23_nb_f_r_p), .RAB_N(x23_nb_f_r_bn), .RAB_P(x23_nb_f_r_bp),
    .Y_N(x23_nb_r_n), .Y_P(x23_nb_r_p), .YB_N(x23_nb_r_bn), .YB_P(x23_nb_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 1 forward: x23_a = buf(d2), reset by x23_na_r
  gr_crlbuf_p1 u_x23_a (
    .A_N(d2_n), .A_P(d2_p), .AB_N(d2_bn), .AB_P(d2_bp),
    .RA_N(x23_na_r_n), .RA_P(x23_na_r_p), .RAB_N(x23_na_r_bn), .RAB_P(x23_na_r_bp),
    .Y_N(x23_a_n), .Y_P(x23_a_p), .YB_N(x23_a_bn), .YB_P(x23_a_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 1 forward: x23_b = buf(d3), reset by x23_nb_r
  gr_crlbuf_p1 u_x23_b (
    .A_N(d3_n), .A_P(d3_p), .AB_N(d3_bn), .AB_P(d3_bp),
    .RA_N(x23_nb_r_n), .RA_P(x23_nb_r_p), .RAB_N(x23_nb_r_bn), .RAB_P(x23_nb_r_bp),
    .Y_N(x23_b_n), .Y_P(x23_b_p), .YB_N(x23_b_bn), .YB_P(x23_b_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 2 forward: x23_p = nand2(x23_a, x23_nb), reset by x23_a_f_r, x23_nb_f_r
  gr_crlnand2_p2 u_x23_p (
    .A_N(x23_a_n), .A_P(x23_a_p), .AB_N(x23_a_bn), .AB_P(x23_a_bp),
    .B_N(x23_nb_n), .B_P(x23_nb_p), .BB_N(x23_nb_bn), .BB_P(x23_nb_bp),
    .RA_N(x23_a_f_r_n), .RA_P(x23_a_f_r_p), .RAB_N(x23_a_f_r_bn), .RAB_P(x23_a_f_r_bp),
    .RB_N(x23_nb_f_r_n), .RB_P(x23_nb_f_r_p), .RBB_N(x23_nb_f_r_bn), .RBB_P(x23_nb_f_r_bp),
    .Y_N(x23_p_n), .Y_P(x23_p_p), .YB_N(x23_p_bn), .YB_P(x23_p_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 2 forward: x23_q = nand2(x23_na, x23_b), reset by x23_na_f_r, x23_b_f_r
  gr_crlnand2_p2 u_x23_q (
    .A_N(x23_na_n), .A_P(x23_na_p), .AB_N(x23_na_bn), .AB_P(x23_na_bp),
    .B_N(x23_b_n), .B_P(x23_b_p), .BB_N(x23_b_bn), .BB_P(x23_b_bp),
    .RA_N(x23_na_f_r_n), .RA_P(x23_na_f_r_p), .RAB_N(x23_na_f_r_bn), .RAB_P(x23_na_f_r_bp),
    .RB_N(x23_b_f_r_n), .RB_P(x23_b_f_r_p), .RBB_N(x23_b_f_r_bn), .RBB_P(x23_b_f_r_bp),
    .Y_N(x23_q_n), .Y_P(x23_q_p), .YB_N(x23_q_bn), .YB_P(x23_q_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 3 forward: x23 = nand2(x23_p, x23_q), reset by x23_p_f_r, x23_q_f_r
  gr_crlnand2_p3 u_x23 (
    .A_N(x23_p_n), .A_P(x23_p_p), .AB_N(x23_p_bn), .AB_P(x23_p_bp),
    .B_N(x23_q_n), .B_P(x23_q_p), .BB_N(x23_q_bn), .BB_P(x23_q_bp),
    .RA_N(x23_p_f_r_n), .RA_P(x23_p_f_r_p), .RAB_N(x23_p_f_r_bn), .RAB_P(x23_p_f_r_bp),
    .RB_N(x23_q_f_r_n), .RB_P(x23_q_f_r_p), .RBB_N(x23_q_f_r_bn), .RBB_P(x23_q_f_r_bp),
    .Y_N(x23_n), .Y_P(x23_p), .YB_N(x23_bn), .YB_P(x23_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 1 forward: x45_na = inv(d4), reset by x45_na_r
  gr_crlinv_p1 u_x45_na (
    .A_N(d4_n), .A_P(d4_p), .AB_N(d4_bn), .AB_P(d4_bp),
    .RA_N(x45_na_r_n), .RA_P(x45_na_r_p), .RAB_N(x45_na_r_bn), .RAB_P(x45_na_r_bp),
    .Y_N(x45_na_n), .Y_P(x45_na_p), .YB_N(x45_na_bn), .YB_P(x45_na_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 2 inverse: x45_na_r = inv(x45_na), reset by x45_na_f_r
  gr_crlinv_p2 u_x45_na_r (
    .A_N(x45_na_n), .A_P(x45_na_p), .AB_N(x45_na_bn), .AB_P(x45_na_bp),
    .RA_N(x45_na_f_r_n), .RA_P(x45_na_f_r_p), .RAB_N(x45_na_f_r_bn), .RAB_P(x45_na_f_r_bp),
    .Y_N(x45_na_r_n), .Y_P(x45_na_r_p), .YB_N(x45_na_r_bn), .YB_P(x45_na_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 1 forward: x45_nb = inv(d5), reset by x45_nb_r
  gr_crlinv_p1 u_x45_nb (
    .A_N(d5_n), .A_P(d5_p), .AB_N(d5_bn), .AB_P(d5_bp),
    .RA_N(x45_nb_r_n), .RA_P(x45_nb_r_p), .RAB_N(x45_nb_r_bn), .RAB_P(x45_nb_r_bp),
    .Y_N(x45_nb_n), .Y_P(x45_nb_p), .YB_N(x45_nb_bn), .YB_P(x45_nb_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 2 inverse: x45_nb_r = inv(x45_nb), reset by x45_nb_f_r
  gr_crlinv_p2 u_x45_nb_r (
    .A_N(x45_nb_n), .A_P(x45_nb_p), .AB_N(x45_nb_bn), .AB_P(x45_nb_bp),
    .RA_N(x45_nb_f_r_n), .RA_P(x45_nb_f_r_p), .RAB_N(x45_nb_f_r_bn), .RAB_P(x45_nb_f_r_bp),
    .Y_N(x45_nb_r_n), .Y_P(x45_nb_r_p), .YB_N(x45_nb_r_bn), .YB_P(x45_nb_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 1 forward: x45_a = buf(d4), reset by x45_na_r
  gr_crlbuf_p1 u_x45_a (
    .A_N(d4_n), .A_P(d4_p), .AB_N(d4_bn), .AB_P(d4_bp),
    .RA_N(x45_na_r_n), .RA_P(x45_na_r_p), .RAB_N(x45_na_r_bn), .RAB_P(x45_na_r_bp),
    .Y_N(x45_a_n), .Y_P(x45_a_p), .YB_N(x45_a_bn), .YB_P(x45_a_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 1 forward: x45_b = buf(d5), reset by x45_nb_r
  gr_crlbuf_p1 u_x45_b (
    .A_N(d5_n), .A_P(d5_p), .AB_N(d5_bn), .AB_P(d5_bp),
    .RA_N(x45_nb_r_n), .RA_P(x45_nb_r_p), .RAB_N(x45_nb_r_bn), .RAB_P(x45_nb_r_bp),
    .Y_N(x45_b_n), .Y_P(x45_b_p), .YB_N(x45_b_bn), .YB_P(x45_b_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 2 forward: x45_p = nand2(x45_a, x45_nb), reset by x45_a_f_r, x45_nb_f_r
  gr_crlnand2_p2 u_x45_p (
    .A_N(x45_a_n), .A_P(x45_a_p), .AB_N(x45_a_bn), .AB_P(x45_a_bp),
    .B_N(x45_nb_n), .B_P(x45_nb_p), .BB_N(x45_nb_bn), .BB_P(x45_nb_bp),
    .RA_N(x45_a_f_r_n), .RA_P(x45_a_f_r_p), .RAB_N(x45_a_f_r_bn), .RAB_P(x45_a_f_r_bp),
    .RB_N(x45_nb_f_r_n), .RB_P(x45_nb_f_r_p), .RBB_N(x45_nb_f_r_bn), .RBB_P(x45_nb_f_r_bp),
    .Y_N(x45_p_n), .Y_P(x45_p_p), .YB_N(x45_p_bn), .YB_P(x45_p_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 2 forward: x45_q = nand2(x45_na, x45_b), reset by x45_na_f_r, x45_b_f_r
  gr_crlnand2_p2 u_x45_q (
    .A_N(x45_na_n), .A_P(x45_na_p), .AB_N(x45_na_bn), .AB_P(x45_na_bp),
    .B_N(x45_b_n), .B_P(x45_b_p), .BB_N(x45_b_bn), .BB_P(x45_b_bp),
    .RA_N(x45_na_f_r_n), .RA_P(x45_na_f_r_p), .RAB_N(x45_na_f_r_bn), .RAB_P(x45_na_f_r_bp),
    .RB_N(x45_b_f_r_n), .RB_P(x45_b_f_r_p), .RBB_N(x45_b_f_r_bn), .RBB_P(x45_b_f_r_bp),
    .Y_N(x45_q_n), .Y_P(x45_q_p), .YB_N(x45_q_bn), .YB_P(x45_q_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 3 forward: x45 = nand2(x45_p, x45_q), reset by x45_p_f_r, x45_q_f_r
  gr_crlnand2_p3 u_x45 (
    .A_N(x45_p_n), .A_P(x45_p_p), .AB_N(x45_p_bn), .AB_P(x45_p_bp),
    .B_N(x45_q_n), .B_P(x45_q_p), .BB_N(x45_q_bn), .BB_P(x45_q_bp),
    .RA_N(x45_p_f_r_n), .RA_P(x45_p_f_r_p), .RAB_N(x45_p_f_r_bn), .RAB_P(x45_p_f_r_bp),
    .RB_N(x45_q_f_r_n), .RB_P(x45_q_f_r_p), .RBB_N(x45_q_f_r_bn), .RBB_P(x45_q_f_r_bp),
    .Y_N(x45_n), .Y_P(x45_p), .YB_N(x45_bn), .YB_P(x45_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 1 forward: x67_na = inv(d6), reset by x67_na_r
  gr_crlinv_p1 u_x67_na (
    .A_N(d6_n), .A_P(d6_p), .AB_N(d6_bn), .AB_P(d6_bp),
    .RA_N(x67_na_r_n), .RA_P(x67_na_r_p), .RAB_N(x67_na_r_bn), .RAB_P(x67_na_r_bp),
    .Y_N(x67_na_n), .Y_P(x67_na_p), .YB_N(x67_na_bn), .YB_P(x67_na_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 2 inverse: x67_na_r = inv(x67_na), reset by x67_na_f_r
  gr_crlinv_p2 u_x67_na_r (
    .A_N(x67_na_n), .A_P(x67_na_p), .AB_N(x67_na_bn), .AB_P(x67_na_bp),
    .RA_N(x67_na_f_r_n), .RA_P(x67_na_f_r_p), .RAB_N(x67_na_f_r_bn), .RAB_P(x67_na_f_r_bp),
    .Y_N(x67_na_r_n), .Y_P(x67_na_r_p), .YB_N(x67_na_r_bn), .YB_P(x67_na_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 1 forward: x67_nb = inv(d7), reset by x67_nb_r
  gr_crlinv_p1 u_x67_nb (
    .A_N(d7_n), .A_P(d7_p), .AB_N(d7_bn), .AB_P(d7_bp),
    .RA_N(x67_nb_r_n), .RA_P(x67_nb_r_p), .RAB_N(x67_nb_r_bn), .RAB_P(x67_nb_r_bp),
    .Y_N(x67_nb_n), .Y_P(x67_nb_p), .YB_N(x67_nb_bn), .YB_P(x67_nb_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 2 inverse: x67_nb_r = inv(x67_nb), reset by x67_nb_f_r
  gr_crlinv_p2 u_x67_nb_r (
    .A_N(x67_nb_n), .A_P(x67_nb_p), .AB_N(x67_nb_bn), .AB_P(x67_nb_bp),
    .RA_N(x67_nb_f_r_n), .RA_P(x67_nb_f_r_p), .RAB_N(x67_nb_f_r_bn), .RAB_P(x67_nb_f_r_bp),
    .Y_N(x67_nb_r_n), .Y_P(x67_nb_r_p), .YB_N(x67_nb_r_bn), .YB_P(x67_nb_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 1 forward: x67_a = buf(d6), reset by x67_na_r
  gr_crlbuf_p1 u_x67_a (
    .A_N(d6_n), .A_P(d6_p), .AB_N(d6_bn), .AB_P(d6_bp),
    .RA_N(x67_na_r_n), .RA_P(x67_na_r_p), .RAB_N(x67_na_r_bn), .RAB_P(x67_na_r_bp),
    .Y_N(x67_a_n), .Y_P(x67_a_p), .YB_N(x67_a_bn), .YB_P(x67_a_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 1 forward: x67_b = buf(d7), reset by x67_nb_r
  gr_crlbuf_p1 u_x67_b (
    .A_N(d7_n), .A_P(d7_p), .AB_N(d7_bn), .AB_P(d7_bp),
    .RA_N(x67_nb_r_n), .RA_P(x67_nb_r_p), .RAB_N(x67_nb_r_bn), .RAB_P(x67_nb_r_bp),
    .Y_N(x67_b_n), .Y_P(x67_b_p), .YB_N(x67_b_bn), .YB_P(x67_b_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 2 forward: x67_p = nand2(x67_a, x67_nb), reset by x67_a_f_r, x67_nb_f_r
  gr_crlnand2_p2 u_x67_p (
    .A_N(x67_a_n), .A_P(x67_a_p), .AB_N(x67_a_bn), .AB_P(x67_a_bp),
    .B_N(x67_nb_n), .B_P(x67_nb_p), .BB_N(x67_nb_bn), .BB_P(x67_nb_bp),
    .RA_N(x67_a_f_r_n), .RA_P(x67_a_f_r_p), .RAB_N(x67_a_f_r_bn), .RAB_P(x67_a_f_r_bp),
    .RB_N(x67_nb_f_r_n), .RB_P(x67_nb_f_r_p), .RBB_N(x67_nb_f_r_bn), .RBB_P(x67_nb_f_r_bp),
    .Y_N(x67_p_n), .Y_P(x67_p_p), .YB_N(x67_p_bn), .YB_P(x67_p_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 2 forward: x67_q = nand2(x67_na, x67_b), reset by x67_na_f_r, x67_b_f_r
  gr_crlnand2_p2 u_x67_q (
    .A_N(x67_na_n), .A_P(x67_na_p), .AB_N(x67_na_bn), .AB_P(x67_na_bp),
    .B_N(x67_b_n), .B_P(x67_b_p), .BB_N(x67_b_bn), .BB_P(x67_b_bp),
    .RA_N(x67_na_f_r_n), .RA_P(x67_na_f_r_p), .RAB_N(x67_na_f_r_bn), .RAB_P(x67_na_f_r_bp),
    .RB_N(x67_b_f_r_n), .RB_P(x67_b_f_r_p), .RBB_N(x67_b_f_r_bn), .RBB_P(x67_b_f_r_bp),
    .Y_N(x67_q_n), .Y_P(x67_q_p), .YB_N(x67_q_bn), .YB_P(x67_q_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 3 forward: x67 = nand2(x67_p, x67_q), reset by x67_p_f_r, x67_q_f_r
  gr_crlnand2_p3 u_x67 (
    .A_N(x67_p_n), .A_P(x67_p_p), .AB_N(x67_p_bn), .AB_P(x67_p_bp),
    .B_N(x67_q_n), .B_P(x67_q_p), .BB_N(x67_q_bn), .BB_P(x67_q_bp),
    .RA_N(x67_p_f_r_n), .RA_P(x67_p_f_r_p), .RAB_N(x67_p_f_r_bn), .RAB_P(x67_p_f_r_bp),
    .RB_N(x67_q_f_r_n), .RB_P(x67_q_f_r_p), .RBB_N(x67_q_f_r_bn), .RBB_P(x67_q_f_r_bp),
    .Y_N(x67_n), .Y_P(x67_p), .YB_N(x67_bn), .YB_P(x67_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 4 forward: y0_na = inv(x01), reset by y0_na_r
  gr_crlinv_p4 u_y0_na (
    .A_N(x01_n), .A_P(x01_p), .AB_N(x01_bn), .AB_P(x01_bp),
    .RA_N(y0_na_r_n), .RA_P(y0_na_r_p), .RAB_N(y0_na_r_bn), .RAB_P(y0_na_r_bp),
    .Y_N(y0_na_n), .Y_P(y0_na_p), .YB_N(y0_na_bn), .YB_P(y0_na_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 5 inverse: y0_na_r = inv(y0_na), reset by y0_na_f_r
  gr_crlinv_p1 u_y0_na_r (
    .A_N(y0_na_n), .A_P(y0_na_p), .AB_N(y0_na_bn), .AB_P(y0_na_bp),
    .RA_N(y0_na_f_r_n), .RA_P(y0_na_f_r_p), .RAB_N(y0_na_f_r_bn), .RAB_P(y0_na_f_r_bp),
    .Y_N(y0_na_r_n), .Y_P(y0_na_r_p), .YB_N(y0_na_r_bn), .YB_P(y0_na_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 4 forward: y0_nb = inv(x23), reset by y0_nb_r
  gr_crlinv_p4 u_y0_nb (
    .A_N(x23_n), .A_P(x23_p), .AB_N(x23_bn), .AB_P(x23_bp),
    .RA_N(y0_nb_r_n), .RA_P(y0_nb_r_p), .RAB_N(y0_nb_r_bn), .RAB_P(y0_nb_r_bp),
    .Y_N(y0_nb_n), .Y_P(y0_nb_p), .YB_N(y0_nb_bn), .YB_P(y0_nb_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 5 inverse: y0_nb_r = inv(y0_nb), reset by y0_nb_f_r
  gr_crlinv_p1 u_y0_nb_r (
    .A_N(y0_nb_n), .A_P(y0_nb_p), .AB_N(y0_nb_bn), .AB_P(y0_nb_bp),
    .RA_N(y0_nb_f_r_n), .RA_P(y0_nb_f_r_p), .RAB_N(y0_nb_f_r_bn), .RAB_P(y0_nb_f_r_bp),
    .Y_N(y0_nb_r_n), .Y_P(y0_nb_r_p), .YB_N(y0_nb_r_bn), .YB_P(y0_nb_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 4 forward: y0_a = buf(x01), reset by y0_na_r
  gr_crlbuf_p4 u_y0_a (
    .A_N(x01_n), .A_P(x01_p), .AB_N(x01_bn), .AB_P(x01_bp),
    .RA_N(y0_na_r_n), .RA_P(y0_na_r_p), .RAB_N(y0_na_r_bn), .RAB_P(y0_na_r_bp),
    .Y_N(y0_a_n), .Y_P(y0_a_p), .YB_N(y0_a_bn), .YB_P(y0_a_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 4 forward: y0_b = buf(x23), reset by y0_nb_r
  gr_crlbuf_p4 u_y0_b (
    .A_N(x23_n), .A_P(x23_p), .AB_N(x23_bn), .AB_P(x23_bp),
    .RA_N(y0_nb_r_n), .RA_P(y0_nb_r_p), .RAB_N(y0_nb_r_bn), .RAB_P(y0_nb_r_bp),
    .Y_N(y0_b_n), .Y_P(y0_b_p), .YB_N(y0_b_bn), .YB_P(y0_b_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 5 forward: y0_p = nand2(y0_a, y0_nb), reset by y0_a_f_r, y0_nb_f_r
  gr_crlnand2_p1 u_y0_p (
    .A_N(y0_a_n), .A_P(y0_a_p), .AB_N(y0_a_bn), .AB_P(y0_a_bp),
    .B_N(y0_nb_n), .B_P(y0_nb_p), .BB_N(y0_nb_bn), .BB_P(y0_nb_bp),
    .RA_N(y0_a_f_r_n), .RA_P(y0_a_f_r_p), .RAB_N(y0_a_f_r_bn), .RAB_P(y0_a_f_r_bp),
    .RB_N(y0_nb_f_r_n), .RB_P(y0_nb_f_r_p), .RBB_N(y0_nb_f_r_bn), .RBB_P(y0_nb_f_r_bp),
    .Y_N(y0_p_n), .Y_P(y0_p_p), .YB_N(y0_p_bn), .YB_P(y0_p_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 5 forward: y0_q = nand2(y0_na, y0_b), reset by y0_na_f_r, y0_b_f_r
  gr_crlnand2_p1 u_y0_q (
    .A_N(y0_na_n), .A_P(y0_na_p), .AB_N(y0_na_bn), .AB_P(y0_na_bp),
    .B_N(y0_b_n), .B_P(y0_b_p), .BB_N(y0_b_bn), .BB_P(y0_b_bp),
    .RA_N(y0_na_f_r_n), .RA_P(y0_na_f_r_p), .RAB_N(y0_na_f_r_bn), .RAB_P(y0_na_f_r_bp),
    .RB_N(y0_b_f_r_n), .RB_P(y0_b_f_r_p), .RBB_N(y0_b_f_r_bn), .RBB_P(y0_b_f_r_bp),
    .Y_N(y0_q_n), .Y_P(y0_q_p), .YB_N(y0_q_bn), .YB_P(y0_q_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 6 forward: y0 = nand2(y0_p, y0_q), reset by y0_p_f_r, y0_q_f_r
  gr_crlnand2_p2 u_y0 (
    .A_N(y0_p_n), .A_P(y0_p_p), .AB_N(y0_p_bn), .AB_P(y0_p_bp),
    .B_N(y0_q_n), .B_P(y0_q_p), .BB_N(y0_q_bn), .BB_P(y0_q_bp),
    .RA_N(y0_p_f_r_n), .RA_P(y0_p_f_r_p), .RAB_N(y0_p_f_r_bn), .RAB_P(y0_p_f_r_bp),
    .RB_N(y0_q_f_r_n), .RB_P(y0_q_f_r_p), .RBB_N(y0_q_f_r_bn), .RBB_P(y0_q_f_r_bp),
    .Y_N(y0_n), .Y_P(y0_p), .YB_N(y0_bn), .YB_P(y0_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 4 forward: y1_na = inv(x45), reset by y1_na_r
  gr_crlinv_p4 u_y1_na (
    .A_N(x45_n), .A_P(x45_p), .AB_N(x45_bn), .AB_P(x45_bp),
    .RA_N(y1_na_r_n), .RA_P(y1_na_r_p), .RAB_N(y1_na_r_bn), .RAB_P(y1_na_r_bp),
    .Y_N(y1_na_n), .Y_P(y1_na_p), .YB_N(y1_na_bn), .YB_P(y1_na_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 5 inverse: y1_na_r = inv(y1_na), reset by y1_na_f_r
  gr_crlinv_p1 u_y1_na_r (
    .A_N(y1_na_n), .A_P(y1_na_p), .AB_N(y1_na_bn), .AB_P(y1_na_bp),
    .RA_N(y1_na_f_r_n), .RA_P(y1_na_f_r_p), .RAB_N(y1_na_f_r_bn), .RAB_P(y1_na_f_r_bp),
    .Y_N(y1_na_r_n), .Y_P(y1_na_r_p), .YB_N(y1_na_r_bn), .YB_P(y1_na_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 4 forward: y1_nb = inv(x67), reset by y1_nb_r
  gr_crlinv_p4 u_y1_nb (
    .A_N(x67_n), .A_P(x67_p), .AB_N(x67_bn), .AB_P(x67_bp),
    .RA_N(y1_nb_r_n), .RA_P(y1_nb_r_p), .RAB_N(y1_nb_r_bn), .RAB_P(y1_nb_r_bp),
    .Y_N(y1_nb_n), .Y_P(y1_nb_p), .YB_N(y1_nb_bn), .YB_P(y1_nb_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 5 inverse: y1_nb_r = inv(y1_nb), reset by y1_nb_f_r
  gr_crlinv_p1 u_y1_nb_r (
    .A_N(y1_nb_n), .A_P(y1_nb_p), .AB_N(y1_nb_bn), .AB_P(y1_nb_bp),
    .RA_N(y1_nb_f_r_n), .RA_P(y1_nb_f_r_p), .RAB_N(y1_nb_f_r_bn), .RAB_P(y1_nb_f_r_bp),
    .Y_N(y1_nb_r_n), .Y_P(y1_nb_r_p), .YB_N(y1_nb_r_bn), .YB_P(y1_nb_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 4 forward: y1_a = buf(x45), reset by y1_na_r
  gr_crlbuf_p4 u_y1_a (
    .A_N(x45_n), .A_P(x45_p), .AB_N(x45_bn), .AB_P(x45_bp),
    .RA_N(y1_na_r_n), .RA_P(y1_na_r_p), .RAB_N(y1_na_r_bn), .RAB_P(y1_na_r_bp),
    .Y_N(y1_a_n), .Y_P(y1_a_p), .YB_N(y1_a_bn), .YB_P(y1_a_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 4 forward: y1_b = buf(x67), reset by y1_nb_r
  gr_crlbuf_p4 u_y1_b (
    .A_N(x67_n), .A_P(x67_p), .AB_N(x67_bn), .AB_P(x67_bp),
    .RA_N(y1_nb_r_n), .RA_P(y1_nb_r_p), .RAB_N(y1_nb_r_bn), .RAB_P(y1_nb_r_bp),
    .Y_N(y1_b_n), .Y_P(y1_b_p), .YB_N(y1_b_bn), .YB_P(y1_b_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 5 forward: y1_p = nand2(y1_a, y1_nb), reset by y1_a_f_r, y1_nb_f_r
  gr_crlnand2_p1 u_y1_p (
    .A_N(y1_a_n), .A_P(y1_a_p), .AB_N(y1_a_bn), .AB_P(y1_a_bp),
    .B_N(y1_nb_n), .B_P(y1_nb_p), .BB_N(y1_nb_bn), .BB_P(y1_nb_bp),
    .RA_N(y1_a_f_r_n), .RA_P(y1_a_f_r_p), .RAB_N(y1_a_f_r_bn), .RAB_P(y1_a_f_r_bp),
    .RB_N(y1_nb_f_r_n), .RB_P(y1_nb_f_r_p), .RBB_N(y1_nb_f_r_bn), .RBB_P(y1_nb_f_r_bp),
    .Y_N(y1_p_n), .Y_P(y1_p_p), .YB_N(y1_p_bn), .YB_P(y1_p_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 5 forward: y1_q = nand2(y1_na, y1_b), reset by y1_na_f_r, y1_b_f_r
  gr_crlnand2_p1 u_y1_q (
    .A_N(y1_na_n), .A_P(y1_na_p), .AB_N(y1_na_bn), .AB_P(y1_na_bp),
    .B_N(y1_b_n), .B_P(y1_b_p), .BB_N(y1_b_bn), .BB_P(y1_b_bp),
    .RA_N(y1_na_f_r_n), .RA_P(y1_na_f_r_p), .RAB_N(y1_na_f_r_bn), .RAB_P(y1_na_f_r_bp),
    .RB_N(y1_b_f_r_n), .RB_P(y1_b_f_r_p), .RBB_N(y1_b_f_r_bn), .RBB_P(y1_b_f_r_bp),
    .Y_N(y1_q_n), .Y_P(y1_q_p), .YB_N(y1_q_bn), .YB_P(y1_q_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 6 forward: y1 = nand2(y1_p, y1_q), reset by y1_p_f_r, y1_q_f_r
  gr_crlnand2_p2 u_y1 (
    .A_N(y1_p_n), .A_P(y1_p_p), .AB_N(y1_p_bn), .AB_P(y1_p_bp),
    .B_N(y1_q_n), .B_P(y1_q_p), .BB_N(y1_q_bn), .BB_P(y1_q_bp),
    .RA_N(y1_p_f_r_n), .RA_P(y1_p_f_r_p), .RAB_N(y1_p_f_r_bn), .RAB_P(y1_p_f_r_bp),
    .RB_N(y1_q_f_r_n), .RB_P(y1_q_f_r_p), .RBB_N(y1_q_f_r_bn), .RBB_P(y1_q_f_r_bp),
    .Y_N(y1_n), .Y_P(y1_p), .YB_N(y1_bn), .YB_P(y1_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 7 forward: par_na = inv(y0), reset by par_na_r
  gr_crlinv_p3 u_par_na (
    .A_N(y0_n), .A_P(y0_p), .AB_N(y0_bn), .AB_P(y0_bp),
    .RA_N(par_na_r_n), .RA_P(par_na_r_p), .RAB_N(par_na_r_bn), .RAB_P(par_na_r_bp),
    .Y_N(par_na_n), .Y_P(par_na_p), .YB_N(par_na_bn), .YB_P(par_na_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 8 inverse: par_na_r = inv(par_na), reset by par_na_f_r
  gr_crlinv_p4 u_par_na_r (
    .A_N(par_na_n), .A_P(par_na_p), .AB_N(par_na_bn), .AB_P(par_na_bp),
    .RA_N(par_na_f_r_n), .RA_P(par_na_f_r_p), .RAB_N(par_na_f_r_bn), .RAB_P(par_na_f_r_bp),
    .Y_N(par_na_r_n), .Y_P(par_na_r_p), .YB_N(par_na_r_bn), .YB_P(par_na_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 7 forward: par_nb = inv(y1), reset by par_nb_r
  gr_crlinv_p3 u_par_nb (
    .A_N(y1_n), .A_P(y1_p), .AB_N(y1_bn), .AB_P(y1_bp),
    .RA_N(par_nb_r_n), .RA_P(par_nb_r_p), .RAB_N(par_nb_r_bn), .RAB_P(par_nb_r_bp),
    .Y_N(par_nb_n), .Y_P(par_nb_p), .YB_N(par_nb_bn), .YB_P(par_nb_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 8 inverse: par_nb_r = inv(par_nb), reset by par_nb_f_r
  gr_crlinv_p4 u_par_nb_r (
    .A_N(par_nb_n), .A_P(par_nb_p), .AB_N(par_nb_bn), .AB_P(par_nb_bp),
    .RA_N(par_nb_f_r_n), .RA_P(par_nb_f_r_p), .RAB_N(par_nb_f_r_bn), .RAB_P(par_nb_f_r_bp),
    .Y_N(par_nb_r_n), .Y_P(par_nb_r_p), .YB_N(par_nb_r_bn), .YB_P(par_nb_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 7 forward: par_a = buf(y0), reset by par_na_r
  gr_crlbuf_p3 u_par_a (
    .A_N(y0_n), .A_P(y0_p), .AB_N(y0_bn), .AB_P(y0_bp),
    .RA_N(par_na_r_n), .RA_P(par_na_r_p), .RAB_N(par_na_r_bn), .RAB_P(par_na_r_bp),
    .Y_N(par_a_n), .Y_P(par_a_p), .YB_N(par_a_bn), .YB_P(par_a_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 7 forward: par_b = buf(y1), reset by par_nb_r
  gr_crlbuf_p3 u_par_b (
    .A_N(y1_n), .A_P(y1_p), .AB_N(y1_bn), .AB_P(y1_bp),
    .RA_N(par_nb_r_n), .RA_P(par_nb_r_p), .RAB_N(par_nb_r_bn), .RAB_P(par_nb_r_bp),
    .Y_N(par_b_n), .Y_P(par_b_p), .YB_N(par_b_bn), .YB_P(par_b_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 8 forward: par_p = nand2(par_a, par_nb), reset by par_a_f_r, par_nb_f_r
  gr_crlnand2_p4 u_par_p (
    .A_N(par_a_n), .A_P(par_a_p), .AB_N(par_a_bn), .AB_P(par_a_bp),
    .B_N(par_nb_n), .B_P(par_nb_p), .BB_N(par_nb_bn), .BB_P(par_nb_bp),
    .RA_N(par_a_f_r_n), .RA_P(par_a_f_r_p), .RAB_N(par_a_f_r_bn), .RAB_P(par_a_f_r_bp),
    .RB_N(par_nb_f_r_n), .RB_P(par_nb_f_r_p), .RBB_N(par_nb_f_r_bn), .RBB_P(par_nb_f_r_bp),
    .Y_N(par_p_n), .Y_P(par_p_p), .YB_N(par_p_bn), .YB_P(par_p_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 8 forward: par_q = nand2(par_na, par_b), reset by par_na_f_r, par_b_f_r
  gr_crlnand2_p4 u_par_q (
    .A_N(par_na_n), .A_P(par_na_p), .AB_N(par_na_bn), .AB_P(par_na_bp),
    .B_N(par_b_n), .B_P(par_b_p), .BB_N(par_b_bn), .BB_P(par_b_bp),
    .RA_N(par_na_f_r_n), .RA_P(par_na_f_r_p), .RAB_N(par_na_f_r_bn), .RAB_P(par_na_f_r_bp),
    .RB_N(par_b_f_r_n), .RB_P(par_b_f_r_p), .RBB_N(par_b_f_r_bn), .RBB_P(par_b_f_r_bp),
    .Y_N(par_q_n), .Y_P(par_q_p), .YB_N(par_q_bn), .YB_P(par_q_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 9 forward: par = nand2(par_p, par_q), reset by par_p_f_r, par_q_f_r
  gr_crlnand2_p1 u_par (
    .A_N(par_p_n), .A_P(par_p_p), .AB_N(par_p_bn), .AB_P(par_p_bp),
    .B_N(par_q_n), .B_P(par_q_p), .BB_N(par_q_bn), .BB_P(par_q_bp),
    .RA_N(par_p_f_r_n), .RA_P(par_p_f_r_p), .RAB_N(par_p_f_r_bn), .RAB_P(par_p_f_r_bp),
    .RB_N(par_q_f_r_n), .RB_P(par_q_f_r_p), .RBB_N(par_q_f_r_bn), .RBB_P(par_q_f_r_bp),
    .Y_N(par_n), .Y_P(par_p), .YB_N(par_bn), .YB_P(par_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 2 forward: x01_a_f = buf(x01_a), reset by x01_a_f_r
  gr_crlbuf_p2 u_x01_a_f (
    .A_N(x01_a_n), .A_P(x01_a_p), .AB_N(x01_a_bn), .AB_P(x01_a_bp),
    .RA_N(x01_a_f_r_n), .RA_P(x01_a_f_r_p), .RAB_N(x01_a_f_r_bn), .RAB_P(x01_a_f_r_bp),
    .Y_N(x01_a_f_n), .Y_P(x01_a_f_p), .YB_N(x01_a_f_bn), .YB_P(x01_a_f_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 3 inverse: x01_a_f_r = buf(x01_a_f), reset by x01_a_f_r_z
  gr_crlbuf_p3 u_x01_a_f_r (
    .A_N(x01_a_f_n), .A_P(x01_a_f_p), .AB_N(x01_a_f_bn), .AB_P(x01_a_f_bp),
    .RA_N(x01_a_f_r_z_n), .RA_P(x01_a_f_r_z_p), .RAB_N(x01_a_f_r_z_bn), .RAB_P(x01_a_f_r_z_bp),
    .Y_N(x01_a_f_r_n), .Y_P(x01_a_f_r_p), .YB_N(x01_a_f_r_bn), .YB_P(x01_a_f_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 2 forward: x01_nb_f = buf(x01_nb), reset by x01_nb_f_r
  gr_crlbuf_p2 u_x01_nb_f (
    .A_N(x01_nb_n), .A_P(x01_nb_p), .AB_N(x01_nb_bn), .AB_P(x01_nb_bp),
    .RA_N(x01_nb_f_r_n), .RA_P(x01_nb_f_r_p), .RAB_N(x01_nb_f_r_bn), .RAB_P(x01_nb_f_r_bp),
    .Y_N(x01_nb_f_n), .Y_P(x01_nb_f_p), .YB_N(x01_nb_f_bn), .YB_P(x01_nb_f_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 3 inverse: x01_nb_f_r = buf(x01_nb_f), reset by x01_nb_f_r_z
  gr_crlbuf_p3 u_x01_nb_f_r (
    .A_N(x01_nb_f_n), .A_P(x01_nb_f_p), .AB_N(x01_nb_f_bn), .AB_P(x01_nb_f_bp),
    .RA_N(x01_nb_f_r_z_n), .RA_P(x01_nb_f_r_z_p), .RAB_N(x01_nb_f_r_z_bn), .RAB_P(x01_nb_f_r_z_bp),
    .Y_N(x01_nb_f_r_n), .Y_P(x01_nb_f_r_p), .YB_N(x01_nb_f_r_bn), .YB_P(x01_nb_f_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 2 forward: x01_na_f = buf(x01_na), reset by x01_na_f_r
  gr_crlbuf_p2 u_x01_na_f (
    .A_N(x01_na_n), .A_P(x01_na_p), .AB_N(x01_na_bn), .AB_P(x01_na_bp),
    .RA_N(x01_na_f_r_n), .RA_P(x01_na_f_r_p), .RAB_N(x01_na_f_r_bn), .RAB_P(x01_na_f_r_bp),
    .Y_N(x01_na_f_n), .Y_P(x01_na_f_p), .YB_N(x01_na_f_bn), .YB_P(x01_na_f_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 3 inverse: x01_na_f_r = buf(x01_na_f), reset by x01_na_f_r_z
  gr_crlbuf_p3 u_x01_na_f_r (
    .A_N(x01_na_f_n), .A_P(x01_na_f_p), .AB_N(x01_na_f_bn), .AB_P(x01_na_f_bp),
    .RA_N(x01_na_f_r_z_n), .RA_P(x01_na_f_r_z_p), .RAB_N(x01_na_f_r_z_bn), .RAB_P(x01_na_f_r_z_bp),
    .Y_N(x01_na_f_r_n), .Y_P(x01_na_f_r_p), .YB_N(x01_na_f_r_bn), .YB_P(x01_na_f_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 2 forward: x01_b_f = buf(x01_b), reset by x01_b_f_r
  gr_crlbuf_p2 u_x01_b_f (
    .A_N(x01_b_n), .A_P(x01_b_p), .AB_N(x01_b_bn), .AB_P(x01_b_bp),
    .RA_N(x01_b_f_r_n), .RA_P(x01_b_f_r_p), .RAB_N(x01_b_f_r_bn), .RAB_P(x01_b_f_r_bp),
    .Y_N(x01_b_f_n), .Y_P(x01_b_f_p), .YB_N(x01_b_f_bn), .YB_P(x01_b_f_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 3 inverse: x01_b_f_r = buf(x01_b_f), reset by x01_b_f_r_z
  gr_crlbuf_p3 u_x01_b_f_r (
    .A_N(x01_b_f_n), .A_P(x01_b_f_p), .AB_N(x01_b_f_bn), .AB_P(x01_b_f_bp),
    .RA_N(x01_b_f_r_z_n), .RA_P(x01_b_f_r_z_p), .RAB_N(x01_b_f_r_z_bn), .RAB_P(x01_b_f_r_z_bp),
    .Y_N(x01_b_f_r_n), .Y_P(x01_b_f_r_p), .YB_N(x01_b_f_r_bn), .YB_P(x01_b_f_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 3 forward: x01_p_f = buf(x01_p), reset by x01_p_f_r
  gr_crlbuf_p3 u_x01_p_f (
    .A_N(x01_p_n), .A_P(x01_p_p), .AB_N(x01_p_bn), .AB_P(x01_p_bp),
    .RA_N(x01_p_f_r_n), .RA_P(x01_p_f_r_p), .RAB_N(x01_p_f_r_bn), .RAB_P(x01_p_f_r_bp),
    .Y_N(x01_p_f_n), .Y_P(x01_p_f_p), .YB_N(x01_p_f_bn), .YB_P(x01_p_f_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 4 inverse: x01_p_f_r = buf(x01_p_f), reset by x01_p_f_r_z
  gr_crlbuf_p4 u_x01_p_f_r (
    .A_N(x01_p_f_n), .A_P(x01_p_f_p), .AB_N(x01_p_f_bn), .AB_P(x01_p_f_bp),
    .RA_N(x01_p_f_r_z_n), .RA_P(x01_p_f_r_z_p), .RAB_N(x01_p_f_r_z_bn), .RAB_P(x01_p_f_r_z_bp),
    .Y_N(x01_p_f_r_n), .Y_P(x01_p_f_r_p), .YB_N(x01_p_f_r_bn), .YB_P(x01_p_f_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 3 forward: x01_q_f = buf(x01_q), reset by x01_q_f_r
  gr_crlbuf_p3 u_x01_q_f (
    .A_N(x01_q_n), .A_P(x01_q_p), .AB_N(x01_q_bn), .AB_P(x01_q_bp),
    .RA_N(x01_q_f_r_n), .RA_P(x01_q_f_r_p), .RAB_N(x01_q_f_r_bn), .RAB_P(x01_q_f_r_bp),
    .Y_N(x01_q_f_n), .Y_P(x01_q_f_p), .YB_N(x01_q_f_bn), .YB_P(x01_q_f_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 4 inverse: x01_q_f_r = buf(x01_q_f), reset by x01_q_f_r_z
  gr_crlbuf_p4 u_x01_q_f_r (
    .A_N(x01_q_f_n), .A_P(x01_q_f_p), .AB_N(x01_q_f_bn), .AB_P(x01_q_f_bp),
    .RA_N(x01_q_f_r_z_n), .RA_P(x01_q_f_r_z_p), .RAB_N(x01_q_f_r_z_bn), .RAB_P(x01_q_f_r_z_bp),
    .Y_N(x01_q_f_r_n), .Y_P(x01_q_f_r_p), .YB_N(x01_q_f_r_bn), .YB_P(x01_q_f_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 2 forward: x23_a_f = buf(x23_a), reset by x23_a_f_r
  gr_crlbuf_p2 u_x23_a_f (
    .A_N(x23_a_n), .A_P(x23_a_p), .AB_N(x23_a_bn), .AB_P(x23_a_bp),
    .RA_N(x23_a_f_r_n), .RA_P(x23_a_f_r_p), .RAB_N(x23_a_f_r_bn), .RAB_P(x23_a_f_r_bp),
    .Y_N(x23_a_f_n), .Y_P(x23_a_f_p), .YB_N(x23_a_f_bn), .YB_P(x23_a_f_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 3 inverse: x23_a_f_r = buf(x23_a_f), reset by x23_a_f_r_z
  gr_crlbuf_p3 u_x23_a_f_r (
    .A_N(x23_a_f_n), .A_P(x23_a_f_p), .AB_N(x23_a_f_bn), .AB_P(x23_a_f_bp),
    .RA_N(x23_a_f_r_z_n), .RA_P(x23_a_f_r_z_p), .RAB_N(x23_a_f_r_z_bn), .RAB_P(x23_a_f_r_z_bp),
    .Y_N(x23_a_f_r_n), .Y_P(x23_a_f_r_p), .YB_N(x23_a_f_r_bn), .YB_P(x23_a_f_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 2 forward: x23_nb_f = buf(x23_nb), reset by x23_nb_f_r
  gr_crlbuf_p2 u_x23_nb_f (
    .A_N(x23_nb_n), .A_P(x23_nb_p), .AB_N(x23_nb_bn), .AB_P(x23_nb_bp),
    .RA_N(x23_nb_f_r_n), .RA_P(x23_nb_f_r_p), .RAB_N(x23_nb_f_r_bn), .RAB_P(x23_nb_f_r_bp),
    .Y_N(x23_nb_f_n), .Y_P(x23_nb_f_p), .YB_N(x23_nb_f_bn), .YB_P(x23_nb_f_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 3 inverse: x23_nb_f_r = buf(x23_nb_f), reset by x23_nb_f_r_z
  gr_crlbuf_p3 u_x23_nb_f_r (
    .A_N(x23_nb_f_n), .A_P(x23_nb_f_p), .AB_N(x23_nb_f_bn), .AB_P(x23_nb_f_bp),
    .RA_N(x23_nb_f_r_z_n), .RA_P(x23_nb_f_r_z_p), .RAB_N(x23_nb_f_r_z_bn), .RAB_P(x23_nb_f_r_z_bp),
    .Y_N(x23_nb_f_r_n), .Y_P(x23_nb_f_r_p), .YB_N(x23_nb_f_r_bn), .YB_P(x23_nb_f_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 2 forward: x23_na_f = buf(x23_na), reset by x23_na_f_r
  gr_crlbuf_p2 u_x23_na_f (
    .A_N(x23_na_n), .A_P(x23_na_p), .AB_N(x23_na_bn), .AB_P(x23_na_bp),
    .RA_N(x23_na_f_r_n), .RA_P(x23_na_f_r_p), .RAB_N(x23_na_f_r_bn), .RAB_P(x23_na_f_r_bp),
    .Y_N(x23_na_f_n), .Y_P(x23_na_f_p), .YB_N(x23_na_f_bn), .YB_P(x23_na_f_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 3 inverse: x23_na_f_r = buf(x23_na_f), reset by x23_na_f_r_z
  gr_crlbuf_p3 u_x23_na_f_r (
    .A_N(x23_na_f_n), .A_P(x23_na_f_p), .AB_N(x23_na_f_bn), .AB_P(x23_na_f_bp),
    .RA_N(x23_na_f_r_z_n), .RA_P(x23_na_f_r_z_p), .RAB_N(x23_na_f_r_z_bn), .RAB_P(x23_na_f_r_z_bp),
    .Y_N(x23_na_f_r_n), .Y_P(x23_na_f_r_p), .YB_N(x23_na_f_r_bn), .YB_P(x23_na_f_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 2 forward: x23_b_f = buf(x23_b), reset by x23_b_f_r
  gr_crlbuf_p2 u_x23_b_f (
    .A_N(x23_b_n), .A_P(x23_b_p), .AB_N(x23_b_bn), .AB_P(x23_b_bp),
    .RA_N(x23_b_f_r_n), .RA_P(x23_b_f_r_p), .RAB_N(x23_b_f_r_bn), .RAB_P(x23_b_f_r_bp),
    .Y_N(x23_b_f_n), .Y_P(x23_b_f_p), .YB_N(x23_b_f_bn), .YB_P(x23_b_f_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 3 inverse: x23_b_f_r = buf(x23_b_f), reset by x23_b_f_r_z
  gr_crlbuf_p3 u_x23_b_f_r (
    .A_N(x23_b_f_n), .A_P(x23_b_f_p), .AB_N(x23_b_f_bn), .AB_P(x23_b_f_bp),
    .RA_N(x23_b_f_r_z_n), .RA_P(x23_b_f_r_z_p), .RAB_N(x23_b_f_r_z_bn), .RAB_P(x23_b_f_r_z_bp),
    .Y_N(x23_b_f_r_n), .Y_P(x23_b_f_r_p), .YB_N(x23_b_f_r_bn), .YB_P(x23_b_f_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 3 forward: x23_p_f = buf(x23_p), reset by x23_p_f_r
  gr_crlbuf_p3 u_x23_p_f (
    .A_N(x23_p_n), .A_P(x23_p_p), .AB_N(x23_p_bn), .AB_P(x23_p_bp),
    .RA_N(x23_p_f_r_n), .RA_P(x23_p_f_r_p), .RAB_N(x23_p_f_r_bn), .RAB_P(x23_p_f_r_bp),
    .Y_N(x23_p_f_n), .Y_P(x23_p_f_p), .YB_N(x23_p_f_bn), .YB_P(x23_p_f_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 4 inverse: x23_p_f_r = buf(x23_p_f), reset by x23_p_f_r_z
  gr_crlbuf_p4 u_x23_p_f_r (
    .A_N(x23_p_f_n), .A_P(x23_p_f_p), .AB_N(x23_p_f_bn), .AB_P(x23_p_f_bp),
    .RA_N(x23_p_f_r_z_n), .RA_P(x23_p_f_r_z_p), .RAB_N(x23_p_f_r_z_bn), .RAB_P(x23_p_f_r_z_bp),
    .Y_N(x23_p_f_r_n), .Y_P(x23_p_f_r_p), .YB_N(x23_p_f_r_bn), .YB_P(x23_p_f_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 3 forward: x23_q_f = buf(x23_q), reset by x23_q_f_r
  gr_crlbuf_p3 u_x23_q_f (
    .A_N(x23_q_n), .A_P(x23_q_p), .AB_N(x23_q_bn), .AB_P(x23_q_bp),
    .RA_N(x23_q_f_r_n), .RA_P(x23_q_f_r_p), .RAB_N(x23_q_f_r_bn), .RAB_P(x23_q_f_r_bp),
    .Y_N(x23_q_f_n), .Y_P(x23_q_f_p), .YB_N(x23_q_f_bn), .YB_P(x23_q_f_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 4 inverse: x23_q_f_r = buf(x23_q_f), reset by x23_q_f_r_z
  gr_crlbuf_p4 u_x23_q_f_r (
    .A_N(x23_q_f_n), .A_P(x23_q_f_p), .AB_N(x23_q_f_bn), .AB_P(x23_q_f_bp),
    .RA_N(x23_q_f_r_z_n), .RA_P(x23_q_f_r_z_p), .RAB_N(x23_q_f_r_z_bn), .RAB_P(x23_q_f_r_z_bp),
    .Y_N(x23_q_f_r_n), .Y_P(x23_q_f_r_p), .YB_N(x23_q_f_r_bn), .YB_P(x23_q_f_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 2 forward: x45_a_f = buf(x45_a), reset by x45_a_f_r
  gr_crlbuf_p2 u_x45_a_f (
    .A_N(x45_a_n), .A_P(x45_a_p), .AB_N(x45_a_bn), .AB_P(x45_a_bp),
    .RA_N(x45_a_f_r_n), .RA_P(x45_a_f_r_p), .RAB_N(x45_a_f_r_bn), .RAB_P(x45_a_f_r_bp),
    .Y_N(x45_a_f_n), .Y_P(x45_a_f_p), .YB_N(x45_a_f_bn), .YB_P(x45_a_f_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 3 inverse: x45_a_f_r = buf(x45_a_f), reset by x45_a_f_r_z
  gr_crlbuf_p3 u_x45_a_f_r (
    .A_N(x45_a_f_n), .A_P(x45_a_f_p), .AB_N(x45_a_f_bn), .AB_P(x45_a_f_bp),
    .RA_N(x45_a_f_r_z_n), .RA_P(x45_a_f_r_z_p), .RAB_N(x45_a_f_r_z_bn), .RAB_P(x45_a_f_r_z_bp),
    .Y_N(x45_a_f_r_n), .Y_P(x45_a_f_r_p), .YB_N(x45_a_f_r_bn), .YB_P(x45_a_f_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 2 forward: x45_nb_f = buf(x45_nb), reset by x45_nb_f_r
  gr_crlbuf_p2 u_x45_nb_f (
    .A_N(x45_nb_n), .A_P(x45_nb_p), .AB_N(x45_nb_bn), .AB_P(x45_nb_bp),
    .RA_N(x45_nb_f_r_n), .RA_P(x45_nb_f_r_p), .RAB_N(x45_nb_f_r_bn), .RAB_P(x45_nb_f_r_bp),
    .Y_N(x45_nb_f_n), .Y_P(x45_nb_f_p), .YB_N(x45_nb_f_bn), .YB_P(x45_nb_f_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 3 inverse: x45_nb_f_r = buf(x45_nb_f), reset by x45_nb_f_r_z
  gr_crlbuf_p3 u_x45_nb_f_r (
    .A_N(x45_nb_f_n), .A_P(x45_nb_f_p), .AB_N(x45_nb_f_bn), .AB_P(x45_nb_f_bp),
    .RA_N(x45_nb_f_r_z_n), .RA_P(x45_nb_f_r_z_p), .RAB_N(x45_nb_f_r_z_bn), .RAB_P(x45_nb_f_r_z_bp),
    .Y_N(x45_nb_f_r_n), .Y_P(x45_nb_f_r_p), .YB_N(x45_nb_f_r_bn), .YB_P(x45_nb_f_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 2 forward: x45_na_f = buf(x45_na), reset by x45_na_f_r
  gr_crlbuf_p2 u_x45_na_f (
    .A_N(x45_na_n), .A_P(x45_na_p), .AB_N(x45_na_bn), .AB_P(x45_na_bp),
    .RA_N(x45_na_f_r_n), .RA_P(x45_na_f_r_p), .RAB_N(x45_na_f_r_bn), .RAB_P(x45_na_f_r_bp),
    .Y_N(x45_na_f_n), .Y_P(x45_na_f_p), .YB_N(x45_na_f_bn), .YB_P(x45_na_f_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 3 inverse: x45_na_f_r = buf(x45_na_f), reset by x45_na_f_r_z
  gr_crlbuf_p3 u_x45_na_f_r (
    .A_N(x45_na_f_n), .A_P(x45_na_f_p), .AB_N(x45_na_f_bn), .AB_P(x45_na_f_bp),
    .RA_N(x45_na_f_r_z_n), .RA_P(x45_na_f_r_z_p), .RAB_N(x45_na_f_r_z_bn), .RAB_P(x45_na_f_r_z_bp),
    .Y_N(x45_na_f_r_n), .Y_P(x45_na_f_r_p), .YB_N(x45_na_f_r_bn), .YB_P(x45_na_f_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 2 forward: x45_b_f = buf(x45_b), reset by x45_b_f_r
  gr_crlbuf_p2 u_x45_b_f (
    .A_N(x45_b_n), .A_P(x45_b_p), .AB_N(x45_b_bn), .AB_P(x45_b_bp),
    .RA_N(x45_b_f_r_n), .RA_P(x45_b_f_r_p), .RAB_N(x45_b_f_r_bn), .RAB_P(x45_b_f_r_bp),
    .Y_N(x45_b_f_n), .Y_P(x45_b_f_p), .YB_N(x45_b_f_bn), .YB_P(x45_b_f_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 3 inverse: x45_b_f_r = buf(x45_b_f), reset by x45_b_f_r_z
  gr_crlbuf_p3 u_x45_b_f_r (
    .A_N(x45_b_f_n), .A_P(x45_b_f_p), .AB_N(x45_b_f_bn), .AB_P(x45_b_f_bp),
    .RA_N(x45_b_f_r_z_n), .RA_P(x45_b_f_r_z_p), .RAB_N(x45_b_f_r_z_bn), .RAB_P(x45_b_f_r_z_bp),
    .Y_N(x45_b_f_r_n), .Y_P(x45_b_f_r_p), .YB_N(x45_b_f_r_bn), .YB_P(x45_b_f_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 3 forward: x45_p_f = buf(x45_p), reset by x45_p_f_r
  gr_crlbuf_p3 u_x45_p_f (
    .A_N(x45_p_n), .A_P(x45_p_p), .AB_N(x45_p_bn), .AB_P(x45_p_bp),
    .RA_N(x45_p_f_r_n), .RA_P(x45_p_f_r_p), .RAB_N(x45_p_f_r_bn), .RAB_P(x45_p_f_r_bp),
    .Y_N(x45_p_f_n), .Y_P(x45_p_f_p), .YB_N(x45_p_f_bn), .YB_P(x45_p_f_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 4 inverse: x45_p_f_r = buf(x45_p_f), reset by x45_p_f_r_z
  gr_crlbuf_p4 u_x45_p_f_r (
    .A_N(x45_p_f_n), .A_P(x45_p_f_p), .AB_N(x45_p_f_bn), .AB_P(x45_p_f_bp),
    .RA_N(x45_p_f_r_z_n), .RA_P(x45_p_f_r_z_p), .RAB_N(x45_p_f_r_z_bn), .RAB_P(x45_p_f_r_z_bp),
    .Y_N(x45_p_f_r_n), .Y_P(x45_p_f_r_p), .YB_N(x45_p_f_r_bn), .YB_P(x45_p_f_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 3 forward: x45_q_f = buf(x45_q), reset by x45_q_f_r
  gr_crlbuf_p3 u_x45_q_f (
    .A_N(x45_q_n), .A_P(x45_q_p), .AB_N(x45_q_bn), .AB_P(x45_q_bp),
    .RA_N(x45_q_f_r_n), .RA_P(x45_q_f_r_p), .RAB_N(x45_q_f_r_bn), .RAB_P(x45_q_f_r_bp),
    .Y_N(x45_q_f_n), .Y_P(x45_q_f_p), .YB_N(x45_q_f_bn), .YB_P(x45_q_f_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 4 inverse: x45_q_f_r = buf(x45_q_f), reset by x45_q_f_r_z
  gr_crlbuf_p4 u_x45_q_f_r (
    .A_N(x45_q_f_n), .A_P(x45_q_f_p), .AB_N(x45_q_f_bn), .AB_P(x45_q_f_bp),
    .RA_N(x45_q_f_r_z_n), .RA_P(x45_q_f_r_z_p), .RAB_N(x45_q_f_r_z_bn), .RAB_P(x45_q_f_r_z_bp),
    .Y_N(x45_q_f_r_n), .Y_P(x45_q_f_r_p), .YB_N(x45_q_f_r_bn), .YB_P(x45_q_f_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 2 forward: x67_a_f = buf(x67_a), reset by x67_a_f_r
  gr_crlbuf_p2 u_x67_a_f (
    .A_N(x67_a_n), .A_P(x67_a_p), .AB_N(x67_a_bn), .AB_P(x67_a_bp),
    .RA_N(x67_a_f_r_n), .RA_P(x67_a_f_r_p), .RAB_N(x67_a_f_r_bn), .RAB_P(x67_a_f_r_bp),
    .Y_N(x67_a_f_n), .Y_P(x67_a_f_p), .YB_N(x67_a_f_bn), .YB_P(x67_a_f_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 3 inverse: x67_a_f_r = buf(x67_a_f), reset by x67_a_f_r_z
  gr_crlbuf_p3 u_x67_a_f_r (
    .A_N(x67_a_f_n), .A_P(x67_a_f_p), .AB_N(x67_a_f_bn), .AB_P(x67_a_f_bp),
    .RA_N(x67_a_f_r_z_n), .RA_P(x67_a_f_r_z_p), .RAB_N(x67_a_f_r_z_bn), .RAB_P(x67_a_f_r_z_bp),
    .Y_N(x67_a_f_r_n), .Y_P(x67_a_f_r_p), .YB_N(x67_a_f_r_bn), .YB_P(x67_a_f_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 2 forward: x67_nb_f = buf(x67_nb), reset by x67_nb_f_r
  gr_crlbuf_p2 u_x67_nb_f (
    .A_N(x67_nb_n), .A_P(x67_nb_p), .AB_N(x67_nb_bn), .AB_P(x67_nb_bp),
    .RA_N(x67_nb_f_r_n), .RA_P(x67_nb_f_r_p), .RAB_N(x67_nb_f_r_bn), .RAB_P(x67_nb_f_r_bp),
    .Y_N(x67_nb_f_n), .Y_P(x67_nb_f_p), .YB_N(x67_nb_f_bn), .YB_P(x67_nb_f_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 3 inverse: x67_nb_f_r = buf(x67_nb_f), reset by x67_nb_f_r_z
  gr_crlbuf_p3 u_x67_nb_f_r (
    .A_N(x67_nb_f_n), .A_P(x67_nb_f_p), .AB_N(x67_nb_f_bn), .AB_P(x67_nb_f_bp),
    .RA_N(x67_nb_f_r_z_n), .RA_P(x67_nb_f_r_z_p), .RAB_N(x67_nb_f_r_z_bn), .RAB_P(x67_nb_f_r_z_bp),
    .Y_N(x67_nb_f_r_n), .Y_P(x67_nb_f_r_p), .YB_N(x67_nb_f_r_bn), .YB_P(x67_nb_f_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 2 forward: x67_na_f = buf(x67_na), reset by x67_na_f_r
  gr_crlbuf_p2 u_x67_na_f (
    .A_N(x67_na_n), .A_P(x67_na_p), .AB_N(x67_na_bn), .AB_P(x67_na_bp),
    .RA_N(x67_na_f_r_n), .RA_P(x67_na_f_r_p), .RAB_N(x67_na_f_r_bn), .RAB_P(x67_na_f_r_bp),
    .Y_N(x67_na_f_n), .Y_P(x67_na_f_p), .YB_N(x67_na_f_bn), .YB_P(x67_na_f_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 3 inverse: x67_na_f_r = buf(x67_na_f), reset by x67_na_f_r_z
  gr_crlbuf_p3 u_x67_na_f_r (
    .A_N(x67_na_f_n), .A_P(x67_na_f_p), .AB_N(x67_na_f_bn), .AB_P(x67_na_f_bp),
    .RA_N(x67_na_f_r_z_n), .RA_P(x67_na_f_r_z_p), .RAB_N(x67_na_f_r_z_bn), .RAB_P(x67_na_f_r_z_bp),
    .Y_N(x67_na_f_r_n), .Y_P(x67_na_f_r_p), .YB_N(x67_na_f_r_bn), .YB_P(x67_na_f_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 2 forward: x67_b_f = buf(x67_b), reset by x67_b_f_r
  gr_crlbuf_p2 u_x67_b_f (
    .A_N(x67_b_n), .A_P(x67_b_p), .AB_N(x67_b_bn), .AB_P(x67_b_bp),
    .RA_N(x67_b_f_r_n), .RA_P(x67_b_f_r_p), .RAB_N(x67_b_f_r_bn), .RAB_P(x67_b_f_r_bp),
    .Y_N(x67_b_f_n), .Y_P(x67_b_f_p), .YB_N(x67_b_f_bn), .YB_P(x67_b_f_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 3 inverse: x67_b_f_r = buf(x67_b_f), reset by x67_b_f_r_z
  gr_crlbuf_p3 u_x67_b_f_r (
    .A_N(x67_b_f_n), .A_P(x67_b_f_p), .AB_N(x67_b_f_bn), .AB_P(x67_b_f_bp),
    .RA_N(x67_b_f_r_z_n), .RA_P(x67_b_f_r_z_p), .RAB_N(x67_b_f_r_z_bn), .RAB_P(x67_b_f_r_z_bp),
    .Y_N(x67_b_f_r_n), .Y_P(x67_b_f_r_p), .YB_N(x67_b_f_r_bn), .YB_P(x67_b_f_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 3 forward: x67_p_f = buf(x67_p), reset by x67_p_f_r
  gr_crlbuf_p3 u_x67_p_f (
    .A_N(x67_p_n), .A_P(x67_p_p), .AB_N(x67_p_bn), .AB_P(x67_p_bp),
    .RA_N(x67_p_f_r_n), .RA_P(x67_p_f_r_p), .RAB_N(x67_p_f_r_bn), .RAB_P(x67_p_f_r_bp),
    .Y_N(x67_p_f_n), .Y_P(x67_p_f_p), .YB_N(x67_p_f_bn), .YB_P(x67_p_f_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 4 inverse: x67_p_f_r = buf(x67_p_f), reset by x67_p_f_r_z
  gr_crlbuf_p4 u_x67_p_f_r (
    .A_N(x67_p_f_n), .A_P(x67_p_f_p), .AB_N(x67_p_f_bn), .AB_P(x67_p_f_bp),
    .RA_N(x67_p_f_r_z_n), .RA_P(x67_p_f_r_z_p), .RAB_N(x67_p_f_r_z_bn), .RAB_P(x67_p_f_r_z_bp),
    .Y_N(x67_p_f_r_n), .Y_P(x67_p_f_r_p), .YB_N(x67_p_f_r_bn), .YB_P(x67_p_f_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 3 forward: x67_q_f = buf(x67_q), reset by x67_q_f_r
  gr_crlbuf_p3 u_x67_q_f (
    .A_N(x67_q_n), .A_P(x67_q_p), .AB_N(x67_q_bn), .AB_P(x67_q_bp),
    .RA_N(x67_q_f_r_n), .RA_P(x67_q_f_r_p), .RAB_N(x67_q_f_r_bn), .RAB_P(x67_q_f_r_bp),
    .Y_N(x67_q_f_n), .Y_P(x67_q_f_p), .YB_N(x67_q_f_bn), .YB_P(x67_q_f_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 4 inverse: x67_q_f_r = buf(x67_q_f), reset by x67_q_f_r_z
  gr_crlbuf_p4 u_x67_q_f_r (
    .A_N(x67_q_f_n), .A_P(x67_q_f_p), .AB_N(x67_q_f_bn), .AB_P(x67_q_f_bp),
    .RA_N(x67_q_f_r_z_n), .RA_P(x67_q_f_r_z_p), .RAB_N(x67_q_f_r_z_bn), .RAB_P(x67_q_f_r_z_bp),
    .Y_N(x67_q_f_r_n), .Y_P(x67_q_f_r_p), .YB_N(x67_q_f_r_bn), .YB_P(x67_q_f_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 5 forward: y0_a_f = buf(y0_a), reset by y0_a_f_r
  gr_crlbuf_p1 u_y0_a_f (
    .A_N(y0_a_n), .A_P(y0_a_p), .AB_N(y0_a_bn), .AB_P(y0_a_bp),
    .RA_N(y0_a_f_r_n), .RA_P(y0_a_f_r_p), .RAB_N(y0_a_f_r_bn), .RAB_P(y0_a_f_r_bp),
    .Y_N(y0_a_f_n), .Y_P(y0_a_f_p), .YB_N(y0_a_f_bn), .YB_P(y0_a_f_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 6 inverse: y0_a_f_r = buf(y0_a_f), reset by y0_a_f_r_z
  gr_crlbuf_p2 u_y0_a_f_r (
    .A_N(y0_a_f_n), .A_P(y0_a_f_p), .AB_N(y0_a_f_bn), .AB_P(y0_a_f_bp),
    .RA_N(y0_a_f_r_z_n), .RA_P(y0_a_f_r_z_p), .RAB_N(y0_a_f_r_z_bn), .RAB_P(y0_a_f_r_z_bp),
    .Y_N(y0_a_f_r_n), .Y_P(y0_a_f_r_p), .YB_N(y0_a_f_r_bn), .YB_P(y0_a_f_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 5 forward: y0_nb_f = buf(y0_nb), reset by y0_nb_f_r
  gr_crlbuf_p1 u_y0_nb_f (
    .A_N(y0_nb_n), .A_P(y0_nb_p), .AB_N(y0_nb_bn), .AB_P(y0_nb_bp),
    .RA_N(y0_nb_f_r_n), .RA_P(y0_nb_f_r_p), .RAB_N(y0_nb_f_r_bn), .RAB_P(y0_nb_f_r_bp),
    .Y_N(y0_nb_f_n), .Y_P(y0_nb_f_p), .YB_N(y0_nb_f_bn), .YB_P(y0_nb_f_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 6 inverse: y0_nb_f_r = buf(y0_nb_f), reset by y0_nb_f_r_z
  gr_crlbuf_p2 u_y0_nb_f_r (
    .A_N(y0_nb_f_n), .A_P(y0_nb_f_p), .AB_N(y0_nb_f_bn), .AB_P(y0_nb_f_bp),
    .RA_N(y0_nb_f_r_z_n), .RA_P(y0_nb_f_r_z_p), .RAB_N(y0_nb_f_r_z_bn), .RAB_P(y0_nb_f_r_z_bp),
    .Y_N(y0_nb_f_r_n), .Y_P(y0_nb_f_r_p), .YB_N(y0_nb_f_r_bn), .YB_P(y0_nb_f_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 5 forward: y0_na_f = buf(y0_na), reset by y0_na_f_r
  gr_crlbuf_p1 u_y0_na_f (
    .A_N(y0_na_n), .A_P(y0_na_p), .AB_N(y0_na_bn), .AB_P(y0_na_bp),
    .RA_N(y0_na_f_r_n), .RA_P(y0_na_f_r_p), .RAB_N(y0_na_f_r_bn), .RAB_P(y0_na_f_r_bp),
    .Y_N(y0_na_f_n), .Y_P(y0_na_f_p), .YB_N(y0_na_f_bn), .YB_P(y0_na_f_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 6 inverse: y0_na_f_r = buf(y0_na_f), reset by y0_na_f_r_z
  gr_crlbuf_p2 u_y0_na_f_r (
    .A_N(y0_na_f_n), .A_P(y0_na_f_p), .AB_N(y0_na_f_bn), .AB_P(y0_na_f_bp),
    .RA_N(y0_na_f_r_z_n), .RA_P(y0_na_f_r_z_p), .RAB_N(y0_na_f_r_z_bn), .RAB_P(y0_na_f_r_z_bp),
    .Y_N(y0_na_f_r_n), .Y_P(y0_na_f_r_p), .YB_N(y0_na_f_r_bn), .YB_P(y0_na_f_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 5 forward: y0_b_f = buf(y0_b), reset by y0_b_f_r
  gr_crlbuf_p1 u_y0_b_f (
    .A_N(y0_b_n), .A_P(y0_b_p), .AB_N(y0_b_bn), .AB_P(y0_b_bp),
    .RA_N(y0_b_f_r_n), .RA_P(y0_b_f_r_p), .RAB_N(y0_b_f_r_bn), .RAB_P(y0_b_f_r_bp),
    .Y_N(y0_b_f_n), .Y_P(y0_b_f_p), .YB_N(y0_b_f_bn), .YB_P(y0_b_f_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 6 inverse: y0_b_f_r = buf(y0_b_f), reset by y0_b_f_r_z
  gr_crlbuf_p2 u_y0_b_f_r (
    .A_N(y0_b_f_n), .A_P(y0_b_f_p), .AB_N(y0_b_f_bn), .AB_P(y0_b_f_bp),
    .RA_N(y0_b_f_r_z_n), .RA_P(y0_b_f_r_z_p), .RAB_N(y0_b_f_r_z_bn), .RAB_P(y0_b_f_r_z_bp),
    .Y_N(y0_b_f_r_n), .Y_P(y0_b_f_r_p), .YB_N(y0_b_f_r_bn), .YB_P(y0_b_f_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 6 forward: y0_p_f = buf(y0_p), reset by y0_p_f_r
  gr_crlbuf_p2 u_y0_p_f (
    .A_N(y0_p_n), .A_P(y0_p_p), .AB_N(y0_p_bn), .AB_P(y0_p_bp),
    .RA_N(y0_p_f_r_n), .RA_P(y0_p_f_r_p), .RAB_N(y0_p_f_r_bn), .RAB_P(y0_p_f_r_bp),
    .Y_N(y0_p_f_n), .Y_P(y0_p_f_p), .YB_N(y0_p_f_bn), .YB_P(y0_p_f_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 7 inverse: y0_p_f_r = buf(y0_p_f), reset by y0_p_f_r_z
  gr_crlbuf_p3 u_y0_p_f_r (
    .A_N(y0_p_f_n), .A_P(y0_p_f_p), .AB_N(y0_p_f_bn), .AB_P(y0_p_f_bp),
    .RA_N(y0_p_f_r_z_n), .RA_P(y0_p_f_r_z_p), .RAB_N(y0_p_f_r_z_bn), .RAB_P(y0_p_f_r_z_bp),
    .Y_N(y0_p_f_r_n), .Y_P(y0_p_f_r_p), .YB_N(y0_p_f_r_bn), .YB_P(y0_p_f_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 6 forward: y0_q_f = buf(y0_q), reset by y0_q_f_r
  gr_crlbuf_p2 u_y0_q_f (
    .A_N(y0_q_n), .A_P(y0_q_p), .AB_N(y0_q_bn), .AB_P(y0_q_bp),
    .RA_N(y0_q_f_r_n), .RA_P(y0_q_f_r_p), .RAB_N(y0_q_f_r_bn), .RAB_P(y0_q_f_r_bp),
    .Y_N(y0_q_f_n), .Y_P(y0_q_f_p), .YB_N(y0_q_f_bn), .YB_P(y0_q_f_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 7 inverse: y0_q_f_r = buf(y0_q_f), reset by y0_q_f_r_z
  gr_crlbuf_p3 u_y0_q_f_r (
    .A_N(y0_q_f_n), .A_P(y0_q_f_p), .AB_N(y0_q_f_bn), .AB_P(y0_q_f_bp),
    .RA_N(y0_q_f_r_z_n), .RA_P(y0_q_f_r_z_p), .RAB_N(y0_q_f_r_z_bn), .RAB_P(y0_q_f_r_z_bp),
    .Y_N(y0_q_f_r_n), .Y_P(y0_q_f_r_p), .YB_N(y0_q_f_r_bn), .YB_P(y0_q_f_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 5 forward: y1_a_f = buf(y1_a), reset by y1_a_f_r
  gr_crlbuf_p1 u_y1_a_f (
    .A_N(y1_a_n), .A_P(y1_a_p), .AB_N(y1_a_bn), .AB_P(y1_a_bp),
    .RA_N(y1_a_f_r_n), .RA_P(y1_a_f_r_p), .RAB_N(y1_a_f_r_bn), .RAB_P(y1_a_f_r_bp),
    .Y_N(y1_a_f_n), .Y_P(y1_a_f_p), .YB_N(y1_a_f_bn), .YB_P(y1_a_f_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 6 inverse: y1_a_f_r = buf(y1_a_f), reset by y1_a_f_r_z
  gr_crlbuf_p2 u_y1_a_f_r (
    .A_N(y1_a_f_n), .A_P(y1_a_f_p), .AB_N(y1_a_f_bn), .AB_P(y1_a_f_bp),
    .RA_N(y1_a_f_r_z_n), .RA_P(y1_a_f_r_z_p), .RAB_N(y1_a_f_r_z_bn), .RAB_P(y1_a_f_r_z_bp),
    .Y_N(y1_a_f_r_n), .Y_P(y1_a_f_r_p), .YB_N(y1_a_f_r_bn), .YB_P(y1_a_f_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 5 forward: y1_nb_f = buf(y1_nb), reset by y1_nb_f_r
  gr_crlbuf_p1 u_y1_nb_f (
    .A_N(y1_nb_n), .A_P(y1_nb_p), .AB_N(y1_nb_bn), .AB_P(y1_nb_bp),
    .RA_N(y1_nb_f_r_n), .RA_P(y1_nb_f_r_p), .RAB_N(y1_nb_f_r_bn), .RAB_P(y1_nb_f_r_bp),
    .Y_N(y1_nb_f_n), .Y_P(y1_nb_f_p), .YB_N(y1_nb_f_bn), .YB_P(y1_nb_f_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 6 inverse: y1_nb_f_r = buf(y1_nb_f), reset by y1_nb_f_r_z
  gr_crlbuf_p2 u_y1_nb_f_r (
    .A_N(y1_nb_f_n), .A_P(y1_nb_f_p), .AB_N(y1_nb_f_bn), .AB_P(y1_nb_f_bp),
    .RA_N(y1_nb_f_r_z_n), .RA_P(y1_nb_f_r_z_p), .RAB_N(y1_nb_f_r_z_bn), .RAB_P(y1_nb_f_r_z_bp),
    .Y_N(y1_nb_f_r_n), .Y_P(y1_nb_f_r_p), .YB_N(y1_nb_f_r_bn), .YB_P(y1_nb_f_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 5 forward: y1_na_f = buf(y1_na), reset by y1_na_f_r
  gr_crlbuf_p1 u_y1_na_f (
    .A_N(y1_na_n), .A_P(y1_na_p), .AB_N(y1_na_bn), .AB_P(y1_na_bp),
    .RA_N(y1_na_f_r_n), .RA_P(y1_na_f_r_p), .RAB_N(y1_na_f_r_bn), .RAB_P(y1_na_f_r_bp),
    .Y_N(y1_na_f_n), .Y_P(y1_na_f_p), .YB_N(y1_na_f_bn), .YB_P(y1_na_f_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 6 inverse: y1_na_f_r = buf(y1_na_f), reset by y1_na_f_r_z
  gr_crlbuf_p2 u_y1_na_f_r (
    .A_N(y1_na_f_n), .A_P(y1_na_f_p), .AB_N(y1_na_f_bn), .AB_P(y1_na_f_bp),
    .RA_N(y1_na_f_r_z_n), .RA_P(y1_na_f_r_z_p), .RAB_N(y1_na_f_r_z_bn), .RAB_P(y1_na_f_r_z_bp),
    .Y_N(y1_na_f_r_n), .Y_P(y1_na_f_r_p), .YB_N(y1_na_f_r_bn), .YB_P(y1_na_f_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 5 forward: y1_b_f = buf(y1_b), reset by y1_b_f_r
  gr_crlbuf_p1 u_y1_b_f (
    .A_N(y1_b_n), .A_P(y1_b_p), .AB_N(y1_b_bn), .AB_P(y1_b_bp),
    .RA_N(y1_b_f_r_n), .RA_P(y1_b_f_r_p), .RAB_N(y1_b_f_r_bn), .RAB_P(y1_b_f_r_bp),
    .Y_N(y1_b_f_n), .Y_P(y1_b_f_p), .YB_N(y1_b_f_bn), .YB_P(y1_b_f_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 6 inverse: y1_b_f_r = buf(y1_b_f), reset by y1_b_f_r_z
  gr_crlbuf_p2 u_y1_b_f_r (
    .A_N(y1_b_f_n), .A_P(y1_b_f_p), .AB_N(y1_b_f_bn), .AB_P(y1_b_f_bp),
    .RA_N(y1_b_f_r_z_n), .RA_P(y1_b_f_r_z_p), .RAB_N(y1_b_f_r_z_bn), .RAB_P(y1_b_f_r_z_bp),
    .Y_N(y1_b_f_r_n), .Y_P(y1_b_f_r_p), .YB_N(y1_b_f_r_bn), .YB_P(y1_b_f_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 6 forward: y1_p_f = buf(y1_p), reset by y1_p_f_r
  gr_crlbuf_p2 u_y1_p_f (
    .A_N(y1_p_n), .A_P(y1_p_p), .AB_N(y1_p_bn), .AB_P(y1_p_bp),
    .RA_N(y1_p_f_r_n), .RA_P(y1_p_f_r_p), .RAB_N(y1_p_f_r_bn), .RAB_P(y1_p_f_r_bp),
    .Y_N(y1_p_f_n), .Y_P(y1_p_f_p), .YB_N(y1_p_f_bn), .YB_P(y1_p_f_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 7 inverse: y1_p_f_r = buf(y1_p_f), reset by y1_p_f_r_z
  gr_crlbuf_p3 u_y1_p_f_r (
    .A_N(y1_p_f_n), .A_P(y1_p_f_p), .AB_N(y1_p_f_bn), .AB_P(y1_p_f_bp),
    .RA_N(y1_p_f_r_z_n), .RA_P(y1_p_f_r_z_p), .RAB_N(y1_p_f_r_z_bn), .RAB_P(y1_p_f_r_z_bp),
    .Y_N(y1_p_f_r_n), .Y_P(y1_p_f_r_p), .YB_N(y1_p_f_r_bn), .YB_P(y1_p_f_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 6 forward: y1_q_f = buf(y1_q), reset by y1_q_f_r
  gr_crlbuf_p2 u_y1_q_f (
    .A_N(y1_q_n), .A_P(y1_q_p), .AB_N(y1_q_bn), .AB_P(y1_q_bp),
    .RA_N(y1_q_f_r_n), .RA_P(y1_q_f_r_p), .RAB_N(y1_q_f_r_bn), .RAB_P(y1_q_f_r_bp),
    .Y_N(y1_q_f_n), .Y_P(y1_q_f_p), .YB_N(y1_q_f_bn), .YB_P(y1_q_f_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 7 inverse: y1_q_f_r = buf(y1_q_f), reset by y1_q_f_r_z
  gr_crlbuf_p3 u_y1_q_f_r (
    .A_N(y1_q_f_n), .A_P(y1_q_f_p), .AB_N(y1_q_f_bn), .AB_P(y1_q_f_bp),
    .RA_N(y1_q_f_r_z_n), .RA_P(y1_q_f_r_z_p), .RAB_N(y1_q_f_r_z_bn), .RAB_P(y1_q_f_r_z_bp),
    .Y_N(y1_q_f_r_n), .Y_P(y1_q_f_r_p), .YB_N(y1_q_f_r_bn), .YB_P(y1_q_f_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 8 forward: par_a_f = buf(par_a), reset by par_a_f_r
  gr_crlbuf_p4 u_par_a_f (
    .A_N(par_a_n), .A_P(par_a_p), .AB_N(par_a_bn), .AB_P(par_a_bp),
    .RA_N(par_a_f_r_n), .RA_P(par_a_f_r_p), .RAB_N(par_a_f_r_bn), .RAB_P(par_a_f_r_bp),
    .Y_N(par_a_f_n), .Y_P(par_a_f_p), .YB_N(par_a_f_bn), .YB_P(par_a_f_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 9 inverse: par_a_f_r = buf(par_a_f), reset by par_a_f_r_z
  gr_crlbuf_p1 u_par_a_f_r (
    .A_N(par_a_f_n), .A_P(par_a_f_p), .AB_N(par_a_f_bn), .AB_P(par_a_f_bp),
    .RA_N(par_a_f_r_z_n), .RA_P(par_a_f_r_z_p), .RAB_N(par_a_f_r_z_bn), .RAB_P(par_a_f_r_z_bp),
    .Y_N(par_a_f_r_n), .Y_P(par_a_f_r_p), .YB_N(par_a_f_r_bn), .YB_P(par_a_f_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 8 forward: par_nb_f = buf(par_nb), reset by par_nb_f_r
  gr_crlbuf_p4 u_par_nb_f (
    .A_N(par_nb_n), .A_P(par_nb_p), .AB_N(par_nb_bn), .AB_P(par_nb_bp),
    .RA_N(par_nb_f_r_n), .RA_P(par_nb_f_r_p), .RAB_N(par_nb_f_r_bn), .RAB_P(par_nb_f_r_bp),
    .Y_N(par_nb_f_n), .Y_P(par_nb_f_p), .YB_N(par_nb_f_bn), .YB_P(par_nb_f_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 9 inverse: par_nb_f_r = buf(par_nb_f), reset by par_nb_f_r_z
  gr_crlbuf_p1 u_par_nb_f_r (
    .A_N(par_nb_f_n), .A_P(par_nb_f_p), .AB_N(par_nb_f_bn), .AB_P(par_nb_f_bp),
    .RA_N(par_nb_f_r_z_n), .RA_P(par_nb_f_r_z_p), .RAB_N(par_nb_f_r_z_bn), .RAB_P(par_nb_f_r_z_bp),
    .Y_N(par_nb_f_r_n), .Y_P(par_nb_f_r_p), .YB_N(par_nb_f_r_bn), .YB_P(par_nb_f_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 8 forward: par_na_f = buf(par_na), reset by par_na_f_r
  gr_crlbuf_p4 u_par_na_f (
    .A_N(par_na_n), .A_P(par_na_p), .AB_N(par_na_bn), .AB_P(par_na_bp),
    .RA_N(par_na_f_r_n), .RA_P(par_na_f_r_p), .RAB_N(par_na_f_r_bn), .RAB_P(par_na_f_r_bp),
    .Y_N(par_na_f_n), .Y_P(par_na_f_p), .YB_N(par_na_f_bn), .YB_P(par_na_f_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 9 inverse: par_na_f_r = buf(par_na_f), reset by par_na_f_r_z
  gr_crlbuf_p1 u_par_na_f_r (
    .A_N(par_na_f_n), .A_P(par_na_f_p), .AB_N(par_na_f_bn), .AB_P(par_na_f_bp),
    .RA_N(par_na_f_r_z_n), .RA_P(par_na_f_r_z_p), .RAB_N(par_na_f_r_z_bn), .RAB_P(par_na_f_r_z_bp),
    .Y_N(par_na_f_r_n), .Y_P(par_na_f_r_p), .YB_N(par_na_f_r_bn), .YB_P(par_na_f_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 8 forward: par_b_f = buf(par_b), reset by par_b_f_r
  gr_crlbuf_p4 u_par_b_f (
    .A_N(par_b_n), .A_P(par_b_p), .AB_N(par_b_bn), .AB_P(par_b_bp),
    .RA_N(par_b_f_r_n), .RA_P(par_b_f_r_p), .RAB_N(par_b_f_r_bn), .RAB_P(par_b_f_r_bp),
    .Y_N(par_b_f_n), .Y_P(par_b_f_p), .YB_N(par_b_f_bn), .YB_P(par_b_f_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 9 inverse: par_b_f_r = buf(par_b_f), reset by par_b_f_r_z
  gr_crlbuf_p1 u_par_b_f_r (
    .A_N(par_b_f_n), .A_P(par_b_f_p), .AB_N(par_b_f_bn), .AB_P(par_b_f_bp),
    .RA_N(par_b_f_r_z_n), .RA_P(par_b_f_r_z_p), .RAB_N(par_b_f_r_z_bn), .RAB_P(par_b_f_r_z_bp),
    .Y_N(par_b_f_r_n), .Y_P(par_b_f_r_p), .YB_N(par_b_f_r_bn), .YB_P(par_b_f_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 9 forward: par_p_f = buf(par_p), reset by par_p_f_r
  gr_crlbuf_p1 u_par_p_f (
    .A_N(par_p_n), .A_P(par_p_p), .AB_N(par_p_bn), .AB_P(par_p_bp),
    .RA_N(par_p_f_r_n), .RA_P(par_p_f_r_p), .RAB_N(par_p_f_r_bn), .RAB_P(par_p_f_r_bp),
    .Y_N(par_p_f_n), .Y_P(par_p_f_p), .YB_N(par_p_f_bn), .YB_P(par_p_f_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 10 inverse: par_p_f_r = buf(par_p_f), reset by par_p_f_r_z
  gr_crlbuf_p2 u_par_p_f_r (
    .A_N(par_p_f_n), .A_P(par_p_f_p), .AB_N(par_p_f_bn), .AB_P(par_p_f_bp),
    .RA_N(par_p_f_r_z_n), .RA_P(par_p_f_r_z_p), .RAB_N(par_p_f_r_z_bn), .RAB_P(par_p_f_r_z_bp),
    .Y_N(par_p_f_r_n), .Y_P(par_p_f_r_p), .YB_N(par_p_f_r_bn), .YB_P(par_p_f_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 9 forward: par_q_f = buf(par_q), reset by par_q_f_r
  gr_crlbuf_p1 u_par_q_f (
    .A_N(par_q_n), .A_P(par_q_p), .AB_N(par_q_bn), .AB_P(par_q_bp),
    .RA_N(par_q_f_r_n), .RA_P(par_q_f_r_p), .RAB_N(par_q_f_r_bn), .RAB_P(par_q_f_r_bp),
    .Y_N(par_q_f_n), .Y_P(par_q_f_p), .YB_N(par_q_f_bn), .YB_P(par_q_f_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 10 inverse: par_q_f_r = buf(par_q_f), reset by par_q_f_r_z
  gr_crlbuf_p2 u_par_q_f_r (
    .A_N(par_q_f_n), .A_P(par_q_f_p), .AB_N(par_q_f_bn), .AB_P(par_q_f_bp),
    .RA_N(par_q_f_r_z_n), .RA_P(par_q_f_r_z_p), .RAB_N(par_q_f_r_z_bn), .RAB_P(par_q_f_r_z_bp),
    .Y_N(par_q_f_r_n), .Y_P(par_q_f_r_p), .YB_N(par_q_f_r_bn), .YB_P(par_q_f_r_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 4 end: x01_a_f_r_z = sink(x01_a_f_r), reset by its clears
  gr_crlsink_p4 u_x01_a_f_r_sink (
    .A_N(x01_a_f_r_n), .A_P(x01_a_f_r_p), .AB_N(x01_a_f_r_bn), .AB_P(x01_a_f_r_bp),
    .Y_N(x01_a_f_r_z_n), .Y_P(x01_a_f_r_z_p), .YB_N(x01_a_f_r_z_bn), .YB_P(x01_a_f_r_z_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 4 end: x01_nb_f_r_z = sink(x01_nb_f_r), reset by its clears
  gr_crlsink_p4 u_x01_nb_f_r_sink (
    .A_N(x01_nb_f_r_n), .A_P(x01_nb_f_r_p), .AB_N(x01_nb_f_r_bn), .AB_P(x01_nb_f_r_bp),
    .Y_N(x01_nb_f_r_z_n), .Y_P(x01_nb_f_r_z_p), .YB_N(x01_nb_f_r_z_bn), .YB_P(x01_nb_f_r_z_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 4 end: x01_na_f_r_z = sink(x01_na_f_r), reset by its clears
  gr_crlsink_p4 u_x01_na_f_r_sink (
    .A_N(x01_na_f_r_n), .A_P(x01_na_f_r_p), .AB_N(x01_na_f_r_bn), .AB_P(x01_na_f_r_bp),
    .Y_N(x01_na_f_r_z_n), .Y_P(x01_na_f_r_z_p), .YB_N(x01_na_f_r_z_bn), .YB_P(x01_na_f_r_z_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 4 end: x01_b_f_r_z = sink(x01_b_f_r), reset by its clears
  gr_crlsink_p4 u_x01_b_f_r_sink (
    .A_N(x01_b_f_r_n), .A_P(x01_b_f_r_p), .AB_N(x01_b_f_r_bn), .AB_P(x01_b_f_r_bp),
    .Y_N(x01_b_f_r_z_n), .Y_P(x01_b_f_r_z_p), .YB_N(x01_b_f_r_z_bn), .YB_P(x01_b_f_r_z_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 5 end: x01_p_f_r_z = sink(x01_p_f_r), reset by its clears
  gr_crlsink_p1 u_x01_p_f_r_sink (
    .A_N(x01_p_f_r_n), .A_P(x01_p_f_r_p), .AB_N(x01_p_f_r_bn), .AB_P(x01_p_f_r_bp),
    .Y_N(x01_p_f_r_z_n), .Y_P(x01_p_f_r_z_p), .YB_N(x01_p_f_r_z_bn), .YB_P(x01_p_f_r_z_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 5 end: x01_q_f_r_z = sink(x01_q_f_r), reset by its clears
  gr_crlsink_p1 u_x01_q_f_r_sink (
    .A_N(x01_q_f_r_n), .A_P(x01_q_f_r_p), .AB_N(x01_q_f_r_bn), .AB_P(x01_q_f_r_bp),
    .Y_N(x01_q_f_r_z_n), .Y_P(x01_q_f_r_z_p), .YB_N(x01_q_f_r_z_bn), .YB_P(x01_q_f_r_z_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 4 end: x23_a_f_r_z = sink(x23_a_f_r), reset by its clears
  gr_crlsink_p4 u_x23_a_f_r_sink (
    .A_N(x23_a_f_r_n), .A_P(x23_a_f_r_p), .AB_N(x23_a_f_r_bn), .AB_P(x23_a_f_r_bp),
    .Y_N(x23_a_f_r_z_n), .Y_P(x23_a_f_r_z_p), .YB_N(x23_a_f_r_z_bn), .YB_P(x23_a_f_r_z_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 4 end: x23_nb_f_r_z = sink(x23_nb_f_r), reset by its clears
  gr_crlsink_p4 u_x23_nb_f_r_sink (
    .A_N(x23_nb_f_r_n), .A_P(x23_nb_f_r_p), .AB_N(x23_nb_f_r_bn), .AB_P(x23_nb_f_r_bp),
    .Y_N(x23_nb_f_r_z_n), .Y_P(x23_nb_f_r_z_p), .YB_N(x23_nb_f_r_z_bn), .YB_P(x23_nb_f_r_z_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 4 end: x23_na_f_r_z = sink(x23_na_f_r), reset by its clears
  gr_crlsink_p4 u_x23_na_f_r_sink (
    .A_N(x23_na_f_r_n), .A_P(x23_na_f_r_p), .AB_N(x23_na_f_r_bn), .AB_P(x23_na_f_r_bp),
    .Y_N(x23_na_f_r_z_n), .Y_P(x23_na_f_r_z_p), .YB_N(x23_na_f_r_z_bn), .YB_P(x23_na_f_r_z_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 4 end: x23_b_f_r_z = sink(x23_b_f_r), reset by its clears
  gr_crlsink_p4 u_x23_b_f_r_sink (
    .A_N(x23_b_f_r_n), .A_P(x23_b_f_r_p), .AB_N(x23_b_f_r_bn), .AB_P(x23_b_f_r_bp),
    .Y_N(x23_b_f_r_z_n), .Y_P(x23_b_f_r_z_p), .YB_N(x23_b_f_r_z_bn), .YB_P(x23_b_f_r_z_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 5 end: x23_p_f_r_z = sink(x23_p_f_r), reset by its clears
  gr_crlsink_p1 u_x23_p_f_r_sink (
    .A_N(x23_p_f_r_n), .A_P(x23_p_f_r_p), .AB_N(x23_p_f_r_bn), .AB_P(x23_p_f_r_bp),
    .Y_N(x23_p_f_r_z_n), .Y_P(x23_p_f_r_z_p), .YB_N(x23_p_f_r_z_bn), .YB_P(x23_p_f_r_z_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 5 end: x23_q_f_r_z = sink(x23_q_f_r), reset by its clears
  gr_crlsink_p1 u_x23_q_f_r_sink (
    .A_N(x23_q_f_r_n), .A_P(x23_q_f_r_p), .AB_N(x23_q_f_r_bn), .AB_P(x23_q_f_r_bp),
    .Y_N(x23_q_f_r_z_n), .Y_P(x23_q_f_r_z_p), .YB_N(x23_q_f_r_z_bn), .YB_P(x23_q_f_r_z_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 4 end: x45_a_f_r_z = sink(x45_a_f_r), reset by its clears
  gr_crlsink_p4 u_x45_a_f_r_sink (
    .A_N(x45_a_f_r_n), .A_P(x45_a_f_r_p), .AB_N(x45_a_f_r_bn), .AB_P(x45_a_f_r_bp),
    .Y_N(x45_a_f_r_z_n), .Y_P(x45_a_f_r_z_p), .YB_N(x45_a_f_r_z_bn), .YB_P(x45_a_f_r_z_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 4 end: x45_nb_f_r_z = sink(x45_nb_f_r), reset by its clears
  gr_crlsink_p4 u_x45_nb_f_r_sink (
    .A_N(x45_nb_f_r_n), .A_P(x45_nb_f_r_p), .AB_N(x45_nb_f_r_bn), .AB_P(x45_nb_f_r_bp),
    .Y_N(x45_nb_f_r_z_n), .Y_P(x45_nb_f_r_z_p), .YB_N(x45_nb_f_r_z_bn), .YB_P(x45_nb_f_r_z_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 4 end: x45_na_f_r_z = sink(x45_na_f_r), reset by its clears
  gr_crlsink_p4 u_x45_na_f_r_sink (
    .A_N(x45_na_f_r_n), .A_P(x45_na_f_r_p), .AB_N(x45_na_f_r_bn), .AB_P(x45_na_f_r_bp),
    .Y_N(x45_na_f_r_z_n), .Y_P(x45_na_f_r_z_p), .YB_N(x45_na_f_r_z_bn), .YB_P(x45_na_f_r_z_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 4 end: x45_b_f_r_z = sink(x45_b_f_r), reset by its clears
  gr_crlsink_p4 u_x45_b_f_r_sink (
    .A_N(x45_b_f_r_n), .A_P(x45_b_f_r_p), .AB_N(x45_b_f_r_bn), .AB_P(x45_b_f_r_bp),
    .Y_N(x45_b_f_r_z_n), .Y_P(x45_b_f_r_z_p), .YB_N(x45_b_f_r_z_bn), .YB_P(x45_b_f_r_z_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 5 end: x45_p_f_r_z = sink(x45_p_f_r), reset by its clears
  gr_crlsink_p1 u_x45_p_f_r_sink (
    .A_N(x45_p_f_r_n), .A_P(x45_p_f_r_p), .AB_N(x45_p_f_r_bn), .AB_P(x45_p_f_r_bp),
    .Y_N(x45_p_f_r_z_n), .Y_P(x45_p_f_r_z_p), .YB_N(x45_p_f_r_z_bn), .YB_P(x45_p_f_r_z_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 5 end: x45_q_f_r_z = sink(x45_q_f_r), reset by its clears
  gr_crlsink_p1 u_x45_q_f_r_sink (
    .A_N(x45_q_f_r_n), .A_P(x45_q_f_r_p), .AB_N(x45_q_f_r_bn), .AB_P(x45_q_f_r_bp),
    .Y_N(x45_q_f_r_z_n), .Y_P(x45_q_f_r_z_p), .YB_N(x45_q_f_r_z_bn), .YB_P(x45_q_f_r_z_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 4 end: x67_a_f_r_z = sink(x67_a_f_r), reset by its clears
  gr_crlsink_p4 u_x67_a_f_r_sink (
    .A_N(x67_a_f_r_n), .A_P(x67_a_f_r_p), .AB_N(x67_a_f_r_bn), .AB_P(x67_a_f_r_bp),
    .Y_N(x67_a_f_r_z_n), .Y_P(x67_a_f_r_z_p), .YB_N(x67_a_f_r_z_bn), .YB_P(x67_a_f_r_z_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 4 end: x67_nb_f_r_z = sink(x67_nb_f_r), reset by its clears
  gr_crlsink_p4 u_x67_nb_f_r_sink (
    .A_N(x67_nb_f_r_n), .A_P(x67_nb_f_r_p), .AB_N(x67_nb_f_r_bn), .AB_P(x67_nb_f_r_bp),
    .Y_N(x67_nb_f_r_z_n), .Y_P(x67_nb_f_r_z_p), .YB_N(x67_nb_f_r_z_bn), .YB_P(x67_nb_f_r_z_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 4 end: x67_na_f_r_z = sink(x67_na_f_r), reset by its clears
  gr_crlsink_p4 u_x67_na_f_r_sink (
    .A_N(x67_na_f_r_n), .A_P(x67_na_f_r_p), .AB_N(x67_na_f_r_bn), .AB_P(x67_na_f_r_bp),
    .Y_N(x67_na_f_r_z_n), .Y_P(x67_na_f_r_z_p), .YB_N(x67_na_f_r_z_bn), .YB_P(x67_na_f_r_z_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 4 end: x67_b_f_r_z = sink(x67_b_f_r), reset by its clears
  gr_crlsink_p4 u_x67_b_f_r_sink (
    .A_N(x67_b_f_r_n), .A_P(x67_b_f_r_p), .AB_N(x67_b_f_r_bn), .AB_P(x67_b_f_r_bp),
    .Y_N(x67_b_f_r_z_n), .Y_P(x67_b_f_r_z_p), .YB_N(x67_b_f_r_z_bn), .YB_P(x67_b_f_r_z_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 5 end: x67_p_f_r_z = sink(x67_p_f_r), reset by its clears
  gr_crlsink_p1 u_x67_p_f_r_sink (
    .A_N(x67_p_f_r_n), .A_P(x67_p_f_r_p), .AB_N(x67_p_f_r_bn), .AB_P(x67_p_f_r_bp),
    .Y_N(x67_p_f_r_z_n), .Y_P(x67_p_f_r_z_p), .YB_N(x67_p_f_r_z_bn), .YB_P(x67_p_f_r_z_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 5 end: x67_q_f_r_z = sink(x67_q_f_r), reset by its clears
  gr_crlsink_p1 u_x67_q_f_r_sink (
    .A_N(x67_q_f_r_n), .A_P(x67_q_f_r_p), .AB_N(x67_q_f_r_bn), .AB_P(x67_q_f_r_bp),
    .Y_N(x67_q_f_r_z_n), .Y_P(x67_q_f_r_z_p), .YB_N(x67_q_f_r_z_bn), .YB_P(x67_q_f_r_z_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 7 end: y0_a_f_r_z = sink(y0_a_f_r), reset by its clears
  gr_crlsink_p3 u_y0_a_f_r_sink (
    .A_N(y0_a_f_r_n), .A_P(y0_a_f_r_p), .AB_N(y0_a_f_r_bn), .AB_P(y0_a_f_r_bp),
    .Y_N(y0_a_f_r_z_n), .Y_P(y0_a_f_r_z_p), .YB_N(y0_a_f_r_z_bn), .YB_P(y0_a_f_r_z_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 7 end: y0_nb_f_r_z = sink(y0_nb_f_r), reset by its clears
  gr_crlsink_p3 u_y0_nb_f_r_sink (
    .A_N(y0_nb_f_r_n), .A_P(y0_nb_f_r_p), .AB_N(y0_nb_f_r_bn), .AB_P(y0_nb_f_r_bp),
    .Y_N(y0_nb_f_r_z_n), .Y_P(y0_nb_f_r_z_p), .YB_N(y0_nb_f_r_z_bn), .YB_P(y0_nb_f_r_z_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 7 end: y0_na_f_r_z = sink(y0_na_f_r), reset by its clears
  gr_crlsink_p3 u_y0_na_f_r_sink (
    .A_N(y0_na_f_r_n), .A_P(y0_na_f_r_p), .AB_N(y0_na_f_r_bn), .AB_P(y0_na_f_r_bp),
    .Y_N(y0_na_f_r_z_n), .Y_P(y0_na_f_r_z_p), .YB_N(y0_na_f_r_z_bn), .YB_P(y0_na_f_r_z_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 7 end: y0_b_f_r_z = sink(y0_b_f_r), reset by its clears
  gr_crlsink_p3 u_y0_b_f_r_sink (
    .A_N(y0_b_f_r_n), .A_P(y0_b_f_r_p), .AB_N(y0_b_f_r_bn), .AB_P(y0_b_f_r_bp),
    .Y_N(y0_b_f_r_z_n), .Y_P(y0_b_f_r_z_p), .YB_N(y0_b_f_r_z_bn), .YB_P(y0_b_f_r_z_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 8 end: y0_p_f_r_z = sink(y0_p_f_r), reset by its clears
  gr_crlsink_p4 u_y0_p_f_r_sink (
    .A_N(y0_p_f_r_n), .A_P(y0_p_f_r_p), .AB_N(y0_p_f_r_bn), .AB_P(y0_p_f_r_bp),
    .Y_N(y0_p_f_r_z_n), .Y_P(y0_p_f_r_z_p), .YB_N(y0_p_f_r_z_bn), .YB_P(y0_p_f_r_z_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 8 end: y0_q_f_r_z = sink(y0_q_f_r), reset by its clears
  gr_crlsink_p4 u_y0_q_f_r_sink (
    .A_N(y0_q_f_r_n), .A_P(y0_q_f_r_p), .AB_N(y0_q_f_r_bn), .AB_P(y0_q_f_r_bp),
    .Y_N(y0_q_f_r_z_n), .Y_P(y0_q_f_r_z_p), .YB_N(y0_q_f_r_z_bn), .YB_P(y0_q_f_r_z_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 7 end: y1_a_f_r_z = sink(y1_a_f_r), reset by its clears
  gr_crlsink_p3 u_y1_a_f_r_sink (
    .A_N(y1_a_f_r_n), .A_P(y1_a_f_r_p), .AB_N(y1_a_f_r_bn), .AB_P(y1_a_f_r_bp),
    .Y_N(y1_a_f_r_z_n), .Y_P(y1_a_f_r_z_p), .YB_N(y1_a_f_r_z_bn), .YB_P(y1_a_f_r_z_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 7 end: y1_nb_f_r_z = sink(y1_nb_f_r), reset by its clears
  gr_crlsink_p3 u_y1_nb_f_r_sink (
    .A_N(y1_nb_f_r_n), .A_P(y1_nb_f_r_p), .AB_N(y1_nb_f_r_bn), .AB_P(y1_nb_f_r_bp),
    .Y_N(y1_nb_f_r_z_n), .Y_P(y1_nb_f_r_z_p), .YB_N(y1_nb_f_r_z_bn), .YB_P(y1_nb_f_r_z_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 7 end: y1_na_f_r_z = sink(y1_na_f_r), reset by its clears
  gr_crlsink_p3 u_y1_na_f_r_sink (
    .A_N(y1_na_f_r_n), .A_P(y1_na_f_r_p), .AB_N(y1_na_f_r_bn), .AB_P(y1_na_f_r_bp),
    .Y_N(y1_na_f_r_z_n), .Y_P(y1_na_f_r_z_p), .YB_N(y1_na_f_r_z_bn), .YB_P(y1_na_f_r_z_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 7 end: y1_b_f_r_z = sink(y1_b_f_r), reset by its clears
  gr_crlsink_p3 u_y1_b_f_r_sink (
    .A_N(y1_b_f_r_n), .A_P(y1_b_f_r_p), .AB_N(y1_b_f_r_bn), .AB_P(y1_b_f_r_bp),
    .Y_N(y1_b_f_r_z_n), .Y_P(y1_b_f_r_z_p), .YB_N(y1_b_f_r_z_bn), .YB_P(y1_b_f_r_z_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 8 end: y1_p_f_r_z = sink(y1_p_f_r), reset by its clears
  gr_crlsink_p4 u_y1_p_f_r_sink (
    .A_N(y1_p_f_r_n), .A_P(y1_p_f_r_p), .AB_N(y1_p_f_r_bn), .AB_P(y1_p_f_r_bp),
    .Y_N(y1_p_f_r_z_n), .Y_P(y1_p_f_r_z_p), .YB_N(y1_p_f_r_z_bn), .YB_P(y1_p_f_r_z_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 8 end: y1_q_f_r_z = sink(y1_q_f_r), reset by its clears
  gr_crlsink_p4 u_y1_q_f_r_sink (
    .A_N(y1_q_f_r_n), .A_P(y1_q_f_r_p), .AB_N(y1_q_f_r_bn), .AB_P(y1_q_f_r_bp),
    .Y_N(y1_q_f_r_z_n), .Y_P(y1_q_f_r_z_p), .YB_N(y1_q_f_r_z_bn), .YB_P(y1_q_f_r_z_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 10 end: par_a_f_r_z = sink(par_a_f_r), reset by its clears
  gr_crlsink_p2 u_par_a_f_r_sink (
    .A_N(par_a_f_r_n), .A_P(par_a_f_r_p), .AB_N(par_a_f_r_bn), .AB_P(par_a_f_r_bp),
    .Y_N(par_a_f_r_z_n), .Y_P(par_a_f_r_z_p), .YB_N(par_a_f_r_z_bn), .YB_P(par_a_f_r_z_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 10 end: par_nb_f_r_z = sink(par_nb_f_r), reset by its clears
  gr_crlsink_p2 u_par_nb_f_r_sink (
    .A_N(par_nb_f_r_n), .A_P(par_nb_f_r_p), .AB_N(par_nb_f_r_bn), .AB_P(par_nb_f_r_bp),
    .Y_N(par_nb_f_r_z_n), .Y_P(par_nb_f_r_z_p), .YB_N(par_nb_f_r_z_bn), .YB_P(par_nb_f_r_z_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 10 end: par_na_f_r_z = sink(par_na_f_r), reset by its clears
  gr_crlsink_p2 u_par_na_f_r_sink (
    .A_N(par_na_f_r_n), .A_P(par_na_f_r_p), .AB_N(par_na_f_r_bn), .AB_P(par_na_f_r_bp),
    .Y_N(par_na_f_r_z_n), .Y_P(par_na_f_r_z_p), .YB_N(par_na_f_r_z_bn), .YB_P(par_na_f_r_z_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 10 end: par_b_f_r_z = sink(par_b_f_r), reset by its clears
  gr_crlsink_p2 u_par_b_f_r_sink (
    .A_N(par_b_f_r_n), .A_P(par_b_f_r_p), .AB_N(par_b_f_r_bn), .AB_P(par_b_f_r_bp),
    .Y_N(par_b_f_r_z_n), .Y_P(par_b_f_r_z_p), .YB_N(par_b_f_r_z_bn), .YB_P(par_b_f_r_z_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 11 end: par_p_f_r_z = sink(par_p_f_r), reset by its clears
  gr_crlsink_p3 u_par_p_f_r_sink (
    .A_N(par_p_f_r_n), .A_P(par_p_f_r_p), .AB_N(par_p_f_r_bn), .AB_P(par_p_f_r_bp),
    .Y_N(par_p_f_r_z_n), .Y_P(par_p_f_r_z_p), .YB_N(par_p_f_r_z_bn), .YB_P(par_p_f_r_z_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
  // stage 11 end: par_q_f_r_z = sink(par_q_f_r), reset by its clears
  gr_crlsink_p3 u_par_q_f_r_sink (
    .A_N(par_q_f_r_n), .A_P(par_q_f_r_p), .AB_N(par_q_f_r_bn), .AB_P(par_q_f_r_bp),
    .Y_N(par_q_f_r_z_n), .Y_P(par_q_f_r_z_p), .YB_N(par_q_f_r_z_bn), .YB_P(par_q_f_r_z_bp),
    .PHI1(PHI1), .PHI2(PHI2), .PHI1B(PHI1B), .PHI2B(PHI2B));
endmodule
`default_nettype wire
