"""Hazards of ahv_cmp32_1"""

import math
import os
import re
import sys
from bisect import bisect_left, bisect_right
from itertools import product
from pathlib import Path

import truth_post
from ahv.characterise.liberty import LibertyError, capacitance, find_pin, read_library, slowest

WAVES_FILE = "hazard_waves.txt"
TABLE_FILE = "hazard_transitions.txt"
CPU_FILE = "hazard_cpu.txt"
TABLE_COLUMNS = ["load", "from", "to", "input", "output", "dip_pct", "past_half_ns", "recovery_ns", "driven_pct"]

# Cells that the hazard benches drive, with their ports in the decks' order and the changes
# (state before, input) that the mismatch deck applies. A change that moves a held output
# further than MOVE_BAND at a nominal corner must be there; a cell with no mismatch deck lists none.
HAZARD_CELLS = {
    "ahv_cmp32_1": {"inputs": ["X1", "X2", "X3"], "outputs": ["SUM", "CARRY"],
                    "mismatch": [((0, 0, 0), "X2"), ((1, 1, 1), "X2")]},
    "ahv_cmp42_1": {"inputs": ["X1", "X2", "X3", "X4", "CIN"], "outputs": ["SUM", "CARRY", "COUT"],
                    "mismatch": []},
}

# Copies of the cell in the deck, with the suffix of their nets and the
# capacitance (pF) beside the ahv_inv_1 input on each output
COPIES = {"light": ("l", 0.0), "heavy": ("h", 0.0255)}


# Each output drives an inverter, whose output is named for it with a b after the copy's suffix
def copy_columns(suffix):
    """Single-copy column names and the deck's columns of one copy, in the deck's order."""
    names = [f"v({port.lower()})" for port in INPUTS + OUTPUTS] + [f"v({output.lower()}b)" for output in OUTPUTS]
    columns = ([f"v({port.lower()}{suffix})" for port in INPUTS + OUTPUTS]
               + [f"v({output.lower()}{suffix}b)" for output in OUTPUTS])
    return list(zip(names, columns))


def configure(cell):
    """Set the cell whose waveforms the script reads; every function below follows it.

    The bench runs one cell a process, so the ports are module settings rather than arguments.
    """
    global CELL, INPUTS, OUTPUTS, COLUMNS, WAVE_COLUMNS, MISMATCH_CHANGES
    if cell not in HAZARD_CELLS:
        raise HazardError(f"no hazard bench for cell {cell}")
    CELL = cell
    INPUTS = list(HAZARD_CELLS[cell]["inputs"])
    OUTPUTS = list(HAZARD_CELLS[cell]["outputs"])
    COLUMNS = ["time"] + [f"v({port.lower()})" for port in INPUTS + OUTPUTS] + ["v(vpwr)"]
    WAVE_COLUMNS = (["time"] + [column for suffix, _ in COPIES.values() for _, column in copy_columns(suffix)]
                    + ["v(vpwr)"])
    MISMATCH_CHANGES = list(HAZARD_CELLS[cell]["mismatch"])


MOVE_BAND = 0.10
NOMINAL = {"tt_025C_3v30", "tt_025C_1v80"}

# An output is back once it is within this share of VDD from its rail
RAIL_BAND = 0.10
HALF = 0.5

# Pins settle long before the next change, so a pin off its rail between changes is a broken deck
INPUT_TOLERANCE = 0.01

# The supply comes from an ideal source
SUPPLY_TOLERANCE = 0.01


# Liberty that times the cell at each corner, and the load of the bench
LIBERTY = "lib/ahv__{corner}.lib"
LOAD = ("ahv_inv_1", "A")
SLEW_LOW = 0.2
SLEW_HIGH = 0.8


class HazardError(Exception):
    pass


configure("ahv_cmp32_1")


def bits_of(state):
    return tuple((state >> (len(INPUTS) - 1 - place)) & 1 for place in range(len(INPUTS)))


def label(bits):
    return "".join(str(bit) for bit in bits)


def read_waves(path, columns=COLUMNS):
    path = Path(path)
    if not path.is_file():
        raise HazardError(f"no waveform file at {path}")
    lines = path.read_text().splitlines()
    if not lines or [word.lower() for word in lines[0].split()] != columns:
        raise HazardError(f"{path}: first line is not the column header {' '.join(columns)}")

    # Parse every row
    waves = {column: [] for column in columns}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(columns):
            raise HazardError(f"{path} line {number}: {len(fields)} fields, expected {len(columns)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise HazardError(f"{path} line {number}: unreadable number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise HazardError(f"{path} line {number}: value not finite in '{line.strip()}'")
        if waves["time"] and values[0] <= waves["time"][-1]:
            raise HazardError(f"{path} line {number}: time {values[0]:g} s does not follow {waves['time'][-1]:g} s")
        for column, value in zip(columns, values):
            waves[column].append(value)
    if len(waves["time"]) < 2:
        raise HazardError(f"{path}: fewer than two time points")
    return waves


def supply_of(waves, nominal_vdd=None):
    levels = waves["v(vpwr)"]
    supply = levels[0]
    if supply <= 0:
        raise HazardError(f"supply reads {supply:g} V")
    if any(abs(level / supply - 1) > SUPPLY_TOLERANCE for level in levels):
        raise HazardError(f"supply moves from {min(levels):g} V to {max(levels):g} V")
    if nominal_vdd is not None and abs(supply / nominal_vdd - 1) > SUPPLY_TOLERANCE:
        raise HazardError(f"supply {supply:g} V, corner {nominal_vdd:g} V")
    return supply


def value_at(times, values, moment):
    index = bisect_left(times, moment)
    if index == 0:
        return values[0]
    if index == len(times):
        return values[-1]
    start, end = times[index - 1], times[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (moment - start) / (end - start)


def crossing(times, values, index, level):
    """Time at which the segment from index to index + 1 meets level."""
    start, end = values[index], values[index + 1]
    return times[index] + (level - start) * (times[index + 1] - times[index]) / (end - start)


def input_changes(waves, supply):
    times = waves["time"]
    changes = []
    for port in INPUTS:
        values = waves[f"v({port.lower()})"]
        level = HALF * supply
        for index in range(len(times) - 1):
            before, after = values[index] >= level, values[index + 1] >= level
            if before != after:
                changes.append((crossing(times, values, index, level), port, int(after)))
    changes.sort()
    if not changes:
        raise HazardError("no input crosses half VDD")
    return changes


def decode_inputs(waves, supply, moment):
    bits = []
    for port in INPUTS:
        share = value_at(waves["time"], waves[f"v({port.lower()})"], moment) / supply
        if abs(share) <= INPUT_TOLERANCE:
            bits.append(0)
        elif abs(share - 1) <= INPUT_TOLERANCE:
            bits.append(1)
        else:
            raise HazardError(f"input {port} at {share:.1%} of VDD at {moment * 1e9:.4f} ns, between changes")
    return tuple(bits)


def excursion(times, values, rail, supply, start, moment, end, name):
    """Deepest share of VDD away from rail, time past half VDD and recovery after moment, in seconds."""
    first = bisect_left(times, start)
    last = bisect_right(times, end) - 1
    if last - first < 1:
        raise HazardError(f"{name}: fewer than two time points")
    away = [(values[index] - rail * supply) / supply * (-1 if rail else 1) for index in range(first, last + 1)]
    span = times[first:last + 1]
    if away[0] > RAIL_BAND:
        raise HazardError(f"{name}: output {away[0]:.1%} of VDD from its rail before the change")

    # Add up the time past half VDD
    past_half = 0.0
    for index in range(len(span) - 1):
        beyond, next_beyond = away[index] > HALF, away[index + 1] > HALF
        if beyond and next_beyond:
            past_half += span[index + 1] - span[index]
        elif beyond != next_beyond:
            meet = crossing(span, away, index, HALF)
            past_half += (span[index + 1] - meet) if next_beyond else (meet - span[index])

    # Find the return within the band
    outside = [index for index, share in enumerate(away) if share > RAIL_BAND]
    if not outside:
        recovery = 0.0
    elif outside[-1] == len(away) - 1:
        raise HazardError(f"{name}: output still {away[-1]:.1%} of VDD from its rail at the next change")
    else:
        recovery = crossing(span, away, outside[-1], RAIL_BAND) - moment
    return max(away), past_half, recovery


def held_changes(waves, table, supply):
    """Yield each change with the window around it and every output that must hold through it."""
    times = waves["time"]
    changes = input_changes(waves, supply)
    bounds = [times[0]] + [(changes[index][0] + changes[index + 1][0]) / 2
                           for index in range(len(changes) - 1)] + [times[-1]]
    for index, (moment, port, rises) in enumerate(changes):
        before = decode_inputs(waves, supply, bounds[index])
        after = decode_inputs(waves, supply, bounds[index + 1])
        if before[INPUTS.index(port)] == rises or after != after_change(before, port):
            raise HazardError(f"{port} {'rises' if rises else 'falls'} at {moment * 1e9:.4f} ns, "
                              f"but the pins go from {label(before)} to {label(after)}")
        held = [output for output in OUTPUTS if table[after][output] == table[before][output]]
        yield before, port, rises, moment, bounds[index], bounds[index + 1], held


def all_changes():
    return {(bits_of(state), port) for state in range(2 ** len(INPUTS)) for port in INPUTS}


def check_changes(changed, required):
    """Fail unless every required change (state before, input) was applied."""
    for before, port in sorted(required, key=lambda item: (item[0], INPUTS.index(item[1]))):
        if (before, port) not in changed:
            raise HazardError(f"no change of {port} from state {label(before)} in the waveforms")


def measure(waves, table, nominal_vdd=None, required=None):
    supply = supply_of(waves, nominal_vdd)
    times = waves["time"]

    # Measure each change on every output that must hold
    records = {}
    changed = set()
    for before, port, _, moment, start, end, held in held_changes(waves, table, supply):
        changed.add((before, port))
        for output in held:
            rail = table[before][output]
            name = f"{label(before)} -> {label(after_change(before, port))} {output}"
            values = waves[f"v({output.lower()})"]
            dip, past_half, recovery = excursion(times, values, rail, supply, start, moment, end, name)
            record = (100 * dip, 1e9 * past_half, 1e9 * recovery)
            # Keep the worst of each figure over repeated visits
            key = (before, port, output)
            if key in records:
                record = tuple(max(old, new) for old, new in zip(records[key], record))
            records[key] = record

    # Check that every change asked for is there
    check_changes(changed, all_changes() if required is None else required)
    if not records:
        raise HazardError("no change leaves any output unchanged")
    return records


def driven(waves, table, nominal_vdd=None, required=None):
    """Deepest excursion (% of VDD) of the inverter that each held output drives, by change."""
    supply = supply_of(waves, nominal_vdd)
    times = waves["time"]
    found = {}
    changed = set()
    for before, port, _, moment, start, end, held in held_changes(waves, table, supply):
        changed.add((before, port))
        for output in held:
            column = f"v({output.lower()}b)"
            if column not in waves:
                raise HazardError(f"no waveform of the gate that {output} drives ({column})")
            name = f"{label(before)} -> {label(after_change(before, port))} {output}b"
            rail = 1 - table[before][output]
            away, _, _ = excursion(times, waves[column], rail, supply, start, moment, end, name)
            key = (before, port, output)
            found[key] = max(found.get(key, 0.0), 100 * away)
    check_changes(changed, all_changes() if required is None else required)
    return found


def half_return(times, values, rail, supply, moment, end):
    """Time after moment at which an output that left its rail last comes back across half VDD."""
    last = bisect_right(times, end) - 1
    first = bisect_left(times, moment)
    back = 0.0
    for index in range(max(first, 1), last + 1):
        before = abs(values[index - 1] / supply - rail) > HALF
        after = abs(values[index] / supply - rail) > HALF
        if before and not after:
            back = crossing(times, values, index - 1, HALF * supply) - moment
    return back


def pin_slew(times, values, supply, moment, rises):
    """20-80% time of the pin's edge that crosses half VDD at moment."""
    early, late = (SLEW_LOW, SLEW_HIGH) if rises else (SLEW_HIGH, SLEW_LOW)
    middle = bisect_left(times, moment)

    def meets(index, level):
        return (values[index] - level * supply) * (values[index + 1] - level * supply) <= 0

    start = next((index for index in range(middle - 1, -1, -1) if meets(index, early)), None)
    end = next((index for index in range(middle - 1, len(times) - 1) if meets(index, late)), None)
    if start is None or end is None:
        raise HazardError(f"the pin's edge at {moment * 1e9:.4f} ns does not span 20% to 80% of VDD")
    return crossing(times, values, end, late * supply) - crossing(times, values, start, early * supply)


def depends(library, output, port):
    """Return whether the Liberty function of an output names an input."""
    function = find_pin(library, CELL, output)["function"]
    if function is None:
        raise LibertyError(f"{CELL} pin {output} has no function")
    return port in re.findall(r"[A-Za-z_][A-Za-z0-9_]*", str(function))


def timing_margins(waves, table, library, nominal_vdd=None, extra=0.0):
    """Slowest Liberty arc from the changing pin to each held output, less the output's return to half VDD.

    The arc is taken at the pin's own slew, from this run, and at the load pin's capacitance plus
    extra (pF). An output that never passes half VDD returns at once, so its margin is the arc.
    """
    supply = supply_of(waves, nominal_vdd)
    times = waves["time"]
    load = capacitance(library, *LOAD) + extra
    margins = {}
    for before, port, rises, moment, _, end, held in held_changes(waves, table, supply):
        slew = pin_slew(times, waves[f"v({port.lower()})"], supply, moment, rises) * 1e9
        for output in held:
            # An input outside the output's function has no arc, so only the crossing rows judge it
            if not depends(library, output, port):
                continue
            rail = table[before][output]
            back = half_return(times, waves[f"v({output.lower()})"], rail, supply, moment, end) * 1e9
            arc = slowest(library, CELL, output, port, ("cell_rise", "cell_fall"), slew, load)
            key = (before, port, output)
            margin = (arc - back, arc, back, slew)
            if key not in margins or margin[0] < margins[key][0]:
                margins[key] = margin
    return margins


def ordered(records):
    return sorted(records, key=lambda key: (key[0], INPUTS.index(key[1]), OUTPUTS.index(key[2])))


def after_change(before, port):
    place = INPUTS.index(port)
    return tuple(bit ^ (other == place) for other, bit in enumerate(before))


def worst(records, figure, output=None):
    """The record with the greatest figure; the first in order of state and input on a tie."""
    best = None
    for key in ordered(records):
        if output is not None and key[2] != output:
            continue
        if best is None or records[key][figure] > records[best][figure]:
            best = key
    return best


def change(before, port):
    rises = not before[INPUTS.index(port)]
    return f"{label(before)} -> {label(after_change(before, port))} ({port} {'rises' if rises else 'falls'})"


def describe(key):
    before, port, output = key
    return f"{change(before, port)} on {output}"


def copy_waves(waves, suffix):
    """The waveforms of one copy of the cell, under the single-copy column names."""
    view = {"time": waves["time"], "v(vpwr)": waves["v(vpwr)"]}
    for name, column in copy_columns(suffix):
        if column not in waves:
            raise HazardError(f"no waveform {column}")
        view[name] = waves[column]
    return view


def table_lines(results, corner):
    lines = [f"# {CELL} hazards at {corner}, written by benches/hazard_post.py", "\t".join(TABLE_COLUMNS)]
    for copy, (records, excursions) in results.items():
        for key in ordered(records):
            before, port, output = key
            dip, past_half, recovery = records[key]
            lines.append("\t".join([copy, label(before), label(after_change(before, port)), port, output,
                                    f"{dip:.4f}", f"{past_half:.4f}", f"{recovery:.4f}", f"{excursions[key]:.4f}"]))
    return lines


def crossings(records, figure=0):
    """Count the changes whose figure (% of VDD) takes a held level past half VDD."""
    return sum(1 for record in records.values() if record[figure] > 100 * HALF)


def driven_crossings(excursions):
    """Count the changes whose driven gate passes half VDD."""
    return crossings({key: (value,) for key, value in excursions.items()})


def report(records, excursions, copy):
    """Lines of one copy: every change, then the worst of each figure and the crossings."""
    lines = []
    for key in ordered(records):
        dip, past_half, recovery = records[key]
        lines.append(f"hazard: {copy}: {describe(key)}: {dip:.2f} % of VDD, {past_half:.4f} ns past half, "
                     f"back within 10% {recovery:.4f} ns after the input, driven gate {excursions[key]:.2f} %")
    combined = {key: records[key] + (excursions[key],) for key in records}
    for figure, (name, unit, words) in enumerate([("dip", "pct", "dip"), ("past_half", "ns", "time past half VDD"),
                                                  ("recovery", "ns", "recovery"),
                                                  ("driven", "pct", "driven gate's excursion")]):
        key = worst(combined, figure)
        lines.append(f"hazard: {copy}: worst {words} at {describe(key)}")
        lines.append(f"{name}_{copy}_{unit} = {combined[key][figure]:.4f}")
    lines.append(f"crossings_{copy} = {crossings(records)}")
    lines.append(f"driven_crossings_{copy} = {driven_crossings(excursions)}")
    return lines


def unsampled(results, changes=None):
    """Held outputs moved past MOVE_BAND by a change that the mismatch deck does not apply."""
    changes = MISMATCH_CHANGES if changes is None else changes
    missing = set()
    for records, _ in results.values():
        for (before, port, output), record in records.items():
            if record[0] > 100 * MOVE_BAND and (before, port) not in set(changes):
                missing.add((before, port, output))
    return sorted(missing, key=lambda key: (key[0], INPUTS.index(key[1]), OUTPUTS.index(key[2])))


def read_cpu(directory):
    path = Path(directory) / CPU_FILE
    if not path.is_file():
        raise HazardError(f"no processor time at {path}")
    try:
        seconds = float(path.read_text().strip())
    except ValueError:
        raise HazardError(f"{path}: not a number of seconds") from None
    if not math.isfinite(seconds) or seconds <= 0:
        raise HazardError(f"{path}: {seconds:g} s is no processor time")
    return seconds


def measure_copies(waves, table, nominal_vdd, required):
    results = {}
    for copy, (suffix, _) in COPIES.items():
        view = copy_waves(waves, suffix)
        results[copy] = (measure(view, table, nominal_vdd, required), driven(view, table, nominal_vdd, required))
    return results


def main(argv):
    words = list(argv[1:])
    cell = "ahv_cmp32_1"
    if "--cell" in words:
        place = words.index("--cell")
        if place + 1 >= len(words):
            print("hazard: --cell needs a cell name", file=sys.stderr)
            return 1
        cell = words[place + 1]
        del words[place:place + 2]
    try:
        configure(cell)
    except HazardError as error:
        print(f"hazard: error: {error}", file=sys.stderr)
        return 1
    arguments = [word for word in words if not word.startswith("--")]
    mismatch = "--mismatch" in words
    directory = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not directory:
        print("hazard: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    nominal_vdd = os.environ.get("SIGNOFF_VDD")
    corner = os.environ.get("SIGNOFF_CORNER", "an unnamed corner")
    path = Path(directory) / WAVES_FILE
    print(f"hazard: reading {path}")

    # Measure both copies
    required = set(MISMATCH_CHANGES) if mismatch else None
    try:
        if mismatch and not required:
            raise HazardError("the mismatch deck has no change to apply")
        vdd = float(nominal_vdd) if nominal_vdd else None
        table = truth_post.expected_table(truth_post.CELLS[CELL])
        waves = read_waves(path, WAVE_COLUMNS)
        print(f"hazard: {len(waves['time'])} time points to {waves['time'][-1] * 1e9:g} ns")
        results = measure_copies(waves, table, vdd, required)
        seconds = read_cpu(directory)
    except (HazardError, truth_post.TruthError, ValueError) as error:
        print(f"hazard: error: {error}", file=sys.stderr)
        return 1
    held = len(results["light"][0])
    if mismatch:
        print(f"hazard: the {len(required)} listed changes found in both copies, {held} with an output that must hold")
    else:
        print(f"hazard: all {len(INPUTS) * 2 ** len(INPUTS)} single-input changes found in both copies, "
              f"{held} with an output that must hold")

    # Write the table, then the figures
    out = Path(directory) / TABLE_FILE
    out.write_text("\n".join(table_lines(results, corner)) + "\n")
    print(f"hazard: wrote {out}")
    for copy, (records, excursions) in results.items():
        print("\n".join(report(records, excursions, copy)))
    every = {(copy, *key): record for copy, (records, _) in results.items() for key, record in records.items()}
    print(f"dip_pct = {max(record[0] for record in every.values()):.4f}")
    print(f"crossings = {sum(crossings(records) for records, _ in results.values())}")
    print(f"driven_crossings = {sum(driven_crossings(excursions) for _, excursions in results.values())}")
    print(f"hazard: ngspice used {seconds:.1f} core-seconds at {corner}")
    print(f"core_seconds = {seconds:.2f}")
    if mismatch:
        return 0

    # List what the mismatch deck leaves out, for a cell that has one
    if MISMATCH_CHANGES:
        missing = unsampled(results)
        for before, port, output in missing:
            print(f"hazard: {change(before, port)} moves {output} past {MOVE_BAND:.0%} of VDD, "
                  "but the mismatch deck does not apply it")
        if corner in NOMINAL:
            print(f"unsampled_moves = {len(missing)}")
    print(f"past_half_ns = {max(record[1] for record in every.values()):.4f}")
    print(f"recovery_ns = {max(record[2] for record in every.values()):.4f}")
    print(f"driven_pct = {max(max(excursions.values()) for _, excursions in results.values()):.4f}")

    # Time the held outputs against the Liberty of this corner
    path = Path(LIBERTY.format(corner=corner))
    margins = {}
    try:
        library = read_library(path)
        for copy, (suffix, extra) in COPIES.items():
            found = timing_margins(copy_waves(waves, suffix), table, library, vdd, extra)
            margins.update({(copy, *key): value for key, value in found.items()})
    except (HazardError, LibertyError) as error:
        print(f"hazard: error: {error}", file=sys.stderr)
        return 1
    for key in sorted(margins, key=lambda item: (item[0], item[1], INPUTS.index(item[2]), OUTPUTS.index(item[3]))):
        margin, arc, back, slew = margins[key]
        print(f"hazard: {key[0]}: {describe(key[1:])}: back across half VDD {back:.4f} ns after the input, "
              f"slowest arc {arc:.4f} ns at a pin slew of {slew:.4f} ns, margin {margin:.4f} ns")
    key = least_margin(margins)
    print(f"hazard: least timing margin with the {key[0]} load at {describe(key[1:])}, from {path}")
    print(f"timing_margin_ns = {margins[key][0]:.4f}")
    return 0


def least_margin(margins):
    """The key of the least margin; the first in sorted order on a tie."""
    return min(sorted(margins, key=lambda item: (item[0], item[1], INPUTS.index(item[2]), OUTPUTS.index(item[3]))),
               key=lambda item: margins[item][0])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
