"""Inverter"""

from ahv import tech
from ahv.layout.cell import CellLayout
from ahv.layout.templates import mos_strip, nm

GATE_X = 720
LENGTH = 500


def build(name="ahv_inv_1", nwidth=0.75, pwidth=1.5):
    """Draw a one-gate inverter, 3 sites wide."""
    cell = CellLayout(name, 3)
    cell.frame()
    cell.implants()
    cell.npc()

    # Devices
    nmos = cell.place(mos_strip.generate(params={
        "device": tech.NFET, "width": nm(nwidth), "length": LENGTH,
        "gates": [GATE_X], "contacts": [True, True]}))
    pmos = cell.place(mos_strip.generate(params={
        "device": tech.PFET, "width": nm(pwidth), "length": LENGTH,
        "gates": [GATE_X], "contacts": [True, True]}))
    cell.rect("poly", GATE_X - LENGTH // 2, int(nmos.pins["G0"].xy[1][1]),
              GATE_X + LENGTH // 2, int(pmos.pins["G0"].xy[0][1]))
    cell.poly_contact(GATE_X)

    # Sources to the rails
    source = nmos.pins["S0"].xy
    cell.rect("li1", int(source[0][0]), 0, int(source[1][0]), int(source[1][1]))
    source = pmos.pins["S0"].xy
    cell.rect("li1", int(source[0][0]), int(source[0][1]), int(source[1][0]), cell.height)

    # Drains joined on the Y track
    low = nmos.pins["S1"].xy
    high = pmos.pins["S1"].xy
    cell.rect("li1", int(low[0][0]), int(low[0][1]), int(high[1][0]), int(high[1][1]))
    cell.signal_pin("Y", 2, int(low[0][1]), int(high[1][1]))

    # Input on the gate track
    cell.signal_pin("A", 1, 1580, 2120)
    return cell
