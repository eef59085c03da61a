"""Fill cells (1 and 2 sites): rails, NWell band and phase tracks only, no devices, no ties."""
from ..layout import RowCell


def build(sites):
    return RowCell(f"gr_fill{sites}", width_sites=sites).finish(ties=False)
