"""Datasheet pages"""

import argparse
import csv
import importlib
import json
import math
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from . import blocks

GENERATOR = "spangen.datasheet"
SOURCES = ("rcx", "schematic")
CACE_COLUMNS = 10

# CACE data files hold SI values, so a percentage is a fraction, and currents and times
# are in A and s. CACE passes a unit it does not know, such as LSB, through unscaled.
CACE_SCALE = {"%": 100.0, "LSB": 1.0, "nA": 1e9, "uA": 1e6, "us": 1e6}

# CACE's summary rounds its figures to three decimals
CACE_ROUNDING = 5e-4

# Mismatch statistics as signoff defines them, from the mean and the sample sigma
STATISTICS = {
    "sigma": lambda mean, sigma: [sigma],
    "3sigma": lambda mean, sigma: [mean - 3 * sigma, mean + 3 * sigma],
}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# wrdata writes a time column before each vector, so three vectors take six columns
SWEEP_COLUMNS = 6

# A sweep half with fewer points is no curve, and one that ends further than this
# fraction of the input span from where the sweep began was cut short.
SWEEP_MIN_POINTS = 8
SWEEP_CLOSURE = 0.01


class DatasheetError(RuntimeError):
    """An input of the page is missing, garbled or disagrees with another."""


@dataclass(frozen=True)
class Sweep:
    """A rising and falling input sweep that a bench writes into its signoff run folder."""

    bench: str
    corner: str
    temp: int
    file: str
    turn: float
    image: str
    clamp: bool = False

    @property
    def where(self):
        return f"{self.corner} temp={self.temp}"

    def folder(self):
        # signoff names a run folder after its point, with every other character as _
        return re.sub(r"[^\w.+-]", "_", self.where)


# The comparator bench feeds IN with 1 nA per volt of v(drive) and turns the sweep at 500 us
SWEEPS = {
    "comparator": Sweep("cmp", "tt", 27, "cmp_sweep.txt", 500e-6, "cmp_sweep.png", clamp=True),
}

# Figures of the full-scale step that the comparator bench prints in the sweep's run
CLAMP_FIGURES = ("fs_in_low_v", "fs_in_high_v", "fs_supply_ua", "i_q_ua")


@dataclass
class Row:
    name: str
    cell: str
    figure: str
    about: str
    unit: str
    minimum: float = None
    maximum: float = None
    corners: tuple = ()
    temps: tuple = ()
    vdd: float = None
    statistic: str = None
    samples: int = 0
    sample_temp: float = None
    locked: bool = True

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def quantity(self):
        return self.figure.split(".", 1)[1]

    def margin(self, value):
        """Distance from value to the nearest limit, negative when a limit is broken."""
        margins = []
        if self.minimum is not None:
            margins.append(value - self.minimum)
        if self.maximum is not None:
            margins.append(self.maximum - value)
        return min(margins)

    def condition(self):
        supply = f"VDD {self.vdd:g} V" if self.vdd is not None else ""
        if self.samples:
            place = f"{self.corners[0]}, {self.sample_temp:g} C, {self.statistic} of {self.samples} samples"
        else:
            temps = ", ".join(f"{t:g}" for t in self.temps) or "27"
            place = f"{', '.join(self.corners)} at {temps} C"
        return f"{place}, {supply}" if supply else place


@dataclass
class Figure:
    runner: str
    source: str
    value: float
    margin: float
    where: str = ""


@dataclass
class Run:
    runner: str
    command: str
    commit: str


@dataclass
class Page:
    block: str
    description: str
    rows: list
    figures: dict = field(default_factory=dict)
    checks: list = field(default_factory=list)
    runs: list = field(default_factory=list)
    histograms: list = field(default_factory=list)
    ports: list = field(default_factory=list)
    placement: dict = None
    layout_check: dict = None
    sweep: dict = None
    config: str = ""


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{what}: {text!r} is not a finite number")
    return value


# specification rows

def signoff_config(root, block):
    """The signoff configuration whose library holds the block."""
    found = []
    for path in sorted((root / "signoff").glob("*.toml")):
        if path.name.endswith(".limits.toml"):
            continue
        config = tomllib.loads(path.read_text())
        if block in config.get("library", {}).get("cells", []):
            found.append((path, config))
    if len(found) != 1:
        raise DatasheetError(f"{block} is a cell of {len(found)} signoff configurations, not one")
    return found[0]


def spec_rows(limits_path, own=()):
    """The locked rows in the order of the limits file, then the project's own rows.

    own holds the [[spec]] tables of the configuration itself, which take the locked
    corners as every row does.
    """
    if not limits_path.is_file():
        raise DatasheetError(f"no limits file {limits_path}")
    limits = tomllib.loads(limits_path.read_text())
    corners = limits.get("corner", [])
    typical = [c for c in corners if c["process"] == "tt"]
    rows = []
    specs = [(spec, True) for spec in limits.get("spec", [])] + [(spec, False) for spec in own]
    for spec, locked in specs:
        if not spec.get("unit"):
            raise DatasheetError(f"row {spec['name']} of {limits_path} has no unit")
        if "min" not in spec and "max" not in spec:
            raise DatasheetError(f"row {spec['name']} of {limits_path} has no limit")
        if spec.get("samples") and not typical:
            raise DatasheetError(f"row {spec['name']} of {limits_path} has samples but no tt corner")
        if spec.get("samples") and spec.get("statistic") not in STATISTICS:
            raise DatasheetError(f"row {spec['name']} of {limits_path} takes the statistic "
                                 f"{spec.get('statistic')!r}, not one of {', '.join(STATISTICS)}")
        names = [typical[0]["name"]] if spec.get("samples") else [c["name"] for c in corners]
        rows.append(Row(
            name=spec["name"], cell=spec.get("cell"), figure=spec["figure"], about=spec.get("about", ""),
            unit=spec["unit"], minimum=spec.get("min"), maximum=spec.get("max"), corners=tuple(names),
            temps=tuple(spec.get("at", {}).get("temp", ())),
            vdd=corners[0]["vdd"] if corners else None,
            statistic=spec.get("statistic"), samples=spec.get("samples", 0),
            sample_temp=typical[0]["temp"] if typical else None, locked=locked))
    return rows


def config_rows(root, config):
    """Every row that a signoff run of the configuration judges, the locked ones first."""
    return spec_rows(Path(root) / config["include"], config.get("spec", []))


def worst(row, values):
    """The (value, where) pair nearest a limit of the row."""
    if not values:
        raise DatasheetError(f"row {row.name} has no measured value")
    return min(values, key=lambda item: row.margin(item[0]))


def statistic(row, samples):
    """The row's statistic of the samples, the value nearest a limit where it gives two."""
    if row.statistic not in STATISTICS:
        raise DatasheetError(f"row {row.name} takes the statistic {row.statistic!r}, not one of "
                             f"{', '.join(STATISTICS)}")
    if len(samples) < 2:
        raise DatasheetError(f"row {row.name}: a statistic needs two samples or more, not {len(samples)}")
    found = STATISTICS[row.statistic](statistics.fmean(samples), statistics.stdev(samples))
    return worst(row, [(value, "") for value in found])[0]


def check_statistic(row, samples, figure, tolerance, what):
    """Fail unless a runner's figure is the row's statistic of the samples it ran."""
    value = statistic(row, samples)
    if not math.isclose(value, figure.value, rel_tol=1e-6, abs_tol=tolerance):
        raise DatasheetError(f"row {row.name}: {what} gives {fmt(figure.value)} {row.unit}, but the "
                             f"{row.statistic} of its {len(samples)} samples is {fmt(value)} {row.unit}")


# signoff results

def read_values(path):
    """values.csv of a signoff run as row name -> [(value, where, unit, netlist)]."""
    if not path.is_file():
        raise DatasheetError(f"no signoff values at {path}; run make signoff first")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path} does not start with the header of signoff's values.csv")
        for line, fields in enumerate(reader, start=2):
            if len(fields) != 5:
                raise DatasheetError(f"{path}:{line}: {len(fields)} fields, not 5: {fields}")
            name, where, text, unit, netlist = fields
            value = number(text, f"{path}:{line}")
            if not unit.strip():
                raise DatasheetError(f"{path}:{line}: figure of {name} has no unit")
            values.setdefault(name, []).append((value, where, unit, netlist))
    return values


def read_table(path):
    """table.md of a signoff run as a list of dicts, one per row."""
    if not path.is_file():
        raise DatasheetError(f"no signoff table at {path}; run make signoff first")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or not lines[0].startswith("| Row |"):
        raise DatasheetError(f"{path} is not signoff's table")
    header = split_cells(lines[0])
    rows = []
    for line in lines[2:]:
        cells = split_cells(line)
        if len(cells) != len(header):
            raise DatasheetError(f"{path}: a row with {len(cells)} cells, not {len(header)}: {line}")
        rows.append(dict(zip(header, cells)))
    return rows


def split_cells(line):
    # Split on pipes that are not escaped
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        raise DatasheetError(f"not a table line: {line}")
    cells = re.split(r"(?<!\\)\|", line[1:-1])
    return [cell.replace("\\|", "|").replace("\u200b", "").strip() for cell in cells]


def signoff_figures(spec_dir, all_rows, rows, runner):
    """Worst signed-off figure of each row, checked against signoff's own table."""
    values = read_values(spec_dir / "values.csv")
    table = read_table(spec_dir / "table.md")
    if len(table) != len(all_rows):
        raise DatasheetError(f"{spec_dir / 'table.md'} has {len(table)} rows, the configuration {len(all_rows)}")
    figures = {}
    for spec, entry in zip(all_rows, table):
        if entry["Row"] != spec.about:
            raise DatasheetError(f"table row {entry['Row']!r} is not row {spec.name}")
        if spec.name not in {r.name for r in rows}:
            continue
        measured = values.get(spec.name)
        if not measured:
            raise DatasheetError(f"signoff measured no value of row {spec.name}")
        for value, where, unit, netlist in measured:
            if unit != spec.unit:
                raise DatasheetError(f"row {spec.name} was measured in {unit!r}, not {spec.unit!r}")
        value, where = worst(spec, [(m[0], m[1]) for m in measured])
        listed = number(entry["Worst"], f"worst of {spec.name} in table.md")
        if not math.isclose(value, listed, rel_tol=1e-4, abs_tol=1e-12):
            raise DatasheetError(f"row {spec.name}: worst {value:g} of values.csv, {listed:g} in table.md")
        netlists = {m[3] for m in measured}
        figures[spec.name] = Figure(f"{runner} ({'/'.join(sorted(netlists))})", "signoff", value,
                                    spec.margin(value), where)
    return figures


def sample_values(spec_dir, row):
    """Every mismatch sample of a row, read from the logs of signoff's runs."""
    pattern = re.compile(rf"^{re.escape(row.quantity)}\s*=\s*({NUMBER})\s*$", re.M)
    samples = []
    folders = sorted((spec_dir / row.bench).glob(f"{row.corners[0]}_sample_*"))
    for folder in folders:
        log = folder / "run.log"
        found = pattern.findall(log.read_text()) if log.is_file() else []
        if len(found) != 1:
            raise DatasheetError(f"{log}: {len(found)} values of {row.quantity}, not one")
        samples.append(number(found[0], str(log)))
    if len(samples) != row.samples:
        raise DatasheetError(f"row {row.name}: {len(samples)} sample runs under {spec_dir / row.bench}, "
                             f"not {row.samples}")
    return samples


def signoff_checks(report_path, block):
    """drc, lvs and pex items of the block in signoff's report."""
    if not report_path.is_file():
        raise DatasheetError(f"no signoff report at {report_path}")
    report = json.loads(report_path.read_text())
    checks = []
    for check in ("drc", "lvs", "pex"):
        items = [i for i in report["checks"].get(check, {}).get("items", []) if i["name"] == block]
        if len(items) != 1:
            raise DatasheetError(f"{report_path}: {len(items)} {check} items for {block}, not one")
        checks.append((check, items[0]["status"], items[0]["text"]))
    return report["version"], checks


def read_sweep(path, turn):
    """wrdata's file of v(drive), v(out) and v(in) as the rising and the falling sweep.

    Each sweep is a list of (input current in nA, OUT in V), split at the time turn.
    """
    if not path.is_file():
        raise DatasheetError(f"no sweep file at {path}; run make signoff first")
    rising, falling = [], []
    last = None
    for line_number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        what = f"{path}:{line_number}"
        if len(fields) != SWEEP_COLUMNS:
            raise DatasheetError(f"{what}: {len(fields)} columns, not {SWEEP_COLUMNS} (a time column "
                                 f"before each of v(drive), v(out) and v(in))")
        values = [number(field, what) for field in fields]
        time = values[0]
        if values[2] != time or values[4] != time:
            raise DatasheetError(f"{what}: the time columns differ: {fields[0]}, {fields[2]}, {fields[4]}")
        if last is not None and time <= last:
            raise DatasheetError(f"{what}: the time {fields[0]} does not follow {last:g}")
        last = time
        (rising if time < turn else falling).append((values[1], values[3]))

    # Check that both halves are there and the sweep comes back to where it began
    for name, points in (("rising", rising), ("falling", falling)):
        if len(points) < SWEEP_MIN_POINTS:
            raise DatasheetError(f"{path} is short: the {name} sweep has {len(points)} points, "
                                 f"fewer than {SWEEP_MIN_POINTS}")
    if rising[-1][0] <= rising[0][0] or falling[-1][0] >= falling[0][0]:
        raise DatasheetError(f"{path}: the input current does not rise before {turn:g} s and fall after it")
    drives = [drive for drive, _ in rising + falling]
    span = max(drives) - min(drives)
    start, end = rising[0][0], falling[-1][0]
    if abs(end - start) > SWEEP_CLOSURE * span:
        raise DatasheetError(f"{path} is short: the falling sweep ends at {fmt(end)} nA, not back at the "
                             f"{fmt(start)} nA where the rising sweep began")
    return rising, falling


def run_figures(log, names):
    """Figures printed once each as 'name = value' in a run log."""
    if not log.is_file():
        raise DatasheetError(f"no run log at {log}; run make signoff first")
    text = log.read_text(errors="replace")
    found = {}
    for name in names:
        values = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
        if len(values) != 1:
            raise DatasheetError(f"{log}: {len(values)} values of {name}, not one")
        found[name] = number(values[0], f"{log}: {name}")
    return found


def clamp_text(figures, sweep):
    """What one clamp carries at the full-scale imbalance of a stage-1 summing node."""
    drawn = figures["fs_supply_ua"] - figures["i_q_ua"]
    return (f"At {sweep.corner}, {sweep.temp} C the bench draws 25 uA out of IN, the imbalance of a "
            f"stage-1 summing node at full scale. The nfet clamp then supplies it from VDD, which "
            f"raises the supply current from {fmt(figures['i_q_ua'])} uA to "
            f"{fmt(figures['fs_supply_ua'])} uA ({fmt(drawn)} uA more), and IN sits at "
            f"{fmt(figures['fs_in_low_v'])} V. With 25 uA fed into IN the pfet clamp sinks it to VSS "
            f"and IN sits at {fmt(figures['fs_in_high_v'])} V.")


def sweep_netlists(values, rows, sweep):
    """Netlists that signoff ran the sweep's bench on at the sweep's point."""
    found = {netlist for row in rows if row.bench == sweep.bench
             for _, where, _, netlist in values.get(row.name, []) if where == sweep.where}
    if not found:
        raise DatasheetError(f"signoff measured no row of bench {sweep.bench} at {sweep.where}")
    return sorted(found)


# CACE results

def read_cace_summary(path):
    """CACE's summary.md as (netlist source, [dict per result])."""
    if not path.is_file():
        raise DatasheetError(f"no CACE summary at {path}; run make datasheets")
    text = path.read_text()
    source = re.search(r"\*\*netlist source\*\*:\s*(\w+)", text)
    if not source:
        raise DatasheetError(f"{path} names no netlist source")
    lines = [line for line in text.splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise DatasheetError(f"{path} holds no result table")
    header = split_cells(lines[0])
    if len(header) != CACE_COLUMNS or header[0] != "Parameter":
        raise DatasheetError(f"{path}: the table header is not CACE's: {lines[0]}")
    results = []
    for line in lines[2:]:
        cells = split_cells(line)
        if len(cells) != CACE_COLUMNS:
            raise DatasheetError(f"{path}: a row with {len(cells)} cells, not {CACE_COLUMNS}: {line}")
        results.append(dict(zip(header, cells)))
    return source.group(1), results


def cace_quantity(text, unit, what):
    """A CACE value such as '-0.010 %' as a number in the row's unit; '' is None."""
    if text == "":
        return None
    match = re.fullmatch(rf"({NUMBER})\s*(.*)", text)
    if not match:
        raise DatasheetError(f"{what}: {text!r} is not a number")
    if match.group(2) != unit:
        raise DatasheetError(f"{what}: {text!r} is not in {unit!r}")
    return number(match.group(1), what)


def cace_figures(summary_path, rows, runner):
    """Worst CACE figure of each row, with CACE's limits checked against the locked ones."""
    source, results = read_cace_summary(summary_path)
    by_name = {r["Parameter"]: r for r in results}
    figures = {}
    for row in rows:
        result = by_name.get(row.name)
        if result is None:
            raise DatasheetError(f"{summary_path} has no parameter {row.name}")
        what = f"{summary_path}: {row.name}"
        for column, limit in (("Min Limit", row.minimum), ("Max Limit", row.maximum)):
            stated = cace_quantity(result[column], row.unit, f"{what} {column}")
            same = stated == limit or (None not in (stated, limit) and math.isclose(stated, limit, rel_tol=1e-9))
            if not same:
                raise DatasheetError(f"{what}: {column} {stated} differs from the locked {limit}")
        status = result["Status"].split()[0] if result["Status"] else ""
        measured = [cace_quantity(result[c], row.unit, f"{what} {c}") for c in ("Min Value", "Max Value")]
        measured = [(v, "") for v in measured if v is not None]
        if not measured:
            raise DatasheetError(f"{what}: no measured value ({status})")
        value, where = worst(row, measured)
        figures[row.name] = Figure(f"{runner} ({source})", source, value, row.margin(value), where)
    return source, figures


def cace_checks(summary_path, runner):
    """CACE's physical parameters: DRC and LVS error counts."""
    source, results = read_cace_summary(summary_path)
    checks = []
    for result in results:
        if result["Tool"] not in ("magic_drc", "klayout_drc", "netgen_lvs"):
            continue
        status = result["Status"].split()[0] if result["Status"] else ""
        # CACE runs no physical check on the schematic netlist
        if status == "Skip" and source == "schematic":
            continue
        if result["Max Value"] == "":
            raise DatasheetError(f"{summary_path}: {result['Parameter']} has no error count ({status})")
        checks.append((result["Parameter"], f"{runner} ({source})", status, result["Max Value"]))
    return checks


def cace_samples(run_dir, row):
    """Mismatch samples of a collated CACE parameter in the row's unit, from its data files."""
    if row.unit not in CACE_SCALE:
        raise DatasheetError(f"no scale from CACE's data files to {row.unit!r}")
    files = sorted((run_dir / "parameters" / row.name).glob("run_*/run_*/*.data"))
    samples = []
    for path in files:
        fields = path.read_text().split()
        if len(fields) < 2:
            raise DatasheetError(f"{path} has {len(fields)} columns, not a scale and a value")
        samples.append(number(fields[1], str(path)) * CACE_SCALE[row.unit])
    if len(samples) != row.samples:
        raise DatasheetError(f"CACE ran {len(samples)} samples of {row.name} in {run_dir}, not {row.samples}")
    return samples


def latest_run(folder):
    runs = sorted(folder.glob("RUN_*"))
    if not runs:
        raise DatasheetError(f"no CACE run under {folder}; run make datasheets")
    return runs[-1]


# ports and placement

def read_ports(sheet, data, block_object):
    """Port, direction and description of every pin in the CACE datasheet, in the block's order."""
    pins = data.get("pins")
    if not isinstance(pins, dict) or not pins:
        raise DatasheetError(f"{sheet} has no pins")
    ports = []
    for name, pin in pins.items():
        if not isinstance(pin, dict):
            raise DatasheetError(f"{sheet}: pin {name} is not a mapping")
        for key in ("direction", "description"):
            if not isinstance(pin.get(key), str) or not pin[key].strip():
                raise DatasheetError(f"{sheet}: pin {name} has no {key}")
        ports.append((str(name), pin["direction"].strip(), pin["description"].strip()))
    names = [port[0] for port in ports]
    if names != list(block_object.ports):
        raise DatasheetError(f"{sheet} has the pins {', '.join(names)}, the block the ports "
                             f"{', '.join(block_object.ports)}")
    return ports


def run_layout_check(gds, block_object, image):
    """Findings of spangen.layoutcheck on gds, whose picture it draws into image."""
    try:
        layoutcheck = importlib.import_module("spangen.layoutcheck")
    except ImportError as error:
        raise DatasheetError(f"no layout check: {error}") from None
    try:
        report = layoutcheck.check(block_object, gds)
    except ValueError as error:
        raise DatasheetError(f"the layout check cannot read {gds}: {error}") from None
    layoutcheck.draw(report, image)
    if not Path(image).is_file():
        raise DatasheetError(f"spangen.layoutcheck wrote no picture at {image}")
    return [*report.errors, *report.findings]


def draw_placement(gds, block_object, image):
    """Caption of the placement picture, which spangen.placement draws into image."""
    try:
        placement = importlib.import_module("spangen.placement")
    except ImportError as error:
        raise DatasheetError(f"no placement drawing: {error}") from None
    caption = placement.draw(gds, block_object, image)
    if not isinstance(caption, str) or not caption.strip():
        raise DatasheetError(f"spangen.placement gave no caption for {gds}")
    if not Path(image).is_file():
        raise DatasheetError(f"spangen.placement wrote no picture at {image}")
    return " ".join(caption.split())


# runs

def read_stamp(path, runner=None):
    """A record of one run (runner, command and commit), written by the Makefile."""
    if not path.is_file():
        raise DatasheetError(f"no record of the run at {path}; run make signoff and make datasheets")
    record = {}
    for line in path.read_text().splitlines():
        key, sep, value = line.partition(" = ")
        if not sep or not value.strip():
            raise DatasheetError(f"{path}: garbled line {line!r}")
        record[key.strip()] = value.strip()
    if runner:
        record.setdefault("runner", runner)
    missing = {"runner", "command", "commit"} - set(record)
    if missing:
        raise DatasheetError(f"{path} has no {', '.join(sorted(missing))}")
    return Run(record["runner"], record["command"], record["commit"])


def check_stamp_age(stamp, results):
    """Fail when a stamp predates the results it should name, as after a run outside make."""
    if stamp.stat().st_mtime < results.stat().st_mtime:
        raise DatasheetError(f"{stamp} is older than {results}, so it names another run")


# page

def fmt(value):
    if value is None:
        return ""
    return "0" if value == 0 else f"{value:.4g}"


def comparisons(page):
    """Plain sentences on rows that both runners measured after extraction."""
    lines = []
    for row in page.rows:
        figures = page.figures.get(row.name, [])
        signed = [f for f in figures if f.source == "signoff"]
        extracted = [f for f in figures if f.source == "rcx"]
        if not signed or not extracted:
            continue
        difference = abs(signed[0].value - extracted[0].value)
        room = signed[0].margin
        if room < 0:
            lines.append(f"{row.name} fails its limit in signoff by {fmt(-room)} {row.unit}.")
        if difference > abs(room):
            lines.append(f"{row.name}: signoff reads {fmt(signed[0].value)} {row.unit} and CACE reads "
                         f"{fmt(extracted[0].value)} {row.unit}. They differ by {fmt(difference)} {row.unit}, "
                         f"more than the row's margin of {fmt(room)} {row.unit}.")
        else:
            lines.append(f"{row.name}: signoff and CACE (rcx) differ by {fmt(difference)} {row.unit}, "
                         f"inside the row's margin of {fmt(room)} {row.unit}.")
    return lines


def render(page):
    out = [f"# {page.block}", "",
           f"<!-- generated by {GENERATOR} from the signoff and CACE runs named below, do not edit -->", "",
           page.description, "",
           "## Ports", "",
           "| Port | Direction | Description |", "|---|---|---|"]
    for name, direction, description in page.ports:
        out.append(f"| {name} | {direction} | {description} |")
    out += ["",
           "## Specification", "",
           "Every figure is the worst over the condition, taken after extraction unless the runner "
           "names the schematic. The margin is the distance to the nearest limit, negative when a limit "
           "is broken. CACE's summary gives its figures to three decimals.", "",
           "| Parameter | Condition | Min | Typ | Max | Unit | Measured | Margin | Runner | Where |",
           "|---|---|---:|---:|---:|---|---:|---:|---|---|"]
    for row in page.rows:
        figures = page.figures.get(row.name, [])
        if not figures:
            out.append(f"| {row.name} | {row.condition()} | {fmt(row.minimum)} | | {fmt(row.maximum)} "
                       f"| {row.unit} | not measured | | | |")
        for figure in figures:
            out.append(f"| {row.name} | {row.condition()} | {fmt(row.minimum)} | | {fmt(row.maximum)} "
                       f"| {row.unit} | {fmt(figure.value)} | {fmt(figure.margin)} | {figure.runner} "
                       f"| {figure.where} |")
    out.append("")
    own = [row.name for row in page.rows if not row.locked]
    if len(own) == 1:
        out += [f"The row {own[0]} is the project's own, in `{page.config}`, and only signoff measures it.", ""]
    elif own:
        out += [f"The rows {', '.join(own[:-1])} and {own[-1]} are the project's own, in `{page.config}`, "
                "and only signoff measures them.", ""]
    out += comparisons(page)

    for histogram in page.histograms:
        out += ["", f"## {histogram['title']}", "", histogram["text"], "",
                f"![{histogram['title']}]({histogram['image']})"]

    if page.sweep:
        out += ["", "## Input sweep", "", page.sweep["text"], "",
                f"![Input sweep of {page.block}]({page.sweep['image']})"]
        if page.sweep.get("clamp"):
            out += ["", "## Full-scale clamp current", "", page.sweep["clamp"]]

    if page.placement:
        out += ["", "## Placement", "", page.placement["caption"], "",
                f"![Placement of {page.block}]({page.placement['image']})"]

    if page.layout_check:
        findings = page.layout_check["findings"]
        verdict = ("It reports no finding." if not findings else
                   "It reports:\n\n" + "\n".join(f"- `{line}`" for line in findings))
        out += ["", "## Layout check", "",
                f"`python3 -m spangen.layoutcheck` found the units of {page.block} in Magic's extraction "
                "of its GDS, grouped them by drain net and coloured each by the group it was found in, "
                "with each group's centroid and the array centre marked. " + verdict, "",
                f"![Layout check of {page.block}]({page.layout_check['image']})"]

    out += ["", "## Physical checks", "",
            "| Check | Runner | Status | Result |", "|---|---|---|---|"]
    for check, runner, status, result in page.checks:
        out.append(f"| {check} | {runner} | {status} | {result} |")

    out += ["", "## Runs", "",
            "| Runner | Command | Commit |", "|---|---|---|"]
    for run in page.runs:
        out.append(f"| {run.runner} | `{run.command}` | {run.commit} |")
    return "\n".join(out) + "\n"


def histogram_text(row, series):
    parts = []
    for label, samples in series:
        mean, sigma = statistics.mean(samples), statistics.stdev(samples)
        part = (f"{label} gives a mean of {fmt(mean)} {row.unit} and a sigma of {fmt(sigma)} {row.unit} "
                f"over {len(samples)} samples")
        if row.statistic == "3sigma":
            bound = statistic(row, samples)
            part += f", which puts the 3 sigma bound nearest a limit at {fmt(bound)} {row.unit}"
        parts.append(part)
    return (f"The histogram shows {row.quantity} of the {row.samples} fixed-seed mismatch samples "
            f"of row {row.name} at the typical corner. " + ", and ".join(parts) + ".")


def draw_histogram(path, row, series):
    # Import matplotlib here, so that pages without images need only the base install
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    everything = [v for _, samples in series for v in samples]
    bins = 16
    low, high = min(everything), max(everything)
    width = (high - low) or abs(low) or 1.0
    edges = [low + width * k / bins for k in range(bins + 1)]
    styles = [{"histtype": "stepfilled", "alpha": 0.4}, {"histtype": "step", "linewidth": 1.5}]
    for (label, samples), style in zip(series, styles):
        axes.hist(samples, bins=edges, label=label, **style)
    axes.set_xlabel(f"{row.quantity} ({row.unit})")
    axes.set_ylabel("samples")
    axes.set_title(f"{row.name}: {row.samples} samples")
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


def sweep_text(sweep, rising, falling, source, netlists):
    return (f"The plot shows OUT against the input current into IN at {sweep.corner}, {sweep.temp} C, for "
            f"the rising sweep ({len(rising)} points before {sweep.turn * 1e6:g} us) and the falling sweep "
            f"({len(falling)} points after it). Bench {sweep.bench} wrote the curve into `{source}` with "
            f"wrdata in the signoff run named under Runs, on the {' and '.join(netlists)} netlist.")


def draw_sweep(path, sweep, rising, falling):
    # Import matplotlib here, so that pages without images need only the base install
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    for label, points, style in (("rising", rising, "-"), ("falling", falling, "--")):
        axes.plot([drive for drive, _ in points], [out for _, out in points], style, label=label)
    axes.set_xlabel("input current into IN (nA)")
    axes.set_ylabel("OUT (V)")
    axes.set_title(f"bench {sweep.bench}: {sweep.corner}, {sweep.temp} C")
    axes.grid(True, linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


def build_page(root, block, build="build", images=True):
    root = Path(root)
    build = root / build
    sheet = root / "blocks" / block / "cace" / f"{block}.yaml"
    if not sheet.is_file():
        raise DatasheetError(f"no CACE datasheet at {sheet}")
    try:
        data = yaml.safe_load(sheet.read_text())
    except yaml.YAMLError as error:
        raise DatasheetError(f"{sheet} is not YAML: {error}") from None
    if not isinstance(data, dict):
        raise DatasheetError(f"{sheet} is not a CACE datasheet")
    description = data.get("description")
    if not description:
        raise DatasheetError(f"{sheet} has no description")
    make = blocks.BLOCKS.get(block)
    if make is None:
        raise DatasheetError(f"{block} is not a block of spangen.blocks")
    block_object = make()

    # Signed-off figures and checks
    config_path, config = signoff_config(root, block)
    name = config.get("name", config_path.stem)
    all_rows = config_rows(root, config)
    rows = [row for row in all_rows if row.cell == block]
    locked = [row for row in rows if row.locked]
    if not locked:
        raise DatasheetError(f"{config['include']} has no row for {block}")
    signoff_dir = build / "signoff" / name
    version, checks = signoff_checks(signoff_dir / "report.json", block)
    signoff_runner = f"signoff {version}"
    page = Page(block, description, rows, ports=read_ports(sheet, data, block_object),
                config=config_path.relative_to(root).as_posix())
    stamp = build / "signoff" / f"{name}.run"
    page.runs.append(read_stamp(stamp, signoff_runner))
    check_stamp_age(stamp, signoff_dir / "report.json")
    for row_name, figure in signoff_figures(signoff_dir / "spec", all_rows, rows, signoff_runner).items():
        page.figures.setdefault(row_name, []).append(figure)
    page.checks += [(check.upper(), signoff_runner, status, text) for check, status, text in checks]

    # CACE figures on both netlists
    cace_runs = {}
    for source in SOURCES:
        stamp = build / "cace" / block / f"{source}.run"
        run = read_stamp(stamp)
        page.runs.append(run)
        run_dir = latest_run(build / "cace" / block / source)
        cace_runs[source] = run_dir
        summary = run_dir / "summary.md"
        if summary.is_file():
            check_stamp_age(stamp, summary)
        found, figures = cace_figures(summary, locked, run.runner)
        if found != source:
            raise DatasheetError(f"{summary} ran on the {found} netlist, not {source}")
        for row_name, figure in figures.items():
            page.figures.setdefault(row_name, []).append(figure)
        page.checks += cace_checks(summary, run.runner)

    # Check each runner's mismatch figure against its own samples, and draw them
    for row in locked:
        if not row.samples:
            continue
        figures = {figure.source: figure for figure in page.figures[row.name]}
        series = [("signoff", sample_values(signoff_dir / "spec", row))]
        check_statistic(row, series[0][1], figures["signoff"], 0.0, "signoff")
        for source in SOURCES:
            samples = cace_samples(cace_runs[source], row)
            check_statistic(row, samples, figures[source], CACE_ROUNDING, f"CACE on the {source} netlist")
            if source == "rcx":
                series.append(("CACE, rcx", samples))
        image = f"{row.name}_hist.png"
        if images:
            draw_histogram(root / "blocks" / block / image, row, series)
        page.histograms.append({"title": f"Mismatch of {row.name}", "image": image,
                                "text": histogram_text(row, series)})

    # Plot the input sweep that the block's bench wrote
    sweep = SWEEPS.get(block)
    if sweep:
        path = signoff_dir / "spec" / sweep.bench / sweep.folder() / sweep.file
        rising, falling = read_sweep(path, sweep.turn)
        netlists = sweep_netlists(read_values(signoff_dir / "spec" / "values.csv"), rows, sweep)
        if images:
            draw_sweep(root / "blocks" / block / sweep.image, sweep, rising, falling)
        page.sweep = {"image": sweep.image,
                      "text": sweep_text(sweep, rising, falling, path.relative_to(root).as_posix(), netlists)}
        if sweep.clamp:
            figures = run_figures(path.parent / "run.log", CLAMP_FIGURES)
            page.sweep["clamp"] = clamp_text(figures, sweep)

    # Draw where a bank's units are placed
    if hasattr(block_object, "groups"):
        gds = build / "gds" / f"{block}.gds"
        if not gds.is_file():
            raise DatasheetError(f"no layout of {block} at {gds}; run make views")
        if images:
            image = "placement.png"
            caption = draw_placement(gds, block_object, root / "blocks" / block / image)
            page.placement = {"caption": caption, "image": image}
            image = "layoutcheck.png"
            findings = run_layout_check(gds, block_object, root / "blocks" / block / image)
            page.layout_check = {"findings": findings, "image": image}
    return page


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the datasheet page of a block")
    parser.add_argument("blocks", nargs="+")
    parser.add_argument("--root", default=".", help="project folder")
    parser.add_argument("--build", default="build", help="build folder, inside the project")
    args = parser.parse_args(argv)
    for block in args.blocks:
        try:
            page = build_page(args.root, block, build=args.build)
        except DatasheetError as error:
            print(f"datasheet: {block}: {error}", file=sys.stderr)
            return 1
        target = Path(args.root) / "blocks" / block / "datasheet.md"
        target.write_text(render(page))
        print(f"datasheet: {block} page {target}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
