"""The first-generation retractile cells (gilt_ramp/gen1 row, H 5.04 um, the column engine), kept
under their own names for the adder of issue 17 until it is laid out again on the library's
retractile cells (gr_rin_p1, gr_rxor2_p1, gr_rmaj3_p1, gr_rout_p1 on the compact row). Frozen:
the descriptions below are the ones the adder was built, checked and measured with
(reports/adder.md); their schematics are cells/gen1/gen1.cdl (the same devices as the library
cells' hand-written schematics, under these names). Checked in the adder (kit DRC, both LVS of
the adder against the netlist written from its description, the extracted adder's adds); no
Liberty, LEF or Verilog view. Remove with the adder's switch.
"""
from ..netdesc import CLAMPS, Keeper, Switch, Tie, draw

RIN = ([Keeper(True, "IN", "INB"), Keeper(False, "IN", "INB"),
        Tie("IN", ("bottom", "middle")), Switch("IN", "TOP", "Y_N"), Switch("IN", "BOT", "Y_P"),
        Tie("INB", ("bottom", "middle", "top")),
        Switch("INB", "TOP", "YB_N"), Switch("INB", "BOT", "YB_P"), Tie("IN", ("middle", "top"))]
       + list(CLAMPS))
RIN_GATES = {"IN": ("IN", "INB"), "INB": ("INB", "IN")}       # switch signal -> (NMOS gate, PMOS gate)
RXOR2 = ([Switch("A", "TOP", "M1"), Switch("A", "BOT", "M2"),
          Switch("AB", "TOP", "M3"), Switch("AB", "BOT", "M4"),
          Switch("B", "M1", "YB_N"), Switch("B", "M3", "Y_N"), Switch("B", "M2", "YB_P"), Switch("B", "M4", "Y_P")]
         + list(CLAMPS)
         + [Switch("BB", "M1", "Y_N"), Switch("BB", "M3", "YB_N"), Switch("BB", "M2", "Y_P"), Switch("BB", "M4", "YB_P")])
RMAJ3 = ([Switch("A", "TOP", "M1"), Switch("A", "BOT", "M3"),
          Switch("B", "TOP", "M2"), Switch("B", "BOT", "M4"), Switch("B", "M1", "Y_N"), Switch("B", "M3", "Y_P"),
          Switch("C", "M1", "Y_N"), Switch("C", "M2", "Y_N"), Switch("C", "M3", "Y_P"), Switch("C", "M4", "Y_P")]
         + list(CLAMPS)
         + [Switch("CB", "M5", "YB_N"), Switch("CB", "M6", "YB_N"), Switch("CB", "M7", "YB_P"), Switch("CB", "M8", "YB_P"),
            Switch("BB", "M5", "YB_N"), Switch("BB", "M7", "YB_P"), Switch("BB", "TOP", "M6"), Switch("BB", "BOT", "M8"),
            Switch("AB", "TOP", "M5"), Switch("AB", "BOT", "M7")])
# QB's devices on the left, Q's on the right: C(Q, QB) 2.47 fF extracted
ROUT = [Keeper(True, "A_N", "QB"), Keeper(False, "AB_P", "QB"), Keeper(False, "Q", "QB", "VV"), Keeper(True, "Q", "QB", "VG"),
        Keeper(False, "TOP", "VV"), Keeper(True, "BOT", "VG"),
        Keeper(False, "QB", "Q", "VV"), Keeper(True, "QB", "Q", "VG"), Keeper(True, "AB_N", "Q"), Keeper(False, "A_P", "Q")]

DUAL = ["Y_N", "Y_P", "YB_N", "YB_P"]
WIRES = lambda sigs: [f"{s}{w}" for s in sigs for w in ("_N", "_P")]
CELLS = {   # name: (description, pins, gates)
    "gr_rin_g1_p1": (RIN, ["IN"] + DUAL, RIN_GATES),
    "gr_rxor2_g1_p1": (RXOR2, WIRES(("A", "AB", "B", "BB")) + DUAL, None),
    "gr_rmaj3_g1_p1": (RMAJ3, WIRES(("A", "AB", "B", "BB", "C", "CB")) + DUAL, None),
    "gr_rout_g1_p1": (ROUT, ["A_N", "A_P", "AB_N", "AB_P", "Q"], None),
}


def build(name):
    desc, pins, gates = CELLS[name]
    return draw(name, desc, 1, pins, gates=gates)
