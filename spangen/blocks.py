"""Blocks of the project"""

import json
from pathlib import Path

from .adc.stage import Stage
from .primitives.comparator_pair import Comparator
from .primitives.mirror_bank import mirror_bank
from .primitives.unit_array import UnitArray

# Stage-1 units as the sizing run chose them (doc/sizing.md)
UNITS = {
    "p": {"n_stack": 2, "w": 8.0, "l": 20.0},
    "n": {"n_stack": 3, "w": 4.0, "l": 20.0},
}

# Cascodes and their bias, one per polarity. Two W = 20 um nfet cascodes a unit keep
# every diffusion within the latch-up distance of a tap.
CASCODES = {
    "p": {"w": 20.0, "l": 4.0, "per_unit": 1},
    "n": {"w": 20.0, "l": 2.0, "per_unit": 2},
}
BIAS = {
    "p": ((8.0, 20.0),) * 4,
    "n": ((4.0, 20.0),) * 3 + ((4.0, 8.0),),
}
BANK_GROUPS = (("ref", 16, "IREF"), ("out8", 8, "OUT8"), ("out4", 4, "OUT4"), ("out2", 2, "OUT2"),
               ("out1", 1, "OUT1"))
BANK_GRID = (8, 4)

# Stage 1: 96 nfet units (input diode and five copies) and 86 pfet units (reference,
# keep-alive, weights and returns) with two inner dummies
STAGE1_GRIDS = {"n": (12, 8), "p": (8, 11)}

CHOSEN = Path(__file__).resolve().parents[1] / "doc" / "sizing" / "chosen.json"


def chosen_units(path=CHOSEN):
    """Stage-1 units recorded by the last sizing run."""
    units = json.loads(Path(path).read_text())["units"]
    return {polarity: units[f"stage1_{polarity}"] for polarity in ("p", "n")}


def unit_pair(polarity):
    rail = "VDD" if polarity == "p" else "VSS"
    return UnitArray(
        name=f"unit_pair_{polarity}",
        polarity=polarity,
        grid=(("in", "out"),),
        drains={"in": "IN", "out": "OUT"},
        gate="IN",
        ports=("IN", "OUT", rail),
        **UNITS[polarity],
    )


def bank(polarity):
    return mirror_bank(f"mirror_bank_{polarity}", polarity, BANK_GROUPS, *BANK_GRID, UNITS[polarity],
                       CASCODES[polarity], BIAS[polarity])


def stage1():
    return Stage("stage1", "n", UNITS["n"], UNITS["p"], CASCODES["n"], CASCODES["p"], BIAS["n"], BIAS["p"],
                 STAGE1_GRIDS["n"], STAGE1_GRIDS["p"])


BLOCKS = {
    "unit_pair_p": lambda: unit_pair("p"),
    "unit_pair_n": lambda: unit_pair("n"),
    "mirror_bank_p": lambda: bank("p"),
    "mirror_bank_n": lambda: bank("n"),
    "comparator": Comparator,
    "stage1": stage1,
}
