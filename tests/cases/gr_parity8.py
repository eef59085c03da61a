"""gr_parity8: the second CRL test block (issue 15 item 6), a signal-level description for
gilt_ramp/netlist.py; tests/cases/gr_parity8.v is written from it (checked equal in CI) and routed
with the user command (`gilt-ramp block --verilog tests/cases/gr_parity8.v`).

Parity of eight inputs d0..d7 as a tree of seven pipelined XORs, each three stages:
  stage 1: na = /a, nb = /b (gr_crlinv), a1 = a, b1 = b (gr_crlbuf)
  stage 2: p = NAND(a1, nb), q = NAND(na, b1)           (gr_crlnand2)
  stage 3: x = NAND(p, q) = a XOR b                     (gr_crlnand2)
Level 1 (stages 1-3): x01, x23, x45, x67; level 2 (4-6): y0 = x01^x23, y1 = x45^x67; level 3
(7-9): par = y0^y1. Six NAND2 levels deep; inverters, buffers and NAND2s on every phase variant;
the helper adds the inverse boxes (shadows) and the ends. Outputs y0, y1 (stage 6), par (stage 9).
"""
from gilt_ramp.netlist import Pipeline


def xor(p, a, b, name):
    na = p.inv(a, f"{name}_na")
    nb = p.inv(b, f"{name}_nb")
    a1 = p.buf(a, f"{name}_a")
    b1 = p.buf(b, f"{name}_b")
    q1 = p.nand2(a1, nb, f"{name}_p")
    q2 = p.nand2(na, b1, f"{name}_q")
    return p.nand2(q1, q2, name)


def pipeline():
    p = Pipeline("gr_parity8")
    d = [p.input(f"d{k}") for k in range(8)]
    x = [xor(p, d[2 * k], d[2 * k + 1], f"x{2 * k}{2 * k + 1}") for k in range(4)]
    y0, y1 = xor(p, x[0], x[1], "y0"), xor(p, x[2], x[3], "y1")
    par = xor(p, y0, y1, "par")
    for s in (y0, y1, par):
        p.output(s)
    return p
