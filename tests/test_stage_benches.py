"""Stage-1 warm-state bench tests"""

import codecs
import locale
import re
from dataclasses import dataclass

import numpy as np
import pytest

from spangen.adc import benches, stagepost
from spangen.adc import states as st
from spangen.adc.stage import BITS

REFERENCE_A = 50e-6
LSB_A = REFERENCE_A / 256
VDD = 3.3
SUPPLY_A = -338.9e-6
LOW_V = 0.0006
HIGH_V = 3.2999
TRANSITIONS = range(1, 2 ** BITS)
LISTED_MISS = "listed miss: "

# Offsets of the 15 trips in a measure run, unequal and of either sign
OFFSETS = {k: 0.01 * ((7 * k) % 11 - 5) for k in TRANSITIONS}

# Trip balance of each comparator and the balances of the weight states at 128 LSB
TRIP_BALANCE = {1: 0.93, 2: 0.61, 3: 0.42, 4: 0.27}
ZERO_BALANCE = (0.9, 0.6, 0.4, 0.3)


def switched_weight(node, bit):
    # Keep every weight a little off its nominal value, so a swapped index shows
    return 2 ** (8 - bit) - 0.01 * node - 0.003 * bit


# synthetic run logs

@dataclass
class Printed:
    """What one state prints: its readings, iteration count and analysis time."""

    values: dict
    iterations: int = 9
    seconds: float = 0.4


def state_code(state, input_lsb):
    if state.servo:
        return round(state.input_lsb / st.CODE_LSB) - 1
    if state.name.startswith("held"):
        return int(state.name.removeprefix("held")) - 1
    if state.name.startswith("weight"):
        return sum(bit << (BITS - b) for b, bit in enumerate(state.holds, 1))
    return min(int(input_lsb // st.CODE_LSB), 2 ** BITS - 1)


def balance(state, node, offsets):
    """Current drawn from a held node in LSB, chosen so each comparator's trip balance is constant."""
    if state.name.startswith("held"):
        k = int(state.name.removeprefix("held"))
        return TRIP_BALANCE[node] - offsets.get(k, 0.0)
    m = int(state.name.removeprefix("weight"))
    if m and node > m:
        return ZERO_BALANCE[node - 1] - switched_weight(node, m)
    return ZERO_BALANCE[node - 1] + (0.5 if m else 0.0)


def readings(state, offsets):
    """An ideal stage: trips at 16 k plus their offsets, exact residues and every bit at its rail."""
    k = round(state.input_lsb / st.CODE_LSB)
    input_lsb = state.input_lsb + (offsets.get(k, 0.0) if state.servo else 0.0)
    bits = st.code_bits(state_code(state, input_lsb))
    values = {"v(ctl)": input_lsb}
    for b, bit in enumerate(bits, 1):
        values[f"v(d{b})"] = HIGH_V if bit else LOW_V
    for b, bit in enumerate(bits, 1):
        values[f"v(xdut.d{b}b)"] = st.SERVO_OUT_V if b == state.servo else LOW_V if bit else HIGH_V
    for b in range(1, BITS + 1):
        values[f"v(xdut.s{b})"] = 1.78 - 0.03 * (b - 1)
    values["v(res)"] = 1.6
    values["i(vrsense)"] = (input_lsb - st.CODE_LSB * state_code(state, input_lsb)) * LSB_A
    values["i(vdd)"] = SUPPLY_A
    for b, hold in enumerate(state.holds, 1):
        values[f"i(vam{b})"] = 0.0 if hold is None else -balance(state, b, offsets) * LSB_A
    values["i(vamres)"] = -3e-6 if state.hold_res else 0.0
    for b in range(1, BITS + 1):
        values.update({f"v(xdut.xcmp{b}.rep)": 1.538, f"v(xdut.xcmp{b}.vgn)": 2.305,
                       f"v(xdut.xcmp{b}.vgp)": 0.530})
    assert list(values) == benches.READINGS
    return values


def ideal_run(states, offsets=None):
    offsets = {} if offsets is None else offsets
    return {state.name: Printed(readings(state, offsets)) for state in states}


def log_text(run, reference=REFERENCE_A):
    """The run as ngspice logs it: a reference, then each state's name, cost and readings."""
    lines = ["", "Circuit: * run at tt, 3.3 v, 27 c", ""]
    if reference is not None:
        lines.append(f"@iref[dc] = {reference:.10e}")
    for name, printed in run.items():
        lines += ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "", "Using KLU as Direct Linear Solver",
                  "", "No. of Data Rows : 1", f"state {name}"]
        if printed.iterations is not None:
            lines += [f"Total iterations = {printed.iterations}", ""]
        if printed.seconds is not None:
            lines.append(f"Total analysis time (seconds) = {printed.seconds:g}")
        lines += [f"{reading} = {value:.10e}" for reading, value in printed.values.items()]
        lines += ["Reset re-loads circuit * run at tt, 3.3 v, 27 c", ""]
    return "\n".join(lines) + "\n"


def stage_run(offsets=None):
    return ideal_run(st.free_states(), offsets)


def measure_run(offsets=OFFSETS):
    return ideal_run(st.measure_sequence(), offsets)


def shift_balance(run, state, node, lsb):
    run[state].values[f"i(vam{node})"] -= lsb * LSB_A


# held-input log

@dataclass
class Hold:
    entry: str
    target: float
    measured: dict
    iterations: int = 120
    timepoints: int = 56


def ideal_holds(trip=128.04):
    holds = []
    for index in range(10):
        target = 128 + benches.HELD_OFFSETS_LSB[index % 5]
        bits = st.code_bits(7 if target < trip else 8)
        measured = {f"h{index}_{b}": VDD - 1e-4 * b if bit else 1e-4 * b for b, bit in enumerate(bits, 1)}
        for b in range(1, BITS + 1):
            measured.update({f"h{index}_rep{b}": 1.538, f"h{index}_vgp{b}": 0.530})
        measured[f"h{index}_ivdd"] = -313e-6
        holds.append(Hold("below" if index < 5 else "above", target, measured))
    return holds


def held_run(trip=128.04):
    servo = next(state for state in st.trip_states() if state.name == "trip8")
    return ideal_run([servo], {8: trip - 128})


def held_text(run, holds):
    lines = [log_text(run)]
    for index, hold in enumerate(holds):
        if hold is None:
            continue
        lines += ["Initial Transient Solution", "", f"hold {index} from {hold.entry} at {hold.target:g}"]
        if hold.iterations is not None:
            lines += [f"Transient iterations = {hold.iterations}", ""]
        lines += [f"Transient timepoints = {hold.timepoints}", "", "Transient analysis time = 2.0034"]
        for name, value in hold.measured.items():
            at = "" if re.fullmatch(r"h\d+_\d", name) else " at=  3.200000e-08"
            lines.append(f"{name:<20}=  {value:e}{at}")
    return "\n".join(lines) + "\n"


# clean runs

def test_ideal_log_reads_back_exactly():
    values = stagepost.figures(log_text(stage_run()))
    print(f"stage benches: ideal run, trip error {values['trip_err_lsb']:.3g} LSB, residue error "
          f"{values['residue_err_lsb']:.3g} LSB over {values['residue_reads']} states")
    for k in TRANSITIONS:
        assert values[f"trip{k}_lsb"] == pytest.approx(st.CODE_LSB * k, abs=1e-9)
    assert values["trip_err_lsb"] == pytest.approx(0, abs=1e-9)
    assert values["residue_err_lsb"] == pytest.approx(0, abs=1e-6)
    assert values["residue_reads"] == 17
    assert values["i_vdd_ua"] == pytest.approx(338.9)
    assert values["states"] == 17
    assert values["iterations"] == 17 * 9
    assert not any(name.startswith(("predict", "weight")) for name in values)


@pytest.mark.parametrize("first, second", [(0.11, -0.07), (-0.07, 0.11), (0.07, -0.11)])
def test_trip_error_is_the_largest_offset_in_either_order(first, second):
    values = stagepost.figures(log_text(stage_run({3: first, 12: second})))
    where = 3 if abs(first) > abs(second) else 12
    print(f"stage benches: trip 3 {first:+} LSB, trip 12 {second:+} LSB: {values['trip_err_lsb']:.4f} LSB "
          f"at {values['trip_err_at']}")
    assert values["trip_err_lsb"] == pytest.approx(max(abs(first), abs(second)), abs=1e-9)
    assert values["trip_err_at"] == where
    assert values["trip3_lsb"] == pytest.approx(48 + first, abs=1e-9)
    assert values["trip12_lsb"] == pytest.approx(192 + second, abs=1e-9)


@pytest.mark.parametrize("offset", [0.2501, -0.2501, 0.2499])
def test_trip_near_the_row_limit_reads_exactly(offset):
    values = stagepost.figures(log_text(stage_run({5: offset})))
    print(f"stage benches: trip 5 at {offset:+} LSB reads {values['trip_err_lsb']:.6f} LSB")
    assert values["trip_err_lsb"] == pytest.approx(abs(offset), abs=1e-9)
    assert (values["trip_err_lsb"] > 0.25) == (abs(offset) > 0.25)


# unread trips

def servo_case(change):
    run = stage_run({5: 0.04, 9: -0.03})
    change(run["trip5"].values)
    return stagepost.figures(log_text(run))


@pytest.mark.parametrize("name, change", [
    ("clamped high", lambda values: values.update({"v(ctl)": 80 + st.SERVO_SPAN_LSB})),
    ("clamped low", lambda values: values.update({"v(ctl)": 80 - st.SERVO_SPAN_LSB})),
    ("OUT at the high rail", lambda values: values.update({"v(xdut.d4b)": 3.01})),
    ("OUT at the low rail", lambda values: values.update({"v(xdut.d4b)": 0.59})),
    ("overshot to code 5", lambda values: values.update({"v(d4)": HIGH_V})),
    ("D2 dropped to code 0", lambda values: values.update({"v(d2)": LOW_V, "v(xdut.d2b)": HIGH_V})),
    ("D1 off its rails", lambda values: values.update({"v(d1)": 1.2})),
])
def test_a_wrong_servo_state_leaves_its_trip_unread(name, change):
    values = servo_case(change)
    print(f"stage benches: trip 5 {name}: {values['trip5_lsb']:g}, error {values['trip_err_lsb']:g}")
    assert values["trip5_lsb"] == stagepost.UNREAD
    assert values["trip_err_lsb"] == stagepost.UNREAD
    assert values["trip_err_at"] == 5
    assert values["trip9_lsb"] == pytest.approx(143.97, abs=1e-9)


@pytest.mark.parametrize("name, change, trip", [
    ("just inside the clamp", lambda values: values.update({"v(ctl)": 81.999}), 81.999),
    ("OUT just under the high limit", lambda values: values.update({"v(xdut.d4b)": 2.99}), 80.04),
    ("OUT just over the low limit", lambda values: values.update({"v(xdut.d4b)": 0.61}), 80.04),
    ("a bit just inside its rail", lambda values: values.update({"v(d1)": 0.29}), 80.04),
])
def test_a_servo_just_inside_its_limits_is_read(name, change, trip):
    values = servo_case(change)
    print(f"stage benches: trip 5 {name}: {values['trip5_lsb']:g}")
    assert values["trip5_lsb"] == pytest.approx(trip, abs=1e-9)


# residue

@pytest.mark.parametrize("first, second", [(0.08, -0.05), (-0.05, 0.08)])
def test_residue_error_is_the_worst_state_in_either_order(first, second):
    run = stage_run({3: 0.02})
    run["trip3"].values["i(vrsense)"] += first * LSB_A
    run["full"].values["i(vrsense)"] += second * LSB_A
    run["trip3"].values["v(res)"], run["full"].values["v(res)"] = (1.45, 1.75) if first > second else (1.75, 1.45)

    # Leave out a state with a bit off its rails, even with a larger error
    run["start"].values["i(vrsense)"] += 0.9 * LSB_A
    run["start"].values["v(d3)"] = 1.2
    run["start"].values["v(res)"] = 1.0

    values = stagepost.figures(log_text(run))
    print(f"stage benches: residue errors {first:+} at 48 LSB, {second:+} at 255.5 LSB: "
          f"{values['residue_err_lsb']:.4f} LSB at {values['residue_err_at_lsb']:g} LSB")
    assert values["residue_err_lsb"] == pytest.approx(max(abs(first), abs(second)), abs=1e-6)
    assert values["residue_err_at_lsb"] == pytest.approx(48.02 if abs(first) > abs(second) else 255.5)
    assert values["residue_reads"] == 16
    assert values["res_min_v"] == pytest.approx(1.45)
    assert values["res_max_v"] == pytest.approx(1.75)


def test_no_readable_residue_gives_unread():
    run = stage_run()
    for printed in run.values():
        printed.values["v(d1)"] = 1.5
    values = stagepost.figures(log_text(run))
    print(f"stage benches: every state off its rails, residue {values['residue_err_lsb']:g}")
    assert values["residue_err_lsb"] == stagepost.UNREAD
    assert values["residue_reads"] == 0


# summing-node window

@pytest.mark.parametrize("low, high", [(("trip2", 3), ("trip13", 1)), (("trip13", 1), ("trip2", 3)),
                                       (("start", 4), ("full", 4))])
def test_node_window_takes_every_free_state_and_node(low, high):
    run = measure_run()
    run[low[0]].values[f"v(xdut.s{low[1]})"] = 1.25
    run[high[0]].values[f"v(xdut.s{high[1]})"] = 1.95

    # Keep the held states out of the window
    run["held7"].values["v(xdut.s4)"] = 1.0
    run["weight2"].values["v(xdut.s1)"] = 2.2

    values = stagepost.figures(log_text(run))
    print(f"stage benches: S{low[1]} low in {low[0]}, S{high[1]} high in {high[0]}: "
          f"{values['node_min_v']:g} to {values['node_max_v']:g} V")
    assert values["node_min_v"] == pytest.approx(1.25)
    assert values["node_max_v"] == pytest.approx(1.95)


@pytest.mark.parametrize("first, second", [(12, 31), (31, 12)])
def test_iteration_counts_add_up_in_either_order(first, second):
    run = stage_run()
    run["trip4"].iterations, run["trip11"].iterations = first, second
    values = stagepost.figures(log_text(run))
    assert values["iterations"] == 15 * 9 + first + second
    assert values["iterations_max"] == 31


# spurious branch

@pytest.mark.parametrize("reading, value", [("v(xdut.xcmp3.rep)", 4.6), ("v(xdut.xcmp3.rep)", 3.61),
                                            ("v(xdut.xcmp2.vgp)", -0.31), ("v(xdut.s2)", -0.31),
                                            ("i(vdd)", 0.0), ("i(vdd)", 2e-6)])
def test_a_state_off_the_rails_fails(reading, value, tmp_path):
    run = stage_run()
    run["trip5"].values[reading] = value
    text = log_text(run)
    with pytest.raises(stagepost.PostError, match="trip5"):
        stagepost.figures(text)
    log = tmp_path / "run.log"
    log.write_text(text)
    assert stagepost.main([str(log)]) == 1
    print(f"stage benches: {reading} = {value:g} in trip5 refused")


@pytest.mark.parametrize("reading, value", [("v(xdut.xcmp3.rep)", 3.59), ("v(xdut.s2)", -0.29),
                                            ("i(vdd)", -1e-9)])
def test_a_state_just_inside_the_rails_passes(reading, value):
    run = stage_run()
    run["trip5"].values[reading] = value
    stagepost.figures(log_text(run))


# missing and garbled logs

def post_fails(text, tmp_path, match=None):
    with pytest.raises(stagepost.PostError, match=match) as error:
        stagepost.figures(text)
    log = tmp_path / "run.log"
    log.write_text(text)
    assert stagepost.main([str(log)]) == 1
    print(f"stage benches: refused with '{error.value}'")


@pytest.mark.parametrize("state", ["start", "trip7", "full"])
def test_a_missing_state_fails(state, tmp_path):
    run = stage_run()
    del run[state]
    post_fails(log_text(run), tmp_path, state)


@pytest.mark.parametrize("state", ["held12", "weight3"])
def test_a_missing_held_state_fails(state, tmp_path):
    run = measure_run()
    del run[state]
    post_fails(log_text(run), tmp_path, state)


@pytest.mark.parametrize("state, reading", [("trip5", "v(ctl)"), ("start", "v(d3)"), ("full", "i(vdd)"),
                                            ("trip9", "v(xdut.s4)"), ("trip12", "i(vrsense)"),
                                            ("trip6", "v(xdut.d3b)"), ("held12", "i(vam2)"),
                                            ("weight2", "i(vam4)")])
def test_a_missing_reading_fails(state, reading, tmp_path):
    run = measure_run()
    del run[state].values[reading]
    post_fails(log_text(run), tmp_path, re.escape(reading))


def test_a_missing_iteration_count_fails(tmp_path):
    run = stage_run()
    run["trip4"].iterations = None
    post_fails(log_text(run), tmp_path, "iteration")


@pytest.mark.parametrize("reference", [None, 0.0])
def test_a_log_without_its_reference_fails(reference, tmp_path):
    post_fails(log_text(stage_run(), reference=reference), tmp_path, "reference")


def test_a_state_printed_twice_fails(tmp_path):
    text = log_text(stage_run())
    post_fails(text + text.split("@iref[dc]")[1].split("\n", 1)[1], tmp_path, "twice")


@pytest.mark.parametrize("text", ["", "\n\n", "Error: no such vector v(ctl)\n" * 3,
                                  "state start\nv(ctl) = garbled\n@iref[dc] = \n"])
def test_an_empty_or_garbled_log_fails(text, tmp_path):
    post_fails(text, tmp_path)


def test_a_log_cut_before_its_last_state_fails(tmp_path):
    text = log_text(stage_run())
    post_fails(text[:text.index("state full")], tmp_path, "full")


def test_a_reading_cut_inside_its_number_fails(tmp_path):
    # Cut the log as a run stopped while printing its last reading
    text = log_text(stage_run())
    end = text.index("\n", text.rindex("v(xdut.xcmp4.vgp) = "))
    post_fails(text[:end - 3] + "\n", tmp_path)


# A log that is not UTF-8 only fails to decode where the preferred encoding is UTF-8
def test_a_log_that_is_not_text_makes_main_fail(tmp_path):
    log = tmp_path / "run.log"
    log.write_bytes(b"\xff\xfe\x00state start\n\x9c")
    assert stagepost.main([str(log)]) == 1


def test_a_missing_analysis_time_fails(tmp_path):
    run = stage_run()
    run["trip4"].seconds = None
    post_fails(log_text(run), tmp_path, "trip4")


def test_main_prints_every_figure(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(log_text(stage_run({6: 0.05})))
    assert stagepost.main([str(log)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    print(f"stage benches: main printed {len(printed)} figures")
    assert float(printed["trip_err_lsb"]) == pytest.approx(0.05)
    assert printed["trip_err_at"] == "6"
    assert {f"trip{k}_lsb" for k in TRANSITIONS} <= set(printed)


def test_main_fails_without_a_log(tmp_path, monkeypatch, capsys):
    assert stagepost.main([str(tmp_path / "run.log")]) == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stagepost.main([]) == 1
    assert "no run log" in capsys.readouterr().err

    # Read the run folder's log by default
    (tmp_path / "run.log").write_text(log_text(stage_run()))
    assert stagepost.main([]) == 0


# trips predicted from the held states

def fitted():
    return {stagepost.fitted_transition(bit) for bit in range(1, BITS + 1)}


def test_fitted_transitions_are_the_first_of_each_comparator():
    assert [stagepost.fitted_transition(bit) for bit in range(1, BITS + 1)] == [8, 4, 2, 1]
    for bit in range(1, BITS + 1):
        assert st.tripping_bit(stagepost.fitted_transition(bit)) == bit


def test_constant_trip_balances_predict_the_servo_trips():
    values = stagepost.figures(log_text(measure_run()))
    print(f"stage benches: prediction error {values['predict_err_lsb']:.2g} LSB, span "
          f"{values['predict_span_lsb']:.3f} LSB")
    for k in TRANSITIONS:
        assert values[f"predict{k}_lsb"] == pytest.approx(st.CODE_LSB * k + OFFSETS[k], abs=1e-7)
        assert values[f"predict{k}_lsb"] == pytest.approx(values[f"trip{k}_lsb"], abs=1e-7)
    assert values["predict_err_lsb"] == pytest.approx(0, abs=1e-7)
    assert values["predict_err_at"] not in fitted()
    assert values["predict_span_lsb"] == pytest.approx(max(abs(offset) for offset in OFFSETS.values()), abs=1e-7)


@pytest.mark.parametrize("first, second", [(0.15, -0.1), (0.1, -0.15)])
def test_a_moved_held_balance_moves_the_prediction_error(first, second):
    run = measure_run()
    shift_balance(run, "held12", 2, first)
    shift_balance(run, "held6", 3, second)
    values = stagepost.figures(log_text(run))
    where = 12 if abs(first) > abs(second) else 6
    print(f"stage benches: held12 moved {first:+}, held6 {second:+} LSB: {values['predict_err_lsb']:.4f} LSB "
          f"at {values['predict_err_at']}")
    assert values["predict_err_lsb"] == pytest.approx(0.15, abs=1e-7)
    assert values["predict_err_at"] == where
    assert values["predict12_lsb"] - values["trip12_lsb"] == pytest.approx(-first, abs=1e-7)


def test_a_moved_fitted_balance_shifts_its_comparator():
    run = measure_run()
    shift_balance(run, "held2", 3, 0.15)
    values = stagepost.figures(log_text(run))
    moved = {k for k in TRANSITIONS if st.tripping_bit(k) == 3} - {2}
    print(f"stage benches: held2 moved 0.15 LSB, comparator 3 compared at {sorted(moved)}")
    assert moved == {6, 10, 14}
    for k in TRANSITIONS:
        shift = 0.15 if k in moved else 0.0
        assert values[f"predict{k}_lsb"] - values[f"trip{k}_lsb"] == pytest.approx(shift, abs=1e-7)
    assert values["predict_err_lsb"] == pytest.approx(0.15, abs=1e-7)
    assert values["predict_err_at"] == 6


def test_an_unread_compared_trip_gives_an_unread_prediction_error():
    run = measure_run()
    run["trip6"].values["v(ctl)"] = 96 + st.SERVO_SPAN_LSB
    values = stagepost.figures(log_text(run))
    assert values["predict_err_lsb"] == stagepost.UNREAD
    assert values["predict_err_at"] == 6


@pytest.mark.parametrize("change", [{"v(d3)": HIGH_V}, {"v(d2)": 1.5}])
def test_a_held_state_in_the_wrong_code_gives_an_unread_prediction(change):
    run = measure_run()
    run["held10"].values.update(change)
    values = stagepost.figures(log_text(run))
    print(f"stage benches: held10 with {change} predicts {values['predict10_lsb']}")
    assert values["predict10_lsb"] == stagepost.UNREAD
    assert values["predict_err_lsb"] == stagepost.UNREAD
    assert values["predict_err_at"] == 10


def test_an_unread_fitted_trip_fails(tmp_path):
    run = measure_run()
    run["trip4"].values["v(ctl)"] = 64 - st.SERVO_SPAN_LSB
    post_fails(log_text(run), tmp_path, "comparator 2")


def test_weight_states_give_each_switched_weight():
    values = stagepost.figures(log_text(measure_run()))
    found = {name: value for name, value in values.items() if name.startswith("weight_")}
    print(f"stage benches: weights {found}")
    expected = {f"weight_s{node}_d{bit}_lsb": switched_weight(node, bit)
                for bit in range(1, BITS) for node in range(bit + 1, BITS + 1)}
    assert set(found) == set(expected)
    for name, weight in expected.items():
        assert found[name] == pytest.approx(weight, abs=1e-6)


# held-input bench

def test_held_bench_reads_its_trip_and_rails():
    values = stagepost.held_figures(held_text(held_run(), ideal_holds()))
    print(f"stage benches: held {values}")
    assert values["held_trip_lsb"] == pytest.approx(128.04, abs=1e-9)
    assert values["held_rail_v"] == pytest.approx(4e-4, abs=1e-9)
    assert values["held_iterations"] == 1200
    assert values["held_timepoints"] == 560


@pytest.mark.parametrize("first, second", [(0.05, 0.02), (0.02, 0.05)])
@pytest.mark.parametrize("high", [False, True])
def test_held_rail_is_the_worst_bit_in_either_order(first, second, high):
    holds = ideal_holds()
    holds[3].measured["h3_2"] = VDD - first if high else first
    holds[7].measured["h7_4"] = second if high else VDD - second
    values = stagepost.held_figures(held_text(held_run(), holds))
    print(f"stage benches: hold 3 D2 {first} V, hold 7 D4 {second} V from a rail: {values['held_rail_v']:g} V")
    assert values["held_rail_v"] == pytest.approx(0.05)


@pytest.mark.parametrize("trip, read", [(130.0, False), (126.0, False), (129.99, True), (126.01, True)])
def test_held_trip_is_unread_when_its_servo_ran_into_the_clamp(trip, read):
    values = stagepost.held_figures(held_text(held_run(trip), ideal_holds()))
    print(f"stage benches: held servo at {trip} LSB reads {values['held_trip_lsb']:g}")
    assert values["held_trip_lsb"] == (pytest.approx(trip, abs=1e-9) if read else stagepost.UNREAD)


def test_held_trip_is_unread_with_its_out_at_a_rail():
    run = held_run()
    run["trip8"].values["v(xdut.d1b)"] = 3.05
    assert stagepost.held_figures(held_text(run, ideal_holds()))["held_trip_lsb"] == stagepost.UNREAD


def test_held_trip_is_unread_with_the_wrong_code():
    run = held_run()
    run["trip8"].values["v(d2)"] = LOW_V
    assert stagepost.held_figures(held_text(run, ideal_holds()))["held_trip_lsb"] == stagepost.UNREAD


def held_fails(text, tmp_path, match=None):
    with pytest.raises(stagepost.PostError, match=match) as error:
        stagepost.held_figures(text)
    log = tmp_path / "run.log"
    log.write_text(text)
    assert stagepost.main(["--held", str(log)]) == 1
    print(f"stage benches: held run refused with '{error.value}'")


@pytest.mark.parametrize("index", [0, 4, 9])
def test_a_missing_hold_fails(index, tmp_path):
    holds = ideal_holds()
    holds[index] = None
    held_fails(held_text(held_run(), holds), tmp_path, "9 times")


def test_an_extra_hold_fails(tmp_path):
    holds = ideal_holds()
    extra = Hold("above", 128.3, {name.replace("h9_", "h10_"): value for name, value in holds[9].measured.items()})
    held_fails(held_text(held_run(), holds + [extra]), tmp_path, "11 times")


@pytest.mark.parametrize("index, name", [(0, "h0_4"), (6, "h6_rep3"), (2, "h2_vgp1"), (9, "h9_ivdd")])
def test_a_missing_measurement_fails(index, name, tmp_path):
    holds = ideal_holds()
    del holds[index].measured[name]
    held_fails(held_text(held_run(), holds), tmp_path, f"hold {index}")


@pytest.mark.parametrize("name", ["h4_rep2", "h4_vgp3"])
def test_a_replica_stack_above_the_rail_fails(name, tmp_path):
    holds = ideal_holds()
    holds[4].measured[name] = 3.59
    stagepost.held_figures(held_text(held_run(), holds))
    holds[4].measured[name] = 3.61
    held_fails(held_text(held_run(), holds), tmp_path, "replica")


@pytest.mark.parametrize("current", [0.0, 1e-6])
def test_a_reversed_hold_supply_fails(current, tmp_path):
    holds = ideal_holds()
    holds[5].measured["h5_ivdd"] = current
    held_fails(held_text(held_run(), holds), tmp_path, "supply")


def test_a_held_log_without_its_servo_fails(tmp_path):
    held_fails(held_text({}, ideal_holds()), tmp_path, "trip8")


def test_a_hold_without_its_iteration_count_fails(tmp_path):
    holds = ideal_holds()
    holds[3].iterations = None
    held_fails(held_text(held_run(), holds), tmp_path, "hold 3")


def test_main_prints_the_held_figures(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(held_text(held_run(), ideal_holds()))
    assert stagepost.main(["--held", str(log)]) == 0
    out = capsys.readouterr().out
    print(f"stage benches: held main printed {out.split()}")
    assert "held_trip_lsb = 128.04" in out
    assert "held_rail_v = " in out


# warm states

@pytest.mark.parametrize("k, bit", [(1, 4), (2, 3), (3, 4), (4, 2), (5, 4), (6, 3), (7, 4), (8, 1), (9, 4),
                                    (10, 3), (11, 4), (12, 2), (13, 4), (14, 3), (15, 4)])
def test_tripping_bit(k, bit):
    assert st.tripping_bit(k) == bit
    assert st.code_bits(k)[bit - 1] == 1 and st.code_bits(k - 1)[bit - 1] == 0


@pytest.mark.parametrize("code, bits", [(0, (0, 0, 0, 0)), (1, (0, 0, 0, 1)), (5, (0, 1, 0, 1)), (8, (1, 0, 0, 0)),
                                        (14, (1, 1, 1, 0)), (15, (1, 1, 1, 1))])
def test_code_bits(code, bits):
    assert st.code_bits(code) == bits


def test_free_states():
    found = st.free_states()
    print(f"stage benches: free states {[state.name for state in found]}")
    assert [state.name for state in found] == ["start"] + [f"trip{k}" for k in TRANSITIONS] + ["full"]
    assert [state.input_lsb for state in found] == [0.5] + [16 * k for k in TRANSITIONS] + [255.5]
    assert [state.servo for state in found] == [0] + [st.tripping_bit(k) for k in TRANSITIONS] + [0]
    assert not any(state.held or state.hold_res for state in found)


def test_measure_states_hold_exactly_the_tripping_node():
    found = st.measure_states()
    assert [state.name for state in found] == [f"held{k}" for k in TRANSITIONS] + [f"weight{m}" for m in range(4)]
    for k, state in zip(TRANSITIONS, found):
        held = [b for b, hold in enumerate(state.holds, 1) if hold is not None]
        assert held == [st.tripping_bit(k)]
        assert state.holds[held[0] - 1] == 0
        assert state.input_lsb == 16 * k and not state.servo and not state.hold_res


def test_weight_states_hold_every_node_with_one_bit_set():
    found = st.weight_states()
    assert [state.holds for state in found] == [(0, 0, 0, 0), (1, 0, 0, 0), (0, 1, 0, 0), (0, 0, 1, 0)]
    assert all(state.input_lsb == 128 and state.hold_res and state.held for state in found)


def test_measure_sequence_follows_each_servo_with_its_held_state():
    names = [state.name for state in st.measure_sequence()]
    expected = ["start"] + [name for k in TRANSITIONS for name in (f"trip{k}", f"held{k}")] + ["full"]
    print(f"stage benches: measure sequence of {len(names)} states")
    assert names == expected + [f"weight{m}" for m in range(4)]
    assert len(set(names)) == len(names) == 36


def test_held_entries_settle_just_below_the_trips_at_128_and_144():
    below, above = st.held_states()
    assert (below.name, below.input_lsb, above.name, above.input_lsb) == ("below", 127.5, "above", 143.5)
    assert not below.servo and not below.held


def table_of(states, nodes, step=0.01):
    return {state: {node: round(1.0 + step * index + 0.1 * number, 5) for number, node in enumerate(nodes)}
            for index, state in enumerate(states)}


def test_node_sets_round_trip(tmp_path):
    path = tmp_path / "nodesets.txt"
    nodes = ["iin", "xdut.s1", "xdut.xcmp2.rep"]
    table = table_of(["start", "trip1", "held1"], nodes)
    table["trip1"]["xdut.s1"] = 1.2346e-05
    st.write_nodesets(table, nodes, "python -m spangen.adc.states at test", path)
    print(f"stage benches: node sets\n{path.read_text()}")
    assert st.read_nodesets(path) == table


@pytest.mark.parametrize("text", [
    "node start trip1\niin 1.0 1.1\nres 1.6\n",
    "node start trip1\niin 1.0 1.1 1.2\n",
    "",
    "# only a stamp\n\n",
    "state start trip1\niin 1.0 1.1\n",
    "node\niin\n",
    "node start\niin 1.O\n",
])
def test_a_ragged_empty_or_unnamed_table_fails(text, tmp_path):
    path = tmp_path / "nodesets.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        st.read_nodesets(path)


def test_a_state_named_twice_fails(tmp_path):
    path = tmp_path / "nodesets.txt"
    path.write_text("node start trip1 start\niin 1.0 1.1 1.2\n")
    with pytest.raises(ValueError):
        st.read_nodesets(path)


NETLIST = """\
** sch_path: stage1.sch
.subckt stage1 IIN IREF IBN IBP IB1 IB2 IB3 IB4 RES D1 D2 D3 D4 VDD VSS
*.PININFO IIN:B IREF:B
XMNu1_1_0 n_u1_1_m1 IIN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=4 nf=1
+ sa=0 sb=0 m=1
XMNu1_1_1 n_in_mid IIN n_u1_1_m1 VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=4 nf=1 m=1
XMNu12_3_0 n_u12_3_m4 IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=4 nf=1 m=1
XMPs1 S1 IBP p_s1_mid VDD sky130_fd_pr__pfet_g5v0d10v5 L=20 W=4 nf=1 m=1
XMSon WS2_D1 D1B S2 VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=2 nf=1 m=1
XMSoff WS2_D1 D1 DUMP VDD
+ sky130_fd_pr__pfet_g5v0d10v5 L=1 W=2 nf=1 m=1
xcmp1 S1 IB1 D1B D1 VDD VSS comparator
xcmp2 S2 IB2 D2B D2 VDD VSS comparator
xcmp3 S3 IB3 D3B D3 VDD VSS comparator
xcmp4 S4 IB4 D4B D4 VDD VSS comparator
.ends

.subckt comparator IN IBIAS OUT OUTB VDD VSS
XMu1 a IN tail VSS sky130_fd_pr__nfet_g5v0d10v5 L=8 W=4 nf=1 m=1
XMNB vgn vgn rep VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=8 nf=1 m=1
XR0 div_1 VDD VSS sky130_fd_pr__res_xhigh_po_0p35 L=43.75
XR1 rep div_1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=43.75
XR2 div_12 rep VSS sky130_fd_pr__res_xhigh_po_0p35 L=43.75
XMI1N OUT c VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 m=1
.ends
"""


def test_key_nodes_keep_named_nets_and_drop_stacks_and_taps(tmp_path):
    netlist = tmp_path / "stage1.spice"
    netlist.write_text(NETLIST)
    nodes = st.key_nodes(netlist)
    print(f"stage benches: key nodes {nodes}")
    ports = ["iin", "iref", "ibn", "ibp", "ib1", "ib2", "ib3", "ib4", "res", "d1", "d2", "d3", "d4"]
    inner = ["n_in_mid", "s1", "p_s1_mid", "ws2_d1", "d1b", "s2", "dump", "d2b", "s3", "d3b", "s4", "d4b"]
    comparator = ["a", "tail", "vgn", "rep", "c"]
    assert nodes == (ports + ["ry"] + [f"xdut.{net}" for net in inner]
                     + [f"xdut.xcmp{k}.{net}" for k in range(1, BITS + 1) for net in comparator])
    assert st.parameter("xdut.xcmp2.rep") == "ns_xdut_xcmp2_rep"


def test_key_nodes_need_both_subcircuits(tmp_path):
    netlist = tmp_path / "stage1.spice"
    netlist.write_text(NETLIST[:NETLIST.index(".subckt comparator")])
    with pytest.raises(ValueError, match="comparator"):
        st.key_nodes(netlist)


# warm-state decks

NODES = ["iin", "ibn", "res", "xdut.s1", "xdut.xcmp1.rep"]


def full_table(nodes=NODES):
    table = table_of([state.name for state in st.all_states() + st.held_states()], nodes)
    for values in table.values():
        values["ibn"] = 1.93
    return table


def control(deck):
    lines = deck.split("\n")
    return lines[lines.index(".control") + 1:lines.index(".endc")]


def deck_parameters(deck):
    """{parameter: text} of the .param lines ahead of the control section."""
    text = re.sub(r"\n\+", " ", deck[:deck.index(".control")])
    found = {}
    for line in text.split("\n"):
        if line.startswith(".param"):
            found.update(re.findall(r"(\w+)=(\S+)", line))
    return found


def evaluate(expression, weights):
    """A node-set expression of the deck, with the const plot's vectors given by weights."""
    text = re.sub(r"const\.(\w+)", lambda match: repr(weights.get(match[1], 0.0)), expression)
    if not re.fullmatch(r"[-+*/().\deE\s']+", text):
        raise ValueError(f"unexpected node-set expression {expression}")
    return eval(text)


def solved(deck, weights=None):
    """(state, parameters in force, steps since the last solution) at each echo of a state name."""
    weights = weights or {}
    values, steps, found, node_set = deck_parameters(deck), [], [], None
    for line in control(deck):
        if match := re.fullmatch(r"let node_set = (.*)", line):
            node_set = evaluate(match[1], weights)
        elif line.startswith("alterparam"):
            name, value = line.split()[1].split("=")
            values[name] = repr(node_set) if value == "$&node_set" else value
            steps.append(name)
        elif line == "reset":
            steps.append("reset")
        elif line == "op" or line.startswith("tran "):
            current, taken, steps = dict(values), steps, []
        elif match := re.fullmatch(r'echo "state (\w+)"', line):
            found.append((match[1], current, taken))
    return found


def test_stage_deck_needs_every_node_set():
    table = full_table()
    del table["trip7"]
    with pytest.raises(ValueError, match="trip7"):
        benches.stage_deck(table, st.free_states(), "stage", benches.STAGE_WHAT)


@pytest.mark.parametrize("sequence", ["free", "measure"])
def test_every_state_but_the_first_is_reset_after_its_parameters(sequence):
    table = full_table()
    states = st.free_states() if sequence == "free" else st.measure_sequence()
    deck = benches.stage_deck(table, states, sequence, "a test")
    found = solved(deck)
    print(f"stage benches: {sequence} deck solves {len(found)} states")
    assert [name for name, _, _ in found] == [state.name for state in states]
    nodes = {st.parameter(node) for node in table[states[0].name]}
    assert found[0][2][-1] == "reset" and set(found[0][2][:-1]) == nodes

    previous = None
    for index, (state, (name, values, steps)) in enumerate(zip(states, found)):
        parameters = benches.state_parameters(state)
        for parameter, value in parameters.items():
            assert float(values[parameter]) == pytest.approx(value), f"{name} {parameter}"
        for node, volts in table[name].items():
            assert float(values[st.parameter(node)]) == pytest.approx(volts, rel=1e-4), f"{name} {node}"
        if previous is None:
            previous = parameters, table[name]
            continue

        # Alter exactly the changed parameters, each ahead of the one reset
        changed = {parameter for parameter, value in parameters.items() if value != previous[0][parameter]}
        changed |= {st.parameter(node) for node, volts in table[name].items() if volts != previous[1][node]}
        assert steps.count("reset") == 1 and steps[-1] == "reset", name
        if index == 1:
            # the first move adds the first state's shift to every node set
            assert set(steps[:-1]) == changed | nodes, name
        else:
            assert set(steps[:-1]) == changed, name
            assert "ns_ibn" not in steps
        previous = parameters, table[name]


def test_node_sets_never_drift_from_the_table():
    states = st.free_states()[:4]
    table = {state.name: {"xdut.s1": 1.7 + 0.0004 * index} for index, state in enumerate(states)}
    found = solved(benches.stage_deck(table, states, "drift", "a test"))
    for name, values, _ in found:
        deck_value = float(values["ns_xdut_s1"])
        print(f"stage benches: {name} node set {deck_value:g} V for {table[name]['xdut.s1']:g} V")
        assert deck_value == pytest.approx(table[name]["xdut.s1"], abs=5e-4 + 1e-9)


def test_stage_deck_prints_what_the_post_reads():
    deck = benches.stage_deck(full_table(), st.free_states(), "stage", benches.STAGE_WHAT)
    lines = control(deck)
    assert lines[0] == "print @iref[dc]"
    assert lines.count("print " + " ".join(benches.READINGS)) == 17
    assert lines.count("rusage totiter time") == 17
    for node in NODES:
        assert f".nodeset v({node})={{{st.parameter(node)}}}" in deck


def test_held_deck_holds_ten_times_each_after_a_reset():
    table = full_table()
    deck = benches.held_deck(table)
    lines = control(deck)
    holds = [re.fullmatch(r'echo "hold (\d+) from (\w+) at (\S+)"', line) for line in lines
             if line.startswith('echo "hold')]
    print(f"stage benches: held deck holds {[match[0] for match in holds]}")
    assert [int(match[1]) for match in holds] == list(range(10))
    assert [match[2] for match in holds] == ["below"] * 5 + ["above"] * 5
    assert [float(match[3]) for match in holds] == pytest.approx([128 + offset for offset in
                                                                  benches.HELD_OFFSETS_LSB] * 2)
    assert sum(line.startswith("tran ") for line in lines) == 10
    assert sum(line.startswith("meas tran h") for line in lines) == 10 * (3 * BITS + 1)
    assert [name for name, _, _ in solved(deck)] == ["below", "trip8"]

    # Reset ahead of every transient, after its parameters
    starts = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    assert all(lines[start - 1] == "reset" for start in starts)
    assert lines.index("op") < starts[0]


# node-set generators

def pwl(deck, source):
    """(time in us, value) points of a pwl source over its continuation lines."""
    lines = deck.split("\n")
    start = next(index for index, line in enumerate(lines) if line.startswith(f"{source} "))
    text = lines[start]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        text += " " + line[1:]
    assert text.endswith(")"), f"{source} is not closed"
    words = text[text.index("pwl(") + 4:-1].split()
    assert len(words) % 2 == 0, f"{source} has an odd number of values"
    return [(float(time.removesuffix("u")), float(value)) for time, value in zip(words[::2], words[1::2])]


def test_pwl_parser_reads_continuation_lines():
    text = benches.wrap("Vx x 0 pwl(", " ".join(f"{t:.3f}u {t / 2:.4f}" for t in range(40))) + ")"
    points = pwl(text, "Vx")
    print(f"stage benches: {len(text.split(chr(10)))} lines, {len(points)} points")
    assert text.count("\n+") >= 2
    assert points == [(float(t), t / 2) for t in range(40)]


def generator_decks():
    return {"free": benches.generator_free_deck(NODES), "held": benches.generator_held_deck(NODES)}


@pytest.mark.parametrize("name, source", [("free", "Vctl"), ("held", "Vctl"), ("held", "Voff1"),
                                          ("held", "Voff4")])
def test_every_source_steps_forward_in_time(name, source):
    points = pwl(generator_decks()[name], source)
    times = [time for time, _ in points]
    print(f"stage benches: {name} {source} {len(points)} points to {times[-1]:g} us")
    assert len(points) > 2
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def echoed_times(deck):
    return {name: float(value) * 1e6 for name, value in re.findall(r'echo "(\w+)_at = (\S+)"', deck)}


def input_at(points, time):
    times, values = zip(*points)
    return float(np.interp(time, times, values))


def test_every_search_window_starts_below_its_trip_by_more_than_the_hysteresis():
    # The comparator's hysteresis is below 19.5 nA, 0.1 LSB
    deck = generator_decks()["free"]
    points = pwl(deck, "Vctl")
    windows = re.findall(r"meas tran cross(\d+) when v\(xdut\.d(\d)b\)=(\S+) fall=1 from=(\S+)u to=(\S+)u", deck)
    assert [int(k) for k, *_ in windows] == list(TRANSITIONS)
    for k, bit, volts, start, stop in windows:
        k, low, high = int(k), input_at(points, float(start)), input_at(points, float(stop))
        assert int(bit) == st.tripping_bit(k) and float(volts) == st.SAMPLE_OUT_V > st.SERVO_OUT_V
        assert low < 16 * k - 0.1 and high > 16 * k + 0.1
    print(f"stage benches: {len(windows)} windows of +-{benches.WINDOW_LSB} LSB")


def test_free_generator_samples_each_state_at_its_input():
    deck = generator_decks()["free"]
    points, times = pwl(deck, "Vctl"), echoed_times(deck)
    expected = {"start": st.START_LSB, "full": st.FULL_SCALE_LSB}
    expected.update({state.name: state.input_lsb for state in st.held_states()})
    expected.update({f"held{k}": 16 * k - benches.WINDOW_LSB for k in TRANSITIONS})
    assert set(times) == set(expected)
    for name, level in expected.items():
        assert input_at(points, times[name]) == pytest.approx(level), name


def test_held_generator_swings_each_hold_to_its_state():
    deck = generator_decks()["held"]
    points, times = pwl(deck, "Vctl"), echoed_times(deck)
    offsets = [pwl(deck, f"Voff{k}") for k in range(1, BITS + 1)]
    assert set(times) == {state.name for state in st.weight_states()}
    for state in st.weight_states():
        at = times[state.name]
        assert input_at(points, at) == pytest.approx(state.input_lsb)
        for bit, points_k in zip(state.holds, offsets):
            assert input_at(points_k, at) == pytest.approx(-st.HOLD_V if bit else st.HOLD_V), state.name


def test_node_sets_follow_the_temperature_and_the_first_states_shift():
    states = st.free_states()[:3]
    table = {}
    for index, state in enumerate(states):
        table[state.name] = {"xdut.s1": 1.70 + 0.01 * index}
        table[f"{state.name}@-40"] = {"xdut.s1": 1.80 + 0.01 * index}
        table[f"{state.name}@85"] = {"xdut.s1": 1.60 + 0.01 * index}
    deck = benches.stage_deck(table, states, "temperature", "a test")
    assert "let cold = ($temp lt 27) * (27 - $temp) / 67" in deck
    assert "let hot = ($temp gt 27) * ($temp - 27) / 58" in deck
    for weights, first in (({"cold": 1.0}, 1.80), ({"hot": 1.0}, 1.60), ({}, 1.70), ({"cold": 0.5}, 1.75)):
        for shift in (0.0, 0.02):
            weights = dict(weights, shift_xdut_s1=shift)
            found = solved(deck, weights)
            values = [float(values["ns_xdut_s1"]) for _, values, _ in found]
            print(f"stage benches: weights {weights} node sets {values}")
            assert values[0] == pytest.approx(first)
            assert values[1] == pytest.approx(first + 0.01 + shift)
            assert values[2] == pytest.approx(first + 0.02 + shift)
    assert "let shift_xdut_s1 = op1.v(xdut.s1) - (1.7 + const.cold*(0.1) + const.hot*(-0.1))" in deck


def test_the_window_bench_reads_both_ends_without_trips():
    values = stagepost.figures(log_text(ideal_run(st.window_states())))
    print(f"stage benches: window figures {sorted(values)}")
    assert "trip_err_lsb" not in values and "predict_err_lsb" not in values
    assert values["states"] == 2 and values["residue_reads"] == 2
    full = stagepost.figures(log_text(stage_run()))
    assert values["node_min_v"] == full["node_min_v"] and values["i_vdd_ua"] == full["i_vdd_ua"]


def test_the_window_bench_needs_both_ends(tmp_path):
    run = ideal_run(st.window_states())
    del run["full"]
    post_fails(log_text(run), tmp_path, "full")


def test_a_run_with_some_servo_states_fails(tmp_path):
    run = stage_run()
    del run["trip9"]
    post_fails(log_text(run), tmp_path, "trip9")


def test_the_refining_run_gives_every_states_solution():
    found = st.solutions(log_text(stage_run()), ["xdut.s1", "xdut.s4"])
    assert sorted(found) == sorted(state.name for state in st.free_states())
    assert found["full"]["xdut.s1"] == stage_run()["full"].values["v(xdut.s1)"]


@pytest.mark.parametrize("change", [{"v(ctl)": 80 + st.SERVO_SPAN_LSB}, {"v(xdut.xcmp2.rep)": 4.6}])
def test_the_refining_run_refuses_a_wrong_solution(change):
    run = stage_run()
    run["trip5"].values.update(change)
    with pytest.raises(RuntimeError, match="refining run"):
        st.solutions(log_text(run), ["xdut.s1"])
