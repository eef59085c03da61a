"""Fill cells (1 and 2 sites): rails, NWell band and phase tracks only, no devices, no ties."""
from gilt_ramp.compact import CompactCell


def build(sites):
    return CompactCell(f"gr_fill{sites}", width_sites=sites).finish(ties=False)
