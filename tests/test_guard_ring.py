"""Guard ring tests"""

import klayout.db as kdb
import pytest

from spangen.blocks import BLOCKS
from spangen.primitives.guard_ring import TAP_GDS, ring_closed, tap_loops

PAIRS = ("unit_pair_p", "unit_pair_n")
GAP_UM = 1.0


def cut_bottom_gap(source, target, cell):
    # Deliberate test fault, applied to a copy: open a 1 um gap across the middle of
    # the bottom side of the ring's tap diffusion and write the copy to target.
    layout = kdb.Layout()
    layout.read(str(source))
    top = layout.cell(cell)
    top.flatten(True)
    tap = layout.find_layer(*TAP_GDS)
    taps = kdb.Region(top.shapes(tap)).merged()

    # Find the ring as the tap polygon with a hole
    rings = [polygon for polygon in taps.each() if polygon.holes() > 0]
    assert len(rings) == 1
    ring = rings[0]
    outer = ring.bbox()
    hole = kdb.Polygon(list(ring.each_point_hole(0))).bbox()

    # Cut the bottom side only, from its outer edge to the hole
    half = round(GAP_UM / 2 / layout.dbu)
    middle = outer.center().x
    gap = kdb.Box(middle - half, outer.bottom, middle + half, hole.bottom)
    top.shapes(tap).clear()
    top.shapes(tap).insert(taps - kdb.Region(gap))
    layout.write(str(target))
    return gap.width() * layout.dbu


@pytest.mark.parametrize("name", PAIRS)
def test_ring_closed(name, pair_layouts):
    gds = pair_layouts[name]
    block = BLOCKS[name]()
    loops = tap_loops(gds, name)
    print(f"guard_ring: {name} tap loops {loops}")
    assert len(loops) == 1
    assert loops[0]["diffusion_total"] > 0
    assert loops[0]["diffusion_inside"] == loops[0]["diffusion_total"]
    assert loops[0]["diffusion_total"] == block.full_rows * block.full_cols
    assert ring_closed(gds, name) is True


@pytest.mark.parametrize("name", PAIRS)
def test_ring_with_gap_open(name, pair_layouts, tmp_path):
    opened = tmp_path / f"{name}_gap.gds"
    width = cut_bottom_gap(pair_layouts[name], opened, name)
    print(f"guard_ring: {name} copy with a {width:g} um gap in {opened}")
    assert width == pytest.approx(GAP_UM)
    assert tap_loops(opened, name) == []
    assert ring_closed(opened, name) is False


def test_missing_gds(tmp_path):
    missing = tmp_path / "absent.gds"
    with pytest.raises(ValueError) as error:
        ring_closed(missing, "unit_pair_p")
    print(f"guard_ring: missing GDS gives: {error.value}")


def test_truncated_gds(pair_layouts, tmp_path):
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(pair_layouts["unit_pair_p"].read_bytes()[:100])
    with pytest.raises(ValueError) as error:
        ring_closed(truncated, "unit_pair_p")
    print(f"guard_ring: truncated GDS gives: {error.value}")


def test_wrong_top_cell(pair_layouts):
    with pytest.raises(ValueError, match="unit_pair_x") as error:
        ring_closed(pair_layouts["unit_pair_p"], "unit_pair_x")
    print(f"guard_ring: wrong top cell gives: {error.value}")
