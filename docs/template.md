# gilt-ramp row template

Generated from `gilt_ramp/template.py` by `gilt-ramp template-doc`; `make test` fails if this
file and the module disagree. Lengths in um; origin at the cell's lower-left corner.

## Row
| quantity | value |
|---|---|
| row height H | 5.88 |
| site (horizontal pitch; every width is a multiple) | 0.48 (GiltRampSite) |
| diffusion position pitch in a strip (contacted poly pitch) | 0.51 |
| VSS rail | Metal1, 0.44 wide, centred on y = 0 |
| VDD rail | Metal1, 0.44 wide, centred on y = H |
| substrate tie / n-well tie | Activ under each rail, full width (every cell with devices, and gr_tap) |
| n outer strip (BOT network NMOS, active) | y = 0.83 .. 1.33 |
| TOP bar (Metal1) | y = 1.44 .. 1.60 |
| n inner strip (TOP network NMOS) | y = 1.71 .. 2.21 |
| NWell band | y = 2.52 .. 6.27, x = -0.24 .. W + 0.24 |
| p inner strip (TOP network PMOS) | y = 2.84 .. 3.84 |
| p outer strip (BOT network PMOS) | y = 4.05 .. 5.05 |
| pSD band (every cell) | y = 2.54 .. 5.49, x = -0.10 .. W + 0.10 |
| outer-strip via stacks (ends of the BOT Metal4 columns) | y = 1.115, 4.265 |
| TOP via stack (Via1..Via3, a block's end) | y = 1.90 |
| gate pins (Via1 on the gate contacts, Metal2 pads) | y = 0.545 (n), 5.335 (p) |
| Metal2 bar tracks (outputs, inner nodes) | y = 1.76, 2.18, 2.60, 3.02, 3.44 |
| sixth Metal2 bar (outer nets and p clamp stubs only; a cell whose bars the five cannot hold) | y = 4.72 |
| gate-join tracks (Metal3, 0.20 wide; a gate signal on columns that are not neighbours) | y = 0.205, 0.615 (n row), 5.265, 5.675 (p row) |
| devices | sg13_lv_nmos / sg13_lv_pmos, L = 0.13 ; pass NMOS 0.5, pass PMOS 1.0 (x2 cells: two columns), clamps 0.15 |
| DC supply | VDD = 1.2 V, for wells, ties and clamps only |

A gate's TOP network (top rail, n outputs) has its NMOS in the n inner strip and its PMOS in the p
inner strip; its BOT network (bottom rail, p outputs) has them in the outer strips. One poly column
crosses both strips of a half, so each gate column serves two devices, and pass gates sharing a
rail share diffusion.

Rows alternate (every other row flipped about x, MX) so that VDD meets VDD and VSS meets VSS,
as in the kit's own rows.

## Power-clock tracks
The four phases run on horizontal Metal5 tracks over the full width of every
cell, so they are continuous across abutting cells; each cell labels all four.

| phase | layer | centre y | width |
|---|---|---|---|
| PHI1 | Metal5 | 1.580 | 0.44 |
| PHI2 | Metal5 | 2.320 | 0.44 |
| PHI1B | Metal5 | 3.060 | 0.44 |
| PHI2B | Metal5 | 3.800 | 0.44 |

A CRL cell connects its top rail (swings up to SET) and its bottom rail (swings down) to one
pair; the variant suffix names it:

| variant | top rail | bottom rail |
|---|---|---|
| p1 | PHI1 | PHI1B |
| p2 | PHI2 | PHI2B |
| p3 | PHI1B | PHI1 |
| p4 | PHI2B | PHI2 |

**Never shared with the neighbouring row.** Every track lies at least
1.36 um from both row edges, so the nearest track of the neighbouring
row is 2.72 um away (flipped neighbour: mirror image about the shared
edge, 2 x 1.36; unflipped neighbour: shifted by H), against
Metal5 spacing 0.21 um: two rows' phase tracks can never touch or merge.
Each row is fed its phases at its own ends.

**Rails reach the tracks across the row, never along it.** The TOP rail rises from the TOP bar
through one Via1..Via3 stack a block (y = 1.90, at the block's end position) and a
Metal4 column to its track. The BOT rail has a vertical Metal4 column on every BOT position, from
the n outer to the p outer via stack (y = 1.115 .. 4.265), each
with its own Via4 on the BOT track; at a block's stack position (whose column is the TOP stack's)
the two outer stacks jog on Metal4 to a column on the next position inwards. Metal4 is the
router's vertical layer on ihp-sg13g2: no Metal4 shape of a cell reaches further than
0.80 um along the row, so vertical Metal4 tracks cross every cell between the
rail columns (a pipeline end's phase-gated clears have 0.20 x 0.72 um Metal4 pads across the tracks).

## Pins
Gate pins are Metal2 pads (0.30 x 0.48 um) in the gate rows, n gates by the VSS edge and p gates by
the VDD edge; output pins are the Metal2 bars of the middle band. Each pin is also labelled on
Metal1 (the kit's LVS reads Metal1 text). A router reaches a pin with a Via2 from Metal3; every cell
states one Metal3 column a pin that is free to the row edge (down for n wires, up for p wires),
which the chain's channel router uses. VDD/VSS are the Metal1 rails, the phases the
Metal5 tracks. views/lef/gilt_ramp.lef states these shapes and every other
metal and cut as obstruction.

## Checked
`gilt_ramp/template_check.py` checks every cell's GDS against these numbers (boundary, rails,
tracks and their labels, metal within the row, NWell band, Via4 only on a template phase pair,
no Metal4 shape longer than 0.80 um along the row).
