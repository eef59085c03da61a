"""CRL dual-rail inverter: the buffer with its true and complement outputs exchanged
(Y = /A), so the same 20 devices and the same SET/RESET ordering as gr_crlbuf."""
from .crl_buf import build_row, columns


def build(variant):
    return build_row(f"gr_crlinv_p{variant}", columns(invert=True), variant)
