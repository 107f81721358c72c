"""Buffers"""

from ahv import tech
from ahv.layout import grids
from ahv.layout.cell import MCON, POLY_CONTACT_BOTTOM, CellLayout
from ahv.layout.templates import LICON, contact, mos_strip, nm

# Each stage is a run of contacted gates, and the two stages share a supply
# region, so a buffer of n output fingers is one strip of n + 1 gates at the
# contacted pitch of 780 nm. Its diffusion spans n x 780 + 500 + 2 x 265 nm,
# and 150 nm to each side makes 2110 nm for ahv_buf_1 (5 sites, 4 hold
# 1920 nm) and 4450 nm for ahv_buf_4 (10 sites, 9 hold 4320 nm). A first
# stage of two fingers would add a gate and one site.
GATE_X = 720
LENGTH = nm(tech.MIN_LENGTH)
STEP = nm(tech.GATE_PITCH_CONTACTED)
NWIDTH = nm(tech.NDIFF_MAX_WIDTH)
PWIDTH = nm(tech.PDIFF_MAX_WIDTH)

# Met1 tracks: ab to the output gates, and the output drains joined
INNER_TRACK = 4
OUTPUT_TRACK = 3

# A covers the two met1 tracks above the inner route, X the three upper ones
A_TRACKS = (5, 6)
X_TRACKS = (7, 9)
A_LI1_TRACK = 1
X_LI1_TRACK = 4


def regions(fingers):
    """Return the diffusion nets of the strip, left to right."""
    return (["ab"] + ["supply", "X"] * fingers)[:fingers + 2]


def build_buffer(name, sites, fingers):
    """Draw a buffer of one input gate and an output stage of `fingers` gates."""
    cell = CellLayout(name, sites)
    cell.frame()
    cell.implants()
    cell.npc()
    gates = [GATE_X + index * STEP for index in range(fingers + 1)]
    nets = regions(fingers)

    # Place both rows in one strip each
    strips = []
    for device, width in ((tech.NFET, NWIDTH), (tech.PFET, PWIDTH)):
        strips.append(cell.place(mos_strip.generate(params={
            "device": device, "width": width, "length": LENGTH,
            "gates": gates, "contacts": [True] * len(nets)})))
    nmos, pmos = strips

    # Tie the supplies to the rails and join the drains across the gap
    straps = {}
    for index, net in enumerate(nets):
        x, (low, top) = contact(nmos, index)
        _, (bottom, high) = contact(pmos, index)
        if net == "supply":
            cell.li1(x, 0, top)
            cell.li1(x, bottom, cell.height)
        else:
            cell.li1(x, low, high)
            straps.setdefault(net, []).append((x, (low, high)))

    # Draw the gate columns and contact them in the gap
    pads = []
    for index, x in enumerate(gates):
        cell.rect("poly", x - LENGTH // 2, int(nmos.pins[f"G{index}"].xy[1][1]),
                  x + LENGTH // 2, int(pmos.pins[f"G{index}"].xy[0][1]))
        track = None if index == 0 else INNER_TRACK
        pads.append((x, cell.gate_contact(x, POLY_CONTACT_BOTTOM, track=track)))

    # Route ab to the output gates, and join the output drains
    cell.route(INNER_TRACK, straps["ab"] + pads[1:])
    if len(straps["X"]) > 1:
        cell.route(OUTPUT_TRACK, straps["X"])

    # Run A up its gate column, clear of the inner route
    _, (low, _) = pads[0]
    cell.signal_pin("A", A_LI1_TRACK, low, grids.met1_track_y(A_TRACKS[1]) + MCON // 2)

    # Bring X out to its track beside the first output drain
    x, _ = straps["X"][0]
    pin_low = grids.met1_track_y(X_TRACKS[0]) - MCON // 2
    pin_high = grids.met1_track_y(X_TRACKS[1]) + MCON // 2
    pin_x = grids.li1_track_x(X_LI1_TRACK)
    cell.rect("li1", x - LICON // 2, pin_low, pin_x + LICON // 2, pin_high)
    cell.signal_pin("X", X_LI1_TRACK, pin_low, pin_high)
    return cell


def build():
    """Draw ahv_buf_1: two inverters of ahv_inv_1's devices, 5 sites wide."""
    return build_buffer("ahv_buf_1", 5, 1)


def build_x4():
    """Draw ahv_buf_4: an ahv_inv_1 stage driving four fingers, 10 sites wide."""
    return build_buffer("ahv_buf_4", 10, 4)
