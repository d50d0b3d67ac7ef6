# Budget arithmetic, setting choice and register bench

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
    assert lines[card[0]] == char.option_line(char.OPTIONS)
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
