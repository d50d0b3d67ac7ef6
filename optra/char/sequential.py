"""Register characterisation in ngspice"""

import bisect
import math
import os
import subprocess
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import char, liberty, logic, measure, register_bench
from ..netlist import read_cell

CLOCK, DATA, OUTPUT = register_bench.CLOCK, register_bench.DATA, register_bench.OUTPUT
KINDS = ("edges", "leakage", "constraint", "width")
CONSTRAINTS = (("setup_rising", "rise"), ("setup_rising", "fall"), ("hold_rising", "rise"), ("hold_rising", "fall"))
WIDTHS = ("high", "low")
PULSE_WIDTH = "min_pulse_width"

# A step passes when every state ends within 10% of its rail and CLK to Q is at most 10% above its value
# with ample margin; Q carries the lightest load of the tables while a constraint is bisected
MARGIN = 0.1
RESOLUTION_NS = 0.001
CONSTRAINT_LOAD = 0.001
EXTREMES = (0.01, 1.0)

# Input-pin runs stop at 1% of the supply current's peak
SUPPLY_SETTLE = 0.01

# Breakpoints of each PWL source, padded past any run
POINTS = 5
PAD_NS = 1000.0
START_NS = char.START_PS / 1000

# Scan files and the layout digests they must match
LAYOUT_DIGESTS = char.ROOT / "build" / "layout" / "digests.txt"
SCANS = char.ROOT / "scans"
SCAN_COMMAND = "python -m optra scan"


@dataclass
class Job:
    corner: char.Corner
    cell: str
    name: str
    kind: str                       # edges, leakage, constraint, width
    edge: str = None                # Q edge of an edges job, D edge of a constraint, high or low of a width
    constraint: str = None          # setup_rising, hold_rising or min_pulse_width
    data_transition: float = None   # ns
    clock_transition: float = None  # ns
    transitions: list = field(default_factory=lambda: list(char.TRANSITIONS))
    loads: list = field(default_factory=lambda: list(char.LOADS))
    runs: list = field(default_factory=list)    # char.Run of each run planned; a bisection plans none
    step_ps: float = char.STEP_PS
    options: dict = field(default_factory=lambda: dict(char.OPTIONS))
    results: dict = field(default_factory=dict)


@dataclass
class Stimulus:
    name: str
    clock: list                     # breakpoints (ns, level from 0 to 1), the first at 0 ns
    data: list
    stored: int                     # value of the state nets at 0 ns
    load: float = CONSTRAINT_LOAD   # pF on Q
    tstop: float = char.TSTOP_NS    # ns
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
    cell = read_cell(char.ROOT / "cells" / f"{name}.cdl")
    return CLOCK in cell.inputs and bool(register_bench.state_nets(cell))


# Waveforms

def ramp_wave(before, after, start, transition):
    """Breakpoints of a straight ramp from before to after that starts at start (ns)."""
    return [(0.0, before), (start, before), (start + char.ramp(transition), after)]


def pulse_wave(base, start, width, transition):
    """Breakpoints of a pulse away from base: an edge at start and the opposite edge width later.

    The pulse is the sum of the two ramps, so the 50% points of its edges lie width apart, as in signoff's
    pulse-width runs and in the kit's min_pulse_width at slow edges. A pulse narrower than its ramp turns back
    before the far rail, holds the level it reached until the first ramp would have ended, and then returns.
    """
    if width < 0:
        raise char.CharError(f"pulse width {width:g} ns is negative")
    full = char.ramp(transition)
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
        raise char.CharError(f"wave {wave} does not begin at 0 ns")
    if len(wave) > POINTS:
        raise char.CharError(f"wave {wave} has more than {POINTS} breakpoints")
    for (t0, _), (t1, _) in zip(wave, wave[1:]):
        if t1 <= t0:
            raise char.CharError(f"wave {wave} does not move forward in time at {t1:g} ns")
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
# doc/budget.md), which is a register that has held its value and D for long. Loading the state with a clock
# edge instead costs 2.9 times the simulated time, and it differs only in the charge that the loading edge
# leaves on nodes between two off devices: up to 7 ps on a falling Q at the slow corner, 0.24 ps on transitions.
def start_levels(cell, latch, clock, data, stored):
    """Latch nets at 0 ns: with CLK low the master follows D, with CLK high it holds the stored value."""
    levels = register_bench.held_levels(cell, data if clock == 0 else stored, stored)
    missing = [net for net in latch if net not in levels]
    if missing:
        raise char.CharError(f"{cell.path}: latch nets {', '.join(missing)} have no logic level with CLK = {clock}, "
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
        char.models(corner),
        f".include {netlist}",
        ".param " + " ".join(f"{name}={value}" for name, value in values.items()),
        f".temp {corner.temp:g}",
        char.option_line(job.options),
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

    def __init__(self, job, folder):
        self.job = job
        self.vdd = job.corner.vdd
        self.folder = Path(folder)
        self.cell = read_cell(char.ROOT / "cells" / f"{job.cell}.cdl")
        register_bench.check_pins(self.cell)
        self.latch = register_bench.latch_nets(self.cell)
        self.states = register_bench.state_nets(self.cell)
        if not self.states or not self.latch:
            raise char.CharError(f"{self.cell.path}: no state nets or latch nets for the register benches")
        netlist = char.extracted(job.cell)
        ports = char.subckt_ports(netlist, job.cell)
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
        (self.folder / ".spiceinit").write_text(char.spiceinit())
        (self.folder / "deck.sp").write_text(deck(job, netlist, ports, self.latch))
        self.log = (self.folder / "run.log").open("w")
        self.started = time.perf_counter()
        self.process = subprocess.Popen(["ngspice", "-p", "deck.sp"], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                        env=dict(os.environ, OMP_NUM_THREADS="1"))

        # Wait for the deck to load; a deck that ngspice refuses leaves no process behind
        try:
            self.command([])
        except char.CharError:
            self.__exit__(char.CharError, None, None)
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
            raise char.CharError(f"{where}: ngspice stopped before command {self.count}") from None
        output = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            output.append(line)
        else:
            raise char.CharError(f"{where}: ngspice stopped during command {self.count}")
        text = "".join(output)
        try:
            measure.check_log(text, f"{where}, command {self.count}, line")
        except measure.MeasureError as error:
            raise char.CharError(str(error)) from None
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
            raise char.CharError(f"{self.folder}/run.log: ngspice exited with {self.process.returncode}")

    def seconds(self):
        return time.perf_counter() - self.started

    def summary(self):
        return {"seconds": self.seconds(), "simulated_ns": self.simulated_ns, "transients": self.transients,
                "ops": self.ops}

    def _settings(self, clock, data, stored, load):
        key = (round(clock[0][1]), round(data[0][1]), stored)
        if key not in self.levels:
            self.levels[key] = start_levels(self.cell, self.latch, *key)
        values = {"cload": f"{load:.6g}p"}
        for prefix, wave in (("c", clock), ("d", data)):
            for k, (t, level) in enumerate(padded(wave)):
                values[f"{prefix}t{k}"] = f"{t * 1e-9:.12g}"
                values[f"{prefix}v{k}"] = f"{level * self.vdd:.6g}"
        values.update({f"l{k}": f"{level * self.vdd:.6g}" for k, level in enumerate(self.levels[key])})
        return [f"alterparam {name}={value}" for name, value in values.items()] + ["reset", "delete all"]

    def transient(self, stimulus):
        """Run one transient and return its record."""
        lines = self._settings(stimulus.clock, stimulus.data, stimulus.stored, stimulus.load)
        if stimulus.settle is not None:
            level = (1 - char.SETTLE) * self.vdd if stimulus.settle else char.SETTLE * self.vdd
            lines.append(f"stop when v(n_q) {'>' if stimulus.settle else '<'} {level:.6g} "
                         f"when time > {START_NS:.6g}n")
        lines.append(f"tran 1p {stimulus.tstop:.6g}n 0 {self.job.step_ps:g}p")
        lines.append(f"wrdata {stimulus.name}.dat " + " ".join(self.vectors))
        self.command(lines)
        path = self.folder / f"{stimulus.name}.dat"
        try:
            data = measure.read_wrdata(path, self.vectors)
        except measure.MeasureError as error:
            raise char.CharError(str(error)) from None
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
            raise char.CharError(f"{self.folder}/run.log: {error}") from None
        self.ops += 1
        return values


# Measurements

def leakage_current(record, start):
    """Supply current at the last sample before start (s)."""
    k = bisect.bisect_right(record.time, start) - 1
    if k < 0:
        raise char.CharError(f"no sample before {start * 1e9:g} ns to take the leakage from")
    return record.supply[k]


def states_text(record, vdd):
    return ", ".join(f"{net} {values[-1]:.3f} V" for net, values in record.states.items())


def table_point(record, stimulus, vdd, where):
    """CLK to Q delay and Q transition (ns), and energy less leakage and the load's charge (pJ)."""
    rising = stimulus.settle
    t, q = record.time, record.q
    reached = q[-1] >= (1 - char.SETTLE) * vdd if rising else q[-1] <= char.SETTLE * vdd
    if not reached:
        raise char.CharError(f"{where}: {OUTPUT} did not settle within {stimulus.tstop:g} ns")
    start = START_NS * 1e-9
    try:
        energy = measure.switching_energy(t, record.supply, vdd, start, t[-1], leakage_current(record, start))
        if rising:
            energy -= stimulus.load * 1e-12 * vdd * vdd
        return {
            "delay": measure.delay(t, record.clock, q, vdd, True, rising, after=start) * 1e9,
            "transition": measure.transition(t, q, vdd, rising, after=start) * 1e9,
            "energy": energy * 1e12,
        }
    except measure.MeasureError as error:
        raise char.CharError(f"{where}: {error}") from None


def supply_stop(times, supply, start, earliest, share=SUPPLY_SETTLE):
    """First time at or after earliest, and after the supply current's peak, at which that current has
    fallen back to within share of its peak away from the leakage before start; None if it never does.

    The peak is taken either way from leakage, because an edge that switches no gate, such as D at a closed
    transmission gate, only couples charge back into VDD.
    """
    first = bisect.bisect_right(times, start)
    if first == 0 or first >= len(times):
        raise char.CharError(f"the record from {times[0]:g} s to {times[-1]:g} s does not span the edge at {start:g} s")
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


def bisect_margin(judge_at, fail_end, pass_end, what, resolution=RESOLUTION_NS):
    """Smallest passing margin to within resolution (ns) between a failing and a passing end.

    judge_at(margin) gives (passed, reason). Both ends are judged first, and ends that do not give one pass
    and one fail stop the bisection, because a bracket that misses the root would return one of its ends.
    """
    passed, pass_reason = judge_at(pass_end)
    failed, fail_reason = judge_at(fail_end)
    if not passed or failed:
        raise char.CharError(
            f"{what}: the bracket ends {fail_end * 1e3:.1f} ps ({'passes' if failed else 'fails'}: {fail_reason}) "
            f"and {pass_end * 1e3:.1f} ps ({'passes' if passed else 'fails'}: {pass_reason}) do not give one "
            f"fail and one pass")
    while abs(pass_end - fail_end) > resolution * (1 + 1e-9):
        middle = (pass_end + fail_end) / 2
        if judge_at(middle)[0]:
            pass_end = middle
        else:
            fail_end = middle
    return pass_end


# Benches

def settled_at(times, values, level, band):
    """Time (s) from which values stay within band of level to the end of the record, or None."""
    for k in range(len(values) - 1, -1, -1):
        if abs(values[k] - level) > band:
            return None if k == len(values) - 1 else times[k + 1]
    return times[0]


def reference_run(session, name, clock_transition, value):
    """CLK to Q, and the time by which Q and every state have settled within SETTLE of the rail (ns, both
    from CLK's 50% point), with the data long at value.

    The states can settle after Q, so the run goes on past Q's settling, twice as long each time that is
    not enough.
    """
    vdd = session.vdd
    clock = START_NS + char.ramp(clock_transition) / 2
    stimulus = Stimulus(name, ramp_wave(0, 1, START_NS, clock_transition), [(0.0, value)], 1 - value,
                        CONSTRAINT_LOAD, settle=bool(value))
    where = f"{session.folder}/{name}.dat"
    delay = table_point(session.transient(stimulus), stimulus, vdd, where)["delay"]
    stimulus.settle = None
    stimulus.tstop = clock + 2 * delay
    while True:
        record = session.transient(stimulus)
        waves = [record.q] + list(record.states.values())
        times = [settled_at(record.time, wave, value * vdd, char.SETTLE * vdd) for wave in waves]
        if None not in times:
            return delay, max(times) * 1e9 - clock
        if stimulus.tstop >= char.TSTOP_NS:
            raise char.CharError(f"{where}: {OUTPUT} and the states did not settle within {char.TSTOP_NS} ns")
        stimulus.tstop = min(2 * stimulus.tstop, char.TSTOP_NS)


def constraint_stimulus(name, constraint, edge, margin, data_transition, clock_transition, settle):
    """A setup or hold step: the stimulus, the value to capture and the start of the capturing edge (ns).

    D holds its first value from the operating point on, which is longer than any clock period before the edge.
    """
    new = 1 if edge == "rise" else 0
    setup = constraint == "setup_rising"
    offset = -margin if setup else margin
    clock_ramp, data_ramp = char.ramp(clock_transition), char.ramp(data_transition)

    # Place the earlier ramp at the start
    shift = START_NS - min(-clock_ramp / 2, offset - data_ramp / 2)
    clock_start, data_start = shift - clock_ramp / 2, shift + offset - data_ramp / 2
    tstop = max(shift, data_start + data_ramp) + (1 + MARGIN) * settle
    expected = new if setup else 1 - new
    stimulus = Stimulus(name, ramp_wave(0, 1, clock_start, clock_transition),
                        ramp_wave(1 - new, new, data_start, data_transition), 1 - expected, CONSTRAINT_LOAD, tstop)
    return stimulus, expected, clock_start


def width_stimulus(name, kind, width, clock_transition, value, settle):
    """A pulse width step that must capture value at the rising edge of (high) or after (low) the pulse."""
    base = 0 if kind == "high" else 1
    tstop = START_NS + width + char.ramp(clock_transition) + (1 + MARGIN) * settle
    return Stimulus(name, pulse_wave(base, START_NS, width, clock_transition), [(0.0, value)], 1 - value,
                    CONSTRAINT_LOAD, tstop)


def describe(job):
    if job.kind == "width":
        return (f"{job.cell} {PULSE_WIDTH} {job.edge} at {job.corner.name} with CLK transition "
                f"{job.clock_transition:g} ns")
    return (f"{job.cell} {job.constraint} {job.edge} at {job.corner.name} with D transition "
            f"{job.data_transition:g} ns and CLK transition {job.clock_transition:g} ns")


def run_constraint(session, job):
    """Bisect setup or hold of one D edge on the offset between D's and CLK's 50% points."""
    new = 1 if job.edge == "rise" else 0
    captured = new if job.constraint == "setup_rising" else 1 - new
    reference, settle = reference_run(session, "reference", job.clock_transition, captured)

    # Bracket from the cell's own CLK to Q and both ramps
    half = reference + (char.ramp(job.clock_transition) + char.ramp(job.data_transition)) / 2
    steps = []

    def judge_at(margin):
        name = f"step{len(steps)}"
        stimulus, expected, edge = constraint_stimulus(name, job.constraint, job.edge, margin,
                                                        job.data_transition, job.clock_transition, settle)
        passed, reason = judge(session.transient(stimulus), expected, edge, reference, session.vdd)
        steps.append({"name": name, "margin": margin, "passed": passed, "reason": reason})
        return passed, reason

    value = bisect_margin(judge_at, -half, half, describe(job))
    return {"value": value, "reference": reference, "bracket": [-half, half], "steps": steps}


def run_width(session, job):
    """Bisect the high or low width of CLK; a step passes only when both values are captured."""
    references = {value: reference_run(session, f"reference{value}", job.clock_transition, value) for value in (1, 0)}
    pass_end = 2 * max(delay for delay, _ in references.values()) + char.ramp(job.clock_transition)
    steps = []

    def judge_at(width):
        for value, (reference, settle) in references.items():
            name = f"step{len(steps)}"
            stimulus = width_stimulus(name, job.edge, width, job.clock_transition, value, settle)
            passed, reason = judge(session.transient(stimulus), value, START_NS, reference, session.vdd)
            steps.append({"name": name, "margin": width, "value": value, "passed": passed, "reason": reason})
            if not passed:
                return False, f"D = {value}: {reason}"
        return True, reason

    value = bisect_margin(judge_at, 0.0, pass_end, describe(job))
    return {"value": value, "reference": max(delay for delay, _ in references.values()),
            "bracket": [0.0, pass_end], "steps": steps}


def quiet_run(session, name, clock, data, stored, start, floor):
    """Energy (pJ) and charges of CLK and D (pC) of a run whose Q stays still.

    The run stops when the supply current has fallen back to within SUPPLY_SETTLE of its peak above leakage,
    and never before floor (ns); a run too short for that is simulated again twice as long.
    """
    vdd = session.vdd
    tstop = 2 * floor
    while True:
        record = session.transient(Stimulus(name, clock, data, stored, CONSTRAINT_LOAD, tstop))
        stop = supply_stop(record.time, record.supply, start * 1e-9, floor * 1e-9)
        if stop is not None:
            break
        if tstop >= char.TSTOP_NS:
            raise char.CharError(f"{session.folder}/{name}.dat: the supply current did not fall back to within "
                                 f"{SUPPLY_SETTLE:.0%} of its peak within {char.TSTOP_NS} ns")
        tstop = min(2 * tstop, char.TSTOP_NS)

    # Q must stay at the stored value throughout
    worst = max(abs(v - stored * vdd) for v in record.q)
    if worst > MARGIN * vdd:
        raise char.CharError(f"{session.folder}/{name}.dat: {OUTPUT} moves {worst:.3f} V away from {stored} in a run "
                             f"that must keep it")
    try:
        leakage = leakage_current(record, start * 1e-9)
        energy = measure.switching_energy(record.time, record.supply, vdd, start * 1e-9, stop, leakage)
        return {"energy": energy * 1e12, "stop": stop * 1e9,
                "clock_charge": measure.integral(record.time, record.clock_current) * 1e12,
                "data_charge": measure.integral(record.time, record.data_current) * 1e12}
    except measure.MeasureError as error:
        raise char.CharError(f"{session.folder}/{name}.dat: {error}") from None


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

    # Clock edges with D at the stored value, and data edges with CLK still, each at least as long as CLK to Q
    for i, transition in enumerate(job.transitions):
        floor = START_NS + char.ramp(transition) / 2 + found[f"p{i}0{letter}"]["delay"]
        for clock_edge in ("r", "f"):
            before = 0 if clock_edge == "r" else 1
            found[f"c{i}{clock_edge}"] = quiet_run(session, f"c{i}{clock_edge}",
                                                   ramp_wave(before, 1 - before, START_NS, transition),
                                                   [(0.0, new)], new, START_NS, floor)
        for clock in (0, 1):
            found[f"d{i}{letter}{clock}"] = quiet_run(session, f"d{i}{letter}{clock}", [(0.0, clock)],
                                                      ramp_wave(1 - new, new, START_NS, transition), 1 - new,
                                                      START_NS, floor)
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
                    raise char.CharError(f"{session.folder}/run.log: the operating point of CLK = {clock}, D = {data} "
                                         f"lost the stored {stored} on {', '.join(wrong)}")
                inputs = values[f"{name}_vclk"] * clock + values[f"{name}_vd"] * data
                power = (values[f"{name}_vdd"] + inputs) * vdd
                found[name] = {"leakage": power * 1e12}
    return found


def run_job(job):
    """Run one register job in its own folder and ngspice process."""
    folder = char.ROOT / "build" / "char" / job.corner.name / job.cell / job.name
    runners = {"edges": run_edges, "leakage": run_leakage, "constraint": run_constraint, "width": run_width}
    if job.kind not in runners:
        raise char.CharError(f"{job.cell} {job.name}: unknown job kind {job.kind!r}")
    with Session(job, folder) as session:
        found = runners[job.kind](session, job)
    found["_run"] = session.summary()
    return found


# Jobs

def edges_runs(transitions, loads, edge):
    letter = edge[0]
    names = [f"p{i}{j}{letter}" for i in range(len(transitions)) for j in range(len(loads))]
    for i in range(len(transitions)):
        names += [f"c{i}r", f"c{i}f", f"d{i}{letter}0", f"d{i}{letter}1"]
    return [char.Run(name, {}) for name in names]


def constraint_job(corner, cell, constraint, edge, data_transition, clock_transition, prefix="", step_ps=char.STEP_PS):
    if constraint == PULSE_WIDTH:
        name = f"{prefix}width_{edge}_clk{clock_transition:g}"
        return Job(corner, cell, name, "width", edge, constraint, None, clock_transition, step_ps=step_ps)
    name = f"{prefix}{constraint.split('_')[0]}_{edge}_d{data_transition:g}_clk{clock_transition:g}"
    return Job(corner, cell, name, "constraint", edge, constraint, data_transition, clock_transition, step_ps=step_ps)


def jobs(corner, cell, picks, step_ps=char.STEP_PS):
    """Every job of a register at one corner, in a fixed order; picks gives the transitions of each constraint."""
    found = []
    for edge in ("rise", "fall"):
        found.append(Job(corner, cell, f"clk_q_{edge}", "edges", edge,
                         runs=edges_runs(char.TRANSITIONS, char.LOADS, edge), step_ps=step_ps))
    for constraint, edge in CONSTRAINTS + tuple((PULSE_WIDTH, kind) for kind in WIDTHS):
        data_transition, clock_transition = picks[(corner.name, constraint, edge)]
        found.append(constraint_job(corner, cell, constraint, edge, data_transition, clock_transition, step_ps=step_ps))
    leakage = [char.Run(f"leak{c}{d}{s}", {}, op=True) for c in (0, 1) for d in (0, 1) for s in (0, 1)]
    found.append(Job(corner, cell, "leakage", "leakage", runs=leakage, step_ps=step_ps))
    return found


# Scan of the extreme transition pairs

def scan_jobs(cell, corner_list, step_ps=char.STEP_PS):
    """Each constraint at the four extreme pairs of D and CLK transitions, and each width at both CLK ones."""
    found = []
    for corner in corner_list:
        for constraint, edge in CONSTRAINTS:
            for data_transition in EXTREMES:
                for clock_transition in EXTREMES:
                    found.append(constraint_job(corner, cell, constraint, edge, data_transition, clock_transition,
                                                "scan_", step_ps))
        for kind in WIDTHS:
            for clock_transition in EXTREMES:
                found.append(constraint_job(corner, cell, PULSE_WIDTH, kind, None, clock_transition, "scan_", step_ps))
    return found


def layout_digest(cell, path=None):
    """The cell's digest in the digests file that make layout writes."""
    path = Path(path or LAYOUT_DIGESTS)
    if not path.is_file():
        raise char.CharError(f"{path}: not found; run make layout")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == cell:
            return words[1]
    raise char.CharError(f"{path}: no digest of {cell}; run make layout")


def write_scan(path, cell, digest, done, command=SCAN_COMMAND):
    """The scan file: every bisected value of the extreme pairs, with the layout digest it belongs to."""
    lines = [f"# Generated by {command} {cell}: setup, hold and pulse widths bisected at the extreme D and CLK "
             f"transitions ({EXTREMES[0]:g} and {EXTREMES[1]:g} ns) on the layout of the digest below. The "
             f"characteriser bisects each constraint at the pair whose value here is largest.",
             f'cell = "{cell}"', f'digest = "{digest}"']
    for job in done:
        lines += ["", "[[point]]", f'corner = "{job.corner.name}"', f'constraint = "{job.constraint}"',
                  f'edge = "{job.edge}"']
        if job.data_transition is not None:
            lines.append(f"data_transition = {job.data_transition:g}")
        lines += [f"clock_transition = {job.clock_transition:g}", f"value = {job.results['value']:.4f}"]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def read_scan(path, cell, digest, corner_names):
    """Worst pair of each corner and constraint, {(corner, constraint, edge): (D, CLK transition)}."""
    path = Path(path)
    again = f"run {SCAN_COMMAND} {cell} and commit {path.name}"
    if not path.is_file():
        raise char.CharError(f"{path}: not found; {again}")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise char.CharError(f"{path}: not a TOML file ({error})") from None
    if table.get("cell") != cell:
        raise char.CharError(f"{path}: scan of cell {table.get('cell')!r}, not {cell}")
    if table.get("digest") != digest:
        raise char.CharError(f"{path}: scanned on layout digest {table.get('digest')!r}, but {cell} is now drawn with "
                             f"digest {digest}; {again}")
    points = table.get("point")
    if not isinstance(points, list) or not points:
        raise char.CharError(f"{path}: no [[point]] tables")

    # Collect the values of each group
    groups = {}
    for number, point in enumerate(points, 1):
        where = f"{path}: point {number}"
        if not isinstance(point, dict):
            raise char.CharError(f"{where} is not a table")
        constraint, edge = point.get("constraint"), point.get("edge")
        width = constraint == PULSE_WIDTH
        keys = {"corner", "constraint", "edge", "clock_transition", "value"} | (set() if width else {"data_transition"})
        if set(point) != keys:
            raise char.CharError(f"{where} has keys {', '.join(sorted(point))}, expected {', '.join(sorted(keys))}")
        if (constraint, edge) not in CONSTRAINTS and not (width and edge in WIDTHS):
            raise char.CharError(f"{where}: {constraint!r} {edge!r} is not a constraint of the register")
        if point["corner"] not in corner_names:
            raise char.CharError(f"{where}: corner {point['corner']!r} is not one of {', '.join(corner_names)}")
        pair = (None if width else point["data_transition"], point["clock_transition"])
        for value in [v for v in pair if v is not None]:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value not in EXTREMES:
                raise char.CharError(f"{where}: transition {value!r} is not one of {EXTREMES[0]:g} and {EXTREMES[1]:g}")
        value = point["value"]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise char.CharError(f"{where}: value {value!r} is not a number")
        group = groups.setdefault((point["corner"], constraint, edge), {})
        if pair in group:
            raise char.CharError(f"{where} repeats the pair {pair} of {point['corner']} {constraint} {edge}")
        group[pair] = value

    # Every group complete, and its worst pair picked
    picks = {}
    for corner in corner_names:
        for constraint, edge in CONSTRAINTS + tuple((PULSE_WIDTH, kind) for kind in WIDTHS):
            width = constraint == PULSE_WIDTH
            pairs = [(None, c) for c in EXTREMES] if width else [(d, c) for d in EXTREMES for c in EXTREMES]
            group = groups.get((corner, constraint, edge), {})
            missing = [pair for pair in pairs if pair not in group]
            if missing:
                raise char.CharError(f"{path}: no value of {corner} {constraint} {edge} at the pair(s) "
                                     f"{', '.join(map(str, missing))}")
            picks[(corner, constraint, edge)] = worst(group, pairs)
    return picks


def worst(group, pairs):
    """The pair with the largest value; of equal values the first in pairs."""
    best = pairs[0]
    for pair in pairs[1:]:
        if group[pair] > group[best]:
            best = pair
    return best


def scan(cells, workers, corner_list=None, out=SCANS, command=SCAN_COMMAND):
    """Bisect every constraint at the extreme pairs and write scans/NAME.toml for each register."""
    corner_list = corner_list or char.corners()
    for cell in cells:
        if not is_register(cell):
            raise char.CharError(f"{cell} is not a register; only registers have constraints to scan")
    char.extract(cells)
    for cell in cells:
        digest = layout_digest(cell)
        found = scan_jobs(cell, corner_list)
        print(f"scan {cell}: {len(found)} bisections, {workers} workers", flush=True)
        char.run_all(found, workers)
        path = Path(out) / f"{cell}.toml"
        write_scan(path, cell, digest, found, command)
        print(f"  wrote {path}", flush=True)
    return 0


# Liberty view

def find_job(jobs, cell, name):
    """The one job of a cell with this name, with its results."""
    found = [job for job in jobs if job.cell == cell and job.name == name]
    if len(found) != 1:
        raise char.CharError(f"{cell}: {len(found)} jobs named {name}, one is needed for its Liberty view")
    if not found[0].results:
        raise char.CharError(f"{cell}: job {name} has no results")
    return found[0]


def larger(first, second):
    """Point by point, the larger of two tables of index_1 only."""
    return liberty.Table(list(first.index_1), None, [max(a, b) for a, b in zip(first.values, second.values)])


def cell_view(name, jobs, area):
    """Liberty cell of a register at one corner from its jobs' results."""
    cell = read_cell(char.ROOT / "cells" / f"{name}.cdl")
    edges = {edge: find_job(jobs, name, f"clk_q_{edge}") for edge in ("rise", "fall")}
    transitions = edges["rise"].transitions
    loads = edges["rise"].loads
    if edges["fall"].transitions != transitions or edges["fall"].loads != loads:
        raise char.CharError(f"{name}: the rising and falling CLK to Q tables have other grids")
    if char.CAP_TRANSITION not in transitions:
        raise char.CharError(f"{name}: the capacitance transition {char.CAP_TRANSITION} ns is not on the grid")
    at = transitions.index(char.CAP_TRANSITION)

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

    # CLK edges with Q still, at D = 1 (Q = 1) and D = 0 (Q = 0); the group without a condition takes the larger
    clock_power = [liberty.PinPower(row("rise", "c{i}r"), row("rise", "c{i}f"), when=f"{DATA}*{OUTPUT}"),
                   liberty.PinPower(row("fall", "c{i}r"), row("fall", "c{i}f"), when=f"!{DATA}*!{OUTPUT}")]
    clock_power.append(liberty.PinPower(larger(clock_power[0].rise_power, clock_power[1].rise_power),
                                        larger(clock_power[0].fall_power, clock_power[1].fall_power)))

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
                                    internal_power=clock_power))
        elif pin == DATA:
            pins.append(liberty.Pin(pin, "input", capacitance=max(data_rise, data_fall), rise_capacitance=data_rise,
                                    fall_capacitance=data_fall, timing=[setup, hold], internal_power=data_power))
        else:
            raise char.CharError(f"{cell.path}: input {pin} has no register bench")
    if cell.outputs != [OUTPUT]:
        raise char.CharError(f"{cell.path}: outputs {', '.join(cell.outputs)}; the register bench drives Q only")
    pins.append(liberty.Pin(OUTPUT, "output", function="IQ", max_capacitance=loads[-1], timing=[clock_to_q]))

    # Leakage in every state of CLK, D and the stored value
    leakage_job = find_job(jobs, name, "leakage")
    leakage = [(logic.when(((CLOCK, c), (DATA, d), (OUTPUT, s))), leakage_job.results[f"leak{c}{d}{s}"]["leakage"])
               for c in (0, 1) for d in (0, 1) for s in (0, 1)]
    return liberty.Cell(name, area, leakage, pins, comment=CELL_COMMENT, ff=liberty.FlipFlop(DATA, CLOCK))


def bisection(jobs, cell, constraint, edge):
    """The one bisection job of a constraint and edge, with its results."""
    found = [job for job in jobs if job.cell == cell and job.kind in ("constraint", "width")
             and job.constraint == constraint and job.edge == edge]
    if len(found) != 1:
        raise char.CharError(f"{cell}: {len(found)} bisections of {constraint} {edge}, one is needed for its "
                             f"Liberty view")
    if "value" not in found[0].results:
        raise char.CharError(f"{cell}: the bisection of {constraint} {edge} has no value")
    return found[0]


CELL_COMMENT = (
    "Each run starts from an operating point with the old state held on the latch nodes. CLK to Q energies "
    "are the supply energy until Q settles within 1% of the rail, less leakage, less the CLK edge's energy "
    "with Q still at the same D and CLK transition (CLK's internal power), and less the load's C vdd squared "
    "where VDD charges it. Input-pin energies run until the supply current falls back to within 1% of its peak "
    "above leakage and never before CLK to Q; D's runs keep the stored value equal to D before its edge. "
    f"Setup, hold and pulse widths are bisected to {RESOLUTION_NS * 1000:g} ps at {CONSTRAINT_LOAD * 1000:g} fF "
    "on Q, at the pair of D and CLK transitions that a scan of the extreme pairs found worst (the indices of "
    "each one-point table). A step passes only when state0, state1 and state2 all end within 10% of the rail "
    "at the expected value and CLK to Q is at most 10% above its value with ample margin.")
