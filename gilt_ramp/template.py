"""The gilt-ramp row template (second generation: compact cells): every number of the row, stated once.

All lengths are in micrometres; the layout grid is 0.005 um (GDS dbu 0.001 um).
Nothing else in the project may hard-code a row dimension: the cell engine (gilt_ramp/compact.py),
the template checker and docs/template.md all read this module.

A CRL gate is two transmission-gate networks with the same gates: the TOP network (top rail,
n outputs *_N) and the BOT network (bottom rail, p outputs *_P). Their NMOS sit in two strips
stacked in the n half of the row and their PMOS in two strips stacked in the p half; one poly
column crosses both strips of a half, so each gate column serves two devices, and pass gates that
share a rail share diffusion (positions at the contacted poly pitch):

    y = H     ===== VDD rail (Metal1) ===== n-well tie
              p gate row: gate contacts of the p columns, Metal2 gate pins
              p OUTER strip: BOT network PMOS        (Via1-Via3 stacks; Metal4 bus = BOT rail)
              p INNER strip: TOP network PMOS
              ---- NWell edge ----                     Metal2 bars: outputs, inner nodes, clamps
              n INNER strip: TOP network NMOS          (Metal1 straps join the two inner strips)
              TOP bar (Metal1) joins the TOP diffusions
              n OUTER strip: BOT network NMOS         (Metal3 straps join the two outer strips)
              n gate row: gate contacts of the n columns, Metal2 gate pins
    y = 0     ===== VSS rail (Metal1) ===== substrate tie

    Power-clock (phase) tracks: Metal5, horizontal, full cell width, on PHASE_TRACK_Y. The TOP
    rail reaches its track from the TOP bar through one Via1..Via4 stack at a block's end; the BOT
    rail through a vertical Metal4 column on every BOT position (Via1..Via3 on both outer strips,
    one Via4 on the BOT track). The stack position's column is the TOP stack's, so its outer
    stacks jog on Metal4 to a column on the next position inwards. Metal4 runs across the row
    (vertical, the router's Metal4 direction), never along it: vertical Metal4 tracks cross
    every cell between the rail columns (M4_MAX_ALONG).
"""

# --- kit layers: name -> (GDS layer, datatype), names as in the kit's sg13g2.map / DRC deck
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}

# --- the kit's rules this template is built on (sg13g2 DRC deck, values in um)
RULES = {
    "M1.a": 0.16, "M1.b": 0.18, "M1.d": 0.09, "M2.a": 0.20, "M2.b": 0.21, "M3.a": 0.20, "M3.b": 0.21,
    "M5.b": 0.21, "Mn.d": 0.144,
    "V1.a": 0.19, "V1.b": 0.22, "V2.a": 0.19, "V2.b": 0.22,
    "V1.c1": 0.05, "M2.c1": 0.05, "M3.c1": 0.05, "V1.c": 0.01, "M2.c": 0.005,
    "Act.b": 0.21, "NW.c": 0.31, "NW.d": 0.31, "NW.e": 0.24, "pSD.c": 0.18,
    "Cnt.a": 0.16, "Cnt.b": 0.18,
}

# --- devices: sg13_lv at 1.2 V, L = 0.13 um everywhere
VDD = 1.2
L = 0.13
NMOS_FINGER_W = 0.50      # pass-gate NMOS width (x1 drive; x2 cells use two columns a device)
PMOS_FINGER_W = 1.00      # pass-gate PMOS width (2x NMOS: equal on-resistance near the rails)
CLAMP_W = 0.15            # cross-coupled clamp devices (minimum width: weak keepers)
CLEAR_W = 0.30            # a pipeline end's series clear devices (two in series must empty a wire within
                          # one step at ss 125 C: 0.15 left a p wire 5 % short of rest)
POSITION_PITCH = 0.51     # diffusion positions in a strip: Magic's contacted poly pitch at L = 0.13

# --- row
ROW_HEIGHT = 5.88         # H: cell height, VSS edge to VDD edge (14 Metal2 pitches of 0.42)
SITE_WIDTH = 0.48         # horizontal pitch: every cell width is a multiple of this
SITE_NAME = "GiltRampSite"
RAIL_WIDTH = 0.44         # Metal1 VDD/VSS rails, centred on the bottom (VSS) and top (VDD) edges
ROWS_ALTERNATE = True     # rows are flipped (MX) in turn so that VDD meets VDD and VSS meets VSS
TRACK_PITCH = 0.42        # Metal2 pitch of the bars inside cells (0.20 wide + 0.22 space)

# --- strips (active y ranges, bottom..top)
N_OUTER = (0.83, 1.33)    # BOT network NMOS; gate contacts below it
N_INNER = (1.71, 2.21)    # TOP network NMOS
P_INNER = (2.84, 3.84)    # TOP network PMOS
P_OUTER = (4.05, 5.05)    # BOT network PMOS; gate contacts above it
TOP_BAR = (1.44, 1.60)    # Metal1 bar joining the TOP diffusions of the n inner strip
OUTER_VIA_Y = (1.115, 4.265)   # Via1..Via3 stacks on the outer strips' contacts (ends of the BOT Metal4 columns)
TOP_STACK_Y = 1.90        # Via1..Via3 of a block's TOP stack on its end strap (Metal4 then runs to the track)
GATE_VIA_Y = (0.545, ROW_HEIGHT - 0.545)   # Via1 on the n / p gate contacts (Metal2 gate pins)
BAR_TRACKS_Y = [1.76, 2.18, 2.60, 3.02, 3.44]   # Metal2 bars (lowest: outer nets only, below the straps)
OUTER_BAR_Y = 4.72        # a sixth Metal2 bar over the p outer strip, for outer nets (their Metal3 straps
                          # rise to it) and the p clamps' stubs only: M2.b above the p outer via pads,
                          # 0.37 below the p gate pads; used only by a cell whose bars the five tracks cannot hold
GATE_JOIN_Y = (0.205, 0.615)   # Metal3 gate-join tracks of the n gate row (edge, inner; p row: H - y),
                          # 0.20 wide: edge M3.b/2 from the row edge, inner M3.b above it and 0.255 below
                          # the n outer strip's Metal2/Metal3 pads (gilt_ramp/compact.py, "gate joins")
NWELL_BOTTOM = 2.52                             # n active + NW.c .. p active - NW.d
NWELL_TOP = ROW_HEIGHT + 0.39                   # encloses the edge n-tie (NW.e)
PSD_BOTTOM = P_INNER[0] - 0.30                  # pSD band over the PMOS strips
PSD_TOP = P_OUTER[1] + 0.44                     # covers the p gate contacts
EDGE_MARGIN = 0.255       # first diffusion position from the cell's left edge (active 0.105 inside)

# --- Metal4 (the router's vertical layer on ihp-sg13g2): rail columns and stubs only, across the row;
#     the widest Metal4 shape along the row is a stack position's jog to its neighbour's column
#     (0.15 + POSITION_PITCH + 0.10), far below a cell's width: vertical Metal4 tracks cross the cell
M4_MAX_ALONG = 0.80       # longest extent along the row (x) of any merged Metal4 shape in a cell (template check T7)

# --- power-clock tracks
PHASES = ("PHI1", "PHI2", "PHI1B", "PHI2B")   # four 50%-duty phases, each a quarter period later
PHASE_TRACK_LAYER = "Metal5"
PHASE_TRACK_WIDTH = 0.44
PHASE_TRACK_Y = {"PHI1": 1.58, "PHI2": 2.32, "PHI1B": 3.06, "PHI2B": 3.80}
# a block feeds the tracks from TopMetal1 straps through TopVia1 (0.42) with a Metal5 landing of
# TV1.a + 2 TV1.c = 0.62 um over a track: the pitch keeps that landing M5.b from the next track
TOPVIA1_LANDING = 0.62
PHASE_PAIRS = {           # CRL cell variant -> (top rail, bottom rail)
    1: ("PHI1", "PHI1B"),
    2: ("PHI2", "PHI2B"),
    3: ("PHI1B", "PHI1"),
    4: ("PHI2B", "PHI2"),
}

# --- a pipeline-end cell (sink box) ties its own pair as rails and gates its clears with the other
#     two phases, so it reaches all four tracks (template checker T6)
PIPELINE_END_CELLS = ("gr_crlsink",)

# --- tap rule: every CRL device lies within this distance of a tap (kit LU.a/LU.b = 20 um)
MAX_TAP_DISTANCE = 20.0


def phase_edge_clearance():
    """Distance from a phase track's edge to the nearest row edge (both edges)."""
    lo = min(y - PHASE_TRACK_WIDTH / 2 for y in PHASE_TRACK_Y.values())
    hi = max(y + PHASE_TRACK_WIDTH / 2 for y in PHASE_TRACK_Y.values())
    return round(min(lo, ROW_HEIGHT - hi), 3)


def neighbour_track_spacing():
    """Smallest Metal5 spacing between a phase track and one of the neighbouring row's, for a
    flipped neighbour (mirror about the shared edge) and an unflipped one (shifted by H)."""
    ys = sorted(PHASE_TRACK_Y.values())
    w = PHASE_TRACK_WIDTH
    flipped = 2 * phase_edge_clearance()
    unflipped = min(abs((b + ROW_HEIGHT) - a) for a in ys for b in ys) - w
    return round(min(flipped, unflipped), 3)


def check_consistency():
    """Raise ValueError if the template's own numbers contradict the kit's rules."""
    errs = []
    if round(ROW_HEIGHT / 0.005) * 0.005 != ROW_HEIGHT:
        errs.append("row height off grid")
    if neighbour_track_spacing() < RULES["M5.b"]:
        errs.append("phase tracks of neighbouring rows closer than M5.b")
    ys = sorted(PHASE_TRACK_Y.values())
    for a, b in zip(ys, ys[1:]):
        if round(b - a - PHASE_TRACK_WIDTH, 3) < RULES["M5.b"]:
            errs.append("phase tracks closer than M5.b")
        if round(b - a - PHASE_TRACK_WIDTH / 2 - TOPVIA1_LANDING / 2, 3) < RULES["M5.b"]:
            errs.append("a TopVia1 landing on a phase track closer than M5.b to the next track")
    if round(min(N_INNER[0] - N_OUTER[1], P_OUTER[0] - P_INNER[1]), 3) < RULES["Act.b"]:
        errs.append("strips closer than Act.b")
    if round(NWELL_BOTTOM - N_INNER[1], 3) < RULES["NW.c"] or round(P_INNER[0] - NWELL_BOTTOM, 3) < RULES["NW.d"]:
        errs.append("NWell edge too close to an active strip")
    if round(N_OUTER[1] - N_OUTER[0], 3) != NMOS_FINGER_W or round(P_INNER[1] - P_INNER[0], 3) != PMOS_FINGER_W:
        errs.append("strip heights differ from the device widths")
    bars = sorted(BAR_TRACKS_Y)
    if any(b - a < TRACK_PITCH - 1e-9 for a, b in zip(bars, bars[1:])):
        errs.append("bar tracks closer than the track pitch")
    if errs:
        raise ValueError("; ".join(errs))
    return True
