"""The library's cells: name -> generator.

One folder a cell family under cells/<family>/ at the repository root: its generator
(<family>.py), its hand-written schematic (<family>.cdl), its Verilog model (gr_*.v) and its notes
side by side. This package's search path is extended to those folders, so `from . import crl_buf`
loads cells/crl_buf/crl_buf.py; shared Verilog lives in cells/common/.
"""
from pathlib import Path

CELLS_DIR = Path(__file__).resolve().parent.parent.parent / "cells"
__path__ = list(__path__) + sorted(str(d) for d in CELLS_DIR.iterdir() if (d / f"{d.name}.py").exists())

from . import crl_buf, crl_inv, crl_nand2, fill, rbuf, rin, rmaj3, rout, rxor2, tap  # noqa: E402  (after the path is set)

CELLS = {}
for _k in (1, 2, 3, 4):
    CELLS[f"gr_crlbuf_p{_k}"] = (crl_buf.build, _k, "crl_buf")
    CELLS[f"gr_crlinv_p{_k}"] = (crl_inv.build, _k, "crl_inv")
    CELLS[f"gr_crlnand2_p{_k}"] = (crl_nand2.build, _k, "crl_nand2")
# retractile-cascade cells (issue 17): one rail pair (p1); in the adder each level's group of
# cells gets its own clock pair on these tracks
CELLS["gr_rbuf_p1"] = (rbuf.build, 1, "rbuf")
CELLS["gr_rxor2_p1"] = (rxor2.build, 1, "rxor2")
CELLS["gr_rmaj3_p1"] = (rmaj3.build, 1, "rmaj3")
CELLS["gr_rin_p1"] = (rin.build, 1, "rin")
CELLS["gr_rout"] = (rout.build, None, "rout")
STATIC = {"gr_rout"}        # devices on the DC supply only: tied to no phase pair (template check T6)
RETRACTILE = {"rbuf", "rxor2", "rmaj3", "rin", "rout"}
CELLS["gr_tap"] = (tap.build, None, "tap")
CELLS["gr_fill1"] = (fill.build, 1, "fill")
CELLS["gr_fill2"] = (fill.build, 2, "fill")


class UnknownCell(KeyError):
    pass


def build(name):
    """Generate one cell; returns the RowCell (layout in .ly, top cell in .cell)."""
    if name not in CELLS:
        raise UnknownCell(f"unknown cell '{name}'; known cells: {', '.join(sorted(CELLS))}")
    fn, arg, _ = CELLS[name]
    return fn(arg)


def family(name):
    """The folder under cells/ that holds this cell's generator, hand-written schematic and model."""
    if name not in CELLS:
        raise UnknownCell(f"unknown cell '{name}'; known cells: {', '.join(sorted(CELLS))}")
    return CELLS[name][2]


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
