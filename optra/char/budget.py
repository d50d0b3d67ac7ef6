"""Characterisation budget"""

import csv
import os
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import char, register_bench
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
    """Rows of a timing file, each checked for numbers."""
    if not Path(timing_path).is_file():
        raise BudgetError(f"{timing_path}: file not found")
    rows = []
    with open(timing_path) as handle:
        for number, row in enumerate(csv.DictReader(handle), 2):
            if None in row or None in row.values():
                raise BudgetError(f"{timing_path}:{number}: cannot read {dict(row)}")
            try:
                rows.append({"corner": row["corner"], "cell": row["cell"], "job": row["job"],
                             "transistors": int(row["transistors"]), "transients": int(row["transients"]),
                             "seconds": float(row["seconds"]), "simulated_ns": float(row["simulated_ns"])})
            except (KeyError, TypeError, ValueError):
                raise BudgetError(f"{timing_path}:{number}: cannot read {dict(row)}") from None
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
