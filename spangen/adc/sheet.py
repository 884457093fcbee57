"""Datasheet page of a stage"""

import argparse
import json
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import pictures

CORNERS = ("tt", "ss", "ff")
TEMPERATURES = (-40, 27, 85)
BENCHES = ("measure", "held")

# Bench measure solves every state of benches window and stage and prints their figures,
# so the page reads their rows from the runs of measure
READ_FROM = {"stage": "measure", "window": "measure"}
FIGURE = re.compile(r"^(\w+) = ([-+\d.eE]+)\s*$")

PORTS = (
    ("IIN", "in", "input current into the nfet input diode"),
    ("IREF", "in", "reference current I_ref (50 uA), drawn out of the pfet reference diode"),
    ("IBN", "in", "one unit (I_ref/16) into the nfet cascode bias"),
    ("IBP", "in", "one unit drawn out of the pfet cascode bias"),
    ("IB1 to IB4", "in", "one stage-2 unit (I_ref/256) into each comparator's bias"),
    ("RES", "out", "residue, I_in less the weights of the set bits, to be sourced by stage 2"),
    ("D1 to D4", "out", "bits, D1 the most significant"),
    ("VDD", "supply", "3.3 V"),
    ("VSS", "supply", "ground, bulk of every nfet and the guard rings"),
)

INFORMATION = (("measure", "res_min_v", "V", "lowest RES where the residue is read"),
               ("measure", "res_max_v", "V", "highest RES where the residue is read"),
               ("measure", "residue_err_at_lsb", "LSB", "input at the largest residue error"),
               ("measure", "i_vdd_ua", "uA", "supply current at 255.5 LSB"),
               ("measure", "predict_span_lsb", "LSB", "largest trip balance less held balance, which the copy gain scales"),
               ("measure", "iterations_max", "", "most Newton iterations of one warm state"),
               ("held", "held_trip_lsb", "LSB", "comparator 1's rising trip by its servo"),
               ("held", "held_timepoints", "", "transient time points of the ten holds"))


class SheetError(Exception):
    pass


@dataclass
class Row:
    name: str
    bench: str
    figure: str
    unit: str
    about: str
    low: float = None
    high: float = None


def rows(config="signoff/primitives.toml", cell="stage1"):
    """The project's rows of the stage, from the configuration that holds them."""
    found = []
    for spec in tomllib.loads(Path(config).read_text())["spec"]:
        if spec.get("cell") != cell:
            continue
        bench, figure = spec["figure"].split(".")
        found.append(Row(spec["name"], bench, figure, spec["unit"], spec["about"], spec.get("min"), spec.get("max")))
    if not found:
        raise SheetError(f"{config} has no rows of {cell}")
    return found


def run_figures(folder, bench, corner, temp):
    """Figures one run of a bench printed, read from its ngspice log and its post script's."""
    logs = sorted((Path(folder) / f"{bench}-{corner}-{temp}" / "spec" / bench).glob("*/run.log"))
    if len(logs) != 1:
        raise SheetError(f"{folder}: {len(logs)} logs of {bench} at {corner}, {temp} C, one expected")
    figures = {}
    for log in (logs[0], logs[0].with_name("post.log")):
        if not log.is_file():
            continue
        for line in log.read_text().splitlines():
            match = FIGURE.match(line.strip())
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def finished(folder, bench, corner, temp):
    """A run whose summary signoff wrote without pointing at a failure in its log."""
    summary = Path(folder) / f"{bench}-{corner}-{temp}.txt"
    text = summary.read_text() if summary.is_file() else ""
    return "Not a sign-off" in text and "; see " not in text


def collect(folder, partial=False):
    """Figures of every bench at the nine corner-temperatures.

    With partial, a run that left no log is left out and named in the returned list,
    so that the page can say which runs it lacks; a log that lacks a figure still fails.
    """
    figures, missing = {}, []
    for bench in BENCHES:
        for corner in CORNERS:
            for temp in TEMPERATURES:
                if partial and not finished(folder, bench, corner, temp):
                    missing.append((bench, corner, temp))
                    continue
                figures[bench, corner, temp] = run_figures(folder, bench, corner, temp)
    return (figures, missing) if partial else figures


def worst(row, figures):
    """The value and place nearest its limit, or past it; a missing figure fails."""
    values = []
    for (bench, corner, temp), found in figures.items():
        if bench != READ_FROM.get(row.bench, row.bench):
            continue
        if row.figure not in found:
            raise SheetError(f"{row.bench} at {corner}, {temp} C printed no {row.figure}")
        values.append((found[row.figure], f"{corner}, {temp} C"))
    if not values:
        raise SheetError(f"no run of {row.bench} holds {row.figure}")
    if row.high is not None:
        return max(values)
    return min(values)


def spread(bench, figure, figures, runs=len(CORNERS) * len(TEMPERATURES)):
    values = [found[figure] for (name, _, _), found in figures.items() if name == bench and figure in found]
    if len(values) != runs:
        raise SheetError(f"{bench} printed {figure} in {len(values)} of {runs} runs")
    return min(values), max(values)


def stamp(path):
    text = Path(path).read_text()
    found = dict(line.split(" = ", 1) for line in text.splitlines() if " = " in line)
    if "command" not in found or "commit" not in found:
        raise SheetError(f"{path} names no command and commit")
    return found["command"], found["commit"]


def physical(report_path, cell):
    report = json.loads(Path(report_path).read_text())
    lines = []
    for check in ("drc", "lvs", "pex"):
        items = [item for item in report["checks"][check]["items"] if item["name"] == cell]
        if len(items) != 1:
            raise SheetError(f"{report_path}: {check} has no item for {cell}")
        lines.append((check, items[0]["status"], items[0]["text"]))
    return lines, report["figures"][f"{cell}.area_um2"]


def page(cell="stage1", build="build", config="signoff/primitives.toml", partial=False):
    folder = Path(build) / cell
    if partial:
        figures, missing = collect(folder, partial=True)
    else:
        figures, missing = collect(folder), []
    runs = {key: stamp(folder / f"{key[0]}-{key[1]}-{key[2]}.run") for key in figures}
    signoff_command, signoff_commit = stamp(Path(build) / "signoff" / "primitives.run")
    checks, area = physical(Path(build) / "signoff" / "primitives" / "report.json", cell)

    lines = [f"# {cell}", "",
             "<!-- generated by spangen.adc.sheet from the runs named below, do not edit -->", "",
             "The first 4-bit stage of the converter. An nfet input diode of 16 units with five 16-unit copies "
             "and a pfet reference of 16 units with the steered weights of four comparators and of the residue "
             "lie in one common-centroid array a polarity, each with one dummy ring and its own cascode bias. "
             "Four comparators decide D1 to D4, and switch pairs steer each weight into its node or into a dump "
             "node. The design is described in doc/stage.md.", "",
             "## Ports", "", "| Port | Direction | Description |", "|---|---|---|"]
    lines += [f"| {name} | {direction} | {text} |" for name, direction, text in PORTS]

    lines += ["", "## Specification", "",
              "Every figure is the worst of the runs of make stage-benches on the extracted stage (tt, ss and ff "
              "at -40, 27 and 85 C, VDD 3.3 V), and a row names any of the nine runs that did not finish. These "
              "rows are the project's own. Bench measure solves every state of benches window and stage and "
              "prints their figures. The rows of bench window run in the CI sign-off, and those of benches "
              "stage, measure and held run outside CI.", "",
              "| Row | Min | Max | Unit | Measured | Where | Status |", "|---|---:|---:|---|---:|---|---|"]
    for row in rows(config, cell):
        low = "" if row.low is None else f"{row.low:g}"
        high = "" if row.high is None else f"{row.high:g}"
        source = READ_FROM.get(row.bench, row.bench)
        absent = [f"{corner}, {temp} C" for bench, corner, temp in missing if bench == source]
        if not any(bench == source for bench, _, _ in figures):
            lines.append(f"| {row.name} | {low} | {high} | {row.unit} | | | not run |")
            continue
        value, where = worst(row, figures)
        inside = (row.low is None or value >= row.low) and (row.high is None or value <= row.high)
        status = "met" if inside else "not met"
        if absent:
            status += f" in {9 - len(absent)} of 9 runs; no result at {'; '.join(absent)}"
        lines.append(f"| {row.name} | {low} | {high} | {row.unit} | {value:.4g} | {where} | {status} |")
    lines += ["", "| Figure | Least | Greatest | Unit | Meaning |", "|---|---:|---:|---|---|"]
    for bench, figure, unit, text in INFORMATION:
        if not any(name == bench for name, _, _ in figures):
            continue
        least, greatest = spread(bench, figure, figures, len(CORNERS) * len(TEMPERATURES) - sum(
            1 for name, _, _ in missing if name == bench))
        lines.append(f"| {bench}.{figure} | {least:.6g} | {greatest:.6g} | {unit} | {text} |")

    for part in ("copies", "weights"):
        lines += ["", f"## Placement of the {part}", "", f"![placement of {cell}_{part}](placement_{part}.png)", "",
                  f"## Layout check of the {part}", "", f"![layout check of {cell}_{part}](layoutcheck_{part}.png)"]

    lines += ["", "## Physical checks", "", "| Check | Status | Result |", "|---|---|---|"]
    lines += [f"| {check} | {status} | {text} |" for check, status, text in checks]
    lines += ["", f"The layout covers {area:,.0f} um^2, the trunk channel on the left included."]

    lines += ["", "## Runs", "", "| Figures | Command | Commit |", "|---|---|---|"]
    for (bench, corner, temp), (command, commit) in runs.items():
        lines.append(f"| {bench}, {corner}, {temp} C | `{command}` | {commit} |")
    lines += [f"| physical checks | `{signoff_command}` | {signoff_commit} |",
              f"| pictures | `python -m spangen.adc.sheet {cell} --build {build}` | {signoff_commit} |"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the datasheet page of a stage from its runs")
    parser.add_argument("cell", nargs="?", default="stage1")
    parser.add_argument("--build", default="build")
    parser.add_argument("--partial", action="store_true", help="write the page from the runs that finished")
    args = parser.parse_args(argv)
    try:
        text = page(args.cell, args.build, partial=args.partial)
    except (SheetError, OSError, KeyError) as error:
        print(f"sheet: {args.cell}: {error}", file=sys.stderr)
        return 1
    for path, _ in pictures.write(args.cell, args.build):
        print(f"sheet: picture {path}", flush=True)
    target = Path("blocks") / args.cell / "datasheet.md"
    target.write_text(text)
    print(f"sheet: {target}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
