"""3-2 compressor"""

from ahv import tech
from ahv.layout import grids
from ahv.layout.cell import POLY_CONTACT_BOTTOM, CellLayout
from ahv.layout.templates import (CONTACTED_REGION, DIFF_SPACE, END_REGION, LICON, POLY_ENCLOSE_LICON,
                                  POLY_ENDCAP, POLY_LICON_TO_NDIFF, POLY_LICON_TO_PDIFF, POLY_SPACE,
                                  LayoutError, contact, mos_strip, nm)

SITES = 19
LENGTH = nm(tech.MIN_LENGTH)
NWIDTH = nm(tech.NDIFF_MAX_WIDTH)

# The second X2 inverter is drawn long to slow the CARRY multiplexer's agree
# input, so that the select moves first. At 0.5 um the extracted cell's CARRY
# crossed half VDD on 000 to 010 at tt_025C_1v80.
SLOW_LENGTH = 700

# Gate columns, left to right: what the column holds, NMOS gate net, PMOS gate net
COLUMNS = (
    ("xor_x2", "x2b", "X2"),
    ("xor_x1", "X1", "X1"),
    ("x2_inverter", "X2", "X2"),
    ("x2d_inverter", "x2b", "x2b"),
    ("carry_x2d", "xnor12", "xor12"),
    ("carry_x3", "xor12", "xnor12"),
    ("sum_x3", "xnor12", "xor12"),
    ("sum_x3b", "xor12", "xnor12"),
    ("x3_inverter", "X3", "X3"),
    ("xnor_inverter", "xor12", "xor12"),
)

# Diffusion nets beside the gates, the same in both rows. The NMOS row is one
# strip. The PMOS row breaks after the XOR, whose X2 source ends the first
# strip, while the X2 inverter's x2b drain starts the second.
REGIONS = ("X1", "xor12", "x2b", "supply", "x2d", "CARRY", "X3", "SUM", "x3b", "supply", "xnor12")
BREAK_AFTER = "xor_x1"

# Gate pitches, the wider one across the PMOS break
STEP = nm(tech.GATE_PITCH_CONTACTED)
BREAK = STEP - CONTACTED_REGION + 2 * END_REGION + DIFF_SPACE

# The first gate sits 15 nm further from the cell's side than it must, which
# puts the X3 strap on li1 track 11.
FIRST = 680

# Split columns: the NMOS gate is contacted below its row and the PMOS gate in
# the gap above the poly cut, which leaves the PMOS strips 1.375 um of width.
NDIFF_TOP = nm(tech.NDIFF_BOTTOM) + NWIDTH
BELOW_LICON = nm(tech.NDIFF_BOTTOM) - POLY_LICON_TO_NDIFF - LICON
CUT_LICON = NDIFF_TOP + POLY_ENDCAP + POLY_SPACE + POLY_ENCLOSE_LICON
PWIDTH = nm(tech.PDIFF_TOP) - CUT_LICON - LICON - POLY_LICON_TO_PDIFF

# Gate routes on met1: track, the gate pads it takes (below or above the
# poly cut) and their net, which also joins its strap. A column whose two
# gates share a net has one pad, taken by the first route of that net.
ROUTES = (
    (1, "lower", "xnor12"),
    (2, "lower", "xor12"),
    (3, "lower", "x2b"),
    (4, "lower", "X1"),
    (4, "lower", "X3"),
    (5, "upper", "X2"),
    (5, "upper", "xnor12"),
    (6, "upper", "xor12"),
)

# Pins cover the three upper met1 tracks, which the cell leaves free
PIN_TRACKS = (7, 9)
PIN_LI1_TRACKS = {"X1": 0, "X2": 3, "CARRY": 9, "X3": 11, "SUM": 13}
PORTS = tuple(PIN_LI1_TRACKS)

# Inner nets named for the benches
LABELLED = ("xor12", "xnor12", "x2d")

# Every net of a stage, each of which a net map must name
NETS = ("X1", "X2", "X3", "SUM", "CARRY", "xor12", "xnor12", "x2b", "x2d", "x3b")


def length_of(name):
    """Return the gate length (nm) of a column."""
    return SLOW_LENGTH if name == "x2d_inverter" else LENGTH


def gate_columns(columns=COLUMNS):
    """Return the centre x (nm) of every gate column, by what it holds."""
    found = {}
    x = FIRST
    previous = None
    for name, _, _ in columns:
        if previous is not None:
            x += BREAK if previous == BREAK_AFTER else STEP
            x += (length_of(previous) - LENGTH) // 2 + (length_of(name) - LENGTH) // 2
        found[name] = x
        previous = name
    return found


def draw_stage(cell, offset, nets, ports=PORTS, columns=COLUMNS):
    """Draw one 3-2 stage into a cell, moved right by offset (nm, whole li1 pitches).

    nets maps the stage's own net names to the cell's, ports names the stage nets that
    get a pin, and columns may give the gate nets of each column anew. Return the stage's
    li1 wires (x, (y0, y1)) by the stage's own net names.
    """
    if offset % nm(tech.LI1_PITCH):
        raise LayoutError(f"{cell.name}: a stage offset of {offset} nm is off the li1 track pitch")
    if sorted(nets) != sorted(NETS):
        raise LayoutError(f"{cell.name}: the net map names {' '.join(sorted(nets))}, not every stage net")
    gate = {name: x + offset for name, x in gate_columns(columns).items()}
    xs = list(gate.values())
    lengths = [length_of(name) for name in gate]
    split = list(gate).index(BREAK_AFTER) + 1

    # Place the NMOS row, one diffusion; x2b is contacted in line with its PMOS drain
    nmos = cell.place(mos_strip.generate(params={
        "device": tech.NFET, "width": NWIDTH, "length": LENGTH, "gates": xs, "lengths": lengths,
        "contacts": [True] * len(REGIONS), "contact_x": {split: gate["x2_inverter"] - STEP // 2}}))

    # Place the PMOS row, broken after the XOR
    xor = cell.place(mos_strip.generate(params={
        "device": tech.PFET, "width": PWIDTH, "length": LENGTH, "gates": xs[:split], "lengths": lengths[:split],
        "contacts": [True] * (split + 1)}))
    pmos = cell.place(mos_strip.generate(params={
        "device": tech.PFET, "width": PWIDTH, "length": LENGTH, "gates": xs[split:], "lengths": lengths[split:],
        "contacts": [True] * (len(REGIONS) - split)}))

    # Join each region across the gap, or tie it to its rail
    lower = [contact(nmos, index) for index in range(len(REGIONS))]
    upper = [contact(xor, index) for index in range(split)]
    upper += [contact(pmos, index) for index in range(len(REGIONS) - split)]
    wire = {}
    for net, (x, (low, top)), (_, (bottom, high)) in zip(REGIONS, lower, upper, strict=True):
        if net == "supply":
            cell.li1(x, 0, top)
            cell.li1(x, bottom, cell.height)
        else:
            cell.li1(x, low, high)
            wire[net] = (x, (low, high))
    wire["X2"] = contact(xor, split)

    # Draw the gate poly and contacts; split columns are cut in the gap
    pads = {"lower": {}, "upper": {}}
    for index, (name, n_net, p_net) in enumerate(columns):
        x = xs[index]
        half = lengths[index] // 2
        n_top = int(nmos.pins[f"G{index}"].xy[1][1])
        n_bottom = int(nmos.pins[f"G{index}"].xy[0][1])
        p_strip, p_index = (xor, index) if index < split else (pmos, index - split)
        p_bottom = int(p_strip.pins[f"G{p_index}"].xy[0][1])
        if n_net == p_net:
            cell.rect("poly", x - half, n_top, x + half, p_bottom)
            pads["lower"][name] = pads["upper"][name] = (x, cell.gate_contact(x, POLY_CONTACT_BOTTOM))
        else:
            cell.rect("poly", x - half, BELOW_LICON - POLY_ENCLOSE_LICON, x + half, n_bottom)
            cell.rect("poly", x - half, CUT_LICON - POLY_ENCLOSE_LICON, x + half, p_bottom)
            pads["lower"][name] = (x, cell.gate_contact(x, BELOW_LICON, npc=True))
            pads["upper"][name] = (x, cell.gate_contact(x, CUT_LICON, npc=True))

    # Route each gate net from its strap to the pads it drives
    taken = set()
    for track, side, net in ROUTES:
        driven = []
        for name, n_net, p_net in columns:
            pad = pads[side][name]
            if (n_net if side == "lower" else p_net) == net and pad not in taken:
                driven.append(pad)
                taken.add(pad)
        cell.route(track, [wire[net], *driven])

    # Place the ports on li1 tracks
    pin_low = grids.met1_track_y(PIN_TRACKS[0]) - LICON // 2
    pin_high = grids.met1_track_y(PIN_TRACKS[1]) + LICON // 2
    for net in ports:
        x, (y0, y1) = wire[net]
        track = PIN_LI1_TRACKS[net] + offset // nm(tech.LI1_PITCH)
        pin_x = grids.li1_track_x(track)
        if y0 > pin_low or y1 < pin_high:
            cell.li1(x, min(y0, pin_low), max(y1, pin_high))
        if x != pin_x:
            cell.rect("li1", min(x, pin_x) - LICON // 2, pin_low, max(x, pin_x) + LICON // 2, pin_high)
        cell.signal_pin(nets[net], track, pin_low, pin_high)

    # Name the inner nets for the benches
    for net in LABELLED:
        x, _ = wire[net]
        cell.label(nets[net], "li1", x, (NDIFF_TOP + CUT_LICON) // 2)
    return wire


def build():
    """Draw ahv_cmp32_1: an XOR-XNOR module, two inverters of X2 and two transmission-gate multiplexers."""
    cell = CellLayout("ahv_cmp32_1", SITES)
    cell.frame()
    cell.implants()
    cell.npc()
    draw_stage(cell, 0, {net: net for net in NETS})
    return cell
