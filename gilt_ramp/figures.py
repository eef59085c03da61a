"""The one list of figures the library states and has not reached (issue 14, item 5).

FIGURES holds one row a figure from the open issues' Figures tables: id, issue, what, goal
(comparator, value, unit), the report it comes from, the measured value (None: not measured) and
a note. The unmet list is every row whose measured value does not meet its goal (a row not
measured is unmet). reports/unmet.md is generated from it (`make unmet`, checked in CI by
tests/test_figures.py), CI prints it at the end of every run (tests/conftest.py), and
`make release` refuses while it holds a row (`python -m gilt_ramp.figures release`).

How to ...
  * add a figure: one Figure(...) line in FIGURES (measured=None until a report measures it),
    then `make unmet`.
  * report a measured figure: the report's writer puts `figures.table({"13.buf_area": 77.41, ...})`
    into the report (a "## Figures" section, one machine-readable row a figure) and the row's
    `measured` here gets the same value (CI fails while they differ, so the list can never claim a
    figure unmet that its report shows met, nor miss one that a report shows).
  * reach a figure: the new measured value goes in its row (it then leaves the unmet list by
    itself); the row stays, so the report that shows it still finds it.

Comparators: "<=", ">=", and "stated" (met once a value is measured and reported).
"""
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .env import REPO

REPORTS = REPO / "reports"
UNMET = REPORTS / "unmet.md"


@dataclass(frozen=True)
class Figure:
    id: str
    issue: int
    what: str
    cmp: str            # "<=", ">=" or "stated"
    goal: float         # None for "stated"
    unit: str
    report: str         # path under the repository of the report that measures it
    measured: float = None
    note: str = ""

    def meets(self, value) -> bool:
        if value is None:
            return False
        if self.cmp == "stated":
            return True
        return value <= self.goal if self.cmp == "<=" else value >= self.goal

    @property
    def met(self) -> bool:
        return self.meets(self.measured)

    def goal_text(self) -> str:
        return "stated" if self.cmp == "stated" else f"{self.cmp} {self.goal:g} {self.unit}".strip()


F = Figure
FIGURES = [
    # issue 13: compact cells
    F("13.buf_area", 13, "buffer box area", "<=", 30, "um2", "reports/cells.md", 28.22),
    F("13.nand2_area", 13, "NAND2 box area", "<=", 55, "um2", "reports/cells.md", 42.34),
    F("13.chain_area_ffe", 13, "chain area per flip-flop equivalent (cells + routing)", "<=", 250, "um2",
      "reports/chain.md", 514.6, "gr_chain8 (compact cells, sink end) 1029.2 um2 / 2 flip-flop equivalents; first generation 1111.25; cells alone 226 um2: the Metal4 channels hold the rest"),
    F("13.chain_wire_c", 13, "chain wire C (extracted, total incl. coupling)", "<=", 8, "fF", "reports/energy.md", 15.12,
      "largest wire of gr_chain12's middle stage incl. gates and diffusion (reports/energy.md lists all 8); issue 13 quoted ~21 fF"),
    F("13.end_cost", 13, "end cost per chain per period", "<=", 5, "fJ", "reports/energy.md", 16.3,
      "T = 100 ns, gr_chain12 device total - N x mid-chain stage; sink end (gr_crlsink) from chain.topology; fit intercept 16.30 fJ"),
    F("13.e_stage_bit", 13, "energy per stage per bit, best ramp, tt 27 C", "<=", 0.30, "fJ", "reports/energy.md", 0.4557,
      "best ramp T = 100 ns, mean of the mid-chain stages, power integrated per device inside ngspice; fit slope 0.456 fJ"),
    F("13.ffe_vs_static", 13, "energy per flip-flop equivalent vs static chain, same bit rate", ">=", 50, "x lower",
      "reports/energy.md", 35.32,
      "T = 100 ns (2 MHz), static sg13g2 chain at the same bit rate / 4 x mid-chain stage"),
    F("13.circulating", 13, "phase-source circulating energy per flip-flop equivalent per bit", "<=", 200, "fJ",
      "reports/energy.md", 320.2,
      "T = 100 ns: energy the phase sources send out per period (positive part), slope over chain lengths x 4 stages"),
    # issue 14: sign-off hardening
    F("14.ci_wall", 14, "CI wall time, clean clone, 2 cores, with everything of the open issues", "<=", 60, "min",
      "reports/ci.md", 122, "lower bound: the suite needs ~14600 CPU-s (reports/ci.md 2026-12-17 seventh landing, "
      "run v3: 677 passed in 36.3 min on 8 cores), >= 122 min on 2 cores even perfectly parallel; a 2-core run "
      "(taskset -c 0,1, beside run v2) had 79 of 677 tests done at 58 min. Largest parts: the Liberty "
      "regeneration (the majority cells' setup/hold sweeps), the driven chain, ORFS, gr_block's simulations"),
    F("14.ci_wall_aim", 14, "CI wall time, clean clone, 2 cores (aim)", "<=", 30, "min", "reports/ci.md", 122,
      "as 14.ci_wall: it needs less work"),
    F("14.lib_cost", 14, "Liberty characterisation cost per cell and corner", "<=", 10, "core-s",
      "reports/liberty.md", 16.6, "1540.8 CPU s / (31 cells x 3 corners), 2 jobs: the majority cell "
      "gr_crlmaj3 (8 vectors, 84 devices) is 1004 CPU s of it; 7.5 before it (609.2 CPU s, 27 cells)"),
    F("14.mc_pass", 14, "Monte Carlo stream pass rate, chain, 200 samples, ss/125", ">=", 100, "%",
      "reports/montecarlo.md", 100, "200/200 at ss/125 and at tt/27 (one tt sample re-run after an integrator "
      "abort); worst idle margin 36.6 mV of 60 mV; on the chain of 27b9203 (before the sink and 0.74 um pitch)"),
    # issue 15: views and the block flow
    F("15.mesh_drt", 15, "gr_mesh detailed-routing violations left by the user command (ORFS DRT)", "<=", 0, "",
      "reports/mesh.md", 0, "utilisation 0.2, density 0.28: 0 with cells in every other row (routing channels "
      "between) and the vertical tracks on the site grid (block.CELL_ROW_STEP, block.track_offset()); was "
      "1694 -> 608 over 10 iterations in abutted rows, stopped; in CI as tests/test_mesh.py"),
    # issue 16: stepwise driver
    F("16.driver_loss", 16, "driver loss incl. gate drive and sequencer, per cycle", "<=", 0.2, "x C_load VDD^2",
      "reports/driver.md", 15.6863, "`make driver`, gr_chain8 (C_load 0.890 pF, C V^2 1282 fJ), N 8, 100 ns ramp, tt "
      "27 C: switches (steps 182, gate drive 459, leakage 1 fJ) 0.50 + the routed sequencer 19.5 pJ a period "
      "(transistor level; was 360 pJ by OpenSTA, now 25.6 by OpenSTA). Not reachable at this load: the sequencer's "
      "floor (~4 flops clocked a slot + the enable wires) is ~7 pJ = 5.5 C V^2; the switch gates alone are >= 0.2 C V^2 "
      "at 100 ns ramps whatever the load (a switch's width grows with its line's C); within the kit's MIM budget "
      "(tanks >= 10 x 2 lines) C V^2 <= 10.8 pJ. Met only for >= 56 pF a line at 400 ns ramps, 7.9 nF of tanks "
      "(30 x the kit's recommended MIM total): reports/driver.md"),
    F("16.ffe_vs_static_driver", 16, "energy per flip-flop equivalent with the driver counted vs static chain",
      ">=", 10, "x lower", "reports/driver.md", 0.0064, "`make driver`: 10.06 pJ a flip-flop equivalent a bit "
      "(CRL + switches 327 fJ, the sequencer 9.74 pJ) vs 64.4 fJ for the extracted static register chain at 2 MHz: "
      "156 x higher (was 2800 x). Not reachable: a flip-flop equivalent of gr_chain8 carries 0.445 pF of phase load "
      "(C V^2 641 fJ, 10 x the static flop); on ideal sources the chain already costs 6.4 fJ, the figure's limit, and "
      "the switches alone add ~320 fJ"),
    F("16.tank_settle", 16, "tanks settle from power-up", "<=", 20, "cycles", "reports/driver.md", 3,
      "the start-up string (8 rppd, on for 4 periods): within 1/4 step from period 3 on the extracted chain at tt "
      "-40/27/125 C (`make driver`) and at tt 27 / ss 125 C (CI, tests/test_driver.py)"),
    F("16.mim_area", 16, "MIM area of the ladder", "<=", 25, "% of die core", "reports/driver.md", 5.6),
    # issue 17: arithmetic cells and adder
    F("17.adder_combos", 17, "adder input combinations correct after extraction at -40/27/125 C", ">=", 512,
      "of 512", "reports/adder.md", 512, "512/512 at each of -40, 27, 125 C (and 150 C) on the Magic-extracted "
      "bit-sliced gr_adder4 on the compact cells (tt, T = 2 ns), `make adder` and `make adder-150`"),
    F("17.adder_energy", 17, "energy per add vs static sg13g2 ripple adder, tt 27 C, ideal clocks (whole adder: input "
      "and output cells; both adders' input charge counted as a static driver draws it, outputs loaded alike)", ">=", 10,
      "x lower", "reports/adder.md", 1.96, "best at T = 50 ns: 121.9 vs 238.4 fJ; the interface is most of it (output "
      "cells' DC 56.5, input cells' DC 24.7, the inputs' charge 29.7 fJ); the cascade alone is 16.7x (17.adder_energy_"
      "cascade). Bound at this boundary: the output loads (6.6 fJ) and an input charge no larger than the static "
      "adder's own (18.6 fJ) already cap the ratio at 9.5x"),
    F("17.adder_energy_cascade", 17, "energy per add vs static sg13g2 ripple adder, tt 27 C, ideal clocks, the cascade "
      "alone (levels 1..N, level-0 wires as a CRL stage drives them, outputs loaded as the static adder's)", "stated",
      None, "x lower", "reports/adder.md", 16.66, "boundary (b) of reports/adder.md, beside 17.adder_energy: 14.3 vs "
      "238.4 fJ at T = 50 ns, 4 bits (17.8x at 8 bits)"),
    F("17.adder_per_bit", 17, "energy per bit per add, 8 bits vs 4 bits", "<=", 1.3, "x", "reports/adder.md", 0.97,
      "largest ratio over the ramps at boundary (a) (0.87 .. 0.97; the cascade alone 1.03 .. 1.09): the bit-sliced "
      "layout keeps the wiring per bit constant (dual-rail wires 89.9 / 88.9 fF a bit, clock nets 97.2 / 95.5 fF)"),
    F("17.crl_xor2_cells", 17, "pipelined CRL XOR2/XNOR2 cells gr_crlxor2_p1..p4 in the library", ">=", 4,
      "cells", "reports/cells.md", 0,
      "no charge-recovering XOR2 fits the compact row (gilt_ramp/colsearch.py, exhaustive: the paper's "
      "form with SET/RESET twins on shared nodes has no drawing with 6 or 7 bars and the engine's 2 join "
      "tracks a gate row -- one with 8 bars, H 5.88 -> 6.72 um; six 14/16-column charge-recovering "
      "variants none). The form with a RESET network of its own fits (9.12 um, 52 devices, kit DRC, "
      "antenna, both LVS clean) but strands its inner nodes' charge: 14.4 fJ a cycle at 100 ns ramps vs "
      "0.76 (gr_crlnand2), and it fails the extracted check at ss/125 (idle YB_P 1.132 V); kept out of "
      "the library (cells.STUDY), reports/crl_xor2.md"),
    F("17.adder_area", 17, "adder area vs the static adder", "stated", None, "x", "reports/adder.md", 13,
      "5193 um2 (bit-sliced, compact cells, bounding box) vs 386 um2 of static cells (1856 um2 ORFS core)"),
]
BY_ID = {f.id: f for f in FIGURES}
assert len(BY_ID) == len(FIGURES), "figure ids must be unique"


def unmet() -> list:
    return [f for f in FIGURES if not f.met]


def _fmt(v) -> str:
    return "not measured" if v is None else f"{v:g}"


# ---------------------------------------------------------------- the machine-readable report rows
HEADER = ["## Figures", "", "| figure | what | measured | goal | met |", "|---|---|---|---|---|"]
ROW = re.compile(r"^\| (\d+\.[a-z0-9_]+) \| [^|]* \| ([^|]+?) \| [^|]* \| (yes|no) \|$")


def table(values: dict) -> str:
    """The "## Figures" section a report writer puts in its report: {figure id: measured value}
    (None: not measured). Unknown ids are an error (add the figure to FIGURES first)."""
    lines = list(HEADER)
    for fid, v in values.items():
        if fid not in BY_ID:
            raise KeyError(f"figure {fid} is not in gilt_ramp/figures.py FIGURES: add its row first")
        f = BY_ID[fid]
        unit = f" {f.unit}" if v is not None and f.unit else ""
        lines.append(f"| {fid} | {f.what} | {_fmt(v)}{unit} | {f.goal_text()} | {'yes' if f.meets(v) else 'no'} |")
    return "\n".join(lines) + "\n"


def parse(text: str) -> dict:
    """{figure id: measured value or None} of the Figures rows of one report."""
    out = {}
    for line in text.splitlines():
        m = ROW.match(line)
        if m:
            v = m.group(2).split()[0]
            out[m.group(1)] = None if m.group(2) == "not measured" else float(v)
    return out


def problems(reports: dict = None) -> list:
    """Disagreements between the list and the reports ({path: text}, default every reports/*.md
    but unmet.md): a report row whose id is not listed, or whose value differs from the row's
    measured value (e.g. the report shows the figure met while the list holds it unmet), or a row
    measured in a report other than the one the list names."""
    if reports is None:
        reports = {f"reports/{p.name}": p.read_text() for p in sorted(REPORTS.glob("*.md")) if p != UNMET}
    out = []
    for path, text in reports.items():
        for fid, v in parse(text).items():
            f = BY_ID.get(fid)
            if f is None:
                out.append(f"{path}: figure {fid} is missing from gilt_ramp/figures.py")
                continue
            if f.report != path:
                out.append(f"{path}: figure {fid} belongs to {f.report}")
            if (v is None) != (f.measured is None) or (v is not None and abs(v - f.measured) > 1e-9 * max(1, abs(v))):
                state = "met" if f.meets(v) else "not met"
                out.append(f"{path}: figure {fid} measured {_fmt(v)} ({state}); gilt_ramp/figures.py says "
                           f"{_fmt(f.measured)}")
    return out


# ---------------------------------------------------------------- reports/unmet.md and the CLI
def render() -> str:
    rows = unmet()
    lines = ["# Unmet figures", "",
             "Generated from gilt_ramp/figures.py by `make unmet` (checked in CI). Every goal an open issue states "
             "and the library has not reached; `make release` refuses while this holds a row.", "",
             f"{len(rows)} unmet.", "",
             "| figure | issue | what | goal | measured | report | note |", "|---|---|---|---|---|---|---|"]
    for f in rows:
        meas = _fmt(f.measured) + (f" {f.unit}" if f.measured is not None and f.unit else "")
        lines.append(f"| {f.id} | {f.issue} | {f.what} | {f.goal_text()} | {meas} | {f.report} | {f.note} |")
    return "\n".join(lines) + "\n"


def summary_lines() -> list:
    """Short lines for the end of a CI run."""
    rows = unmet()
    out = [f"{len(rows)} unmet figures (reports/unmet.md):"]
    for f in rows:
        meas = _fmt(f.measured) + (f" {f.unit}" if f.measured is not None and f.unit else "")
        out.append(f"  {f.id:26s} {f.what[:58]:58s} {meas:>16s}  goal {f.goal_text()}")
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv == ["write"]:
        UNMET.write_text(render())
        print(UNMET)
        return 0
    if argv == ["release"]:
        n = len(unmet())
        if n:
            print(f"release refused: {n} unmet figures (reports/unmet.md)", file=sys.stderr)
            return 1
        print("release: no unmet figure")
        return 0
    if argv == ["list"]:
        print("\n".join(summary_lines()))
        return 0
    print("usage: python -m gilt_ramp.figures write|list|release", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
