"""Characterisation of extracted cells in ngspice"""

from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

from . import liberty, logic, measure, sequential, verilog
from .simulator import (CAP_LOAD, CAP_SETTLE_NS, CAP_TRANSITION, LOADS, OPTIONS, ROOT, SETTLE, START_PS, STEP_PS,
                        TRANSITIONS, TSTOP_NS, CharError, Corner, Run, corners, extract, extracted, models,
                        option_line, ramp, run_deck, subckt_ports)
from ..netlist import read_cell

COMMAND = "python -m optra char"

# Operating points of the combinational decks go straight to gmin stepping (simulator.option_line)
GMIN_FIRST = True

# At the slow corner, dynamic gmin stepping reaches op_tfilt_1's operating point with A high only after a failed
# step, and ngspice then reports that step's iteration limit when the transient stops. The spice3 stepping of ten
# steps reaches the same point clean.
CELL_OPTIONS = {"op_tfilt_1": {"gminsteps": 10}}

# Cells whose inner gate nets settle after the output: op_tfilt_1's keeper and delay chain are still moving when X
# settles at light loads, so its runs stop only once those nets are within 1% of their rails as well
SETTLE_INNER = {"op_tfilt_1"}

INDEX_REASON = (
    "Input transitions are 30% to 70% times of a straight ramp from 0.01 ns (a 25 ps full swing, faster than "
    "any kit driver at its lightest load) to 1.0 ns (a slow net at the edge of what a block keeps); loads run "
    "from 1 fF (one small gate input) to 0.3 pF (the kit's max_capacitance for its X1 cells). Both are spaced "
    "by about a factor of two, so that linear interpolation follows the bend of the delay at light loads.")


@dataclass
class Job:
    corner: Corner
    cell: str
    name: str
    runs: list
    kind: str                    # table, pins
    arc: logic.Arc = None
    state: tuple = ()
    step_ps: float = STEP_PS
    results: dict = field(default_factory=dict)
    options: dict = field(default_factory=lambda: dict(OPTIONS))


def deck(job, netlist, ports, reparse=False):
    """ngspice deck of one job: every run in one control loop.

    Each run changes the input sources and the load with `alter`, because `reset` parses the deck and the
    kit's models again; with reparse, each run sets parameters and resets instead, as a reference.
    """
    corner = job.corner
    cell = read_cell(ROOT / "cells" / f"{job.cell}.cdl")
    params = ["vdd", "tfull", "cload"] + [f"{p.lower()}{k}" for p in cell.inputs for k in (0, 1)]
    first = job.runs[0]
    values = {"vdd": corner.vdd, "tfull": 1e-12, "cload": 1e-15}
    for pin in cell.inputs:
        before, after = first.levels[pin]
        values[f"{pin.lower()}0"] = before * corner.vdd
        values[f"{pin.lower()}1"] = after * corner.vdd
    lines = [
        f"{job.cell} {job.name} at {corner.name}",
        models(corner),
        f".include {netlist}",
        ".param " + " ".join(f"{name}={values[name]:.6g}" for name in params),
        f".temp {corner.temp:g}",
        option_line(job.options, gmin_first=GMIN_FIRST),
        "VDD n_vdd 0 {vdd}",
        "VSS n_vss 0 0",
    ]
    for pin in cell.inputs:
        low, high = f"{pin.lower()}0", f"{pin.lower()}1"
        lines.append(f"V{pin} n_{pin.lower()} 0 PWL(0 {{{low}}} {START_PS}p {{{low}}} "
                     f"{{{START_PS}p+tfull}} {{{high}}})")
    for pin in cell.outputs:
        lines.append(f"C{pin} n_{pin.lower()} 0 {{cload}}")
    lines.append("X1 " + " ".join(f"n_{p.lower()}" for p in ports) + f" {job.cell}")
    lines += [".control", "set num_threads=1"]
    for run in job.runs:
        lines += [f"* {run.name}"]
        full = ramp(run.transition) if run.transition else 1e-3
        if reparse:
            lines.append(f"alterparam tfull={full:.6g}n")
            lines.append(f"alterparam cload={run.load:.6g}p")
            for pin in cell.inputs:
                before, after = run.levels[pin]
                lines.append(f"alterparam {pin.lower()}0={before * corner.vdd:.6g}")
                lines.append(f"alterparam {pin.lower()}1={after * corner.vdd:.6g}")
            lines.append("reset")
        else:
            for pin in cell.outputs:
                lines.append(f"alter c{pin.lower()} = {run.load:.6g}p")
            for pin in cell.inputs:
                before, after = (level * corner.vdd for level in run.levels[pin])
                lines.append(f"alter @v{pin.lower()}[pwl] = [ 0 {before:.6g} {START_PS}p {before:.6g} "
                             f"{START_PS * 1e-12 + full * 1e-9:.12g} {after:.6g} ]")
        lines.append("delete all")
        if run.op:
            lines.append("op")
            for source in ["vdd"] + [f"v{pin.lower()}" for pin in cell.inputs]:
                lines += [f"let current = -i({source})", f'echo "{run.name}_{source} = $&current"']
            continue
        if run.watch:
            output, rising = run.watch
            nodes = [(f"n_{output.lower()}", int(rising))] + inner_values(cell, run)
            lines.append("stop " + " ".join(settled(node, value, corner.vdd) for node, value in nodes))
        lines.append(f"tran 1p {run.tstop:g}n 0 {job.step_ps:g}p")
        lines.append(f"wrdata {run.name}.dat " + " ".join(run.vectors))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def settled(node, value, vdd):
    """Condition of a stop command that holds once NODE is within 1% of the rail of VALUE."""
    if value:
        return f"when v({node}) > {(1 - SETTLE) * vdd:.6g}"
    return f"when v({node}) < {SETTLE * vdd:.6g}"


def inner_values(cell, run):
    """Inner gate nets of the instance and their values after the run's input edge, for a cell in SETTLE_INNER."""
    if cell.name not in SETTLE_INNER:
        return []
    values = logic.net_values(cell, {pin: after for pin, (_, after) in run.levels.items()})
    return [(f"x1.{net.lower()}", value) for net, value in sorted(values.items()) if net not in cell.outputs]


def table_job(corner, cell, arc, state, step_ps=STEP_PS, transitions=TRANSITIONS, loads=LOADS, suffix=""):
    """Both input edges at every grid point of one arc in one side state."""
    try:
        positive = logic.state_sense(arc, state) == "positive_unate"
    except logic.LogicError as error:
        raise CharError(f"{cell}: arc {arc.pin} to {arc.output}: {error}") from None
    runs = []
    side = dict(state)
    for i, transition in enumerate(transitions):
        for j, load in enumerate(loads):
            for edge in ("rise", "fall"):
                before, after = (0, 1) if edge == "rise" else (1, 0)
                levels = {pin: (value, value) for pin, value in side.items()}
                levels[arc.pin] = (before, after)
                out_rising = (edge == "rise") == positive
                runs.append(Run(f"p{i}{j}{edge[0]}", levels, transition, load, (arc.output, out_rising),
                                vectors=(f"v(n_{arc.pin.lower()})", f"v(n_{arc.output.lower()})", "i(vdd)")))
    # Name the side state, where the arc has one
    label = "".join(f"_{pin}{value}" for pin, value in state)
    return Job(corner, cell, f"{arc.pin}_{arc.output}{label}{suffix}", runs, "table", arc, state, step_ps,
               options=cell_options(cell))


def pin_job(corner, cell):
    """Input charge of every pin in every state of the others, and leakage in every input state."""
    netlist = read_cell(ROOT / "cells" / f"{cell}.cdl")
    inputs = netlist.inputs
    runs = []
    for pin in inputs:
        others = [p for p in inputs if p != pin]
        for bits in product((0, 1), repeat=len(others)):
            for edge in ("rise", "fall"):
                levels = {p: (b, b) for p, b in zip(others, bits)}
                levels[pin] = (0, 1) if edge == "rise" else (1, 0)
                label = "".join(map(str, bits))
                runs.append(Run(f"c_{pin}_{label}_{edge[0]}", levels, CAP_TRANSITION, CAP_LOAD,
                                tstop=START_PS / 1000 + ramp(CAP_TRANSITION) + CAP_SETTLE_NS,
                                vectors=(f"v(n_{pin.lower()})", f"i(v{pin.lower()})")))
    for bits in product((0, 1), repeat=len(inputs)):
        levels = {p: (b, b) for p, b in zip(inputs, bits)}
        runs.append(Run("leak_" + "".join(map(str, bits)), levels, op=True))
    return Job(corner, cell, "pins", runs, "pins", options=cell_options(cell))


def cell_options(cell):
    """Simulator options of a cell's decks: the shared ones and the cell's own."""
    return {**OPTIONS, **CELL_OPTIONS.get(cell, {})}


def run_job(job, reparse=False):
    """Write the deck, run ngspice in the job's folder and measure every run."""
    if job.kind in sequential.KINDS:
        return sequential.run_job(job, reparse)
    folder = ROOT / "build" / "char" / job.corner.name / job.cell / job.name
    folder.mkdir(parents=True, exist_ok=True)
    netlist = extracted(job.cell)
    log, seconds = run_deck(folder, deck(job, netlist, subckt_ports(netlist, job.cell), reparse))
    found = measure_table(job, folder) if job.kind == "table" else measure_pins(job, folder, log)
    found["_run"] = {"seconds": seconds, "simulated_ns": simulated_ns(folder, job)}
    return found


def simulated_ns(folder, job):
    """Transient time that ngspice simulated, over every run of a job."""
    total = 0.0
    for run in job.runs:
        if run.op:
            continue
        last = (folder / f"{run.name}.dat").read_text().strip().splitlines()[-1].split()
        total += float(last[0]) * 1e9
    return total


def measure_table(job, folder):
    """Delay, transition and internal energy of every run of a table job."""
    vdd = job.corner.vdd
    arc = job.arc
    start = START_PS * 1e-12
    found = {}
    for run in job.runs:
        path = folder / f"{run.name}.dat"
        names = [f"v(n_{arc.pin.lower()})", f"v(n_{arc.output.lower()})", "i(vdd)"]
        data = measure.read_wrdata(path, names)
        t, vin, vout = data["time"], data[names[0]], data[names[1]]
        supply = [-i for i in data["i(vdd)"]]
        in_rising = run.levels[arc.pin][1] == 1
        out_rising = run.watch[1]

        # A stop condition met before the input moves leaves no edge to measure: the output already sat
        # at the rail it was meant to reach, so the side state or the expected output edge is wrong
        if t[-1] <= start:
            samples = f"{len(t)} sample" + ("s" if len(t) > 1 else "")
            raise CharError(f"{path}: run {run.name} of {job.cell} {job.name} stopped at {t[-1] * 1e12:g} ps "
                            f"after {samples}, before the input edge at {START_PS} ps, because {arc.output} "
                            f"already met its stop condition ({'rising' if out_rising else 'falling'} edge)")

        # The stop condition ends a run once the output passes 99% of its swing; a run cut at the end
        # of its time instead never settled
        reached = vout[-1] >= (1 - SETTLE) * vdd if out_rising else vout[-1] <= SETTLE * vdd
        if not reached:
            raise CharError(f"{path}: {arc.output} did not settle within {TSTOP_NS} ns")

        # Measure delay, transition and energy
        try:
            energy = measure.switching_energy(t, supply, vdd, start, t[-1], supply[0])
            if out_rising:
                energy -= measure.load_energy(t, vout, vdd, run.load * 1e-12, start)
            found[run.name] = {
                "delay": measure.delay(t, vin, vout, vdd, in_rising, out_rising, after=start) * 1e9,
                "transition": measure.transition(t, vout, vdd, out_rising, after=start) * 1e9,
                "energy": energy * 1e12,
                "out_rising": out_rising,
            }
        except measure.MeasureError as error:
            raise CharError(f"{path}: run {run.name} of {job.cell} {job.name}: {error}") from None
    return found


def measure_pins(job, folder, log):
    """Input capacitance from charge over swing, and supply current of each input state."""
    vdd = job.corner.vdd
    found = {}
    inputs = read_cell(ROOT / "cells" / f"{job.cell}.cdl").inputs
    names = [f"{run.name}_{source}" for run in job.runs if run.op
             for source in ["vdd"] + [f"v{pin.lower()}" for pin in inputs]]
    currents = measure.parse_echo(log, names)
    for run in job.runs:
        if run.op:
            # Power from every source, so gate leakage fed by the inputs counts too
            power = currents[f"{run.name}_vdd"] * vdd
            power += sum(currents[f"{run.name}_v{pin.lower()}"] * run.levels[pin][1] * vdd for pin in inputs)
            found[run.name] = {"leakage": power * 1e12}
            continue
        pin = next(p for p, (a, b) in run.levels.items() if a != b)
        names = [f"v(n_{pin.lower()})", f"i(v{pin.lower()})"]
        data = measure.read_wrdata(folder / f"{run.name}.dat", names)
        charge = measure.integral(data["time"], [-i for i in data[names[1]]])
        found[run.name] = {"capacitance": abs(charge) / vdd * 1e12}
    return found


def arc_states(name):
    """Every arc of a cell with each side state that sensitises it, in a fixed order."""
    cell = read_cell(ROOT / "cells" / f"{name}.cdl")
    table = logic.truth_table(cell)
    for output in cell.outputs:
        for arc in logic.arcs(cell.inputs, output, table[output]):
            for state in arc.side_states:
                yield arc, state


def check_jobs(jobs):
    """Stop before any simulation when two jobs of one cell and corner would share a folder."""
    seen = {}
    for job in jobs:
        key = (job.corner.name, job.cell, job.name)
        if key in seen:
            first = seen[key]
            raise CharError(f"{job.cell}: {_job_text(first)} and {_job_text(job)} would both run in "
                            f"build/char/{job.corner.name}/{job.cell}/{job.name}")
        seen[key] = job
    return jobs


def _job_text(job):
    if job.kind != "table":
        return f"the {job.kind} job"
    return f"arc {job.arc.pin} to {job.arc.output} in side state {logic.state_text(job.state)}"


def jobs_for(cells, corner_list, step_ps=STEP_PS):
    """Every job, in a fixed order: corner, cell, tables of each arc and side state, then pins.

    A register's constraint jobs confirm the values of its committed scan at the pairs the scan found worst.
    """
    scans = register_scans(cells, corner_list)
    jobs = []
    for corner in corner_list:
        for name in cells:
            if name in scans:
                jobs += sequential.jobs(corner, name, scans[name], step_ps)
                continue
            jobs += [table_job(corner, name, arc, state, step_ps) for arc, state in arc_states(name)]
            jobs.append(pin_job(corner, name))
    return check_jobs(jobs)


def register_scans(cells, corner_list):
    """The committed scan of every register among cells."""
    return {name: sequential.read_scan(sequential.SCANS / f"{name}.toml", name, [c.name for c in corner_list])
            for name in cells if sequential.is_register(name)}


def run_all(jobs, workers):
    """Run jobs in a pool of workers; results come back in the jobs' own order.

    A register's references jobs run first, because its constraint and width jobs share their results.
    """
    first = [job for job in jobs if job.kind == "references"]
    later = [job for job in jobs if job.kind != "references"]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        for batch in (first, later):
            if batch is later:
                sequential.share_references(jobs)
            for job, results in zip(batch, pool.map(run_job, batch)):
                job.results = results
                points = results["_run"].get("ops", sum(1 for run in job.runs if run.op))
                print(f"  {job.corner.name} {job.cell} {job.name}: {transients(job)} transients"
                      + (f" and {points} operating points" if points else ""), flush=True)
    return jobs


def scan(cells, workers, corner_list=None, out=sequential.SCANS, command=sequential.SCAN_COMMAND):
    """Bisect every constraint at the scan's pairs and write scans/NAME.toml for each register."""
    corner_list = corner_list or corners()
    for cell in cells:
        if not sequential.is_register(cell):
            raise CharError(f"{cell} is not a register; only registers have constraints to scan")
    extract(cells)
    for cell in cells:
        digests = sequential.current_digests(cell, corner_list)
        found = sequential.scan_jobs(cell, corner_list)
        print(f"scan {cell}: {len(found)} bisections, {workers} workers", flush=True)
        run_all(found, workers)
        path = Path(out) / f"{cell}.toml"
        sequential.write_scan(path, cell, digests, found, command)
        print(f"  wrote {path}", flush=True)
    return 0


def grid_table(results, edge, figure, transitions=TRANSITIONS, loads=LOADS):
    return liberty.Table(list(transitions), list(loads),
                         [[results[f"p{i}{j}{edge}"][figure] for j in range(len(loads))]
                          for i in range(len(transitions))])


def slower(tables):
    """Point by point, the larger value of tables of one arc in its side states."""
    first = tables[0]
    values = [[max(t.values[i][j] for t in tables) for j in range(len(first.index_2))]
              for i in range(len(first.index_1))]
    return liberty.Table(first.index_1, first.index_2, values)


def group_timing(name, arc, sense, states, condition, by_state):
    """One timing group from the table jobs of its side states.

    Each state's results are read at the input edge that moves the output the named way, and a group over
    several states holds the slower, point by point.
    """
    edges = []
    for state in states:
        if state not in by_state:
            raise CharError(f"{name}: arc {arc.pin} to {arc.output} has no table for side state "
                            f"{logic.state_text(state)}")
        positive = logic.state_sense(arc, state) == "positive_unate"
        edges.append((by_state[state].results, ("r", "f") if positive else ("f", "r")))

    def pick(rising, figure):
        return slower([grid_table(results, edge[0 if rising else 1], figure) for results, edge in edges])

    return liberty.Timing(
        arc.pin, sense,
        cell_rise=pick(True, "delay"), rise_transition=pick(True, "transition"),
        cell_fall=pick(False, "delay"), fall_transition=pick(False, "transition"),
        rise_power=pick(True, "energy"), fall_power=pick(False, "energy"),
        when=logic.when(condition) if condition else None,
        sdf_cond=logic.sdf_condition(condition) if condition else None)


def cell_view(name, jobs, area):
    """Liberty cell of one corner from its jobs' results."""
    if sequential.is_register(name):
        return sequential.cell_view(name, jobs, area)
    cell = read_cell(ROOT / "cells" / f"{name}.cdl")
    table = logic.truth_table(cell)
    mine = [j for j in jobs if j.cell == name]
    pins_job = next(j for j in mine if j.kind == "pins")
    pins = []
    for pin in cell.inputs:
        rise = max(v["capacitance"] for k, v in pins_job.results.items() if k.startswith(f"c_{pin}_") and k.endswith("_r"))
        fall = max(v["capacitance"] for k, v in pins_job.results.items() if k.startswith(f"c_{pin}_") and k.endswith("_f"))
        pins.append(liberty.Pin(pin, "input", capacitance=max(rise, fall), rise_capacitance=rise,
                                fall_capacitance=fall, max_transition=TRANSITIONS[-1]))
    for output in cell.outputs:
        timing = []
        for arc in logic.arcs(cell.inputs, output, table[output]):
            by_state = {j.state: j for j in mine if j.kind == "table" and j.arc == arc}
            for sense, states, condition in logic.timing_groups(arc):
                timing.append(group_timing(name, arc, sense, states, condition, by_state))
        pins.append(liberty.Pin(output, "output", function=logic.function(cell.inputs, table[output]),
                                max_capacitance=LOADS[-1], timing=timing))
    leakage = []
    for bits in product((0, 1), repeat=len(cell.inputs)):
        state = tuple(zip(cell.inputs, bits))
        leakage.append((logic.when(state), pins_job.results["leak_" + "".join(map(str, bits))]["leakage"]))
    return liberty.Cell(name, area, leakage, pins)


def lef_area(name, folder=ROOT / "lef"):
    """Cell area in um2 from the SIZE of its LEF macro."""
    path = Path(folder) / f"{name}.lef"
    if not path.is_file():
        raise CharError(f"{path}: file not found")
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == ["SIZE"] and len(words) >= 4 and words[2] == "BY":
            return round(float(words[1]) * float(words[3]), 4)
    raise CharError(f"{path}: no SIZE line")


def library(corner, cells, jobs, command=COMMAND):
    mine = [j for j in jobs if j.corner == corner]
    # Take the area from the LEF just drawn, because the committed one is stale until make views
    views = [cell_view(name, mine, lef_area(name, ROOT / "build" / "lef")) for name in cells]
    settings = ", ".join(f"{name} {value:g}" for name, value in OPTIONS.items())
    own = "".join(f" The decks of {name} also set " + ", ".join(f"{key} {value:g}" for key, value in options.items())
                  + "." for name, options in CELL_OPTIONS.items() if name in cells)
    inner = "".join(f" The runs of {name}, and so its energies, end only once its inner gate nets are within 1% of "
                    f"their rails as well."
                    for name in sorted(SETTLE_INNER) if name in cells)
    comment = (f"OPTRA cells characterised on the netlists of signoff extract, ngspice with cornerMOSlv.lib "
               f"mos_{corner.process}, maximum time step {STEP_PS} ps, {settings}. Operating points of the "
               f"combinational cells go straight to gmin stepping (noopiter).{own} Each arc's tables "
               f"hold the slower of the side states that sensitise it, point by point, and so do its transitions and energies. "
               f"Energies are drawn from VDD from the input edge until the output settles within 1% of the "
               f"rail, less leakage and less the charge that VDD delivered into the load before the run stopped, "
               f"times vdd, where VDD charges it.{inner} Leakage is the power "
               f"of every source, the inputs' included, in each input state. " + INDEX_REASON
               + f" Every input of a combinational cell carries a max_transition of {TRANSITIONS[-1]:g} ns, the "
               f"largest transition index, and every output a max_capacitance of {LOADS[-1]:g} pF, the largest "
               f"load. A register's CLK and D carry {sequential.CONSTRAINED_MAX_TRANSITION:g} ns, because each of "
               f"their setup, hold and pulse width constraints is a one-point table, bisected at transitions "
               f"from {sequential.EXTREMES[0]:g} to {sequential.EXTREMES[1]:g} ns, that STA applies at every slew "
               f"up to that limit.")
    return liberty.Library(f"optra_{corner.name}", 1, corner.vdd, corner.temp, views, command, comment)


def transients(job):
    """Transients that a job ran, or plans to run before it has results; a bisection plans none."""
    if "_run" in job.results and "transients" in job.results["_run"]:
        return job.results["_run"]["transients"]
    return sum(1 for r in job.runs if not r.op)


def write_timing(jobs, path):
    """Wall seconds and simulated time of every ngspice run, for the budget."""
    path.parent.mkdir(parents=True, exist_ok=True)
    transistors = {}
    lines = ["corner,cell,job,transistors,transients,seconds,simulated_ns,reruns"]
    for job in jobs:
        if job.cell not in transistors:
            transistors[job.cell] = len(read_cell(ROOT / "cells" / f"{job.cell}.cdl").devices)
        run = job.results["_run"]
        lines.append(f"{job.corner.name},{job.cell},{job.name},{transistors[job.cell]},{transients(job)},"
                     f"{run['seconds']:.3f},{run['simulated_ns']:.3f},{run.get('reruns', 0)}")
    path.write_text("\n".join(lines) + "\n")


def characterise(names, workers, build_dir, command=COMMAND):
    """Extract, simulate and write build/lib/*.lib and build/verilog/*.v."""
    corner_list = corners()
    extract(names)
    jobs = jobs_for(names, corner_list)
    runs = sum(len(job.runs) for job in jobs)
    confirmations = sum(1 for job in jobs if job.kind in ("constraint", "width"))
    print(f"characterise {' '.join(names)}: {len(jobs)} ngspice runs, {runs} transients and operating points "
          f"and {confirmations} confirmations of scanned constraints, {workers} workers", flush=True)
    run_all(jobs, workers)
    write_timing(jobs, build_dir / "char" / "timing.csv")
    sequential.check_confirmations(jobs, register_scans(names, corner_list), corner_list)
    lib_dir = build_dir / "lib"
    lib_dir.mkdir(parents=True, exist_ok=True)
    libraries = {}
    for corner in corner_list:
        libraries[corner.name] = library(corner, names, jobs, command)
        path = lib_dir / f"optra_{corner.name}.lib"
        path.write_text(liberty.write(libraries[corner.name]))
        print(f"  wrote {path}", flush=True)
    typical = libraries[corner_list[0].name]
    verilog.write(typical, command, build_dir / "verilog")
    return 0
