"""Register CLK to Q bench"""

import bisect
import re
from dataclasses import dataclass, field
from pathlib import Path

import networkx as nx

from . import logic, measure, simulator
from ..netlist import RAILS, read_cell

CLOCK = "CLK"
DATA = "D"
OUTPUT = "Q"
STATE = re.compile(r"state\d+", re.IGNORECASE)

# clocked: clock edges load the old state; ic and nodeset: an operating point with the old state
# held or suggested on the latch nodes; uic: no operating point, every net starts at its logic level
STARTS = ("clocked", "ic", "nodeset", "uic")
DATA_RAMP_NS = 0.025
ITERATIONS = re.compile(r"^\s*Transient iterations\s*=\s*(\d+)\s*$", re.MULTILINE)


@dataclass
class Point:
    name: str
    transition: float            # ns, CLK 30% to 70%
    load: float                  # pF on Q
    rising: bool                 # Q edge
    high: float = 0.0            # ns, CLK high after the loading edge of a clocked start
    low: float = 0.0             # ns, CLK low before the edge under test


@dataclass
class Bench:
    corner: simulator.Corner
    cell: str
    name: str
    start: str
    points: list
    step_ps: float = simulator.STEP_PS
    options: dict = field(default_factory=lambda: dict(simulator.OPTIONS))
    results: dict = field(default_factory=dict)


def grid_points(transitions, loads):
    """Both Q edges at every pair of CLK transition and load."""
    return [Point(f"p{i}{j}{'r' if rising else 'f'}", transition, load, rising)
            for i, transition in enumerate(transitions) for j, load in enumerate(loads)
            for rising in (True, False)]


def check_pins(cell):
    missing = [pin for pin, kind in ((CLOCK, "I"), (DATA, "I"), (OUTPUT, "O")) if cell.directions.get(pin) != kind]
    if missing:
        raise simulator.CharError(f"{cell.path}: no {', '.join(missing)} pin of the register bench")


def latch_nets(cell):
    """Nets of the cell's feedback loops that drive a gate inside their loop, in name order."""
    pins = set(RAILS) | set(cell.inputs)

    # Group nets joined by channels into stages
    joined = nx.Graph()
    for device in cell.devices:
        ends = [net for net in (device.drain, device.source) if net not in pins]
        joined.add_nodes_from(ends)
        if len(ends) == 2:
            joined.add_edge(*ends)
    stage = {net: k for k, part in enumerate(nx.connected_components(joined)) for net in part}

    # Link each gate's stage to the stage of its channel
    links = nx.DiGraph()
    for device in cell.devices:
        for end in (device.drain, device.source):
            if device.gate in stage and end in stage:
                links.add_edge(stage[device.gate], stage[end])
    loops = set()
    for part in nx.strongly_connected_components(links):
        if len(part) > 1 or any(links.has_edge(k, k) for k in part):
            loops |= part
    return sorted({device.gate for device in cell.devices
                   if device.gate in stage and stage[device.gate] in loops
                   and any(stage.get(end) in loops for end in (device.drain, device.source))})


def stored_levels(cell, data):
    """Switch-level value of every net with CLK low, D at data and the state nets at the old value."""
    return held_levels(cell, data, 1 - data)


def state_nets(cell):
    """The cell's state nets (state0, state1, ...) in name order."""
    return sorted({net for device in cell.devices for net in (device.drain, device.gate, device.source)
                   if STATE.fullmatch(net)})


def held_levels(cell, data, stored):
    """Switch-level value of every net with CLK low, D at data and the state nets at stored."""
    states = state_nets(cell)
    if not states:
        raise simulator.CharError(f"{cell.path}: no state nets (state0, state1, ...) to hold the old value")
    drivers = {**logic.RAIL_VALUES, CLOCK: 0, DATA: data, **{net: stored for net in states}}
    channels = logic._channels(cell)
    nets = sorted({net for device in cell.devices for net in (device.drain, device.gate, device.source)}
                  - set(drivers))

    # Resolve to a fixed point
    values = dict(drivers)
    changed = True
    while changed:
        changed = False
        for net in nets:
            if net not in values:
                sure, possible, _ = logic._reach(net, channels, drivers, values)
                value = logic._settle(sure, possible, drivers)
                if value is not None:
                    values[net] = value
                    changed = True
    if values.get(OUTPUT) != stored:
        raise simulator.CharError(f"{cell.path}: the state nets at {stored} give {OUTPUT} = {values.get(OUTPUT)}")
    return values


def node(net, ports):
    """A net's node in the deck: a port's top-level node, or the net inside the instance."""
    return f"n_{net.lower()}" if net.lower() in {p.lower() for p in ports} else f"x1.{net.lower()}"


def edge_start(bench, point):
    """Start of the CLK edge under test, ns."""
    start = simulator.START_PS / 1000
    return start + point.high + point.low if bench.start == "clocked" else start


def deck(bench, netlist, ports):
    """ngspice deck of one bench: every point in one control loop."""
    corner = bench.corner
    cell = read_cell(simulator.ROOT / "cells" / f"{bench.cell}.cdl")
    check_pins(cell)
    if bench.start not in STARTS:
        raise simulator.CharError(f"{bench.name}: start {bench.start!r} is not one of {', '.join(STARTS)}")

    # Old state of each point on the latch nodes, or on every net that resolves for a start without an op
    levels = {rising: stored_levels(cell, int(rising)) for rising in (True, False)}
    if bench.start == "uic":
        held = sorted(net for net in levels[True].keys() & levels[False].keys()
                      if net not in RAILS and net not in (CLOCK, DATA))
    elif bench.start in ("ic", "nodeset"):
        held = latch_nets(cell)
    else:
        held = []
    for net in held:
        if net not in levels[False] or net not in levels[True]:
            raise simulator.CharError(f"{cell.path}: latch net {net} has no logic level with the old state held")

    def values(point):
        found = {"tfull": f"{simulator.ramp(point.transition):.6g}n", "cload": f"{point.load:.6g}p",
                 "high": f"{point.high:.6g}n", "low": f"{point.low:.6g}n",
                 "dold": f"{(1 - point.rising) * corner.vdd:.6g}", "dnew": f"{point.rising * corner.vdd:.6g}"}
        found.update({f"l{k}": f"{levels[point.rising][net] * corner.vdd:.6g}" for k, net in enumerate(held)})
        return found

    first = values(bench.points[0])
    start = f"{simulator.START_PS}p"
    lines = [
        f"{bench.cell} {bench.name} at {corner.name}",
        simulator.models(corner),
        f".include {netlist}",
        f".param vdd={corner.vdd:g} " + " ".join(f"{name}={value}" for name, value in first.items()),
        f".temp {corner.temp:g}",
        simulator.option_line(bench.options),
        "VDD n_vdd 0 {vdd}",
        "VSS n_vss 0 0",
    ]
    if bench.start == "clocked":
        lines.append(f"VCLK n_clk 0 PWL(0 0 {start} 0 {{{start}+tfull}} {{vdd}} {{{start}+high}} {{vdd}} "
                     f"{{{start}+high+tfull}} 0 {{{start}+high+low}} 0 {{{start}+high+low+tfull}} {{vdd}})")
        lines.append(f"VD n_d 0 PWL(0 {{dold}} {{{start}+high+tfull}} {{dold}} "
                     f"{{{start}+high+tfull+{DATA_RAMP_NS}n}} {{dnew}})")
    else:
        lines.append(f"VCLK n_clk 0 PWL(0 0 {start} 0 {{{start}+tfull}} {{vdd}})")
        lines.append("VD n_d 0 {dnew}")
    lines.append("CQ n_q 0 {cload}")
    lines.append("X1 " + " ".join(f"n_{p.lower()}" for p in ports) + f" {bench.cell}")
    if held:
        card = ".nodeset" if bench.start == "nodeset" else ".ic"
        lines.append(card + " " + " ".join(f"v({node(net, ports)})={{l{k}}}" for k, net in enumerate(held)))

    lines += [".control", "set num_threads=1"]
    for point in bench.points:
        lines.append(f"* {point.name}")
        lines += [f"alterparam {name}={value}" for name, value in values(point).items()]
        lines += ["reset", "delete all"]
        level = (1 - simulator.SETTLE) * corner.vdd if point.rising else simulator.SETTLE * corner.vdd
        lines.append(f"stop when v(n_q) {'>' if point.rising else '<'} {level:.6g} "
                     f"when time > {edge_start(bench, point):.6g}n")
        lines.append(f"tran 1p {simulator.TSTOP_NS:g}n 0 {bench.step_ps:g}p" + (" uic" if bench.start == "uic" else ""))
        lines.append(f"wrdata {point.name}.dat v(n_clk) v(n_q) i(vdd)")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def measure_point(bench, point, path):
    """CLK to Q delay and Q transition (ns), energy (pJ) and simulated time (ns) of one point."""
    vdd = bench.corner.vdd
    names = ["v(n_clk)", "v(n_q)", "i(vdd)"]
    data = measure.read_wrdata(path, names)
    t, clock, q = data["time"], data["v(n_clk)"], data["v(n_q)"]
    supply = [-i for i in data["i(vdd)"]]
    reached = q[-1] >= (1 - simulator.SETTLE) * vdd if point.rising else q[-1] <= simulator.SETTLE * vdd
    if not reached:
        raise simulator.CharError(f"{path}: {OUTPUT} did not settle within {simulator.TSTOP_NS} ns")
    start = edge_start(bench, point) * 1e-9

    # Take leakage from the last sample before the edge under test
    leakage = supply[max(0, bisect.bisect_right(t, start) - 1)]
    energy = measure.switching_energy(t, supply, vdd, start, t[-1], leakage)
    if point.rising:
        energy -= measure.load_energy(t, q, vdd, point.load * 1e-12, start)
    return {
        "delay": measure.delay(t, clock, q, vdd, True, point.rising, after=start) * 1e9,
        "transition": measure.transition(t, q, vdd, point.rising, after=start) * 1e9,
        "energy": energy * 1e12,
        "simulated_ns": t[-1] * 1e9,
    }


def counted(text):
    """The deck with ngspice's Newton iteration count printed after every transient."""
    lines = []
    for line in text.splitlines():
        lines.append(line)
        if line.startswith("tran "):
            lines.append("rusage traniter")
    return "\n".join(lines) + "\n"


def iterations(log, transients, path):
    """Sum of the Newton iterations that ngspice printed, one count for each transient."""
    found = [int(match) for match in ITERATIONS.findall(log)]
    if len(found) != transients:
        raise simulator.CharError(f"{path}: {len(found)} iteration counts for {transients} transients")
    return sum(found)


def simulate(folder, text, transients):
    """Run a deck in folder with its Newton iterations counted; return the log, wall seconds and iterations."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    log, seconds = simulator.run_deck(folder, counted(text))
    return log, seconds, iterations(log, transients, folder / "run.log")


def run(bench, folder):
    """Write the deck, run ngspice in folder and measure every point."""
    netlist = simulator.extracted(bench.cell)
    text = deck(bench, netlist, simulator.subckt_ports(netlist, bench.cell))
    _, seconds, count = simulate(folder, text, len(bench.points))
    found = {point.name: measure_point(bench, point, Path(folder) / f"{point.name}.dat") for point in bench.points}
    found["_run"] = {"seconds": seconds, "simulated_ns": sum(r["simulated_ns"] for r in found.values()),
                     "iterations": count}
    return found
