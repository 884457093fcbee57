"""Simulation cost of a converter-size netlist"""

import argparse
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

SIGNOFF = "signoff"
I_REF = 50e-6
LSB = I_REF / 256
KEEP_ALIVE_LSB = 4.0
FULL_SCALE_LSB = 256
HOLD_V = 1.5

# Trips of the comparators, in LSB of input, placed where the converter's stage-1
# comparators and a few stage-2 ones trip. Windows past the eighth revisit comparators
# 1 and 4, as the two carry windows around 127/128 and 15/16 do.
TRIPS_LSB = (128.0, 64.0, 192.0, 32.0, 8.0, 4.0, 2.0, 16.0)
CARRY_COMPARATORS = (0, 7)

# The speed bench's steps (from, to) in LSB, the converter's named steps
SPEED_STEPS = ((0, 1.5), (256, 1.5), (0, 15.5), (0, 16.5), (0, 127.5), (0, 128.5),
               (256, 15.5), (256, 16.5), (256, 127.5), (256, 128.5))

BENCHES = ("linearity", "codes", "speed")
ANALYSES = {"linearity": ("op", "search"), "codes": ("op", "codes"), "speed": ("op", "speed"),
            "dc": ("op", "dense")}
RUSAGE = {
    "iterations": re.compile(r"^Total iterations = (\d+)"),
    "time_s": re.compile(r"^Total analysis time \(seconds\) = ([-+\d.eE]+)"),
    "points": re.compile(r"^Accepted timepoints = (\d+)"),
}
LOAD = {
    "loading_s": re.compile(r"^Netlist loading time = ([-+\d.eE]+)"),
    "expansion_s": re.compile(r"^Subckt and Param expansion time = ([-+\d.eE]+)"),
    "parsing_s": re.compile(r"^Netlist parsing time = ([-+\d.eE]+)"),
}
MARK = re.compile(r"^cost: analysis (\w+) done")
FIGURE = re.compile(r"^(\w+) = ([-+\d.eE]+|nan|inf)\s*$")


class CostError(Exception):
    pass


@dataclass
class Size:
    nfet_banks: int = 4
    pfet_banks: int = 4
    comparators: int = 8
    windows: int = 10
    window_lsb: float = 2.0
    rate_lsb_us: float = 0.2
    move_lsb_us: float = 5.0
    settle_us: float = 2.0
    codes_points: int = 1024
    codes_us: float = 512.0
    speed_steps: int = len(SPEED_STEPS)
    speed_settle_us: float = 10.0
    dense_points: int = 201
    reltol: float = 1e-6
    only_window: int = -1

    def __post_init__(self):
        if self.nfet_banks < 1 or self.pfet_banks < 1:
            raise ValueError("a deck needs at least one bank of each polarity")
        if not 1 <= self.comparators <= len(TRIPS_LSB):
            raise ValueError(f"comparators must be 1 to {len(TRIPS_LSB)}, not {self.comparators}")
        if self.comparators > 2 * min(self.nfet_banks, self.pfet_banks):
            raise ValueError("each bank drives two comparators, so there are too few banks")
        if self.windows < 1:
            raise ValueError(f"windows must be at least 1, not {self.windows}")
        if not 1 <= self.speed_steps <= len(SPEED_STEPS):
            raise ValueError(f"speed_steps must be 1 to {len(SPEED_STEPS)}")
        for name in ("window_lsb", "rate_lsb_us", "move_lsb_us", "codes_us", "settle_us",
                     "speed_settle_us", "reltol"):
            if getattr(self, name) <= 0:
                raise ValueError(f"{name} must be positive")
        if not -1 <= self.only_window < self.windows:
            raise ValueError(f"only_window must be -1 (all) or below {self.windows}")
        if self.codes_points < 2 or self.dense_points < 2:
            raise ValueError("a pass needs at least two points")


def windows(size):
    """(comparator, start, stop) of each search window, in LSB, searched upward in turn.

    A carry window repeats its comparator's window right after it, so the drive only
    steps back by one window to reset that comparator.
    """
    order = list(range(size.comparators))
    extra = [c for c in CARRY_COMPARATORS if c < size.comparators] or [0]
    while len(order) < size.windows:
        order.append(extra[(len(order) - size.comparators) % len(extra)])
    order = sorted(order[:size.windows], key=lambda c: TRIPS_LSB[c])
    half = size.window_lsb / 2
    found = [(c, TRIPS_LSB[c] - half, TRIPS_LSB[c] + half) for c in order]
    return found if size.only_window < 0 else [found[size.only_window]]


def search_drive(size):
    """PWL points (us, LSB) of the drive: a move to each window's start, then a slow ramp.

    Returns the points, the end time and the time at which each window's ramp begins.
    """
    level = 0.0
    points = [(0.0, level)]
    time = 0.0
    begins = []
    for _, start, stop in windows(size):
        time += max(abs(start - level) / size.move_lsb_us, 0.1)
        points.append((time, start))
        time += size.settle_us
        points.append((time, start))
        begins.append(time)
        time += (stop - start) / size.rate_lsb_us
        points.append((time, stop))
        level = stop
    return points, time, begins


def speed_drive(size):
    points = [(0.0, float(SPEED_STEPS[0][0]))]
    time = 0.0
    for start, stop in SPEED_STEPS[:size.speed_steps]:
        time += 0.1
        points.append((time, float(start)))
        time += size.speed_settle_us
        points.append((time, float(start)))
        time += 0.1
        points.append((time, float(stop)))
        time += size.speed_settle_us
        points.append((time, float(stop)))
    return points, time


def pwl(points):
    return " ".join(f"{t:.6g}u {v:.6g}" for t, v in points)


def comparator_wiring(size, comparator):
    """(nfet bank, nfet output, pfet bank, pfet output, offset current in A) of a comparator.

    The node sinks x/16 of the nfet bank's reference (input plus keep-alive) and is
    sourced y/16 of I_ref, so an offset current of (y I_ref - x (T + keep-alive))/16
    drawn from the node places the trip at T. The bit is OUTB, which rises there.
    """
    bank = comparator // 2
    units = 8 if comparator % 2 == 0 else 4
    offset = (units * I_REF - units * (TRIPS_LSB[comparator] + KEEP_ALIVE_LSB) * LSB) / 16
    return bank, units, bank, units, offset


def deck(size, bench):
    lines = [f"* cost {bench}: {size.nfet_banks} nfet banks, {size.pfet_banks} pfet banks, "
             f"{size.comparators} comparators",
             "Vdd vdd 0 {vdd}", f".param i_ref={I_REF:g} lsb={LSB:.10g}"]

    # Drive in LSB, as a voltage
    if bench in ("linearity", "dc"):
        points, stop, _ = search_drive(size)
    elif bench == "speed":
        points, stop = speed_drive(size)
    else:
        points, stop = [(0.0, -2.0), (size.codes_us, FULL_SCALE_LSB + 2.0)], size.codes_us
    if bench == "dc":
        lines.append("Vdrive drive 0 dc 0")
    else:
        lines.append(f"Vdrive drive 0 dc {points[0][1]:g} pwl({pwl(points)})")

    # Input banks: each reference takes the input plus a keep-alive
    used_n = {}
    used_p = {}
    for comparator in range(size.comparators):
        nbank, nunits, pbank, punits, _ = comparator_wiring(size, comparator)
        used_n[(nbank, nunits)] = comparator
        used_p[(pbank, punits)] = comparator
    lines += ["", "* input banks", f"Vhold hold 0 {HOLD_V}"]
    for bank in range(size.nfet_banks):
        outputs = [f"c{used_n[(bank, u)]}" if (bank, u) in used_n else "hold" for u in (8, 4, 2, 1)]
        lines += [f"Xn{bank} nin{bank} nbias{bank} {' '.join(outputs)} 0 mirror_bank_n",
                  f"Gin{bank} 0 nin{bank} drive 0 {{lsb}}",
                  f"Ika{bank} vdd nin{bank} {{{KEEP_ALIVE_LSB:g}*lsb}}",
                  f"Inb{bank} vdd nbias{bank} {{i_ref/16}}"]

    # Weight banks at I_ref
    lines += ["", "* weight banks"]
    for bank in range(size.pfet_banks):
        outputs = [f"c{used_p[(bank, u)]}" if (bank, u) in used_p else "hold" for u in (8, 4, 2, 1)]
        lines += [f"Xp{bank} pin{bank} pbias{bank} {' '.join(outputs)} vdd mirror_bank_p",
                  f"Ipr{bank} pin{bank} 0 {{i_ref}}",
                  f"Ipb{bank} pbias{bank} 0 {{i_ref/16}}"]

    # Comparators, each with the offset current that places its trip
    lines += ["", "* comparators"]
    for comparator in range(size.comparators):
        offset = comparator_wiring(size, comparator)[4]
        lines += [f"Xc{comparator} c{comparator} cb{comparator} d{comparator} "
                  f"db{comparator} vdd 0 comparator",
                  f"Icb{comparator} vdd cb{comparator} {{i_ref/256}}",
                  f"Ioff{comparator} c{comparator} 0 {offset:.10g}"]

    lines += ["", ".option klu", f".option reltol={size.reltol:g}", "", ".control"]
    lines += analyses(size, bench, stop)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def analyses(size, bench, stop):
    lines = ["op", "rusage all", "echo cost: analysis op done"]
    if bench == "linearity":
        step = size.window_lsb / size.rate_lsb_us / 200
        lines += [f"tran {step:.4g}u {stop:.6g}u", "rusage all",
                  "echo cost: analysis search done"]
        begins = search_drive(size)[2]
        for index, (comparator, start, _) in enumerate(windows(size)):
            begin = begins[index]
            lines += [f"meas tran trip{index} find v(drive) when v(db{comparator})=1.65 "
                      f"rise=1 from={begin:.6g}u",
                      f"echo trip{index}_lsb = $&trip{index}"]
    elif bench == "codes":
        step = size.codes_us / size.codes_points
        lines += [f"tran {step:.4g}u {stop:.6g}u {0}u {step:.4g}u", "rusage all",
                  "echo cost: analysis codes done"]
    elif bench == "speed":
        lines += [f"tran 0.05u {stop:.6g}u", "rusage all", "echo cost: analysis speed done"]
    elif bench == "dc":
        comparator, start, stop_lsb = windows(size)[-1]
        step = (stop_lsb - start) / (size.dense_points - 1)
        lines += [f"dc vdrive {start:.6g} {stop_lsb:.6g} {step:.6g}", "rusage all",
                  "echo cost: analysis dense done",
                  f"meas dc trip0 find v(drive) when v(db{comparator})=1.65 rise=1",
                  "echo trip0_lsb = $&trip0"]
    else:
        raise ValueError(f"unknown bench {bench}")
    return lines


RAILS = ("VSS", "VDD")
CELLS = ("mirror_bank_p", "mirror_bank_n", "comparator")


def collapse_rails(text):
    """Merge every resistor whose two ends lie on the same rail, VSS or VDD."""
    lines = text.splitlines()
    parent = {}

    def root(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    kept = []
    for line in lines:
        words = line.split()
        if words and words[0][:1] in "Rr" and len(words) >= 4:
            first, second = (w.split("__")[0] for w in words[1:3])
            if first == second and first in RAILS:
                a, b = root(words[1]), root(words[2])
                if a != b:
                    # Keep the port name as the root of its rail
                    if b == first:
                        parent[a] = b
                    else:
                        parent[b] = a
                continue
        kept.append(line)

    merged = []
    for line in kept:
        words = line.split()
        if words and not words[0].startswith((".", "*", "+")):
            line = " ".join([words[0]] + [root(w) for w in words[1:]])
        merged.append(line)
    return "\n".join(merged) + "\n"


def write_collapsed(source, folder):
    """Rail-collapsed copies of the netlists of the last sign-off run."""
    folder.mkdir(parents=True, exist_ok=True)
    for cell in CELLS:
        path = Path(source) / f"{cell}.spice"
        if not path.is_file():
            raise CostError(f"{path} is missing: run make signoff first")
        (folder / f"{cell}.spice").write_text(collapse_rails(path.read_text()))


def configuration(folder, benches, extracted=None):
    """A signoff configuration named after its folder, so that runs in two folders do
    not share signoff's output."""
    bench_lines = []
    for bench in benches:
        bench_lines += ["", "[[bench]]", f'name = "cost_{bench}"',
                        f'deck = "{folder}/tb_cost_{bench}.sp"', "minutes = 120"]
    return "\n".join([
        "# generated by spangen.cost", f'name = "{Path(folder).name}"', 'kind = "analog"', 'kit = "sky130"',
        "", "[[corner]]", 'name = "tt"', 'process = "tt"', "vdd = 3.3", "temp = 27",
        "", "[library]", 'cells = ["mirror_bank_p", "mirror_bank_n", "comparator"]',
        'layout = "build/gds/{cell}.gds"', 'schematic = "build/xschem/{cell}.spice"',
        'parasitics = "rc"',
        *([f'extracted = "{extracted}/{{cell}}.spice"'] if extracted else []),
        *bench_lines]) + "\n"


def count_elements(cells):
    """Kit devices, resistors and capacitors that the deck instantiates, from cells.spice."""
    subckts = {}
    current = None
    for line in Path(cells).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1]
            subckts[current] = {"devices": 0, "resistors": 0, "capacitors": 0}
        elif head == ".ends":
            current = None
        elif current is not None:
            if head.startswith("x") and any(w.startswith("sky130_fd_pr__") for w in words):
                subckts[current]["devices"] += 1
            elif head.startswith("r"):
                subckts[current]["resistors"] += 1
            elif head.startswith("c"):
                subckts[current]["capacitors"] += 1
    if not subckts:
        raise CostError(f"{cells} holds no subcircuit")
    return subckts


def instances(deck_text):
    counts = {}
    for line in deck_text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x"):
            counts[words[-1]] = counts.get(words[-1], 0) + 1
    return counts


def read_log(log, bench):
    """Load times, and iterations, time and points of each analysis, from a run log."""
    text = Path(log).read_text(errors="replace")
    if "cost: analysis op done" not in text:
        raise CostError(f"{log}: the operating point did not finish")
    load = {}
    for name, pattern in LOAD.items():
        found = [float(m.group(1)) for m in map(pattern.match, text.splitlines()) if m]
        if not found:
            raise CostError(f"{log}: no '{pattern.pattern}' line")
        load[name] = found[0]

    # Each rusage block ends at a mark naming its analysis
    results = {}
    block = {}
    for line in text.splitlines():
        for name, pattern in RUSAGE.items():
            match = pattern.match(line)
            if match:
                block[name] = float(match.group(1))
        mark = MARK.match(line)
        if mark:
            missing = [name for name in RUSAGE if name not in block]
            if missing:
                raise CostError(f"{log}: analysis {mark.group(1)} has no {', '.join(missing)}")
            results[mark.group(1)] = block
            block = {}
    expected = ANALYSES[bench]
    absent = [name for name in expected if name not in results]
    if absent:
        raise CostError(f"{log}: analysis {', '.join(absent)} did not finish")

    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1).startswith("trip"):
            figures[match.group(1)] = float(match.group(2))
    return load, results, figures


def expected_trips(size, bench):
    if bench == "linearity":
        return [f"trip{index}_lsb" for index in range(len(windows(size)))]
    if bench == "dc":
        return ["trip0_lsb"]
    return []


def per_analysis(results, bench):
    """rusage totals are cumulative over a run, so each analysis takes the difference."""
    rows = {}
    previous = {"iterations": 0.0, "time_s": 0.0}
    for name in ANALYSES[bench]:
        block = results[name]
        rows[name] = {"iterations": block["iterations"] - previous["iterations"],
                      "time_s": block["time_s"] - previous["time_s"],
                      "points": block["points"]}
        previous = block
    return rows


def run(size, benches, out=Path("build/cost"), root=Path("."), rails="drawn",
        netlists=Path("build/signoff/primitives/netlists")):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    texts = {bench: deck(size, bench) for bench in benches}
    for bench, text in texts.items():
        (out / f"tb_cost_{bench}.sp").write_text(text)
    extracted = None
    if rails == "collapsed":
        extracted = out / "extracted"
        write_collapsed(netlists, extracted)
    config = out / "cost.toml"
    config.write_text(configuration(out, benches, extracted))

    # One core a bench, signoff's own header and start-up file
    processes = {}
    for bench in benches:
        command = [SIGNOFF, "sim", str(config), f"cost_{bench}", "--corner", "tt", "-j", "1"]
        print(f"cost: {' '.join(command)}", flush=True)
        log = open(out / f"signoff_{bench}.log", "w")
        processes[bench] = (command, log, subprocess.Popen(command, cwd=root, stdout=log,
                                                           stderr=subprocess.STDOUT))
    failed = []
    for bench, (command, log, process) in processes.items():
        process.wait()
        log.close()
        if process.returncode != 0:
            failed.append(f"{' '.join(command)} exited {process.returncode} "
                          f"(see {out / f'signoff_{bench}.log'})")
    if failed:
        raise CostError("; ".join(failed))

    rows = []
    for bench in benches:
        folder = Path(root) / "build" / "signoff" / f"{out.name}.sim.cost_{bench}" / "spec" \
            / f"cost_{bench}" / "tt"
        if not (folder / "run.log").is_file():
            raise CostError(f"no run log of cost_{bench} in {folder}")
        counts = count_elements(folder / "cells.spice")
        used = instances(texts[bench])
        totals = {key: sum(counts[cell][key] * n for cell, n in used.items() if cell in counts)
                  for key in ("devices", "resistors", "capacitors")}
        load, results, figures = read_log(folder / "run.log", bench)
        missing = [name for name in expected_trips(size, bench) if name not in figures]
        if missing:
            raise CostError(f"{folder / 'run.log'}: no {', '.join(missing)}")
        rows.append((bench, totals, load, per_analysis(results, bench), figures))
    return rows


def table(rows):
    lines = ["| Bench | Devices | Resistors | Capacitors | Load (s) | Analysis | Iterations "
             "| Points | Time (s) |", "|---|---|---|---|---|---|---|---|---|"]
    for bench, totals, load, analyses_, _ in rows:
        load_s = load["loading_s"] + load["expansion_s"] + load["parsing_s"]
        for index, (name, row) in enumerate(analyses_.items()):
            first = index == 0
            lines.append(
                f"| {bench if first else ''} | {totals['devices'] if first else ''} | "
                f"{totals['resistors'] if first else ''} | {totals['capacitors'] if first else ''} | "
                f"{f'{load_s:.2f}' if first else ''} | {name} | {row['iterations']:.0f} | "
                f"{row['points']:.0f} | {row['time_s']:.2f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m spangen.cost",
                                     description="Time converter-shaped analyses on a "
                                                 "converter-size extracted deck")
    defaults = Size()
    for name, value in vars(defaults).items():
        parser.add_argument(f"--{name.replace('_', '-')}", type=type(value), default=value)
    parser.add_argument("--benches", default=",".join(BENCHES),
                        help=f"comma-separated, of {', '.join(ANALYSES)}")
    parser.add_argument("--out", default="build/cost")
    parser.add_argument("--rails", choices=("drawn", "collapsed"), default="drawn",
                        help="collapsed merges the rail resistors of the last sign-off's "
                             "netlists, as a bound on what a sparser rail could give")
    arguments = parser.parse_args(argv)

    benches = arguments.benches.split(",")
    unknown = [b for b in benches if b not in ANALYSES]
    if unknown:
        parser.error(f"unknown bench {', '.join(unknown)}")
    try:
        size = Size(**{name: getattr(arguments, name) for name in vars(defaults)})
        rows = run(size, benches, out=arguments.out, rails=arguments.rails)
    except (ValueError, CostError) as error:
        print(f"cost: error: {error}", file=sys.stderr)
        return 1

    text = table(rows)
    print(text)
    for bench, _, _, _, figures in rows:
        for name, value in figures.items():
            print(f"cost: {bench}: {name} = {value:.6g}")
    Path(arguments.out, "cost.md").write_text(text + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
