"""Blocks of the project"""

import json
from pathlib import Path

from .primitives.unit_array import UnitArray

# Stage-1 units as the sizing run chose them (doc/sizing.md)
UNITS = {
    "p": {"n_stack": 2, "w": 8.0, "l": 20.0},
    "n": {"n_stack": 3, "w": 4.0, "l": 20.0},
}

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


BLOCKS = {
    "unit_pair_p": lambda: unit_pair("p"),
    "unit_pair_n": lambda: unit_pair("n"),
}
