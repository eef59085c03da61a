"""NOT REGISTERED (issue 17): a description only (the first-generation engine that drew it is gone). On the compact engine
(gilt_ramp/compact.py) no column order of this cell's two networks (SET and RESET twins sharing
the inner nodes, 12 columns) obeys the gate-join rules with at most 3 series/output nets open at
once: it needs 8 Metal2 bars with their p twins, the compact row holds 6 (gilt_ramp/figures.py,
17.crl_xor2_cells). No schematic or model is written.

Pipelined CRL dual-rail XOR2/XNOR2 (SET and RESET networks, as gr_crlnand2): Y = A xor B, YB = A xnor B.

    n side (TOP):  TOP --[A | RA]-- M1 --[/B | /RB]-- Y_N     M1 --[B | RB]-- YB_N
                   TOP --[/A | /RA]-- M3 --[B | RB]-- Y_N     M3 --[/B | /RB]-- YB_N
    p side (BOT):  the same with BOT, M2, M4, Y_P, YB_P
Each RESET pass gate is in parallel with its SET twin and shares the inner nodes (24 switches,
48 devices) + 4 clamps. Variants p1..p4 tie TOP/BOT to template.PHASE_PAIRS[k].
"""
from ..netdesc import CLAMPS, Switch

INPUTS = [f"{r}{s}{w}" for r in ("", "R") for s in ("A", "AB", "B", "BB") for w in ("_N", "_P")]
OUTPUTS = ["Y_N", "Y_P", "YB_N", "YB_P"]


def desc():
    """SET networks left of the clamps, their RESET twins mirrored on the right (the inner nodes
    run the cell's length; the router puts some on Metal3)."""
    def grp(r, s):
        return {"A": [Switch(r + "A", "TOP", "M1"), Switch(r + "A", "BOT", "M2")],
                "AB": [Switch(r + "AB", "TOP", "M3"), Switch(r + "AB", "BOT", "M4")],
                "B": [Switch(r + "B", "M1", "YB_N"), Switch(r + "B", "M3", "Y_N"), Switch(r + "B", "M2", "YB_P"),
                      Switch(r + "B", "M4", "Y_P")],
                "BB": [Switch(r + "BB", "M1", "Y_N"), Switch(r + "BB", "M3", "YB_N"), Switch(r + "BB", "M2", "Y_P"),
                       Switch(r + "BB", "M4", "YB_P")]}[s]
    d = grp("", "A") + grp("", "AB") + grp("", "B") + grp("", "BB") + list(CLAMPS)
    return d + grp("R", "BB") + grp("R", "B") + grp("R", "AB") + grp("R", "A")


DESC = desc()


def build(variant):
    from gilt_ramp.compact import LayoutError
    raise LayoutError(f"gr_crlxor2_p{variant}: not drawn yet (a description only; the first-generation column "
                      "engine that drew descriptions is gone, the compact engine's drawing is to come)")
