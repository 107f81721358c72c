"""Well and substrate tap"""

from ahv import tech
from ahv.layout.cell import CellLayout
from ahv.layout.templates import nm, tap

# The substrate tap sits 0.18 um above the bottom edge, because hvi must
# enclose it by 0.18 um where the row is the last one and no hvi lies
# below (diff/tap.22). The well tap's n-implant stays an island that
# cannot notch against the p-implant of the row above.
TAP_LEFT = 300
TAP_RIGHT = 660
PTAP = (180, 590)
NTAP = (3070, 3480)
IMPLANT_PAST_TAP = 125


def build():
    """Draw ahv_tap_1: a substrate tap on VGND and a well tap on VPWR."""
    cell = CellLayout(tech.TAP_CELL, tech.TAP_SITES)
    cell.frame(hvntm=False)
    width, height = cell.width, cell.height

    # Draw the implants around the taps
    strip = nm(tech.PSDM_GROUND_STRIP)
    psdm_top = PTAP[1] + IMPLANT_PAST_TAP
    cell.rect("psdm", 0, -strip, width, psdm_top)
    cell.rect("nsdm", 0, psdm_top, width, nm(tech.NSDM_TOP))
    cell.rect("psdm", 0, nm(tech.PSDM_BOTTOM), width, NTAP[0] - IMPLANT_PAST_TAP)
    cell.rect("nsdm", 0, NTAP[0] - IMPLANT_PAST_TAP, width, NTAP[1] + IMPLANT_PAST_TAP)
    cell.rect("psdm", 0, NTAP[1] + IMPLANT_PAST_TAP, width, height)

    # Join the substrate tap down to the VGND rail
    ptap = cell.place(tap.generate(params={"kind": "ptap", "box": (TAP_LEFT, PTAP[0], TAP_RIGHT, PTAP[1])}))
    x0, y0 = ptap.pins["T"].xy[0]
    x1, _ = ptap.pins["T"].xy[1]
    cell.rect("li1", int(x0), 0, int(x1), int(y0))

    # Join the well tap up to the VPWR rail
    ntap = cell.place(tap.generate(params={"kind": "ntap", "box": (TAP_LEFT, NTAP[0], TAP_RIGHT, NTAP[1])}))
    x0, _ = ntap.pins["T"].xy[0]
    x1, y1 = ntap.pins["T"].xy[1]
    cell.rect("li1", int(x0), int(y1), int(x1), height)
    return cell
