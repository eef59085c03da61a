"""Dual-rail-to-static output cell: a latch written straight from the four wires of a retractile
signal while its own supply is cut (no contention, no crowbar current).

    writers (one device a wire, to a DC rail):
        A_P  -> PMOS VDD -> Q      A_N  -> NMOS QB -> VSS      (signal true: Q = 1, QB = 0)
        AB_P -> PMOS VDD -> QB     AB_N -> NMOS Q  -> VSS      (signal false: Q = 0, QB = 1)
    latch: two cross-coupled inverters between a virtual VDD (VV) and a virtual VSS (VG);
        PMOS VDD -> VV gated by TOP, NMOS VG -> VSS gated by BOT (the cell's window pair).
While the window pair is up (TOP = VDD, BOT = VSS) the latch has no supply: the level that carries
the signal writes Q and QB to full swing through the writers, with nothing fighting them; the
wires retract, Q and QB hold by their charge. When the window falls, the latch's supply returns
with Q and QB already complementary at the rails: nothing moves, no current flows. Outside the
window the latch holds Q (static). In the adder the window is the outermost clock pair (the
PHI2/PHI2B tracks, driven like CK0/CK0B), so every writer rises and falls inside it.
The old set/reset latch (writers fighting a powered latch during the slow ramp) drew a crowbar
current that grew with the ramp time: 17 / 59 / 210 fJ an add at T = 2 / 10 / 50 ns (schematic,
tt 27 C, 1 fF on Q and QB); this one 2.8 fJ at each T (the charge of Q, QB and their loads).
"""
from ..netdesc import Keeper, draw

INPUTS = ["A_N", "A_P", "AB_N", "AB_P"]
OUTPUTS = ["Q"]             # QB stays inside (no pin: less charge on the node that flips with Q)
# QB's devices on the left, Q's on the right: C(Q, QB) 2.47 fF extracted (3.45 with the writers
# at both ends), and each flip charges it through 2 x VDD.
DESC = [Keeper(True, "A_N", "QB"), Keeper(False, "AB_P", "QB"), Keeper(False, "Q", "QB", "VV"), Keeper(True, "Q", "QB", "VG"),
        Keeper(False, "TOP", "VV"), Keeper(True, "BOT", "VG"),
        Keeper(False, "QB", "Q", "VV"), Keeper(True, "QB", "Q", "VG"), Keeper(True, "AB_N", "Q"), Keeper(False, "A_P", "Q")]


def build(variant=1):
    return draw(f"gr_rout_p{variant}", DESC, variant, INPUTS + OUTPUTS)
