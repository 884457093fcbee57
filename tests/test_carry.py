"""Carry comparison tests"""

from pathlib import Path

import pytest

from spangen.linearity import carry, loop

CASES = Path(__file__).parent / "cases" / "linearity"
LSB = loop.LSB


def ideal():
    return loop.read_described(CASES / "ideal.txt")


def measured(**moves):
    # Ideal transitions, some moved by a number of LSB
    values = {code: code * LSB for code in carry.COMPARED}
    for name, move in moves.items():
        values[int(name[1:])] += move * LSB
    return values


def report(name, result):
    print(f"carry: {name}: carry_error_lsb {result.carry_error_lsb:.4f} at code "
          f"{result.carry_worst_code}")


def test_ideal_converter_agrees():
    currents, fits = ideal()
    result = carry.compare(currents, fits, carry.read(CASES / "carry_ideal.txt"))
    report("ideal", result)
    assert result.carry_error_lsb < 1e-9
    assert [row.code for row in result.rows] == list(carry.COMPARED)
    assert [row.comparator for row in result.rows] == [8, 4, 8, 8, 1, 8]


def test_residue_loss_is_caught_by_the_stage_2_transition():
    # The residue MSB weight is 0.5 LSB low at transistor level, which the described
    # loop misses. 128/129 moves to 128.5 LSB, while 127/128 was fitted.
    currents, fits = ideal()
    result = carry.compare(currents, fits, carry.read(CASES / "carry_residue_loss.txt"))
    report("residue loss", result)
    assert result.carry_error_lsb == pytest.approx(0.5, abs=1e-9)
    assert result.carry_worst_code == 129


@pytest.mark.parametrize("distance", [0.09, 0.11])
def test_distance_either_side_of_the_row(distance):
    currents, fits = ideal()
    result = carry.compare(currents, fits, measured(T16=distance))
    report(f"{distance} LSB at 15/16", result)
    assert result.carry_error_lsb == pytest.approx(distance, abs=1e-9)
    assert result.carry_worst_code == 16


@pytest.mark.parametrize("first, second, worst", [(0.2, -0.3, 129), (-0.3, 0.2, 15)])
def test_worst_distance_in_both_orders(first, second, worst):
    currents, fits = ideal()
    result = carry.compare(currents, fits, measured(T15=first, T129=second))
    report(f"{first} at 14/15 and {second} at 128/129", result)
    assert result.carry_worst_code == worst
    assert result.carry_error_lsb == pytest.approx(0.3, abs=1e-9)


def test_fitted_transition_agrees_by_construction():
    currents, fits = ideal()
    result = carry.compare(currents, fits, measured(T128=0.05))
    fitted = [row for row in result.rows if row.fitted]
    report("127/128 moved", result)
    assert [row.code for row in fitted] == [128]
    assert fitted[0].distance_lsb == pytest.approx(0.05, abs=1e-9)
    assert result.carry_error_lsb < 1e-9


def test_code_the_loop_never_reaches_fails():
    currents, fits = loop.read_described(CASES / "all_clipped.txt")
    result = carry.compare(currents, fits, measured())
    report("all clipped", result)
    assert result.carry_error_lsb == float("inf")


@pytest.mark.parametrize("fits, message", [
    ((128, 64, 32, 16, 40, 36, 34, 33), "fitted at 15/16, which is compared"),
    ((128, 64, 32, 48, 40, 36, 34, 15), "fitted at 14/15, which is compared"),
    ((128, 64, 32, 48, 40, 36, 34, 129), "fitted at 128/129, which is compared"),
    ((128, 64, 32, 48, 40, 36, 33, 34), "comparator 7 does not decide"),
    ((128, 64, 32, 48, 40, 36, 34), "expected 8"),
])
def test_offsets_fitted_at_a_compared_transition_fail(fits, message):
    currents, _ = ideal()
    with pytest.raises(ValueError, match=message):
        carry.compare(currents, fits, measured())


def test_description_fitted_at_a_compared_transition_fails(capsys):
    code = carry.main([str(CASES / "fit_compared.txt"), str(CASES / "carry_ideal.txt")])
    captured = capsys.readouterr()
    print(f"carry: fit_compared: {captured.err.strip()}")
    assert code == 2
    assert "which is compared" in captured.err
    assert "carry_error_lsb = 255" in captured.out


@pytest.mark.parametrize("text, message", [
    ("", "no values"),
    ("format = 1\ntransition_15 = 2.9e-6\n", "missing transition_16"),
    ("format = 1\ntransition_15 = x\n", "not a number"),
    ("format = 1\ntransition_14 = 2.7e-6\n", "unknown name"),
])
def test_bad_transitions_fail(tmp_path, text, message):
    path = tmp_path / "transitions.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        carry.read(path)


def test_transitions_out_of_order_fail(tmp_path):
    text = (CASES / "carry_ideal.txt").read_text().replace("transition_17 =", "transition_17 = 1e-9 #")
    path = tmp_path / "transitions.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match="transition_17 lies below transition_16"):
        carry.read(path)


def test_missing_transitions_file_fails(capsys):
    assert carry.main([str(CASES / "ideal.txt"), str(CASES / "missing.txt")]) == 2
    assert "no such transitions file" in capsys.readouterr().err


def test_command_prints_the_figure(capsys):
    assert carry.main([str(CASES / "ideal.txt"), str(CASES / "carry_residue_loss.txt")]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "carry_error_lsb = 0.5\n" in out
    assert "carry_worst_code = 129" in out
    assert "127/128 comparator 1" in out and "agrees by construction" in out
