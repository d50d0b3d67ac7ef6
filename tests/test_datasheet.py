# Register datasheet tests

import re
from pathlib import Path

import pytest

from optra.char import char, datasheet, liberty, sequential
from optra.char.datasheet import DatasheetError
from optra.char.liberty import Table
from optra.tech import kit_root
from test_liberty import made_up_register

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

    print("check: the kit's cycle with Q held is three times sg13g2_dfrbp_1's CLK energy")
    lib = kit_root() / datasheet.KIT_LIB.format(corner=CORNERS[0])
    clock = liberty.kit_pin_power(lib, "sg13g2_dfrbp_1", "CLK")
    held = 3 * (liberty.lookup(clock.rise_power, 0.18) + liberty.lookup(clock.fall_power, 0.18))
    energy = rows(text, "Energy per cycle")[0]
    print(f"  {energy}, three kit CLK energies {held * 1000:.2f} fJ")
    assert energy[2] == f"{held * 1000:.2f}"
    assert float(energy[4]) > float(energy[2])
    assert len(rows(text, "Energy per cycle")) == 2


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
    ("no_plain_clock_energy", lambda cell: cell.pins[0].internal_power.pop(),
     "pin CLK has no internal_power group without a condition"),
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
