"""Common-centroid placement"""

import math
from collections.abc import Mapping
from dataclasses import dataclass

DUMMY = None


@dataclass(frozen=True)
class Placement:
    """A group map and each group's centroid offset from the array centre.

    grid lists the rows from the bottom, each a tuple of group names with None for an
    inner dummy, in the form UnitArray takes as grid. offsets maps each group to
    (dx, dy) in grid pitches, dx along the columns and dy along the rows.
    """

    grid: tuple
    offsets: dict


def place(groups, rows, cols):
    """Place the groups on a rows x cols grid around a common centroid.

    Units are placed in pairs mirrored through the centre point, so a group with an
    even count has its centroid exactly on the centre. A group with an odd count has
    one unpaired unit, and "as close as its count allows" here means that unit takes
    the free cell nearest the centre, the smallest odd groups first, which leaves the
    group off centre by that cell's distance divided by the count.
    """
    counts = _check_groups(groups, rows, cols)
    grid = [[DUMMY] * cols for _ in range(rows)]
    pairs = _pairs(rows, cols)

    # Place the unpaired units nearest the centre
    order = list(counts)
    odd = sorted((name for name in counts if counts[name] % 2),
                 key=lambda name: (counts[name], order.index(name)))
    cells = [cell for pair in pairs for cell in pair]
    singles = dict(zip(odd, cells))
    taken = set(singles.values())
    free = [pair for pair in pairs if len(pair) == 2 and not taken & set(pair)]

    # Deal the nearest free pairs out in proportion to each group's pair count
    halves = {name: count // 2 for name, count in counts.items() if count >= 2}
    dealt = {name: [] for name in halves}
    needed = sum(halves.values())
    for pair in free[:needed]:
        name = min((name for name in halves if len(dealt[name]) < halves[name]),
                   key=lambda name: ((len(dealt[name]) + 0.5) / halves[name], -halves[name],
                                     order.index(name)))
        dealt[name].append(pair)
    _spread(dealt, singles, counts, free[needed:])

    for name, cell in singles.items():
        grid[cell[0]][cell[1]] = name
    for name, owned in dealt.items():
        for pair in owned:
            for row, col in pair:
                grid[row][col] = name

    grid = tuple(tuple(row) for row in grid)
    return Placement(grid, offsets(grid, list(counts)))


def offsets(grid, names=None):
    """Centroid offset (dx, dy) of each group of a grid, in grid pitches."""
    rows, cols = _check_grid(grid)
    cells = {}
    for row, line in enumerate(grid):
        for col, name in enumerate(line):
            if name is not DUMMY:
                cells.setdefault(name, []).append((row, col))

    if names is None:
        names = list(cells)
    unknown = [name for name in names if name not in cells]
    if unknown:
        raise ValueError(f"groups not in the grid: {unknown}")

    # Work in half pitches so that a centred group gives exactly zero
    result = {}
    for name in names:
        count = len(cells[name])
        dx = sum(2 * col - (cols - 1) for _, col in cells[name]) / (2 * count)
        dy = sum(2 * row - (rows - 1) for row, _ in cells[name]) / (2 * count)
        result[name] = (dx, dy)
    return result


def spread(grid):
    """Number of rows and columns each group of a grid occupies."""
    _check_grid(grid)
    rows, cols = {}, {}
    for row, line in enumerate(grid):
        for col, name in enumerate(line):
            if name is not DUMMY:
                rows.setdefault(name, set()).add(row)
                cols.setdefault(name, set()).add(col)
    return {name: (len(rows[name]), len(cols[name])) for name in rows}


def map_text(grid):
    """Text picture of a grid, top row first, a dot for each dummy."""
    _check_grid(grid)
    names = [str(name) for line in grid for name in line if name is not DUMMY]
    width = max([len(name) for name in names] + [1])
    lines = []
    for line in reversed(grid):
        lines.append(" ".join(("." if name is DUMMY else str(name)).rjust(width) for name in line))
    return "\n".join(lines)


def _check_groups(groups, rows, cols):
    for value, label in ((rows, "rows"), (cols, "columns")):
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise ValueError(f"the grid needs a positive whole number of {label}, not {value!r}")
    if isinstance(groups, Mapping):
        groups = list(groups.items())
    if not groups:
        raise ValueError("the group list is empty")

    counts = {}
    for item in groups:
        if not isinstance(item, (tuple, list)) or len(item) != 2:
            raise ValueError(f"a group must be a (name, count) pair, not {item!r}")
        name, count = item
        if name is DUMMY:
            raise ValueError("a group name cannot be None, which marks a dummy")
        if name in counts:
            raise ValueError(f"duplicate group name {name!r}")
        if isinstance(count, bool) or not isinstance(count, int):
            raise ValueError(f"group {name!r} has a count that is not an integer: {count!r}")
        if count < 1:
            raise ValueError(f"group {name!r} needs a count of at least 1, not {count}")
        counts[name] = count

    total = sum(counts.values())
    if total > rows * cols:
        raise ValueError(f"{total} units do not fit a {rows} x {cols} grid of {rows * cols} positions")
    return counts


def _check_grid(grid):
    if not grid or not grid[0]:
        raise ValueError("the grid is empty")
    if len({len(line) for line in grid}) != 1:
        raise ValueError("every row of the grid must have the same length")
    return len(grid), len(grid[0])


def _pairs(rows, cols):
    """Cells in pairs mirrored through the centre, nearest first.

    The centre cell of an odd x odd grid is its own mirror and comes first, alone.
    Pairs at the same distance are ordered by angle so that successive pairs point
    in different directions.
    """
    pairs = []
    for row in range(rows):
        for col in range(cols):
            mirror = (rows - 1 - row, cols - 1 - col)
            if (row, col) <= mirror:
                pairs.append(((row, col), mirror) if (row, col) != mirror else ((row, col),))

    def key(pair):
        # Take the angle of the cell in the upper half plane
        y, x = 2 * pair[0][0] - (rows - 1), 2 * pair[0][1] - (cols - 1)
        if y < 0 or (y == 0 and x < 0):
            y, x = -y, -x
        return (x * x + y * y, math.atan2(y, x))

    return sorted(pairs, key=key)


def _spread(dealt, singles, counts, spare):
    """Swap whole pairs until every group of four or more spans two rows and two columns.

    A mirrored pair spans a single row only on the middle row of an odd row count, and
    likewise for columns, so only odd grids can need this. Swapping whole pairs leaves
    every centroid where it was. A group that still spans one row or column is left so,
    because no swap can help it (a grid of one row, for example).
    """
    def fine(name, pairs):
        if counts[name] < 4:
            return True
        cells = [cell for pair in pairs for cell in pair]
        if name in singles:
            cells.append(singles[name])
        return len({row for row, _ in cells}) >= 2 and len({col for _, col in cells}) >= 2

    for name in dealt:
        if fine(name, dealt[name]):
            continue

        # Swap one pair with another group's pair or a spare pair
        candidates = [(other, pair) for other in dealt if other != name for pair in dealt[other]]
        candidates += [(None, pair) for pair in spare]
        for mine, (other, theirs) in ((mine, item) for mine in dealt[name] for item in candidates):
            ours = [theirs if pair == mine else pair for pair in dealt[name]]
            if other is None:
                rest = [mine if pair == theirs else pair for pair in spare]
            else:
                rest = [mine if pair == theirs else pair for pair in dealt[other]]
            if fine(name, ours) and (other is None or fine(other, rest)):
                dealt[name] = ours
                if other is None:
                    spare[:] = rest
                else:
                    dealt[other] = rest
                break
