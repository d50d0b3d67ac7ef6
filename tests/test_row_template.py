# Row template tests

import importlib.util
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tech" / "measure_kit.py"
TEMPLATE = ROOT / "tech" / "row.toml"
NOTCHED_CELL = "sg13g2_dfrbp_1"

spec = importlib.util.spec_from_file_location("measure_kit", SCRIPT)
measure_kit = importlib.util.module_from_spec(spec)
sys.modules["measure_kit"] = measure_kit
spec.loader.exec_module(measure_kit)


@pytest.fixture(scope="module")
def committed():
    with TEMPLATE.open("rb") as file:
        return tomllib.load(file)


@pytest.fixture(scope="module")
def kit_paths():
    return measure_kit.kit_paths(os.environ.get("PDK_ROOT"))


def run_script(*arguments, env=None):
    return subprocess.run(
        [sys.executable, str(SCRIPT), *map(str, arguments)],
        capture_output=True, text=True, env=env, cwd=ROOT,
    )


def assert_clean_failure(result, *names):
    print(f"  exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode != 0
    assert "Traceback" not in result.stderr
    for name in names:
        assert str(name) in result.stderr


def test_template_matches_kit(committed):
    print("\ncheck: measure the kit again and compare every key of tech/row.toml")
    measured = tomllib.loads(measure_kit.format_template(measure_kit.measure(os.environ.get("PDK_ROOT"))))
    for key, value in measure_kit.flatten(measured).items():
        print(f"  {key} = {value!r}, committed {measure_kit.flatten(committed).get(key)!r}")
    assert measure_kit.differences(committed, measured) == []

    print("check: the command line --check accepts the committed file")
    result = run_script("--check")
    print("  " + result.stdout.strip().splitlines()[-1])
    assert result.returncode == 0, result.stdout + result.stderr


def test_missing_gds_is_named(tmp_path):
    (tmp_path / "nokit").mkdir()
    gds = tmp_path / "nokit" / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"

    print(f"\ncheck: kit root {tmp_path} without the GDS fails naming {gds.name}")
    with pytest.raises(measure_kit.KitError, match="sg13g2_stdcell.gds") as caught:
        measure_kit.measure(tmp_path, kit="nokit")
    print(f"  measure() raised: {caught.value}")

    print("check: the command line stops with a message and no template")
    out = tmp_path / "row.toml"
    assert_clean_failure(run_script("--pdk-root", tmp_path, "--kit", "nokit", "--out", out), gds)
    assert not out.exists()


def test_unknown_kit_is_named(tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path))

    print(f"\ncheck: kit name nokit under {tmp_path} fails naming the kit")
    assert_clean_failure(run_script("--kit", "nokit", "--out", tmp_path / "row.toml", env=env), "nokit")

    print(f"check: PDK_ROOT={tmp_path} without {measure_kit.KIT} fails naming the kit")
    assert_clean_failure(run_script("--out", tmp_path / "row.toml", env=env), measure_kit.KIT)


def test_edge_values_are_not_notch_values(committed, kit_paths):
    layout = db.Layout()
    layout.read(str(kit_paths["gds"]))
    cell = layout.cell(NOTCHED_CELL)
    layer = {key: layout.layer(*numbers) for key, numbers in committed["layers"].items()}
    boundary = db.Region(cell.begin_shapes_rec(layer["prBoundary"])).bbox()
    nwell = db.Region(cell.begin_shapes_rec(layer["NWell"])).merged()
    psd = db.Region(cell.begin_shapes_rec(layer["pSD"])).merged()
    dbu = layout.dbu

    print(f"\ncheck: row.toml holds the edge values NWell bottom 1.75 and pSD PMOS bottom 1.76")
    print(f"  nwell.bottom = {committed['nwell']['bottom']}, psd.pmos_bottom = {committed['psd']['pmos_bottom']}")
    assert committed["nwell"]["bottom"] == 1.75
    assert committed["psd"]["pmos_bottom"] == 1.76

    # Read the edges of the notched cell
    for side, x, outward in (("left", boundary.left, -1), ("right", boundary.right, 1)):
        edge = measure_kit.Edge(NOTCHED_CELL, side, x, outward, boundary.bottom, boundary.top, boundary.width())
        nwell_bottom = measure_kit.edge_intervals(nwell, edge)[0][0] * dbu
        psd_bottom = measure_kit.edge_intervals(psd, edge)[-1][0] * dbu
        print(f"  {edge} edge: NWell bottom {nwell_bottom:.3f}, pSD PMOS bottom {psd_bottom:.3f}")
        assert round(nwell_bottom, 3) == committed["nwell"]["bottom"]
        assert round(psd_bottom, 3) == committed["psd"]["pmos_bottom"]

    # Read the interior, one site away from either edge
    site = round(committed["site"]["width"] / dbu)
    inner = db.Region(db.Box(boundary.left + site, boundary.bottom, boundary.right - site, boundary.top))
    tap_top = round(committed["psd"]["tap_top"] / dbu)
    inner_nwell_bottom = (nwell & inner).bbox().bottom * dbu
    inner_psd_bottom = min(p.bbox().bottom for p in (psd & inner).each() if p.bbox().bottom > tap_top) * dbu
    print(f"check: inside {NOTCHED_CELL} the NWell bottom is {inner_nwell_bottom:.3f} "
          f"and the pSD PMOS bottom is {inner_psd_bottom:.3f}, unlike the edge values")
    assert round(inner_nwell_bottom, 3) != committed["nwell"]["bottom"]
    assert round(inner_psd_bottom, 3) != committed["psd"]["pmos_bottom"]


# Small kit written by the test

def draw_cell(layout, name, template, sites, nwell_bottom=None, nwell_extension=None):
    cell = layout.create_cell(name)
    site, height = template["site"]["width"], template["site"]["height"]
    width = sites * site

    def box(key, left, bottom, right, top):
        cell.shapes(layout.layer(*template["layers"][key])).insert(db.DBox(left, bottom, right, top))

    # Draw boundary, rails and wells
    box("prBoundary", 0, 0, width, height)
    half = template["rails"]["width"] / 2
    for net, y in (("VSS", template["rails"]["vss_y"]), ("VDD", template["rails"]["vdd_y"])):
        box("Metal1", 0, y - half, width, y + half)
        box("Metal1_pin", 0, y - half, width, y + half)
        label = db.DText(net, db.DTrans(db.DVector(width / 2, y)))
        cell.shapes(layout.layer(*template["layers"]["Metal1_label"])).insert(label)
    nwell = template["nwell"]
    extension = nwell["x_extension"] if nwell_extension is None else nwell_extension
    bottom = nwell["bottom"] if nwell_bottom is None else nwell_bottom
    box("NWell", -extension, bottom, width + extension, nwell["top"])
    psd = template["psd"]
    for low, high in ((psd["tap_bottom"], psd["tap_top"]), (psd["pmos_bottom"], psd["pmos_top"])):
        box("pSD", -psd["x_extension"], low, width + psd["x_extension"], high)

    # Draw taps and contacts
    contacts = template["tap_contacts"]
    for tap, contact_bottom in (("substrate_tap", contacts["vss_bottom"]), ("well_tap", contacts["vdd_bottom"])):
        reach = template[tap]["activ_x_extension"]
        box("Activ", -reach, template[tap]["activ_bottom"], width + reach, template[tap]["activ_top"])
        for k in range(sites):
            left = contacts["first_left"] + k * contacts["pitch"]
            box("Cont", left, contact_bottom, left + contacts["size"], contact_bottom + contacts["size"])


def write_small_kit(root, committed, kit_paths, odd_cell=False):
    library = root / "nokit" / "libs.ref" / "sg13g2_stdcell"
    tech = root / "nokit" / "libs.tech" / "klayout" / "tech"
    for folder in (library / "gds", library / "lef", tech):
        folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_paths["lef"], library / "lef")
    shutil.copy(kit_paths["layers"], tech)

    layout = db.Layout()
    layout.dbu = 0.001
    draw_cell(layout, "small_a", committed, 2)
    draw_cell(layout, "small_b", committed, 3)
    draw_cell(layout, "small_wide_nwell", committed, 1, nwell_extension=committed["nwell"]["x_extension"] + 0.06)
    if odd_cell:
        draw_cell(layout, "small_notched", committed, 2, nwell_bottom=committed["nwell"]["bottom"] - 0.01)
    layout.write(str(library / "gds" / "sg13g2_stdcell.gds"))


def test_small_kit_round_trip(tmp_path, committed, kit_paths):
    write_small_kit(tmp_path, committed, kit_paths)
    log = []

    print("\ncheck: cells drawn from row.toml measure back to the same template")
    measured = tomllib.loads(measure_kit.format_template(measure_kit.measure(tmp_path, "nokit", log.append)))
    for line in log:
        print("  " + line)
    assert measure_kit.differences(committed, measured) == []

    print("check: a cell with a wider NWell is reported, not used")
    assert any("small_wide_nwell" in line for line in log)


def test_disagreeing_cell_is_named(tmp_path, committed, kit_paths):
    write_small_kit(tmp_path, committed, kit_paths, odd_cell=True)

    print("\ncheck: a cell whose NWell bottom differs at its edges stops the measurement, naming it")
    with pytest.raises(measure_kit.KitError) as caught:
        measure_kit.measure(tmp_path, "nokit", log=lambda line: None)
    print(f"  measure() raised: {caught.value}")
    assert "small_notched left" in str(caught.value) and "small_notched right" in str(caught.value)
    assert "small_a" not in str(caught.value)

    result = run_script("--pdk-root", tmp_path, "--kit", "nokit", "--out", tmp_path / "row.toml")
    assert_clean_failure(result, "small_notched")
