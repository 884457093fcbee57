"""Comparator layout tests"""

import dataclasses
import math
from collections import Counter

import pytest

from spangen import tech, xschem
from spangen.blocks import BLOCKS
from spangen.magic import Script
from spangen.primitives.comparator_layout import (LEFT_NETS, PROBED, SHIELDED, SPINE_END_GAP_UM, STAGE_BUSES,
                                                  SUPPLIES, SWINGING, Divider, Layout, Row, channel_order)
from spangen.primitives.comparator_pair import Part
from spangen.primitives.guard_ring import GuardRing
from spangen.primitives.unit_array import M3_PAD_UM, PAD_UM, TRACK_PITCH_UM

# The kit's latch-up distance from any diffusion to a tap of its own well
LATCH_UP_UM = 15.0
DIFF_END_UM = 2 * tech.SD_CONTACT_OFFSET_UM
TAPS = {"n": "mvpsubdiff", "p": "mvnsubdiff"}
METALS = ("metal1", "metal2", "metal3", "metal4", "metal5")

# Kit spacing of metal3 (m3.2), which the via pads of neighbouring risers keep
M3_SPACING_UM = 0.3

# Bias nets, which no net that swings as OUT switches may run beside
BIAS_NETS = ("vgn", "vgp", "rep", "IBIAS", "pbias", "tail")


class Recorder(Script):
    """A Magic script that also keeps its gencells, painted boxes, labels and ports in top-cell um."""

    def __init__(self, cell):
        super().__init__(cell)
        self.placed = []
        self.resistors = []
        self.boxes = []
        self.labels = []
        self.ports = []

    def shift(self, x1, y1, x2, y2):
        return (min(x1, x2) + self.dx, min(y1, y2) + self.dy, max(x1, x2) + self.dx, max(y1, y2) + self.dy)

    def device(self, polarity, name, cx, cy, w, l, polycov=100):
        super().device(polarity, name, cx, cy, w, l, polycov)
        self.placed.append((name, polarity, cx + self.dx, cy + self.dy, w, l))

    def resistor(self, name, cx, cy, l, model="res_xhigh_po_0p35"):
        super().resistor(name, cx, cy, l, model)
        self.resistors.append((name, cx + self.dx, cy + self.dy, l, model))

    def paint(self, layer, x1, y1, x2, y2):
        super().paint(layer, x1, y1, x2, y2)
        self.boxes.append((layer, *self.shift(x1, y1, x2, y2)))

    def label(self, name, layer, x1, y1, x2, y2):
        super().label(name, layer, x1, y1, x2, y2)
        self.labels.append((name, layer, self.shift(x1, y1, x2, y2)))

    def port(self, name, layer, x1, y1, x2, y2, index):
        super().port(name, layer, x1, y1, x2, y2, index)
        self.ports.append((name, layer, index, self.shift(x1, y1, x2, y2)))


@pytest.fixture(scope="module")
def drawn():
    block = BLOCKS["comparator"]()
    script = Recorder(block.name)
    block.draw(script)
    print(f"comparator_layout: {len(script.placed)} MOS gencells, {len(script.resistors)} resistors, "
          f"{len(script.boxes)} boxes, {len(script.lines)} Tcl lines")
    return block, script, Layout(block)


def distance(point, box):
    """Distance from a point to a box, zero inside it."""
    x, y = point
    x1, y1, x2, y2 = box
    return math.hypot(max(x1 - x, 0.0, x - x2), max(y1 - y, 0.0, y - y2))


def diffusion(placed):
    _, _, cx, cy, w, l = placed
    return (cx - l / 2 - DIFF_END_UM, cy - w / 2, cx + l / 2 + DIFF_END_UM, cy + w / 2)


def square_distance(point, box):
    """Distance from a point to a box along the farther axis, as the kit's Magic rules grow a tap contact."""
    x, y = point
    x1, y1, x2, y2 = box
    return max(x1 - x, 0.0, x - x2, y1 - y, y - y2)


def farthest_from(box, taps, step=0.25, metric=distance):
    """Largest distance from a point of box to its nearest tap box."""
    x1, y1, x2, y2 = box
    nx, ny = max(1, math.ceil((x2 - x1) / step)), max(1, math.ceil((y2 - y1) / step))
    worst = 0.0
    for i in range(nx + 1):
        for j in range(ny + 1):
            point = (x1 + (x2 - x1) * i / nx, y1 + (y2 - y1) * j / ny)
            worst = max(worst, min(metric(point, tap) for tap in taps))
    return worst


def covered(box, boxes):
    x1, y1, x2, y2 = box
    return any(a <= x1 + 1e-9 and b <= y1 + 1e-9 and c >= x2 - 1e-9 and d >= y2 - 1e-9 for a, b, c, d in boxes)


# gencells

def test_one_gencell_for_every_device(drawn):
    block, script, _ = drawn
    devices = {device.name: device for device in block.devices()}

    # Name quad units as the netlist does, which prefixes the gencell name with M
    placed = Counter(name if name.startswith("M") else f"M{name}" for name, *_ in script.placed)
    print(f"comparator_layout: {sum(placed.values())} MOS gencells for {len(devices)} devices")
    assert placed == Counter(device.name for device in block.devices())
    for name, polarity, _, _, w, l in script.placed:
        device = devices[name if name.startswith("M") else f"M{name}"]
        assert (w, l) == (device.w, device.l), name
        assert polarity == (device.polarity or block.quad.polarity), name


def test_one_gencell_for_every_resistor(drawn):
    block, script, _ = drawn
    resistors = block.resistors()
    print(f"comparator_layout: resistor gencells {[name for name, *_ in script.resistors]}")
    assert [name for name, *_ in script.resistors] == [r.name for r in resistors]
    assert [(l, model) for *_, l, model in script.resistors] == [(r.l, r.model) for r in resistors]
    assert sum(line.startswith("place_turned ") for line in script.lines) == len(resistors)
    assert sum(line.startswith("proc place_turned ") for line in script.text().splitlines()) == 1


def test_divider_legs_alike_and_in_series(drawn):
    block, script, layout = drawn
    resistors = block.resistors()
    xs = {round(cx, 6) for _, cx, _, _, _ in script.resistors}
    steps = {round(b[2] - a[2], 6) for a, b in zip(script.resistors, script.resistors[1:])}
    print(f"comparator_layout: divider legs at x {xs}, pitch {steps}")
    assert len(xs) == 1 and len(steps) == 1 and steps.pop() > 0

    # Join each leg to the next at alternate ends on the schematic's node
    joints = layout.divider.joints()
    assert len(joints) == len(resistors) - 1
    for leg, end, net in joints:
        assert net == resistors[leg].minus == resistors[leg + 1].plus
        assert end == (1 if leg % 2 == 0 else -1)
    risers = {riser.net: riser for riser in layout.divider.risers()}
    assert set(risers) == {resistors[0].plus, "rep"}
    assert risers[resistors[0].plus].x < layout.divider.cx
    assert layout.divider.free_end() == -joints[-1][1]
    assert layout.divider.nets == ["VDD", "rep", "VSS"]


# ports and labels

def test_ports_in_order_once(drawn):
    block, script, _ = drawn
    print(f"comparator_layout: ports {[(name, index) for name, _, index, _ in script.ports]}")
    assert [(name, index) for name, _, index, _ in script.ports] == [
        (net, index) for index, net in enumerate(block.ports, start=1)]
    assert sum(line.startswith("port make") for line in script.lines) == len(block.ports)

    # Keep every port on top-cell metal of its own layer
    for name, layer, _, box in script.ports:
        assert layer in METALS, name
        assert covered(box, [b[1:] for b in script.boxes if b[0] == layer]), f"{name} is off its metal"


def test_probed_nets_labelled_once(drawn):
    _, script, _ = drawn
    labels = Counter(name for name, _, _ in script.labels)
    print(f"comparator_layout: labels {dict(labels)}")
    for net in PROBED:
        assert labels[net] == 1, f"{net} is labelled {labels[net]} times"
    for name, layer, box in script.labels:
        assert layer in METALS, name
        assert covered(box, [b[1:] for b in script.boxes if b[0] == layer]), f"label {name} is off its metal"


# quad

def test_quad_drawn_intact(drawn):
    block, script, layout = drawn
    alone = Recorder(block.quad.name)
    block.quad.draw(alone, ports=False)
    expected = {name: (cx + layout.quad_dx, cy + layout.quad_dy) for name, _, cx, cy, _, _ in alone.placed}
    found = {name: (cx, cy) for name, _, cx, cy, _, _ in script.placed if name in expected}
    print(f"comparator_layout: quad moved by ({layout.quad_dx:.3f}, {layout.quad_dy:.3f}) um, "
          f"{len(found)} of {len(expected)} units found")
    assert found.keys() == expected.keys()
    for name, (x, y) in expected.items():
        assert found[name] == pytest.approx((x, y), abs=1e-9), name


def test_quad_keeps_its_common_centroid(drawn):
    block, script, _ = drawn
    quad = block.quad
    centres = {name: (cx, cy) for name, _, cx, cy, _, _ in script.placed if name.startswith("u")}
    units = [centres[f"u{row}_{col}_0"] for row in range(quad.full_rows) for col in range(quad.full_cols)]
    middle = (sum(x for x, _ in units) / len(units), sum(y for _, y in units) / len(units))
    for group, cells in quad.group_map().items():
        points = [centres[f"u{row}_{col}_0"] for row, col in cells]
        centroid = (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))
        print(f"comparator_layout: quad group {group} centroid {centroid} against {middle}")
        assert centroid == pytest.approx(middle, abs=1e-6)


# rows

@pytest.mark.parametrize("polarity", ["n", "p"])
def test_clamps_side_by_side_alike(drawn, polarity):
    _, _, layout = drawn
    prefix = polarity.upper()
    groups = {f"{prefix}{kind}": [] for kind in "CRB"}
    for row in layout.rows():
        for index, slot in enumerate(row.slots):
            for group, members in groups.items():
                if slot.device.name.startswith(f"M{group}_"):
                    members.append((row.title, index, slot))
    rows = {title for members in groups.values() for title, _, _ in members}
    indices = sorted(index for members in groups.values() for _, index, _ in members)
    print(f"comparator_layout: {polarity} clamps and stack in {rows} at {indices}")
    assert len(rows) == 1
    assert indices == list(range(indices[0], indices[0] + len(indices)))

    # Give every device the same size, centre line and source side
    slots = [slot for members in groups.values() for _, _, slot in members]
    assert len({(slot.device.w, slot.device.l, slot.cy) for slot in slots}) == 1
    assert all(slot.source_x < slot.drain_x for slot in slots)
    centroids = {group: sum(slot.cx for _, _, slot in members) / len(members) for group, members in groups.items()}
    print(f"comparator_layout: {polarity} centroids {centroids}")
    assert max(centroids.values()) - min(centroids.values()) < 1e-6


def test_risers_apart(drawn):
    _, _, layout = drawn
    for row in layout.rows():
        xs = sorted(riser.x for riser in row.risers())
        closest = min(b - a for a, b in zip(xs, xs[1:]))
        print(f"comparator_layout: {row.title} has {len(xs)} risers, closest {closest:.3f} um apart")
        assert closest >= M3_PAD_UM + M3_SPACING_UM - 1e-9
        assert not set(round(x, 6) for x in xs) & set(round(x, 6) for x in layout.spine_x.values())


def test_tracks_apart(drawn):
    _, _, layout = drawn
    tracks = layout.tracks()
    bands = Counter((band, net) for band, net, *_ in tracks)
    assert max(bands.values()) == 1
    ys = sorted(y for _, _, y, _, _ in tracks)
    closest = min(b - a for a, b in zip(ys, ys[1:]))
    print(f"comparator_layout: {len(tracks)} tracks, closest {closest:.3f} um apart")
    assert closest >= TRACK_PITCH_UM - 1e-9

    # Let spines share a column only where their spans leave a gap
    for net, x in layout.spine_x.items():
        low, high = layout.spine_span(net)
        for other, other_x in layout.spine_x.items():
            if other != net and other_x == x:
                other_low, other_high = layout.spine_span(other)
                gap = max(other_low - high, low - other_high)
                assert gap >= M3_PAD_UM + M3_SPACING_UM, f"spines {net} and {other} at x {x}"
    columns = Counter(layout.spine_x.values())
    print(f"comparator_layout: {len(layout.spine_x)} spines in {len(columns)} columns")


# wells and taps

def test_distance_helper():
    tap = (0.0, 0.0, 1.0, 1.0)
    assert distance((16.0, 0.5), tap) == pytest.approx(15.0)
    assert distance((0.5, 0.5), tap) == 0.0
    assert farthest_from((16.0, 0.0, 16.005, 1.0), [tap]) > LATCH_UP_UM


def test_square_distance_helper():
    tap = (0.0, 0.0, 1.0, 1.0)
    assert square_distance((16.0, 16.0), tap) == pytest.approx(15.0)
    assert square_distance((0.5, 0.5), tap) == 0.0
    assert farthest_from((16.0, 16.0, 16.005, 16.005), [tap], metric=square_distance) > LATCH_UP_UM
    assert farthest_from((15.995, 15.995, 16.0, 16.0), [tap], metric=square_distance) == pytest.approx(LATCH_UP_UM)


def test_latch_up_distance(drawn):
    _, script, _ = drawn
    wells = [box[1:] for box in script.boxes if box[0] == "nwell"]
    worst = {}
    for placed in script.placed:
        name, polarity = placed[:2]
        taps = [box[1:] for box in script.boxes if box[0] == TAPS[polarity]]
        box = diffusion(placed)
        worst[name] = farthest_from(box, taps)

        # Keep pfets inside the nwell and nfets out of it
        assert covered(box, wells) == (polarity == "p"), name
    name = max(worst, key=worst.get)
    print(f"comparator_layout: farthest diffusion from its tap is {name}, {worst[name]:.3f} um")
    assert worst[name] < LATCH_UP_UM


def test_latch_up_distance_to_tap_contacts(drawn):
    # The kit's Magic rules for LU.2 and LU.3 grow every tap contact by 15 um along both
    # axes, so the cuts along the taps must reach every diffusion that way
    _, script, _ = drawn
    worst = {}
    for placed in script.placed:
        name, polarity = placed[:2]
        cuts = [box[1:] for box in script.boxes if box[0] == f"{TAPS[polarity]}cont"]
        worst[name] = farthest_from(diffusion(placed), cuts, step=0.5, metric=square_distance)
    name = max(worst, key=worst.get)
    print(f"comparator_layout: farthest diffusion from a tap contact is {name}, {worst[name]:.3f} um")
    assert worst[name] < LATCH_UP_UM


def test_each_ring_tied_once(drawn):
    _, script, layout = drawn
    vias = [box[1:] for box in script.boxes if box[0] == "via1"]
    for region in layout.regions():
        x = region.ring.x2 + tech.snap(0.29 / 2)
        ties = [row.title for row in region.rows
                if any(a < x < c and b < row.track_y[region.rail] < d for a, b, c, d in vias)]
        print(f"comparator_layout: ring of {region.rows[0].title} tied by the rail tracks of {ties}")
        assert ties == [region.rows[0].title]


def test_quad_ring_tied_to_the_second_stage_ring(drawn):
    _, script, layout = drawn
    y, x1, x2 = layout.quad_tie()
    quad, stage = layout.quad_ring(), layout.stage_nfet.ring
    print(f"comparator_layout: quad ring tied at y {y:.3f} from x {x1:.3f} to {x2:.3f}")
    assert x1 == pytest.approx(quad.x2 + tech.snap(0.29 / 2))
    assert x2 == pytest.approx(stage.x1 - tech.snap(0.29 / 2))
    assert max(quad.y1, stage.y1) < y < min(quad.y2, stage.y2)
    vias = [box[1:] for box in script.boxes if box[0] == "via1"]
    for x in (x1, x2):
        assert any(a < x < c and b < y < d for a, b, c, d in vias), f"no via at x {x:.3f}"
    assert covered((x1, y - 0.1, x2, y + 0.1), [box[1:] for box in script.boxes if box[0] == "metal2"])

    # Keep the link's pads off the tap strips of both rings
    strips = [row.strips for row in layout.stage_nfet.rows]
    assert all(abs(y - strip) > PAD_UM for pair in strips for strip in pair)


def moved_stage_ring(low, high):
    """A layout whose second-stage nfet ring spans y from low to high."""
    layout = Layout(BLOCKS["comparator"]())
    ring = layout.stage_nfet.ring
    layout.stage_nfet = dataclasses.replace(layout.stage_nfet, ring=GuardRing("n", ring.x1, low, ring.x2, high))
    return layout


def test_quad_tie_needs_a_shared_side():
    top = Layout(BLOCKS["comparator"]()).quad_ring().y2
    for overlap in (-10.0, 2 * PAD_UM - 0.01):
        layout = moved_stage_ring(top - overlap, top - overlap + 10.0)
        with pytest.raises(ValueError, match="share no side") as error:
            layout.quad_tie()
        print(f"comparator_layout: rings sharing {overlap:.2f} um give: {error.value}")
    y, _, _ = moved_stage_ring(top - 2 * PAD_UM - 0.01, top + 10.0).quad_tie()
    assert top - 2 * PAD_UM - 0.01 < y < top


@pytest.mark.parametrize("half, fails", [(PAD_UM - 0.01, True), (PAD_UM + 0.01, False)])
def test_quad_tie_clear_of_strips(half, fails):
    block = BLOCKS["comparator"]()
    layout = Layout(block)
    quad = block.quad
    strip = layout.quad_dy + quad.origin(quad.full_rows - 2, 0)[1] + quad.pitch_y / 2
    layout = moved_stage_ring(strip - 2 * half, strip + 2 * half)
    if fails:
        with pytest.raises(ValueError, match="no gap between strips") as error:
            layout.quad_tie()
        print(f"comparator_layout: gaps of {2 * half:.2f} um beside a strip give: {error.value}")
    else:
        y, _, _ = layout.quad_tie()
        print(f"comparator_layout: gaps of {2 * half:.2f} um beside a strip give a link at y {y:.3f}")
        assert abs(y - strip) == pytest.approx(half, abs=tech.GRID_UM)


# second stage

def test_second_stage_beside_the_quad(drawn):
    _, _, layout = drawn
    quad = layout.quad_ring().outer
    buses = layout.bands["quad buses"]
    for region in (layout.stage_nfet, layout.stage_pfet):
        x1, y1, x2, y2 = region.outer()
        print(f"comparator_layout: second-stage {region.polarity} region at ({x1:.3f}, {y1:.3f}, {x2:.3f}, {y2:.3f})")
        assert x1 > quad[2]
        assert y2 < min(buses[net] for net in STAGE_BUSES)
    assert layout.stage_nfet.outer()[3] < layout.stage_pfet.outer()[1]
    assert layout.nfet.outer()[3] < layout.stage_nfet.outer()[1]
    assert layout.stage_pfet.outer()[3] < layout.pfet.outer()[1]
    names = {slot.device.name for row in layout.stage_pfet.rows + layout.stage_nfet.rows for slot in row.slots}
    assert names == {"ML1", "ML2", "MS", "MI1P", "MI2P", "MSL_0", "MSL_1", "MI1N", "MI2N"}


def test_drain_buses_run_on_to_the_second_stage(drawn):
    _, _, layout = drawn
    quad_right = layout.quad_ring().outer[2]
    tracks = {(band, net): (y, x1, x2) for band, net, y, x1, x2 in layout.tracks()}
    row, = layout.stage_pfet.rows
    for net in STAGE_BUSES:
        y, x1, x2 = tracks[(row.title, net)]
        xs = [riser.x for riser in row.risers() if riser.net == net]
        print(f"comparator_layout: {net} runs on from the quad at y {y:.3f} to x {x2:.3f}, risers {xs}")
        assert net not in layout.spine_x
        assert net not in row.nets
        assert y == pytest.approx(layout.bands["quad buses"][net])
        assert x1 < quad_right < min(xs)
        assert x2 == pytest.approx(max(xs) + PAD_UM / 2)
        assert all(net not in nets for band, nets in layout.bands.items() if band != "quad buses")


def test_joined_net_needs_a_bus():
    block = BLOCKS["comparator"]()
    devices = {device.name: (device, part.polarity) for part in block.parts() for device in part.devices()}
    row = Row("loads", "below", ("ML1", "ML2"), "VDD", joined=("a", "b")).place(devices, 0.0, 0.0)
    assert row.nets == ["VDD"]
    with pytest.raises(ValueError, match="no bus for joined net b") as error:
        row.join({"a": 10.0})
    print(f"comparator_layout: a joined net without its bus gives: {error.value}")


# coupling onto the bias nets

def beside_bias(pairs):
    return [(a, b) for a, b in pairs if {a, b} & set(BIAS_NETS) and {a, b} & set(SWINGING)]


def test_swinging_tracks_apart_from_bias_tracks(drawn):
    _, _, layout = drawn
    for row in layout.rows():
        print(f"comparator_layout: {row.title} channel {row.nets}")
        assert not beside_bias(zip(row.nets, row.nets[1:])), row.title


def test_swinging_spines_apart_from_bias_spines(drawn):
    _, _, layout = drawn
    close = []
    for net, x in layout.spine_x.items():
        low, high = layout.spine_span(net)
        for other, other_x in layout.spine_x.items():
            other_low, other_high = layout.spine_span(other)
            if abs(other_x - x) == pytest.approx(TRACK_PITCH_UM) and low < other_high and other_low < high:
                close.append((net, other))
    print(f"comparator_layout: {len(close)} pairs of spines side by side")
    assert close
    assert not beside_bias(close)

    # Keep OUTB between the supply spines
    outb = layout.spine_x["OUTB"]
    assert sorted([layout.spine_x["VSS"], layout.spine_x["VDD"]]) == pytest.approx([outb - TRACK_PITCH_UM,
                                                                                    outb + TRACK_PITCH_UM])


@pytest.mark.parametrize("rail, nets, expected", [
    ("VSS", ["hn", "OUTB", "IN", "VDD", "vgn", "rpl", "rep"], ["IN", "rpl", "VSS", "hn", "OUTB", "VDD", "vgn", "rep"]),
    ("VDD", ["hp", "OUTB", "IN", "VSS", "vgp", "rpl"], ["IN", "rpl", "VDD", "hp", "OUTB", "VSS", "vgp"]),
    ("VSS", ["VSS", "IBIAS", "c", "OUT", "OUTB"], ["IBIAS", "VSS", "c", "OUT", "OUTB"]),
    ("VDD", ["VDD", "pbias", "hp_m", "hp", "vgn"], ["pbias", "hp_m", "vgn", "VDD", "hp"]),
    ("VDD", ["VDD", "c", "OUT", "OUTB"], ["VDD", "c", "OUT", "OUTB"]),
    ("VSS", ["VSS", "IBIAS", "hn_m"], ["IBIAS", "hn_m", "VSS"]),
])
def test_channel_order(rail, nets, expected):
    found = channel_order(rail, nets)
    print(f"comparator_layout: rail {rail}, {nets} ordered {found}")
    assert found == expected
    assert sorted(found) == sorted(set(nets) | {rail})
    for a, b in zip(found, found[1:]):
        assert not ({a, b} & set(BIAS_NETS) and {a, b} & set(SWINGING)), (a, b)


# spines

def test_spine_sides(drawn):
    _, _, layout = drawn
    left = min(region.outer()[0] for region in layout.regions())
    right = max(region.outer()[2] for region in layout.regions())
    print(f"comparator_layout: spines {layout.spine_x}")
    for net in LEFT_NETS:
        assert layout.spine_x[net] < left, net
    assert [layout.spine_x[net] for net in LEFT_NETS] == sorted((layout.spine_x[net] for net in LEFT_NETS),
                                                                reverse=True)
    others = sorted(x for net, x in layout.spine_x.items() if net not in LEFT_NETS)
    assert min(others) > right

    # Put the swinging nets inside the supply spines and the bias nets outside them
    inner = [x for net, x in layout.spine_x.items() if net in SWINGING and net not in SHIELDED]
    outer = [x for net, x in layout.spine_x.items() if net not in LEFT_NETS + SWINGING + SUPPLIES]
    shields = [layout.spine_x[net] for net in SHIELDED]
    assert shields == pytest.approx([shields[0] + k * TRACK_PITCH_UM for k in range(len(shields))])
    assert max(inner) < min(shields) and max(shields) < min(outer)


class Spans(Layout):
    """A layout with made-up spine spans, to test the column sharing alone."""

    def __init__(self, spans):
        self.spans = spans

    def spine_span(self, net):
        return self.spans[net]


@pytest.mark.parametrize("gap, columns", [(SPINE_END_GAP_UM + 0.01, [["x", "y"]]),
                                          (SPINE_END_GAP_UM - 0.01, [["x"], ["y"]])])
def test_spine_columns_need_their_gap(gap, columns):
    for order in (("x", "y"), ("y", "x")):
        layout = Spans({"x": (0.0, 10.0), "y": (10.0 + gap, 20.0)})
        found = layout.spine_columns(list(order))
        print(f"comparator_layout: spans {gap:.2f} um apart, {order} give columns {found}")
        assert found == columns


def test_spine_columns_share_where_spans_are_clear():
    layout = Spans({"low": (0.0, 50.0), "long": (0.0, 100.0), "c": (60.0, 70.0), "mid": (40.0, 65.0),
                    "high": (80.0, 90.0)})
    found = layout.spine_columns(["high", "c", "mid", "long", "low"])
    print(f"comparator_layout: columns {found}")
    assert found == [["low", "c", "high"], ["long"], ["mid"]]


# bad inputs

def test_part_missing_from_the_rows_fails():
    block = BLOCKS["comparator"]()
    spare = ("spare", (Part("X", "n", "a", "b", "VSS", 1.0, 0.5),))
    extra = dataclasses.replace(block, sections=block.sections + (spare,))
    with pytest.raises(ValueError, match=r"missing \['MX'\], unknown \[\]") as error:
        Layout(extra)
    print(f"comparator_layout: an extra part gives: {error.value}")


def test_row_without_its_part_fails():
    block = BLOCKS["comparator"]()
    fewer = dataclasses.replace(block, sections=block.sections[:-1])
    with pytest.raises(ValueError, match=r"missing \[\], unknown \['MHN1'") as error:
        Layout(fewer)
    print(f"comparator_layout: a dropped section gives: {error.value}")


def test_unequal_divider_legs_fail():
    resistors = BLOCKS["comparator"]().resistors()
    resistors[3] = resistors[3]._replace(l=resistors[3].l + tech.GRID_UM)
    with pytest.raises(ValueError, match="divider legs differ in length") as error:
        Divider(resistors, 0.0)
    print(f"comparator_layout: a longer leg gives: {error.value}")


@pytest.mark.parametrize("tap, message", [("div_7", r"found \[\]"), (None, r"found \['mid', 'rep'\]")])
def test_divider_needs_one_named_tap(tap, message):
    resistors = BLOCKS["comparator"]().resistors()
    if tap is None:
        resistors[2] = resistors[2]._replace(minus="mid")
        resistors[3] = resistors[3]._replace(plus="mid")
    else:
        resistors[6] = resistors[6]._replace(minus=tap)
        resistors[7] = resistors[7]._replace(plus=tap)
    with pytest.raises(ValueError, match=message) as error:
        Divider(resistors, 0.0)
    print(f"comparator_layout: divider gives: {error.value}")


def test_resistor_model_in_the_script():
    script = Script("probe")
    script.resistor("R0", 1.0, 2.0, 43.75)
    line = script.lines[-1]
    print(f"comparator_layout: {line}")
    assert line.startswith("place_turned sky130::sky130_fd_pr__res_xhigh_po_0p35 R0 1.000 2.000 l 43.75 ")
    assert xschem.Resistor("R0", "a", "b", "VSS", 43.75).model == "res_xhigh_po_0p35"
