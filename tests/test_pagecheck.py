"""Stale datasheet page tests"""

import shutil
from pathlib import Path

import pytest

from spangen import pagecheck
from spangen.datasheet import DatasheetError

CASE = Path(__file__).resolve().parent / "cases" / "datasheet"
VALUES = Path("results/signoff/cases/spec/values.csv")
MEAN_LINE = "c_ratio_mean,ss temp=85,0.062,%,layout"
SIGMA_LINE = 'c_ratio_sigma,"tt, sigma of 3 samples",0.2516611478,%,layout'


@pytest.fixture
def case(tmp_path):
    root = tmp_path / "case"
    shutil.copytree(CASE, root)

    # Commit the expected pages as the blocks' pages
    shutil.copy(root / "expected.md", root / "blocks" / "case_pair" / "datasheet.md")
    shutil.copy(root / "expected_bank.md", root / "blocks" / "case_bank" / "datasheet.md")
    return root


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} not in {path}"
    path.write_text(text.replace(old, new, 1))


def fresh(root, mean=None, sigma=None):
    # Write fresh figures of the two case_pair rows into the sign-off run
    if mean is not None:
        edit(root / VALUES, MEAN_LINE, f"c_ratio_mean,ss temp=85,{mean!r},%,layout")
    if sigma is not None:
        edit(root / VALUES, SIGMA_LINE, f'c_ratio_sigma,"tt, sigma of 3 samples",{sigma!r},%,layout')


def check(root, capsys, *blocks):
    status = pagecheck.main([*blocks, "--root", str(root), "--build", "results"])
    out = capsys.readouterr().out
    print(out)
    return status, out


def test_current_pages_pass(case, capsys):
    status, out = check(case, capsys)
    assert status == 0
    assert "case_pair: 2 signoff figures compared" in out
    assert "case_bank: 2 signoff figures compared" in out


@pytest.mark.parametrize("factor, status", [(1.00102, 1), (1.00098, 0), (0.99898, 1), (0.99902, 0), (-1.0, 1)])
def test_relative_bound(case, capsys, factor, status):
    # The page reads 0.062, so the fresh figure sits just past or inside 0.1 % of it, or swaps sign
    fresh(case, mean=0.062 / factor)
    assert check(case, capsys, "case_pair")[0] == status


@pytest.mark.parametrize("factor, status", [(1.00102, 1), (1.00098, 0)])
def test_relative_bound_negative_margin(case, capsys, factor, status):
    # Tighten the row until its page figure breaks the limit
    edit(case / "signoff" / "cases.limits.toml", "min = -0.1\nmax = 0.1\n", "min = -0.1\nmax = 0.05\n")
    fresh(case, mean=0.062 / factor)
    assert check(case, capsys, "case_pair")[0] == status


@pytest.mark.parametrize("mean, sigma, worst", [
    (0.062 * 1.005, 0.2517 * 1.02, "c_ratio_sigma"),
    (0.062 * 1.02, 0.2517 * 1.005, "c_ratio_mean"),
])
def test_worst_row(case, capsys, mean, sigma, worst):
    fresh(case, mean=mean, sigma=sigma)
    status, out = check(case, capsys, "case_pair")
    assert status == 1
    assert out.count("pagecheck: stale") == 2
    assert f"pagecheck: worst, {case}/blocks/case_pair/datasheet.md: row {worst} reads" in out


def test_worst_row_across_pages(case, capsys):
    fresh(case, mean=0.062 * 1.01)
    edit(case / VALUES, "k_weight_err,ss temp=85,0.034,", "k_weight_err,ss temp=85,0.0346,")
    status, out = check(case, capsys)
    assert status == 1
    assert "worst, " in out and "row k_weight_err reads 0.034 on the page and 0.0346" in out


def test_stale_line_names_both_figures(case, capsys):
    fresh(case, mean=0.07)
    status, out = check(case, capsys, "case_pair")
    assert status == 1
    assert "row c_ratio_mean reads 0.062 on the page and 0.07 in the fresh sign-off run" in out


def test_zero_on_page(case, capsys):
    # An exact zero has no last digit to lend a tolerance
    edit(case / "blocks" / "case_pair" / "datasheet.md", "| % | 0.062 | 0.038 | signoff", "| % | 0 | 0.1 | signoff")
    fresh(case, mean=1e-9)
    assert check(case, capsys, "case_pair")[0] == 1


def test_digit():
    assert pagecheck.digit(0.03983) == pytest.approx(1e-5)
    assert pagecheck.digit(3.0) == pytest.approx(1e-3)
    assert pagecheck.digit(-36594.0) == pytest.approx(10.0)
    assert pagecheck.digit(0.0) == 0.0


def test_missing_page(case, capsys):
    (case / "blocks" / "case_pair" / "datasheet.md").unlink()
    status, out = check(case, capsys)
    assert status == 1
    assert "FAIL, case_pair: no datasheet page at" in out


def test_missing_values(case, capsys):
    (case / VALUES).unlink()
    status, out = check(case, capsys, "case_pair")
    assert status == 1
    assert "no signoff values" in out


def test_row_without_fresh_figure(case, capsys):
    edit(case / VALUES, SIGMA_LINE + "\n", "")
    status, out = check(case, capsys, "case_pair")
    assert status == 1
    assert "row c_ratio_sigma reads 0.2517, but the fresh sign-off run has no figure of it" in out


def test_row_missing_from_page(case, capsys):
    page = case / "blocks" / "case_pair" / "datasheet.md"
    lines = [line for line in page.read_text().splitlines(keepends=True)
             if not line.startswith("| c_ratio_sigma |")]
    page.write_text("".join(lines))
    status, out = check(case, capsys, "case_pair")
    assert status == 1
    assert "has no signoff figure of c_ratio_sigma" in out


@pytest.mark.parametrize("old, new, message", [
    ("| % | 0.062 | 0.038 | signoff", "| % | 0.06x2 | 0.038 | signoff", "is not a number"),
    ("| % | 0.062 | 0.038 | signoff", "| % | not measured | | signoff", "is not a number"),
    ("| % | 0.062 | 0.038 | signoff", "| % | 0.062 | signoff", "9 cells, not 10"),
    ("| Parameter | Condition |", "| Parameter | Corner |", "the specification table has the header"),
    ("| Parameter | Condition |", "| Row | Condition |", "0 specification tables, not one"),
])
def test_garbled_page(case, capsys, old, new, message):
    edit(case / "blocks" / "case_pair" / "datasheet.md", old, new)
    with pytest.raises(DatasheetError, match=message):
        pagecheck.compare(case, "case_pair", build="results")
    assert check(case, capsys, "case_pair")[0] == 1


def test_no_datasheet(tmp_path, capsys):
    status, out = check(tmp_path, capsys)
    assert status == 1
    assert "no block has a CACE datasheet" in out


def test_own_row_compared(case, capsys):
    # A row of the project's own configuration is compared like a locked one
    with open(case / "signoff" / "cases.toml", "a") as handle:
        handle.write('\n[[spec]]\nname = "c_held"\nfigure = "pair_c.held_v"\nmax = 0.3\nunit = "V"\n'
                     'cell = "case_pair"\nabout = "held output"\n')
    with open(case / VALUES, "a") as handle:
        handle.write("c_held,ss temp=27,0.021,V,layout\n")
    page = case / "blocks" / "case_pair" / "datasheet.md"
    edit(page, "| c_ratio_sigma | tt, 27 C", "| c_held | ss at 27 C, VDD 3.3 V |  | | 0.3 | V | 0.0211 | 0.2789 "
         "| signoff 1.6c (layout) | ss temp=27 |\n| c_ratio_sigma | tt, 27 C")
    status, out = check(case, capsys, "case_pair")
    assert status == 1
    assert "row c_held reads 0.0211 on the page and 0.021 in the fresh sign-off run" in out
