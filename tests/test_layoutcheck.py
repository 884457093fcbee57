"""Layout check tests"""

import dataclasses

import klayout.db as kdb
import pytest

from spangen import centroid, layoutcheck, tech, views
from spangen.blocks import BLOCKS
from spangen.layoutcheck import (LayoutError, Lattice, centroid_offsets, check, common_gate, count_errors,
                                 dummy_sides, find_lattice, findings, match_groups, read_layout, ring_closed,
                                 tap_loops, unit_gates)
from spangen.placement import NAME_PROPERTY
from spangen.primitives.comparator_pair import Comparator, pair_quad
from spangen.primitives.guard_ring import BAND_UM, TAP_GDS
from spangen.primitives.unit_array import BUS_UM, M1_PAD_UM, PAD_UM, VIA1_UM, UnitArray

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


def delete_units(source, target, block, cells, cell=None):
    # Deliberate test fault, applied to a copy: delete every device of the given
    # units, found by the instance names the generator gives them
    names = {f"u{row}_{col}_{k}" for row, col in cells for k in range(block.n_stack)}

    def edit(layout, top):
        doomed = [inst for inst in top.each_inst() if inst.property(NAME_PROPERTY) in names]
        assert len(doomed) == len(names)
        for inst in doomed:
            inst.delete()

    return edit_copy(source, target, cell or block.name, edit)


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


@pytest.mark.parametrize("reverse", [False, True])
def test_unit_gates_from_the_source(reverse):
    found = [chain("IN", ("tail", "a")), chain("rpl", ("b", "tail")), chain("rpl", ("tail", "b")),
             chain("IN", ("x", "VSS")), chain("B", ("tail", "VSS")), chain("VSS", ("VSS", "VSS"))]
    gates = unit_gates(found[::-1] if reverse else found, "tail", ["IN", "rpl", "spare"])
    print(f"layoutcheck: unit gates {gates}")
    assert gates == ["IN", "rpl"]


def test_unit_gates_none_from_the_source():
    found = [chain("IN", ("x", "VSS")), chain("B", ("tail", "VSS")), chain("B", ("a", "tail"))]
    message = "no chain of devices starts at tail with its gate on IN or rpl; most chains from tail have"
    with pytest.raises(LayoutError, match=f"{message} their gate on B") as error:
        unit_gates(found, "tail", ["IN", "rpl"])
    print(f"layoutcheck: no unit gate gives: {error.value}")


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


def test_chain_keeps_named_nets_apart():
    # Two units of one group whose source and drain are labelled but not ports
    devices = [device("IN", ("tail", "a"), 0.0), device("IN", ("a", "tail"), 1.0)]
    with pytest.raises(LayoutError, match="0 free ends") as error:
        layoutcheck.chains(devices, "VSS", set())
    print(f"layoutcheck: without the array's nets: {error.value}")
    found = layoutcheck.chains(devices, "VSS", set(), {"tail", "a"})
    print(f"layoutcheck: chains {[(c.gate, c.ends, len(c.devices)) for c in found]}")
    assert sorted((c.gate, c.ends) for c in found) == [("IN", ("a", "tail")), ("IN", ("tail", "a"))]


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


RESISTOR = ('device rsubckt sky130_fd_pr__res_xhigh_po_0p35 6042 4316 6043 4317 l=968 "VSS" '
            '"a_6042_4316#" 0 0 "a_1_2#" 70 30240,1004 "VSS_2" 70 30240,1004')


def test_ext_resistor(tmp_path):
    ext = tmp_path / "cell.ext"
    ext.write_text(EXT_HEAD + DEVICE + "\n" + RESISTOR + "\n")
    extraction = layoutcheck.parse_ext(ext, 0.005)
    print(f"layoutcheck: parsed {extraction.resistors}")
    assert len(extraction.devices) == 1
    assert [(r.model, r.ends) for r in extraction.resistors] == [
        ("sky130_fd_pr__res_xhigh_po_0p35", ("a_1_2#", "VSS"))]


@pytest.mark.parametrize("line", [
    RESISTOR.rsplit(" ", 3)[0],
    RESISTOR.replace("res_xhigh_po_0p35", "nfet_g5v0d10v5"),
    RESISTOR.replace(' "a_1_2#"', " a_1_2#"),
])
def test_ext_resistor_garbled(line, tmp_path):
    ext = tmp_path / "cell.ext"
    ext.write_text(EXT_HEAD + line + "\n")
    with pytest.raises(LayoutError, match="unparsed device line") as error:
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


# comparator quad

QUAD_SHIFT_UM = (40.0, 10.0)
EXTRA_W_UM, EXTRA_L_UM = 2.0, 1.0
QUAD_DUMMIES = 12

# Devices beside the quad as (name, x left of the ring, y above the quad's origin): a
# tail source, a device on the IN gate that starts at VSS and a dummy on VSS
EXTRAS = (("xt", 10.0, 0.0), ("xi", 5.0, 3.0), ("xd", 5.0, 7.0))
RESISTOR_SITE_UM = (8.0, 14.0)

# The in unit at the top right moved to the top-left corner of rpl, whose unit takes
# its place
QUAD_MOVED_GRID = (("in", "rpl"), ("in", "rpl"))


@dataclasses.dataclass
class QuadHost:
    """A small stand-in for the comparator's top cell: the quad, drawn without ports,
    beside three nfets and a resistor that are not units."""

    name: str = "comparator"
    quad: UnitArray = dataclasses.field(default_factory=pair_quad)

    def draw(self, script):
        quad = self.quad
        dx, dy = QUAD_SHIFT_UM
        ring = quad.ring()
        left = ring.outer[0] + dx
        band = ring.x1 - BAND_UM / 2 + dx
        sites = {name: (left - x, dy + y) for name, x, y in EXTRAS}

        # Place the gencells first, so that the quad's edit of the top cell covers them
        for name, (x, y) in sites.items():
            script.device("n", name, x, y, EXTRA_W_UM, EXTRA_L_UM)
        rx, ry = RESISTOR_SITE_UM
        script.lines.append(f"place_device sky130::sky130_fd_pr__res_xhigh_po_0p35 xr {left - rx:.3f} "
                            f"{dy + ry:.3f} w 0.35 l 5 guard 0")
        with script.shifted(dx, dy):
            quad.draw(script, ports=False)

        script.comment("extra devices")
        half_w = EXTRA_W_UM / 2
        top = half_w + tech.GATE_STRIP_UM[1]
        for name, (cx, cy) in sites.items():
            x0 = cx - EXTRA_L_UM / 2 - tech.SD_CONTACT_OFFSET_UM
            x1 = x0 + EXTRA_L_UM + 2 * tech.SD_CONTACT_OFFSET_UM
            if name == "xd":
                script.paint("metal1", x0 - tech.SD_CONTACT_HALF_WIDTH_UM, cy + half_w - 0.3, band, cy + top)
                continue

            # Tie the right column to the ring and take the left column or the gate to a bus
            script.paint("metal1", x1, cy - 0.15, band, cy + 0.15)
            gate_y = cy + half_w + sum(tech.GATE_STRIP_UM) / 2
            if name == "xt":
                net, (x, y) = "tail", (x0, cy)
                script.label("xbias", "metal1", cx - 0.1, gate_y - 0.05, cx + 0.1, gate_y + 0.05)
            else:
                net, (x, y) = "IN", (cx, gate_y)
                script.label("xo", "metal1", x0 - 0.05, cy - 0.05, x0 + 0.05, cy + 0.05)
            bus_y = quad.bus_y(net) + dy
            script.paint("metal1", x - M1_PAD_UM / 2, y - M1_PAD_UM / 2, x + M1_PAD_UM / 2, y + M1_PAD_UM / 2)
            script.paint("via1", x - VIA1_UM / 2, y - VIA1_UM / 2, x + VIA1_UM / 2, y + VIA1_UM / 2)
            script.paint("metal2", x - PAD_UM / 2, y - PAD_UM / 2, x + PAD_UM / 2, bus_y + BUS_UM / 2)
            script.paint("metal2", x - PAD_UM / 2, bus_y - BUS_UM / 2, left, bus_y + BUS_UM / 2)

        script.comment("ports")
        x1, y1, _, y2 = quad.rail_bus()
        box = (x1 + dx, y1 + dy, x1 + dx + 1.0, y2 + dy)
        script.paint("metal3", *box)
        script.port("VSS", "metal3", *box, 1)


@pytest.fixture(scope="module")
def quad_layouts(tmp_path_factory):
    build = tmp_path_factory.mktemp("quad")
    layouts = {}
    for where, block in (("alone", pair_quad()), ("inside", QuadHost())):
        print(f"layoutcheck: drawing {block.name} into {build}")
        layouts[where] = (block, views.write_layout(block, build))
    return layouts


@pytest.fixture(scope="module")
def quad_reports(quad_layouts):
    reports = {}
    for where, (block, gds) in quad_layouts.items():
        print(f"layoutcheck: checking the quad {where}")
        reports[where] = check(block, gds)
    return reports


def show(report):
    print("\n".join(f"layoutcheck: {line}" for line in report.lines + report.errors + report.findings))


@pytest.mark.parametrize("where", ["alone", "inside"])
def test_clean_quad_passes(where, quad_reports):
    report = quad_reports[where]
    quad = report.array
    show(report)
    assert report.passed, report.findings + report.errors
    devices = 16 if where == "alone" else 19
    assert report.lines[0].startswith(f"{devices} devices, 16 grid units (12 dummies), unit gates IN, rpl, ")
    assert set(report.groups) == {"in", "rpl"}
    for group, members in report.groups.items():
        assert len(members) == len(quad.group_map()[group])
        assert {unit.drain for unit in members} == {quad.drains[group]}
        assert {unit.gate for unit in members} == {quad.gates[group]}
    assert sum(1 for unit in report.units if unit.dummy) == QUAD_DUMMIES == len(quad.dummies())
    assert [offset.pitches for offset in report.offsets] == pytest.approx([0.0, 0.0])


def test_quad_inside_leaves_the_rest_out(quad_reports):
    report = quad_reports["inside"]
    show(report)
    assert report.lines[0].endswith(", 3 devices in 3 chains outside the grid")
    assert "1 resistor outside the grid" in report.lines
    assert sum(1 for line in report.lines if line.startswith("ring")) == 1


@pytest.mark.parametrize("where", ["alone", "inside"])
def test_quad_picture(where, quad_reports, tmp_path):
    png = tmp_path / f"{where}.png"
    layoutcheck.draw(quad_reports[where], png)
    print(f"layoutcheck: picture {png}, {png.stat().st_size} bytes")
    assert png.stat().st_size > 0


# A listed miss: in a 2 x 2 quad no single moved unit takes a group's centroid past one
# pitch, the layout check's limit, so a quad that is not cross-coupled is not caught
@pytest.mark.xfail(strict=True, reason="a moved quad unit stays within one pitch of the centre")
def test_quad_unit_moved(tmp_path):
    block = dataclasses.replace(pair_quad(), grid=QUAD_MOVED_GRID)
    gds = views.write_layout(block, tmp_path)
    report = check(block, gds)
    show(report)
    assert not report.errors
    assert any(line.startswith("centroid off: in ") for line in report.findings), report.findings


@pytest.mark.parametrize("where", ["alone", "inside"])
def test_quad_dummy_deleted(where, quad_layouts, tmp_path):
    block, gds = quad_layouts[where]
    quad = getattr(block, "quad", block)
    edited = delete_units(gds, tmp_path / gds.name, quad, [(0, 1)], block.name)
    report = check(block, edited)
    show(report)
    assert report.findings == ["dummy row missing: bottom"]
    assert not report.errors


@pytest.mark.parametrize("where", ["alone", "inside"])
@pytest.mark.parametrize("gap_um", [GAP_UM, GRID_UM])
def test_quad_ring_opened(where, gap_um, quad_layouts, tmp_path):
    block, gds = quad_layouts[where]
    opened = tmp_path / gds.name
    width = cut_bottom_gap(gds, opened, block.name, gap_um)
    report = check(block, opened)
    show(report)
    assert width == pytest.approx(gap_um)
    assert report.findings == ["guard ring open: ring0"]


@pytest.mark.parametrize("where", ["alone", "inside"])
def test_quad_unit_deleted(where, quad_layouts, tmp_path):
    block, gds = quad_layouts[where]
    quad = getattr(block, "quad", block)
    edited = delete_units(gds, tmp_path / gds.name, quad, [quad.group_map()["in"][0]], block.name)
    report = check(block, edited)
    show(report)
    assert report.errors == ["group in has 1 unit, 2 expected"]
    assert not report.passed


@pytest.mark.parametrize("where", ["alone", "inside"])
def test_quad_map_has_fewer_units(where, quad_layouts):
    block, gds = quad_layouts[where]
    quad = dataclasses.replace(pair_quad(), grid=(("in", None), ("rpl", "in")))
    expected = quad if where == "alone" else QuadHost(quad=quad)
    report = check(expected, gds)
    show(report)
    assert report.errors == ["group rpl has 2 units, 1 expected"]
    assert not report.passed


def test_quad_gates_swapped(tmp_path):
    block = dataclasses.replace(pair_quad(), gates={"in": "rpl", "rpl": "IN"})
    gds = views.write_layout(block, tmp_path)
    report = check(pair_quad(), gds)
    show(report)
    assert report.errors == ["group in has 2 units with the gate on rpl, IN expected",
                             "group rpl has 2 units with the gate on IN, rpl expected"]


def test_quad_without_ring(quad_layouts, tmp_path):
    block, gds = quad_layouts["inside"]

    def edit(layout, top):
        top.flatten(True)
        top.shapes(layout.find_layer(*TAP_GDS)).clear()

    edited = edit_copy(gds, tmp_path / gds.name, block.name, edit)
    with pytest.raises(LayoutError, match="no tap ring around the units") as error:
        check(block, edited)
    print(f"layoutcheck: a quad without its ring gives: {error.value}")


def ring_shapes(layout, top, inner_um, band_um):
    # A closed square band of tap diffusion whose hole is inner_um
    x1, y1, x2, y2 = (round(value / DBU_UM) for value in inner_um)
    band = round(band_um / DBU_UM)
    tap = layout.layer(*TAP_GDS)
    outer = kdb.Region(kdb.Box(x1 - band, y1 - band, x2 + band, y2 + band))
    top.shapes(tap).insert(outer - kdb.Region(kdb.Box(x1, y1, x2, y2)))


@pytest.mark.parametrize("reverse", [False, True])
def test_array_window_takes_the_inner_ring(reverse):
    layout = kdb.Layout()
    layout.dbu = DBU_UM
    top = layout.create_cell("host")
    rings = [((0.0, 0.0, 20.0, 10.0), 0.3), ((-5.0, -5.0, 25.0, 15.0), 0.3)]
    for inner, band in rings[::-1] if reverse else rings:
        ring_shapes(layout, top, inner, band)
    unit = layoutcheck.Device("m", (0.0, 0.0), 1.0, 1.0, "IN", ("tail", "a"), "VSS", 0, (5.0, 5.0),
                              (4.0, 4.0, 16.0, 6.0))
    window = layoutcheck.array_window(layout, top, [unit])
    print(f"layoutcheck: window {window}")
    assert window == kdb.Box(-300, -300, 20300, 10300)

    # Take a device outside the inner ring, which only the outer one holds
    stray = dataclasses.replace(unit, box=(21.0, 4.0, 22.0, 6.0))
    assert layoutcheck.array_window(layout, top, [unit, stray]) == kdb.Box(-5300, -5300, 25300, 15300)
    outside = dataclasses.replace(unit, box=(26.0, 4.0, 27.0, 6.0))
    with pytest.raises(LayoutError, match="no tap ring around the units") as error:
        layoutcheck.array_window(layout, top, [unit, outside])
    print(f"layoutcheck: a unit outside every ring gives: {error.value}")


def test_quad_missing_gds(tmp_path):
    with pytest.raises(LayoutError, match="no such GDS file") as error:
        check(QuadHost(), tmp_path / "comparator.gds")
    print(f"layoutcheck: missing GDS gives: {error.value}")


@pytest.mark.parametrize("where", ["alone", "inside"])
def test_quad_truncated_gds(where, quad_layouts, tmp_path):
    block, gds = quad_layouts[where]
    truncated = tmp_path / gds.name
    data = gds.read_bytes()
    truncated.write_bytes(data[:len(data) // 2])
    with pytest.raises(LayoutError, match="not a readable GDS") as error:
        check(block, truncated)
    print(f"layoutcheck: truncated GDS gives: {error.value}")


@pytest.mark.parametrize("where, other, cell", [("alone", "inside", "comparator_quad"),
                                                ("inside", "alone", "comparator")])
def test_quad_wrong_top_cell(where, other, cell, quad_layouts):
    block, _ = quad_layouts[where]
    _, gds = quad_layouts[other]
    with pytest.raises(LayoutError, match=f"no top cell {cell} ") as error:
        check(block, gds)
    print(f"layoutcheck: wrong top cell gives: {error.value}")


def test_default_blocks_take_the_comparator_and_the_stage():
    names = layoutcheck.default_blocks()
    print(f"layoutcheck: default blocks {names}")
    assert names == ["unit_pair_p", "unit_pair_n", "mirror_bank_p", "mirror_bank_n", "comparator", "stage1"]
    assert BLOCKS["comparator"]().quad == pair_quad()


def test_command_fails_on_missing_stage_gds(tmp_path, capsys):
    code = layoutcheck.main(["--build", str(tmp_path), "stage1"])
    out = capsys.readouterr().out
    print(out)
    assert code != 0
    assert "no such GDS file" in out
    assert "layoutcheck: stage1_copies fail" in out and "layoutcheck: stage1_weights fail" in out
    assert "layoutcheck: stage1 fail (0 of 2 arrays)" in out


def test_a_subcell_is_read_only_as_part_of_a_block(tmp_path):
    layout = kdb.Layout()
    parent, child = layout.create_cell("stage1"), layout.create_cell("stage1_copies")
    child.shapes(layout.layer(68, 20)).insert(kdb.Box(0, 0, 100, 100))
    parent.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans()))
    gds = tmp_path / "stage1.gds"
    layout.write(str(gds))
    with pytest.raises(LayoutError, match="no top cell"):
        layoutcheck.read_layout(gds, "stage1_copies")
    assert layoutcheck.read_layout(gds, "stage1_copies", inner=True).has_cell("stage1_copies")
    with pytest.raises(LayoutError, match="no top cell"):
        layoutcheck.read_layout(gds, "stage1_weights", inner=True)


def test_command_fails_on_missing_comparator_gds(tmp_path, capsys):
    code = layoutcheck.main(["--build", str(tmp_path), "comparator"])
    out = capsys.readouterr().out
    print(out)
    assert code != 0
    assert "no such GDS file" in out and "layoutcheck: comparator fail" in out


def test_command_passes_comparator_quad(quad_layouts, capsys):
    # The stand-in cell is named comparator, so the command reads it as the block's GDS
    block, gds = quad_layouts["inside"]
    assert isinstance(BLOCKS[block.name](), Comparator)
    build = gds.parent.parent
    code = layoutcheck.main(["--build", str(build), "comparator"])
    out = capsys.readouterr().out
    print(out)
    assert code == 0
    assert "layoutcheck: comparator pass" in out
    assert (build / "layoutcheck" / "comparator.png").stat().st_size > 0
