"""Transient filter bench"""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

from optra.char import measure, sequential, simulator

from . import common

# Input edges 30% to 70%, and X loaded by 5 fF, near two inputs of sg13g2_inv_1
TRANSITION_NS = 0.06
LOAD_PF = 0.005
STEP_PS = simulator.STEP_PS

# A pulse passes when X moves more than PASS_SHARE of the supply. The short and long pulses are SHORT and
# LONG times each polarity's own width.
PASS_SHARE = 0.5
SHORT = 0.8
LONG = 1.2

# Bisection on a 1 ps grid, from a bracket of half and one and a half times the A to X delay
RESOLUTION_NS = 0.001
BRACKET = (0.5, 1.5)
WIDENINGS = 2

# A holds its rail for START_NS after the operating point. A pulse run lasts until TAIL times the A to X
# delay after the pulse, so that a passed pulse has reached X and a removed one has settled there. The edge
# run lasts REFERENCE_NS, and X must start within RAIL_SHARE of the supply from its rail.
START_NS = 1.0
TAIL = 2.0
REFERENCE_NS = 10.0
RAIL_SHARE = 0.1

INPUT, OUTPUT = "A", "X"
FILE = "tfilt.dat"
VECTORS = ("v(n_a)", "v(n_x)")


class TfiltError(common.BenchError):
    pass


@dataclass(frozen=True)
class Polarity:
    name: str
    base: int             # level of A and X between pulses

    def describe(self):
        return f"{self.name} pulses on A {'high' if self.base else 'low'}"


POLARITIES = (Polarity("high", 0), Polarity("low", 1))


@dataclass
class Record:
    time: list            # s
    a: list
    x: list


@dataclass
class Result:
    polarity: Polarity
    delay: float          # ns, A to X at 50%
    width: float          # ns, narrowest pulse that passes
    short: float          # excursion of X at SHORT times the width, share of the supply
    long: float           # the same at LONG times the width
    runs: int


@dataclass
class Setup:
    cell: str
    corner: str
    vdd: float
    header: Path
    netlist: Path
    ports: list
    folder: Path


# Stimulus

def pulse_wave(base, width, vdd, start=START_NS, transition=TRANSITION_NS):
    """PWL breakpoints (ns, V) of one pulse away from base, or of one edge for an infinite width.

    The pulse is the sum of two ramps whose 50% points lie width apart, so a pulse narrower than its ramp
    turns back before the far rail.
    """
    if not width > 0:
        raise TfiltError(f"pulse width {width:g} ns must be positive")
    full = simulator.ramp(transition)
    low, high = base * vdd, (1 - base) * vdd
    if math.isinf(width):
        return [(0.0, low), (start, low), (start + full, high)]
    if width >= full:
        return [(0.0, low), (start, low), (start + full, high), (start + width, high), (start + width + full, low)]
    reached = low + (high - low) * width / full
    return [(0.0, low), (start, low), (start + width, reached), (start + full, reached), (start + width + full, low)]


def pwl(points):
    return " ".join(f"{t:.9g}n {v:.6g}" for t, v in points)


def deck(setup, title, wave, stop):
    """ngspice deck of one run: A driven by wave, X loaded, both written to FILE."""
    lines = [
        f"{setup.cell} filter bench at {setup.corner}: {title}",
        f".include {setup.header}",
        f".include {setup.netlist}",
        simulator.option_line(simulator.OPTIONS, gmin_first=True),
        f"VDD n_vdd 0 {setup.vdd:g}",
        "VSS n_vss 0 0",
        f"VA n_a 0 PWL({pwl(wave)})",
        f"CX n_x 0 {LOAD_PF:g}p",
        "X1 " + " ".join(f"n_{p.lower()}" for p in setup.ports) + f" {setup.cell}",
        ".control",
        f"tran 1p {stop:.9g}n 0 {STEP_PS:g}p",
        f"wrdata {FILE} " + " ".join(VECTORS),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# Measurements

def read_record(path):
    """The run's waveforms, or a TfiltError for a missing or garbled file."""
    try:
        data = measure.read_wrdata(path, VECTORS)
    except measure.MeasureError as error:
        raise TfiltError(str(error)) from None
    return Record(data["time"], data["v(n_a)"], data["v(n_x)"])


def check_record(record, base, vdd, stop):
    """Stop on a record that ends before the run's end or whose X does not start at its rail."""
    if not record.time or record.time[-1] < stop * 1e-9 * (1 - 1e-6):
        end = record.time[-1] * 1e9 if record.time else 0.0
        raise TfiltError(f"the record ends at {end:g} ns, before the run's end at {stop:g} ns")
    if abs(record.x[0] - base * vdd) > RAIL_SHARE * vdd:
        raise TfiltError(f"X starts at {record.x[0]:.4g} V, more than {RAIL_SHARE:.0%} of the supply from its rail "
                         f"at {base * vdd:g} V")


def excursion(record, base, vdd):
    """Largest excursion of X from its rail before the pulse, as a share of the supply."""
    rail = base * vdd
    return max(abs(v - rail) for v in record.x) / vdd


def delay(record, base, vdd):
    """A to X at 50% of the supply (ns) after one edge away from base."""
    rising = not base
    try:
        return measure.delay(record.time, record.a, record.x, vdd, rising, rising) * 1e9
    except measure.MeasureError as error:
        raise TfiltError(f"X does not follow an edge on A: {error}") from None


def bisect_width(judge, fail_end, pass_end, what, resolution=RESOLUTION_NS, widenings=WIDENINGS):
    """Narrowest passing pulse width on a grid of resolution (ns) and the number of widths judged, by the
    register characteriser's bisection: an end on the wrong side doubles the bracket, at most widenings
    times and never below one grid step, and a bracket that still misses the boundary stops."""
    judged = []

    def counted(width):
        judged.append(width)
        return judge(width)

    try:
        width = sequential.bisect_margin(counted, fail_end, pass_end, what, resolution, widenings, floor=resolution)
    except simulator.CharError as error:
        raise TfiltError(str(error)) from None
    return width, len(judged)


def figures(results):
    """The bench's figures, each with the polarity that set it: the smaller width, the larger short-pulse
    excursion and the smaller long-pulse excursion."""
    if not results:
        raise TfiltError("no polarity was measured")
    narrow = min(results, key=lambda r: r.width)
    short = max(results, key=lambda r: r.short)
    long = min(results, key=lambda r: r.long)
    widths = ", ".join(f"{r.polarity.name} {r.width:.3f} ns" for r in results)
    return {
        "width_ns": (narrow.width, f"{narrow.polarity.describe()} ({widths})"),
        "short_peak_frac": (short.short, f"{short.polarity.describe()}, {SHORT * short.width:.3f} ns"),
        "long_peak_frac": (long.long, f"{long.polarity.describe()}, {LONG * long.width:.3f} ns"),
    }


# Simulation

def simulate(folder, stem, text):
    """Run the deck as stem.sp in folder and return its record."""
    common.simulate(folder, stem, text, FILE)
    return read_record(Path(folder) / FILE)


def run_pulse(setup, polarity, width, stem, tail):
    """Excursion of X for one pulse of width (ns), as a share of the supply."""
    wave = pulse_wave(polarity.base, width, setup.vdd)
    stop = wave[-1][0] + tail
    record = simulate(setup.folder, stem, deck(setup, f"{polarity.name} pulse of {width:.3f} ns", wave, stop))
    check_record(record, polarity.base, setup.vdd, stop)
    return excursion(record, polarity.base, setup.vdd)


def measure_polarity(setup, polarity):
    """Width, short-pulse and long-pulse excursions of one polarity."""
    what = f"{setup.cell} at {setup.corner}, {polarity.describe()}"

    # Delay of one edge, which sets the bracket and the length of each run
    wave = pulse_wave(polarity.base, math.inf, setup.vdd)
    record = simulate(setup.folder, f"{polarity.name}_edge",
                      deck(setup, f"{polarity.name} edge", wave, REFERENCE_NS))
    check_record(record, polarity.base, setup.vdd, REFERENCE_NS)
    edge_delay = delay(record, polarity.base, setup.vdd)
    tail = TAIL * edge_delay
    fail_end, pass_end = (share * edge_delay for share in BRACKET)
    print(f"{what}: A to X {edge_delay:.3f} ns, bracket {fail_end:.3f} to {pass_end:.3f} ns", flush=True)

    # Bisect on the width
    def judge(width):
        share = run_pulse(setup, polarity, width, f"{polarity.name}_step", tail)
        return share > PASS_SHARE, f"X moves {share:.4f} of the supply"
    width, runs = bisect_width(judge, fail_end, pass_end, what)

    # Apply the short and the long pulse
    short = run_pulse(setup, polarity, round(SHORT * width, 9), f"{polarity.name}_short", tail)
    long = run_pulse(setup, polarity, round(LONG * width, 9), f"{polarity.name}_long", tail)
    print(f"  width {width:.3f} ns after {runs} runs; X moves {short:.4f} of the supply at {SHORT:g} times "
          f"and {long:.4f} at {LONG:g} times", flush=True)
    return Result(polarity, edge_delay, width, short, long, runs + 3)


def run(cell, environ):
    """Simulate the bench at signoff's corner and return its figures."""
    header, netlist, folder, corner, vdd = common.environment(environ)
    if not netlist.is_file():
        raise TfiltError(f"{netlist}: file not found")
    ports = simulator.subckt_ports(netlist, cell)
    for pin in (INPUT, OUTPUT, "VDD", "VSS"):
        if pin not in ports:
            raise TfiltError(f"{netlist}: {cell} has no port {pin}")
    setup = Setup(cell, corner, vdd, header, netlist, ports, folder)
    return figures([measure_polarity(setup, polarity) for polarity in POLARITIES])


def main(argv=None, environ=None):
    return common.main("tfilt", run, "from", argv, environ)


if __name__ == "__main__":
    sys.exit(main())
