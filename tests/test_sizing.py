"""Sizing study tests"""

import math

import pytest

from spangen.sizing import budget, constraints, unit_pair
from spangen.sizing.runs import RunError, Unit, read_figures, read_table
from spangen.sizing.unit_pair import Candidate

N_UNIT = Unit("n", 2, 4.0, 20.0)
P_UNIT = Unit("p", 2, 8.0, 20.0)


def window(err):
    return {("ss", 85.0): constraints.WindowResult(err, 2.0, 1.7, 1.0, 2.8, 25e-6),
            ("ff", -40.0): constraints.WindowResult(0.0, 2.0, 1.6, 0.9, 2.8, 25e-6)}


def candidate(unit=N_UNIT, sigma=0.25, area=1000.0, settle=5.0, err=0.05, stage=1):
    return Candidate(unit, stage, {-40: sigma, 27: sigma * 0.8}, area,
                     settle=None if unit.polarity == "p" or stage == 2 else
                     {("ss", -40.0): settle, ("tt", 27.0): 1.0},
                     window=None if stage == 2 else window(err))


# constraints of one candidate

def test_matching_bound_just_inside_and_just_past_the_budget():
    # The bound of 640 samples is 1 + 1.2816/sqrt(2 * 639) times the sample sigma
    limit = math.sqrt(2) * 0.002 * 100 / (1 + 1.2816 / math.sqrt(2 * 639))
    assert candidate(sigma=limit * 0.999).failures(0.002) == []
    assert candidate(sigma=limit * 1.001).failures(0.002) == ["matching"]


def test_matching_takes_the_worse_temperature():
    limit = math.sqrt(2) * 0.002 * 100
    cold = Candidate(N_UNIT, 2, {-40: limit * 1.01, 27: limit * 0.5}, 1.0)
    warm = Candidate(N_UNIT, 2, {-40: limit * 0.5, 27: limit * 1.01}, 1.0)
    assert cold.failures(0.002) == ["matching"]
    assert warm.failures(0.002) == ["matching"]


def test_settling_just_past_the_limit_fails():
    assert candidate(settle=9.99).failures(0.01) == []
    assert candidate(settle=10.01).failures(0.01) == ["settling"]
    assert candidate(settle=math.inf).failures(0.01) == ["settling"]


def test_window_just_past_the_limit_fails():
    assert candidate(err=0.0999).failures(0.01) == []
    assert candidate(err=0.1001).failures(0.01) == ["window"]


def test_unreadable_figures_never_pass():
    with pytest.raises(ValueError):
        candidate(settle=math.nan).failures(0.01)
    with pytest.raises(ValueError):
        candidate(err=math.nan).failures(0.01)
    for sigma in ({-40: math.nan, 27: 0.1}, {-40: 0.1, 27: math.nan}):
        with pytest.raises(ValueError, match="not a number"):
            Candidate(N_UNIT, 2, sigma, 1.0).failures(0.01)


# choice of unit

def test_smallest_passing_unit_in_both_orders():
    small = candidate(area=500.0, sigma=0.2)
    large = candidate(Unit("n", 3, 4.0, 20.0), area=900.0, sigma=0.2)
    for order in ([small, large], [large, small]):
        assert unit_pair.smallest(order, "n", 0.002) is small


def test_smallest_skips_a_failing_smaller_unit():
    small = candidate(area=500.0, sigma=0.4)
    large = candidate(Unit("n", 3, 4.0, 20.0), area=900.0, sigma=0.2)
    assert unit_pair.smallest([small, large], "n", 0.002) is large
    assert unit_pair.smallest([small], "n", 0.002) is None


def point(sigma1, sigma2, passed):
    return budget.YieldPoint(sigma1, sigma2, 1000, passed)


def test_choose_takes_the_least_total_area():
    stage1 = [candidate(N_UNIT, sigma=0.27, area=1000.0),
              candidate(Unit("n", 3, 4.0, 20.0), sigma=0.19, area=1500.0),
              candidate(P_UNIT, sigma=0.27, area=2000.0),
              candidate(Unit("p", 3, 8.0, 20.0), sigma=0.19, area=3000.0)]
    stage2 = [candidate(Unit("n", 1, 2.0, 20.0), sigma=2.5, area=100.0, stage=2),
              candidate(Unit("n", 2, 4.0, 20.0), sigma=1.0, area=400.0, stage=2),
              candidate(Unit("p", 1, 2.0, 20.0), sigma=2.5, area=100.0, stage=2),
              candidate(Unit("p", 2, 4.0, 20.0), sigma=1.0, area=400.0, stage=2)]
    loose1 = point(0.002, 0.01, 985)
    loose2 = point(0.0014, 0.02, 985)
    failing = point(0.002, 0.02, 975)
    for points in ([loose1, loose2, failing], [failing, loose2, loose1]):
        (area, chosen, picks), options = unit_pair.choose(stage1, stage2, points)
        assert chosen is loose1
        assert area == 1000 + 2000 + 400 + 400
        assert len(options) == 2


def test_choose_fails_when_nothing_meets_the_budget():
    with pytest.raises(RunError, match="no budget point"):
        unit_pair.choose([candidate(sigma=0.5)], [], [point(0.002, 0.01, 1000)])


# decks and hand value

def test_pair_deck_senses_each_polarity():
    n_deck = unit_pair.pair_deck(N_UNIT, 2, 3.125e-6, "pairs")
    p_deck = unit_pair.pair_deck(P_UNIT, 2, 3.125e-6, "pairs")
    assert "Iin0 vdd in0" in n_deck and "(i(vs1) /" in n_deck
    assert "Iin0 in0 0" in p_deck and "(-i(vs1) /" in p_deck
    assert n_deck.count("print ratio_err_pct_") == 2


def test_pair_cell_repeats_units_without_multiplier():
    cell = unit_pair.pair_cell(N_UNIT, 3, "pairs")
    assert cell.count(" VSS VSS unit_ns2_w4_l20\n") == 6
    assert " m=" not in cell.split(".ends unit_ns2_w4_l20")[1]


def test_hand_sigma_against_written_out_value():
    # nfet A_VT 8.2 mV um, 2 x 4 x 20 um of gate, gm/Id 10 per volt
    hand = math.sqrt(2) * 10 * 8.2e-3 / math.sqrt(2 * 4 * 20) * 100
    assert unit_pair.hand_sigma_pct(N_UNIT, 10.0) == pytest.approx(hand, rel=1e-9)
    assert unit_pair.a_vt("p") == pytest.approx(12e-3)


def test_planned_runs_stay_inside_the_cap():
    planned = unit_pair.planned_runs()
    print(f"test_sizing: {planned} runs planned")
    assert 0 < planned <= unit_pair.MAX_RUNS


def test_unit_subckt_stacks_devices():
    text = Unit("n", 3, 4.0, 20.0).subckt()
    assert "XM0 m0 G S B" in text and "XM1 m1 G m0 B" in text and "XM2 D G m1 B" in text


def test_array_area_grows_with_the_unit():
    assert N_UNIT.array_area_um2(96) < Unit("n", 3, 4.0, 20.0).array_area_um2(96)
    assert N_UNIT.array_area_um2(16) < N_UNIT.array_area_um2(96)


# run outputs

def test_missing_or_garbled_figures_fail(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("ratio = 0.1\nother = nan\n")
    assert read_figures(log, ["ratio"]) == {"ratio": 0.1}
    with pytest.raises(RunError, match="missing"):
        read_figures(log, ["ratio", "absent"])
    with pytest.raises(RunError, match="nan"):
        read_figures(log, ["other"])
    log.write_text("ratio = 0.1\nratio = 0.2\n")
    with pytest.raises(RunError, match="twice"):
        read_figures(log, ["ratio"])
    with pytest.raises(FileNotFoundError):
        read_figures(tmp_path / "none.log", ["ratio"])


def test_ragged_or_empty_tables_fail(tmp_path):
    table = tmp_path / "data.txt"
    table.write_text("1 2\n3\n")
    with pytest.raises(RunError, match="columns"):
        read_table(table, 2)
    table.write_text("")
    with pytest.raises(RunError, match="empty"):
        read_table(table, 2)
    with pytest.raises(RunError, match="missing"):
        read_table(tmp_path / "none.txt", 2)


# model yield

def test_yield_lower_bound_against_hand_value():
    # 975 of 1000: 0.975 - 1.2816 sqrt(0.975 x 0.025 / 1000) = 0.96867
    assert point(0.002, 0.01, 975).lower == pytest.approx(0.96867, abs=1e-5)
    assert budget.sigma_upper(0.2, 641) == pytest.approx(0.2 * (1 + 1.2816 / math.sqrt(1280)))
    with pytest.raises(ValueError):
        budget.sigma_upper(0.2, 1)


def test_model_yield_is_repeatable_and_falls_with_sigma():
    perfect = budget.model_yield(0.0, 0.0, samples=20, seed=1)
    assert perfect.fraction == 1.0
    first = budget.model_yield(0.01, 0.05, samples=20, seed=1)
    second = budget.model_yield(0.01, 0.05, samples=20, seed=1)
    assert first == second
    assert first.fraction < 0.5


def test_report_names_its_run_and_the_chosen_units(tmp_path):
    stage1 = [candidate(Unit("n", 3, 2.0, 20.0), sigma=0.2, area=1500.0),
              candidate(P_UNIT, sigma=0.25, area=2000.0)]
    stage2 = [candidate(Unit("n", 1, 2.0, 20.0), sigma=2.0, area=100.0, stage=2),
              candidate(Unit("p", 1, 2.0, 20.0), sigma=2.0, area=110.0, stage=2)]
    points = [point(0.002, 0.015, 995), point(0.002, 0.02, 900)]
    choice, options = unit_pair.choose(stage1, stage2, points)
    checks = [(N_UNIT, 2.3, 0.21, 0.23)]
    report = unit_pair.write_report(tmp_path, "make sizing", "abc1234", stage1, stage2, checks,
                                    points, choice, options, 10)
    text = report.read_text()
    assert "commit abc1234" in text and "10 ngspice runs" in text
    assert "| stage 1, NMOS | ns3_w2_l20 |" in text
    assert "| ns3_w2_l20 | ss 85 C | 0.0500 |" in text
    assert (tmp_path / "yield.png").stat().st_size > 0


def test_guide_tables_match_the_run_record():
    from pathlib import Path

    doc = Path(__file__).resolve().parents[1] / "doc"
    record = set((doc / "sizing" / "results.md").read_text().splitlines())
    guide = (doc / "sizing.md").read_text()
    section = guide[guide.index("## Candidates"):guide.index("## Settling and window")]
    rows = [line for line in section.splitlines() if line.startswith("| ") and "---" not in line]
    print(f"test_sizing: {len(rows)} candidate rows in the guide")
    assert len(rows) == 2 + 24 + 14
    assert [row for row in rows if row not in record] == []
