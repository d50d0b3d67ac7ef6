"""Register characterisation in ngspice"""

import bisect
import hashlib
import json
import math
import os
import subprocess
import time
import tomllib
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

from . import liberty, logic, measure, register_bench, simulator
from ..netlist import read_cell

CLOCK, DATA, OUTPUT = register_bench.CLOCK, register_bench.DATA, register_bench.OUTPUT
FLIP_FLOP = liberty.FlipFlop(DATA, CLOCK)
KINDS = ("edges", "leakage", "constraint", "width", "references")
CONSTRAINTS = (("setup_rising", "rise"), ("setup_rising", "fall"), ("hold_rising", "rise"), ("hold_rising", "fall"))
WIDTHS = ("high", "low")
PULSE_WIDTH = "min_pulse_width"

# A step passes when every state ends within 10% of its rail and CLK to Q is at most 10% above its value
# with ample margin; Q carries the lightest load of the tables while a constraint is bisected
MARGIN = 0.1
RESOLUTION_NS = 0.001
CONSTRAINT_LOAD = 0.001

# The scan bisects at the extreme pairs within max_transition, and at one pair for the datasheet's comparison
EXTREMES = (0.01, 0.25)
COMPARISON = 0.0966
SCAN_TRANSITIONS = (EXTREMES[0], COMPARISON, EXTREMES[1])

# A bracket that misses the root doubles at most this often before the bisection stops
WIDENINGS = 2

# Clocked history: CLK high and low times rounded up to this grid, and D's ramp in pulse-width runs
HISTORY_GRID_NS = 0.1
WIDTH_DATA_TRANSITION = 0.01

# Limit CLK and D to 0.25 ns (30% to 70%), which a block's clock tree and repaired data nets meet, because
# each setup, hold and pulse width is a one-point table that STA applies at every slew up to max_transition.
# The CLK to Q tables keep their full transition index.
CONSTRAINED_MAX_TRANSITION = 0.25

# Input-pin runs stop at 1% of the supply current's peak
SUPPLY_SETTLE = 0.01

# Breakpoints of each PWL source, padded past any run
POINTS = 10
PAD_NS = 1000.0
START_NS = simulator.START_PS / 1000

# Scan files
SCANS = simulator.ROOT / "scans"
SCAN_COMMAND = "python -m optra scan"


@dataclass
class Job:
    corner: simulator.Corner
    cell: str
    name: str
    kind: str                       # edges, leakage, constraint, width
    edge: str = None                # Q edge of an edges job, D edge of a constraint, high or low of a width
    constraint: str = None          # setup_rising, hold_rising or min_pulse_width
    data_transition: float = None   # ns
    clock_transition: float = None  # ns
    transitions: list = field(default_factory=lambda: list(simulator.TRANSITIONS))
    loads: list = field(default_factory=lambda: list(simulator.LOADS))
    runs: list = field(default_factory=list)    # simulator.Run of each run planned; a bisection plans none
    scanned: float = None           # ns, the scan's value that a constraint or width job confirms
    references: dict = None         # the references job's results at this job's CLK transition
    step_ps: float = simulator.STEP_PS
    options: dict = field(default_factory=lambda: dict(simulator.OPTIONS))
    results: dict = field(default_factory=dict)


@dataclass
class Stimulus:
    name: str
    clock: list                     # breakpoints (ns, level from 0 to 1), the first at 0 ns
    data: list
    stored: int                     # value of the state nets at 0 ns
    load: float = CONSTRAINT_LOAD   # pF on Q
    tstop: float = simulator.TSTOP_NS    # ns
    settle: bool = None             # stop once Q has settled rising (True) or falling (False)


@dataclass
class Record:
    time: list                      # s
    clock: list
    data: list
    q: list
    supply: list                    # A out of VDD
    clock_current: list             # A out of the CLK source
    data_current: list
    states: dict                    # state net -> values


def is_register(name):
    """True for a cell with CLK, D and Q pins and state nets."""
    cell = read_cell(simulator.ROOT / "cells" / f"{name}.cdl")
    return CLOCK in cell.inputs and bool(register_bench.state_nets(cell))


# Waveforms

def ramp_wave(before, after, start, transition):
    """Breakpoints of a straight ramp from before to after that starts at start (ns)."""
    return [(0.0, before), (start, before), (start + simulator.ramp(transition), after)]


def pulse_wave(base, start, width, transition):
    """Breakpoints of a pulse away from base: an edge at start and the opposite edge width later.

    The pulse is the sum of the two ramps, so the 50% points of its edges lie width apart, as in signoff's
    pulse-width runs and in the kit's min_pulse_width at slow edges. A pulse narrower than its ramp turns back
    before the far rail, holds the level it reached until the first ramp would have ended, and then returns.
    """
    if width < 0:
        raise simulator.CharError(f"pulse width {width:g} ns is negative")
    full = simulator.ramp(transition)
    other = 1 - base
    if width == 0:
        return [(0.0, base)]
    if width > full:
        return [(0.0, base), (start, base), (start + full, other), (start + width, other),
                (start + width + full, base)]
    if width == full:
        return [(0.0, base), (start, base), (start + full, other), (start + 2 * full, base)]
    reached = base + (other - base) * width / full
    return [(0.0, base), (start, base), (start + width, reached), (start + full, reached),
            (start + width + full, base)]


def padded(wave):
    """The wave with POINTS breakpoints, the last level held at times past any run."""
    if not wave or wave[0][0] != 0:
        raise simulator.CharError(f"wave {wave} does not begin at 0 ns")
    if len(wave) > POINTS:
        raise simulator.CharError(f"wave {wave} has more than {POINTS} breakpoints")
    for (t0, _), (t1, _) in zip(wave, wave[1:]):
        if t1 <= t0:
            raise simulator.CharError(f"wave {wave} does not move forward in time at {t1:g} ns")
    last = wave[-1][1]
    return list(wave) + [(PAD_NS + k, last) for k in range(POINTS - len(wave))]


def level_at(wave, t):
    """Level of a wave at t (ns)."""
    times = [point[0] for point in wave]
    k = bisect.bisect_right(times, t)
    if k == len(wave):
        return wave[-1][1]
    (t0, v0), (t1, v1) = wave[k - 1], wave[k]
    return v0 + (v1 - v0) * (t - t0) / (t1 - t0)


# ngspice session

# Every run starts from an operating point with the old state held on the latch nets by .ic (the ic start of
# doc/budget.md). Table and energy runs go on from there; constraint and pulse-width steps first load the
# old state again with a clock edge, because the loading edge leaves other charge on nodes between two off
# devices: up to 7 ps on a falling Q at the slow corner.
def start_levels(cell, latch, clock, data, stored):
    """Latch nets at 0 ns: with CLK low the master follows D, with CLK high it holds the stored value."""
    levels = register_bench.held_levels(cell, data if clock == 0 else stored, stored)
    missing = [net for net in latch if net not in levels]
    if missing:
        raise simulator.CharError(f"{cell.path}: latch nets {', '.join(missing)} have no logic level with CLK = {clock}, "
                             f"D = {data} and the state nets at {stored}")
    return [levels[net] for net in latch]


def deck(job, netlist, ports, latch):
    """ngspice netlist of a job; the session sets every source and initial level by alterparam."""
    corner = job.corner
    values = {"vdd": f"{corner.vdd:g}", "cload": "1f"}
    for prefix in ("c", "d"):
        for k, (t, _) in enumerate(padded([(0.0, 0)])):
            values[f"{prefix}t{k}"] = f"{t * 1e-9:.12g}"
            values[f"{prefix}v{k}"] = "0"
    values.update({f"l{k}": "0" for k in range(len(latch))})
    nodes = [register_bench.node(net, ports) for net in latch]
    lines = [
        f"{job.cell} {job.name} at {corner.name}",
        simulator.models(corner),
        f".include {netlist}",
        ".param " + " ".join(f"{name}={value}" for name, value in values.items()),
        f".temp {corner.temp:g}",
        simulator.option_line(job.options),
        "VDD n_vdd 0 {vdd}",
        "VSS n_vss 0 0",
        "VCLK n_clk 0 PWL(" + " ".join(f"{{ct{k}}} {{cv{k}}}" for k in range(POINTS)) + ")",
        "VD n_d 0 PWL(" + " ".join(f"{{dt{k}}} {{dv{k}}}" for k in range(POINTS)) + ")",
        "CQ n_q 0 {cload}",
        "X1 " + " ".join(f"n_{p.lower()}" for p in ports) + f" {job.cell}",
        # .ic holds the latch nets while a transient finds its operating point; op ignores .ic and takes
        # the same levels from .nodeset
        ".ic " + " ".join(f"v({node})={{l{k}}}" for k, node in enumerate(nodes)),
        ".nodeset " + " ".join(f"v({node})={{l{k}}}" for k, node in enumerate(nodes)),
        ".end",
        "",
    ]
    return "\n".join(lines)


class Session:
    """One ngspice process in pipe mode that runs every transient and operating point of a job."""

    def __init__(self, job, folder, reparse=False):
        self.job = job
        self.reparse = reparse
        self.start = None
        self.resets = 0
        self.reruns = 0
        self.vdd = job.corner.vdd
        self.folder = Path(folder)
        self.cell = read_cell(simulator.ROOT / "cells" / f"{job.cell}.cdl")
        register_bench.check_pins(self.cell)
        self.latch = register_bench.latch_nets(self.cell)
        self.states = register_bench.state_nets(self.cell)
        if not self.states or not self.latch:
            raise simulator.CharError(f"{self.cell.path}: no state nets or latch nets for the register benches")
        netlist = simulator.extracted(job.cell)
        ports = simulator.subckt_ports(netlist, job.cell)
        self.state_nodes = [register_bench.node(net, ports) for net in self.states]
        self.vectors = (["v(n_clk)", "v(n_d)", "v(n_q)", "i(vdd)", "i(vclk)", "i(vd)"]
                        + [f"v({node})" for node in self.state_nodes])
        self.levels = {}
        self.transients = 0
        self.ops = 0
        self.simulated_ns = 0.0
        self.count = 0

        # Write the deck and start ngspice
        self.folder.mkdir(parents=True, exist_ok=True)
        for old in self.folder.glob("*.dat"):
            old.unlink()
        (self.folder / ".spiceinit").write_text(simulator.spiceinit())
        (self.folder / "deck.sp").write_text(deck(job, netlist, ports, self.latch))
        self.log = (self.folder / "run.log").open("w")
        self.started = time.perf_counter()
        self.process = subprocess.Popen(["ngspice", "-p", "deck.sp"], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                        env=dict(os.environ, OMP_NUM_THREADS="1"))

        # Wait for the deck to load; a deck that ngspice refuses leaves no process behind
        try:
            self.command([])
        except simulator.CharError:
            self.__exit__(simulator.CharError, None, None)
            raise

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        if kind is None:
            self.close()
        else:
            self.process.kill()
            self.process.wait()
            self.log.close()

    def command(self, lines):
        """Send lines and read ngspice's output up to an echoed marker; stop on a reported error."""
        self.count += 1
        marker = f"@@ready{self.count}"
        where = f"{self.folder}/run.log"
        try:
            self.process.stdin.write("".join(f"{line}\n" for line in lines + [f"echo {marker}"]))
            self.process.stdin.flush()
        except BrokenPipeError:
            raise simulator.CharError(f"{where}: ngspice stopped before command {self.count}") from None
        output = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            output.append(line)
        else:
            raise simulator.CharError(f"{where}: ngspice stopped during command {self.count}")
        text = "".join(output)
        try:
            measure.check_log(text, f"{where}, command {self.count}, line")
        except measure.MeasureError as error:
            raise simulator.CharError(str(error)) from None
        return text

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        rest, _ = self.process.communicate(timeout=60)
        self.log.write(rest or "")
        self.log.close()
        if self.process.returncode:
            raise simulator.CharError(f"{self.folder}/run.log: ngspice exited with {self.process.returncode}")

    def seconds(self):
        return time.perf_counter() - self.started

    def summary(self):
        return {"seconds": self.seconds(), "simulated_ns": self.simulated_ns, "transients": self.transients,
                "ops": self.ops, "resets": self.resets, "reruns": self.reruns}

    def _settings(self, clock, data, stored, load):
        """Control lines that set a run's start, sources and load.

        The latch levels of .ic are parameters, which only `reset` applies, and `reset` parses the deck and
        the kit's models again, so it runs only when the start changes. The sources and the load change by
        `alter`. With reparse, every run resets, as a reference.
        """
        key = (round(clock[0][1]), round(data[0][1]), stored)
        if key not in self.levels:
            self.levels[key] = start_levels(self.cell, self.latch, *key)
        lines = []
        if key != self.start or self.reparse:
            lines += [f"alterparam l{k}={level * self.vdd:.6g}" for k, level in enumerate(self.levels[key])]
            lines.append("reset")
            self.start = key
            self.resets += 1
        lines.append(f"alter cq = {load:.6g}p")
        for source, wave in (("vclk", clock), ("vd", data)):
            points = " ".join(f"{t * 1e-9:.12g} {level * self.vdd:.6g}" for t, level in padded(wave))
            lines.append(f"alter @{source}[pwl] = [ {points} ]")
        return lines + ["delete all"]

    def transient(self, stimulus):
        """Run one transient and return its record."""
        lines = self._settings(stimulus.clock, stimulus.data, stimulus.stored, stimulus.load)
        if stimulus.settle is not None:
            level = (1 - simulator.SETTLE) * self.vdd if stimulus.settle else simulator.SETTLE * self.vdd
            lines.append(f"stop when v(n_q) {'>' if stimulus.settle else '<'} {level:.6g} "
                         f"when time > {START_NS:.6g}n")
        lines.append(f"tran 1p {stimulus.tstop:.6g}n 0 {self.job.step_ps:g}p")
        lines.append(f"wrdata {stimulus.name}.dat " + " ".join(self.vectors))
        self.command(lines)
        path = self.folder / f"{stimulus.name}.dat"
        try:
            data = measure.read_wrdata(path, self.vectors)
        except measure.MeasureError as error:
            raise simulator.CharError(str(error)) from None
        self.transients += 1
        self.simulated_ns += data["time"][-1] * 1e9
        return Record(data["time"], data["v(n_clk)"], data["v(n_d)"], data["v(n_q)"],
                      [-i for i in data["i(vdd)"]], [-i for i in data["i(vclk)"]], [-i for i in data["i(vd)"]],
                      {net: data[f"v({node})"] for net, node in zip(self.states, self.state_nodes)})

    def operating_point(self, name, clock, data, stored):
        """Currents of VDD, CLK and D (A, out of each source) and the state levels (V) at an operating point."""
        lines = self._settings([(0.0, clock)], [(0.0, data)], stored, CONSTRAINT_LOAD) + ["op"]
        names = []
        for source in ("vdd", "vclk", "vd"):
            names.append(f"{name}_{source}")
            lines += [f"let current = -i({source})", f'echo "{names[-1]} = $&current"']
        for net, node in zip(self.states, self.state_nodes):
            names.append(f"{name}_{net.lower()}")
            lines += [f"let level = v({node})", f'echo "{names[-1]} = $&level"']
        text = self.command(lines)
        try:
            values = measure.parse_echo(text, names)
        except measure.MeasureError as error:
            raise simulator.CharError(f"{self.folder}/run.log: {error}") from None
        self.ops += 1
        return values


# Measurements

def leakage_current(record, start):
    """Supply current at the last sample before start (s)."""
    k = bisect.bisect_right(record.time, start) - 1
    if k < 0:
        raise simulator.CharError(f"no sample before {start * 1e9:g} ns to take the leakage from")
    return record.supply[k]


def states_text(record, vdd):
    return ", ".join(f"{net} {values[-1]:.3f} V" for net, values in record.states.items())


def table_point(record, stimulus, vdd, where):
    """CLK to Q delay and Q transition (ns), and energy less leakage and the load's charge (pJ)."""
    rising = stimulus.settle
    t, q = record.time, record.q
    reached = q[-1] >= (1 - simulator.SETTLE) * vdd if rising else q[-1] <= simulator.SETTLE * vdd
    if not reached:
        raise simulator.CharError(f"{where}: {OUTPUT} did not settle within {stimulus.tstop:g} ns")
    start = START_NS * 1e-9
    try:
        energy = measure.switching_energy(t, record.supply, vdd, start, t[-1], leakage_current(record, start))
        if rising:
            energy -= measure.load_energy(t, q, vdd, stimulus.load * 1e-12, start)
        return {
            "delay": measure.delay(t, record.clock, q, vdd, True, rising, after=start) * 1e9,
            "transition": measure.transition(t, q, vdd, rising, after=start) * 1e9,
            "energy": energy * 1e12,
        }
    except measure.MeasureError as error:
        raise simulator.CharError(f"{where}: {error}") from None


def supply_stop(times, supply, start, earliest, share=SUPPLY_SETTLE):
    """First time at or after earliest, and after the supply current's peak, at which that current has
    fallen back to within share of its peak away from the leakage before start; None if it never does.

    The peak is taken either way from leakage, because an edge that switches no gate, such as D at a closed
    transmission gate, only couples charge back into VDD.
    """
    first = bisect.bisect_right(times, start)
    if first == 0 or first >= len(times):
        raise simulator.CharError(f"the record from {times[0]:g} s to {times[-1]:g} s does not span the edge at {start:g} s")
    leakage = supply[first - 1]
    peak_at = max(range(first, len(times)), key=lambda k: abs(supply[k] - leakage))
    peak = abs(supply[peak_at] - leakage)
    for k in range(peak_at, len(times)):
        if times[k] >= earliest and abs(supply[k] - leakage) <= share * peak:
            return times[k]
    return None


def judge(record, expected, edge, reference, vdd):
    """(passed, reason) of a capture: every state ends within MARGIN of the expected rail, and CLK to Q from
    the first rising CLK crossing after edge (ns) is at most 1 + MARGIN times reference (ns)."""
    for net, values in record.states.items():
        if abs(values[-1] - expected * vdd) > MARGIN * vdd:
            return False, f"{net} ends at {values[-1]:.3f} V ({states_text(record, vdd)})"
    try:
        clock = measure.crossing(record.time, record.clock, vdd / 2, True, after=edge * 1e-9)
    except measure.MeasureError:
        return False, f"{CLOCK} does not cross 50% rising after {edge:g} ns"
    try:
        output = measure.crossing(record.time, record.q, vdd / 2, expected == 1, after=clock)
    except measure.MeasureError:
        return False, f"{OUTPUT} does not cross 50% after the clock edge"
    delay = (output - clock) * 1e9
    if delay > (1 + MARGIN) * reference:
        return False, (f"CLK to Q {delay * 1e3:.2f} ps is more than {1 + MARGIN:g} times its "
                       f"{reference * 1e3:.2f} ps with ample margin")
    return True, f"CLK to Q {delay * 1e3:.2f} ps"


def bisect_margin(judge_at, fail_end, pass_end, what, resolution=RESOLUTION_NS, widenings=WIDENINGS, floor=None):
    """Smallest passing margin on a grid of resolution (ns), bisected between a failing and a passing end.

    judge_at(margin) gives (passed, reason). Both ends are judged first. An end on the wrong side moves out to
    double the bracket, at most widenings times and never below floor, and ends that then still do not give
    one fail and one pass stop the bisection, because a bracket that misses the root would return one of its
    ends. The result passes and the margin one grid step below it fails, so two runs confirm it later.
    """
    low = math.floor(fail_end / resolution + 1e-6)
    high = math.ceil(pass_end / resolution - 1e-6)
    lowest = None if floor is None else math.ceil(floor / resolution - 1e-6)
    if lowest is not None:
        low = max(low, lowest)
    if high <= low:
        raise simulator.CharError(f"{what}: the bracket {fail_end * 1e3:.1f} to {pass_end * 1e3:.1f} ps holds no grid "
                                  f"step")
    judged = {}

    def at(k):
        if k not in judged:
            judged[k] = judge_at(round(k * resolution, 9))
        return judged[k]

    def ends_text(count):
        (passed, pass_reason), (failed, fail_reason) = at(high), at(low)
        return (f"{what}: the bracket ends {low * resolution * 1e3:.1f} ps ({'passes' if failed else 'fails'}: "
                f"{fail_reason}) and {high * resolution * 1e3:.1f} ps ({'passes' if passed else 'fails'}: "
                f"{pass_reason}) do not give one fail and one pass after {count} widenings")

    for count in range(widenings + 1):
        passed, failed = at(high)[0], at(low)[0]
        if passed and not failed:
            break
        if count == widenings or (failed and not passed):
            raise simulator.CharError(ends_text(count))
        if not passed:
            high = low + 2 * (high - low)
            continue
        if lowest is not None and low <= lowest:
            raise simulator.CharError(ends_text(count) + f", and the fail end cannot go below {floor * 1e3:.1f} ps")
        low = high - 2 * (high - low)
        if lowest is not None:
            low = max(low, lowest)
    while high - low > 1:
        middle = (high + low) // 2
        if at(middle)[0]:
            high = middle
        else:
            low = middle
    return round(high * resolution, 9)


# Benches

def settled_at(times, values, level, band):
    """Time (s) from which values stay within band of level to the end of the record, or None."""
    for k in range(len(values) - 1, -1, -1):
        if abs(values[k] - level) > band:
            return None if k == len(values) - 1 else times[k + 1]
    return times[0]


def reference_run(session, name, clock_transition, value):
    """CLK to Q, and the time by which Q and every state have settled within SETTLE of the rail (ns, both
    from CLK's 50% point), with the data long at value, from the operating point.

    The states can settle after Q, so the run goes on past Q's settling, twice as long each time that is
    not enough.
    """
    vdd = session.vdd
    clock = START_NS + simulator.ramp(clock_transition) / 2
    stimulus = Stimulus(name, ramp_wave(0, 1, START_NS, clock_transition), [(0.0, value)], 1 - value,
                        CONSTRAINT_LOAD, settle=bool(value))
    where = f"{session.folder}/{name}.dat"
    delay = table_point(session.transient(stimulus), stimulus, vdd, where)["delay"]
    stimulus.settle = None
    stimulus.tstop = clock + 2 * delay
    while True:
        record = session.transient(stimulus)
        waves = [record.q] + list(record.states.values())
        times = [settled_at(record.time, wave, value * vdd, simulator.SETTLE * vdd) for wave in waves]
        if None not in times:
            return delay, max(times) * 1e9 - clock
        if stimulus.tstop >= simulator.TSTOP_NS:
            raise simulator.CharError(f"{where}: {OUTPUT} and the states did not settle within {simulator.TSTOP_NS} ns")
        stimulus.tstop = min(2 * stimulus.tstop, simulator.TSTOP_NS)


# Clocked history. Every step starts as a register in a block does: a CLK edge loads the old value, CLK stays
# high and then low for half a period each, and D holds the value before its edge under test for about a
# period. An operating point with .ic on the latch nets leaves other charge on the nodes between two off
# devices, which moved a typical hold by several ps for one replica.

def half_period(settle, clock_transition, data_transition, reach=0.0):
    """CLK high and low time (ns) of the clocked history, on HISTORY_GRID_NS.

    CLK falls only after the loaded value has settled, and the period leaves room for a D edge reach (ns)
    before the capturing edge after D's first edge has ended.
    """
    clock_ramp, data_ramp = simulator.ramp(clock_transition), simulator.ramp(data_transition)
    settled = (1 + MARGIN) * settle
    need = max(clock_ramp + settled, (reach + 1.5 * data_ramp + settled) / 2)
    return math.ceil(need / HISTORY_GRID_NS - 1e-6) * HISTORY_GRID_NS


def loading_clock(clock_transition, half, falls=True):
    """CLK breakpoints of the loading edge, high for half and, with falls, low for half after it, and the
    loading edge's 50% point (ns)."""
    clock_ramp = simulator.ramp(clock_transition)
    loaded_at = START_NS + clock_ramp / 2
    wave = [(0.0, 0), (START_NS, 0), (START_NS + clock_ramp, 1)]
    if falls:
        wave += [(loaded_at + half - clock_ramp / 2, 1), (loaded_at + half + clock_ramp / 2, 0)]
    return wave, loaded_at


def capture_stimulus(name, value, clock_transition, settle, half, data_transition=WIDTH_DATA_TRANSITION):
    """A capture of value with D at value for about a period before the capturing edge, and that edge's start."""
    clock_ramp, data_ramp = simulator.ramp(clock_transition), simulator.ramp(data_transition)
    clock, loaded_at = loading_clock(clock_transition, half)
    capture = loaded_at + 2 * half
    clock += [(capture - clock_ramp / 2, 0), (capture + clock_ramp / 2, 1)]
    settled = loaded_at + (1 + MARGIN) * settle
    data = [(0.0, 1 - value), (settled, 1 - value), (settled + data_ramp, value)]
    return Stimulus(name, clock, data, 1 - value, CONSTRAINT_LOAD, settle=bool(value)), capture - clock_ramp / 2


def clocked_reference(session, name, clock_transition, value, settle, half):
    """CLK to Q (ns) of a capture of value from the clocked history, with D long at value."""
    stimulus, edge = capture_stimulus(name, value, clock_transition, settle, half)
    record = session.transient(stimulus)
    where = f"{session.folder}/{name}.dat"
    reached = record.q[-1] >= (1 - simulator.SETTLE) * session.vdd if value else record.q[-1] <= simulator.SETTLE * session.vdd
    if not reached:
        raise simulator.CharError(f"{where}: {OUTPUT} did not settle within {stimulus.tstop:g} ns")
    try:
        return measure.delay(record.time, record.clock, record.q, session.vdd, True, bool(value),
                             after=edge * 1e-9) * 1e9
    except measure.MeasureError as error:
        raise simulator.CharError(f"{where}: {error}") from None


def constraint_stimulus(name, constraint, edge, margin, data_transition, clock_transition, settle, half=None):
    """A setup or hold step: the stimulus, the value to capture and the start of the capturing edge (ns).

    With half (ns) the step has the clocked history; without it, it starts from the operating point, and D
    holds its first value from there on.
    """
    new = 1 if edge == "rise" else 0
    setup = constraint == "setup_rising"
    offset = -margin if setup else margin
    clock_ramp, data_ramp = simulator.ramp(clock_transition), simulator.ramp(data_transition)
    expected = new if setup else 1 - new
    if half is None:
        shift = START_NS - min(-clock_ramp / 2, offset - data_ramp / 2)
        clock_start, data_start = shift - clock_ramp / 2, shift + offset - data_ramp / 2
        tstop = max(shift, data_start + data_ramp) + (1 + MARGIN) * settle
        stimulus = Stimulus(name, ramp_wave(0, 1, clock_start, clock_transition),
                            ramp_wave(1 - new, new, data_start, data_transition), 1 - expected, CONSTRAINT_LOAD,
                            tstop)
        return stimulus, expected, clock_start

    # Load the old value, then take D to its first value once that has settled (hold only)
    loaded, first = 1 - expected, 1 - new
    clock, loaded_at = loading_clock(clock_transition, half)
    capture = loaded_at + 2 * half
    clock += [(capture - clock_ramp / 2, 0), (capture + clock_ramp / 2, 1)]
    settled = loaded_at + (1 + MARGIN) * settle
    data = [(0.0, loaded)]
    if first != loaded:
        data += [(settled, loaded), (settled + data_ramp, first)]
        settled += data_ramp

    # D's edge under test
    start = capture + offset - data_ramp / 2
    if start <= settled:
        raise simulator.CharError(f"{name}: D's edge at {start:.4f} ns would start before the loaded value and D's first "
                             f"value have settled at {settled:.4f} ns; a half period of {half:g} ns is too short")
    data += [(start, first), (start + data_ramp, new)]
    tstop = max(capture + clock_ramp / 2, start + data_ramp) + (1 + MARGIN) * settle
    return Stimulus(name, clock, data, loaded, CONSTRAINT_LOAD, tstop), expected, capture - clock_ramp / 2


def width_stimulus(name, kind, width, clock_transition, value, settle, half=None):
    """A pulse width step that must capture value at the rising edge of (high) or after (low) the pulse, and
    the start of the pulse (ns).

    With half (ns) the step has the clocked history; without it, it starts from the operating point.
    """
    base = 0 if kind == "high" else 1
    clock_ramp = simulator.ramp(clock_transition)
    if half is None:
        tstop = START_NS + width + clock_ramp + (1 + MARGIN) * settle
        return Stimulus(name, pulse_wave(base, START_NS, width, clock_transition), [(0.0, value)], 1 - value,
                        CONSTRAINT_LOAD, tstop), START_NS

    # Load the old value; a high pulse follows a low phase, a low pulse the high phase
    clock, loaded_at = loading_clock(clock_transition, half, falls=kind == "high")
    start = loaded_at + 2 * half - clock_ramp / 2
    clock += pulse_wave(base, start, width, clock_transition)[1:]
    settled = loaded_at + (1 + MARGIN) * settle
    data = [(0.0, 1 - value), (settled, 1 - value), (settled + simulator.ramp(WIDTH_DATA_TRANSITION), value)]
    tstop = start + width + clock_ramp + (1 + MARGIN) * settle
    return Stimulus(name, clock, data, 1 - value, CONSTRAINT_LOAD, tstop), start


def describe(job):
    if job.kind == "width":
        return (f"{job.cell} {PULSE_WIDTH} {job.edge} at {job.corner.name} with CLK transition "
                f"{job.clock_transition:g} ns")
    return (f"{job.cell} {job.constraint} {job.edge} at {job.corner.name} with D transition "
            f"{job.data_transition:g} ns and CLK transition {job.clock_transition:g} ns")


def settle_or_confirm(job, judge_at, fail_end, pass_end, floor=None):
    """Bisect from the bracket, or, with a scanned value, judge that value and 1 ps less."""
    if job.scanned is None:
        return {"value": bisect_margin(judge_at, fail_end, pass_end, describe(job), floor=floor)}
    passed, pass_reason = judge_at(job.scanned)
    below, below_reason = judge_at(round(job.scanned - RESOLUTION_NS, 9))
    return {"value": job.scanned, "confirmed": passed and not below,
            "at_value": [passed, pass_reason], "below": [below, below_reason]}


def run_references(session, job):
    """CLK to Q with ample margin and the settling time at each CLK transition of the job, for both values,
    from the operating point; the clocked history's half period; and CLK to Q of a capture from that history.

    Every constraint and pulse width of one corner and CLK transition shares these runs. The half period
    leaves room for a D edge at the slowest D transition anywhere within the widest bracket.
    """
    found = {}
    for clock_transition in job.transitions:
        delays, settles = {}, {}
        for value in (1, 0):
            delays[value], settles[value] = reference_run(session, f"reference{value}_clk{clock_transition:g}",
                                                          clock_transition, value)
        settle = max(settles.values())
        half_bracket = max(delays.values()) + (simulator.ramp(clock_transition) + simulator.ramp(EXTREMES[-1])) / 2
        half = half_period(settle, clock_transition, EXTREMES[-1], half_bracket * 2 ** WIDENINGS)
        clocked = {value: clocked_reference(session, f"clocked{value}_clk{clock_transition:g}", clock_transition, value,
                                            settle, half)
                   for value in (1, 0)}
        found[clock_transition] = {"delay": delays, "settle": settle, "half_period": half, "reference": clocked}
    return found


def shared(job):
    """The references of a constraint or width job's CLK transition."""
    if not job.references:
        raise simulator.CharError(f"{describe(job)}: no references; the references job of {job.corner.name} must run "
                                  f"first")
    return job.references


def run_constraint(session, job):
    """Bisect setup or hold of one D edge on the offset between D's and CLK's 50% points, or confirm it."""
    new = 1 if job.edge == "rise" else 0
    captured = new if job.constraint == "setup_rising" else 1 - new
    references = shared(job)
    settle, half = references["settle"], references["half_period"]
    reference = references["reference"][captured]

    # Bracket from the cell's own CLK to Q and both ramps
    half_bracket = (references["delay"][captured]
                    + (simulator.ramp(job.clock_transition) + simulator.ramp(job.data_transition)) / 2)
    steps = []

    def judge_at(margin):
        name = f"step{len(steps)}"
        stimulus, expected, edge = constraint_stimulus(name, job.constraint, job.edge, margin,
                                                        job.data_transition, job.clock_transition, settle, half)
        passed, reason = judge(session.transient(stimulus), expected, edge, reference, session.vdd)
        steps.append({"name": name, "margin": margin, "passed": passed, "reason": reason})
        return passed, reason

    found = settle_or_confirm(job, judge_at, -half_bracket, half_bracket)
    return {**found, "reference": reference, "half_period": half, "bracket": [-half_bracket, half_bracket],
            "steps": steps}


def run_width(session, job):
    """Bisect the high or low width of CLK, or confirm it; a step passes only when both values are captured."""
    references = shared(job)
    settle, half = references["settle"], references["half_period"]
    pass_end = 2 * max(references["delay"].values()) + simulator.ramp(job.clock_transition)
    steps = []

    def judge_at(width):
        for value in (1, 0):
            name = f"step{len(steps)}"
            stimulus, edge = width_stimulus(name, job.edge, width, job.clock_transition, value, settle, half)
            passed, reason = judge(session.transient(stimulus), value, edge, references["reference"][value],
                                   session.vdd)
            steps.append({"name": name, "margin": width, "value": value, "passed": passed, "reason": reason})
            if not passed:
                return False, f"D = {value}: {reason}"
        return True, reason

    # The shortest pulse is one grid step: with no pulse at all, CLK stays high for the rest of a low-pulse
    # run, and ngspice 45 stops such a run at its end with "Timestep too small"
    found = settle_or_confirm(job, judge_at, RESOLUTION_NS, pass_end, floor=RESOLUTION_NS)
    return {**found, "reference": max(references["reference"].values()), "half_period": half,
            "bracket": [RESOLUTION_NS, pass_end], "steps": steps}


def quiet_run(session, name, clock, data, stored, start, floor, tstop=None):
    """Energy (pJ) and charges of CLK and D (pC) of a run whose Q stays still.

    The run stops when the supply current has fallen back to within SUPPLY_SETTLE of its peak above leakage,
    and never before floor (ns). It is simulated to tstop (ns, at least twice floor), and a run too short
    for that is simulated again twice as long.
    """
    vdd = session.vdd
    tstop = max(2 * floor, tstop or 0.0)
    while True:
        record = session.transient(Stimulus(name, clock, data, stored, CONSTRAINT_LOAD, tstop))
        stop = supply_stop(record.time, record.supply, start * 1e-9, floor * 1e-9)
        if stop is not None:
            break
        if tstop >= simulator.TSTOP_NS:
            raise simulator.CharError(f"{session.folder}/{name}.dat: the supply current did not fall back to within "
                                 f"{SUPPLY_SETTLE:.0%} of its peak within {simulator.TSTOP_NS} ns")
        tstop = min(2 * tstop, simulator.TSTOP_NS)
        session.reruns += 1

    # Q must stay at the stored value throughout
    worst = max(abs(v - stored * vdd) for v in record.q)
    if worst > MARGIN * vdd:
        raise simulator.CharError(f"{session.folder}/{name}.dat: {OUTPUT} moves {worst:.3f} V away from {stored} in a run "
                             f"that must keep it")
    try:
        leakage = leakage_current(record, start * 1e-9)
        energy = measure.switching_energy(record.time, record.supply, vdd, start * 1e-9, stop, leakage)
        return {"energy": energy * 1e12, "stop": stop * 1e9,
                "clock_charge": measure.integral(record.time, record.clock_current) * 1e12,
                "data_charge": measure.integral(record.time, record.data_current) * 1e12}
    except measure.MeasureError as error:
        raise simulator.CharError(f"{session.folder}/{name}.dat: {error}") from None


def run_edges(session, job):
    """CLK to Q table of one Q edge, then the runs with Q still at the same D value."""
    new = 1 if job.edge == "rise" else 0
    letter = job.edge[0]
    found = {}

    # CLK to Q at every grid point
    for i, transition in enumerate(job.transitions):
        for j, load in enumerate(job.loads):
            name = f"p{i}{j}{letter}"
            stimulus = Stimulus(name, ramp_wave(0, 1, START_NS, transition), [(0.0, new)], 1 - new, load,
                                settle=bool(new))
            found[name] = table_point(session.transient(stimulus), stimulus, session.vdd,
                                      f"{session.folder}/{name}.dat")

    # Clock edges with D at the stored value, data edges with CLK still, and the CLK fall that writes the
    # masters after D moved away from the stored value while CLK was high, each at least as long as CLK to Q.
    # The runs of one start follow each other, so that ngspice parses the deck again once for each start,
    # and each kind runs from the slowest transition down: a run starts as long as the slowest run of its
    # kind needed after its own floor, so that few runs are simulated twice.
    floors = [START_NS + simulator.ramp(transition) / 2 + found[f"p{i}0{letter}"]["delay"]
              for i, transition in enumerate(job.transitions)]
    order = sorted(range(len(job.transitions)), key=lambda i: -job.transitions[i])
    kinds = [("c{i}r", (0, 1), new), ("c{i}f", (1, 0), new)]
    kinds += [(f"d{{i}}{letter}{clock}", clock, 1 - new) for clock in (0, 1)]
    kinds.append(("w{i}", (1, 0), 1 - new))
    for pattern, clock_levels, stored in kinds:
        tail = 0.0
        for i in order:
            transition = job.transitions[i]
            if isinstance(clock_levels, tuple):
                clock, data = ramp_wave(*clock_levels, START_NS, transition), [(0.0, new)]
            else:
                clock, data = [(0.0, clock_levels)], ramp_wave(1 - new, new, START_NS, transition)
            name = pattern.format(i=i)
            found[name] = quiet_run(session, name, clock, data, stored, START_NS, floors[i], floors[i] + tail)
            tail = max(tail, found[name]["stop"] - floors[i])
    return found


def run_leakage(session, job):
    """Power of every source in each state of CLK, D and the stored value (pW)."""
    vdd = session.vdd
    found = {}
    for clock in (0, 1):
        for data in (0, 1):
            for stored in (0, 1):
                name = f"leak{clock}{data}{stored}"
                values = session.operating_point(name, clock, data, stored)
                wrong = [net for net in session.states
                         if abs(values[f"{name}_{net.lower()}"] - stored * vdd) > MARGIN * vdd]
                if wrong:
                    raise simulator.CharError(f"{session.folder}/run.log: the operating point of CLK = {clock}, D = {data} "
                                         f"lost the stored {stored} on {', '.join(wrong)}")
                inputs = values[f"{name}_vclk"] * clock + values[f"{name}_vd"] * data
                power = (values[f"{name}_vdd"] + inputs) * vdd
                found[name] = {"leakage": power * 1e12}
    return found


def run_job(job, reparse=False):
    """Run one register job in its own folder and ngspice process."""
    folder = simulator.ROOT / "build" / "char" / job.corner.name / job.cell / job.name
    runners = {"edges": run_edges, "leakage": run_leakage, "constraint": run_constraint, "width": run_width,
               "references": run_references}
    if job.kind not in runners:
        raise simulator.CharError(f"{job.cell} {job.name}: unknown job kind {job.kind!r}")
    with Session(job, folder, reparse) as session:
        found = runners[job.kind](session, job)
    found["_run"] = session.summary()
    return found


# Jobs

def edges_runs(transitions, loads, edge):
    letter = edge[0]
    names = [f"p{i}{j}{letter}" for i in range(len(transitions)) for j in range(len(loads))]
    for i in range(len(transitions)):
        names += [f"c{i}r", f"c{i}f", f"d{i}{letter}0", f"d{i}{letter}1", f"w{i}"]
    return [simulator.Run(name, {}) for name in names]


def constraint_job(corner, cell, constraint, edge, data_transition, clock_transition, prefix="", step_ps=simulator.STEP_PS,
                   scanned=None):
    if constraint == PULSE_WIDTH:
        name = f"{prefix}width_{edge}_clk{clock_transition:g}"
        return Job(corner, cell, name, "width", edge, constraint, None, clock_transition, step_ps=step_ps,
                   scanned=scanned)
    name = f"{prefix}{constraint.split('_')[0]}_{edge}_d{data_transition:g}_clk{clock_transition:g}"
    return Job(corner, cell, name, "constraint", edge, constraint, data_transition, clock_transition, step_ps=step_ps,
               scanned=scanned)


def jobs(corner, cell, scan, step_ps=simulator.STEP_PS):
    """Every job of a register at one corner, in a fixed order; each constraint job confirms the scan's value
    at its worst pair."""
    clocks = sorted({scan.picks[(corner.name, constraint, edge)][0][1] for constraint, edge in GROUPS})
    found = [references_job(corner, cell, clocks, step_ps)]
    for edge in ("rise", "fall"):
        found.append(Job(corner, cell, f"clk_q_{edge}", "edges", edge,
                         runs=edges_runs(simulator.TRANSITIONS, simulator.LOADS, edge), step_ps=step_ps))
    for constraint, edge in GROUPS:
        (data_transition, clock_transition), value = scan.picks[(corner.name, constraint, edge)]
        found.append(constraint_job(corner, cell, constraint, edge, data_transition, clock_transition,
                                    step_ps=step_ps, scanned=value))
    leakage = [simulator.Run(f"leak{c}{d}{s}", {}, op=True) for c in (0, 1) for d in (0, 1) for s in (0, 1)]
    found.append(Job(corner, cell, "leakage", "leakage", runs=leakage, step_ps=step_ps))
    return found


# Scan of the extreme transition pairs

GROUPS = CONSTRAINTS + tuple((PULSE_WIDTH, kind) for kind in WIDTHS)


@dataclass
class Scan:
    cell: str
    netlist: str                    # SHA-256 of the extracted netlist
    bench: str                      # SHA-256 of the bench settings
    models: dict                    # corner name -> SHA-256 of its model section and the files it includes
    points: list                    # {corner, constraint, edge, data_transition, clock_transition, value, written}
    picks: dict                     # (corner, constraint, edge) -> ((D, CLK transition), value) of the worst pair


def scan_pairs(constraint, extremes_only=False):
    """(D, CLK transition) pairs that the scan bisects; a pulse width has no D transition."""
    if constraint == PULSE_WIDTH:
        clocks = EXTREMES if extremes_only else SCAN_TRANSITIONS
        return [(None, c) for c in clocks]
    pairs = [(d, c) for d in EXTREMES for c in EXTREMES]
    return pairs if extremes_only else pairs + [(COMPARISON, COMPARISON)]


def scan_jobs(cell, corner_list, step_ps=simulator.STEP_PS):
    """The references of each corner, then each constraint and width at every pair of the scan."""
    found = [references_job(corner, cell, SCAN_TRANSITIONS, step_ps, "scan_") for corner in corner_list]
    return found + [constraint_job(corner, cell, constraint, edge, data, clock, "scan_", step_ps)
                    for corner in corner_list for constraint, edge in GROUPS for data, clock in scan_pairs(constraint)]


def references_job(corner, cell, clock_transitions, step_ps=simulator.STEP_PS, prefix=""):
    return Job(corner, cell, f"{prefix}references", "references", transitions=list(clock_transitions),
               step_ps=step_ps)


def share_references(jobs):
    """Give each constraint and width job the results of its corner's references job at its CLK transition."""
    done = {(job.corner.name, job.cell): job.results for job in jobs if job.kind == "references"}
    for job in jobs:
        if job.kind in ("constraint", "width"):
            results = done.get((job.corner.name, job.cell))
            if results is None or job.clock_transition not in results:
                raise simulator.CharError(f"{describe(job)}: its corner's references job has no results at CLK "
                                          f"transition {job.clock_transition:g} ns")
            job.references = results[job.clock_transition]
    return jobs


def netlist_digest(cell):
    return hashlib.sha256(simulator.extracted(cell).read_bytes()).hexdigest()


def model_digest(corner):
    """SHA-256 of the corner's section of the model file and of every file that section includes."""
    path = Path(simulator.models(corner).split()[1])
    section = f"mos_{corner.process}".lower()
    lines, inside = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] and words[0].lower() == ".lib" and words[1:2] and words[1].lower() == section:
            inside = True
        if inside:
            lines.append(line)
        if inside and words[:1] and words[0].lower() == ".endl":
            break
    else:
        raise simulator.CharError(f"{path}: no section {section} that ends with .ENDL")
    digest = hashlib.sha256("\n".join(lines).encode())
    for line in lines:
        words = line.split()
        if words[:1] and words[0].lower() == ".include":
            included = path.parent / words[1].strip("'\"")
            if not included.is_file():
                raise simulator.CharError(f"{path}: section {section} includes {included}, which is not found")
            digest.update(included.read_bytes())
    return digest.hexdigest()


def bench_settings():
    """Every setting of the constraint benches that moves a bisected value."""
    return {"step_ps": simulator.STEP_PS, "options": simulator.OPTIONS, "half_period_data_transition": EXTREMES[-1], 
            "start_ps": simulator.START_PS, "settle": simulator.SETTLE,
            "tstop_ns": simulator.TSTOP_NS, "margin": MARGIN, "resolution_ns": RESOLUTION_NS, "load_pf": CONSTRAINT_LOAD,
            "widenings": WIDENINGS, "history_grid_ns": HISTORY_GRID_NS,
            "width_data_transition_ns": WIDTH_DATA_TRANSITION}


def bench_digest(settings=None):
    text = json.dumps(bench_settings() if settings is None else settings, sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()


def current_digests(cell, corner_list):
    """The digests that a scan of the cell made now would carry."""
    return {"netlist": netlist_digest(cell), "bench": bench_digest(),
            "models": {corner.name: model_digest(corner) for corner in corner_list}}


def write_scan(path, cell, digests, done, command=SCAN_COMMAND):
    """The scan file: every bisected value, its worst extreme pair marked written, and the digests."""
    done = [job for job in done if job.kind in ("constraint", "width")]
    values = {}
    for job in done:
        values.setdefault((job.corner.name, job.constraint, job.edge), {})[
            (job.data_transition, job.clock_transition)] = job.results["value"]
    lines = [f"# Generated by {command} {cell}: setup, hold and pulse widths bisected from a clocked history at the "
             f"extreme D and CLK transitions ({EXTREMES[0]:g} and {EXTREMES[1]:g} ns) and at {COMPARISON:g} ns. "
             f"The characteriser writes the largest value of the extreme pairs (written = true) and confirms it "
             f"with two runs; the digests name the extracted netlist, the model sections and the bench settings "
             f"that the values belong to.",
             f'cell = "{cell}"', f'netlist = "{digests["netlist"]}"', f'bench = "{digests["bench"]}"', "", "[models]"]
    lines += [f'{corner} = "{digest}"' for corner, digest in digests["models"].items()]
    for job in done:
        group = values[(job.corner.name, job.constraint, job.edge)]
        pick = worst(group, scan_pairs(job.constraint, extremes_only=True))
        pair = (job.data_transition, job.clock_transition)
        lines += ["", "[[point]]", f'corner = "{job.corner.name}"', f'constraint = "{job.constraint}"',
                  f'edge = "{job.edge}"']
        if job.data_transition is not None:
            lines.append(f"data_transition = {job.data_transition:g}")
        lines += [f"clock_transition = {job.clock_transition:g}", f"value = {job.results['value']:.3f}",
                  f"written = {'true' if pair == pick else 'false'}"]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def _digest_value(table, key, where):
    value = table.get(key)
    if not isinstance(value, str) or len(value) != 64 or any(c not in "0123456789abcdef" for c in value):
        raise simulator.CharError(f"{where}: {key} {value!r} is not a SHA-256 digest")
    return value


def _number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def read_scan(path, cell, corner_names):
    """The scan of a register, every group complete and its written pair the worst of the extreme pairs."""
    path = Path(path)
    again = f"run {SCAN_COMMAND} {cell} and commit {path.name}"
    if not path.is_file():
        raise simulator.CharError(f"{path}: not found; {again}")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise simulator.CharError(f"{path}: not a TOML file ({error})") from None
    expected = {"cell", "netlist", "bench", "models", "point"}
    if set(table) != expected:
        raise simulator.CharError(f"{path}: keys {', '.join(sorted(table))}, expected {', '.join(sorted(expected))}")
    if table["cell"] != cell:
        raise simulator.CharError(f"{path}: scan of cell {table['cell']!r}, not {cell}; {again}")
    netlist, bench = _digest_value(table, "netlist", path), _digest_value(table, "bench", path)
    models = table["models"]
    if not isinstance(models, dict) or set(models) != set(corner_names):
        raise simulator.CharError(f"{path}: [models] must give a digest for exactly the corners {', '.join(corner_names)}")
    models = {corner: _digest_value(models, corner, f"{path}: [models]") for corner in corner_names}
    points = table["point"]
    if not isinstance(points, list) or not points:
        raise simulator.CharError(f"{path}: no [[point]] tables")

    # Collect the values of each group
    groups, written = {}, {}
    for number, point in enumerate(points, 1):
        where = f"{path}: point {number}"
        if not isinstance(point, dict):
            raise simulator.CharError(f"{where} is not a table")
        constraint, edge = point.get("constraint"), point.get("edge")
        if (constraint, edge) not in GROUPS:
            raise simulator.CharError(f"{where}: {constraint!r} {edge!r} is not a constraint of the register")
        width = constraint == PULSE_WIDTH
        keys = {"corner", "constraint", "edge", "clock_transition", "value", "written"} | (
            set() if width else {"data_transition"})
        if set(point) != keys:
            raise simulator.CharError(f"{where} has keys {', '.join(sorted(point))}, expected {', '.join(sorted(keys))}")
        if point["corner"] not in corner_names:
            raise simulator.CharError(f"{where}: corner {point['corner']!r} is not one of {', '.join(corner_names)}")
        pair = (None if width else point["data_transition"], point["clock_transition"])
        for value in [v for v in pair if v is not None]:
            if not _number(value) or value not in SCAN_TRANSITIONS:
                raise simulator.CharError(f"{where}: transition {value!r} is not one of "
                                     f"{', '.join(f'{t:g}' for t in SCAN_TRANSITIONS)}")
        if pair not in scan_pairs(constraint):
            raise simulator.CharError(f"{where}: the pair {pair} is not one that the scan bisects")
        value = point["value"]
        if not _number(value):
            raise simulator.CharError(f"{where}: value {value!r} is not a number")
        if not isinstance(point["written"], bool):
            raise simulator.CharError(f"{where}: written {point['written']!r} is not true or false")
        key = (point["corner"], constraint, edge)
        group = groups.setdefault(key, {})
        if pair in group:
            raise simulator.CharError(f"{where} repeats the pair {pair} of {' '.join(key)}")
        group[pair] = value
        if point["written"]:
            written.setdefault(key, []).append(pair)

    # Every group complete, and its written pair the worst extreme one
    picks = {}
    for corner in corner_names:
        for constraint, edge in GROUPS:
            key = (corner, constraint, edge)
            group = groups.get(key, {})
            missing = [pair for pair in scan_pairs(constraint) if pair not in group]
            if missing:
                raise simulator.CharError(f"{path}: no value of {' '.join(key)} at the pair(s) "
                                     f"{', '.join(map(str, missing))}")
            pick = worst(group, scan_pairs(constraint, extremes_only=True))
            if written.get(key) != [pick]:
                raise simulator.CharError(f"{path}: {' '.join(key)} marks {written.get(key, [])} written, but its worst "
                                     f"extreme pair is {pick}")
            picks[key] = (pick, group[pick])
    return Scan(cell, netlist, bench, models, [dict(p) for p in points], picks)


def worst(group, pairs):
    """The pair with the largest value; of equal values the first in pairs."""
    best = pairs[0]
    for pair in pairs[1:]:
        if group[pair] > group[best]:
            best = pair
    return best


def changed_digests(scan, current, corner):
    """Names of the inputs whose digest differs between a scan and now."""
    changed = []
    if scan.netlist != current["netlist"]:
        changed.append("the extracted netlist")
    if scan.models.get(corner) != current["models"].get(corner):
        changed.append(f"the model section of {corner}")
    if scan.bench != current["bench"]:
        changed.append("the bench settings")
    return changed


def confirmation_errors(found, scans, current):
    """One text for each constraint job whose scanned value does not pass, or whose value 1 ps less passes."""
    errors = []
    for job in found:
        if job.kind not in ("constraint", "width"):
            continue
        results = job.results
        if "confirmed" not in results:
            raise simulator.CharError(f"{describe(job)}: no confirmation of the scanned value")
        if results["confirmed"]:
            continue
        (passed, pass_reason), (below, below_reason) = results["at_value"], results["below"]
        changed = changed_digests(scans[job.cell], current[job.cell], job.corner.name)
        value = job.scanned * 1e3
        errors.append(
            f"{describe(job)}: the scanned {value:.0f} ps {'passes' if passed else 'fails'} ({pass_reason}) and "
            f"{value - RESOLUTION_NS * 1e3:.0f} ps {'passes' if below else 'fails'} ({below_reason}); changed since "
            f"the scan: {', '.join(changed) if changed else 'no digest'}; run {SCAN_COMMAND} {job.cell} and commit "
            f"scans/{job.cell}.toml")
    return errors


def check_confirmations(found, scans, corner_list):
    """Stop with every constraint whose scanned value did not confirm."""
    current = {cell: current_digests(cell, corner_list) for cell in scans}
    errors = confirmation_errors(found, scans, current)
    if errors:
        raise simulator.CharError("scanned constraints not confirmed:\n  " + "\n  ".join(errors))


# Liberty view

def find_job(jobs, cell, name):
    """The one job of a cell with this name, with its results."""
    found = [job for job in jobs if job.cell == cell and job.name == name]
    if len(found) != 1:
        raise simulator.CharError(f"{cell}: {len(found)} jobs named {name}, one is needed for its Liberty view")
    if not found[0].results:
        raise simulator.CharError(f"{cell}: job {name} has no results")
    return found[0]


def larger(first, second):
    """Point by point, the larger of two tables of index_1 only."""
    return liberty.Table(list(first.index_1), None, [max(a, b) for a, b in zip(first.values, second.values)])


def largest(tables):
    """Point by point, the largest of tables of index_1 only."""
    found = tables[0]
    for table in tables[1:]:
        found = larger(found, table)
    return found


def clock_states(inputs, next_state):
    """(state, writes) for every state of the inputs other than CLK and of Q, in a fixed order: writes is
    true where the next-state function differs from Q, so the next clock edges change the state."""
    names = [pin for pin in inputs if pin != CLOCK] + [OUTPUT]
    found = []
    for bits in product((0, 1), repeat=len(names)):
        values = dict(zip(names, bits))
        following = logic.expression_value(next_state, {**values, "IQ": values[OUTPUT]})
        found.append((tuple(zip(names, bits)), following != values[OUTPUT]))
    return found


def cell_view(name, jobs, area):
    """Liberty cell of a register at one corner from its jobs' results."""
    cell = read_cell(simulator.ROOT / "cells" / f"{name}.cdl")
    edges = {edge: find_job(jobs, name, f"clk_q_{edge}") for edge in ("rise", "fall")}
    transitions = edges["rise"].transitions
    loads = edges["rise"].loads
    if edges["fall"].transitions != transitions or edges["fall"].loads != loads:
        raise simulator.CharError(f"{name}: the rising and falling CLK to Q tables have other grids")
    if simulator.CAP_TRANSITION not in transitions:
        raise simulator.CharError(f"{name}: the capacitance transition {simulator.CAP_TRANSITION} ns is not on the grid")
    at = transitions.index(simulator.CAP_TRANSITION)

    def grid(edge, value):
        results = edges[edge].results
        letter = edge[0]
        return liberty.Table(list(transitions), list(loads),
                             [[value(results, i, f"p{i}{j}{letter}") for j in range(len(loads))]
                              for i in range(len(transitions))])

    def figure(key):
        return lambda results, i, run: results[run][key]

    # The clock-only energy at the same CLK transition and D comes out of each CLK to Q energy
    def energy(results, i, run):
        return results[run]["energy"] - results[f"c{i}r"]["energy"]

    clock_to_q = liberty.Timing(
        CLOCK, "non_unate", timing_type="rising_edge",
        cell_rise=grid("rise", figure("delay")), rise_transition=grid("rise", figure("transition")),
        cell_fall=grid("fall", figure("delay")), fall_transition=grid("fall", figure("transition")),
        rise_power=grid("rise", energy), fall_power=grid("fall", energy))

    def row(edge, run, key="energy"):
        results = edges[edge].results
        return liberty.Table(list(transitions), None, [results[run.format(i=i)][key] for i in range(len(transitions))])

    # CLK edges in every state of D and Q. Where the next state equals Q, neither edge moves Q. Where it
    # differs, the CLK fall writes the masters, and the CLK rise keeps only its clock part here, because
    # the rest is Q's arc energy. The group without a condition takes the largest.
    clock_power = []
    for state, writes in clock_states(cell.inputs, FLIP_FLOP.next_state):
        job = {1: "rise", 0: "fall"}[dict(state)[DATA]]
        clock_power.append(liberty.PinPower(row(job, "c{i}r"), row(job, "w{i}" if writes else "c{i}f"),
                                            when=logic.when(state)))
    clock_power.append(liberty.PinPower(largest([group.rise_power for group in clock_power]),
                                        largest([group.fall_power for group in clock_power])))

    # D edges with CLK high and low, the stored value equal to D before its edge
    data_power = [liberty.PinPower(row("rise", "d{i}r1"), row("fall", "d{i}f1"), when=CLOCK),
                  liberty.PinPower(row("rise", "d{i}r0"), row("fall", "d{i}f0"), when=f"!{CLOCK}")]
    data_power.append(liberty.PinPower(larger(data_power[0].rise_power, data_power[1].rise_power),
                                       larger(data_power[0].fall_power, data_power[1].fall_power)))

    # Capacitance from charge over swing at the voters' transition, the larger over the other input
    vdd = edges["rise"].corner.vdd
    results = {edge: edges[edge].results for edge in ("rise", "fall")}
    clock_rise = max(abs(results[edge][f"c{at}r"]["clock_charge"]) for edge in results) / vdd
    clock_fall = max(abs(results[edge][f"c{at}f"]["clock_charge"]) for edge in results) / vdd
    data_rise = max(abs(results["rise"][f"d{at}r{clock}"]["data_charge"]) for clock in (0, 1)) / vdd
    data_fall = max(abs(results["fall"][f"d{at}f{clock}"]["data_charge"]) for clock in (0, 1)) / vdd

    # One-point constraint tables at the transitions they were bisected at
    def constraint(constraint, edge):
        job = bisection(jobs, name, constraint, edge)
        if constraint == PULSE_WIDTH:
            return liberty.Table([job.clock_transition], None, [job.results["value"]])
        return liberty.Table([job.data_transition], [job.clock_transition], [[job.results["value"]]])

    setup = liberty.Timing(CLOCK, None, timing_type="setup_rising", rise_constraint=constraint("setup_rising", "rise"),
                           fall_constraint=constraint("setup_rising", "fall"))
    hold = liberty.Timing(CLOCK, None, timing_type="hold_rising", rise_constraint=constraint("hold_rising", "rise"),
                          fall_constraint=constraint("hold_rising", "fall"))
    width = liberty.Timing(CLOCK, None, timing_type=PULSE_WIDTH, rise_constraint=constraint(PULSE_WIDTH, "high"),
                           fall_constraint=constraint(PULSE_WIDTH, "low"))

    pins = []
    for pin in cell.inputs:
        if pin == CLOCK:
            pins.append(liberty.Pin(pin, "input", capacitance=max(clock_rise, clock_fall), rise_capacitance=clock_rise,
                                    fall_capacitance=clock_fall, clock=True, timing=[width],
                                    internal_power=clock_power, max_transition=CONSTRAINED_MAX_TRANSITION))
        elif pin == DATA:
            pins.append(liberty.Pin(pin, "input", capacitance=max(data_rise, data_fall), rise_capacitance=data_rise,
                                    fall_capacitance=data_fall, timing=[setup, hold], internal_power=data_power,
                                    max_transition=CONSTRAINED_MAX_TRANSITION))
        else:
            raise simulator.CharError(f"{cell.path}: input {pin} has no register bench")
    if cell.outputs != [OUTPUT]:
        raise simulator.CharError(f"{cell.path}: outputs {', '.join(cell.outputs)}; the register bench drives Q only")
    pins.append(liberty.Pin(OUTPUT, "output", function="IQ", max_capacitance=loads[-1], timing=[clock_to_q]))

    # Leakage in every state of CLK, D and the stored value
    leakage_job = find_job(jobs, name, "leakage")
    leakage = [(logic.when(((CLOCK, c), (DATA, d), (OUTPUT, s))), leakage_job.results[f"leak{c}{d}{s}"]["leakage"])
               for c in (0, 1) for d in (0, 1) for s in (0, 1)]
    return liberty.Cell(name, area, leakage, pins, comment=CELL_COMMENT, ff=FLIP_FLOP)


def bisection(jobs, cell, constraint, edge):
    """The one bisection job of a constraint and edge, with its results."""
    found = [job for job in jobs if job.cell == cell and job.kind in ("constraint", "width")
             and job.constraint == constraint and job.edge == edge]
    if len(found) != 1:
        raise simulator.CharError(f"{cell}: {len(found)} bisections of {constraint} {edge}, one is needed for its "
                             f"Liberty view")
    if "value" not in found[0].results:
        raise simulator.CharError(f"{cell}: the bisection of {constraint} {edge} has no value")
    return found[0]


CELL_COMMENT = (
    "Table and energy runs start from an operating point with the old state held on the latch nodes. CLK to Q "
    "energies are the supply energy until Q settles within 1% of the rail, less leakage, less the CLK edge's "
    "energy with Q still at the same D and CLK transition (CLK's internal power), and less the charge that VDD "
    "delivered into the load before the run stopped, times vdd, where VDD charges it. Input-pin energies run "
    "until the supply current falls back to within 1% of its peak above leakage and never before CLK to Q; D's "
    "runs keep the stored value equal to D before its edge. CLK's groups follow the next-state function: where "
    "it equals Q, both CLK edges leave Q still; where it differs, the CLK fall writes D into the three masters "
    "and the CLK rise holds the clock part of the CLK to Q energy. "
    f"Setup, hold and pulse widths are bisected to {RESOLUTION_NS * 1000:g} ps at "
    f"{CONSTRAINT_LOAD * 1000:g} fF on Q, at the pair of D and CLK transitions that a scan of the extreme pairs "
    "within max_transition found worst (the indices of each one-point table), and every step starts with a "
    "CLK edge that loads the old value. A step passes only when state0, state1 and state2 all end within 10% "
    "of the rail at the expected value and CLK to Q is at most 10% above its value with ample margin. Each "
    "value was confirmed by two runs: it passes and 1 ps less fails.")
