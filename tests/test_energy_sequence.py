"""Energy of a sequence of edges against the Liberty"""

import re
from pathlib import Path

import pytest

from ahv.characterise.liberty import find_pin, lookup, read_library
from ahv.characterise.setup import corners, header, read_config, spice_options
from ahv.characterise.simulate import read_data, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
CONFIG = read_config("signoff/ahv.toml", ROOT)
CORNER = {corner.name: corner for corner in corners(CONFIG)}["tt_025C_3v30"]
CELL = "ahv_fa_1"
INPUTS = ["A", "B", "CI"]
OUTPUTS = ["SUM", "COUT"]

# A grid point of the energy tables: 0.2 ns slew (20 to 80%) and 10 fF on each output
SLEW = 0.2
LOAD = 0.01
HOLD = 5.0

# The summed energy must come within this share of ngspice's
TOLERANCE = 0.05


def walk():
    """Return states from 0 that make every single-input change of every state exactly once."""
    left = {state: [state ^ (1 << bit) for bit in range(len(INPUTS))] for state in range(2 ** len(INPUTS))}
    stack, path = [0], []
    while stack:
        state = stack[-1]
        if left[state]:
            stack.append(left[state].pop())
        else:
            path.append(stack.pop())
    return path[::-1]


def bits(state):
    return {pin: (state >> (len(INPUTS) - 1 - index)) & 1 for index, pin in enumerate(INPUTS)}


def outputs(state):
    value = bits(state)
    count = value["A"] + value["B"] + value["CI"]
    return {"SUM": count & 1, "COUT": count >> 1}


def sequence_deck(states):
    vdd = CORNER.vdd
    ramp = SLEW / 0.6
    lines = [f"{CELL} energy of a sequence"] + header(CORNER, spice_options(CONFIG))
    lines += [f".include {ROOT / 'build' / 'extracted' / f'{CELL}.spice'}",
              f"xdut a b ci sum cout vpwr 0 {CELL}", f"vvpwr vpwr 0 {vdd}",
              f"csum sum 0 {LOAD}p", f"ccout cout 0 {LOAD}p"]
    for pin in INPUTS:
        points = [(0.0, bits(states[0])[pin] * vdd)]
        for step, state in enumerate(states[1:], 1):
            start = step * HOLD
            level = bits(state)[pin] * vdd
            if level != points[-1][1]:
                points += [(start, points[-1][1]), (start + ramp, level)]
        points.append((len(states) * HOLD, points[-1][1]))
        pwl = " ".join(f"{time:g}n {level:g}" for time, level in points)
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl({pwl})")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {len(states) * HOLD}n 0 20p", "wrdata sequence.txt i(vvpwr)", ".endc", ".end", ""]
    return "\n".join(lines)


def test_summed_energy_of_every_edge_against_ngspice(tmp_path):
    states = walk()
    assert len(states) == 25
    library = read_library(ROOT / "lib" / f"ahv__{CORNER.name}.lib")
    vdd = CORNER.vdd
    print(f"checking the 24 single-input changes of {CELL} in one run, {SLEW} ns and {LOAD * 1000:g} fF, "
          f"against the Liberty's energy at {CORNER.name}")

    # Add the Liberty's energy of every output that toggles, and C V2 of every rising load
    booked = every = loads = 0.0
    for before, after in zip(states, states[1:]):
        (pin,) = [name for name in INPUTS if bits(before)[name] != bits(after)[name]]
        for output in OUTPUTS:
            old, new = outputs(before)[output], outputs(after)[output]
            if old == new:
                continue
            kind = "rise_power" if new else "fall_power"
            (power,) = [group for group in find_pin(library, CELL, output).get_groups("internal_power")
                        if str(group["related_pin"]).strip('"') == pin]
            booked += lookup(power, kind, SLEW, LOAD) * 1e-12
            if new:
                loads += LOAD * 1e-12 * vdd * vdd
    predicted = booked + loads

    # Integrate VPWR's energy over the run; leakage of a few pW over 120 ns is left in
    run_ngspice(sequence_deck(states), tmp_path, "sequence", "energy sequence")
    data = read_data(tmp_path / "sequence.txt", "energy sequence")
    times, current = data["time"], data["i(vvpwr)"]
    measured = -sum((t1 - t0) * (i0 + i1) / 2 for t0, t1, i0, i1 in zip(times, times[1:], current, current[1:])) * vdd
    print(f"  Liberty {booked * 1e15:.1f} fJ internal and {loads * 1e15:.1f} fJ of rising loads, "
          f"{predicted * 1e15:.1f} fJ in all; ngspice {measured * 1e15:.1f} fJ")
    assert predicted == pytest.approx(measured, rel=TOLERANCE)
