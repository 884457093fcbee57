"""Behavioural converter tests"""

import math

import numpy as np
import pytest

from spangen.linearity import loop, transitions

LSB = loop.LSB


def codes_at(currents, inputs_lsb):
    return loop.convert(currents, np.array([inputs_lsb]) * LSB)[0]


def test_ideal_converter_has_ideal_transitions():
    found = loop.transitions(loop.Currents.ideal())[0]
    print(f"test_loop: largest transition error {np.max(np.abs(found / LSB - np.arange(1, 256))):.2e} LSB")
    assert np.allclose(found / LSB, np.arange(1, 256), atol=1e-9)
    figures = transitions.measure(found, LSB)
    assert figures.dnl_max_lsb < 1e-9 and figures.inl_max_lsb < 1e-9
    assert figures.linear_pass == 1


def test_ideal_converter_codes_every_centre():
    centres = np.arange(256) + 0.5
    assert list(codes_at(loop.Currents.ideal(), centres)) == list(range(256))


def test_inputs_outside_full_scale_clip_to_the_end_codes():
    assert list(codes_at(loop.Currents.ideal(), [-100.0, -0.5, 300.0])) == [0, 0, 255]


def perturbed(field, index, delta):
    ideal = loop.Currents.ideal()
    values = {name: getattr(ideal, name).copy() for name in
              ("weights1", "copies1", "returns1", "keep_alive", "weights2", "copies2",
               "offsets", "residue_max")}
    values[field][(0, *index)] += delta
    return loop.Currents(**values)


def test_negative_residue_is_clipped_at_zero():
    # The residue bank's MSB weight reads one LSB high, so just above 128 LSB the
    # residue would be negative and code 128 grows by one LSB
    currents = perturbed("weights1", (4, 0), LSB)
    assert list(codes_at(currents, [128.5, 129.5, 130.5])) == [128, 128, 129]
    found = loop.transitions(currents)[0] / LSB
    assert found[128] == pytest.approx(130.0, abs=1e-9)


def test_over_range_residue_is_clipped_at_full_scale():
    # With the stage-2 full scale at 8 LSB the low nibble saturates at 7
    currents = perturbed("residue_max", (), -8 * LSB)
    assert list(codes_at(currents, [6.5, 7.5, 12.5, 15.5])) == [6, 7, 7, 7]


def test_msb_weight_error_against_hand_value():
    # Comparator 1's weight half an LSB high moves T128 to 128.5 LSB, while the
    # residue path still places T129 at 129 LSB, so code 127 is 1.5 LSB wide and
    # code 128 half an LSB
    currents = perturbed("weights1", (0, 0), LSB / 2)
    figures = transitions.measure(loop.transitions(currents)[0], LSB)
    mean_width = (255 - 1) / 254
    assert figures.dnl_worst_code in (127, 128)
    assert figures.dnl_max_lsb == pytest.approx(0.5, abs=1e-9)
    assert figures.dnl[126] == pytest.approx(1.5 / mean_width - 1, abs=1e-9)
    assert figures.dnl[127] == pytest.approx(0.5 / mean_width - 1, abs=1e-9)


def test_comparator_offset_moves_its_transition():
    # A positive offset trips late: comparator 5 (8 LSB of stage 2) offset by 0.25 LSB
    currents = perturbed("offsets", (4,), LSB / 4)
    found = loop.transitions(currents)[0] / LSB
    assert found[7] == pytest.approx(8.25, abs=1e-9)
    assert found[8] == pytest.approx(9.0, abs=1e-9)


def test_keep_alive_returned_exactly_cancels():
    currents = loop.Currents.ideal(keep_alive=4 * LSB)
    found = loop.transitions(currents)[0] / LSB
    assert np.allclose(found, np.arange(1, 256), atol=1e-9)


def test_unreached_codes_give_inf():
    currents = perturbed("copies1", (0,), -0.9)
    found = loop.transitions(currents)[0]
    assert np.isinf(found[-1])
    with pytest.raises(ValueError, match="not finite"):
        transitions.measure(found, LSB)


def test_draw_is_repeatable_and_zero_sigma_is_ideal():
    first = loop.draw(0.002, 0.02, 5, seed=7)
    second = loop.draw(0.002, 0.02, 5, seed=7)
    assert np.array_equal(first.weights1, second.weights1)
    assert np.array_equal(first.offsets, second.offsets)
    ideal = loop.draw(0.0, 0.0, 3, seed=7, sigma_offset=0.0)
    found = loop.transitions(ideal) / LSB
    assert np.allclose(found, np.arange(1, 256), atol=1e-9)


def test_weight_spread_against_hand_value():
    # An 8-unit weight over a 16-unit diode: relative sigma is sigma sqrt(1/8 + 1/16)
    sigma = 0.01
    currents = loop.draw(sigma, 0.0, 20000, seed=3, sigma_offset=0.0)
    relative = currents.weights1[:, 0, 0] / (loop.I_REF / 2) - 1
    hand = sigma * math.sqrt(1 / 8 + 1 / 16)
    print(f"test_loop: MSB weight sigma {np.std(relative):.5f}, hand {hand:.5f}")
    assert np.std(relative) == pytest.approx(hand, rel=0.03)

    stage2 = loop.draw(0.0, sigma, 20000, seed=3, sigma_offset=0.0)
    copy = stage2.copies2[:, 0] - 1
    assert np.std(copy) == pytest.approx(sigma * math.sqrt(2 / 16), rel=0.03)


def test_offsets_are_drawn_at_the_given_sigma():
    currents = loop.draw(0.0, 0.0, 20000, seed=5)
    assert np.std(currents.offsets) == pytest.approx(loop.CMP_OFFSET_SIGMA, rel=0.02)


@pytest.mark.parametrize("arguments", [(-0.001, 0.01, 10), (0.001, -0.01, 10), (0.001, 0.01, 0)])
def test_draw_rejects_bad_arguments(arguments):
    with pytest.raises(ValueError):
        loop.draw(*arguments, seed=1)


def test_currents_reject_bad_shapes_and_values():
    ideal = loop.Currents.ideal()
    values = {name: getattr(ideal, name) for name in
              ("weights1", "copies1", "returns1", "keep_alive", "weights2", "copies2",
               "offsets", "residue_max")}
    with pytest.raises(ValueError, match="copies1 must have shape"):
        loop.Currents(**{**values, "copies1": np.ones((1, 4))})
    with pytest.raises(ValueError, match="not finite"):
        loop.Currents(**{**values, "offsets": np.full((1, 8), np.nan)})
    with pytest.raises(ValueError, match="samples"):
        loop.Currents(**{**values, "copies2": np.ones((2, 4))})


def test_convert_rejects_wrong_input_shape():
    with pytest.raises(ValueError, match="i_in must have shape"):
        loop.convert(loop.Currents.ideal(2), np.zeros((1, 4)))
