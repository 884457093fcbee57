"""CACE smoke run tests"""

import shutil
import sys
from pathlib import Path

import pytest

from spangen import cacesmoke
from spangen.datasheet import DatasheetError

TESTS = Path(__file__).resolve().parent
CASE = TESTS / "cases" / "datasheet"
SMOKE = TESTS / "cases" / "cacesmoke"
SUMMARIES = CASE / "results" / "cace" / "case_pair"
SCHEMATIC = SUMMARIES / "schematic" / "RUN_2026-01-01_00-00-00" / "summary.md"
RCX = SUMMARIES / "rcx" / "RUN_2026-01-01_00-00-00" / "summary.md"
FAKE = [sys.executable, str(SMOKE / "fake_cace.py")]


@pytest.fixture
def case(tmp_path):
    root = tmp_path / "case"
    shutil.copytree(CASE, root)
    shutil.copy(SMOKE / "case_pair.yaml", root / "blocks" / "case_pair" / "cace" / "case_pair.yaml")
    return root


def run(root, monkeypatch, summary=None, status=0):
    if summary is None:
        monkeypatch.delenv("SMOKE_SUMMARY", raising=False)
    else:
        monkeypatch.setenv("SMOKE_SUMMARY", str(summary))
    monkeypatch.setenv("SMOKE_STATUS", str(status))
    cacesmoke.smoke(root, "case_pair", FAKE, 1, build="results")


def test_nominal_parameter():
    # Skips the physical check and the mismatch parameter
    assert cacesmoke.nominal_parameter(SMOKE / "case_pair.yaml") == "c_ratio_mean"


def test_no_nominal_parameter(tmp_path):
    sheet = tmp_path / "sheet.yaml"
    text = (SMOKE / "case_pair.yaml").read_text()
    sheet.write_text(text[:text.index("  c_ratio_mean:")])
    with pytest.raises(DatasheetError, match="no nominal ngspice parameter"):
        cacesmoke.nominal_parameter(sheet)


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("parameters: [a, b\n", "cannot read"),
    ("name: x\n", "has no parameters"),
])
def test_unreadable_sheet(tmp_path, text, message):
    sheet = tmp_path / "sheet.yaml"
    if text is not None:
        sheet.write_text(text)
    with pytest.raises(DatasheetError, match=message):
        cacesmoke.nominal_parameter(sheet)


def test_smoke_passes(case, monkeypatch, capsys):
    run(case, monkeypatch, SCHEMATIC)
    assert "c_ratio_mean = 0 % on the schematic, pass" in capsys.readouterr().out


def test_cace_fails(case, monkeypatch):
    with pytest.raises(DatasheetError, match="CACE exited with 1 on c_ratio_mean"):
        run(case, monkeypatch, SCHEMATIC, status=1)


def test_no_summary(case, monkeypatch):
    with pytest.raises(DatasheetError, match="no CACE run under"):
        run(case, monkeypatch)


def test_earlier_run_does_not_count(case, monkeypatch):
    run(case, monkeypatch, SCHEMATIC)
    with pytest.raises(DatasheetError, match="no CACE run under"):
        run(case, monkeypatch)


def test_wrong_source(case, monkeypatch):
    with pytest.raises(DatasheetError, match="not the schematic"):
        run(case, monkeypatch, RCX)


@pytest.mark.parametrize("old, new, message", [
    ("| 0.000 % | Pass ✅ |", "| 0.000 % | Fail ❌ |", "has the status 'Fail ❌'"),
    ("| -0.000 % | ​ | ​ | 0.1 % | 0.000 % |", "| ​ | ​ | ​ | 0.1 % | ​ |", "no measured value"),
    ("| c_ratio_mean | ngspice |", "| c_ratio_mean |", "9 cells, not 10"),
    ("| c_ratio_mean | ngspice |", "| c_ratio_average | ngspice |", "has no parameter c_ratio_mean"),
    ("| -0.1 % |", "| -0.2 % |", "differs from the locked"),
])
def test_bad_summary(case, monkeypatch, tmp_path, old, new, message):
    summary = tmp_path / "summary.md"
    text = SCHEMATIC.read_text()
    assert old in text
    summary.write_text(text.replace(old, new, 1))
    with pytest.raises(DatasheetError, match=message):
        run(case, monkeypatch, summary)


def test_main_reports_failure(case, monkeypatch, capsys):
    monkeypatch.setenv("SMOKE_STATUS", "2")
    status = cacesmoke.main(["case_pair", "--root", str(case), "--cace", " ".join(FAKE)])
    assert status == 1
    assert "cacesmoke: FAIL, case_pair: CACE exited with 2" in capsys.readouterr().out


def test_main_without_datasheets(tmp_path, capsys):
    assert cacesmoke.main(["--root", str(tmp_path)]) == 1
    assert "no block has a CACE datasheet" in capsys.readouterr().out
