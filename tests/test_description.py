"""Converter description tests"""

from pathlib import Path

import numpy as np
import pytest

from spangen.linearity import carry, loop

CASES = Path(__file__).parent / "cases" / "linearity"
LSB = loop.LSB


def lines(name):
    return (CASES / f"{name}.txt").read_text().splitlines()


def written(tmp_path, text):
    path = tmp_path / "description.txt"
    path.write_text(text)
    return path


def test_ideal_description_reads_as_the_ideal_converter():
    currents, fits = loop.read_described(CASES / "ideal.txt")
    ideal = loop.Currents.ideal()
    print(f"description: ideal reads {len(loop.description_keys())} names, fits {fits}")
    for name in ("weights1", "copies1", "returns1", "keep_alive", "weights2", "copies2",
                 "offsets", "residue_max", "residue_gain"):
        assert np.allclose(getattr(currents, name), getattr(ideal, name), rtol=1e-12, atol=0)
    assert fits == list(carry.FITS)
    assert len(loop.description_keys()) == 58


def test_description_round_trip(tmp_path):
    drawn = loop.draw(0.003, 0.03, 2, seed=11)
    path = tmp_path / "drawn.txt"
    loop.write(drawn, carry.FITS, path, sample=1)
    currents = loop.read(path)
    codes = np.linspace(-10, 270, 2801) * LSB
    first = loop.convert(currents, codes[None, :])[0]
    second = loop.convert(drawn, np.tile(codes, (2, 1)))[1]
    print(f"description: round trip gives {np.count_nonzero(first != second)} differing codes")
    assert np.array_equal(first, second)


def test_negative_residue_is_clipped_as_in_the_circuit():
    # At 128.5 LSB the residue would be -0.5 LSB. Clipped at 0 it still trips
    # comparator 8, whose reference is 1 - 1.25 LSB, so the code is 129, not 128.
    currents = loop.read(CASES / "negative_residue.txt")
    residue = loop.residue(currents, np.array([[128.5, 129.5, 131.5]]) * LSB)[0] / LSB
    codes = loop.convert(currents, np.array([[128.5, 129.5, 131.5]]) * LSB)[0]
    print(f"description: negative residue {residue} LSB, codes {codes}")
    assert np.allclose(residue, [0, 0.5, 2.5], atol=1e-9)
    assert list(codes) == [129, 129, 131]


def test_over_range_residue_is_clipped_as_in_the_circuit():
    # The conversion mirror at half its ratio gives a stage-2 full scale of 8 LSB
    currents = loop.read(CASES / "over_range.txt")
    inputs = np.array([[6.5, 7.5, 12.5, 15.5, 300.0]]) * LSB
    residue = loop.residue(currents, inputs)[0] / LSB
    codes = loop.convert(currents, inputs)[0]
    print(f"description: over-range residue {residue} LSB, codes {codes}")
    assert np.allclose(residue, [6.5, 7.5, 8, 8, 8], atol=1e-9)
    assert list(codes) == [6, 7, 7, 7, 247]


def test_residue_gain_scales_the_received_residue():
    currents = loop.Currents.ideal()
    halved = loop.Currents(**{name: getattr(currents, name) for name in
                              ("weights1", "copies1", "returns1", "keep_alive", "weights2",
                               "copies2", "offsets", "residue_max")},
                           residue_gain=[0.5])
    codes = loop.convert(halved, np.array([[4.5, 9.5, 15.5]]) * LSB)[0]
    assert list(codes) == [2, 4, 7]


@pytest.mark.parametrize("case, message", [
    ("missing", "no such converter description"),
    ("empty", "no values"),
    ("short", "missing weight1_4_1"),
    ("garbled", "copy2_5 = '1x' is not a number"),
])
def test_bad_description_cases_fail(case, message):
    with pytest.raises(ValueError, match=message):
        loop.read(CASES / f"{case}.txt")


@pytest.mark.parametrize("change, message", [
    (lambda text: text + ["keep_alive = 1e-6"], "keep_alive is given twice"),
    (lambda text: text + ["weight1_5_1 = 1e-6"], "unknown name 'weight1_5_1'"),
    (lambda text: text + ["copy1_1 1.0"], "expected 'name = value'"),
    (lambda text: [line.replace("format = 1", "format = 2") for line in text], "format 2"),
    (lambda text: [line.replace("offset_3 = 0", "offset_3 = nan") for line in text],
     "not finite"),
    (lambda text: [line.replace("fit_4 = 48", "fit_4 = 32") for line in text],
     "comparator 4 decides"),
    (lambda text: [line.replace("fit_8 = 33", "fit_8 = 33.5") for line in text],
     "comparator 8 decides"),
    (lambda text: [line.replace("fit_1 = 128", "fit_1 = 256") for line in text],
     "comparator 1 decides"),
])
def test_bad_descriptions_fail(tmp_path, change, message):
    path = written(tmp_path, "\n".join(change(lines("ideal"))) + "\n")
    with pytest.raises(ValueError, match=message):
        loop.read(path)


@pytest.mark.parametrize("code, comparator", [(128, 1), (64, 2), (192, 2), (16, 4),
                                              (48, 4), (15, 8), (17, 8), (129, 8), (8, 5)])
def test_deciding_comparator(code, comparator):
    assert loop.deciding_comparator(code) == comparator


@pytest.mark.parametrize("code", [0, 256])
def test_deciding_comparator_rejects_codes_without_a_transition(code):
    with pytest.raises(ValueError, match="no transition"):
        loop.deciding_comparator(code)
