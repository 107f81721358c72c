"""Half adder"""

from ahv import tech
from ahv.layout import grids
from ahv.layout.cell import POLY_CONTACT_BOTTOM, CellLayout
from ahv.layout.templates import CONTACTED_REGION, DIFF_SPACE, END_REGION, LICON, mos_strip, nm

SITES = 14
LENGTH = nm(tech.MIN_LENGTH)
NWIDTH = nm(tech.NDIFF_MAX_WIDTH)
PWIDTH = nm(tech.PDIFF_MAX_WIDTH)

# Gate columns, left to right: what the column holds and its gate net
COLUMNS = (
    ("cout_inverter", "nand"),
    ("nand_a", "A"),
    ("nand_b", "B"),
    ("xnor_a", "A"),
    ("xnor_b", "B"),
    ("xnor_nand", "nand"),
    ("sum_inverter", "xnor"),
)

# Diffusion nets beside the gates. The NMOS row breaks after the NAND, whose
# output ends the first strip while the OAI's inner node starts the second.
NMOS_REGIONS = (("COUT", "VGND", "mid", "nand"), ("either", "xnor", "either", "VGND", "SUM"))
PMOS_REGIONS = ("COUT", "VPWR", "nand", "VPWR", "series", "xnor", "VPWR", "SUM")
BREAK_AFTER = "nand_b"
UNCONTACTED = {"mid", "series"}

# Gate pitches, the wider one across the NMOS break
STEP = nm(tech.GATE_PITCH_CONTACTED)
BREAK = STEP - CONTACTED_REGION + 2 * END_REGION + DIFF_SPACE

# Put the xnor_a column on li1 track 7, which then carries the A pin
A_TRACK = 7
FIRST = grids.li1_track_x(A_TRACK) - 2 * STEP - BREAK

# Pins cover the three upper met1 tracks, which the cell leaves free
PIN_TRACKS = (7, 9)
PIN_LI1_TRACKS = {"COUT": 0, "A": A_TRACK, "B": 8, "SUM": 13}


def gate_columns():
    """Return the centre x (nm) of every gate column, by what it holds."""
    found = {}
    x = FIRST
    previous = None
    for name, _ in COLUMNS:
        if previous is not None:
            x += BREAK if previous == BREAK_AFTER else STEP
        found[name] = x
        previous = name
    return found


def contact(instance, index):
    """Return a strip contact's li1 as (x, (y0, y1))."""
    (x0, y0), (x1, y1) = instance.pins[f"S{index}"].xy
    return (int(x0) + int(x1)) // 2, (int(y0), int(y1))


def strip(cell, device, width, gates, regions):
    """Place one diffusion strip and return it with its contacts by region."""
    instance = cell.place(mos_strip.generate(params={
        "device": device, "width": width, "length": LENGTH, "gates": gates,
        "contacts": [net not in UNCONTACTED for net in regions]}))
    contacts = [contact(instance, index) if net not in UNCONTACTED else None
                for index, net in enumerate(regions)]
    return instance, contacts


def build():
    """Draw ahv_ha_1: a NAND with an inverter for COUT, an OAI21 with an inverter for SUM."""
    cell = CellLayout("ahv_ha_1", SITES)
    cell.frame()
    cell.implants()
    cell.npc()
    gate = gate_columns()
    xs = list(gate.values())
    split = list(gate).index(BREAK_AFTER) + 1

    # Place the NMOS row in two strips and the PMOS row in one
    left, left_contacts = strip(cell, tech.NFET, NWIDTH, xs[:split], NMOS_REGIONS[0])
    right, right_contacts = strip(cell, tech.NFET, NWIDTH, xs[split:], NMOS_REGIONS[1])
    pmos, upper = strip(cell, tech.PFET, PWIDTH, xs, PMOS_REGIONS)
    lower = left_contacts + right_contacts
    lower_nets = NMOS_REGIONS[0] + NMOS_REGIONS[1]

    # Tie the rails and join the output drains across the gap
    straps = {}
    for net, wire in zip(lower_nets, lower):
        if net == "VGND":
            cell.li1(wire[0], 0, wire[1][1])
        elif wire is not None:
            straps.setdefault(("n", net), []).append(wire)
    for net, wire in zip(PMOS_REGIONS, upper):
        if net == "VPWR":
            cell.li1(wire[0], wire[1][0], cell.height)
        elif wire is not None:
            straps.setdefault(("p", net), []).append(wire)
    outputs = {}
    for net in ("COUT", "SUM"):
        (x, (low, _)), = straps[("n", net)]
        (_, (_, high)), = straps[("p", net)]
        cell.li1(x, low, high)
        outputs[net] = (x, (low, high))

    # Draw every gate column from the NMOS row to the PMOS row
    half = LENGTH // 2
    n_gates = {x: (instance, index) for instance, group in ((left, xs[:split]), (right, xs[split:]))
               for index, x in enumerate(group)}
    for index, x in enumerate(xs):
        instance, position = n_gates[x]
        n_top = int(instance.pins[f"G{position}"].xy[1][1])
        p_bottom = int(pmos.pins[f"G{index}"].xy[0][1])
        cell.rect("poly", x - half, n_top, x + half, p_bottom)

    # Contact the gates in the gap, each pad stretched to its route's track
    pad_track = {"cout_inverter": 3, "nand_a": 4, "nand_b": 5, "xnor_a": 4, "xnor_b": 5,
                 "xnor_nand": 3, "sum_inverter": 6}
    pad = {name: (gate[name], cell.gate_contact(gate[name], POLY_CONTACT_BOTTOM, track=track))
           for name, track in pad_track.items()}

    # Route the OAI's inner node on track 2
    cell.route(2, straps[("n", "either")])

    # Route nand from both rows to its two gates on track 3
    cell.route(3, [pad["cout_inverter"], *straps[("p", "nand")], *straps[("n", "nand")], pad["xnor_nand"]])

    # Route A on track 4 and B on track 5
    cell.route(4, [pad["nand_a"], pad["xnor_a"]])
    cell.route(5, [pad["nand_b"], pad["xnor_b"]])

    # Route xnor from both rows to the SUM inverter on track 6
    cell.route(6, [*straps[("n", "xnor")], *straps[("p", "xnor")], pad["sum_inverter"]])

    # Place the ports on li1 tracks; A and B run up their OAI columns
    pin_low = grids.met1_track_y(PIN_TRACKS[0]) - LICON // 2
    pin_high = grids.met1_track_y(PIN_TRACKS[1]) + LICON // 2
    wires = {"COUT": outputs["COUT"], "A": pad["xnor_a"], "B": pad["xnor_b"], "SUM": outputs["SUM"]}
    for net, (x, (y0, y1)) in wires.items():
        pin_x = grids.li1_track_x(PIN_LI1_TRACKS[net])
        if y0 > pin_low or y1 < pin_high:
            cell.li1(x, min(y0, pin_low), max(y1, pin_high))
        if x != pin_x:
            cell.rect("li1", min(x, pin_x) - LICON // 2, pin_low, max(x, pin_x) + LICON // 2, pin_high)
        cell.signal_pin(net, PIN_LI1_TRACKS[net], pin_low, pin_high)
    return cell
