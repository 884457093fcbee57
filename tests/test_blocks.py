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
