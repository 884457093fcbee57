"""Cascode mirror bank"""

from dataclasses import dataclass

from .. import centroid, tech, xschem
from .guard_ring import BAND_UM
from .unit_array import (BUS_PITCH_UM, BUS_UM, PAD_UM, RAIL_TRACK_UM, STRIP_CLEARANCE_UM, TRACK_UM,
                         VIA1_UM, VIA2_UM, UnitArray)

BIAS_PORT = "IBIAS"
STRIP_GAP_UM = 2.0
CHANNEL_GAP_UM = 2.5
RISER_CLEARANCE_UM = 0.8
RAIL_STRAP_UM = 0.5
STRIP_SHIFT_UM = 0.5
STRIP_SHIFTS = 40


@dataclass(frozen=True)
class Group:
    """A group of units: the reference (diode) group comes first, then the outputs."""

    name: str
    units: int
    port: str

    @property
    def mid(self):
        """Net between the units' drains and the group's cascode sources."""
        return f"{self.name}_mid"


@dataclass
class MirrorBank(UnitArray):
    """A unit_array of one reference group and binary-weighted outputs, each under cascodes.

    Every unit has cascodes_per_unit cascode devices of cascode_w x cascode_l, so each
    cascode carries the same current and every unit sits at the same drain voltage. The
    reference cascodes drain into the reference port, which is also the unit gate. The
    cascode gates are held by a diode-connected stack (bias, from the rail up) fed with
    its own current on the bias port.
    """

    groups: tuple = ()
    cascode_w: float = 0.0
    cascode_l: float = 0.0
    cascodes_per_unit: int = 1
    bias: tuple = ()

    def __post_init__(self):
        super().__post_init__()
        if len(self.groups) < 2:
            raise ValueError("a bank needs a reference group and at least one output")
        tech.check_size(self.device, self.cascode_w, self.cascode_l)
        for w, l in self.bias:
            tech.check_size(self.device, w, l)
        if not self.bias:
            raise ValueError("the cascode bias needs at least one device")
        if self.cascodes_per_unit < 1:
            raise ValueError(f"cascodes_per_unit must be at least 1, not {self.cascodes_per_unit}")
        counts = {}
        for row in self.grid:
            for group in row:
                if group is not None:
                    counts[group] = counts.get(group, 0) + 1
        expected = {group.name: group.units for group in self.groups}
        if counts != expected:
            raise ValueError(f"the grid holds {counts}, the groups need {expected}")

    @property
    def reference(self):
        return self.groups[0]

    @property
    def outputs(self):
        return self.groups[1:]

    # netlist view

    def cascode_devices(self, group):
        """Cascodes of one group, a row per unit."""
        rows = []
        for unit in range(group.units):
            rows.append([xschem.Device(f"MC{group.name}_{unit}_{k}", group.port, BIAS_PORT, group.mid,
                                       self.rail, self.cascode_w, self.cascode_l)
                         for k in range(self.cascodes_per_unit)])
        return rows

    def bias_devices(self):
        """The bias stack from the rail up, every gate on the bias port."""
        nodes = [self.rail] + [f"bias_m{k}" for k in range(1, len(self.bias))] + [BIAS_PORT]
        return [xschem.Device(f"MB{k}", nodes[k + 1], BIAS_PORT, nodes[k], self.rail, w, l)
                for k, (w, l) in enumerate(self.bias)]

    def devices(self):
        cascodes = [d for group in self.groups for row in self.cascode_devices(group) for d in row]
        return super().devices() + cascodes + self.bias_devices()

    def columns(self):
        units = super().columns()
        cascodes = [(f"{group.name} cascodes ({group.units * self.cascodes_per_unit} devices)",
                     self.cascode_devices(group)) for group in self.groups]
        bias = [(f"cascode bias ({len(self.bias)} devices)", [[d] for d in self.bias_devices()])]
        return units[:-1] + cascodes + bias + units[-1:]

    # geometry of the cascode row

    @property
    def cascode_pitch(self):
        return self.cascode_l + 2 * tech.SD_CONTACT_OFFSET_UM

    def channel_tap_y(self):
        """Tap strip between the top dummy row and the bus channel."""
        return self.origin(self.full_rows - 1, 0)[1] + self.pitch_y / 2

    def cascode_tap_y(self):
        """Tap strip just below the cascode row, as far from it as a row gap."""
        return self.cascode_y() - self.cascode_w / 2 - (self.pitch_y - self.w) / 2

    def channel_nets(self):
        return [self.gate] + [group.mid for group in self.groups]

    def cascode_y(self):
        """Centre of the cascode row."""
        top_bus = self.channel_tap_y() + BUS_PITCH_UM * len(self.channel_nets())
        return top_bus + BUS_UM / 2 + CHANNEL_GAP_UM + tech.POLY_END_UM + self.cascode_w / 2

    def strips(self):
        """Left diffusion edge of each group's cascode strip and of the bias stack."""
        return self.strip_plan()[0]

    def strip_plan(self):
        """Strip edges and risers, each strip moved right until its risers clear the unit tracks.

        A group of one or two units has so few contacts that all of them can fall on
        tracks that rise into the channel.
        """
        x = 0.0
        lefts, found, taken = {}, {}, []
        for group in self.groups:
            n = group.units * self.cascodes_per_unit
            for shift in range(STRIP_SHIFTS + 1):
                contacts = self.contacts(x, [self.cascode_l] * n)
                try:
                    source = self.riser_x(contacts[1::2], taken)
                    drain = self.riser_x(contacts[0::2], taken + [source])
                    break
                except ValueError:
                    if shift == STRIP_SHIFTS:
                        raise
                    x = tech.snap(x + STRIP_SHIFT_UM)
            lefts[group.name] = x
            found[group.name, "source"], found[group.name, "drain"] = source, drain
            taken += [source, drain]
            x += n * self.cascode_pitch + 2 * tech.SD_CONTACT_OFFSET_UM
            x += STRIP_GAP_UM
        lefts[BIAS_PORT] = x
        found["bias"] = x - STRIP_GAP_UM / 2
        return lefts, found

    def bias_width(self):
        return sum(l for _, l in self.bias) + 2 * tech.SD_CONTACT_OFFSET_UM * (len(self.bias) + 1)

    def contacts(self, left, lengths):
        """Source and drain contact x of abutted devices of the given lengths."""
        xs = [left + tech.SD_CONTACT_OFFSET_UM]
        for length in lengths:
            xs.append(xs[-1] + length + 2 * tech.SD_CONTACT_OFFSET_UM)
        return xs

    def region(self):
        x1, y1, x2, y2 = super().region()
        end_x, end_y = tech.NWELL_END_UM
        right = self.strips()[BIAS_PORT] + self.bias_width() + end_x
        return (x1, y1, max(x2, right), self.cascode_y() + self.cascode_w / 2 + end_y)

    def buses(self):
        nets = self.channel_nets() + [group.port for group in self.outputs] + [BIAS_PORT]
        return list(dict.fromkeys(nets))

    def bus_y(self, net):
        channel = self.channel_nets()
        if net in channel:
            return self.channel_tap_y() + BUS_PITCH_UM * (channel.index(net) + 1)
        above = [net for net in self.buses() if net not in channel]
        return self.ring().outer[3] + BUS_PITCH_UM * (above.index(net) + 1)

    def track_zones(self):
        """x intervals of the unit tracks that rise into the channel."""
        zones = []
        for col in range(self.full_cols):
            for name, x in self.column_tracks(col).items():
                clearance = RISER_CLEARANCE_UM + (RAIL_TRACK_UM - TRACK_UM) / 2 * (name == "rail")
                zones.append((x - clearance, x + clearance))
        return zones

    def risers(self):
        """x of every riser: a source and a drain riser a group, and the bias riser."""
        return self.strip_plan()[1]

    def port_box(self, net):
        """The reference port sits where its current turns down to the cascodes.

        Labelled there, the reference current does not flow along the bus that the
        unit gates tap, so no gate sees the bus's IR drop.
        """
        if net != self.reference.port:
            return super().port_box(net)
        x, y = self.risers()[self.reference.name, "drain"], self.bus_y(net)
        return ("metal2", x - 0.5, y - BUS_UM / 2, x + 0.5, y + BUS_UM / 2)

    def riser_x(self, candidates, taken):
        """First candidate clear of the unit tracks and of risers already placed."""
        zones = self.track_zones() + [(x - RISER_CLEARANCE_UM, x + RISER_CLEARANCE_UM) for x in taken]
        for x in candidates:
            if all(not lo < x < hi for lo, hi in zones):
                return x
        raise ValueError(f"{self.name}: no riser position clear of the unit tracks in {candidates}")

    # layout

    def place_devices(self, script):
        super().place_devices(script)
        cy = self.cascode_y()
        script.comment("cascode row")
        for group, left in zip(self.groups, self.strips().values()):
            for k in range(group.units * self.cascodes_per_unit):
                cx = left + 2 * tech.SD_CONTACT_OFFSET_UM + self.cascode_l / 2 + k * self.cascode_pitch
                script.device(self.polarity, f"c_{group.name}_{k}", cx, cy, self.cascode_w, self.cascode_l)

        # Align the bias stack's top with the cascodes, so one gate line joins them
        script.comment("cascode bias, rail end on the right")
        top = cy + self.cascode_w / 2
        xs = self.bias_contacts()
        for k, (w, l) in enumerate(self.bias):
            cx = (xs[k] + xs[k + 1]) / 2
            script.device(self.polarity, f"b_{k}", cx, top - w / 2, w, l, polycov=tech.polycov(l))

    def bias_contacts(self):
        """Contact x of the bias stack from the rail end (right) to the bias node (left)."""
        left = self.strips()[BIAS_PORT]
        lengths = [l for _, l in self.bias]
        return list(reversed(self.contacts(left, list(reversed(lengths)))))

    def draw(self, script):
        super().draw(script)
        ring = self.ring()
        cy = self.cascode_y()
        top = cy + self.cascode_w / 2
        half = tech.SD_CONTACT_HALF_WIDTH_UM

        # Tap both sides of the channel: the cascodes are too tall for the ring alone
        script.comment("channel tap strips")
        for y in (self.channel_tap_y(), self.cascode_tap_y()):
            ring.strip(script, y, STRIP_CLEARANCE_UM)

        # Join every cascode and bias gate along the top
        script.comment("cascode gate line")
        strips = self.strips()
        first = strips[self.groups[0].name] + 2 * tech.SD_CONTACT_OFFSET_UM
        xs = self.bias_contacts()
        last = xs[0] - tech.SD_CONTACT_OFFSET_UM
        script.paint("metal1", first, top + tech.GATE_LINE_UM[0], last, top + tech.GATE_LINE_UM[1])

        script.comment("cascode sources and drains")
        y_source, y_drain = cy - self.cascode_w / 4, cy + self.cascode_w / 4
        risers = self.risers()
        for group in self.groups:
            n = group.units * self.cascodes_per_unit
            contacts = self.contacts(strips[group.name], [self.cascode_l] * n)
            drains, sources = contacts[0::2], contacts[1::2]
            for ys, columns in ((y_source, sources), (y_drain, drains)):
                for x in columns:
                    self._via(script, "via1", x, ys, VIA1_UM)
                script.paint("metal2", columns[0] - PAD_UM / 2, ys - PAD_UM / 2,
                             columns[-1] + PAD_UM / 2, ys + PAD_UM / 2)

            # Take sources down to the group's channel bus, and drains down to the
            # reference bus or up to the output bus
            self._riser(script, risers[group.name, "source"], y_source, self.bus_y(group.mid))
            self._riser(script, risers[group.name, "drain"], y_drain, self.bus_y(group.port))

        # Strap the bias stack's rail end to the ring's right side. Its current, IBIAS,
        # runs along the ring to the tie column, through 110 to 120 ohm of metal1 in
        # these banks, which moves only the cascode gates.
        script.comment("cascode bias")
        rail_x, rail_y = xs[0], top - self.bias[0][0] / 2
        script.paint("metal1", rail_x - half, rail_y - RAIL_STRAP_UM / 2, ring.x2 + BAND_UM,
                     rail_y + RAIL_STRAP_UM / 2)
        node_x = xs[-1]
        script.paint("metal1", node_x - half, top - 0.5, node_x + half, top + tech.GATE_LINE_UM[1])
        gap_x = risers["bias"]
        gate_y = top + sum(tech.GATE_LINE_UM) / 2
        self._via(script, "via1", gap_x, gate_y, VIA1_UM)
        script.paint("metal2", gap_x - PAD_UM / 2, gate_y - PAD_UM / 2, gap_x + PAD_UM / 2, gate_y + PAD_UM / 2)
        self._riser(script, gap_x, gate_y, self.bus_y(BIAS_PORT))

    def _riser(self, script, x, y1, y2):
        """metal3 from a metal2 strap at y1 to a metal2 bus at y2."""
        self._via(script, "via2", x, y1, VIA2_UM)
        self._via(script, "via2", x, y2, VIA2_UM)
        script.paint("metal3", x - TRACK_UM / 2, min(y1, y2) - PAD_UM / 2, x + TRACK_UM / 2,
                     max(y1, y2) + PAD_UM / 2)


def mirror_bank(name, polarity, groups, rows, cols, unit, cascode, bias):
    """A bank whose units are placed by common centroid on a rows x cols grid.

    groups lists (name, units, port), the reference first. unit holds n_stack, w and
    l, cascode holds w, l and per_unit, and bias lists the (w, l) of the bias stack
    from the rail up.
    """
    groups = tuple(Group(*group) for group in groups)
    placement = centroid.place([(group.name, group.units) for group in groups], rows, cols)
    rail = "VDD" if polarity == "p" else "VSS"
    reference = groups[0]
    ports = (reference.port, BIAS_PORT, *(group.port for group in groups[1:]), rail)
    return MirrorBank(
        name=name, polarity=polarity, grid=placement.grid,
        drains={group.name: group.mid for group in groups}, gate=reference.port, ports=ports,
        n_stack=unit["n_stack"], w=unit["w"], l=unit["l"],
        groups=groups, cascode_w=cascode["w"], cascode_l=cascode["l"],
        cascodes_per_unit=cascode["per_unit"], bias=tuple(tuple(device) for device in bias),
    )
