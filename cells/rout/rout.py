"""Dual-rail-to-static output cell, compact drawing: a latch written straight from the four wires of a
retractile signal while its own supply is cut (no contention, no crowbar current).

    writers (one device a wire, to a DC rail; gates are pins in the gate rows):
        A_P  -> PMOS VDD -> Q      A_N  -> NMOS QB -> VSS      (signal true: Q = 1, QB = 0)
        AB_P -> PMOS VDD -> QB     AB_N -> NMOS Q  -> VSS      (signal false: Q = 0, QB = 1)
    latch: two cross-coupled inverters between a virtual VDD (VV) and a virtual VSS (VG);
        PMOS VDD -> VV gated by TOP, NMOS VG -> VSS gated by BOT (the cell's window pair; 0.30 um wide,
        the pipeline end's clear devices: a keeper-size gate alone on its phase track exceeds the kit's
        antenna ratio in the cell between taps).
While the window pair is up (TOP = VDD, BOT = VSS) the latch has no supply: the level that carries
the signal writes Q and QB to full swing through the writers, with nothing fighting them; the
wires retract, Q and QB hold by their charge. When the window falls, the latch's supply returns
with Q and QB already complementary at the rails: nothing moves, no current flows. Outside the
window the latch holds Q (static). In a cascade the window is the outermost clock pair, so every
writer rises and falls inside it. (The old set/reset latch, writers fighting a powered latch during
the slow ramp, drew a crowbar current that grew with the ramp time: 17 / 59 / 210 fJ an add at
T = 2 / 10 / 50 ns; this one ~2.8 fJ at each T, the charge of Q, QB and their loads.)

Drawing (compact.Writer, compact.Latch): QB's writers left, the latch, Q's writers right:

    n:  VSS |A_N| QB     Q |QB| VG |Q| QB   VG |BOT| VSS       Q |AB_N| VSS
    p:  VDD |AB_P| QB    VDD |TOP| VV   Q |QB| VV |Q| QB       Q |A_P| VDD
QB has no pin (less charge on the node that flips with Q); Q is a Metal2 bar (access up).
"""
from gilt_ramp.compact import Latch, Writer, build as build_cell

INPUTS = ["A_N", "A_P", "AB_N", "AB_P"]
OUTPUTS = ["Q"]
CUT = (2, 0)            # the latch's cuts: NMOS gated by BOT (TOP + 2 in template.PHASES), PMOS by TOP


def elements():
    return [Writer(n=("A_N", "QB"), p=("AB_P", "QB"), rail="left"),
            Latch(n=(("QB", "Q"), ("Q", "QB")), p=(("QB", "Q"), ("Q", "QB")), cut=CUT),
            Writer(n=("AB_N", "Q"), p=("A_P", "Q"), rail="right")]


def build(variant=1):
    return build_cell(f"gr_rout_p{variant}", elements(), variant, INPUTS + OUTPUTS)
