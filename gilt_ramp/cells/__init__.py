"""The library's cells: name -> generator.

One folder a cell family under cells/<family>/ at the repository root: its generator
(<family>.py), its hand-written schematic (<family>.cdl), its Verilog model (gr_*.v) and its notes
side by side. This package's search path is extended to those folders, so `from . import crl_buf`
loads cells/crl_buf/crl_buf.py; shared Verilog lives in cells/common/.
"""
from pathlib import Path

CELLS_DIR = Path(__file__).resolve().parent.parent.parent / "cells"
__path__ = list(__path__) + sorted(str(d) for d in CELLS_DIR.iterdir() if (d / f"{d.name}.py").exists())

from . import crl_buf, crl_inv, crl_maj3, crl_nand2, crl_sink, crl_xor2, drv_switch, fill, rbuf, rin, rmaj3, rout, rxor2, tap  # noqa: E402  (after the path is set)

CELLS = {}
for _k in (1, 2, 3, 4):
    CELLS[f"gr_crlbuf_p{_k}"] = (crl_buf.build, _k, "crl_buf")
    CELLS[f"gr_crlinv_p{_k}"] = (crl_inv.build, _k, "crl_inv")
    CELLS[f"gr_crlnand2_p{_k}"] = (crl_nand2.build, _k, "crl_nand2")
    CELLS[f"gr_crlmaj3_p{_k}"] = (crl_maj3.build, _k, "crl_maj3")
for _k in (1, 2, 3, 4):     # drive x2: pass gates twice as wide
    CELLS[f"gr_crlbuf2_p{_k}"] = (lambda k: crl_buf.build(k, drive=2), _k, "crl_buf")
    CELLS[f"gr_crlinv2_p{_k}"] = (lambda k: crl_inv.build(k, drive=2), _k, "crl_inv")
for _k in (1, 2, 3, 4):     # the end of a pipeline (sink box with clears)
    CELLS[f"gr_crlsink_p{_k}"] = (crl_sink.build, _k, "crl_sink")
CELLS["gr_tap"] = (tap.build, None, "tap")
CELLS["gr_fill1"] = (fill.build, 1, "fill")
CELLS["gr_fill2"] = (fill.build, 2, "fill")
# the stepwise driver's switch (gilt_ramp/driver_spec.SWITCH_CELLS); a larger load takes several in parallel
CELLS["gr_drvsw1"] = (drv_switch.build, 1, "drv_switch")

# Retractile-cascade cells (issue 17), compact row: SET networks only (no RESET copies; the output
# retracts through the same switches while the inputs are held), and the static interface cells
# (gr_rin: static input -> four wires; gr_rout: four wires -> latched static output). One variant,
# p1 (top rail PHI1, bottom rail PHI1B): a cascade gives every level a clock pair of its own, more
# pairs than a row's four tracks hold (N + 1 levels and the output cells' window), so a layout cuts
# the tracks between level groups (gilt_ramp/adder_layout.py) and the track a cell's rails sit on is
# local to its group; a second variant (p2) would only let two groups share one uncut stretch of
# tracks. The generators take the variant, should a layout want it.
CELLS["gr_rbuf_p1"] = (rbuf.build, 1, "rbuf")
CELLS["gr_rxor2_p1"] = (rxor2.build, 1, "rxor2")
CELLS["gr_rmaj3_p1"] = (rmaj3.build, 1, "rmaj3")
CELLS["gr_rin_p1"] = (rin.build, 1, "rin")
CELLS["gr_rout_p1"] = (rout.build, 1, "rout")
# Drawn and checked but not in the library (not in CELLS: no views, not counted by figure
# 17.crl_xor2_cells): the pipelined XOR2 with a RESET network of its own, the only XOR2 form the
# compact row holds; it recovers less charge than the library's cells and fails the extracted check
# at ss/125 C (cells/crl_xor2/crl_xor2.py, reports/crl_xor2.md: `python -m gilt_ramp.xor2_study`).
# Known here so that gilt-ramp drc / lvs / xor / template / sim take its name.
STUDY = {f"gr_crlxor2_p{_k}": (crl_xor2.build, _k, "crl_xor2") for _k in (1, 2, 3, 4)}
STATIC = set()              # devices on the DC supply only, tied to no phase pair (gr_rout_p1 has its window pair)
RETRACTILE = {"rbuf", "rxor2", "rmaj3", "rin", "rout"}


class UnknownCell(KeyError):
    pass


def _entry(name):
    if name in CELLS:
        return CELLS[name]
    if name in STUDY:
        return STUDY[name]
    raise UnknownCell(f"unknown cell '{name}'; known cells: {', '.join(sorted(CELLS) + sorted(STUDY))}")


def build(name):
    """Generate one cell; returns the cell object (layout in .ly, top cell in .cell)."""
    fn, arg, _ = _entry(name)
    return fn(arg)


def family(name):
    """The folder under cells/ that holds this cell's generator, hand-written schematic and model."""
    return _entry(name)[2]


def variant(name):
    return _entry(name)[1]


def folder(name) -> Path:
    return CELLS_DIR / family(name)


def schematic(name) -> Path:
    """The cell's hand-written schematic (never derived from the layout)."""
    f = family(name)
    return CELLS_DIR / f / f"{f}.cdl"


def model(name) -> Path:
    """The cell's hand-written Verilog model (one file a family)."""
    vs = sorted(folder(name).glob("gr_*.v"))
    if len(vs) != 1:
        raise FileNotFoundError(f"{folder(name)}: expected one gr_*.v model, found {len(vs)}")
    return vs[0]


MODEL_INCLUDE = CELLS_DIR / "common"     # shared Verilog (gr_crl_common.v)
