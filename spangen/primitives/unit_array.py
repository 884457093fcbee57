"""Unit array"""

from dataclasses import dataclass, field

from .. import tech, xschem
from .guard_ring import GuardRing, BAND_UM

GAP_X_UM = 1.0
GAP_Y_UM = 1.0
RING_CLEARANCE_UM = 1.0
NWELL_ENCLOSURE_UM = 0.5
TRACK_UM = 0.3
TRACK_PITCH_UM = 0.8
PAD_UM = 0.42
VIA1_UM = 0.26
VIA2_UM = 0.28
M1_PAD_UM = 0.32
M3_PAD_UM = 0.4
STRIP_CLEARANCE_UM = 0.5
TRACK_INSET_UM = 1.0
VIA_STEP_UM = 0.6
BUS_UM = 0.5
BUS_PITCH_UM = 1.2

# Wide rail tracks and a rail bus under the ring keep the sources of every unit close
# to one voltage. Narrow tracks fed through the ring's metal1 left IR drops that set a
# bank's extracted weight error well above its schematic's.
RAIL_TRACK_UM = 1.0
RAIL_BUS_UM = 4.0
RAIL_BUS_GAP_UM = 1.0

DUMMY = None


@dataclass
class UnitArray:
    """An M x N grid of unit stacks of one polarity, with a dummy ring and a guard ring.

    grid lists the active rows from the bottom, each a sequence of group names; a
    None entry is an inner dummy. drains maps each group to its drain net, and gate
    names the net shared by every active gate. A differential pair gives each group
    its own gate net in gates and names the shared source net in source; by default
    every gate is on gate and every source on the rail.
    """

    name: str
    polarity: str
    grid: tuple
    drains: dict
    gate: str
    w: float
    l: float
    n_stack: int = 2
    ports: tuple = ()
    gates: dict = None
    source: str = None
    rail: str = field(init=False)

    def __post_init__(self):
        self.device = tech.device_name(self.polarity)
        tech.check_size(self.device, self.w, self.l)
        if self.n_stack < 1:
            raise ValueError(f"n_stack must be at least 1, not {self.n_stack}")
        self.grid = tuple(tuple(row) for row in self.grid)
        if not self.grid or not self.grid[0]:
            raise ValueError("the unit grid is empty")
        if len({len(row) for row in self.grid}) != 1:
            raise ValueError("every row of the unit grid must have the same length")
        used = {g for row in self.grid for g in row if g is not DUMMY}
        missing = used - set(self.drains)
        if missing:
            raise ValueError(f"groups without a drain net: {sorted(missing)}")
        self.rail = "VDD" if self.polarity == "p" else "VSS"
        if self.gates is None:
            self.gates = {group: self.gate for group in self.drains}
        missing = used - set(self.gates)
        if missing:
            raise ValueError(f"groups without a gate net: {sorted(missing)}")
        if self.source is None:
            self.source = self.rail
        if not self.ports:
            self.ports = tuple(dict.fromkeys([*self.drains.values(), *self.gate_nets(), self.rail]))

    def gate_nets(self):
        """Gate nets of the active groups, the shared gate first."""
        used = [g for row in self.grid for g in row if g is not DUMMY]
        return list(dict.fromkeys([self.gate, *(self.gates[g] for g in used)]))

    # grid

    @property
    def rows(self):
        return len(self.grid)

    @property
    def cols(self):
        return len(self.grid[0])

    @property
    def full_rows(self):
        return self.rows + 2

    @property
    def full_cols(self):
        return self.cols + 2

    def group_at(self, row, col):
        """Group of a full-grid position (row 0 and column 0 are dummies)."""
        if row in (0, self.full_rows - 1) or col in (0, self.full_cols - 1):
            return DUMMY
        return self.grid[row - 1][col - 1]

    def group_map(self):
        groups = {}
        for row in range(self.full_rows):
            for col in range(self.full_cols):
                group = self.group_at(row, col)
                if group is not DUMMY:
                    groups.setdefault(group, []).append((row, col))
        return groups

    def dummies(self):
        return [(row, col) for row in range(self.full_rows) for col in range(self.full_cols)
                if self.group_at(row, col) is DUMMY]

    def dummy_sides(self):
        """Dummy units on each side of the active grid, corners counted in top and bottom."""
        last_row, last_col = self.full_rows - 1, self.full_cols - 1
        return {
            "bottom": sum(1 for r, c in self.dummies() if r == 0),
            "top": sum(1 for r, c in self.dummies() if r == last_row),
            "left": sum(1 for r, c in self.dummies() if c == 0 and 0 < r < last_row),
            "right": sum(1 for r, c in self.dummies() if c == last_col and 0 < r < last_row),
        }

    # geometry

    @property
    def device_pitch(self):
        return self.l + 2 * tech.SD_CONTACT_OFFSET_UM

    @property
    def drain_x(self):
        return self.n_stack * self.device_pitch

    @property
    def pitch_x(self):
        return tech.snap(self.drain_x + 2 * tech.SD_CONTACT_OFFSET_UM + GAP_X_UM)

    @property
    def pitch_y(self):
        return tech.snap(self.w + 2 * tech.POLY_END_UM + GAP_Y_UM)

    def origin(self, row, col):
        return col * self.pitch_x, row * self.pitch_y

    def region(self):
        """Extent of the device region, nwell of the gencell included."""
        end_x, end_y = tech.NWELL_END_UM
        x_hi, y_hi = self.origin(self.full_rows - 1, self.full_cols - 1)
        return (-end_x, -self.w / 2 - end_y, x_hi + self.drain_x + end_x, y_hi + self.w / 2 + end_y)

    def ring(self):
        x1, y1, x2, y2 = self.region()
        c = RING_CLEARANCE_UM
        return GuardRing(self.polarity, x1 - c, y1 - c, x2 + c, y2 + c)

    def rail_top(self):
        """Top of the rail tracks, at the via stacks of the top dummy row."""
        return self.origin(self.full_rows - 1, 0)[1] + VIA_STEP_UM

    def buses(self):
        """Signal nets, each with a horizontal bus above the guard ring."""
        nets = [*self.gate_nets(), self.source, *self.drains.values()]
        return [net for net in dict.fromkeys(nets) if net != self.rail]

    def bus_y(self, net):
        top = self.ring().outer[3]
        return top + BUS_PITCH_UM + BUS_PITCH_UM * self.buses().index(net)

    def column_groups(self, col):
        groups = []
        for row in range(self.full_rows):
            group = self.group_at(row, col)
            if group is not DUMMY and group not in groups:
                groups.append(group)
        return groups

    def column_tracks(self, col):
        """Track x positions of a grid column.

        The rail comes first, then the gate, or one gate track a group where the
        groups have gates of their own, then the source where it is not the rail, and
        one track a drain group from the right.
        """
        x0 = col * self.pitch_x
        groups = self.column_groups(col)
        x = x0 + tech.SD_CONTACT_OFFSET_UM + TRACK_INSET_UM
        tracks = {"rail": x0}
        if self.shared_gate():
            tracks["gate"] = x
        else:
            for k, group in enumerate(groups):
                tracks[("gate", group)] = x + TRACK_PITCH_UM * k
        if self.source != self.rail:
            gate_tracks = 1 if self.shared_gate() else len(groups)
            tracks["source"] = x + TRACK_PITCH_UM * gate_tracks
        left = max((v for k, v in tracks.items() if k != "rail"), default=x)
        for k, group in enumerate(groups):
            tracks[group] = x0 + self.drain_x - TRACK_INSET_UM - TRACK_PITCH_UM * k
        if len(groups) and tracks[groups[-1]] < left + TRACK_PITCH_UM:
            raise ValueError(f"column {col} has more drain groups than tracks")
        return tracks

    def shared_gate(self):
        return len(set(self.gates.values())) == 1 and self.gate in self.gates.values()

    def gate_track(self, tracks, group):
        return tracks["gate"] if self.shared_gate() else tracks[("gate", group)]

    # layout

    def place_devices(self, script):
        script.comment(f"{self.full_rows} x {self.full_cols} units of {self.n_stack} devices")
        for row in range(self.full_rows):
            for col in range(self.full_cols):
                x0, y0 = self.origin(row, col)
                for k in range(self.n_stack):
                    cx = x0 + tech.SD_CONTACT_OFFSET_UM + self.l / 2 + k * self.device_pitch
                    script.device(self.polarity, f"u{row}_{col}_{k}", cx, y0, self.w, self.l,
                                  polycov=tech.polycov(self.l))

    def draw(self, script, ports=True):
        """Draw the array; with ports False, as a part of a larger cell, its nets get labels only."""
        half_w = self.w / 2
        strip_mid = half_w + sum(tech.GATE_STRIP_UM) / 2

        self.place_devices(script)
        script.edit_top()

        ring = self.ring()
        if self.polarity == "p":
            x1, y1, x2, y2 = ring.outer
            e = NWELL_ENCLOSURE_UM
            script.paint("nwell", x1 - e, y1 - e, x2 + e, y2 + e)
        ring.draw(script)

        # Tap every row gap: the units are too wide for the ring alone to keep each
        # diffusion within the 15 um latch-up distance of a tap (LU.2, LU.3).
        script.comment("tap strips between rows")
        for row in range(self.full_rows - 1):
            y = self.origin(row, 0)[1] + self.pitch_y / 2
            ring.strip(script, y, STRIP_CLEARANCE_UM)

        script.comment("unit wiring")
        for row in range(self.full_rows):
            for col in range(self.full_cols):
                x0, y0 = self.origin(row, col)
                tracks = self.column_tracks(col)
                group = self.group_at(row, col)
                if group is DUMMY or self.source == self.rail:
                    self._via_stack(script, x0, y0, y0 + VIA_STEP_UM)
                else:
                    # Keep the source off the rail track that passes over it
                    source = tracks["source"]
                    self._via(script, "via1", x0, y0, VIA1_UM)
                    script.paint("metal2", x0 - PAD_UM / 2, y0 - PAD_UM / 2, source + PAD_UM / 2, y0 + PAD_UM / 2)
                    self._via(script, "via2", source, y0, VIA2_UM)
                if group is DUMMY:
                    script.paint("metal1", x0 - tech.SD_CONTACT_HALF_WIDTH_UM, y0 + half_w - 0.3,
                                 x0 + self.drain_x + tech.SD_CONTACT_HALF_WIDTH_UM,
                                 y0 + half_w + tech.GATE_STRIP_UM[1])
                    continue
                script.paint("metal1", x0 + 2 * tech.SD_CONTACT_OFFSET_UM, y0 + half_w + tech.GATE_LINE_UM[0],
                             x0 + self.drain_x - 2 * tech.SD_CONTACT_OFFSET_UM,
                             y0 + half_w + tech.GATE_LINE_UM[1])
                gx, gy = self.gate_track(tracks, group), y0 + strip_mid
                self._via_stack(script, gx, gy, gy - VIA_STEP_UM)
                dx, track = x0 + self.drain_x, tracks[group]
                self._via(script, "via1", dx, y0, VIA1_UM)
                script.paint("metal2", track - PAD_UM / 2, y0 - PAD_UM / 2, dx + PAD_UM / 2, y0 + PAD_UM / 2)
                self._via(script, "via2", track, y0, VIA2_UM)

        script.comment("tracks and buses")
        ring_bottom = ring.y1 - BAND_UM / 2
        rx1, _, rx2, _ = ring.outer
        for net in self.buses():
            y = self.bus_y(net)
            script.paint("metal2", rx1, y - BUS_UM / 2, rx2, y + BUS_UM / 2)
        rail_top = self.rail_top()
        bus_x1, bus_y1, bus_x2, bus_y2 = self.rail_bus()
        script.paint("metal3", bus_x1, bus_y1, bus_x2, bus_y2)
        for col in range(self.full_cols):
            tracks = self.column_tracks(col)
            x = tracks["rail"]
            script.paint("metal3", x - RAIL_TRACK_UM / 2, bus_y1, x + RAIL_TRACK_UM / 2, rail_top + PAD_UM)
            if col == self.tie_column():
                self._via_stack(script, x, ring_bottom, ring_bottom + VIA_STEP_UM)
            rows = [r for r in range(self.full_rows) if self.group_at(r, col) is not DUMMY]
            if not rows:
                continue
            lowest = self.origin(rows[0], col)[1]
            for group in (self.column_groups(col)[:1] if self.shared_gate() else self.column_groups(col)):
                net = self.gates[group]
                if net == self.rail:
                    continue
                x = self.gate_track(tracks, group)
                first = min(self.origin(r, col)[1] for r in rows if self.shared_gate() or self.group_at(r, col) == group)
                y_start = first + strip_mid - VIA_STEP_UM - PAD_UM
                gate_y = self.bus_y(net)
                script.paint("metal3", x - TRACK_UM / 2, y_start, x + TRACK_UM / 2, gate_y + BUS_UM / 2)
                self._via(script, "via2", x, gate_y, VIA2_UM)
            if self.source != self.rail:
                x, y_bus = tracks["source"], self.bus_y(self.source)
                script.paint("metal3", x - TRACK_UM / 2, lowest - PAD_UM, x + TRACK_UM / 2, y_bus + BUS_UM / 2)
                self._via(script, "via2", x, y_bus, VIA2_UM)
            for group, x in tracks.items():
                if group in ("rail", "gate", "source") or isinstance(group, tuple):
                    continue
                net = self.drains[group]
                first = min(self.origin(r, col)[1] for r in rows if self.group_at(r, col) == group)
                y_bus = self.bus_y(net)
                script.paint("metal3", x - TRACK_UM / 2, first - PAD_UM, x + TRACK_UM / 2, y_bus + BUS_UM / 2)
                self._via(script, "via2", x, y_bus, VIA2_UM)

        # Name the drain nets that are not ports, so that an extraction names them too
        script.comment("ports and drain labels")
        for index, net in enumerate(self.ports, start=1):
            if ports:
                script.port(net, *self.port_box(net), index)
            else:
                script.label(net, *self.port_box(net))
        for net in self.buses():
            if net not in self.ports:
                script.label(net, *self.port_box(net))

    def tie_column(self):
        """Column whose rail track alone joins the guard ring, and through it every tap strip.

        No unit current flows in the ring or the strips, so one via stack serves. Ties
        in every column put the taps in parallel with the rail, and the extracted
        netlist then held thousands more resistors.
        """
        return self.full_cols // 2

    def rail_bus(self):
        """Metal3 rail bus under the guard ring, which every rail track joins."""
        x1, y1, x2, _ = self.ring().outer
        top = y1 - RAIL_BUS_GAP_UM
        return (x1, top - RAIL_BUS_UM, x2, top)

    def port_box(self, net):
        """Layer and box of a port's label.

        The rail is labelled at the middle of its bus, so that the array draws its
        current symmetrically, and every other net at the left end of its bus.
        """
        if net == self.rail:
            x1, y1, x2, y2 = self.rail_bus()
            middle = (x1 + x2) / 2
            return ("metal3", middle - 0.5, y1, middle + 0.5, y2)
        rx1 = self.ring().outer[0]
        y = self.bus_y(net)
        return ("metal2", rx1, y - BUS_UM / 2, rx1 + 1.0, y + BUS_UM / 2)

    def _via(self, script, layer, x, y, size):
        pads = {"via1": ("metal1", M1_PAD_UM), "via2": ("metal3", M3_PAD_UM)}
        metal, pad = pads[layer]
        script.paint(metal, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
        script.paint(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def _via_stack(self, script, x, y1, y2):
        """metal1 at y1 up to metal3 at y2, through a metal2 pad."""
        self._via(script, "via1", x, y1, VIA1_UM)
        half = PAD_UM / 2
        script.paint("metal2", x - half, min(y1, y2) - half, x + half, max(y1, y2) + half)
        self._via(script, "via2", x, y2, VIA2_UM)

    # netlist view

    def unit_devices(self, row, col):
        """Kit devices of one unit, from the rail up; a dummy has every terminal on the rail."""
        group = self.group_at(row, col)
        unit = f"u{row}_{col}"
        devices = []
        for k in range(self.n_stack):
            if group is DUMMY:
                d = g = s = self.rail
            else:
                s = self.source if k == 0 else f"{unit}_m{k}"
                d = self.drains[group] if k == self.n_stack - 1 else f"{unit}_m{k + 1}"
                g = self.gates[group]
            devices.append(xschem.Device(f"M{unit}_{k}", d, g, s, self.rail, self.w, self.l))
        return devices

    def devices(self):
        """Every kit device, dummies included."""
        return [device for row in range(self.full_rows) for col in range(self.full_cols)
                for device in self.unit_devices(row, col)]

    def columns(self):
        """Schematic columns: the units of each group, then the dummies."""
        groups = self.group_map()
        columns = [(f"{group} ({len(cells)} units)", [self.unit_devices(*cell) for cell in cells])
                   for group, cells in groups.items()]
        dummies = self.dummies()
        columns.append((f"dummies ({len(dummies)} units)", [self.unit_devices(*cell) for cell in dummies]))
        return columns

    def schematic(self, generator):
        return xschem.schematic(self.columns(), self.polarity, self.ports, generator)

    def symbol(self, generator):
        return xschem.symbol(self.ports, [self.rail], generator)
