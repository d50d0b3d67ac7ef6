# Drawing, search, Liberty and characterisation limit tests

import math
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

from optra.char import char, datasheet, liberty, logic, measure
from optra.char.liberty import Cell, Library, LibertyError, Pin, Table, Timing
from optra.layout import devices, diffusion, route
from optra.layout.diffusion import DiffColumn, Finger, GateColumn
from optra.geometry import Rect, check_spacing
from optra.netlist import read_cell
from optra.tech import Tech

ROOT = Path(__file__).resolve().parents[1]

CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def tech():
    return Tech()


def finger(name, kind, w):
    rail = "VSS" if kind == "n" else "VDD"
    return Finger(name, kind, "A", "X", rail, w, 130)


def breaks(order):
    return sum(1 for step in order if step[0] == "break")


def test_spacing_exactly_at_space_is_clean(tech):
    space = tech.metal1_space
    rules = {"Metal1": (space, "M1.b")}
    first = Rect("Metal1", 0, 0, 160, 500, "A")
    dx, dy = 3 * space // 5, 4 * space // 5

    # Second corner beside, above and diagonal
    for at_xy, closer_xy in (((160 + space, 0), (155 + space, 0)), ((0, 500 + space), (0, 495 + space)),
                             ((160 + dx, 500 + dy), (155 + dx, 500 + dy))):
        print(f"check: Metal1 of two nets {space} nm apart, corner at {at_xy}, is clean; at {closer_xy} one fault")
        at = Rect("Metal1", *at_xy, at_xy[0] + 160, at_xy[1] + 500, "B")
        closer = Rect("Metal1", *closer_xy, closer_xy[0] + 160, closer_xy[1] + 500, "B")
        for pair in ((first, at), (at, first)):
            assert check_spacing(pair, rules, {}) == []
        for pair in ((first, closer), (closer, first)):
            assert len(check_spacing(pair, rules, {})) == 1

    space = tech.gate_poly_activ_space
    print(f"check: Activ {space} nm (Gat.d) either side of GatPoly is clean, 5 nm closer is one fault")
    cross = {("GatPoly", "Activ"): (space, "Gat.d")}
    poly = Rect("GatPoly", 0, 0, 130, 500, "G")
    for at, toward in ((Rect("Activ", 130 + space, 0, 430 + space, 500, "S"), -5),
                       (Rect("Activ", -300 - space, 0, -space, 500, "S"), 5)):
        closer = at.moved(toward)
        for pair in ((poly, at), (at, poly)):
            assert check_spacing(pair, {}, cross) == []
        for pair in ((poly, closer), (closer, poly)):
            assert len(check_spacing(pair, {}, cross)) == 1


@pytest.mark.parametrize("pitch", [500, 400])
def test_wide_activ_steps_a_drain_extension_from_its_gate(tech, pitch):
    # Narrow, wide, narrow N fingers in one strip, so the wide one steps on both sides
    narrow, wide = finger("MN0", "n", 500), finger("MN1", "n", 740)
    columns = [DiffColumn(n="VSS"), GateColumn("A", n=narrow), DiffColumn(n="X"),
               GateColumn("A", n=wide), DiffColumn(n="VSS"), GateColumn("A", n=finger("MN2", "n", 500)),
               DiffColumn(n="X")]
    positions = [k * pitch // 2 for k in range(len(columns))]
    rows = route.Rows(tech, columns)
    half_l = wide.l // 2
    step = half_l + tech.activ_extension
    far = pitch - half_l - tech.gate_poly_activ_space
    expected = min(step, far)
    limit = "Act.c" if step <= far else "Gat.d from the narrower gate"
    print(f"check: gate pitch {pitch} nm, the wide finger's Activ ends {expected} nm from its gate on both sides ({limit})")

    activ = [r for r in devices.diffusion_fill(rows, positions) if r.owner == 3]
    centre = positions[3]
    print(f"  Activ {activ[0].x0 - centre} to {activ[0].x1 - centre} nm from the gate centre")
    assert len(activ) == 1
    assert (activ[0].x0, activ[0].x1) == (centre - expected, centre + expected)
    assert (activ[0].y0, activ[0].y1) == rows.finger_span(wide)


def test_edge_margin_is_half_space_rounded_up(tech):
    spaces = {"Activ": tech.activ_space, "GatPoly": tech.gate_poly_space, "Metal1": tech.metal1_space,
              "Metal2": tech.metal2_space, "Cont": tech.cont_space, "Via1": tech.via1_space}
    for layer, space in spaces.items():
        expected = math.ceil(math.ceil(space / 2) / 5) * 5
        print(f"check: {layer} edge margin is {expected} nm for a space of {space} nm")
        assert tech.edge_margin[layer] == expected


@pytest.mark.parametrize("kind", ["n", "p"])
def test_gate_tracks_clear_both_fingers(tech, kind):
    half = tech.cont_size // 2
    exact = []
    print(f"check: over every {kind.upper()} finger width, gate tracks keep the contact "
          f"{tech.gate_cont_clear} nm from both fingers and the next track out does not")
    for w in range(150, tech.max_finger[kind] + 1, 5):
        n = finger("MN0", "n", w if kind == "n" else 300)
        p = finger("MP0", "p", w if kind == "p" else 300)
        rows = route.Rows(tech, [DiffColumn(), GateColumn("A", n=n, p=p), DiffColumn()])
        n_top = rows.finger_span(n)[1]
        p_bottom = rows.finger_span(p)[0]

        def clear(k):
            y = rows.tracks[k]
            return min(y - half - n_top, p_bottom - (y + half))

        tracks = rows.gate_tracks(1)
        assert tracks, f"W {w}: no gate track"
        assert tracks == list(range(tracks[0], tracks[-1] + 1))
        assert all(clear(k) >= tech.gate_cont_clear for k in tracks), \
            f"W {w}: tracks {tracks} clear by {[clear(k) for k in tracks]} nm"
        for k in (tracks[0] - 1, tracks[-1] + 1):
            if 0 <= k < len(rows.tracks):
                assert clear(k) < tech.gate_cont_clear, f"W {w}: track {k} clears but is not returned"
        exact += [w for k in tracks if clear(k) == tech.gate_cont_clear]

    print(f"  contact exactly {tech.gate_cont_clear} nm from the finger at W {exact}")
    assert exact


@pytest.mark.parametrize("name", ["cells/op_mino3_1.cdl", "cells/op_maj3_1.cdl", "tests/cases/nand2.cdl"])
def test_euler_cells_order_without_break(tech, name):
    fingers = diffusion.fold(read_cell(ROOT / name).devices, tech.max_finger)
    orders = diffusion.common_orders(fingers)
    counts = [breaks(order) for order in orders]
    print(f"check: every one of the {len(orders)} common orders of {name} has no break")
    assert orders
    assert set(counts) == {0}


def test_three_inverters_order_with_one_break(tech):
    fingers = diffusion.fold(read_cell(CASES / "three_inverters.cdl").devices, tech.max_finger)
    orders = diffusion.common_orders(fingers)
    counts = [breaks(order) for order in orders]
    print(f"check: three inverters on one rail need one break, and each of {len(orders)} orders has exactly one")
    assert orders
    assert set(counts) == {1}


def test_metal2_trunk_stretched_to_area(tech):
    least = -(-tech.metal2_area // tech.m2_width)
    rows = route.Rows(tech, [GateColumn("A"), DiffColumn(), GateColumn("A")])
    choices = {"A": route.Choice("M2", 3)}
    short = {"A": route.Net("A", [route.Terminal(0, "g"), route.Terminal(1, "n")])}
    long = {"A": route.Net("A", [route.Terminal(0, "g"), route.Terminal(2, "g")])}

    print(f"check: a Metal2 trunk between adjacent columns grows to at least M2.d, "
          f"{least} nm long, and by less than 10 nm more")
    for pitch in range(100, least - tech.m2_landing_long + 5, 5):
        (trunk,) = route.trunk_shapes(rows, short, choices, [0, pitch, 2 * pitch])
        assert trunk.area >= tech.metal2_area, f"columns {pitch} nm apart: area {trunk.area} nm2"
        assert trunk.width - least < 10, f"columns {pitch} nm apart: length {trunk.width} nm"
        assert trunk.x0 % 5 == 0 and trunk.x1 % 5 == 0

    print("check: a trunk across three columns 500 nm apart is not stretched")
    (trunk,) = route.trunk_shapes(rows, long, choices, [0, 500, 1000])
    half = tech.m2_landing_long // 2
    assert (trunk.x0, trunk.x1) == (-half, 1000 + half)


def test_gate_poly_reaches_contact_pad(tech):
    pad = tech.gate_pad // 2

    # P-only gate with its contact below the finger, N-only gate with its contact above
    for kind, w in (("p", 1120), ("n", 740)):
        column = GateColumn("A", **{kind: finger("M0", kind, w)})
        rows = route.Rows(tech, [DiffColumn(), column, DiffColumn()])
        for track in rows.gate_tracks(1):
            y = rows.tracks[track]
            shapes = devices.gate_column_shapes(rows, 1, column, y, False, False)
            (poly,) = [r for r in shapes if r.layer == "GatPoly" and r.width == column.length]
            span = rows.finger_span(column.p or column.n)
            if kind == "p":
                print(f"check: P-only gate poly reaches down to {y - pad} for a contact at {y}")
                assert (poly.y0, poly.y1) == (y - pad, span[1] + tech.gate_poly_endcap)
            else:
                print(f"check: N-only gate poly reaches up to {y + pad} for a contact at {y}")
                assert (poly.y0, poly.y1) == (span[0] - tech.gate_poly_endcap, y + pad)


def columns_of(name, tech):
    fingers = diffusion.fold(read_cell(ROOT / name).devices, tech.max_finger)
    return [diffusion.columns_from_order(order, ()) for order in diffusion.common_orders(fingers)]


@pytest.mark.parametrize("name", ["cells/op_mino3_1.cdl", "cells/op_maj3_1.cdl", "tests/cases/nand2.cdl",
                                  "tests/cases/three_inverters.cdl"])
def test_strip_search_stops_inside_the_row(tech, name):
    """The search for a strip's first gate steps back two columns while it finds a gate of the same row
    there. Its bound start - 2 >= 0 never decides the result: every column list comes from
    columns_from_order, which begins with a diffusion column and closes every gate with one, so at
    start = 1 the column two back, read as the last column, is a diffusion column and the search stops
    there too."""
    orders = columns_of(name, tech)
    print(f"check: each of the {len(orders)} column lists of {name} begins and ends with a diffusion column, "
          f"and every strip starts at a gate of its own row")
    assert orders
    for columns in orders:
        assert isinstance(columns[0], DiffColumn) and isinstance(columns[-1], DiffColumn)
        for index, column in enumerate(columns):
            if not isinstance(column, GateColumn):
                continue
            for row in ("n", "p"):
                if getattr(column, row):
                    start = devices._strip_id(columns, index, row)
                    assert 1 <= start <= index
                    assert isinstance(columns[start], GateColumn) and getattr(columns[start], row)


# Liberty reader and writer

def small_table(offset):
    return Table([0.01, 0.1], [0.001, 0.01], [[offset, offset + 0.01], [offset + 0.02, offset + 0.03]])


def buffer_library(comment="op_buf_1: made up for the reader tests"):
    arc = Timing("A", "positive_unate", small_table(0.02), small_table(0.015), small_table(0.025),
                 small_table(0.018), small_table(0.002), small_table(0.003))
    pins = [Pin("A", "input", 0.002), Pin("X", "output", function="A", max_capacitance=0.3, timing=[arc])]
    cell = Cell("op_buf_1", 4 * 0.48 * 3.78, [("!A", 50.0), ("A", 51.0)], pins, comment=comment)
    return Library("optra_typ_1p20V_25C", 1, 1.2, 25, [cell], "python -m optra char")


@pytest.mark.parametrize("name", ["draws_1220_no_value", "draws_1220_no_value_at_end"])
def test_attribute_without_value_names_its_line(name):
    path = CASES / f"{name}.lib"
    print(f"\ncheck: {path.name} stops with LibertyError at line 5, attribute area has no value")
    with pytest.raises(LibertyError) as caught:
        liberty.read(path)
    print(f"  read raised: {caught.value}")
    assert str(caught.value) == f"{path}:5: attribute area has no value"


def test_comment_text_runs_between_its_marks(tmp_path):
    print("\ncheck: a comment's text runs from just after /* to just before */, with or without spaces")
    root = liberty.parse("/*header*/\nlibrary (case_comments) {\n  /*tight*/\n  /* spaced */\n}\n", "inline")
    print(f"  header {root.header}, comments {root.comments}")
    assert root.header == ["header"]
    assert root.comments == ["tight", " spaced "]

    # Cell comment written without a space after its opening mark
    library = buffer_library()
    path = tmp_path / "tight.lib"
    path.write_text(liberty.write(library).replace("/* op_buf_1", "/*op_buf_1"))
    comment = liberty.read(path).cells[0].comment
    print(f"  cell comment read back: {comment!r}")
    assert comment == library.cells[0].comment


def test_internal_power_needs_timing_of_its_pin(tmp_path):
    path = CASES / "draws_1220_orphan_power.lib"
    print(f"\ncheck: {path.name}, with internal_power from A, B and C but timing from A and B only, "
          f"stops at the group of C")
    with pytest.raises(LibertyError) as caught:
        liberty.read(path)
    print(f"  read raised: {caught.value}")
    assert str(caught.value) == f"{path}:209: pin X has internal_power but no timing related to C"

    print("check: a buffer, whose only internal_power has the timing of the same pin, reads back")
    library = buffer_library()
    again = tmp_path / "buffer.lib"
    again.write_text(liberty.write(library))
    (arc,) = liberty.read(again).cells[0].pins[1].timing
    assert arc.related_pin == "A"
    assert sum(arc.fall_power.values, []) == pytest.approx(sum(small_table(0.003).values, []))


TABLE_FAULTS = [
    ("a row missing", [[0.025, 0.035]]),
    ("a row too many", [[0.025, 0.035], [0.045, 0.055], [0.065, 0.075]]),
    ("a short row", [[0.025, 0.035], [0.045]]),
    ("a long row", [[0.025, 0.035, 0.04], [0.045, 0.055]]),
]


@pytest.mark.parametrize("fault, values", TABLE_FAULTS, ids=[fault[0] for fault in TABLE_FAULTS])
def test_writer_refuses_table_of_wrong_shape(fault, values):
    library = buffer_library()
    library.cells[0].pins[1].timing[0].cell_fall = Table([0.01, 0.1], [0.001, 0.01], values)
    print(f"\ncheck: a 2x2 cell_fall table with {fault} is not written")
    with pytest.raises(ValueError) as caught:
        liberty.write(library)
    print(f"  write raised: {caught.value}")
    assert str(caught.value) == "op_buf_1 X from A cell_fall: values are not 2x2"


# Characterisation limit and datasheet plot

def documented_limit_ns():
    found = re.search(r"runs to its (\d+) ns limit", (ROOT / "doc" / "budget.md").read_text())
    assert found, "doc/budget.md gives no transient limit"
    return int(found.group(1))


def test_unsettled_run_stops_at_documented_limit(monkeypatch):
    limit = documented_limit_ns()
    corner = char.corners()[0]
    netlist = CASES / "draws_1220_unsettled.spice"
    monkeypatch.setattr(char, "extracted", lambda cell, folder=None: netlist)
    cell = read_cell(ROOT / "cells" / "op_maj3_1.cdl")
    output = cell.outputs[0]
    arc = logic.arcs(cell.inputs, output, logic.truth_table(cell)[output])[0]
    job = char.table_job(corner, "op_maj3_1", arc, arc.side_states[0], transitions=[0.01], loads=[0.001],
                         suffix="_unsettled")
    print(f"\ncheck: an output held at half the supply runs to the {limit} ns limit of doc/budget.md, "
          f"and characterisation stops naming that limit")
    with pytest.raises(char.CharError) as caught:
        char.run_job(job)
    message = str(caught.value)
    print(f"  run_job raised: {message}")
    assert message.endswith(f"/{job.runs[0].name}.dat: {arc.output} did not settle within {limit} ns")

    # Both runs of the deck end at the limit
    folder = ROOT / "build" / "char" / corner.name / "op_maj3_1" / job.name
    for run in job.runs:
        data = measure.read_wrdata(folder / f"{run.name}.dat", run.vectors)
        last = data["time"][-1] * 1e9
        print(f"  {run.name}: last sample at {last:.4f} ns, {arc.output} at {data[run.vectors[1]][-1]:.3f} V")
        assert last == pytest.approx(limit, abs=1e-3)


def plot_parts(svg):
    """Frame top and bottom, the points of every polyline, and the delay axis labels with their y."""
    space = {"svg": "http://www.w3.org/2000/svg"}
    root = ElementTree.fromstring(svg)
    frame = root.find("svg:rect", space)
    top = float(frame.get("y"))
    bottom = top + float(frame.get("height"))
    lines = [[tuple(float(v) for v in point.split(",")) for point in line.get("points").split()]
             for line in root.findall("svg:polyline", space)]
    labels = [(float(text.text), float(text.get("y"))) for text in root.findall("svg:text", space)
              if text.get("text-anchor") == "end"]
    return top, bottom, lines, labels


@pytest.mark.parametrize("slowest", [0.12, 0.215, 0.42, 2.7])
def test_delay_plot_stays_in_its_frame(slowest):
    loads = [0.001, 0.005, 0.015, 0.035, 0.075, 0.15, 0.3]
    slow = [slowest * (0.2 + 0.8 * k / 6) for k in range(7)]
    fast = [slowest * 0.5 * k / 6 for k in range(7)]
    for series in ([("slow", "#b03a2e", slow), ("fast", "#1f4e9c", fast)],
                   [("fast", "#1f4e9c", fast), ("slow", "#b03a2e", slow)]):
        print(f"\ncheck: delays up to {slowest} ns, series {series[0][0]} first, plot inside the frame, "
              f"zero on its bottom edge and rising upwards")
        top, bottom, lines, labels = plot_parts(datasheet.svg_plot("op_buf_1", series, loads))
        print(f"  frame from y {top} to {bottom}, axis labels {[text for text, _ in labels]}")
        for (_, _, values), points in zip(series, lines):
            ys = [y for _, y in points]
            assert all(top <= y <= bottom for y in ys), f"points at y {ys}"
            assert all(a > b for a, b in zip(ys, ys[1:]))
        assert lines[[name for name, _, _ in series].index("fast")][0][1] == pytest.approx(bottom, abs=0.05)

        # Axis from zero at the bottom to at least the slowest delay at the top
        assert labels[0][0] == 0 and labels[0][1] - 4 == pytest.approx(bottom, abs=0.05)
        assert labels[-1][0] >= slowest and labels[-1][1] - 4 == pytest.approx(top, abs=0.05)
