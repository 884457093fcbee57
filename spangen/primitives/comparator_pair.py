"""Current comparator"""

from dataclasses import dataclass, field

from .. import centroid, tech, xschem
from .unit_array import UnitArray

# Input pair: the summing node against the replica node, drawn as a cross-coupled quad
PAIR_GROUPS = (("in", 2, "IN", "a"), ("rpl", 2, "rpl", "b"))
PAIR_W_UM = 4.0
PAIR_L_UM = 8.0
TAIL = "tail"


def pair_quad(name="comparator_quad"):
    """The matched input pair as a 2 x 2 common-centroid quad inside a dummy ring."""
    placement = centroid.place([(group, units) for group, units, _, _ in PAIR_GROUPS], 2, 2)
    drains = {group: drain for group, _, _, drain in PAIR_GROUPS}
    gates = {group: gate for group, _, gate, _ in PAIR_GROUPS}
    return UnitArray(name=name, polarity="n", grid=placement.grid, drains=drains, gate="IN",
                     gates=gates, source=TAIL, w=PAIR_W_UM, l=PAIR_L_UM, n_stack=1,
                     ports=("IN", "rpl", TAIL, "a", "b", "VSS"))

# Divider of the replica stack: 7 segments from VDD and 6 to VSS put the stack at
# 6/13 of the supply, 1.52 V, near the middle of the comparator window.
DIVIDER_TOP = 7
DIVIDER_BOTTOM = 6
SEGMENT_L_UM = 43.75
RESISTOR = "res_xhigh_po_0p35"


@dataclass(frozen=True)
class Part:
    """Kit devices in parallel, count instances of w x l between the same nets."""

    name: str
    polarity: str
    drain: str
    gate: str
    source: str
    w: float
    l: float
    count: int = 1

    @property
    def bulk(self):
        return "VDD" if self.polarity == "p" else "VSS"

    def devices(self):
        return [xschem.Device(f"M{self.name}_{k}" if self.count > 1 else f"M{self.name}", self.drain,
                              self.gate, self.source, self.bulk, self.w, self.l, self.polarity)
                for k in range(self.count)]


# Sections of the comparator outside the quad, each a list of parts
SECTIONS = (
    ("bias mirrors", (
        Part("B0", "n", "IBIAS", "IBIAS", "VSS", 8.0, 4.0),
        Part("BN", "n", "pbias", "IBIAS", "VSS", 8.0, 4.0),
        Part("BP", "p", "pbias", "pbias", "VDD", 8.0, 4.0),
        Part("T", "n", TAIL, "IBIAS", "VSS", 16.0, 4.0, 4),
    )),
    ("load and second stage", (
        Part("L1", "p", "a", "a", "VDD", 2.0, 10.0),
        Part("L2", "p", "b", "a", "VDD", 2.0, 10.0),
        Part("S", "p", "c", "b", "VDD", 2.0, 1.0),
        Part("SL", "n", "c", "IBIAS", "VSS", 8.0, 2.0, 2),
    )),
    ("output inverters", (
        Part("I1N", "n", "OUT", "c", "VSS", 1.0, 0.5),
        Part("I1P", "p", "OUT", "c", "VDD", 2.0, 0.5),
        Part("I2N", "n", "OUTB", "OUT", "VSS", 1.0, 0.5),
        Part("I2P", "p", "OUTB", "OUT", "VDD", 2.0, 0.5),
    )),
    ("replica stack", (
        Part("STP", "p", "vgn", "pbias", "VDD", 2.0, 10.0),
        Part("NB", "n", "vgn", "vgn", "rep", 25.0, 0.5, 2),
        Part("PB", "p", "vgp", "vgp", "rep", 25.0, 0.5, 6),
        Part("STN", "n", "vgp", "IBIAS", "VSS", 2.0, 10.0),
    )),
    ("clamps on the summing node", (
        Part("NC", "n", "VDD", "vgn", "IN", 25.0, 0.5, 2),
        Part("PC", "p", "VSS", "vgp", "IN", 25.0, 0.5, 6),
    )),
    ("replica node", (
        Part("NR", "n", "VDD", "vgn", "rpl", 25.0, 0.5, 2),
        Part("PR", "p", "VSS", "vgp", "rpl", 25.0, 0.5, 6),
    )),
    ("hysteresis", (
        Part("HP1", "p", "hp_m", "pbias", "VDD", 2.0, 20.0),
        Part("HP2", "p", "hp", "pbias", "hp_m", 2.0, 20.0),
        Part("HPS", "p", "IN", "OUTB", "hp", 1.0, 0.5),
        Part("HN2", "n", "hn", "IBIAS", "hn_m", 2.0, 20.0),
        Part("HN1", "n", "hn_m", "IBIAS", "VSS", 2.0, 20.0),
        Part("HNS", "n", "IN", "OUTB", "hn", 1.0, 0.5),
    )),
)


@dataclass
class Comparator:
    """Current comparator of the summing node IN against its replica node.

    Clamps on IN and on the replica node rpl share their gates, which a replica
    stack on a divider sets, so rpl sits where IN sits at balance. The quad compares
    the two, a second stage and two inverters restore the result, and OUTB switches
    a small current into or out of IN for hysteresis.
    """

    name: str = "comparator"
    ports: tuple = ("IN", "IBIAS", "OUT", "OUTB", "VDD", "VSS")
    quad: UnitArray = field(default_factory=pair_quad)
    sections: tuple = SECTIONS

    def __post_init__(self):
        for _, parts in self.sections:
            for part in parts:
                tech.check_size(tech.device_name(part.polarity), part.w, part.l)

    def parts(self):
        return [part for _, parts in self.sections for part in parts]

    def resistors(self):
        nodes = (["VDD"] + [f"div_{k}" for k in range(1, DIVIDER_TOP)] + ["rep"]
                 + [f"div_{k}" for k in range(DIVIDER_TOP + 1, DIVIDER_TOP + DIVIDER_BOTTOM)] + ["VSS"])
        return [xschem.Resistor(f"R{k}", nodes[k], nodes[k + 1], "VSS", SEGMENT_L_UM, RESISTOR)
                for k in range(DIVIDER_TOP + DIVIDER_BOTTOM)]

    def devices(self):
        """Every kit MOS device, the quad's dummies included."""
        return self.quad.devices() + [d for part in self.parts() for d in part.devices()]

    def columns(self):
        quad = self.quad.columns()
        columns = [("input pair (quad)", [row for _, rows in quad[:-1] for row in rows])]
        for title, parts in self.sections:
            columns.append((title, [part.devices() for part in parts]))
        columns.append((f"divider ({len(self.resistors())} segments)", [[r] for r in self.resistors()]))
        columns.append(("pair " + quad[-1][0], quad[-1][1]))
        return columns

    def schematic(self, generator):
        return xschem.schematic(self.columns(), "n", self.ports, generator)

    def draw(self, script):
        # Import here, so the netlist view loads without the layout module
        from .comparator_layout import draw
        draw(self, script)

    def symbol(self, generator):
        return xschem.symbol(self.ports, ["VDD", "VSS"], generator)
