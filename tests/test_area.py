# Area report tests

import itertools
import re
import shutil
from pathlib import Path

import pytest

from optra import area
from optra.area import AreaError, Gate, KitCell, Network, Search
from optra.char.logic import expression_value
from optra.tech import kit_root

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
INPUTS = ("A", "B", "C")
MAJORITY = "(A*B)+(A*C)+(B*C)"


def table_of(rule, count=3):
    return sum(rule(*((row >> i) & 1 for i in range(count))) << row for row in range(1 << count))


def majority(a, b, c):
    return int(a + b + c >= 2)


def made_up_cell(name, pins, function, sites):
    return KitCell(name, tuple(pins), function, area.function_table(function, pins, name), sites)


@pytest.fixture(scope="module")
def kit():
    return area.read_kit(kit_root() / area.KIT_LIB, kit_root() / area.KIT_LEF)


@pytest.fixture(scope="module")
def search(kit):
    return Search(kit.cells, 3)


def test_majority_against_a_hand_calculation(kit, search):
    print("\ncheck: the least kit sets for the majority are 13 sites, the sum of the kit LEF widths stated here")

    # Stated widths, checked against each macro's SIZE line
    lef = (kit_root() / area.KIT_LEF).read_text()
    sizes = {"sg13g2_nand2_1": 1.92, "sg13g2_nor2_1": 1.92, "sg13g2_o21ai_1": 2.4, "sg13g2_a21oi_1": 2.4}
    for name, width in sizes.items():
        macro = lef[lef.index(f"MACRO {name}\n"):]
        assert float(re.search(r"SIZE\s+(\S+)\s+BY", macro).group(1)) == width, name
    print("  nand2_1 and nor2_1 are 1.92 um (4 sites), o21ai_1 and a21oi_1 are 2.40 um (5 sites)")
    stated_sites = 4 + 5 + 4

    # Both the NAND form and its dual, and nothing narrower
    networks = search.least(table_of(majority), MAJORITY, INPUTS, "X")
    found = {network.names for network in networks}
    print(f"  least sets: {sorted(found)}")
    assert found == {("sg13g2_nand2_1", "sg13g2_nand2_1", "sg13g2_o21ai_1"),
                     ("sg13g2_a21oi_1", "sg13g2_nor2_1", "sg13g2_nor2_1")}
    assert all(network.sites == stated_sites for network in networks)
    result = search.smallest(table_of(majority), MAJORITY, INPUTS, "X")
    assert result.network.names == ("sg13g2_a21oi_1", "sg13g2_nor2_1", "sg13g2_nor2_1")
    assert [tie.names for tie in result.ties] == [("sg13g2_nand2_1", "sg13g2_nand2_1", "sg13g2_o21ai_1")]

    # Evaluate the network gate by gate
    for row in range(8):
        values = dict(zip(INPUTS, ((row >> i) & 1 for i in range(3))))
        for gate in result.network.gates:
            pins = {pin: values[net] for pin, net in zip(gate.cell.pins, gate.sources)}
            values[gate.output] = expression_value(gate.cell.function, pins)
        assert values["X"] == expression_value(MAJORITY, values), values


def test_search_agrees_with_plain_enumeration():
    print("\ncheck: over a small kit, the search finds the least width of every three-input function that a plain "
          "enumeration of every network of up to three cells finds")
    cells = [made_up_cell("inv", ("A",), "!A", 3), made_up_cell("nand2", ("A", "B"), "!(A*B)", 4),
             made_up_cell("nor2", ("A", "B"), "!(A+B)", 4),
             made_up_cell("o21ai", ("A1", "A2", "B1"), "!((A1+A2)*B1)", 5)]
    rules = {"inv": lambda a: ~a, "nand2": lambda a, b: ~(a & b), "nor2": lambda a, b: ~(a | b),
             "o21ai": lambda a, b, c: ~((a | b) & c)}
    columns = [table_of(lambda *bits, i=i: bits[i]) for i in range(3)]

    # Every network of up to three cells, each reading the inputs and the earlier outputs
    least = {}

    def grow(nets, sites, depth):
        for cell in cells:
            for chosen in itertools.product(nets, repeat=len(cell.pins)):
                net = rules[cell.name](*chosen) & 0xFF
                width = sites + cell.sites
                least[net] = min(least.get(net, width), width)
                if depth > 1:
                    grow(nets + [net], width, depth - 1)

    grow(columns, 0, 3)
    search = Search(cells, 3)
    for table in range(256):
        if table in least:
            assert search.smallest(table, f"table {table:#04x}", INPUTS, "Y").network.sites == least[table], table
        else:
            with pytest.raises(AreaError):
                search.smallest(table, f"table {table:#04x}", INPUTS, "Y")
    print(f"  {len(least)} functions reached, {256 - len(least)} beyond three cells, all agree")


def test_function_without_set_is_named(kit):
    print("\ncheck: a function that no set within the bound computes stops the search with the function named")
    parity = table_of(lambda a, b, c: a ^ b ^ c)
    with pytest.raises(AreaError, match=re.escape("A^B^C: no network of at most one kit cell")) as error:
        Search(kit.cells, 3, bound=1).smallest(parity, "A^B^C", INPUTS, "X")
    print(f"  one cell: {error.value}")
    assert Search(kit.cells, 3, bound=2).smallest(parity, "A^B^C", INPUTS, "X").network.sites == 16

    # Monotone cells never invert
    cells = [made_up_cell("and2", ("A", "B"), "A*B", 5), made_up_cell("or2", ("A", "B"), "A+B", 5)]
    with pytest.raises(AreaError, match=re.escape("!(A*B)")) as error:
        Search(cells, 2).smallest(table_of(lambda a, b: 1 - (a & b), 2), "!(A*B)", ("A", "B"), "Y")
    print(f"  and2 and or2 only: {error.value}")


def test_smaller_of_two_in_either_order():
    print("\ncheck: of two candidate sets of unequal width the smaller wins in either order")
    nand2 = made_up_cell("sg13g2_nand2_1", ("A", "B"), "!(A*B)", 4)
    o21ai = made_up_cell("sg13g2_o21ai_1", ("A1", "A2", "B1"), "!((A1+A2)*B1)", 5)
    or2 = made_up_cell("sg13g2_or2_1", ("A", "B"), "(A+B)", 5)
    a22oi = made_up_cell("sg13g2_a22oi_1", ("A1", "A2", "B1", "B2"), "!((A1*A2)+(B1*B2))", 6)
    wide = Network(INPUTS, (Gate(nand2, ("A", "B"), "n1"), Gate(o21ai, ("A", "B", "C"), "n2"),
                            Gate(nand2, ("n1", "n2"), "X")))
    narrow = Network(INPUTS, (Gate(or2, ("A", "B"), "n1"), Gate(a22oi, ("A", "B", "C", "n1"), "Y")))
    assert (wide.sites, narrow.sites) == (13, 11)
    for order in ([wide, narrow], [narrow, wide]):
        assert area.smallest(order) is narrow
        print(f"  {[n.sites for n in order]} -> {area.smallest(order).sites} sites")

    # Equal width: fewer cells first, whatever the order
    two = Network(INPUTS, (Gate(o21ai, ("A", "B", "C"), "n1"), Gate(nand2, ("n1", "A"), "X")))
    three = Network(INPUTS, (Gate(nand2, ("A", "B"), "n1"), Gate(nand2, ("n1", "C"), "n2"),
                             Gate(made_up_cell("sg13g2_inv_1", ("A",), "!A", 1), ("n2",), "X")))
    assert two.sites == three.sites == 9
    assert area.smallest([two, three]) is area.smallest([three, two]) is two


def test_missing_kit_liberty(tmp_path):
    print("\ncheck: a missing kit Liberty file stops with its path")
    path = tmp_path / "absent.lib"
    with pytest.raises(AreaError, match=re.escape(f"{path}: file not found")):
        area.read_kit(path, kit_root() / area.KIT_LEF)


@pytest.mark.parametrize("case, words", [
    ("area_kit_unclosed", ":2: group library (area_kit_unclosed) has no closing brace"),
    ("area_kit_bad_function", ":23: cell sg13g2_nor2_1 pin Y: function '!(A+%B)': stray character '%'"),
])
def test_garbled_kit_liberty(case, words):
    print(f"\ncheck: {case}.lib stops with the line and the fault")
    with pytest.raises(AreaError) as error:
        area.read_kit(CASES / f"{case}.lib", kit_root() / area.KIT_LEF)
    print(f"  {error.value}")
    assert words in str(error.value)


def test_missing_optra_liberty(tmp_path):
    print("\ncheck: a missing OPTRA Liberty file stops with its path")
    with pytest.raises(AreaError, match="file not found"):
        area.optra_cells(tmp_path / "optra_typ_1p20V_25C.lib", ROOT / "lef")


def test_kit_cells_left_out(kit):
    print("\ncheck: the search leaves out registers, fill, three-state, buffers and wider copies, and keeps ties")
    left_out = {kind: {name for name, _ in entries} for kind, entries in kit.left_out.items()}
    kept = {cell.name: cell for cell in kit.cells}
    assert {"sg13g2_dfrbp_1", "sg13g2_dfrbpq_1", "sg13g2_dlhq_1", "sg13g2_lgcp_1"} <= left_out["sequential"]
    assert {"sg13g2_fill_1", "sg13g2_decap_4", "sg13g2_antennanp"} <= left_out["no_output"]
    assert {"sg13g2_ebufn_2", "sg13g2_einvn_2"} <= left_out["three_state"]
    assert {"sg13g2_buf_1", "sg13g2_dlygate4sd3_1"} <= left_out["buffer"]
    assert ("sg13g2_inv_2", "sg13g2_inv_1") in kit.left_out["variant"]
    assert ("sg13g2_and3_2", "sg13g2_and3_1") in kit.left_out["variant"]
    assert {"sg13g2_tiehi", "sg13g2_tielo", "sg13g2_inv_1", "sg13g2_mux4_1"} <= set(kept)
    assert (kept["sg13g2_inv_1"].sites, kept["sg13g2_a22oi_1"].sites, kept["sg13g2_mux4_1"].sites) == (3, 6, 21)
    print(f"  {len(kept)} kept, {sum(map(len, left_out.values()))} left out")


def test_compiled_cells_match_liberty(kit, search):
    print("\ncheck: every kit cell's compiled function gives its Liberty truth table on random columns")
    for cell in kit.cells:
        function = search.functions[cell.name]
        columns = [0x5A3C, 0x0FF0, 0x3333, 0x6969, 0x00FF, 0xF0F0][:len(cell.pins)]
        value = function(*columns) & 0xFFFF
        for bit in range(16):
            pins = {pin: (column >> bit) & 1 for pin, column in zip(cell.pins, columns)}
            assert (value >> bit) & 1 == expression_value(cell.function, pins), (cell.name, bit)
    print(f"  {len(kit.cells)} cells, 16 vectors each")


def test_register_pins_beyond_optra(kit):
    print("\ncheck: the kit registers carry RESET_B, and sg13g2_dfrbp_1 also Q_N, which op_tmrdff_1 lacks")
    own = {"CLK", "D", "Q"}
    for name, extra in (("sg13g2_dfrbp_1", {"RESET_B", "Q_N"}), ("sg13g2_dfrbpq_1", {"RESET_B"})):
        sites, inputs, outputs, ff = kit.registers[name]
        assert set(inputs) | set(outputs) == own | extra, name
        assert ff["clear"] == "!RESET_B"
        print(f"  {name}: {sites} sites, extra pins {sorted(extra)}")


@pytest.mark.parametrize("width, composite, limit, meets", [(11, 13, 11, True), (12, 13, 11, False),
                                                            (79, 94, 79, True), (80, 94, 79, False)])
def test_target_verdict(width, composite, limit, meets):
    print(f"\ncheck: {width} sites against {composite} gives a limit of {limit} and {'meets' if meets else 'misses'}")
    found = area.verdict(width, composite)
    assert (found[0], found[2]) == (limit, meets)
    assert found[1] == pytest.approx(100 * (composite - width) / composite)


def test_report_lists_a_miss(tmp_path):
    print("\ncheck: a cell that misses the 15% target is listed as missing it")
    lef_dir = tmp_path / "lef"
    shutil.copytree(ROOT / "lef", lef_dir)
    path = lef_dir / "op_maj3_1.lef"
    path.write_text(path.read_text().replace("SIZE 5.28 BY 3.78", "SIZE 5.76 BY 3.78"))
    out = tmp_path / "area.md"
    assert area.main(out, ROOT / "lib" / "optra_typ_1p20V_25C.lib", lef_dir) == 0
    text = out.read_text()
    assert text.startswith(f"<!-- Generated by {area.AREA_COMMAND} ")
    row = next(line for line in text.splitlines() if line.startswith("| op_maj3_1 |"))
    print(f"  {row}")
    assert "| 12 |" in row and row.endswith("| 13 | 11 | 7.7% | missed |")
    assert "op_maj3_1 misses the target." in text
    assert "| op_mino3_1 |" in text and "met |" in text


def test_filter_composite_is_stated(kit):
    print("\ncheck: op_tfilt_1's composite is the stated delay cell and C-element voter, 22 sites by the kit LEF")
    network = area.stated_network(kit, "op_tfilt_1", ("A",), "X", "A")
    for gate in network.gates:
        print(f"  {gate.output} = {gate.cell.name} ({gate.cell.sites} sites) on {', '.join(gate.sources)}")
    assert [gate.cell.name for gate in network.gates] == ["sg13g2_dlygate4sd3_1", "sg13g2_nand2_1",
                                                          "sg13g2_o21ai_1", "sg13g2_nand2_1"]
    lef = (kit_root() / area.KIT_LEF).read_text()
    macro = lef[lef.index("MACRO sg13g2_dlygate4sd3_1\n"):]
    assert float(re.search(r"SIZE\s+(\S+)\s+BY", macro).group(1)) == 4.32
    assert network.sites == 9 + 4 + 5 + 4 == 22

    print("check: its X is maj(A, delayed, X) with X fed back, and the limit is 18 sites, 85% of 22")
    for a, delayed, old in itertools.product((0, 1), repeat=3):
        values = {"A": a, "delayed": delayed, "X": old}
        for gate in network.gates[1:]:
            pins = {pin: values[net] for pin, net in zip(gate.cell.pins, gate.sources)}
            values[gate.output] = expression_value(gate.cell.function, pins)
        assert values["X"] == majority(a, delayed, old), (a, delayed, old)
    assert area.verdict(16, network.sites)[::2] == (18, True)

    print("check: the search alone gives X = A a network that only buffers A")
    searched = Search(kit.cells, 1).smallest(0b10, "A", ("A",), "X").network
    print(f"  search: {', '.join(searched.names)}, {searched.sites} sites")
    assert searched.sites < network.sites
    assert all(set(gate.sources) == {"A"} for gate in searched.gates)


def test_stated_composite_that_does_not_filter_stops(kit, monkeypatch):
    print("\ncheck: a stated filter whose voter reads A in place of the delayed A stops, since X then follows A "
          "before the delayed A does")
    spec = dict(area.STATED["op_tfilt_1"])
    spec["gates"] = tuple((net, cell, {pin: ("A" if source == "delayed" else source) for pin, source in pins.items()})
                          if net != "delayed" else (net, cell, pins) for net, cell, pins in spec["gates"])
    monkeypatch.setitem(area.STATED, "op_tfilt_1", spec)
    with pytest.raises(AreaError) as caught:
        area.stated_network(kit, "op_tfilt_1", ("A",), "X", "A")
    print(f"  stated_network raised: {caught.value}")
    assert ("op_tfilt_1: the stated composite gives X=0 for A=0 with X at 1 before and delayed still at the old "
            "input, not 1") in str(caught.value)


def test_report_states_the_filter_composite(tmp_path):
    print("\ncheck: the report gives op_tfilt_1 its stated composite and says why")
    out = tmp_path / "area.md"
    assert area.main(out, ROOT / "lib" / "optra_typ_1p20V_25C.lib", ROOT / "lef") == 0
    text = out.read_text()
    row = next(line for line in text.splitlines() if line.startswith("| op_tfilt_1 |"))
    print(f"  {row}")
    assert row == ("| op_tfilt_1 | X = A, filtered | 16 | sg13g2_dlygate4sd3_1, sg13g2_nand2_1, sg13g2_o21ai_1, "
                   "sg13g2_nand2_1 (stated) | 22 | 18 | 27.3% | met |")
    assert "A filter's composite, marked stated, is given rather than searched" in text
    assert "so the composite is stated rather than searched" in text
    assert "| delayed | sg13g2_dlygate4sd3_1 | 9 | A=A |" in text
    assert "| n2 | sg13g2_o21ai_1 | 5 | A1=A, A2=delayed, B1=X |" in text
