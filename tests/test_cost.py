"""Cost bench tests"""

import pytest

from spangen import cost

LOG = """
Netlist loading time = 2.5
Subckt and Param expansion time = 5.0
Netlist parsing time = 1.5
Total iterations = 170
Accepted timepoints = 0
Total analysis time (seconds) = 10.0
cost: analysis op done
Total iterations = 2070
Accepted timepoints = 439
Total analysis time (seconds) = 112.0
cost: analysis search done
trip0_lsb = 1.05
"""


def write(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return path


def test_windows_rise_and_repeat_the_carry_comparators():
    found = cost.windows(cost.Size())
    trips = [cost.TRIPS_LSB[c] for c, _, _ in found]
    print(f"cost: window trips {trips}")
    assert len(found) == 10
    assert trips == sorted(trips)
    assert trips.count(128.0) == 2 and trips.count(16.0) == 2
    assert all(start < cost.TRIPS_LSB[c] - 0.5 for c, start, _ in found)


def test_offset_places_the_trip_against_hand_value():
    # Comparator 1 sinks 8/16 of 128 + 4 LSB and is sourced 8/16 of I_ref
    offset = cost.comparator_wiring(cost.Size(), 0)[4]
    assert offset == pytest.approx((50e-6 - 132 * 50e-6 / 256) / 2, rel=1e-12)


def test_search_drive_ramps_each_window_at_the_rate():
    size = cost.Size(windows=2, comparators=2, window_lsb=2, rate_lsb_us=0.5)
    points, stop, begins = cost.search_drive(size)
    ramps = [(b, e) for (b, _), (e, _) in zip(points[2::3], points[3::3])]
    assert [round(e - b, 9) for b, e in ramps] == [4.0, 4.0]
    assert begins == [b for b, _ in ramps]
    assert stop == points[-1][0]


@pytest.mark.parametrize("change, message", [
    (dict(comparators=9), "comparators"), (dict(nfet_banks=0), "at least one"),
    (dict(windows=0), "windows"), (dict(rate_lsb_us=0), "rate_lsb_us"),
    (dict(codes_points=1), "two points"), (dict(speed_steps=11), "speed_steps"),
    (dict(nfet_banks=1, comparators=4), "too few banks"),
])
def test_bad_sizes_fail(change, message):
    with pytest.raises(ValueError, match=message):
        cost.Size(**change)


def test_log_gives_each_analysis_its_own_share(tmp_path):
    load, results, figures = cost.read_log(write(tmp_path, LOG), "linearity")
    rows = cost.per_analysis(results, "linearity")
    print(f"cost: parsed {load}, {rows}")
    assert load == {"loading_s": 2.5, "expansion_s": 5.0, "parsing_s": 1.5}
    assert rows["op"] == {"iterations": 170, "time_s": 10.0, "points": 0}
    assert rows["search"] == {"iterations": 1900, "time_s": 102.0, "points": 439}
    assert figures == {"trip0_lsb": 1.05}


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("cost: analysis op done", ""), "operating point did not finish"),
    (lambda text: text.replace("cost: analysis search done", ""), "search did not finish"),
    (lambda text: text.replace("Total iterations = 2070", ""), "search has no iterations"),
    (lambda text: text.replace("Netlist parsing time = 1.5", ""), "Netlist parsing"),
    (lambda text: "", "operating point did not finish"),
])
def test_bad_logs_fail(tmp_path, change, message):
    with pytest.raises(cost.CostError, match=message):
        cost.read_log(write(tmp_path, change(LOG)), "linearity")


def test_missing_log_fails(tmp_path):
    with pytest.raises(OSError):
        cost.read_log(tmp_path / "run.log", "linearity")


def test_elements_are_counted_per_cell(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt a x y\nX0 x y y y sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\n"
                     "R0 x y 1\nR1 x y 2\nC0 x y 1f\n.ends\n.subckt b x\nX1 x a\n.ends\n")
    counts = cost.count_elements(cells)
    assert counts == {"a": {"devices": 1, "resistors": 2, "capacitors": 1},
                      "b": {"devices": 0, "resistors": 0, "capacitors": 0}}
    cells.write_text("* nothing\n")
    with pytest.raises(cost.CostError, match="no subcircuit"):
        cost.count_elements(cells)


def test_deck_instantiates_the_size():
    text = cost.deck(cost.Size(), "linearity")
    assert cost.instances(text) == {"mirror_bank_n": 4, "mirror_bank_p": 4, "comparator": 8}
    assert text.count("meas tran trip") == 10


def test_unknown_bench_fails():
    with pytest.raises(SystemExit):
        cost.main(["--benches", "nobench"])


def test_collapsed_rails_keep_the_port_and_signal_resistors():
    text = ("* cell\n.subckt c IN VSS\nR0 VSS VSS__a 1\nR1 VSS__a VSS__b 2\n"
            "R2 IN IN__x 5\nR3 IN__x VSS__b 7\nX0 IN__x VSS__b VSS__a VSS__a "
            "sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\n.ends\n")
    collapsed = cost.collapse_rails(text)
    print(collapsed)
    assert "R0" not in collapsed and "R1" not in collapsed
    assert "R2 IN IN__x 5" in collapsed
    assert "R3 IN__x VSS 7" in collapsed
    assert "X0 IN__x VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5" in collapsed


def test_collapsed_rails_need_the_signoff_netlists(tmp_path):
    with pytest.raises(cost.CostError, match="run make signoff first"):
        cost.write_collapsed(tmp_path / "none", tmp_path / "out")
