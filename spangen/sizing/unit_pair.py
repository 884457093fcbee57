"""Unit-pair Monte Carlo and the choice of unit"""

import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import tech
from ..linearity.loop import I_REF
from . import budget, constraints
from .runs import RunError, Unit, read_figures, run_temperature, simulate, write_study

STAGE1_CURRENT = I_REF / 16
STAGE2_CURRENT = I_REF / 256
PAIRS_PER_RUN = 40
RUNS_PER_POINT = 16
TEMPS = (-40, 27)
MAX_RUNS = 2000
CANDIDATE_WORKERS = 3

# Units of each stage-1 array: the NMOS input diode with five 16-unit copies, and the
# PMOS reference with 64 weight units, the conversion unit and six keep-alive units
STAGE1_UNITS = {"n": 16 + 5 * 16, "p": 16 + 64 + 1 + 6}

STAGE1_GRID = tuple(
    [Unit("n", stack, w, 20.0) for stack in (1, 2, 3, 4) for w in (2.0, 4.0, 8.0)]
    + [Unit("p", stack, w, 20.0) for stack in (1, 2, 3, 4) for w in (4.0, 8.0, 16.0)])
STAGE2_GRID = tuple(
    Unit(polarity, stack, w, l) for polarity in ("n", "p")
    for stack, w, l in ((1, 1.0, 10.0), (1, 2.0, 10.0), (1, 2.0, 20.0), (1, 4.0, 20.0),
                        (1, 8.0, 20.0), (2, 2.0, 20.0), (2, 4.0, 20.0)))

# Units of each stage-2 array: the NMOS conversion diode with 49 weight units, and the
# PMOS residue diode with four 16-unit copies
STAGE2_UNITS = {"n": 16 + 49, "p": 16 + 4 * 16}

GLOBALS = "libs.tech/combined/continuous/models_global.spice"


def pair_cell(unit, pairs, name):
    """Pairs of units, each an input diode and an output on the same gate."""
    rail = "VDD" if unit.polarity == "p" else "VSS"
    ports = " ".join(f"IN{k} OUT{k}" for k in range(pairs))
    lines = [unit.subckt(), f".subckt {name} {ports} {rail}"]
    for k in range(pairs):
        lines.append(f"XA{k} IN{k} IN{k} {rail} {rail} unit_{unit.name}")
        lines.append(f"XB{k} OUT{k} IN{k} {rail} {rail} unit_{unit.name}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def pair_deck(unit, pairs, current, name):
    """Ratio error of every pair, both drains at the input diode's voltage."""
    rail = "vdd" if unit.polarity == "p" else "0"
    nodes = " ".join(f"in{k} out{k}" for k in range(pairs))
    lines = [f"* {name}: ratio error of {pairs} {unit.name} pairs at {current * 1e9:.4g} nA",
             f"Xdut {nodes} {rail} {name}", "Vdd vdd 0 {vdd}", ""]
    for k in range(pairs):
        source = f"Iin{k} in{k} 0" if unit.polarity == "p" else f"Iin{k} vdd in{k}"
        lines += [f"{source} {current:.6e}", f"E{k} hold{k} 0 in{k} 0 1", f"Vs{k} hold{k} out{k} 0"]
    sign = "-" if unit.polarity == "p" else ""
    lines += ["", ".control", "op"]
    for k in range(pairs):
        lines.append(f"let ratio_err_pct_{k} = ({sign}i(vs{k}) / {current:.6e} - 1) * 100")
        lines.append(f"print ratio_err_pct_{k}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def gm_deck(unit, current, name):
    """Transconductance over current of one pair's input unit, from a three-point sweep."""
    rail = "vdd" if unit.polarity == "p" else "0"
    source = "Iin in 0" if unit.polarity == "p" else "Iin vdd in"
    step = current / 100
    return "\n".join([
        f"* {name}: gm/Id of a {unit.name} unit at {current * 1e9:.4g} nA",
        f"Xdut in out {rail} {name}", "Vdd vdd 0 {vdd}",
        f"{source} {current:.6e}", "E0 hold 0 in 0 1", "Vs hold out 0", "",
        ".control", f"dc iin {current - step:.6e} {current + step:.6e} {step:.6e}",
        "let gate = v(in)",
        f"let gm_over_id = abs(({2 * step:.6e} / {current:.6e}) / (gate[2] - gate[0]))",
        "let gate_v = gate[1]", "print gm_over_id", "print gate_v", ".endc", ".end"]) + "\n"


def a_vt(polarity):
    """Threshold mismatch coefficient of the kit's device, V um."""
    device = tech.device_name(polarity)
    text = (tech.kit_path() / GLOBALS).read_text()
    match = re.search(rf"sw_mm_vth0_{device}\s*=\s*([-+\d.eE]+)", text)
    if not match:
        raise RunError(f"no sw_mm_vth0_{device} in {GLOBALS}")
    return float(match.group(1))


def hand_sigma_pct(unit, gm_over_id):
    """sqrt(2) (gm/Id) A_VT / sqrt(W L n), the pair's ratio sigma in percent."""
    return math.sqrt(2) * gm_over_id * a_vt(unit.polarity) / math.sqrt(unit.gate_area_um2) * 100


@dataclass(frozen=True)
class PairResult:
    unit: Unit
    current: float
    temp: float
    sigma_pct: float
    mean_pct: float
    count: int


def sample_sigma(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise RunError(f"{values.size} values give no sigma")
    return float(np.std(values, ddof=1))


def monte_carlo(unit, current, folder, root=".", runs=RUNS_PER_POINT, pairs=PAIRS_PER_RUN,
                temps=TEMPS, log=None):
    """Ratio-error sigma of the unit pair at each temperature, from runs x pairs draws."""
    tag = "stage2" if current < STAGE1_CURRENT else "stage1"
    name = f"sizing_{tag}_{unit.name}"
    cell = f"pairs_{unit.name}"
    config = write_study(Path(folder).resolve() / name, name,
                         {cell: pair_cell(unit, pairs, cell)},
                         {"pairs": pair_deck(unit, pairs, current, cell)})
    figures = [f"ratio_err_pct_{k}" for k in range(pairs)]
    values = {temp: [] for temp in temps}
    for run in simulate(config, "pairs", "tt", temps, samples=runs, root=root, log=log):
        found = read_figures(run / "run.log", figures)
        values[run_temperature(run)] += [found[f] for f in figures]
    results = []
    for temp in temps:
        if len(values[temp]) != runs * pairs:
            raise RunError(f"{name}: {len(values[temp])} ratios at {temp} C, "
                           f"expected {runs * pairs}")
        results.append(PairResult(unit, current, temp, sample_sigma(values[temp]),
                                  float(np.mean(values[temp])), len(values[temp])))
    return results, runs * len(temps)


def hand_check(unit, current, folder, root=".", log=None):
    """Nominal gm/Id of the unit and the hand sigma it gives; one run."""
    name = f"sizing_gm_{unit.name}"
    cell = f"pairs_{unit.name}"
    config = write_study(Path(folder).resolve() / name, name,
                         {cell: pair_cell(unit, 1, cell)},
                         {"gm": gm_deck(unit, current, cell)})
    (run,) = simulate(config, "gm", "tt", (27,), samples=0, root=root, log=log)
    found = read_figures(run / "run.log", ["gm_over_id", "gate_v"])
    return found["gm_over_id"], hand_sigma_pct(unit, found["gm_over_id"]), 1


# study

SIGMA1_GRID = tuple(round(0.001 + 0.000125 * k, 6) for k in range(13)) + (0.00275, 0.003)
SIGMA2_GRID = (0.005, 0.010, 0.0125, 0.015, 0.020, 0.025, 0.030, 0.040, 0.050)
HAND_CHECK = (Unit("n", 2, 4.0, 20.0), Unit("p", 2, 8.0, 20.0))


@dataclass
class Candidate:
    unit: Unit
    stage: int
    sigma: dict
    area_um2: float
    samples: int = RUNS_PER_POINT * PAIRS_PER_RUN
    settle: dict = None
    window: dict = None

    @property
    def sigma_upper(self):
        values = list(self.sigma.values())
        if not values or not all(math.isfinite(v) for v in values):
            raise ValueError(f"{self.unit.name}: pair sigma is not a number: {self.sigma}")
        return budget.sigma_upper(max(values), self.samples)

    def failures(self, unit_sigma):
        """Constraints this unit misses at a unit-sigma budget (fraction)."""
        missed = []
        if self.sigma_upper > math.sqrt(2) * unit_sigma * 100:
            missed.append("matching")
        if self.settle is not None and not all(map(constraints.settle_passes, self.settle.values())):
            missed.append("settling")
        if self.window is not None and not all(w.passed for w in self.window.values()):
            missed.append("window")
        return missed


def planned_runs():
    stage1_n = sum(1 for u in STAGE1_GRID if u.polarity == "n")
    return ((len(STAGE1_GRID) + len(STAGE2_GRID)) * RUNS_PER_POINT * len(TEMPS)
            + stage1_n * len(constraints.SETTLE_CONDITIONS)
            + len(STAGE1_GRID) * len(constraints.WINDOW_CORNERS) * len(constraints.WINDOW_TEMPS)
            + len(HAND_CHECK))


def smallest(candidates, polarity, unit_sigma):
    passing = [c for c in candidates if c.unit.polarity == polarity and not c.failures(unit_sigma)]
    return min(passing, key=lambda c: c.area_um2) if passing else None


def choose(stage1, stage2, points):
    """The budget point that meets the yield goal with the least area of both stages."""
    options = []
    for point in points:
        if point.lower < budget.YIELD_GOAL:
            continue
        picks = {("1", p): smallest(stage1, p, point.sigma1) for p in "np"}
        picks.update({("2", p): smallest(stage2, p, point.sigma2) for p in "np"})
        if any(pick is None for pick in picks.values()):
            continue
        options.append((sum(pick.area_um2 for pick in picks.values()), point, picks))
    if not options:
        raise RunError("no budget point is met by the candidates")
    return min(options, key=lambda option: option[0]), options


def run_study(root, folder, log):
    runs = 0
    stage1, stage2 = [], []
    for grid, current, stage, out, units in ((STAGE1_GRID, STAGE1_CURRENT, 1, stage1, STAGE1_UNITS),
                                             (STAGE2_GRID, STAGE2_CURRENT, 2, stage2, STAGE2_UNITS)):
        for unit in grid:
            results, count = monte_carlo(unit, current, folder, root=root, log=log)
            runs += count
            sigma = {r.temp: r.sigma_pct for r in results}
            print(f"unit_pair: stage {stage} {unit.name}: pair sigma "
                  + ", ".join(f"{s:.4f} % at {t:g} C" for t, s in sigma.items()), flush=True)
            out.append(Candidate(unit, stage, sigma, unit.array_area_um2(units[unit.polarity]),
                                 min(r.count for r in results)))

    # Run the settling and window benches of several candidates at once
    def constrain(candidate):
        count = 0
        study = Path(folder).resolve()
        if candidate.unit.polarity == "n":
            candidate.settle, runs_made = constraints.settle(candidate.unit, study)
            count += runs_made
        candidate.window, runs_made = constraints.window(candidate.unit, study)
        worst_window = max(w.err_lsb for w in candidate.window.values())
        print(f"unit_pair: {candidate.unit.name}: settling {candidate.settle}, window "
              f"{worst_window:.4f} LSB at worst", flush=True)
        return count + runs_made

    with ThreadPoolExecutor(max_workers=CANDIDATE_WORKERS) as pool:
        runs += sum(pool.map(constrain, stage1))

    checks = []
    for unit in HAND_CHECK:
        gm_over_id, hand, count = hand_check(unit, STAGE1_CURRENT, folder, root=root, log=log)
        runs += count
        measured = next(c for c in stage1 if c.unit == unit).sigma[27]
        checks.append((unit, gm_over_id, hand, measured))
        print(f"unit_pair: hand check {unit.name}: gm/Id {gm_over_id:.3f} /V, hand "
              f"{hand:.4f} %, Monte Carlo {measured:.4f} % at 27 C", flush=True)
    return stage1, stage2, checks, runs


# report

def plot_yield(points, chosen, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.4, 4.2), dpi=100)
    for sigma2 in sorted({p.sigma2 for p in points}):
        row = sorted((p for p in points if p.sigma2 == sigma2), key=lambda p: p.sigma1)
        axes.plot([p.sigma1 * 100 for p in row], [p.fraction for p in row], marker=".",
                  label=f"stage 2: {sigma2 * 100:g} %")
    axes.axhline(budget.YIELD_GOAL, color="black", linewidth=0.8, linestyle="--")
    axes.plot([chosen.sigma1 * 100], [chosen.fraction], marker="o", markersize=10,
              markerfacecolor="none", color="black")
    axes.set_xlabel("stage-1 unit sigma (%)")
    axes.set_ylabel("model yield, |DNL| <= 0.75 and |INL| <= 1.0")
    axes.set_ylim(0.6, 1.005)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    pyplot.close(figure)


def worst(mapping, key=lambda value: value):
    condition = max(mapping, key=lambda c: key(mapping[c]))
    return condition, mapping[condition]


def condition_name(condition):
    corner, temp = condition
    return f"{corner} {temp:g} C"


def stage1_table(stage1, unit_sigma):
    lines = ["| Unit | Stack | W (um) | L (um) | Pair sigma -40 C (%) | Pair sigma 27 C (%) "
             "| Bound (%) | Settling, ss -40 C / tt 27 C (us) | Window error, worst (LSB) "
             "| Window edge, worst (V) | Stage-1 array (um^2) | Misses |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for c in stage1:
        u = c.unit
        settle = "n/a" if c.settle is None else " / ".join(
            f"{c.settle[k]:.2f}" for k in constraints.SETTLE_CONDITIONS)
        where, window = worst(c.window, key=lambda w: w.err_lsb)
        if u.polarity == "n":
            edge_at, edge = worst(c.window, key=lambda w: w.v_low)
            edge_text = f"{edge.v_low:.3f} low ({condition_name(edge_at)})"
        else:
            edge_at, edge = worst(c.window, key=lambda w: -w.v_high)
            edge_text = f"{edge.v_high:.3f} high ({condition_name(edge_at)})"
        misses = ", ".join(c.failures(unit_sigma)) or "none"
        lines.append(f"| {u.name} | {u.n_stack} | {u.w:g} | {u.l:g} | {c.sigma[-40]:.4f} "
                     f"| {c.sigma[27]:.4f} | {c.sigma_upper:.4f} | {settle} | {window.err_lsb:.4f} "
                     f"({condition_name(where)}) | {edge_text} | {c.area_um2:,.0f} | {misses} |")
    return lines


def stage2_table(stage2, unit_sigma):
    lines = ["| Unit | Stack | W (um) | L (um) | Pair sigma -40 C (%) | Pair sigma 27 C (%) "
             "| Bound (%) | Stage-2 array (um^2) | Misses |", "|---|---|---|---|---|---|---|---|---|"]
    for c in stage2:
        u = c.unit
        misses = ", ".join(c.failures(unit_sigma)) or "none"
        lines.append(f"| {u.name} | {u.n_stack} | {u.w:g} | {u.l:g} | {c.sigma[-40]:.4f} "
                     f"| {c.sigma[27]:.4f} | {c.sigma_upper:.4f} | {c.area_um2:,.0f} | {misses} |")
    return lines


def yield_table(points):
    sigmas2 = sorted({p.sigma2 for p in points})
    sigmas1 = sorted({p.sigma1 for p in points})
    table = {(p.sigma1, p.sigma2): p.fraction for p in points}
    lines = ["| Stage-1 sigma (%) | " + " | ".join(f"{s * 100:g} %" for s in sigmas2) + " |",
             "|---|" + "---|" * len(sigmas2)]
    for s1 in sigmas1:
        lines.append(f"| {s1 * 100:.4g} | "
                     + " | ".join(f"{table[(s1, s2)]:.4f}" for s2 in sigmas2) + " |")
    return lines


def write_report(folder, command, commit, stage1, stage2, checks, points, choice, options, runs):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    area, point, picks = choice
    plot_yield(points, point, folder / "yield.png")
    lines = [
        "<!-- generated by python -m spangen.sizing.unit_pair; do not edit -->",
        "", "# Sizing run", "",
        f"Command: `{command}`, commit {commit}, {runs} ngspice runs "
        f"(at most {MAX_RUNS}). Pair sigmas are sample sigmas of {RUNS_PER_POINT * PAIRS_PER_RUN} "
        f"pairs ({RUNS_PER_POINT} seeds of {PAIRS_PER_RUN} pairs) at tt. Model yields are "
        f"{budget.SAMPLES} converters from seed {budget.SEED}. A unit meets its budget when the "
        f"one-sided 90 % upper bound of its pair sigma (Bound) is inside it, and a budget point "
        f"meets the yield goal when the 90 % lower bound of its yield does.", "",
        "## Chosen budget", "",
        f"Stage-1 unit sigma {point.sigma1 * 100:.4g} %, stage-2 unit sigma "
        f"{point.sigma2 * 100:g} %, model yield {point.fraction:.4f} "
        f"({point.passed} of {point.samples}, lower bound {point.lower:.4f}), units of both "
        f"stages {area:,.0f} um^2.", "",
        "| Part | Unit | Pair sigma -40 C (%) | Bound (%) | Pair sigma limit (%) | Array (um^2) |",
        "|---|---|---|---|---|---|"]
    for (stage, polarity), pick in sorted(picks.items()):
        unit_sigma = point.sigma1 if stage == "1" else point.sigma2
        part = {"1n": "stage 1, NMOS", "1p": "stage 1, PMOS", "2n": "stage 2, NMOS",
                "2p": "stage 2, PMOS"}[stage + polarity]
        lines.append(f"| {part} | {pick.unit.name} | {pick.sigma[-40]:.4f} "
                     f"| {pick.sigma_upper:.4f} | {math.sqrt(2) * unit_sigma * 100:.4f} | {pick.area_um2:,.0f} |")
    lines += ["", "## Window and headroom of the chosen stage-1 units", "",
              "Headroom is how far the edge of the band of 0.1 LSB around the ideal current lies outside the window "
              "(below 1.1 V for NMOS, above 1.95 V for PMOS) at the best cascode bias.", "",
              "| Unit | Condition | Window error (LSB) | Best bias (V) | Diode (V) "
              "| Band edge (V) | Headroom (V) |", "|---|---|---|---|---|---|---|"]
    for polarity in "np":
        pick = picks[("1", polarity)]
        for condition in sorted(pick.window, key=lambda c: (c[0], c[1])):
            result = pick.window[condition]
            if polarity == "n":
                edge, headroom = result.v_low, constraints.WINDOW[0] - result.v_low
            else:
                edge, headroom = result.v_high, result.v_high - constraints.WINDOW[1]
            lines.append(f"| {pick.unit.name} | {condition_name(condition)} "
                         f"| {result.err_lsb:.4f} | {result.best_vb:.3f} | {result.v_diode:.3f} "
                         f"| {edge:.3f} | {headroom:+.3f} |")
    lines += ["", "## Budget points meeting the yield goal", "",
              "| Stage-1 sigma (%) | Stage-2 sigma (%) | Yield | Lower bound | Units | Area (um^2) |",
              "|---|---|---|---|---|---|"]
    for total, p, chosen in sorted(options, key=lambda o: o[0]):
        names = ", ".join(chosen[key].unit.name for key in sorted(chosen))
        lines.append(f"| {p.sigma1 * 100:.4g} | {p.sigma2 * 100:g} | {p.fraction:.4f} "
                     f"| {p.lower:.4f} | {names} | {total:,.0f} |")
    lines += ["", "## Model yield", "", *yield_table(points), "",
              "## Stage-1 candidates", "",
              f"Misses are at the chosen stage-1 budget of {point.sigma1 * 100:.4g} %.", "",
              *stage1_table(stage1, point.sigma1), "",
              "## Stage-2 candidates", "",
              f"Misses are at the chosen stage-2 budget of {point.sigma2 * 100:g} %.", "",
              *stage2_table(stage2, point.sigma2), "",
              "## Hand check", "",
              "| Unit | gm/Id (1/V) | A_VT (mV um) | Hand sigma (%) | Monte Carlo sigma (%) | Ratio |",
              "|---|---|---|---|---|---|"]
    for unit, gm_over_id, hand, measured in checks:
        lines.append(f"| {unit.name} | {gm_over_id:.3f} | {a_vt(unit.polarity) * 1e3:g} "
                     f"| {hand:.4f} | {measured:.4f} | {measured / hand:.3f} |")
    (folder / "results.md").write_text("\n".join(lines) + "\n")
    return folder / "results.md"


def main(argv=None):
    import argparse
    import json
    import subprocess
    import sys

    parser = argparse.ArgumentParser(prog="python -m spangen.sizing.unit_pair")
    parser.add_argument("--root", default=".")
    parser.add_argument("--build", default="build/sizing")
    parser.add_argument("--doc", default="doc/sizing")
    args = parser.parse_args(argv)
    command = "python -m spangen.sizing.unit_pair " + " ".join(argv or sys.argv[1:])
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=args.root,
                            capture_output=True, text=True).stdout.strip() or "unknown"

    planned = planned_runs()
    print(f"unit_pair: {planned} ngspice runs planned", flush=True)
    if planned > MAX_RUNS:
        raise SystemExit(f"unit_pair: {planned} runs planned, more than {MAX_RUNS}")

    Path(args.build).mkdir(parents=True, exist_ok=True)
    with open(Path(args.build) / "runs.log", "w") as log:
        stage1, stage2, checks, runs = run_study(args.root, args.build, log)
    if runs != planned:
        raise SystemExit(f"unit_pair: {runs} runs made, {planned} planned")
    points = budget.curve(SIGMA1_GRID, SIGMA2_GRID)
    choice, options = choose(stage1, stage2, points)
    report = write_report(args.doc, command, commit, stage1, stage2, checks, points, choice,
                          options, runs)
    area, point, picks = choice
    summary = {"command": command, "commit": commit, "runs": runs,
               "sigma1": point.sigma1, "sigma2": point.sigma2, "yield": point.fraction,
               "units": {f"stage{s}_{p}": {"n_stack": c.unit.n_stack, "w": c.unit.w,
                                           "l": c.unit.l} for (s, p), c in picks.items()}}
    (Path(args.doc) / "chosen.json").write_text(json.dumps(summary, indent=2) + "\n")
    print(f"unit_pair: wrote {report}", flush=True)


if __name__ == "__main__":
    main()
