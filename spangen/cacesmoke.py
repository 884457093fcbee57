"""CACE smoke run of every datasheet"""

import argparse
import shutil
import subprocess
import sys
from pathlib import Path

import yaml

from . import datasheet
from .datasheet import DatasheetError


def nominal_parameter(sheet):
    """The first simulated parameter of a CACE datasheet that draws no mismatch."""
    try:
        data = yaml.safe_load(Path(sheet).read_text())
    except (OSError, yaml.YAMLError) as error:
        raise DatasheetError(f"cannot read {sheet}: {error}") from None
    parameters = data.get("parameters") if isinstance(data, dict) else None
    if not isinstance(parameters, dict):
        raise DatasheetError(f"{sheet} has no parameters")
    for name, parameter in parameters.items():
        tool = parameter.get("tool") if isinstance(parameter, dict) else None
        if not isinstance(tool, dict) or "ngspice" not in tool:
            continue
        conditions = parameter.get("conditions") or {}
        if "mismatch" in conditions or "collate" in tool["ngspice"]:
            continue
        return name
    raise DatasheetError(f"{sheet} has no nominal ngspice parameter")


def limits_row(root, block, name):
    """The locked row that a CACE parameter of the block stands for."""
    config_path, config = datasheet.signoff_config(root, block)
    for row in datasheet.spec_rows(root / config["include"]):
        if row.cell == block and row.name == name:
            return row
    raise DatasheetError(f"{name} is not a row of {block} in {config['include']}")


def check_summary(run_folder, row):
    """Fail unless CACE measured the row on the schematic and it passed."""
    summary = datasheet.latest_run(run_folder) / "summary.md"
    source, figures = datasheet.cace_figures(summary, [row], "CACE")
    if source != "schematic":
        raise DatasheetError(f"{summary} ran on the {source} netlist, not the schematic")
    _, results = datasheet.read_cace_summary(summary)
    status = next(r["Status"] for r in results if r["Parameter"] == row.name)
    if not status.startswith("Pass"):
        raise DatasheetError(f"{summary}: {row.name} has the status {status!r}")
    return figures[row.name].value


def smoke(root, block, cace, jobs, build="build"):
    root = Path(root).resolve()
    sheet = root / "blocks" / block / "cace" / f"{block}.yaml"
    parameter = nominal_parameter(sheet)
    row = limits_row(root, block, parameter)
    run_folder = root / build / "cace" / block / "smoke"

    # Start from an empty folder, so that an earlier run cannot stand in
    shutil.rmtree(run_folder, ignore_errors=True)
    command = [*cace, str(sheet), "-s", "schematic", "-p", parameter, "-j", str(jobs),
               "--run-path", str(run_folder), "--max-runs", "1", "--no-progress-bar"]
    print(f"cacesmoke: {' '.join(command)}", flush=True)
    result = subprocess.run(command, cwd=root)
    if result.returncode != 0:
        raise DatasheetError(f"CACE exited with {result.returncode} on {parameter}")
    value = check_summary(run_folder, row)
    print(f"cacesmoke: {block}: {parameter} = {datasheet.fmt(value)} {row.unit} on the schematic, pass",
          flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="run one nominal parameter of each CACE datasheet")
    parser.add_argument("blocks", nargs="*", help="default: every block with a CACE datasheet")
    parser.add_argument("--root", default=".", help="project folder")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--cace", default=f"{sys.executable} -m cace", help="command that starts CACE")
    args = parser.parse_args(argv)

    names = args.blocks or sorted(p.parent.parent.name for p in Path(args.root).glob("blocks/*/cace/*.yaml"))
    if not names:
        print("cacesmoke: FAIL, no block has a CACE datasheet")
        return 1
    failed = []
    for block in names:
        try:
            smoke(args.root, block, args.cace.split(), args.jobs)
        except DatasheetError as error:
            print(f"cacesmoke: FAIL, {block}: {error}")
            failed.append(block)
    if failed:
        return 1
    print(f"cacesmoke: {len(names)} datasheets ran")
    return 0


if __name__ == "__main__":
    sys.exit(main())
