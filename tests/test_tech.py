"""Kit facts tests"""

import pytest

from spangen import tech
from spangen.primitives.unit_array import UnitArray


def small_array(**changes):
    values = dict(name="tech_probe", polarity="n", grid=(("a",),), drains={"a": "OUT"},
                  gate="IN", w=4.0, l=20.0, n_stack=2)
    values.update(changes)
    return UnitArray(**values)


@pytest.mark.parametrize("polarity", ["p", "n"])
def test_longest_length_is_20um(polarity):
    device = tech.device_name(polarity)
    longest = tech.max_length_um(device)
    print(f"tech: {device} longest L {longest} um")
    assert longest == 20.0


@pytest.mark.parametrize("polarity", ["p", "n"])
def test_length_over_20um_rejected(polarity):
    device = tech.device_name(polarity)
    with pytest.raises(ValueError) as error:
        tech.check_size(device, 4.0, 20.5)
    message = str(error.value)
    print(f"tech: L = 20.5 um on {device} gives: {message}")
    assert "20 um" in message
    assert "stack" in message.lower()


def test_length_over_20um_rejected_by_unit_array():
    with pytest.raises(ValueError, match="20 um") as error:
        small_array(l=20.5)
    print(f"tech: UnitArray with L = 20.5 um gives: {error.value}")
    assert "stack" in str(error.value).lower()


@pytest.mark.parametrize("polarity", ["p", "n"])
def test_length_of_20um_accepted(polarity):
    device = tech.device_name(polarity)
    tech.check_size(device, 4.0, 20.0)
    array = small_array(polarity=polarity, l=20.0)
    print(f"tech: L = 20 um accepted for {device}")
    assert array.l == 20.0


@pytest.mark.parametrize("w, l", [(0.3, 1.0), (4.0, 0.4)])
def test_size_without_bin_rejected(w, l):
    device = tech.device_name("n")
    with pytest.raises(ValueError, match="no model bin") as error:
        tech.check_size(device, w, l)
    print(f"tech: W = {w} um, L = {l} um gives: {error.value}")

    with pytest.raises(ValueError, match="no model bin"):
        small_array(w=w, l=l)


def test_unknown_kit_rejected():
    with pytest.raises(tech.KitError, match="nokit") as error:
        tech.kit_path("nokit")
    print(f"tech: kit nokit gives: {error.value}")
    assert "sky130A" in str(error.value)


def test_kit_found():
    path = tech.kit_path()
    print(f"tech: kit at {path}")
    assert path.name == "sky130A"
    assert tech.magicrc().is_file()
    assert tech.xschemrc().is_file()
    assert tech.model_file().is_file()


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(tech.KitError, match="PDK_ROOT") as error:
        tech.kit_path()
    print(f"tech: unset PDK_ROOT gives: {error.value}")

    # Drop cached bins so the array reads the kit again
    tech.model_bins.cache_clear()
    with pytest.raises(tech.KitError, match="PDK_ROOT"):
        small_array()
    print("tech: UnitArray without PDK_ROOT rejected")


def test_pdk_root_not_a_folder(monkeypatch, tmp_path):
    absent = tmp_path / "absent"
    monkeypatch.setenv("PDK_ROOT", str(absent))
    with pytest.raises(tech.KitError, match="PDK_ROOT") as error:
        tech.kit_path()
    print(f"tech: PDK_ROOT={absent} gives: {error.value}")
    assert str(absent) in str(error.value)

    # Drop cached bins so the array reads the kit again
    tech.model_bins.cache_clear()
    with pytest.raises(tech.KitError, match="PDK_ROOT"):
        small_array()
    print("tech: UnitArray with a missing PDK_ROOT folder rejected")
