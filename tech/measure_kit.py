#!/usr/bin/env python3
# Row template from the kit cell edges

import argparse
import os
import re
import sys
import tomllib
import xml.etree.ElementTree as ElementTree
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

KIT = "ihp-sg13g2"
LIBRARY = "sg13g2_stdcell"
LAYER_PROPERTIES = "sg13g2.lyp"
GRID_NM = 5
DEFAULT_OUT = Path(__file__).resolve().parent / "row.toml"

# Template layer keys and their names in the kit layer properties
# Pin labels in the kit cells sit on the text purpose, not on the label purpose.
LAYER_NAMES = {
    "Activ": "Activ.drawing",
    "GatPoly": "GatPoly.drawing",
    "Cont": "Cont.drawing",
    "Metal1": "Metal1.drawing",
    "Metal1_pin": "Metal1.pin",
    "Metal1_label": "Metal1.text",
    "Via1": "Via1.drawing",
    "Metal2": "Metal2.drawing",
    "Metal2_pin": "Metal2.pin",
    "Metal2_label": "Metal2.text",
    "pSD": "pSD.drawing",
    "NWell": "NWell.drawing",
    "prBoundary": "prBoundary.boundary",
}
EDGE_LAYERS = ("Activ", "pSD", "NWell", "Metal1")
LABELS = (("Metal1_label", "Metal1_pin"), ("Metal2_label", "Metal2_pin"))


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Edge:
    cell: str
    side: str
    x: int
    outward: int
    bottom: int
    top: int
    width: int

    def __str__(self):
        return f"{self.cell} {self.side}"


class Observations:
    """Values seen at the cell edges, with the edges that showed them."""

    def __init__(self, dbu):
        self.dbu = dbu
        self.values = defaultdict(lambda: defaultdict(list))
        self.notes = []

    def add(self, key, value, where):
        self.values[key][value].append(str(where))

    def describe(self, *keys):
        seen = defaultdict(dict)
        for key in keys:
            for value, places in self.values[key].items():
                seen[value].update(dict.fromkeys(places))
        parts = []
        for value, places in sorted(seen.items(), key=lambda item: -len(item[1])):
            shown = f"{len(places)} places" if len(places) > 6 else ", ".join(places)
            parts.append(f"{self.text(value)} at {shown}")
        return "; ".join(parts)

    def agreed(self, key):
        """The one value that every place shows, or an error naming the places that differ."""
        seen = self.values.get(key)
        if not seen:
            raise KitError(f"no kit cell shows {key}")
        if len(seen) > 1:
            common, *others = sorted(seen.items(), key=lambda item: -len(item[1]))
            differing = "; ".join(f"{', '.join(places)} show {self.text(value)}" for value, places in others)
            raise KitError(
                f"kit cells disagree on {key}: {len(common[1])} places show {self.text(common[0])}, but {differing}"
            )
        return next(iter(seen))

    def covered(self, label, *keys):
        """The reach that every edge covers, noting any spread between the cells."""
        values = {value for key in keys for value in self.values[key]}
        if not values:
            raise KitError(f"no kit cell shows {label}")
        reach = min(values)
        if len(values) > 1:
            spread = "; ".join(f"{key}: {self.describe(key)}" for key in keys) if len(keys) > 1 else self.describe(*keys)
            self.notes.append(f"{label} differs between cells ({spread}); using {self.text(reach)} um, which every edge reaches")
        return reach

    def text(self, value):
        if isinstance(value, tuple):
            return "(" + ", ".join(self.text(item) for item in value) + ")"
        return f"{value * self.dbu:.3f}"


# Kit files

def kit_paths(pdk_root, kit=KIT):
    if not pdk_root:
        raise KitError("PDK_ROOT is not set; set it or pass --pdk-root")
    kit_dir = Path(pdk_root) / kit
    if not kit_dir.is_dir():
        raise KitError(f"kit {kit} not found: there is no directory {kit_dir}")
    library = kit_dir / "libs.ref" / LIBRARY
    paths = {
        "gds": library / "gds" / f"{LIBRARY}.gds",
        "lef": library / "lef" / f"{LIBRARY}.lef",
        "layers": kit_dir / "libs.tech" / "klayout" / "tech" / LAYER_PROPERTIES,
    }
    missing = [str(path) for path in paths.values() if not path.is_file()]
    if missing:
        raise KitError(f"kit {kit} is missing " + ", ".join(missing))
    paths["tech_lef"] = library / "lef" / "sg13g2_tech.lef"
    return paths


def read_layers(path):
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise KitError(f"cannot read {path}: {error}") from None

    numbers = {}
    for entry in root.iter("properties"):
        name = (entry.findtext("name") or "").strip()
        source = re.match(r"\s*(\d+)/(\d+)", entry.findtext("source") or "")
        if name and source:
            numbers[name] = (int(source[1]), int(source[2]))

    missing = [name for name in LAYER_NAMES.values() if name not in numbers]
    if missing:
        raise KitError(f"{path} does not define the layer " + ", ".join(missing))
    return {key: numbers[name] for key, name in LAYER_NAMES.items()}


def read_site(paths):
    sites = {}
    for path in paths:
        if not path.is_file():
            continue
        text = path.read_text(errors="replace")
        for block in re.finditer(r"^\s*SITE\s+(\S+)\s*\n(.*?)^\s*END\s+\1\b", text, re.M | re.S):
            size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", block[2])
            if size and re.search(r"CLASS\s+CORE\b", block[2]):
                sites[block[1]] = (float(size[1]), float(size[2]), path)

    if len(sites) != 1:
        found = ", ".join(sites) or "none"
        raise KitError(f"expected one core site in {', '.join(map(str, paths))}, found {found}")
    name, (width, height, path) = next(iter(sites.items()))
    return name, width, height, path


def read_gds(path):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise KitError(f"cannot read {path}: {error}") from None
    return layout


# Geometry at a cell edge

def edge_intervals(region, edge):
    """The y intervals that a layer covers in a strip 2 dbu wide on the cell edge."""
    height = edge.top - edge.bottom
    strip = db.Box(edge.x - 1, edge.bottom - height, edge.x + 1, edge.top + height)
    pieces = (region & db.Region(strip)).merged()
    return tuple(sorted((p.bbox().bottom - edge.bottom, p.bbox().top - edge.bottom) for p in pieces.each()))


def side_box(edge, distance, interval):
    outer = edge.x + edge.outward * distance
    return db.Box(min(edge.x, outer), edge.bottom + interval[0], max(edge.x, outer), edge.bottom + interval[1])


def reach(region, edge, interval):
    """How far a layer covers the whole interval beyond the cell side."""
    outside = region & db.Region(side_box(edge, edge.width, interval))
    distances = {abs(point.x - edge.x) for polygon in outside.each() for point in polygon.each_point_hull()}
    for distance in sorted(distances, reverse=True):
        if distance and (db.Region(side_box(edge, distance, interval)) - region).is_empty():
            return distance
    return 0


def inside(inner, outer):
    return outer[0] <= inner[0] and inner[1] <= outer[1]


def overlaps(first, second):
    return first[0] < second[1] and second[0] < first[1]


def pick(intervals, test, what):
    chosen = [interval for interval in intervals if test(interval)]
    if len(chosen) != 1:
        raise KitError(f"cannot identify {what} among the edge intervals {intervals}")
    return chosen[0]


# Measurement

def measure(pdk_root, kit=KIT, log=print):
    paths = kit_paths(pdk_root, kit)
    layers = read_layers(paths["layers"])
    site_name, site_width_um, site_height_um, lef_path = read_site([paths["tech_lef"], paths["lef"]])
    layout = read_gds(paths["gds"])
    dbu = layout.dbu
    site_width = round(site_width_um / dbu)
    site_height = round(site_height_um / dbu)
    index = {key: layout.layer(db.LayerInfo(*numbers)) for key, numbers in layers.items()}
    seen = Observations(dbu)
    log(f"reading {paths['gds']}")
    log(f"layers from {paths['layers']}, site {site_name} from {lef_path}")

    # Collect cells with a boundary
    cells, skipped = [], []
    for cell in layout.each_cell():
        boundary = db.Region(cell.begin_shapes_rec(index["prBoundary"])).bbox()
        if boundary.empty():
            skipped.append(cell.name)
            continue
        regions = {key: db.Region(cell.begin_shapes_rec(index[key])).merged() for key in (*EDGE_LAYERS, "Cont")}
        edges = [
            Edge(cell.name, side, x, outward, boundary.bottom, boundary.top, boundary.width())
            for side, x, outward in (("left", boundary.left, -1), ("right", boundary.right, 1))
        ]
        cells.append((cell, boundary, regions, edges))
    if not cells:
        raise KitError(f"no cell in {paths['gds']} has a prBoundary")

    # Check cell size against the site
    off_site = [cell.name for cell, boundary, _, _ in cells if boundary.width() % site_width]
    if off_site:
        raise KitError(f"cell width is not a multiple of the {site_name} width in " + ", ".join(off_site))
    for cell, boundary, _, _ in cells:
        seen.add("cell height", boundary.height(), cell.name)
    height = seen.agreed("cell height")
    if height != site_height:
        raise KitError(f"cell height {height * dbu:.3f} um differs from the {site_name} height {site_height_um} um")

    # Read layer intervals on every edge
    lacking = defaultdict(list)
    for _, _, regions, edges in cells:
        for edge in edges:
            for key in EDGE_LAYERS:
                intervals = edge_intervals(regions[key], edge)
                if intervals:
                    seen.add(f"{key} intervals at the cell edges", intervals, edge)
                else:
                    lacking[key].append(str(edge))
    shows = {(str(edge), key) for _, _, _, edges in cells for edge in edges for key in EDGE_LAYERS} - {
        (place, key) for key, places in lacking.items() for place in places
    }
    edge_view = {key: seen.agreed(f"{key} intervals at the cell edges") for key in EDGE_LAYERS}

    # Identify rails, wells and taps
    rails = edge_view["Metal1"]
    if len(rails) != 2 or rails[0][1] - rails[0][0] != rails[1][1] - rails[1][0]:
        raise KitError(f"expected two Metal1 rails of equal width at the cell edges, found {rails}")
    vss_rail, vdd_rail = rails
    if len(edge_view["NWell"]) != 1:
        raise KitError(f"expected one NWell interval at the cell edges, found {edge_view['NWell']}")
    nwell = edge_view["NWell"][0]
    if len(edge_view["pSD"]) != 2:
        raise KitError(f"expected two pSD intervals at the cell edges, found {edge_view['pSD']}")
    psd_tap, psd_pmos = edge_view["pSD"]
    substrate_tap = pick(
        edge_view["Activ"],
        lambda a: inside(a, psd_tap) and overlaps(a, vss_rail),
        "a substrate tap inside pSD under VSS",
    )
    well_tap = pick(
        edge_view["Activ"],
        lambda a: inside(a, nwell) and overlaps(a, vdd_rail) and not any(overlaps(a, p) for p in edge_view["pSD"]),
        "a well tap in NWell without pSD under VDD",
    )

    # Measure reach beyond the cell sides
    reaches = (
        ("NWell reach", "NWell", nwell),
        ("pSD reach, tap strip", "pSD", psd_tap),
        ("pSD reach, PMOS region", "pSD", psd_pmos),
        ("substrate tap Activ reach", "Activ", substrate_tap),
        ("well tap Activ reach", "Activ", well_tap),
        ("Metal1 rail reach", "Metal1", vss_rail),
        ("Metal1 rail reach", "Metal1", vdd_rail),
    )
    for _, _, regions, edges in cells:
        for edge in edges:
            for key, layer, interval in reaches:
                if (str(edge), layer) in shows:
                    seen.add(key, reach(regions[layer], edge, interval), edge)
    # The kit cells differ in how far NWell and pSD reach past the side, so take the reach that every
    # edge covers and report the spread rather than a typical value.
    nwell_reach = seen.covered("NWell reach beyond the cell side", "NWell reach")
    psd_reach = seen.covered("pSD reach beyond the cell side", "pSD reach, tap strip", "pSD reach, PMOS region")
    substrate_activ_reach = seen.covered("substrate tap Activ reach beyond the cell side", "substrate tap Activ reach")
    well_activ_reach = seen.covered("well tap Activ reach beyond the cell side", "well tap Activ reach")
    seen.covered("Metal1 rail reach beyond the cell side (not used)", "Metal1 rail reach")

    # Check rails run the full cell width
    broken = [
        cell.name
        for cell, boundary, regions, _ in cells
        for rail in rails
        if not (db.Region(db.Box(boundary.left, boundary.bottom + rail[0], boundary.right, boundary.bottom + rail[1]))
                - regions["Metal1"]).is_empty()
    ]
    if broken:
        raise KitError("Metal1 rail does not run the full cell width in " + ", ".join(sorted(set(broken))))

    # Collect tap contacts
    spacings = []
    contact_rows = []
    for cell, boundary, regions, edges in cells:
        for tap_name, tap in (("VSS", substrate_tap), ("VDD", well_tap)):
            band = db.Box(boundary.left - boundary.width(), boundary.bottom + tap[0],
                          boundary.right + boundary.width(), boundary.bottom + tap[1])
            boxes = sorted((p.bbox() for p in regions["Cont"].inside(db.Region(band)).each()), key=lambda b: b.left)
            if not boxes:
                lacking[f"{tap_name} tap contacts"].append(cell.name)
                continue
            for box in boxes:
                seen.add("tap contact size", (box.width(), box.height()), cell.name)
                seen.add(f"{tap_name} tap contact bottom", box.bottom - boundary.bottom, cell.name)
            spacings += [(b.left - a.left, cell.name) for a, b in zip(boxes, boxes[1:])]
            contact_rows.append((cell.name, tap_name, boundary, boxes, edges))
    width, height_contact = seen.agreed("tap contact size")
    if width != height_contact:
        raise KitError(f"tap contacts are not square: {width * dbu:.3f} by {height_contact * dbu:.3f} um")
    vss_bottom = seen.agreed("VSS tap contact bottom")
    vdd_bottom = seen.agreed("VDD tap contact bottom")

    # Find the contact pitch
    if not spacings:
        raise KitError("no kit cell has two tap contacts in a row, so the pitch is unknown")
    pitch = min(spacing for spacing, _ in spacings)
    irregular = sorted({name for spacing, name in spacings if spacing % pitch})
    if irregular:
        raise KitError(f"tap contacts are not on a {pitch * dbu:.3f} um pitch in " + ", ".join(irregular))

    # Measure the contact offset from each cell side
    missing_site = []
    for name, tap_name, boundary, boxes, edges in contact_rows:
        for edge, gap in zip(edges, (boxes[0].left - boundary.left, boundary.right - boxes[-1].right)):
            if gap < pitch:
                seen.add("tap contact offset from the cell side", gap, edge)
            else:
                missing_site.append(f"{edge} ({tap_name})")
    first_left = seen.agreed("tap contact offset from the cell side")
    off_grid = sorted({
        name
        for name, _, boundary, boxes, _ in contact_rows
        for box in boxes
        if (box.left - boundary.left - first_left) % pitch
    })
    if off_grid:
        raise KitError(f"tap contacts are off the {pitch * dbu:.3f} um grid in " + ", ".join(off_grid))
    if missing_site:
        seen.notes.append("no tap contact in the site next to " + ", ".join(missing_site))

    # Check labels sit on pins
    label_count = 0
    for cell, _, _, _ in cells:
        for label, pin in LABELS:
            texts = db.Texts(cell.begin_shapes_rec(index[label]))
            pins = db.Region(cell.begin_shapes_rec(index[pin]))
            stray = [text.string for text in texts.not_interacting(pins).each()]
            if stray:
                raise KitError(f"{cell.name} has {label} text off the {pin} shapes: " + ", ".join(stray))
            label_count += texts.count()

    # Report
    log(f"measured {len(cells)} cells with a prBoundary and their {2 * len(cells)} edges")
    log("cells without a prBoundary, skipped: " + (", ".join(skipped) or "none"))
    for key, places in lacking.items():
        log(f"no {key} at: " + ", ".join(places))
    if not lacking:
        log("every measured edge shows Activ, pSD, NWell and Metal1, and every cell has tap contacts")
    log(f"tap contacts: {width * dbu:.3f} um on a {pitch * dbu:.3f} um pitch, {first_left * dbu:.3f} um from the "
        f"cell side, VSS y {vss_bottom * dbu:.3f} to {(vss_bottom + width) * dbu:.3f}, "
        f"VDD y {vdd_bottom * dbu:.3f} to {(vdd_bottom + width) * dbu:.3f}")
    log(f"checked {label_count} pin labels on their pin shapes")
    for note in seen.notes:
        log("note: " + note)

    def um(value):
        return to_um(value, dbu, log)

    return {
        "site": {"name": site_name, "width": um(site_width), "height": um(height)},
        "layers": {key: list(numbers) for key, numbers in layers.items()},
        "rails": {
            "width": um(vss_rail[1] - vss_rail[0]),
            "vss_y": um((vss_rail[0] + vss_rail[1]) / 2),
            "vdd_y": um((vdd_rail[0] + vdd_rail[1]) / 2),
        },
        "nwell": {"x_extension": um(nwell_reach), "bottom": um(nwell[0]), "top": um(nwell[1])},
        "psd": {
            "x_extension": um(psd_reach),
            "tap_bottom": um(psd_tap[0]),
            "tap_top": um(psd_tap[1]),
            "pmos_bottom": um(psd_pmos[0]),
            "pmos_top": um(psd_pmos[1]),
        },
        "substrate_tap": {
            "activ_bottom": um(substrate_tap[0]),
            "activ_top": um(substrate_tap[1]),
            "activ_x_extension": um(substrate_activ_reach),
        },
        "well_tap": {
            "activ_bottom": um(well_tap[0]),
            "activ_top": um(well_tap[1]),
            "activ_x_extension": um(well_activ_reach),
        },
        "tap_contacts": {
            "size": um(width),
            "pitch": um(pitch),
            "first_left": um(first_left),
            "vss_bottom": um(vss_bottom),
            "vdd_bottom": um(vdd_bottom),
        },
    }


# Template file

def to_um(value, dbu, log=print):
    nm = value * dbu * 1000
    snapped = round(nm / GRID_NM) * GRID_NM
    if abs(nm - snapped) > 1e-6:
        log(f"note: {nm:g} nm rounded to {snapped} nm on the {GRID_NM} nm grid")
    return round(snapped / 1000, 3) + 0.0


def toml_value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, int):
        return str(value)
    text = f"{value:.3f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


def header(kit=KIT):
    return f"# Generated by tech/measure_kit.py from the {LIBRARY} GDS of {kit}; rerun it rather than editing this file."


def format_template(template, kit=KIT):
    lines = [header(kit)]
    for number, (section, values) in enumerate(template.items()):
        if number:
            lines.append("")
        lines.append(f"[{section}]")
        lines += [f"{key} = {toml_value(value)}" for key, value in values.items()]
    return "\n".join(lines) + "\n"


def flatten(template):
    return {f"{section}.{key}": value for section, values in template.items() for key, value in values.items()}


def differences(committed, measured):
    """Keys whose committed value differs from the measured one, as printable lines."""
    old, new = flatten(committed), flatten(measured)
    lines = []
    for key in list(new) + [key for key in old if key not in new]:
        if key not in old:
            lines.append(f"{key}: missing from the committed file, measured {new[key]!r}")
        elif key not in new:
            lines.append(f"{key}: committed {old[key]!r}, not measured")
        elif old[key] != new[key]:
            lines.append(f"{key}: committed {old[key]!r}, measured {new[key]!r}")
    return lines


def check(path, text):
    if not path.is_file():
        raise KitError(f"there is no {path} to check")
    committed_text = path.read_text()
    try:
        committed = tomllib.loads(committed_text)
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"cannot read {path}: {error}") from None

    lines = differences(committed, tomllib.loads(text))
    if committed_text.splitlines()[:1] != text.splitlines()[:1]:
        lines.append("first line: the generated-file comment differs")
    for line in lines:
        print(line)
    print(f"{path}: {len(lines)} differences from the kit" if lines else f"{path} matches the kit")
    return 1 if lines else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the kit cell edges and write the row template.")
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT, help="row template file (default tech/row.toml)")
    parser.add_argument("--check", action="store_true", help="compare with the --out file and write nothing")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT"), help="PDK root (default $PDK_ROOT)")
    parser.add_argument("--kit", default=KIT, help=f"kit name under the PDK root (default {KIT})")
    args = parser.parse_args(argv)

    try:
        text = format_template(measure(args.pdk_root, args.kit), args.kit)
        if args.check:
            return check(args.out, text)
        args.out.write_text(text)
    except KitError as error:
        print(f"measure_kit: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"measure_kit: cannot write {args.out}: {error.strerror}", file=sys.stderr)
        return 2
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
