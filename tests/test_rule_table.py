# Rule table tests

import json
import re
import tomllib
from pathlib import Path

import pytest

from optra.layout.cell import digest, synthesise, to_gds
from optra.netlist import read_cell
from optra.tech import RULES, Tech, TechError, kit_root

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("op_mino3_1", "op_maj3_1")
DECK_VALUES = "sg13g2_tech_default.json"
MAXIMAL = "sg13g2_maximal.drc"
STEP = 0.005

with RULES.open("rb") as handle:
    TABLE = tomllib.load(handle)

OUTPUT_LINE = re.compile(r"""output\(\s*(["'])(?P<rule>[^"'#]+)\1\s*,\s*"(?P<text>[^"]*)"\s*\)""")
TRAILING_VALUE = re.compile(r"=\s*([0-9]+(?:\.[0-9]+)?)\s*(?:µm²|µm|um)?\s*$")
RULE_BLOCK = re.compile(r"""logger\.info\(\s*["']Executing rule (?P<name>[^"']+)["']""")
RULE_KEY = re.compile(r"""drc_rules\[\s*["'](\w+)["']\s*\]""")
LOOP_NUMBER = re.compile(r"(\w+)\s*=\s*(?:index\s*\+\s*(\w+)|(\w+)\s*\+\s*index)\b")


def json_key(rule):
    """Key of the deck's value file for a rule: Metal2-5 use Mn_*, Via2 and up Vn_*."""
    layer, _, suffix = rule.partition(".")
    number = re.fullmatch(r"([MV])(\d+)", layer)
    if number and number.group(1) == "M" and 2 <= int(number.group(2)) <= 5:
        layer = "Mn"
    elif number and number.group(1) == "V" and int(number.group(2)) >= 2:
        layer = "Vn"
    return f"{layer}_{suffix.replace('.', '_')}"


def rounded(value):
    return round(float(value), 6)


def write_table(path, table):
    lines = []
    for key, entry in table.items():
        fields = ", ".join(f'{name} = "{value}"' if isinstance(value, str) else f"{name} = {value!r}"
                           for name, value in entry.items())
        lines.append(f"{key} = {{{fields}}}")
    path.write_text("\n".join(lines) + "\n")
    return path


def build_digests(tech):
    """Digest of each cell, or the exception its build raised."""
    result = {}
    for name in CELLS:
        try:
            layout = synthesise(read_cell(ROOT / "cells" / f"{name}.cdl"), tech)
            result[name] = digest(to_gds(layout, tech))
        except Exception as error:
            result[name] = error
    return result


# Kit deck

@pytest.fixture(scope="module")
def rule_decks():
    return kit_root() / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks"


@pytest.fixture(scope="module")
def deck_json(rule_decks):
    return json.loads((rule_decks / DECK_VALUES).read_text())["drc_rules"]


@pytest.fixture(scope="module")
def deck_text(rule_decks):
    """Values written literally in output lines, as rule -> {value: [files]}."""
    found = {}
    for path in sorted(rule_decks.rglob("*.drc")):
        for match in OUTPUT_LINE.finditer(path.read_text(encoding="utf-8")):
            value = TRAILING_VALUE.search(match["text"])
            if value:
                files = found.setdefault(match["rule"], {}).setdefault(rounded(value.group(1)), [])
                files.append(str(path.relative_to(rule_decks)))
    return found


def loop_numbers(text, position):
    """Values that each loop counter takes in the loop last opened before position."""
    numbers = {}
    for match in LOOP_NUMBER.finditer(text, 0, position):
        start_name = match.group(2) or match.group(3)
        start = re.findall(rf"\b{start_name}\s*=\s*(\d+)", text[:match.start()])
        receiver = re.findall(r"(\w+)(?:\.zip\(\w+\))?\.each_with_index", text[:match.start()])
        if not start or not receiver:
            continue
        items = re.findall(rf"\b{receiver[-1]}\s*=\s*\[([^\]]*)\]", text[:match.start()])
        if items:
            count = len([item for item in items[-1].split(",") if item.strip()])
            numbers[match.group(1)] = range(int(start[-1]), int(start[-1]) + count)
    return numbers


@pytest.fixture(scope="module")
def deck_keys(rule_decks):
    """First value key each rule block of the table decks reads, as rule -> {key: [files]}."""
    found = {}
    for path in sorted(rule_decks.rglob("*.drc")):
        if path.name == MAXIMAL:
            continue
        text = path.read_text(encoding="utf-8")
        blocks = list(RULE_BLOCK.finditer(text))
        for index, block in enumerate(blocks):
            end = blocks[index + 1].start() if index + 1 < len(blocks) else len(text)
            keys = RULE_KEY.findall(text, block.end(), end)
            if not keys:
                continue
            names = [block["name"]]
            # Expand loop counters such as M#{met_no}.a
            for variable, values in loop_numbers(text, block.start()).items():
                if f"#{{{variable}}}" in block["name"]:
                    names = [block["name"].replace(f"#{{{variable}}}", str(n)) for n in values]
            for name in names:
                found.setdefault(name, {}).setdefault(keys[0], []).append(str(path.relative_to(rule_decks)))
    return found


def test_key_mapping_matches_deck_files(deck_keys, deck_text):
    print("\ncheck: the rule decks read each table rule's value under the expected key")
    for entry, item in TABLE.items():
        rule, key = item["rule"], json_key(item["rule"])
        read = deck_keys.get(rule)
        if read:
            print(f"  {rule}: expected {key}, deck reads {', '.join(f'{k} ({files[0]})' for k, files in read.items())}")
            assert list(read) == [key], f"{rule}: deck reads {list(read)}, not {key}"
        else:
            files = sorted({f for paths in deck_text.get(rule, {}).values() for f in paths})
            print(f"  {rule}: expected {key}, no table deck reads it; written literally in {', '.join(files) or 'no file'}")
            assert files, f"{rule}: neither read from {DECK_VALUES} nor written in any deck file"


@pytest.mark.parametrize("entry", list(TABLE))
def test_value_matches_deck(entry, deck_json, deck_text):
    rule, value = TABLE[entry]["rule"], TABLE[entry]["value"]
    key = json_key(rule)
    unit = "um2" if entry.endswith("_area") else "um"
    json_value = deck_json.get(key)
    text_values = deck_text.get(rule, {})

    print(f"\ncheck: {entry} ({rule}) = {value} {unit} equals the deck's value")
    print(f"  {DECK_VALUES} {key} = {json_value if key in deck_json else 'absent'}")
    for text_value, files in text_values.items():
        print(f"  output line in {', '.join(files)}: {text_value}")

    if key not in deck_json and not text_values:
        pytest.fail(f"{rule}: no key {key} in {DECK_VALUES} and no output line with a value in the deck files")
    if key not in deck_json:
        print(f"  note: {rule} has no key {key} in {DECK_VALUES}; the value comes from the deck text")
    else:
        assert rounded(value) == rounded(json_value), f"{rule}: table {value}, {DECK_VALUES} {key} = {json_value}"
    for text_value, files in text_values.items():
        assert rounded(value) == text_value, f"{rule}: table {value}, {files[0]} says {text_value}"


# Table errors

def garbled_file(path):
    path.write_text('metal1_space = {value = 0.18, rule = "M1.b"\n')
    return path


def entry_without_rule(path):
    table = {key: dict(item) for key, item in TABLE.items()}
    del table["metal1_space"]["rule"]
    write_table(path, table)
    return path


@pytest.mark.parametrize("make", [
    pytest.param(lambda path: path, id="missing"),
    pytest.param(garbled_file, id="bad_toml"),
    pytest.param(entry_without_rule, id="entry_without_rule"),
])
def test_bad_table_is_named(tmp_path, make):
    path = make(tmp_path / "rules.toml")
    print(f"\ncheck: Tech(rules_path={path.name}) raises TechError naming the file")
    with pytest.raises(TechError) as caught:
        Tech(rules_path=path)
    print(f"  raised: {caught.value}")
    assert str(path) in str(caught.value)


# Live entries

@pytest.fixture(scope="module")
def baseline(built_layout):
    tech = Tech()
    digests = {name: digest(to_gds(built_layout(name), tech)) for name in CELLS}
    for name, result in digests.items():
        print(f"\n  baseline {name}: {result}, from build/layout/{name}.pickle")
    return digests


@pytest.mark.parametrize("entry", list(TABLE))
def test_entry_changes_a_cell(entry, baseline, tmp_path):
    rule, value = TABLE[entry]["rule"], TABLE[entry]["value"]
    raised = rounded(value + STEP)
    unit = "um2" if entry.endswith("_area") else "um"
    print(f"\ncheck: raising {entry} ({rule}) from {value} to {raised} {unit} changes a cell")

    # Write the table with one entry raised
    table = {key: dict(item) for key, item in TABLE.items()}
    table[entry]["value"] = raised
    digests = build_digests(Tech(rules_path=write_table(tmp_path / "rules.toml", table)))

    changed = []
    for name, result in digests.items():
        if isinstance(result, Exception):
            print(f"  {name}: build raised {type(result).__name__}: {result}")
            changed.append(name)
        elif result != baseline[name]:
            print(f"  {name}: digest changed")
            changed.append(name)
        else:
            print(f"  {name}: unchanged")
    assert changed, f"{entry} ({rule}): raising it by {STEP} {unit} changes neither {' nor '.join(CELLS)}"
