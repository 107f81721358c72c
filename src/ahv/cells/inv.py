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


def build_x4(name="ahv_inv_4", nwidth=0.75, pwidth=1.5):
    """Draw a four-finger inverter, 8 sites wide."""
    cell = CellLayout(name, 8)
    cell.frame()
    cell.implants()
    cell.npc()
    gates = [GATE_X + index * 780 for index in range(4)]

    # Devices, sources at the ends and in the middle
    strips = []
    for device, width in ((tech.NFET, nwidth), (tech.PFET, pwidth)):
        strips.append(cell.place(mos_strip.generate(params={
            "device": device, "width": nm(width), "length": LENGTH,
            "gates": gates, "contacts": [True] * 5})))
    nmos, pmos = strips
    for gate in gates:
        cell.rect("poly", gate - LENGTH // 2, int(nmos.pins["G0"].xy[1][1]),
                  gate + LENGTH // 2, int(pmos.pins["G0"].xy[0][1]))
        cell.poly_contact(gate)
        cell.rect("li1", gate - 85, 1580, gate + 85, 2000)
        cell.mcon(gate, 1665)
    cell.met1(gates[0], gates[-1], 1665)

    # Sources to the rails
    for index in (0, 2, 4):
        (x0, _), (x1, y1) = nmos.pins[f"S{index}"].xy
        cell.rect("li1", int(x0), 0, int(x1), int(y1))
        (x0, y0), (x1, _) = pmos.pins[f"S{index}"].xy
        cell.rect("li1", int(x0), int(y0), int(x1), cell.height)

    # Drains joined across the rows and along track C
    for index in (1, 3):
        low = nmos.pins[f"S{index}"].xy
        high = pmos.pins[f"S{index}"].xy
        cell.rect("li1", int(low[0][0]), int(low[0][1]), int(high[1][0]), int(high[1][1]))
        cell.mcon(int(low[0][0]) + 85, 1295)
    cell.met1(int(nmos.pins["S1"].xy[0][0]) + 85, int(nmos.pins["S3"].xy[0][0]) + 85, 1295)

    # Ports on li1 tracks
    low = nmos.pins["S1"].xy
    cell.rect("li1", int(low[0][0]), int(low[0][1]), 1285, 1400)
    cell.signal_pin("Y", 2, int(low[0][1]), 1400)
    cell.signal_pin("A", 1, 1580, 2120)
    return cell
