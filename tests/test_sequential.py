# Register characterisation: bisection, judge, scan file, waves, energy stop and Liberty view

import math
import subprocess
from pathlib import Path

import pytest

from optra.char import char, liberty, register_bench, sequential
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


def test_resolution_is_one_ps():
    log = []
    sequential.bisect_margin(step_judge(0.0301, log), 0.0, 0.1, "fake")
    last_pass = min(m for m in log if m >= 0.0301)
    last_fail = max(m for m in log if m < 0.0301)
    print(f"check: the last passing and failing margins lie {(last_pass - last_fail) * 1e3:.4f} ps apart, "
          f"no more than 1 ps and more than 0.5 ps")
    assert 0.0005 < last_pass - last_fail <= 0.001 + 1e-12


@pytest.mark.parametrize("root, words", [(-1.0, "-300.0 ps (passes"), (1.0, "300.0 ps (fails")],
                         ids=["both_pass", "both_fail"])
def test_bracket_that_misses_the_root_fails_naming_its_ends(root, words):
    what = f"{CELL} setup_rising rise at typ_1p20V_25C with D transition 0.01 ns and CLK transition 1 ns"
    print(f"check: a bracket from -300 to 300 ps with the root at {root * 1e3:g} ps stops, naming cell, "
          f"constraint and both ends")
    with pytest.raises(char.CharError) as caught:
        sequential.bisect_margin(step_judge(root), -0.3, 0.3, what)
    text = str(caught.value)
    print(f"  {text}")
    assert text.startswith(what) and words in text and "-300.0 ps" in text and " 300.0 ps" in text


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

def scan_text(points, cell=CELL, digest=DIGEST):
    lines = [f'cell = "{cell}"', f'digest = "{digest}"']
    for corner, constraint, edge, data, clock, value in points:
        lines += ["", "[[point]]", f'corner = "{corner}"', f'constraint = "{constraint}"', f'edge = "{edge}"']
        if data is not None:
            lines.append(f"data_transition = {data}")
        lines += [f"clock_transition = {clock}", f"value = {value}"]
    return "\n".join(lines) + "\n"


def full_scan(worst=(1.0, 0.01), worst_clock=1.0):
    points = []
    for corner in CORNERS:
        for constraint, edge in sequential.CONSTRAINTS:
            for data in sequential.EXTREMES:
                for clock in sequential.EXTREMES:
                    value = 0.1 if (data, clock) == worst else 0.05 - 0.01 * data
                    points.append((corner, constraint, edge, data, clock, value))
        for kind in sequential.WIDTHS:
            for clock in sequential.EXTREMES:
                points.append((corner, sequential.PULSE_WIDTH, kind, None, clock, 0.3 if clock == worst_clock else 0.2))
    return points


def test_scan_picks_the_worst_pair_in_either_order(tmp_path):
    path = tmp_path / "scan.toml"
    for order in ("forward", "reversed"):
        points = full_scan()
        path.write_text(scan_text(points if order == "forward" else points[::-1]))
        picks = sequential.read_scan(path, CELL, DIGEST, CORNERS)
        print(f"check: points in {order} order pick D 1.0 ns with CLK 0.01 ns and the 1.0 ns CLK width")
        assert all(picks[(c, k, e)] == (1.0, 0.01) for c in CORNERS for k, e in sequential.CONSTRAINTS)
        assert all(picks[(c, sequential.PULSE_WIDTH, w)] == (None, 1.0) for c in CORNERS for w in sequential.WIDTHS)
    print("check: another worst pair is picked just as well")
    path.write_text(scan_text(full_scan((0.01, 1.0), 0.01)))
    picks = sequential.read_scan(path, CELL, DIGEST, CORNERS)
    assert picks[(CORNERS[1], "hold_rising", "fall")] == (0.01, 1.0)
    assert picks[(CORNERS[0], sequential.PULSE_WIDTH, "low")] == (None, 0.01)


def test_scan_written_and_read_back(tmp_path):
    corner = char.Corner(CORNERS[0], "tt", 1.2, 25)
    jobs = sequential.scan_jobs(CELL, [corner])
    for k, job in enumerate(jobs):
        job.results = {"value": 0.001 * k}
    path = tmp_path / f"{CELL}.toml"
    sequential.write_scan(path, CELL, DIGEST, jobs)
    picks = sequential.read_scan(path, CELL, DIGEST, [corner.name])
    print(f"check: {len(jobs)} scanned bisections written and read back; the last pair of each group is the worst")
    assert len(jobs) == 20 and path.read_text().startswith("# Generated by python -m optra scan")
    assert picks[(corner.name, "setup_rising", "rise")] == (1.0, 1.0)
    assert picks[(corner.name, sequential.PULSE_WIDTH, "low")] == (None, 1.0)


def test_stale_scan_fails(tmp_path):
    path = tmp_path / "scan.toml"
    path.write_text(scan_text(full_scan()))
    print("check: a scan of another layout digest stops, naming both digests and the scan command")
    with pytest.raises(char.CharError) as caught:
        sequential.read_scan(path, CELL, "f" * 64, CORNERS)
    print(f"  {caught.value}")
    assert DIGEST in str(caught.value) and "f" * 64 in str(caught.value)
    assert f"python -m optra scan {CELL}" in str(caught.value)


@pytest.mark.parametrize("case, words", [
    ("scan_garbled.toml", "not a TOML file"),
    ("scan_missing_pair.toml", "no value of typ_1p20V_25C hold_rising fall"),
    ("scan_odd_transition.toml", "transition 0.5 is not one of"),
    ("scan_text_value.toml", "is not a number"),
    ("scan_other_cell.toml", "scan of cell 'op_maj3_1'"),
    ("scan_extra_key.toml", "has keys"),
])
def test_garbled_scan_fails(case, words):
    print(f"check: {case} stops with '{words}'")
    with pytest.raises(char.CharError) as caught:
        sequential.read_scan(CASES / case, CELL, DIGEST, ["typ_1p20V_25C"])
    print(f"  {caught.value}")
    assert words in str(caught.value)


def test_missing_scan_names_the_command(tmp_path):
    print("check: a register without a scan file stops, naming the command that writes it")
    with pytest.raises(char.CharError, match=f"run python -m optra scan {CELL}"):
        sequential.read_scan(tmp_path / "none.toml", CELL, DIGEST, CORNERS)


def test_stale_scan_stops_make_char(tmp_path, monkeypatch):
    digests = tmp_path / "digests.txt"
    digests.write_text(f"# digests\n{CELL} {'e' * 64}\n")
    (tmp_path / f"{CELL}.toml").write_text(scan_text(full_scan()))
    monkeypatch.setattr(sequential, "LAYOUT_DIGESTS", digests)
    monkeypatch.setattr(sequential, "SCANS", tmp_path)
    print("check: char.jobs_for, which make char runs first, refuses a register whose scan is stale")
    with pytest.raises(char.CharError, match="digest"):
        char.jobs_for([CELL], char.corners())
    print("check: with the digest of the layout it plans two tables, six bisections and leakage at each corner")
    digests.write_text(f"{CELL} {DIGEST}\n")
    jobs = char.jobs_for([CELL], char.corners())
    assert [job.kind for job in jobs] == (["edges"] * 2 + ["constraint"] * 4 + ["width"] * 2 + ["leakage"]) * 2
    hold = next(job for job in jobs if job.name.startswith("hold_fall"))
    assert (hold.data_transition, hold.clock_transition) == (1.0, 0.01)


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
    picks = {(corner.name, constraint, edge): (1.0, 1.0 if edge == "fall" else 0.01)
             for constraint, edge in sequential.CONSTRAINTS}
    picks |= {(corner.name, sequential.PULSE_WIDTH, kind): (None, 0.01) for kind in sequential.WIDTHS}
    found = sequential.jobs(corner, CELL, picks)
    values = {"setup_rising": 0.05, "hold_rising": -0.02, sequential.PULSE_WIDTH: 0.25}
    for job in found:
        if job.kind == "edges":
            letter = job.edge[0]
            job.results = {}
            for i in range(7):
                for j in range(7):
                    job.results[f"p{i}{j}{letter}"] = {"delay": 0.2 + 0.01 * i + 0.1 * j, "transition": 0.05,
                                                       "energy": 0.050 + 0.001 * i}
                job.results[f"c{i}r"] = {"energy": 0.022 if letter == "r" else 0.020,
                                         "clock_charge": 0.012 if letter == "r" else 0.010, "data_charge": 0.0}
                job.results[f"c{i}f"] = {"energy": 0.030, "clock_charge": -0.011, "data_charge": 0.0}
                for clock in (0, 1):
                    sign = 1 if letter == "r" else -1
                    job.results[f"d{i}{letter}{clock}"] = {"energy": 0.01 + 0.005 * clock, "clock_charge": 0.0,
                                                           "data_charge": sign * (0.02 if clock == 0 else 0.008)}
        elif job.kind == "leakage":
            job.results = {run.name: {"leakage": 600.0 + k} for k, run in enumerate(job.runs)}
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
    assert clock_to_q.fall_power.values[3][2] == pytest.approx(0.053 - 0.020)
    assert clock_to_q.timing_type == "rising_edge" and clock_to_q.sense == "non_unate"
    assert clock_to_q.cell_rise.values[1][4] == pytest.approx(0.61)
    print("check: capacitance is charge over swing at 0.06 ns, the larger over the other input")
    assert pins["CLK"].rise_capacitance == pytest.approx(0.012 / 1.2)
    assert pins["D"].rise_capacitance == pytest.approx(0.02 / 1.2)
    assert pins["D"].fall_capacitance == pytest.approx(0.02 / 1.2)
    print("check: one-point constraints indexed by the pair they were bisected at, widths on CLK")
    setup = next(t for t in pins["D"].timing if t.timing_type == "setup_rising")
    rise = setup.rise_constraint
    assert (rise.index_1, rise.index_2, rise.values) == ([1.0], [0.01], [[0.05]])
    assert setup.fall_constraint.index_2 == [1.0] and setup.fall_constraint.values == [[pytest.approx(0.06)]]
    width = pins["CLK"].timing[0]
    assert width.timing_type == "min_pulse_width" and width.rise_constraint.values == [0.25]
    assert width.fall_constraint.values == [pytest.approx(0.26)] and pins["CLK"].clock
    print("check: CLK's group without a condition takes the larger of D = 0 and D = 1, and leakage has 8 states")
    assert [p.when for p in pins["CLK"].internal_power] == ["D*Q", "!D*!Q", None]
    assert pins["CLK"].internal_power[2].rise_power.values[0] == pytest.approx(0.022)
    assert [when for when, _ in cell.leakage][:2] == ["!CLK*!D*!Q", "!CLK*!D*Q"] and len(cell.leakage) == 8
    text = liberty.write(liberty.Library("optra_test", 1, 1.2, 25, [cell], "test", "made up"))
    assert "ff (IQ,IQN)" in text and "timing_type : setup_rising;" in text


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
    assert path.read_text().splitlines()[1] == f"typ_1p20V_25C,{CELL},setup_rise_d0.01_clk0.01,{devices},13,3.500,9.250"


# Second derivations in ngspice, at the typical corner's fastest pair of transitions

SWEEP_STEP_NS = 0.002
SWEEP_AFTER_NS = 0.8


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


def sweep(corner, name, runs, tmp_path):
    """A batch deck of its own: each run is (label, CLK breakpoints, D breakpoints, stored value), in ns and levels;
    returns label -> (times, clk, d, q, states, supply)."""
    cell = read_cell(ROOT / "cells" / f"{CELL}.cdl")
    latch = register_bench.latch_nets(cell)
    states = register_bench.state_nets(cell)
    netlist = char.extracted(CELL)
    ports = char.subckt_ports(netlist, CELL)
    width = max(len(clock) for _, clock, _, _ in runs)
    params = {f"ct{k}": 0 for k in range(width)} | {f"cv{k}": 0 for k in range(width)}
    params |= {f"dt{k}": 0 for k in range(width)} | {f"dv{k}": 0 for k in range(width)}
    params |= {f"l{k}": 0 for k in range(len(latch))}
    params |= {"tstop": 1e-9}

    def source(prefix):
        return "PWL(" + " ".join(f"{{{prefix}t{k}}} {{{prefix}v{k}}}" for k in range(width)) + ")"

    lines = [f"{CELL} {name}", char.models(corner), f".include {netlist}",
             ".param " + " ".join(f"{key}={value}" for key, value in params.items()), f".temp {corner.temp:g}",
             char.option_line(char.OPTIONS), f"VDD n_vdd 0 {corner.vdd}", "VSS n_vss 0 0", f"VCLK n_clk 0 {source('c')}",
             f"VD n_d 0 {source('d')}", f"CQ n_q 0 {sequential.CONSTRAINT_LOAD}p",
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
    (tmp_path / ".spiceinit").write_text(char.spiceinit())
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


def captured(wave, value, vdd, reference=None):
    """Sweep judge: every state at the end within 10% of value and CLK to Q within 10% of the reference."""
    times, clock, _, q, states, _ = wave
    if any(abs(s[-1] - value * vdd) > 0.1 * vdd for s in states):
        return False, None
    clock50 = first_crossing(times, clock, vdd / 2, True, 0.0)
    q50 = first_crossing(times, q, vdd / 2, value == 1, clock50)
    if q50 is None:
        return False, None
    delay = q50 - clock50
    return (reference is None or delay <= 1.1 * reference), delay


def boundary(found, margins, value, vdd, reference):
    """Smallest swept margin from which every larger margin passes; the sweep must hold a pass and a fail."""
    verdicts = [captured(found[f"m{k}"], value, vdd, reference)[0] for k in range(len(margins))]
    print("  " + " ".join(f"{m * 1e3:+.0f}{'+' if v else '-'}" for m, v in zip(margins, verdicts)))
    assert verdicts[-1] and not verdicts[0], "the sweep window holds no boundary"
    first = max(k for k, v in enumerate(verdicts) if not v) + 1
    return margins[first]


@pytest.mark.parametrize("constraint, edge", [("setup_rising", "rise"), ("hold_rising", "fall")])
def test_constraint_against_a_sweep_of_d_offsets(constraint, edge, tmp_path):
    corner = char.corners()[0]
    job = sequential.constraint_job(corner, CELL, constraint, edge, 0.01, 0.01, "test_")
    found = char.run_job(job)
    value = found["value"]
    print(f"\ncheck: bisected {constraint} {edge} {value * 1e3:.2f} ps in {found['_run']['transients']} transients")

    # Sweep D's 50% point against CLK's in a deck of its own
    new = 1 if edge == "rise" else 0
    expected = new if constraint == "setup_rising" else 1 - new
    clock_start, ramp = 0.5, char.ramp(0.01)
    clock = [(0.0, 0), (clock_start, 0), (clock_start + ramp, 1)]
    margins = sweep_margins(value, 5)
    runs = [("reference", clock, [(0.0, expected)], 1 - expected)]
    for k, margin in enumerate(margins):
        offset = -margin if constraint == "setup_rising" else margin
        start = clock_start + offset
        runs.append((f"m{k}", clock, [(0.0, 1 - new), (start, 1 - new), (start + ramp, new)], 1 - expected))
    waves = sweep(corner, job.name, runs, tmp_path)
    reference = captured(waves["reference"], expected, corner.vdd)[1]
    swept = boundary(waves, margins, expected, corner.vdd, reference)
    print(f"check: the sweep in {SWEEP_STEP_NS * 1e3:g} ps steps passes from {swept * 1e3:.2f} ps, "
          f"within {SWEEP_STEP_NS * 1e3 + 1:g} ps of the bisection")
    assert abs(swept - value) <= SWEEP_STEP_NS + sequential.RESOLUTION_NS + 1e-9


def test_pulse_width_against_a_sweep_of_widths(tmp_path):
    corner = char.corners()[0]
    job = sequential.constraint_job(corner, CELL, sequential.PULSE_WIDTH, "high", None, 0.01, "test_")
    found = char.run_job(job)
    value = found["value"]
    print(f"\ncheck: bisected high width of CLK {value * 1e3:.2f} ps in {found['_run']['transients']} transients")
    margins = sweep_margins(value, 3)
    count = len(margins)
    ramp = char.ramp(0.01)
    verdicts = {}
    for stored in (0, 1):
        runs = [("reference", [(0.0, 0), (0.1, 0), (0.1 + ramp, 1)], [(0.0, 1 - stored)], stored)]
        for k, width in enumerate(margins):
            runs.append((f"m{k}", [(0.0, 0), (0.1, 0), (0.1 + ramp, 1), (0.1 + width, 1), (0.1 + width + ramp, 0)],
                         [(0.0, 1 - stored)], stored))
        waves = sweep(corner, f"{job.name}_{stored}", runs, tmp_path)
        reference = captured(waves["reference"], 1 - stored, corner.vdd)[1]
        print(f"  capturing {1 - stored}:")
        verdicts[stored] = [captured(waves[f"m{k}"], 1 - stored, corner.vdd, reference)[0] for k in range(count)]
        print("  " + " ".join(f"{m * 1e3:.0f}{'+' if v else '-'}" for m, v in zip(margins, verdicts[stored])))
    both = [a and b for a, b in zip(verdicts[0], verdicts[1])]
    assert both[-1] and not both[0], "the sweep window holds no boundary"
    swept = margins[max(k for k, v in enumerate(both) if not v) + 1]
    print(f"check: the sweep passes both values from {swept * 1e3:.2f} ps, within {SWEEP_STEP_NS * 1e3 + 1:g} ps of "
          f"the bisection")
    assert abs(swept - value) <= SWEEP_STEP_NS + sequential.RESOLUTION_NS + 1e-9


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


def test_deck_that_ngspice_refuses_fails_and_leaves_no_process(monkeypatch):
    monkeypatch.setattr(char, "extracted", lambda cell, folder=None: CASES / "extracted_register_unknown_model.spice")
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
