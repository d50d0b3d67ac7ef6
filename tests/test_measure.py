"""Waveform measurement tests on synthetic data"""

import math
from pathlib import Path

import pytest

from optra.char.measure import (
    MeasureError,
    check_log,
    crossing,
    delay,
    integral,
    load_energy,
    parse_echo,
    read_wrdata,
    settled,
    switching_energy,
    transition,
)

CASES = Path(__file__).resolve().parent / "cases"
NAMES = ["v(in)", "v(out)", "i(vdd)"]
VDD = 1.2


def pwl(times, corners):
    """Sample the piecewise-linear wave through `corners` at `times`."""
    values = []
    for t in times:
        if t <= corners[0][0]:
            values.append(corners[0][1])
            continue
        for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
            if t0 <= t <= t1:
                values.append(v0 + (v1 - v0) * (t - t0) / (t1 - t0))
                break
        else:
            values.append(corners[-1][1])
    return values


# Crossings

PULSE_TIMES = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]


def test_rising_crossing_skips_earlier_fall():
    print("\ncheck: a low pulse falls through 0.3 at 1.7, and the rising crossing is the one at 3.3")
    values = [1.0, 1.0, 0.0, 0.0, 1.0, 1.0]
    assert crossing(PULSE_TIMES, values, 0.3, rising=True) == pytest.approx(3.3)


def test_falling_crossing_skips_earlier_rise():
    print("\ncheck: a high pulse rises through 0.3 at 1.3, and the falling crossing is the one at 3.7")
    values = [0.0, 0.0, 1.0, 1.0, 0.0, 0.0]
    assert crossing(PULSE_TIMES, values, 0.3, rising=False) == pytest.approx(3.7)


NO_CROSSING = [
    ("flat_below", [0.1, 0.2, 0.2, 0.1, 0.0, 0.1], True),
    ("flat_above", [0.9, 0.8, 0.9, 1.0, 0.9, 0.8], False),
    ("only_falls", [1.0, 1.0, 0.0, 0.0, 0.0, 0.0], True),
    ("only_rises", [0.0, 0.0, 1.0, 1.0, 1.0, 1.0], False),
]


@pytest.mark.parametrize("name, values, rising", NO_CROSSING, ids=[case[0] for case in NO_CROSSING])
def test_missing_crossing_raises(name, values, rising):
    direction = "rising" if rising else "falling"
    print(f"\ncheck: {name} has no {direction} crossing of 0.5 and raises MeasureError")
    with pytest.raises(MeasureError) as caught:
        crossing(PULSE_TIMES, values, 0.5, rising)
    print(f"  crossing raised: {caught.value}")
    assert f"no {direction} crossing of 0.5" in str(caught.value)


def test_after_skips_earlier_crossing():
    print("\ncheck: after= skips the first of two rising crossings, and takes a crossing at exactly after=")
    times = [float(t) for t in range(10)]
    values = [0.0, 1.0, 1.0, 0.0, 0.0, 0.0, 1.0, 1.0, 1.0, 1.0]
    assert crossing(times, values, 0.5, True) == pytest.approx(0.5)
    assert crossing(times, values, 0.5, True, after=2.0) == pytest.approx(5.5)
    assert crossing(times, values, 0.5, True, after=5.25) == pytest.approx(5.5)
    assert crossing(times, values, 0.5, True, after=5.5) == pytest.approx(5.5)
    with pytest.raises(MeasureError):
        crossing(times, values, 0.5, True, after=5.75)


def test_crossing_exactly_on_a_sample():
    print("\ncheck: a level met exactly by a sample crosses at that sample's time, in either direction")
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert crossing(times, [0.0, 0.25, 0.5, 1.0, 1.0], 0.5, True) == 2.0
    assert crossing(times, [1.0, 0.5, 0.25, 0.0, 0.0], 0.5, False) == 1.0
    assert crossing(times, [0.0, 0.25, 0.5, 1.0, 1.0], 0.5, True, after=2.0) == 2.0


def test_nan_sample_raises():
    print("\ncheck: a NaN sample stops crossing with MeasureError")
    with pytest.raises(MeasureError) as caught:
        crossing(PULSE_TIMES, [0.0, float("nan"), 1.0, 1.0, 1.0, 1.0], 0.5, True)
    print(f"  crossing raised: {caught.value}")
    assert "nan" in str(caught.value)


# Delay and transition

# Input edge at 4 to 6 ns (50% at 5), output edge at 8 to 12 ns (50% at 10, 30% to 70% in 1.6). Each wave
# first switches the other way, the output after the input's 50%, so a swapped direction gives a wrong number.
EDGE_TIMES = [k * 0.05 for k in range(401)]
EDGES = [(True, True), (True, False), (False, True), (False, False)]


def edge_wave(rising, corners):
    low, high = (0.0, VDD) if rising else (VDD, 0.0)
    points = [(0.0, high)]
    for k, (t0, t1) in enumerate(corners):
        start, end = (high, low) if k % 2 == 0 else (low, high)
        points += [(t0, start), (t1, end)]
    return pwl(EDGE_TIMES, points + [(20.0, points[-1][1])])


@pytest.mark.parametrize("in_rising, out_rising", EDGES)
def test_delay_and_transition_on_ramps(in_rising, out_rising):
    words = {True: "rising", False: "falling"}
    print(f"\ncheck: {words[in_rising]} input to {words[out_rising]} output gives delay 5 and transition 1.6")
    vin = edge_wave(in_rising, [(1.0, 2.0), (4.0, 6.0), (17.0, 18.0)])
    vout = edge_wave(out_rising, [(6.5, 7.0), (8.0, 12.0), (15.0, 16.0)])
    assert delay(EDGE_TIMES, vin, vout, VDD, in_rising, out_rising) == pytest.approx(5.0)
    assert delay(EDGE_TIMES, vin, vout, VDD, in_rising, out_rising, after=3.0) == pytest.approx(5.0)
    assert transition(EDGE_TIMES, vout, VDD, out_rising) == pytest.approx(1.6)


def test_delay_without_output_edge_raises():
    print("\ncheck: an output that never switches after the input stops delay with MeasureError")
    vin = pwl(EDGE_TIMES, [(0.0, 0.0), (4.0, 0.0), (6.0, VDD)])
    vout = pwl(EDGE_TIMES, [(0.0, VDD), (2.0, VDD), (3.0, 0.0)])
    with pytest.raises(MeasureError) as caught:
        delay(EDGE_TIMES, vin, vout, VDD, True, False)
    print(f"  delay raised: {caught.value}")
    assert caught.value.args[0].startswith("output: no falling crossing")


# Settling

SETTLING = [
    ("high_inside", VDD * 0.9901, True, True),
    ("high_outside", VDD * 0.9899, True, False),
    ("low_inside", VDD * 0.0099, False, True),
    ("low_outside", VDD * 0.0101, False, False),
]


@pytest.mark.parametrize("name, last, high, expected", SETTLING, ids=[case[0] for case in SETTLING])
def test_settled_at_one_percent(name, last, high, expected):
    rail = "vdd" if high else "0"
    print(f"\ncheck: a last sample of {last:.5f} V is {'' if expected else 'not '}settled at {rail} within 1%")
    assert settled([VDD / 2, last], VDD, high) is expected


# Integrals

def test_integral_of_constant():
    print("\ncheck: a constant 2 integrates to 9.5 from 2.5 to 7.25")
    times = [float(t) for t in range(11)]
    assert integral(times, [2.0] * 11, 2.5, 7.25) == pytest.approx(9.5)


def test_integral_of_ramp():
    print("\ncheck: 3t integrates to 60 from 1.5 to 6.5 and to 150 over the whole record")
    times = [float(t) for t in range(11)]
    values = [3.0 * t for t in times]
    assert integral(times, values, 1.5, 6.5) == pytest.approx(60.0)
    assert integral(times, values) == pytest.approx(150.0)


def test_integral_window_outside_record_raises():
    print("\ncheck: an integral window outside the record, or with stop before start, raises MeasureError")
    times = [0.0, 1.0, 2.0]
    for start, stop in ((-0.5, 1.0), (0.5, 2.5), (1.5, 0.5)):
        with pytest.raises(MeasureError):
            integral(times, [1.0, 1.0, 1.0], start, stop)


def test_switching_energy_less_leakage():
    print("\ncheck: 1 mA for 2 ns at 1.2 V less 10 uA leakage draws 2.376 pJ")
    times = [0.0, 1e-9, 2e-9, 3e-9, 4e-9]
    current = [1e-3] * 5
    energy = switching_energy(times, current, VDD, 1e-9, 3e-9, leakage_current=1e-5)
    assert energy == pytest.approx(VDD * 1e-3 * 2e-9 - 1e-5 * VDD * 2e-9)


def charging_record(load, extra_charge=0.0, tau=50e-12, settle=0.01, step=0.1e-12):
    """A load charged to VDD through a resistor, stopped once it passes 99% of the swing, with the supply
    current of the charge and, from 100 ps to 200 ps, extra_charge (C) spread evenly."""
    start = 20e-12
    times, output, current = [], [], []
    t = 0.0
    while True:
        rising = t >= start
        v = VDD * (1 - math.exp(-(t - start) / tau)) if rising else 0.0
        i = load * VDD / tau * math.exp(-(t - start) / tau) if rising else 0.0
        if 100e-12 <= t <= 200e-12:
            i += extra_charge / 100e-12
        times.append(t)
        output.append(v)
        current.append(i)
        if v >= (1 - settle) * VDD and t > 200e-12:
            return times, output, current, start
        t += step


def test_load_share_of_a_stopped_charge_leaves_nothing():
    load = 0.3e-12
    times, output, current, start = charging_record(load)
    drawn = switching_energy(times, current, VDD, start, times[-1])
    internal = drawn - load_energy(times, output, VDD, load, start)
    whole = drawn - load * VDD * VDD
    print(f"\ncheck: an RC that charges 0.3 pF at 1.2 V and stops at 99% leaves {internal * 1e15:.4f} fJ, within "
          f"0.01 fJ of 0; taking off the whole C vdd squared would leave {whole * 1e15:.2f} fJ")
    assert abs(internal) < 0.01e-15
    assert whole == pytest.approx(-0.01 * load * VDD * VDD, rel=0.02)


def test_load_share_keeps_an_extra_charge():
    load, extra = 0.3e-12, 2e-15
    times, output, current, start = charging_record(load, extra)
    internal = switching_energy(times, current, VDD, start, times[-1]) - load_energy(times, output, VDD, load, start)
    print(f"\ncheck: 2 fC drawn beside the load's charge gives {internal * 1e15:.4f} fJ, against 2 fC x 1.2 V = "
          f"2.4 fJ")
    assert internal == pytest.approx(extra * VDD, abs=0.01e-15)


def test_load_share_from_a_start_inside_the_record_only():
    times, output, _, start = charging_record(1e-15)
    print("\ncheck: a start outside the record, or a garbled load, fails")
    with pytest.raises(MeasureError, match="outside the record"):
        load_energy(times, output, VDD, 1e-15, times[-1] + 1e-12)
    with pytest.raises(MeasureError):
        load_energy(times, output, VDD, float("nan"), start)
    print("check: the share counts only the output's rise after the start")
    assert load_energy([0.0, 1.0, 2.0], [0.3, 0.6, 1.2], VDD, 1e-12, 1.0) == pytest.approx(1e-12 * VDD * 0.6)


# wrdata files

def test_read_wrdata_good_file():
    path = CASES / "wrdata_good.dat"
    print(f"\ncheck: {path.name} reads as time and three vectors of three samples")
    data = read_wrdata(path, NAMES)
    assert list(data) == ["time"] + NAMES
    assert data["time"] == [0.0, 1e-11, 2e-11]
    assert data["v(in)"] == [0.0, 0.6, 1.2]
    assert data["v(out)"] == [1.2, 1.19, 0.9]
    assert data["i(vdd)"] == [-1.5e-9, -2.5e-5, -4e-5]


# File name, line of the fault (None for the whole file), words the message must hold
BAD_DATA = [
    ("wrdata_garbled", 3, "'1.2000x000e+00' is not a number"),
    ("wrdata_short", 3, "5 numbers, expected 6"),
    ("wrdata_nan", 2, "'nan' is not a number"),
    ("wrdata_time_mismatch", 2, "time column of i(vdd) reads 1.10000000e-11"),
    ("wrdata_two_runs", 3, "time goes back"),
    ("wrdata_empty", None, "empty"),
    ("wrdata_missing", None, "not found"),
]


@pytest.mark.parametrize("name, line, words", BAD_DATA, ids=[case[0] for case in BAD_DATA])
def test_bad_wrdata_names_file_and_line(name, line, words):
    path = CASES / f"{name}.dat"
    where = "the file" if line is None else f"line {line}"
    print(f"\ncheck: {path.name} stops read_wrdata with MeasureError naming {where} ({words})")
    with pytest.raises(MeasureError) as caught:
        read_wrdata(path, NAMES)
    message = str(caught.value)
    print(f"  read_wrdata raised: {message}")
    prefix = f"{path}: " if line is None else f"{path}:{line}: "
    assert message.startswith(prefix)
    assert words in message


# ngspice output

ECHO_LOG = """
Circuit: inverter delay

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 4068
tran simulation interrupted
rise_delay = 6.93144E-10
fall_delay = 7.1e-10
Note: Simulation executed from .control section
"""


def test_parse_echo_reads_values():
    print("\ncheck: parse_echo reads rise_delay and fall_delay among other ngspice lines")
    values = parse_echo(ECHO_LOG, ["rise_delay", "fall_delay"])
    assert values == {"rise_delay": 6.93144e-10, "fall_delay": 7.1e-10}


BAD_ECHO = [
    ("missing", ECHO_LOG, "no value for energy"),
    ("failed", ECHO_LOG + "energy = failed\n", "'failed' is not a number"),
    ("nan", ECHO_LOG + "energy = nan\n", "'nan' is not a number"),
    ("empty", ECHO_LOG + "energy =\n", "'' is not a number"),
    ("twice", ECHO_LOG + "energy = 1e-15\nenergy = 2e-15\n", "energy given twice"),
]


@pytest.mark.parametrize("name, text, words", BAD_ECHO, ids=[case[0] for case in BAD_ECHO])
def test_bad_echo_raises(name, text, words):
    print(f"\ncheck: an echoed energy that is {name} stops parse_echo with MeasureError ({words})")
    with pytest.raises(MeasureError) as caught:
        parse_echo(text, ["rise_delay", "energy"])
    print(f"  parse_echo raised: {caught.value}")
    assert words in str(caught.value)


CLEAN_LOG = """
Note: No compatibility mode selected!

Circuit: inverter delay

1 : condition met: stop  when v(out) > 0.6
doAnalyses: pause requested

tran simulation interrupted
rise_delay = 6.93144E-10
Note: Simulation executed from .control section
"""

# Lines as ngspice prints them
ERROR_LINES = [
    ("no_vector", "Error: no such vector nosuch"),
    ("bad_line", "Error on line 3 or its substitute:"),
    ("no_model", "could not find a valid modelname"),
    ("interrupted_by_error", "    Simulation interrupted due to error!"),
    ("timestep", "doAnalyses: TRAN:  Timestep too small; time = 1.2e-10, timestep = 1.25e-25: trouble with node out"),
    ("measure", "Error: measure  m1  when(WHEN) : out of interval"),
    ("fatal", "Fatal error: cannot allocate"),
    ("iterations", "doAnalyses: Too many iterations without convergence"),
]


def test_clean_log_passes():
    print("\ncheck: a log with a stop-when interruption and no error passes check_log")
    check_log(CLEAN_LOG, "run/deck.log")


@pytest.mark.parametrize("name, line", ERROR_LINES, ids=[case[0] for case in ERROR_LINES])
def test_error_line_fails_log(name, line):
    print(f"\ncheck: check_log fails on {line.strip()!r} and names the log and line")
    text = CLEAN_LOG + line + "\n"
    with pytest.raises(MeasureError) as caught:
        check_log(text, "run/deck.log")
    print(f"  check_log raised: {caught.value}")
    line_number = len(text.splitlines())
    assert str(caught.value).startswith(f"run/deck.log:{line_number}: ngspice reports an error")
