"""Tie cell"""

from ahv import tech
from ahv.layout.cell import CellLayout
from ahv.layout.templates import (LI_ENCLOSE_LICON, LICON, POLY_ENCLOSE_LICON, POLY_LICON_TO_NDIFF,
                                  POLY_LICON_TO_PDIFF, LayoutError, contact, mos_strip, nm)

# One gate column: 265 + 500 + 265 nm of diffusion and 150 nm to each side
# take 1330 nm, so 3 sites. Two sites hold 960 nm.
SITES = 3
GATE_X = 720
LENGTH = nm(tech.MIN_LENGTH)
NWIDTH = nm(tech.NDIFF_MAX_WIDTH)
PWIDTH = 1200
LI1_SPACE = 170

# The NMOS gate (HI) is contacted below its row, the PMOS gate (LO) in the gap above the cut
BELOW_LICON = nm(tech.NDIFF_BOTTOM) - POLY_LICON_TO_NDIFF - LICON


def build():
    """Draw ahv_conb_1: a PMOS from VPWR to HI and an NMOS from VGND to LO, each gated by the other output."""
    cell = CellLayout("ahv_conb_1", SITES)
    cell.frame()
    cell.implants()
    half = LENGTH // 2

    # Place the NMOS, LO on the left and VGND on the right
    nmos = cell.place(mos_strip.generate(params={
        "device": tech.NFET, "width": NWIDTH, "length": LENGTH, "gates": [GATE_X], "contacts": [True, True]}))
    lo_x, (lo_low, _) = contact(nmos, 0)
    ground_x, (_, ground_top) = contact(nmos, 1)
    cell.li1(ground_x, 0, ground_top)

    # Stack HI's band over the ground strap and LO's pad over the band; HI crosses LO's path there
    band_low = ground_top + LI1_SPACE
    band_high = band_low + LICON
    lo_licon = band_high + LI1_SPACE + LI_ENCLOSE_LICON
    pmos_bottom = nm(tech.PDIFF_TOP) - PWIDTH
    if pmos_bottom < lo_licon + LICON + POLY_LICON_TO_PDIFF:
        raise LayoutError(f"ahv_conb_1: a PMOS of {PWIDTH} nm comes nearer than "
                          f"{POLY_LICON_TO_PDIFF} nm to the LO gate contact")

    # Place the PMOS, VPWR on the left and HI on the right
    pmos = cell.place(mos_strip.generate(params={
        "device": tech.PFET, "width": PWIDTH, "length": LENGTH, "gates": [GATE_X], "contacts": [True, True]}))
    power_x, (power_bottom, _) = contact(pmos, 0)
    hi_x, (_, hi_top) = contact(pmos, 1)
    cell.li1(power_x, power_bottom, cell.height)

    # Cut the gate column in the gap and contact each half
    cell.rect("poly", GATE_X - half, BELOW_LICON - POLY_ENCLOSE_LICON,
              GATE_X + half, int(nmos.pins["G0"].xy[0][1]))
    cell.rect("poly", GATE_X - half, lo_licon - POLY_ENCLOSE_LICON,
              GATE_X + half, int(pmos.pins["G0"].xy[0][1]))
    hi_low, _ = cell.gate_contact(GATE_X, BELOW_LICON, npc=True)
    lo_pad_low, lo_pad_high = cell.gate_contact(GATE_X, lo_licon, npc=True)

    # Run HI up over the NMOS gate, along the band and up to the PMOS drain
    cell.li1(GATE_X, hi_low, band_high)
    cell.rect("li1", GATE_X - LICON // 2, band_low, hi_x + LICON // 2, band_high)
    cell.li1(hi_x, band_low, hi_top)

    # Run LO from the NMOS drain up and across to the PMOS gate
    cell.li1(lo_x, lo_low, lo_pad_high)
    cell.rect("li1", lo_x - LICON // 2, lo_pad_low, GATE_X + LICON // 2, lo_pad_high)

    # Place the ports on li1 tracks
    cell.signal_pin("HI", 1, hi_low, band_high)
    cell.signal_pin("LO", 0, lo_low, lo_pad_high)
    return cell
