# Channel capacity and kit lookup tests

import re
from pathlib import Path

import pytest

from optra import tech as tech_module

from optra.layout import cell, diffusion, route
from optra.netlist import read_cell
from optra.layout.route import CapacityError
from optra.tech import Tech, TechError, kit_root

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
# Nodes of each trunk assignment in channel_at_capacity: a tenth of route.SEARCH_NODES, which finds no
# assignment either
CASE_SEARCH_NODES = 200


@pytest.fixture(scope="module")
def tech():
    return Tech()


def first_channel(netlist, tech):
    """Rows and nets of the first common order."""
    fingers = diffusion.fold(netlist.devices, tech.max_finger)
    order = diffusion.common_orders(fingers)[0]
    columns = diffusion.columns_from_order(order, netlist.ports)
    rows = route.Rows(tech, columns)
    return rows, route.collect_nets(columns, netlist.ports)


def case_channel(name, tech):
    """Netlist, rows, nets, density, crossing nets and capacity of a case's first order."""
    netlist = read_cell(CASES / f"{name}.cdl")
    rows, nets = first_channel(netlist, tech)
    used, crossing = route.density(nets, len(rows.columns))
    return netlist, rows, nets, used, crossing, route.capacity(rows)


def test_capacity_counts_tracks(tech):
    netlist = read_cell(ROOT / "cells" / "op_mino3_1.cdl")
    rows, _ = first_channel(netlist, tech)
    print(f"\ncheck: capacity is {len(rows.tracks)} Metal1 tracks plus {len(rows.m2_tracks)} Metal2 tracks")
    print(f"  Metal1 tracks at {rows.tracks}, Metal2 tracks at {rows.m2_tracks}, capacity {route.capacity(rows)}")
    assert route.capacity(rows) == len(rows.tracks) + len(rows.m2_tracks)
    pitches = {b - a for a, b in zip(rows.m2_tracks, rows.m2_tracks[1:])}
    print(f"check: adjacent Metal2 trunks are exactly M2.b apart, on a pitch of M2.a plus M2.b")
    assert pitches == {tech.m2_width + tech.metal2_space}


def test_density_at_capacity_routes(tech):
    netlist, rows, nets, used, crossing, room = case_channel("channel_at_capacity", tech)

    print("\ncheck: channel_at_capacity has density equal to capacity in its first order")
    print(f"  density {used}, capacity {room}, crossing nets {' '.join(crossing)}")
    assert used == room
    assert route.check_capacity(nets, rows, netlist.name) == (used, room)

    print("check: gate contacts of every column may use tracks 1 to 5")
    gate_columns = [k for k, c in enumerate(rows.columns) if isinstance(c, diffusion.GateColumn)]
    assert all(rows.gate_tracks(k) == [1, 2, 3, 4, 5] for k in gate_columns)

    print(f"check: synthesise lays the cell out with a trunk for every crossing net, searching {CASE_SEARCH_NODES} "
          "nodes for each trunk assignment")
    try:
        layout = cell.synthesise(netlist, tech, search_nodes=CASE_SEARCH_NODES)
    except cell.LayoutError as error:
        # The listed miss: no assignment of the fourteen trunks that the capacity check counts
        message = str(error)
        print(f"  synthesise raised: {message}")
        assert f"no trunk assignment fits the channel (channel density {used} of capacity {room};" in message
        pytest.fail(f"no trunk assignment within {CASE_SEARCH_NODES} search nodes: {message}")
    trunks = {name: (layout.choices[name].layer, layout.choices[name].track) for name in crossing}
    print(f"  {layout.sites} sites, {layout.width / 1000:.2f} um; trunks {trunks}")
    assert layout.width > 0
    assert len(set(trunks.values())) == len(crossing)
    metal2 = [name for name, (layer, _) in trunks.items() if layer == "M2"]
    assert len(metal2) == len(rows.m2_tracks)


def test_density_over_capacity_is_refused(tech):
    netlist, rows, nets, used, crossing, room = case_channel("channel_over_capacity", tech)

    print("\ncheck: channel_over_capacity crosses one trunk more than the capacity")
    print(f"  density {used}, capacity {room}, crossing nets {' '.join(crossing)}")
    assert used == room + 1

    print("check: check_capacity raises CapacityError naming density, capacity and crossing nets")
    with pytest.raises(CapacityError) as caught:
        route.check_capacity(nets, rows, netlist.name)
    message = str(caught.value)
    print(f"  check_capacity raised: {message}")
    assert f"density {used}" in message
    assert f"capacity {room}" in message
    named = re.search(r"crossing nets: (.*)$", message)
    assert named and sorted(named.group(1).split()) == sorted(crossing)

    print("check: synthesise raises the same CapacityError")
    with pytest.raises(CapacityError) as caught:
        cell.synthesise(netlist, tech)
    print(f"  synthesise raised: {caught.value}")
    assert str(caught.value) == message


def test_missing_kit_is_named(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    print(f"\ncheck: PDK_ROOT={tmp_path} without {tech_module.KIT} raises TechError naming the kit")
    with pytest.raises(TechError) as caught:
        kit_root()
    print(f"  kit_root raised: {caught.value}")
    assert tech_module.KIT in str(caught.value)

    print("check: kit name nokit raises TechError naming nokit")
    with pytest.raises(TechError) as caught:
        kit_root("nokit")
    print(f"  kit_root raised: {caught.value}")
    assert "nokit" in str(caught.value)

    print("check: an unset PDK_ROOT raises TechError naming PDK_ROOT")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(TechError) as caught:
        kit_root()
    print(f"  kit_root raised: {caught.value}")
    assert "PDK_ROOT" in str(caught.value)


def test_missing_rule_table_is_named(tmp_path):
    missing = tmp_path / "sg13g2_rules.toml"
    print(f"\ncheck: a missing rule table {missing} raises TechError naming the file")
    with pytest.raises(TechError) as caught:
        Tech(rules_path=missing)
    print(f"  Tech raised: {caught.value}")
    assert str(missing) in str(caught.value)


@pytest.mark.parametrize("extra, refused", [(0, False), (1, True)])
def test_nets_across_an_output_column(tech, extra, refused):
    columns = [diffusion.DiffColumn("N", "N")] + [diffusion.GateColumn(f"G{k}") for k in range(4)]
    rows = route.Rows(tech, columns)
    count = len(rows.m2_tracks) + extra
    nets = {"OUT": route.Net("OUT", [route.Terminal(2, "np"), route.Terminal(2, "np")])}
    for k in range(count):
        nets[f"X{k}"] = route.Net(f"X{k}", [route.Terminal(0, "n"), route.Terminal(4, "g")])
    print(f"\ncheck: {count} nets across an output column, where {len(rows.m2_tracks)} Metal2 tracks pass, "
          f"{'are refused' if refused else 'pass the check'}")
    assert route.output_crossings(nets)[0] == count
    if refused:
        with pytest.raises(CapacityError, match=f"density {count} across the output column 2 of OUT"):
            route.check_capacity(nets, rows, "case")
    else:
        route.check_capacity(nets, rows, "case")
