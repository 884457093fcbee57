"""Unit array tests"""

import shlex
from collections import Counter

import pytest

from spangen import tech, xschem
from spangen.blocks import BLOCKS, UNITS
from spangen.primitives.unit_array import UnitArray

DRAINS = {"a": "OUTA", "b": "OUTB", "c": "OUTC"}

# Active grids from the bottom row, with groups a (4 units), b and c (1 unit each)
WIDE = (("a", "a", "b"),
        ("a", "c", "a"))
TALL = (("a", "b"),
        ("a", "a"),
        ("c", "a"))


def make_array(grid, n_stack=2, polarity="n"):
    return UnitArray(name=f"array_{polarity}_{len(grid)}x{len(grid[0])}_s{n_stack}", polarity=polarity,
                     grid=grid, drains=DRAINS, gate="IN", w=4.0, l=20.0, n_stack=n_stack)


def border(rows, cols):
    return {(r, c) for r in range(rows) for c in range(cols)
            if r in (0, rows - 1) or c in (0, cols - 1)}


def read_devices(spice):
    """Device lines of a netlist, continuation lines joined."""
    lines = []
    for line in spice.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    devices = []
    for line in lines:
        if line[:1].upper() != "X":
            continue
        words = shlex.split(line)
        params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        devices.append({
            "name": words[0],
            "drain": words[1], "gate": words[2], "source": words[3], "bulk": words[4],
            "model": words[5],
            "params": {key.lower(): value for key, value in params.items()},
        })
    return devices


def netlist_devices(array, folder):
    schematic = folder / f"{array.name}.sch"
    schematic.write_text(array.schematic("tests"))
    spice = xschem.netlist(schematic, folder / "spice")
    print(f"unit_array: {array.name} netlist {spice}")
    return read_devices(spice)


def check_netlist(array, devices):
    """Series chains from the rail to each active unit's drain net."""
    rail = array.rail
    expected = array.full_rows * array.full_cols * array.n_stack
    print(f"unit_array: {array.name} has {len(devices)} devices, {expected} expected")
    assert len(devices) == expected

    # Check model and length of every device
    for device in devices:
        assert device["model"] == tech.device_name(array.polarity)
        assert float(device["params"]["l"]) <= 20.0
        assert float(device["params"]["w"]) == array.w
        assert device["bulk"] == rail

    # Group devices by unit
    units = {}
    for device in devices:
        unit = device["name"].removeprefix("XM").rsplit("_", 1)[0]
        units.setdefault(unit, []).append(device)
    assert len(units) == array.full_rows * array.full_cols

    terminals = Counter(net for d in devices for net in (d["drain"], d["gate"], d["source"]))
    named = {rail, array.gate, *array.drains.values()}
    for row in range(array.full_rows):
        for col in range(array.full_cols):
            members = units[f"u{row}_{col}"]
            assert len(members) == array.n_stack
            group = array.group_at(row, col)

            # Tie every dummy terminal to the rail
            if group is None:
                for device in members:
                    assert {device["drain"], device["gate"], device["source"]} == {rail}
                continue

            # Walk the chain up from the rail
            net, left = rail, list(members)
            for step in range(array.n_stack):
                found = [d for d in left if d["source"] == net]
                chain = [(d["name"], d["drain"], d["source"]) for d in members]
                assert len(found) == 1, \
                    f"u{row}_{col}: no device with its source on {net}, (name, drain, source) {chain}"
                device = found[0]
                left.remove(device)
                assert device["gate"] == array.gate
                net = device["drain"]
                if step < array.n_stack - 1:
                    assert net not in named
                    assert terminals[net] == 2
            assert net == array.drains[group]


@pytest.mark.parametrize("grid, rows, cols", [(WIDE, 2, 3), (TALL, 3, 2)], ids=["2x3", "3x2"])
def test_group_map(grid, rows, cols):
    array = make_array(grid)
    groups = array.group_map()
    print(f"unit_array: {rows} x {cols} active grid, groups {groups}")
    assert (array.rows, array.cols) == (rows, cols)
    assert (array.full_rows, array.full_cols) == (rows + 2, cols + 2)

    # Place each group in full-grid coordinates
    expected = {}
    for r, line in enumerate(grid):
        for c, group in enumerate(line):
            expected.setdefault(group, []).append((r + 1, c + 1))
    assert {g: sorted(p) for g, p in groups.items()} == {g: sorted(p) for g, p in expected.items()}
    assert {g: len(p) for g, p in groups.items()} == {"a": 4, "b": 1, "c": 1}

    # Keep active units off the dummy border
    active = {p for positions in groups.values() for p in positions}
    assert not active & border(rows + 2, cols + 2)


@pytest.mark.parametrize("grid, rows, cols", [(WIDE, 2, 3), (TALL, 3, 2)], ids=["2x3", "3x2"])
def test_dummies(grid, rows, cols):
    array = make_array(grid)
    dummies = array.dummies()
    sides = array.dummy_sides()
    print(f"unit_array: {rows} x {cols} active grid, {len(dummies)} dummies, sides {sides}")
    assert len(dummies) == 2 * rows + 2 * cols + 4
    assert len(set(dummies)) == len(dummies)
    assert set(dummies) == border(rows + 2, cols + 2)
    assert sides == {"bottom": cols + 2, "top": cols + 2, "left": rows, "right": rows}
    assert sum(sides.values()) == len(dummies)


@pytest.mark.parametrize("polarity", ["p", "n"])
@pytest.mark.parametrize("grid", [WIDE, TALL], ids=["2x3", "3x2"])
def test_stack_of_three_netlist(grid, polarity, tmp_path):
    array = make_array(grid, n_stack=3, polarity=polarity)
    devices = netlist_devices(array, tmp_path)
    check_netlist(array, devices)
    print(f"unit_array: {array.name} chains of 3 devices in place")


@pytest.mark.parametrize("name", ["unit_pair_n", "unit_pair_p"])
def test_block_netlist(name, tmp_path):
    block = BLOCKS[name]()
    assert block.n_stack == UNITS[block.polarity]["n_stack"] >= 2
    devices = netlist_devices(block, tmp_path)
    check_netlist(block, devices)
    print(f"unit_array: {name} chains of {block.n_stack} devices in place")

