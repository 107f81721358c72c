"""4:2 compressor"""

from ahv import tech
from ahv.cells import cmp32
from ahv.layout import grids
from ahv.layout.cell import MCON, MET1_ENCLOSE_MCON, POLY_CONTACT_BOTTOM, CellLayout
from ahv.layout.templates import DIFF_SPACE, END_REGION, contact, mos_strip, nm

SITES = 46
LENGTH = nm(tech.MIN_LENGTH)
STEP = nm(tech.GATE_PITCH_CONTACTED)
MET1_SPACE = 140

# Stage nets as the cell names them. The first stage's SUM multiplexer has the
# gates of its two columns swapped, so it passes X3 where the 3-2 cell passes
# x3b and gives the sum inverted (sum1b). The x4 inverter restores it as sum1,
# which takes the second stage's X3, the fast path.
FIRST_NETS = {"X1": "X1", "X2": "X2", "X3": "X3", "SUM": "sum1b", "CARRY": "COUT", "xor12": "xor12_a",
              "xnor12": "xnor12_a", "x2b": "x2b_a", "x2d": "x2d_a", "x3b": "x3b_a"}
SECOND_NETS = {"X1": "X4", "X2": "CIN", "X3": "sum1", "SUM": "SUM", "CARRY": "CARRY", "xor12": "xor12_b",
               "xnor12": "xnor12_b", "x2b": "x2b_b", "x2d": "x2d_b", "x3b": "x3b_b"}
FIRST_PORTS = ("X1", "X2", "X3", "CARRY")
SECOND_PORTS = ("X1", "X2", "CARRY", "SUM")
SWAPPED = {"sum_x3": ("xor12", "xnor12"), "sum_x3b": ("xnor12", "xor12")}
FIRST_COLUMNS = tuple((name, *SWAPPED.get(name, (n_net, p_net))) for name, n_net, p_net in cmp32.COLUMNS)

# Inverter of four fingers, sources at the ends and in the middle
FINGERS = 4
INVERTER_NWIDTH = 750
INVERTER_PWIDTH = 1500

# Diffusion ends of a stage, and the span of the inverter
_columns = cmp32.gate_columns()
STAGE_LEFT = min(_columns.values()) - LENGTH // 2 - END_REGION
STAGE_RIGHT = max(_columns.values()) + cmp32.length_of("xnor_inverter") // 2 + END_REGION
INVERTER_SPAN = (FINGERS - 1) * STEP + LENGTH + 2 * END_REGION

# Move the second stage by whole li1 pitches, so its pins stay on tracks,
# and centre the inverter in the room left between the stages
PITCH = nm(tech.LI1_PITCH)
SECOND = -(-(STAGE_RIGHT + 2 * DIFF_SPACE + INVERTER_SPAN - STAGE_LEFT) // PITCH) * PITCH
_room = SECOND + STAGE_LEFT - STAGE_RIGHT - 2 * DIFF_SPACE - INVERTER_SPAN
INVERTER_GATES = [STAGE_RIGHT + DIFF_SPACE + _room // 2 + END_REGION + LENGTH // 2 + index * STEP
                  for index in range(FINGERS)]

# sum1 runs on track 1 under the second stage's XOR, then rises on li1 to
# track 4 beside X2's source, one met1 space past the X1 route on track 4
JOG_X = SECOND + _columns["xor_x1"] + 2 * (MCON // 2 + MET1_ENCLOSE_MCON) + MET1_SPACE


def draw_inverter(cell):
    """Draw the x4 inverter between the stages; return its gate pads and its drains."""
    strips = []
    for device, width in ((tech.NFET, INVERTER_NWIDTH), (tech.PFET, INVERTER_PWIDTH)):
        strips.append(cell.place(mos_strip.generate(params={
            "device": device, "width": width, "length": LENGTH,
            "gates": INVERTER_GATES, "contacts": [True] * (FINGERS + 1)})))
    nmos, pmos = strips

    # Contact every gate in the gap, its pad stretched down to track 3
    pads = []
    for gate in INVERTER_GATES:
        cell.rect("poly", gate - LENGTH // 2, int(nmos.pins["G0"].xy[1][1]),
                  gate + LENGTH // 2, int(pmos.pins["G0"].xy[0][1]))
        pads.append((gate, cell.gate_contact(gate, POLY_CONTACT_BOTTOM, track=3)))

    # Tie the sources to the rails and join the drains across the rows
    drains = []
    for index in range(FINGERS + 1):
        x, (low, top) = contact(nmos, index)
        _, (bottom, high) = contact(pmos, index)
        if index % 2:
            cell.li1(x, low, high)
            drains.append((x, (low, high)))
        else:
            cell.li1(x, 0, top)
            cell.li1(x, bottom, cell.height)
    return pads, drains


def build():
    """Draw ahv_cmp42_1: two 3-2 stages with an x4 inverter between them."""
    cell = CellLayout("ahv_cmp42_1", SITES)
    cell.frame()
    cell.implants()
    cell.npc()
    first = cmp32.draw_stage(cell, 0, FIRST_NETS, FIRST_PORTS, FIRST_COLUMNS)
    pads, drains = draw_inverter(cell)
    second = cmp32.draw_stage(cell, SECOND, SECOND_NETS, SECOND_PORTS)

    # Route sum1b to the inverter's gates on track 3
    cell.route(3, [first["SUM"], *pads])

    # Route sum1 to the second stage's X3 on tracks 1 and 4
    jog = (JOG_X, (grids.met1_track_y(1) - MCON // 2, grids.met1_track_y(4) + MCON // 2))
    cell.li1(JOG_X, *jog[1])
    cell.route(1, [*drains, jog])
    cell.route(4, [jog, second["X3"]])

    # Name the inner nets for the benches
    label_y = (cmp32.NDIFF_TOP + cmp32.CUT_LICON) // 2
    cell.label("sum1b", "li1", first["SUM"][0], label_y)
    cell.label("sum1", "li1", drains[0][0], label_y)
    return cell
