"""Table indices and the side-state picker"""

# Input slews (ns, 20-80%) at tt_025C_3v30; other corners scale them to their own speed
SLEWS = [0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.5]
SLEW_SCALE = {"tt_025C_3v30": 1.0, "ss_100C_3v00": 1.5, "ff_n40C_3v60": 0.8, "tt_025C_1v80": 2.0}

# Output loads as shares of max_capacitance (pF) of each cell. The outputs of
# ahv_fa_1 are inverters with the devices of ahv_inv_1, so they take its 50 fF.
LOAD_SHARES = [0.01, 0.03, 0.1, 0.2, 0.4, 0.7, 1.0]
# ahv_fa_1, ahv_ha_1 and ahv_buf_1 drive their outputs from inverters of ahv_inv_1's devices, so they take that
# cell's limit, and the output stage of ahv_buf_4 is ahv_inv_4's four fingers, so it takes that cell's. The outputs
# of ahv_cmp42_1 are the transmission gates of ahv_cmp32_1, so it takes that cell's.
MAX_CAPACITANCE = {"ahv_inv_1": 0.05, "ahv_inv_4": 0.15, "ahv_cmp32_1": 0.03, "ahv_cmp42_1": 0.03, "ahv_fa_1": 0.05,
                   "ahv_ha_1": 0.05, "ahv_buf_1": 0.05, "ahv_buf_4": 0.15}

# ahv_cmp42_1 takes five of the seven points, the first three, the fifth and the last, because
# its 32 side states a pin make it the costliest cell to characterise
POINTS = {"ahv_cmp42_1": (0, 1, 2, 4, 6)}


class TableError(ValueError):
    """Indices or results that can't make a table."""


def screen(size):
    """Return the points at which every side state is simulated: the first, middle and last rows and columns."""
    if size < 3:
        raise TableError(f"a table of {size} points a side has no centre to screen")
    axis = screen_axis(size)
    return [(i, j) for i in axis for j in axis]


def screen_axis(size):
    last = size - 1
    return (0, last // 2, last)


def enclosing(point, size):
    """Return the screened points at the corners of the screened cell that holds a point."""
    axis = screen_axis(size)
    spans = []
    for index in point:
        if not 0 <= index < size:
            raise TableError(f"point {point} lies outside a table of {size} points a side")
        spans.append((max(a for a in axis if a <= index), min(a for a in axis if a >= index)))
    return sorted({(i, j) for i in spans[0] for j in spans[1]})


# A side state within this share of the slowest at a corner of the screened cell around a point
# is simulated at that point too. On complete tables of every state of ahv_cmp32_1, ahv_cmp42_1,
# ahv_fa_1 and ahv_ha_1 at the four corners, a margin of 0.02 already found the slowest
# state at every point, and none missed it by more than 0.5% with no margin at all.
CONTENDER_MARGIN = 0.05

# Side states with the same edge and moved outputs whose delays and slews at every screened
# point lie this close are twins, and only the slowest of them is simulated between screened
# points. On the same complete tables the delay so taken was at most 0.84 ps short of the slowest.
TWIN_TOLERANCE = 0.005


def points(values, cell):
    return [values[index] for index in POINTS[cell]] if cell in POINTS else list(values)


def slews(corner, cell=None):
    """Return the slew index (ns) of a corner, for a cell that takes fewer points than the rest."""
    if corner not in SLEW_SCALE:
        raise TableError(f"no slew scale for corner {corner}")
    return [round(value * SLEW_SCALE[corner], 6) for value in points(SLEWS, cell)]


def loads(cell):
    """Return the load index (pF) of a cell, ending at its max_capacitance."""
    if cell not in MAX_CAPACITANCE:
        raise TableError(f"no max_capacitance for cell {cell}")
    return [round(share * MAX_CAPACITANCE[cell], 7) for share in points(LOAD_SHARES, cell)]


def slowest(candidates):
    """Pick the slowest side state from screened delays.

    candidates maps a key (input edge and side state) to its delays at the screened points,
    in one order of points. The key whose delays add up to the most wins; on a tie the first
    in sorted order of keys, so the pick never depends on the order the states arrived in.
    """
    if not candidates:
        raise TableError("no side state to pick from")
    lengths = {len(delays) for delays in candidates.values()}
    if len(lengths) != 1 or 0 in lengths:
        raise TableError("side states were screened at different numbers of points")
    return max(sorted(candidates), key=lambda key: sum(candidates[key]))


def contenders(candidates, margin=CONTENDER_MARGIN):
    """Return the side states that come within margin of the slowest at some screened point.

    candidates maps a key to its delays at the screened points, in one order of points.
    The keys come back sorted, so the result never depends on the order they arrived in.
    """
    if not candidates:
        raise TableError("no side state to pick from")
    lengths = {len(delays) for delays in candidates.values()}
    if len(lengths) != 1 or 0 in lengths:
        raise TableError("side states were screened at different numbers of points")
    points = range(lengths.pop())
    worst = [max(delays[point] for delays in candidates.values()) for point in points]
    return sorted(key for key, delays in candidates.items()
                  if any(delays[point] >= worst[point] - margin * abs(worst[point]) for point in points))


def twins(figures, tolerance=TWIN_TOLERANCE):
    """Map each side state to the slowest twin that stands for it.

    figures maps a key to its signature (the edge and the outputs it moves) and its delays and
    slews at the screened points, in one order. A key joins the first representative, taken in
    order of the greatest summed figures, with its signature and every figure within tolerance.
    """
    if not figures:
        raise TableError("no side state to pair")
    lengths = {}
    for signature, values in figures.values():
        lengths.setdefault(signature, set()).add(len(values))
    if any(len(found) != 1 or 0 in found for found in lengths.values()):
        raise TableError("side states of one edge were screened at different numbers of points")
    order = sorted(figures, key=lambda key: (-sum(figures[key][1]), key))
    standing = {}
    representatives = []
    for key in order:
        signature, values = figures[key]
        for other in representatives:
            other_signature, other_values = figures[other]
            if other_signature == signature and all(abs(value - mine) <= tolerance * abs(value)
                                                    for value, mine in zip(other_values, values)):
                standing[key] = other
                break
        else:
            representatives.append(key)
            standing[key] = key
    return standing
