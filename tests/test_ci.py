"""CI bound and verdict tests"""

import subprocess
from pathlib import Path

import pytest

CI = Path(__file__).resolve().parent.parent / ".ci"


def run(script, *args):
    result = subprocess.run(["bash", str(CI / script), *map(str, args)],
                            capture_output=True, text=True, timeout=120)
    print(f"ci: {script} {' '.join(map(str, args))} -> {result.returncode}: {result.stdout.strip()}")
    return result


def test_bound_expired():
    result = run("bounded", 1, "sleep", 3)
    assert result.returncode == 1
    assert "ran past its bound of 1 s" in result.stdout


def test_bound_just_met():
    result = run("bounded", 3, "sleep", 1)
    assert result.returncode == 0


def test_bound_keeps_failure():
    result = run("bounded", 5, "false")
    assert result.returncode == 1
    assert "ran past" not in result.stdout


def test_bound_without_command():
    assert run("bounded", 5).returncode != 0


@pytest.mark.parametrize("last, accepted", [
    ("SIGNOFF PASS primitives (signed off)", True),
    ("SIGNOFF OPEN primitives (not signed off): 4 passed; open: spec", True),
    ("SIGNOFF FAIL primitives (not signed off): 4 passed; failed: spec", False),
    ("SIGNOFF PARTIAL primitives", False),
    ("SIGNOFF ERROR primitives", False),
    ("Traceback (most recent call last):", False),
    ("", False),
])
def test_verdict(tmp_path, last, accepted):
    log = tmp_path / "signoff.log"
    log.write_text(f"signoff 1.6c: primitives\nPASS  lock\n{last}\n")
    assert (run("verdict", log).returncode == 0) is accepted


def test_verdict_pass_not_last(tmp_path):
    log = tmp_path / "signoff.log"
    log.write_text("SIGNOFF PASS primitives\nSIGNOFF FAIL primitives\n")
    assert run("verdict", log).returncode == 1


def test_verdict_missing_log(tmp_path):
    assert run("verdict", tmp_path / "absent.log").returncode == 1
    empty = tmp_path / "empty.log"
    empty.write_text("")
    assert run("verdict", empty).returncode == 1
