"""Replica capture and upset bench"""

import bisect
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from optra.char import measure, simulator
from optra.char.register_bench import CLOCK, DATA, OUTPUT, STATE

from . import common

# Clocked history, and Q at the lightest load of the tables
PERIOD_NS = 4.0
FIRST_EDGE_NS = 1.0
CLOCK_TRANSITION_NS = 0.06
DATA_TRANSITION_NS = 0.06
LOAD_PF = simulator.LOADS[0]
STEP_PS = simulator.STEP_PS

# Upset current, a double exponential. 30 fC leaves a state node at 1 near 0.23 V with CLK high at the typical
# corner, short of 90% of the swing, because the transmission gate restores it, so each pulse carries 50 fC.
CHARGE_FC = 50.0
RISE_PS = 5.0
FALL_PS = 50.0

PHASES = ("high", "low")
FILE = "replica.dat"


class ReplicaError(common.BenchError):
    pass


@dataclass(frozen=True)
class Capture:
    value: int
    edge: float           # ns, start of the capturing CLK edge
    instants: tuple       # ns, at which every state must hold value


@dataclass(frozen=True)
class Pulse:
    net: str
    value: int            # stored value, which D also holds
    phase: str            # CLK high or low at the pulse
    start: float          # ns, onset of the current
    end: float            # ns, start of the next rising CLK edge, which writes the value again


@dataclass
class Plan:
    values: list          # value that each rising CLK edge captures
    captures: list
    pulses: list
    stop: float           # ns


@dataclass
class Record:
    time: list            # s
    q: list
    states: dict          # state net -> values


# Stimulus

def edge_time(k):
    """Start of the k-th rising CLK edge (ns)."""
    return FIRST_EDGE_NS + k * PERIOD_NS


def plan(states):
    """Periods of the bench: a loaded 0, captures of 1 and 0, then one pulse a period at each stored value.

    D takes the next period's value an eighth of a period after each rising edge, as the D of a register in
    a block moves after its driver's CLK to Q. The states are judged as CLK falls and before the next rising
    edge, so that they have held the captured value against D at the other value through a low phase.
    """
    if not states:
        raise ReplicaError("no state nets to pulse")
    values = [0, 1, 0]
    captures = [Capture(values[k], edge_time(k), (edge_time(k) + PERIOD_NS / 2, edge_time(k + 1))) for k in (1, 2)]
    pulses = []
    for value in (1, 0):
        for net in states:
            for phase in PHASES:
                k = len(values)
                onset = edge_time(k) + (PERIOD_NS / 4 if phase == "high" else 3 * PERIOD_NS / 4)
                pulses.append(Pulse(net, value, phase, onset, edge_time(k + 1)))
                values.append(value)
    return Plan(values, captures, pulses, edge_time(len(values)))


def clock_wave(count, vdd):
    """PWL breakpoints (s, V) of count rising edges, CLK high for half of each period."""
    ramp = simulator.ramp(CLOCK_TRANSITION_NS)
    points = [(0.0, 0.0)]
    for k in range(count):
        rise, fall = edge_time(k), edge_time(k) + PERIOD_NS / 2
        points += [(rise, 0.0), (rise + ramp, vdd), (fall, vdd), (fall + ramp, 0.0)]
    return [(t * 1e-9, v) for t, v in points]


def data_wave(values, vdd):
    """PWL breakpoints (s, V) of D, which moves to the value of the next capture after each rising edge."""
    ramp = simulator.ramp(DATA_TRANSITION_NS)
    points = [(0.0, values[0] * vdd)]
    for k in range(len(values) - 1):
        if values[k + 1] != values[k]:
            moves = edge_time(k) + PERIOD_NS / 8
            points += [(moves, values[k] * vdd), (moves + ramp, values[k + 1] * vdd)]
    return [(t * 1e-9, v) for t, v in points]


def peak_current(charge=CHARGE_FC, rise=RISE_PS, fall=FALL_PS):
    """Amplitude (A) of the double exponential whose integral is charge (fC)."""
    if not 0 < rise < fall:
        raise ReplicaError(f"rise {rise:g} ps and fall {fall:g} ps must be positive and the rise shorter")
    return charge * 1e-15 / ((fall - rise) * 1e-12)


def pulse_card(name, node, value, onset, charge=CHARGE_FC, rise=RISE_PS, fall=FALL_PS):
    """Current source of one upset: out of a node at 1, into a node at 0, from onset (ns).

    ngspice's EXP with both delays at the onset gives I0 (exp(-t / fall) - exp(-t / rise)), whose integral
    is I0 (fall - rise).
    """
    ends = f"{node} 0" if value else f"0 {node}"
    return (f"{name} {ends} EXP(0 {peak_current(charge, rise, fall):.9g} {onset:.6g}n {rise:g}p "
            f"{onset:.6g}n {fall:g}p)")


def pwl(points):
    return " ".join(f"{t:.9g} {v:.6g}" for t, v in points)


def node(net, ports):
    """A port's top-level node, or the net inside the instance."""
    return f"n_{net.lower()}" if net in ports else f"x1.{net.lower()}"


def deck(cell, corner, vdd, header, netlist, ports, states, bench):
    """ngspice deck of the whole bench, one transient."""
    for pin in (CLOCK, DATA, OUTPUT, "VDD", "VSS"):
        if pin not in ports:
            raise ReplicaError(f"{netlist}: {cell} has no port {pin}")
    lines = [
        f"{cell} replica bench at {corner}",
        f".include {header}",
        f".include {netlist}",
        simulator.option_line(simulator.OPTIONS),
        f"VDD n_vdd 0 {vdd:g}",
        "VSS n_vss 0 0",
        f"VCLK n_clk 0 PWL({pwl(clock_wave(len(bench.values), vdd))})",
        f"VD n_d 0 PWL({pwl(data_wave(bench.values, vdd))})",
        f"CQ n_q 0 {LOAD_PF:g}p",
        "X1 " + " ".join(f"n_{p.lower()}" for p in ports) + f" {cell}",
    ]

    # Upsets, one source each
    for k, pulse in enumerate(bench.pulses):
        lines.append(pulse_card(f"IUPSET{k}", node(pulse.net, ports), pulse.value, pulse.start))

    vectors = ["v(n_q)"] + [f"v({node(net, ports)})" for net in states]
    lines += [
        ".control",
        f"tran 1p {bench.stop:g}n 0 {STEP_PS:g}p",
        f"wrdata {FILE} " + " ".join(vectors),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# Netlist

def subckt_nets(path, cell):
    """Ports and the state nets of the cell's subcircuit in the netlist."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ReplicaError(f"{path}: cannot be read ({error.strerror})") from None
    ports, nets, inside = None, set(), False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            nets |= {word for word in words[1:] if STATE.fullmatch(word)}
    if ports is None:
        raise ReplicaError(f"{path}: no .subckt {cell}")
    if not nets:
        raise ReplicaError(f"{path}: {cell} has no state nets (state0, state1, ...) to check and pulse")
    return ports, sorted(nets, key=lambda net: int(re.sub(r"\D", "", net)))


# Measurements

def read_record(path, ports, states):
    """The bench's waveforms, or a ReplicaError for a missing or garbled file."""
    vectors = ["v(n_q)"] + [f"v({node(net, ports)})" for net in states]
    try:
        data = measure.read_wrdata(path, vectors)
    except measure.MeasureError as error:
        raise ReplicaError(str(error)) from None
    return Record(data["time"], data["v(n_q)"], {net: data[vector] for net, vector in zip(states, vectors[1:])})


def level_at(record, values, t):
    """Level of values at t (ns), interpolated, or a ReplicaError outside the record."""
    times = record.time
    if not times or not times[0] <= t * 1e-9 <= times[-1]:
        raise ReplicaError(f"the record holds no sample at {t:g} ns")
    k = max(1, bisect.bisect_left(times, t * 1e-9))
    t0, t1 = times[k - 1], times[k]
    if t1 == t0:
        return values[k]
    return values[k - 1] + (values[k] - values[k - 1]) * (t * 1e-9 - t0) / (t1 - t0)


def window(record, values, start, end):
    """Samples of values from start to end (ns), or a ReplicaError when the record holds none."""
    found = [v for t, v in zip(record.time, values) if start * 1e-9 <= t <= end * 1e-9]
    if not found:
        raise ReplicaError(f"the record, {record.time[0] * 1e9:g} to {record.time[-1] * 1e9:g} ns, "
                           f"holds no sample from {start:g} to {end:g} ns")
    return found


def check_span(record, stop):
    if not record.time or record.time[-1] < stop * 1e-9 * (1 - 1e-6):
        end = record.time[-1] * 1e9 if record.time else 0.0
        raise ReplicaError(f"the record ends at {end:g} ns, before the bench's end at {stop:g} ns")


# Judge the states at instants rather than over the whole period. As CLK falls, a state at 1 dips to about
# 83% of the supply for some 0.3 ns, while its feedback NMOS shares charge with the stack's inner node.
def captured(record, captures, vdd):
    """Smallest level of any state after any capture, as a share of the expected rail, and where it was."""
    worst = None
    for capture in captures:
        for net, values in record.states.items():
            for instant in capture.instants:
                share = 1 - abs(level_at(record, values, instant) - capture.value * vdd) / vdd
                if worst is None or share < worst[0]:
                    worst = (share, f"{net} at {instant:g} ns, after the capture of {capture.value} at "
                                    f"{capture.edge:g} ns")
    return worst


def flipped(record, pulses, vdd):
    """Smallest, over the pulses, of the pulsed node's largest excursion from its stored rail, as a share of
    the supply, and where it was."""
    worst = None
    for pulse in pulses:
        values = window(record, record.states[pulse.net], pulse.start, pulse.end)
        share = max(abs(v - pulse.value * vdd) for v in values) / vdd
        if worst is None or share < worst[0]:
            worst = (share, describe(pulse))
    return worst


def flip_q_deviation(record, pulses, vdd):
    """Largest excursion of Q from its rail during any pulse, as a share of the supply, and where it was."""
    worst = None
    for pulse in pulses:
        share = max(abs(v - pulse.value * vdd) for v in window(record, record.q, pulse.start, pulse.end)) / vdd
        if worst is None or share > worst[0]:
            worst = (share, describe(pulse))
    return worst


def describe(pulse):
    return f"{pulse.net} at {pulse.value} with CLK {pulse.phase}, pulse at {pulse.start:g} ns"


def figures(record, bench, vdd):
    """The bench's figures, each with where its worst case was."""
    check_span(record, bench.stop)
    return {
        "captured_min_frac": captured(record, bench.captures, vdd),
        "flipped_min_frac": flipped(record, bench.pulses, vdd),
        "flip_q_dev_frac": flip_q_deviation(record, bench.pulses, vdd),
    }


# Simulation

def run(cell, environ):
    """Simulate the bench at signoff's corner and return its figures."""
    header, netlist, folder, corner, vdd = common.environment(environ)

    # Write and run the deck
    ports, states = subckt_nets(netlist, cell)
    bench = plan(states)
    print(f"{cell} at {corner}: {len(states)} states, {len(bench.captures)} captures and {len(bench.pulses)} "
          f"pulses of {CHARGE_FC:g} fC in {bench.stop:g} ns", flush=True)
    common.simulate(folder, "replica", deck(cell, corner, vdd, header, netlist, ports, states, bench), FILE)

    # Measure the waveforms
    return figures(read_record(folder / FILE, ports, states), bench, vdd)


def main(argv=None, environ=None):
    return common.main("replica", run, "worst", argv, environ)


if __name__ == "__main__":
    sys.exit(main())
