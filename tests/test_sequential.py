# Register characterisation: bisection, judge, scan file, waves, energy stop and Liberty view

import math
import subprocess
from itertools import product
from pathlib import Path

import pytest

from optra.char import char, liberty, logic, register_bench, sequential, simulator
from optra.netlist import read_cell

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CELL = "op_tmrdff_1"
VDD = 1.2
CORNERS = ["typ_1p20V_25C", "slow_1p08V_125C"]
DIGEST = "0" * 63 + "1"


# Bisection

def step_judge(root, log=None):
    """A judge that passes every margin at or above root."""
    def judge_at(margin):
        if log is not None:
            log.append(margin)
        return (margin >= root), f"margin {margin * 1e3:.3f} ps"
    return judge_at


@pytest.mark.parametrize("root", [-0.2071, -0.0005, 0.0, 0.0123456, 0.4999])
def test_bisection_finds_a_known_root_to_one_ps(root):
    log = []
    found = sequential.bisect_margin(step_judge(root, log), -0.5, 0.5, "fake")
    print(f"check: root {root * 1e3:.4f} ps found at {found * 1e3:.4f} ps in {len(log)} judged margins")
    assert root <= found < root + sequential.RESOLUTION_NS
    print("check: both ends first, then halving a 1000 ps bracket to 1 ps takes 10 steps")
    assert log[:2] == [0.5, -0.5] and len(log) == 12


def test_result_passes_and_one_ps_less_fails():
    log = []
    found = sequential.bisect_margin(step_judge(0.0301, log), 0.0, 0.1, "fake")
    print(f"check: the result {found * 1e3:.4f} ps lies on the 1 ps grid, and it and 1 ps less were both judged")
    assert found == pytest.approx(0.031, abs=1e-12)
    assert round(found * 1e3, 6) == round(found * 1e3)
    assert any(m == pytest.approx(found - 0.001, abs=1e-12) for m in log)
    print("check: every judged margin lies on the 1 ps grid")
    assert all(abs(m * 1e3 - round(m * 1e3)) < 1e-6 for m in log)


@pytest.mark.parametrize("root", [-1.0, 1.0], ids=["below", "above"])
def test_bracket_that_misses_the_root_widens(root):
    log = []
    found = sequential.bisect_margin(step_judge(root, log), -0.3, 0.3, "fake")
    print(f"check: a bracket from -300 to 300 ps with the root at {root * 1e3:g} ps widens and finds it at "
          f"{found * 1e3:.1f} ps after judging {', '.join(f'{m * 1e3:g}' for m in log[:4])} ps")
    assert root <= found < root + sequential.RESOLUTION_NS
    moved = min(log) if root < 0 else max(log)
    print(f"check: only the wrong end moves, doubling the bracket each time, to {moved * 1e3:g} ps")
    assert moved == pytest.approx(-2.1 if root < 0 else 2.1)


@pytest.mark.parametrize("root, words", [(-10.0, "-2100.0 ps (passes"), (10.0, "2100.0 ps (fails")],
                         ids=["always_passes", "never_passes"])
def test_bracket_that_misses_after_every_widening_fails_naming_its_ends(root, words):
    what = f"{CELL} setup_rising rise at typ_1p20V_25C with D transition 0.01 ns and CLK transition 0.25 ns"
    print(f"check: with the root at {root * 1e3:g} ps, {sequential.WIDENINGS} widenings of -300 to 300 ps still "
          f"miss it, and the bisection stops naming cell, constraint and both ends")
    with pytest.raises(char.CharError) as caught:
        sequential.bisect_margin(step_judge(root), -0.3, 0.3, what)
    text = str(caught.value)
    print(f"  {text}")
    assert text.startswith(what) and words in text and "do not give one fail and one pass after 2 widenings" in text


def test_judge_that_never_passes_stops():
    print("check: a judge that fails every margin stops after the widenings, whatever the bracket")
    with pytest.raises(char.CharError, match="do not give one fail and one pass after 2 widenings"):
        sequential.bisect_margin(lambda margin: (False, "never"), 0.001, 0.5, "fake width", floor=0.001)


def test_fail_end_that_passes_at_the_floor_stops():
    print("check: a pulse width whose shortest pulse passes cannot widen below the floor, and stops")
    with pytest.raises(char.CharError, match="cannot go below 1.0 ps"):
        sequential.bisect_margin(step_judge(-1.0), 0.001, 0.5, "fake width", floor=0.001)


def test_reversed_verdicts_stop_at_once():
    log = []
    print("check: a pass end that fails with a fail end that passes stops without widening")
    with pytest.raises(char.CharError, match="after 0 widenings"):
        sequential.bisect_margin(lambda m: (log.append(m) or m < 0, "reversed"), -0.3, 0.3, "fake")
    assert len(log) == 2


# Confirmation of a scanned value

def confirm(root, scanned):
    job = sequential.constraint_job(char.Corner("typ_1p20V_25C", "tt", 1.2, 25), CELL, "hold_rising", "fall", 0.01,
                                    0.25, scanned=scanned)
    log = []
    return sequential.settle_or_confirm(job, step_judge(root, log), -0.3, 0.3), log


@pytest.mark.parametrize("scanned, confirmed", [(0.031, True), (0.030, False), (0.032, False)],
                         ids=["exact", "value_fails", "one_ps_less_passes"])
def test_confirmation_judges_the_value_and_one_ps_less(scanned, confirmed):
    found, log = confirm(0.0305, scanned)
    print(f"check: with the boundary at 30.5 ps, a scanned {scanned * 1e3:g} ps is "
          f"{'confirmed' if confirmed else 'not confirmed'} in two runs: {found['at_value']}, {found['below']}")
    assert found["confirmed"] is confirmed and found["value"] == scanned
    assert log == [pytest.approx(scanned), pytest.approx(scanned - 0.001)]


def scan_of(netlist="a" * 64, bench="b" * 64, models=None):
    models = models or {corner: "c" * 64 for corner in CORNERS}
    return sequential.Scan(CELL, netlist, bench, models, [], {})


@pytest.mark.parametrize("changed, words", [
    ("netlist", "the extracted netlist"), ("model", "the model section of typ_1p20V_25C"),
    ("bench", "the bench settings"), ("none", "no digest")])
def test_unconfirmed_value_names_the_digest_that_changed(changed, words):
    found, _ = confirm(0.0305, 0.030)
    job = sequential.constraint_job(char.Corner("typ_1p20V_25C", "tt", 1.2, 25), CELL, "hold_rising", "fall", 0.01,
                                    0.25, scanned=0.030)
    job.results = found
    current = {"netlist": "a" * 64, "bench": "b" * 64, "models": {corner: "c" * 64 for corner in CORNERS}}
    if changed == "netlist":
        current["netlist"] = "d" * 64
    elif changed == "model":
        current["models"] = {"typ_1p20V_25C": "d" * 64, "slow_1p08V_125C": "c" * 64}
    elif changed == "bench":
        current["bench"] = "d" * 64
    errors = sequential.confirmation_errors([job], {CELL: scan_of()}, {CELL: current})
    print(f"check: with the {changed} digest changed, the failed confirmation says so")
    print(f"  {errors[0]}")
    assert len(errors) == 1 and words in errors[0]
    assert "the scanned 30 ps fails" in errors[0] and "29 ps fails" in errors[0]
    assert f"run python -m optra scan {CELL}" in errors[0]


def test_confirmed_values_raise_nothing_and_missing_confirmation_fails():
    job = sequential.constraint_job(char.Corner("typ_1p20V_25C", "tt", 1.2, 25), CELL, "setup_rising", "rise", 0.25,
                                    0.01, scanned=0.031)
    job.results, _ = confirm(0.0305, 0.031)
    current = {"netlist": "d" * 64, "bench": "b" * 64, "models": {corner: "c" * 64 for corner in CORNERS}}
    print("check: a confirmed value gives no error, even with a changed digest")
    assert sequential.confirmation_errors([job], {CELL: scan_of()}, {CELL: current}) == []
    print("check: a constraint job without a confirmation fails")
    job.results = {"value": 0.031}
    with pytest.raises(char.CharError, match="no confirmation"):
        sequential.confirmation_errors([job], {CELL: scan_of()}, {CELL: current})


def test_bench_digest_follows_each_setting():
    settings = sequential.bench_settings()
    base = sequential.bench_digest(settings)
    print(f"check: the bench digest changes with each of the {len(settings)} settings")
    for key, value in settings.items():
        changed = dict(settings)
        changed[key] = {**value, "reltol": 1e-4} if isinstance(value, dict) else value * 2 + 1
        assert sequential.bench_digest(changed) != base, key
    assert sequential.bench_digest() == base


def test_model_digest_differs_between_corners():
    typical, slow = char.corners()[:2]
    print("check: the model digest of each corner covers its own section, so the two corners differ")
    assert sequential.model_digest(typical) != sequential.model_digest(slow)
    assert sequential.model_digest(typical) == sequential.model_digest(typical)
    print("check: a corner whose section the model file lacks fails")
    with pytest.raises(char.CharError, match="no section mos_nokit"):
        sequential.model_digest(char.Corner("nokit", "nokit", 1.2, 25))


def record(times, clock, q, states):
    zeros = [0.0] * len(times)
    return sequential.Record(times, clock, zeros, q, zeros, zeros, zeros, states)


def replica_record(margin, roots, delay_ns=0.2, expected=1):
    """Made-up capture: replica r takes the new value when margin >= roots[r], Q shows their majority."""
    times = [k * 1e-11 for k in range(101)]
    clock = [VDD if t >= 0.1e-9 else 0.0 for t in times]
    captured = [margin >= root for root in roots]
    states = {f"STATE{r}": [expected * VDD if took and t > 0.3e-9 else (1 - expected) * VDD for t in times]
              for r, took in enumerate(captured)}
    voted = sum(captured) >= 2
    q = [expected * VDD if voted and t >= 0.1e-9 + delay_ns * 1e-9 else (1 - expected) * VDD for t in times]
    return record(times, clock, q, states)


def test_one_slow_replica_sets_the_constraint():
    roots = [0.030, 0.080, 0.031]
    reference = 0.2

    def judge_at(margin):
        return sequential.judge(replica_record(margin, roots), 1, 0.0, reference, VDD)

    def voted_only(margin):
        made = replica_record(margin, roots)
        made.states = {"Q": made.q}
        return sequential.judge(made, 1, 0.0, reference, VDD)

    found = sequential.bisect_margin(judge_at, -0.2, 0.2, "fake")
    print(f"check: replicas that capture from 30, 80 and 31 ps give a setup of {found * 1e3:.2f} ps, the slow one's")
    assert 0.080 <= found < 0.081
    voted = sequential.bisect_margin(voted_only, -0.2, 0.2, "fake")
    print(f"check: judged on the voted Q alone the same bench would give {voted * 1e3:.2f} ps")
    assert 0.031 <= voted < 0.032
    passed, reason = judge_at(0.05)
    print(f"check: at 50 ps Q is voted right but the judge fails: {reason}")
    assert not passed and reason.startswith("STATE1")


# Judge

def capture(end_levels, delay_ns, expected=1):
    times = [k * 1e-12 for k in range(0, 1001)]
    clock = [min(VDD, max(0.0, (t - 50e-12) / 20e-12 * VDD)) for t in times]
    q_at = 60e-12 + delay_ns * 1e-9
    old, new = (1 - expected) * VDD, expected * VDD
    q = [new if t >= q_at else old for t in times]
    states = {f"STATE{r}": [old] * (len(times) - 1) + [level] for r, level in enumerate(end_levels)}
    return record(times, clock, q, states)


@pytest.mark.parametrize("expected", [1, 0])
def test_judge_at_each_limit(expected):
    def level(share_of_rail_away):
        return (expected - (1 if expected else -1) * share_of_rail_away) * VDD

    good = [level(0.0)] * 3
    print(f"check: expecting {expected}, a state 9.9% of the rail away passes and 10.1% away fails")
    assert sequential.judge(capture([level(0.099)] + good[1:], 0.2, expected), expected, 0.0, 0.2, VDD)[0]
    passed, reason = sequential.judge(capture(good[:2] + [level(0.101)], 0.2, expected), expected, 0.0, 0.2, VDD)
    assert not passed and reason.startswith("STATE2")
    print("check: CLK to Q 1.099 times the reference passes and 1.101 times fails")
    assert sequential.judge(capture(good, 0.2 * 1.099, expected), expected, 0.0, 0.2, VDD)[0]
    passed, reason = sequential.judge(capture(good, 0.2 * 1.101, expected), expected, 0.0, 0.2, VDD)
    assert not passed and "more than 1.1 times" in reason
    print("check: a Q that never moves fails")
    stuck = capture(good, 0.2, expected)
    stuck.q = [(1 - expected) * VDD] * len(stuck.time)
    assert not sequential.judge(stuck, expected, 0.0, 0.2, VDD)[0]


# Waves and stimuli

def fifty_percent_width(wave, base):
    times = [t / 1000 for t in range(0, 20000)]
    levels = [sequential.level_at(wave, t) for t in times]
    inside = [t for t, v in zip(times, levels) if (v > 0.5) != bool(base)]
    return inside[-1] - inside[0] + 0.001 if inside else 0.0


def two_edges(base, start, width, transition, t):
    """Level at t of an edge at start plus the opposite edge width later, each a straight ramp."""
    full = char.ramp(transition)

    def ramp(x):
        return min(max(x / full, 0.0), 1.0)

    return base + (1 - 2 * base) * (ramp(t - start) - ramp(t - start - width))


@pytest.mark.parametrize("base", [0, 1], ids=["high", "low"])
@pytest.mark.parametrize("width, transition", [(0.3, 0.01), (0.3, 0.2), (2.0, 1.0), (1.0, 1.0), (2.5, 1.0),
                                               (0.0, 1.0)])
def test_pulse_is_two_edges_width_apart(base, width, transition):
    wave = sequential.pulse_wave(base, 0.02, width, transition)
    full = char.ramp(transition)
    worst = max(abs(sequential.level_at(wave, t / 1000) - two_edges(base, 0.02, width, transition, t / 1000))
                for t in range(0, 8000))
    shape = "trapezoid" if width >= full else "pulse that turns back"
    print(f"check: a {'high' if base == 0 else 'low'} pulse of {width} ns on {transition} ns ramps ({shape}) is the "
          f"sum of two edges {width} ns apart within {worst:.1e}")
    assert worst < 1e-9
    assert len(sequential.padded(wave)) == sequential.POINTS
    if width >= full:
        assert fifty_percent_width(wave, base) == pytest.approx(width, abs=0.002)
    else:
        reached = max(abs(sequential.level_at(wave, t / 1000) - base) for t in range(0, 8000))
        print(f"  it reaches {reached:.3f} of the swing, width over the full ramp {width / full:.3f}")
        assert reached == pytest.approx(width / full, abs=1e-9)


def test_wave_that_goes_back_or_has_too_many_points_fails():
    print("check: breakpoints that do not move forward, or more than the deck holds, stop the run")
    with pytest.raises(char.CharError, match="forward"):
        sequential.padded([(0.0, 0), (0.1, 0), (0.1, 1)])
    with pytest.raises(char.CharError, match="more than"):
        sequential.padded([(0.0, 0)] + [(0.1 * k, k % 2) for k in range(1, sequential.POINTS + 1)])
    with pytest.raises(char.CharError, match="negative"):
        sequential.pulse_wave(0, 0.02, -0.001, 0.01)


@pytest.mark.parametrize("constraint, edge, expected, stored", [
    ("setup_rising", "rise", 1, 0), ("setup_rising", "fall", 0, 1),
    ("hold_rising", "rise", 0, 1), ("hold_rising", "fall", 1, 0)])
@pytest.mark.parametrize("margin", [-0.3, 0.05])
def test_constraint_step_places_d_against_clk(constraint, edge, expected, stored, margin):
    stimulus, value, start = sequential.constraint_stimulus("s", constraint, edge, margin, 1.0, 0.01, 0.5)
    clock50 = start + char.ramp(0.01) / 2
    data = stimulus.data
    data50 = data[1][0] + char.ramp(1.0) / 2
    offset = data50 - clock50
    print(f"check: {constraint} {edge} at {margin * 1e3:g} ps puts D's 50% point {offset * 1e3:.1f} ps after CLK's, "
          f"D {data[0][1]} to {data[-1][1]}, stored {stimulus.stored}, expects {value}")
    assert offset == pytest.approx(-margin if constraint == "setup_rising" else margin)
    assert (data[0][1], data[-1][1]) == ((0, 1) if edge == "rise" else (1, 0))
    assert (value, stimulus.stored) == (expected, stored)
    assert min(start, data[1][0]) == pytest.approx(sequential.START_NS)
    assert stimulus.tstop == pytest.approx(max(clock50, data[-1][0]) + 1.1 * 0.5)


@pytest.mark.parametrize("constraint, edge, expected, stored", [
    ("setup_rising", "rise", 1, 0), ("setup_rising", "fall", 0, 1),
    ("hold_rising", "rise", 0, 1), ("hold_rising", "fall", 1, 0)])
@pytest.mark.parametrize("margin", [-0.3, 0.05])
def test_clocked_step_loads_the_old_value_first(constraint, edge, expected, stored, margin):
    settle, half = 0.5, 2.0
    stimulus, value, start = sequential.constraint_stimulus("s", constraint, edge, margin, 0.25, 0.01, settle, half)
    ramp = char.ramp(0.01)
    loaded = sequential.START_NS + ramp / 2
    levels = [level for _, level in stimulus.clock]
    print(f"check: {constraint} {edge} at {margin * 1e3:g} ps: CLK rises at {loaded:.4f} ns with D at the stored "
          f"{stored}, falls {half:g} ns later and captures {half:g} ns after that")
    assert levels == [0, 0, 1, 1, 0, 0, 1] and stimulus.stored == stored and value == expected
    assert stimulus.data[0][1] == stored and sequential.level_at(stimulus.data, loaded + settle) == stored
    assert start + ramp / 2 == pytest.approx(loaded + 2 * half)
    assert stimulus.clock[3][0] + ramp / 2 == pytest.approx(loaded + half)
    print("check: D holds its first value from the loaded value's settling until its edge under test")
    first = 1 - (1 if edge == "rise" else 0)
    edge_start = stimulus.data[-2][0]
    assert sequential.level_at(stimulus.data, edge_start) == first
    assert sequential.level_at(stimulus.data, edge_start - 0.5) == first
    offset = edge_start + char.ramp(0.25) / 2 - (start + ramp / 2)
    assert offset == pytest.approx(-margin if constraint == "setup_rising" else margin)
    assert stimulus.tstop == pytest.approx(max(start + ramp, stimulus.data[-1][0]) + 1.1 * settle)


def test_clocked_step_refuses_a_period_too_short_for_its_margin():
    print("check: a setup margin that would move D before the loaded value settled stops with the half period")
    with pytest.raises(char.CharError, match="a half period of 0.5 ns is too short"):
        sequential.constraint_stimulus("s", "setup_rising", "rise", 0.9, 0.25, 0.01, 0.3, 0.5)


@pytest.mark.parametrize("kind, levels", [("high", [0, 0, 1, 1, 0, 0, 1, 1, 0]), ("low", [0, 0, 1, 1, 0, 0, 1])])
def test_clocked_pulse_follows_the_loading_edge(kind, levels):
    settle, half, width = 0.4, 1.0, 0.3
    stimulus, start = sequential.width_stimulus("w", kind, width, 0.01, 1, settle, half)
    ramp = char.ramp(0.01)
    print(f"check: a {kind} pulse of {width:g} ns comes {2 * half:g} ns after the edge that loads 0, with D at 1")
    assert [level for _, level in stimulus.clock] == levels
    assert start + ramp / 2 == pytest.approx(sequential.START_NS + ramp / 2 + 2 * half)
    times = [start + k * 1e-4 for k in range(int((width + 2 * ramp) / 1e-4))]
    above = [sequential.level_at(stimulus.clock, t) > 0.5 for t in times]
    crossings = [t for t, a, b in zip(times[1:], above, above[1:]) if a != b]
    print(f"  its 50% points lie {(crossings[1] - crossings[0]) * 1e3:.1f} ps apart")
    assert len(crossings) == 2 and crossings[1] - crossings[0] == pytest.approx(width, abs=2e-4)
    assert stimulus.stored == 0 and stimulus.data[-1][1] == 1 and stimulus.data[0][1] == 0
    assert stimulus.tstop == pytest.approx(start + width + ramp + 1.1 * settle)


# Supply current stop

def supply(times, leakage, bursts):
    return [leakage + sum(peak * math.exp(-(t - at) / tau) if t >= at else 0.0 for at, peak, tau in bursts)
            for t in times]


def test_supply_stop_at_one_percent_of_the_peak():
    times = [k * 1e-12 for k in range(3000)]
    current = supply(times, 1e-9, [(100e-12, 100e-6, 50e-12)])
    expected = 100e-12 + 50e-12 * math.log(100)
    stop = sequential.supply_stop(times, current, 50e-12, 0.0)
    print(f"check: a burst of 100 uA decaying over 50 ps stops {stop * 1e12:.1f} ps, at 1% of its peak "
          f"({expected * 1e12:.1f} ps)")
    assert stop == pytest.approx(expected, abs=1.5e-12)
    print("check: the stop never comes before the slowest path, and a second burst before it counts")
    assert sequential.supply_stop(times, current, 50e-12, 1.5e-9) == pytest.approx(1.5e-9)
    late = supply(times, 1e-9, [(100e-12, 100e-6, 50e-12), (600e-12, 40e-6, 50e-12)])
    assert sequential.supply_stop(times, late, 50e-12, 600e-12) > 600e-12 + 50e-12 * math.log(40)
    print("check: a current that has not fallen back by the end gives no stop")
    assert sequential.supply_stop(times[:200], current[:200], 50e-12, 0.0) is None
    print("check: a current that only flows back into VDD stops the same way, and a still one at the slowest path")
    back = supply(times, 1e-9, [(100e-12, -20e-6, 50e-12)])
    assert sequential.supply_stop(times, back, 50e-12, 0.0) == pytest.approx(expected, abs=1.5e-12)
    assert sequential.supply_stop(times, [1e-9] * len(times), 50e-12, 0.7e-9) == pytest.approx(0.7e-9)
    print("check: a record that ends before the edge fails")
    with pytest.raises(char.CharError, match="does not span"):
        sequential.supply_stop(times[:40], current[:40], 50e-12, 0.0)


# Scan file

DIGESTS = {"netlist": "1" * 64, "bench": "2" * 64, "models": {corner: "3" * 64 for corner in CORNERS}}


def scan_text(points, cell=CELL, digests=DIGESTS):
    lines = [f'cell = "{cell}"', f'netlist = "{digests["netlist"]}"', f'bench = "{digests["bench"]}"', "", "[models]"]
    lines += [f'{corner} = "{digest}"' for corner, digest in digests["models"].items()]
    for corner, constraint, edge, data, clock, value, written in points:
        lines += ["", "[[point]]", f'corner = "{corner}"', f'constraint = "{constraint}"', f'edge = "{edge}"']
        if data is not None:
            lines.append(f"data_transition = {data}")
        lines += [f"clock_transition = {clock}", f"value = {value}", f"written = {str(written).lower()}"]
    return "\n".join(lines) + "\n"


def full_scan(worst=(0.25, 0.01), worst_clock=0.25, corners=CORNERS):
    """Every group, its worst extreme pair as given; the comparison pair is larger still, and never picked."""
    points = []
    for corner in corners:
        for constraint, edge in sequential.GROUPS:
            width = constraint == sequential.PULSE_WIDTH
            pick = (None, worst_clock) if width else worst
            for pair in sequential.scan_pairs(constraint):
                if pair[1] == sequential.COMPARISON:
                    value = 0.9
                else:
                    value = 0.3 if pair == pick else round(0.05 + 0.01 * pair[1], 4)
                points.append((corner, constraint, edge, pair[0], pair[1], value, pair == pick))
    return points


def test_scan_picks_the_worst_pair_in_either_order(tmp_path):
    path = tmp_path / "scan.toml"
    for order in ("forward", "reversed"):
        points = full_scan()
        path.write_text(scan_text(points if order == "forward" else points[::-1]))
        picks = sequential.read_scan(path, CELL, CORNERS).picks
        print(f"check: points in {order} order pick D 0.25 ns with CLK 0.01 ns and the 0.25 ns CLK width, "
              f"not the larger comparison pair")
        assert all(picks[(c, k, e)] == ((0.25, 0.01), 0.3) for c in CORNERS for k, e in sequential.CONSTRAINTS)
        assert all(picks[(c, sequential.PULSE_WIDTH, w)] == ((None, 0.25), 0.3) for c in CORNERS
                   for w in sequential.WIDTHS)
    print("check: another worst pair is picked just as well")
    path.write_text(scan_text(full_scan((0.01, 0.25), 0.01)))
    picks = sequential.read_scan(path, CELL, CORNERS).picks
    assert picks[(CORNERS[1], "hold_rising", "fall")] == ((0.01, 0.25), 0.3)
    assert picks[(CORNERS[0], sequential.PULSE_WIDTH, "low")] == ((None, 0.01), 0.3)


def test_worst_of_two_unequal_values_in_both_orders():
    print("check: the larger value wins whichever pair comes first, and equal values keep the first pair")
    assert sequential.worst({"a": 1.0, "b": 2.0}, ["a", "b"]) == "b"
    assert sequential.worst({"a": 2.0, "b": 1.0}, ["a", "b"]) == "a"
    assert sequential.worst({"a": -0.02, "b": -0.01}, ["b", "a"]) == "b"
    assert sequential.worst({"a": 1.0, "b": 1.0}, ["b", "a"]) == "b"


def test_scan_written_and_read_back(tmp_path):
    corner = char.Corner(CORNERS[0], "tt", 1.2, 25)
    jobs = sequential.scan_jobs(CELL, [corner])
    for k, job in enumerate(jobs[1:]):
        job.results = {"value": 0.001 * k}
    path = tmp_path / f"{CELL}.toml"
    digests = {**DIGESTS, "models": {corner.name: "3" * 64}}
    sequential.write_scan(path, CELL, digests, jobs)
    scan = sequential.read_scan(path, CELL, [corner.name])
    print(f"check: {len(jobs)} scanned bisections written and read back with their digests; the last extreme pair "
          f"of each group is the worst and is marked written")
    assert len(jobs) == 27 and jobs[0].kind == "references" and jobs[0].transitions == list(sequential.SCAN_TRANSITIONS)
    assert path.read_text().startswith("# Generated by python -m optra scan")
    assert (scan.netlist, scan.bench, scan.models) == (digests["netlist"], digests["bench"], digests["models"])
    assert scan.picks[(corner.name, "setup_rising", "rise")] == ((0.25, 0.25), 0.003)
    assert scan.picks[(corner.name, sequential.PULSE_WIDTH, "low")] == ((None, 0.25), 0.025)
    assert sum(point["written"] for point in scan.points) == 6


def replaced(text, old, new, count=1):
    assert old in text, old
    return text.replace(old, new, count)


GOOD = scan_text(full_scan(corners=CORNERS[:1]), digests={**DIGESTS, "models": {CORNERS[0]: "3" * 64}})
GARBLED = [
    ("not_toml", lambda t: replaced(t, 'cell = "op_tmrdff_1"', 'cell = "op_tmrdff_1'), "not a TOML file"),
    ("missing_pair", lambda t: t.rsplit("[[point]]", 1)[0],
     "no value of typ_1p20V_25C min_pulse_width low at the pair(s) (None, 0.25)"),
    ("odd_transition", lambda t: replaced(t, "clock_transition = 0.0966", "clock_transition = 0.5"),
     "transition 0.5 is not one of"),
    ("text_value", lambda t: replaced(t, "value = 0.3\n", 'value = "0.3"\n'), "is not a number"),
    ("nan_value", lambda t: replaced(t, "value = 0.3\n", "value = nan\n"), "value nan is not a number"),
    ("inf_value", lambda t: replaced(t, "value = 0.3\n", "value = inf\n"), "value inf is not a number"),
    ("boolean_value", lambda t: replaced(t, "value = 0.3\n", "value = true\n"), "value True is not a number"),
    ("boolean_transition", lambda t: replaced(t, "data_transition = 0.01", "data_transition = true"),
     "transition True is not one of"),
    ("repeated_pair", lambda t: replaced(t, "data_transition = 0.01\nclock_transition = 0.25",
                                         "data_transition = 0.01\nclock_transition = 0.01"), "repeats the pair"),
    ("unknown_corner", lambda t: replaced(t, 'corner = "typ_1p20V_25C"', 'corner = "fast_1p32V_m40C"'),
     "corner 'fast_1p32V_m40C' is not one of"),
    ("unknown_constraint", lambda t: replaced(t, 'constraint = "setup_rising"', 'constraint = "recovery_rising"'),
     "'recovery_rising' 'rise' is not a constraint"),
    ("other_cell", lambda t: replaced(t, 'cell = "op_tmrdff_1"', 'cell = "op_maj3_1"'), "scan of cell 'op_maj3_1'"),
    ("extra_key", lambda t: replaced(t, "written = false", 'written = false\nnote = "fast pair"'), "has keys"),
    ("no_digest", lambda t: replaced(t, f'netlist = "{"1" * 64}"\n', ""), "keys bench, cell, models, point"),
    ("short_digest", lambda t: replaced(t, f'bench = "{"2" * 64}"', 'bench = "22"'), "bench '22' is not a SHA-256"),
    ("model_of_other_corner", lambda t: replaced(t, f'{CORNERS[0]} = "', 'slow_1p08V_125C = "'),
     "[models] must give a digest for exactly the corners typ_1p20V_25C"),
    ("written_on_a_smaller_pair", lambda t: replaced(replaced(t, "value = 0.3\nwritten = true",
                                                               "value = 0.3\nwritten = false"),
                                                      "value = 0.0525\nwritten = false", "value = 0.0525\nwritten = true"),
     "marks [(0.01, 0.25)] written, but its worst extreme pair is (0.25, 0.01)"),
    ("written_not_boolean", lambda t: replaced(t, "written = true", "written = 1"), "is not true or false"),
]


def test_good_scan_case_reads(tmp_path):
    path = tmp_path / "scan.toml"
    path.write_text(GOOD)
    print("check: the scan that every garbled case starts from reads")
    assert len(sequential.read_scan(path, CELL, CORNERS[:1]).picks) == 6


@pytest.mark.parametrize("case, edit, words", GARBLED, ids=[case for case, _, _ in GARBLED])
def test_garbled_scan_fails(case, edit, words, tmp_path):
    path = tmp_path / "scan.toml"
    path.write_text(edit(GOOD))
    print(f"check: {case} stops with '{words}'")
    with pytest.raises(char.CharError) as caught:
        sequential.read_scan(path, CELL, CORNERS[:1])
    print(f"  {caught.value}")
    assert words in str(caught.value)


def test_missing_scan_names_the_command(tmp_path):
    print("check: a register without a scan file stops, naming the command that writes it")
    with pytest.raises(char.CharError, match=f"run python -m optra scan {CELL}"):
        sequential.read_scan(tmp_path / "none.toml", CELL, CORNERS)


def test_make_char_confirms_the_written_values(tmp_path, monkeypatch):
    (tmp_path / f"{CELL}.toml").write_text(scan_text(full_scan((0.01, 0.25), 0.01)))
    monkeypatch.setattr(sequential, "SCANS", tmp_path)
    print("check: char.jobs_for plans the references at the written CLK transitions, two tables, six confirmations "
          "at the written pairs and leakage at each corner")
    jobs = char.jobs_for([CELL], char.corners())
    assert [job.kind for job in jobs] == (["references"] + ["edges"] * 2 + ["constraint"] * 4 + ["width"] * 2
                                          + ["leakage"]) * 2
    assert jobs[0].transitions == [0.01, 0.25]
    hold = next(job for job in jobs if job.name.startswith("hold_fall"))
    assert (hold.data_transition, hold.clock_transition, hold.scanned) == (0.01, 0.25, 0.3)
    print("check: a garbled scan stops char.jobs_for before any simulation")
    (tmp_path / f"{CELL}.toml").write_text(scan_text(full_scan()).replace("written = true", "written = false", 1))
    with pytest.raises(char.CharError, match="marks"):
        char.jobs_for([CELL], char.corners())


# Latch levels

@pytest.mark.parametrize("clock, data, stored", [(c, d, s) for c in (0, 1) for d in (0, 1) for s in (0, 1)])
def test_start_levels_hold_the_stored_value(clock, data, stored):
    cell = read_cell(ROOT / "cells" / f"{CELL}.cdl")
    latch = register_bench.latch_nets(cell)
    levels = dict(zip(latch, sequential.start_levels(cell, latch, clock, data, stored)))
    master = data if clock == 0 else stored
    print(f"check: CLK {clock}, D {data}, stored {stored}: state nets at {stored}, master nets at {master}")
    assert all(levels[net] == stored for net in register_bench.state_nets(cell))
    masters = [net for net in latch if not register_bench.STATE.fullmatch(net)]
    settled = register_bench.held_levels(cell, master, stored)
    assert all(levels[net] == settled[net] for net in masters)


# Liberty view

def made_up_jobs(corner):
    picks = {(corner.name, constraint, edge): ((0.25, 0.25 if edge == "fall" else 0.01), 0.0)
             for constraint, edge in sequential.CONSTRAINTS}
    picks |= {(corner.name, sequential.PULSE_WIDTH, kind): ((None, 0.01), 0.0) for kind in sequential.WIDTHS}
    found = sequential.jobs(corner, CELL, sequential.Scan(CELL, "1" * 64, "2" * 64, {}, [], picks))
    values = {"setup_rising": 0.05, "hold_rising": -0.02, sequential.PULSE_WIDTH: 0.25}
    for job in found:
        if job.kind == "edges":
            letter = job.edge[0]
            job.results = {}
            for i in range(7):
                # Rising and falling Q differ in every figure, so a swapped edge shows
                rise = letter == "r"
                for j in range(7):
                    job.results[f"p{i}{j}{letter}"] = {"delay": (0.2 if rise else 0.25) + 0.01 * i + 0.1 * j,
                                                       "transition": 0.05 if rise else 0.07,
                                                       "energy": (0.050 if rise else 0.060) + 0.001 * i}
                job.results[f"c{i}r"] = {"energy": 0.022 if rise else 0.020,
                                         "clock_charge": 0.012 if rise else 0.010, "data_charge": 0.0}
                job.results[f"c{i}f"] = {"energy": 0.030 if rise else 0.033, "clock_charge": -0.011,
                                         "data_charge": 0.0}
                job.results[f"w{i}"] = {"energy": 0.041 if rise else 0.038, "clock_charge": -0.011,
                                        "data_charge": 0.0}
                for clock in (0, 1):
                    sign = 1 if letter == "r" else -1
                    job.results[f"d{i}{letter}{clock}"] = {"energy": 0.01 + 0.005 * clock, "clock_charge": 0.0,
                                                           "data_charge": sign * (0.02 if clock == 0 else 0.008)}
        elif job.kind == "leakage":
            job.results = {run.name: {"leakage": 600.0 + k} for k, run in enumerate(job.runs)}
        elif job.kind == "references":
            job.results = {}
        else:
            job.results = {"value": values[job.constraint] + (0.01 if job.edge in ("fall", "low") else 0)}
    return found


def test_register_view_from_made_up_results():
    corner = char.Corner("typ_1p20V_25C", "tt", 1.2, 25)
    cell = sequential.cell_view(CELL, made_up_jobs(corner), 139.7)
    pins = {pin.name: pin for pin in cell.pins}
    clock_to_q = pins["Q"].timing[0]
    print("check: Q's energy is the switching energy less the clock-only energy at the same D and transition")
    assert clock_to_q.rise_power.values[3][2] == pytest.approx(0.053 - 0.022)
    assert clock_to_q.fall_power.values[3][2] == pytest.approx(0.063 - 0.020)
    assert clock_to_q.timing_type == "rising_edge" and clock_to_q.sense == "non_unate"
    print("check: rising Q's tables come from the rising job and falling Q's from the falling one")
    assert clock_to_q.cell_rise.values[1][4] == pytest.approx(0.61)
    assert clock_to_q.cell_fall.values[1][4] == pytest.approx(0.66)
    assert clock_to_q.rise_transition.values[0][0] == pytest.approx(0.05)
    assert clock_to_q.fall_transition.values[0][0] == pytest.approx(0.07)
    print("check: capacitance is charge over swing at 0.06 ns, the larger over the other input")
    assert pins["CLK"].rise_capacitance == pytest.approx(0.012 / 1.2)
    assert pins["D"].rise_capacitance == pytest.approx(0.02 / 1.2)
    assert pins["D"].fall_capacitance == pytest.approx(0.02 / 1.2)
    print("check: one-point constraints indexed by the pair they were bisected at, widths on CLK")
    setup = next(t for t in pins["D"].timing if t.timing_type == "setup_rising")
    rise = setup.rise_constraint
    assert (rise.index_1, rise.index_2, rise.values) == ([0.25], [0.01], [[0.05]])
    assert setup.fall_constraint.index_2 == [0.25] and setup.fall_constraint.values == [[pytest.approx(0.06)]]
    width = pins["CLK"].timing[0]
    assert width.timing_type == "min_pulse_width" and width.rise_constraint.values == [0.25]
    assert width.fall_constraint.values == [pytest.approx(0.26)] and pins["CLK"].clock
    print("check: leakage has 8 states")
    groups = {p.when: p for p in pins["CLK"].internal_power}
    assert list(groups) == ["!D*!Q", "!D*Q", "D*!Q", "D*Q", None]
    print("check: where D equals Q both CLK edges keep Q; where it differs the fall writes the masters and the "
          "rise holds the clock part taken out of Q's energy")
    figures = {when: (group.rise_power.values[0], group.fall_power.values[0]) for when, group in groups.items()}
    assert figures["D*Q"] == (pytest.approx(0.022), pytest.approx(0.030))
    assert figures["!D*!Q"] == (pytest.approx(0.020), pytest.approx(0.033))
    assert figures["D*!Q"] == (pytest.approx(0.022), pytest.approx(0.041))
    assert figures["!D*Q"] == (pytest.approx(0.020), pytest.approx(0.038))
    print("check: the group without a condition holds the largest of each edge")
    assert figures[None] == (pytest.approx(0.022), pytest.approx(0.041))
    assert [when for when, _ in cell.leakage][:2] == ["!CLK*!D*!Q", "!CLK*!D*Q"] and len(cell.leakage) == 8
    print("check: CLK and D carry the constrained max_transition, Q the largest load as max_capacitance")
    limits = {name: (pin.max_transition, pin.max_capacitance) for name, pin in pins.items()}
    print(f"  {limits}")
    limit = sequential.CONSTRAINED_MAX_TRANSITION
    assert limits == {"CLK": (limit, None), "D": (limit, None), "Q": (None, char.LOADS[-1])}
    text = liberty.write(liberty.Library("optra_test", 1, 1.2, 25, [cell], "test", "made up"))
    assert "ff (IQ,IQN)" in text and "timing_type : setup_rising;" in text
    assert text.count(f"      max_transition : {limit:g};") == 2


def covered_once(groups, names):
    """Each assignment of names as text, with the number of conditioned groups whose when holds there."""
    counts = {}
    for bits in product((0, 1), repeat=len(names)):
        values = dict(zip(names, bits))
        key = " ".join(f"{name}={bit}" for name, bit in values.items())
        counts[key] = sum(logic.expression_value(group.when, values) for group in groups if group.when)
    return counts


def test_every_pin_groups_cover_each_input_and_state_once():
    corner = char.Corner("typ_1p20V_25C", "tt", 1.2, 25)
    cell = sequential.cell_view(CELL, made_up_jobs(corner), 139.7)
    inputs = [pin.name for pin in cell.pins if pin.direction == "input"]
    for pin in cell.pins:
        if not pin.internal_power:
            continue
        names = [name for name in inputs if name != pin.name] + ["Q"]
        counts = covered_once(pin.internal_power, names)
        print(f"check: {pin.name}'s groups cover each state of {', '.join(names)} once: {counts}")
        assert set(counts.values()) == {1}
        assert sum(group.when is None for group in pin.internal_power) == 1


@pytest.mark.parametrize("next_state, writes", [
    ("D", {"D=0 Q=1", "D=1 Q=0"}),
    ("(DE*D)+(!DE*IQ)", {"D=0 DE=1 Q=1", "D=1 DE=1 Q=0"}),
    ("(SCE*SCD)+(!SCE*D)", {"D=0 SCD=0 SCE=0 Q=1", "D=0 SCD=1 SCE=1 Q=0", "D=1 SCD=0 SCE=0 Q=0",
                            "D=1 SCD=0 SCE=1 Q=1", "D=1 SCD=1 SCE=0 Q=0", "D=0 SCD=0 SCE=1 Q=1",
                            "D=0 SCD=1 SCE=0 Q=1", "D=1 SCD=1 SCE=1 Q=0"}),
], ids=["dff", "enable", "scan"])
def test_clock_states_follow_the_next_state_function(next_state, writes):
    inputs = ["CLK"] + sorted({name for name in ("D", "DE", "SCD", "SCE") if name in next_state})
    states = sequential.clock_states(inputs, next_state)
    found = {" ".join(f"{pin}={bit}" for pin, bit in state) for state, write in states if write}
    print(f"check: with next state {next_state} the clock edges write in {sorted(found)}")
    assert found == writes
    print("check: the states cover every input but CLK and Q exactly once")
    names = [pin for pin in inputs if pin != "CLK"] + ["Q"]
    assert sorted(tuple(bit for _, bit in state) for state, _ in states) == list(product((0, 1), repeat=len(names)))


def test_larger_takes_each_point_from_either_table():
    first = liberty.Table([0.01, 0.1], None, [1.0, 4.0])
    second = liberty.Table([0.01, 0.1], None, [2.0, 3.0])
    print("check: the larger table holds 2 and 4 whichever table comes first")
    assert sequential.larger(first, second).values == [2.0, 4.0]
    assert sequential.larger(second, first).values == [2.0, 4.0]


def test_register_view_without_a_bisection_stops():
    corner = char.Corner("typ_1p20V_25C", "tt", 1.2, 25)
    jobs = [job for job in made_up_jobs(corner) if job.name != "leakage" and not job.name.startswith("hold_rise")]
    print("check: a view whose jobs lack a bisection stops, naming it")
    with pytest.raises(char.CharError, match="0 bisections of hold_rising rise"):
        sequential.cell_view(CELL, jobs, 139.7)


def test_timing_file_counts_the_transients_a_bisection_ran(tmp_path):
    corner = char.Corner("typ_1p20V_25C", "tt", 1.2, 25)
    job = sequential.constraint_job(corner, CELL, "setup_rising", "rise", 0.01, 0.01)
    job.results = {"value": 0.0, "_run": {"seconds": 3.5, "simulated_ns": 9.25, "transients": 13, "ops": 0}}
    path = tmp_path / "timing.csv"
    char.write_timing([job], path)
    print(f"check: a bisection's line in the timing file counts its 13 transients: {path.read_text().splitlines()[1]}")
    devices = len(read_cell(ROOT / "cells" / f"{CELL}.cdl").devices)
    assert path.read_text().splitlines()[1] == f"typ_1p20V_25C,{CELL},setup_rise_d0.01_clk0.01,{devices},13,3.500,9.250,0"


# Second derivations in ngspice, at the typical corner and the committed scan's pairs

SWEEP_STEP_NS = 0.002
SWEEP_AFTER_NS = 0.8
LOAD_NS = 0.1
SCAN = ROOT / "scans" / f"{CELL}.toml"
IC_CASE = CASES / "ic_start_hold.toml"


def committed_scan():
    return sequential.read_scan(SCAN, CELL, [corner.name for corner in char.corners()])


def with_references(job):
    """The job with its corner's references at its CLK transition, run in a folder of the job's own, because
    test workers run side by side."""
    references = sequential.references_job(job.corner, CELL, [job.clock_transition], prefix=f"{job.name}_")
    job.references = char.run_job(references)[job.clock_transition]
    return job


def confirmed(corner, constraint, edge, data_transition, clock_transition, value):
    """The product's confirmation of a scanned value, with the half period and reference of its history."""
    job = sequential.constraint_job(corner, CELL, constraint, edge, data_transition, clock_transition, "test_",
                                    scanned=value)
    found = char.run_job(with_references(job))
    (passed, pass_reason), (below, below_reason) = found["at_value"], found["below"]
    print(f"  the product's clocked history has a half period of {found['half_period']:g} ns; {value * 1e3:.0f} ps "
          f"{'passes' if passed else 'fails'} ({pass_reason}), {value * 1e3 - 1:.0f} ps "
          f"{'passes' if below else 'fails'} ({below_reason})")
    return found


def history_clock(clock_transition, half, falls=True):
    """CLK breakpoints of a loading edge at LOAD_NS, high for half and, with falls, low for half, and the 50%
    point of the loading edge (ns)."""
    full = char.ramp(clock_transition)
    loaded = LOAD_NS + full / 2
    clock = [(0.0, 0), (LOAD_NS, 0), (LOAD_NS + full, 1)]
    if falls:
        clock += [(loaded + half - full / 2, 1), (loaded + half + full / 2, 0)]
    return clock, loaded


def edge_points(before, after, middle, transition):
    """Breakpoints of a straight edge whose 50% point is at middle (ns)."""
    full = char.ramp(transition)
    return [(middle - full / 2, before), (middle + full / 2, after)]


def pulse_points(base, start, width, transition):
    """Breakpoints of an edge away from base at start plus the edge back width later."""
    full = char.ramp(transition)

    def share(t):
        return min(max(t / full, 0.0), 1.0)

    times = sorted({round(t, 9) for t in (start, start + width, start + full, start + width + full)})
    return [(t, base + (1 - 2 * base) * (share(t - start) - share(t - start - width))) for t in times]


def sweep_margins(value, steps):
    """Margins on a fixed 2 ps grid, steps either side of the one nearest value."""
    middle = round(value / SWEEP_STEP_NS)
    return [(middle + k) * SWEEP_STEP_NS for k in range(-steps, steps + 1)]


def first_crossing(times, values, level, rising, after):
    for k in range(1, len(times)):
        if times[k] < after:
            continue
        before, now = values[k - 1], values[k]
        if (before < level <= now) if rising else (before > level >= now):
            return times[k - 1] + (level - before) * (times[k] - times[k - 1]) / (now - before)
    return None


def sweep(corner, name, runs, tmp_path, load=sequential.CONSTRAINT_LOAD):
    """A batch deck of its own: each run is (label, CLK breakpoints, D breakpoints, stored value), in ns and levels,
    with load (pF) on Q; returns label -> (times, clk, d, q, states, supply)."""
    cell = read_cell(ROOT / "cells" / f"{CELL}.cdl")
    latch = register_bench.latch_nets(cell)
    states = register_bench.state_nets(cell)
    netlist = char.extracted(CELL)
    ports = char.subckt_ports(netlist, CELL)
    width = max(len(wave) for _, clock, data, _ in runs for wave in (clock, data))
    params = {f"ct{k}": 0 for k in range(width)} | {f"cv{k}": 0 for k in range(width)}
    params |= {f"dt{k}": 0 for k in range(width)} | {f"dv{k}": 0 for k in range(width)}
    params |= {f"l{k}": 0 for k in range(len(latch))}
    params |= {"tstop": 1e-9}

    def source(prefix):
        return "PWL(" + " ".join(f"{{{prefix}t{k}}} {{{prefix}v{k}}}" for k in range(width)) + ")"

    lines = [f"{CELL} {name}", char.models(corner), f".include {netlist}",
             ".param " + " ".join(f"{key}={value}" for key, value in params.items()), f".temp {corner.temp:g}",
             char.option_line(char.OPTIONS), f"VDD n_vdd 0 {corner.vdd}", "VSS n_vss 0 0", f"VCLK n_clk 0 {source('c')}",
             f"VD n_d 0 {source('d')}", f"CQ n_q 0 {load}p",
             "X1 " + " ".join(f"n_{p.lower()}" for p in ports) + f" {CELL}",
             ".ic " + " ".join(f"v({register_bench.node(net, ports)})={{l{k}}}" for k, net in enumerate(latch)),
             ".control"]
    for label, clock, data, stored in runs:
        levels = register_bench.held_levels(cell, data[0][1] if clock[0][1] == 0 else stored, stored)
        for prefix, wave in (("c", clock), ("d", data)):
            wave = wave + [(100 + k, wave[-1][1]) for k in range(width - len(wave))]
            for k, (t, level) in enumerate(wave):
                lines += [f"alterparam {prefix}t{k}={t * 1e-9:.12g}", f"alterparam {prefix}v{k}={level * corner.vdd:.6g}"]
        lines += [f"alterparam l{k}={levels[net] * corner.vdd:.6g}" for k, net in enumerate(latch)]
        tstop = max(t for t, _ in clock + data if t < 100) + SWEEP_AFTER_NS
        lines += ["reset", f"tran 1p {tstop:.6g}n 0 {char.STEP_PS}p",
                  f"wrdata {label}.dat v(n_clk) v(n_d) v(n_q) i(vdd) "
                  + " ".join(f"v({register_bench.node(net, ports)})" for net in states)]
    lines += [".endc", ".end", ""]
    (tmp_path / ".spiceinit").write_text(simulator.spiceinit())
    (tmp_path / "sweep.sp").write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    found = {}
    for label, *_ in runs:
        text = (tmp_path / f"{label}.dat").read_text()
        rows = [[float(x) for x in line.split()] for line in text.splitlines() if line.strip()]
        columns = list(zip(*rows))
        found[label] = (columns[0], columns[1], columns[3], columns[5], [columns[9 + 2 * k] for k in range(len(states))],
                        [-i for i in columns[7]])
    return found


def captured(wave, value, vdd, reference=None, after=0.0):
    """Sweep judge: every state at the end within 10% of value and CLK to Q, from the first rising CLK after
    after (ns), within 10% of the reference."""
    times, clock, _, q, states, _ = wave
    if any(abs(s[-1] - value * vdd) > 0.1 * vdd for s in states):
        return False, None
    clock50 = first_crossing(times, clock, vdd / 2, True, after * 1e-9)
    if clock50 is None:
        return False, None
    q50 = first_crossing(times, q, vdd / 2, value == 1, clock50)
    if q50 is None:
        return False, None
    delay = q50 - clock50
    return (reference is None or delay <= 1.1 * reference), delay


def boundary(found, margins, value, vdd, reference, after):
    """Smallest swept margin from which every larger margin passes; the sweep must hold a pass and a fail."""
    verdicts = [captured(found[f"m{k}"], value, vdd, reference, after)[0] for k in range(len(margins))]
    print("  " + " ".join(f"{m * 1e3:+.0f}{'+' if v else '-'}" for m, v in zip(margins, verdicts)))
    assert verdicts[-1] and not verdicts[0], "the sweep window holds no boundary"
    first = max(k for k, v in enumerate(verdicts) if not v) + 1
    return margins[first]


@pytest.mark.parametrize("constraint, edge", [("setup_rising", "rise"), ("hold_rising", "fall")])
def test_constraint_against_a_sweep_of_d_offsets(constraint, edge, tmp_path):
    corner = char.corners()[0]
    (data_transition, clock_transition), value = committed_scan().picks[(corner.name, constraint, edge)]
    print(f"\ncheck: the scan writes {constraint} {edge} {value * 1e3:.0f} ps at D {data_transition:g} ns and "
          f"CLK {clock_transition:g} ns")
    half = confirmed(corner, constraint, edge, data_transition, clock_transition, value)["half_period"]

    # Load the old value, CLK high and low for half each, then the capturing edge
    new = 1 if edge == "rise" else 0
    expected = new if constraint == "setup_rising" else 1 - new
    loaded, first = 1 - expected, 1 - new
    clock, loaded_at = history_clock(clock_transition, half)
    capture = loaded_at + 2 * half
    clock += edge_points(0, 1, capture, clock_transition)
    after = capture - char.ramp(clock_transition) / 2

    # D takes its first value as CLK starts to fall, once the loaded value has settled
    falls = loaded_at + half - char.ramp(clock_transition) / 2
    history = [(0.0, loaded)]
    if first != loaded:
        history += [(falls, loaded), (falls + char.ramp(data_transition), first)]
    reference_data = [(0.0, loaded), (falls, loaded), (falls + char.ramp(data_transition), expected)]
    runs = [("reference", clock, reference_data, loaded)]

    # Sweep D's 50% point against CLK's in a deck of its own
    margins = sweep_margins(value, 5)
    for k, margin in enumerate(margins):
        offset = -margin if constraint == "setup_rising" else margin
        data = history + edge_points(first, new, capture + offset, data_transition)
        assert data[-2][0] > history[-1][0], f"D's edge at {margin * 1e3:.0f} ps starts before D's first edge ends"
        runs.append((f"m{k}", clock, data, loaded))
    waves = sweep(corner, f"{constraint}_{edge}", runs, tmp_path)
    reference = captured(waves["reference"], expected, corner.vdd, after=after)[1]
    print(f"  CLK to Q from this history with D long at {expected}: {reference * 1e12:.2f} ps")
    swept = boundary(waves, margins, expected, corner.vdd, reference, after)
    print(f"check: the sweep in {SWEEP_STEP_NS * 1e3:g} ps steps passes from {swept * 1e3:.0f} ps, "
          f"within {SWEEP_STEP_NS * 1e3 + 1:g} ps of the scan's {value * 1e3:.0f} ps")
    assert abs(swept - value) <= SWEEP_STEP_NS + sequential.RESOLUTION_NS + 1e-9


@pytest.mark.parametrize("kind", sequential.WIDTHS)
def test_pulse_width_against_a_sweep_of_widths(kind, tmp_path):
    corner = char.corners()[0]
    (_, clock_transition), value = committed_scan().picks[(corner.name, sequential.PULSE_WIDTH, kind)]
    print(f"\ncheck: the scan writes a {kind} width of CLK of {value * 1e3:.0f} ps at CLK {clock_transition:g} ns")
    half = confirmed(corner, sequential.PULSE_WIDTH, kind, None, clock_transition, value)["half_period"]
    margins = sweep_margins(value, 3)
    count = len(margins)

    # The loading edge, then the pulse where the capturing edge of a full period would start; a high pulse
    # follows a low phase and a low pulse the high phase
    base = 0 if kind == "high" else 1
    clock, loaded_at = history_clock(clock_transition, half, falls=kind == "high")
    start = loaded_at + 2 * half - char.ramp(clock_transition) / 2
    reference_clock, _ = history_clock(clock_transition, half)
    reference_clock += edge_points(0, 1, loaded_at + 2 * half, clock_transition)
    falls = loaded_at + half - char.ramp(clock_transition) / 2

    # Each value captured after a history that loads the other one
    verdicts = {}
    for value_captured in (0, 1):
        loaded = 1 - value_captured
        data = [(0.0, loaded), (falls, loaded), (falls + char.ramp(0.01), value_captured)]
        runs = [("reference", reference_clock, data, loaded)]
        for k, width in enumerate(margins):
            runs.append((f"m{k}", clock + pulse_points(base, start, width, clock_transition), data, loaded))
        waves = sweep(corner, f"width_{kind}_{value_captured}", runs, tmp_path)
        reference = captured(waves["reference"], value_captured, corner.vdd, after=start)[1]
        verdicts[value_captured] = [captured(waves[f"m{k}"], value_captured, corner.vdd, reference, start)[0]
                                    for k in range(count)]
        print(f"  capturing {value_captured}, CLK to Q {reference * 1e12:.2f} ps from this history: "
              + " ".join(f"{m * 1e3:.0f}{'+' if v else '-'}" for m, v in zip(margins, verdicts[value_captured])))
    both = [a and b for a, b in zip(verdicts[0], verdicts[1])]
    assert both[-1] and not both[0], "the sweep window holds no boundary"
    swept = margins[max(k for k, v in enumerate(both) if not v) + 1]
    print(f"check: the sweep passes both values from {swept * 1e3:.0f} ps, within {SWEEP_STEP_NS * 1e3 + 1:g} ps "
          f"of the scan's {value * 1e3:.0f} ps")
    assert abs(swept - value) <= SWEEP_STEP_NS + sequential.RESOLUTION_NS + 1e-9


def ic_case():
    """Constraint, pair and offset at which a step from the .ic start passes and one from the clocked history
    fails."""
    import tomllib

    case = tomllib.loads(IC_CASE.read_text())
    keys = {"constraint", "edge", "data_transition", "clock_transition", "offset"}
    assert set(case) == keys, f"{IC_CASE}: keys {', '.join(sorted(case))}, expected {', '.join(sorted(keys))}"
    return case


def test_ic_start_passes_a_step_that_the_clocked_history_fails(tmp_path):
    corner = char.corners()[0]
    case = ic_case()
    constraint, edge, offset = case["constraint"], case["edge"], case["offset"]
    data_transition, clock_transition = case["data_transition"], case["clock_transition"]
    values = {(point["data_transition"], point["clock_transition"]): point["value"]
              for point in committed_scan().points
              if (point["corner"], point["constraint"], point["edge"]) == (corner.name, constraint, edge)}
    value = values[(data_transition, clock_transition)]
    print(f"\ncheck: {constraint} {edge} at D {data_transition:g} ns and CLK {clock_transition:g} ns, step at "
          f"{offset * 1e3:.0f} ps; the scan's value is {value * 1e3:.0f} ps")

    # Confirm the scanned value, then judge one step from each start
    job = with_references(sequential.constraint_job(corner, CELL, constraint, edge, data_transition, clock_transition,
                                                    "test_ic_", scanned=value))
    new = 1 if edge == "rise" else 0
    expected = new if constraint == "setup_rising" else 1 - new
    verdicts = {}
    with sequential.Session(job, tmp_path) as session:
        found = sequential.run_constraint(session, job)
        delay, settle = sequential.reference_run(session, "reference_ic", clock_transition, expected)
        starts = {".ic start": (None, delay), "clocked history": (found["half_period"], found["reference"])}
        for start, (half, reference) in starts.items():
            stimulus, captures, edge_start = sequential.constraint_stimulus(
                f"step_{'ic' if half is None else 'clocked'}", constraint, edge, offset, data_transition,
                clock_transition, settle, half)
            assert captures == expected
            verdicts[start] = sequential.judge(session.transient(stimulus), expected, edge_start, reference,
                                               session.vdd)

    passed, reason = verdicts[".ic start"]
    print(f"check: from the .ic start the step {'passes' if passed else 'fails'} ({reason})")
    assert passed
    passed, reason = verdicts["clocked history"]
    print(f"check: from the clocked history with a half period of {found['half_period']:g} ns it "
          f"{'passes' if passed else 'fails'} ({reason})")
    assert not passed
    (at_value, value_reason), (below, below_reason) = found["at_value"], found["below"]
    print(f"check: the scan's {value * 1e3:.0f} ps {'passes' if at_value else 'fails'} ({value_reason}) and "
          f"{value * 1e3 - 1:.0f} ps {'passes' if below else 'fails'} ({below_reason}), later than the step")
    assert found["confirmed"] and value > offset


def test_alter_gives_the_reset_results():
    corner = char.corners()[1]
    found = {}
    for reparse in (True, False):
        job = sequential.Job(corner, CELL, f"test_{'reset' if reparse else 'alter'}", "edges", "rise",
                             transitions=[0.06], loads=[0.001, 0.035])
        found[reparse] = char.run_job(job, reparse)
    print(f"\ncheck: op_tmrdff_1's points at {corner.name} agree to 1e-6 whether each run resets or only a new "
          f"start does ({found[True]['_run']['resets']} and {found[False]['_run']['resets']} resets)")
    assert found[False]["_run"]["resets"] < found[True]["_run"]["resets"]
    for run in [name for name in found[True] if name != "_run"]:
        for figure, reset in found[True][run].items():
            alter = found[False][run][figure]
            print(f"  {run} {figure}: {reset:.9g} and {alter:.9g}")
            assert alter == pytest.approx(reset, rel=1e-6, abs=1e-12)


def test_clock_energy_against_clock_cycles(tmp_path):
    corner = char.corners()[0]
    job = sequential.Job(corner, CELL, "test_clock_energy", "edges", "rise", transitions=[0.06], loads=[0.001])
    found = char.run_job(job)
    per_edge = found["c0r"]["energy"] + found["c0f"]["energy"]
    print(f"\ncheck: CLK rising {found['c0r']['energy'] * 1e3:.2f} fJ and falling {found['c0f']['energy'] * 1e3:.2f} fJ "
          f"with D = Q = 1")

    # Four clock cycles of 2 ns with D and Q at 1
    ramp, half = char.ramp(0.06), 1.0
    clock = [(0.0, 0)]
    for cycle in range(4):
        start = 0.1 + 2 * half * cycle
        clock += [(start, 0), (start + ramp, 1), (start + half, 1), (start + half + ramp, 0)]
    waves = sweep(corner, "cycles", [("cycles", clock, [(0.0, 1)], 1)], tmp_path)
    times, _, _, q, _, supply = waves["cycles"]
    assert max(abs(v - corner.vdd) for v in q) < 0.1 * corner.vdd

    # Energy of cycles two to four, each half period less the leakage it ends at
    energy = 0.0
    for k in range(2, 8):
        begin, end = 0.1e-9 + k * half * 1e-9, 0.1e-9 + (k + 1) * half * 1e-9
        window = [(t, i) for t, i in zip(times, supply) if begin <= t <= end]
        leakage = window[-1][1]
        energy += corner.vdd * sum((t1 - t0) * ((i0 + i1) / 2 - leakage) for (t0, i0), (t1, i1) in zip(window, window[1:]))
    per_cycle = energy / 3 * 1e12
    print(f"check: three clock cycles draw {per_cycle * 1e3:.2f} fJ each against {per_edge * 1e3:.2f} fJ from the "
          f"two edges, within 5%")
    assert per_cycle == pytest.approx(per_edge, rel=0.05)


TOGGLE_LIB_DIR = ROOT / "lib"
TOGGLE_TRANSITION = 0.06
TOGGLE_LOAD = 0.005


def grid_position(index, value):
    found = [k for k, v in enumerate(index) if math.isclose(v, value, rel_tol=1e-9)]
    assert found, f"{value:g} is no point of the index {index}"
    return found[0]


def group_at(pin, values):
    """The one internal_power group of pin whose condition holds at values."""
    found = [g for g in pin.internal_power if g.when is not None and logic.expression_value(g.when, values)]
    assert len(found) == 1, f"pin {pin.name}: {len(found)} groups hold at {values}"
    return found[0]


def test_toggling_cycles_against_the_liberty_events(tmp_path):
    corner = char.corners()[0]
    path = TOGGLE_LIB_DIR / f"optra_{corner.name}.lib"
    cell = next(c for c in liberty.read(path).cells if c.name == CELL)
    pins = {pin.name: pin for pin in cell.pins}
    arc = next(t for t in pins["Q"].timing if t.timing_type == "rising_edge")
    i = grid_position(arc.rise_power.index_1, TOGGLE_TRANSITION)
    j = grid_position(arc.rise_power.index_2, TOGGLE_LOAD)
    print(f"\ncheck: {path} at CLK and D {TOGGLE_TRANSITION:g} ns and Q {TOGGLE_LOAD * 1e3:g} fF, grid point "
          f"({i}, {j})")

    # Five 2 ns cycles from Q = 0 and D = 1; D toggles a quarter period after each CLK rise
    ramp, half, cycles = char.ramp(TOGGLE_TRANSITION), 1.0, 5
    starts = [0.1 + 2 * half * k for k in range(cycles + 1)]
    clock, data, level = [(0.0, 0)], [(0.0, 1)], 1
    for start in starts[:-1]:
        clock += [(start, 0), (start + ramp, 1), (start + half, 1), (start + half + ramp, 0)]
        data += edge_points(level, 1 - level, start + ramp / 2 + half / 2, TOGGLE_TRANSITION)
        level = 1 - level
    clock.append((starts[-1], 0))
    waves = sweep(corner, "toggling", [("toggling", clock, data, 0)], tmp_path, load=TOGGLE_LOAD)
    times, _, _, q, states, supply = waves["toggling"]

    # Check that Q and every state end each cycle at the value just captured
    for k in range(cycles):
        end = next(n for n, t in enumerate(times) if t >= starts[k + 1] * 1e-9)
        expected = (1 - k % 2) * corner.vdd
        assert all(abs(wave[end] - expected) < 0.1 * corner.vdd for wave in [q] + states), f"cycle {k} kept Q"

    def drawn(begin, end):
        """Supply energy from begin to end (ns) less the current it ends at, pJ."""
        window = [(t, current) for t, current in zip(times, supply) if begin * 1e-9 <= t <= end * 1e-9]
        leakage = window[-1][1]
        return corner.vdd * 1e12 * sum((t1 - t0) * ((i0 + i1) / 2 - leakage)
                                       for (t0, i0), (t1, i1) in zip(window, window[1:]))

    # Each cycle after the first two, in three parts that each end settled: CLK rise, D edge, CLK fall
    vdd_squared = corner.vdd * corner.vdd
    simulated, events, old = [], [], []
    for k in range(2, cycles):
        bounds = [starts[k], starts[k] + half / 2, starts[k] + half, starts[k + 1]]
        simulated.append(sum(drawn(begin, end) for begin, end in zip(bounds, bounds[1:])))

        # D = d and Q = 1 - d before the CLK rise, so Q moves to d and D leaves d while CLK is high
        d = 1 - k % 2
        rise = group_at(pins["CLK"], {"D": d, "Q": 1 - d})
        fall = group_at(pins["CLK"], {"D": 1 - d, "Q": d})
        data_group = group_at(pins["D"], {"CLK": 1, "Q": d})
        figures = {
            f"CLK rise in {rise.when}": rise.rise_power.values[i],
            f"Q {'rising' if d else 'falling'} arc": (arc.rise_power if d else arc.fall_power).values[i][j],
            "load C vdd squared": TOGGLE_LOAD * vdd_squared if d else 0.0,
            f"D {'falling' if d else 'rising'} in {data_group.when}":
                (data_group.fall_power if d else data_group.rise_power).values[i],
            f"CLK fall in {fall.when}": fall.fall_power.values[i],
        }
        events.append(sum(figures.values()))

        # The old count: both CLK edges from the larger hold state, so with no master write
        holds = [group_at(pins["CLK"], {"D": v, "Q": v}) for v in (0, 1)]
        old_clock = max(g.rise_power.values[i] for g in holds) + max(g.fall_power.values[i] for g in holds)
        old.append(events[-1] - figures[f"CLK rise in {rise.when}"] - figures[f"CLK fall in {fall.when}"] + old_clock)
        print(f"  cycle {k}: " + ", ".join(f"{name} {value * 1e3:.2f} fJ" for name, value in figures.items())
              + f"; Liberty {events[-1] * 1e3:.2f} fJ, simulated {simulated[-1] * 1e3:.2f} fJ")

    per_cycle, liberty_cycle, old_cycle = (sum(v) / len(v) for v in (simulated, events, old))
    print(f"check: three toggling cycles draw {per_cycle * 1e3:.2f} fJ each against {liberty_cycle * 1e3:.2f} fJ "
          f"from the Liberty events ({(liberty_cycle / per_cycle - 1) * 100:+.1f}%), within 5%")
    print(f"  the old count, CLK from the larger hold state with no master write, gives {old_cycle * 1e3:.2f} fJ "
          f"({(old_cycle / per_cycle - 1) * 100:+.1f}%)")
    assert liberty_cycle == pytest.approx(per_cycle, rel=0.05)


def test_deck_that_ngspice_refuses_fails_and_leaves_no_process(monkeypatch):
    monkeypatch.setattr(simulator, "extracted", lambda cell, folder=None: CASES / "extracted_register_unknown_model.spice")
    corner = char.corners()[0]
    job = sequential.Job(corner, CELL, "test_refused_deck", "leakage")
    started = []
    real = sequential.subprocess.Popen

    def spy(*args, **kwargs):
        started.append(real(*args, **kwargs))
        return started[-1]

    monkeypatch.setattr(sequential.subprocess, "Popen", spy)
    print("\ncheck: a netlist with a model the kit lacks stops the session with ngspice's error")
    with pytest.raises(char.CharError) as caught:
        char.run_job(job)
    print(f"  {caught.value}")
    assert "ngspice reports an error" in str(caught.value)
    print("check: the ngspice process is gone")
    assert len(started) == 1 and started[0].poll() is not None
