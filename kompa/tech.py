"""The one rule table of KOMPA: SKY130 layers, design rules and the 16-track template.

Every layer number and rule value used anywhere in KOMPA comes from here. Rule ids are
those of the SKY130 rule manual as the kit's Magic tech file (sky130A.tech) names them.
All lengths in um; the drawing grid is 5 nm.
"""

# --- GDS layers: name -> (layer, datatype) -------------------------------------------
LAYERS = {
    "nwell": (64, 20), "nwell.pin": (64, 16), "nwell.label": (64, 5),
    "pwell.pin": (122, 16), "pwell.label": (64, 59),   # substrate port (Magic SUBPIN/SUBTXT)
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20), "poly.pin": (66, 16), "poly.label": (66, 5),
    "licon1": (66, 44),
    "li1": (67, 20), "li1.pin": (67, 16), "li1.label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20), "met1.pin": (68, 16), "met1.label": (68, 5),
    "via": (68, 44),
    "met2": (69, 20), "met2.pin": (69, 16), "met2.label": (69, 5),
    "via2": (69, 44),
    "met3": (70, 20), "met3.pin": (70, 16), "met3.label": (70, 5),
    "via3": (70, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "hvtp": (78, 44), "npc": (95, 20),
    "areaid.sc": (81, 4), "prBoundary": (235, 4),
}

# --- Design rules (um), keyed by rule id ---------------------------------------------
RULES = {
    "difftap.1": 0.15,   # diff/tap width
    "difftap.3": 0.27,   # diff/tap spacing
    "difftap.8": 0.18,   # nwell enclosure of p-diff
    "difftap.9": 0.34,   # n-diff spacing to nwell
    "difftap.10": 0.18,  # nwell enclosure of n-tap
    "difftap.11": 0.13,  # p-tap spacing to nwell
    "nwell.1": 0.84,     # nwell width
    "poly.1a": 0.15,     # poly width
    "poly.2": 0.21,      # poly spacing
    "poly.4": 0.075,     # poly spacing to diff
    "poly.7": 0.25,      # diff extension beyond gate
    "poly.8": 0.13,      # poly end-cap beyond diff
    "licon.1": 0.17,     # licon size
    "licon.2": 0.17,     # licon spacing
    "licon.5a": 0.04,    # diff enclosure of licon
    "licon.5c": 0.06,    # diff enclosure of licon, one direction
    "licon.7": 0.12,     # tap enclosure of licon, one direction
    "licon.8": 0.05,     # poly enclosure of poly licon
    "licon.8a": 0.08,    # poly enclosure of poly licon, one direction
    "licon.9": 0.235,    # poly licon spacing to p-diff (licon.9 + psdm.5a)
    "licon.11": 0.05,    # diff licon to standard-cell gate (inside areaid.sc)
    "licon.14": 0.19,    # poly licon spacing to diff
    "licon.15": 0.10,    # npc enclosure of poly licon
    "npc.1": 0.27,       # npc width
    "npc.2": 0.27,       # npc spacing
    "npc.4": 0.09,       # npc spacing to gate
    "li.1": 0.17,        # li1 width
    "li.3": 0.17,        # li1 spacing
    "li.5": 0.08,        # li1 enclosure of licon, one direction
    "li.6": 0.0561,      # li1 minimum area (um2)
    "ct.1": 0.17,        # mcon size
    "ct.2": 0.19,        # mcon spacing
    "m1.1": 0.14,        # met1 width
    "m1.2": 0.14,        # met1 spacing
    "m1.4": 0.03,        # met1 enclosure of mcon
    "m1.5": 0.06,        # met1 enclosure of mcon, one direction
    "m1.6": 0.083,       # met1 minimum area (um2)
    "via.1a": 0.15,      # via size
    "via.2": 0.17,       # via spacing
    "via.4a": 0.055,     # met1 enclosure of via
    "via.5a": 0.085,     # met1 enclosure of via, one direction
    "m2.1": 0.14, "m2.2": 0.14,
    "m2.4": 0.055,       # met2 enclosure of via
    "m2.5": 0.085,       # met2 enclosure of via, one direction
    "m2.6": 0.0676,      # met2 minimum area
    "via2.1a": 0.20, "via2.2": 0.20,
    "via2.4": 0.04,      # met2 enclosure of via2
    "via2.4a": 0.085,    # met2 enclosure of via2, one direction
    "m3.1": 0.30, "m3.2": 0.30,
    "m3.4": 0.065,       # met3 enclosure of via2
    "m3.6": 0.24,        # met3 minimum area
    "hvtp.1": 0.38, "hvtp.2": 0.38,
    "nsd.1": 0.38, "nsd.2": 0.38, "nsd.5a": 0.125,   # n+ implant width, spacing, enclosure of diff
}

# --- Devices --------------------------------------------------------------------------
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
L_N = 0.18           # pull-down length (mission rule)
L_P = 0.15           # hvt pull-up length (poly.1a minimum)

# --- The 16-track template -------------------------------------------------------------
GRID = 0.005
CELL_HEIGHT = 5.44
SITE_WIDTH = 0.46
SITE_NAME = "kompa_core"
TRACK_PITCH = 0.34                  # 16 horizontal tracks, first at 0.17
N_TRACKS = 16
TOP_TRACK = N_TRACKS - 1            # the VPWR rail track
TRACK_OFFSET = 0.17
HALF_PITCH = SITE_WIDTH / 2         # layout columns every 0.23: odd = pin track, even = site edge
PIN_TRACK_OFFSET = 0.23             # li1 pin tracks at x = 0.23 + k * 0.46
RAIL_WIDTH = 0.65                   # met1 VGND/VPWR rails centred on y = 0 and y = H
NWELL_Y = 2.72                      # n-well edge at mid-height
NWELL_OVERHANG = 0.19               # n-well beyond the cell's left, right and top edges
LI_RAIL = (-0.085, 0.255)           # li1 under the VGND rail (mirrored for VPWR)

# Transistor rows
NDIFF_BOTTOM = 0.69                 # n-diff strips grow up from here
NDIFF_TOP_MAX = 1.98
PDIFF_TOP = 4.75                    # p-diff strips grow down from here
PDIFF_BOTTOM_MIN = NWELL_Y + RULES["difftap.8"]
MET1_ROWS = range(2, 14)            # tracks where in-cell met1 may run (clear of the rails)

# Corners for simulation: name -> (model section, temperature C, VDD).  CORNERS are the three
# the library commits (and CI regenerates); KIT_CORNERS are the 16 NLDM corners the kit ships for
# sky130_fd_sc_hd (the names of its libs.ref/sky130_fd_sc_hd/lib/*.lib files, ccsnoise left out),
# built on demand (`make lib CORNER=all`).
CORNERS = {
    "tt_025C_1v80": ("tt", 25.0, 1.80),
    "ss_100C_1v60": ("ss", 100.0, 1.60),
    "ff_n40C_1v95": ("ff", -40.0, 1.95),
}
KIT_CORNERS = {
    "ff_100C_1v65": ("ff", 100.0, 1.65), "ff_100C_1v95": ("ff", 100.0, 1.95),
    "ff_n40C_1v56": ("ff", -40.0, 1.56), "ff_n40C_1v65": ("ff", -40.0, 1.65),
    "ff_n40C_1v76": ("ff", -40.0, 1.76), "ff_n40C_1v95": ("ff", -40.0, 1.95),
    "ss_100C_1v40": ("ss", 100.0, 1.40), "ss_100C_1v60": ("ss", 100.0, 1.60),
    "ss_n40C_1v28": ("ss", -40.0, 1.28), "ss_n40C_1v35": ("ss", -40.0, 1.35),
    "ss_n40C_1v40": ("ss", -40.0, 1.40), "ss_n40C_1v44": ("ss", -40.0, 1.44),
    "ss_n40C_1v60": ("ss", -40.0, 1.60), "ss_n40C_1v76": ("ss", -40.0, 1.76),
    "tt_025C_1v80": ("tt", 25.0, 1.80), "tt_100C_1v80": ("tt", 100.0, 1.80),
}


def corner(name):
    """(model section, temperature C, VDD) of a corner of CORNERS or KIT_CORNERS."""
    return CORNERS.get(name) or KIT_CORNERS[name]


def snap(v):
    """Round to the 5 nm manufacturing grid."""
    return round(round(v / GRID) * GRID, 4)


def col_x(i):
    """x of layout column i (i odd: pin track, i even: site edge / contact column)."""
    return snap(i * HALF_PITCH)


def row_y(j):
    """y of horizontal track j (0 = VGND rail track, 15 = VPWR rail track)."""
    return snap(TRACK_OFFSET + j * TRACK_PITCH)


# Two rows per polarity (a description with an inner row 'ni' / 'pi'): the half holds an outer
# strip (at the rail side; licons from the track next to the rail) and an inner strip (at the
# well-edge side), with a track for poly contacts between them: licon.14 (n) / licon.9 (p) to
# both strips.  The gap track is chosen per cell from these, the first one where the widths fit
# (n: outer up to 0.89 / inner up to 0.575 at track 4, 0.55 / 0.915 at track 3; p: outer up to
# 0.845 / inner up to 0.69 at track 11, 0.505 / 1.03 at track 12).
N_GAP_ROWS = (4, 3)
P_GAP_ROWS = (11, 12)
N_OUTER_BOTTOM = snap(row_y(1) - RULES["licon.1"] / 2 - RULES["licon.5c"])       # outer n strips grow up from here
P_OUTER_TOP = snap(row_y(TOP_TRACK - 1) + RULES["licon.1"] / 2 + RULES["licon.5c"])   # outer p strips grow down from here
N_INNER_TOP = snap(NWELL_Y - RULES["difftap.9"])                                  # inner n strips grow down from here
P_INNER_BOTTOM = snap(PDIFF_BOTTOM_MIN)                                           # inner p strips grow up from here
# A half of one strip in a tall cell (CellSpec.tall_strips without an inner row in that half) fills
# the half: from the rail side, where the gate's end cap stays poly.2 / 2 from the cell edge (the row
# below or above is mirrored onto the shared rail: its end caps face ours), up to the well-edge limit.
# Its contacts start on the track next to the rail (tracks 1 / 14: licon.5c), as in two-row cells.
TALL_N_BOTTOM = snap(RULES["poly.2"] / 2 + RULES["poly.8"])                       # 0.235
TALL_P_TOP = snap(CELL_HEIGHT - TALL_N_BOTTOM)                                     # 5.205
# Two rows in a half of a tall cell: the outer strips from the same rail-side limits, the inner n strip
# from below the band between the halves, which then holds a poly contact on TALL_MID_ROW (licon.14 to the
# n strip, licon.9 to the p strip at P_INNER_BOTTOM): a gate line through ni and pi has its contact there,
# so the outer rows of its column can carry another net (two stages stacked in one column).
TALL_MID_ROW = 7
TALL_N_INNER_TOP = snap(row_y(TALL_MID_ROW) - RULES["licon.1"] / 2 - RULES["licon.14"])   # 2.275


def gap_limits(pol, gap_row):
    """(outer strip limit, inner strip limit) of a two-row half whose poly contacts sit on
    track gap_row: n: outer top max, inner bottom min; p: outer bottom min, inner top max."""
    keep = RULES["licon.1"] / 2 + (RULES["licon.14"] if pol == "n" else RULES["licon.9"])
    y = row_y(gap_row)
    if pol == "n":
        return snap(y - keep), snap(y + keep)
    return snap(y + keep), snap(y - keep)


# --- Macro: tiler and channel router ---------------------------------------------------
TAP_PITCH_SITES = 12                # a tap on every 12th site (and at each row end)
STRAP_WIDTH = 0.32                  # met2 power straps on the tap-grid columns
M2_PITCH = SITE_WIDTH               # vertical met2 wires on the pin tracks x = 0.23 + k * 0.46
M2_WIDTH = 0.14                     # m2.1
M3_PITCH = 0.68                     # horizontal met3 channel tracks (hd met3 pitch)
M3_WIDTH = 0.30                     # m3.1
M3_MIN_GAP_COLS = 2                 # different nets on one track: ends >= 2 columns apart (m3.2 with via2 pads)
CHANNEL_LAYERS = ("met3", "met1")   # a channel track holds a met3 and a met1 segment layer (kompa/pnr/router.py)
MACRO_PIN_DEPTH = 0.50              # length of a boundary met2 pin shape
