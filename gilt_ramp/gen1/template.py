"""The FIRST-generation gilt-ramp row template (kept for the retractile cells, gilt_ramp/gen1): every number of that row, stated once.

All lengths are in micrometres; the layout grid is 0.005 um (GDS dbu 0.001 um).
Nothing else in the project may hard-code a row dimension: cell generators,
the template checker and docs/template.md all read this module.

Row picture (unflipped row; y grows upwards, cell origin at lower-left):

    y = H     ===== VDD rail (Metal1, centred on the edge) ===== n-well ties (tap cells)
              top channel: Metal2 buses of the p-side gate inputs (TOP_CHANNEL_Y)
              PMOS row (sg13_lv_pmos, active PMOS_ACTIVE_BOTTOM..PMOS_ACTIVE_TOP, in NWell)
              middle channel: Metal1 straps joining NMOS and PMOS source/drain,
                              Metal2 buses on MIDDLE_TRACKS_Y
              NMOS row (sg13_lv_nmos, active NMOS_ACTIVE_BOTTOM..NMOS_ACTIVE_TOP)
              bottom channel: Metal2 buses of the n-side gate inputs (BOTTOM_CHANNEL_Y)
    y = 0     ===== VSS rail (Metal1, centred on the edge) ===== substrate ties (tap cells)

    Power-clock (phase) tracks: Metal5, horizontal, full cell width, on PHASE_TRACK_Y, reached
    from a rail strap by a Via1..Via4 stack. Metal5 rather than Metal3 keeps the swinging phases
    far from the cells' Metal2 output buses (the idle outputs float and must hold within 5 %),
    and leaves Metal3/Metal4 free for routing between cells.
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
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}

# --- the kit's rules this template is built on (sg13g2 DRC deck, values in um)
RULES = {
    "M1.a": 0.16, "M1.b": 0.18, "M2.a": 0.20, "M2.b": 0.21, "M3.a": 0.20, "M3.b": 0.21,
    "M5.b": 0.21,
    "V1.a": 0.19, "V1.b": 0.22, "V2.a": 0.19, "V2.b": 0.22,
    "V1.c1": 0.05, "M2.c1": 0.05, "M3.c1": 0.05, "V1.c": 0.01, "M2.c": 0.005,
    "Act.b": 0.21, "NW.c": 0.31, "NW.d": 0.31, "NW.e": 0.24, "pSD.c": 0.18,
    "Cnt.a": 0.16, "Cnt.b": 0.18,
}

# --- devices: sg13_lv at 1.2 V, L = 0.13 um everywhere
VDD = 1.2
L = 0.13
NMOS_FINGER_W = 0.50      # pass-gate NMOS finger width
PMOS_FINGER_W = 1.00      # pass-gate PMOS finger width (2x NMOS: equal on-resistance near the rails)
CLAMP_W = 0.15            # cross-coupled clamp devices (minimum width: weak keepers)

# --- row
ROW_HEIGHT = 5.04         # H: cell height, VSS edge to VDD edge
SITE_WIDTH = 0.48         # horizontal pitch: every cell width is a multiple of this
SITE_NAME = "GiltRampSite"
RAIL_WIDTH = 0.44         # Metal1 VDD/VSS rails, centred on the bottom (VSS) and top (VDD) edges
ROWS_ALTERNATE = True     # rows are flipped (MX) in turn so that VDD meets VDD and VSS meets VSS

# --- channels and rows inside the cell (y positions of centres / edges)
TRACK_PITCH = 0.42        # Metal2 track pitch inside cells (M2 0.20 wide + 0.22 space)
BOTTOM_CHANNEL_Y = 0.545  # single Metal2 track for n-side gate inputs
TOP_CHANNEL_Y = ROW_HEIGHT - BOTTOM_CHANNEL_Y
NMOS_ACTIVE_BOTTOM = 1.00
NMOS_ACTIVE_TOP = NMOS_ACTIVE_BOTTOM + NMOS_FINGER_W
PMOS_ACTIVE_TOP = ROW_HEIGHT - 1.00
PMOS_ACTIVE_BOTTOM = PMOS_ACTIVE_TOP - PMOS_FINGER_W
MIDDLE_TRACKS_Y = [round(1.215 + i * TRACK_PITCH, 3) for i in range(7)]   # 1.215 .. 3.735
NWELL_BOTTOM = PMOS_ACTIVE_BOTTOM - RULES["NW.c"] - 0.10                  # NWell band, full width
NWELL_TOP = ROW_HEIGHT + 0.39                                             # encloses the edge n-tie (NW.e)
PSD_BOTTOM = PMOS_ACTIVE_BOTTOM - 0.30                                    # pSD band over the PMOS row
PSD_TOP = PMOS_ACTIVE_TOP + 0.44                                          # covers gate-contact end caps
EDGE_MARGIN = 0.32        # device-free margin each side: a rail's Metal2 pad stays 0.105 um inside the edge

# --- power-clock tracks
PHASES = ("PHI1", "PHI2", "PHI1B", "PHI2B")   # four 50%-duty phases, each a quarter period later
PHASE_TRACK_LAYER = "Metal5"
PHASE_TRACK_WIDTH = 0.44
# on middle tracks 0, 2, 4, 6: a rail strap reaches its phase with a stacked Via1/Via2, no Metal2 bus
PHASE_TRACK_Y = {"PHI1": 1.215, "PHI2": 2.055, "PHI1B": 2.895, "PHI2B": 3.735}
PHASE_PAIRS = {           # CRL cell variant -> (top rail, bottom rail)
    1: ("PHI1", "PHI1B"),
    2: ("PHI2", "PHI2B"),
    3: ("PHI1B", "PHI1"),
    4: ("PHI2B", "PHI2"),
}

# --- tap rule: every CRL device lies within this distance of a tap cell (kit LU.a/LU.b = 20 um)
MAX_TAP_DISTANCE = 20.0


def phase_edge_clearance():
    """Distance from a phase track's edge to the nearest row edge (both edges)."""
    lo = min(y - PHASE_TRACK_WIDTH / 2 for y in PHASE_TRACK_Y.values())
    hi = max(y + PHASE_TRACK_WIDTH / 2 for y in PHASE_TRACK_Y.values())
    return round(min(lo, ROW_HEIGHT - hi), 3)


def neighbour_track_spacing():
    """Smallest Metal3 spacing between a phase track and one of the neighbouring row's, for a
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
        errs.append("phase tracks of neighbouring rows closer than M3.b")
    ys = sorted(PHASE_TRACK_Y.values())
    for a, b in zip(ys, ys[1:]):
        if b - a - PHASE_TRACK_WIDTH < RULES["M5.b"]:
            errs.append("phase tracks closer than M3.b")
    if NWELL_BOTTOM - NMOS_ACTIVE_TOP < RULES["NW.d"]:
        errs.append("NWell too close to NMOS active")
    if errs:
        raise ValueError("; ".join(errs))
    return True
