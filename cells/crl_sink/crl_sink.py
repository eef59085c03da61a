"""CRL pipeline end (latching sink box): the proper end of a chain of CRL boxes (issue 13 item 3).

A CRL pipeline's last inverse box I_N needs a RESET input that holds a copy of its SET input while
its rails fall; the paper's fig. 4 lets I_N reset itself from its own output, which leaves the
output at a threshold voltage (~0.35 V) and holds the RESET gates of the boxes it drives half open
(~51 fJ a period in the first generation). The sink is one more stage that ends the pipeline.

The first sink (SET network gated by its input A, phase-gated clears on its outputs) could not
return its outputs with its rails: A has left by then (I_N resets from the sink), so the clears
dumped the full swing of the z wires (~10 fF each, 1/2 C V^2 a wire: 16.4 fJ a period). This sink
keeps a copy G of A on internal nodes and gates its outputs with G, so the outputs follow its own
rails up and back down like any CRL box; only the copies are overwritten each period:

* captures: G_N <- A_N (and G_P <- A_P, GB_N <- AB_N, GB_P <- AB_P) through a transmission gate of
  two series pairs, PMOS gated by TOP and NXT, NMOS gated by BOT and PRV (keeper size); both conduct
  only in the quarter before the sink's SET (TOP low, PRV high: A valid), so a copy takes its
  input's level fully (an idle input gives an idle copy) and holds it from the sink's SET through
  its RESET (TOP rising .. TOP back at rest) while A leaves;
* the outputs: a transmission gate a wire from its rail (Y_N, YB_N from TOP; Y_P, YB_P from BOT),
  NMOS gated by G_N (GB_N), PMOS by G_P (GB_P), keeper size;
* cross-coupled clamps on the outputs, as in every CRL box.

Tried and left: PMOS-only (NMOS-only) captures with the other level completed by cross-coupled
keepers on the copies (the keeper fought the capture for most of a slow ramp: ~100 fJ a period) or
by data clears gated by the other input (copies at |Vtp| before the first bit: the chain's tail
broke the hold rule at -40 C).

Variants p1..p4 tie TOP/BOT to template.PHASE_PAIRS[k]; the captures use all four phases.
"""
from gilt_ramp.compact import Clamps, Clear, CompactCell, LAND, M3_HW, MIN_METAL_LEN, TGate, u
from gilt_ramp import template as T

from .crl_buf import clamps

INPUTS = ["A_N", "A_P", "AB_N", "AB_P"]
OUTPUTS = ["Y_N", "Y_P", "YB_N", "YB_P"]
TOP, NXT, BOT, PRV = 0, 1, 2, 3       # phase offsets from TOP (template.PHASES order)


def elements():
    """Two halves (Y, then YB), each: the two captures of the n copy, the output gates from TOP and
    from BOT, the two captures of the p copy; the output clamps between the halves."""
    def captures(wire, src, first):
        p = Clear("p", wire, (TOP, NXT), "right", source=src, dev="pclamp")
        n = Clear("n", wire, (PRV, BOT), "left", source=src, dev="nclamp")
        return [p, n] if first == "p" else [Clear("n", wire, (BOT, PRV), "right", source=src, dev="nclamp"),
                                            Clear("p", wire, (NXT, TOP), "left", source=src, dev="pclamp")]
    return (captures("G_N", "A_N", "p") + [TGate("Y_N", TOP, "G_N", "G_P"), TGate("Y_P", BOT, "G_N", "G_P")]
            + captures("G_P", "A_P", "n") + [clamps("Y")] + captures("GB_P", "AB_P", "p")
            + [TGate("YB_P", BOT, "GB_N", "GB_P"), TGate("YB_N", TOP, "GB_N", "GB_P")] + captures("GB_N", "AB_N", "n"))


class SinkCell(CompactCell):
    """A cell with no pass-gate block: no TOP stacks or BOT buses, every phase connection is a
    Metal3 column from a device terminal (captures' gates, output gates' sources) to its track.
    The first element starts 0.20 um further in, so the first input's access column clears the
    cell edge."""

    pad_short_bars = True
    bar_tracks = T.END_BAR_TRACKS_Y

    def __init__(self, name):
        super().__init__(name)
        self.cursor["m1"] += u(0.20)

    def _phases(self, top_rail, bot_rail):
        i = T.PHASES.index(top_rail)
        pads = {}
        for x, vy, off in self.phase_gates:
            y = u(T.PHASE_TRACK_Y[T.PHASES[(i + off) % 4]])
            lo, hi = min(vy, y) - LAND, max(vy, y) + LAND
            if hi - lo < MIN_METAL_LEN:
                lo, hi = (lo, lo + MIN_METAL_LEN) if y > vy else (hi - MIN_METAL_LEN, hi)
            self.box("Metal3", x - M3_HW, lo, x + M3_HW, hi)
            self.via("Via3", x, y)
            self.box("Metal4", x - MIN_METAL_LEN // 2, y - M3_HW, x + MIN_METAL_LEN // 2, y + M3_HW)
            self.via("Via4", x, y)
            pads.setdefault(y, []).append(x)
        # pads of one track closer than M4.b (a capture's gate beside an output gate's source on
        # the same phase) are joined into one (M4.b = M3.b = 0.21 um)
        for y, xs in pads.items():
            xs = sorted(set(xs))
            for a, b in zip(xs, xs[1:]):
                if 0 < b - a - MIN_METAL_LEN < u(T.RULES["M3.b"]):
                    self.box("Metal4", a, y - M3_HW, b, y + M3_HW)


def build(variant):
    cell = SinkCell(f"gr_crlsink_p{variant}")
    for el in elements():
        cell.add(el)
    top, bot = T.PHASE_PAIRS[variant]
    return cell.finish(top_rail=top, bot_rail=bot, pin_nets=INPUTS + OUTPUTS)
