# Register datasheet tests

import re
from pathlib import Path

import pytest

from benches import tfilt
from optra.char import char, datasheet, liberty, sequential
from optra.char.datasheet import DatasheetError
from optra.char.liberty import PinPower, Table
from optra.tech import kit_root
from test_liberty import made_up_register, pin_energy

ROOT = Path(__file__).resolve().parents[1]
COMMAND = "python -m optra views"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
SCALES = (1.0, 1.9)
NAME = "op_tmrdff_1"

# Made-up scan: each group's value at zero transitions, and its growth per ns of D and of CLK transition
GROWTH = {("setup_rising", "rise"): (0.0713, 0.3, -0.1), ("setup_rising", "fall"): (0.0941, 0.4, -0.1),
          ("hold_rising", "rise"): (-0.0523, -0.1, 0.3), ("hold_rising", "fall"): (-0.0412, -0.1, 0.2),
          ("min_pulse_width", "high"): (0.1121, 0.0, 0.5), ("min_pulse_width", "low"): (0.0987, 0.0, 0.6)}
LABELS = {("setup_rising", "rise"): ("setup", "D rising"), ("setup_rising", "fall"): ("setup", "D falling"),
          ("hold_rising", "rise"): ("hold", "D rising"), ("hold_rising", "fall"): ("hold", "D falling"),
          ("min_pulse_width", "high"): ("pulse width", "CLK high"),
          ("min_pulse_width", "low"): ("pulse width", "CLK low")}
TABLES = {"rise": "rise_constraint", "fall": "fall_constraint", "high": "rise_constraint", "low": "fall_constraint"}

# Made-up CLK energies at zero transition, (rise, fall) in pJ: the hold states keep Q, the write states' fall
# writes the masters and their rise is the clock part of CLK to Q
CLOCK_ENERGY = {"!D*!Q": (0.0061, 0.0071), "!D*Q": (0.0062, 0.0095), "D*!Q": (0.0064, 0.0091),
                "D*Q": (0.0063, 0.0073), None: (0.0064, 0.0095)}


def scan_values():
    """Made-up values of every group at every pair of the scan, {(corner, constraint, edge): {pair: ns}}."""
    values = {}
    for corner, scale in zip(CORNERS, SCALES):
        for (constraint, edge), (base, per_data, per_clock) in GROWTH.items():
            values[(corner, constraint, edge)] = {
                (data, clock): round(base * scale + per_data * (data or 0.0) + per_clock * clock, 3)
                for data, clock in sequential.scan_pairs(constraint)}
    return values


def written_pair(constraint, group):
    """The extreme pair with the largest value."""
    return max(sequential.scan_pairs(constraint, extremes_only=True), key=lambda pair: group[pair])


def write_scan(folder, values):
    """scans/op_tmrdff_1.toml of made-up values, each group's worst extreme pair marked written."""
    lines = [f'cell = "{NAME}"', f'netlist = "{"1" * 64}"', f'bench = "{"2" * 64}"', "", "[models]"]
    lines += [f'{corner} = "{"3" * 64}"' for corner in CORNERS]
    for (corner, constraint, edge), group in values.items():
        pick = written_pair(constraint, group)
        for pair in sequential.scan_pairs(constraint):
            lines += ["", "[[point]]", f'corner = "{corner}"', f'constraint = "{constraint}"', f'edge = "{edge}"']
            if pair[0] is not None:
                lines.append(f"data_transition = {pair[0]:g}")
            lines += [f"clock_transition = {pair[1]:g}", f"value = {group[pair]:.3f}",
                      f"written = {'true' if pair == pick else 'false'}"]
    path = Path(folder) / f"{NAME}.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def register_libraries(values=None):
    """Made-up libraries whose one-point constraints are the scan's written pairs and values."""
    values = values or scan_values()
    libraries = {}
    for corner, scale in zip(CORNERS, SCALES):
        library = made_up_register(scale)
        library.name = f"optra_{corner}"
        clock, data, _ = library.cells[0].pins
        clock.max_transition = data.max_transition = sequential.CONSTRAINED_MAX_TRANSITION
        clock.internal_power = [PinPower(pin_energy(rise), pin_energy(fall), when)
                                for when, (rise, fall) in CLOCK_ENERGY.items()]
        for timing in clock.timing + data.timing:
            for (constraint, edge), table in [(key, TABLES[key[1]]) for key in GROWTH if key[0] == timing.timing_type]:
                group = values[(corner, constraint, edge)]
                pair = written_pair(constraint, group)
                if pair[0] is None:
                    setattr(timing, table, Table([pair[1]], None, [group[pair]]))
                else:
                    setattr(timing, table, Table([pair[0]], [pair[1]], [[group[pair]]]))
        libraries[corner] = library
    return libraries


def read_scan(folder, values=None):
    return sequential.read_scan(write_scan(folder, values or scan_values()), NAME, list(CORNERS))


def rows(text, heading):
    """Table rows under a heading, as lists of cells."""
    section = text[text.index(f"## {heading}\n"):]
    section = section[:section.find("\n## ", 3)] if "\n## " in section[3:] else section
    lines = [line for line in section.splitlines() if line.startswith("| ") and not line.startswith("| Corner")]
    return [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]


def test_register_page_against_the_kit_register(tmp_path):
    print("\ncheck: the op_tmrdff_1 page gives CLK to Q, setup, hold and energy per cycle against three "
          "sg13g2_dfrbp_1 and the op_maj3_1 voter")
    libraries = register_libraries()
    write_scan(tmp_path / "scans", scan_values())
    datasheet.write(libraries, tmp_path / "sheets", COMMAND, {NAME: 77}, scans=tmp_path / "scans")
    text = (tmp_path / "sheets" / f"{NAME}.md").read_text()
    print("  " + text.strip().replace("\n", "\n  "))
    assert text.startswith(f"<!-- Generated by {COMMAND} ")
    assert "against 100 sites for its kit composite of three sg13g2_dfrbp_1" in text
    assert "(sg13g2_nand2_1, sg13g2_o21ai_1, sg13g2_nand2_1)" in text
    assert "sg13g2_dfrbp_1, which carries RESET_B and Q_N that op_tmrdff_1 lacks" in text
    assert (tmp_path / "sheets" / f"{NAME}.svg").is_file()

    print("check: this cell's figures are its Liberty values at the middle transition")
    typical = libraries[CORNERS[0]].cells[0]
    edge = typical.pins[2].timing[0]
    first = rows(text, "Clock to output")[0]
    assert first[:4] == [CORNERS[0], "5", f"{edge.cell_rise.values[3][1]:.4f}", f"{edge.cell_fall.values[3][1]:.4f}"]

    print("check: the energy table has a row for each corner, toggling above held")
    energy = rows(text, "Energy per cycle")
    assert len(energy) == 2
    assert all(float(row[3]) > float(row[1]) and float(row[4]) > float(row[2]) for row in energy)


def test_energy_per_cycle_against_a_hand_calculation(tmp_path):
    text = datasheet.register_page(NAME, register_libraries(), COMMAND, 77, read_scan(tmp_path))
    energy = rows(text, "Energy per cycle")[0]
    print(f"\ncheck: the typical row {energy} against a hand calculation at 0.12 ns and 35 fF")

    # Made-up pin energies grow by 0.0021 pJ per ns, so by 0.000252 pJ at 0.12 ns
    slope = 0.0021 * 0.12
    held = (0.0063 + slope) + (0.0073 + slope)
    data_edge = ((0.0011 + slope) + (0.0012 + slope)) / 2
    clock_fall = ((0.0095 + slope) + (0.0091 + slope)) / 2
    clock_rise = ((0.0062 + slope) + (0.0064 + slope)) / 2
    position = 1.234567e-7 * (7 * 3 + 3)
    q_rise = 0.0041 + 0.0012 * 0.12 + 0.011 * 0.035 + position
    q_fall = 0.0047 + 0.0011 * 0.12 + 0.012 * 0.035 + position
    toggling = data_edge + clock_fall + clock_rise + (q_rise + q_fall) / 2
    print(f"  Q held: CLK rise {(0.0063 + slope) * 1000:.3f} fJ and fall {(0.0073 + slope) * 1000:.3f} fJ, both at "
          f"D = Q = 1, {held * 1000:.3f} fJ")
    print(f"  Q toggling: D with CLK high {data_edge * 1000:.3f} fJ, write fall {clock_fall * 1000:.3f} fJ, "
          f"write rise {clock_rise * 1000:.3f} fJ, Q arc {(q_rise + q_fall) / 2 * 1000:.3f} fJ, "
          f"{toggling * 1000:.3f} fJ")
    assert float(energy[1]) == pytest.approx(held * 1000, abs=0.005)
    assert float(energy[3]) == pytest.approx(toggling * 1000, abs=0.005)

    print("check: the kit's Q held is three times sg13g2_dfrbp_1's larger hold state at each CLK edge")
    lib = kit_root() / datasheet.KIT_LIB.format(corner=CORNERS[0])
    holds = [liberty.kit_pin_power(lib, "sg13g2_dfrbp_1", "CLK", when)
             for when in ("(D * RESET_B * Q * !Q_N)", "(!D * RESET_B * !Q * Q_N)")]
    kit_held = 3 * (max(liberty.lookup(g.rise_power, 0.18) for g in holds)
                    + max(liberty.lookup(g.fall_power, 0.18) for g in holds))
    print(f"  three kit hold cycles {kit_held * 1000:.2f} fJ")
    assert energy[2] == f"{kit_held * 1000:.2f}"

    print("check: the text says the toggling cycle changes D while CLK is high and names the kit's D group")
    assert "D changes once while CLK is high" in text
    assert "The master write falls on the CLK fall that follows" in text
    assert 'its D energy is that of the group with condition "CLK"' in text
    assert "sg13g2_dfrbp_1 gives 0 for the CLK rise where D differs from Q" in text


def test_clock_groups_that_hold_in_one_state_stop(tmp_path):
    print("\ncheck: a second CLK group that holds at D = 1, Q = 0 stops the datasheet")
    libraries = register_libraries()
    libraries[CORNERS[0]].cells[0].pins[0].internal_power.append(PinPower(pin_energy(0.0065), pin_energy(0.0075),
                                                                          "D"))
    with pytest.raises(DatasheetError) as caught:
        datasheet.register_page(NAME, libraries, COMMAND, 77, read_scan(tmp_path))
    print(f"  register_page raised: {caught.value}")
    assert "pin CLK has 2 internal_power groups that hold at D = 1, Q = 0 (D*!Q, D), not one" in str(caught.value)


def test_constraints_at_the_written_and_comparison_pairs(tmp_path):
    print("\ncheck: every constraint at both corners has a written and a comparison row, each beside "
          "sg13g2_dfrbp_1's value at the same transitions")
    values = scan_values()
    text = datasheet.register_page(NAME, register_libraries(values), COMMAND, 77, read_scan(tmp_path, values))
    found = rows(text, "Setup, hold and pulse width")
    for row in found:
        print(f"  {row}")
    expected = []
    for corner in CORNERS:
        for (constraint, edge), (label, edge_text) in LABELS.items():
            group = values[(corner, constraint, edge)]
            width = constraint == sequential.PULSE_WIDTH
            comparison = (None if width else sequential.COMPARISON, sequential.COMPARISON)
            for pair, row in ((written_pair(constraint, group), "written"), (comparison, "comparison")):
                if width:
                    kit = datasheet.kit_pulse_width(NAME, corner, TABLES[edge], pair[1])
                else:
                    kit = datasheet.kit_constraint(NAME, corner, constraint, TABLES[edge], *pair)
                data = "" if pair[0] is None else f"{pair[0]:g}"
                expected.append([corner, label, edge_text, row, data, f"{pair[1]:g}", f"{group[pair]:.4f}",
                                 f"{kit:.4f}"])
    assert found == expected
    assert len(found) == 2 * len(CORNERS) * len(GROWTH)

    print("check: the kit's hold of a falling D at the slow corner's comparison pair is sg13g2_dfrbp_1's own "
          "table at 1.5 times 0.0966 ns")
    lib = kit_root() / datasheet.KIT_LIB.format(corner=CORNERS[1])
    hold = liberty.kit_table(lib, "sg13g2_dfrbp_1", "D", "CLK", "fall_constraint", timing_type="hold_rising")
    kit = liberty.lookup(hold, 0.0966 * 1.5, 0.0966 * 1.5)
    row = next(r for r in found if r[:4] == [CORNERS[1], "hold", "D falling", "comparison"])
    print(f"  {row}, kit table {kit:.4f}")
    assert row[4:] == ["0.0966", "0.0966", f"{values[(CORNERS[1], 'hold_rising', 'fall')][(0.0966, 0.0966)]:.4f}",
                       f"{kit:.4f}"]

    print("check: the text names the limit, the comparison pair and the kit's slow pulse widths")
    assert "max_transition of 0.25 ns on CLK and D" in text
    assert "pairs of D and CLK transitions of 0.01 ns and 0.25 ns" in text
    assert "D and CLK at 0.0966 ns, marked comparison" in text
    assert ("table gives 2.085 ns at a CLK slew of 1.263 ns and 4.138 ns at 2.5074 ns, about 1.65 times the "
            "slew") in text
    assert "not like for like" in text


MISMATCHES = [
    ("value", lambda values, libraries: values[(CORNERS[1], "setup_rising", "fall")].update(
        {(0.25, 0.01): values[(CORNERS[1], "setup_rising", "fall")][(0.25, 0.01)] + 0.004}),
     ["slow_1p08V_125C setup_rising fall", "the Liberty file gives 0.278 ns at D 0.25 ns and CLK 0.01 ns",
      "the scan writes 0.282 ns at D 0.25 ns and CLK 0.01 ns"]),
    ("pair", lambda values, libraries: setattr(libraries[CORNERS[0]].cells[0].pins[0].timing[0], "fall_constraint",
                                               Table([0.01], None, [0.249])),
     ["typ_1p20V_25C min_pulse_width low", "the Liberty file gives 0.249 ns at CLK 0.01 ns",
      "the scan writes 0.249 ns at CLK 0.25 ns"]),
]


@pytest.mark.parametrize("name, change, words", MISMATCHES, ids=[case[0] for case in MISMATCHES])
def test_written_value_that_differs_from_the_scan_stops(tmp_path, name, change, words):
    print(f"\ncheck: a Liberty {name} that differs from the scan's written {name} stops the datasheet")
    libraries = register_libraries()
    values = scan_values()
    change(values, libraries)
    with pytest.raises(DatasheetError) as caught:
        datasheet.register_page(NAME, libraries, COMMAND, 77, read_scan(tmp_path, values))
    print(f"  register_page raised: {caught.value}")
    for part in words:
        assert part in str(caught.value)


def test_missing_scan_stops_and_names_the_file(tmp_path):
    path = tmp_path / "scans" / f"{NAME}.toml"
    print(f"\ncheck: with no {path.name} in the scans folder the datasheets stop and name {path}")
    with pytest.raises(DatasheetError) as caught:
        datasheet.write(register_libraries(), tmp_path / "sheets", COMMAND, {NAME: 77}, scans=tmp_path / "scans")
    print(f"  write raised: {caught.value}")
    assert str(caught.value).startswith(f"{path}: not found")
    assert not (tmp_path / "sheets" / f"{NAME}.md").exists()


@pytest.mark.parametrize("order", ["slowest first", "slowest last"])
def test_kit_clock_to_q_takes_the_slowest_voter_path(order, monkeypatch):
    print(f"\ncheck: the kit CLK to Q takes the slowest voter path, {order}")
    delays = [0.11, 0.07, 0.05] if order == "slowest first" else [0.05, 0.07, 0.11]
    paths = [path for pin in ("A", "B", "C") for path in datasheet.COMPOSITES["op_maj3_1"]["paths"][pin]]
    table = {id(path): delays[k % 3] for k, path in enumerate(paths)}
    monkeypatch.setattr(datasheet, "path_figures", lambda corner, path, t, load, rising, vdd: (table[id(path)], 0.0))
    found = datasheet.kit_clock_to_q("op_tmrdff_1", CORNERS[0], 0.12, 0.035, 1.2)
    lib = kit_root() / datasheet.KIT_LIB.format(corner=CORNERS[0])
    flops = []
    for pin in ("A", "B", "C"):
        load = datasheet.voter_load(datasheet.REGISTERS["op_tmrdff_1"], CORNERS[0], pin)
        flops.append(liberty.lookup(liberty.kit_table(lib, "sg13g2_dfrbp_1", "Q", "CLK", "cell_rise"), 0.18, load))
    print(f"  rising Q {found[True][0]:.4f} ns; flip-flop delays {[round(f, 4) for f in flops]}")
    sums = [flops[k] + table[id(path)] for k, pin in enumerate("ABC")
            for path in datasheet.COMPOSITES["op_maj3_1"]["paths"][pin]]
    print(f"  sums of each path {[round(v, 4) for v in sums]}")
    assert found[True][0] == pytest.approx(max(sums), rel=1e-12)
    assert found[True][0] > min(sums)


MISSING = [
    ("no_write_clock_energy", lambda cell: cell.pins[0].internal_power.pop(2),
     "pin CLK has no internal_power group that holds at D = 1, Q = 0"),
    ("no_hold", lambda cell: cell.pins[1].timing.pop(), "pin D has 0 hold_rising groups without a condition"),
    ("no_fall_setup", lambda cell: setattr(cell.pins[1].timing[0], "fall_constraint", None),
     "setup_rising of D has no fall_constraint"),
    ("no_max_transition", lambda cell: setattr(cell.pins[1], "max_transition", None),
     "CLK and D carry max_transition 0.25 ns and none; both must carry 0.25 ns"),
]


@pytest.mark.parametrize("name, change, words", MISSING, ids=[case[0] for case in MISSING])
def test_register_page_refuses_missing_groups(tmp_path, name, change, words):
    print(f"\ncheck: a register with {name.replace('_', ' ')} stops the datasheet ({words})")
    libraries = register_libraries()
    change(libraries[CORNERS[1]].cells[0])
    with pytest.raises(DatasheetError) as caught:
        datasheet.register_page(NAME, libraries, COMMAND, 77, read_scan(tmp_path))
    print(f"  register_page raised: {caught.value}")
    assert words in str(caught.value)


def test_voter_pages_are_unchanged():
    print("\ncheck: the committed Liberty files give the committed voter datasheets, page and plot")
    libraries = {corner: liberty.read(ROOT / "lib" / f"optra_{corner}.lib") for corner in CORNERS}
    for name in ("op_maj3_1", "op_mino3_1"):
        width = round(char.lef_area(name, ROOT / "lef") / 3.78 / 0.48)
        made = {".md": datasheet.page(name, libraries, COMMAND, width), ".svg": datasheet.plot(name, libraries)}
        for suffix, text in made.items():
            same = text == (ROOT / "doc" / "datasheets" / f"{name}{suffix}").read_text()
            print(f"  {name}{suffix}: identical {same}")
            assert same
        assert name != "op_maj3_1" or re.search(r"It is 11 sites wide", made[".md"])


# Filter

FILTER = "op_tfilt_1"
WIDTHS = {CORNERS[0]: 0.612, CORNERS[1]: 0.934}


def committed_libraries():
    return {corner: liberty.read(ROOT / "lib" / f"optra_{corner}.lib") for corner in CORNERS}


def write_width(folder, widths=WIDTHS, **changes):
    """A bench record of made-up filter widths, with any field changed."""
    fields = {"cell": f'"{FILTER}"', "figure": '"tfilt.width_ns"', "command": '"signoff sim signoff/optra.toml tfilt"'}
    fields.update(changes)
    lines = [f"{key} = {value}" for key, value in fields.items() if value is not None]
    lines += ["", "[width_ns]"] + [f"{corner} = {width}" for corner, width in widths.items()]
    path = Path(folder) / f"{FILTER}.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def test_filter_page_gives_the_width_and_what_liberty_describes(tmp_path):
    print(f"\ncheck: the {FILTER} page gives the recorded filter width at both corners and says that Liberty's "
          "delay describes edges that stay")
    widths = datasheet.read_filter_width(write_width(tmp_path), FILTER, list(CORNERS))
    assert widths == WIDTHS
    text = datasheet.page(FILTER, committed_libraries(), COMMAND, 16, widths)
    section = text[text.index("## Filter\n"):text.index("## Pins\n")]
    print("  " + section.strip().replace("\n", "\n  "))
    assert f"{FILTER} computes X = A, and removes every pulse on A shorter than its filter width." in text
    assert "a pulse on A shorter than the filter width leaves X short of half the supply" in section
    assert "The Liberty timing describes only edges that stay" in section
    assert "from the run of `signoff sim signoff/optra.toml tfilt` recorded in scans/op_tfilt_1.toml" in section
    assert rows(text, "Filter") == [[CORNERS[0], "0.612"], [CORNERS[1], "0.934"]]

    print("check: the kit composite is the delay cell and op_maj3_1's voter, 22 sites by the kit LEF")
    assert ("against 22 sites for its kit composite (sg13g2_dlygate4sd3_1, sg13g2_nand2_1, sg13g2_o21ai_1, "
            "sg13g2_nand2_1)") in text
    lef = (kit_root() / datasheet.KIT_LEF).read_text()
    widths_um = {name: float(re.search(r"SIZE\s+(\S+)\s+BY", lef[lef.index(f"MACRO {name}\n"):]).group(1))
                 for name in ("sg13g2_dlygate4sd3_1", "sg13g2_nand2_1", "sg13g2_o21ai_1")}
    print(f"  kit LEF widths {widths_um}")
    assert widths_um == {"sg13g2_dlygate4sd3_1": 4.32, "sg13g2_nand2_1": 1.92, "sg13g2_o21ai_1": 2.4}


def test_filter_page_without_a_width_record_says_where_it_comes_from(tmp_path):
    print(f"\ncheck: without scans/{FILTER}.toml the page names the bench and its command, and gives no width")
    assert datasheet.read_filter_width(tmp_path / f"{FILTER}.toml", FILTER, list(CORNERS)) is None
    text = datasheet.page(FILTER, committed_libraries(), COMMAND, 16, None)
    section = text[text.index("## Filter\n"):text.index("## Pins\n")]
    print("  " + section.strip().replace("\n", "\n  "))
    assert "figure tfilt.width_ns of the filter bench (benches/tfilt.py)" in section
    assert "`signoff sim signoff/optra.toml tfilt` prints" in section
    assert "No run of that bench is recorded yet, so this page gives no width" in section
    assert "| Corner | Filter width (ns) |" not in section


def test_filter_page_states_the_bench_conditions():
    print(f"\ncheck: the {FILTER} page gives the filter bench's edge, load and threshold and the rows' limits")
    text = datasheet.page(FILTER, committed_libraries(), COMMAND, 16, WIDTHS)
    section = text[text.index("## Filter\n"):text.index("## Pins\n")]
    print("  " + section.strip().replace("\n", "\n  "))
    assert ("The filter width is the shortest pulse on A, between the 50% points of straight edges of 0.06 ns "
            "(30% to 70%), that takes X across half the supply with 5 fF on X, the smaller of the widths of high "
            "and low pulses.") in section
    assert "A faster edge on A shortens it, and a slower edge or a larger load on X lengthens it." in section
    assert ("rows tfilt_short_removed and tfilt_long_passed are judged under the same conditions, with pulses of "
            "0.8 and 1.2 times each polarity's own width") in section
    assert "one of 0.8 times the width moves X by at most 0.1 of the supply" in section
    assert "Into a load near max_capacitance, a pulse a little longer than the width reaches X as a partial swing" \
        in section


def test_filter_page_follows_the_bench_and_the_limits(tmp_path, monkeypatch):
    print("\ncheck: other bench settings and another limit of tfilt_short_removed change the page's words")
    for name, value in (("TRANSITION_NS", 0.02), ("LOAD_PF", 0.012), ("PASS_SHARE", 0.4), ("SHORT", 0.7),
                        ("LONG", 1.3)):
        monkeypatch.setattr(tfilt, name, value)
    limits = tmp_path / "limits.toml"
    limits.write_text(datasheet.LIMITS.read_text().replace("max = 0.1\ncell = \"op_tfilt_1\"",
                                                           "max = 0.05\ncell = \"op_tfilt_1\""))
    found = datasheet.filter_conditions(FILTER, limits)
    print(f"  {found}")
    assert found == {"transition": 0.02, "load": 0.012, "share": 0.4, "short": 0.7, "long": 1.3,
                     "short_row": "tfilt_short_removed", "short_limit": 0.05,
                     "long_row": "tfilt_long_passed", "long_limit": 0.9}
    lines = datasheet.filter_lines(FILTER, "A", "X", list(CORNERS), WIDTHS, limits)
    section = "\n".join(lines)
    assert "straight edges of 0.02 ns (30% to 70%), that takes X across 0.4 of the supply with 12 fF on X" in section
    assert "one of 0.7 times the width moves X by at most 0.05 of the supply" in section
    assert "pulses of 0.7 and 1.3 times each polarity's own width" in section


BAD_LIMITS = [
    ("missing", None, "No such file"),
    ("garbled", "[[spec]\nname = ", "limits.toml: "),
    ("no_short_row", "[[spec]]\nname = \"tfilt_long_passed\"\nmin = 0.9\n", "spec tfilt_short_removed has no max"),
    ("text_limit", "[[spec]]\nname = \"tfilt_short_removed\"\nmax = \"0.1\"\n"
     "[[spec]]\nname = \"tfilt_long_passed\"\nmin = 0.9\n", "spec tfilt_short_removed has no max"),
    ("no_long_min", "[[spec]]\nname = \"tfilt_short_removed\"\nmax = 0.1\n"
     "[[spec]]\nname = \"tfilt_long_passed\"\nmax = 0.9\n", "spec tfilt_long_passed has no min"),
]


@pytest.mark.parametrize("name, text, words", BAD_LIMITS, ids=[case[0] for case in BAD_LIMITS])
def test_bad_limits_stop_the_filter_page(tmp_path, name, text, words):
    print(f"\ncheck: the filter page stops on the limits file case {name} ({words})")
    limits = tmp_path / "limits.toml"
    if text is not None:
        limits.write_text(text)
    with pytest.raises(DatasheetError) as caught:
        datasheet.filter_lines(FILTER, "A", "X", list(CORNERS), WIDTHS, limits)
    print(f"  filter_lines raised: {caught.value}")
    assert str(caught.value).startswith(f"{limits}: ")
    assert words in str(caught.value)


BAD_WIDTHS = [
    ("other_figure", {"figure": '"tfilt.delay_ns"'}, WIDTHS, "figure is 'tfilt.delay_ns', not 'tfilt.width_ns'"),
    ("no_command", {"command": None}, WIDTHS, "command is None, not 'signoff sim signoff/optra.toml tfilt'"),
    ("missing_corner", {}, {CORNERS[0]: 0.612}, "width_ns of slow_1p08V_125C is None, not a positive number"),
    ("negative", {}, {CORNERS[0]: 0.612, CORNERS[1]: -0.9}, "width_ns of slow_1p08V_125C is -0.9"),
    ("text", {}, {CORNERS[0]: '"0.6"', CORNERS[1]: 0.9}, "width_ns of typ_1p20V_25C is '0.6'"),
    ("extra_corner", {}, dict(WIDTHS, fast_1p32V_m40C=0.4), "names fast_1p32V_m40C, which are not corners"),
]


@pytest.mark.parametrize("name, changes, widths, words", BAD_WIDTHS, ids=[case[0] for case in BAD_WIDTHS])
def test_bad_width_record_stops(tmp_path, name, changes, widths, words):
    print(f"\ncheck: a width record with {name.replace('_', ' ')} stops the datasheet ({words})")
    path = write_width(tmp_path, widths, **changes)
    with pytest.raises(DatasheetError) as caught:
        datasheet.read_filter_width(path, FILTER, list(CORNERS))
    print(f"  read_filter_width raised: {caught.value}")
    assert str(caught.value).startswith(f"{path}: ")
    assert words in str(caught.value)


def test_filter_composite_against_a_hand_calculation():
    print("\ncheck: the kit filter's rising X runs through the delay cell, nand2 B and nand2 A, and its falling X "
          "through the delay cell, o21ai A2 and nand2 B, each stage at the next stage's pin capacitance")
    corner, transition, load = CORNERS[0], 0.12, 0.035
    lib = kit_root() / datasheet.KIT_LIB.format(corner=corner)

    def stage(cell, pin, output, rising, slew, stage_load):
        edge = "rise" if rising else "fall"
        delay = liberty.lookup(liberty.kit_table(lib, cell, output, pin, f"cell_{edge}"), slew, stage_load)
        after = liberty.lookup(liberty.kit_table(lib, cell, output, pin, f"{edge}_transition"), slew, stage_load)
        return delay, after

    found = datasheet.composite(FILTER, corner, "A", transition, load, 1.2)
    for rising, (middle, middle_pin, last_pin) in ((True, ("sg13g2_nand2_1", "B", "A")),
                                                   (False, ("sg13g2_o21ai_1", "A2", "B"))):
        first_load = liberty.kit_pin_capacitance(lib, middle, middle_pin)
        second_load = liberty.kit_pin_capacitance(lib, "sg13g2_nand2_1", last_pin)
        delay_1, slew = stage("sg13g2_dlygate4sd3_1", "A", "X", rising, 1.5 * transition, first_load)
        delay_2, slew = stage(middle, middle_pin, "Y", not rising, slew, second_load)
        delay_3, _ = stage("sg13g2_nand2_1", last_pin, "Y", rising, slew, load)
        total = delay_1 + delay_2 + delay_3
        print(f"  X {'rising' if rising else 'falling'}: {delay_1:.4f} + {delay_2:.4f} + {delay_3:.4f} = "
              f"{total:.4f} ns, composite {found[rising][0]:.4f} ns")
        assert found[rising][0] == pytest.approx(total, rel=1e-12)
        assert delay_1 > delay_2 + delay_3


def test_filter_page_is_unchanged():
    print(f"\ncheck: the committed Liberty files and scans give the committed {FILTER} datasheet, page and plot")
    libraries = committed_libraries()
    widths = datasheet.read_filter_width(ROOT / "scans" / f"{FILTER}.toml", FILTER, list(CORNERS))
    print(f"  width record: {widths}")
    width = round(char.lef_area(FILTER, ROOT / "lef") / 3.78 / 0.48)
    made = {".md": datasheet.page(FILTER, libraries, COMMAND, width, widths),
            ".svg": datasheet.plot(FILTER, libraries)}
    for suffix, text in made.items():
        same = text == (ROOT / "doc" / "datasheets" / f"{FILTER}{suffix}").read_text()
        print(f"  {FILTER}{suffix}: identical {same}")
        assert same
