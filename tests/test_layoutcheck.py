"""Layout check tests"""

import dataclasses

import klayout.db as kdb
import pytest

from spangen import centroid, layoutcheck, views
from spangen.blocks import BLOCKS
from spangen.layoutcheck import (LayoutError, Lattice, centroid_offsets, check, common_gate, count_errors,
                                 dummy_sides, find_lattice, findings, match_groups, read_layout, ring_closed,
                                 tap_loops)
from spangen.placement import NAME_PROPERTY
from spangen.primitives.guard_ring import TAP_GDS

PAIRS = ("unit_pair_p", "unit_pair_n")
BANKS = ("mirror_bank_n", "mirror_bank_p")
GAP_UM = 1.0
GRID_UM = 0.005
DBU_UM = 0.001
PITCH = (10.0, 4.0)

# One weight moved to the left column of the bank's 8 x 4 grid, every other group
# kept within one pitch of the centre
MOVED_GRID = (
    ("out8", "ref", "ref", "ref"),
    ("out8", "ref", "ref", "ref"),
    ("out8", "out4", "out4", "ref"),
    ("out8", "out2", "out2", "ref"),
    ("out8", "out1", None, "ref"),
    ("out8", "out4", "out4", "ref"),
    ("out8", "ref", "ref", "ref"),
    ("out8", "ref", "ref", "ref"),
)


# layouts

@pytest.fixture(scope="module")
def bank_layouts(tmp_path_factory):
    build = tmp_path_factory.mktemp("banks")
    layouts = {}
    for name in BANKS:
        print(f"layoutcheck: drawing {name} into {build}")
        layouts[name] = views.write_layout(BLOCKS[name](), build)
    return layouts


@pytest.fixture(scope="module")
def bank_reports(bank_layouts):
    reports = {}
    for name, gds in bank_layouts.items():
        print(f"layoutcheck: checking {name}")
        reports[name] = check(BLOCKS[name](), gds)
    return reports


def edit_copy(source, target, cell, edit):
    layout = kdb.Layout()
    layout.read(str(source))
    edit(layout, layout.cell(cell))
    layout.write(str(target))
    return target


def delete_units(source, target, block, cells):
    # Deliberate test fault, applied to a copy: delete every device of the given
    # units, found by the instance names the generator gives them
    names = {f"u{row}_{col}_{k}" for row, col in cells for k in range(block.n_stack)}

    def edit(layout, top):
        doomed = [inst for inst in top.each_inst() if inst.property(NAME_PROPERTY) in names]
        assert len(doomed) == len(names)
        for inst in doomed:
            inst.delete()

    return edit_copy(source, target, block.name, edit)


def delete_labels(source, target, cell, suffix):
    def edit(layout, top):
        for index in layout.layer_indexes():
            shapes = top.shapes(index)
            for shape in list(shapes.each(kdb.Shapes.STexts)):
                if shape.text_string.endswith(suffix):
                    shapes.erase(shape)

    return edit_copy(source, target, cell, edit)


def cut_bottom_gap(source, target, cell, gap_um):
    # Deliberate test fault, applied to a copy: open a gap across the middle of the
    # bottom side of the ring's tap diffusion and write the copy to target
    layout = kdb.Layout()
    layout.read(str(source))
    top = layout.cell(cell)
    top.flatten(True)
    tap = layout.find_layer(*TAP_GDS)
    taps = kdb.Region(top.shapes(tap)).merged()

    # Find the ring as the tap polygon with a hole
    found = [polygon for polygon in taps.each() if polygon.holes() > 0]
    assert len(found) == 1
    outer = found[0].bbox()
    hole = kdb.Polygon(list(found[0].each_point_hole(0))).bbox()

    # Cut the bottom side only, from its outer edge to the hole
    width = round(gap_um / layout.dbu)
    left = outer.center().x - width // 2
    gap = kdb.Box(left, outer.bottom, left + width, hole.bottom)
    top.shapes(tap).clear()
    top.shapes(tap).insert(taps - kdb.Region(gap))
    layout.write(str(target))
    return gap.width() * layout.dbu


# centroid limit

def one_group(x, y):
    # Two units mirrored about (x, y), so the centroid is (x, y)
    return {"a": [(x - 3.0, y - 1.0), (x + 3.0, y + 1.0)]}


@pytest.mark.parametrize("x, y, off", [
    (PITCH[0] + DBU_UM, 0.0, True),
    (PITCH[0] - DBU_UM, 0.0, False),
    (-PITCH[0] - DBU_UM, 0.0, True),
    (0.0, PITCH[1] + DBU_UM, True),
    (0.0, PITCH[1] - DBU_UM, False),
    (0.0, -PITCH[1] - DBU_UM, True),
])
def test_centroid_limit(x, y, off):
    offsets = centroid_offsets(one_group(x, y), (0.0, 0.0), PITCH)
    lines = findings(offsets, {}, [])
    print(f"layoutcheck: centroid at ({x}, {y}) with pitch {PITCH} gives {lines}")
    assert offsets[0].dx == pytest.approx(x) and offsets[0].dy == pytest.approx(y)
    assert lines == ([f"centroid off: a {x:.3f} {y:.3f}"] if off else [])


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_group_either_order(order):
    # a is further off in um, b further off in pitches
    groups = {"a": [(15.0, 0.0)], "b": [(0.0, 10.0)]}
    offsets = centroid_offsets({name: groups[name] for name in order}, (0.0, 0.0), PITCH)
    lines = findings(offsets, {}, [])
    print(f"layoutcheck: order {order} gives {lines}")
    assert offsets[0].group == "b"
    assert lines == ["centroid off: b 0.000 10.000", "centroid off: a 15.000 0.000"]


# lattice, gate and groups

@pytest.mark.parametrize("reverse", [False, True])
def test_lattice_least_spacing(reverse):
    points = [(x * 12.5 + 3.0, y * 4.0 - 1.0) for x in range(4) for y in (0, 1, 3)]
    lattice = find_lattice(points[::-1] if reverse else points)
    print(f"layoutcheck: lattice {lattice}")
    assert (lattice.pitch_x, lattice.pitch_y) == pytest.approx((12.5, 4.0))
    assert (lattice.cols, lattice.rows) == (4, 4)
    assert lattice.centre == pytest.approx((3.0 + 1.5 * 12.5, -1.0 + 1.5 * 4.0))


def test_lattice_off_pitch():
    points = [(0.0, 0.0), (10.0, 0.0), (25.0, 0.0), (0.0, 5.0)]
    with pytest.raises(LayoutError, match="off the") as error:
        find_lattice(points)
    print(f"layoutcheck: off-pitch units give: {error.value}")


def test_lattice_single_line():
    with pytest.raises(LayoutError, match="pitch is unknown") as error:
        find_lattice([(0.0, 0.0), (0.0, 5.0)])
    print(f"layoutcheck: one column gives: {error.value}")


def chain(gate, ends):
    return layoutcheck.Chain([], gate, ends)


@pytest.mark.parametrize("reverse", [False, True])
def test_common_gate_either_order(reverse):
    found = [chain("G", ("VSS", "d1")), chain("G", ("d2", "VSS")), chain("B", ("VSS", "B")),
             chain("B", ("m", "OUT")), chain("B", ("m", "OUT")), chain("VSS", ("VSS", "VSS"))]
    gate = common_gate(found[::-1] if reverse else found, "VSS")
    print(f"layoutcheck: common gate {gate}")
    assert gate == "G"


def test_common_gate_tie():
    with pytest.raises(LayoutError, match="no common unit gate") as error:
        common_gate([chain("G", ("VSS", "d1")), chain("H", ("VSS", "d2"))], "VSS")
    print(f"layoutcheck: tied gates give: {error.value}")


EXPECTED = {"ref": ("ref_mid", 16), "out8": ("out8_mid", 8), "out1": ("out1_mid", 1)}


def test_groups_by_name_first():
    found = {"out8_mid": 8, "a_1_2#": 16, "out1_mid": 1}
    match, leftover = match_groups(found, EXPECTED)
    print(f"layoutcheck: match {match}, left over {leftover}")
    assert match == {"ref": "a_1_2#", "out8": "out8_mid", "out1": "out1_mid"}
    assert leftover == [] and count_errors(match, found, EXPECTED, leftover) == []


@pytest.mark.parametrize("reverse", [False, True])
def test_groups_by_count(reverse):
    found = {"a_1_2#": 16, "a_3_4#": 8, "a_5_6#": 1}
    if reverse:
        found = dict(reversed(found.items()))
    match, leftover = match_groups(found, EXPECTED)
    print(f"layoutcheck: match {match}")
    assert match == {"ref": "a_1_2#", "out8": "a_3_4#", "out1": "a_5_6#"}


def test_group_count_differs():
    found = {"ref_mid": 15, "out8_mid": 8, "out1_mid": 1}
    match, leftover = match_groups(found, EXPECTED)
    errors = count_errors(match, found, EXPECTED, leftover)
    print(f"layoutcheck: a missing ref unit gives {errors}")
    assert errors == ["group ref has 15 units, 16 expected"]


def test_groups_that_counts_cannot_tell_apart():
    expected = {"in": ("IN", 1), "out": ("OUT", 1)}
    found = {"a_1_2#": 1, "a_3_4#": 1}
    match, leftover = match_groups(found, expected)
    errors = count_errors(match, found, expected, leftover)
    print(f"layoutcheck: unlabelled pair gives {errors}")
    assert match == {} and len(errors) == 4


def device(gate, ends, x):
    return layoutcheck.Device("m", (x, 0.0), 1.0, 1.0, gate, ends, "VDD", 0, (x, 0.0))


def test_chain_stops_at_gate_change():
    # A two-device unit joined to its one cascode by a net that only they touch
    devices = [device("G", ("VDD", "m1"), 0.0), device("G", ("m1", "mid"), 1.0),
               device("B", ("mid", "OUT"), 5.0)]
    found = layoutcheck.chains(devices, "VDD", {"VDD", "OUT"})
    print(f"layoutcheck: chains {[(c.gate, c.ends, len(c.devices)) for c in found]}")
    assert sorted((c.gate, c.ends, len(c.devices)) for c in found) == [
        ("B", ("mid", "OUT"), 1), ("G", ("VDD", "mid"), 2)]


def test_chain_swapped_terminals():
    # Source and drain listed either way round still give one stack
    devices = [device("G", ("m1", "VDD"), 0.0), device("G", ("m2", "m1"), 1.0),
               device("G", ("m2", "D"), 2.0)]
    found = layoutcheck.chains(devices, "VDD", {"VDD", "D"})
    print(f"layoutcheck: chains {[(c.gate, c.ends, len(c.devices)) for c in found]}")
    assert len(found) == 1 and sorted(found[0].ends) == ["D", "VDD"] and len(found[0].devices) == 3


def test_dummy_sides():
    lattice = Lattice(0.0, 0.0, 1.0, 1.0, 4, 3)
    cells = {(row, col): row in (0, 2) or col in (0, 3) for row in range(3) for col in range(4)}
    del cells[(0, 2)]
    sides = dummy_sides(lattice, cells)
    print(f"layoutcheck: sides {sides}")
    assert sides == {"bottom": (3, 4), "top": (4, 4), "left": (3, 3), "right": (3, 3)}
    assert findings([], sides, []) == ["dummy row missing: bottom"]


# ext reading

EXT_HEAD = """\
timestamp 1
version 8.3
tech sky130A
style ngspice()
scale 1000 1 500000
port "VSS" 7 -323 -558 -265 -358 m1
node "a_1_2#" 1879 116.854 57815 794 mvndif 0 0
equiv "VSS" "VSS_2"
"""
DEVICE = ('device msubckt sky130_fd_pr__nfet_g5v0d10v5 57873 794 57874 795 l=4000 w=800 "VSS" "IREF" '
          '8000 0 "a_1_2#" 800 23200,858 "VSS_2" 800 46400,1716')


def test_ext_device(tmp_path):
    ext = tmp_path / "cell.ext"
    ext.write_text(EXT_HEAD + DEVICE + "\n")
    extraction = layoutcheck.parse_ext(ext, 0.005)
    device = extraction.devices[0]
    print(f"layoutcheck: parsed {device}")
    assert extraction.unit_um == pytest.approx(0.005)
    assert extraction.ports == {"VSS"}
    assert (device.gate, device.ends, device.bulk) == ("IREF", ("a_1_2#", "VSS"), "VSS")
    assert (device.l, device.w) == pytest.approx((20.0, 4.0))
    assert device.marker == pytest.approx((289.365, 3.97, 289.37, 3.975))


@pytest.mark.parametrize("line, message", [
    (DEVICE.rsplit(" ", 3)[0], "unparsed device line"),
    (DEVICE.replace("l=4000 ", "l4000 "), "unparsed device line"),
    (DEVICE.replace(" 57874 ", " x "), "unparsed device line"),
    (DEVICE.replace("msubckt", "rsubckt"), "unparsed device line"),
    ('fet nfet 1 2 3 4 8000 0 "VSS" "IREF" 8000 0', "unparsed device line"),
    ('use cell cell_0 1 0 0 0 1 0', "unparsed line"),
])
def test_ext_garbled(line, message, tmp_path):
    ext = tmp_path / "cell.ext"
    ext.write_text(EXT_HEAD + line + "\n")
    with pytest.raises(LayoutError, match=message) as error:
        layoutcheck.parse_ext(ext, 0.005)
    print(f"layoutcheck: {error.value}")


def test_ext_scale(tmp_path):
    ext = tmp_path / "cell.ext"
    ext.write_text(EXT_HEAD.replace("scale 1000 1 500000\n", "") + DEVICE + "\n")
    with pytest.raises(LayoutError, match="no scale line") as error:
        layoutcheck.parse_ext(ext, 0.005)
    print(f"layoutcheck: {error.value}")
    ext.write_text(EXT_HEAD + DEVICE + "\n")
    with pytest.raises(LayoutError, match="Magic reports") as error:
        layoutcheck.parse_ext(ext, 0.01)
    print(f"layoutcheck: {error.value}")


# unreadable input

def test_missing_gds(tmp_path):
    with pytest.raises(LayoutError, match="no such GDS file") as error:
        read_layout(tmp_path / "absent.gds", "unit_pair_n")
    print(f"layoutcheck: missing GDS gives: {error.value}")


def test_empty_gds(tmp_path):
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    with pytest.raises(LayoutError, match="empty") as error:
        read_layout(empty, "unit_pair_n")
    print(f"layoutcheck: empty GDS gives: {error.value}")


def test_truncated_gds(pair_layouts, tmp_path):
    truncated = tmp_path / "truncated.gds"
    data = pair_layouts["unit_pair_n"].read_bytes()
    truncated.write_bytes(data[:len(data) // 2])
    with pytest.raises(LayoutError, match="not a readable GDS") as error:
        read_layout(truncated, "unit_pair_n")
    print(f"layoutcheck: truncated GDS gives: {error.value}")


def test_garbled_gds(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(bytes(range(256)) * 8)
    with pytest.raises(LayoutError, match="not a readable GDS") as error:
        read_layout(garbled, "unit_pair_n")
    print(f"layoutcheck: garbled GDS gives: {error.value}")


def test_wrong_top_cell(pair_layouts):
    with pytest.raises(LayoutError, match="no top cell unit_pair_n") as error:
        check(BLOCKS["unit_pair_n"](), pair_layouts["unit_pair_p"])
    print(f"layoutcheck: wrong top cell gives: {error.value}")


def test_zero_devices(tmp_path):
    layout = kdb.Layout()
    layout.dbu = DBU_UM
    top = layout.create_cell("unit_pair_n")
    top.shapes(layout.layer(68, 20)).insert(kdb.Box(0, 0, 10000, 1000))
    gds = tmp_path / "unit_pair_n.gds"
    layout.write(str(gds))
    with pytest.raises(LayoutError, match="no MOS devices") as error:
        check(BLOCKS["unit_pair_n"](), gds)
    print(f"layoutcheck: a cell without devices gives: {error.value}")


def test_command_fails_on_missing_gds(tmp_path, capsys):
    code = layoutcheck.main(["--build", str(tmp_path), "unit_pair_n"])
    out = capsys.readouterr().out
    print(out)
    assert code != 0
    assert "no such GDS file" in out and "layoutcheck: unit_pair_n fail" in out


def test_command_passes_pairs(pair_layouts, capsys):
    build = pair_layouts["unit_pair_n"].parent.parent
    code = layoutcheck.main(["--build", str(build), *PAIRS])
    out = capsys.readouterr().out
    print(out)
    assert code == 0
    for name in PAIRS:
        assert f"layoutcheck: {name} pass" in out
        assert (build / "layoutcheck" / f"{name}.png").stat().st_size > 0


# guard rings

@pytest.mark.parametrize("name", PAIRS)
def test_ring_closed(name, pair_layouts):
    gds = pair_layouts[name]
    block = BLOCKS[name]()
    loops = tap_loops(gds, name)
    print(f"layoutcheck: {name} tap loops {loops}")
    assert len(loops) == 1
    assert loops[0]["diffusion_total"] > 0
    assert loops[0]["diffusion_inside"] == loops[0]["diffusion_total"]
    assert loops[0]["diffusion_total"] == block.full_rows * block.full_cols
    assert ring_closed(gds, name) is True


@pytest.mark.parametrize("name", PAIRS)
@pytest.mark.parametrize("gap_um", [GAP_UM, GRID_UM])
def test_ring_with_gap_open(name, gap_um, pair_layouts, tmp_path):
    opened = tmp_path / f"{name}_gap.gds"
    width = cut_bottom_gap(pair_layouts[name], opened, name, gap_um)
    print(f"layoutcheck: {name} copy with a {width:g} um gap in {opened}")
    assert width == pytest.approx(gap_um)
    assert tap_loops(opened, name) == []
    assert ring_closed(opened, name) is False


@pytest.mark.parametrize("gap_um", [GAP_UM, GRID_UM])
def test_check_reports_open_ring(gap_um, pair_layouts, tmp_path):
    opened = tmp_path / "unit_pair_n.gds"
    cut_bottom_gap(pair_layouts["unit_pair_n"], opened, "unit_pair_n", gap_um)
    report = check(BLOCKS["unit_pair_n"](), opened)
    print(f"layoutcheck: {gap_um:g} um gap gives {report.findings}")
    assert report.findings == ["guard ring open: ring0"]


def test_ring_missing_gds(tmp_path):
    with pytest.raises(LayoutError) as error:
        ring_closed(tmp_path / "absent.gds", "unit_pair_p")
    print(f"layoutcheck: missing GDS gives: {error.value}")


def test_ring_truncated_gds(pair_layouts, tmp_path):
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(pair_layouts["unit_pair_p"].read_bytes()[:100])
    with pytest.raises(LayoutError) as error:
        ring_closed(truncated, "unit_pair_p")
    print(f"layoutcheck: truncated GDS gives: {error.value}")


def test_ring_wrong_top_cell(pair_layouts):
    with pytest.raises(LayoutError, match="unit_pair_x") as error:
        ring_closed(pair_layouts["unit_pair_p"], "unit_pair_x")
    print(f"layoutcheck: wrong top cell gives: {error.value}")


# stacked banks (R18)

@pytest.mark.parametrize("name", BANKS)
def test_clean_bank_passes(name, bank_reports):
    report = bank_reports[name]
    block = report.block
    print("\n".join(f"layoutcheck: {line}" for line in report.lines))
    assert report.passed, report.findings + report.errors
    assert set(report.groups) == set(block.drains)
    for group, members in report.groups.items():
        assert len(members) == len(block.group_map()[group])
        assert all(len(unit.devices) == block.n_stack for unit in members)
    assert sum(1 for unit in report.units if unit.dummy) == len(block.dummies())


@pytest.mark.parametrize("name", BANKS)
def test_unlabelled_drains_match_by_count(name, bank_layouts, tmp_path):
    block = BLOCKS[name]()
    gds = delete_labels(bank_layouts[block.name], tmp_path / f"{block.name}.gds", block.name, "_mid")
    report = check(block, gds)
    print("\n".join(f"layoutcheck: {line}" for line in report.lines))
    assert report.passed, report.findings + report.errors
    assert all("by count" in line for line in report.lines if line.startswith("group "))


def test_moved_weight(tmp_path):
    block = dataclasses.replace(BLOCKS["mirror_bank_n"](), grid=MOVED_GRID)
    gds = views.write_layout(block, tmp_path)
    report = check(block, gds)
    print("\n".join(f"layoutcheck: {line}" for line in report.lines + report.findings))
    dx = -1.5 * block.pitch_x
    assert report.findings == [f"centroid off: out8 {dx:.3f} 0.000"]
    assert not report.errors


def test_dummy_deleted(bank_layouts, tmp_path):
    block = BLOCKS["mirror_bank_n"]()
    gds = delete_units(bank_layouts[block.name], tmp_path / f"{block.name}.gds", block,
                       [(0, block.full_cols // 2)])
    report = check(block, gds)
    print("\n".join(f"layoutcheck: {line}" for line in report.lines + report.findings))
    assert report.findings == ["dummy row missing: bottom"]
    assert not report.errors


def test_reference_unit_deleted(bank_layouts, tmp_path):
    block = BLOCKS["mirror_bank_n"]()
    cell = block.group_map()["ref"][0]
    gds = delete_units(bank_layouts[block.name], tmp_path / f"{block.name}.gds", block, [cell])
    report = check(block, gds)
    print("\n".join(f"layoutcheck: {line}" for line in report.lines + report.errors))
    assert report.errors == ["group ref has 15 units, 16 expected"]
    assert not report.passed


# cross-check against the group map

def mismatch(measured, expected):
    return max(max(abs(measured[g][0] - expected[g][0]), abs(measured[g][1] - expected[g][1]))
               for g in expected)


@pytest.mark.parametrize("name", BANKS)
def test_centroids_agree_with_group_map(name, bank_reports):
    report = bank_reports[name]
    block = report.block
    tolerance = DBU_UM * block.full_rows * block.full_cols
    measured = {offset.group: (offset.dx, offset.dy) for offset in report.offsets}
    pitches = centroid.offsets(block.grid)

    def expected(pitch_x, pitch_y):
        return {g: (dx * pitch_x, dy * pitch_y) for g, (dx, dy) in pitches.items()}

    # Perturb the expected values, each way by a fault the cross-check must catch
    right = mismatch(measured, expected(block.pitch_x, block.pitch_y))
    doubled = mismatch(measured, expected(2 * block.pitch_x, 2 * block.pitch_y))
    pitch_swapped = mismatch(measured, expected(block.pitch_y, block.pitch_x))
    swapped = {g: (y, x) for g, (x, y) in expected(block.pitch_x, block.pitch_y).items()}
    axes_swapped = mismatch(measured, swapped)
    print(f"layoutcheck: {name} centroid mismatch {right:.4f} um (tolerance {tolerance:.3f}), "
          f"{doubled:.3f} um with twice the pitch, {pitch_swapped:.3f} um with the pitches swapped, "
          f"{axes_swapped:.3f} um with x and y swapped")
    assert right <= tolerance
    assert doubled > tolerance
    assert pitch_swapped > tolerance
    assert axes_swapped > tolerance
    lattice = report.lattice
    assert abs(lattice.pitch_x - block.pitch_x) <= tolerance
    assert abs(lattice.pitch_y - block.pitch_y) <= tolerance
