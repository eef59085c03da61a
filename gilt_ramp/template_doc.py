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
    mid = ", ".join(f"{v:.3f}" for v in T.MIDDLE_TRACKS_Y)
    return f"""# gilt-ramp row template

Generated from `gilt_ramp/template.py` by `gilt-ramp template-doc`; `make test` fails if this
file and the module disagree. Lengths in um; origin at the cell's lower-left corner.

## Row
| quantity | value |
|---|---|
| row height H | {T.ROW_HEIGHT:.2f} |
| site (horizontal pitch; every width is a multiple) | {T.SITE_WIDTH:.2f} ({T.SITE_NAME}) |
| Metal2 track pitch inside cells | {T.TRACK_PITCH:.2f} |
| VSS rail | Metal1, {T.RAIL_WIDTH:.2f} wide, centred on y = 0 |
| VDD rail | Metal1, {T.RAIL_WIDTH:.2f} wide, centred on y = H |
| substrate tie / n-well tie | Activ under each rail, full width (every cell with devices, and gr_tap) |
| NWell band | y = {T.NWELL_BOTTOM:.2f} .. {T.NWELL_TOP:.2f}, x = -0.24 .. W + 0.24 |
| pSD band (PMOS row) | y = {T.PSD_BOTTOM:.2f} .. {T.PSD_TOP:.2f} |
| NMOS row (active) | y = {T.NMOS_ACTIVE_BOTTOM:.2f} .. {T.NMOS_ACTIVE_TOP:.2f} |
| PMOS row (active) | y = {T.PMOS_ACTIVE_BOTTOM:.2f} .. {T.PMOS_ACTIVE_TOP:.2f} |
| bottom channel (n-side gate inputs) | Metal2 track at y = {T.BOTTOM_CHANNEL_Y:.3f} |
| top channel (p-side gate inputs) | Metal2 track at y = {T.TOP_CHANNEL_Y:.3f} |
| middle channel tracks (Metal2) | y = {mid} |
| devices | sg13_lv_nmos / sg13_lv_pmos, L = {T.L} ; pass NMOS {T.NMOS_FINGER_W}, pass PMOS {T.PMOS_FINGER_W}, clamps {T.CLAMP_W} |
| DC supply | VDD = {T.VDD} V, for wells, ties and clamps only |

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

## Pins
Every signal pin is brought out as a Metal4 riser (0.20 um wide) from a Metal3 access pad over the
pin's Metal2 bus, ending 0.105 um inside the cell edge: n wires (`*_N`) towards the VSS edge, p
wires (`*_P`) towards the VDD edge. A block routes them in channels below and above the row
(Metal3 horizontal, Metal4 vertical); inside a cell Metal3/Metal4 also carry the phases' via-stack
pads (0.72 x 0.20 um over the rail straps). VDD/VSS are the Metal1 rails, the phases the
{T.PHASE_TRACK_LAYER} tracks. views/lef/gilt_ramp.lef states exactly these shapes.

## Checked
`gilt_ramp/template_check.py` checks every cell's GDS against these numbers (boundary, rails,
tracks and their labels, metal within the row, NWell band, Via2 only on a template phase pair).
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
