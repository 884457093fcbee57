"""Stage layout"""

from dataclasses import dataclass, field

from .. import tech
from ..magic import Script
from ..primitives import comparator_layout as parts
from ..primitives.comparator_layout import Layout as ComparatorLayout
from ..primitives.comparator_layout import M3_PAD_UM, SPINE_GAP_UM, TRACK_PITCH_UM, TRACK_UM, build_region
from ..primitives.unit_array import BUS_UM, NWELL_ENCLOSURE_UM, PAD_UM

CELL_MARGIN_UM = 0.5
CELL_GAP_UM = 6.0
ROUTE_GAP_UM = 4.0
STUB_UM = 2.0

# Routing above the cells: metal4 along x, metal5 along y
M4_UM = 0.4
M4_POWER_UM = 1.0
M4_SPACE_UM = 0.3
VIA3_UM = 0.32
VIA3_PAD_UM = 0.4
VIA4_UM = 1.18
VIA4_PAD_UM = 1.2
M5_UM = 1.6
M5_POWER_UM = 3.0
M5_SPACE_UM = 1.6
RAIL_VIA_STEP_UM = 20.0
SEARCH_STEP_UM = 0.1
LANDING_CLEARANCE_UM = 0.8
STACK_M3_UM = 0.5
TRUNK_MIN_UM = 3.0

SUPPLIES = ("VDD", "VSS")

# Steering rows: at most this many switch pairs a row
PAIRS_A_ROW = 5


class RouteError(ValueError):
    pass


@dataclass
class Pin:
    """A place where a net can be reached from metal4: a metal3 spine between low and high, or a metal2 bus end."""

    net: str
    x: float
    low: float
    high: float
    layer: str = "metal3"
    avoid: tuple = ()

    @property
    def preferred(self):
        return tech.snap((self.low + self.high) / 2)


@dataclass
class Steering:
    """The steering switches and the dump holder, each net on a metal3 spine at the right."""

    stage: object
    devices: dict = field(default_factory=dict)

    def __post_init__(self):
        stage = self.stage
        for device in [d for pair in stage.switches() for d in pair] + stage.dump_holder():
            self.devices[device.name] = (device, device.polarity)
        pairs = [[d.name for d in pair] for pair in stage.switches()]
        switch_rows = []
        for k in range(0, len(pairs), PAIRS_A_ROW):
            names = tuple(name for pair in pairs[k:k + PAIRS_A_ROW] for name in pair)
            switch_rows.append((f"switches {k // PAIRS_A_ROW + 1}", "above" if k % (2 * PAIRS_A_ROW) == 0
                                else "below", names))
        holder = (("dump holder", "above", tuple(d.name for d in stage.dump_holder())),)
        low, high = (holder, tuple(switch_rows)) if stage.copies == "n" else (tuple(switch_rows), holder)
        low_polarity = stage.copies if stage.copies == "n" else stage.weights
        self.low = build_region(low_polarity, low, self.devices, parts.BAND_UM)
        e = NWELL_ENCLOSURE_UM
        bottom = self.low.outer()[3] + parts.REGION_GAP_UM + e + parts.BAND_UM
        self.high = build_region("p", high, self.devices, tech.snap(bottom))

        self.bands = {row.title: dict(row.track_y) for row in self.rows()}
        used = {}
        for nets in self.bands.values():
            for net in nets:
                used[net] = used.get(net, 0) + 1
        private = {net for net, count in used.items() if count == 1 and net.startswith("dump_m")}
        self.spine_nets = [net for net in dict.fromkeys(n for nets in self.bands.values() for n in nets)
                           if net not in private]
        right = max(region.outer()[2] for region in self.regions()) + SPINE_GAP_UM
        self.spine_x = {net: tech.snap(right + M3_PAD_UM / 2 + k * TRACK_PITCH_UM)
                        for k, net in enumerate(self.spine_nets)}

    def regions(self):
        return [self.low, self.high]

    def rows(self):
        return [row for region in self.regions() for row in region.rows]

    def spine_span(self, net):
        """Every spine runs the height of the cell, so the routing above can reach it anywhere."""
        ys = [nets[net] for nets in self.bands.values() if net in nets]
        low = min(region.outer()[1] for region in self.regions()) + 1.0
        high = max(region.outer()[3] for region in self.regions()) - 1.0
        return min(ys + [low]), max(ys + [high])

    def ports(self):
        return [net for net in self.spine_nets if net != "DUMP"]

    def box(self):
        x1 = min(region.outer()[0] for region in self.regions())
        y1 = min(region.outer()[1] for region in self.regions())
        y2 = max(region.outer()[3] for region in self.regions())
        x2 = max(self.spine_x.values()) + M3_PAD_UM
        return (x1 - CELL_MARGIN_UM, y1 - CELL_MARGIN_UM, x2 + CELL_MARGIN_UM, y2 + CELL_MARGIN_UM)

    def pins(self):
        found = []
        for net in self.ports():
            low, high = self.spine_span(net)
            landings = tuple(nets[net] for nets in self.bands.values() if net in nets)
            found.append(Pin(net, self.spine_x[net], low, high, avoid=landings))
        return found

    def draw(self, script):
        for row in self.rows():
            for slot in row.slots:
                device = slot.device
                script.device(slot.polarity, device.name, slot.cx, slot.cy, device.w, device.l,
                              polycov=tech.polycov(device.l))
        script.edit_top()

        e = NWELL_ENCLOSURE_UM
        for region in self.regions():
            if region.polarity == "p":
                x1, y1, x2, y2 = region.ring.outer
                script.paint("nwell", x1 - e, y1 - e, x2 + e, y2 + e)
        for region in self.regions():
            region.ring.draw(script)
            for row in region.rows:
                row.draw(script, region.ring)

        # Tie each ring once, through the rail track of its bottom row
        script.comment("tracks")
        ties = {(region.rows[0].title, region.rail): region.ring.x2 + parts.BAND_UM / 2
                for region in self.regions()}
        for row in self.rows():
            xs = {}
            for riser in row.risers():
                xs.setdefault(riser.net, []).append(riser.x)
            for net, y in row.track_y.items():
                ends = list(xs.get(net, []))
                if (row.title, net) in ties:
                    ends.append(ties[row.title, net])
                if net in self.spine_x:
                    ends.append(self.spine_x[net])
                if not ends:
                    raise ValueError(f"steering track {net} joins nothing")
                script.paint("metal2", min(ends) - PAD_UM / 2, y - TRACK_UM / 2, max(ends) + PAD_UM / 2,
                             y + TRACK_UM / 2)
                if (row.title, net) in ties:
                    parts.landing(script, "via1", ties[row.title, net], y)

        script.comment("spines")
        for net, x in self.spine_x.items():
            low, high = self.spine_span(net)
            script.paint("metal3", x - TRACK_UM / 2, low - M3_PAD_UM / 2, x + TRACK_UM / 2, high + M3_PAD_UM / 2)
            for nets in self.bands.values():
                if net in nets:
                    parts.landing(script, "via2", x, nets[net])

        script.comment("ports")
        for index, net in enumerate(self.ports(), start=1):
            x = self.spine_x[net]
            low, high = self.spine_span(net)
            y = tech.snap((low + high) / 2)
            script.port(net, "metal3", x - TRACK_UM / 2, y - 0.5, x + TRACK_UM / 2, y + 0.5, index)
        low, high = self.spine_span("DUMP")
        x = self.spine_x["DUMP"]
        script.label("DUMP", "metal3", x - TRACK_UM / 2, low, x + TRACK_UM / 2, low + 1.0)


def array_box(array):
    x1, _, x2, _ = array.ring().outer
    e = NWELL_ENCLOSURE_UM if array.polarity == "p" else 0.0
    top = max(array.bus_y(net) for net in array.buses()) + BUS_UM / 2
    return (x1 - e - CELL_MARGIN_UM, array.rail_bus()[1] - CELL_MARGIN_UM, x2 + e + CELL_MARGIN_UM, top)


def array_pins(array, nets):
    """Bus ends of the array's ports at its left, and its rail bus, named by the stage's nets."""
    found = []
    rx1 = array.ring().outer[0]
    for port in array.ports:
        net = nets[port]
        if port == array.rail:
            continue
        y = array.bus_y(port)
        found.append(Pin(net, rx1 - STUB_UM + VIA3_PAD_UM, y, y, "metal2"))
    return found


def comparator_box():
    layout = ComparatorLayout(comparator_block())
    boxes = [region.outer() for region in layout.regions()] + [layout.quad_ring().outer, layout.divider.ring.outer]
    xs = list(layout.spine_x.values())
    return (min(min(b[0] for b in boxes), min(xs)) - 1.0, min(b[1] for b in boxes) - 1.0,
            max(max(b[2] for b in boxes), max(xs)) + 1.0, max(b[3] for b in boxes) + 1.0)


def comparator_block():
    from ..primitives.comparator_pair import Comparator
    return Comparator()


def comparator_pins(layout, pins):
    """Spines of the comparator's ports, named by the stage's nets."""
    found = []
    for port, net in pins:
        low, high = layout.spine_span(port)
        landings = tuple(nets[port] for nets in layout.bands.values() if port in nets)
        found.append(Pin(net, layout.spine_x[port], low, high, avoid=landings))
    return found


class Router:
    """Metal4 stubs along x from each pin to its net's metal5 trunk along y, left of the cells."""

    def __init__(self, nets, right):
        self.trunk_x = {}
        x = right
        for net in nets:
            width = M5_POWER_UM if net in SUPPLIES else M5_UM
            x -= width / 2
            self.trunk_x[net] = tech.snap(x)
            x -= width / 2 + M5_SPACE_UM
        self.shapes = []
        self.stubs = []
        self.anchors = {}

    def left(self):
        return min(self.trunk_x.values()) - M5_POWER_UM

    def free(self, net, boxes):
        s = M4_SPACE_UM
        for other, (x1, y1, x2, y2) in self.shapes:
            if other == net:
                continue
            for a1, b1, a2, b2 in boxes:
                if a1 < x2 + s and x1 < a2 + s and b1 < y2 + s and y1 < b2 + s:
                    return False
        return True

    def stub_boxes(self, net, x, y):
        width = M4_POWER_UM if net in SUPPLIES else M4_UM
        trunk = self.trunk_x[net]
        h3, h4 = VIA3_PAD_UM / 2, VIA4_PAD_UM / 2
        return [(x - h3, y - h3, x + h3, y + h3), (trunk - h4, y - h4, trunk + h4, y + h4),
                (min(x, trunk), y - width / 2, max(x, trunk), y + width / 2)]

    def connect(self, pin):
        if pin.net not in self.trunk_x:
            raise RouteError(f"no trunk for {pin.net}")
        steps = int(round((pin.high - pin.low) / SEARCH_STEP_UM))
        start = pin.preferred
        candidates = [start]
        for k in range(1, steps + 1):
            for y in (start - k * SEARCH_STEP_UM, start + k * SEARCH_STEP_UM):
                if pin.low <= y <= pin.high:
                    candidates.append(tech.snap(y))
        # Keep the via3 pad clear of the spine's via2 landings, or their pads leave a notch
        candidates = [y for y in candidates if all(abs(y - landing) >= LANDING_CLEARANCE_UM for landing in pin.avoid)]
        for y in candidates:
            boxes = self.stub_boxes(pin.net, pin.x, y)
            if self.free(pin.net, boxes):
                self.shapes += [(pin.net, box) for box in boxes]
                self.stubs.append((pin, y))
                return y
        raise RouteError(f"no free metal4 track for {pin.net} at x {pin.x:.3f} between {pin.low:.3f} "
                         f"and {pin.high:.3f}")

    def reserve(self, net, box):
        self.shapes.append((net, box))

    def anchor(self, net, y):
        """A via4 that another shape of the net lands on, so the trunk reaches it."""
        self.anchors.setdefault(net, []).append(y)

    def draw(self, script, ports):
        script.comment("metal4 stubs")
        spans = {}
        for pin, y in self.stubs:
            width = M4_POWER_UM if pin.net in SUPPLIES else M4_UM
            trunk = self.trunk_x[pin.net]
            if pin.layer == "metal2":
                script.paint("metal2", pin.x - VIA3_PAD_UM, y - BUS_UM / 2, pin.x + STUB_UM, y + BUS_UM / 2)
                via(script, "via2", pin.x, y, parts.VIA2_UM, STACK_M3_UM)
            via(script, "via3", pin.x, y, VIA3_UM, VIA3_PAD_UM)
            script.paint("metal4", min(pin.x, trunk), y - width / 2, max(pin.x, trunk), y + width / 2)
            via(script, "via4", trunk, y, VIA4_UM, VIA4_PAD_UM)
            spans.setdefault(pin.net, []).append(y)
        for net, ys in self.anchors.items():
            for y in ys:
                via(script, "via4", self.trunk_x[net], y, VIA4_UM, VIA4_PAD_UM)
            spans.setdefault(net, []).extend(ys)
        script.comment("metal5 trunks")
        for net, ys in spans.items():
            width = M5_POWER_UM if net in SUPPLIES else M5_UM
            x = self.trunk_x[net]
            low, high = min(ys) - VIA4_PAD_UM, max(ys) + VIA4_PAD_UM
            if high - low < TRUNK_MIN_UM:
                low, high = (low + high - TRUNK_MIN_UM) / 2, (low + high + TRUNK_MIN_UM) / 2
            script.paint("metal5", x - width / 2, low, x + width / 2, high)
        script.comment("ports")
        for index, net in enumerate(ports, start=1):
            if net not in spans:
                raise RouteError(f"port {net} has no pin")
            x, ys = self.trunk_x[net], spans[net]
            y = tech.snap((min(ys) + max(ys)) / 2)
            script.port(net, "metal5", x - M5_UM / 2, y - 1.0, x + M5_UM / 2, y + 1.0, index)


def via(script, layer, x, y, size, pad):
    below, above = {"via2": ("metal2", "metal3"), "via3": ("metal3", "metal4"), "via4": ("metal4", "metal5")}[layer]
    for metal in (below, above):
        if layer == "via2" and metal == "metal2":
            continue
        script.paint(metal, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
    script.paint(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


class StageLayout:
    """Input copies at the bottom, the comparators and the steering above them, the weights on top."""

    def __init__(self, stage):
        self.stage = stage
        self.copies, self.copy_nets, _ = stage.arrays()[0]
        self.weights, self.weight_nets, _ = stage.arrays()[1]
        self.steering = Steering(stage)
        self.comparator = ComparatorLayout(comparator_block())

        # Stack the cells from the bottom, their left edges at x = 0
        self.origins = {}
        y = 0.0
        box = array_box(self.copies)
        self.origins["copies"] = (-box[0], y - box[1])
        y += box[3] - box[1] + CELL_GAP_UM
        cbox = comparator_box()
        x = 0.0
        for k, _ in enumerate(stage.comparators()):
            self.origins[f"cmp{k}"] = (x - cbox[0], y - cbox[1])
            x += cbox[2] - cbox[0] + CELL_GAP_UM
        sbox = self.steering.box()
        self.origins["steering"] = (x - sbox[0], y - sbox[1])
        y += max(cbox[3] - cbox[1], sbox[3] - sbox[1]) + CELL_GAP_UM
        box = array_box(self.weights)
        self.origins["weights"] = (-box[0], y - box[1])

        nets = list(dict.fromkeys(["VDD", "VSS", *stage.ports, *(pin.net for pin in self.pins())]))
        self.router = Router(nets, -ROUTE_GAP_UM)

    def pins(self):
        found = []
        for name, array, nets in (("copies", self.copies, self.copy_nets), ("weights", self.weights, self.weight_nets)):
            dx, dy = self.origins[name]
            for pin in array_pins(array, nets):
                found.append(Pin(pin.net, pin.x + dx, pin.low + dy, pin.high + dy, pin.layer,
                                 tuple(y + dy for y in pin.avoid)))
        for k, instance in enumerate(self.stage.comparators()):
            dx, dy = self.origins[f"cmp{k}"]
            for pin in comparator_pins(self.comparator, instance.pins):
                found.append(Pin(pin.net, pin.x + dx, pin.low + dy, pin.high + dy, avoid=tuple(y + dy for y in pin.avoid)))
        dx, dy = self.origins["steering"]
        for pin in self.steering.pins():
            found.append(Pin(pin.net, pin.x + dx, pin.low + dy, pin.high + dy, avoid=tuple(y + dy for y in pin.avoid)))
        return found

    def rail_straps(self):
        """(net, x1, y1, x2, y2) of a metal4 strap along each array's rail bus."""
        found = []
        for name, array in (("copies", self.copies), ("weights", self.weights)):
            dx, dy = self.origins[name]
            x1, y1, x2, y2 = array.rail_bus()
            found.append((array.rail, x1 + dx, y1 + dy, x2 + dx, y2 + dy))
        return found

    def route(self):
        router = self.router
        for net, x1, y1, x2, y2 in self.rail_straps():
            router.reserve(net, (router.trunk_x[net] - VIA4_PAD_UM / 2, y1, x2, y2))
        for pin in sorted(self.pins(), key=lambda pin: (pin.high - pin.low, pin.x)):
            router.connect(pin)
        return router

    def draw(self, script):
        stage = self.stage
        router = self.route()

        script.comment("cells")
        cells = [("copies", self.copies.name), ("weights", self.weights.name), ("steering", f"{stage.name}_steering")]
        cells += [(f"cmp{k}", "comparator") for k, _ in enumerate(stage.comparators())]
        for key, cell in cells:
            dx, dy = self.origins[key]
            script.lines += ["box 0 0 0 0", f"getcell {cell} child 0 0 parent {tech.snap(dx):.3f}um "
                             f"{tech.snap(dy):.3f}um", f"identify x{key}", "select clear"]
        script.edit_top()

        script.comment("rail straps")
        for net, x1, y1, x2, y2 in self.rail_straps():
            trunk = router.trunk_x[net]
            script.paint("metal4", trunk - VIA4_PAD_UM / 2, y1, x2, y2)
            y = tech.snap((y1 + y2) / 2)
            router.anchor(net, y)
            x = x1 + RAIL_VIA_STEP_UM / 2
            while x < x2 - VIA3_PAD_UM:
                for k in (-1, 0, 1):
                    via(script, "via3", x, y + k * 1.0, VIA3_UM, VIA3_PAD_UM)
                x += RAIL_VIA_STEP_UM
        router.draw(script, stage.ports)


def draw(stage, script):
    layout = StageLayout(stage)
    steering = Script(f"{stage.name}_steering")
    layout.steering.draw(steering)
    comparator = Script("comparator")
    comparator_block().draw(comparator)
    copies, weights = Script(layout.copies.name), Script(layout.weights.name)
    layout.copies.draw(copies)
    layout.weights.draw(weights)
    head = [line for sub in (copies, weights, steering, comparator) for line in sub.lines]
    script.lines = head + script.lines
    layout.draw(script)
