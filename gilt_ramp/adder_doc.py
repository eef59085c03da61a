"""docs/adder.md, generated from adder_spec.py and the adder's description
(`python -m gilt_ramp.adder_doc`; CI checks it is current: tests/test_adder.py)."""
import sys

from . import adder_spec as S
from . import template as T
from .env import REPO

PATH = REPO / "docs" / "adder.md"


def render() -> str:
    from .adder import topology
    n = S.N_BITS
    sched, sample, period = S.schedule(n)
    rows = "\n".join(f"| {k} | CK{k} / CK{k}B | {r:.2f} | {f:.2f} |" for k, (r, f) in sched.items())
    gates = topology(n)
    by_level = {}
    for g in gates:
        by_level.setdefault(g.level, []).append(f"{g.name} ({g.cell})")
    lv = "\n".join(f"| {k if k is not None else 'static'} | {', '.join(v)} |"
                   for k, v in sorted(by_level.items(), key=lambda kv: (kv[0] is None, kv[0] or 0)))
    sizing = "\n".join(f"| {k} | {v} |" for k, v in S.CELL_SIZING.items())
    from .adder_layout import row_order, segments
    order = " ".join(g.name for g in row_order(n))
    nseg = len(segments(n))
    return f"""# The retractile-cascade adder

Generated from `gilt_ramp/adder_spec.py` and the description in `gilt_ramp/adder.py` by
`python -m gilt_ramp.adder_doc`; CI fails if this file and the modules disagree.

## Cascade
A {n}-bit ripple-carry adder with {S.levels(n) + 1} nested clock pairs (levels 0..{S.levels(n)}):
level 0 holds the static-to-dual-rail input cells; P_i = A_i xor B_i sits at level 1; carry C_k at
level k (C_0 = CIN at level 0); S_i = P_i xor C_i one level above the later of P_i and C_i
(S_0 at level 2). Level k's cells hang on clock pair k: the top rail CK<k> rises VSS -> VDD, the
bottom rail CK<k>B falls. The sums and the carry-out are latched by the output cells
(gr_rout_p1), which hold the result after the cascade has retracted. An output cell is written
straight from the four wires of its signal while its window pair cuts its latch's supply (no
contention, no crowbar current); the window is clock pair {S.WINDOW_PAIR} itself (CK{S.WINDOW_PAIR} / CK{S.WINDOW_PAIR}B), the outermost: it
rises before and falls after every level that writes an output. Outside the window the latch
holds its output on its own supply. No cell uses its PHI2/PHI2B tracks: they are held at rest
(PHI2 at VSS, PHI2B at VDD).

| level | gates |
|---|---|
{lv}

## Clock pairs (one add, ramp T = {S.RAMP_NS:g} ns; times in ns from the input change)
Pairs rise in order, one step ({S.step_ns():.2f} ns = T x {1 + S.HOLD_FRACTION:g}) apart; the top
pair is held {S.VALID_HOLD_RAMPS:g} T with every output valid (sampled at {sample:.2f} ns); then the
pairs fall in reverse order, one step apart. Static inputs change {S.INPUT_SETUP_RAMPS:g} T before
pair 0 rises, with {S.INPUT_EDGE_NS:g} ns edges, while every rail is at rest. Period {period:.2f} ns
(at T = {S.RAMP_NS:g} ns: {1e3 / period:.1f} M adds/s). Every time scales with T.

| pair | rails | rise starts | fall starts |
|---|---|---|---|
{rows}

## Checks
- While valid (end of the top pair's hold): every driven wire within {S.VALID_BAND * 100:g} % of
  VDD of its rail; every idle wire within {S.REST_BAND * 100:g} % of rest on the side of the gates'
  threshold (n wires <= {S.REST_BAND * T.VDD * 1000:.0f} mV, p wires >= VDD - {S.REST_BAND * T.VDD * 1000:.0f} mV);
  pushes beyond rest are reported.
- After the retraction (end of the add): every wire at rest (same band); every static output
  within {S.VALID_BAND * 100:g} % of its level.
- CI: `tests/cases/adder_ci.vec` (>= {S.MIN_CI_VECTORS} adds, every carry-propagate length
  0..{n}) at tt 27 C and ss 125 C; `make adder`: all {2 ** (2 * n + 1)} combinations at -40/27/125 C.

## Cell sizing
| what | size |
|---|---|
{sizing}

{S.SERIES_NOTE}

## Layout (gilt_ramp/adder_layout.py)
One row, bit slice after bit slice (row order: {order}); neighbouring cells on the same clock
pair form a segment ({nseg} segments at {n} bits) whose PHI1/PHI1B tracks are cut from the next
segment's by a spacer of {S.CUT_SITES} site(s). Each segment's PHI1 track is fed with CK<k> and its
PHI1B track with CK<k>B by a TopMetal1 strap ({S.KIT["TM1.a"]:g} um wide, {S.KIT["TM1.b"]:g} um apart) with a
TopVia1 ({S.KIT["TV1.a"]:g} um) on the track; a clock with several segments has a Metal5 bus
({S.BUS_WIDTH:g} um, {S.BUS_SPACE:g} um apart) beyond the signal channels spanning its feeds (top-rail clocks
above the row, bottom-rail clocks below); a clock's port is its first feed at the block's edge
(TopMetal1). Signal channels below (n wires) and above (p wires) the row, one trunk every
{S.CHANNEL_PITCH_TRACKS} tracks; static inputs and outputs leave straight to the block's edge from their cell.

## Energy
Energy sweep at T = {", ".join(f"{x:g}" for x in S.ENERGY_RAMPS_NS)} ns (CI: {", ".join(f"{x:g}" for x in S.ENERGY_RAMPS_CI_NS)} ns);
{S.N_BITS}-bit and {S.N_BITS_WIDE}-bit copies; the static reference is `{S.STATIC_REFERENCE}`, at the
same add rate and the same boundary. Ideal clock sources (their energy is what they deliver less
what they take back). Two boundaries:
- (a) the whole adder, input and output cells included: its static inputs' charge counted as a
  static driver draws it from VDD (VDD x the charge each input source drives into its pin), each
  static output loaded with {S.OUTPUT_LOAD_FF:g} fF (the input of one sg13g2_inv_1); the static adder
  the same (inputs counted alike, each output {S.OUTPUT_LOAD_FF:g} fF). Figure 17.adder_energy.
- (b) the cascade alone (levels 1..{n}): the extracted layout without its input and output cells,
  the level-0 wires driven as a preceding CRL stage drives them (ramped with pair 0; their sources'
  energy counted), each wire of the sums and the carry out loaded with {S.OUTPUT_LOAD_FF:g} fF; beside
  the static adder at boundary (a) (a static stage's inputs and outputs are the same at both).
"""


def main(check=False):
    text = render()
    if check:
        if not PATH.exists() or PATH.read_text() != text:
            print(f"{PATH} is out of date: run `python -m gilt_ramp.adder_doc`", file=sys.stderr)
            return 1
        print(f"{PATH} matches gilt_ramp/adder_spec.py")
        return 0
    PATH.write_text(text)
    print(PATH)
    return 0


if __name__ == "__main__":
    sys.exit(main("--check" in sys.argv))
