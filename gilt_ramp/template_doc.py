"""docs/template.md, generated from template.py (`make docs`; `make test` checks it is current)."""
import sys

from . import template as T
from .env import REPO

PATH = REPO / "docs" / "template.md"


def render() -> str:
    T.check_consistency()
    y = T.PHASE_TRACK_Y
    rows = "\n".join(f"| {ph} | {T.PHASE_TRACK_LAYER} | {y[ph]:.3f} | {T.PHASE_TRACK_WIDTH:.2f} |" for ph in T.PHASES)
    pairs = "\n".join(f"| p{k} | {a} | {b} |" for k, (a, b) in T.PHASE_PAIRS.items())
    bars = ", ".join(f"{v:.2f}" for v in T.BAR_TRACKS_Y)
    return f"""# gilt-ramp row template

Generated from `gilt_ramp/template.py` by `gilt-ramp template-doc`; `make test` fails if this
file and the module disagree. Lengths in um; origin at the cell's lower-left corner.

## Row
| quantity | value |
|---|---|
| row height H | {T.ROW_HEIGHT:.2f} |
| site (horizontal pitch; every width is a multiple) | {T.SITE_WIDTH:.2f} ({T.SITE_NAME}) |
| diffusion position pitch in a strip (contacted poly pitch) | {T.POSITION_PITCH:.2f} |
| VSS rail | Metal1, {T.RAIL_WIDTH:.2f} wide, centred on y = 0 |
| VDD rail | Metal1, {T.RAIL_WIDTH:.2f} wide, centred on y = H |
| substrate tie / n-well tie | Activ under each rail, full width (every cell with devices, and gr_tap) |
| n outer strip (BOT network NMOS, active) | y = {T.N_OUTER[0]:.2f} .. {T.N_OUTER[1]:.2f} |
| TOP bar (Metal1) | y = {T.TOP_BAR[0]:.2f} .. {T.TOP_BAR[1]:.2f} |
| n inner strip (TOP network NMOS) | y = {T.N_INNER[0]:.2f} .. {T.N_INNER[1]:.2f} |
| NWell band | y = {T.NWELL_BOTTOM:.2f} .. {T.NWELL_TOP:.2f}, x = -0.24 .. W + 0.24 |
| p inner strip (TOP network PMOS) | y = {T.P_INNER[0]:.2f} .. {T.P_INNER[1]:.2f} |
| p outer strip (BOT network PMOS) | y = {T.P_OUTER[0]:.2f} .. {T.P_OUTER[1]:.2f} |
| pSD band (every cell) | y = {T.PSD_BOTTOM:.2f} .. {T.PSD_TOP:.2f}, x = -0.10 .. W + 0.10 |
| outer-strip via stacks (ends of the BOT Metal4 columns) | y = {T.OUTER_VIA_Y[0]:.3f}, {T.OUTER_VIA_Y[1]:.3f} |
| TOP via stack (Via1..Via3, a block's end) | y = {T.TOP_STACK_Y:.2f} |
| gate pins (Via1 on the gate contacts, Metal2 pads) | y = {T.GATE_VIA_Y[0]:.3f} (n), {T.GATE_VIA_Y[1]:.3f} (p) |
| Metal2 bar tracks (outputs, inner nodes) | y = {bars} |
| sixth Metal2 bar (outer nets and p clamp stubs only; a cell whose bars the five cannot hold) | y = {T.OUTER_BAR_Y:.2f} |
| gate-join tracks (Metal3, 0.20 wide; a gate signal on columns that are not neighbours) | y = {T.GATE_JOIN_Y[0]:.3f}, {T.GATE_JOIN_Y[1]:.3f} (n row), {T.ROW_HEIGHT - T.GATE_JOIN_Y[1]:.3f}, {T.ROW_HEIGHT - T.GATE_JOIN_Y[0]:.3f} (p row) |
| devices | sg13_lv_nmos / sg13_lv_pmos, L = {T.L} ; pass NMOS {T.NMOS_FINGER_W}, pass PMOS {T.PMOS_FINGER_W} (x2 cells: two columns), clamps {T.CLAMP_W} |
| DC supply | VDD = {T.VDD} V, for wells, ties and clamps only |

A gate's TOP network (top rail, n outputs) has its NMOS in the n inner strip and its PMOS in the p
inner strip; its BOT network (bottom rail, p outputs) has them in the outer strips. One poly column
crosses both strips of a half, so each gate column serves two devices, and pass gates sharing a
rail share diffusion.

Rows alternate (every other row flipped about x, MX) so that VDD meets VDD and VSS meets VSS,
as in the kit's own rows.

## Power-clock tracks
The four phases run on horizontal {T.PHASE_TRACK_LAYER} tracks over the full width of every
cell, so they are continuous across abutting cells; each cell labels all four.

| phase | layer | centre y | width |
|---|---|---|---|
{rows}

A CRL cell connects its top rail (swings up to SET) and its bottom rail (swings down) to one
pair; the variant suffix names it:

| variant | top rail | bottom rail |
|---|---|---|
{pairs}

**Never shared with the neighbouring row.** Every track lies at least
{T.phase_edge_clearance():.2f} um from both row edges, so the nearest track of the neighbouring
row is {T.neighbour_track_spacing():.2f} um away (flipped neighbour: mirror image about the shared
edge, 2 x {T.phase_edge_clearance():.2f}; unflipped neighbour: shifted by H), against
{T.PHASE_TRACK_LAYER} spacing {T.RULES['M5.b']} um: two rows' phase tracks can never touch or merge.
Each row is fed its phases at its own ends.

**Rails reach the tracks across the row, never along it.** The TOP rail rises from the TOP bar
through one Via1..Via3 stack a block (y = {T.TOP_STACK_Y:.2f}, at the block's end position) and a
Metal4 column to its track. The BOT rail has a vertical Metal4 column on every BOT position, from
the n outer to the p outer via stack (y = {T.OUTER_VIA_Y[0]:.3f} .. {T.OUTER_VIA_Y[1]:.3f}), each
with its own Via4 on the BOT track; at a block's stack position (whose column is the TOP stack's)
the two outer stacks jog on Metal4 to a column on the next position inwards. Metal4 is the
router's vertical layer on ihp-sg13g2: no Metal4 shape of a cell reaches further than
{T.M4_MAX_ALONG:.2f} um along the row, so vertical Metal4 tracks cross every cell between the
rail columns (a pipeline end's phase-gated clears have 0.20 x 0.72 um Metal4 pads across the tracks).

## Pins
Gate pins are Metal2 pads (0.30 x 0.48 um) in the gate rows, n gates by the VSS edge and p gates by
the VDD edge; output pins are the Metal2 bars of the middle band. Each pin is also labelled on
Metal1 (the kit's LVS reads Metal1 text). A router reaches a pin with a Via2 from Metal3; every cell
states one Metal3 column a pin that is free to the row edge (down for n wires, up for p wires),
which the chain's channel router uses. VDD/VSS are the Metal1 rails, the phases the
{T.PHASE_TRACK_LAYER} tracks. views/lef/gilt_ramp.lef states these shapes and every other
metal and cut as obstruction.

## Checked
`gilt_ramp/template_check.py` checks every cell's GDS against these numbers (boundary, rails,
tracks and their labels, metal within the row, NWell band, Via4 only on a template phase pair,
no Metal4 shape longer than {T.M4_MAX_ALONG:.2f} um along the row).
"""


def main(check=False):
    text = render()
    if check:
        if not PATH.exists() or PATH.read_text() != text:
            print(f"{PATH} is out of date with gilt_ramp/template.py: run `make docs`", file=sys.stderr)
            return 1
        print(f"{PATH} matches gilt_ramp/template.py")
        return 0
    PATH.write_text(text)
    print(PATH)
    return 0
