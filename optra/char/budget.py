"""Characterisation budget: time step study, run counts, two-core timing and projection"""

import csv
import os
import subprocess
import sys
import time
from pathlib import Path

from . import char

ROOT = Path(__file__).resolve().parents[2]
STEPS_PS = [1, 2, 5, 10, 20]
TOLERANCE_PS = 0.5
CORES = "0,1"

# The plan's library beyond the voters: transistors (plan estimates) and table points a corner
PLAN = [
    # name, transistors, kind, arcs x side states, tables of 49 points
    ("op_maj3_2", 14, "voter", 6),
    ("op_maj3_4", 18, "voter", 6),
    ("op_tfilt_1", 14, "filter", 1),
    ("op_tmrdff_1", 82, "register", 1),
    ("op_tmrdfr_1", 100, "register", 2),
    ("op_tmrdfe_1", 150, "register", 1),
    ("op_tmrsdff_1", 118, "register", 1),
    ("op_tfiltdff_1", 124, "register", 1),
]
BISECTIONS = 34
BISECTION_STEPS = 10
BISECTION_NS = 6.0
REGISTER_POINT_NS = 8.0
FILTER_EXTRA_NS = 1.0
PIN_RUNS = {"voter": 24, "filter": 2, "register": 6}
LEAKAGE_POINTS = {"voter": 8, "filter": 2, "register": 8}
CI_MINUTES = 60


def cells():
    return sorted(p.stem for p in (ROOT / "cells").glob("*.cdl"))


def step_study(corner_list, names, workers):
    """Delays at the fastest grid point for each candidate step, against the 1 ps step."""
    jobs = [char.table_job(corner, name, arc, state, step, char.TRANSITIONS[:1], char.LOADS[:1],
                           suffix=f"_step{step}")
            for corner in corner_list for name in names for arc, state in char.arc_states(name)
            for step in STEPS_PS]
    char.run_all(jobs, workers)
    worst = {step: 0.0 for step in STEPS_PS}
    for job in jobs:
        if job.step_ps == STEPS_PS[0]:
            continue
        reference = next(j for j in jobs if j.step_ps == STEPS_PS[0] and j.corner == job.corner
                         and j.cell == job.cell and j.arc == job.arc and j.state == job.state)
        for run in job.runs:
            difference = abs(job.results[run.name]["delay"] - reference.results[run.name]["delay"]) * 1000
            worst[job.step_ps] = max(worst[job.step_ps], difference)
    return worst, select_step(worst)


def select_step(worst, tolerance=TOLERANCE_PS):
    """Largest step that, with every smaller step, keeps its delays within tolerance of the 1 ps step."""
    chosen = None
    for step in sorted(worst):
        if worst[step] > tolerance:
            break
        chosen = step
    if chosen is None:
        raise char.CharError(f"no time step agrees within {tolerance} ps with the 1 ps step")
    return chosen


def counts(corner_list, names):
    """ngspice processes and transients of each cell, arc, side state and corner."""
    rows = []
    for job in char.jobs_for(names, corner_list):
        transients = sum(1 for run in job.runs if not run.op)
        points = sum(1 for run in job.runs if run.op)
        rows.append((job.corner.name, job.cell, job.name, transients, points))
    return rows


def timed_run(out):
    """Characterise every cell on two cores with two workers, and return the wall time."""
    command = ["taskset", "-c", CORES, sys.executable, "-m", "optra", "char", "-j", "2",
               "--build-dir", str(out)]
    started = time.perf_counter()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.perf_counter() - started
    (out / "char.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise char.CharError(f"{' '.join(command)} failed, see {out / 'char.log'}")
    return seconds


def cost(timing_path):
    """Core seconds per transistor and simulated ns, and mean simulated ns per transient, of the voters."""
    seconds = scaled = simulated = transients = 0.0
    if not Path(timing_path).is_file():
        raise char.CharError(f"{timing_path}: file not found")
    with open(timing_path) as handle:
        for number, row in enumerate(csv.DictReader(handle), 2):
            try:
                devices = int(row["transistors"])
                seconds += float(row["seconds"])
                scaled += devices * float(row["simulated_ns"])
                simulated += float(row["simulated_ns"])
                transients += int(row["transients"])
            except (KeyError, TypeError, ValueError):
                raise char.CharError(f"{timing_path}:{number}: cannot read {dict(row)}") from None
    if not scaled or not transients:
        raise char.CharError(f"{timing_path}: no timed run")
    return seconds / scaled, simulated / transients, seconds


def projection(per_transistor_ns, transient_ns, corner_count):
    """Core minutes of the plan's whole library, on the measured cost."""
    rows = []
    for name, devices, kind, tables in PLAN:
        if kind == "voter":
            transients = tables * 49 * 2
            length = transient_ns
        elif kind == "filter":
            transients = tables * 49 * 2
            length = transient_ns + FILTER_EXTRA_NS
        else:
            transients = tables * 49
            length = REGISTER_POINT_NS
        transients += PIN_RUNS[kind]
        table_seconds = transients * length * devices * per_transistor_ns
        rows.append((name, devices, transients, table_seconds * corner_count / 60))
    register_devices = sum(d for _, d, k, _ in PLAN if k == "register") / 5
    constraint_seconds = BISECTIONS * BISECTION_STEPS * BISECTION_NS * register_devices * per_transistor_ns
    rows.append(("constraints", round(register_devices), BISECTIONS * BISECTION_STEPS,
                 constraint_seconds * corner_count / 60))
    return rows


def main(out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    corner_list = char.corners()
    names = cells()
    workers = len(os.sched_getaffinity(0))
    print(f"budget: time step study on {' '.join(names)}", flush=True)
    char.extract(names)
    worst, chosen = step_study(corner_list, names, workers)
    for step in STEPS_PS[1:]:
        print(f"  step {step} ps: worst delay difference {worst[step]:.3f} ps from the 1 ps step", flush=True)
    print(f"  largest step within {TOLERANCE_PS} ps: {chosen} ps (optra.char uses {char.STEP_PS} ps)", flush=True)

    rows = counts(corner_list, names)
    with open(out / "counts.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "cell", "job", "transients", "operating_points"])
        writer.writerows(rows)
    print(f"  {len(rows)} ngspice runs, {sum(r[3] for r in rows)} transients, {sum(r[4] for r in rows)} "
          f"operating points", flush=True)

    seconds = timed_run(out)
    per, mean_ns, core_seconds = cost(out / "char" / "timing.csv")
    print(f"  characterisation on cores {CORES}: {seconds:.0f} s wall, {core_seconds:.0f} core s", flush=True)
    print(f"  cost {per * 1e3:.3f} ms per transistor and simulated ns; {mean_ns:.2f} ns simulated per transient",
          flush=True)
    total = 0.0
    for name, devices, transients, minutes in projection(per, mean_ns, len(corner_list)):
        print(f"  projected {name}: {devices} transistors, {transients} runs a corner, {minutes:.1f} core min",
              flush=True)
        total += minutes
    voters = core_seconds / 60
    print(f"  projected library: {total + voters:.1f} core min, {(total + voters) / 2:.1f} min on two cores",
          flush=True)
    if chosen != char.STEP_PS:
        print(f"error: the study selects {chosen} ps but optra.char uses {char.STEP_PS} ps", file=sys.stderr)
        return 1
    return 0
