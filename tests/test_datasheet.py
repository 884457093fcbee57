"""Datasheet page tests"""

import shutil
import statistics
from pathlib import Path

import pytest

from spangen import datasheet
from spangen.datasheet import DatasheetError, Row

CASE = Path(__file__).resolve().parent / "cases" / "datasheet"
BLOCK = "case_pair"
SIGNOFF = Path("results/signoff/cases")
RCX = Path("results/cace/case_pair/rcx/RUN_2026-01-01_00-00-00")


@pytest.fixture
def case(tmp_path):
    root = tmp_path / "case"
    shutil.copytree(CASE, root)
    return root


def page_of(root, images=False):
    print(f"datasheet: page of {BLOCK} from {root}")
    return datasheet.render(datasheet.build_page(root, BLOCK, build="results", images=images))


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} not in {path}"
    path.write_text(text.replace(old, new, 1))


def test_case_page(case):
    assert page_of(case) == (CASE / "expected.md").read_text()


def test_case_hand_figures(case):
    page = datasheet.build_page(case, BLOCK, build="results", images=False)
    figures = {(name, f.runner): f for name, found in page.figures.items() for f in found}

    # Worst nominal value is 0.062 at ss 85 C, 0.038 from the upper limit
    mean = figures[("c_ratio_mean", "signoff 1.6c (layout)")]
    assert (mean.value, mean.where) == (0.062, "ss temp=85")
    assert mean.margin == pytest.approx(0.038)

    # CACE rcx samples 0.1, -0.2, 0.25 % have a sigma of sqrt(0.105 / 2)
    samples = datasheet.cace_samples(case / RCX, page.rows[1])
    assert samples == pytest.approx([0.1, -0.2, 0.25])
    assert statistics.stdev(samples) == pytest.approx((0.105 / 2) ** 0.5)


def test_case_histogram(case):
    page_of(case, images=True)
    image = case / "blocks" / BLOCK / "c_ratio_sigma_hist.png"
    print(f"datasheet: histogram {image}")
    assert image.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_main_writes_page(case, capsys):
    assert datasheet.main([BLOCK, "--root", str(case), "--build", "results"]) == 0
    assert (case / "blocks" / BLOCK / "datasheet.md").read_text().startswith(f"# {BLOCK}\n")


def test_main_fails_clearly(case, capsys):
    (case / SIGNOFF / "spec" / "values.csv").unlink()
    assert datasheet.main([BLOCK, "--root", str(case), "--build", "results"]) == 1
    assert "no signoff values" in capsys.readouterr().err
    assert not (case / "blocks" / BLOCK / "datasheet.md").exists()


def test_missing_values(case):
    (case / SIGNOFF / "spec" / "values.csv").unlink()
    with pytest.raises(DatasheetError, match="no signoff values"):
        page_of(case)


def test_missing_cace_summary(case):
    (case / RCX / "summary.md").unlink()
    with pytest.raises(DatasheetError, match="no CACE summary"):
        page_of(case)


def test_no_cace_run(case):
    shutil.rmtree(case / "results/cace/case_pair/schematic")
    with pytest.raises(DatasheetError, match="no CACE run under"):
        page_of(case)


@pytest.mark.parametrize("old, new, message", [
    ("ss temp=85,0.062,%,layout", "ss temp=85,0.06x2,%,layout", "is not a number"),
    ("ss temp=85,0.062,%,layout", "ss temp=85,0.062,%", "4 fields, not 5"),
    ("ss temp=85,0.062,%,layout", "ss temp=85,nan,%,layout", "not a finite number"),
])
def test_garbled_values_row(case, old, new, message):
    edit(case / SIGNOFF / "spec" / "values.csv", old, new)
    with pytest.raises(DatasheetError, match=message):
        page_of(case)


def test_garbled_cace_row(case):
    edit(case / RCX / "summary.md", "| ngspice | ratio_sigma |", "| ratio_sigma |")
    with pytest.raises(DatasheetError, match="9 cells, not 10"):
        page_of(case)


def test_garbled_table_row(case):
    edit(case / SIGNOFF / "spec" / "table.md", "| tt, sigma of 3 samples |", "|")
    with pytest.raises(DatasheetError, match="cells, not 8"):
        page_of(case)


def test_figure_without_unit(case):
    edit(case / SIGNOFF / "spec" / "values.csv", "ss temp=85,0.062,%,layout", "ss temp=85,0.062,,layout")
    with pytest.raises(DatasheetError, match="has no unit"):
        page_of(case)


def test_cace_figure_without_unit(case):
    edit(case / RCX / "summary.md", "0.061 %", "0.061")
    with pytest.raises(DatasheetError, match="is not in '%'"):
        page_of(case)


def test_limit_row_without_unit(case):
    edit(case / "signoff" / "cases.limits.toml", 'unit = "dB"\n', "")
    with pytest.raises(DatasheetError, match="other_gain .* has no unit"):
        page_of(case)


BOTH = Row("both", None, "b.x", "", "%", minimum=-0.1, maximum=0.1)
UPPER = Row("upper", None, "b.x", "", "%", maximum=0.3)
LOWER = Row("lower", None, "b.x", "", "dB", minimum=40)


@pytest.mark.parametrize("row, values, expected", [
    (BOTH, [(-0.045, "a"), (0.062, "b")], (0.062, "b")),
    (BOTH, [(-0.07, "a"), (0.062, "b")], (-0.07, "a")),
    (UPPER, [(0.2, "a"), (0.25, "b")], (0.25, "b")),
    (LOWER, [(45.0, "a"), (41.0, "b")], (41.0, "b")),
])
def test_worst_both_orders(row, values, expected):
    assert datasheet.worst(row, values) == expected
    assert datasheet.worst(row, list(reversed(values))) == expected


def test_worst_of_nothing():
    with pytest.raises(DatasheetError, match="no measured value"):
        datasheet.worst(UPPER, [])


def test_margin_past_limit():
    assert UPPER.margin(0.31) == pytest.approx(-0.01)
    assert BOTH.margin(-0.11) == pytest.approx(-0.01)
    assert LOWER.margin(39.0) == pytest.approx(-1.0)


def test_worst_disagrees_with_table(case):
    edit(case / SIGNOFF / "spec" / "values.csv", "ss temp=85,0.062,", "ss temp=85,0.05,")
    with pytest.raises(DatasheetError, match="worst 0.05 of values.csv, 0.062 in table.md"):
        page_of(case)


def test_table_row_order(case):
    edit(case / SIGNOFF / "spec" / "table.md", "gain of another block", "gain of a third block")
    with pytest.raises(DatasheetError, match="is not row other_gain"):
        page_of(case)


def test_cace_limit_differs(case):
    edit(case / RCX / "summary.md", "0.3 %", "0.2 %")
    with pytest.raises(DatasheetError, match="differs from the locked 0.3"):
        page_of(case)


def test_cace_parameter_missing(case):
    edit(case / RCX / "summary.md", "| c_ratio_mean |", "| c_ratio_average |")
    with pytest.raises(DatasheetError, match="has no parameter c_ratio_mean"):
        page_of(case)


def test_cace_wrong_source(case):
    edit(case / RCX / "summary.md", "**netlist source**: rcx", "**netlist source**: layout")
    with pytest.raises(DatasheetError, match="ran on the layout netlist, not rcx"):
        page_of(case)


def test_cace_physical_check_skipped_on_rcx(case):
    edit(case / RCX / "summary.md", "| 0 | 0 | Pass ✅ |\n| LVS", "| 0 | \u200b | Skip 🟧 |\n| LVS")
    with pytest.raises(DatasheetError, match="KLayout DRC has no error count"):
        page_of(case)


def test_cace_row_skipped(case):
    edit(case / RCX / "summary.md", "| 0.3 % | 0.180 % | Pass ✅ |", "| 0.3 % | \u200b | Skip 🟧 |")
    with pytest.raises(DatasheetError, match="c_ratio_sigma: no measured value"):
        page_of(case)


def test_signoff_sample_missing(case):
    shutil.rmtree(case / SIGNOFF / "spec" / "pair_c" / "tt_sample_3")
    with pytest.raises(DatasheetError, match="2 sample runs .* not 3"):
        page_of(case)


def test_signoff_sample_unparsed(case):
    edit(case / SIGNOFF / "spec" / "pair_c" / "tt_sample_2" / "run.log", "ratio_err_pct = -2.0e-01",
         "ratio_err_pct = failed")
    with pytest.raises(DatasheetError, match="0 values of ratio_err_pct, not one"):
        page_of(case)


def test_cace_sample_missing(case):
    shutil.rmtree(case / RCX / "parameters" / "c_ratio_sigma" / "run_0" / "run_2")
    with pytest.raises(DatasheetError, match="CACE ran 2 samples of c_ratio_sigma"):
        page_of(case)


@pytest.mark.parametrize("stamp", ["results/signoff/cases.run", "results/cace/case_pair/rcx.run"])
def test_missing_stamp(case, stamp):
    (case / stamp).unlink()
    with pytest.raises(DatasheetError, match="no record of the run"):
        page_of(case)


def test_garbled_stamp(case):
    edit(case / "results/cace/case_pair/schematic.run", "commit = 1234abc", "commit 1234abc")
    with pytest.raises(DatasheetError, match="garbled line"):
        page_of(case)


def test_stamp_without_runner(case):
    edit(case / "results/cace/case_pair/rcx.run", "runner = CACE 2.13.0\n", "")
    with pytest.raises(DatasheetError, match="has no runner"):
        page_of(case)


@pytest.mark.parametrize("cace_value, sentence", [
    ("0.023 %", "They differ by 0.039 %, more than the row's margin of 0.038 %."),
    ("0.025 %", "differ by 0.037 %, inside the row's margin of 0.038 %."),
])
def test_runners_compared_at_margin(case, cace_value, sentence):
    # The signed-off 0.062 % leaves 0.038 % of margin; CACE reads a value just past it or just inside
    edit(case / RCX / "summary.md", "0.061 %", cace_value)
    edit(case / RCX / "summary.md", "-0.044 %", "-0.010 %")
    assert sentence in page_of(case)


def test_failing_row_said_plainly(case):
    for path, old, new in [(SIGNOFF / "spec" / "values.csv", "ss temp=85,0.062,", "ss temp=85,0.12,"),
                           (SIGNOFF / "spec" / "table.md", "| 0.062 |", "| 0.12 |")]:
        edit(case / path, old, new)
    assert "c_ratio_mean fails its limit in signoff by 0.02 %." in page_of(case)


def test_block_in_no_configuration(case):
    edit(case / "signoff" / "cases.toml", '["case_pair"]', '["other_block"]')
    with pytest.raises(DatasheetError, match="cell of 0 signoff configurations"):
        page_of(case)


def test_mismatch_script_sigma():
    script = Path(__file__).resolve().parent.parent / "cace" / "mismatch.py"
    namespace = {}
    exec(compile(script.read_text(), str(script), "exec"), namespace)
    result = namespace["postprocess"]({"ratio_err": [0.001, -0.002, 0.0025]}, {})
    assert result["ratio_sigma"] == [pytest.approx((0.105e-4 / 2) ** 0.5)]
    with pytest.raises(ValueError, match="at least two samples"):
        namespace["postprocess"]({"ratio_err": [0.001]}, {})
