"""gr_mesh: the second CRL test block (issue 15 item 6), a signal-level description for
gilt_ramp/netlist.py; tests/cases/gr_mesh.v is written from it (checked equal in CI) and routed with
the user command's flow (`gilt-ramp block --verilog tests/cases/gr_mesh.v`).

Four lanes of nine stages from inputs a, b, c, d: a and d buffers (gr_crlbuf), b and c inverters
(gr_crlinv); at every stage j a pair of NAND2s taps the lanes, p_j = NAND(a(j-1), b(j-1)) and
q_j = NAND(c(j-1), d(j-1)), whose RESET inputs come from the lanes' inverse boxes; and a NAND-of-NAND
tree r = NAND(p1, q1) (stage 2), s = NAND(r, p2) (stage 3), t = NAND(s, q3) (stage 4): four NAND2
levels. The helper adds the inverse boxes, a buffer where only NAND2s read a signal, and a sink at
the end of every lane. Every variant of every CRL cell; outputs the lane ends, p2..p9, q2..q9, t.
"""
from gilt_ramp.netlist import Pipeline

STAGES = 9


def pipeline():
    p = Pipeline("gr_mesh")
    lanes = {s: [p.input(s)] for s in ("a", "b", "c", "d")}
    kind = {"a": p.buf, "b": p.inv, "c": p.inv, "d": p.buf}
    for j in range(1, STAGES + 1):
        for s in lanes:
            lanes[s].append(kind[s](lanes[s][-1], f"{s}{j}"))
    pq = {}
    for j in range(1, STAGES + 1):
        pq[j] = (p.nand2(lanes["a"][j - 1], lanes["b"][j - 1], f"p{j}"),
                 p.nand2(lanes["c"][j - 1], lanes["d"][j - 1], f"q{j}"))
    r = p.nand2(pq[1][0], pq[1][1], "r")
    s = p.nand2(r, pq[2][0], "s")
    t = p.nand2(s, pq[3][1], "t")
    for sig in [f"{s}{STAGES}" for s in lanes] + [f"{x}{j}" for j in range(2, STAGES + 1) for x in "pq"] + [t.name]:
        p.output(sig)
    return p
