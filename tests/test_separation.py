# Replica separation tests

import shutil
from pathlib import Path

import pytest

from optra.layout import separation
from optra.layout.separation import SeparationError, closest, gap, read_listing, replica_nets

CASES = Path(__file__).resolve().parent / "cases"
STATES = replica_nets(("STATE",))
STORAGE = replica_nets(separation.STORAGE)


def both_orders(pieces, nets):
    """Separation of the pieces as listed and reversed; both must agree."""
    forward = separation.separation(pieces, nets)
    backward = separation.separation(list(reversed(pieces)), nets)
    print(f"  as listed: {forward}")
    print(f"  reversed:  {backward}")
    assert forward == backward
    return forward


def run_main(capsys, build_dir):
    """Exit code, stdout and stderr of the command on op_tmrdff_1, shown as the test runs."""
    earlier = capsys.readouterr()
    code = separation.main(["op_tmrdff_1", "--build-dir", str(build_dir)])
    out, err = capsys.readouterr()
    with capsys.disabled():
        print(earlier.out + out + err, end="")
    return code, out, err


def with_listing(tmp_path, case):
    """A build folder whose op_tmrdff_1 listing is the case file."""
    layout = tmp_path / "layout"
    layout.mkdir()
    shutil.copy(CASES / case, layout / "op_tmrdff_1.diffusion.txt")
    return tmp_path


@pytest.mark.parametrize("far, expected", [
    ((600, 0, 900, 420), 300.0),
    ((600, 820, 900, 1240), 500.0),
])
def test_known_gap(far, expected):
    pieces = [("STATE0", 0, 0, 300, 420), ("STATE1", *far), ("STATE2", 9000, 0, 9300, 420)]
    print(f"\ncheck: STATE0 (0, 0, 300, 420) and STATE1 {far} are {expected:g} nm apart in both orders")
    found = both_orders(pieces, STATES)
    assert found.distance == expected
    assert found.replicas == (0, 1) and found.nets == ("STATE0", "STATE1")
    assert found.rects == ((0, 0, 300, 420), far)

    print("check: closest gives the same with replica 1's group first")
    groups = {1: [("STATE1", far)], 0: [("STATE0", (0, 0, 300, 420))]}
    assert closest(groups) == closest(dict(reversed(groups.items()))) == found


def test_smallest_of_unequal_gaps():
    pieces = [
        ("STATE0", 0, 0, 300, 420),
        ("STATE0", 350, 0, 650, 420),
        ("STATE1", 1350, 0, 1650, 420),
        ("STATE2", 0, 820, 300, 1240),
    ]
    print("\ncheck: gaps of 700 nm (replicas 0, 1), 400 nm (0, 2) and 50 nm within replica 0 give 400 nm")
    found = both_orders(pieces, STATES)
    assert found.distance == 400.0
    assert found.replicas == (0, 2) and found.rects == ((0, 0, 300, 420), (0, 820, 300, 1240))


def test_touching_is_zero():
    base = (0, 0, 300, 420)
    print("\ncheck: rectangles that share an edge, a corner or area are 0 nm apart")
    for other in ((300, 0, 600, 420), (300, 420, 600, 840), (200, 100, 500, 300)):
        print(f"  {base} and {other}: {gap(base, other)}, reversed {gap(other, base)}")
        assert gap(base, other) == gap(other, base) == 0
    found = both_orders([("SN0", *base), ("M1", 300, 420, 600, 840), ("MB2", 5000, 0, 5300, 420)], {
        0: ["SN0"], 1: ["M1"], 2: ["MB2"]})
    assert found.distance == 0 and found.replicas == (0, 1)


def test_fewer_than_two_replicas_fail():
    print("\ncheck: closest raises SeparationError when only replica 0 has pieces")
    with pytest.raises(SeparationError, match="1 replica") as caught:
        closest({0: [("STATE0", (0, 0, 300, 420))], 1: [], 2: []})
    print(f"  closest raised: {caught.value}")


def test_listing_figures(tmp_path, capsys):
    path = CASES / "separation_good.txt"
    print(f"\ncheck: {path.name} gives 1.700 um for the STATE nets and 0.725 um for the storage nets")
    pieces = read_listing(path)
    states = separation.separation(pieces, STATES)
    storage = separation.separation(pieces, STORAGE)
    print(f"  STATE nets: {states}")
    print(f"  storage nets: {storage}")
    assert (states.distance, states.replicas, states.nets) == (1700.0, (0, 1), ("STATE0", "STATE1"))
    assert (storage.distance, storage.replicas, storage.nets) == (725.0, (0, 1), ("STATE0", "M1"))

    print("check: the command prints both figures and returns 0")
    code, out, _ = run_main(capsys, with_listing(tmp_path, path.name))
    assert code == 0
    assert "STATE nets: 1.700 um between replicas 0 and 1, STATE0 (1.200, 0.000, 1.500, 0.420)" in out
    assert "storage nets: 0.725 um between replicas 0 and 1, STATE0" in out


def test_missing_net_fails(tmp_path, capsys):
    path = CASES / "separation_missing_net.txt"
    print(f"\ncheck: {path.name}, without MB1, fails for the storage nets naming MB1")
    pieces = read_listing(path)
    with pytest.raises(SeparationError, match=r"no Activ piece of MB1 \(replica 1\)") as caught:
        separation.separation(pieces, STORAGE)
    print(f"  separation raised: {caught.value}")

    print("check: the command prints the error and returns 2")
    code, _, err = run_main(capsys, with_listing(tmp_path, path.name))
    assert code == 2
    assert err.startswith("error: ") and "MB1" in err


@pytest.mark.parametrize("case, line, words", [
    ("separation_garbled.txt", 4, "'12O0' is not an integer"),
    ("separation_short_line.txt", 3, "4 fields"),
    ("separation_empty_rect.txt", 3, "empty rectangle"),
])
def test_garbled_line_fails(case, line, words):
    path = CASES / case
    print(f"\ncheck: {case} fails naming line {line}")
    with pytest.raises(SeparationError) as caught:
        read_listing(path)
    print(f"  read_listing raised: {caught.value}")
    assert f"{path}:{line}: {words}" in str(caught.value)


def test_empty_listing_fails():
    path = CASES / "separation_no_pieces.txt"
    print(f"\ncheck: {path.name}, with comments only, fails")
    with pytest.raises(SeparationError, match="no Activ pieces") as caught:
        read_listing(path)
    print(f"  read_listing raised: {caught.value}")


def test_missing_file_fails(tmp_path, capsys):
    path = tmp_path / "layout" / "op_tmrdff_1.diffusion.txt"
    print(f"\ncheck: a missing listing {path} fails naming the file")
    with pytest.raises(SeparationError, match="file not found") as caught:
        read_listing(path)
    print(f"  read_listing raised: {caught.value}")
    assert str(path) in str(caught.value)

    print("check: the command prints the error and returns 2")
    code, _, err = run_main(capsys, tmp_path)
    assert code == 2 and err == f"error: {path}: file not found\n"


def test_listed_nets_agree_with_the_contacts(built_layout):
    layout = built_layout("op_mino3_1")
    metal = [r for r in layout.shapes if r.layer == "Metal1"]
    contacts = [r for r in layout.shapes if r.layer == "ContD"]
    print(f"check: each of {len(layout.diffusion)} listed Activ pieces of op_mino3_1 carries the net of the "
          "Metal1 over its contacts")
    checked = 0
    for net, x0, y0, x1, y1 in layout.diffusion:
        inside = [c for c in contacts if x0 <= c.x0 and c.x1 <= x1 and y0 <= c.y0 and c.y1 <= y1]
        for c in inside:
            over = {m.net for m in metal if m.x0 <= c.x0 and c.x1 <= m.x1 and m.y0 <= c.y0 and c.y1 <= m.y1}
            assert over == {net}, (net, c, over)
            checked += 1
    print(f"  {checked} contacts agree")
    assert checked >= len({p[0] for p in layout.diffusion})
