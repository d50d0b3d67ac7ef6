"""Waveform measurements on ngspice output"""

import bisect
import math
import re
from pathlib import Path

# Searched case-insensitively in every line of ngspice output
LOG_ERRORS = (
    r"^\s*error\b",
    r"error:",
    r"fatal",
    r"could not find",
    r"can't find model",
    r"no such vector",
    r"not available or has zero length",
    r"timestep too small",
    r"too many iterations without convergence",
    r"due to error",
    r"aborted",
)
LOG_PATTERN = re.compile("|".join(LOG_ERRORS), re.IGNORECASE)

# Python's float() also takes "nan", "inf" and "1_0", none of which ngspice writes as a result
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


class MeasureError(Exception):
    pass


def _number(text):
    if NUMBER.fullmatch(text) is None:
        return None
    return float(text)


def _finite(value, what):
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"{what} is {value!r}, not a finite number")
    return value


def _rail(vdd):
    _finite(vdd, "vdd")
    if vdd <= 0:
        raise MeasureError(f"vdd is {vdd}, it must be positive")
    return vdd


def _check_wave(times, values, what):
    if len(times) != len(values):
        raise MeasureError(f"{what}: {len(values)} values for {len(times)} time points")
    if len(times) < 2:
        raise MeasureError(f"{what}: {len(times)} samples, at least 2 are needed")
    for k, (t, v) in enumerate(zip(times, values)):
        _finite(t, f"{what}: time[{k}]")
        _finite(v, f"{what}: value[{k}] at time {t:g}")
        if k and t < times[k - 1]:
            raise MeasureError(f"{what}: time goes back from {times[k - 1]:g} to {t:g} at sample {k}")


def _value_at(times, values, t, what):
    if t < times[0] or t > times[-1]:
        raise MeasureError(f"{what}: time {t:g} lies outside the record {times[0]:g} to {times[-1]:g}")
    i = bisect.bisect_right(times, t)
    if i == len(times):
        return values[-1]
    t0, t1 = times[i - 1], times[i]
    return values[i - 1] + (values[i] - values[i - 1]) * (t - t0) / (t1 - t0)


def read_wrdata(path, names):
    """Read a wrdata file of the vectors `names`, which has a time column before every vector."""
    path = Path(path)
    names = list(names)
    if not names:
        raise MeasureError(f"{path}: no vector names given")
    if len(set(names)) != len(names) or "time" in names:
        raise MeasureError(f"{path}: vector names {names} repeat or include 'time'")

    # Read the file
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: not found") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror})") from None

    # Parse rows
    width = 2 * len(names)
    data = {"time": [], **{name: [] for name in names}}
    for line_number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            raise MeasureError(
                f"{path}:{line_number}: {len(fields)} numbers, expected {width} "
                f"(time and value for each of {' '.join(names)})"
            )
        row = []
        for field in fields:
            value = _number(field)
            if value is None:
                raise MeasureError(f"{path}:{line_number}: {field!r} is not a number")
            row.append(value)

        # Check the time columns against the first
        time = row[0]
        for k, name in enumerate(names):
            if row[2 * k] != time:
                raise MeasureError(
                    f"{path}:{line_number}: time column of {name} reads {fields[2 * k]}, not {fields[0]}"
                )
        if data["time"] and time < data["time"][-1]:
            raise MeasureError(
                f"{path}:{line_number}: time goes back from {data['time'][-1]:g} to {time:g} "
                "(more than one transient in the file)"
            )

        data["time"].append(time)
        for k, name in enumerate(names):
            data[name].append(row[2 * k + 1])

    if not data["time"]:
        raise MeasureError(f"{path}: empty, no data rows")
    return data


def _crossing(times, values, level, rising, after, what):
    _check_wave(times, values, what)
    _finite(level, f"{what}: level")
    if after is not None:
        _finite(after, f"{what}: after")

    # Start at the first segment that ends at or after `after`
    first = 1 if after is None else max(1, bisect.bisect_left(times, after))
    for i in range(first, len(times)):
        v0, v1 = values[i - 1], values[i]
        hit = v0 < level <= v1 if rising else v0 > level >= v1
        if not hit:
            continue
        if v1 == level:
            t = times[i]
        else:
            t = times[i - 1] + (level - v0) * (times[i] - times[i - 1]) / (v1 - v0)
        if after is None or t >= after:
            return t

    direction = "rising" if rising else "falling"
    window = "" if after is None else f" at or after {after:g}"
    raise MeasureError(
        f"{what}: no {direction} crossing of {level:g}{window}; the record runs from {times[0]:g} "
        f"to {times[-1]:g} with values from {min(values):g} to {max(values):g}"
    )


def crossing(times, values, level, rising, after=None):
    """Time of the first crossing of `level` in the given direction, interpolated between samples."""
    return _crossing(times, values, level, rising, after, "waveform")


def delay(times, vin, vout, vdd, in_rising, out_rising, after=None):
    """Time from 50% of vdd on the input to the next 50% crossing on the output."""
    half = _rail(vdd) / 2
    start = _crossing(times, vin, half, in_rising, after, "input")
    return _crossing(times, vout, half, out_rising, start, "output") - start


def transition(times, vout, vdd, rising, after=None):
    """Time from 30% to 70% of vdd on a rising edge, or from 70% to 30% on a falling one."""
    low, high = 0.3 * _rail(vdd), 0.7 * vdd
    if rising:
        start = _crossing(times, vout, low, True, after, "output at 30%")
        return _crossing(times, vout, high, True, start, "output at 70%") - start
    start = _crossing(times, vout, high, False, after, "output at 70%")
    return _crossing(times, vout, low, False, start, "output at 30%") - start


def settled(values, vdd, high, tolerance=0.01):
    """True when the last sample lies within tolerance*vdd of vdd (high) or of 0."""
    _rail(vdd)
    _finite(tolerance, "tolerance")
    if tolerance <= 0:
        raise MeasureError(f"tolerance is {tolerance}, it must be positive")
    if not values:
        raise MeasureError("no samples to check for settling")
    last = _finite(values[-1], "last sample")
    rail = vdd if high else 0.0
    return abs(last - rail) <= tolerance * vdd


def integral(times, values, start=None, stop=None):
    """Trapezoid integral from start to stop, which default to the ends of the record."""
    _check_wave(times, values, "integral")
    start = times[0] if start is None else _finite(start, "integral: start")
    stop = times[-1] if stop is None else _finite(stop, "integral: stop")
    if stop <= start:
        raise MeasureError(f"integral: stop {stop:g} is not after start {start:g}")

    # Interpolate the ends and keep the samples between them
    points = [(start, _value_at(times, values, start, "integral: start"))]
    first = bisect.bisect_right(times, start)
    last = bisect.bisect_left(times, stop)
    points.extend(zip(times[first:last], values[first:last]))
    points.append((stop, _value_at(times, values, stop, "integral: stop")))

    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def switching_energy(times, supply_current, vdd, start, stop, leakage_current=0.0):
    """Energy drawn from the supply between start and stop, less the leakage over the same time.

    supply_current is positive when it flows out of the supply into the circuit. ngspice's
    i(vdd) of a source `VDD vdd 0` is negative while the source delivers current, so negate it
    before the call. leakage_current follows the same convention.
    """
    _rail(vdd)
    _finite(leakage_current, "leakage_current")
    charge = integral(times, supply_current, start, stop)
    return vdd * charge - leakage_current * vdd * (stop - start)


def load_energy(times, output, vdd, load, start):
    """Energy that the supply delivered into a grounded load capacitance (F) from start to the end of the
    record: load times vdd times the output's rise over that time.

    Call it only for a rising output. A run that stops at 99% of the swing has delivered 0.99 C vdd
    squared, so taking off the whole C vdd squared would leave a large load's energy negative.
    """
    _rail(vdd)
    _finite(load, "load")
    if not times or start < times[0] or start > times[-1]:
        raise MeasureError(f"start {start:g} s lies outside the record")
    k = bisect.bisect_right(times, start) - 1
    if k + 1 < len(times) and times[k + 1] > times[k]:
        before = output[k] + (output[k + 1] - output[k]) * (start - times[k]) / (times[k + 1] - times[k])
    else:
        before = output[k]
    return load * vdd * (output[-1] - before)


def parse_echo(text, names):
    """Values of the lines `name = number` in ngspice output, one for each name.

    meas prints its result as `name = value targ= ... trig= ...`, which does not parse here,
    so echo results under names that no meas uses.
    """
    names = list(names)
    if len(set(names)) != len(names):
        raise MeasureError(f"names {names} repeat")

    # Collect the lines whose left side is a wanted name
    found = {}
    for line_number, line in enumerate(text.splitlines(), 1):
        left, equals, right = line.partition("=")
        name = left.strip()
        if not equals or name not in names:
            continue
        if name in found:
            raise MeasureError(
                f"ngspice output line {line_number}: {name} given twice (first on line {found[name][1]})"
            )
        value = _number(right.strip())
        if value is None:
            raise MeasureError(f"ngspice output line {line_number}: {name} = {right.strip()!r} is not a number")
        found[name] = (value, line_number)

    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"ngspice output has no value for {', '.join(missing)}")
    return {name: found[name][0] for name in names}


def check_log(text, path=None):
    """Raise MeasureError on the first line of ngspice output that reports an error."""
    where = "ngspice output" if path is None else str(path)
    for line_number, line in enumerate(text.splitlines(), 1):
        if LOG_PATTERN.search(line):
            raise MeasureError(f"{where}:{line_number}: ngspice reports an error: {line.strip()}")
