"""Comparator layout"""

import math
from dataclasses import dataclass, field

from .. import tech
from .guard_ring import BAND_UM, GuardRing
from .unit_array import (BUS_UM, M1_PAD_UM, M3_PAD_UM, NWELL_ENCLOSURE_UM, PAD_UM, STRIP_CLEARANCE_UM,
                         TRACK_PITCH_UM, TRACK_UM, VIA1_UM, VIA2_UM, VIA_STEP_UM)

RISER_PITCH_UM = 0.8
DIFF_GAP_UM = 1.0
ROW_INSET_X_UM = 1.5
ROW_INSET_Y_UM = 0.5
STRIP_GAP_UM = 0.5
CHANNEL_GAP_UM = 0.5
QUAD_GAP_UM = 1.5
NWELL_GAP_UM = 1.0
REGION_GAP_UM = 2.0
SPINE_GAP_UM = 1.5
SPINE_END_GAP_UM = 1.0
LABEL_UM = 1.0

# The kit's res_xhigh_po_0p35 gencell draws the body 0.16 um shorter than L, because Magic
# extracts L as the body plus 0.16 um. Each contact head is 2.16 um long, with metal1
# 0.25 um wide set in 0.03 um from its ends. The legs sit at the pitch that the
# gencell itself uses for several legs.
RESISTOR_HEAD_UM = 2.16
RESISTOR_METAL_UM = 0.25
RESISTOR_METAL_INSET_UM = 0.03
RESISTOR_PITCH_UM = 0.83
RESISTOR_BODY_TRIM_UM = 0.16
DIVIDER_MARGIN_UM = 1.0

# Internal nets that a bench probes as v(xdut.NAME)
PROBED = ("rpl", "rep", "vgn", "vgp", "pbias", "tail", "a", "b", "c", "hp", "hn")


def interleaved(prefix, count):
    """Clamps on IN and on rpl and the stack devices, count of each, in blocks of six.

    Each block reads C R B B R C, so all three groups share the centroid of the row.
    """
    names = []
    for k in range(0, count, 2):
        names += [f"M{prefix}C_{k}", f"M{prefix}R_{k}", f"M{prefix}B_{k}",
                  f"M{prefix}B_{k + 1}", f"M{prefix}R_{k + 1}", f"M{prefix}C_{k + 1}"]
    return tuple(names)


# Rows of each region from the bottom: title, side of the gate contacts and channel,
# devices. Every device on IN sits at the left end of its row, beside the spine of IN.
NFET_ROWS = (
    ("hysteresis sink", "above", ("MHN1", "MHN2")),
    ("nfet clamps and bias", "above", ("MHNS",) + interleaved("N", 2) + ("MT_0", "MT_1", "MT_2", "MT_3", "MB0", "MBN",
                                                                           "MSTN")),
)
PFET_ROWS = (
    ("pfet clamps and bias", "below", ("MHPS",) + interleaved("P", 6) + ("MBP",)),
    ("hysteresis and stack sources", "above", ("MHP1", "MHP2", "MSTP")),
)

# The second stage sits right of the quad in rings of its own, the pfets just under
# the ends of the quad's drain buses and the nfets below them, with the two channels
# facing each other, to keep a, b and c short
STAGE_NFET_ROWS = (
    ("second-stage sink and inverters", "above", ("MSL_0", "MSL_1", "MI1N", "MI2N")),
)
STAGE_PFET_ROWS = (
    ("loads and second stage", "below", ("ML1", "ML2", "MS", "MI1P", "MI2P")),
)

# The summing and replica nodes take the first track of every channel and spines on
# the left, next to the clamps and the quad's gate buses, to keep their wiring short
SENSE_NETS = ("IN", "rpl")

# Spines on the left, the sense nets nearest the regions
LEFT_NETS = SENSE_NETS + ("tail",)

# Drain buses of the quad that run on to the second stage instead of to a spine
STAGE_BUSES = ("a", "b")

# Nets that swing as OUT switches run between supply tracks and spines, away from
# the bias nets. A few fF from OUTB onto the clamp gates vgn and vgp, or from OUTB
# and hn onto IBIAS, turned OUT back right after it switched in the slow sweeps of
# bench cmp, which hid the hysteresis.
SWINGING = ("OUTB", "OUT", "c", "hp", "hn")
SUPPLIES = ("VDD", "VSS")

# Right spine columns from the regions outwards: the swinging nets, OUTB between the
# VSS and VDD spines, then the bias nets
SHIELDED = ("VSS", "OUTB", "VDD")


@dataclass
class Slot:
    """One kit device in a row, source contact on the left."""

    device: object
    polarity: str
    cx: float = 0.0
    cy: float = 0.0
    gate_x: float = None

    @property
    def source_x(self):
        return self.cx - self.device.l / 2 - tech.SD_CONTACT_OFFSET_UM

    @property
    def drain_x(self):
        return self.cx + self.device.l / 2 + tech.SD_CONTACT_OFFSET_UM

    @property
    def half_height(self):
        return self.device.w / 2 + tech.POLY_END_UM

    @property
    def short(self):
        """A gate too short for its riser between the source and drain risers."""
        return self.device.l / 2 + tech.SD_CONTACT_OFFSET_UM < RISER_PITCH_UM

    def joins(self, other):
        """The gate shares one line with the device on its left."""
        return (self.short and other.short and self.device.gate == other.device.gate
                and (self.device.w, self.device.l) == (other.device.w, other.device.l))


@dataclass
class Riser:
    net: str
    x: float
    y: float


@dataclass
class Row:
    """Devices of one polarity on a common centre line, with tap strips on both sides.

    side names where the gate contacts are taken and where the channel of metal2
    tracks lies, above or below the devices. Every terminal rises in metal3 to its
    net's track. Nets in joined get no channel track, because their risers go on to
    a bus outside the row, whose y is set with join().
    """

    title: str
    side: str
    names: tuple
    rail: str
    slots: list = field(default_factory=list)
    nets: list = field(default_factory=list)
    bottom: float = 0.0
    cy: float = 0.0
    strips: tuple = ()
    track_y: dict = field(default_factory=dict)
    top: float = 0.0
    right: float = 0.0
    groups: list = field(default_factory=list)
    joined: tuple = ()

    @property
    def sign(self):
        return 1 if self.side == "above" else -1

    def place(self, devices, left, bottom):
        self.slots = [Slot(*devices[name]) for name in self.names]
        terminals = [net for slot in self.slots
                     for net in (slot.device.source, slot.device.gate, slot.device.drain)]
        self.nets = channel_order(self.rail, [net for net in dict.fromkeys(terminals) if net not in self.joined])
        self.bottom = bottom
        half = max(slot.half_height for slot in self.slots)
        n = len(self.nets)

        # Stack the channel, the strips and the devices
        if self.side == "above":
            strip_low = bottom + BAND_UM / 2
        else:
            strip_low = bottom + 2 * CHANNEL_GAP_UM + TRACK_UM + (n - 1) * TRACK_PITCH_UM + BAND_UM / 2
        self.cy = tech.snap(strip_low + BAND_UM / 2 + STRIP_GAP_UM + half)
        strip_high = self.cy + half + STRIP_GAP_UM + BAND_UM / 2
        self.strips = (strip_low, strip_high)
        if self.side == "above":
            first = strip_high + BAND_UM / 2 + CHANNEL_GAP_UM + TRACK_UM / 2
            self.track_y = {net: first + k * TRACK_PITCH_UM for k, net in enumerate(self.nets)}
            self.top = first + (n - 1) * TRACK_PITCH_UM + TRACK_UM / 2 + CHANNEL_GAP_UM
        else:
            nearest = strip_low - BAND_UM / 2 - CHANNEL_GAP_UM - TRACK_UM / 2
            self.track_y = {net: nearest - k * TRACK_PITCH_UM for k, net in enumerate(self.nets)}
            self.top = strip_high + BAND_UM / 2 + STRIP_GAP_UM

        # Walk the row from the left, keeping risers and diffusions apart
        last_riser = left - RISER_PITCH_UM
        last_diff = left - DIFF_GAP_UM
        self.groups = []
        for index, slot in enumerate(self.slots):
            joined = index > 0 and slot.joins(self.slots[index - 1])
            left_gate = slot.short and not joined
            source = max(last_riser + RISER_PITCH_UM * (2 if left_gate else 1),
                         last_diff + DIFF_GAP_UM + tech.SD_CONTACT_OFFSET_UM)
            slot.cx = snap_up(source + slot.device.l / 2 + tech.SD_CONTACT_OFFSET_UM)
            slot.cy = self.cy
            if joined:
                slot.gate_x = None
                self.groups[-1][1].append(slot)
            else:
                slot.gate_x = slot.source_x - RISER_PITCH_UM if left_gate else slot.cx
                self.groups.append((slot.gate_x, [slot]))
            last_riser = slot.drain_x
            last_diff = slot.drain_x + tech.SD_CONTACT_OFFSET_UM
        self.right = last_diff + M3_PAD_UM
        return self

    def join(self, buses):
        """Take the y of each joined net from buses."""
        for net in self.joined:
            if net not in buses:
                raise ValueError(f"row {self.title}: no bus for joined net {net}")
            self.track_y[net] = buses[net]

    def gate_y(self, slot):
        return slot.cy + self.sign * (slot.device.w / 2 + sum(tech.GATE_LINE_UM) / 2)

    def risers(self):
        found = []
        for slot in self.slots:
            found.append(Riser(slot.device.source, slot.source_x, slot.cy))
            found.append(Riser(slot.device.drain, slot.drain_x, slot.cy))
            if slot.gate_x is not None:
                found.append(Riser(slot.device.gate, slot.gate_x, self.gate_y(slot)))
        return found

    def draw(self, script, ring):
        script.comment(f"row: {self.title}")
        for y in self.strips:
            strip(script, ring, y)

        # Join short gates to their riser along the contact side
        low, high = tech.GATE_LINE_UM
        for x, slots in self.groups:
            if not slots[0].short:
                continue
            base = slots[0].cy + self.sign * slots[0].device.w / 2
            script.paint("metal1", x - M1_PAD_UM / 2, base + self.sign * low, slots[-1].cx,
                         base + self.sign * high)

        for riser in self.risers():
            lift(script, riser.x, riser.y, self.track_y[riser.net], self.sign)


@dataclass
class Region:
    polarity: str
    rows: list
    ring: GuardRing

    @property
    def rail(self):
        return "VDD" if self.polarity == "p" else "VSS"

    def outer(self):
        """Outer box of the ring, or of the nwell around it."""
        e = NWELL_ENCLOSURE_UM if self.polarity == "p" else 0.0
        x1, y1, x2, y2 = self.ring.outer
        return (x1 - e, y1 - e, x2 + e, y2 + e)


def build_region(polarity, specs, devices, bottom, left=0.0, joined=()):
    """Rows stacked from the ring's inner bottom edge, inside one guard ring whose inner left edge is left."""
    rail = "VDD" if polarity == "p" else "VSS"
    rows, y = [], bottom + ROW_INSET_Y_UM
    for title, side, names in specs:
        row = Row(title, side, names, rail, joined=joined).place(devices, left + ROW_INSET_X_UM, y)
        rows.append(row)
        y = row.top
    right = max(row.right for row in rows) + ROW_INSET_X_UM
    ring = GuardRing(polarity, left, bottom, tech.snap(right), tech.snap(y + ROW_INSET_Y_UM))
    return Region(polarity, rows, ring)


@dataclass
class Divider:
    """The series divider as legs along x, from R0 at the bottom to the last leg at the top.

    Neighbouring legs are joined at alternate ends, so R0's left head is the top of
    the chain and the last leg's free head its bottom, which is tied to the ring.
    """

    resistors: list
    bottom: float
    ring: GuardRing = None
    cx: float = 0.0
    leg_y: list = field(default_factory=list)
    track_y: dict = field(default_factory=dict)

    def __post_init__(self):
        lengths = {r.l for r in self.resistors}
        if len(lengths) != 1:
            raise ValueError(f"divider legs differ in length: {sorted(lengths)}")
        self.length = lengths.pop()
        self.nets = [self.resistors[0].plus, self.tap_net(), self.resistors[-1].minus]
        first = self.bottom + ROW_INSET_Y_UM + CHANNEL_GAP_UM + TRACK_UM / 2
        n = len(self.nets)
        self.track_y = {net: first + (n - 1 - k) * TRACK_PITCH_UM for k, net in enumerate(self.nets)}
        low = first + (n - 1) * TRACK_PITCH_UM + TRACK_UM / 2 + DIVIDER_MARGIN_UM + VIA_STEP_UM
        self.leg_y = [tech.snap(low + k * RESISTOR_PITCH_UM) for k in range(len(self.resistors))]
        self.cx = tech.snap(ROW_INSET_X_UM + self.half_length())
        top = self.leg_y[-1] + DIVIDER_MARGIN_UM
        right = self.cx + self.half_length() + ROW_INSET_X_UM
        self.ring = GuardRing("n", 0.0, self.bottom, tech.snap(right), tech.snap(top))

    def half_length(self):
        return (self.length - RESISTOR_BODY_TRIM_UM) / 2 + RESISTOR_HEAD_UM

    def head_x(self, end):
        """Centre of a contact head, end -1 for the left and +1 for the right."""
        return self.cx + end * (self.half_length() - RESISTOR_HEAD_UM / 2)

    def tap_net(self):
        """The node where the chain turns from its upper to its lower part."""
        inner = [r.minus for r in self.resistors[:-1]]
        named = [net for net in inner if not net.startswith("div_")]
        if len(named) != 1:
            raise ValueError(f"divider needs exactly one named tap, found {named}")
        return named[0]

    def joints(self):
        """(leg, end, net) of every joint between a leg and the one above it."""
        return [(k, 1 if k % 2 == 0 else -1, self.resistors[k].minus) for k in range(len(self.resistors) - 1)]

    def free_end(self):
        """End of the last leg that no joint takes."""
        joints = self.joints()
        return -joints[-1][1] if joints else 1

    def risers(self):
        """The top of the chain at R0's left head, and the tap at its joint."""
        tap = self.tap_net()
        leg, end, _ = next(joint for joint in self.joints() if joint[2] == tap)
        return [Riser(self.nets[0], self.head_x(-1), self.leg_y[0]),
                Riser(tap, self.head_x(end), self.leg_y[leg])]

    def place(self, script):
        script.comment(f"divider, {len(self.resistors)} legs")
        for resistor, y in zip(self.resistors, self.leg_y):
            script.resistor(resistor.name, self.cx, y, resistor.l, resistor.model)

    def draw(self, script):
        script.comment("divider joints")
        half = RESISTOR_METAL_UM / 2
        reach = RESISTOR_HEAD_UM / 2 - RESISTOR_METAL_INSET_UM
        for leg, end, _ in self.joints():
            x = self.head_x(end)
            script.paint("metal1", x - reach, self.leg_y[leg] - half, x + reach, self.leg_y[leg + 1] + half)
        for riser in self.risers():
            lift(script, riser.x, riser.y, self.track_y[riser.net], -1)

        # Tie the bottom of the chain to the ring side beside it
        end = self.free_end()
        x, y = self.head_x(end), self.leg_y[-1]
        side = self.ring.x2 + BAND_UM if end > 0 else self.ring.x1 - BAND_UM
        script.paint("metal1", x - end * reach, y - half, side, y + half)


class Layout:
    """Placement of every part of the comparator, in um of the top cell."""

    def __init__(self, block):
        self.block = block
        devices = {}
        for part in block.parts():
            for device in part.devices():
                devices[device.name] = (device, part.polarity)
        specs = (NFET_ROWS, STAGE_NFET_ROWS, STAGE_PFET_ROWS, PFET_ROWS)
        placed = [name for rows in specs for _, _, names in rows for name in names]
        if sorted(placed) != sorted(devices):
            missing = sorted(set(devices) - set(placed))
            extra = sorted(set(placed) - set(devices))
            raise ValueError(f"comparator rows do not match its parts: missing {missing}, unknown {extra}")
        if len(placed) != len(set(placed)):
            raise ValueError("a comparator device is placed twice")

        # Stack the nfet rows, the quad, the pfet rows and the divider, with the second stage beside the quad
        self.nfet = build_region("n", NFET_ROWS, devices, BAND_UM)
        quad = block.quad
        self.quad_dx = -quad.ring().x1
        bottom = self.nfet.outer()[3] + QUAD_GAP_UM + BAND_UM
        self.stage_nfet, self.stage_pfet = self.build_stage(devices, bottom)
        lowest = min(quad.bus_y(net) for net in STAGE_BUSES) - BUS_UM / 2
        self.quad_dy = max(self.nfet.outer()[3] + QUAD_GAP_UM - quad.rail_bus()[1],
                           self.stage_pfet.outer()[3] + CHANNEL_GAP_UM - lowest)

        # Raise the second stage until its pfets sit just under the drain buses
        raised = self.quad_dy + lowest - CHANNEL_GAP_UM - self.stage_pfet.outer()[3]
        self.stage_nfet, self.stage_pfet = self.build_stage(devices, tech.snap(bottom + raised))
        buses = {net: self.quad_dy + quad.bus_y(net) for net in STAGE_BUSES}
        for row in self.stage_pfet.rows:
            row.join(buses)
        quad_top = self.quad_dy + max(quad.bus_y(net) for net in quad.buses()) + BUS_UM / 2
        well = max(quad_top + NWELL_GAP_UM, self.stage_pfet.outer()[3] + REGION_GAP_UM)
        self.pfet = build_region("p", PFET_ROWS, devices, well + NWELL_ENCLOSURE_UM + BAND_UM)
        self.divider = Divider(block.resistors(), self.pfet.outer()[3] + REGION_GAP_UM + BAND_UM)

        # Give every net that leaves its band a metal3 spine beside the regions
        self.bands = self.collect_bands()
        used = {}
        for band, nets in self.bands.items():
            for net in nets:
                used.setdefault(net, []).append(band)
        order = list(dict.fromkeys(net for nets in self.bands.values() for net in nets))
        self.spine_nets = [net for net in order if len(used.get(net, [])) > 1 or net in block.ports]
        boxes = [region.outer() for region in self.regions()] + [self.quad_ring().outer, self.divider.ring.outer]
        left = min(box[0] for box in boxes) - SPINE_GAP_UM
        right = max(box[2] for box in boxes) + SPINE_GAP_UM
        self.spine_x = {}
        on_left = [net for net in LEFT_NETS if net in self.spine_nets]
        on_right = [net for net in self.spine_nets if net not in on_left]
        swinging = [net for net in on_right if net in SWINGING and net not in SHIELDED]
        shielded = [[net] for net in SHIELDED if net in on_right]
        quiet = [net for net in on_right if net not in swinging and net not in SHIELDED]
        for k, net in enumerate(on_left):
            self.spine_x[net] = tech.snap(left - M3_PAD_UM / 2 - k * TRACK_PITCH_UM)
        columns = self.spine_columns(swinging) + shielded + self.spine_columns(quiet)
        for k, nets in enumerate(columns):
            for net in nets:
                self.spine_x[net] = tech.snap(right + M3_PAD_UM / 2 + k * TRACK_PITCH_UM)

    def build_stage(self, devices, bottom):
        """The second-stage nfet region from bottom and the pfet region above it, right of the quad.

        The nfet region is aligned to the right end of the pfet region, where the
        spines of c and OUT are.
        """
        quad_right = self.quad_dx + self.block.quad.ring().outer[2]
        trial = build_region("n", STAGE_NFET_ROWS, devices, bottom)
        width = trial.ring.x2 - trial.ring.x1
        pfet_left = tech.snap(quad_right + REGION_GAP_UM + NWELL_ENCLOSURE_UM + BAND_UM)
        pfet_bottom = trial.outer()[3] + REGION_GAP_UM + NWELL_ENCLOSURE_UM + BAND_UM
        pfet = build_region("p", STAGE_PFET_ROWS, devices, pfet_bottom, pfet_left, joined=STAGE_BUSES)
        nfet_left = tech.snap(max(quad_right + QUAD_GAP_UM + BAND_UM, pfet.ring.x2 - width))
        nfet = build_region("n", STAGE_NFET_ROWS, devices, bottom, nfet_left)
        return nfet, pfet

    def spine_columns(self, nets):
        """Nets sharing each spine column, taken lowest first, where their spans leave a gap."""
        columns = []
        for net in sorted(nets, key=lambda net: self.spine_span(net)):
            low = self.spine_span(net)[0]
            for column in columns:
                if self.spine_span(column[-1])[1] + SPINE_END_GAP_UM < low:
                    column.append(net)
                    break
            else:
                columns.append([net])
        return columns

    def quad_ring(self):
        ring = self.block.quad.ring()
        return GuardRing(ring.polarity, ring.x1 + self.quad_dx, ring.y1 + self.quad_dy, ring.x2 + self.quad_dx,
                         ring.y2 + self.quad_dy)

    def regions(self):
        return [self.nfet, self.stage_nfet, self.stage_pfet, self.pfet]

    def rows(self):
        return [row for region in self.regions() for row in region.rows]

    def collect_bands(self):
        """Nets and track y of each horizontal band: row channels, quad buses, divider."""
        bands = {}
        for row in self.rows():
            bands[row.title] = {net: row.track_y[net] for net in row.nets}
        quad = self.block.quad
        bands["quad buses"] = {net: self.quad_dy + quad.bus_y(net) for net in quad.buses()}
        bands["divider"] = dict(self.divider.track_y)
        return bands

    def tracks(self):
        """(band, net, y, x1, x2) of every metal2 track outside the quad.

        A joined net's track runs on from the end of its quad bus.
        """
        found = []
        ties = self.ring_ties()
        bus_end = self.quad_ring().outer[2] - BUS_UM
        for row in self.rows():
            xs = {}
            for riser in row.risers():
                xs.setdefault(riser.net, []).append(riser.x)
            for net, y in row.track_y.items():
                tie = bus_end if net in row.joined else ties.get((row.title, net))
                found.append((row.title, net, y, *self.track_span(net, xs.get(net, []), tie)))
        xs = {}
        for riser in self.divider.risers():
            xs.setdefault(riser.net, []).append(riser.x)
        for net, y in self.divider.track_y.items():
            found.append(("divider", net, y, *self.track_span(net, xs.get(net, []), ties.get(("divider", net)))))
        return found

    def track_span(self, net, xs, tie):
        xs = list(xs)
        if tie is not None:
            xs.append(tie)
        if net in self.spine_x:
            xs.append(self.spine_x[net])
        if not xs:
            raise ValueError(f"track {net} joins nothing")
        return min(xs) - PAD_UM / 2, max(xs) + PAD_UM / 2

    def ring_ties(self):
        """x of the via where a rail track crosses its ring's right side, by (band, net).

        Only the bottom row's rail track of each region ties its ring. The other rows'
        tracks reach the rail through its spine, so more ties would only put the ring and
        its strips in parallel with the rail.
        """
        ties = {}
        for region in self.regions():
            ties[(region.rows[0].title, region.rail)] = region.ring.x2 + BAND_UM / 2
        ties[("divider", "VSS")] = self.divider.ring.x2 + BAND_UM / 2
        return ties

    def quad_tie(self):
        """(y, x1, x2) of the metal2 link from the quad's ring to the ring of the second-stage nfets.

        The link lands midway in the widest gap between the tap strips of both rings,
        because a via pad next to a strip's end leaves a metal1 notch.
        """
        quad, stage = self.quad_ring(), self.stage_nfet.ring
        low, high = max(quad.y1, stage.y1), min(quad.y2, stage.y2)
        if high - low < 2 * PAD_UM:
            raise ValueError("the quad's ring and the second-stage nfet ring share no side to link")
        array = self.block.quad
        strips = [self.quad_dy + array.origin(row, 0)[1] + array.pitch_y / 2 for row in range(array.full_rows - 1)]
        strips += [y for row in self.stage_nfet.rows for y in row.strips]
        edges = sorted([low, high] + [y for y in strips if low < y < high])
        gap, y = max((b - a, (a + b) / 2) for a, b in zip(edges, edges[1:]))
        if gap < 2 * PAD_UM:
            raise ValueError("the quad's ring and the second-stage nfet ring leave no gap between strips to link")
        return tech.snap(y), quad.x2 + BAND_UM / 2, stage.x1 - BAND_UM / 2

    def spine_span(self, net):
        ys = [nets[net] for nets in self.bands.values() if net in nets]
        return min(ys), max(ys)

    # drawing

    def place(self, script):
        script.comment("comparator devices")
        for row in self.rows():
            for slot in row.slots:
                device = slot.device
                script.device(slot.polarity, device.name, slot.cx, slot.cy, device.w, device.l,
                              polycov=tech.polycov(device.l))
        self.divider.place(script)

    def draw(self, script):
        block = self.block
        self.place(script)
        with script.shifted(self.quad_dx, self.quad_dy):
            block.quad.draw(script, ports=False)
        script.edit_top()

        # Draw the wells, rings and rows
        e = NWELL_ENCLOSURE_UM
        for region in self.regions():
            if region.polarity == "p":
                x1, y1, x2, y2 = region.ring.outer
                script.paint("nwell", x1 - e, y1 - e, x2 + e, y2 + e)
        for region in self.regions():
            region.ring.draw(script)
            for row in region.rows:
                row.draw(script, region.ring)
        self.divider.ring.draw(script)
        self.divider.draw(script)

        script.comment("tracks")
        ties = self.ring_ties()
        for band, net, y, x1, x2 in self.tracks():
            script.paint("metal2", x1, y - TRACK_UM / 2, x2, y + TRACK_UM / 2)
            if (band, net) in ties:
                landing(script, "via1", ties[band, net], y)

        # Carry the quad's gate and tail buses out to their spines and tie its ring
        script.comment("quad buses and ring")
        quad_left, _, quad_right, _ = self.quad_ring().outer
        for net, y in self.bands["quad buses"].items():
            if net in STAGE_BUSES:
                continue
            if net not in self.spine_x:
                raise ValueError(f"quad bus {net} joins nothing")
            x = self.spine_x[net]
            end = quad_left + BUS_UM if x < quad_left else quad_right - BUS_UM
            script.paint("metal2", end, y - BUS_UM / 2, x + (BUS_UM / 2 if x > end else -BUS_UM / 2), y + BUS_UM / 2)
        y, x1, x2 = self.quad_tie()
        script.paint("metal2", x1 - PAD_UM / 2, y - TRACK_UM / 2, x2 + PAD_UM / 2, y + TRACK_UM / 2)
        landing(script, "via1", x1, y)
        landing(script, "via1", x2, y)

        script.comment("spines")
        for net, x in self.spine_x.items():
            low, high = self.spine_span(net)
            script.paint("metal3", x - TRACK_UM / 2, low - M3_PAD_UM / 2, x + TRACK_UM / 2, high + M3_PAD_UM / 2)
            for nets in self.bands.values():
                if net in nets:
                    landing(script, "via2", x, nets[net])

        script.comment("ports and labels")
        for index, net in enumerate(block.ports, start=1):
            script.port(net, *self.label_box(net), index)
        quad = block.quad
        for net in PROBED:
            if net not in quad.ports and net not in quad.buses():
                script.label(net, *self.label_box(net))

    def label_box(self, net):
        """A spine's middle, or the left end of a track that has no spine."""
        if net in self.spine_x:
            x = self.spine_x[net]
            low, high = self.spine_span(net)
            y = tech.snap((low + high) / 2)
            return ("metal3", x - TRACK_UM / 2, y - LABEL_UM / 2, x + TRACK_UM / 2, y + LABEL_UM / 2)
        for _, name, y, x1, _ in self.tracks():
            if name == net:
                return ("metal2", x1, y - TRACK_UM / 2, x1 + LABEL_UM, y + TRACK_UM / 2)
        raise ValueError(f"net {net} has no track to label")


def channel_order(rail, nets):
    """Channel tracks from the devices outwards.

    In a row with sense nets or with the other supply, the sense nets come first,
    then the rail, the swinging nets, the other supply and the rest, so that the two
    supplies enclose the swinging nets. Otherwise the rest comes first and the
    swinging nets go outside the rail.
    """
    sense = [net for net in SENSE_NETS if net in nets]
    swinging = [net for net in nets if net in SWINGING]
    supplies = [net for net in nets if net in SUPPLIES and net != rail]
    rest = [net for net in nets if net not in sense + swinging + supplies + [rail]]
    if sense or supplies:
        return sense + [rail] + swinging + supplies + rest
    return rest + [rail] + swinging


def snap_up(value):
    """The grid point at or above value, so that float noise cannot pull a pitch one step short."""
    return tech.snap(math.ceil(value / tech.GRID_UM - 1e-6) * tech.GRID_UM)


def strip(script, ring, y):
    """A tap strip across the ring, joined to both of its sides in li."""
    ring.strip(script, y, STRIP_CLEARANCE_UM)


def via(script, layer, x, y):
    pads = {"via1": ("metal1", M1_PAD_UM, VIA1_UM), "via2": ("metal3", M3_PAD_UM, VIA2_UM)}
    metal, pad, size = pads[layer]
    script.paint(metal, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
    script.paint(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def lift(script, x, y, track_y, sign):
    """metal1 at (x, y) up to metal3 one via step towards the track, and metal3 on to it."""
    step = y + sign * VIA_STEP_UM
    via(script, "via1", x, y)
    script.paint("metal2", x - PAD_UM / 2, min(y, step) - PAD_UM / 2, x + PAD_UM / 2, max(y, step) + PAD_UM / 2)
    via(script, "via2", x, step)
    script.paint("metal3", x - TRACK_UM / 2, min(step, track_y) - M3_PAD_UM / 2, x + TRACK_UM / 2,
                 max(step, track_y) + M3_PAD_UM / 2)
    landing(script, "via2", x, track_y)


def landing(script, layer, x, y):
    """A via onto a metal2 track, with a pad wider than the track."""
    script.paint("metal2", x - PAD_UM / 2, y - PAD_UM / 2, x + PAD_UM / 2, y + PAD_UM / 2)
    via(script, layer, x, y)


def draw(block, script):
    Layout(block).draw(script)
