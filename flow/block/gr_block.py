"""gr_block, the first CRL test block, as a signal-level description (gilt_ramp/netlist.py).
flow/block/gr_block.v is written from it (`python -m gilt_ramp.netlist write flow/block/gr_block.py`)
and checked equal in CI. Every library cell is in it at least once; taps and fill are placed by
the flow.

Pipeline (the four phases, one stage a quarter period):
  lane a: four buffer stages   a0 -> a1 -> a2 -> a3 -> a4   (inverses ya1..ya4 give a0..a3 back)
  lane b: four inverter stages b0 -> b1 -> b2 -> b3 -> b4   (inverses yb1..yb4 give b0..b3 back)
  n_j = NAND2(a(j-1), b(j-1)) on stage j = 1..4, reset by the lanes' inverses.
  carry chain: m1 = MAJ3(a0, b0, c0), m2 = MAJ3(a1, r1, m1), m_j = MAJ3(a(j-1), b(j-1), m(j-1))
  on stages j = 3, 4 (r1: the static input below, so that m3 depends on every MAJ3; m4 = MAJ3(a0,
  not b0, m3) equals a0 whatever m3 is, but each of its inputs moves); the carry drives the next MAJ3 and a drive-x2
  box x(j+1) (inverter and buffer in turn: x1 = inv2(c0), x2 = buf2(m1), x3 = inv2(m2),
  x4 = buf2(m3)), whose inverse gives the carry back for the MAJ3's RESET inputs.
  Each lane ends on a sink (gr_crlsink) one stage after its last inverse box: lanes a and b on
  stage 6, x1..x4 on stages 3..6, so every sink variant is used.
Interface (gilt_ramp.netlist.timing_rule):
  r1 = gr_rin(sin): the static input sin on PHI1/PHI1B, a stage-1 signal; e2 = buf(r1) on stage 2
  (its inverse and a sink close it); q_i = gr_rout(e2), latched while PHI1/PHI1B (its window) are
  up; q = q_i through the switch gr_drvsw1 while en = 1 and enb = 0 (static inputs).
Retractile gates on PHI1/PHI1B, their inputs held (h0, h1, h2: static levels on four wires, changed
only while PHI1 is at rest): rb = h0, rx = h0 xor h1, rm = MAJ(h0, h1, h2), stage-1 signals.
"""
from gilt_ramp.netlist import Pipeline


def pipeline():
    p = Pipeline("gr_block", shadow_name=lambda out: "y" + out,
                 inverse_name=lambda inst: inst.replace("u_f", "u_i", 1))
    a, b, c = p.input("a0"), p.input("b0"), p.input("c0")
    sin, en, enb = p.static_input("sin"), p.static_input("en"), p.static_input("enb")
    r1 = p.rin(sin, "r1", inst="u_rin")               # sin on PHI1/PHI1B: a stage-1 signal
    m = c
    for j in range(1, 5):
        a2 = p.buf(a, f"a{j}", inst=f"u_fa{j}")
        b2 = p.inv(b, f"b{j}", inst=f"u_fb{j}")
        p.nand2(a, b, f"n{j}", inst=f"u_nand{j}")
        (p.inv if j % 2 else p.buf)(m, f"x{j}", inst=f"u_fx{j}", drive=2)     # the carry's x2 box
        m = p.maj3(a, r1 if j == 2 else b, m, f"m{j}", inst=f"u_maj{j}")
        a, b = a2, b2
    # stage 1 -> stage 2 -> static output through the switch
    e2 = p.buf(r1, "e2", inst="u_fe2")
    q_i = p.rout(e2, "q_i", inst="u_rout")
    q = p.switch(q_i, "q", en, enb, inst="u_sw")
    # retractile gates on held inputs
    h0, h1, h2 = p.held_input("h0"), p.held_input("h1"), p.held_input("h2")
    p.rbuf(h0, "rb", inst="u_rbuf")
    p.rxor2(h0, h1, "rx", inst="u_rxor")
    p.rmaj3(h0, h1, h2, "rm", inst="u_rmaj")
    for s in ("a4", "b4", "n1", "n2", "n3", "n4", "m3", "m4", "rb", "rx", "rm", q.name):
        p.output(s)
    return p
