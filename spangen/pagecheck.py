"""Stale datasheet pages"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from . import datasheet
from .datasheet import DatasheetError

RELATIVE = 1e-3
SIGNIFICANT = 4
COLUMNS = ("Parameter", "Condition", "Min", "Typ", "Max", "Unit", "Measured", "Margin", "Runner", "Where")


@dataclass
class Entry:
    page: Path
    row: str
    printed: str
    value: float


@dataclass
class Comparison:
    entry: Entry
    fresh: float

    @property
    def tolerance(self):
        return max(RELATIVE * abs(self.fresh), digit(self.entry.value))

    @property
    def excess(self):
        """Difference over tolerance; above one the page is stale."""
        difference = abs(self.entry.value - self.fresh)
        if self.tolerance == 0:
            return math.inf if difference else 0.0
        return difference / self.tolerance

    def line(self):
        return (f"{self.entry.page}: row {self.entry.row} reads {self.entry.printed} on the page and "
                f"{self.fresh:.6g} in the fresh sign-off run")


def digit(value):
    """One unit of the last digit that the page prints.

    The page prints four significant digits, and %g drops trailing zeros, so the last
    digit is taken as the fourth significant one. An exact zero has none.
    """
    if value == 0:
        return 0.0
    return 10.0 ** (math.floor(math.log10(abs(value))) - (SIGNIFICANT - 1))


def page_entries(path):
    """The signoff figure of every row on a committed page."""
    if not path.is_file():
        raise DatasheetError(f"no datasheet page at {path}; run make datasheets")
    lines = path.read_text().splitlines()
    header = [n for n, line in enumerate(lines) if line.startswith("| Parameter |")]
    if len(header) != 1:
        raise DatasheetError(f"{path} has {len(header)} specification tables, not one")
    start = header[0]
    if tuple(datasheet.split_cells(lines[start])) != COLUMNS:
        raise DatasheetError(f"{path}: the specification table has the header {lines[start]}")

    entries = []
    for number, line in enumerate(lines[start + 2:], start=start + 3):
        if not line.startswith("|"):
            break
        try:
            cells = datasheet.split_cells(line)
        except DatasheetError as error:
            raise DatasheetError(f"{path}:{number}: {error}") from None
        if len(cells) != len(COLUMNS):
            raise DatasheetError(f"{path}:{number}: a row with {len(cells)} cells, not {len(COLUMNS)}")
        cell = dict(zip(COLUMNS, cells))
        if not cell["Runner"].startswith("signoff"):
            continue
        value = datasheet.number(cell["Measured"], f"{path}:{number}: {cell['Parameter']}")
        entries.append(Entry(path, cell["Parameter"], cell["Measured"], value))
    if not entries:
        raise DatasheetError(f"{path} has no signoff figure")
    return entries


def fresh_figures(root, build, block):
    """Worst figure of each of the block's rows in the fresh sign-off run."""
    config_path, config = datasheet.signoff_config(root, block)
    name = config.get("name", config_path.stem)
    rows = {row.name: row for row in datasheet.config_rows(root, config) if row.cell == block}
    values = datasheet.read_values(root / build / "signoff" / name / "spec" / "values.csv")
    fresh = {}
    for row_name, row in rows.items():
        measured = values.get(row_name)
        if measured:
            fresh[row_name] = datasheet.worst(row, [(m[0], m[1]) for m in measured])[0]
    return rows, fresh


def compare(root, block, build="build"):
    """Every signoff figure of the block's page against the fresh run."""
    root = Path(root)
    page = root / "blocks" / block / "datasheet.md"
    entries = page_entries(page)
    rows, fresh = fresh_figures(root, build, block)

    comparisons = []
    for entry in entries:
        if entry.row not in rows:
            raise DatasheetError(f"{page}: row {entry.row} is not a row of {block} in its configuration")
        if entry.row not in fresh:
            raise DatasheetError(f"{page}: row {entry.row} reads {entry.printed}, but the fresh sign-off "
                                 f"run has no figure of it")
        comparisons.append(Comparison(entry, fresh[entry.row]))
    missing = sorted(set(rows) - {entry.row for entry in entries})
    if missing:
        raise DatasheetError(f"{page} has no signoff figure of {', '.join(missing)}")
    return comparisons


def sheets(root):
    return sorted(path.parent.parent.name for path in Path(root).glob("blocks/*/cace/*.yaml"))


def main(argv=None):
    parser = argparse.ArgumentParser(description="compare each datasheet page with the fresh sign-off run")
    parser.add_argument("blocks", nargs="*", help="default: every block with a CACE datasheet")
    parser.add_argument("--root", default=".", help="project folder")
    parser.add_argument("--build", default="build", help="build folder, inside the project")
    args = parser.parse_args(argv)

    names = args.blocks or sheets(args.root)
    if not names:
        print("pagecheck: FAIL, no block has a CACE datasheet")
        return 1
    comparisons, failed = [], False
    for block in names:
        try:
            found = compare(args.root, block, args.build)
        except DatasheetError as error:
            print(f"pagecheck: FAIL, {block}: {error}")
            failed = True
            continue
        print(f"pagecheck: {block}: {len(found)} signoff figures compared")
        comparisons += found

    stale = [c for c in comparisons if c.excess > 1]
    for comparison in stale:
        print(f"pagecheck: stale, {comparison.line()}")
    if stale:
        worst = max(stale, key=lambda c: c.excess)
        print(f"pagecheck: worst, {worst.line()}")
    if failed or stale:
        print("pagecheck: FAIL, run make datasheets and commit the pages")
        return 1
    print(f"pagecheck: {len(comparisons)} figures agree with the fresh run")
    return 0


if __name__ == "__main__":
    sys.exit(main())
