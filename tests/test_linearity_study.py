"""Linearity study tests"""

import dataclasses

import numpy as np
import pytest

from spangen.linearity import loop, study
from spangen.linearity.transitions import ideal, measure

CODE = 100


def widened(target_dnl):
    # Widen code CODE so that its DNL is target_dnl, as in the transition tests
    extra = 254 * target_dnl / (253 - target_dnl)
    found = ideal()
    found[CODE:] += extra
    return measure(found)


def with_dnl(reference, changes):
    dnl = reference.dnl.copy()
    for code, value in changes.items():
        dnl[code - 1] += value
    return dataclasses.replace(reference, dnl=dnl, inl=np.cumsum(dnl))


def test_statistics_of_a_known_spread():
    figures = study.statistics(-np.arange(101.0))
    print(f"study test: statistics of 0 to -100: {figures}")
    assert figures == {"p50": 50.0, "p90": 90.0, "p99": 99.0, "largest": 100.0, "mean": -50.0}


@pytest.mark.parametrize("values", [[], [0.1, np.nan], [[0.1, 0.2]]])
def test_statistics_reject_missing_or_garbled_values(values):
    with pytest.raises(ValueError):
        study.statistics(values)


@pytest.mark.parametrize("first, second, code, inl, inl_code",
                         [(0.1, -0.3, 200, 0.2, 200), (-0.3, 0.1, 5, 0.3, 5)])
def test_compare_finds_the_larger_difference_in_either_order(first, second, code, inl,
                                                             inl_code):
    reference = measure(ideal())
    row = study.compare(with_dnl(reference, {5: first, 200: second}), reference)
    print(f"study test: DNL {first:+} at code 5 and {second:+} at code 200: largest "
          f"{row['dnl']:.3f} LSB at code {row['dnl_code']}, INL {row['inl']:.3f} LSB "
          f"at code {row['inl_code']}")
    assert row["dnl"] == pytest.approx(0.3, abs=1e-12)
    assert row["dnl_code"] == code
    assert row["inl"] == pytest.approx(inl, abs=1e-12)
    assert row["inl_code"] == inl_code
    assert row["dnl_max_lsb"] == 0
    assert row["verdict"] == "both pass"


def test_compare_rejects_garbled_figures():
    reference = measure(ideal())
    short = dataclasses.replace(reference, dnl=reference.dnl[:-1])
    broken = dataclasses.replace(reference, inl=np.full(254, np.nan))
    with pytest.raises(ValueError, match="254 codes"):
        study.compare(short, reference)
    with pytest.raises(ValueError, match="not finite"):
        study.compare(reference, broken)
    with pytest.raises(ValueError, match="linear_pass"):
        study.compare(dataclasses.replace(reference, linear_pass=2), reference)


@pytest.mark.parametrize("measured, reference, expected", [
    (0.749, 0.751, "histogram only passes"),
    (0.751, 0.749, "transitions only pass"),
    (0.749, 0.749, "both pass"),
    (0.751, 0.751, "both fail"),
])
def test_verdicts_either_side_of_the_dnl_limit(measured, reference, expected):
    row = study.compare(widened(measured), widened(reference))
    result = study.Study("hand", 0, 0, 0, 1, rows=[row])
    print(f"study test: histogram DNL {measured}, transitions {reference}: {row['verdict']}, "
          f"mismatches {study.mismatches(result)}")
    assert row["verdict"] == expected
    assert study.mismatches(result) == ("only" in expected)


@pytest.mark.parametrize("sizes, first", [((0.02, -0.05), 1), ((-0.05, 0.02), 0)])
def test_largest_lists_the_larger_difference_first(sizes, first):
    rows = [{"index": index, "dnl": size} for index, size in enumerate(sizes)]
    listed = study.largest(rows, "dnl")
    assert [row["index"] for row in listed] == [first, 1 - first]


def test_unreached_code_is_excluded_with_its_reason():
    currents = loop.Currents.ideal(2)
    # Cut the MSB copy of the second converter to a tenth, so it never reaches code 128
    copies = currents.copies1.copy()
    copies[1, 0] -= 0.9
    currents = dataclasses.replace(currents, copies1=copies)
    result = study.measure_batch(study.Study("hand", 0, 0, 0, 2), currents)
    print(f"study test: excluded {result.excluded}")
    assert [row["index"] for row in result.rows] == [0]
    assert [index for index, _ in result.excluded] == [1]
    assert "degenerate" in result.excluded[0][1]
    assert "T128 is not finite" in result.excluded[0][1]


def test_set_without_a_compared_converter_fails():
    empty = study.Study("hand", 0, 0, 0, 3, excluded=[(0, "a"), (1, "b"), (2, "c")])
    with pytest.raises(ValueError, match="every one of its 3 converters"):
        study.summary(empty)


def test_tiny_run_writes_its_summary(tmp_path):
    status = study.main(["--samples", "5", "--seed", "3", "--output", str(tmp_path)])
    text = (tmp_path / "study.md").read_text()
    print(f"study test: tiny run status {status}, summary {len(text)} characters")
    assert status == 0
    assert "| nominal | 0.25% | 2.50% | 3 | 5 |" in text
    assert "| harsh | 0.50% | 5.00% | 4 | 5 |" in text
    for section in ("## Differences of set nominal", "## Differences of set harsh",
                    "## Pass verdicts", "## Largest differences", "## Excluded converters"):
        assert section in text
    assert (tmp_path / "dnl_difference.png").stat().st_size > 0


def test_plot_is_small(tmp_path):
    path = tmp_path / "dnl_inl.png"
    reference, measured = study.plot(path)
    size = path.stat().st_size
    print(f"study test: plot {size} bytes, transition DNL {reference.dnl_max_lsb:.4f} LSB, "
          f"histogram {measured.dnl_max_lsb:.4f} LSB")
    assert 0 < size < 100_000
    assert reference.linear_pass == 0
    assert measured.linear_pass == 1


@pytest.mark.parametrize("arguments", [
    [],
    ["--samples", "5"],
    ["--seed", "3"],
    ["--samples", "ten", "--seed", "3"],
    ["--samples", "0", "--seed", "3"],
    ["--samples", "5", "--seed", "-1"],
    ["--samples", "5", "--seed", "3", "--colour", "red"],
])
def test_missing_or_garbled_arguments_fail(arguments, capsys):
    with pytest.raises(SystemExit) as exit:
        study.main(arguments)
    print(f"study test: {arguments} exits with {exit.value.code}")
    assert exit.value.code == 2
