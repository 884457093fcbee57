"""Current-mode 4-bit stage"""

from dataclasses import dataclass, field
from pathlib import Path

from .. import tech, xschem
from ..primitives.comparator_pair import Comparator
from ..primitives.mirror_bank import BIAS_PORT, mirror_bank

BITS = 4
REFERENCE_UNITS = 2 ** BITS
COMPARATOR_SYMBOL = Path(__file__).resolve().parents[2] / "blocks" / "comparator" / "comparator.sym"


def other(polarity):
    return "p" if polarity == "n" else "n"


def rail(polarity):
    return "VDD" if polarity == "p" else "VSS"


@dataclass
class Stage:
    """A 4-bit current-mode stage: the held input is copied to four summing nodes and a residue node.

    copies is the polarity of the input diode and its copies. Stage 1 has nfet copies
    that sink at the summing nodes and pfet weights that source into them, and stage 2
    is the mirror image. Comparator k sees its copy against the weight of its own bit
    plus the weights of the bits already decided, which are steered into the node or
    into the dump node. A keep-alive current from the weight array flows into the input
    diode and is returned at every copy node by an always-on unit of the same array.
    """

    name: str
    copies: str
    copy_unit: dict
    weight_unit: dict
    copy_cascode: dict
    weight_cascode: dict
    copy_bias: tuple
    weight_bias: tuple
    copy_grid: tuple
    weight_grid: tuple
    first_bit: int = 1
    residue: bool = True
    keep_alive: int = 1
    switch: tuple = (4.0, 0.5)
    dump: tuple = ((40.0, 1.0),)
    comparator: Comparator = field(default_factory=Comparator)

    def __post_init__(self):
        if self.copies not in ("n", "p"):
            raise ValueError(f"copies must be n or p, not {self.copies}")
        if self.keep_alive < 1:
            raise ValueError("the keep-alive needs at least one unit")
        for polarity, (w, l) in ((self.weights, self.switch), *((self.copies, d) for d in self.dump)):
            tech.check_size(tech.device_name(polarity), w, l)

    @property
    def weights(self):
        return other(self.copies)

    # nets

    def bits(self):
        return list(range(self.first_bit, self.first_bit + BITS))

    def node(self, k):
        return f"S{k}"

    def bit(self, k):
        return f"D{k}"

    def complement(self, k):
        return f"D{k}B"

    def comparator_outputs(self, k):
        """(OUT, OUTB) nets of comparator k.

        A copy that sinks pulls OUT low once the input exceeds the weights, so the bit is
        OUTB in a stage of sinking copies and OUT in a stage of sourcing copies.
        """
        if self.copies == "n":
            return self.complement(k), self.bit(k)
        return self.bit(k), self.complement(k)

    @property
    def ports(self):
        bits = self.bits()
        nets = ["IIN", "IREF", "IBN", "IBP", *(f"IB{k}" for k in bits)]
        if self.residue:
            nets.append("RES")
        return tuple(nets + [self.bit(k) for k in bits] + ["VDD", "VSS"])

    # weights: the fixed weight of each node, the switched weights of the bits above it

    def weight(self, k):
        """Units of bit k's weight: 8, 4, 2 and 1 in a stage."""
        return 2 ** (BITS - 1 - (k - self.first_bit))

    def steered(self):
        """(group, units, node, bit) of every switched weight."""
        found = []
        for k in self.bits():
            for m in self.bits():
                if m < k:
                    found.append((f"s{k}_d{m}", self.weight(m), self.node(k), m))
        if self.residue:
            for m in self.bits():
                found.append((f"r_d{m}", self.weight(m), "RES", m))
        return found

    def weight_groups(self):
        """(group, units, port) of the weight array: reference, keep-alive, fixed and switched weights."""
        groups = [("ref", REFERENCE_UNITS, "IREF"), ("ka", self.keep_alive, "KA")]
        for k in self.bits():
            groups.append((f"s{k}", self.weight(k) + self.keep_alive, f"S{k}"))
            groups += [(name, units, name.upper()) for name, units, node, _ in self.steered()
                       if node == self.node(k)]
        if self.residue:
            groups.append(("r", self.keep_alive, "R"))
            groups += [(name, units, name.upper()) for name, units, node, _ in self.steered() if node == "RES"]
        return groups

    def copy_groups(self):
        groups = [("in", REFERENCE_UNITS, "IIN")] + [(f"c{k}", REFERENCE_UNITS, f"C{k}") for k in self.bits()]
        if self.residue:
            groups.append(("cr", REFERENCE_UNITS, "CR"))
        return groups

    def weight_array(self):
        return mirror_bank(f"{self.name}_weights", self.weights, self.weight_groups(), *self.weight_grid,
                           self.weight_unit, self.weight_cascode, self.weight_bias)

    def copy_array(self):
        return mirror_bank(f"{self.name}_copies", self.copies, self.copy_groups(), *self.copy_grid,
                           self.copy_unit, self.copy_cascode, self.copy_bias)

    def steered_net(self, group):
        return f"W{group.upper()}"

    def weight_nets(self):
        """Stage net of every port of the weight array."""
        nets = {"IREF": "IREF", BIAS_PORT: "IBP", "KA": "IIN", rail(self.weights): rail(self.weights)}
        for k in self.bits():
            nets[f"S{k}"] = self.node(k)
        if self.residue:
            nets["R"] = "RES"
        for group, _, _, _ in self.steered():
            nets[group.upper()] = self.steered_net(group)
        return nets

    def copy_nets(self):
        nets = {"IIN": "IIN", BIAS_PORT: "IBN", rail(self.copies): rail(self.copies)}
        for k in self.bits():
            nets[f"C{k}"] = self.node(k)
        if self.residue:
            nets["CR"] = "RES"
        return nets

    def layout_arrays(self):
        """The unit arrays, each drawn as a cell of its own inside the stage."""
        return [array for array, _, _ in self.arrays()]

    def arrays(self):
        """(array, stage net of each port, prefix of its inner nets and devices)."""
        return [(self.copy_array(), self.copy_nets(), "n"), (self.weight_array(), self.weight_nets(), "p")]

    # steering and dump

    def switches(self):
        """Two switches a steered weight: into its node while the bit is set, else into the dump node."""
        w, l = self.switch
        found = []
        for group, _, node, m in self.steered():
            source = self.steered_net(group)
            on, off = ((self.complement(m), self.bit(m)) if self.weights == "p"
                       else (self.bit(m), self.complement(m)))
            bulk = rail(self.weights)
            found.append([xschem.Device(f"MS{group}_on", node, on, source, bulk, w, l, self.weights),
                          xschem.Device(f"MS{group}_off", "DUMP", off, source, bulk, w, l, self.weights)])
        return found

    def dump_holder(self):
        """Diode stack from the dump node to the copies' rail, which takes every steered-out weight."""
        nodes = ["DUMP"] + [f"dump_m{k}" for k in range(1, len(self.dump))] + [rail(self.copies)]
        return [xschem.Device(f"MD{k}", nodes[k], nodes[k], nodes[k + 1], rail(self.copies), w, l, self.copies)
                for k, (w, l) in enumerate(self.dump)]

    def comparators(self):
        """Comparator k with its summing node, bias and outputs."""
        found = []
        for k in self.bits():
            out, outb = self.comparator_outputs(k)
            pins = {"IN": self.node(k), "IBIAS": f"IB{k}", "OUT": out, "OUTB": outb, "VDD": "VDD",
                    "VSS": "VSS"}
            found.append(xschem.Instance(f"xcmp{k}", COMPARATOR_SYMBOL.name,
                                         tuple((pin, pins[pin]) for pin in self.comparator.ports)))
        return found

    # netlist view

    def mapped(self, device, nets, prefix):
        def net(name):
            return nets.get(name) or f"{prefix}_{name}"
        return device._replace(name=f"M{prefix.upper()}{device.name[1:]}", drain=net(device.drain),
                               gate=net(device.gate), source=net(device.source), bulk=net(device.bulk))

    def columns(self):
        columns = []
        for array, nets, prefix in self.arrays():
            title = "input copies" if array.polarity == self.copies else "reference and weights"
            for heading, rows in array.columns():
                columns.append((f"{title}: {heading}",
                                [[self.mapped(d._replace(polarity=array.polarity), nets, prefix) for d in row]
                                 for row in rows]))
        columns.append((f"steering switches ({len(self.switches())} pairs)", self.switches()))
        columns.append(("dump holder", [self.dump_holder()]))
        columns.append(("comparators", [self.comparators()]))
        return columns

    def devices(self):
        return [d for _, rows in self.columns() for row in rows for d in row if isinstance(d, xschem.Device)]

    def schematic(self, generator):
        return xschem.schematic(self.columns(), self.copies, self.ports, generator,
                                symbols={COMPARATOR_SYMBOL.name: COMPARATOR_SYMBOL})

    def symbol(self, generator):
        return xschem.symbol(self.ports, ["VDD", "VSS"], generator)

    def libraries(self):
        """Folders that hold the symbols and schematics of the instantiated cells."""
        return [COMPARATOR_SYMBOL.parent]

    def draw(self, script):
        # Import here, so the netlist view loads without the layout module
        from .stage_layout import draw
        draw(self, script)
