"""The dies the die flow builds (gilt_ramp/die.py), each one description: its pad map, its contents
(the parts placed in the core, each with its ports' die nets) and its routing classes. Data only:
how a part is made, placed, escaped, netlisted and loaded is the flow's (die.py), by the part's
`source`; nothing in the flow is written for one of these dies.

  gr_die    the shuttle test die of issue 8: the CRL chains, the stepwise driver, gr_block and the
            static reference designs (reports/die.md)
  gr_die2   the phase-2 die of issue 17: the retractile-cascade adder with its pads (reports/die2.md)

A pad map lists each side in order along the side, counter-clockwise (south left->right, east
bottom->top, north right->left, west top->bottom) as (pad name, kind); kinds are the die flow's
IO keys (in, out, analog, vdd, vss, iovdd, iovss). Every side of a die has the same pad pitch; the
south and north sides hold the same number of pads, so do east and west (the die is as wide as its
south side and as high as its east side).
"""
from collections.abc import Mapping
from dataclasses import dataclass, field

from . import adder as A
from . import adder_spec as AS
from . import template as T


@dataclass
class Part:
    key: str                 # its name in the instance list (core netlist instance X<key>)
    source: str              # what it is, the flow's kinds: chain8, driver, ring_osc, reg_chain, block, adder
    nets: dict               # its port -> die net (None or missing: left open)
    at: tuple = None         # lower-left corner, um from the core's lower-left corner
    slot: tuple = None       # or centred in this box (x1, y1, x2, y2), um from the core's lower-left corner;
                             # neither: centred in the core
    attach: str = None       # driver: the key of the chain part whose phase tracks its stub meets
    what: str = ""           # a few words for the report
    jog_w: float = None      # macros: width of the escape below a TopMetal1 pin or Metal5 strap (default
                             # die.BLOCK_JOG_W, sized for gr_block's phases)
    escape_w: float = None   # macros: the TopMetal1 below a narrower TopMetal1 pin widens to this (more TopVia1)


@dataclass
class DieSpec:
    name: str                # top cell
    core: str                # core cell (everything inside the pad ring; its LVS is the die's)
    folder: str              # build/<folder>: GDS, netlists, results.json
    sides: dict              # the pad map
    parts: list              # the contents, in the order they are placed
    wide: set                # nets routed wide (phases, clocks, supplies)
    antgate: list            # nets that get an antenna gate load beside their pad's stub (clock pads)
    internal: set = field(default_factory=set)   # nets between parts that reach no pad
    wide_w: float = 2.8      # width of the wide wires (dieroute.Grid)
    picture: str = ""        # build/pictures/<picture>.png
    report: str = ""         # reports/<report>


# ----------------------------------------------------------------------------- gr_die (issue 8)
PHASES = list(T.PHASES)
DRIVER_NETS = {"CLK": "DRV_CLK", "RST_N": "RC_RSTN", "VDD_DRV": "VDD_DRV", "VSS": "VSS"}
DRIVEN = {p: "DRV_" + p for p in PHASES}
# the shift register: inputs shared, output x8 on a pad, phases from the driver (DRIVEN, no pad)
CHAIN_NETS = {"x0_n": "X0_N", "x0_bn": "X0_BN", "x0_p": "X0_P", "x0_bp": "X0_BP", "x8_n": "X8_N",
              "VDD": "VDD", "VSS": "VSS", **DRIVEN}
ENERGY_NETS = {"x0_n": "X0_N", "x0_bn": "X0_BN", "x0_p": "X0_P", "x0_bp": "X0_BP", "x8_n": "EX8_N",
               "VDD": "VDD", "VSS": "VSS", **{p: "E_" + p for p in PHASES}}
# gr_block's ports (flow/block/gr_block.v) on the die: lane a shares the shift register's input pads
# (same phase discipline: F1 on p1, the input a virtual stage 0), lane b has pads of its own, and the
# last NAND2 stage n4 = NAND(a3, b3), which needs both lanes, is observed on two pads.
BLOCK_NETS = {"a0_n": "X0_N", "a0_bn": "X0_BN", "a0_p": "X0_P", "a0_bp": "X0_BP",
              "b0_n": "B0_N", "b0_bn": "B0_BN", "b0_p": "B0_P", "b0_bp": "B0_BP",
              "n4_n": "N4_N", **{p: p for p in T.PHASES}, "VDD": "VDD", "VSS": "VSS"}
REF_NETS = {"ring_osc": {"en": "RO_EN", "out": "RO_OUT", "VDD": "VDD_REF", "VSS": "VSS"},
            "reg_chain": {"clk": "RC_CLK", "rst_n": "RC_RSTN", "d": "RC_D", "q": "RC_Q", "VDD": "VDD_REF",
                          "VSS": "VSS"}}
PLACE = {                          # lower-left corners, um from the core's lower-left corner
    "chain": (254.0, 90.0),        # the shift register, on the driver: gr_driver's stub ends here (14 um
                                   # further right since the driver's row holds the start-up string's switches)
    "echain": (60.0, 240.0),
    "block_slot": (40.0, 280.0, 400.0, 600.0),   # x1, y1, x2, y2 reserved for gr_block
    "ring_osc": (430.0, 480.0),
    "reg_chain": (530.0, 480.0),
}

GR_DIE = DieSpec(
    name="gr_die", core="gr_core", folder="die", picture="die", report="die.md",
    sides={
        "S": [("IOVSS", "iovss"), ("X0_N", "in"), ("X0_BN", "in"), ("X0_P", "in"), ("X0_BP", "in"),
              ("X8_N", "out"), ("VDD_DRV", "analog"), ("IOVDD", "iovdd")],
        "E": [("VSS", "vss"), ("EX8_N", "out"), ("RC_Q", "out"), ("RC_D", "in"), ("RC_CLK", "in"),
              ("RC_RSTN", "in"), ("VDD_REF", "analog"), ("VDD", "vdd")],
        "N": [("RO_OUT", "out"), ("RO_EN", "in"), ("DRV_CLK", "in"), ("N4_N", "out"),
              ("B0_BP", "in"), ("B0_P", "in"), ("B0_BN", "in"), ("B0_N", "in")],
        "W": [("E_PHI2B", "analog"), ("E_PHI1B", "analog"), ("E_PHI2", "analog"), ("E_PHI1", "analog"),
              ("PHI2B", "analog"), ("PHI1B", "analog"), ("PHI2", "analog"), ("PHI1", "analog")],
    },
    parts=[
        Part("chain", "chain8", CHAIN_NETS, at=PLACE["chain"], what="CRL shift register, 8 stages, on the stepwise driver"),
        Part("driver", "driver", {**DRIVER_NETS, **DRIVEN}, attach="chain", what="stepwise power-clock driver"),
        Part("echain", "chain8", ENERGY_NETS, at=PLACE["echain"], what="energy test chain, 8 stages"),
        Part("ring_osc", "ring_osc", REF_NETS["ring_osc"], at=PLACE["ring_osc"], what="static ring oscillator"),
        Part("reg_chain", "reg_chain", REF_NETS["reg_chain"], at=PLACE["reg_chain"], what="static register chain"),
        Part("block", "block", BLOCK_NETS, slot=PLACE["block_slot"], what="routed CRL block"),
    ],
    wide=set(PHASES) | {"E_" + p for p in PHASES} | {"VDD", "VSS", "VDD_REF", "VDD_DRV"},
    antgate=sorted(set(PHASES) | {"E_" + p for p in PHASES}),
    internal=set(DRIVEN.values()),
)


# ----------------------------------------------------------------------------- gr_die2 (issue 17 item 7)
# The retractile adder with its pads, every pad from the adder's own ports (gilt_ramp/adder.py): its
# clock pairs CK0/CK0B .. CK<N>/CK<N>B (the output cells' window is pair 0 itself) come from pads (issue
# 16's stepwise driver has no sequence for nested pairs), each on sg13g2_IOPadAnalog's `pad` like gr_die's
# phases; the static inputs through sg13g2_IOPadIn into the adder's static-to-dual-rail input cells, the
# sums and the carry out of its output cells through sg13g2_IOPadOut4mA. The adder's own supply VDD_ADD
# is an analog pad of its own (its DC current, about half its energy per add, measured alone); VDD (the
# pad ring's core supply) feeds the pads' core side; the adder's VSS is the ring's. The ring is the
# smallest that holds them all (sides differing by one pad at most); the pads of the adder's ports go
# around it in the order the ports go around the adder, where the adder's GDS has them (die.ring_from_ports:
# nothing of the adder's layout is written here); places left over are more core ground pads (VSS2, ...).
ADDER_N = AS.N_BITS
ADDER_CLOCKS = list(A.sources(ADDER_N))
ADDER_NETS = {p: p for p in A.ports(ADDER_N)}
ADDER_NETS["VDD"] = "VDD_ADD"
RING_SUPPLIES = [("VDD", "vdd"), ("VSS", "vss"), ("IOVDD", "iovdd"), ("IOVSS", "iovss")]


def ring_size(count):
    """(pads on the south and north sides, pads on the east and west sides) of the smallest ring of at
    least `count` places whose sides differ by one pad at most."""
    half = -(-count // 2)
    nx = -(-half // 2)
    return nx, half - nx


class LazySides(Mapping):
    """A pad map made when it is first read (one derived from a part's layout: the part is built then,
    not when this module is imported)."""

    def __init__(self, make):
        self._make, self._sides = make, None

    def _get(self):
        if self._sides is None:
            self._sides = self._make()
        return self._sides

    def __getitem__(self, side):
        return self._get()[side]

    def __iter__(self):
        return iter(self._get())

    def __len__(self):
        return len(self._get())

    def __repr__(self):
        return repr(self._get()) if self._sides is not None else "LazySides(not made yet)"


def adder_pad_kinds():
    """{die net: IO kind} of the pads the adder's ports need (the adder's VSS is the ring's vss)."""
    kinds = {c: "analog" for c in A.sources(ADDER_N)}
    kinds.update({x: "in" for x in A.static_inputs(ADDER_N)})
    kinds.update({x: "out" for x in A.static_outputs(ADDER_N)})
    kinds[ADDER_NETS["VDD"]] = "analog"
    return kinds


def _die2_sides():
    """The adder (adder_layout.build(), as it is) centred in the core; its ports' pads around the ring in
    the order its pins go around it (die.ring_from_ports), the ring supplies in the places left."""
    from . import die
    return die.ring_from_ports(GR_DIE2, "adder", adder_pad_kinds(), RING_SUPPLIES, ("VSS", "vss"))


GR_DIE2 = DieSpec(
    name="gr_die2", core="gr_core2", folder="die2", picture="die2", report="die2.md",
    sides=LazySides(_die2_sides),
    # wide wires and the clock escapes 2.8 um wide (gr_die: 2.8 and 1.2), the TopMetal1 below the adder's
    # clock pins widened to 5.5 um (12 TopVia1): the largest clock load (CK0B, measured) takes 4.8 mA at the
    # ramp the die's clock wiring is sized for, 2.8 um carry 5.6 (reports/die2.md; tests/test_die2.py checks
    # every piece of every clock's path against the current measured on the adder as it is)
    parts=[Part("adder", "adder", ADDER_NETS, what=f"retractile-cascade {ADDER_N}-bit adder", jog_w=2.8, escape_w=5.5)],
    wide_w=2.8,
    wide=set(ADDER_CLOCKS) | {"VDD", "VSS", "VDD_ADD"},
    antgate=sorted(ADDER_CLOCKS),
)

DIES = {d.name: d for d in (GR_DIE, GR_DIE2)}


def by_name(name):
    if name not in DIES:
        raise KeyError(f"unknown die {name!r}: one of {', '.join(DIES)}")
    return DIES[name]
