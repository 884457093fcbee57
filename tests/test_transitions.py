"""Transition linearity tests"""

import numpy as np
import pytest

from spangen.linearity.transitions import DNL_LIMIT_LSB, INL_LIMIT_LSB, ideal, measure

CODE = 100
AMPERE_LSB = 195.3125e-9


def widened(code, target_dnl):
    # Widen one code by d, which moves every later transition by d and the mean width
    # to (254 + d)/254. Solving (1 + d)/Wavg - 1 = target gives d below.
    extra = 254 * target_dnl / (253 - target_dnl)
    transitions = ideal()
    transitions[code:] += extra
    return transitions


def with_widths(widths):
    # Build T1 = 1 LSB and every later transition from the code widths
    return np.concatenate(([1.0], 1.0 + np.cumsum(widths)))


def bumped(*bumps):
    # Add triangular bumps (centre, peak, half width) to the ideal transitions. T1 and
    # T255 stay put, so the mean width is 1 LSB and INL(n) equals the bump at T(n + 1).
    codes = np.arange(1, 256)
    transitions = codes.astype(float)
    for centre, peak, half_width in bumps:
        transitions += peak * np.clip(1 - np.abs(codes - centre) / half_width, 0, None)
    return transitions


def report(name, result):
    print(f"transitions: {name}: DNL {result.dnl_max_lsb:.6f} LSB at code {result.dnl_worst_code}, "
          f"INL {result.inl_max_lsb:.6f} LSB at code {result.inl_worst_code}, "
          f"gain {result.gain_error_pct:.6f} %, offset {result.offset_error_pct:.6f} %, "
          f"pass {result.linear_pass}")


def test_limits():
    assert DNL_LIMIT_LSB == 0.75
    assert INL_LIMIT_LSB == 1.0


def test_ideal_converter_is_clean():
    result = measure(ideal())
    report("ideal", result)
    assert len(result.dnl) == len(result.inl) == 254
    assert np.all(result.dnl == 0)
    assert np.all(result.inl == 0)
    assert result.dnl_max_lsb == 0
    assert result.inl_max_lsb == 0
    assert result.gain_error_pct == 0
    assert result.offset_error_pct == 0
    assert result.linear_pass == 1


def test_ideal_converter_in_amperes():
    result = measure(ideal(AMPERE_LSB), lsb=AMPERE_LSB)
    report("ideal in amperes", result)
    assert np.allclose(result.dnl, 0, rtol=0, atol=1e-9)
    assert np.allclose(result.inl, 0, rtol=0, atol=1e-9)
    assert result.gain_error_pct == pytest.approx(0, abs=1e-9)
    assert result.offset_error_pct == pytest.approx(0, abs=1e-9)
    assert result.linear_pass == 1


@pytest.mark.parametrize("target, passed", [(0.751, 0), (0.749, 1)])
def test_dnl_either_side_of_the_limit(target, passed):
    result = measure(widened(CODE, target))
    report(f"DNL {target}", result)
    assert result.dnl[CODE - 1] == pytest.approx(target, abs=1e-9)
    assert result.dnl_max_lsb == pytest.approx(target, abs=1e-9)
    assert result.dnl_worst_code == CODE
    assert result.inl_max_lsb <= INL_LIMIT_LSB
    assert result.linear_pass == passed


@pytest.mark.parametrize("target, passed", [(1.001, 0), (0.999, 1)])
def test_inl_either_side_of_the_limit(target, passed):
    result = measure(bumped((128, target, 127)))
    report(f"INL {target}", result)
    assert result.inl_max_lsb == pytest.approx(target, abs=1e-9)
    assert result.inl_worst_code == 127
    assert result.dnl_max_lsb <= DNL_LIMIT_LSB
    assert result.linear_pass == passed


def test_dnl_worst_code_first():
    widths = np.ones(254)
    widths[50 - 1] = 0.4
    widths[200 - 1] = 1.3
    result = measure(with_widths(widths))
    report("DNL larger error first", result)
    mean_width = (254 - 0.6 + 0.3) / 254
    assert result.dnl_worst_code == 50
    assert result.dnl_max_lsb == pytest.approx(abs(0.4 / mean_width - 1), abs=1e-9)


def test_dnl_worst_code_second():
    widths = np.ones(254)
    widths[50 - 1] = 1.3
    widths[200 - 1] = 0.4
    result = measure(with_widths(widths))
    report("DNL larger error second", result)
    mean_width = (254 + 0.3 - 0.6) / 254
    assert result.dnl_worst_code == 200
    assert result.dnl_max_lsb == pytest.approx(abs(0.4 / mean_width - 1), abs=1e-9)


def test_inl_worst_code_first():
    result = measure(bumped((64, 0.8, 20), (192, -0.5, 20)))
    report("INL larger excursion first", result)
    assert result.inl_worst_code == 63
    assert result.inl_max_lsb == pytest.approx(0.8, abs=1e-9)
    assert result.inl[191 - 1] == pytest.approx(-0.5, abs=1e-9)


def test_inl_worst_code_second():
    result = measure(bumped((64, 0.5, 20), (192, -0.8, 20)))
    report("INL larger excursion second", result)
    assert result.inl_worst_code == 191
    assert result.inl_max_lsb == pytest.approx(0.8, abs=1e-9)
    assert result.inl[63 - 1] == pytest.approx(0.5, abs=1e-9)


def test_gain_and_offset_hand_values():
    codes = np.arange(1, 256)
    result = measure(1.02 * codes + 2)
    report("T = 1.02 c + 2", result)
    assert result.gain_error_pct == pytest.approx((1 - 1.02) * 100, abs=1e-9)
    middle = ((1.02 * 1 + 2) + (1.02 * 255 + 2)) / 2
    assert result.offset_error_pct == pytest.approx((middle - 128) / 256 * 100, abs=1e-9)
    assert result.offset_error_pct == pytest.approx(1.78125, abs=1e-9)
    assert result.dnl_max_lsb == pytest.approx(0, abs=1e-9)


def test_shift_of_2_lsb_gives_offset_only():
    result = measure(ideal() + 2)
    report("shift +2 LSB", result)
    assert result.offset_error_pct == pytest.approx(0.78125, abs=1e-12)
    assert result.gain_error_pct == pytest.approx(0, abs=1e-12)


def test_missing_code_gives_dnl_of_minus_one():
    transitions = ideal()
    transitions[CODE] = transitions[CODE - 1]
    result = measure(transitions)
    report("missing code", result)
    assert result.dnl[CODE - 1] == -1
    assert result.dnl[CODE] == 1
    assert result.linear_pass == 0


def bad_list(change):
    transitions = list(ideal())
    change(transitions)
    return transitions


@pytest.mark.parametrize("transitions, lsb, message", [
    ([], 1.0, "empty"),
    (list(ideal())[:254], 1.0, "expected 255 transitions, got 254"),
    (list(ideal()) + [256.0], 1.0, "expected 255 transitions, got 256"),
    (bad_list(lambda t: t.__setitem__(100, 99.5)), 1.0, "non-monotonic"),
    (bad_list(lambda t: t.__setitem__(100, float("nan"))), 1.0, "T101 is not finite"),
    (bad_list(lambda t: t.__setitem__(254, float("inf"))), 1.0, "T255 is not finite"),
    (bad_list(lambda t: t.__setitem__(7, "garbled")), 1.0, "not numbers"),
    ([5.0] * 255, 1.0, "must lie above T1"),
    (ideal(), 0.0, "lsb must be a positive finite number"),
    (ideal(), -1.0, "lsb must be a positive finite number"),
    (ideal(), float("nan"), "lsb must be a positive finite number"),
    (ideal(), float("inf"), "lsb must be a positive finite number"),
], ids=["empty", "short", "long", "non-monotonic", "nan", "inf", "garbled", "all-equal",
        "lsb-zero", "lsb-negative", "lsb-nan", "lsb-inf"])
def test_bad_input_rejected(transitions, lsb, message):
    with pytest.raises(ValueError, match=message) as error:
        measure(transitions, lsb=lsb)
    print(f"transitions: rejected with: {error.value}")
