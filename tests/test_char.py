# Characteriser decks, picks and failures

from pathlib import Path

import pytest

from optra.char import char, datasheet, liberty, logic, measure, simulator, verilog
from optra.netlist import read_cell
from optra.tech import kit_root

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def corner():
    return char.corners()[0]


def first_arc(name):
    cell = read_cell(ROOT / "cells" / f"{name}.cdl")
    output = cell.outputs[0]
    return logic.arcs(cell.inputs, output, logic.truth_table(cell)[output])[0]


def table(values):
    return liberty.Table([0.01, 0.1], [0.001, 0.01], values)


def test_slower_side_state_in_either_order():
    low = table([[1.0, 4.0], [2.0, 3.0]])
    high = table([[2.0, 3.0], [1.0, 5.0]])
    print("check: the slower of two side states is kept point by point, whichever comes first")
    expected = [[2.0, 4.0], [2.0, 5.0]]
    assert char.slower([low, high]).values == expected
    assert char.slower([high, low]).values == expected


def test_ramp_is_transition_over_forty_percent():
    print("check: a 30% to 70% transition of 0.1 ns is a straight ramp of 0.25 ns full swing")
    assert char.ramp(0.1) == pytest.approx(0.25)


@pytest.mark.parametrize("name, rising_first", [("op_maj3_1", True), ("op_mino3_1", False)])
def test_table_deck_stops_on_the_output_edge(corner, name, rising_first):
    arc = first_arc(name)
    job = char.table_job(corner, name, arc, arc.side_states[0], transitions=[0.01], loads=[0.001])
    ports = read_cell(ROOT / "cells" / f"{name}.cdl").ports
    text = char.deck(job, ROOT / "build" / "extracted" / f"{name}.spice", ports)
    stops = [line for line in text.splitlines() if line.startswith("stop when")]
    print(f"check: {name} {arc.pin} rise then fall stops on the output {'rising then falling' if rising_first else 'falling then rising'}")
    high = f"> {(1 - char.SETTLE) * corner.vdd:.6g}"
    low = f"< {char.SETTLE * corner.vdd:.6g}"
    assert len(stops) == 2
    assert stops[0].endswith(high if rising_first else low)
    assert stops[1].endswith(low if rising_first else high)
    trans = [line for line in text.splitlines() if line.startswith("tran ")]
    print(f"check: every transient has a maximum step of {char.STEP_PS} ps")
    assert trans and all(line.endswith(f" {char.STEP_PS}p") for line in trans)


def test_missing_extracted_netlist_names_its_path(tmp_path):
    print("check: a missing extracted netlist stops with its path")
    with pytest.raises(char.CharError, match=str(tmp_path / "op_maj3_1.spice")):
        char.extracted("op_maj3_1", tmp_path)


def test_ngspice_error_fails_the_job(corner, monkeypatch, tmp_path):
    broken = tmp_path / "op_maj3_1.spice"
    broken.write_text((CASES / "extracted_unknown_model.spice").read_text())
    monkeypatch.setattr(char, "extracted", lambda cell, folder=None: broken)
    arc = first_arc("op_maj3_1")
    job = char.table_job(corner, "op_maj3_1", arc, arc.side_states[0], transitions=[0.01], loads=[0.001],
                         suffix="_broken")
    print("check: a netlist with an unknown model makes ngspice fail, and so the job")
    with pytest.raises((char.CharError, measure.MeasureError)) as caught:
        char.run_job(job)
    print(f"  {caught.value}")


def test_garbled_leakage_echo_fails(corner, tmp_path):
    job = char.pin_job(corner, "op_maj3_1")
    log = "\n".join(f"{run.name}_vdd = 1.5e-10" for run in job.runs if run.op) + "\nleak_000_va = failed\n"
    print("check: a leakage current that ngspice prints as 'failed' stops the measurement")
    with pytest.raises(measure.MeasureError):
        char.measure_pins(job, tmp_path, log)


def test_kit_composite_matches_hand_calculation():
    lib = kit_root() / datasheet.KIT_LIB.format(corner="typ_1p20V_25C")
    rise = liberty.kit_table(lib, "sg13g2_a22oi_1", "Y", "B1", "cell_rise")
    fall = liberty.kit_table(lib, "sg13g2_a22oi_1", "Y", "B1", "cell_fall")
    transition = rise.index_1[1] / 1.5
    load = rise.index_2[2]
    print("check: a one-stage kit path at a grid point gives the kit's own table value for each output edge")
    found = datasheet.composite("op_mino3_1", "typ_1p20V_25C", "C", transition, load, 1.2)
    assert found[True][0] == pytest.approx(rise.values[1][2])
    assert found[False][0] == pytest.approx(fall.values[1][2])

    print("check: a two-stage path adds the first stage's delay at the second stage's pin load to the second's")
    first = liberty.kit_table(lib, "sg13g2_or2_1", "X", "A", "cell_rise")
    slew = liberty.kit_table(lib, "sg13g2_or2_1", "X", "A", "rise_transition")
    second = liberty.kit_table(lib, "sg13g2_a22oi_1", "Y", "B2", "cell_fall")
    pin = liberty.kit_pin_capacitance(lib, "sg13g2_a22oi_1", "B2")
    stage = liberty.lookup(first, 1.5 * transition, pin)
    by_hand = stage + liberty.lookup(second, liberty.lookup(slew, 1.5 * transition, pin), load)
    path = [("sg13g2_or2_1", "A", "X"), ("sg13g2_a22oi_1", "B2", "Y")]
    delay, _ = datasheet.path_figures("typ_1p20V_25C", path, transition, load, False, 1.2)
    assert delay == pytest.approx(by_hand)
    assert delay > stage


# Non-unate arcs of a multiplexer

POSITIVE = (("A0", 0), ("A1", 1))
NEGATIVE = (("A0", 1), ("A1", 0))


@pytest.fixture
def mux_root(tmp_path, monkeypatch):
    """A project root whose cells/ holds tests/cases/mux2.cdl."""
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "mux2.cdl").write_text((CASES / "mux2.cdl").read_text())
    monkeypatch.setattr(char, "ROOT", tmp_path)
    monkeypatch.setattr(simulator, "ROOT", tmp_path)
    return tmp_path


def select_arc():
    cell = read_cell(CASES / "mux2.cdl")
    return next(arc for arc in logic.arcs(cell.inputs, "X", logic.truth_table(cell)["X"]) if arc.pin == "S")


def test_mux_jobs_watch_the_output_edge_of_each_side_state(corner, mux_root):
    print("\ncheck: mux2 gets one table job for each arc and side state, then its pins job")
    jobs = char.jobs_for(["mux2"], [corner])
    names = [job.name for job in jobs]
    print(f"  {', '.join(names)}")
    assert names == ["A0_X_A10_S0", "A0_X_A11_S0", "A1_X_A00_S1", "A1_X_A01_S1", "S_X_A00_A11", "S_X_A01_A10",
                     "pins"]

    print("check: a rising S moves X up in !A0*A1 and down in A0*!A1, and a falling S the other way")
    select = {job.state: job for job in jobs if job.kind == "table" and job.arc.pin == "S"}
    assert set(select) == {POSITIVE, NEGATIVE}
    for state, rises_with_s in ((POSITIVE, True), (NEGATIVE, False)):
        job = select[state]
        assert job.arc.sense == "non_unate"
        assert len(job.runs) == 2 * len(char.TRANSITIONS) * len(char.LOADS)
        for run in job.runs:
            s_rising = run.levels["S"] == (0, 1)
            assert run.levels["A0"] == (state[0][1],) * 2 and run.levels["A1"] == (state[1][1],) * 2
            assert run.watch == ("X", s_rising == rises_with_s), f"{job.name} {run.name}"
        print(f"  {job.name}: p00r watches X {'rising' if job.runs[0].watch[1] else 'falling'}")

    print("check: the unate arcs from A0 and A1 watch X rising on a rising input in both side states")
    for job in jobs:
        if job.kind == "table" and job.arc.pin != "S":
            assert all(run.watch[1] == (run.levels[job.arc.pin] == (0, 1)) for run in job.runs)


@pytest.mark.parametrize("name", ["op_maj3_1", "op_mino3_1"])
def test_voter_jobs_watch_the_unate_edge(corner, name):
    positive = name == "op_maj3_1"
    print(f"\ncheck: every table run of {name} watches the output {'with' if positive else 'against'} the input edge")
    jobs = [job for job in char.jobs_for([name], [corner]) if job.kind == "table"]
    assert len(jobs) == 6
    for job in jobs:
        assert job.arc.sense == ("positive_unate" if positive else "negative_unate")
        for run in job.runs:
            assert run.watch[1] == ((run.levels[job.arc.pin] == (0, 1)) == positive), f"{job.name} {run.name}"


@pytest.mark.parametrize("state", [(("A0", 1), ("A1", 1)), (("A0", 0), ("A1", 0))], ids=["both_high", "both_low"])
def test_table_job_refuses_a_state_that_holds_the_output(corner, state):
    arc = select_arc()
    print(f"\ncheck: a table of S to X in {state}, where X cannot move, is refused with the cell and the arc")
    with pytest.raises(char.CharError) as caught:
        char.table_job(corner, "mux2", arc, state)
    print(f"  table_job raised: {caught.value}")
    assert str(caught.value).startswith("mux2: arc S to X: ")
    assert "is not a side state that sensitises S to X" in str(caught.value)


def test_jobs_in_one_folder_are_refused(corner):
    arc = select_arc()
    jobs = [char.table_job(corner, "mux2", arc, POSITIVE), char.table_job(corner, "mux2", arc, NEGATIVE),
            char.table_job(corner, "mux2", arc, POSITIVE)]
    print("\ncheck: two jobs of one cell and corner with one folder stop before any simulation")
    with pytest.raises(char.CharError) as caught:
        char.check_jobs(jobs)
    print(f"  check_jobs raised: {caught.value}")
    assert str(caught.value).startswith("mux2: arc S to X in side state A0=0 A1=1 and arc S to X")
    assert char.check_jobs(jobs[:2]) == jobs[:2]


# Case, words the message must hold
STOPPED = [
    ("wrdata_settled_first_sample", "stopped at 0 ps after 1 sample, before the input edge at 20 ps"),
    ("wrdata_settled_before_edge", "stopped at 20 ps after 3 samples, before the input edge at 20 ps"),
    ("wrdata_stopped_after_edge", "no falling crossing of 0.6"),
]


@pytest.mark.parametrize("case, words", STOPPED, ids=[case[0] for case in STOPPED])
def test_run_stopped_before_its_output_edge_names_the_run(corner, tmp_path, case, words):
    job = char.table_job(corner, "mux2", select_arc(), NEGATIVE, transitions=[0.01], loads=[0.001])
    (tmp_path / "p00r.dat").write_text((CASES / f"{case}.dat").read_text())
    print(f"\ncheck: {case}.dat as run p00r of {job.name} stops with CharError naming the folder and run")
    with pytest.raises(char.CharError) as caught:
        char.measure_table(job, tmp_path)
    message = str(caught.value)
    print(f"  measure_table raised: {message}")
    assert message.startswith(f"{tmp_path}/p00r.dat: run p00r of mux2 S_X_A01_A10")
    assert words in message


def made_up_results(job, bias):
    """Results of every run of a table job, with values that differ by grid point, edge and state."""
    results = {}
    for i, _ in enumerate(char.TRANSITIONS):
        for j, _ in enumerate(char.LOADS):
            for edge in "rf":
                # The bias makes each state the slower one at some points and the faster at others
                value = 0.1 + 0.01 * i + 0.001 * j + (0.0001 if edge == "r" else 0.0002) + bias * (-1) ** (i + j)
                results[f"p{i}{j}{edge}"] = {"delay": value, "transition": value / 2, "energy": value / 10}
    return results


def test_mux_view_writes_conditional_groups(corner, mux_root):
    jobs = char.jobs_for(["mux2"], [corner])
    for job in jobs:
        if job.kind == "table":
            job.results = made_up_results(job, 0.005 if job.state == POSITIVE else -0.005)
    pins = next(job for job in jobs if job.kind == "pins")
    pins.results = {run.name: {"leakage": 100.0} if run.op else {"capacitance": 0.002} for run in pins.runs}
    select = {job.state: job.results for job in jobs if job.kind == "table" and job.arc.pin == "S"}

    print("\ncheck: the mux view has one group from A0, one from A1 and three from S, two of them conditional")
    view = char.cell_view("mux2", jobs, 18.144)
    timing = next(pin for pin in view.pins if pin.name == "X").timing
    found = [(t.related_pin, t.sense, t.when, t.sdf_cond) for t in timing]
    for group in found:
        print(f"  {group}")
    assert found == [
        ("A0", "positive_unate", None, None),
        ("A1", "positive_unate", None, None),
        ("S", "non_unate", None, None),
        ("S", "positive_unate", "!A0*A1", "A0 == 1'b0 && A1 == 1'b1"),
        ("S", "negative_unate", "A0*!A1", "A0 == 1'b1 && A1 == 1'b0"),
    ]

    print("check: each conditional group reads its own state's table at the input edge that moves X that way")
    positive, negative = timing[3], timing[4]
    assert positive.cell_rise.values == char.grid_table(select[POSITIVE], "r", "delay").values
    assert positive.cell_fall.values == char.grid_table(select[POSITIVE], "f", "delay").values
    assert negative.cell_rise.values == char.grid_table(select[NEGATIVE], "f", "delay").values
    assert negative.cell_fall.values == char.grid_table(select[NEGATIVE], "r", "delay").values
    assert negative.rise_power.values == char.grid_table(select[NEGATIVE], "f", "energy").values

    print("check: the group without a condition holds the slower of both states, point by point, for X rising")
    default = timing[2]
    rise = [[max(a, b) for a, b in zip(row_p, row_n)] for row_p, row_n in
            zip(positive.cell_rise.values, negative.cell_rise.values)]
    assert default.cell_rise.values == rise
    assert default.rise_transition.values == [[max(a, b) for a, b in zip(p, n)] for p, n in
                                              zip(positive.rise_transition.values, negative.rise_transition.values)]
    assert default.fall_power.values == [[max(a, b) for a, b in zip(p, n)] for p, n in
                                         zip(positive.fall_power.values, negative.fall_power.values)]
    assert any(p > n for p, n in zip(positive.cell_rise.values[0], negative.cell_rise.values[0]))
    assert any(p < n for p, n in zip(positive.cell_rise.values[0], negative.cell_rise.values[0]))

    print("check: every input carries max_transition at the largest transition, X max_capacitance at the largest load")
    limits = {pin.name: (pin.max_transition, pin.max_capacitance) for pin in view.pins}
    print(f"  {limits}")
    assert limits == {"A0": (char.TRANSITIONS[-1], None), "A1": (char.TRANSITIONS[-1], None),
                      "S": (char.TRANSITIONS[-1], None), "X": (None, char.LOADS[-1])}

    print("check: the Liberty text has when and sdf_cond in the timing groups and when in the energy groups")
    library = liberty.Library("optra_test", 1, corner.vdd, corner.temp, [view], "python -m optra char", "")
    text = liberty.write(library)
    assert text.count("        related_pin : \"S\";\n        timing_sense : non_unate;") == 1
    assert ('        related_pin : "S";\n        sdf_cond : "A0 == 1\'b0 && A1 == 1\'b1";\n'
            '        timing_sense : positive_unate;\n        timing_type : combinational;\n'
            '        when : "!A0*A1";\n') in text
    assert '        related_pin : "S";\n        when : "A0*!A1";\n        rise_power (' in text
    assert text.count('when : "!A0*A1";') == 2 and text.count('when : "A0*!A1";') == 2

    print("check: the Verilog model keeps one path from S, from the group without a condition")
    model = verilog.module(view, view, "python -m optra char")
    paths = verilog.read_specify(model)
    print(f"  {sorted(paths.items())}")
    assert paths[("S", "X")] == ("non_unate", round(default.cell_rise.values[3][3], 3),
                                 round(default.cell_fall.values[3][3], 3))
    assert len(paths) == 3


def test_mux_view_without_a_table_of_a_state_stops(corner, mux_root):
    jobs = [job for job in char.jobs_for(["mux2"], [corner]) if job.state != NEGATIVE]
    for job in jobs:
        if job.kind == "table":
            job.results = made_up_results(job, 0.0)
    pins = next(job for job in jobs if job.kind == "pins")
    pins.results = {run.name: {"leakage": 100.0} if run.op else {"capacitance": 0.002} for run in pins.runs}
    print("\ncheck: a view whose jobs lack the table of one side state stops naming the cell, arc and state")
    with pytest.raises(char.CharError) as caught:
        char.cell_view("mux2", jobs, 18.144)
    print(f"  cell_view raised: {caught.value}")
    assert str(caught.value) == "mux2: arc S to X has no table for side state A0=1 A1=0"


def test_mux_split_tables_in_ngspice(corner, mux_root, monkeypatch):
    # ngspice takes the kit's devices only as subcircuit calls, so the CDL's MOS lines become X lines here
    netlist = mux_root / "mux2.spice"
    lines = (CASES / "mux2.cdl").read_text().splitlines()
    netlist.write_text("\n".join("X" + line if line.startswith("M") else line for line in lines) + "\n")
    monkeypatch.setattr(char, "extracted", lambda cell, folder=None: netlist)
    arc = select_arc()
    print("\ncheck: ngspice runs both split tables of S to X on mux2's CDL, X moving as each state says")
    for state, rises_with_s in ((POSITIVE, True), (NEGATIVE, False)):
        job = char.table_job(corner, "mux2", arc, state, transitions=[0.01], loads=[0.001, 0.15])
        found = char.run_job(job)
        for run in job.runs:
            figures = found[run.name]
            print(f"  {job.name} {run.name}: X {'rising' if figures['out_rising'] else 'falling'}, "
                  f"delay {figures['delay'] * 1000:.1f} ps, transition {figures['transition'] * 1000:.1f} ps")
            assert figures["out_rising"] == ((run.levels["S"] == (0, 1)) == rises_with_s)
            assert 0 < figures["delay"] < 1 and 0 < figures["transition"] < 1
        assert found["p01r"]["delay"] > found["p00r"]["delay"]


def voter_run(corner, job_name, run_name, suffix):
    """One run of one voter table job, in a folder of its own."""
    job = next(job for job in char.jobs_for(["op_maj3_1"], [corner]) if job.name == job_name)
    job.runs = [run for run in job.runs if run.name == run_name]
    job.name = f"{job.name}_{suffix}"
    return job


def test_operating_point_by_gmin_stepping_leaves_no_iteration_error(corner, monkeypatch):
    print("\ncheck: op_maj3_1's falling X from A with B = 0 and C = 1 runs clean when its operating point goes "
          "straight to gmin stepping")
    found = char.run_job(voter_run(corner, "A_X_B0_C1", "p00f", "test_noopiter"))
    assert found["p00f"]["delay"] > 0
    print(f"  delay {found['p00f']['delay'] * 1e3:.2f} ps")
    print("check: with a first Newton attempt, which fails there before gmin stepping converges, the stop at 99% "
          "reports 'Too many iterations without convergence', which fails the run")
    monkeypatch.setattr(char, "GMIN_FIRST", False)
    job = voter_run(corner, "A_X_B0_C1", "p00f", "test_newton_first")
    with pytest.raises(measure.MeasureError) as caught:
        char.run_job(job)
    print(f"  {caught.value}")
    assert "Too many iterations without convergence" in str(caught.value)
    log = (char.ROOT / "build" / "char" / corner.name / "op_maj3_1" / job.name / "run.log").read_text()
    assert "Dynamic gmin stepping completed" in log


def test_alter_gives_the_reset_results(corner):
    job = next(job for job in char.jobs_for(["op_maj3_1"], [corner]) if job.name == "B_X_A1_C0")
    job.runs = [run for run in job.runs if run.name in ("p00r", "p00f", "p36r", "p36f")]
    found = {}
    for reparse in (True, False):
        job.name = f"B_X_A1_C0_test_{'reset' if reparse else 'alter'}"
        found[reparse] = char.run_job(job, reparse)
    print("\ncheck: four table points of op_maj3_1 agree to 1e-6 whether each run resets or alters its sources")
    for run in job.runs:
        for figure in ("delay", "transition", "energy"):
            reset, alter = found[True][run.name][figure], found[False][run.name][figure]
            print(f"  {run.name} {figure}: {reset:.9g} and {alter:.9g}")
            assert alter == pytest.approx(reset, rel=1e-6, abs=1e-12)
    deck = char.deck(job, char.extracted("op_maj3_1"), char.subckt_ports(char.extracted("op_maj3_1"), "op_maj3_1"))
    print("check: the deck that alters its sources never resets")
    assert "\nreset\n" not in deck and deck.count("alter @vb[pwl]") == 4


def imported_modules(name):
    """Modules of optra.char that a module of optra.char imports."""
    import ast
    tree = ast.parse((char.ROOT / "optra" / "char" / f"{name}.py").read_text())
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom) and node.level == 1:
            found |= {alias.name for alias in node.names} if node.module is None else {node.module}
    return found


def test_shared_modules_sit_below_the_characteriser():
    layers = {"simulator": {"measure"}, "register_bench": {"logic", "measure", "simulator"},
              "sequential": {"liberty", "logic", "measure", "register_bench", "simulator"}}
    for name, allowed in layers.items():
        found = imported_modules(name)
        print(f"check: optra.char.{name} imports {', '.join(sorted(found))}, none of them above it")
        assert found <= allowed and "char" not in found
    print("check: optra.char.char imports sequential and simulator from above")
    assert {"sequential", "simulator"} <= imported_modules("char")


# Transient filter

def test_filter_jobs_watch_x_with_a(corner):
    print("\ncheck: op_tfilt_1 gets one table job, A to X without a side state, then its pins job")
    jobs = char.jobs_for(["op_tfilt_1"], [corner])
    names = [job.name for job in jobs]
    print(f"  {', '.join(names)}")
    assert names == ["A_X", "pins"]
    table_job = jobs[0]
    assert table_job.arc == logic.Arc("A", "X", "positive_unate", ((),)) and table_job.state == ()
    assert len(table_job.runs) == 2 * len(char.TRANSITIONS) * len(char.LOADS)
    assert all(run.watch == ("X", run.levels["A"] == (0, 1)) for run in table_job.runs)

    print("check: both of its decks set gminsteps 10, and the voters' decks keep dynamic gmin stepping")
    for job in jobs:
        text = char.deck(job, ROOT / "build" / "extracted" / "op_tfilt_1.spice", ["X", "A", "VDD", "VSS"])
        assert " gminsteps=10 noopiter" in text.splitlines()[5], text.splitlines()[5]
    voter = char.jobs_for(["op_maj3_1"], [corner])[0]
    assert "gminsteps" not in char.deck(voter, ROOT / "build" / "extracted" / "op_maj3_1.spice",
                                        ["X", "A", "B", "C", "VDD", "VSS"])

    print("check: a rising A stops once X, delayed and keep are high and chain and nx low, all within 1%")
    text = char.deck(table_job, ROOT / "build" / "extracted" / "op_tfilt_1.spice", ["X", "A", "VDD", "VSS"])
    stop = next(line for line in text.splitlines() if line.startswith("stop "))
    print(f"  {stop}")
    high, low = f"> {(1 - char.SETTLE) * corner.vdd:.6g}", f"< {char.SETTLE * corner.vdd:.6g}"
    assert stop == (f"stop when v(n_x) {high} when v(x1.chain) {low} when v(x1.delayed) {high} "
                    f"when v(x1.keep) {high} when v(x1.nx) {low}")


def filter_run(corner, run_name, suffix, transitions=(0.01,), loads=(0.001,)):
    """One run of op_tfilt_1's table job, in a folder of its own."""
    arc, state = next(char.arc_states("op_tfilt_1"))
    job = char.table_job(corner, "op_tfilt_1", arc, state, transitions=list(transitions), loads=list(loads),
                         suffix=f"_{suffix}")
    job.runs = [run for run in job.runs if run.name == run_name]
    return job


def test_filter_falling_x_at_the_slow_corner_runs_clean():
    slow = char.corners()[1]
    print("\ncheck: op_tfilt_1's falling X at the slow corner runs clean with spice3 gmin stepping")
    found = char.run_job(filter_run(slow, "p00f", "test_gminsteps"))
    print(f"  delay {found['p00f']['delay']:.4f} ns")
    assert 0.5 < found["p00f"]["delay"] < 3

    print("check: with dynamic gmin stepping, the stop at 1% reports 'Too many iterations without convergence'")
    job = filter_run(slow, "p00f", "test_dynamic_gmin")
    job.options = dict(char.OPTIONS)
    with pytest.raises(measure.MeasureError) as caught:
        char.run_job(job)
    print(f"  {caught.value}")
    assert "Too many iterations without convergence" in str(caught.value)


def test_filter_energy_takes_in_the_keeper():
    typical = char.corners()[0]
    print("\ncheck: op_tfilt_1's energy at 0.01 ns and 1 fF is within 1% of a run that goes on to 10 ns, because "
          "the run waits for its keeper and delay chain")
    job = filter_run(typical, "p00f", "test_energy")
    found = char.run_job(job)
    energy = found["p00f"]["energy"]

    # Same run without the stop, measured as the characteriser does over the whole record
    long_job = filter_run(typical, "p00f", "test_energy_long")
    long_job.runs = [simulator.Run(run.name, run.levels, run.transition, run.load, tstop=10.0, vectors=run.vectors)
                     for run in long_job.runs]
    folder = char.ROOT / "build" / "char" / typical.name / "op_tfilt_1" / long_job.name
    folder.mkdir(parents=True, exist_ok=True)
    netlist = char.extracted("op_tfilt_1")
    simulator.run_deck(folder, char.deck(long_job, netlist, char.subckt_ports(netlist, "op_tfilt_1")))
    data = measure.read_wrdata(folder / "p00f.dat", ["v(n_a)", "v(n_x)", "i(vdd)"])
    supply = [-i for i in data["i(vdd)"]]
    start = simulator.START_PS * 1e-12
    whole = measure.switching_energy(data["time"], supply, typical.vdd, start, data["time"][-1], supply[0]) * 1e12

    # X alone settles before the keeper and the delay chain
    at_x = next(t for t, v in zip(data["time"], data["v(n_x)"]) if t > start and v < char.SETTLE * typical.vdd)
    at_x_energy = measure.switching_energy(data["time"], supply, typical.vdd, start, at_x, supply[0]) * 1e12
    print(f"  stop on every net {energy * 1000:.2f} fJ, stop on X alone {at_x_energy * 1000:.2f} fJ, "
          f"10 ns {whole * 1000:.2f} fJ")
    assert energy == pytest.approx(whole, rel=0.01)
    assert at_x_energy < 0.95 * whole
