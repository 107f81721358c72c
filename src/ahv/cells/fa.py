"""Mirror full adder"""

from ahv import tech
from ahv.layout import grids
from ahv.layout.cell import POLY_CONTACT_BOTTOM, CellLayout
from ahv.layout.templates import (CONTACTED_REGION, DIFF_SPACE, END_REGION, LI_ENCLOSE_LICON, LICON, contact,
                                  mos_strip, nm)

SITES = 25
LENGTH = nm(tech.MIN_LENGTH)
NWIDTH = nm(tech.NDIFF_MAX_WIDTH)
PWIDTH = nm(tech.PDIFF_MAX_WIDTH)

# Gate columns, left to right: what the column holds and its gate net, the
# same in both rows. The first strip holds the COUT inverter and the carry
# stage, the second the sum stage and the SUM inverter.
COLUMNS = (
    ("cout_inverter", "coutb"),
    ("carry_a", "A"),
    ("carry_b", "B"),
    ("carry_a_stack", "A"),
    ("carry_b_stack", "B"),
    ("carry_ci", "CI"),
    ("sum_a", "A"),
    ("sum_b", "B"),
    ("sum_ci", "CI"),
    ("sum_coutb", "coutb"),
    ("sum_ci_stack", "CI"),
    ("sum_b_stack", "B"),
    ("sum_a_stack", "A"),
    ("sum_inverter", "sumb"),
)

# Diffusion nets beside the gates of each strip, NMOS row then PMOS row; None
# is a node between two stacked gates, which takes no contact. Both inverter
# drains are ends of a path through the row, so the row breaks once.
REGIONS = {
    "nmos": (("COUT", "VGND", "carry_n1", "VGND", None, "coutb", "carry_n1"),
             ("VGND", "sum_n1", "VGND", "sum_n1", "sumb", None, None, "VGND", "SUM")),
    "pmos": (("COUT", "VPWR", "carry_p1", "VPWR", None, "coutb", "carry_p1"),
             ("VPWR", "sum_p1", "VPWR", "sum_p1", "sumb", None, None, "VPWR", "SUM")),
}
FIRST_STRIP = len(REGIONS["nmos"][0]) - 1

# Gate pitches: contacted, stacked, and across the break
STEP = nm(tech.GATE_PITCH_CONTACTED)
STACKED = nm(tech.GATE_PITCH_STACKED)
BREAK = STEP - CONTACTED_REGION + 2 * END_REGION + DIFF_SPACE

# The first gate sits as near the cell's side as the diffusion allows
FIRST = LENGTH // 2 + END_REGION + nm(tech.DIFF_TO_SIDE)

# Met1 tracks of the routes; tracks 4 and 5 in the gap between the rows stay
# free, so every input pin can cover both of them
TRACKS = {"A": 1, "nmos": 2, "B": 3, "CI": 6, "coutb": 7, "pmos": 8}
PIN_TRACKS = (4, 5)

# Input pins: the gate column each is joined to and its li1 track. A pin
# covers both gap tracks, so it comes within 0.08 um of the NMOS contacts'
# height; each track is chosen to keep the li1 spacing to them.
INPUT_PINS = (("A", "sum_a_stack", 21), ("B", "carry_b_stack", 7), ("CI", "sum_ci", 15))

# Bridge from a gate pad to its pin, kept to the pad's own height in the gap
PAD_LOW = POLY_CONTACT_BOTTOM - LI_ENCLOSE_LICON
PAD_HIGH = POLY_CONTACT_BOTTOM + LICON + LI_ENCLOSE_LICON

# Output pins on the li1 tracks at the cell's sides
OUTPUT_PINS = (("COUT", 0), ("SUM", SITES - 1))


def gate_columns():
    """Return the centre x (nm) of every gate column, by what it holds."""
    steps = []
    for strip, regions in enumerate(REGIONS["nmos"]):
        steps.append(BREAK if strip else 0)
        steps += [STEP if net else STACKED for net in regions[1:-1]]
    found = {}
    x = FIRST
    for (name, _), step in zip(COLUMNS, steps, strict=True):
        x += step
        found[name] = x
    return found


def build():
    """Draw ahv_fa_1: a mirror carry stage, a mirror sum stage and two inverters."""
    cell = CellLayout("ahv_fa_1", SITES)
    cell.frame()
    cell.implants()
    cell.npc()
    gate = gate_columns()
    xs = list(gate.values())

    # Place both rows, each broken between the two strips
    strips = {}
    for row, device, width in (("nmos", tech.NFET, NWIDTH), ("pmos", tech.PFET, PWIDTH)):
        strips[row] = []
        for gates, regions in zip((xs[:FIRST_STRIP], xs[FIRST_STRIP:]), REGIONS[row]):
            strips[row].append(cell.place(mos_strip.generate(params={
                "device": device, "width": width, "length": LENGTH, "gates": gates,
                "contacts": [net is not None for net in regions]})))

    # Join each region across the gap, tie it to its rail, or keep it in its row
    wires = {"nmos": {}, "pmos": {}}
    for lower, upper, regions, top_regions in zip(strips["nmos"], strips["pmos"], *REGIONS.values()):
        for index, (net, top_net) in enumerate(zip(regions, top_regions)):
            if net is None:
                continue
            x, (low, top) = contact(lower, index)
            _, (bottom, high) = contact(upper, index)
            if net == top_net:
                cell.li1(x, low, high)
                wires["nmos"].setdefault(net, []).append((x, (low, high)))
                continue
            if net == "VGND":
                cell.li1(x, 0, top)
            else:
                wires["nmos"].setdefault(net, []).append((x, (low, top)))
            if top_net == "VPWR":
                cell.li1(x, bottom, cell.height)
            else:
                wires["pmos"].setdefault(top_net, []).append((x, (bottom, high)))
    strap = {net: found[0] for net, found in wires["nmos"].items() if len(found) == 1}

    # Run each gate column across the gap and contact it there, reaching its route's track
    half = LENGTH // 2
    nmos_top = int(strips["nmos"][0].pins["G0"].xy[1][1])
    pmos_bottom = int(strips["pmos"][0].pins["G0"].xy[0][1])
    pad = {}
    for name, net in COLUMNS:
        x = gate[name]
        cell.rect("poly", x - half, nmos_top, x + half, pmos_bottom)
        pad[name] = (x, cell.gate_contact(x, POLY_CONTACT_BOTTOM, track=TRACKS.get(net)))

    # Route the inputs to their gates on tracks 1, 3 and 6
    for net in ("A", "B", "CI"):
        cell.route(TRACKS[net], [pad[name] for name, column_net in COLUMNS if column_net == net])

    # Route the NMOS inner nodes and sumb on track 2, the PMOS inner nodes on track 8
    for net in ("carry_n1", "sum_n1"):
        cell.route(TRACKS["nmos"], wires["nmos"][net])
    cell.route(TRACKS["nmos"], [strap["sumb"], pad["sum_inverter"]])
    for net in ("carry_p1", "sum_p1"):
        cell.route(TRACKS["pmos"], wires["pmos"][net])

    # Route coutb from the carry stage to the COUT inverter and the sum stage on track 7
    cell.route(TRACKS["coutb"], [pad["cout_inverter"], strap["coutb"], pad["sum_coutb"]])

    # Place the input pins over the gap, bridged to their gate pads
    pin_low = grids.met1_track_y(PIN_TRACKS[0]) - LICON // 2
    pin_high = grids.met1_track_y(PIN_TRACKS[1]) + LICON // 2
    for net, name, track in INPUT_PINS:
        x, _ = pad[name]
        pin_x = grids.li1_track_x(track)
        cell.rect("li1", min(x, pin_x) - LICON // 2, PAD_LOW, max(x, pin_x) + LICON // 2, PAD_HIGH)
        cell.signal_pin(net, track, pin_low, pin_high)

    # Place the output pins on the side tracks, over the whole strap
    for net, track in OUTPUT_PINS:
        x, (low, high) = strap[net]
        pin_x = grids.li1_track_x(track)
        cell.rect("li1", min(x, pin_x) - LICON // 2, low, max(x, pin_x) + LICON // 2, high)
        cell.signal_pin(net, track, low, high)

    # Name the inverted carry and sum for the benches
    for net in ("coutb", "sumb"):
        x, _ = strap[net]
        cell.label(net, "li1", x, (nmos_top + pmos_bottom) // 2)
    return cell
