"""CRL dual-rail buffer (Younis-Knight section 2: the identity gate, I(a) = a), compact drawing.

Signal A is four wires: A_N/A_P (true, driving n/p gates) and AB_N/AB_P (complement).
SET pass gates (controlled by A) are paralleled by RESET pass gates (controlled by RA, the copy
of A returned by the inverse box), sharing diffusion in one strip a network:

    TOP network (n and p inner strips)  TOP |A| Y_N |RA| TOP    ...    TOP |AB| YB_N |RAB| TOP
    BOT network (n and p outer strips)  BOT |A| Y_P |RA| BOT    ...    BOT |AB| YB_P |RAB| BOT

TOP swings VSS->VDD and BOT VDD->VSS when the cell is SET. The clamps sit between the Y and the
YB halves (so a driven output and its idle twin never run side by side): NMOS Y_N->VSS gated by
YB_N and YB_N->VSS gated by Y_N, sharing their VSS diffusion; PMOS likewise to VDD.
Drive x2 (gr_crlbuf2_pK): every pass gate is two columns (twice the width).
Variants p1..p4 tie TOP/BOT to template.PHASE_PAIRS[k].
"""
from gilt_ramp.compact import Block, Clamps, build as build_cell

INPUTS = ["A_N", "A_P", "AB_N", "AB_P", "RA_N", "RA_P", "RAB_N", "RAB_P"]
OUTPUTS = ["Y_N", "Y_P", "YB_N", "YB_P"]


def half(set_sig, reset_sig, out, drive=1, stack="left"):
    """One output's networks: SET and RESET pass gates in parallel between the rails and `out`."""
    gates = [set_sig] * drive + [reset_sig] * drive
    k = len(gates)
    inner = ["TOP" if i % 2 == 0 else f"{out}_N" for i in range(k + 1)]
    outer = ["BOT" if i % 2 == 0 else f"{out}_P" for i in range(k + 1)]
    return Block(gates, inner, outer, stack)


def clamps(first):
    """Keepers with `first` (Y or YB: the output of the block on the clamps' left) drained first."""
    other = "YB" if first == "Y" else "Y"
    return Clamps(n=((f"{other}_N", f"{first}_N"), (f"{first}_N", f"{other}_N")),
                  p=((f"{other}_P", f"{first}_P"), (f"{first}_P", f"{other}_P")))


def elements(invert=False, drive=1):
    y, yb = ("YB", "Y") if invert else ("Y", "YB")
    return [half("A", "RA", y, drive, "left"), clamps(y), half("AB", "RAB", yb, drive, "right")]


def build(variant, drive=1):
    name = f"gr_crlbuf{'' if drive == 1 else drive}_p{variant}"
    return build_cell(name, elements(False, drive), variant, INPUTS + OUTPUTS)
