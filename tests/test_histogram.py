"""Concurrent histogram tests"""

from pathlib import Path

import numpy as np
import pytest

from spangen.linearity import histogram, loop, transitions

CASES = Path(__file__).parent / "cases" / "linearity"
LSB = loop.LSB

# One count moves n0 or n255 by 1/6800 of full scale, and the inner total by one count
# in 254 x 13.28 samples. The histogram and the transitions may differ by a count at
# each end.
OFFSET_RESOLUTION_PCT = 2 / histogram.SAMPLES * 100
GAIN_RESOLUTION_PCT = 2 / (histogram.INNER * histogram.IDEAL_COUNT) * 100


def both(name):
    currents = loop.read(CASES / f"{name}.txt")
    found = histogram.convert(currents)[0]
    reference = transitions.measure(loop.transitions(currents)[0], LSB)
    print(f"histogram: {name}: DNL {found.dnl_max_lsb:.4f} (transitions "
          f"{reference.dnl_max_lsb:.4f}) at code {found.dnl_worst_code}, INL "
          f"{found.inl_max_lsb:.4f} ({reference.inl_max_lsb:.4f}), gain "
          f"{found.gain_error_pct:.4f} % ({reference.gain_error_pct:.4f}), offset "
          f"{found.offset_error_pct:.4f} % ({reference.offset_error_pct:.4f}), "
          f"n0 {found.counts[0]}, n255 {found.counts[-1]}, pass {found.linear_pass}")
    return found, reference


def codes_from(counts):
    return np.repeat(np.arange(len(counts)), counts)


def balanced(n0=1713, n255=1713):
    # 13 or 14 counts in every inner code, spread evenly
    inner = histogram.SAMPLES - n0 - n255
    edges = np.round(np.linspace(0, inner, histogram.INNER + 1)).astype(int)
    return np.concatenate(([n0], np.diff(edges), [n255]))


def uniform():
    # Exactly 13 counts in every inner code, so one count is 1/13 LSB
    return np.array([1749] + [13] * histogram.INNER + [1749])


def moved(counts, *changes):
    # Move counts between codes, keeping the total
    counts = counts.copy()
    for code, delta in changes:
        counts[code] += delta
    assert counts.sum() == histogram.SAMPLES
    return counts


def test_ramp_has_one_sample_at_each_step_centre():
    ramp = histogram.ramp()
    step = 2 / 6800
    assert ramp.size == 6800
    assert ramp[0] == pytest.approx(-0.5 + step / 2, abs=1e-15)
    assert ramp[-1] == pytest.approx(1.5 - step / 2, abs=1e-15)
    assert np.allclose(np.diff(ramp), step, rtol=0, atol=1e-15)
    assert histogram.IDEAL_COUNT == 13.28125
    assert histogram.RESOLUTION_LSB == pytest.approx(0.0753, abs=1e-4)


@pytest.mark.parametrize("name", ["ideal", "shift_2lsb", "gain_2pct", "wide_183", "wide_176"])
def test_histogram_agrees_with_transitions(name):
    found, reference = both(name)
    assert np.max(np.abs(found.dnl - reference.dnl)) <= 0.1
    assert np.max(np.abs(found.inl - reference.inl)) <= 0.1
    assert found.gain_error_pct == pytest.approx(reference.gain_error_pct,
                                                 abs=GAIN_RESOLUTION_PCT)
    assert found.offset_error_pct == pytest.approx(reference.offset_error_pct,
                                                   abs=OFFSET_RESOLUTION_PCT)


def test_shift_of_two_lsb_against_hand_value():
    # T(n) = n + 2 LSB, so n0 takes 2 x 13.28 samples more and n255 as many fewer
    found, reference = both("shift_2lsb")
    assert found.counts[0] - found.counts[-1] == 53
    assert found.offset_error_pct == pytest.approx(0.78, abs=0.005)
    assert reference.offset_error_pct == pytest.approx(2 / 256 * 100, abs=1e-9)
    assert abs(found.gain_error_pct) <= GAIN_RESOLUTION_PCT


def test_gain_of_two_percent_against_hand_value():
    # T(n) = n/1.02 LSB, so the mean width is 1/1.02 LSB and the middle 128/1.02 LSB
    found, _ = both("gain_2pct")
    assert found.gain_error_pct == pytest.approx((1 - 1 / 1.02) * 100, abs=GAIN_RESOLUTION_PCT)
    assert found.offset_error_pct == pytest.approx((128 / 1.02 - 128) / 256 * 100,
                                                   abs=OFFSET_RESOLUTION_PCT)


def test_code_of_183_lsb_fails_dnl():
    found, reference = both("wide_183")
    assert found.counts[127] == 24
    assert found.dnl_worst_code == reference.dnl_worst_code == 127
    assert found.dnl_max_lsb > transitions.DNL_LIMIT_LSB
    assert found.linear_pass == 0


# A listed miss of the method's resolution: 1.76 LSB reads 23 counts here, DNL 0.73
@pytest.mark.xfail(strict=True, reason="one count is 0.075 LSB, so a 1.76 LSB code can read 23 counts and pass")
def test_code_of_176_lsb_fails_dnl():
    found, reference = both("wide_176")
    assert reference.linear_pass == 0
    assert found.linear_pass == 0


@pytest.mark.parametrize("count, passed", [(22, 1), (23, 0)])
def test_dnl_either_side_of_the_limit(count, passed):
    extra = count - 13
    changes = [(100, extra)] + [(150 + index, -1) for index in range(extra)]
    found = histogram.measure(codes_from(moved(uniform(), *changes)))
    print(f"histogram: code 100 at {count} counts: DNL {found.dnl_max_lsb:.4f} LSB "
          f"at code {found.dnl_worst_code}, pass {found.linear_pass}")
    assert found.lsb_avg == 13
    assert found.dnl_worst_code == 100
    assert found.dnl_max_lsb == pytest.approx(extra / 13)
    assert found.inl_max_lsb <= transitions.INL_LIMIT_LSB
    assert found.linear_pass == passed


@pytest.mark.parametrize("codes, passed", [(12, 1), (14, 0)])
def test_inl_either_side_of_the_limit(codes, passed):
    # One count more in each of codes 60 on, and one fewer in as many codes from 200
    changes = [(60 + index, 1) for index in range(codes)]
    changes += [(200 + index, -1) for index in range(codes)]
    found = histogram.measure(codes_from(moved(uniform(), *changes)))
    print(f"histogram: {codes} codes of one extra count: INL {found.inl_max_lsb:.4f} LSB "
          f"at code {found.inl_worst_code}, pass {found.linear_pass}")
    assert found.inl_max_lsb == pytest.approx(codes / 13)
    assert found.dnl_max_lsb < transitions.DNL_LIMIT_LSB
    assert found.linear_pass == passed


@pytest.mark.parametrize("first, second, worst", [(20, 22, 200), (22, 20, 30)])
def test_worst_dnl_in_both_orders(first, second, worst):
    changes = [(30, first - 13), (200, second - 13)]
    changes += [(100 + index, -1) for index in range(first + second - 26)]
    found = histogram.measure(codes_from(moved(uniform(), *changes)))
    print(f"histogram: {first} and {second} counts: worst DNL at code {found.dnl_worst_code}")
    assert found.dnl_worst_code == worst
    assert found.dnl_max_lsb == pytest.approx((max(first, second) - 13) / 13)


@pytest.mark.parametrize("rise, fall, worst", [(8, 5, 67), (5, 8, 207)])
def test_worst_inl_in_both_orders(rise, fall, worst):
    # A positive INL bump of rise counts peaking at code 60 + rise - 1, and a negative
    # one of fall counts peaking at code 200 + fall - 1
    changes = [(60 + index, 1) for index in range(rise)]
    changes += [(60 + rise + index, -1) for index in range(rise)]
    changes += [(200 + index, -1) for index in range(fall)]
    changes += [(200 + fall + index, 1) for index in range(fall)]
    found = histogram.measure(codes_from(moved(uniform(), *changes)))
    print(f"histogram: bumps of {rise} and {fall}: worst INL {found.inl_max_lsb:.4f} "
          f"at code {found.inl_worst_code}")
    assert found.inl_worst_code == worst
    assert found.inl_max_lsb == pytest.approx(max(rise, fall) / 13)


def test_all_clipped_converter_gives_failing_figures():
    found, _ = both("ideal")
    clipped = histogram.convert(loop.read(CASES / "all_clipped.txt"))[0]
    print(f"histogram: all clipped: {clipped.degenerate}")
    assert clipped.counts[0] == 6800
    assert clipped.dnl_max_lsb == clipped.inl_max_lsb == 255
    assert clipped.linear_pass == 0
    assert clipped.gain_error_pct == 100
    assert found.linear_pass == 1


@pytest.mark.parametrize("n0, n255, reason", [(0, 1713, "code 0 never occurs"),
                                               (1713, 0, "code 255 never occurs"),
                                               (3400, 3400, "no sample")])
def test_clipped_end_codes_give_failing_figures(n0, n255, reason):
    found = histogram.measure(codes_from(balanced(n0, n255)))
    print(f"histogram: n0 {n0}, n255 {n255}: {found.degenerate}")
    assert reason in found.degenerate
    assert found.dnl_max_lsb == found.inl_max_lsb == 255
    assert found.linear_pass == 0


@pytest.mark.parametrize("codes, message", [
    ([], "empty"),
    (np.zeros(6799, dtype=int), "expected 6800"),
    (np.zeros(6801, dtype=int), "expected 6800"),
    (np.full(6800, 1.5), "not a code"),
    (np.full(6800, 256), "not a code"),
    (np.full(6800, -1), "not a code"),
    (np.full(6800, np.nan), "not a code"),
    (["x"] * 6800, "not numbers"),
    (np.zeros((68, 100), dtype=int), "flat"),
])
def test_bad_codes_fail(codes, message):
    with pytest.raises(ValueError, match=message):
        histogram.measure(codes)


def test_command_prints_figures(capsys):
    assert histogram.main([str(CASES / "shift_2lsb.txt")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    print(f"histogram: command printed {printed}")
    assert int(printed["n0"]) - int(printed["n255"]) == 53
    assert float(printed["offset_error_pct"]) == pytest.approx(0.7794, abs=1e-4)
    assert printed["linear_pass"] == "1"


@pytest.mark.parametrize("name", ["missing", "empty", "short", "garbled"])
def test_command_fails_on_a_bad_description(name, capsys):
    assert histogram.main([str(CASES / f"{name}.txt")]) == 2
    captured = capsys.readouterr()
    print(f"histogram: {name}: {captured.err.strip()}")
    assert "histogram: error:" in captured.err
    assert "linear_pass = 0" in captured.out
    assert "dnl_max_lsb = 255" in captured.out
