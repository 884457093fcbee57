"""Blocks of the project"""

from .primitives.unit_array import UnitArray

UNIT_W_UM = {"p": 8.0, "n": 4.0}
UNIT_L_UM = 20.0
UNIT_STACK = 2


def unit_pair(polarity):
    rail = "VDD" if polarity == "p" else "VSS"
    return UnitArray(
        name=f"unit_pair_{polarity}",
        polarity=polarity,
        grid=(("in", "out"),),
        drains={"in": "IN", "out": "OUT"},
        gate="IN",
        w=UNIT_W_UM[polarity],
        l=UNIT_L_UM,
        n_stack=UNIT_STACK,
        ports=("IN", "OUT", rail),
    )


BLOCKS = {
    "unit_pair_p": lambda: unit_pair("p"),
    "unit_pair_n": lambda: unit_pair("n"),
}
