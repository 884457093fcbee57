"""Common-centroid placement tests"""

from collections import Counter

import pytest

from spangen.centroid import map_text, offsets, place, spread
from spangen.primitives.unit_array import UnitArray

BANK = (("ref", 16), ("out8", 8), ("out4", 4), ("out2", 2), ("out1", 1))


def check_placed(placement, groups, rows, cols):
    # Check the grid shape, each group's count and the dummy count
    assert len(placement.grid) == rows
    assert all(len(line) == cols for line in placement.grid)
    found = Counter(name for line in placement.grid for name in line)
    for name, count in groups:
        assert found[name] == count, name
    assert found[None] == rows * cols - sum(count for _, count in groups)
    assert placement.offsets == offsets(placement.grid, [name for name, _ in groups])


@pytest.mark.parametrize("rows, cols", [(4, 8), (8, 4)])
def test_bank_is_centred_and_spread(rows, cols):
    placement = place(BANK, rows, cols)
    print(f"centroid: bank on {rows} x {cols}\n{map_text(placement.grid)}")
    print(f"centroid: offsets {placement.offsets}")
    check_placed(placement, BANK, rows, cols)

    # Check even groups on the centre and the single unit half a pitch off
    for name, count in BANK:
        dx, dy = placement.offsets[name]
        if count % 2 == 0:
            assert (dx, dy) == (0.0, 0.0), name
    assert max(map(abs, placement.offsets["out1"])) <= 0.5

    # Check that every group of four or more spans two rows and two columns
    spans = spread(placement.grid)
    for name, count in BANK:
        if count >= 4:
            assert min(spans[name]) >= 2, name


def test_hand_worked_2x2():
    # The centre lies between the four cells, at column 0.5 and row 0.5
    placement = place([("a", 2), ("b", 1), ("c", 1)], 2, 2)
    print(f"centroid: 2 x 2\n{map_text(placement.grid)}")
    assert placement.grid == (("b", "a"),
                              ("a", "c"))
    assert placement.offsets == {"a": ((1 + 0) / 2 - 0.5, (0 + 1) / 2 - 0.5),
                                 "b": (0 - 0.5, 0 - 0.5),
                                 "c": (1 - 0.5, 1 - 0.5)}


def test_hand_worked_3x3():
    # The centre is cell (1, 1), which goes to the group of one
    placement = place([("a", 4), ("b", 3), ("c", 1)], 3, 3)
    print(f"centroid: 3 x 3\n{map_text(placement.grid)}")
    assert placement.grid == (("b", "a", "a"),
                              ("b", "c", None),
                              ("a", "a", "b"))
    assert placement.offsets["a"] == ((1 + 2 + 0 + 1) / 4 - 1, (0 + 0 + 2 + 2) / 4 - 1)
    assert placement.offsets["c"] == (1 - 1, 1 - 1)

    # Compare with a tolerance, the thirds being inexact in binary
    assert placement.offsets["b"] == pytest.approx(((0 + 0 + 2) / 3 - 1, (0 + 1 + 2) / 3 - 1))


@pytest.mark.parametrize("groups", [[("a", 1), ("b", 3)], [("b", 3), ("a", 1)]])
def test_smallest_odd_group_takes_the_centre(groups):
    placement = place(groups, 3, 3)
    print(f"centroid: {groups} gives {placement.offsets}")
    assert placement.grid[1][1] == "a"
    assert placement.offsets["a"] == (0.0, 0.0)
    assert max(map(abs, placement.offsets["b"])) == pytest.approx(1 / 3)


@pytest.mark.parametrize("groups, rows, cols", [
    ([("ref", 16)] + [(f"out{k}", 16) for k in range(5)], 10, 10),
    ([("ref", 16), ("main", 64), ("trim", 7)], 10, 9),
    ([("ref", 16), ("main", 64), ("trim", 7)], 9, 10),
    ([("ref", 15), ("a", 33), ("b", 17), ("c", 9), ("d", 7), ("e", 5), ("f", 1)], 10, 9),
    ([("ref", 15), ("a", 33), ("b", 17), ("c", 9), ("d", 7), ("e", 5), ("f", 1)], 10, 10),
])
def test_larger_arrays_within_one_pitch(groups, rows, cols):
    placement = place(groups, rows, cols)
    worst = max(max(map(abs, offset)) for offset in placement.offsets.values())
    print(f"centroid: {sum(c for _, c in groups)} units on {rows} x {cols}, worst offset {worst:.3f}")
    check_placed(placement, groups, rows, cols)
    assert worst <= 0.5
    spans = spread(placement.grid)
    for name, count in groups:
        if count % 2 == 0:
            assert placement.offsets[name] == (0.0, 0.0), name
        if count >= 4:
            assert min(spans[name]) >= 2, name


@pytest.mark.parametrize("rows, cols", [(3, 4), (4, 3)])
def test_group_of_four_leaves_the_middle_row(rows, cols):
    # The nearest pairs lie on the middle line here, so the group of four is moved off it
    groups = [("a", 2), ("b", 2), ("c", 4)]
    placement = place(groups, rows, cols)
    print(f"centroid: {rows} x {cols}\n{map_text(placement.grid)}")
    check_placed(placement, groups, rows, cols)
    assert min(spread(placement.grid)["c"]) >= 2
    assert all(offset == (0.0, 0.0) for offset in placement.offsets.values())


@pytest.mark.parametrize("rows, cols", [(4, 8), (8, 4)])
def test_full_grid_fits_and_one_more_fails(rows, cols):
    placement = place([("a", 31), ("b", 1)], rows, cols)
    assert all(name is not None for line in placement.grid for name in line)
    with pytest.raises(ValueError, match=f"33 units do not fit a {rows} x {cols} grid"):
        place([("a", 32), ("b", 1)], rows, cols)
    print(f"centroid: 32 units fill {rows} x {cols}, 33 rejected")


@pytest.mark.parametrize("groups, rows, cols, message", [
    ([("a", 0)], 2, 2, "count of at least 1"),
    ([("a", -2)], 2, 2, "count of at least 1"),
    ([("a", 2.5)], 2, 2, "not an integer"),
    ([("a", 2.0)], 2, 2, "not an integer"),
    ([("a", "2")], 2, 2, "not an integer"),
    ([("a", 2), ("a", 1)], 2, 2, "duplicate group name 'a'"),
    ([], 2, 2, "group list is empty"),
    ([("a", 1)], 0, 2, "positive whole number of rows"),
    ([("a", 1)], 2, -1, "positive whole number of columns"),
    ([("a", 1)], 2.0, 2, "positive whole number of rows"),
    ([("a",)], 2, 2, r"\(name, count\) pair"),
    ([(None, 2)], 2, 2, "cannot be None"),
])
def test_bad_input_fails(groups, rows, cols, message):
    with pytest.raises(ValueError, match=message) as error:
        place(groups, rows, cols)
    print(f"centroid: {groups} on {rows} x {cols} gives: {error.value}")


def test_offsets_of_a_given_grid():
    grid = (("a", "a", "b"),
            ("a", "c", "a"))
    assert offsets(grid) == {"a": ((0 + 1 + 0 + 2) / 4 - 1, (0 + 0 + 1 + 1) / 4 - 0.5),
                             "b": (2 - 1, 0 - 0.5),
                             "c": (1 - 1, 1 - 0.5)}
    with pytest.raises(ValueError, match=r"groups not in the grid: \['d'\]"):
        offsets(grid, ["a", "d"])
    with pytest.raises(ValueError, match="same length"):
        offsets((("a", "a"), ("a",)))
    with pytest.raises(ValueError, match="grid is empty"):
        offsets(())
    print("centroid: offsets of a hand-written grid checked")


def test_grid_builds_a_unit_array():
    placement = place(BANK, 4, 8)
    drains = {name: name.upper() for name, _ in BANK}
    array = UnitArray(name="bank_n", polarity="n", grid=placement.grid, drains=drains,
                      gate="G", w=2.0, l=20.0, n_stack=3)
    units = {name: len(cells) for name, cells in array.group_map().items()}
    print(f"centroid: UnitArray group counts {units}")
    assert units == dict(BANK)
    assert len(array.dummies()) == array.full_rows * array.full_cols - 31


def test_single_row_grid_keeps_centroids():
    # One row cannot give a group two rows, so only the centroids are checked
    groups = [("a", 4), ("b", 2), ("c", 1)]
    placement = place(groups, 1, 8)
    print(f"centroid: 1 x 8\n{map_text(placement.grid)}\ncentroid: offsets {placement.offsets}")
    check_placed(placement, groups, 1, 8)
    assert placement.offsets["a"] == placement.offsets["b"] == (0.0, 0.0)
    assert placement.offsets["c"] == (-0.5, 0.0)
    assert spread(placement.grid)["a"] == (1, 4)
