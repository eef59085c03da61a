"""Tap cell: substrate tie under VSS, n-well tie under VDD, the four phase tracks."""
from ..layout import RowCell


def build(variant=None):
    return RowCell("gr_tap", width_sites=2).finish(ties=True)
