"""Comparator netlist tests"""

from collections import Counter

import pytest

from spangen import tech, xschem
from spangen.blocks import BLOCKS
from spangen.primitives.comparator_pair import (DIVIDER_BOTTOM, DIVIDER_TOP, PAIR_L_UM, PAIR_W_UM,
                                                Comparator, Part, pair_quad)
from test_unit_array import read_devices

PORTS = ("IN", "IBIAS", "OUT", "OUTB", "VDD", "VSS")


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("comparator")
    block = BLOCKS["comparator"]()
    schematic = folder / "comparator.sch"
    schematic.write_text(block.schematic("tests"))
    spice = xschem.netlist(schematic, folder / "spice")
    print(f"comparator: netlist {spice}")
    return spice


def by_name(block):
    return {part.name: part for part in block.parts()}


def test_ports():
    block = Comparator()
    assert block.ports == PORTS
    assert block.symbol("tests").count("dir=inout") == len(PORTS)


def test_quad_is_common_centroid():
    quad = pair_quad()
    cells = quad.group_map()
    assert sorted(cells) == ["in", "rpl"]
    for group, members in cells.items():
        rows = [r for r, _ in members]
        cols = [c for _, c in members]
        print(f"comparator: quad group {group} at {members}")
        assert sum(rows) / len(rows) == pytest.approx((quad.full_rows - 1) / 2)
        assert sum(cols) / len(cols) == pytest.approx((quad.full_cols - 1) / 2)
        assert len(set(rows)) == 2 and len(set(cols)) == 2
    assert len(quad.dummies()) == quad.full_rows * quad.full_cols - 4


def test_quad_devices():
    quad = pair_quad()
    active = [d for d in quad.devices() if d.gate != "VSS"]
    assert Counter((d.gate, d.drain, d.source) for d in active) == {
        ("IN", "a", "tail"): 2, ("rpl", "b", "tail"): 2}
    assert {(d.w, d.l) for d in quad.devices()} == {(PAIR_W_UM, PAIR_L_UM)}
    dummies = [d for d in quad.devices() if d.gate == "VSS"]
    assert all({d.drain, d.source, d.bulk} == {"VSS"} for d in dummies)


def test_replica_matches_clamps():
    # The replica node sits where IN sits at balance only if its clamps are the clamps' twins
    parts = by_name(Comparator())
    for clamp, replica, stack in (("NC", "NR", "NB"), ("PC", "PR", "PB")):
        a, b, c = parts[clamp], parts[replica], parts[stack]
        assert (a.polarity, a.w, a.l, a.count) == (b.polarity, b.w, b.l, b.count) == (c.polarity, c.w, c.l, c.count)
        assert (a.drain, a.gate) == (b.drain, b.gate)
        assert (a.source, b.source) == ("IN", "rpl")
        assert c.gate == c.drain == a.gate
        assert c.source == "rep"


def test_clamp_directions():
    parts = by_name(Comparator())
    assert (parts["NC"].polarity, parts["NC"].drain) == ("n", "VDD")
    assert (parts["PC"].polarity, parts["PC"].drain) == ("p", "VSS")


def test_hysteresis_switches():
    # OUTB low (OUT high) switches the pfet source into IN, OUTB high the nfet sink
    parts = by_name(Comparator())
    assert (parts["HPS"].polarity, parts["HPS"].gate, parts["HPS"].drain) == ("p", "OUTB", "IN")
    assert (parts["HNS"].polarity, parts["HNS"].gate, parts["HNS"].drain) == ("n", "OUTB", "IN")
    assert parts["HPS"].source == parts["HP2"].drain
    assert parts["HNS"].source == parts["HN2"].drain


def test_divider():
    block = Comparator()
    resistors = block.resistors()
    assert len(resistors) == DIVIDER_TOP + DIVIDER_BOTTOM
    chain = [resistors[0].plus] + [r.minus for r in resistors]
    assert chain[0] == "VDD" and chain[-1] == "VSS"
    assert chain.index("rep") == DIVIDER_TOP
    assert all(a.minus == b.plus for a, b in zip(resistors, resistors[1:]))
    assert len({r.l for r in resistors}) == 1
    assert DIVIDER_BOTTOM / (DIVIDER_TOP + DIVIDER_BOTTOM) * 3.3 == pytest.approx(1.523, abs=1e-3)


def test_sizes_are_binned():
    for part in Comparator().parts():
        tech.check_size(tech.device_name(part.polarity), part.w, part.l)
    with pytest.raises(ValueError, match="longer than"):
        Comparator(sections=(("too long", (Part("X", "n", "a", "b", "c", 2.0, 24.0),)),))


def mos_devices(netlist):
    return [d for d in read_devices(netlist) if d["model"] in tech.DEVICES.values()]


def test_netlist(netlist):
    block = Comparator()
    devices = mos_devices(netlist)
    assert len(devices) == len(block.devices())
    models = Counter(d["model"] for d in devices)
    print(f"comparator: models {dict(models)}")
    assert set(models) == set(tech.DEVICES.values())
    text = netlist.read_text()
    resistors = [line for line in text.splitlines() if "sky130_fd_pr__res_xhigh_po_0p35" in line]
    assert len(resistors) == DIVIDER_TOP + DIVIDER_BOTTOM
    assert all(line.split()[3] == "VSS" for line in resistors)
    assert ".subckt comparator " + " ".join(PORTS) in text
    # No ideal element: every instance is a kit subcircuit
    assert not [line for line in text.splitlines() if line[:1].upper() in "RCLVIEGFHB"]


def test_netlist_bulks(netlist):
    for device in mos_devices(netlist):
        if device["model"] == tech.DEVICES["p"]:
            assert device["bulk"] == "VDD", device["name"]
        elif device["model"] == tech.DEVICES["n"]:
            assert device["bulk"] == "VSS", device["name"]
