"""Settling and output window of the unit"""

import math
import shutil
from dataclasses import dataclass
from pathlib import Path

from .. import tech
from ..linearity.loop import I_REF, KEEP_ALIVE, LSB
from .runs import DEVICE_GEOMETRY, RunError, read_figures, read_table, run_temperature, simulate, write_study

ROOT = Path(__file__).resolve().parents[2]
UNIT_CURRENT = I_REF / 16

SETTLE_LIMIT_US = 10
SETTLE_STEP = 1.5 * LSB
SETTLE_THRESHOLD_LSB = 1.25
SETTLE_CONDITIONS = (("ss", -40), ("tt", 27))
SETTLE_COPIES = 5
STEP_TIME = 1e-6
STEP_EDGE = 10e-9
STOP_TIME = 60e-6
MAX_STEP = 20e-9
COPY_DRAIN = 1.525

WINDOW_LIMIT_LSB = 0.1
WINDOW = (1.1, 1.95)
MID = 1.525
BAND = 0.1 * LSB
WINDOW_CORNERS = ("ss", "ff")
WINDOW_TEMPS = (-40, 27, 85)
OUTPUT_UNITS = 8
OUTPUT_CURRENT = OUTPUT_UNITS * UNIT_CURRENT
SHORTFALL = 0.01
DRAIN_SWEEP = (0.5, 2.8, 0.025)
BIAS_STEP = 0.01

# Bias sweeps by polarity, mirror images of each other about mid-supply. Each runs
# from inside the region where the cascode starves the output to the far rail, so the
# best bias lies well inside it at every corner.
BIAS_SWEEP = {"n": (1.0, 3.3), "p": (0.0, 2.3)}

# Sweep points closer than this are the same point
SWEEP_TOLERANCE = 1e-6


@dataclass(frozen=True)
class Cascode:
    w: float
    l: float


CASCODES = {"n": Cascode(80.0, 2.0), "p": Cascode(40.0, 4.0)}


@dataclass(frozen=True)
class WindowFit:
    """Error of the output over the window at the best bias of a sweep."""

    err_lsb: float
    best_vb: float
    v_low: float
    v_high: float
    i_mid: float
    errors: tuple


@dataclass(frozen=True)
class WindowResult:
    err_lsb: float
    best_vb: float
    v_diode: float
    v_low: float
    v_high: float
    i_mid: float

    @property
    def passed(self):
        return window_passes(self.err_lsb)


def settle_passes(settle_us):
    if math.isnan(settle_us):
        raise ValueError("settle time is not a number")
    return settle_us <= SETTLE_LIMIT_US


def window_passes(err_lsb):
    if math.isnan(err_lsb) or err_lsb < 0:
        raise ValueError(f"window error must be a non-negative figure, got {err_lsb!r}")
    return err_lsb <= WINDOW_LIMIT_LSB


def finite_floats(values, name):
    try:
        numbers = [float(v) for v in values]
    except (TypeError, ValueError):
        raise ValueError(f"{name} are not numbers") from None
    bad = [v for v in numbers if not math.isfinite(v)]
    if bad:
        raise ValueError(f"{name} hold a value that is not finite ({bad[0]})")
    return numbers


def settle_time(times, currents, threshold, t_step):
    """Time from t_step to the first rising crossing of threshold, inf if there is none."""
    times = finite_floats(times, "times")
    currents = finite_floats(currents, "currents")
    if not times:
        raise ValueError("no time points")
    if len(times) != len(currents):
        raise ValueError(f"{len(times)} time points but {len(currents)} currents")
    for k in range(1, len(times)):
        if times[k] <= times[k - 1]:
            raise ValueError(f"time does not rise at point {k} ({times[k - 1]} then {times[k]})")

    # Find the first segment after the step that rises through the threshold
    for k in range(1, len(times)):
        if times[k] <= t_step:
            continue
        before, after = currents[k - 1], currents[k]
        if before < threshold <= after:
            crossing = times[k - 1] + (threshold - before) * (times[k] - times[k - 1]) / (after - before)
            return max(crossing, t_step) - t_step
    return math.inf


def sweep_index(grid, value, name):
    for k, point in enumerate(grid):
        if abs(point - value) <= SWEEP_TOLERANCE:
            return k
    raise ValueError(f"{name} {value} V is not a point of the drain sweep")


def window_error(vd, vb, current, window=WINDOW, mid=MID, band=BAND, nominal=OUTPUT_CURRENT,
                 shortfall=SHORTFALL):
    """Best bias of a nested sweep (drain inside, bias outside) and its window error.

    The error at a bias is the largest departure of the output current from its ideal
    value (nominal) over the window, which is how the mirror bank's weight error is
    judged. v_low and v_high bound the run of points around mid that stay within band
    of the ideal value. The best bias is sought only among biases whose
    current at mid falls short of nominal by no more than the fraction shortfall,
    because a bias that starves the output units gives a flat but wrong current. When
    no bias qualifies, the error is inf and the bias and edges are nan.
    """
    vd = finite_floats(vd, "drain voltages")
    vb = finite_floats(vb, "bias voltages")
    current = finite_floats(current, "currents")
    if not vd:
        raise ValueError("no sweep points")
    if not len(vd) == len(vb) == len(current):
        raise ValueError(f"{len(vd)} drain voltages, {len(vb)} biases and {len(current)} currents")
    low, high = window
    if not low < mid < high:
        raise ValueError(f"mid point {mid} V is not inside the window {low} to {high} V")
    if not band > 0:
        raise ValueError(f"band must be positive, got {band}")
    if not (nominal > 0 and 0 <= shortfall < 1):
        raise ValueError(f"nominal must be positive and shortfall in [0, 1), got {nominal}, {shortfall}")

    # Split the flat sweep into one block a bias
    blocks = []
    for drain, bias, value in zip(vd, vb, current):
        if not blocks or abs(bias - blocks[-1][0]) > SWEEP_TOLERANCE:
            blocks.append((bias, [], []))
        blocks[-1][1].append(drain)
        blocks[-1][2].append(value)

    # Check that every block holds the same rising drain sweep
    grid = blocks[0][1]
    for k in range(1, len(grid)):
        if grid[k] <= grid[k - 1] + SWEEP_TOLERANCE:
            raise ValueError(f"drain sweep does not rise at {grid[k]} V")
    for bias, drains, _ in blocks:
        if len(drains) != len(grid) or any(abs(a - b) > SWEEP_TOLERANCE for a, b in zip(drains, grid)):
            raise ValueError(f"ragged sweep: bias {bias} V has {len(drains)} drain points, "
                             f"the first bias {len(grid)}")
    biases = sorted(bias for bias, _, _ in blocks)
    for a, b in zip(biases, biases[1:]):
        if b - a <= SWEEP_TOLERANCE:
            raise ValueError(f"bias {b} V appears in more than one block")

    first = sweep_index(grid, low, "window end")
    last = sweep_index(grid, high, "window end")
    centre = sweep_index(grid, mid, "mid point")

    # Take the error of every bias that carries its current and keep the least
    errors = []
    for bias, _, values in blocks:
        err = max(abs(values[k] - nominal) for k in range(first, last + 1))
        errors.append((bias, err if values[centre] >= (1 - shortfall) * nominal else math.inf))
    best = min(range(len(errors)), key=lambda k: errors[k][1])
    best_vb, best_err = errors[best]
    if math.isinf(best_err):
        return WindowFit(err_lsb=math.inf, best_vb=math.nan, v_low=math.nan, v_high=math.nan,
                         i_mid=math.nan, errors=tuple((bias, math.inf) for bias, _ in errors))

    # Walk out from mid while the current stays in band
    values = blocks[best][2]
    bottom = centre
    while bottom > 0 and abs(values[bottom - 1] - nominal) <= band:
        bottom -= 1
    top = centre
    while top < len(grid) - 1 and abs(values[top + 1] - nominal) <= band:
        top += 1

    return WindowFit(err_lsb=best_err / LSB, best_vb=best_vb, v_low=grid[bottom], v_high=grid[top],
                     i_mid=values[centre], errors=tuple((bias, err / LSB) for bias, err in errors))


def tag(value):
    return f"{value:g}".replace(".", "p").replace("-", "m")


def settle_cell(unit, name):
    """The NMOS input diode with its five 16-unit copies."""
    copies = " ".join(f"C{k}" for k in range(1, SETTLE_COPIES + 1))
    lines = [unit.subckt(), f".subckt {name} IN {copies} VSS"]
    lines += [f"XD{k} IN IN VSS VSS unit_{unit.name}" for k in range(16)]
    for copy in range(1, SETTLE_COPIES + 1):
        lines += [f"XC{copy}_{k} C{copy} IN VSS VSS unit_{unit.name}" for k in range(16)]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def settle_deck(unit, name, keep_alive=KEEP_ALIVE, stop=STOP_TIME):
    """Copy currents after a step of 1.5 LSB into the input diode."""
    copies = " ".join(f"c{k}" for k in range(1, SETTLE_COPIES + 1))
    lines = [f"* {name}: settling of {unit.name} copies, keep-alive {keep_alive * 1e9:g} nA",
             f"Xdut in {copies} 0 {name}", "Vdd vdd 0 {vdd}",
             f"Ikeep vdd in {keep_alive:.6e}",
             f"Istep vdd in PWL(0 0 {STEP_TIME:.6e} 0 {STEP_TIME + STEP_EDGE:.6e} {SETTLE_STEP:.6e})"]
    lines += [f"Vc{k} c{k} 0 {COPY_DRAIN}" for k in range(1, SETTLE_COPIES + 1)]
    lines += ["", ".control",
              f"tran {MAX_STEP / 2:.6e} {stop:.6e} 0 {MAX_STEP:.6e}",
              "let copy = -i(vc1)",
              "set wr_singlescale",
              "wrdata settle.txt copy",
              "let points = length(time)",
              "let stop_time = time[length(time) - 1]",
              "let copy_start = copy[0]",
              "let copy_end = copy[length(time) - 1]",
              "print points", "print stop_time", "print copy_start", "print copy_end",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def window_cell(unit, cascode, name):
    """A 16-unit reference and an 8-unit output, each under cascodes at one bias.

    The reference carries two cascodes of the output's size, so that both groups run
    the same current per cascode and their units sit at the same drain voltage. The
    unit gates are taken from the top of the reference cascodes.
    """
    rail = "VDD" if unit.polarity == "p" else "VSS"
    device = tech.device_name(unit.polarity)
    lines = [unit.subckt(), f".subckt {name} DIO VB OUT {rail}"]
    lines += [f"XD{k} R DIO {rail} {rail} unit_{unit.name}" for k in range(16)]
    lines += [f"XR{k} DIO VB R {rail} {device} L={cascode.l:g} W={cascode.w:g} {DEVICE_GEOMETRY}"
              for k in range(16 // OUTPUT_UNITS)]
    lines += [f"XO{k} S DIO {rail} {rail} unit_{unit.name}" for k in range(OUTPUT_UNITS)]
    lines.append(f"XC OUT VB S {rail} {device} L={cascode.l:g} W={cascode.w:g} {DEVICE_GEOMETRY}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def window_deck(unit, name, bias_sweep=None):
    """Output current over a drain sweep nested in a cascode bias sweep."""
    start, stop, step = DRAIN_SWEEP
    bias_low, bias_high = bias_sweep or BIAS_SWEEP[unit.polarity]
    if unit.polarity == "p":
        rail, reference, diode, output = "vdd", f"Iref dio 0 {I_REF:.6e}", "v(vdd) - v(dio)", "i(vd)"
    else:
        rail, reference, diode, output = "0", f"Iref vdd dio {I_REF:.6e}", "v(dio)", "-i(vd)"

    # Stop the sweeps half a step past their last point, so rounding in the
    # simulator's own loop neither drops nor adds a point.
    return "\n".join([
        f"* {name}: output window of 8 {unit.name} units under a cascode",
        f"Xdut dio vb out {rail} {name}", "Vdd vdd 0 {vdd}", reference,
        f"VB vb 0 {(bias_low + bias_high) / 2:g}", f"VD out 0 {MID:g}", "",
        ".control", "op", f"let v_diode = {diode}", "print v_diode",
        f"dc VD {start:g} {stop + step / 2:g} {step:g} VB {bias_low:g} {bias_high + BIAS_STEP / 2:g} {BIAS_STEP:g}",
        f"let output = {output}", "set wr_singlescale", "wrdata window.txt v(vb) output",
        "let points = length(output)", "print points", ".endc", ".end"]) + "\n"


def points_between(low, high, step):
    return int(round((high - low) / step)) + 1


def by_corner(conditions):
    corners = {}
    for corner, temp in conditions:
        corners.setdefault(corner, []).append(temp)
    return corners


def study_folder(folder):
    folder = Path(folder)
    if not folder.is_absolute():
        raise ValueError(f"study folder must be an absolute path, got {folder}")
    return folder


def settle(unit, folder, keep_alive=KEEP_ALIVE, conditions=SETTLE_CONDITIONS, stop=STOP_TIME,
           threshold_lsb=SETTLE_THRESHOLD_LSB, log=None):
    """Settling time (us) of copy 1 at each condition, and the number of runs made."""
    if unit.polarity != "n":
        raise ValueError("settling is measured on the NMOS input path only")
    if keep_alive < 0:
        raise ValueError(f"keep_alive must not be negative, got {keep_alive}")
    if stop <= STEP_TIME + STEP_EDGE:
        raise ValueError(f"stop must fall after the input step, got {stop} s")
    label = f"ka{tag(keep_alive * 1e9)}n"
    if stop != STOP_TIME:
        label += f"_stop{tag(stop * 1e6)}u"
    study = study_folder(folder) / f"settle_{unit.name}_{label}"
    cell = f"settle_{unit.name}"
    name = f"sizing_constraints_settle_{unit.name}_{label}"
    config = write_study(study, name, {cell: settle_cell(unit, cell)},
                         {"settle": settle_deck(unit, cell, keep_alive, stop)})

    # Run each corner once with all of its temperatures
    results = {}
    runs = 0
    for corner, temps in by_corner(conditions).items():
        folders = simulate(config, "settle", corner, temps, root=ROOT, log=log)
        runs += len(folders)
        for run in folders:
            figures = read_figures(run / "run.log", ("points", "stop_time"))
            rows = read_table(run / "settle.txt", 2)
            if len(rows) != figures["points"]:
                raise RunError(f"{run}: settle.txt has {len(rows)} rows, the run printed {figures['points']:g}")
            if abs(figures["stop_time"] - stop) > MAX_STEP:
                raise RunError(f"{run}: transient stopped at {figures['stop_time']:g} s, not {stop:g} s")

            # Take the keep-alive off the copy before timing it
            times = [row[0] for row in rows]
            useful = [row[1] - keep_alive for row in rows]
            seconds = settle_time(times, useful, threshold_lsb * LSB, STEP_TIME)
            temp = run_temperature(run)
            shutil.copy(run / "settle.txt", study / f"settle_{corner}_{tag(temp)}.txt")
            results[(corner, temp)] = seconds * 1e6
    missing = [c for c in conditions if (c[0], float(c[1])) not in results]
    if missing:
        raise RunError(f"no settling figure for {missing}")
    return results, runs


def window(unit, folder, cascode=None, corners=WINDOW_CORNERS, temps=WINDOW_TEMPS, bias_sweep=None,
           log=None):
    """Window error and headroom of the cascoded output at each condition, and the run count."""
    cascode = cascode or CASCODES[unit.polarity]
    tech.check_size(tech.device_name(unit.polarity), cascode.w, cascode.l)
    bias_low, bias_high = bias_sweep or BIAS_SWEEP[unit.polarity]
    label = f"c{tag(cascode.w)}x{tag(cascode.l)}"
    study = study_folder(folder) / f"window_{unit.name}_{label}"
    cell = f"window_{unit.name}"
    name = f"sizing_constraints_window_{unit.name}_{label}"
    config = write_study(study, name, {cell: window_cell(unit, cascode, cell)},
                         {"window": window_deck(unit, cell, (bias_low, bias_high))})
    expected = points_between(*DRAIN_SWEEP) * points_between(bias_low, bias_high, BIAS_STEP)

    # Run each corner once with all of its temperatures
    results = {}
    runs = 0
    for corner in corners:
        folders = simulate(config, "window", corner, temps, root=ROOT, log=log)
        runs += len(folders)
        for run in folders:
            figures = read_figures(run / "run.log", ("v_diode", "points"))
            rows = read_table(run / "window.txt", 3)
            if len(rows) != figures["points"] or len(rows) != expected:
                raise RunError(f"{run}: window.txt has {len(rows)} rows, the run printed "
                               f"{figures['points']:g} and the sweep has {expected}")
            fit = window_error([r[0] for r in rows], [r[1] for r in rows], [r[2] for r in rows])

            # Refuse a best bias on the edge of the sweep, where a better one may lie outside
            if math.isfinite(fit.best_vb) and min(abs(fit.best_vb - bias_low),
                                                  abs(fit.best_vb - bias_high)) < BIAS_STEP / 2:
                raise RunError(f"{run}: best bias {fit.best_vb} V is on the edge of the "
                               f"{bias_low} to {bias_high} V sweep")
            temp = run_temperature(run)
            shutil.copy(run / "window.txt", study / f"window_{corner}_{tag(temp)}.txt")
            results[(corner, temp)] = WindowResult(
                err_lsb=fit.err_lsb, best_vb=fit.best_vb, v_diode=figures["v_diode"],
                v_low=fit.v_low, v_high=fit.v_high, i_mid=fit.i_mid)
    return results, runs
