"""Block definition tests"""

import json

import pytest

from spangen import blocks


def test_pairs_use_the_units_the_sizing_chose():
    chosen = blocks.chosen_units()
    print(f"test_blocks: chosen units {chosen}")
    for polarity in ("p", "n"):
        assert blocks.UNITS[polarity] == chosen[polarity]
        pair = blocks.unit_pair(polarity)
        assert (pair.n_stack, pair.w, pair.l) == tuple(chosen[polarity][k] for k in ("n_stack", "w", "l"))


def test_a_missing_or_short_sizing_record_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        blocks.chosen_units(tmp_path / "none.json")
    record = tmp_path / "chosen.json"
    record.write_text(json.dumps({"units": {"stage1_p": {}}}))
    with pytest.raises(KeyError):
        blocks.chosen_units(record)


@pytest.mark.parametrize("polarity", ["p", "n"])
def test_datasheet_description_names_the_unit(polarity):
    import yaml

    sheet = blocks.CHOSEN.parents[2] / "blocks" / f"unit_pair_{polarity}" / "cace" / f"unit_pair_{polarity}.yaml"
    description = yaml.safe_load(sheet.read_text())["description"]
    unit = blocks.UNITS[polarity]
    depth = {2: "two", 3: "three", 4: "four"}[unit["n_stack"]]
    assert f"stack of {depth} W = {unit['w']:g} um, L = {unit['l']:g} um devices" in description


@pytest.mark.parametrize("polarity", ["p", "n"])
def test_bank_datasheet_names_the_unit_and_cascode(polarity):
    import yaml

    sheet = blocks.CHOSEN.parents[2] / "blocks" / f"mirror_bank_{polarity}" / "cace" / f"mirror_bank_{polarity}.yaml"
    description = yaml.safe_load(sheet.read_text())["description"]
    print(f"test_blocks: {sheet.name}: {description}")
    unit = blocks.chosen_units()[polarity]
    cascode = blocks.CASCODES[polarity]
    words = {1: "one", 2: "two", 3: "three", 4: "four"}
    count = cascode["per_unit"]
    assert f"stack of {words[unit['n_stack']]} W = {unit['w']:g} um, L = {unit['l']:g} um devices" in description
    assert (f"under {words[count]} W = {cascode['w']:g} um, L = {cascode['l']:g} um "
            f"cascode{'s' * (count > 1)}") in description
