"""CACE datasheets against the locked rows"""

import copy
from pathlib import Path

import pytest
import yaml

from spangen import blocks, cacesmoke, datasheet

ROOT = Path(__file__).resolve().parents[1]
SHEETS = sorted(ROOT.glob("blocks/*/cace/*.yaml"))
LIMITS = ROOT / "signoff" / "primitives.limits.toml"
PHYSICAL = {"magic_drc": "magic_drc", "klayout_drc": "klayout_drc", "lvs": "netgen_lvs"}


def locked_rows(block):
    # Read the limits file itself, since the configuration need not list a block while it is drawn
    return [row for row in datasheet.spec_rows(LIMITS) if row.cell == block]


def comparator_rows():
    return locked_rows("comparator")


def problems(data, rows, ports):
    """Every way a datasheet differs from the block's locked rows and ports."""
    found = []
    parameters = data.get("parameters") or {}
    simulated = {name: p for name, p in parameters.items() if "ngspice" in (p.get("tool") or {})}
    for row in rows:
        parameter = simulated.get(row.name)
        if parameter is None:
            found.append(f"no parameter {row.name}")
            continue
        specs = parameter.get("spec") or {}
        if len(specs) != 1:
            found.append(f"{row.name}: {len(specs)} results, not one")
            continue
        spec = next(iter(specs.values()))
        if spec.get("unit") != row.unit:
            found.append(f"{row.name}: unit {spec.get('unit')!r}, locked {row.unit!r}")
        for key, limit in (("minimum", row.minimum), ("maximum", row.maximum)):
            stated = (spec.get(key) or {}).get("value")
            if stated != limit:
                found.append(f"{row.name}: {key} {stated}, locked {limit}")
        if bool(row.samples) != ("collate" in parameter["tool"]["ngspice"]):
            found.append(f"{row.name}: collated over seeds {'collate' in parameter['tool']['ngspice']}, "
                         f"locked samples {row.samples}")
    for name in sorted(set(simulated) - {row.name for row in rows}):
        found.append(f"parameter {name} is not a locked row")
    for name, tool in PHYSICAL.items():
        parameter = parameters.get(name) or {}
        named = parameter.get("tool")
        if named != tool and not (isinstance(named, dict) and tool in named):
            found.append(f"no physical parameter {name} run by {tool}")
    pins = list(data.get("pins") or {})
    if pins != list(ports):
        found.append(f"pins {', '.join(pins)}, ports {', '.join(ports)}")
    return found


def nominal_first(path, rows):
    name = cacesmoke.nominal_parameter(path)
    row = next(row for row in rows if row.name == name)
    return not row.samples


@pytest.mark.parametrize("sheet", SHEETS, ids=[path.stem for path in SHEETS])
def test_sheet_matches_locked_rows(sheet):
    block = sheet.stem
    rows = locked_rows(block)
    assert rows, f"no locked row of {block}"
    data = yaml.safe_load(sheet.read_text())
    print(f"test_cace_sheets: {block}: {len(rows)} locked rows")
    assert problems(data, rows, blocks.BLOCKS[block]().ports) == []
    assert nominal_first(sheet, rows)


COMPARATOR = ROOT / "blocks" / "comparator" / "cace" / "comparator.yaml"
PORTS = ("IN", "IBIAS", "OUT", "OUTB", "VDD", "VSS")


def planted(change):
    data = copy.deepcopy(yaml.safe_load(COMPARATOR.read_text()))
    change(data)
    return problems(data, comparator_rows(), PORTS)


def limit(data, parameter, key, value):
    spec = next(iter(data["parameters"][parameter]["spec"].values()))
    spec[key]["value"] = value


@pytest.mark.parametrize("change, expected", [
    (lambda d: limit(d, "cmp_offset_nominal", "maximum", 25.001), "cmp_offset_nominal: maximum 25.001, locked 25"),
    (lambda d: limit(d, "cmp_offset_nominal", "minimum", -24.999), "cmp_offset_nominal: minimum -24.999, locked -25"),
    (lambda d: limit(d, "cmp_delay", "maximum", 2.001), "cmp_delay: maximum 2.001, locked 2.0"),
    (lambda d: next(iter(d["parameters"]["cmp_current"]["spec"].values())).update(unit="nA"),
     "cmp_current: unit 'nA', locked 'uA'"),
    (lambda d: next(iter(d["parameters"]["cmp_offset"]["spec"].values())).update(minimum={"value": -50}),
     "cmp_offset: minimum -50, locked None"),
    (lambda d: d["parameters"].pop("cmp_resolution"), "no parameter cmp_resolution"),
    (lambda d: d["parameters"]["cmp_offset"]["tool"]["ngspice"].pop("collate"),
     "cmp_offset: collated over seeds False, locked samples 40"),
    (lambda d: d["parameters"].update(cmp_gain=copy.deepcopy(d["parameters"]["cmp_delay"])),
     "parameter cmp_gain is not a locked row"),
    (lambda d: d["parameters"].pop("lvs"), "no physical parameter lvs run by netgen_lvs"),
    (lambda d: d.update(pins=dict(reversed(list(d["pins"].items())))),
     "pins VSS, VDD, OUTB, OUT, IBIAS, IN, ports IN, IBIAS, OUT, OUTB, VDD, VSS"),
])
def test_planted_sheet_faults(change, expected):
    found = planted(change)
    print(f"test_cace_sheets: planted fault gives {found}")
    assert found == [expected]


def test_untouched_comparator_sheet():
    assert planted(lambda data: None) == []


def test_mismatch_parameter_first(tmp_path):
    # With its mismatch and collate keys gone, the 40-sample row is no longer skipped
    data = yaml.safe_load(COMPARATOR.read_text())
    offset = data["parameters"].pop("cmp_offset")
    offset["tool"]["ngspice"].pop("collate")
    offset.pop("conditions")
    data["parameters"] = {"cmp_offset": offset, **data["parameters"]}
    sheet = tmp_path / "comparator.yaml"
    sheet.write_text(yaml.safe_dump(data, sort_keys=False))
    assert not nominal_first(sheet, comparator_rows())
    assert nominal_first(COMPARATOR, comparator_rows())


def test_comparator_sheet_names_the_block():
    from spangen.primitives import comparator_pair as cmp

    description = yaml.safe_load(COMPARATOR.read_text())["description"]
    segments = cmp.DIVIDER_TOP + cmp.DIVIDER_BOTTOM
    assert f"W = {cmp.PAIR_W_UM:g} um, L = {cmp.PAIR_L_UM:g} um nfet_g5v0d10v5" in description
    assert f"{cmp.DIVIDER_BOTTOM}/{segments} of the supply" in description
    assert f"{segments} {cmp.RESISTOR} segments" in description
