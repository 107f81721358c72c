"""Row and site numbers"""

# Lengths are in micrometres; every edge lies on the 5 nm manufacturing grid.
GRID = 0.005

# Site and row
SITE_NAME = "ahv_site"
SITE_WIDTH = 0.48
ROW_HEIGHT = 4.07

# Routing tracks
MET1_PITCH = 0.37
MET1_OFFSET = 0.185
MET1_TRACKS = 11
LI1_PITCH = 0.48
LI1_OFFSET = 0.24
MET2_PITCH = 0.48
MET2_OFFSET = 0.24
MET3_PITCH = 0.74
MET3_OFFSET = 0.37
MET4_PITCH = 0.96
MET4_OFFSET = 0.48

# Supply rails, centred on the row edges
RAIL_WIDTH = 0.48
RAIL_LI1_WIDTH = 0.17
MCON_SIZE = 0.17

# Wells and implants, measured from the ground edge
HVI_PAST_SIDE = 0.18
NWELL_BOTTOM = 1.88
NWELL_PAST_SIDE = 0.18
PSDM_BOTTOM = 1.88
PSDM_GROUND_STRIP = 0.19
NSDM_BOTTOM = 0.19
NSDM_TOP = 1.88
HVNTM_BOTTOM = 0.605
HVNTM_TOP = 1.725
HVNTM_PAST_SIDE = 0.11

# Device rows
NDIFF_BOTTOM = 0.79
NDIFF_MAX_WIDTH = 0.75
PDIFF_TOP = 3.71
PDIFF_MAX_WIDTH = 1.5
DIFF_TO_SIDE = 0.15

# Devices
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
MIN_LENGTH = 0.5
MIN_WIDTH = 0.42
GATE_PITCH_CONTACTED = 0.78
GATE_PITCH_STACKED = 0.71

# Taps and power straps
TAP_CELL = "ahv_tap_1"
TAP_SITES = 2
TAPCELL_DISTANCE = 14
LATCHUP_DISTANCE = 15.0
STRAP_LAYER = "met4"
STRAP_WIDTH = 1.6
STRAP_PITCH = 27.84
STRAP_OFFSET = 2.0


def met1_tracks():
    """Return the y of every horizontal met1 track in a row."""
    return [round(MET1_OFFSET + index * MET1_PITCH, 3) for index in range(MET1_TRACKS)]


def signal_tracks():
    """Return the met1 tracks that lie clear of both rails."""
    half = RAIL_WIDTH / 2
    return [y for y in met1_tracks() if half < y < ROW_HEIGHT - half]


def li1_tracks(sites):
    """Return the x of every vertical li1 track in a cell of this many sites."""
    return [round(LI1_OFFSET + index * LI1_PITCH, 3) for index in range(sites)]


def on_grid(value):
    """Tell whether a length lies on the manufacturing grid."""
    return abs(value / GRID - round(value / GRID)) < 1e-6


# Block floorplan
# The core is 56 sites (26.88 um) wide, narrower than 28 um as in design review case DR6, and takes as many rows
# as keep the generated cells at or below this share of the core. The slice routed clean at 62% of 56 x 6 sites.
BLOCK_SITES = 56
BLOCK_UTILISATION = 0.65
