"""One characterisation job: a cell's input pin at one corner"""

import resource
import time
from collections import namedtuple
from pathlib import Path

from ahv.characterise import tables
from ahv.characterise.function import states, transitions, value
from ahv.characterise.simulate import (SimulationError, Transient, leakage_deck, measure, ramp,
                                       read_currents, read_data, run_ngspice, transient_deck)

# Screening window after the ramp (s): long enough for the slowest corner at the largest load
SCREEN_WINDOW = 25e-9

# Full-table window: this many times the settling time estimated from the screen, plus a margin
WINDOW_FACTOR = 3.0
WINDOW_MARGIN = 0.5e-9

# VPWR's charge growth over the load range must come within this many loads of a whole count
LOAD_COUNT_TOLERANCE = 0.3

# Table indices of one cell at one corner: input slews (ns) and output loads (pF)
Indices = namedtuple("Indices", "slews loads")


def side_key(edge, side):
    return (edge, tuple(sorted(side.items())))


def describe(key):
    edge, side = key
    return f"{edge} with " + (" ".join(f"{name}={value}" for name, value in side) or "no side input")


def sense_of(edge, out_edge):
    return "positive_unate" if edge == out_edge else "negative_unate"


def groups(model, pin):
    """Map each output, output edge and sense to the input edges and side states that cause it."""
    found = {}
    for output in model.outputs:
        for edge in ("rise", "fall"):
            for side, out_edge in transitions(model, pin, output, edge):
                found.setdefault((output, out_edge, sense_of(edge, out_edge)), []).append(side_key(edge, side))
    return found


def moves_of(model, pin, key):
    """Return the outputs that an input edge in a side state moves, with their edges."""
    edge, side = key
    side = dict(side)
    start = 0 if edge == "rise" else 1
    found = {}
    for output in model.outputs:
        before = value(model, output, {**side, pin: start})
        after = value(model, output, {**side, pin: 1 - start})
        if before != after:
            found[output] = "rise" if after else "fall"
    return found


def simulate(model, corner, options, netlist, folder, name, pin, plan, indices):
    """Run a list of (key, slew index, load index, window) and measure each."""
    slew_index, load_index = indices
    transients = [Transient(pin, key[0], dict(key[1]), slew_index[i] * 1e-9, load_index[j], window)
                  for key, i, j, window in plan]
    deck = transient_deck(model, corner, options, netlist, transients, name)
    run_ngspice(deck, folder, name, f"{model.name} {corner.name} {pin} {name}")
    results = {}
    for index, ((key, i, j, _window), transient) in enumerate(zip(plan, transients)):
        what = (f"{model.name} {corner.name} {pin} {describe(key)}, "
                f"slew {slew_index[i]} ns, load {load_index[j]} pF")
        data = read_data(Path(folder) / f"{name}.{index}.txt", what)
        results[(key, i, j)] = measure(data, model, transient, moves_of(model, pin, key), corner.vdd, what)
    return results


def settle_bound(screened, point, size):
    """Return the longest screened settling time at the corners of the screened cell around a point."""
    corners = tables.enclosing(point, size)
    values = [result["settle"] for (key, i, j), outputs in screened.items() if (i, j) in corners
              for result in outputs["outputs"].values()]
    if not values:
        raise SimulationError(f"no screened settling time around point {point[0]},{point[1]}")
    return max(values)


def signature(model, pin, key):
    """Return what a side state's edge does: the input edge and each output it moves, with its edge."""
    return (key[0], tuple(sorted(moves_of(model, pin, key).items())))


def standing_twins(model, pin, keys, screened, screen):
    """Map each side state to the twin that is simulated for it between screened points."""
    figures = {}
    for key in keys:
        values = []
        for output in sorted(moves_of(model, pin, key)):
            values += [screened[(key, i, j)]["outputs"][output][name] for name in ("delay", "slew")
                       for i, j in screen]
        figures[key] = (signature(model, pin, key), values)
    return tables.twins(figures)


def chosen_states(arc_groups, screened, standing, size):
    """Return the side states to simulate at each point off the screen, for every output edge.

    A state is taken where it comes near the slowest delay or the slowest output slew, because
    the table's slew is the greatest over the states simulated at a point.
    """
    screen = tables.screen(size)
    chosen = {}
    for i in range(size):
        for j in range(size):
            if (i, j) in screen:
                continue
            corners = tables.enclosing((i, j), size)
            found = set()
            for group, members in sorted(arc_groups.items()):
                output = group[0]
                for name in ("delay", "slew"):
                    candidates = {key: [screened[(key, *corner)]["outputs"][output][name] for corner in corners]
                                  for key in members}
                    found |= {standing[key] for key in tables.contenders(candidates)}
            chosen[(i, j)] = sorted(found)
    return chosen


def core_seconds():
    """Return the processor time of this process and of its finished ngspice runs."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.process_time() + children.ru_utime + children.ru_stime


def load_growth(results, key, i, loads, vdd):
    """Return how many C V VPWR's charge grows by from the smallest to the largest load, at slew row i."""
    last = len(loads) - 1
    growth = results[(key, i, last)]["supply_charge"] - results[(key, i, 0)]["supply_charge"]
    return growth / ((loads[last] - loads[0]) * 1e-12 * vdd)


def rising_outputs(results, key):
    """Return how many outputs rise in a side state's edge."""
    return sum(1 for result in results[(key, 0, 0)]["outputs"].values() if result["edge"] == "rise")


def supplied_loads(screened, key, loads, vdd, held=0):
    """Count the rising loads that VPWR charges in a side state, from its charge against load.

    Between the smallest and the largest load, VPWR's charge grows by C V for each rising load
    that it charges, and stays flat where an input charges the load through a pass gate. VPWR
    may charge some of several rising loads and an input the others (ahv_cmp42_1, whose COUT
    follows X3 while its SUM comes from the inverter of sum1); the count comes off the
    transient's energy all the same, because every output at a point has the same load. Where
    a rising load is shared between VPWR and an input, so that the growth lies between 0 and
    the number of rising loads but more than the tolerance from a whole count, None is
    returned and the share is measured row by row.

    held counts the outputs that the edge leaves where they were. Where VPWR charges every
    rising load, charge beyond them, up to one load for each held output, is a glitch on a
    held output that goes back to ground (the CARRY race of a stage, at slow input slews), so
    it stays in the energy and the count is the rising loads.
    """
    last = len(loads) - 1
    counts = [load_growth(screened, key, i, loads, vdd) for i in (0, last)]
    rising = rising_outputs(screened, key)
    count = round(counts[0])
    whole = all(abs(value - count) <= LOAD_COUNT_TOLERANCE for value in counts) and 0 <= count <= rising
    glitch = all(rising - LOAD_COUNT_TOLERANCE <= value <= rising + held + LOAD_COUNT_TOLERANCE for value in counts)
    if not whole and glitch:
        return rising
    if not whole and rising and all(-LOAD_COUNT_TOLERANCE <= value <= rising + LOAD_COUNT_TOLERANCE
                                    for value in counts):
        return None
    if not whole:
        raise SimulationError(f"{describe(key)}: VPWR's charge grows by {counts[0]:.2f} and {counts[1]:.2f} "
                              f"C V with the load, so it can't be told which of {rising} rising loads it charges")
    return count


def supplied_rows(results, key, count, loads, vdd, rising=1, rows=None):
    """Return VPWR's share of the rising loads at every slew row.

    That is the whole count, or where VPWR shares a load the growth measured at each of rows
    (every row by default) and taken linearly in the index between them.
    """
    size = len(loads)
    if count is not None:
        return [count] * size
    measured = {}
    for i in rows if rows is not None else range(size):
        share = load_growth(results, key, i, loads, vdd)
        if not -LOAD_COUNT_TOLERANCE <= share <= rising + LOAD_COUNT_TOLERANCE:
            raise SimulationError(f"{describe(key)}: VPWR's charge grows by {share:.2f} C V with the load at "
                                  f"slew row {i}, outside a share of its {rising} rising loads")
        measured[i] = share
    if 0 not in measured or size - 1 not in measured:
        raise SimulationError(f"{describe(key)}: VPWR's share is not measured at the first and last slew rows")
    shares = []
    for i in range(size):
        lower = max(row for row in measured if row <= i)
        upper = min(row for row in measured if row >= i)
        if lower == upper:
            shares.append(measured[i])
        else:
            shares.append(measured[lower] + (measured[upper] - measured[lower]) * (i - lower) / (upper - lower))
    return shares


def energy(result, supplied, load, vdd):
    """Return a transient's energy: VPWR's beyond static, less C V2 of every rising load that VPWR charged.

    supplied is the number of rising loads that VPWR charges, or its share of the one it shares.

    Every output that the transient moves takes this figure, so a falling output's table does not
    carry the load that another output charged in the same edge.
    """
    return result["supply_energy"] - supplied * load * 1e-12 * vdd * vdd


def table_point(results, contenders, output):
    """Return one table point from the results of the states simulated there.

    The delay is the slowest state's. The slew is the greatest over the contenders, because a
    faster state can give the slower edge.
    """
    key = tables.slowest({key: [result["outputs"][output]["delay"]] for key, result in results.items()})
    missing = [describe(other) for other in contenders if other not in results]
    if missing:
        raise SimulationError(f"no result of {', '.join(missing)} at this point")
    return {"delay": results[key]["outputs"][output]["delay"],
            "slew": max(results[other]["outputs"][output]["slew"] for other in contenders),
            "states": describe(key)}


def booking_output(model, moves):
    """Return the output that an edge's energy is booked on: the first in the model that the edge moves."""
    for output in model.outputs:
        if output in moves:
            return output
    raise SimulationError(f"{model.name}: an edge that moves no output has no energy to book")


def booked_energies(model, pin, keys, screened, supplied, loads, vdd):
    """Return each output edge's energy on the screen grid: the mean over the edges that move it.

    An edge's energy counts once, on its booking output, and as zero on every other output that
    it moves, so that a power tool adding the tables of every output that toggles books it once.
    """
    axis = tables.screen_axis(len(loads))
    found = {}
    for output in model.outputs:
        for edge in ("rise", "fall"):
            events = [key for key in keys if moves_of(model, pin, key).get(output) == edge]
            if not events:
                continue
            booked = [key for key in events if booking_output(model, moves_of(model, pin, key)) == output]
            found[(output, edge)] = [[sum(energy(screened[(key, i, j)], supplied[key][i], loads[j], vdd)
                                          for key in booked) / len(events) for j in axis] for i in axis]
    return found


def run_pin(model, corner, options, netlist, folder, pin, indices):
    """Characterise one input pin: screen every side state, then each point with the states near its slowest."""
    began = core_seconds()
    wall = time.time()
    arc_groups = groups(model, pin)
    keys = sorted({key for members in arc_groups.values() for key in members})
    slew_index, load_index = indices
    size = len(slew_index)
    if len(load_index) != size:
        raise tables.TableError(f"{model.name}: {size} slews and {len(load_index)} loads; tables must be square")
    screen = tables.screen(size)

    # Screen every side state on the grid
    plan = [(key, i, j, ramp(Transient(pin, key[0], {}, slew_index[i] * 1e-9, 0, 0))[1] + SCREEN_WINDOW)
            for key in keys for i, j in screen]
    screened = simulate(model, corner, options, netlist, folder, "screen", pin, plan, indices)

    # Pick the states to simulate between screened points
    picks = {}
    for group, members in sorted(arc_groups.items()):
        output = group[0]
        picks[group] = tables.slowest({key: [screened[(key, i, j)]["outputs"][output]["delay"] for i, j in screen]
                                       for key in members})
    standing = standing_twins(model, pin, keys, screened, screen)
    chosen = chosen_states(arc_groups, screened, standing, size)

    # Run every chosen state at its points
    plan = []
    for (i, j), states in sorted(chosen.items()):
        for key in states:
            start, stop = ramp(Transient(pin, key[0], {}, slew_index[i] * 1e-9, 0, 0))
            window = stop + WINDOW_FACTOR * settle_bound(screened, (i, j), size) + WINDOW_MARGIN
            plan.append((key, i, j, window))
    full = simulate(model, corner, options, netlist, folder, "table", pin, plan, indices)

    # Tell which loads VPWR charges in each state
    rows = tables.screen_axis(size)
    supplied = {}
    for key in keys:
        held = len(model.outputs) - len(moves_of(model, pin, key))
        count = supplied_loads(screened, key, load_index, corner.vdd, held)
        supplied[key] = supplied_rows(screened, key, count, load_index, corner.vdd, rising_outputs(screened, key),
                                      rows)

    # Assemble each table point by point
    arcs = {}
    kept = {}
    for group, members in sorted(arc_groups.items()):
        output = group[0]
        table = {"delay": [], "slew": [], "states": []}
        simulated = set()
        for i in range(size):
            rows_found = {name: [] for name in table}
            for j in range(size):
                if (i, j) in screen:
                    results = {key: screened[(key, i, j)] for key in members}
                else:
                    results = {key: full[(key, i, j)] for key in chosen[(i, j)] if key in members}
                simulated |= set(results)
                found = table_point(results, sorted(results), output)
                for name in table:
                    rows_found[name].append(found[name])
            for name in table:
                table[name].append(rows_found[name])
        arcs[group] = table
        kept[group] = sorted(simulated)

    # Book each edge's energy on one output
    energies = booked_energies(model, pin, keys, screened, supplied, load_index, corner.vdd)

    # Pin capacitance: charge over swing at the smallest load, the worst state and edge
    charges = [abs(result["charge"]) for (key, i, j), result in screened.items() if j == 0]
    capacitance = max(charges) / corner.vdd

    return {"pin": pin, "arcs": arcs, "energy": energies, "picks": {" ".join(group): describe(k) for group, k in picks.items()},
            "kept": {" ".join(group): [describe(k) for k in keys] for group, keys in kept.items()},
            "capacitance": capacitance, "transients": len(screened) + len(full),
            "core_seconds": core_seconds() - began, "wall_seconds": time.time() - wall}


def run_leakage(model, corner, options, netlist, folder):
    """Return the static power (W) from all sources in every input state."""
    all_states = states(model.inputs)
    deck = leakage_deck(model, corner, options, netlist, all_states, "leakage")
    what = f"{model.name} {corner.name} leakage"
    log = run_ngspice(deck, folder, "leakage", what)
    found = []
    for state, currents in zip(all_states, read_currents(log, model, all_states, what)):
        power = -currents["vvpwr"] * corner.vdd
        power -= sum(currents[f"v{pin.lower()}"] * (corner.vdd if state[pin] else 0) for pin in model.inputs)
        found.append((state, power))
    return found
