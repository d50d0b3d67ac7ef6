"""Filter bench figures, bisection, waveform files and the inner-node fault"""

import os
import pickle
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import common, tfilt  # noqa: E402
from optra.char import measure, simulator  # noqa: E402

CASES = ROOT / "tests" / "cases"
CELL = "op_tfilt_1"
VDD = 1.2
HIGH, LOW = tfilt.POLARITIES


def limits():
    """min and max of each filter figure, from the [[spec]] rows of the configuration and its included limits."""
    rows = []
    for name in ("optra.toml", "optra.limits.toml"):
        with open(ROOT / "signoff" / name, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    return {row["figure"].partition(".")[2]: (row.get("min"), row.get("max")) for row in rows
            if row["figure"].startswith("tfilt.")}


def meets(name, value):
    low, high = limits()[name]
    return (low is None or value >= low) and (high is None or value <= high)


def step_judge(boundary, log=None):
    """A judge that passes every width at or above boundary (ns)."""
    def judge(width):
        if log is not None:
            log.append(width)
        return width >= boundary, f"boundary {boundary:g} ns"
    return judge


def result(polarity, width=0.8, short=0.01, long=1.0):
    return tfilt.Result(polarity, 0.8, width, short, long, 12)


def peak_record(base, share, stop=5.0, step=0.01):
    """A record in steps of step (ns) whose X leaves its rail by share of the supply between 2 and 2.5 ns."""
    times = [k * step for k in range(int(round(stop / step)) + 1)]
    rail = base * VDD
    away = -1 if base else 1
    x = [rail + away * share * VDD if 2.0 <= t <= 2.5 else rail for t in times]
    return tfilt.Record([t * 1e-9 for t in times], [rail] * len(times), x)


# Figures just past their limits

@pytest.mark.parametrize("boundary", [0.499, 0.501])
def test_width_just_past_its_limit(boundary):
    width, runs = tfilt.bisect_width(step_judge(boundary), 0.3, 0.9, "fake")
    found, where = tfilt.figures([result(HIGH, width), result(LOW, width + 0.1)])["width_ns"]
    print(f"checking that a boundary at {boundary:g} ns gives width_ns {found:g} ({where}) after {runs} runs")
    assert found == pytest.approx(boundary, abs=1e-9)
    assert HIGH.describe() in where
    assert meets("width_ns", found) == (boundary > 0.5)


@pytest.mark.parametrize("share", [0.099, 0.101])
@pytest.mark.parametrize("polarity", tfilt.POLARITIES, ids=lambda p: p.name)
def test_short_peak_just_past_its_limit(share, polarity):
    peak = tfilt.excursion(peak_record(polarity.base, share), polarity.base, VDD)
    other = next(p for p in tfilt.POLARITIES if p is not polarity)
    found, where = tfilt.figures([result(polarity, short=peak), result(other, short=0.02)])["short_peak_frac"]
    print(f"checking that X leaving its rail by {share:g} of the supply for {polarity.describe()} gives "
          f"short_peak_frac {found:.4f} ({where})")
    assert found == pytest.approx(share, abs=1e-9)
    assert polarity.describe() in where
    assert meets("short_peak_frac", found) == (share < 0.1)


@pytest.mark.parametrize("share", [0.899, 0.901])
@pytest.mark.parametrize("polarity", tfilt.POLARITIES, ids=lambda p: p.name)
def test_long_peak_just_past_its_limit(share, polarity):
    peak = tfilt.excursion(peak_record(polarity.base, share), polarity.base, VDD)
    other = next(p for p in tfilt.POLARITIES if p is not polarity)
    found, where = tfilt.figures([result(polarity, long=peak), result(other, long=0.99)])["long_peak_frac"]
    print(f"checking that X leaving its rail by {share:g} of the supply for {polarity.describe()} gives "
          f"long_peak_frac {found:.4f} ({where})")
    assert found == pytest.approx(share, abs=1e-9)
    assert polarity.describe() in where
    assert meets("long_peak_frac", found) == (share > 0.9)


@pytest.mark.parametrize("order", ["high first", "low first"])
def test_figures_pick_in_both_orders(order):
    results = [result(HIGH, width=0.82, short=0.006, long=1.008), result(LOW, width=0.80, short=0.004, long=1.003)]
    if order == "low first":
        results.reverse()
    found = tfilt.figures(results)
    print(f"checking with {order} that the narrower width, the larger short excursion and the smaller long "
          f"excursion are reported: {found}")
    assert found["width_ns"][0] == 0.80 and LOW.describe() in found["width_ns"][1]
    assert found["short_peak_frac"][0] == 0.006 and HIGH.describe() in found["short_peak_frac"][1]
    assert found["long_peak_frac"][0] == 1.003 and LOW.describe() in found["long_peak_frac"][1]


# Bisection

@pytest.mark.parametrize("boundary", [0.0123, 0.4123, 0.8, 1.3337])
def test_bisection_finds_a_known_boundary_to_one_ps(boundary):
    log = []
    found, runs = tfilt.bisect_width(step_judge(boundary, log), 0.4, 1.2, "fake")
    print(f"checking that a boundary at {boundary * 1e3:.1f} ps is found at {found * 1e3:.1f} ps in {runs} runs")
    assert boundary <= found < boundary + tfilt.RESOLUTION_NS
    assert runs == len(log) == len(set(log))


@pytest.mark.parametrize("boundary, ends", [(0.0, "passes"), (5.0, "fails")])
def test_bracket_that_misses_the_boundary_stops(boundary, ends):
    log = []
    with pytest.raises(tfilt.TfiltError, match="do not give one fail and one pass") as error:
        tfilt.bisect_width(step_judge(boundary, log), 0.4, 1.2, "fake")
    print(f"checking that a boundary at {boundary:g} ns, outside every widened bracket, stops the bisection: "
          f"{error.value}")
    assert f"({ends}:" in str(error.value)
    assert "ps (" in str(error.value)
    assert len(log) <= 2 + tfilt.WIDENINGS


def test_bracket_with_both_ends_on_the_wrong_side_stops_at_once():
    def judge(width):
        return width < 0.8, "passes only below 0.8 ns"
    print("checking that a pass end that fails and a fail end that passes stop the bisection without widening")
    with pytest.raises(tfilt.TfiltError, match=r"400\.0 ps \(passes.*1200\.0 ps \(fails.*after 0 widenings"):
        tfilt.bisect_width(judge, 0.4, 1.2, "fake")


def test_bracket_widens_to_a_boundary_past_its_pass_end():
    found, runs = tfilt.bisect_width(step_judge(2.5), 0.4, 1.2, "fake")
    print(f"checking that a boundary at 2.5 ns, past the pass end of 1.2 ns, is found after widening: "
          f"{found:g} ns in {runs} runs")
    assert found == pytest.approx(2.5, abs=1e-9)


# Waveform files

def test_missing_waveform_file_fails(tmp_path):
    print("checking that a missing waveform file stops the bench")
    with pytest.raises(tfilt.TfiltError, match="not found"):
        tfilt.read_record(tmp_path / tfilt.FILE)


@pytest.mark.parametrize("name, message", [("tfilt_garbled.dat", "not a number"),
                                           ("tfilt_one_vector.dat", "expected 4")])
def test_garbled_waveform_file_fails(name, message):
    print(f"checking that {name} stops the bench")
    with pytest.raises(tfilt.TfiltError, match=message):
        tfilt.read_record(CASES / name)


def test_short_waveform_file_fails():
    path = CASES / "tfilt_short.dat"
    record = tfilt.read_record(path)
    print(f"checking that {path.name}, which ends at 2 ns, stops a run that lasts 5 ns")
    with pytest.raises(tfilt.TfiltError, match="before the run's end"):
        tfilt.check_record(record, 0, VDD, 5.0)


def test_x_off_its_rail_at_the_start_fails():
    record = peak_record(1, 0.0)
    print("checking that X at VDD before a high pulse on A low stops the bench")
    with pytest.raises(tfilt.TfiltError, match="X starts at 1.2 V"):
        tfilt.check_record(record, 0, VDD, 5.0)


# Stimulus and command line

@pytest.mark.parametrize("width", [0.05, 0.8])
@pytest.mark.parametrize("polarity", tfilt.POLARITIES, ids=lambda p: p.name)
def test_pulse_edges_lie_width_apart(width, polarity):
    wave = tfilt.pulse_wave(polarity.base, width, VDD)
    times = [t * 1e-9 for t, _ in wave] + [10e-9]
    values = [v for _, v in wave] + [wave[-1][1]]
    rising = not polarity.base
    half = VDD / 2
    full = simulator.ramp(tfilt.TRANSITION_NS)
    print(f"checking the {polarity.name} pulse of {width:g} ns: {wave}")
    if width > full:
        first = measure.crossing(times, values, half, rising)
        second = measure.crossing(times, values, half, not rising, first)
        assert (second - first) * 1e9 == pytest.approx(width, abs=1e-9)
    else:
        reached = max(abs(v - polarity.base * VDD) for v in values)
        assert reached == pytest.approx(VDD * width / full)
    assert wave[0] == (0.0, polarity.base * VDD) and wave[-1][1] == polarity.base * VDD


def test_main_exits_non_zero_without_a_netlist(tmp_path, capsys):
    environ = {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
               "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "typ", "SIGNOFF_VDD": "1.2"}
    code = tfilt.main([CELL], environ)
    error = capsys.readouterr().err
    print(f"checking that a missing netlist gives a non-zero exit: {error.strip()}")
    assert code != 0
    assert "cells.spice" in error


def test_main_exits_non_zero_outside_signoff(capsys):
    code = tfilt.main([CELL], {})
    error = capsys.readouterr().err
    print(f"checking that a run without signoff's settings gives a non-zero exit: {error.strip()}")
    assert code != 0
    assert "SIGNOFF_" in error


# Second derivation of the width

SWEEP_STEP_NS = 0.01
SWEEP_STEPS = 5
SWEEP_PERIOD_NS = 6.0


def sweep_deck(header, netlist, ports, widths, vdd):
    """Deck of its own: every high pulse of widths on A low, then every low pulse on A high, one period each,
    at reltol 1e-4 with a 1 ps step."""
    full = simulator.ramp(tfilt.TRANSITION_NS)
    points, windows = [(0.0, 0.0)], []
    t = 1.0
    for base in (0, 1):
        low, high = base * vdd, (1 - base) * vdd
        if base:
            points += [(t, 0.0), (t + full, vdd)]
            t += SWEEP_PERIOD_NS
        for width in widths[base]:
            points += [(t, low), (t + full, high), (t + width, high), (t + width + full, low)]
            windows.append((base, width, t, t + SWEEP_PERIOD_NS))
            t += SWEEP_PERIOD_NS
    text = "\n".join([
        f"{CELL} pulse width sweep",
        f".include {header}",
        f".include {netlist}",
        ".options reltol=1e-4 vntol=1e-6 abstol=1e-12 noopiter",
        f"VDD n_vdd 0 {vdd:g}",
        "VSS n_vss 0 0",
        "VA n_a 0 PWL(" + " ".join(f"{t:.9g}n {v:.6g}" for t, v in points) + ")",
        f"CX n_x 0 {tfilt.LOAD_PF:g}p",
        "X1 " + " ".join(f"n_{p.lower()}" for p in ports) + f" {CELL}",
        ".control",
        f"tran 1p {t:.9g}n 0 1p",
        "wrdata sweep.dat v(n_x)",
        ".endc",
        ".end",
        "",
    ])
    return text, windows


def test_width_against_a_sweep_of_widths(tmp_path, built_layout):
    built_layout(CELL)
    corner = next(c for c in simulator.corners() if c.name.startswith("typ"))

    # Extract the drawn cell and write the corner's header
    result = subprocess.run(["signoff", "extract", "signoff/optra.toml", CELL, "--to", str(tmp_path),
                             "--out", str(tmp_path / "signoff")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    netlist = tmp_path / f"{CELL}.spice"
    header = tmp_path / "header.spice"
    header.write_text(f"* {corner.name}\n{simulator.models(corner)}\n.temp {corner.temp:g}\n")
    ports = simulator.subckt_ports(netlist, CELL)

    # Bisect each polarity with the bench
    bench = tmp_path / "bench"
    bench.mkdir()
    setup = tfilt.Setup(CELL, corner.name, corner.vdd, header, netlist, ports, bench)
    print(f"checking the bench's widths at {corner.name} against a sweep of widths in steps of "
          f"{SWEEP_STEP_NS * 1e3:g} ps in a deck of the test's own")
    bisected = {p.base: tfilt.measure_polarity(setup, p).width for p in tfilt.POLARITIES}

    # Sweep around each width in one transient
    widths = {base: [round(w + k * SWEEP_STEP_NS, 9) for k in range(-SWEEP_STEPS, SWEEP_STEPS + 1)]
              for base, w in bisected.items()}
    sweep = tmp_path / "sweep"
    sweep.mkdir()
    text, windows = sweep_deck(header, netlist, ports, widths, corner.vdd)
    (sweep / "sweep.sp").write_text(text)
    (sweep / ".spiceinit").write_text(common.spiceinit())
    run = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=sweep, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    measure.check_log(run.stdout + run.stderr)
    data = measure.read_wrdata(sweep / "sweep.dat", ["v(n_x)"])

    # Judge every pulse of the sweep as the bench does
    for base, width, start, end in windows:
        x = [v for t, v in zip(data["time"], data["v(n_x)"]) if start * 1e-9 <= t < end * 1e-9]
        share = max(abs(v - base * corner.vdd) for v in x) / corner.vdd
        offset = round((width - bisected[base]) * 1e3)
        passed = share > tfilt.PASS_SHARE
        print(f"  {tfilt.POLARITIES[base].name} pulse of {width:.3f} ns ({offset:+d} ps): X moves {share:.4f} "
              f"of the supply, {'passes' if passed else 'fails'}")
        if offset <= -SWEEP_STEP_NS * 1e3:
            assert not passed
        elif offset >= SWEEP_STEP_NS * 1e3:
            assert passed


# Inner-node fault

DRAW = """
import pickle, sys
from pathlib import Path
from optra.layout.cell import synthesise
from optra.netlist import read_cell
from optra.tech import Tech
drawn = synthesise(read_cell(Path("cells") / "op_tfilt_1.cdl"), Tech())
pickle.dump(drawn.shapes, open(sys.argv[1], "wb"))
"""


def test_inner_cut_patch_leaves_out_only_the_delayed_trunk(tmp_path, built_layout):
    patch = ROOT / "tests" / "faults" / "tfilt_inner_cut.patch"
    print(f"checking that {patch.name} leaves out the trunk of DELAYED in {CELL} and changes no other shape")
    clean = built_layout(CELL).shapes

    # Draw the cell with a patched copy of the generator
    for folder in ("optra", "tech"):
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    (tmp_path / "cells").mkdir()
    shutil.copy(ROOT / "cells" / f"{CELL}.cdl", tmp_path / "cells")
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    print("  " + (applied.stdout + applied.stderr).strip())
    assert applied.returncode == 0, "the patch no longer applies to optra/layout/route.py; make it again"
    drawn = subprocess.run([sys.executable, "-c", DRAW, "shapes.pickle"], cwd=tmp_path, capture_output=True,
                           text=True, env=dict(os.environ, PYTHONPATH=str(tmp_path)), timeout=600)
    assert drawn.returncode == 0, drawn.stdout + drawn.stderr
    with open(tmp_path / "shapes.pickle", "rb") as handle:
        patched = pickle.load(handle)

    # Compare shape by shape
    gone, added = set(clean) - set(patched), set(patched) - set(clean)
    print(f"  left out: {sorted(gone)}; added: {sorted(added)}")
    assert not added
    assert gone and all(r.net == "DELAYED" and r.owner is None for r in gone)
    columns = {r.owner for r in patched if r.net == "DELAYED"}
    print(f"  DELAYED keeps its shapes in columns {columns}, and no shape of it lies outside them")
    assert None not in columns and len(columns) == 2
