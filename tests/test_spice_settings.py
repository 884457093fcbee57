"""Simulator settings of the configurations"""

import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent


def spice(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle).get("spice", {})


def differences(first, second):
    a, b = spice(first), spice(second)
    return sorted(key for key in set(a) | set(b) if a.get(key) != b.get(key))


def test_both_configurations_carry_the_same_spice_settings():
    found = differences(ROOT / "signoff/primitives.toml", ROOT / "signoff/adc8.toml")
    print(f"spice settings: primitives and adc8 differ in {found or 'nothing'}")
    assert found == []


@pytest.mark.parametrize("first, second", [('options = "reltol=1e-4"', ""),
                                           ("", 'options = "reltol=1e-4"'),
                                           ('init = ["set x"]', 'init = ["set y"]')])
def test_different_settings_are_found(tmp_path, first, second):
    paths = []
    for index, body in enumerate((first, second)):
        path = tmp_path / f"{index}.toml"
        path.write_text(f'name = "x"\n[spice]\n{body}\n')
        paths.append(path)
    assert differences(*paths) != []
