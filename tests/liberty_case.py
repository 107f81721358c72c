"""Small Liberty cases"""

# Table indices, around the views' operating point of 0.1 ns and 0.01 pF
SLEWS = (0.05, 0.2)
LOADS = (0.005, 0.03)
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def plane(value):
    """Return a 2 x 2 table that reads value at 0.1 ns and 0.01 pF and grows with slew and load.

    A plane is exact under bilinear interpolation, so the value read back at the operating point is the
    figure written here, while a read at any other point is not.
    """
    rows = [[value * (1 + (slew - 0.1) + 10 * (load - 0.01)) for load in LOADS] for slew in SLEWS]
    return ", ".join('"' + ", ".join(f"{entry:.9g}" for entry in row) + '"' for row in rows)


def table(kind, value):
    return [f"{kind} (template) {{",
            f'  index_1 ("{", ".join(f"{slew:g}" for slew in SLEWS)}");',
            f'  index_2 ("{", ".join(f"{load:g}" for load in LOADS)}");',
            f"  values ({plane(value)});",
            "}"]


def cell(name, area, leakage, arcs):
    """Return a cell group; arcs maps (related, output) to (timing groups, (rise energy, fall energy)).

    Each timing group is the figures of cell_rise, cell_fall, rise_transition and fall_transition in
    that order, in ns; energies are in pJ.
    """
    lines = [f'cell ("{name}") {{', f"  area : {area:g};", f"  cell_leakage_power : {leakage:g};"]
    outputs = list(dict.fromkeys(output for _related, output in arcs))
    for output in outputs:
        lines += [f'  pin ("{output}") {{', "    direction : output;"]
        for (related, arc_output), (timings, energy) in arcs.items():
            if arc_output != output:
                continue

            # Timing groups, one a sense
            for sense, figures in zip(("positive_unate", "negative_unate"), timings):
                lines += ["    timing () {", f'      related_pin : "{related}";', f"      timing_sense : {sense};"]
                for kind, value in zip(TABLES, figures):
                    lines += ["      " + line for line in table(kind, value)]
                lines.append("    }")

            # Energy of both output edges
            lines += ["    internal_power () {", f'      related_pin : "{related}";']
            for kind, value in zip(("rise_power", "fall_power"), energy):
                lines += ["      " + line for line in table(kind, value)]
            lines.append("    }")
        lines.append("  }")
    lines.append("}")
    return lines


def library(name, cells):
    """Return the text of a library of cell groups."""
    lines = [f"library ({name}) {{", '  time_unit : "1ns";', "  capacitive_load_unit (1, pf);"]
    for group in cells:
        lines += ["  " + line for line in group]
    lines.append("}")
    return "\n".join(lines) + "\n"
