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

class TableError(ValueError):
    """Indices or results that can't make a table."""


def screen(size):
    """Return the points at which every side state is simulated: the four corners and the centre."""
    if size < 3:
        raise TableError(f"a table of {size} points a side has no centre to screen")
    last = size - 1
    return [(0, 0), (0, last), (last, 0), (last, last), (last // 2, last // 2)]

# A side state within this share of the slowest at any screened point gets the full table too,
# because the slowest state can change from point to point by more than the 5% that arcs allows
CONTENDER_MARGIN = 0.25


def slews(corner):
    """Return the slew index (ns) of a corner."""
    if corner not in SLEW_SCALE:
        raise TableError(f"no slew scale for corner {corner}")
    return [round(value * SLEW_SCALE[corner], 6) for value in SLEWS]


def loads(cell):
    """Return the load index (pF) of a cell, ending at its max_capacitance."""
    if cell not in MAX_CAPACITANCE:
        raise TableError(f"no max_capacitance for cell {cell}")
    return [round(share * MAX_CAPACITANCE[cell], 7) for share in LOAD_SHARES]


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
