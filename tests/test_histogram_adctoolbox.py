"""Histogram against adctoolbox"""

import numpy as np
import pytest
from adctoolbox.aout.compute_inl_from_ramp import compute_inl_from_ramp

from spangen.linearity import histogram, loop

# adctoolbox 0.9.1 is the second implementation. Its compute_inl_from_sine maps the
# cumulative counts through a cosine, the code density of a sine wave, which does not
# hold for the linear ramp of the concurrent histogram, so only the ramp function is used.
SIGMA1 = 0.01
SIGMA2 = 0.05
SEED = 3
TOLERANCE = 1e-12
MARGIN = 0.05
SAMPLE = 3400


def ramp_codes(currents):
    return loop.convert(currents, histogram.ramp(loop.I_REF)[None, :])[0]


def toolbox(codes, endpoint="endpoints"):
    return compute_inl_from_ramp(codes, num_bits=8, endpoint=endpoint, exclude_endpoints=True)


def converted(result):
    # Drop the leading 0 at T1, so that entry k is the INL at the top of code k + 1
    return result["dnl"], result["inl"][1:]


def difference(dnl, inl, result):
    other_dnl, other_inl = converted(result)
    return float(np.max(np.abs(dnl - other_dnl))), float(np.max(np.abs(inl - other_inl)))


def shifted(values):
    # Move every value one code up and repeat code 1
    return np.concatenate((values[:1], values[:-1]))


@pytest.fixture(scope="module")
def converter():
    codes = ramp_codes(loop.draw(SIGMA1, SIGMA2, 1, seed=SEED))
    return codes, histogram.measure(codes)


def test_case_is_not_trivial(converter):
    _, ours = converter
    symmetry = float(np.max(np.abs(ours.dnl + ours.dnl[::-1])))
    print(f"adctoolbox: case seed {SEED}: DNL {ours.dnl_max_lsb:.4f} LSB at code "
          f"{ours.dnl_worst_code}, INL {ours.inl_max_lsb:.4f} LSB at code {ours.inl_worst_code}, "
          f"largest |DNL(k) + DNL(255 - k)| {symmetry:.4f} LSB, "
          f"missing codes {int(np.sum(ours.counts[1:-1] == 0))}")
    assert not ours.degenerate
    assert ours.dnl_max_lsb > 10 * MARGIN
    assert ours.inl_max_lsb > 10 * MARGIN
    assert symmetry > 10 * MARGIN


def test_dnl_and_inl_agree_with_adctoolbox(converter):
    codes, ours = converter
    result = toolbox(codes)
    assert len(result["dnl"]) == 254
    assert len(result["inl"]) == 255
    assert list(result["code"]) == list(range(1, 255))
    assert result["inl"][0] == 0

    # Compare the per-code figures after the index conversion
    dnl_gap, inl_gap = difference(ours.dnl, ours.inl, result)
    print(f"adctoolbox: largest |DNL difference| {dnl_gap:.3e} LSB, "
          f"largest |INL difference| {inl_gap:.3e} LSB, tolerance {TOLERANCE:.0e} LSB, "
          f"mean count {result['ideal_count']:.9f}, spangen {ours.lsb_avg:.9f}")
    assert dnl_gap <= TOLERANCE
    assert inl_gap <= TOLERANCE

    # Check that both take the mean count of codes 1 to 254 as the LSB
    assert result["ideal_count"] == pytest.approx(ours.lsb_avg, rel=TOLERANCE)


def test_end_point_correction(converter):
    codes, ours = converter

    # The DNL of codes 1 to 254 sums to 0 because it is normalised to their mean count,
    # so the INL ends at 0 at code 254 and removing the end-point line changes nothing.
    # The DNL clip at -1 cannot act on counts, which are never negative.
    endpoints = toolbox(codes, "endpoints")["inl"]
    raw = toolbox(codes, "none")["inl"]
    line = float(np.max(np.abs(endpoints - raw)))
    print(f"adctoolbox: spangen INL at code 254 {ours.inl[-1]:.3e} LSB, "
          f"largest |endpoints - none| {line:.3e} LSB")
    assert abs(ours.inl[-1]) <= TOLERANCE
    assert line <= TOLERANCE
    assert float(np.min(toolbox(codes)["dnl"])) >= -1

    # Subtract a best-fit line instead, which is not spangen's INL but differs from it
    # by a straight line over the 255 transitions
    fit = toolbox(codes, "fit")["inl"]
    change = np.concatenate(([0.0], ours.inl)) - fit
    bend = float(np.max(np.abs(np.diff(change, 2))))
    moved = float(np.max(np.abs(change)))
    print(f"adctoolbox: 'fit' moves the INL by up to {moved:.4f} LSB, "
          f"largest second difference of the move {bend:.3e} LSB")
    assert moved > MARGIN
    assert bend <= TOLERANCE


MUTATIONS = {
    "doubled": lambda dnl, inl: (2 * dnl, 2 * inl),
    "negated": lambda dnl, inl: (-dnl, -inl),
    "shifted": lambda dnl, inl: (shifted(dnl), shifted(inl)),
}


@pytest.mark.parametrize("name", MUTATIONS)
def test_mutated_figures_fail_the_comparison(converter, name):
    codes, ours = converter
    dnl, inl = MUTATIONS[name](ours.dnl, ours.inl)
    dnl_gap, inl_gap = difference(dnl, inl, toolbox(codes))
    print(f"adctoolbox: {name}: largest |DNL difference| {dnl_gap:.4f} LSB, "
          f"largest |INL difference| {inl_gap:.4f} LSB, margin {MARGIN} LSB")
    assert dnl_gap > MARGIN
    assert inl_gap > MARGIN


def test_unshifted_inl_fails_the_comparison(converter):
    codes, ours = converter

    # Take the leading 0 as the INL of code 1, the index error the conversion avoids
    inl = toolbox(codes)["inl"][:-1]
    gap = float(np.max(np.abs(ours.inl - inl)))
    print(f"adctoolbox: INL without the index conversion: largest difference {gap:.4f} LSB")
    assert gap > MARGIN


def test_one_count_moved_fails_the_comparison(converter):
    codes, ours = converter

    # Move one sample into the next code, the least change a histogram can show
    moved = codes.copy()
    moved[SAMPLE] += 1
    assert 1 <= codes[SAMPLE] < moved[SAMPLE] <= 254
    changed = histogram.measure(moved)
    dnl_gap, inl_gap = difference(changed.dnl, changed.inl, toolbox(codes))
    print(f"adctoolbox: one count moved at sample {SAMPLE} (code {codes[SAMPLE]}): "
          f"largest |DNL difference| {dnl_gap:.4f} LSB, largest |INL difference| "
          f"{inl_gap:.4f} LSB, one count {histogram.RESOLUTION_LSB:.4f} LSB")
    assert dnl_gap > MARGIN
    assert inl_gap > MARGIN
