# Budget arithmetic, setting choice and register bench

import csv
from pathlib import Path

import pytest

from optra.char import budget, char, register_bench
from optra.netlist import read_cell

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
HEADER = "corner,cell,job,transistors,transients,seconds,simulated_ns\n"


def row(name, seconds, delay=0.1, transition=0.1, energy=0.1, iterations=1000):
    return (name, seconds, iterations, delay, transition, energy)


# Setting choice

def test_setting_at_each_limit_is_kept():
    print("check: 0.5 ps of delay or transition and 1% of energy are within tolerance, 0.505 ps and 1.01% are not")
    for just_in, just_out in [((0.5, 0.1, 0.1), (0.505, 0.1, 0.1)), ((0.1, 0.5, 0.1), (0.1, 0.505, 0.1)),
                              ((0.1, 0.1, 1.0), (0.1, 0.1, 1.01))]:
        rows = [row("tight", 100), row("edge", 50, *just_in), row("past", 20, *just_out)]
        assert budget.select_setting(rows) == "edge"


def test_cheapest_passing_setting_in_either_order():
    print("check: the cheapest setting within tolerance wins, whichever comes first, and a cheaper failing one "
          "does not")
    rows = [row("slow", 100), row("fast", 40), row("wrong", 10, delay=2.0)]
    assert budget.select_setting(rows) == "fast"
    assert budget.select_setting(list(reversed(rows))) == "fast"


def test_settings_within_cost_noise_go_by_iterations():
    noise = budget.COST_NOISE
    print(f"check: settings less than {noise:.0%} apart in core seconds are ranked by Newton iterations, in either "
          "order")
    rows = [row("first", 100, iterations=1000), row("second", 91, iterations=900)]
    assert budget.select_setting(rows) == "second"
    assert budget.select_setting(rows[::-1]) == "second"
    rows = [row("first", 100, iterations=900), row("second", 91, iterations=1000)]
    assert budget.select_setting(rows) == "first"
    assert budget.select_setting(rows[::-1]) == "first"
    print("check: just inside the noise the fewer iterations win, just outside it the fewer core seconds")
    inside = 100 / (1 + noise) * 1.01
    outside = 100 / (1 + noise) * 0.99
    assert budget.select_setting([row("first", 100, iterations=900), row("second", inside)]) == "first"
    assert budget.select_setting([row("first", 100, iterations=900), row("second", outside)]) == "second"
    print("check: equal iterations keep the first of the equals")
    assert budget.select_setting([row("first", 100), row("second", 95)]) == "first"


def test_no_setting_within_tolerance_fails():
    print("check: no setting within tolerance stops the study")
    with pytest.raises(budget.BudgetError, match="no setting"):
        budget.select_setting([row("a", 10, delay=0.6), row("b", 5, energy=1.5)])


def test_setting_that_char_does_not_use_fails():
    print("check: the chosen setting is compared with optra.char's step and every option")
    options = {"reltol": 1e-3, "vntol": 1e-6, "abstol": 1e-12, "trtol": 7}
    assert budget.setting_failure(budget.Setting(5), 5, options) is None
    assert "optra.char uses 10 ps" in budget.setting_failure(budget.Setting(5), 10, options)
    assert "reltol 1e-4" in budget.setting_failure(budget.Setting(5), 5, dict(options, reltol=1e-4))
    assert "trtol 20" in budget.setting_failure(budget.Setting(5), 5, dict(options, trtol=20))
    assert "not the ones" in budget.setting_failure(budget.Setting(5), 5, dict(options, chgtol=1e-14))


def test_setting_labels_and_step_limit():
    print("check: no step limit runs with the whole transient as its maximum step")
    assert budget.Setting(None).tmax_ps == char.TSTOP_NS * 1000
    assert budget.Setting(None).label == "no step limit, reltol 1e-3"
    assert budget.REFERENCE.label == "1 ps, reltol 1e-4"
    assert budget.Setting(5, vntol=1e-5, abstol=1e-10, trtol=20).label == \
        "5 ps, reltol 1e-3, vntol 1e-5 abstol 1e-10, trtol 20"


def test_options_are_a_netlist_card_that_reset_keeps():
    corner = char.corners()[0]
    cell = read_cell(ROOT / "cells" / "op_maj3_1.cdl")
    arc, state = next(char.arc_states("op_maj3_1"))
    job = char.table_job(corner, "op_maj3_1", arc, state, transitions=[0.01], loads=[0.001])
    lines = char.deck(job, ROOT / "build" / "extracted" / "op_maj3_1.spice", cell.ports).splitlines()
    print("check: the options stand before .control as .options, because reset drops a control line's options")
    card = [k for k, line in enumerate(lines) if line.startswith(".options")]
    assert len(card) == 1 and card[0] < lines.index(".control")
    assert lines[card[0]] == char.option_line(char.OPTIONS, gmin_first=char.GMIN_FIRST)
    assert not [line for line in lines if line.startswith("option ")]


# Differences from the reference

def fake_job(name, results):
    job = char.Job(char.Corner("typ", "tt", 1.2, 25), "op_x", name, [], "table")
    job.results = dict(results, _run={"seconds": 1.0, "simulated_ns": 1.0})
    return job


def point(delay, transition, energy):
    return {"delay": delay, "transition": transition, "energy": energy}


def test_worst_difference_in_either_order():
    reference = [fake_job("a_fast", {"p00r": point(0.1, 0.05, 2.0), "p00f": point(0.1, 0.05, 10.0)}),
                 fake_job("b_fast", {"p00r": point(0.2, 0.05, 2.0), "p00f": point(0.2, 0.05, 10.0)})]
    first = [fake_job("a_fast", {"p00r": point(0.1003, 0.05, 2.05), "p00f": point(0.1, 0.05, 10.0)}),
             fake_job("b_fast", {"p00r": point(0.2, 0.0502, 2.0), "p00f": point(0.2001, 0.05, 10.0)})]
    print("check: the worst delay (0.3 ps), transition (0.2 ps) and energy (0.5% of 10 fJ) are found in either order")
    for items, bases in [(first, reference), (first[::-1], reference[::-1])]:
        worst = budget.differences(items, bases)
        assert worst["delay"][0] == pytest.approx(0.3)
        assert worst["delay"][1].endswith("a_fast p00r")
        assert worst["transition"][0] == pytest.approx(0.2)
        assert worst["energy"][0] == pytest.approx(0.5)


def test_energy_is_judged_at_the_fastest_point_only():
    reference = [fake_job("a_table", {"p66r": point(1.0, 1.0, 0.01), "p66f": point(1.0, 1.0, 0.02)})]
    items = [fake_job("a_table", {"p66r": point(1.0, 1.0, 0.02), "p66f": point(1.0, 1.0, 0.02)})]
    print("check: a whole table's energy near zero is not judged, its delays are")
    assert budget.differences(items, reference)["energy"][0] == 0.0


def test_energy_scale_is_the_larger_edge():
    results = {"p00r": point(0, 0, -1.44), "p00f": point(0, 0, 10.0)}
    print("check: the energy scale of a point is the larger magnitude of its two edges, from either edge")
    assert budget.energy_scale(results, "p00r") == 10.0
    assert budget.energy_scale(results, "p00f") == 10.0
    with pytest.raises(budget.BudgetError, match="other edge"):
        budget.energy_scale({"p00r": point(0, 0, 1.0)}, "p00r")
    with pytest.raises(budget.BudgetError, match="zero"):
        budget.energy_scale({"p00r": point(0, 0, 0.0), "p00f": point(0, 0, 0.0)}, "p00r")


# Counts and projection

def test_each_count_of_the_plan():
    rows = {name: (transients, steps)
            for name, _, transients, steps, _ in budget.projection(1e-3, 1e-3, {"t": 1.0}, {"t": 2.0})}
    print("check: a voter has 6 tables of 49 points with both edges and 24 pin runs, 612 transients a corner")
    assert rows["op_maj3_2"] == (612, 0)
    print("check: the filter has one table with both edges and 2 pin runs, 100 transients")
    assert rows["op_tfilt_1"] == (100, 0)
    print("check: a register has both Q edges at 49 points and 6 pin runs, 104 transients; op_tmrdfr_1 adds "
          "49 RESET_B to Q points")
    assert rows["op_tmrdff_1"] == (104, 60)
    assert rows["op_tmrdfr_1"] == (153, 90)
    print("check: D on five registers (20), DE, SCD and SCE (12), recovery and removal (2) and pulse widths (11) "
          "make 45 bisections a corner")
    assert sum(steps for _, steps in rows.values()) == 45 * budget.BISECTION_STEPS
    assert rows["op_tmrdfe_1"][1] == 100 and rows["op_tmrsdff_1"][1] == 140 and rows["op_tfiltdff_1"][1] == 60


def test_projection_arithmetic():
    per, register_per = 1e-3, 0.8e-3
    voter_ns = {"typ": 1.0, "slow": 1.5}
    register_ns = {"typ": 2.0, "slow": 3.5}
    rows = {name: minutes for name, _, _, _, minutes in budget.projection(per, register_per, voter_ns, register_ns)}
    voter = 612 * (1.0 + 1.5) * 14 * per / 60
    print(f"check: op_maj3_2 projects to {voter:.4f} core minutes, each corner at its own transient length")
    assert rows["op_maj3_2"] == pytest.approx(voter)
    filter_minutes = 100 * (2.0 + 2.5) * 14 * per / 60
    print(f"check: op_tfilt_1 adds 1 ns to each transient, {filter_minutes:.4f} core minutes")
    assert rows["op_tfilt_1"] == pytest.approx(filter_minutes)
    register = (104 * (2.0 + 3.5) + 60 * (3.0 + 4.5)) * 82 * register_per / 60
    print(f"check: op_tmrdff_1's table and 60 bisection steps 1 ns longer than a point, at the register's own "
          f"cost, give {register:.4f} core minutes")
    assert rows["op_tmrdff_1"] == pytest.approx(register)


def test_projection_corners_must_agree():
    print("check: register lengths of other corners than the voters' stop the projection")
    with pytest.raises(budget.BudgetError, match="differ"):
        budget.projection(1e-3, 1e-3, {"typ": 1.0, "slow": 1.5}, {"typ": 2.0})
    with pytest.raises(budget.BudgetError, match="differ"):
        budget.projection(1e-3, 1e-3, {}, {})


# Timing files

def test_cost_arithmetic(tmp_path):
    path = tmp_path / "timing.csv"
    path.write_text(HEADER + "typ,op_a,t1,10,4,2.0,8.0\ntyp,op_b,pins,12,2,1.0,1.0\nslow,op_a,t1,10,4,3.0,12.0\n")
    per, lengths, seconds = budget.cost(path)
    expected = 6.0 / (10 * 8 + 12 * 1 + 10 * 12)
    print(f"check: 6 core s over 212 transistor ns is {expected * 1e3:.3f} ms; typ runs 1.5 ns a transient, slow 3 ns")
    assert per == pytest.approx(expected)
    assert lengths == pytest.approx({"typ": 1.5, "slow": 3.0})
    assert seconds == pytest.approx(6.0)


@pytest.mark.parametrize("body, message", [
    ("typ,op_a,pins,12,24,fast,3.0\n", ":2:"),
    ("typ,op_a,pins,12,24,1.0\n", ":2:"),
    ("typ,op_a,pins,12,24,1.0,3.0,7\n", ":2:"),
    ("", "no timed run"),
    ("typ,op_a,pins,12,0,1.0,0.0\n", "no transient at typ"),
])
def test_timing_file_garbled(tmp_path, body, message):
    path = tmp_path / "timing.csv"
    path.write_text(HEADER + body)
    print(f"check: a timing file with {body.strip() or 'no row'} stops the budget")
    with pytest.raises(budget.BudgetError, match=message):
        budget.cost(path)


def test_timing_file_missing(tmp_path):
    print("check: a missing timing file stops the budget")
    with pytest.raises(budget.BudgetError, match="file not found"):
        budget.cost(tmp_path / "timing.csv")


def test_counts_against_the_timing_file(tmp_path):
    path = tmp_path / "timing.csv"
    path.write_text(HEADER + "typ,op_a,t1,10,98,2.0,8.0\ntyp,op_a,pins,10,24,1.0,1.0\n")
    print("check: transients read back from the timing file match the counts, and one run fewer fails")
    budget.check_counts([("typ", "op_a", "t1", 98, 0), ("typ", "op_a", "pins", 24, 8)], path)
    with pytest.raises(budget.BudgetError, match="differ"):
        budget.check_counts([("typ", "op_a", "t1", 97, 0), ("typ", "op_a", "pins", 24, 8)], path)
    with pytest.raises(budget.BudgetError, match="differ"):
        budget.check_counts([("typ", "op_a", "t1", 98, 0)], path)


# Register bench

def test_latch_nets_of_the_register():
    cell = read_cell(ROOT / "cells" / "op_tmrdff_1.cdl")
    nets = register_bench.latch_nets(cell)
    print(f"check: op_tmrdff_1's latch nodes are {' '.join(nets)}")
    assert [n for n in nets if register_bench.STATE.fullmatch(n)] == ["STATE0", "STATE1", "STATE2"]
    assert len(nets) == 12 and "CKN0" not in nets and "Q" not in nets
    print("check: a combinational cell has none, a NAND latch has both outputs")
    assert register_bench.latch_nets(read_cell(ROOT / "cells" / "op_maj3_1.cdl")) == []
    assert register_bench.latch_nets(read_cell(CASES / "logic_latch.cdl")) == ["Y", "Z"]


@pytest.mark.parametrize("data", [0, 1])
def test_stored_levels_hold_the_old_state(data):
    cell = read_cell(ROOT / "cells" / "op_tmrdff_1.cdl")
    levels = register_bench.stored_levels(cell, data)
    print(f"check: with D = {data} and CLK low the state nets hold {1 - data}, Q shows it and each master's "
          f"clocked input drives it to !D")
    assert all(levels[f"STATE{r}"] == 1 - data for r in range(3))
    assert levels["Q"] == 1 - data
    assert all(levels[net] == 1 - levels["D"] for net in ("M0", "M1", "M2"))
    assert all(net in levels for net in register_bench.latch_nets(cell))


def test_register_without_state_or_pins_fails():
    latch = read_cell(CASES / "logic_latch.cdl")
    print("check: a cell without state nets, or without CLK, D and Q, cannot take the register bench")
    with pytest.raises(char.CharError, match="no state nets"):
        register_bench.stored_levels(latch, 1)
    with pytest.raises(char.CharError, match="CLK, D, Q"):
        register_bench.check_pins(latch)
    print("check: a register whose Q does not show its state nets fails")
    with pytest.raises(char.CharError, match="give Q"):
        register_bench.stored_levels(read_cell(CASES / "register_q_from_master.cdl"), 1)


def bench_deck(start, high=0.0, low=0.0):
    corner = char.corners()[0]
    points = [register_bench.Point("p00r", 0.01, 0.001, True, high, low)]
    bench = register_bench.Bench(corner, "op_tmrdff_1", f"test_{start}", start, points)
    ports = read_cell(ROOT / "cells" / "op_tmrdff_1.cdl").ports
    return register_bench.deck(bench, ROOT / "build" / "extracted" / "op_tmrdff_1.spice", ports).splitlines()


@pytest.mark.parametrize("start, card", [("ic", ".ic"), ("nodeset", ".nodeset")])
def test_settled_deck_sets_the_latch_nodes(start, card):
    lines = bench_deck(start)
    cards = [line for line in lines if line.split()[0] in (".ic", ".nodeset")]
    print(f"check: the {start} start puts {card} on the 12 latch nodes and runs from an operating point")
    assert len(cards) == 1 and cards[0].split()[0] == card
    assert cards[0].count("v(x1.") == 12 and "v(x1.state0)" in cards[0]
    assert all(not line.endswith(" uic") for line in lines if line.startswith("tran "))


def test_uic_deck_sets_every_resolved_net():
    lines = bench_deck("uic")
    card = next(line for line in lines if line.startswith(".ic"))
    print("check: the uic start sets Q and the clock nets too, and skips the operating point")
    assert "v(n_q)" in card and "v(x1.ckn0)" in card
    assert [line for line in lines if line.startswith("tran ")][0].endswith(" uic")


def test_clocked_deck_loads_the_state_with_a_clock_edge():
    lines = bench_deck("clocked", high=1.0, low=0.5)
    print("check: the clocked start has no .ic, three CLK edges, and stops only after the edge under test")
    assert not [line for line in lines if line.startswith((".ic", ".nodeset"))]
    clock = next(line for line in lines if line.startswith("VCLK"))
    assert clock.count("{vdd}") == 3
    stop = next(line for line in lines if line.startswith("stop when"))
    assert stop.endswith(f"when time > {char.START_PS / 1000 + 1.5:.6g}n")


def test_unknown_start_fails():
    print("check: a start the bench does not know stops the deck")
    with pytest.raises(char.CharError, match="not one of"):
        bench_deck("warm")


def write_wave(path, rows):
    path.write_text("".join(" ".join(f"{t:.6e} {v:.6e}" for v in values) + "\n" for t, *values in rows))


def test_register_point_on_straight_ramps(tmp_path):
    corner = char.Corner("typ", "tt", 1.0, 25)
    point = register_bench.Point("p00r", 0.01, 0.001, True)
    bench = register_bench.Bench(corner, "op_tmrdff_1", "hand", "ic", [point])
    path = tmp_path / "p00r.dat"
    # CLK crosses 0.5 at 30 ps, Q at 130 ps; Q goes from 0.3 to 0.7 between 110 and 150 ps
    write_wave(path, [(0, 0, 0, 0), (20e-12, 0, 0, 0), (40e-12, 1, 0, 0), (80e-12, 1, 0, 0),
                      (180e-12, 1, 1.0, 0), (200e-12, 1, 1.0, 0)])
    found = register_bench.measure_point(bench, point, path)
    print(f"check: straight ramps put CLK and Q at 50% at 30 and 130 ps and Q at 30% and 70% at 110 and 150 ps; "
          f"measured {found['delay'] * 1e3:.2f} ps CLK to Q and {found['transition'] * 1e3:.2f} ps transition")
    assert found["delay"] == pytest.approx(0.1)
    assert found["transition"] == pytest.approx(0.04)
    assert found["simulated_ns"] == pytest.approx(0.2)
    print("check: a Q that stops short of its rail fails")
    write_wave(path, [(0, 0, 0, 0), (20e-12, 0, 0, 0), (40e-12, 1, 0, 0), (200e-12, 1, 0.9, 0)])
    with pytest.raises(char.CharError, match="did not settle"):
        register_bench.measure_point(bench, point, path)


def test_study_tables_beside_the_timed_run(tmp_path):
    path = tmp_path / "timing.csv"
    path.write_text(HEADER + "typ,op_x,A_X_B0_C1,10,98,2.0,8.0\n")
    items = [fake_job("A_X_B0_C1_study_s1_table", {}), fake_job("A_X_B0_C1_study_s1_fast", {})]
    print("check: the study's whole table is paired with the timed run's table of the same name")
    assert budget.same_tables(items, path) == [("typ", "op_x", "A_X_B0_C1", 1.0, 8.0)]
    print("check: a study table without its timed run fails")
    with pytest.raises(budget.BudgetError, match="no timed run of typ op_x B_X_A0_C1"):
        budget.same_tables([fake_job("B_X_A0_C1_study_s1_table", {})], path)


def test_clocked_ratio_by_corner():
    rows = [("typ", "ic", 4.0, 10.0, 3.0, 0.2), ("typ", "clocked", 12.0, 25.0, 0.0, 0.0),
            ("slow", "clocked", 12.0, 30.0, 0.0, 0.0), ("slow", "ic", 6.0, 12.0, 7.0, 0.2)]
    print("check: the clocked start simulates 2.5 times the settled start's time at typ and at slow, in either order")
    assert budget.clocked_ratio(rows) == pytest.approx({"typ": 2.5, "slow": 2.5})
    print("check: a corner without its clocked start fails")
    with pytest.raises(budget.BudgetError, match="slow"):
        budget.clocked_ratio(rows[:3])


def test_iterations_one_count_for_each_transient():
    log = "Transient iterations = 123\nother line\n  Transient iterations = 7\n"
    print("check: ngspice's iteration counts are summed, 130, and a missing count fails")
    assert register_bench.iterations(log, 2, "run.log") == 130
    with pytest.raises(char.CharError, match="1 iteration counts for 2 transients"):
        register_bench.iterations("Transient iterations = 123\n", 2, "run.log")
    with pytest.raises(char.CharError, match="0 iteration counts"):
        register_bench.iterations("Transient iterations = many\n", 1, "run.log")


def test_counted_deck_asks_after_every_transient():
    text = "title\n.control\ntran 1p 200n 0 5p\nwrdata a.dat v(x)\ntran 1p 200n 0 5p uic\n.endc\n.end\n"
    lines = register_bench.counted(text).splitlines()
    print("check: rusage traniter follows each of the two transients")
    assert [lines[k + 1] for k, line in enumerate(lines) if line.startswith("tran ")] == ["rusage traniter"] * 2


def test_table_cost_arithmetic():
    table = fake_job("A_X_B0_C1_study_s1_table", {})
    table.cell = "op_maj3_1"
    table.results["_run"] = {"seconds": 12.0, "simulated_ns": 100.0, "iterations": 1}
    fast = fake_job("A_X_B0_C1_study_s1_fast", {})
    devices = len(read_cell(ROOT / "cells" / "op_maj3_1.cdl").devices)
    print(f"check: 12 core s over {devices} transistors and 100 ns, the fast points left out")
    assert budget.table_cost([table, fast]) == pytest.approx(12.0 / (devices * 100.0))
    with pytest.raises(budget.BudgetError, match="no whole table"):
        budget.table_cost([fast])


def start_bench(start, delays, transitions=(0.1, 0.1)):
    corner = char.Corner("typ", "tt", 1.2, 25)
    points = [register_bench.Point("p00r", 0.01, 0.001, True), register_bench.Point("p00f", 0.01, 0.001, False)]
    bench = register_bench.Bench(corner, "op_tmrdff_1", f"start_{start}", start, points)
    bench.results = {p.name: {"delay": d, "transition": t} for p, d, t in zip(points, delays, transitions)}
    bench.results["_run"] = {"seconds": 1.0, "simulated_ns": 2.0}
    return bench


def test_start_rows_take_the_worst_point_in_either_order():
    clocked = start_bench("clocked", (0.240, 0.270), (0.020, 0.030))
    settled = start_bench("ic", (0.2403, 0.2724), (0.0202, 0.0301))
    print("check: the ic start is 2.4 ps (falling Q) and 0.2 ps (rising Q transition) from the clocked start, "
          "whichever point comes first")
    for benches in ([clocked, settled], [settled, clocked]):
        row = next(r for r in budget.start_rows(benches) if r[1] == "ic")
        assert row[4] == pytest.approx(2.4) and row[5] == pytest.approx(0.2)
    settled.points.reverse()
    row = next(r for r in budget.start_rows([clocked, settled]) if r[1] == "ic")
    assert row[4] == pytest.approx(2.4)
    print("check: a corner without a clocked start fails")
    with pytest.raises(budget.BudgetError, match="no clocked start"):
        budget.start_rows([settled])


# Projection of the whole CI from made-up files

TIMING = CASES / "budget_timing.csv"
REPORT = CASES / "budget_report.json"
CI_LOG = CASES / "budget_ci_stages.txt"
PENDING = CASES / "budget_pending.txt"

# Core seconds a transistor of one job in the made-up timing file: a voter table at 0.01 s per transistor and
# ns over its mean 150 ns, the pins at 1 ns a transient, and the register's kinds at 0.005 s over their means
TABLE, PINS, FILTER_TABLE, FILTER_PINS = 0.01 * 150, 0.01 * 24, 0.01 * (150 + 98), 0.01 * 2
REFERENCES, EDGES, CONFIRMATION, WIDTH, LEAKAGE = 0.005 * 10, 0.005 * 100, 0.005 * 8, 0.005 * 16, 0.01
MEASURED_CORE = 12 + 2.88 + 20 + 2.4 + 5 + 40 + 60 + 4 + 4 + 8 + 1
PROJECTED_CELLS = {
    "op_maj3_2": 14 * (6 * TABLE + PINS),
    "op_maj3_4": 18 * (6 * TABLE + PINS),
    "op_tfilt_1": 14 * (FILTER_TABLE + FILTER_PINS),
    "op_tmrdfr_1": 100 * (REFERENCES + 3 * EDGES + 6 * CONFIRMATION + 3 * WIDTH + LEAKAGE),
    "op_tmrdfe_1": 150 * (REFERENCES + 2 * EDGES + 8 * CONFIRMATION + 2 * WIDTH + LEAKAGE),
    "op_tmrsdff_1": 118 * (REFERENCES + 2 * EDGES + 12 * CONFIRMATION + 2 * WIDTH + LEAKAGE),
    "op_tfiltdff_1": 124 * (REFERENCES + 2 * EDGES + 4 * CONFIRMATION + 2 * WIDTH + LEAKAGE),
}
TOTAL_CORE = MEASURED_CORE + sum(PROJECTED_CELLS.values())


def made_up_projection(stages=None, total=None):
    found, found_total = budget.read_stages(CI_LOG)
    stages = dict(found, **(stages or {}))
    if total is None:
        total = sum(stages.values()) + found_total - sum(found.values())
    return budget.ci_projection(budget.read_timing(TIMING), stages, total, budget.read_report(REPORT), 4)


def stage_of(result, name):
    return next(row for row in result["stages"] if row[0] == name)


def test_job_kinds_from_their_names():
    names = {"references": "references", "clk_q_rise": "edges", "clk_q_fall": "edges",
             "setup_rise_d0.25_clk0.01": "confirmation", "hold_fall_d0.01_clk0.25": "confirmation",
             "width_low_clk0.25": "width", "leakage": "leakage", "pins": "pins", "C_Y_A1_B0": "table"}
    print("check: references, clk_q_*, setup_* and hold_*, width_*, leakage and pins name their kinds, others are "
          "voter tables")
    assert {name: budget.job_kind(name) for name in names} == names


def test_plan_confirmations_add_up_to_its_constraints():
    plan = {row[0]: row[5] for row in budget.PLAN if row[2] == "register"}
    print("check: each register's confirmations and pulse widths add up to the plan's constraints, 45 a corner")
    assert {name: sum(groups.values()) for name, groups in budget.CONFIRMATIONS.items()} == plan
    assert sum(plan.values()) == 45
    print("check: a register whose confirmations differ from the plan stops the projection")
    row = ("op_tmrdff_1", 82, "register", 1, 0, 7)
    with pytest.raises(budget.BudgetError, match="do not add up"):
        budget.planned_cell(row, budget.kind_sums(budget.read_timing(TIMING)), "typ")


def test_register_runs_are_counted_from_the_timing_file(tmp_path):
    runs = budget.register_runs(budget.read_timing(TIMING))
    print("check: 10 reference runs, 2 confirmations in 4 runs, 1 pulse width in 4 runs, and clk_q_fall's 85th "
          "transient is an energy re-run")
    assert runs == {"op_tmrdff_1": {"references": 10, "confirmations": 2, "confirmation_runs": 4, "widths": 1,
                                    "width_runs": 4, "reruns": 1}}
    print("check: a reruns column is taken as it stands")
    path = tmp_path / "timing.csv"
    path.write_text(HEADER.strip() + ",reruns\ntyp,op_r,clk_q_rise,10,90,1.0,1.0,2\n")
    assert budget.register_runs(budget.read_timing(path))["op_r"]["reruns"] == 2
    print("check: an edges job with fewer transients than its table and energy runs stops the projection")
    path.write_text(HEADER + "typ,op_r,clk_q_rise,10,83,1.0,1.0\n")
    with pytest.raises(budget.BudgetError, match="fewer than its 84"):
        budget.register_runs(budget.read_timing(path))


def test_characterisation_worked_by_hand():
    result = made_up_projection()
    cells = {name: (source, seconds) for name, source, _, _, seconds in result["cells"]}
    print("check: the three cells of the timing file enter with their measured core seconds")
    assert cells["op_maj3_1"] == ("measured", pytest.approx(14.88))
    assert cells["op_tmrdff_1"] == ("measured", pytest.approx(122.0))
    for name, seconds in PROJECTED_CELLS.items():
        print(f"check: {name} projects to {seconds:.2f} core s")
        assert cells[name] == ("projected", pytest.approx(seconds))
    stage = 100 * TOTAL_CORE / MEASURED_CORE
    print(f"check: {TOTAL_CORE:.2f} core s scaled by 200 / {MEASURED_CORE:.2f} give {stage:.1f} s on two cores")
    assert result["scale"] == pytest.approx(200 / MEASURED_CORE)
    assert stage_of(result, "characterisation")[2] == pytest.approx(stage)


def test_each_stage_worked_by_hand():
    result = made_up_projection()
    signoff = 50 * 187.5 / 79.8
    expected = {"python environment": 10, "layout": 3 * 40, "routed block": 60, "datasheets": 2,
                "unit tests": 90 * 10 / 3, "signoff run": signoff, "other steps": 3}
    print("check: the python environment, routed block and datasheets stay as measured, and 3 s of the total lie "
          "outside the stages")
    print("check: five registers take three drawings one after another on two cores, 120 s")
    print("check: the unit tests grow by ten cells over the three with their own tests, 300 s")
    print(f"check: signoff run grows by 187.5 check seconds over 79.8, {signoff:.1f} s")
    for name, seconds in expected.items():
        assert stage_of(result, name)[1:3] == (pytest.approx(budget.read_stages(CI_LOG)[0].get(name, 3)),
                                                pytest.approx(seconds))
    total = sum(expected.values()) + 100 * TOTAL_CORE / MEASURED_CORE
    print(f"check: the whole CI projects to {total:.1f} s, measured 355 s")
    assert stage_of(result, "total")[1:3] == (355, pytest.approx(total))


def test_signoff_checks_worked_by_hand():
    rows = {name: (measured, projected) for name, measured, projected, _ in
            budget.signoff_projection(budget.read_report(REPORT), budget.library_cells(), 4)}
    print("check: drc names two cells and grows five times, lvs names three and grows by ten over three")
    assert rows["drc"] == (10.0, pytest.approx(50.0))
    assert rows["lvs"] == (3.0, pytest.approx(10.0))
    print("check: liberty counts the cells of its items and not its corner items")
    assert rows["liberty"] == (3.0, pytest.approx(10.0))
    print("check: routed and abutment stay as measured, and three faults grow to four")
    assert rows["routed"] == (20.0, 20.0) and rows["abutment"] == (10.0, 10.0)
    assert rows["faults"] == (12.0, pytest.approx(16.0))
    assert sum(p for _, p in rows.values()) == pytest.approx(187.5)
    assert sum(m for m, _ in rows.values()) == pytest.approx(79.8)


def test_pending_faults_count():
    print("check: the made-up pending list names one fault to come")
    assert budget.pending_faults(PENDING) == 1


def test_stage_lines_of_ci_and_make(tmp_path):
    stages, total = budget.read_stages(CI_LOG)
    print("check: .ci/run's column line wins over make's repeated layout lines, and make's line stands alone for "
          "the unit tests")
    assert stages == {"python environment": 10, "layout": 40, "routed block": 60, "characterisation": 100,
                      "datasheets": 2, "unit tests": 90, "signoff run": 50}
    assert total == 355
    print("check: a first make line counts when .ci/run wrote none, and seconds may carry decimals")
    path = tmp_path / "ci.log"
    path.write_text(CI_LOG.read_text().replace("stage layout                         40 s\n", "")
                    .replace("stage layout: 40 s", "stage layout: 41.5 s"))
    assert budget.read_stages(path)[0]["layout"] == 41.5


@pytest.mark.parametrize("change, message", [
    (("stage characterisation              100 s", "stage characterisation              100"), "cannot read the stage"),
    (("stage datasheets                      2 s", "stage datasheets                      two s"),
     "cannot read the stage"),
    (("total 355 s", "total 355"), "cannot read the total"),
    (("total 355 s", ""), "no total line"),
    (("stage datasheets                      2 s", ""), "no line for the stage datasheets"),
    (("total 355 s", "total 300 s"), "more than the total"),
])
def test_stage_log_garbled(tmp_path, change, message):
    path = tmp_path / "ci.log"
    path.write_text(CI_LOG.read_text().replace(*change))
    print(f"check: {change[1] or 'a log without ' + change[0]!r} stops the projection")
    with pytest.raises(budget.BudgetError, match=message):
        stages, total = budget.read_stages(path)
        budget.ci_projection(budget.read_timing(TIMING), stages, total, budget.read_report(REPORT), 4)


@pytest.mark.parametrize("text, message", [
    ('{"name": "optra"}', 'no "checks"'),
    ('{"checks": {}}', 'no "checks"'),
    ("[1, 2]", 'no "checks"'),
    ('{"checks": {"drc": {"items": []}}}', "drc has no seconds"),
    ('{"checks": {"drc": {"seconds": 1, "items": [{"status": "pass"}]}}}', "drc has no seconds or an item"),
    ('{"checks": ', "not JSON"),
])
def test_report_garbled(tmp_path, text, message):
    path = tmp_path / "report.json"
    path.write_text(text)
    print(f"check: the report {text} stops the projection")
    with pytest.raises(budget.BudgetError, match=message):
        budget.read_report(path)


def test_report_checks_that_cannot_be_scaled():
    checks = budget.read_report(REPORT)
    cells = budget.library_cells()
    print("check: a check of neither kind, a missing check, a per-cell check without a cell and a fault check "
          "without a fault stop the projection")
    with pytest.raises(budget.BudgetError, match="check timing: neither"):
        budget.signoff_projection(dict(checks, timing={"seconds": 1.0, "items": []}), cells, 4)
    with pytest.raises(budget.BudgetError, match="no check drc"):
        budget.signoff_projection({k: v for k, v in checks.items() if k != "drc"}, cells, 4)
    with pytest.raises(budget.BudgetError, match="check pex: no item names a cell"):
        budget.signoff_projection(dict(checks, pex={"seconds": 1.0, "items": ["typ/opensta"]}), cells, 4)
    with pytest.raises(budget.BudgetError, match="no fault"):
        budget.signoff_projection(dict(checks, faults={"seconds": 1.0, "items": []}), cells, 4)


@pytest.mark.parametrize("reader", [budget.read_timing, budget.read_stages, budget.read_report,
                                    budget.pending_faults])
def test_missing_file(tmp_path, reader):
    print(f"check: {reader.__name__} of a missing file stops the projection")
    with pytest.raises(budget.BudgetError, match="file not found"):
        reader(tmp_path / "missing")


def test_timing_file_without_what_the_plan_needs(tmp_path):
    path = tmp_path / "timing.csv"
    lines = TIMING.read_text().splitlines(keepends=True)
    path.write_text("".join(line for line in lines if "width_" not in line))
    print("check: a timing file without a width job cannot project the planned registers")
    with pytest.raises(budget.BudgetError, match="no width job at typ"):
        made_up_projection_from(path)
    path.write_text("".join(line for line in lines if "op_tmrdff_1" not in line))
    print("check: a timing file without a register cannot project the layout or the registers")
    with pytest.raises(budget.BudgetError, match="no register|no register references job"):
        made_up_projection_from(path)
    path.write_text("".join(line for line in lines if "op_mino3_1" not in line))
    print("check: a voter of the library that is neither measured nor planned stops the projection")
    with pytest.raises(budget.BudgetError, match="op_mino3_1 is neither"):
        made_up_projection_from(path)


def made_up_projection_from(timing):
    stages, total = budget.read_stages(CI_LOG)
    return budget.ci_projection(budget.read_timing(timing), stages, total, budget.read_report(REPORT), 4)


def test_whole_ci_just_past_60_minutes():
    base = stage_of(made_up_projection(), "total")[2]
    for extra, expected in [(0.5, "over"), (0.0, "within"), (-0.5, "within")]:
        environment = 60 * 60 + extra - (base - 10)
        result = made_up_projection({"python environment": environment})
        print(f"check: a whole CI of {stage_of(result, 'total')[2]:.1f} s is {expected} the 60 minutes")
        assert stage_of(result, "total")[2] == pytest.approx(3600 + extra)
        assert f"{expected} the 60 minutes of CI" in budget.verdict_lines(result)[0]


def test_characterisation_just_past_25_minutes():
    for seconds, expected in [(1500.5, "over"), (1499.5, "within")]:
        result = made_up_projection({"characterisation": seconds * MEASURED_CORE / TOTAL_CORE})
        print(f"check: characterisation of {seconds} s on two cores is {expected} the target of 25 minutes")
        assert stage_of(result, "characterisation")[2] == pytest.approx(seconds)
        assert f"{expected} the target of 25 minutes" in budget.verdict_lines(result)[1]
    print("check: exactly 60 and 25 minutes are within, a second more is over")
    assert budget.verdict(3600, 60) == "within" and budget.verdict(3601, 60) == "over"
    assert budget.verdict(1500, 25) == "within" and budget.verdict(1501, 25) == "over"


def test_scale_is_stated():
    line = budget.verdict_lines(made_up_projection())[2]
    print(f"check: the output says how the timing file was scaled: {line}")
    assert f"{MEASURED_CORE:.0f} core seconds are scaled by {200 / MEASURED_CORE:.3f}" in line
    assert "200 core seconds of the measured characterisation stage (100 s on 2 cores)" in line


def test_command_writes_its_files_and_the_doc(tmp_path, capsys):
    doc = tmp_path / "budget.md"
    doc.write_text(f"# Budget\n\nBefore.\n\n{budget.DOC_START}\n\nold text\n\n{budget.DOC_END}\n\nAfter.\n")
    code = budget.projection_main(["--timing", str(TIMING), "--stages", str(CI_LOG), "--report", str(REPORT),
                                   "--pending", str(PENDING), "--out", str(tmp_path / "out"), "--doc", str(doc)])
    printed = capsys.readouterr().out
    print(printed)
    print("check: the command prints the stage table and both verdicts, and writes three CSV files and the text")
    assert code == 0
    assert "4 faults" in printed and "characterisation" in printed and "the 60 minutes of CI" in printed
    for name in ("ci_projection.csv", "char_projection.csv", "signoff_projection.csv", "ci_projection.md"):
        assert (tmp_path / "out" / name).is_file()
    with open(tmp_path / "out" / "ci_projection.csv") as handle:
        rows = {row["stage"]: row for row in csv.DictReader(handle)}
    assert float(rows["unit tests"]["projected_s"]) == pytest.approx(300.0)
    print("check: the doc's marked text is replaced and the rest is kept")
    text = doc.read_text()
    assert "old text" not in text and text.startswith("# Budget\n\nBefore.") and text.endswith("After.\n")
    assert (tmp_path / "out" / "ci_projection.md").read_text() in text
    print("check: a second run gives the same document")
    budget.projection_main(["--timing", str(TIMING), "--stages", str(CI_LOG), "--report", str(REPORT),
                            "--pending", str(PENDING), "--out", str(tmp_path / "out"), "--doc", str(doc)])
    assert doc.read_text() == text


def test_command_stops_on_a_bad_input(tmp_path, capsys):
    code = budget.projection_main(["--timing", str(TIMING), "--stages", str(tmp_path / "none.log"), "--report",
                                   str(REPORT), "--pending", str(PENDING), "--out", str(tmp_path)])
    error = capsys.readouterr().err
    print(f"check: a missing stage log ends the command with 2 and {error.strip()}")
    assert code == 2 and "file not found" in error
    print("check: a document without the markers is not written")
    doc = tmp_path / "budget.md"
    doc.write_text("# Budget\n")
    with pytest.raises(budget.BudgetError, match="no single pair"):
        budget.replace_doc(doc, "text\n")
    assert doc.read_text() == "# Budget\n"


def test_command_with_the_timing_file_alone(capsys):
    code = budget.projection_main(["--timing", str(TIMING)])
    printed = capsys.readouterr().out
    print(printed)
    seconds = TOTAL_CORE / 2
    print(f"check: without a stage log the characterisation is {seconds / 60:.1f} minutes, not scaled")
    assert code == 0 and f"{seconds / 60:.1f} minutes on two cores" in printed and "not scaled" in printed
    assert "op_tmrdff_1 ran 10 reference runs" in printed
    print("check: a stage log without a report is refused")
    with pytest.raises(SystemExit):
        budget.projection_main(["--timing", str(TIMING), "--stages", str(CI_LOG)])


def test_kind_costs_and_scaled_cells_in_the_text():
    rows = budget.read_timing(TIMING)
    result = made_up_projection()
    text = budget.markdown(result, budget.kind_sums(rows), budget.register_runs(rows))
    print("check: the voter tables cost 10 ms per transistor and ns, the edges 5 ms, the leakage 10 ms a transistor")
    assert "| voter table | typ | 2 | 196 | 32.0 | 300.0 | 10.00 |" in text
    assert "| edges | typ | 2 | 169 | 100.0 | 200.0 | 5.00 |" in text
    assert "| leakage | typ | 1 | 0 | 1.0 | 0.0 | 10.0 ms per transistor |" in text
    scaled = PROJECTED_CELLS["op_maj3_2"] * 200 / MEASURED_CORE
    print(f"check: op_maj3_2's {PROJECTED_CELLS['op_maj3_2']:.0f} core s scale to {scaled:.0f}")
    assert f"| op_maj3_2 | projected | 14 | 7 | {PROJECTED_CELLS['op_maj3_2']:.0f} | {scaled:.0f} |" in text
    print("check: the register's runs are counted in the text, one of them in the singular")
    assert "op_tmrdff_1 ran 10 reference runs, 2 setup and hold confirmations in 4 runs, 1 pulse width in 4 runs " \
           "and 1 energy re-run at all corners." in text
    registers = 122 + sum(PROJECTED_CELLS[name] for name in ("op_tmrdfr_1", "op_tmrdfe_1", "op_tmrsdff_1",
                                                              "op_tfiltdff_1"))
    print(f"check: the registers take {registers:.1f} of {TOTAL_CORE:.1f} core s, {registers / TOTAL_CORE:.0%}")
    assert budget.register_share(result) == pytest.approx(registers / TOTAL_CORE)
    assert f"The registers take {registers / TOTAL_CORE:.0%} of the library's core seconds." in text
