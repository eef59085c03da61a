"""The library's cells: name -> generator. One module a cell generator."""
from . import crl_buf, crl_inv, crl_nand2, fill, tap

CELLS = {}
for _k in (1, 2, 3, 4):
    CELLS[f"gr_crlbuf_p{_k}"] = (crl_buf.build, _k, "crl_buf")
    CELLS[f"gr_crlinv_p{_k}"] = (crl_inv.build, _k, "crl_inv")
    CELLS[f"gr_crlnand2_p{_k}"] = (crl_nand2.build, _k, "crl_nand2")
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
    """The folder under cells/ that holds this cell's hand-written schematic and model."""
    if name not in CELLS:
        raise UnknownCell(f"unknown cell '{name}'; known cells: {', '.join(sorted(CELLS))}")
    return CELLS[name][2]
