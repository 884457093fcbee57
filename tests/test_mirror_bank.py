"""Mirror bank tests"""

import dataclasses
from collections import Counter

import pytest

from spangen import tech, xschem
from spangen.blocks import BLOCKS, UNITS, bank
from spangen.magic import Script
from spangen.primitives.guard_ring import BAND_UM
from spangen.primitives.mirror_bank import BIAS_PORT, RISER_CLEARANCE_UM, mirror_bank
from spangen.primitives.unit_array import BUS_UM, UnitArray
from test_comparator_layout import LATCH_UP_UM, farthest_from, square_distance
from test_unit_array import read_devices

# Groups of the bank blocks as (name, units, port), the reference first
GROUPS = (("ref", 16, "IREF"), ("out8", 8, "OUT8"), ("out4", 4, "OUT4"), ("out2", 2, "OUT2"),
          ("out1", 1, "OUT1"))
ROWS, COLS = 8, 4
DUMMY_UNITS = (ROWS + 2) * (COLS + 2) - sum(units for _, units, _ in GROUPS)

# Cascode (W, L, per unit) and bias stack (W, L) from the rail up
SPECS = {
    "p": {"rail": "VDD", "cascode": (20.0, 4.0, 1), "bias": [(8.0, 20.0)] * 4},
    "n": {"rail": "VSS", "cascode": (20.0, 2.0, 2), "bias": [(4.0, 20.0)] * 3 + [(4.0, 8.0)]},
}
BLOCK_NAMES = {"p": "mirror_bank_p", "n": "mirror_bank_n"}
TAPS = {"p": "mvnsubdiff", "n": "mvpsubdiff"}


def mid(group):
    return f"{group}_mid"


def classify(devices, rail):
    """Sort devices into units, cascodes, bias and dummies by their connections."""
    mids = {mid(name) for name, _, _ in GROUPS}
    kinds = {"unit": [], "cascode": [], "bias": [], "dummy": []}
    for device in devices:
        if {device["drain"], device["gate"], device["source"]} == {rail}:
            kinds["dummy"].append(device)
        elif device["gate"] == "IREF":
            kinds["unit"].append(device)
        elif device["gate"] == BIAS_PORT and device["source"] in mids:
            kinds["cascode"].append(device)
        elif device["gate"] == BIAS_PORT:
            kinds["bias"].append(device)
        else:
            pytest.fail(f"{device['name']} fits no part of the bank: {device}")
    return kinds


def chains(devices, rail, ends, terminals):
    """Series chains from the rail to one of the end nets, each a list from the rail up."""
    by_source = {}
    for device in devices:
        by_source.setdefault(device["source"], []).append(device)

    found = []
    for first in by_source.get(rail, []):
        chain = [first]
        while chain[-1]["drain"] not in ends:
            net = chain[-1]["drain"]
            following = by_source.get(net, [])
            assert len(following) == 1 and terminals[net] == 2, \
                f"{chain[-1]['name']}: {net} leads to {[d['name'] for d in following]}"
            chain.append(following[0])
            assert len(chain) <= len(devices), f"{first['name']}: the chain loops"
        found.append(chain)

    # Leave no device off a chain
    on_chains = [device["name"] for chain in found for device in chain]
    assert sorted(on_chains) == sorted(device["name"] for device in devices)
    return found


def size(device):
    return float(device["params"]["w"]), float(device["params"]["l"])


@pytest.fixture(scope="module", params=["p", "n"])
def netlisted(request, tmp_path_factory):
    polarity = request.param
    block = BLOCKS[BLOCK_NAMES[polarity]]()
    folder = tmp_path_factory.mktemp(block.name)
    schematic = folder / f"{block.name}.sch"
    schematic.write_text(block.schematic("tests/test_mirror_bank.py"))
    spice = xschem.netlist(schematic, folder / "spice")
    devices = read_devices(spice)
    print(f"mirror_bank: {block.name} netlist {spice}, {len(devices)} devices")
    return polarity, block, spice, devices


# netlist view

def test_subcircuit_ports(netlisted):
    polarity, block, spice, _ = netlisted
    heads = [line.split() for line in spice.read_text().splitlines() if line.lower().startswith(".subckt")]
    print(f"mirror_bank: {block.name} subcircuit lines {heads}")
    assert len(heads) == 1
    assert heads[0][1] == block.name
    assert heads[0][2:] == ["IREF", "IBIAS", "OUT8", "OUT4", "OUT2", "OUT1", SPECS[polarity]["rail"]]


def test_every_device_has_the_kit_model_and_bulk(netlisted):
    polarity, block, _, devices = netlisted
    rail = SPECS[polarity]["rail"]
    assert devices
    for device in devices:
        assert device["model"] == tech.device_name(polarity), device["name"]
        assert device["bulk"] == rail, device["name"]
        assert size(device)[1] <= 20.0, device["name"]

    # Account for every device
    kinds = classify(devices, rail)
    counts = {kind: len(members) for kind, members in kinds.items()}
    print(f"mirror_bank: {block.name} devices by kind {counts}")
    n_stack = UNITS[polarity]["n_stack"]
    units = sum(units for _, units, _ in GROUPS)
    per_unit = SPECS[polarity]["cascode"][2]
    assert counts == {"unit": units * n_stack, "cascode": units * per_unit,
                      "bias": len(SPECS[polarity]["bias"]), "dummy": DUMMY_UNITS * n_stack}


def test_unit_chains_per_group(netlisted):
    polarity, block, _, devices = netlisted
    rail = SPECS[polarity]["rail"]
    unit = UNITS[polarity]
    terminals = Counter(net for d in devices for net in (d["drain"], d["gate"], d["source"]))
    members = classify(devices, rail)["unit"]
    found = chains(members, rail, {mid(name) for name, _, _ in GROUPS}, terminals)

    # Count the chains ending on each group's mid net
    ends = Counter(chain[-1]["drain"] for chain in found)
    print(f"mirror_bank: {block.name} unit chains by end net {dict(ends)}")
    assert ends == {mid(name): units for name, units, _ in GROUPS}
    for chain in found:
        assert len(chain) == unit["n_stack"], [d["name"] for d in chain]
        for device in chain:
            assert device["gate"] == "IREF"
            assert size(device) == (unit["w"], unit["l"]), device["name"]


def test_cascodes_per_group(netlisted):
    polarity, block, _, devices = netlisted
    width, length, per_unit = SPECS[polarity]["cascode"]
    cascodes = classify(devices, SPECS[polarity]["rail"])["cascode"]
    by_group = Counter(device["source"] for device in cascodes)
    print(f"mirror_bank: {block.name} cascodes by source net {dict(by_group)}")
    assert by_group == {mid(name): units * per_unit for name, units, _ in GROUPS}

    # Drain each group's cascodes into its own port
    ports = {mid(name): port for name, _, port in GROUPS}
    for device in cascodes:
        assert device["gate"] == BIAS_PORT
        assert device["drain"] == ports[device["source"]], device["name"]
        assert size(device) == (width, length), device["name"]
    assert any(device["drain"] == "IREF" and device["source"] == mid("ref") for device in cascodes)


def test_bias_chain(netlisted):
    polarity, block, _, devices = netlisted
    rail = SPECS[polarity]["rail"]
    terminals = Counter(net for d in devices for net in (d["drain"], d["gate"], d["source"]))
    bias = classify(devices, rail)["bias"]
    found = chains(bias, rail, {BIAS_PORT}, terminals)
    print(f"mirror_bank: {block.name} bias chain {[[d['name'] for d in c] for c in found]}")
    assert len(found) == 1
    assert [size(device) for device in found[0]] == SPECS[polarity]["bias"]
    assert all(device["gate"] == BIAS_PORT for device in found[0])


def test_dummies_tied_to_the_rail(netlisted):
    polarity, block, _, devices = netlisted
    unit = UNITS[polarity]
    dummies = classify(devices, SPECS[polarity]["rail"])["dummy"]

    # Group dummy devices by unit name
    units = Counter(device["name"].removeprefix("XM").rsplit("_", 1)[0] for device in dummies)
    print(f"mirror_bank: {block.name} has {len(units)} dummy units")
    assert len(units) == DUMMY_UNITS
    assert set(units.values()) == {unit["n_stack"]}
    assert all(size(device) == (unit["w"], unit["l"]) for device in dummies)


# constructor errors

def swap_cell(grid, old, new):
    """The grid with its first old cell set to new."""
    cells = [list(row) for row in grid]
    for row in cells:
        if old in row:
            row[row.index(old)] = new
            return tuple(tuple(row) for row in cells)
    raise AssertionError(f"no {old!r} cell in the grid")


@pytest.mark.parametrize("polarity", ["p", "n"])
@pytest.mark.parametrize("change, message", [
    (lambda b: {"grid": swap_cell(b.grid, "out1", None)}, "the grid holds"),
    (lambda b: {"grid": swap_cell(b.grid, None, "out1")}, "the grid holds"),
    (lambda b: {"grid": swap_cell(b.grid, "ref", "out2")}, "the grid holds"),
    (lambda b: {"grid": swap_cell(b.grid, "out1", "out3")}, r"groups without a drain net: \['out3'\]"),
    (lambda b: {"cascode_l": 25.0}, "longer than 20 um"),
    (lambda b: {"cascode_l": 20.005}, "longer than 20 um"),
    (lambda b: {"cascode_w": 0.3}, "has no model bin"),
    (lambda b: {"bias": ((b.bias[0][0], 25.0),) + b.bias[1:]}, "longer than 20 um"),
    (lambda b: {"bias": ((0.3, 20.0),)}, "has no model bin"),
    (lambda b: {"bias": ()}, "the cascode bias needs at least one device"),
    (lambda b: {"cascodes_per_unit": 0}, "cascodes_per_unit must be at least 1"),
    (lambda b: {"groups": b.groups[:1]}, "a reference group and at least one output"),
], ids=["unit_missing", "unit_extra", "units_moved", "unknown_group", "cascode_l_25", "cascode_l_20.005",
        "cascode_w_0.3", "bias_l_25", "bias_w_0.3", "no_bias", "no_cascodes", "one_group"])
def test_bad_bank_fails(polarity, change, message):
    block = bank(polarity)
    with pytest.raises(ValueError, match=message) as error:
        dataclasses.replace(block, **change(block))
    print(f"mirror_bank: {block.name} gives: {error.value}")


@pytest.mark.parametrize("groups, message", [
    ((("ref", 2, "IREF"),), "a reference group and at least one output"),
    ((), "group list is empty"),
])
def test_too_few_groups_fail(groups, message):
    with pytest.raises(ValueError, match=message) as error:
        mirror_bank("bank_x", "n", groups, 2, 2, UNITS["n"], {"w": 20.0, "l": 2.0, "per_unit": 1},
                    ((4.0, 20.0),))
    print(f"mirror_bank: {len(groups)} groups give: {error.value}")


def test_limits_just_inside_build():
    # Build two groups, one bias device, one cascode a unit and L = 20 um everywhere
    block = mirror_bank("bank_x", "n", (("ref", 2, "IREF"), ("out1", 1, "OUT1")), 2, 2, UNITS["n"],
                        {"w": 20.0, "l": 20.0, "per_unit": 1}, ((4.0, 20.0),))
    print(f"mirror_bank: {block.name} builds with {len(block.groups)} groups and {len(block.bias)} bias device")
    assert [group.name for group in block.groups] == ["ref", "out1"]
    assert block.ports == ("IREF", "IBIAS", "OUT1", "VSS")


# schematic columns

@pytest.mark.parametrize("polarity", ["p", "n"])
def test_schematic_columns(polarity):
    block = bank(polarity)
    rail = SPECS[polarity]["rail"]
    n_stack = UNITS[polarity]["n_stack"]
    columns = block.columns()
    print(f"mirror_bank: {block.name} columns {[title for title, _ in columns]}")

    # Sort each column by the kind of device it holds
    kinds = {}
    for title, rows in columns:
        found = classify([device._asdict() for row in rows for device in row], rail)
        held = [kind for kind, members in found.items() if members]
        assert len(held) == 1, f"{title} holds {held}"
        kinds[title] = held[0]

    # Keep each group's units together under a title naming the group
    for name, units, _ in GROUPS:
        titled = [(title, rows) for title, rows in columns
                  if kinds[title] == "unit" and title.startswith(f"{name} (")]
        assert len(titled) == 1, name
        title, rows = titled[0]
        assert len(rows) == units, title
        for row in rows:
            assert len(row) == n_stack, title
            assert row[-1].drain == mid(name), title
        others = [title for title, rows in columns if kinds[title] == "unit" and not title.startswith(f"{name} (")
                  for row in rows if row[-1].drain == mid(name)]
        assert not others, f"{name} units also under {others}"

    # Give each group's cascodes and the bias their own columns
    per_unit = SPECS[polarity]["cascode"][2]
    for name, units, _ in GROUPS:
        titled = [rows for title, rows in columns if kinds[title] == "cascode" and title.startswith(f"{name} cascodes")]
        assert len(titled) == 1, name
        assert sum(len(row) for row in titled[0]) == units * per_unit
        assert all(device.source == mid(name) for row in titled[0] for device in row)
    bias = [rows for title, rows in columns if kinds[title] == "bias"]
    assert len(bias) == 1
    assert sum(len(row) for row in bias[0]) == len(SPECS[polarity]["bias"])

    # Put the dummies last
    title, rows = columns[-1]
    assert kinds[title] == "dummy" and title.startswith("dummies")
    assert len(rows) == DUMMY_UNITS
    assert list(kinds.values()).count("dummy") == 1
    assert len(columns) == 2 * len(GROUPS) + 2


# layout geometry

class Recorder(Script):
    """A Magic script that also keeps the placed devices and painted boxes by section."""

    def __init__(self, cell):
        super().__init__(cell)
        self.section = ""
        self.placed = []
        self.boxes = []

    def comment(self, text):
        super().comment(text)
        self.section = text

    def device(self, polarity, name, cx, cy, w, l, polycov=100):
        super().device(polarity, name, cx, cy, w, l)
        self.placed.append((name, cx, cy, w, l))

    def paint(self, layer, x1, y1, x2, y2):
        super().paint(layer, x1, y1, x2, y2)
        self.boxes.append((self.section, layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def drawn(polarity):
    """The block drawn into a Recorder, with every riser it ran."""
    block = bank(polarity)
    risers = []
    draw_riser = block._riser

    def riser(script, x, y1, y2):
        risers.append((x, y1, y2))
        draw_riser(script, x, y1, y2)

    block._riser = riser
    script = Recorder(block.name)
    block.draw(script)
    return block, script, risers


def extent(placed):
    """Diffusion and poly box of a placed device."""
    _, cx, cy, w, l = placed
    half_x = l / 2 + 2 * tech.SD_CONTACT_OFFSET_UM
    half_y = w / 2 + tech.POLY_END_UM
    return cx - half_x, cy - half_y, cx + half_x, cy + half_y


def contact_columns(placed):
    """Source and drain contact x of a placed device."""
    _, cx, _, _, l = placed
    return cx - l / 2 - tech.SD_CONTACT_OFFSET_UM, cx + l / 2 + tech.SD_CONTACT_OFFSET_UM


@pytest.mark.parametrize("polarity", ["p", "n"])
def test_cascodes_and_bias_inside_the_ring_above_the_units(polarity):
    block, script, _ = drawn(polarity)
    ring = block.ring()
    units_top = UnitArray.region(block)[3]
    channel_top = max(block.bus_y(net) for net in block.channel_nets()) + BUS_UM / 2
    cascodes = [p for p in script.placed if p[0].startswith("c_")]
    bias = [p for p in script.placed if p[0].startswith("b_")]
    print(f"mirror_bank: {block.name} ring {ring}, unit region top {units_top:.3f}, "
          f"channel top {channel_top:.3f}, {len(cascodes)} cascodes, {len(bias)} bias devices")
    per_unit = SPECS[polarity]["cascode"][2]
    assert len(cascodes) == sum(units for _, units, _ in GROUPS) * per_unit
    assert len(bias) == len(SPECS[polarity]["bias"])

    for placed in cascodes + bias:
        x1, y1, x2, y2 = extent(placed)
        assert ring.x1 < x1 and x2 < ring.x2, placed
        assert ring.y1 < y1 and y2 < ring.y2, placed
        assert y1 > units_top and y1 > channel_top, placed


@pytest.mark.parametrize("polarity", ["p", "n"])
def test_risers_clear_of_the_unit_tracks(polarity):
    block, script, risers = drawn(polarity)
    ring = block.ring()

    # Take the unit tracks from the metal3 that the unit array painted
    unit_sections = ("unit wiring", "tracks and buses")
    tracks = sorted({round((box[2] + box[4]) / 2, 6) for box in script.boxes
                     if box[0] in unit_sections and box[1] == "metal3"})
    print(f"mirror_bank: {block.name} {len(tracks)} unit track positions, risers at "
          f"{[round(x, 3) for x, _, _ in risers]}")
    assert tracks
    assert len(risers) == 2 * len(GROUPS) + 1

    # Land each riser on its own bus
    buses = {round(block.bus_y(net), 6): net for net in block.buses()}
    landed = Counter(buses.get(round(y2, 6), f"no bus at {y2}") for _, _, y2 in risers)
    expected = Counter([mid(name) for name, _, _ in GROUPS] + [port for _, _, port in GROUPS] + [BIAS_PORT])
    assert landed == expected

    for index, (x, _, _) in enumerate(risers):
        assert ring.x1 < x < ring.x2
        nearest = min(abs(x - track) for track in tracks)
        assert nearest >= RISER_CLEARANCE_UM - 1e-9, f"riser at {x} is {nearest:.3f} um from a unit track"
        for other, _, _ in risers[index + 1:]:
            assert abs(x - other) >= RISER_CLEARANCE_UM - 1e-9, f"risers at {x} and {other}"


@pytest.mark.parametrize("polarity", ["p", "n"])
def test_riser_choice_at_the_clearance(polarity):
    block = bank(polarity)
    track = block.column_tracks(0)["gate"]
    inside, edge = track + RISER_CLEARANCE_UM - tech.GRID_UM, track + RISER_CLEARANCE_UM

    # Take the candidate exactly at the clearance in either order
    assert block.riser_x([inside, edge], []) == edge
    assert block.riser_x([edge, inside], []) == edge

    # Refuse a candidate one grid step too close to a placed riser
    assert block.riser_x([edge], [edge + RISER_CLEARANCE_UM]) == edge
    with pytest.raises(ValueError, match="no riser position clear of the unit tracks") as error:
        block.riser_x([edge], [edge + RISER_CLEARANCE_UM - tech.GRID_UM])
    with pytest.raises(ValueError, match="no riser position clear of the unit tracks"):
        block.riser_x([inside], [])
    print(f"mirror_bank: {block.name} riser at {edge:.3f} taken, {inside:.3f} refused: {error.value}")


@pytest.mark.parametrize("polarity", ["p", "n"])
def test_bias_contacts_on_the_bias_devices(polarity):
    block, script, _ = drawn(polarity)
    bias = sorted((p for p in script.placed if p[0].startswith("b_")), key=lambda p: int(p[0][2:]))
    xs = block.bias_contacts()
    print(f"mirror_bank: {block.name} bias contacts {[round(x, 3) for x in xs]}")
    assert len(xs) == len(bias) + 1
    for k, placed in enumerate(bias):
        assert sorted(contact_columns(placed)) == pytest.approx(sorted((xs[k], xs[k + 1])))


@pytest.mark.parametrize("polarity", ["p", "n"])
def test_cascode_vias_on_the_contact_columns(polarity):
    block, script, risers = drawn(polarity)
    columns = sorted({round(x, 6) for p in script.placed if p[0].startswith("c_") for x in contact_columns(p)})

    # Check every via of the cascode wiring and every cascode riser
    vias = [((box[2] + box[4]) / 2, box[1]) for box in script.boxes
            if box[0] == "cascode sources and drains" and box[1] in ("via1", "via2")]
    vias += [(x, "riser") for x, _, _ in risers[:2 * len(GROUPS)]]
    off = [(round(x, 3), kind) for x, kind in vias if min(abs(x - column) for column in columns) > 1e-6]
    print(f"mirror_bank: {block.name} {len(vias)} cascode vias, {len(off)} off a contact column, "
          f"first {off[:3]}")
    assert vias
    assert not off


def on_band(box, y):
    """A box whose centre lies on the horizontal band centred on y."""
    _, _, _, y1, _, y2 = box
    return abs((y1 + y2) / 2 - y) < BAND_UM / 2


@pytest.mark.parametrize("polarity", ["p", "n"])
def test_ring_tied_to_the_rail_once(polarity):
    block, script, _ = drawn(polarity)
    ring = block.ring()
    bottom, top = ring.y1 - BAND_UM / 2, ring.y2 + BAND_UM / 2
    vias = [box for box in script.boxes if box[1] == "via1"]
    ties = [box for box in vias if on_band(box, bottom) and ring.x1 - BAND_UM < box[2] < ring.x2 + BAND_UM]
    x = block.column_tracks(block.tie_column())["rail"]
    print(f"mirror_bank: {block.name} ring tied to the rail at x {[round((b[2] + b[4]) / 2, 3) for b in ties]}, "
          f"track of column {block.tie_column()} at {x:.3f}")
    assert len(ties) == 1
    assert (ties[0][2] + ties[0][4]) / 2 == pytest.approx(x)
    assert not [box for box in vias if on_band(box, top) or on_band(box, block.channel_tap_y())]


@pytest.mark.parametrize("polarity", ["p", "n"])
def test_tap_strips_without_metal1(polarity):
    block, script, _ = drawn(polarity)
    ys = [block.origin(row, 0)[1] + block.pitch_y / 2 for row in range(block.full_rows - 1)]
    ys += [block.channel_tap_y(), block.cascode_tap_y()]
    sections = ("tap strips between rows", "channel tap strips")
    layers = Counter(box[1] for box in script.boxes if box[0] in sections)
    covered = [box for box in script.boxes if box[1] in ("metal1", "viali") and any(on_band(box, y) for y in ys)
               and box[4] - box[2] > 10.0]
    print(f"mirror_bank: {block.name} {len(ys)} tap strips paint {dict(layers)}, {len(covered)} long metal1 boxes on them")
    assert set(layers) == {TAPS[polarity], f"{TAPS[polarity]}cont", "locali"}
    assert not covered


@pytest.mark.parametrize("polarity", ["p", "n"])
def test_latch_up_distance_to_tap_contacts(polarity):
    # The kit's Magic rules for LU.2 and LU.3 grow every tap contact by 15 um along both axes
    block, script, _ = drawn(polarity)
    cuts = [box[2:] for box in script.boxes if box[1] == f"{TAPS[polarity]}cont"]
    worst = {}
    for placed in script.placed:
        x1, y1, x2, y2 = extent(placed)
        box = (x1, y1 + tech.POLY_END_UM, x2, y2 - tech.POLY_END_UM)
        near = [cut for cut in cuts if cut[0] - 20 < x2 and x1 < cut[2] + 20 and cut[1] - 20 < y2 and y1 < cut[3] + 20]
        worst[placed[0]] = farthest_from(box, near, step=0.5, metric=square_distance) if near else float("inf")
    name = max(worst, key=worst.get)
    print(f"mirror_bank: {block.name} {len(cuts)} tap contacts, farthest diffusion from one is {name}, "
          f"{worst[name]:.3f} um")
    assert worst[name] < LATCH_UP_UM
