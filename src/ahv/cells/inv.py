"""Inverter"""

from ahv import tech
from ahv.layout import grids
from ahv.layout.cell import MCON, POLY_CONTACT_BOTTOM, CellLayout
from ahv.layout.templates import LICON, mos_strip, nm

GATE_X = 720
LENGTH = nm(tech.MIN_LENGTH)
STEP = nm(tech.GATE_PITCH_CONTACTED)

# Input pin over the two met1 tracks of the gap
INPUT_PIN = (grids.met1_track_y(4) - MCON // 2, grids.met1_track_y(5) + MCON // 2)


def build(name="ahv_inv_1", nwidth=0.75, pwidth=1.5):
    """Draw a one-gate inverter, 3 sites wide."""
    cell = CellLayout(name, 3)
    cell.frame()
    cell.implants()
    cell.npc()

    # Place the devices
    nmos = cell.place(mos_strip.generate(params={
        "device": tech.NFET, "width": nm(nwidth), "length": LENGTH,
        "gates": [GATE_X], "contacts": [True, True]}))
    pmos = cell.place(mos_strip.generate(params={
        "device": tech.PFET, "width": nm(pwidth), "length": LENGTH,
        "gates": [GATE_X], "contacts": [True, True]}))
    cell.rect("poly", GATE_X - LENGTH // 2, int(nmos.pins["G0"].xy[1][1]),
              GATE_X + LENGTH // 2, int(pmos.pins["G0"].xy[0][1]))
    cell.poly_contact(GATE_X)

    # Tie the sources to the rails
    source = nmos.pins["S0"].xy
    cell.rect("li1", int(source[0][0]), 0, int(source[1][0]), int(source[1][1]))
    source = pmos.pins["S0"].xy
    cell.rect("li1", int(source[0][0]), int(source[0][1]), int(source[1][0]), cell.height)

    # Join the drains on the Y track
    low = nmos.pins["S1"].xy
    high = pmos.pins["S1"].xy
    cell.rect("li1", int(low[0][0]), int(low[0][1]), int(high[1][0]), int(high[1][1]))
    cell.signal_pin("Y", 2, int(low[0][1]), int(high[1][1]))

    # Put the input on the gate track
    cell.signal_pin("A", 1, *INPUT_PIN)
    return cell


def build_x4(name="ahv_inv_4", nwidth=0.75, pwidth=1.5):
    """Draw a four-finger inverter, 8 sites wide."""
    cell = CellLayout(name, 8)
    cell.frame()
    cell.implants()
    cell.npc()
    gates = [GATE_X + index * STEP for index in range(4)]

    # Place the devices, sources at the ends and in the middle
    strips = []
    for device, width in ((tech.NFET, nwidth), (tech.PFET, pwidth)):
        strips.append(cell.place(mos_strip.generate(params={
            "device": device, "width": nm(width), "length": LENGTH,
            "gates": gates, "contacts": [True] * 5})))
    nmos, pmos = strips
    pads = []
    for gate in gates:
        cell.rect("poly", gate - LENGTH // 2, int(nmos.pins["G0"].xy[1][1]),
                  gate + LENGTH // 2, int(pmos.pins["G0"].xy[0][1]))
        pads.append((gate, cell.gate_contact(gate, POLY_CONTACT_BOTTOM, track=4)))
    cell.route(4, pads)

    # Tie the sources to the rails
    for index in (0, 2, 4):
        (x0, _), (x1, y1) = nmos.pins[f"S{index}"].xy
        cell.rect("li1", int(x0), 0, int(x1), int(y1))
        (x0, y0), (x1, _) = pmos.pins[f"S{index}"].xy
        cell.rect("li1", int(x0), int(y0), int(x1), cell.height)

    # Join the drains across the rows and along track 3
    drains = []
    for index in (1, 3):
        low = nmos.pins[f"S{index}"].xy
        high = pmos.pins[f"S{index}"].xy
        cell.rect("li1", int(low[0][0]), int(low[0][1]), int(high[1][0]), int(high[1][1]))
        drains.append((int(low[0][0]) + LICON // 2, (int(low[0][1]), int(high[1][1]))))
    cell.route(3, drains)

    # Place the ports on li1 tracks
    low = nmos.pins["S1"].xy
    cell.rect("li1", int(low[0][0]), int(low[0][1]), grids.li1_track_x(2) + LICON // 2, 1400)
    cell.signal_pin("Y", 2, int(low[0][1]), 1400)
    cell.signal_pin("A", 1, *INPUT_PIN)
    return cell
