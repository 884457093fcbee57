"""Guard ring tests"""

import pytest

from spangen import tech
from spangen.magic import Script
from spangen.primitives.guard_ring import BAND_UM, CONTACT_PITCH_UM, CUT_UM, GuardRing, cut_box, cuts


class Recorder(Script):
    """A Magic script that also keeps its painted boxes."""

    def __init__(self, cell):
        super().__init__(cell)
        self.boxes = []

    def paint(self, layer, x1, y1, x2, y2):
        super().paint(layer, x1, y1, x2, y2)
        self.boxes.append((layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def test_short_band_one_cut():
    found = cuts(0.0, 2 * CUT_UM)
    print(f"guard_ring: a {2 * CUT_UM:g} um band gives cuts at {found}")
    assert found == [pytest.approx(CUT_UM)]


def test_band_of_two_cuts():
    found = cuts(0.0, 3 * CUT_UM)
    print(f"guard_ring: a {3 * CUT_UM:g} um band gives cuts at {found}")
    assert found == [pytest.approx(CUT_UM / 2), pytest.approx(2.5 * CUT_UM)]


def test_band_too_short_fails():
    with pytest.raises(ValueError, match="too short") as error:
        cuts(0.0, CUT_UM - 0.01)
    print(f"guard_ring: a {CUT_UM - 0.01:g} um band gives: {error.value}")


@pytest.mark.parametrize("length, count", [
    (CONTACT_PITCH_UM + CUT_UM, 2),
    (CONTACT_PITCH_UM + CUT_UM + 0.01, 3),
    (100.0, 6),
])
def test_cut_pitch(length, count):
    found = cuts(0.0, length)
    steps = [b - a for a, b in zip(found, found[1:])]
    print(f"guard_ring: a {length:g} um band gives {len(found)} cuts, {steps[0]:.3f} um apart")
    assert len(found) == count
    assert found[0] == pytest.approx(CUT_UM / 2)
    assert found[-1] == pytest.approx(length - CUT_UM / 2)
    assert all(step == pytest.approx(steps[0]) for step in steps)
    assert max(steps) <= CONTACT_PITCH_UM + 1e-9


def test_cut_on_the_grid():
    box = cut_box(1.0012, 2.0031)
    print(f"guard_ring: a cut near (1.0012, 2.0031) is {box}")
    assert box == pytest.approx((1.0 - CUT_UM / 2, 2.005 - CUT_UM / 2, 1.0 + CUT_UM / 2, 2.005 + CUT_UM / 2))
    assert all(abs(v / tech.GRID_UM - round(v / tech.GRID_UM)) < 1e-6 for v in box)


@pytest.mark.parametrize("polarity, tap, contact", [
    ("n", "mvpsubdiff", "mvpsubdiffcont"),
    ("p", "mvnsubdiff", "mvnsubdiffcont"),
])
def test_strip_joins_the_ring_in_li(polarity, tap, contact):
    ring = GuardRing(polarity, 0.0, 0.0, 50.0, 10.0)
    script = Recorder("strip")
    ring.strip(script, 5.0, 0.5)
    layers = {box[0] for box in script.boxes}
    li = [box for box in script.boxes if box[0] == "locali"]
    diff = [box for box in script.boxes if box[0] == tap]
    cut_boxes = [box for box in script.boxes if box[0] == contact]
    print(f"guard_ring: a strip across a 50 um ring paints {sorted(layers)}, {len(cut_boxes)} cuts")
    assert layers == {"locali", tap, contact}
    assert len(li) == 1 and len(diff) == 1
    assert li[0][1] <= -BAND_UM / 2 and li[0][3] >= 50.0 + BAND_UM / 2
    assert diff[0][1] == pytest.approx(0.5) and diff[0][3] == pytest.approx(49.5)
    assert len(cut_boxes) == 4
    for _, x1, y1, x2, y2 in cut_boxes:
        assert diff[0][1] < x1 and x2 < diff[0][3]
        assert li[0][2] <= y1 and y2 <= li[0][4]


def test_ring_cuts_at_most_a_pitch_apart():
    ring = GuardRing("n", 0.0, 0.0, 100.0, 30.0)
    script = Recorder("ring")
    ring.draw(script)
    found = [box for box in script.boxes if box[0] == "mvpsubdiffcont"]
    mcon = [box for box in script.boxes if box[0] == "viali"]
    bottom = sorted(box[1] for box in found if box[2] < 0)
    steps = [b - a for a, b in zip(bottom, bottom[1:])]
    print(f"guard_ring: a 100 x 30 um ring has {len(found)} cuts, {max(steps):.3f} um apart at most along its bottom")
    assert len(mcon) == len(found)
    assert all(x2 - x1 == pytest.approx(CUT_UM) and y2 - y1 == pytest.approx(CUT_UM) for _, x1, y1, x2, y2 in found)
    assert max(steps) <= CONTACT_PITCH_UM + tech.GRID_UM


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
