"""Carry comparison"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from spangen.linearity import loop

# Transitions n - 1/n compared at transistor level, named by their upper code n
COMPARED = (15, 16, 17, 127, 128, 129)

# Comparator 1 decides only 127/128, so its offset is fitted there and that transition
# agrees by construction. 126/127 and 128/129 of the same sweep test the carry.
BY_CONSTRUCTION = 128

# Where the bench fits each offset: 127/128 for comparator 1, 63/64 for comparator 2,
# and one sweep over 31 to 48 LSB for comparators 3 to 8
FITS = (128, 64, 32, 48, 40, 36, 34, 33)
FAILED = 255.0


@dataclass(frozen=True)
class Row:
    code: int
    comparator: int
    transistor: float
    loop: float
    distance_lsb: float
    fitted: bool


@dataclass(frozen=True)
class Carry:
    rows: list
    carry_error_lsb: float
    carry_worst_code: int


def parse(text, source="transitions"):
    keys = ["format"] + [f"transition_{code}" for code in COMPARED]
    values = loop.parse_values(text, source, keys)

    # Each group of transitions must rise with the code
    measured = {code: values[f"transition_{code}"] for code in COMPARED}
    for lower, upper in zip(COMPARED, COMPARED[1:]):
        if upper == lower + 1 and measured[upper] < measured[lower]:
            raise ValueError(f"{source}: transition_{upper} lies below transition_{lower}")
    return measured


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such transitions file")
    return parse(path.read_text(), str(path))


def checked_fits(fits):
    if len(fits) != loop.BITS:
        raise ValueError(f"expected {loop.BITS} fitted transitions, got {len(fits)}")
    for comparator, code in enumerate(fits, 1):
        if loop.deciding_comparator(code) != comparator:
            raise ValueError(f"comparator {comparator} does not decide transition "
                             f"{code - 1}/{code}")
        if code in COMPARED and code != BY_CONSTRUCTION:
            raise ValueError(f"the offset of comparator {comparator} was fitted at "
                             f"{code - 1}/{code}, which is compared")


def compare(currents, fits, measured):
    """Distance of the loop's transitions from the transistor's, in LSB."""
    checked_fits(fits)
    if currents.samples != 1:
        raise ValueError(f"expected one converter, got {currents.samples}")
    if sorted(measured) != list(COMPARED):
        raise ValueError(f"expected transitions {', '.join(map(str, COMPARED))}")

    found = loop.transitions(currents)[0]
    rows = []
    for code in COMPARED:
        distance = abs(found[code - 1] - measured[code]) / loop.LSB
        rows.append(Row(code=code, comparator=loop.deciding_comparator(code),
                        transistor=measured[code], loop=float(found[code - 1]),
                        distance_lsb=float(distance), fitted=code == BY_CONSTRUCTION))

    # A code the loop never reaches gives an infinite distance, which fails
    tested = [row for row in rows if not row.fitted]
    worst = max(tested, key=lambda row: row.distance_lsb)
    return Carry(rows=rows, carry_error_lsb=worst.distance_lsb, carry_worst_code=worst.code)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m spangen.linearity.carry",
        description="Compare the loop's carry transitions with transistor-level ones")
    parser.add_argument("description", help="converter description (doc/linearity.md)")
    parser.add_argument("transitions", help="transistor-level transitions (doc/linearity.md)")
    arguments = parser.parse_args(argv)

    # Print a failing figure and an error when an input cannot be used
    try:
        currents, fits = loop.read_described(arguments.description)
        result = compare(currents, fits, read(arguments.transitions))
    except (OSError, ValueError) as error:
        print(f"carry: error: {error}", file=sys.stderr)
        print(f"carry_error_lsb = {FAILED}")
        return 2

    for row in result.rows:
        note = "fitted, agrees by construction" if row.fitted else "compared"
        print(f"carry: {row.code - 1}/{row.code} comparator {row.comparator}: transistor "
              f"{row.transistor:.6e} A, loop {row.loop:.6e} A, "
              f"{row.distance_lsb:.4f} LSB, {note}")
    error = result.carry_error_lsb if np.isfinite(result.carry_error_lsb) else FAILED
    print(f"carry_error_lsb = {error:.6g}")
    print(f"carry_worst_code = {result.carry_worst_code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
