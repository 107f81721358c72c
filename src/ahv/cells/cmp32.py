"""3-2 compressor"""

from ahv import tech
from ahv.layout.cell import CellLayout
from ahv.layout.grids import met1_track_y
from ahv.layout.templates import mos_strip, nm

SITES = 21
LENGTH = 500
NWIDTH = 750
PWIDTH = 1500
MUX_PWIDTH = 1000
STEP = 780
BREAK = 1330
OFFSET = 390

# Gate columns, left to right: gate net, rows that hold a device, where the gate is contacted
COLUMNS = [
    ("X2", "np", "gap"),
    ("X1", "np", "gap"),
    ("x2b", "n", "gap"),
    ("X2", "p", "gap"),
    ("xnor12", "np", "above"),
    ("xor12", "np", "below"),
    ("xnor12", "np", "above"),
    ("xor12", "np", "below"),
    ("X3", "np", "gap"),
    ("xor12", "np", "below"),
]
PITCHES = [BREAK, STEP, STEP, BREAK, STEP, STEP, STEP, BREAK, STEP]
FIRST = 710

# met1 tracks inside the cell
A, B, C, D, E, F, G, H, I = (met1_track_y(index) for index in range(1, 10))

NDIFF_TOP = nm(tech.NDIFF_BOTTOM) + NWIDTH
PDIFF_TOP = nm(tech.PDIFF_TOP)
MUX_PDIFF_TOP = nm(tech.PDIFF_TOP) - PWIDTH + MUX_PWIDTH
GAP_PAD = (1670, 2000)
BELOW_LICON = 430
ABOVE_LICON = MUX_PDIFF_TOP + 235


def columns():
    """Return the centre x (nm) of every gate column."""
    found = [FIRST]
    for pitch in PITCHES:
        found.append(found[-1] + pitch)
    return found


def build():
    """Draw ahv_cmp32_1: an XOR-XNOR module and two transmission-gate multiplexers."""
    cell = CellLayout("ahv_cmp32_1", SITES)
    cell.frame()
    cell.implants()
    cell.npc()
    x = columns()
    c1, c2, c3n, c3p, c4, c5, c6, c7, c8, c9 = x

    # NMOS row, one diffusion
    ngates = [c1, c2, c3n, c4, c5, c6, c7, c8, c9]
    nmos = cell.place(mos_strip.generate(params={
        "device": tech.NFET, "width": NWIDTH, "length": LENGTH, "gates": ngates,
        "contacts": [True] * 10,
        "contact_x": {1: c1 + OFFSET, 3: c3p + OFFSET, 7: c8 - OFFSET}}))

    # PMOS row, four diffusions
    p_inverter = cell.place(mos_strip.generate(params={
        "device": tech.PFET, "width": PWIDTH, "length": LENGTH, "gates": [c1],
        "contacts": [True, True]}))
    p_xor = cell.place(mos_strip.generate(params={
        "device": tech.PFET, "width": PWIDTH, "length": LENGTH, "gates": [c2, c3p],
        "contacts": [True, True, True], "contact_x": {1: c2 + OFFSET}}))
    p_mux = cell.place(mos_strip.generate(params={
        "device": tech.PFET, "width": MUX_PWIDTH, "length": LENGTH, "gates": [c4, c5, c6, c7],
        "contacts": [True] * 5, "bottom": MUX_PDIFF_TOP - MUX_PWIDTH}))
    p_tail = cell.place(mos_strip.generate(params={
        "device": tech.PFET, "width": PWIDTH, "length": LENGTH, "gates": [c8, c9],
        "contacts": [True] * 3}))

    # Gate poly and contacts
    half = LENGTH // 2
    n_top = NDIFF_TOP + 130
    for (net, rows, contact), gate in zip(COLUMNS, x):
        p_bottom = (MUX_PDIFF_TOP - MUX_PWIDTH if c4 <= gate <= c7 else PDIFF_TOP - PWIDTH) - 130
        if rows == "np":
            cell.rect("poly", gate - half, n_top - 130, gate + half, p_bottom + 130)
        elif rows == "n":
            cell.rect("poly", gate - half, n_top - 130, gate + half, GAP_PAD[1])
        else:
            cell.rect("poly", gate - half, GAP_PAD[0], gate + half, p_bottom + 130)
        if contact == "gap":
            cell.poly_contact(gate)
            cell.rect("li1", gate - 85, *GAP_PAD[:1], gate + 85, GAP_PAD[1])
        elif contact == "below":
            cell.rect("poly", gate - half, BELOW_LICON - 80, gate + half, n_top)
            cell.poly_contact(gate, BELOW_LICON)
            cell.rect("li1", gate - 85, BELOW_LICON - 80, gate + 85, BELOW_LICON + 250)
            cell.rect("npc", gate - 185, BELOW_LICON - 100, gate + 185, BELOW_LICON + 270)
        else:
            cell.rect("poly", gate - half, MUX_PDIFF_TOP, gate + half, ABOVE_LICON + 250)
            cell.poly_contact(gate, ABOVE_LICON)
            cell.rect("li1", gate - 85, ABOVE_LICON - 80, gate + 85, ABOVE_LICON + 250)
            cell.rect("npc", gate - 185, ABOVE_LICON - 100, gate + 185, ABOVE_LICON + 270)

    def stub(instance, index):
        (x0, y0), (x1, y1) = instance.pins[f"S{index}"].xy
        return int(x0), int(y0), int(x1), int(y1)

    def li(xc, y0, y1):
        cell.rect("li1", xc - 85, y0, xc + 85, y1)

    def via(xc, yc):
        cell.mcon(xc, yc)

    # Supplies
    for instance, index in ((nmos, 0), (nmos, 8)):
        x0, _, x1, y1 = stub(instance, index)
        cell.rect("li1", x0, 0, x1, y1)
    for instance, index in ((p_inverter, 0), (p_tail, 1)):
        x0, y0, x1, _ = stub(instance, index)
        cell.rect("li1", x0, y0, x1, cell.height)

    # Straight joins between the rows
    n_low = stub(nmos, 0)[1]
    for xc, p_top in ((c1 + OFFSET, stub(p_inverter, 1)[3]), (c2 + OFFSET, stub(p_xor, 1)[3]),
                      (c3p + OFFSET, stub(p_xor, 2)[3]), (c5 + OFFSET, stub(p_mux, 2)[3]),
                      (c8 - OFFSET, stub(p_tail, 0)[3]), (c9 + OFFSET, stub(p_tail, 2)[3])):
        li(xc, n_low, p_top)

    # xor12 on track A, from the module to the three lower gate contacts
    li(c2 + OFFSET, A - 85, n_low)
    for gate in (c5, c7, c9):
        via(gate, A)
    via(c2 + OFFSET, A)
    cell.met1(c2 + OFFSET, c9, A)

    # x3b on track B
    p_mux_low = stub(p_mux, 0)
    li(c4 - OFFSET, B - 85, p_mux_low[1])
    via(c4 - OFFSET, B)
    via(c8 - OFFSET, B)
    cell.met1(c4 - OFFSET, c8 - OFFSET, B)

    # CARRY on track C, crossing X3 in met1 and SUM in li1
    mux_low = stub(p_mux, 0)[1]
    via(c4 + OFFSET, C)
    li(c6, C - 85, mux_low + 195)
    cell.rect("li1", c6 - 85, mux_low + 25, c6 + OFFSET + 85, mux_low + 195)
    via(c6, C)
    cell.met1(c4 + OFFSET, c6, C)

    # SUM on track D, crossing X3 in met1 and CARRY in li1
    li(c5, D - 85, mux_low + 195)
    cell.rect("li1", c4 + OFFSET - 85, mux_low + 25, c5 + 85, mux_low + 195)
    li(c6 + OFFSET, n_low, D + 85)
    via(c5, D)
    via(c6 + OFFSET, D)
    cell.met1(c5, c6 + OFFSET, D)

    # X1 gate to its diffusion on track D
    li(c2, D - 85, GAP_PAD[1])
    via(c2, D)
    via(c3p + OFFSET, D)
    cell.met1(c2, c3p + OFFSET, D)

    # x2b gate and X3 gate on track E
    li(c3n, GAP_PAD[0], E + 85)
    via(c1 + OFFSET, E)
    via(c3n, E)
    cell.met1(c1 + OFFSET, c3n, E)
    li(c8, GAP_PAD[0], E + 85)
    via(c5 + OFFSET, E)
    via(c8, E)
    cell.met1(c5 + OFFSET, c8, E)

    # X1 to the CARRY multiplexer on track F
    via(c3p + OFFSET, F)
    via(c7 + OFFSET, F)
    cell.met1(c3p + OFFSET, c7 + OFFSET, F)

    # X2 and xnor12 on track I
    li(c1, GAP_PAD[0], I + 85)
    li(c3p, GAP_PAD[0], I + 85)
    for xc in (c1, c2 - OFFSET, c3p):
        via(xc, I)
    cell.met1(c1, c3p, I)
    for xc in (c4, c6, c9 + OFFSET):
        via(xc, I)
    cell.met1(c4, c9 + OFFSET, I)

    # Ports on li1 tracks
    cell.signal_pin("X2", 7, GAP_PAD[0], I + 85)
    cell.signal_pin("X1", 8, n_low, NDIFF_TOP - 40)
    cell.rect("li1", c3p + OFFSET - 85, n_low, c3p + OFFSET + 85, NDIFF_TOP - 40)
    mux_top = stub(p_mux, 0)[3] + 85
    cell.signal_pin("X3", 12, 2570, mux_top)
    cell.rect("li1", c5 + OFFSET - 85, 2570, c5 + OFFSET + 85, mux_top)
    cell.signal_pin("SUM", 11, 2570, mux_top)
    cell.rect("li1", c4 + OFFSET - 85, 2570, 5605, mux_top)
    cell.signal_pin("CARRY", 14, 2570, mux_top)

    # Inner nets named for the benches
    cell.label("xor12", "li1", c2 + OFFSET, (A + n_low) // 2)
    cell.label("xnor12", "li1", c9 + OFFSET, (n_low + NDIFF_TOP) // 2)
    return cell
