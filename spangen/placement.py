"""Placement picture"""

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from . import tech
from .primitives.guard_ring import TAP_GDS
from .primitives.mirror_bank import MirrorBank

# Magic writes each subcell's instance name as GDS property 61
NAME_PROPERTY = 61
MATCH_UM = 0.01

PALETTE = ("tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple", "tab:brown", "tab:pink",
           "tab:olive", "tab:cyan")
DUMMY_COLOUR = "#c8c8c8"
BIAS_COLOUR = "#202020"
TAP_COLOUR = "#6b8e9b"
FIGURE_IN = (10.0, 4.0)
DPI = 100


class Recorder:
    """Stands in for the Magic script and keeps the device centres it is given."""

    def __init__(self):
        self.centres = {}

    def device(self, polarity, name, cx, cy, w, l, polycov=100):
        self.centres[name] = (tech.snap(cx), tech.snap(cy))

    def comment(self, text):
        pass


@dataclass
class Placement:
    """Device boxes of a block as found in its GDS, by the unit, cascode strip or stack they sit in."""

    block: object
    gds: Path
    units: dict = field(default_factory=dict)
    cascodes: dict = field(default_factory=dict)
    bias: list = field(default_factory=list)
    taps: list = field(default_factory=list)
    outline: tuple = ()

    def add(self, owner, box):
        kind, key = owner
        if kind == "unit":
            self.units[key].append(box)
        elif kind == "cascode":
            self.cascodes[key].append(box)
        else:
            self.bias.append(box)

    def group_counts(self):
        """Units found per active group."""
        cells = self.block.group_map()
        return {group: sum(1 for cell in cells[group] if self.units[cell]) for group in groups(self.block)}

    def dummy_count(self):
        return sum(1 for cell in self.block.dummies() if self.units[cell])

    def cascode_count(self):
        return sum(len(boxes) for boxes in self.cascodes.values())


def groups(block):
    """Active groups in the order of the drain map, so a bank's reference comes first."""
    used = block.group_map()
    return [group for group in block.drains if group in used]


def places(block):
    """Centre and owner of every device place, by the instance name the generator gives it."""
    recorder = Recorder()
    block.place_devices(recorder)
    owners = {}
    for row in range(block.full_rows):
        for col in range(block.full_cols):
            for k in range(block.n_stack):
                owners[f"u{row}_{col}_{k}"] = ("unit", (row, col))
    if isinstance(block, MirrorBank):
        for group in block.groups:
            for k in range(group.units * block.cascodes_per_unit):
                owners[f"c_{group.name}_{k}"] = ("cascode", group.name)
        for k in range(len(block.bias)):
            owners[f"b_{k}"] = ("bias", k)
    return {name: (recorder.centres[name], owner) for name, owner in owners.items()}


def place_of(table, x, y):
    for name, ((cx, cy), _) in table.items():
        if abs(cx - x) <= MATCH_UM and abs(cy - y) <= MATCH_UM:
            return name
    return None


def um_box(box, dbu):
    return (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)


def read(gds_path, block, inner=False):
    """Find every device instance of the block's top cell, or with inner of any cell of its name, and its place."""
    gds = Path(gds_path)
    if not gds.is_file():
        raise ValueError(f"{gds}: no such GDS file")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ValueError(f"{gds}: not a readable GDS ({error})") from error
    tops = [cell.name for cell in layout.top_cells()]
    if block.name not in tops and not (inner and layout.has_cell(block.name)):
        raise ValueError(f"{gds}: no top cell {block.name} (top cells: {', '.join(tops) or 'none'})")
    top = layout.cell(block.name)
    dbu = layout.dbu

    placement = Placement(block, gds)
    placement.units = {(row, col): [] for row in range(block.full_rows) for col in range(block.full_cols)}
    if isinstance(block, MirrorBank):
        placement.cascodes = {group.name: [] for group in block.groups}

    # Match every instance to a device place by its centre
    table = places(block)
    strays, misnamed = [], []
    for instance in top.each_inst():
        label = instance.property(NAME_PROPERTY)
        for trans in instance.cell_inst.each_cplx_trans():
            box = instance.cell.bbox().transformed(trans)
            x, y = box.center().x * dbu, box.center().y * dbu
            name = place_of(table, x, y)
            if name is None:
                strays.append(f"{instance.cell.name} {label or 'unnamed'} at ({x:.3f}, {y:.3f})")
                continue
            if label is not None and label != name:
                misnamed.append(f"{label} at the place of {name}")
            placement.add(table[name][1], um_box(box, dbu))
    if strays:
        raise ValueError(f"{gds}: {plural(len(strays), 'instance')} on no device place of {block.name}: "
                         + "; ".join(strays[:4]))
    if misnamed:
        raise ValueError(f"{gds}: instance names disagree with their places: " + "; ".join(misnamed[:4]))

    # Check every group, unit, cascode strip and the bias stack
    absent = [group for group, count in placement.group_counts().items() if count == 0]
    if absent:
        raise ValueError(f"{gds}: no unit of group {', '.join(absent)} is in the GDS")
    wrong = [f"u{row}_{col} ({block.group_at(row, col) or 'dummy'}) has {len(boxes)}"
             for (row, col), boxes in placement.units.items() if len(boxes) != block.n_stack]
    if wrong:
        raise ValueError(f"{gds}: units without exactly {block.n_stack} devices: " + "; ".join(wrong[:6]))
    if isinstance(block, MirrorBank):
        for group in block.groups:
            expected = group.units * block.cascodes_per_unit
            found = len(placement.cascodes[group.name])
            if found != expected:
                wrong.append(f"cascodes of {group.name} hold {plural(found, 'device')}, {expected} expected")
        if len(placement.bias) != len(block.bias):
            wrong.append(f"the bias stack holds {plural(len(placement.bias), 'device')}, "
                         f"{len(block.bias)} expected")
        if wrong:
            raise ValueError(f"{gds}: " + "; ".join(wrong))

    # Take the tap diffusion and the cell outline
    tap = layout.find_layer(*TAP_GDS)
    taps = kdb.Region() if tap is None else kdb.Region(top.begin_shapes_rec(tap))
    if taps.is_empty():
        raise ValueError(f"{gds}: {block.name} has no tap diffusion on {TAP_GDS[0]}/{TAP_GDS[1]}")
    placement.taps = [um_box(polygon.bbox(), dbu)
                      for polygon in taps.merged().decompose_trapezoids_to_region().each()]
    placement.outline = um_box(top.bbox(), dbu)
    return placement


def colours(block):
    names = groups(block)
    if len(names) <= len(PALETTE):
        return dict(zip(names, PALETTE))
    import matplotlib
    hues = matplotlib.colormaps["hsv"]
    return {group: hues(k / len(names)) for k, group in enumerate(names)}


def plural(count, noun="unit"):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


def listing(counts):
    parts = [f"{group} ({plural(count)})" for group, count in counts.items()]
    return parts[0] if len(parts) == 1 else ", ".join(parts[:-1]) + " and " + parts[-1]


def caption(placement):
    block = placement.block
    counts = placement.group_counts()
    text = (f"Placement of {block.name}, drawn from the device instances in {placement.gds.name}. "
            f"The {block.rows} x {block.cols} active grid (rows x columns) holds {sum(counts.values())} "
            f"units of groups {listing(counts)}, and {placement.dummy_count()} dummy units in grey fill "
            f"the rest of the {block.full_rows} x {block.full_cols} grid. Each unit is a stack of "
            f"{block.n_stack} devices.")
    if isinstance(block, MirrorBank):
        text += (f" The {placement.cascode_count()} cascodes are hatched in their group's colour "
                 f"and the {len(placement.bias)} devices of the cascode bias stack are black.")
    text += (f" Tap diffusion ({TAP_GDS[0]}/{TAP_GDS[1]}) of the guard ring and the tap strips is "
             "drawn in blue-grey and the cell outline as a thin line. Device positions come from the "
             "GDS, and the group of each position from the generator's group map.")
    return text


def draw(gds_path, block, png_path, inner=False):
    """Draw the floor plan of a block from its GDS into a PNG and return the caption."""
    placement = read(gds_path, block, inner)

    # Import matplotlib here, so that reading a placement needs only the base install
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Patch, Rectangle

    palette = colours(block)
    figure = plt.figure(figsize=FIGURE_IN, dpi=DPI)
    axes = figure.add_axes((0.07, 0.12, 0.68, 0.78))

    def box(x1, y1, x2, y2, **style):
        axes.add_patch(Rectangle((x1, y1), x2 - x1, y2 - y1, **style))

    # Fill the units
    for (row, col), boxes in placement.units.items():
        group = block.group_at(row, col)
        colour = DUMMY_COLOUR if group is None else palette[group]
        for corners in boxes:
            box(*corners, facecolor=colour, edgecolor="white", linewidth=0.3)
    handles = [Patch(facecolor=palette[group], label=f"{group} ({plural(count)})")
               for group, count in placement.group_counts().items()]
    handles.append(Patch(facecolor=DUMMY_COLOUR, label=f"dummy ({plural(placement.dummy_count())})"))

    # Hatch the cascodes and fill the bias stack
    if isinstance(block, MirrorBank):
        for group, boxes in placement.cascodes.items():
            for corners in boxes:
                box(*corners, facecolor="white", edgecolor=palette[group], hatch="////", linewidth=0.6)
        for corners in placement.bias:
            box(*corners, facecolor=BIAS_COLOUR, edgecolor="white", linewidth=0.3)
        handles.append(Patch(facecolor="white", edgecolor="black", hatch="////",
                             label=f"cascodes ({placement.cascode_count()})"))
        handles.append(Patch(facecolor=BIAS_COLOUR, label=f"cascode bias ({len(placement.bias)})"))

    # Draw the taps and the outline
    # The tap bands are narrower than a pixel, so an edge line keeps them visible.
    for corners in placement.taps:
        box(*corners, facecolor=TAP_COLOUR, edgecolor=TAP_COLOUR, linewidth=0.8)
    x1, y1, x2, y2 = placement.outline
    box(x1, y1, x2, y2, facecolor="none", edgecolor="black", linewidth=0.6)
    handles.append(Patch(facecolor=TAP_COLOUR, label=f"tap diffusion ({TAP_GDS[0]}/{TAP_GDS[1]})"))
    handles.append(Patch(facecolor="none", edgecolor="black", label="cell outline"))

    margin = 0.02 * max(x2 - x1, y2 - y1)
    axes.set_xlim(x1 - margin, x2 + margin)
    axes.set_ylim(y1 - margin, y2 + margin)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.tick_params(labelsize=8)
    axes.set_title(f"{block.name}: {block.full_rows} x {block.full_cols} units of {block.n_stack} devices",
                   fontsize=10)
    figure.legend(handles=handles, loc="center left", bbox_to_anchor=(0.77, 0.5), fontsize=8, frameon=False)
    figure.savefig(png_path, metadata={"Software": None})
    plt.close(figure)
    return caption(placement)
