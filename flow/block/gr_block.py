"""gr_block, the first CRL test block, as a signal-level description (gilt_ramp/netlist.py).
flow/block/gr_block.v is written from it (`python -m gilt_ramp.netlist write flow/block/gr_block.py`)
and checked equal in CI.

  lane a: four buffer stages   a0 -> a1 -> a2 -> a3 -> a4   (inverses ya1..ya4 give a0..a3 back)
  lane b: four inverter stages b0 -> b1 -> b2 -> b3 -> b4   (inverses yb1..yb4 give b0..b3 back)
  n_j = NAND2(a(j-1), b(j-1)) on stage j, reset by the lanes' inverses ya_j, yb_j.
Every CRL cell variant appears at least once; taps and fill are placed by the flow.
"""
from gilt_ramp.netlist import Pipeline


def pipeline():
    p = Pipeline("gr_block", shadow_name=lambda out: "y" + out,
                 inverse_name=lambda inst: inst.replace("u_f", "u_i", 1))
    a, b = p.input("a0"), p.input("b0")
    for j in range(1, 5):
        a2 = p.buf(a, f"a{j}", inst=f"u_fa{j}")
        b2 = p.inv(b, f"b{j}", inst=f"u_fb{j}")
        p.nand2(a, b, f"n{j}", inst=f"u_nand{j}")
        a, b = a2, b2
    for s in ("a4", "b4", "n1", "n2", "n3", "n4"):
        p.output(s)
    return p
