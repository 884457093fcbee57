"""Layout check"""

import argparse
import re
import subprocess
import sys
import tempfile
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from . import tech
from .blocks import BLOCKS
from .primitives.guard_ring import DIFF_GDS, TAP_GDS
from .primitives.unit_array import UnitArray

POLY_GDS = (66, 20)
SIDES = ("bottom", "top", "left", "right")
MOS_CLASS = "msubckt"
RESISTOR_CLASS = "rsubckt"
RESISTOR_PREFIX = "sky130_fd_pr__res_"
MAGIC_DONE = "LAYOUTCHECK FINISHED"
MAGIC_TIMEOUT_S = 600

# The sky130A ngspice() extract style writes its length scale as lambda 1E6 in
# centimicrons per internal unit, so the third value of the scale line is the
# internal unit in 1e-8 um. The unit Magic prints is compared with it.
SCALE_TO_UM = 1e-8
UNIT_MATCH_UM = 1e-6

# Positions closer than this are taken as the same lattice line
LATTICE_TOLERANCE_UM = 0.01

# Float noise allowed on the one-pitch centroid limit
LIMIT_EPSILON_UM = 1e-6

FIGURE_IN = (10.0, 4.0)
DPI = 100
CENTRE_COLOUR = "black"

# Ext lines that carry nothing the check reads
IGNORED = {"timestamp", "version", "tech", "style", "resistclasses", "parameters", "cap", "subcap",
           "resist", "distance", "attr", "property", "abstract"}

TOKEN = re.compile(r'"((?:[^"\\]|\\.)*)"|(\S+)')

# Magic's extraction is used rather than KLayout's LayoutToNetlist. It is the
# extractor signoff runs, and it recognizes the thick-oxide devices from the kit's own
# tech file, where a KLayout deck would be a second layer map to keep in step. Magic
# warns "device missing 1 terminal" once for each dummy device, because its source and
# drain are the same rail net, so the warning count is not checked.
MAGIC_SCRIPT = """\
crashbackups stop
if {{[catch {{
drc off
gds read {gds}
if {{[cellname list exists {cell}] eq 0}} {{ error {{the cell was not read}} }}
load {cell}
select top cell
expand
puts "UNIT [cif scale out]"
extract do local
extract all
}} problem]}} {{ puts "Error: $problem" }} else {{ puts "{done}" }}
quit -noprompt
"""


class LayoutError(ValueError):
    """The layout cannot be read or checked."""


@dataclass
class Device:
    model: str
    marker: tuple
    l: float
    w: float
    gate: str
    ends: tuple
    bulk: str
    line: int
    centre: tuple = (0.0, 0.0)
    box: tuple = (0.0, 0.0, 0.0, 0.0)


@dataclass
class Resistor:
    model: str
    ends: tuple
    line: int


@dataclass
class Extraction:
    unit_um: float
    devices: list
    ports: set
    resistors: list = field(default_factory=list)


@dataclass
class Chain:
    devices: list
    gate: str
    ends: tuple


@dataclass
class Unit:
    devices: list
    drain: object
    x: float
    y: float
    gate: str = None

    @property
    def dummy(self):
        return self.drain is None


@dataclass
class Lattice:
    x0: float
    y0: float
    pitch_x: float
    pitch_y: float
    cols: int
    rows: int

    @property
    def centre(self):
        return (self.x0 + self.pitch_x * (self.cols - 1) / 2, self.y0 + self.pitch_y * (self.rows - 1) / 2)

    def cell(self, x, y):
        """Lattice position (row, col) of a point, or None when it is off the lattice."""
        col = round((x - self.x0) / self.pitch_x)
        row = round((y - self.y0) / self.pitch_y)
        if (abs(x - self.x0 - col * self.pitch_x) > LATTICE_TOLERANCE_UM
                or abs(y - self.y0 - row * self.pitch_y) > LATTICE_TOLERANCE_UM):
            return None
        return row, col


@dataclass
class Offset:
    group: str
    dx: float
    dy: float
    pitch_x: float
    pitch_y: float

    @property
    def pitches(self):
        return max(abs(self.dx) / self.pitch_x, abs(self.dy) / self.pitch_y)

    @property
    def off(self):
        return (abs(self.dx) > self.pitch_x + LIMIT_EPSILON_UM
                or abs(self.dy) > self.pitch_y + LIMIT_EPSILON_UM)


@dataclass
class Ring:
    name: str
    box_um: tuple
    closed: bool
    diffusion_inside: int
    diffusion_total: int


@dataclass
class Report:
    block: object
    gds: Path
    array: object = None
    lines: list = field(default_factory=list)
    findings: list = field(default_factory=list)
    errors: list = field(default_factory=list)
    units: list = field(default_factory=list)
    groups: dict = field(default_factory=dict)
    offsets: list = field(default_factory=list)
    lattice: object = None

    @property
    def passed(self):
        return not self.findings and not self.errors

    def say(self, text):
        self.lines.append(text)


# GDS input

def read_layout(gds_path, cell, inner=False):
    """Read a GDS file and check that it holds a top cell of the given name, or with inner any cell."""
    path = Path(gds_path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such GDS file")
    if path.stat().st_size == 0:
        raise LayoutError(f"{path}: the GDS file is empty")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: not a readable GDS file ({error})") from error
    tops = [top.name for top in layout.top_cells()]
    if inner and layout.has_cell(cell):
        return layout
    if cell not in tops:
        raise LayoutError(f"{path}: no top cell {cell} (top cells: {', '.join(tops) or 'none'})")
    return layout


def layer_region(layout, top, gds):
    index = layout.find_layer(*gds)
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index)).merged()


# guard rings

def tap_loops(gds_path, cell):
    """Closed loops of tap diffusion in a cell of a GDS file.

    Returns one entry per merged tap polygon that has a hole, giving the hole's
    bounding box in um and the number of diffusion shapes that lie inside it.
    """
    layout = read_layout(gds_path, cell)
    return _loops(layout, layout.cell(cell))


def _loops(layout, top):
    taps = layer_region(layout, top, TAP_GDS)
    diffs = layer_region(layout, top, DIFF_GDS)
    loops = []
    for polygon in taps.each():
        for hole in range(polygon.holes()):
            inner = kdb.Region(kdb.Polygon(list(polygon.each_point_hole(hole))))
            inside = diffs & inner
            box = inner.bbox()
            loops.append({
                "box_um": um_box(box, layout.dbu),
                "diffusion_inside": inside.count(),
                "diffusion_total": diffs.count(),
            })
    return loops


def ring_closed(gds_path, cell):
    """True when one closed tap loop holds every diffusion shape of the cell."""
    loops = tap_loops(gds_path, cell)
    total = loops[0]["diffusion_total"] if loops else _diffusion_count(gds_path, cell)
    if total == 0:
        raise LayoutError(f"{cell} in {gds_path} has no diffusion")
    return any(loop["diffusion_inside"] == total for loop in loops)


def _diffusion_count(gds_path, cell):
    layout = read_layout(gds_path, cell)
    return layer_region(layout, layout.cell(cell), DIFF_GDS).count()


def rings(layout, top, window=None):
    """Every tap ring of a cell and whether it closes around the diffusion within it.

    A ring is a merged tap polygon whose bounding box holds diffusion, so that a ring
    with a gap is still found. It is closed when one of its holes holds all of that
    diffusion. Diffusion outside every ring gives a ring named none, which is open.
    A window (a box in database units) limits the rings and diffusion to that box.
    """
    taps = layer_region(layout, top, TAP_GDS)
    diffs = layer_region(layout, top, DIFF_GDS)
    if window is not None:
        taps &= kdb.Region(window)
        diffs &= kdb.Region(window)
    if diffs.is_empty():
        raise LayoutError(f"{top.name} has no diffusion on {DIFF_GDS[0]}/{DIFF_GDS[1]}")

    # Find the candidate rings, largest first
    candidates = []
    for polygon in taps.each():
        held = diffs & kdb.Region(polygon.bbox())
        if not held.is_empty():
            candidates.append((polygon, held))
    candidates.sort(key=lambda item: (-item[0].bbox().area(), item[0].bbox().left, item[0].bbox().bottom))

    found = []
    covered = kdb.Region()
    for index, (polygon, held) in enumerate(candidates):
        inside = kdb.Region()
        for hole in range(polygon.holes()):
            region = held & kdb.Region(kdb.Polygon(list(polygon.each_point_hole(hole))))
            if region.area() > inside.area():
                inside = region
        found.append(Ring(f"ring{index}", um_box(polygon.bbox(), layout.dbu), inside.area() == held.area(),
                          inside.count(), held.count()))
        covered += kdb.Region(polygon.bbox())

    # Flag diffusion that no ring surrounds
    outside = diffs - covered
    if not outside.is_empty():
        found.append(Ring("none", um_box(outside.bbox(), layout.dbu), False, 0, outside.count()))
    return found


# extraction

def flatten(layout, cell, target):
    """Write the cell, flattened, as the only cell of a GDS file."""
    top = layout.cell(cell)
    top.flatten(-1, True)
    options = kdb.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    layout.write(str(target), options)
    return top


def run_magic(gds_path, cell, folder):
    """Extract a flat GDS cell with batch Magic and return the .ext file and Magic's unit in um."""
    script = Path(folder) / "extract.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds=Path(gds_path).resolve(), cell=cell, done=MAGIC_DONE))
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(tech.magicrc()), script.name]
    log = Path(folder) / "extract.log"
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=MAGIC_TIMEOUT_S)
    except FileNotFoundError as error:
        raise LayoutError(f"magic is not installed: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise LayoutError(f"magic did not finish extracting {cell} in {MAGIC_TIMEOUT_S} s") from error
    output = result.stdout + result.stderr
    log.write_text(output)
    errors = [line for line in output.splitlines() if line.startswith("Error")]
    if result.returncode != 0 or errors or MAGIC_DONE not in output:
        tail = "; ".join((errors or output.strip().splitlines() or ["no output"])[-3:])
        raise LayoutError(f"magic failed to extract {cell} (exit {result.returncode}): {tail}")
    ext = Path(folder) / f"{cell}.ext"
    if not ext.is_file():
        raise LayoutError(f"magic wrote no {ext.name} for {cell}")
    units = [line.split()[1] for line in output.splitlines() if line.startswith("UNIT ")]
    if len(units) != 1:
        raise LayoutError(f"magic did not report its internal unit for {cell}")
    return ext, float(units[0])


def tokens(text):
    return [(match.group(1), True) if match.group(1) is not None else (match.group(2), False)
            for match in TOKEN.finditer(text)]


def parse_ext(path, magic_unit_um=None):
    """Read the devices, their nets and the ports of a flat .ext file."""
    path = Path(path)
    unit_um = None
    devices, resistors, ports, aliases = [], [], set(), {}
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        line = raw.strip()
        if not line:
            continue
        keyword = line.split(None, 1)[0]
        if keyword in IGNORED:
            continue
        where = f"{path.name} line {number}"
        if keyword == "scale":
            fields = line.split()
            try:
                unit_um = float(fields[3]) * SCALE_TO_UM
            except (IndexError, ValueError) as error:
                raise LayoutError(f"{where}: unparsed scale line: {line}") from error
        elif keyword in ("port", "node", "substrate"):
            parts = tokens(line)
            if len(parts) < 2 or not parts[1][1]:
                raise LayoutError(f"{where}: unparsed {keyword} line: {line}")
            if keyword == "port":
                ports.add(parts[1][0])
        elif keyword == "equiv":
            parts = tokens(line)
            if len(parts) != 3 or not (parts[1][1] and parts[2][1]):
                raise LayoutError(f"{where}: unparsed equiv line: {line}")
            aliases[parts[2][0]] = parts[1][0]
        elif keyword in ("device", "fet"):
            found = parse_device(line, number, where)
            (resistors if isinstance(found, Resistor) else devices).append(found)
        else:
            raise LayoutError(f"{where}: unparsed line: {line}")

    if unit_um is None:
        raise LayoutError(f"{path.name}: no scale line")
    if magic_unit_um is not None and abs(unit_um - magic_unit_um) > UNIT_MATCH_UM:
        raise LayoutError(f"{path.name}: the scale line gives {unit_um:g} um a unit, "
                          f"Magic reports {magic_unit_um:g} um")

    # Resolve net aliases
    def name(net):
        seen = set()
        while net in aliases and net not in seen:
            seen.add(net)
            net = aliases[net]
        return net

    for device in devices:
        device.gate, device.bulk = name(device.gate), name(device.bulk)
        device.ends = tuple(name(net) for net in device.ends)
        device.l *= unit_um
        device.w *= unit_um
        device.marker = tuple(value * unit_um for value in device.marker)
    for resistor in resistors:
        resistor.ends = tuple(name(net) for net in resistor.ends)
    return Extraction(unit_um, devices, {name(port) for port in ports}, resistors)


def parse_device(line, number, where):
    """One MOS or kit resistor device line.

    The line holds the class, model, a tile box and the parameters, then the substrate
    and three terminals, each a quoted net, a length and attributes. A MOS device has
    l= and w= and its terminals are the gate and two diffusions. A resistor's are its
    body and two ends, and only its ends are kept.
    """
    parts = tokens(line)
    try:
        if parts[0][0] != "device" or parts[1][0] not in (MOS_CLASS, RESISTOR_CLASS):
            raise ValueError("neither a MOS nor a resistor subcircuit device")
        model = parts[2][0]
        if parts[1][0] == RESISTOR_CLASS and not model.startswith(RESISTOR_PREFIX):
            raise ValueError(f"{model} is not a kit resistor")
        marker = tuple(int(value) for value, _ in parts[3:7])
        index = 7
        params = {}
        while index < len(parts) and not parts[index][1]:
            key, equals, value = parts[index][0].partition("=")
            if not equals:
                raise ValueError(f"bad parameter {parts[index][0]}")
            params[key] = value
            index += 1
        bulk = parts[index][0]
        terminals = parts[index + 1:]
        if len(terminals) != 9:
            raise ValueError(f"{len(terminals) // 3} terminals after the substrate, 3 expected")
        for k in range(0, 9, 3):
            if not terminals[k][1]:
                raise ValueError(f"terminal {terminals[k][0]} is not a quoted net")
            int(terminals[k + 1][0])
        if parts[1][0] == RESISTOR_CLASS:
            return Resistor(model, (terminals[3][0], terminals[6][0]), number)
        return Device(model, marker, float(params["l"]), float(params["w"]), terminals[0][0],
                      (terminals[3][0], terminals[6][0]), bulk, number)
    except (IndexError, KeyError, ValueError) as error:
        raise LayoutError(f"{where}: unparsed device line ({error}): {line}") from error


def place_devices(devices, layout, top):
    """Give each device the centre and box of the gate shape its marker lies in."""
    dbu = layout.dbu
    gates = layer_region(layout, top, DIFF_GDS) & layer_region(layout, top, POLY_GDS)
    shapes = [(polygon.bbox(), polygon) for polygon in gates.each()]
    for device in devices:
        point = kdb.Point(round(device.marker[0] / dbu) + 1, round(device.marker[1] / dbu) + 1)
        hits = [box for box, polygon in shapes if box.contains(point) and polygon.inside(point)]
        if len(hits) != 1:
            raise LayoutError(f"the device at ({device.marker[0]:.3f}, {device.marker[1]:.3f}) um "
                              f"lies on {len(hits)} gate shapes, 1 expected")
        box = hits[0]
        sides = sorted((box.width() * dbu, box.height() * dbu))
        if any(abs(a - b) > 2 * dbu for a, b in zip(sides, sorted((device.l, device.w)))):
            raise LayoutError(f"the gate at ({device.marker[0]:.3f}, {device.marker[1]:.3f}) um is "
                              f"{sides[0]:.3f} x {sides[1]:.3f} um, "
                              f"the device is l={device.l:g} w={device.w:g}")
        device.box = um_box(box, dbu)
        device.centre = (box.center().x * dbu, box.center().y * dbu)


# units

def chains(devices, rail, ports, named=()):
    """Merge devices joined by private nets into chains.

    A private net is touched by exactly two diffusion terminals of two devices and by
    nothing else, and is neither a port nor one of the named nets. The devices are
    joined only when they share a gate net, because a one-cascode bank joins a single
    unit to its cascode through such a net.
    """
    touches, others = Counter(), set(ports) | {rail} | set(named)
    owners = {}
    for index, device in enumerate(devices):
        for net in device.ends:
            touches[net] += 1
            owners.setdefault(net, []).append(index)
        others.update((device.gate, device.bulk))

    parent = list(range(len(devices)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    joined = set()
    for net, count in touches.items():
        if count != 2 or net in others:
            continue
        first, second = owners[net]
        if first == second or devices[first].gate != devices[second].gate:
            continue
        joined.add(net)
        parent[root(first)] = root(second)

    # Collect each chain and its two free ends
    members = {}
    for index in range(len(devices)):
        members.setdefault(root(index), []).append(devices[index])
    found = []
    for group in members.values():
        ends = tuple(net for device in group for net in device.ends if net not in joined)
        if len(ends) != 2:
            raise LayoutError(f"devices joined by private nets form no chain: {len(ends)} free ends "
                              f"at ({group[0].centre[0]:.3f}, {group[0].centre[1]:.3f}) um")
        found.append(Chain(group, group[0].gate, ends))
    return found


def common_gate(chains_found, rail):
    """Gate net of the most chains that start at the rail."""
    counts = Counter(chain.gate for chain in chains_found
                     if list(chain.ends).count(rail) == 1 and chain.gate != rail)
    if not counts:
        raise LayoutError(f"no chain of devices starts at the rail {rail}")
    ranked = counts.most_common()
    if len(ranked) > 1 and ranked[0][1] == ranked[1][1]:
        tied = sorted(gate for gate, count in ranked if count == ranked[0][1])
        raise LayoutError(f"no common unit gate: {', '.join(tied)} each drive {ranked[0][1]} chains")
    return ranked[0][0]


def is_unit(chain, source, gates):
    return chain.gate in gates and list(chain.ends).count(source) == 1


def unit_gates(chains_found, source, gate_nets):
    """The gate nets, in the order given, that drive chains starting at the source."""
    counts = Counter(chain.gate for chain in chains_found if is_unit(chain, source, gate_nets))
    if not counts:
        try:
            hint = f"; most chains from {source} have their gate on {common_gate(chains_found, source)}"
        except LayoutError:
            hint = ""
        raise LayoutError(f"no chain of devices starts at {source} with its gate on "
                          f"{' or '.join(gate_nets)}{hint}")
    return [gate for gate in gate_nets if gate in counts]


def is_dummy(chain, rail):
    return chain.gate == rail and chain.ends == (rail, rail)


def centroid(devices):
    count = len(devices)
    return (sum(d.centre[0] for d in devices) / count, sum(d.centre[1] for d in devices) / count)


def grid_units(chains_found, rail, source, gates, islands, within=None):
    """Units of the grid and the chains left out of it.

    A unit is a chain from the source with one of the gates, keyed on its other end.
    A dummy unit's devices have every terminal on the rail, so no private net joins
    them. They are merged by the diffusion island (islands(device) gives its index)
    they share instead. Where within is given, dummies are kept only when within(device)
    holds for each of their devices.
    """
    units, left_out, dummies = [], [], {}
    for chain in chains_found:
        if is_dummy(chain, rail) and (within is None or all(within(d) for d in chain.devices)):
            dummies.setdefault(islands(chain.devices[0]), []).extend(chain.devices)
        elif is_unit(chain, source, gates):
            drain = chain.ends[0] if chain.ends[1] == source else chain.ends[1]
            units.append(Unit(chain.devices, drain, *centroid(chain.devices), chain.gate))
        else:
            left_out.append(chain)
    for members in dummies.values():
        units.append(Unit(members, None, *centroid(members)))
    return units, left_out


def array_window(layout, top, devices):
    """Box of the smallest merged tap polygon around the given devices, in database units.

    An array drawn inside a larger cell is checked within this box, its guard ring's
    outer edge, so that the devices, dummies and rings of the rest of the cell stay out
    of its check. A ring with a gap still bounds its array.
    """
    dbu = layout.dbu
    x1, y1 = min(d.box[0] for d in devices), min(d.box[1] for d in devices)
    x2, y2 = max(d.box[2] for d in devices), max(d.box[3] for d in devices)
    span = kdb.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu))
    around = [polygon.bbox() for polygon in layer_region(layout, top, TAP_GDS).each()
              if polygon.bbox().contains(span.p1) and polygon.bbox().contains(span.p2)]
    if not around:
        raise LayoutError(f"no tap ring around the units from ({x1:.3f}, {y1:.3f}) to "
                          f"({x2:.3f}, {y2:.3f}) um")
    return min(around, key=lambda box: (box.area(), box.left, box.bottom))


def window_test(window, dbu):
    """A function that tells whether a device's centre lies within a box in database units."""
    def within(device):
        return window.contains(kdb.Point(round(device.centre[0] / dbu), round(device.centre[1] / dbu)))

    return within


def island_lookup(layout, top):
    """A function that gives the index of the diffusion island under a device."""
    dbu = layout.dbu
    shapes = [(polygon.bbox(), polygon) for polygon in layer_region(layout, top, DIFF_GDS).each()]

    def find(device):
        point = kdb.Point(round(device.centre[0] / dbu), round(device.centre[1] / dbu))
        for index, (box, polygon) in enumerate(shapes):
            if box.contains(point) and polygon.inside(point):
                return index
        raise LayoutError(f"the device at ({device.centre[0]:.3f}, {device.centre[1]:.3f}) um lies on "
                          "no diffusion")

    return find


# groups

def match_groups(found, expected):
    """Match found drain nets to the block's groups.

    found maps each drain net to its unit count and expected maps each group to its
    (drain net, unit count). Nets are matched by name first. The banks' drain nets
    carry no label in older layouts, so Magic names them after a position; those are
    matched by count where the count is unique among the groups still open, and a last
    open pair is matched whatever its counts. Returns the match (group to net) and
    the nets left over.
    """
    match = {}
    open_nets = dict(found)
    for group, (net, _) in expected.items():
        if net in open_nets:
            match[group] = net
            del open_nets[net]

    # Match the rest by unique count
    waiting = {group: count for group, (_, count) in expected.items() if group not in match}
    net_counts = Counter(open_nets.values())
    group_counts = Counter(waiting.values())
    for group, count in waiting.items():
        if group_counts[count] != 1 or net_counts[count] != 1:
            continue
        net = next(net for net, units in open_nets.items() if units == count)
        match[group] = net
        del open_nets[net]

    # Pair a last open group and net, so that a count fault names its group
    waiting = [group for group in expected if group not in match]
    if len(waiting) == 1 and len(open_nets) == 1:
        match[waiting[0]] = next(iter(open_nets))
        open_nets.clear()
    return match, sorted(open_nets)


def count_errors(match, found, expected, leftover):
    errors = []
    for group, (_, count) in expected.items():
        units = found.get(match.get(group), 0)
        if units != count:
            errors.append(f"group {group} has {plural(units)}, {count} expected")
    for net in leftover:
        errors.append(f"{plural(found[net])} with the drain on {net}, which matches no group")
    return errors


# lattice and checks

def axis_lines(values):
    """Distinct positions along one axis, within the lattice tolerance."""
    lines = []
    for value in sorted(values):
        if lines and value - lines[-1][-1] <= LATTICE_TOLERANCE_UM:
            lines[-1].append(value)
        else:
            lines.append([value])
    return [sum(line) / len(line) for line in lines]


def axis_pitch(values, axis):
    lines = axis_lines(values)
    if len(lines) < 2:
        raise LayoutError(f"every unit sits on one {axis} line, so the {axis} pitch is unknown")
    pitch = min(b - a for a, b in zip(lines, lines[1:]))
    for line in lines:
        steps = (line - lines[0]) / pitch
        if abs(steps - round(steps)) * pitch > LATTICE_TOLERANCE_UM:
            raise LayoutError(f"a unit line at {axis} = {line:.3f} um is off the {pitch:.3f} um pitch")
    return lines[0], pitch, round((lines[-1] - lines[0]) / pitch) + 1


def find_lattice(points):
    """The unit lattice spanned by a list of (x, y) positions."""
    x0, pitch_x, cols = axis_pitch([x for x, _ in points], "x")
    y0, pitch_y, rows = axis_pitch([y for _, y in points], "y")
    return Lattice(x0, y0, pitch_x, pitch_y, cols, rows)


def centroid_offsets(groups, centre, pitch):
    """Centroid offset of each group from the centre, worst first.

    groups maps each group to its unit positions (x, y) in um, and pitch is the
    lattice pitch (x, y) in um. The worst group is the one furthest off in pitches.
    """
    offsets = []
    for group, points in groups.items():
        cx = sum(x for x, _ in points) / len(points)
        cy = sum(y for _, y in points) / len(points)
        offsets.append(Offset(group, cx - centre[0], cy - centre[1], *pitch))
    # Round before sorting, so that float noise does not order groups on centre
    return sorted(offsets, key=lambda offset: (-round(offset.pitches, 9), offset.group))


def dummy_sides(lattice, cells):
    """Dummies and positions on each outer line; cells maps (row, col) to True for a dummy."""
    lines = {
        "bottom": [(0, col) for col in range(lattice.cols)],
        "top": [(lattice.rows - 1, col) for col in range(lattice.cols)],
        "left": [(row, 0) for row in range(lattice.rows)],
        "right": [(row, lattice.cols - 1) for row in range(lattice.rows)],
    }
    return {side: (sum(1 for cell in line if cells.get(cell) is True), len(line))
            for side, line in lines.items()}


def findings(offsets, sides, rings_found):
    lines = [f"centroid off: {o.group} {um(o.dx)} {um(o.dy)}" for o in offsets if o.off]
    lines += [f"dummy row missing: {side}" for side in SIDES
              if side in sides and sides[side][0] < sides[side][1]]
    lines += [f"guard ring open: {ring.name}" for ring in rings_found if not ring.closed]
    return lines


# block check

def check(block, gds_path, inner=False):
    """Check one block's GDS and return the report.

    block is a unit array, drawn as the top cell of its own name, or a block that holds
    one as its quad, drawn inside the block's top cell. The array's expectations
    (group map, drains, gates, source and rail) are checked against that cell.
    """
    array = getattr(block, "quad", block)
    cell = block.name
    report = Report(block, Path(gds_path), array)
    layout = read_layout(gds_path, cell, inner)
    group_cells = array.group_map()
    expected = {group: (net, len(group_cells[group])) for group, net in array.drains.items()
                if group in group_cells}

    with tempfile.TemporaryDirectory(prefix="layoutcheck_") as folder:
        flat = Path(folder) / f"{cell}.gds"
        top = flatten(layout, cell, flat)
        ext, magic_unit = run_magic(flat, cell, folder)
        extraction = parse_ext(ext, magic_unit)
    if not extraction.devices:
        raise LayoutError(f"{gds_path}: Magic found no MOS devices in {cell}")
    place_devices(extraction.devices, layout, top)
    if array.rail not in extraction.ports:
        raise LayoutError(f"{gds_path}: the rail {array.rail} is not a port of {cell}")

    # Keep the array's own nets out of the private ones. In a larger cell its drains
    # may carry labels only, and two units of a group would merge through their drain.
    named = {*array.drains.values(), *array.gate_nets(), array.source, array.rail}
    found_chains = chains(extraction.devices, array.rail, extraction.ports, named)
    gates = unit_gates(found_chains, array.source, array.gate_nets())

    # Find the array's ring when the array is a part of the cell
    window = within = None
    if cell != array.name:
        members = [device for chain in found_chains if is_unit(chain, array.source, gates)
                   for device in chain.devices]
        window = array_window(layout, top, members)
        within = window_test(window, layout.dbu)

    # Keep the unit grid
    units, left_out = grid_units(found_chains, array.rail, array.source, gates, island_lookup(layout, top),
                                 within)
    report.units = units
    active = [unit for unit in units if not unit.dummy]
    report.say(f"{len(extraction.devices)} devices, {len(units)} grid units ({len(units) - len(active)} "
               f"dummies), unit gate{'s' if len(gates) > 1 else ''} {', '.join(gates)}, "
               f"{sum(len(c.devices) for c in left_out)} devices in {len(left_out)} chains outside the grid")
    if extraction.resistors:
        report.say(f"{plural(len(extraction.resistors), 'resistor')} outside the grid")
    if window is not None:
        x1, y1, x2, y2 = um_box(window, layout.dbu)
        report.say(f"array {array.name} checked within the tap ring around its units, "
                   f"({x1:.3f}, {y1:.3f}) to ({x2:.3f}, {y2:.3f}) um")

    # Group the active units by drain
    by_net = {}
    for unit in active:
        by_net.setdefault(unit.drain, []).append(unit)
    counts = {net: len(members) for net, members in by_net.items()}
    match, leftover = match_groups(counts, expected)
    own_gates = not array.shared_gate()
    for group, (net, count) in expected.items():
        found_net = match.get(group)
        members = by_net.get(found_net, [])
        how = "" if found_net is None else " by name" if found_net == net else " by count"
        on = sorted({unit.gate for unit in members})
        gate_text = f", gate {', '.join(on)}" if own_gates and members else ""
        report.say(f"group {group}: net {found_net or 'none'}{how}{gate_text}, "
                   f"{plural(sum(len(u.devices) for u in members), 'device')} in {plural(len(members))}, "
                   f"{count} expected")
        if members:
            report.groups[group] = members
        wrong = [unit for unit in members if unit.gate != array.gates[group]]
        if wrong:
            report.errors.append(f"group {group} has {plural(len(wrong))} with the gate on "
                                 f"{', '.join(sorted({unit.gate for unit in wrong}))}, "
                                 f"{array.gates[group]} expected")
    for net in leftover:
        report.say(f"group none: net {net}, {plural(len(by_net[net]))}")
        report.groups[net] = by_net[net]
    report.errors += count_errors(match, counts, expected, leftover)

    # Check centroids, dummies and rings
    lattice = find_lattice([(unit.x, unit.y) for unit in units])
    report.lattice = lattice
    cells = {}
    for unit in units:
        cell = lattice.cell(unit.x, unit.y)
        if cell is None:
            raise LayoutError(f"the unit at ({unit.x:.3f}, {unit.y:.3f}) um is off the unit lattice")
        if cell in cells:
            raise LayoutError(f"two units sit on lattice position {cell}")
        cells[cell] = unit.dummy
    cx, cy = lattice.centre
    report.say(f"lattice {lattice.rows} x {lattice.cols}, pitch {lattice.pitch_x:.3f} x "
               f"{lattice.pitch_y:.3f} um, centre ({cx:.3f}, {cy:.3f}) um")
    report.offsets = centroid_offsets({group: [(u.x, u.y) for u in members]
                                       for group, members in report.groups.items()},
                                      lattice.centre, (lattice.pitch_x, lattice.pitch_y))
    for offset in report.offsets:
        report.say(f"centroid {offset.group}: dx {um(offset.dx)} um, dy {um(offset.dy)} um "
                   f"({offset.pitches:.2f} pitch)")
    if report.offsets:
        report.say(f"worst centroid: {report.offsets[0].group}")
    sides = dummy_sides(lattice, cells)
    report.say("dummies " + ", ".join(f"{side} {sides[side][0]}/{sides[side][1]}" for side in SIDES))
    rings_found = rings(layout, top, window)
    for ring in rings_found:
        x1, y1, x2, y2 = ring.box_um
        report.say(f"{ring.name} ({x1:.3f}, {y1:.3f}) to ({x2:.3f}, {y2:.3f}) um "
                   f"{'closed' if ring.closed else 'open'} around {ring.diffusion_total} diffusion shapes")
    report.findings = findings(report.offsets, sides, rings_found)
    return report


# picture

def draw(report, png_path):
    """Draw the units as read from the GDS, coloured by the group they were found in."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.lines import Line2D
    from matplotlib.patches import Patch, Rectangle

    from .placement import DUMMY_COLOUR, PALETTE

    names = list(report.groups)
    palette = {name: PALETTE[k % len(PALETTE)] for k, name in enumerate(names)}
    colour_of = {}
    for name, members in report.groups.items():
        for unit in members:
            colour_of[id(unit)] = palette[name]

    figure = plt.figure(figsize=FIGURE_IN, dpi=DPI)
    axes = figure.add_axes((0.07, 0.12, 0.68, 0.78))

    # Fill each unit's gates
    for unit in report.units:
        colour = DUMMY_COLOUR if unit.dummy else colour_of.get(id(unit), "white")
        for device in unit.devices:
            x1, y1, x2, y2 = device.box
            axes.add_patch(Rectangle((x1, y1), x2 - x1, y2 - y1, facecolor=colour, edgecolor="white",
                                     linewidth=0.3))

    # Mark the centroids and the centre
    handles = []
    for offset in report.offsets:
        cx, cy = report.lattice.centre
        axes.plot(cx + offset.dx, cy + offset.dy, marker="o", markersize=7, color=palette[offset.group],
                  markeredgecolor="black", linestyle="none")
    for name, members in report.groups.items():
        handles.append(Patch(facecolor=palette[name], label=f"{name} ({len(members)} units)"))
    dummies = sum(1 for unit in report.units if unit.dummy)
    handles.append(Patch(facecolor=DUMMY_COLOUR, label=f"dummy ({dummies} units)"))
    handles.append(Line2D([], [], marker="o", color="grey", markeredgecolor="black", linestyle="none",
                          label="group centroid"))
    if report.lattice is not None:
        axes.plot(*report.lattice.centre, marker="+", markersize=14, markeredgewidth=1.5, color=CENTRE_COLOUR,
                  linestyle="none")
        handles.append(Line2D([], [], marker="+", color=CENTRE_COLOUR, linestyle="none",
                              label="array centre"))

    boxes = [device.box for unit in report.units for device in unit.devices]
    x1, y1 = min(b[0] for b in boxes), min(b[1] for b in boxes)
    x2, y2 = max(b[2] for b in boxes), max(b[3] for b in boxes)
    margin = 0.03 * max(x2 - x1, y2 - y1)
    axes.set_xlim(x1 - margin, x2 + margin)
    axes.set_ylim(y1 - margin, y2 + margin)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.tick_params(labelsize=8)
    axes.set_title(f"{report.block.name}: unit grid extracted from {report.gds.name}", fontsize=10)
    figure.legend(handles=handles, loc="center left", bbox_to_anchor=(0.77, 0.5), fontsize=8, frameon=False)
    Path(png_path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png_path, metadata={"Software": None})
    plt.close(figure)


def um(value):
    """A length in um to the nanometre, with no negative zero."""
    return f"{round(value, 3) + 0.0:.3f}"


def plural(count, noun="unit"):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


def um_box(box, dbu):
    return (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)


# command line

def run_block(block, build, out=print):
    """Check one block from build/gds, print the report and draw the picture; True on a pass.

    A block built of arrays drawn as cells of their own, such as a converter stage, has
    each array checked in the block's GDS.
    """
    gds = Path(build) / "gds" / f"{block.name}.gds"
    if hasattr(block, "layout_arrays"):
        results = [run_array(array, gds, build, out, inner=True) for array in block.layout_arrays()]
        passed = all(results)
        out(f"layoutcheck: {block.name} {'pass' if passed else 'fail'} ({sum(results)} of {len(results)} arrays)")
        return passed
    return run_array(block, gds, build, out)


def run_array(block, gds, build, out, inner=False):
    out(f"layoutcheck: {block.name} reading {gds}")
    try:
        report = check(block, gds, inner)
    except LayoutError as error:
        out(f"layoutcheck: {block.name} error: {error}")
        out(f"layoutcheck: {block.name} fail")
        return False
    for line in report.lines:
        out(f"layoutcheck: {block.name} {line}")
    png = Path(build) / "layoutcheck" / f"{block.name}.png"
    draw(report, png)
    out(f"layoutcheck: {block.name} picture {png}")
    for line in report.errors:
        out(f"layoutcheck: {block.name} error: {line}")
    for line in report.findings:
        out(line)
    out(f"layoutcheck: {block.name} {'pass' if report.passed else 'fail'}")
    return report.passed


def checkable(block):
    return (isinstance(block, UnitArray) or isinstance(getattr(block, "quad", None), UnitArray)
            or hasattr(block, "layout_arrays"))


def default_blocks():
    return [name for name in BLOCKS if checkable(BLOCKS[name]())]


def main(argv=None):
    parser = argparse.ArgumentParser(description="check unit grids, dummies and guard rings in the GDS")
    parser.add_argument("blocks", nargs="*", help="blocks to check (default: every unit array and every "
                        "block with a quad)")
    parser.add_argument("--build", default="build", help="build folder that holds gds/")
    args = parser.parse_args(argv)

    names = args.blocks or default_blocks()
    unknown = [name for name in names if name not in BLOCKS]
    if unknown:
        parser.error(f"unknown blocks: {', '.join(unknown)}")
    results = {}
    for name in names:
        block = BLOCKS[name]()
        if not checkable(block):
            print(f"layoutcheck: {name} fail: neither a unit array nor a block with a quad", flush=True)
            results[name] = False
            continue
        results[name] = run_block(block, args.build, lambda text: print(text, flush=True))
    failed = [name for name, passed in results.items() if not passed]
    print(f"layoutcheck: {len(results) - len(failed)} of {len(results)} blocks pass", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
