"""Characterisation budget"""

import argparse
import csv
import json
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import char, register_bench, sequential
from ..netlist import read_cell

ROOT = Path(__file__).resolve().parents[2]
CORES = (0, 1)
VOTERS = ("op_maj3_1", "op_mino3_1")
REGISTER = "op_tmrdff_1"
TOLERANCE_PS = 0.5
TOLERANCE_ENERGY = 1.0           # percent
# Core seconds of one deck varied by up to a sixth from run to run on the timing cores, so settings within
# a fifth of the cheapest are ranked by their Newton iterations instead
COST_NOISE = 0.2
SAME_TABLE_SHARE = 0.001
SETTLED_START = "ic"
TARGET_MINUTES = 25              # characterisation on two cores


@dataclass(frozen=True)
class Setting:
    step_ps: float                 # maximum time step; None leaves it to the error control
    reltol: float = 1e-3
    vntol: float = 1e-6
    abstol: float = 1e-12
    trtol: float = 7

    @property
    def options(self):
        return {"reltol": self.reltol, "vntol": self.vntol, "abstol": self.abstol, "trtol": self.trtol}

    @property
    def tmax_ps(self):
        return char.TSTOP_NS * 1000 if self.step_ps is None else self.step_ps

    @property
    def label(self):
        step = "no step limit" if self.step_ps is None else f"{self.step_ps:g} ps"
        words = [step, f"reltol {power(self.reltol)}"]
        if self.vntol != 1e-6 or self.abstol != 1e-12:
            words.append(f"vntol {power(self.vntol)} abstol {power(self.abstol)}")
        if self.trtol != 7:
            words.append(f"trtol {self.trtol:g}")
        return ", ".join(words)


def power(value):
    """A tolerance as 1e-4 rather than 0.0001."""
    return f"{value:.0e}".replace("e-0", "e-").replace("e+0", "e")


REFERENCE = Setting(1, reltol=1e-4)
CANDIDATES = [
    Setting(5, reltol=1e-4),
    Setting(5),
    Setting(5, reltol=3e-3),
    Setting(5, trtol=20),
    Setting(5, vntol=1e-5, abstol=1e-10),
    Setting(5, reltol=3e-3, vntol=1e-5, abstol=1e-10),
    Setting(10),
    Setting(20),
    Setting(50),
    Setting(None),
]

# Register start study: the fastest grid point and the slowest; a clocked start holds CLK high for the
# settled run's length plus a margin, and low for the clock ramp, the data ramp and a setup allowance
START_POINTS = ((0, 0), (-1, -1))
HIGH_MARGIN_NS = 0.2
SETUP_NS = 0.5

# The plan's library beyond the two voters: transistors (plan estimates), tables of 49 points with both
# output edges, tables with one output edge (RESET_B to Q), and constraint bisections a corner
PLAN = [
    ("op_maj3_2", 14, "voter", 6, 0, 0),
    ("op_maj3_4", 18, "voter", 6, 0, 0),
    ("op_tfilt_1", 14, "filter", 1, 0, 0),
    ("op_tmrdff_1", 82, "register", 1, 0, 6),
    ("op_tmrdfr_1", 100, "register", 1, 1, 9),
    ("op_tmrdfe_1", 150, "register", 1, 0, 10),
    ("op_tmrsdff_1", 118, "register", 1, 0, 14),
    ("op_tfiltdff_1", 124, "register", 1, 0, 6),
]
POINTS = len(char.TRANSITIONS) * len(char.LOADS)
BISECTION_STEPS = 10
BISECTION_LEAD_NS = 1.0
FILTER_EXTRA_NS = 1.0
PIN_RUNS = {"voter": 24, "filter": 2, "register": 6}


class BudgetError(char.CharError):
    pass


# Pool on the timing cores

def pin_cores():
    os.sched_setaffinity(0, set(CORES))


def run_item(item):
    """One ngspice process: a characterisation job, or a register bench with its folder."""
    if isinstance(item, char.Job):
        return run_counted(item)
    bench, folder = item
    return register_bench.run(bench, folder)


def run_counted(job):
    """A voter table job in its usual folder, with its Newton iterations counted."""
    if job.kind != "table":
        raise BudgetError(f"{job.cell} {job.name}: the study runs table jobs only")
    folder = ROOT / "build" / "char" / job.corner.name / job.cell / job.name
    netlist = char.extracted(job.cell)
    text = char.deck(job, netlist, char.subckt_ports(netlist, job.cell))
    _, seconds, count = register_bench.simulate(folder, text, len(job.runs))
    found = char.measure_table(job, folder)
    found["_run"] = {"seconds": seconds, "simulated_ns": char.simulated_ns(folder, job), "iterations": count}
    return found


def run_pool(items):
    """Run items on the timing cores, one worker a core; results come back in the items' order."""
    with ProcessPoolExecutor(max_workers=len(CORES), initializer=pin_cores) as pool:
        results = list(pool.map(run_item, items))
    for item, found in zip(items, results):
        target_of(item).results = found
    return items


def target_of(item):
    """The job or bench of a pool item."""
    return item if isinstance(item, char.Job) else item[0]


def results_of(item):
    return target_of(item).results


# Simulator setting study

def study_items(setting, tag, corner_list, out):
    """Voter jobs and register benches that judge one setting."""
    items = []
    for corner in corner_list:
        for name in VOTERS:
            states = list(char.arc_states(name))
            for arc, state in states:
                items.append(char.table_job(corner, name, arc, state, setting.tmax_ps, char.TRANSITIONS[:1],
                                            char.LOADS[:1], suffix=f"_study_{tag}_fast"))
            arc, state = states[0]
            items.append(char.table_job(corner, name, arc, state, setting.tmax_ps, suffix=f"_study_{tag}_table"))
        points = register_bench.grid_points(char.TRANSITIONS[:1], char.LOADS[:1])
        bench = register_bench.Bench(corner, REGISTER, f"study_{tag}", SETTLED_START, points, setting.tmax_ps)
        items.append((bench, out / "register" / corner.name / bench.name))
    for item in items:
        target_of(item).options = setting.options
    return items


def differences(items, reference):
    """Worst delay and transition difference (ps) and energy difference (%) from the reference items, each
    with the place where it occurs."""
    worst = {"delay": (0.0, ""), "transition": (0.0, ""), "energy": (0.0, "")}
    for item, base in zip(items, reference):
        found, expected = results_of(item), results_of(base)
        target = target_of(item)
        fast = not target.name.endswith("_table")
        for name, value in found.items():
            if name == "_run":
                continue
            where = f"{target.corner.name} {target.cell} {target.name} {name}"
            for figure in ("delay", "transition"):
                difference = abs(value[figure] - expected[name][figure]) * 1000
                if difference > worst[figure][0]:
                    worst[figure] = (difference, where)

            # Judge energy at the fastest point only, against the larger energy of the point's two edges,
            # because the internal energy of a rising output can lie near zero
            if fast:
                difference = abs(value["energy"] - expected[name]["energy"])
                share = difference / energy_scale(expected, name) * 100
                if share > worst["energy"][0]:
                    worst["energy"] = (share, where)
    return worst


def energy_scale(results, name):
    """Larger energy magnitude of a run and of the run with the other output edge at the same point."""
    other = name[:-1] + {"r": "f", "f": "r"}.get(name[-1], name[-1])
    if other == name or other not in results:
        raise BudgetError(f"{name}: no run with the other edge at the same point")
    scale = max(abs(results[name]["energy"]), abs(results[other]["energy"]))
    if not scale:
        raise BudgetError(f"{name}: the reference energy is zero at both edges")
    return scale


def core_seconds(items):
    return sum(results_of(item)["_run"]["seconds"] for item in items)


def newton_iterations(items):
    return sum(results_of(item)["_run"]["iterations"] for item in items)


def select_setting(rows, tolerance_ps=TOLERANCE_PS, tolerance_energy=TOLERANCE_ENERGY, noise=COST_NOISE):
    """Cheapest row within tolerance.

    Each row is (setting, core seconds, Newton iterations, worst delay ps, worst transition ps, worst energy %).
    Rows whose core seconds lie within the noise of the least count as equally cheap, and the one with the
    fewest Newton iterations among them wins, the first of equals.
    """
    passing = [row for row in rows
               if row[3] <= tolerance_ps and row[4] <= tolerance_ps and row[5] <= tolerance_energy]
    if not passing:
        raise BudgetError(f"no setting agrees within {tolerance_ps} ps and {tolerance_energy}% with the reference")
    least = min(row[1] for row in passing)
    return min((row for row in passing if row[1] <= least * (1 + noise)), key=lambda row: row[2])[0]


def setting_study(corner_list, out):
    """Run the reference and every candidate, and choose the cheapest candidate within tolerance."""
    print(f"budget: {len(CANDIDATES)} simulator settings against {REFERENCE.label}", flush=True)
    batches = [study_items(REFERENCE, "ref", corner_list, out)]
    batches += [study_items(setting, f"s{k}", corner_list, out) for k, setting in enumerate(CANDIDATES)]

    # Interleave the settings job by job, so that the machine's drift in speed falls on all of them alike
    run_pool([batch[j] for j in range(len(batches[0])) for batch in batches])
    reference = batches[0]
    print(f"  {REFERENCE.label}: {core_seconds(reference):.1f} core s, {newton_iterations(reference)} iterations",
          flush=True)
    rows = []
    for setting, items in zip(CANDIDATES, batches[1:]):
        worst = differences(items, reference)
        rows.append((setting, core_seconds(items), newton_iterations(items), worst["delay"][0],
                     worst["transition"][0], worst["energy"][0]))
        print(f"  {setting.label}: {rows[-1][1]:.1f} core s, {rows[-1][2]} iterations; delay "
              f"{worst['delay'][0]:.3f} ps ({worst['delay'][1]}), transition {worst['transition'][0]:.3f} ps "
              f"({worst['transition'][1]}), energy {worst['energy'][0]:.2f}% ({worst['energy'][1]})", flush=True)
    chosen = select_setting(rows)
    with open(out / "settings.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["setting", "core_seconds", "iterations", "delay_ps", "transition_ps", "energy_percent",
                         "chosen"])
        writer.writerow([REFERENCE.label, f"{core_seconds(reference):.1f}", newton_iterations(reference), 0, 0, 0,
                         ""])
        for setting, seconds, count, delay, transition, energy in rows:
            writer.writerow([setting.label, f"{seconds:.1f}", count, f"{delay:.3f}", f"{transition:.3f}",
                             f"{energy:.3f}", "yes" if setting == chosen else ""])
    return chosen, rows, batches[1 + CANDIDATES.index(chosen)]


def setting_failure(chosen, step_ps=char.STEP_PS, options=char.OPTIONS):
    """Why the chosen setting is not the one optra.char uses, or None."""
    try:
        current = Setting(step_ps, **options)
    except TypeError:
        return f"optra.char's options {options} are not the ones the study varies"
    if chosen != current:
        return f"the study chooses {chosen.label} but optra.char uses {current.label}"
    return None


# Register start study

def start_study(setting, corner_list, out):
    """Time and CLK to Q of each start at the fastest and the slowest grid point, both corners."""
    def points():
        found = []
        for i, j in START_POINTS:
            i, j = i % len(char.TRANSITIONS), j % len(char.LOADS)
            found += [register_bench.Point(f"p{i}{j}{'r' if rising else 'f'}", char.TRANSITIONS[i], char.LOADS[j],
                                           rising) for rising in (True, False)]
        return found

    def bench(corner, start, found):
        made = register_bench.Bench(corner, REGISTER, f"start_{start}", start, found, setting.tmax_ps,
                                    setting.options)
        return made, out / "register" / corner.name / made.name

    settled = [bench(corner, start, points()) for corner in corner_list for start in register_bench.STARTS
               if start != "clocked"]
    run_pool(settled)
    clocked = []
    for corner in corner_list:
        base = next(b for b, _ in settled if b.corner == corner and b.start == SETTLED_START)
        found = points()
        for point in found:
            point.high = base.results[point.name]["simulated_ns"] - char.START_PS / 1000 + HIGH_MARGIN_NS
            point.low = char.ramp(point.transition) + register_bench.DATA_RAMP_NS + SETUP_NS
        clocked.append(bench(corner, "clocked", found))
    run_pool(clocked)
    return [b for b, _ in settled + clocked]


def start_rows(benches):
    """Per corner and start: core seconds, simulated ns and the worst CLK to Q and Q transition differences
    (ps) from the clocked start."""
    rows = []
    for made in benches:
        clocked = next((b for b in benches if b.corner == made.corner and b.start == "clocked"), None)
        if clocked is None:
            raise BudgetError(f"{made.corner.name}: no clocked start to compare the {made.start} start with")
        names = [p.name for p in made.points]
        worst_delay = max(abs(made.results[n]["delay"] - clocked.results[n]["delay"]) * 1000 for n in names)
        worst_transition = max(abs(made.results[n]["transition"] - clocked.results[n]["transition"]) * 1000
                               for n in names)
        rows.append((made.corner.name, made.start, made.results["_run"]["seconds"],
                     made.results["_run"]["simulated_ns"], worst_delay, worst_transition))
    return rows


def clocked_ratio(rows):
    """Simulated time of the clocked start over the settled start's, per corner, from start_rows."""
    ratios = {}
    for corner in dict.fromkeys(row[0] for row in rows):
        simulated = {row[1]: row[3] for row in rows if row[0] == corner}
        if "clocked" not in simulated or SETTLED_START not in simulated or not simulated[SETTLED_START]:
            raise BudgetError(f"{corner}: no clocked and {SETTLED_START} starts to compare")
        ratios[corner] = simulated["clocked"] / simulated[SETTLED_START]
    return ratios


# Run counts

def counts(corner_list, names):
    """ngspice processes and transients of each cell, arc, side state and corner."""
    rows = []
    for job in char.jobs_for(names, corner_list):
        transients = sum(1 for run in job.runs if not run.op)
        points = sum(1 for run in job.runs if run.op)
        rows.append((job.corner.name, job.cell, job.name, transients, points))
    return rows


def check_counts(rows, timing_path):
    """The timed run's transients of every job, read back from its timing file, against the counts."""
    timed = {(r["corner"], r["cell"], r["job"]): int(r["transients"]) for r in read_timing(timing_path)}
    counted = {(corner, cell, job): transients for corner, cell, job, transients, _ in rows}
    if timed != counted:
        differ = sorted(set(timed.items()) ^ set(counted.items()))
        raise BudgetError(f"{timing_path}: the timed run's transients differ from the counts at {differ[:3]}")


# Timing

def same_tables(items, timing_path):
    """Simulated ns of each whole table of the study beside the timed run's same table."""
    timed = {(r["corner"], r["cell"], r["job"]): r["simulated_ns"] for r in read_timing(timing_path)}
    found = []
    for item in items:
        if isinstance(item, char.Job) and item.name.endswith("_table"):
            key = (item.corner.name, item.cell, item.name.rsplit("_study_", 1)[0])
            if key not in timed:
                raise BudgetError(f"{timing_path}: no timed run of {' '.join(key)}")
            found.append((*key, item.results["_run"]["simulated_ns"], timed[key]))
    return found


def timed_run(out):
    """Characterise the voters on the timing cores with one worker a core, and return the wall time."""
    cores = ",".join(map(str, CORES))
    command = ["taskset", "-c", cores, sys.executable, "-m", "optra", "char", *VOTERS, "-j", str(len(CORES)),
               "--build-dir", str(out)]
    started = time.perf_counter()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.perf_counter() - started
    (out / "char.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise BudgetError(f"{' '.join(command)} failed, see {out / 'char.log'}")
    return seconds


def read_timing(timing_path):
    """Rows of a timing file, each checked for numbers; lines that begin with # before the header are skipped.

    A reruns column, when the file has one, gives the energy runs that a job simulated again.
    """
    if not Path(timing_path).is_file():
        raise BudgetError(f"{timing_path}: file not found")
    rows = []
    with open(timing_path) as handle:
        lines = handle.read().splitlines()
    skipped = 0
    while skipped < len(lines) and lines[skipped].startswith("#"):
        skipped += 1
    for number, row in enumerate(csv.DictReader(lines[skipped:]), skipped + 2):
        if None in row or None in row.values():
            raise BudgetError(f"{timing_path}:{number}: cannot read {dict(row)}")
        try:
            found = {"corner": row["corner"], "cell": row["cell"], "job": row["job"],
                     "transistors": int(row["transistors"]), "transients": int(row["transients"]),
                     "seconds": float(row["seconds"]), "simulated_ns": float(row["simulated_ns"])}
            if "reruns" in row:
                found["reruns"] = int(row["reruns"])
        except (KeyError, TypeError, ValueError):
            raise BudgetError(f"{timing_path}:{number}: cannot read {dict(row)}") from None
        rows.append(found)
    if not rows:
        raise BudgetError(f"{timing_path}: no timed run")
    return rows


def cost(timing_path):
    """Core seconds per transistor and simulated ns, mean simulated ns per transient of each corner, and
    core seconds of a timing file."""
    rows = read_timing(timing_path)
    scaled = sum(r["transistors"] * r["simulated_ns"] for r in rows)
    seconds = sum(r["seconds"] for r in rows)
    lengths = {}
    for corner in dict.fromkeys(r["corner"] for r in rows):
        mine = [r for r in rows if r["corner"] == corner]
        transients = sum(r["transients"] for r in mine)
        if not transients:
            raise BudgetError(f"{timing_path}: no transient at {corner}")
        lengths[corner] = sum(r["simulated_ns"] for r in mine) / transients
    if not scaled:
        raise BudgetError(f"{timing_path}: no simulated time")
    return seconds / scaled, lengths, seconds


def register_table(setting, corner_list, out):
    """The register's whole CLK to Q table with both Q edges from the settled start, timed on the timing cores."""
    items = []
    for corner in corner_list:
        bench = register_bench.Bench(corner, REGISTER, "table", SETTLED_START,
                                     register_bench.grid_points(char.TRANSITIONS, char.LOADS), setting.tmax_ps,
                                     setting.options)
        items.append((bench, out / "register" / corner.name / bench.name))
    run_pool(items)
    path = out / "register_timing.csv"
    devices = len(read_cell(ROOT / "cells" / f"{REGISTER}.cdl").devices)
    lines = ["corner,cell,job,transistors,transients,seconds,simulated_ns"]
    for bench, _ in items:
        run = bench.results["_run"]
        lines.append(f"{bench.corner.name},{REGISTER},{bench.name},{devices},{len(bench.points)},"
                     f"{run['seconds']:.3f},{run['simulated_ns']:.3f}")
    path.write_text("\n".join(lines) + "\n")
    return path


# Projection

def projection(voter_cost, register_cost, voter_ns, register_ns):
    """Transients, bisection steps and core minutes at both corners of each part of the plan's library.

    The costs are core seconds per transistor and simulated ns, measured on the voters and on the register;
    voter_ns and register_ns give the mean simulated ns of a transient at each corner.
    """
    if set(voter_ns) != set(register_ns) or not voter_ns:
        raise BudgetError(f"voter corners {sorted(voter_ns)} and register corners {sorted(register_ns)} differ")
    rows = []
    for name, devices, kind, both, one, bisections in PLAN:
        transients = both * POINTS * 2 + one * POINTS + PIN_RUNS[kind]
        steps = bisections * BISECTION_STEPS
        simulated = 0.0
        for corner in voter_ns:
            if kind == "register":
                simulated += transients * register_ns[corner] + steps * (register_ns[corner] + BISECTION_LEAD_NS)
            elif kind == "filter":
                simulated += transients * (voter_ns[corner] + FILTER_EXTRA_NS)
            else:
                simulated += transients * voter_ns[corner]
        cost_now = register_cost if kind == "register" else voter_cost
        rows.append((name, devices, transients, steps, simulated * devices * cost_now / 60))
    return rows


def table_cost(items):
    """Core seconds per transistor and simulated ns of the whole tables among study items."""
    tables = [item for item in items if isinstance(item, char.Job) and item.name.endswith("_table")]
    devices = {name: len(read_cell(ROOT / "cells" / f"{name}.cdl").devices) for name in {j.cell for j in tables}}
    scaled = sum(devices[j.cell] * j.results["_run"]["simulated_ns"] for j in tables)
    if not scaled:
        raise BudgetError("the study has no whole table to cost")
    return sum(j.results["_run"]["seconds"] for j in tables) / scaled


def write_projection(rows, voter_minutes, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["part", "transistors", "transients_a_corner", "bisection_steps_a_corner", "core_minutes"])
        writer.writerow(["voters measured", "", "", "", f"{voter_minutes:.2f}"])
        for name, devices, transients, steps, minutes in rows:
            writer.writerow([name, devices, transients, steps, f"{minutes:.2f}"])


# Projection of the whole CI from measured files

CI_MINUTES = 60
CI_CORES = 2
STAGES = ("python environment", "layout", "routed block", "characterisation", "datasheets", "unit tests",
          "signoff run")
STAGE_LINE = re.compile(r"stage (?P<name>.*?\S)(?P<made>:)?\s+(?P<seconds>\d+(?:\.\d+)?) s")
TOTAL_LINE = re.compile(r"total (?P<seconds>\d+(?:\.\d+)?) s")
CELL_CHECKS = ("drc", "lvs", "pex", "lef", "original", "logic", "liberty", "arcs")
LIBRARY_CHECKS = ("routed", "abutment", "rebuilt", "lock", "goals", "spec")
FAULT_CHECK = "faults"
PENDING_FAULT = "library:fault:"
JOB_KINDS = {"table": "voter table", "pins": "voter pins", "references": "register references", "edges": "edges",
             "confirmation": "confirmation", "width": "width", "leakage": "leakage"}

# Confirmations a corner of each register: setup and hold of both D edges, the same of DE, SCD and SCE,
# recovery and removal, and the pulse widths of CLK and RESET_B
CONFIRMATIONS = {
    "op_tmrdff_1": {"D": 4, "width": 2},
    "op_tmrdfr_1": {"D": 4, "recovery and removal": 2, "width": 3},
    "op_tmrdfe_1": {"D": 4, "DE": 4, "width": 2},
    "op_tmrsdff_1": {"D": 4, "SCD": 4, "SCE": 4, "width": 2},
    "op_tfiltdff_1": {"D": 4, "width": 2},
}
DOC_START = "<!-- python -m optra.char.budget --doc writes the text from here -->"
DOC_END = "<!-- to here -->"


def job_kind(name):
    """Kind of a characterisation job from its name in the timing file."""
    if name in ("references", "pins", "leakage"):
        return name
    if name in ("clk_q_rise", "clk_q_fall"):
        return "edges"
    if name.startswith(("setup_", "hold_")):
        return "confirmation"
    if name.startswith("width_"):
        return "width"
    return "table"


def library_cells():
    return [*VOTERS, *(row[0] for row in PLAN)]


def kind_sums(rows):
    """Jobs, transistors, transients, core seconds, transistor ns and simulated ns of each job kind and corner."""
    sums = {}
    for r in rows:
        found = sums.setdefault((job_kind(r["job"]), r["corner"]), dict.fromkeys(
            ("jobs", "transistors", "transients", "seconds", "transistor_ns", "simulated_ns"), 0))
        found["jobs"] += 1
        found["transistors"] += r["transistors"]
        found["transients"] += r["transients"]
        found["seconds"] += r["seconds"]
        found["transistor_ns"] += r["transistors"] * r["simulated_ns"]
        found["simulated_ns"] += r["simulated_ns"]
    return sums


def job_seconds(sums, kind, corner, devices, transients=None, extra_ns=0.0):
    """Core seconds of one job of a kind at a corner for a cell of so many transistors.

    The job costs the kind's measured core seconds per transistor and simulated ns, times the kind's mean
    simulated ns a job (or a transient, times transients) plus extra_ns. The leakage job simulates no time and
    costs its measured core seconds per transistor.
    """
    found = sums.get((kind, corner))
    if not found:
        raise BudgetError(f"the timing file has no {JOB_KINDS[kind]} job at {corner} to project from")
    if not found["simulated_ns"]:
        return found["seconds"] / found["transistors"] * devices
    if transients is None:
        length = found["simulated_ns"] / found["jobs"]
    else:
        length = found["simulated_ns"] / found["transients"] * transients
    return found["seconds"] / found["transistor_ns"] * devices * (length + extra_ns)


def planned_cell(row, sums, corner):
    """Jobs and core seconds of one cell of the plan at one corner."""
    name, devices, kind, both, one, constraints = row
    if kind == "register":
        groups = CONFIRMATIONS.get(name, {})
        if sum(groups.values()) != constraints:
            raise BudgetError(f"{name}: the confirmations {groups} do not add up to the plan's {constraints}")
        widths = groups.get("width", 0)
        counts = {"references": 1, "edges": 2 * both + one, "confirmation": constraints - widths, "width": widths,
                  "leakage": 1}
        return sum(counts.values()), sum(n * job_seconds(sums, k, corner, devices) for k, n in counts.items())

    # Each filter transient lasts longer than a voter's by the filter delay
    extra = 2 * POINTS * FILTER_EXTRA_NS if kind == "filter" else 0.0
    seconds = (both + one) * job_seconds(sums, "table", corner, devices, extra_ns=extra)
    seconds += job_seconds(sums, "pins", corner, devices, transients=PIN_RUNS[kind])
    return both + one + 1, seconds


def char_projection(rows):
    """Each cell of the library and every other cell of the timing file: measured or projected, transistors, jobs
    a corner and core seconds at all corners of the timing file."""
    sums = kind_sums(rows)
    corners = list(dict.fromkeys(r["corner"] for r in rows))
    measured = {}
    for r in rows:
        found = measured.setdefault(r["cell"], {"transistors": r["transistors"], "jobs": 0, "seconds": 0.0})
        found["jobs"] += 1
        found["seconds"] += r["seconds"]
    plan = {row[0]: row for row in PLAN}
    cells = []
    for name in dict.fromkeys([*library_cells(), *measured]):
        if name in measured:
            found = measured[name]
            cells.append((name, "measured", found["transistors"], found["jobs"] / len(corners), found["seconds"]))
        elif name in plan:
            planned = [planned_cell(plan[name], sums, corner) for corner in corners]
            cells.append((name, "projected", plan[name][1], planned[0][0], sum(s for _, s in planned)))
        else:
            raise BudgetError(f"{name} is neither in the timing file nor in the plan")
    return cells


def register_runs(rows):
    """Reference runs, confirmation and width jobs with their runs, and energy re-runs of each register in the
    timing file, over all its corners.

    Without a reruns column the re-runs are the transients of an edges job beyond its table points and energy
    runs, since a Session counts every transient it simulates.
    """
    planned = {edge: len(sequential.edges_runs(char.TRANSITIONS, char.LOADS, edge)) for edge in ("rise", "fall")}
    found = {}
    for r in rows:
        kind = job_kind(r["job"])
        if kind not in ("references", "edges", "confirmation", "width"):
            continue
        cell = found.setdefault(r["cell"], dict.fromkeys(
            ("references", "confirmations", "confirmation_runs", "widths", "width_runs", "reruns"), 0))
        if kind == "references":
            cell["references"] += r["transients"]
        elif kind == "confirmation":
            cell["confirmations"] += 1
            cell["confirmation_runs"] += r["transients"]
        elif kind == "width":
            cell["widths"] += 1
            cell["width_runs"] += r["transients"]
        else:
            runs = planned[r["job"].rsplit("_", 1)[1]]
            reruns = r.get("reruns", r["transients"] - runs)
            if reruns < 0:
                raise BudgetError(f"{r['corner']} {r['cell']} {r['job']}: {r['transients']} transients, fewer than "
                                  f"its {runs} table points and energy runs")
            cell["reruns"] += reruns
    return found


def read_stages(path):
    """Two-core wall seconds of each CI stage, and of the whole run, from a CI log.

    .ci/run writes a stage's name in a column and make writes it with a colon; .ci/run's line wins, and the
    first of make's otherwise, because make repeats the layout stage within later stages.
    """
    if not Path(path).is_file():
        raise BudgetError(f"{path}: file not found")
    written, made, total = {}, {}, None
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.rstrip()
        if line.startswith("stage "):
            match = STAGE_LINE.fullmatch(line)
            if not match:
                raise BudgetError(f"{path}:{number}: cannot read the stage line {line!r}")
            (made if match["made"] else written).setdefault(match["name"], float(match["seconds"]))
        elif line.startswith("total "):
            match = TOTAL_LINE.fullmatch(line)
            if not match:
                raise BudgetError(f"{path}:{number}: cannot read the total line {line!r}")
            total = float(match["seconds"])
    stages = {}
    for name in STAGES:
        if name not in written and name not in made:
            raise BudgetError(f"{path}: no line for the stage {name}")
        stages[name] = written.get(name, made.get(name))
    if total is None:
        raise BudgetError(f"{path}: no total line, so the run did not finish")
    return stages, total


def read_report(path):
    """Seconds and item names of each check of a sign-off report."""
    if not Path(path).is_file():
        raise BudgetError(f"{path}: file not found")
    try:
        data = json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise BudgetError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict) or not isinstance(data.get("checks"), dict) or not data["checks"]:
        raise BudgetError(f"{path}: no \"checks\"")
    checks = {}
    for name, check in data["checks"].items():
        try:
            checks[name] = {"seconds": float(check["seconds"]), "items": [item["name"] for item in check["items"]]}
        except (KeyError, TypeError, ValueError):
            raise BudgetError(f"{path}: check {name} has no seconds or an item without a name") from None
    return checks


def pending_faults(path):
    """Faults of the library that signoff/pending lists as not built yet."""
    if not Path(path).is_file():
        raise BudgetError(f"{path}: file not found")
    return sum(1 for line in Path(path).read_text().splitlines() if line.startswith(PENDING_FAULT))


def signoff_projection(checks, cells, faults):
    """Measured and projected seconds of each check, with its scale.

    A per-cell check scales by the library's cells over the cells its items name, a fault check by the number
    of faults, and a check of the whole library stays as measured.
    """
    missing = [name for name in (*CELL_CHECKS, *LIBRARY_CHECKS, FAULT_CHECK) if name not in checks]
    if missing:
        raise BudgetError(f"the report has no check {', '.join(missing)}")
    rows = []
    for name, check in checks.items():
        seconds = check["seconds"]
        if name in CELL_CHECKS:
            named = {part for item in check["items"] for part in item.split("/") if part in cells}
            if not named:
                raise BudgetError(f"check {name}: no item names a cell of the library, so it cannot be scaled")
            rows.append((name, seconds, seconds * len(cells) / len(named), f"{len(named)} cells to {len(cells)}"))
        elif name in LIBRARY_CHECKS:
            rows.append((name, seconds, seconds, "whole library"))
        elif name == FAULT_CHECK:
            if not check["items"]:
                raise BudgetError(f"check {name}: no fault to scale by")
            rows.append((name, seconds, seconds * faults / len(check["items"]),
                         f"{len(check['items'])} faults to {faults}"))
        else:
            raise BudgetError(f"check {name}: neither a per-cell nor a whole-library check; add it to CELL_CHECKS "
                              "or LIBRARY_CHECKS")
    return rows


def verdict(seconds, minutes):
    return "within" if seconds <= minutes * 60 else "over"


def ci_projection(rows, stages, total, checks, faults):
    """Each CI stage measured and projected on two cores (s) with the basis of its projection, and the
    characterisation per cell, the sign-off checks and the scale of the timing file behind them."""
    cells = char_projection(rows)
    library = library_cells()
    measured_core = sum(r["seconds"] for r in rows)
    projected_core = sum(cell[-1] for cell in cells)
    if not measured_core:
        raise BudgetError("the timing file has no core seconds to scale")
    scale = stages["characterisation"] * CI_CORES / measured_core

    # Drawings run in parallel, one a core, and each register is drawn in the measured register's time
    registers = sum(1 for row in PLAN if row[2] == "register")
    measured_registers = len({r["cell"] for r in rows if job_kind(r["job"]) == "references"})
    if not measured_registers:
        raise BudgetError("the timing file has no register to take the drawing time from")
    rounds = math.ceil(registers / CI_CORES)
    drawing = stages["layout"] / math.ceil(measured_registers / CI_CORES)

    # Unit tests grow with the cells that have their own tests
    tested = len({r["cell"] for r in rows})

    check_rows = signoff_projection(checks, library, faults)
    checked = sum(row[1] for row in check_rows)
    if not checked:
        raise BudgetError("the report's checks took no time to scale from")
    projected_checks = sum(row[2] for row in check_rows)

    projected = {
        "python environment": (stages["python environment"], "as measured"),
        "layout": (rounds * drawing, f"{rounds} register drawings of {drawing:.0f} s one after another, "
                                     f"{registers} registers on {CI_CORES} cores"),
        "routed block": (stages["routed block"], "as measured, assumed to grow little"),
        "characterisation": (scale * projected_core / CI_CORES,
                             f"{projected_core:.0f} core s at the timing file's costs, scaled by {scale:.3f}, "
                             f"on {CI_CORES} cores"),
        "datasheets": (stages["datasheets"], "as measured, assumed to grow little"),
        "unit tests": (stages["unit tests"] * len(library) / tested,
                       f"as measured, times {len(library)} cells over the {tested} with their own tests"),
        "signoff run": (stages["signoff run"] * projected_checks / checked,
                        f"as measured, times {projected_checks:.0f} check seconds over {checked:.0f}"),
    }
    other = total - sum(stages.values())
    if other < -len(STAGES):
        raise BudgetError(f"the stages add up to {sum(stages.values()):.0f} s, more than the total of {total:.0f} s")
    stage_rows = [(name, stages[name], *projected[name]) for name in STAGES]
    stage_rows.append(("other steps", other, other, "as measured"))
    stage_rows.append(("total", total, sum(row[2] for row in stage_rows), ""))
    return {"stages": stage_rows, "cells": cells, "checks": check_rows, "scale": scale,
            "measured_core": measured_core, "projected_core": projected_core}


# Output of the projection

def minutes_text(seconds):
    return f"{seconds / 60:.1f} minutes"


def counted(number, word, words):
    return f"{number} {word if number == 1 else words}"


def register_share(result):
    """Share of the registers in the core seconds of the library's characterisation."""
    kinds = {row[0]: row[2] for row in PLAN}
    registers = sum(c[-1] for c in result["cells"] if kinds.get(c[0]) == "register")
    return registers / result["projected_core"]


def runs_text(cell, found):
    return (f"{cell} ran {counted(found['references'], 'reference run', 'reference runs')}, "
            f"{counted(found['confirmations'], 'setup or hold confirmation', 'setup and hold confirmations')} in "
            f"{counted(found['confirmation_runs'], 'run', 'runs')}, "
            f"{counted(found['widths'], 'pulse width', 'pulse widths')} in "
            f"{counted(found['width_runs'], 'run', 'runs')} and "
            f"{counted(found['reruns'], 'energy re-run', 'energy re-runs')} at all corners.")


def verdict_lines(result):
    """Sentences on the whole CI against 60 minutes and characterisation against 25 minutes, and on the scale."""
    stage = {row[0]: row for row in result["stages"]}
    total, characterisation = stage["total"][2], stage["characterisation"][2]
    measured = stage["characterisation"][1]
    return [
        f"The whole CI projects to {minutes_text(total)} on two cores, {verdict(total, CI_MINUTES)} the "
        f"{CI_MINUTES} minutes of CI.",
        f"Characterisation projects to {minutes_text(characterisation)} on two cores, "
        f"{verdict(characterisation, TARGET_MINUTES)} the target of {TARGET_MINUTES} minutes.",
        f"The timing file's {result['measured_core']:.0f} core seconds are scaled by {result['scale']:.3f} to match "
        f"the {measured * CI_CORES:.0f} core seconds of the measured characterisation stage ({measured:.0f} s on "
        f"{CI_CORES} cores), because the timing file was taken on other cores under another load.",
    ]


def markdown(result, sums, runs):
    """Tables and sentences of the projection as doc/budget.md gives them."""
    lines = ["| Stage | Measured (s) | Projected (s) | Basis |", "|---|---|---|---|"]
    lines += [f"| {name} | {measured:.0f} | {projected:.0f} | {basis} |"
              for name, measured, projected, basis in result["stages"]]
    lines += ["", " ".join(verdict_lines(result)), ""]
    lines += ["| Job kind | Corner | Jobs | Transients | Core seconds | Simulated ns | ms per transistor and ns |",
              "|---|---|---|---|---|---|---|"]
    for (kind, corner), found in sums.items():
        cost_text = (f"{found['seconds'] / found['transistor_ns'] * 1e3:.2f}" if found["simulated_ns"] else
                     f"{found['seconds'] / found['transistors'] * 1e3:.1f} ms per transistor")
        lines.append(f"| {JOB_KINDS[kind]} | {corner} | {found['jobs']} | {found['transients']} | "
                     f"{found['seconds']:.1f} | {found['simulated_ns']:.1f} | {cost_text} |")
    lines.append("")
    lines += [runs_text(cell, found) for cell, found in runs.items()]
    lines += ["", "| Cell | Source | Transistors | Jobs a corner | Core seconds, all corners | Scaled to the stage |",
              "|---|---|---|---|---|---|"]
    lines += [f"| {name} | {source} | {devices} | {jobs:g} | {seconds:.0f} | {seconds * result['scale']:.0f} |"
              for name, source, devices, jobs, seconds in result["cells"]]
    lines += ["", f"The registers take {register_share(result):.0%} of the library's core seconds.", ""]
    lines += ["| Check | Measured (s) | Projected (s) | Scale |", "|---|---|---|---|"]
    lines += [f"| {name} | {measured:.1f} | {projected:.1f} | {rule} |"
              for name, measured, projected, rule in result["checks"]]
    return "\n".join(lines) + "\n"


def write_ci(result, sums, runs, out):
    out.mkdir(parents=True, exist_ok=True)
    with open(out / "ci_projection.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["stage", "measured_s", "projected_s", "basis"])
        writer.writerows([name, f"{m:.1f}", f"{p:.1f}", basis] for name, m, p, basis in result["stages"])
    with open(out / "char_projection.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "source", "transistors", "jobs_a_corner", "core_seconds", "scaled_core_seconds"])
        writer.writerows([name, source, devices, f"{jobs:g}", f"{seconds:.1f}", f"{seconds * result['scale']:.1f}"]
                         for name, source, devices, jobs, seconds in result["cells"])
    with open(out / "signoff_projection.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["check", "measured_s", "projected_s", "scaled_by"])
        writer.writerows([name, f"{m:.1f}", f"{p:.1f}", rule] for name, m, p, rule in result["checks"])
    text = markdown(result, sums, runs)
    (out / "ci_projection.md").write_text(text)
    return text


def replace_doc(path, text):
    """Put text between the markers of a document, in place of what they held."""
    if not Path(path).is_file():
        raise BudgetError(f"{path}: file not found")
    document = Path(path).read_text()
    if document.count(DOC_START) != 1 or document.count(DOC_END) != 1 or \
            document.index(DOC_START) > document.index(DOC_END):
        raise BudgetError(f"{path}: no single pair of the lines {DOC_START} and {DOC_END}")
    head, rest = document.split(DOC_START)
    _, tail = rest.split(DOC_END)
    Path(path).write_text(f"{head}{DOC_START}\n\n{text}\n{DOC_END}{tail}")


def print_ci(result, runs):
    for cell, found in runs.items():
        print(f"  {runs_text(cell, found)}", flush=True)
    for name, source, devices, jobs, seconds in result["cells"]:
        print(f"  {source} {name}: {devices} transistors, {jobs:g} jobs a corner, {seconds:.0f} core s, "
              f"{seconds * result['scale']:.0f} scaled", flush=True)
    print(f"  registers: {register_share(result):.0%} of the core seconds", flush=True)
    for name, measured, projected, rule in result["checks"]:
        print(f"  check {name}: {measured:.1f} s measured, {projected:.1f} s projected ({rule})", flush=True)
    print(f"  {'stage':<20} {'measured s':>10} {'projected s':>11}  basis", flush=True)
    for name, measured, projected, basis in result["stages"]:
        print(f"  {name:<20} {measured:>10.0f} {projected:>11.0f}  {basis}", flush=True)
    for line in verdict_lines(result):
        print(f"  {line}", flush=True)


def projection_main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m optra.char.budget",
                                     description="Project the whole CI of the planned library from measured files")
    parser.add_argument("--timing", type=Path, required=True, help="timing file of a characterisation")
    parser.add_argument("--stages", type=Path, help="log of a two-core CI run with its stage lines")
    parser.add_argument("--report", type=Path, help="report.json of a signoff run")
    parser.add_argument("--pending", type=Path, default=ROOT / "signoff" / "pending",
                        help="pending list whose fault rows count as faults to come")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "budget")
    parser.add_argument("--doc", type=Path, help="document whose marked text the projection replaces")
    args = parser.parse_args(argv)
    if (args.stages is None) != (args.report is None):
        parser.error("give --stages and --report together")
    if args.doc and not args.stages:
        parser.error("--doc needs the whole CI, so give --stages and --report")
    try:
        rows = read_timing(args.timing)
        print(f"budget: projection from {args.timing}", flush=True)
        sums = kind_sums(rows)
        runs = register_runs(rows)
        if args.stages is None:
            for cell, found in runs.items():
                print(f"  {runs_text(cell, found)}", flush=True)
            cells = char_projection(rows)
            seconds = sum(cell[-1] for cell in cells) / CI_CORES
            for name, source, devices, jobs, core in cells:
                print(f"  {source} {name}: {devices} transistors, {jobs:g} jobs a corner, {core:.0f} core s",
                      flush=True)
            print(f"  characterisation projects to {minutes_text(seconds)} on two cores from the timing file's own "
                  f"core seconds, not scaled to a CI stage, {verdict(seconds, TARGET_MINUTES)} the target of "
                  f"{TARGET_MINUTES} minutes", flush=True)
            return 0
        stages, total = read_stages(args.stages)
        checks = read_report(args.report)
        faults = len(checks.get(FAULT_CHECK, {}).get("items", [])) + pending_faults(args.pending)
        print(f"  stages from {args.stages}, checks from {args.report}, {faults} faults with those pending in "
              f"{args.pending}", flush=True)
        result = ci_projection(rows, stages, total, checks, faults)
        text = write_ci(result, sums, runs, args.out)
        print_ci(result, runs)
        print(f"  wrote {args.out}/ci_projection.csv, char_projection.csv, signoff_projection.csv and "
              "ci_projection.md", flush=True)
        if args.doc:
            replace_doc(args.doc, text)
            print(f"  wrote the projection into {args.doc}", flush=True)
    except BudgetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


def main(out):
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    corner_list = char.corners()
    char.extract([*VOTERS, REGISTER])
    failures = []

    # Simulator setting
    chosen, _, chosen_items = setting_study(corner_list, out)
    print(f"  chosen: {chosen.label}", flush=True)
    failure = setting_failure(chosen)
    if failure:
        failures.append(failure)

    # Register starts
    print(f"budget: register starts of {REGISTER} at {chosen.label}", flush=True)
    benches = start_study(chosen, corner_list, out)
    with open(out / "start_points.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "start", "point", "transition_ns", "load_pf", "clk_to_q_ps", "q_transition_ps",
                         "simulated_ns"])
        for made in benches:
            for point in made.points:
                found = made.results[point.name]
                writer.writerow([made.corner.name, made.start, point.name, point.transition, point.load,
                                 f"{found['delay'] * 1000:.2f}", f"{found['transition'] * 1000:.2f}",
                                 f"{found['simulated_ns']:.3f}"])
    rows = start_rows(benches)
    ratios = clocked_ratio(rows)
    with open(out / "starts.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "start", "seconds", "simulated_ns", "delay_ps", "transition_ps"])
        writer.writerows([c, s, f"{t:.2f}", f"{n:.2f}", f"{d:.3f}", f"{r:.3f}"] for c, s, t, n, d, r in rows)
    for corner, start, seconds, simulated, delay, transition in rows:
        print(f"  {corner} {start}: {seconds:.2f} s, {simulated:.2f} ns simulated, CLK to Q {delay:.3f} ps and "
              f"Q transition {transition:.3f} ps from the clocked start", flush=True)

    # Run counts
    count_rows = counts(corner_list, VOTERS)
    with open(out / "counts.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "cell", "job", "transients", "operating_points"])
        writer.writerows(count_rows)
    print(f"  {len(count_rows)} ngspice runs, {sum(r[3] for r in count_rows)} transients, "
          f"{sum(r[4] for r in count_rows)} operating points", flush=True)

    # Timing on two cores
    timing = out / "char" / "timing.csv"
    timing.unlink(missing_ok=True)
    seconds = timed_run(out)
    check_counts(count_rows, timing)
    per, voter_ns, voter_seconds = cost(timing)
    print(f"  cost {per * 1e3:.3f} ms per transistor and simulated ns in the timed run, "
          f"{table_cost(chosen_items) * 1e3:.3f} ms in the study's whole tables", flush=True)
    if not failure:
        for corner, cell, job, study_ns, timed_ns in same_tables(chosen_items, timing):
            print(f"  {corner} {cell} {job}: {study_ns:.3f} ns simulated in the study, {timed_ns:.3f} ns in the "
                  "timed run", flush=True)
            if abs(study_ns - timed_ns) > SAME_TABLE_SHARE * timed_ns:
                failures.append(f"{corner} {cell} {job} simulated {study_ns:.3f} ns in the study and {timed_ns:.3f} "
                                "ns in the timed run")
    print(f"  characterisation on cores {CORES[0]} and {CORES[1]}: {seconds:.0f} s wall, {voter_seconds:.0f} core s",
          flush=True)
    print("  simulated ns per transient " + ", ".join(f"{corner} {ns:.2f}" for corner, ns in voter_ns.items()),
          flush=True)
    register_per, register_ns, register_seconds = cost(register_table(chosen, corner_list, out))
    print(f"  {REGISTER} CLK to Q table: {register_seconds:.0f} core s, {register_per * 1e3:.3f} ms per transistor "
          "and simulated ns; simulated ns per transient "
          + ", ".join(f"{corner} {ns:.2f}" for corner, ns in register_ns.items()), flush=True)

    # Projection
    rows = projection(per, register_per, voter_ns, register_ns)
    write_projection(rows, voter_seconds / 60, out / "projection.csv")
    total = voter_seconds / 60
    for name, devices, transients, steps, minutes in rows:
        print(f"  projected {name}: {devices} transistors, {transients} transients and {steps} bisection steps "
              f"a corner, {minutes:.1f} core min", flush=True)
        total += minutes
    print(f"  projected library: {total:.1f} core min, {total / len(CORES):.1f} min on two cores against "
          f"{TARGET_MINUTES}", flush=True)
    clocked_ns = {corner: ns * ratios[corner] for corner, ns in register_ns.items()}
    clocked = voter_seconds / 60 + sum(r[-1] for r in projection(per, register_per, voter_ns, clocked_ns))
    print(f"  with register points as long as the clocked start's ("
          + ", ".join(f"{corner} {ratios[corner]:.2f} times" for corner in register_ns)
          + f"): {clocked:.1f} core min, {clocked / len(CORES):.1f} min on two cores", flush=True)

    verdict = "within" if total / len(CORES) <= TARGET_MINUTES else "over"
    print(f"  the projected characterisation on two cores is {verdict} the target of {TARGET_MINUTES} min", flush=True)

    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(projection_main())
