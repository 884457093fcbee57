"""Placement picture tests"""

import klayout.db as kdb
import pytest

from spangen import placement, views
from spangen.placement import MATCH_UM, NAME_PROPERTY
from spangen.primitives.guard_ring import TAP_GDS
from spangen.primitives.mirror_bank import mirror_bank
from spangen.primitives.unit_array import UnitArray

# Active grid from the bottom row: group a has 4 units, b and c one each
GRID = (("a", "a", "b"),
        ("a", "c", "a"))
DRAINS = {"a": "OUTA", "b": "OUTB", "c": "OUTC"}
ARRAY = "placement_array"
BANK = "placement_bank"


def small_array():
    return UnitArray(name=ARRAY, polarity="n", grid=GRID, drains=DRAINS, gate="IN", w=4.0, l=20.0,
                     n_stack=2)


def small_bank():
    return mirror_bank(BANK, "p", (("ref", 2, "IREF"), ("out1", 1, "OUT1")), 1, 3,
                       {"n_stack": 2, "w": 4.0, "l": 8.0}, {"w": 8.0, "l": 2.0, "per_unit": 2},
                       ((4.0, 8.0), (4.0, 4.0)))


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    build = tmp_path_factory.mktemp("placement")
    drawn = {}
    for block in (small_array(), small_bank()):
        print(f"placement: drawing {block.name} into {build}")
        drawn[block.name] = views.write_layout(block, build)
    return drawn


def edit_copy(source, target, cell, change):
    layout = kdb.Layout()
    layout.read(str(source))
    change(layout, layout.cell(cell))
    layout.write(str(target))
    return target


def named(top, *names):
    found = [instance for instance in top.each_inst() if instance.property(NAME_PROPERTY) in names]
    assert len(found) == len(names), f"{len(found)} instances named {names}"
    return found


def delete(*names):
    def change(layout, top):
        for instance in named(top, *names):
            instance.delete()
    return change


def move(name, dx_um):
    def change(layout, top):
        instance = named(top, name)[0]
        instance.transform(kdb.Trans(round(dx_um / layout.dbu), 0))
    return change


def expect_failure(gds, block, match):
    with pytest.raises(ValueError, match=match) as error:
        placement.read(gds, block)
    print(f"placement: {gds.name} gives: {error.value}")


# Pictures

def test_array_picture(layouts, tmp_path):
    block = small_array()
    png = tmp_path / f"{ARRAY}.png"
    text = placement.draw(layouts[ARRAY], block, png)
    print(f"placement: {png} ({png.stat().st_size} bytes)\n{text}")

    found = placement.read(layouts[ARRAY], block)
    assert found.group_counts() == {"a": 4, "b": 1, "c": 1}
    assert found.dummy_count() == 4 * 5 - 6
    assert all(len(boxes) == 2 for boxes in found.units.values())
    assert "groups a (4 units), b (1 unit) and c (1 unit)" in text
    assert "14 dummy units" in text
    assert "2 x 3 active grid" in text and "4 x 5 grid" in text
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert png.stat().st_size < 200_000

    # Draw again and compare the bytes
    again = tmp_path / "again.png"
    placement.draw(layouts[ARRAY], block, again)
    assert again.read_bytes() == png.read_bytes()


def test_bank_picture(layouts, tmp_path):
    block = small_bank()
    png = tmp_path / f"{BANK}.png"
    text = placement.draw(layouts[BANK], block, png)
    print(f"placement: {png} ({png.stat().st_size} bytes)\n{text}")

    found = placement.read(layouts[BANK], block)
    assert found.group_counts() == {"ref": 2, "out1": 1}
    assert {group: len(boxes) for group, boxes in found.cascodes.items()} == {"ref": 4, "out1": 2}
    assert len(found.bias) == 2
    assert "groups ref (2 units) and out1 (1 unit)" in text
    assert "The 6 cascodes" in text and "2 devices of the cascode bias" in text
    assert png.stat().st_size < 200_000


def test_unnamed_instances_map_by_position(layouts, tmp_path):
    def strip_names(layout, top):
        for instance in top.each_inst():
            instance.delete_property(NAME_PROPERTY)

    gds = edit_copy(layouts[ARRAY], tmp_path / "unnamed.gds", ARRAY, strip_names)
    found = placement.read(gds, small_array())
    print(f"placement: {gds.name} without instance names gives {found.group_counts()}")
    assert found.group_counts() == {"a": 4, "b": 1, "c": 1}


def test_many_groups_get_their_own_colours():
    names = [f"g{k}" for k in range(12)]
    block = UnitArray(name="placement_colours", polarity="n", grid=(names,),
                      drains={name: f"OUT{k}" for k, name in enumerate(names)}, gate="IN", w=4.0, l=20.0)
    colours = placement.colours(block)
    print(f"placement: {len(colours)} groups, {len(set(colours.values()))} colours")
    assert len(set(colours.values())) == len(names)


# Device places

def test_unit_deleted(layouts, tmp_path):
    gds = edit_copy(layouts[ARRAY], tmp_path / "unit_deleted.gds", ARRAY, delete("u1_1_0", "u1_1_1"))
    expect_failure(gds, small_array(), r"u1_1 \(a\) has 0")


def test_dummy_deleted(layouts, tmp_path):
    gds = edit_copy(layouts[ARRAY], tmp_path / "dummy_deleted.gds", ARRAY, delete("u0_0_0", "u0_0_1"))
    expect_failure(gds, small_array(), r"u0_0 \(dummy\) has 0")


def test_unit_one_device_short(layouts, tmp_path):
    gds = edit_copy(layouts[ARRAY], tmp_path / "short.gds", ARRAY, delete("u1_1_1"))
    expect_failure(gds, small_array(), r"u1_1 \(a\) has 1")


def test_unit_one_device_extra(layouts, tmp_path):
    def duplicate(layout, top):
        top.insert(named(top, "u1_1_0")[0])

    gds = edit_copy(layouts[ARRAY], tmp_path / "extra.gds", ARRAY, duplicate)
    expect_failure(gds, small_array(), r"u1_1 \(a\) has 3")


def test_group_missing(layouts, tmp_path):
    gds = edit_copy(layouts[ARRAY], tmp_path / "group_missing.gds", ARRAY, delete("u2_2_0", "u2_2_1"))
    expect_failure(gds, small_array(), "no unit of group c")


def test_device_moved_within_match(layouts, tmp_path):
    shift = MATCH_UM / 2
    gds = edit_copy(layouts[ARRAY], tmp_path / "moved_within.gds", ARRAY, move("u1_1_0", shift))
    found = placement.read(gds, small_array())
    print(f"placement: u1_1_0 moved by {shift} um still gives {found.group_counts()}")
    assert found.group_counts() == {"a": 4, "b": 1, "c": 1}


def test_device_moved_past_match(layouts, tmp_path):
    gds = edit_copy(layouts[ARRAY], tmp_path / "moved_past.gds", ARRAY, move("u1_1_0", MATCH_UM * 1.5))
    expect_failure(gds, small_array(), "1 instance on no device place")


def test_name_disagrees_with_place(layouts, tmp_path):
    def rename(layout, top):
        named(top, "u1_1_0")[0].set_property(NAME_PROPERTY, "u1_2_0")

    gds = edit_copy(layouts[ARRAY], tmp_path / "misnamed.gds", ARRAY, rename)
    expect_failure(gds, small_array(), "u1_2_0 at the place of u1_1_0")


def test_cascode_deleted(layouts, tmp_path):
    gds = edit_copy(layouts[BANK], tmp_path / "cascode_deleted.gds", BANK, delete("c_ref_1"))
    expect_failure(gds, small_bank(), "cascodes of ref hold 3 devices, 4 expected")


def test_cascode_extra(layouts, tmp_path):
    def duplicate(layout, top):
        top.insert(named(top, "c_out1_0")[0])

    gds = edit_copy(layouts[BANK], tmp_path / "cascode_extra.gds", BANK, duplicate)
    expect_failure(gds, small_bank(), "cascodes of out1 hold 3 devices, 2 expected")


def test_bias_device_deleted(layouts, tmp_path):
    gds = edit_copy(layouts[BANK], tmp_path / "bias_deleted.gds", BANK, delete("b_1"))
    expect_failure(gds, small_bank(), "bias stack holds 1 device, 2 expected")


# Files

def test_missing_gds(tmp_path):
    expect_failure(tmp_path / "absent.gds", small_array(), "no such GDS file")


def test_garbled_gds(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout\n" * 64)
    expect_failure(garbled, small_array(), "not a readable GDS")


def test_empty_gds(tmp_path):
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    expect_failure(empty, small_array(), "not a readable GDS")


def test_truncated_gds(layouts, tmp_path):
    truncated = tmp_path / "truncated.gds"
    data = layouts[ARRAY].read_bytes()
    truncated.write_bytes(data[:len(data) // 2])
    expect_failure(truncated, small_array(), "not a readable GDS")


def test_other_top_cell(layouts, tmp_path):
    def rename(layout, top):
        layout.rename_cell(top.cell_index(), "other_block")

    gds = edit_copy(layouts[ARRAY], tmp_path / "other_top.gds", ARRAY, rename)
    expect_failure(gds, small_array(), f"no top cell {ARRAY} \\(top cells: other_block\\)")


def test_no_tap(layouts, tmp_path):
    def clear_taps(layout, top):
        top.shapes(layout.find_layer(*TAP_GDS)).clear()

    gds = edit_copy(layouts[ARRAY], tmp_path / "no_tap.gds", ARRAY, clear_taps)
    expect_failure(gds, small_array(), "no tap diffusion")
