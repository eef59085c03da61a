# gilt-ramp row template

Generated from `gilt_ramp/template.py` by `gilt-ramp template-doc`; `make test` fails if this
file and the module disagree. Lengths in um; origin at the cell's lower-left corner.

## Row
| quantity | value |
|---|---|
| row height H | 5.04 |
| site (horizontal pitch; every width is a multiple) | 0.48 (GiltRampSite) |
| Metal2 track pitch inside cells | 0.42 |
| VSS rail | Metal1, 0.44 wide, centred on y = 0 |
| VDD rail | Metal1, 0.44 wide, centred on y = H |
| substrate tie / n-well tie | Activ under each rail, full width (every cell with devices, and gr_tap) |
| NWell band | y = 2.63 .. 5.43, x = -0.24 .. W + 0.24 |
| pSD band (PMOS row) | y = 2.74 .. 4.48 |
| NMOS row (active) | y = 1.00 .. 1.50 |
| PMOS row (active) | y = 3.04 .. 4.04 |
| bottom channel (n-side gate inputs) | Metal2 track at y = 0.545 |
| top channel (p-side gate inputs) | Metal2 track at y = 4.495 |
| middle channel tracks (Metal2) | y = 1.215, 1.635, 2.055, 2.475, 2.895, 3.315, 3.735 |
| devices | sg13_lv_nmos / sg13_lv_pmos, L = 0.13 ; pass NMOS 0.5, pass PMOS 1.0, clamps 0.15 |
| DC supply | VDD = 1.2 V, for wells, ties and clamps only |

Rows alternate (every other row flipped about x, MX) so that VDD meets VDD and VSS meets VSS,
as in the kit's own rows.

## Power-clock tracks
The four phases run on horizontal Metal5 tracks over the full width of every
cell, so they are continuous across abutting cells; each cell labels all four.

| phase | layer | centre y | width |
|---|---|---|---|
| PHI1 | Metal5 | 1.215 | 0.44 |
| PHI2 | Metal5 | 2.055 | 0.44 |
| PHI1B | Metal5 | 2.895 | 0.44 |
| PHI2B | Metal5 | 3.735 | 0.44 |

A CRL cell connects its top rail (swings up to SET) and its bottom rail (swings down) to one
pair; the variant suffix names it:

| variant | top rail | bottom rail |
|---|---|---|
| p1 | PHI1 | PHI1B |
| p2 | PHI2 | PHI2B |
| p3 | PHI1B | PHI1 |
| p4 | PHI2B | PHI2 |

**Never shared with the neighbouring row.** Every track lies at least
0.99 um from both row edges, so the nearest track of the neighbouring
row is 1.99 um away (flipped neighbour: mirror image about the shared
edge, 2 x 0.99; unflipped neighbour: shifted by H), against
Metal5 spacing 0.21 um: two rows' phase tracks can never touch or merge.
Each row is fed its phases at its own ends.

## Pins
Every signal pin is brought out as a Metal4 riser (0.20 um wide) from a Metal3 access pad over the
pin's Metal2 bus, ending 0.105 um inside the cell edge: n wires (`*_N`) towards the VSS edge, p
wires (`*_P`) towards the VDD edge. A block routes them in channels below and above the row
(Metal3 horizontal, Metal4 vertical); inside a cell Metal3/Metal4 also carry the phases' via-stack
pads (0.72 x 0.20 um over the rail straps). VDD/VSS are the Metal1 rails, the phases the
Metal5 tracks. views/lef/gilt_ramp.lef states exactly these shapes.

## Checked
`gilt_ramp/template_check.py` checks every cell's GDS against these numbers (boundary, rails,
tracks and their labels, metal within the row, NWell band, Via2 only on a template phase pair).
