"""Well and substrate tap"""

from ahv import tech
from ahv.layout.cell import CellLayout
from ahv.layout.templates import tap

# Tap diffusion, clear of the neighbours' diffusion and inside the well by 0.33 um
TAP_LEFT = 300
TAP_RIGHT = 660
PTAP_TOP = 410
NTAP_BOTTOM = 3330
NTAP_TOP = 3740
PSDM_TOP = 600
NSDM_BOTTOM = 3205


def build():
    """Draw ahv_tap_1: a substrate tap on VGND and a well tap on VPWR."""
    cell = CellLayout(tech.TAP_CELL, tech.TAP_SITES)
    cell.frame()
    cell.implants(psdm_low=PSDM_TOP, nsdm_high=NSDM_BOTTOM)

    # Substrate tap touching the ground edge
    ptap = cell.place(tap.generate(params={"kind": "ptap", "box": (TAP_LEFT, 0, TAP_RIGHT, PTAP_TOP)}))
    x0, y0 = ptap.pins["T"].xy[0]
    x1, _ = ptap.pins["T"].xy[1]
    cell.rect("li1", int(x0), 0, int(x1), int(y0))

    # Well tap joined up to the VPWR rail
    ntap = cell.place(tap.generate(params={"kind": "ntap", "box": (TAP_LEFT, NTAP_BOTTOM, TAP_RIGHT, NTAP_TOP)}))
    x0, _ = ntap.pins["T"].xy[0]
    x1, y1 = ntap.pins["T"].xy[1]
    cell.rect("li1", int(x0), int(y1), int(x1), cell.height)
    return cell
