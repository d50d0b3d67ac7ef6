"""Datasheets from the Liberty views and the kit's own tables"""

import importlib
import math
import tomllib
from itertools import product
from pathlib import Path

from . import liberty, logic, sequential
from .char import CharError, corners, lef_area
from .simulator import LIMITS
from ..tech import kit_root

VIEWS_COMMAND = "python -m optra views"
SITE = 0.48
KIT_LIB = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
KIT_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
MIDDLE = 3
LOAD_POINTS = (1, 3, 5)

# Kit composites: each path is a list of (kit cell, input pin, output pin); every stage inverts
COMPOSITES = {
    "op_maj3_1": {
        "cells": ["sg13g2_nand2_1", "sg13g2_o21ai_1", "sg13g2_nand2_1"],
        "inverting": False,
        "paths": {
            "A": [[("sg13g2_nand2_1", "A", "Y"), ("sg13g2_nand2_1", "A", "Y")],
                  [("sg13g2_o21ai_1", "A1", "Y"), ("sg13g2_nand2_1", "B", "Y")]],
            "B": [[("sg13g2_nand2_1", "B", "Y"), ("sg13g2_nand2_1", "A", "Y")],
                  [("sg13g2_o21ai_1", "A2", "Y"), ("sg13g2_nand2_1", "B", "Y")]],
            "C": [[("sg13g2_o21ai_1", "B1", "Y"), ("sg13g2_nand2_1", "B", "Y")]],
        },
    },
    "op_mino3_1": {
        "cells": ["sg13g2_a22oi_1", "sg13g2_or2_1"],
        "inverting": True,
        "paths": {
            "A": [[("sg13g2_a22oi_1", "A1", "Y")],
                  [("sg13g2_or2_1", "A", "X"), ("sg13g2_a22oi_1", "B2", "Y")]],
            "B": [[("sg13g2_a22oi_1", "A2", "Y")],
                  [("sg13g2_or2_1", "B", "X"), ("sg13g2_a22oi_1", "B2", "Y")]],
            "C": [[("sg13g2_a22oi_1", "B1", "Y")]],
        },
    },
}
NON_INVERTING = {"sg13g2_or2_1", "sg13g2_dlygate4sd3_1"}

# Filter composites: the kit delay cell drives input B of op_maj3_1's voter and X feeds back to C, so the voter
# holds X until A and the delayed A agree. The held X sensitises one voter path for each output edge, so each
# edge has its own path, the nand2 pair for a rising X and the o21ai into the last nand2 for a falling X.
# The page states the bench's conditions from its module and the rows' limits from the specification.
FILTERS = {
    "op_tfilt_1": {"delay": "sg13g2_dlygate4sd3_1", "voter": "op_maj3_1", "figure": "tfilt.width_ns",
                   "module": "benches.tfilt", "command": "signoff sim signoff/optra.toml tfilt",
                   "short": "tfilt_short_removed", "long": "tfilt_long_passed"},
}
COMPOSITES["op_tfilt_1"] = {
    "cells": ["sg13g2_dlygate4sd3_1", "sg13g2_nand2_1", "sg13g2_o21ai_1", "sg13g2_nand2_1"],
    "inverting": False,
    "paths": {
        "A": {True: [[("sg13g2_dlygate4sd3_1", "A", "X"), ("sg13g2_nand2_1", "B", "Y"), ("sg13g2_nand2_1", "A", "Y")]],
              False: [[("sg13g2_dlygate4sd3_1", "A", "X"), ("sg13g2_o21ai_1", "A2", "Y"),
                       ("sg13g2_nand2_1", "B", "Y")]]},
    },
}

# Register composites: three kit flip-flops, each driving one input of a voter composite above
REGISTERS = {
    "op_tmrdff_1": {"register": "sg13g2_dfrbp_1", "voter": "op_maj3_1", "inputs": ("A", "B", "C")},
}
for _name, _spec in REGISTERS.items():
    COMPOSITES[_name] = {"cells": [_spec["register"]] * 3 + COMPOSITES[_spec["voter"]]["cells"],
                         "inverting": COMPOSITES[_spec["voter"]]["inverting"]}


class DatasheetError(Exception):
    pass


def kit_sites(cells):
    """Width in sites of each kit cell from the kit's LEF."""
    text = (kit_root() / KIT_LEF).read_text()
    sites = {}
    for name in set(cells):
        start = text.find(f"MACRO {name}\n")
        if start < 0:
            raise DatasheetError(f"{KIT_LEF}: no MACRO {name}")
        size = text[start:].split("SIZE", 1)[1].split()
        sites[name] = round(float(size[0]) / SITE)
    return sum(sites[name] for name in cells)


def to_kit(transition):
    """Kit slew (20% to 80%) of our ramp whose 30% to 70% time is transition."""
    return transition * 1.5


def from_kit(slew):
    return slew / 1.5


def path_figures(corner, path, transition, load, out_rising, vdd):
    """Delay (ns) and internal energy (pJ) of one kit path to an output edge, read from the kit's tables."""
    lib = kit_root() / KIT_LIB.format(corner=corner)
    rising = [None] * len(path)
    edge = out_rising
    for k in range(len(path) - 1, -1, -1):
        rising[k] = edge
        if path[k][0] not in NON_INVERTING:
            edge = not edge
    delay, energy, slew = 0.0, 0.0, to_kit(transition)
    for k, (cell, pin, output) in enumerate(path):
        if k + 1 < len(path):
            next_cell, next_pin, _ = path[k + 1]
            stage_load = liberty.kit_pin_capacitance(lib, next_cell, next_pin)
        else:
            stage_load = load
        up = rising[k]
        delay += liberty.lookup(liberty.kit_table(lib, cell, output, pin, "cell_rise" if up else "cell_fall"),
                                slew, stage_load)
        energy += liberty.lookup(liberty.kit_table(lib, cell, output, pin, "rise_power" if up else "fall_power"),
                                 slew, stage_load)
        if k + 1 < len(path) and up:
            energy += stage_load * vdd * vdd
        slew = liberty.lookup(liberty.kit_table(lib, cell, output, pin,
                                                "rise_transition" if up else "fall_transition"), slew, stage_load)
    return delay, energy


def composite(cell, corner, pin, transition, load, vdd):
    """Slowest kit path from pin: delay and energy for each output edge, {True: (ns, pJ), False: ...}."""
    found = {}
    for out_rising in (True, False):
        paths = COMPOSITES[cell]["paths"][pin]
        if isinstance(paths, dict):
            paths = paths[out_rising]
        found[out_rising] = max(path_figures(corner, path, transition, load, out_rising, vdd) for path in paths)
    return found


def value(table, i, j):
    return table.values[i][j]


def function_rows(cell):
    inputs = [p.name for p in cell.pins if p.direction == "input"]
    outputs = [p for p in cell.pins if p.direction == "output"]
    rows = ["| " + " | ".join(inputs + [p.name for p in outputs]) + " |",
            "|" + "---|" * (len(inputs) + len(outputs))]
    for bits in product((0, 1), repeat=len(inputs)):
        values = dict(zip(inputs, bits))
        outs = [str(logic.expression_value(p.function, values)) for p in outputs]
        rows.append("| " + " | ".join([str(b) for b in bits] + outs) + " |")
    return rows


def axis_top(slowest):
    """Top of the delay axis: 10% above the slowest delay, rounded up to one significant digit below 1 ns."""
    wanted = slowest * 1.1
    if wanted >= 1:
        return round(wanted + 0.5)
    exponent = math.floor(math.log10(wanted))
    return float(f"{math.ceil(round(wanted / 10 ** exponent, 9)) * 10 ** exponent:.1g}")


def capacitance_rows(inputs, cells, corners):
    """Table rows of each input pin's capacitance at every corner, in fF."""
    rows = []
    for pin in inputs:
        caps = []
        for corner in corners:
            mine = next(p for p in cells[corner].pins if p.name == pin.name)
            caps.append(f"{mine.capacitance * 1000:.2f}" if mine.capacitance is not None else "")
        kind = "input, clock" if pin.clock else pin.direction
        rows.append(f"| {pin.name} | {kind} | " + " | ".join(caps) + " |")
    return rows


def svg_plot(name, series, loads):
    """Delay against load, one polyline per series of (label, colour, [ns])."""
    width, height, left, bottom, top, right = 620, 300, 60, 40, 20, 230
    span_x = width - left - right
    span_y = height - top - bottom
    most = axis_top(max(max(values) for _, _, values in series))

    def px(load):
        return left + span_x * load / loads[-1]

    def py(delay):
        return top + span_y * (1 - delay / most)

    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" font-family="sans-serif" '
             f'font-size="11">',
             f'<rect x="{left}" y="{top}" width="{span_x}" height="{span_y}" fill="none" stroke="black"/>']
    for k in range(5):
        load = loads[-1] * k / 4
        parts.append(f'<text x="{px(load):.1f}" y="{height - bottom + 15}" text-anchor="middle">{load * 1000:g}</text>')
        delay = most * k / 4
        parts.append(f'<text x="{left - 5}" y="{py(delay) + 4:.1f}" text-anchor="end">{delay:.3g}</text>')
    parts.append(f'<text x="{left + span_x / 2}" y="{height - 5}" text-anchor="middle">load (fF)</text>')
    parts.append(f'<text x="12" y="{top + span_y / 2}" transform="rotate(-90 12 {top + span_y / 2})" '
                 f'text-anchor="middle">delay (ns)</text>')
    for k, (label, colour, values) in enumerate(series):
        points = " ".join(f"{px(x):.1f},{py(y):.1f}" for x, y in zip(loads, values))
        parts.append(f'<polyline points="{points}" fill="none" stroke="{colour}" stroke-width="1.5"/>')
        parts.append(f'<line x1="{width - right + 10}" y1="{top + 12 + 16 * k}" x2="{width - right + 30}" '
                     f'y2="{top + 12 + 16 * k}" stroke="{colour}" stroke-width="1.5"/>')
        parts.append(f'<text x="{width - right + 35}" y="{top + 16 + 16 * k}">{label}</text>')
    parts.append("</svg>")
    return f"<!-- Generated by python -m optra views for {name}; rebuild rather than edit. -->\n" + "\n".join(parts) + "\n"


def worst(cell, edge_table, i, j):
    """Slowest arc of a cell at one grid point: (related pin, value)."""
    output = next(p for p in cell.pins if p.direction == "output")
    return max(((t.related_pin, value(getattr(t, edge_table), i, j)) for t in output.timing), key=lambda x: x[1])


def read_filter_width(path, name, corners):
    """Filter width of each corner in ns from a committed bench record, or None where the file is missing."""
    path = Path(path)
    if not path.is_file():
        return None
    try:
        with open(path, "rb") as handle:
            record = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    spec = FILTERS[name]
    for key, wanted in (("cell", name), ("figure", spec["figure"]), ("command", spec["command"])):
        if record.get(key) != wanted:
            raise DatasheetError(f"{path}: {key} is {record.get(key)!r}, not {wanted!r}")
    widths = record.get("width_ns")
    if not isinstance(widths, dict):
        raise DatasheetError(f"{path}: no [width_ns] table")
    found = {}
    for corner in corners:
        width = widths.get(corner)
        if isinstance(width, bool) or not isinstance(width, (int, float)) or not 0 < width < math.inf:
            raise DatasheetError(f"{path}: width_ns of {corner} is {width!r}, not a positive number of ns")
        found[corner] = float(width)
    extra = sorted(set(widths) - set(corners))
    if extra:
        raise DatasheetError(f"{path}: width_ns names {', '.join(extra)}, which are not corners of the libraries")
    return found


def filter_conditions(name, limits=LIMITS):
    """The filter bench's edge, load, threshold and pulse multiples, and the limits of the specification's short
    and long pulse rows."""
    spec = FILTERS[name]
    bench = importlib.import_module(spec["module"])
    try:
        with open(limits, "rb") as handle:
            rows = {row.get("name"): row for row in tomllib.load(handle).get("spec", [])}
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{limits}: {error}") from None
    found = {"transition": bench.TRANSITION_NS, "load": bench.LOAD_PF, "share": bench.PASS_SHARE,
             "short": bench.SHORT, "long": bench.LONG}
    for key, bound in (("short", "max"), ("long", "min")):
        limit = rows.get(spec[key], {}).get(bound)
        if isinstance(limit, bool) or not isinstance(limit, (int, float)):
            raise DatasheetError(f"{limits}: spec {spec[key]} has no {bound} number")
        found[f"{key}_row"], found[f"{key}_limit"] = spec[key], float(limit)
    return found


def filter_lines(name, pin, output, corners, widths, limits=LIMITS):
    """Filter section of a filter's page, with the bench's conditions, and its widths where they have been
    recorded."""
    spec = FILTERS[name]
    voter = COMPOSITES[spec["voter"]]["cells"]
    bench = filter_conditions(name, limits)
    source = spec["module"].replace(".", "/") + ".py"
    share = "half" if bench["share"] == 0.5 else f"{bench['share']:g} of"
    # Name the kit composite's sensitised path of each output edge
    paths = COMPOSITES[name]["paths"][pin]
    sensitised = {rising: " to ".join(cell for cell, _, _ in paths[rising][0][1:]) for rising in (True, False)}
    lines = [
        "## Filter",
        "",
        f"An edge on {pin} reaches {output} only after {pin} has held its new value for the filter width. Under "
        f"the bench's conditions below, a pulse on {pin} shorter than the filter width leaves {output} short of "
        f"{share} the supply, and one of {bench['short']:g} times the width moves {output} by at most "
        f"{bench['short_limit']:g} of the supply. The Liberty timing describes only edges that stay. Its delay "
        f"from {pin} to {output} is that of an edge after which {pin} holds, and it includes the filter delay. STA "
        f"therefore times {name} as a slow buffer and does not see the pulses that it removes.",
        "",
        f"The filter width is the shortest pulse on {pin}, between the 50% points of straight edges of "
        f"{bench['transition']:g} ns (30% to 70%), that takes {output} across {share} the supply with "
        f"{bench['load'] * 1000:g} fF on {output}, the smaller of the widths of high and low pulses. A faster edge "
        f"on {pin} shortens it, and a slower edge or a larger load on {output} lengthens it. The specification's "
        f"rows {bench['short_row']} and {bench['long_row']} are judged under the same conditions, with pulses of "
        f"{bench['short']:g} and {bench['long']:g} times each polarity's own width. Into a load near "
        f"max_capacitance, a pulse a little longer than the width reaches {output} as a partial swing.",
        "",
        f"The kit composite delays {pin} with {spec['delay']} and feeds the delayed {pin} and {output} into the "
        f"majority voter of {spec['voter']}'s datasheet ({', '.join(voter)}), so that {output} = "
        f"maj({pin}, delayed, {output}) changes only where {pin} and the delayed {pin} agree. Its delay below runs "
        f"through the delay cell and then the voter path that the held {output} sensitises ({sensitised[True]} for "
        f"a rising {output}, {sensitised[False]} for a falling {output}).",
        "",
    ]
    record = f"scans/{name}.toml"
    if widths is None:
        lines += [f"The filter width at each corner is the figure {spec['figure']} of the filter bench "
                  f"({source}), which `{spec['command']}` prints. No run of that bench is recorded yet, "
                  f"so this page gives no width. Record its figures in {record} and run `make views` to add "
                  f"them.", ""]
        return lines
    lines += [f"The filter width is the figure {spec['figure']} of the filter bench ({source}) on the "
              f"extracted netlist, from the run of `{spec['command']}` recorded in {record}.", "",
              "| Corner | Filter width (ns) |", "|---|---|"]
    lines += [f"| {corner} | {widths[corner]:.3f} |" for corner in corners]
    return lines + [""]


def page(name, libraries, command, width_sites, filter_width=None):
    """Markdown datasheet of one cell; libraries maps corner name to a Library, typical first, and a filter's
    filter_width maps corner name to its width in ns where the bench's figures are recorded."""
    corners = list(libraries)
    cells = {corner: next(c for c in libraries[corner].cells if c.name == name) for corner in corners}
    typical = cells[corners[0]]
    output = next(p for p in typical.pins if p.direction == "output")
    inputs = [p for p in typical.pins if p.direction == "input"]
    grid = output.timing[0].cell_rise
    transition = grid.index_1[MIDDLE]
    spec = COMPOSITES[name]
    kit_width = kit_sites(spec["cells"])
    removes = (f", and removes every pulse on {inputs[0].name} shorter than its filter width"
               if name in FILTERS else "")
    lines = [
        f"<!-- Generated by {command} from lib/*.lib and the kit's Liberty; rebuild rather than edit. -->",
        f"# {name}",
        "",
        f"{name} computes {output.name} = {output.function}{removes}. It is {width_sites} sites wide "
        f"({typical.area:g} um2), against {kit_width} sites for its kit composite "
        f"({', '.join(spec['cells'])}).",
        "",
        "## Function",
        "",
        *function_rows(typical),
        "",
    ]
    if name in FILTERS:
        lines += filter_lines(name, inputs[0].name, output.name, corners, filter_width)
    lines += [
        "## Pins",
        "",
        f"Input capacitance is charge over swing, the largest over the states of the other inputs. "
        f"{output.name} drives up to {output.max_capacitance * 1000:g} fF.",
        "",
        "| Pin | Direction | " + " | ".join(f"Capacitance, {c} (fF)" for c in corners) + " |",
        "|---|---|" + "---|" * len(corners),
    ]
    lines += capacitance_rows(inputs, cells, corners)
    lines += ["", "## Delay and transition", "",
              f"Slowest arc and side state at an input transition of {transition:g} ns (30% to 70%), "
              f"delay from 50% to 50%, transition from 30% to 70%.", "",
              "| Corner | Load (fF) | Rise delay (ns) | Fall delay (ns) | Rise transition (ns) | Fall transition (ns) |",
              "|---|---|---|---|---|---|"]
    for corner in corners:
        for j in LOAD_POINTS:
            figures = [worst(cells[corner], table, MIDDLE, j)[1]
                       for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]
            lines.append(f"| {corner} | {grid.index_2[j] * 1000:g} | " + " | ".join(f"{v:.4f}" for v in figures) + " |")
    lines += ["", "## Energy and leakage", "",
              f"Internal energy of the slowest arc at {transition:g} ns and {grid.index_2[MIDDLE] * 1000:g} fF, "
              f"and leakage over every input state.", "",
              "| Corner | Rise energy (fJ) | Fall energy (fJ) | Leakage, mean (pW) | Leakage, range (pW) |",
              "|---|---|---|---|---|"]
    for corner in corners:
        rise = worst(cells[corner], "rise_power", MIDDLE, MIDDLE)[1]
        fall = worst(cells[corner], "fall_power", MIDDLE, MIDDLE)[1]
        leak = [v for _, v in cells[corner].leakage]
        lines.append(f"| {corner} | {rise * 1000:.2f} | {fall * 1000:.2f} | {sum(leak) / len(leak):.1f} | "
                     f"{min(leak):.1f} to {max(leak):.1f} |")
    lines += ["", "## Against the kit composite", "",
              f"The kit composite's figures are read from the kit's typical and slow Liberty files "
              f"(cell_rise, cell_fall, rise_transition, fall_transition, rise_power and fall_power of "
              f"{', '.join(sorted(set(spec['cells'])))}), along the slowest path from each input, each stage loaded by "
              f"the next stage's pin capacitance. The kit's slews run from 20% to 80%, so the input ramp is given "
              f"to its tables as 1.5 times our 30% to 70% transition. The kit energy adds the tables' internal "
              f"energies and the charge of the inner net where it rises.", "",
              "| Corner | Input | Load (fF) | Delay, this cell (ns) | Delay, kit (ns) | Energy, this cell (fJ) | "
              "Energy, kit (fJ) |",
              "|---|---|---|---|---|---|---|"]
    for corner in corners:
        for timing in next(p for p in cells[corner].pins if p.direction == "output").timing:
            j = MIDDLE
            load = grid.index_2[j]
            ours = max(value(timing.cell_rise, MIDDLE, j), value(timing.cell_fall, MIDDLE, j))
            our_energy = value(timing.rise_power, MIDDLE, j) + value(timing.fall_power, MIDDLE, j)
            kit = composite(name, corner, timing.related_pin, transition, load, libraries[corner].voltage)
            kit_delay = max(kit[True][0], kit[False][0])
            kit_energy = kit[True][1] + kit[False][1]
            lines.append(f"| {corner} | {timing.related_pin} | {load * 1000:g} | {ours:.4f} | {kit_delay:.4f} | "
                         f"{our_energy * 1000:.2f} | {kit_energy * 1000:.2f} |")
    lines += ["", "Energies are the sum of the rising and falling output edges; delays are the slower edge.", "",
              "## Delay against load", "", f"![Delay against load]({name}.svg)", ""]
    return "\n".join(lines)


def plot(name, libraries):
    """Slowest delay against load at the middle transition, each corner and the kit composite."""
    colours = ["#1f4e9c", "#b03a2e", "#7f7f7f", "#c0c0c0"]
    series = []
    first = None
    for k, (corner, lib) in enumerate(libraries.items()):
        cell = next(c for c in lib.cells if c.name == name)
        output = next(p for p in cell.pins if p.direction == "output")
        grid = output.timing[0].cell_rise
        first = first or grid
        delays = [max(max(value(t.cell_rise, MIDDLE, j), value(t.cell_fall, MIDDLE, j)) for t in output.timing)
                  for j in range(len(grid.index_2))]
        series.append((f"{name}, {corner}", colours[k], delays))
    for k, corner in enumerate(libraries):
        kit = []
        for load in first.index_2:
            figures = [composite(name, corner, pin, first.index_1[MIDDLE], load, libraries[corner].voltage)
                       for pin in COMPOSITES[name]["paths"]]
            kit.append(max(max(f[True][0], f[False][0]) for f in figures))
        series.append((f"kit, {corner}", colours[2 + k], kit))
    return svg_plot(name, series, first.index_2)


# Registers

def _kit_lib(corner):
    return kit_root() / KIT_LIB.format(corner=corner)


def _one(cell, pin, timing_type):
    """The timing group of TIMING_TYPE without a condition on PIN of CELL."""
    found = [t for p in cell.pins if p.name == pin for t in p.timing if t.timing_type == timing_type and t.when is None]
    if len(found) != 1:
        raise DatasheetError(f"{cell.name}: pin {pin} has {len(found)} {timing_type} groups without a condition")
    return found[0]


def _state_text(values):
    return ", ".join(f"{pin} = {bit}" for pin, bit in values.items())


def _holds(when, values, where):
    try:
        return logic.expression_value(when, values)
    except logic.LogicError as error:
        raise DatasheetError(f"{where}: condition {when} at {_state_text(values)}: {error}") from None


def _group_at(groups, values, where, plain=False):
    """The one internal_power group whose condition holds at VALUES; with PLAIN, the group without a condition
    where no condition holds."""
    found = [g for g in groups if g.when is not None and _holds(g.when, values, where)]
    if not found and plain:
        found = [g for g in groups if g.when is None]
    if not found:
        raise DatasheetError(f"{where} has no internal_power group that holds at {_state_text(values)}")
    if len(found) > 1:
        conditions = ", ".join(g.when for g in found)
        raise DatasheetError(f"{where} has {len(found)} internal_power groups that hold at {_state_text(values)} "
                             f"({conditions}), not one")
    return found[0]


def _pin_groups(cell, pin):
    return [e for p in cell.pins if p.name == pin for e in p.internal_power]


def _cycles(clock, data, side, energy, where, plain_data=False):
    """Internal energy of a held cycle and of the CLK and D edges of a toggling cycle, pJ.

    clock and data are the CLK and D groups, side(q) gives the values of the pins other than CLK and D at a
    stored Q, and energy reads one table at the cycle's transition. The held cycle takes the larger hold state
    at each CLK edge. The toggling cycle changes D while CLK is high, then writes the masters on the CLK fall
    and moves Q on the CLK rise, each edge the mean of its two write states.
    """
    hold, write = [], []
    for d, q in product((0, 1), repeat=2):
        group = _group_at(clock, {"D": d, **side(q)}, f"{where}: pin CLK")
        (hold if d == q else write).append((energy(group.rise_power), energy(group.fall_power)))
    held = max(rise for rise, _ in hold) + max(fall for _, fall in hold)
    clock_edges = sum(rise + fall for rise, fall in write) / 2

    # D rises from a stored 0 and falls from a stored 1
    data_edges = [energy(getattr(_group_at(data, {"CLK": 1, **side(q)}, f"{where}: pin D", plain_data), table))
                  for q, table in ((0, "rise_power"), (1, "fall_power"))]
    return held, clock_edges + sum(data_edges) / 2


def _kit_side(q):
    """Kit register pins other than CLK and D at a stored Q, out of reset."""
    return {"RESET_B": 1, "Q": q, "Q_N": 1 - q}


def kit_pin_groups(corner, register, pin):
    """Every internal_power group of a kit input pin with its outputs still, as PinPower."""
    return liberty.kit_pin_groups(_kit_lib(corner), register, pin)


def _middle_point(table):
    """Middle index point of a constraint table: its transitions and value."""
    i = len(table.index_1) // 2
    if table.index_2 is None:
        return table.index_1[i], None, table.values[i]
    j = len(table.index_2) // 2
    return table.index_1[i], table.index_2[j], table.values[i][j]


def voter_load(spec, corner, pin):
    """Kit pin capacitance that one flip-flop drives: the first stage of every voter path from PIN."""
    lib = _kit_lib(corner)
    stages = {path[0] for path in COMPOSITES[spec["voter"]]["paths"][pin]}
    return sum(liberty.kit_pin_capacitance(lib, cell, name) for cell, name, _ in stages)


def kit_clock_to_q(name, corner, transition, load, vdd):
    """Kit composite's CLK to Q for each Q edge along its slowest path, {True: (ns, pJ), False: ...}.

    Each flip-flop is loaded by the voter pins it drives, and its Q slew drives the voter path. The energy is
    that of one flip-flop and the voter path, with the flip-flop's output net charged where it rises.
    """
    spec = REGISTERS[name]
    lib = _kit_lib(corner)
    register = spec["register"]
    found = {}
    for rising in (True, False):
        edge = "rise" if rising else "fall"
        options = []
        for pin in spec["inputs"]:
            stage_load = voter_load(spec, corner, pin)
            slew = to_kit(transition)
            delay = liberty.lookup(liberty.kit_table(lib, register, "Q", "CLK", f"cell_{edge}"), slew, stage_load)
            energy = liberty.lookup(liberty.kit_table(lib, register, "Q", "CLK", f"{edge}_power"), slew, stage_load)
            out_slew = liberty.lookup(liberty.kit_table(lib, register, "Q", "CLK", f"{edge}_transition"), slew,
                                      stage_load)
            if rising:
                energy += stage_load * vdd * vdd

            # The voter composite does not invert, so its input moves as Q does
            for path in COMPOSITES[spec["voter"]]["paths"][pin]:
                voter_delay, voter_energy = path_figures(corner, path, from_kit(out_slew), load, rising, vdd)
                options.append((delay + voter_delay, energy + voter_energy))
        found[rising] = max(options)
    return found


def kit_constraint(name, corner, timing_type, table, data_transition, clock_transition):
    """Setup or hold of the kit register at our D and CLK transitions, ns."""
    kit = liberty.kit_table(_kit_lib(corner), REGISTERS[name]["register"], "D", "CLK", table, timing_type=timing_type)
    return liberty.lookup(kit, to_kit(data_transition), to_kit(clock_transition))


def kit_pulse_width(name, corner, table, clock_transition):
    kit = liberty.kit_table(_kit_lib(corner), REGISTERS[name]["register"], "CLK", "CLK", table,
                            timing_type="min_pulse_width")
    return liberty.lookup(kit, to_kit(clock_transition))


def pair_text(pair):
    data, clock = pair
    return f"CLK {clock:g} ns" if data is None else f"D {data:g} ns and CLK {clock:g} ns"


def scan_value(scan, corner, constraint, edge, pair):
    """The scan's value of one constraint and edge at a (D, CLK transition) pair."""
    for point in scan.points:
        if ((point["corner"], point["constraint"], point["edge"]) == (corner, constraint, edge)
                and (point.get("data_transition"), point["clock_transition"]) == pair):
            return point["value"]
    raise DatasheetError(f"scan of {scan.cell}: no value of {corner} {constraint} {edge} at {pair_text(pair)}")


def checked_written(name, scan, corner, constraint, edge, pair, ours):
    """Stop unless the Liberty value and its transitions are the scan's written pair and value."""
    written_pair, written = scan.picks[(corner, constraint, edge)]
    if pair != written_pair or not math.isclose(ours, written, rel_tol=0, abs_tol=1e-9):
        raise DatasheetError(
            f"{name} {corner} {constraint} {edge}: the Liberty file gives {ours:g} ns at {pair_text(pair)}, but the "
            f"scan writes {written:g} ns at {pair_text(written_pair)}; characterise {name} from its scan (make char) "
            f"and copy the views (make views)")


def transition_limit(name, cells):
    """The one max_transition of CLK and D at every corner, which must be the scan's slowest transition."""
    limits = {pin.max_transition for cell in cells.values() for pin in cell.pins if pin.name in ("CLK", "D")}
    if limits != {sequential.EXTREMES[-1]}:
        found = " and ".join(sorted("none" if limit is None else f"{limit:g} ns" for limit in limits))
        raise DatasheetError(f"{name}: CLK and D carry max_transition {found}; both must carry "
                             f"{sequential.EXTREMES[-1]:g} ns, the scan's slowest transition, at every corner")
    return sequential.EXTREMES[-1]


def kit_slow_pulse_width(name, corner):
    """The kit register's high pulse width at the two slowest CLK slews of its table: [(slew, ns)]."""
    kit = liberty.kit_table(_kit_lib(corner), REGISTERS[name]["register"], "CLK", "CLK", "rise_constraint",
                            timing_type="min_pulse_width")
    return list(zip(kit.index_1, kit.values))[-2:]


def kit_cycle_energy(name, corner, transition, load, vdd):
    """Kit composite's energy of a clock cycle with Q held and with Q toggling, pJ."""
    spec = REGISTERS[name]
    lib = _kit_lib(corner)
    slew = to_kit(transition)
    register = spec["register"]
    held, edges = _cycles(kit_pin_groups(corner, register, "CLK"), kit_pin_groups(corner, register, "D"),
                          _kit_side, lambda table: liberty.lookup(table, slew), register, plain_data=True)
    flops = 0.0
    for pin in spec["inputs"]:
        stage_load = voter_load(spec, corner, pin)
        arcs = [liberty.lookup(liberty.kit_table(lib, register, "Q", "CLK", f"{edge}_power"), slew, stage_load)
                for edge in ("rise", "fall")]
        flops += sum(arcs) / 2 + stage_load * vdd * vdd / 2
    voter = []
    for rising in (True, False):
        figures = [max(path_figures(corner, path, transition, load, rising, vdd)
                       for path in COMPOSITES[spec["voter"]]["paths"][pin]) for pin in spec["inputs"]]
        voter.append(max(figures)[1])
    return 3 * held, 3 * edges + flops + sum(voter) / 2


def kit_data_condition(name, corner):
    """Condition of the kit register's D group that a toggling cycle uses, None for the group without one."""
    register = REGISTERS[name]["register"]
    return _group_at(kit_pin_groups(corner, register, "D"), {"CLK": 1, **_kit_side(0)}, f"{register}: pin D",
                     plain=True).when


def cycle_energy(cell, i, j):
    """Energy of a clock cycle with Q held and with Q toggling, pJ, at grid point (i, j) of CLK to Q."""
    held, edges = _cycles(_pin_groups(cell, "CLK"), _pin_groups(cell, "D"), lambda q: {"Q": q},
                          lambda table: table.values[i], cell.name)
    arc = _one(cell, "Q", "rising_edge")
    return held, edges + (arc.rise_power.values[i][j] + arc.fall_power.values[i][j]) / 2


def register_page(name, libraries, command, width_sites, scan):
    """Markdown datasheet of a triple-redundant register; libraries maps corner name to a Library, typical first,
    and scan is the register's sequential.Scan."""
    corners = list(libraries)
    cells = {corner: next(c for c in libraries[corner].cells if c.name == name) for corner in corners}
    typical = cells[corners[0]]
    spec = REGISTERS[name]
    register = spec["register"]
    voter_cells = COMPOSITES[spec["voter"]]["cells"]
    grid = _one(typical, "Q", "rising_edge").cell_rise
    transition = grid.index_1[MIDDLE]
    kit_width = kit_sites(COMPOSITES[name]["cells"])
    inputs = [p for p in typical.pins if p.direction == "input"]
    output = next(p for p in typical.pins if p.direction == "output")
    lines = [
        f"<!-- Generated by {command} from lib/*.lib and the kit's Liberty; rebuild rather than edit. -->",
        f"# {name}",
        "",
        f"{name} holds three D flip-flops, state0, state1 and state2, that each take D on the rising edge of CLK, "
        f"and drives {output.name} with their majority. It is {width_sites} sites wide ({typical.area:g} um2), against "
        f"{kit_width} sites for its kit composite of three {register} and the voter of {spec['voter']}'s datasheet "
        f"({', '.join(voter_cells)}).",
        "",
        f"The kit has no flip-flop without reset, so the composite uses {register}, which carries RESET_B and Q_N "
        f"that {name} lacks. The composite's timing and its Q energies are those of the kit's groups without a "
        f"condition. Its CLK and D energies are those of the groups whose condition holds with RESET_B high and "
        f"Q_N the inverse of Q.",
        "",
        "## Function",
        "",
        "| CLK | D | state0, state1, state2 | Q |",
        "|---|---|---|---|",
        "| rising edge | 0 | 0 | 0 |",
        "| rising edge | 1 | 1 | 1 |",
        "| no rising edge | any | held | maj(state0, state1, state2) |",
        "",
        "A single state forced to the other value leaves Q unchanged; two change it.",
        "",
        "## Pins",
        "",
        f"{output.name} drives up to {output.max_capacitance * 1000:g} fF.",
        "",
        "| Pin | Direction | " + " | ".join(f"Capacitance, {c} (fF)" for c in corners) + " |",
        "|---|---|" + "---|" * len(corners),
    ]
    lines += capacitance_rows(inputs, cells, corners)

    # CLK to Q against the kit composite
    lines += ["", "## Clock to output", "",
              f"CLK to {output.name} at a CLK transition of {transition:g} ns (30% to 70%), delay from 50% to 50%. "
              f"The kit composite's delay is {register}'s CLK to Q, loaded by the voter pins it drives, followed by "
              f"the slowest voter path from that input, loaded as {name}. The kit's slews run from 20% to 80%, so "
              f"every transition is given to its tables as 1.5 times ours, and a point outside a kit index is "
              f"extrapolated along its last segment.", "",
              "| Corner | Load (fF) | Rise, this cell (ns) | Fall, this cell (ns) | Rise, kit (ns) | Fall, kit (ns) |",
              "|---|---|---|---|---|---|"]
    for corner in corners:
        edge = _one(cells[corner], "Q", "rising_edge")
        vdd = libraries[corner].voltage
        for j in LOAD_POINTS:
            load = edge.cell_rise.index_2[j]
            kit = kit_clock_to_q(name, corner, transition, load, vdd)
            lines.append(f"| {corner} | {load * 1000:g} | {value(edge.cell_rise, MIDDLE, j):.4f} | "
                         f"{value(edge.cell_fall, MIDDLE, j):.4f} | {kit[True][0]:.4f} | {kit[False][0]:.4f} |")

    # Setup, hold and pulse width at the written pair and at the comparison pair
    limit = transition_limit(name, cells)
    low, high = sequential.EXTREMES
    lines += ["", "## Setup, hold and pulse width", "",
              f"Each setup, hold and pulse width of {name} in the Liberty file is a one-point table, which STA "
              f"applies at any transition up to the register's max_transition of {limit:g} ns on CLK and D. The "
              f"scan (scans/{name}.toml) bisects each constraint at the pairs of D and CLK transitions of {low:g} ns "
              f"and {high:g} ns, the ends of that range, and the Liberty file holds the worst pair, marked written in "
              f"the table. The scan also bisects each constraint with D and CLK at {sequential.COMPARISON:g} ns, "
              f"marked comparison, so that you can set the cell beside {register} at a common transition. The kit's "
              f"figures are {register}'s own tables at the same transitions.", "",
              "A negative hold lets D change before the CLK edge. The rise and fall pulse widths are the shortest "
              "high and low CLK pulses, and they have no D transition.", "",
              "| Corner | Constraint | Edge | Pair | D transition (ns) | CLK transition (ns) | This cell (ns) | "
              "Kit (ns) |",
              "|---|---|---|---|---|---|---|---|"]
    comparison = (sequential.COMPARISON, sequential.COMPARISON)
    for corner in corners:
        for kind, label in (("setup_rising", "setup"), ("hold_rising", "hold")):
            arc = _one(cells[corner], "D", kind)
            for table, edge, text in (("rise_constraint", "rise", "D rising"),
                                      ("fall_constraint", "fall", "D falling")):
                if getattr(arc, table) is None:
                    raise DatasheetError(f"{name}: {kind} of D has no {table}")
                data, clock, ours = _middle_point(getattr(arc, table))
                checked_written(name, scan, corner, kind, edge, (data, clock), ours)
                theirs = scan_value(scan, corner, kind, edge, comparison)
                for pair, figure, row in (((data, clock), ours, "written"), (comparison, theirs, "comparison")):
                    kit = kit_constraint(name, corner, kind, table, *pair)
                    lines.append(f"| {corner} | {label} | {text} | {row} | {pair[0]:g} | {pair[1]:g} | "
                                 f"{figure:.4f} | {kit:.4f} |")
        arc = _one(cells[corner], "CLK", sequential.PULSE_WIDTH)
        for table, edge, text in (("rise_constraint", "high", "CLK high"), ("fall_constraint", "low", "CLK low")):
            if getattr(arc, table) is None:
                raise DatasheetError(f"{name}: min_pulse_width of CLK has no {table}")
            clock, _, ours = _middle_point(getattr(arc, table))
            checked_written(name, scan, corner, sequential.PULSE_WIDTH, edge, (None, clock), ours)
            theirs = scan_value(scan, corner, sequential.PULSE_WIDTH, edge, (None, sequential.COMPARISON))
            for at, figure, row in ((clock, ours, "written"), (sequential.COMPARISON, theirs, "comparison")):
                kit = kit_pulse_width(name, corner, table, at)
                lines.append(f"| {corner} | pulse width | {text} | {row} | | {at:g} | {figure:.4f} | {kit:.4f} |")

    # Kit pulse width at its slowest CLK, against a 20% to 80% slew that is 0.6 of a linear ramp's full swing
    slow = kit_slow_pulse_width(name, corners[0])
    ratio = sum(width / slew for slew, width in slow) / len(slow)
    full_swing = 1 / (0.8 - 0.2)
    (slew_a, width_a), (slew_b, width_b) = slow
    lines += ["",
              f"Note that {register}'s min_pulse_width at a slow CLK is the full swing of its ramp. Its {corners[0]} "
              f"table gives {width_a:.4g} ns at a CLK slew of {slew_a:g} ns and {width_b:.4g} ns at {slew_b:g} ns, "
              f"about {ratio:.2f} times the slew, which is close to the time a linear ramp takes from 0% to 100% "
              f"when it takes the slew from 20% to 80% ({full_swing:.2f} times). A pulse-width comparison at a slow "
              f"CLK is therefore not like for like."]

    # Energy per cycle
    load = grid.index_2[MIDDLE]
    condition = kit_data_condition(name, corners[0])
    kit_data = (f'its D energy is that of the group with condition "{condition}"' if condition is not None else
                "its D energy is that of the group without a condition, because no condition holds with CLK high")
    kit_clock = kit_pin_groups(corners[0], register, "CLK")
    writes = [_group_at(kit_clock, {"D": d, **_kit_side(1 - d)}, f"{register}: pin CLK") for d in (0, 1)]
    whole_rise = all(v == 0 for group in writes for v in group.rise_power.values)
    lines += ["", "## Energy per cycle", "",
              f"A cycle is one rising and one falling CLK edge at {transition:g} ns. Every CLK and D energy is that "
              f"of the pin's group whose condition holds in the state before the edge.", "",
              "In the Q held columns, D equals Q, so neither CLK edge moves Q. Each CLK edge takes the larger of its "
              "energies with D and Q at 0 and with D and Q at 1.", "",
              f"In the Q toggling columns, D changes once while CLK is high, so the D edge writes no master and "
              f"takes the energy of D's group with CLK high. The master write falls on the CLK fall that follows, "
              f"and the next CLK rise moves Q. The cycle adds the D edge, the CLK fall and the CLK rise in the state "
              f"where D differs from Q, and the CLK to Q energy at {load * 1000:g} fF. Each of the four is the mean "
              f"of the cycle in which D rises and the one in which it falls.", "",
              f"The kit composite counts three {register} in the same way, and {kit_data}. Each Q is loaded by the "
              f"voter pins it drives, with that net charged on its rising edge, and the slowest voter path is added "
              f"as {spec['voter']}'s datasheet does."
              + (f" Note that {register} gives 0 for the CLK rise where D differs from Q, because its CLK to Q "
                 f"energy holds the whole rise." if whole_rise else "")
              + " Energies are internal, without the load's C vdd squared.", "",
              "| Corner | Q held, this cell (fJ) | Q held, kit (fJ) | Q toggling, this cell (fJ) | "
              "Q toggling, kit (fJ) | Leakage, mean (pW) | Leakage, range (pW) |",
              "|---|---|---|---|---|---|---|"]
    for corner in corners:
        held, toggling = cycle_energy(cells[corner], MIDDLE, MIDDLE)
        kit_held, kit_toggling = kit_cycle_energy(name, corner, transition, load, libraries[corner].voltage)
        leak = [v for _, v in cells[corner].leakage]
        lines.append(f"| {corner} | {held * 1000:.2f} | {kit_held * 1000:.2f} | {toggling * 1000:.2f} | "
                     f"{kit_toggling * 1000:.2f} | {sum(leak) / len(leak):.1f} | {min(leak):.1f} to {max(leak):.1f} |")
    lines += ["", "## Clock to output against load", "", f"![CLK to Q against load]({name}.svg)", ""]
    return "\n".join(lines)


def register_plot(name, libraries):
    """Slower CLK to Q edge against load at the middle transition, each corner and the kit composite."""
    colours = ["#1f4e9c", "#b03a2e", "#7f7f7f", "#c0c0c0"]
    series = []
    first = None
    for k, (corner, lib) in enumerate(libraries.items()):
        edge = _one(next(c for c in lib.cells if c.name == name), "Q", "rising_edge")
        first = first or edge.cell_rise
        delays = [max(value(edge.cell_rise, MIDDLE, j), value(edge.cell_fall, MIDDLE, j))
                  for j in range(len(first.index_2))]
        series.append((f"{name}, {corner}", colours[k], delays))
    for k, corner in enumerate(libraries):
        kit = [max(f[0] for f in kit_clock_to_q(name, corner, first.index_1[MIDDLE], load,
                                                 libraries[corner].voltage).values())
               for load in first.index_2]
        series.append((f"kit, {corner}", colours[2 + k], kit))
    return svg_plot(name, series, first.index_2)


def write(libraries, folder, command, widths, scans=sequential.SCANS):
    """doc/datasheets/NAME.md and NAME.svg for every cell of the typical library; a register's constraints
    come with its scan, scans/NAME.toml, and a filter's width with its bench record of the same name."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    typical = next(iter(libraries.values()))
    for cell in typical.cells:
        if cell.name not in COMPOSITES:
            raise DatasheetError(f"{cell.name}: no kit composite given")
        if cell.ff is not None:
            if cell.name not in REGISTERS:
                raise DatasheetError(f"{cell.name}: no kit register composite given")
            try:
                scan = sequential.read_scan(Path(scans) / f"{cell.name}.toml", cell.name, list(libraries))
            except CharError as error:
                raise DatasheetError(str(error)) from None
            (folder / f"{cell.name}.md").write_text(register_page(cell.name, libraries, command, widths[cell.name],
                                                                  scan))
            (folder / f"{cell.name}.svg").write_text(register_plot(cell.name, libraries))
            continue
        width = None
        if cell.name in FILTERS:
            width = read_filter_width(Path(scans) / f"{cell.name}.toml", cell.name, list(libraries))
        (folder / f"{cell.name}.md").write_text(page(cell.name, libraries, command, widths[cell.name], width))
        (folder / f"{cell.name}.svg").write_text(plot(cell.name, libraries))


def views(lib_dir, lef_dir, out_dir, scans, command=VIEWS_COMMAND):
    """Datasheets from the committed Liberty files and register scans."""
    libraries = {}
    for corner in corners():
        path = lib_dir / f"optra_{corner.name}.lib"
        libraries[corner.name] = liberty.read(path)
    widths = {cell.name: round(lef_area(cell.name, lef_dir) / 3.78 / 0.48)
              for cell in next(iter(libraries.values())).cells}
    write(libraries, out_dir, command, widths, scans)
    print(f"  wrote datasheets in {out_dir}", flush=True)
    return 0
