# Stand-in for CACE in the smoke tests: copies SMOKE_SUMMARY into a run folder
import os
import shutil
import sys
from pathlib import Path

args = sys.argv[1:]
run_path = Path(args[args.index("--run-path") + 1])
summary = os.environ.get("SMOKE_SUMMARY")
if summary:
    folder = run_path / "RUN_2026-01-01_00-00-00"
    folder.mkdir(parents=True)
    shutil.copy(summary, folder / "summary.md")
print("fake cace:", " ".join(args))
sys.exit(int(os.environ.get("SMOKE_STATUS", "0")))
