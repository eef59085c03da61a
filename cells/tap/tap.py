"""Tap cell: substrate tie under VSS, n-well tie under VDD, the four phase tracks."""
from gilt_ramp.compact import CompactCell


def build(variant=None):
    return CompactCell("gr_tap", width_sites=2).finish(ties=True)
