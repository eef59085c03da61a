"""CRL pipeline end (sink box): the proper end of a chain of CRL boxes (issue 13 item 3).

A CRL pipeline's last inverse box I_N needs a RESET input that holds a copy of its SET input while
its rails fall; the paper's fig. 4 lets I_N reset itself from its own output, which leaves the
output at a threshold voltage (~0.35 V) and holds the RESET gates of the boxes it drives half open
(~51 fJ a period in the first generation). The sink is one more stage that ends the pipeline:

* SET network only (retractile): TOP --[A]-- Y_N, BOT --[A]-- Y_P, and the complements; its
  outputs Y* drive only I_N's RESET inputs (a short wire and four gates);
* it has no RESET network: when its SET input has gone (I_N resets) and its rails have fallen,
  its outputs are cleared by two keeper-size devices in series a wire, gated by two phases so they
  conduct only between the sink's RESET and its next SET: n wires to VSS through NMOS gated by the
  phase after TOP (R+1) and BOT (R+2); p wires to VDD through PMOS gated by TOP (R) and the phase
  before TOP (R+3). The clear dissipates the charge of one short wire a cycle (1/2 C V^2, C ~3 fF);
* the cross-coupled clamps hold the idle output pair as in every CRL box.

Variants p1..p4 tie TOP/BOT to template.PHASE_PAIRS[k]; the clears use the other two phases.
"""
from gilt_ramp.compact import Block, Clear, build as build_cell

from .crl_buf import clamps

INPUTS = ["A_N", "A_P", "AB_N", "AB_P"]
OUTPUTS = ["Y_N", "Y_P", "YB_N", "YB_P"]
CLEAR_N, CLEAR_P = (1, 2), (0, 3)     # phase offsets from TOP (template.PHASES order)


def elements():
    return [Block(["A"], ["TOP", "Y_N"], ["BOT", "Y_P"], "left"),
            Clear("n", "Y_N", CLEAR_N, "left"), Clear("p", "Y_P", CLEAR_P, "left"),
            clamps("Y"),
            Clear("p", "YB_P", CLEAR_P, "right"), Clear("n", "YB_N", CLEAR_N, "right"),
            Block(["AB"], ["YB_N", "TOP"], ["YB_P", "BOT"], "right")]


def build(variant):
    return build_cell(f"gr_crlsink_p{variant}", elements(), variant, INPUTS + OUTPUTS)
