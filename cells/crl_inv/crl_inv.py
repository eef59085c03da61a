"""CRL dual-rail inverter: the buffer with its true and complement outputs exchanged (Y = /A):
the same devices, strips and SET/RESET ordering as gr_crlbuf. Drive x2: gr_crlinv2_pK."""
from gilt_ramp.compact import build as build_cell

from .crl_buf import INPUTS, OUTPUTS, elements


def build(variant, drive=1):
    name = f"gr_crlinv{'' if drive == 1 else drive}_p{variant}"
    return build_cell(name, elements(True, drive), variant, INPUTS + OUTPUTS)
