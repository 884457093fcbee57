"""Guard ring tests"""

import pytest

from spangen.primitives.guard_ring import BAND_UM, PATCH_PITCH_UM, PATCH_UM, GuardRing, patches


def test_short_band_one_patch():
    found = patches(0.0, PATCH_UM / 2)
    print(f"guard_ring: a {PATCH_UM / 2:g} um band gives {found}")
    assert found == [(0.0, PATCH_UM / 2)]


def test_long_band_patches():
    found = patches(0.0, 100.0)
    steps = [b[0] - a[0] for a, b in zip(found, found[1:])]
    print(f"guard_ring: a 100 um band gives {len(found)} patches, {steps[0]:.3f} um apart")
    assert found[0][0] == 0.0
    assert found[-1][1] == pytest.approx(100.0)
    assert all(b - a == pytest.approx(PATCH_UM) for a, b in found)
    assert all(step == pytest.approx(steps[0]) for step in steps)
    assert steps[0] == pytest.approx(PATCH_PITCH_UM, rel=0.1)


def test_sides_frame_the_ring():
    ring = GuardRing("n", 0.0, 0.0, 10.0, 5.0)
    sides = ring.sides(BAND_UM)
    print(f"guard_ring: sides of a 10 x 5 um ring {sides}")
    assert sides["bottom"] == pytest.approx((-BAND_UM, -BAND_UM, 10.0 + BAND_UM, 0.0))
    assert sides["top"] == pytest.approx((-BAND_UM, 5.0, 10.0 + BAND_UM, 5.0 + BAND_UM))
    assert sides["left"] == pytest.approx((-BAND_UM, -BAND_UM, 0.0, 5.0 + BAND_UM))
    assert sides["right"] == pytest.approx((10.0, -BAND_UM, 10.0 + BAND_UM, 5.0 + BAND_UM))


@pytest.mark.parametrize("args, message", [
    (("x", 0.0, 0.0, 10.0, 5.0), "polarity"),
    (("p", 0.0, 0.0, 0.5, 5.0), "too small"),
])
def test_bad_ring(args, message):
    with pytest.raises(ValueError, match=message) as error:
        GuardRing(*args)
    print(f"guard_ring: {args} gives: {error.value}")
