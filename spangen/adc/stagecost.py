"""Cost of the stage-1 warm states"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import threading
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import benches, stagepost
from . import states as st
from .stage import BITS
from .stagepost import FLAT, NUMBER, RAIL_V, VDD

GENERATOR = "spangen.adc.stagecost"
ROOT = st.ROOT
STAGE_DECK = ROOT / "blocks" / "stage1" / "tb_stage.sp"
STAGE_CONFIG = ROOT / "blocks" / "stage1" / "benches.toml"
SIGNOFF = "signoff"
TIMER = "/usr/bin/time"
POST = "python3 -m spangen.adc.stagecost --post"

CORNERS = (("tt", 27), ("ss", -40))
LSB_A = 50e-6 / 256
WARM_STATE = "trip8"
RESET_STATE = "trip9"
SAMPLES = 3
MONTE_CARLO = 40
SWEEP_LSB = (16, 240, 16)
STEP_TO_LSB = 128.5
TOLERANCES = (1e-5, 1e-4, 1e-3)

# Two solves of one state count as equal within this. The stage deck starts trip8 from its
# node set plus the first state's shift, the warm deck from the node set alone, and each op
# lands within reltol (1e-5 of 128 LSB) of the solution.
KEPT_LSB = 2e-3
SAME_RESIDUE_LSB = 0.01

# ngspice's totalcputime keyword prints the wall time since the program started
ELAPSED = "totalcputime"

RUSAGE = {
    "iterations": ("Total iterations", int),
    "analysis_s": ("Total analysis time (seconds)", float),
    "elapsed_s": ("Total elapsed time (seconds)", float),
    "load_s": ("Netlist loading time", float),
    "parse_s": ("Netlist parsing time", float),
    "tran_iterations": ("Transient iterations", int),
    "tran_points": ("Transient timepoints", int),
    "tran_s": ("Transient analysis time", float),
}
LABELS = {label: (key, kind, re.compile(rf"^{re.escape(label)}\s*=\s*(.*?)\s*$"))
          for key, (label, kind) in RUSAGE.items()}
SECTION = re.compile(r"^(state|mark) (\S+)\s*$")
VALUE = re.compile(rf"^([\w.@#]+(?:\([\w.#]+\))?(?:\[\w+\])?)\s*=\s*({NUMBER})(?:\s|$)")
NAMED = re.compile(r"^[\w.@#]+(?:\([\w.#]+\))?(?:\[\w+\])?\s*=")
ERROR = re.compile(r"(?i)\berror\b|aborted|doanalyses|timestep too small")


class CostError(Exception):
    pass


# run logs

@dataclass
class Log:
    """The rusage figures and printed values of a run, by the state or mark they follow."""

    sections: dict = field(default_factory=dict)
    errors: list = field(default_factory=list)

    def section(self, name):
        if name not in self.sections:
            raise CostError(f"the run printed no {name}")
        return self.sections[name]

    def get(self, name, key):
        section = self.section(name)
        if key not in section:
            label = RUSAGE[key][0] if key in RUSAGE else key
            raise CostError(f"{name} printed no '{label}'")
        return section[key]

    def check(self):
        if self.errors:
            raise CostError(f"ngspice printed '{self.errors[0]}'")
        return self


def parse(text):
    log = Log()
    current = log.sections["head"] = {}
    for line in text.split("\n"):
        line = line.strip()

        # open a section at each state or mark
        if match := SECTION.match(line):
            name = f"{match[1]} {match[2]}"
            if name in log.sections:
                raise CostError(f"{name} printed twice")
            current = log.sections[name] = {}
            continue

        # read the rusage lines
        rusage = next(((key, kind, match) for key, kind, pattern in LABELS.values()
                       if (match := pattern.match(line))), None)
        if rusage:
            key, kind, match = rusage
            if not re.fullmatch(r"\d+" if kind is int else NUMBER, match[1]):
                raise CostError(f"cannot read the line '{line}'")
            current[key] = kind(match[1])
            continue

        # read the readings, measures and echoed counts
        if match := VALUE.match(line):
            current[FLAT.sub(r"\1.", match[1].lower())] = float(match[2])
        elif NAMED.match(line):
            raise CostError(f"cannot read the line '{line}'")
        elif ERROR.search(line):
            log.errors.append(line)
    return log


def read(path):
    path = Path(path)
    if not path.is_file():
        raise CostError(f"no run log at {path}")
    return parse(path.read_text(errors="replace"))


def code_of(values):
    """The code of D1 to D4, or None where a bit rests off its rails."""
    code = 0
    for k in range(1, BITS + 1):
        volts = values[f"d{k}"]
        if RAIL_V < volts < VDD - RAIL_V:
            return None
        code = 2 * code + int(volts > VDD / 2)
    return code


# decks

def state_named(name):
    found = {state.name: state for state in st.free_states() + st.measure_states() + st.held_states()}
    return found[name]


def input_states():
    """The sweep's inputs as held states of their own, each with weight0's holds."""
    weight = state_named("weight0")
    start, stop, step = SWEEP_LSB
    return [st.State(f"in{lsb}", lsb, holds=weight.holds, hold_res=weight.hold_res)
            for lsb in range(start, stop + 1, step)]


def marked(name, *keywords):
    return [f'echo "mark {name}"', "rusage " + " ".join(keywords)]


def begin(table, states, title, what):
    """The bench header, then the first state's node set at the run's temperature, timed on either side."""
    lines = benches.header(table, states, title, what)
    lines[1] = f"* generated by {GENERATOR} from blocks/stage1/nodesets.txt"
    swapper = benches.Swapper(table, states[0])
    lines += marked("loaded", "netloadtime", "netparsetime", ELAPSED)
    lines += swapper.start() + marked("started", ELAPSED)
    return lines, swapper


def finish(lines):
    return "\n".join(lines + marked("solved", ELAPSED) + [".endc", ".end"]) + "\n"


def warm_deck(table):
    state = state_named(WARM_STATE)
    lines, _ = begin(table, [state], "warm", f"{state.name} solved once from its own node set")
    return finish(lines + benches.solve(state))


def reset_deck(table):
    first, second = state_named(WARM_STATE), state_named(RESET_STATE)
    lines, swapper = begin(table, [first, second], "reset", f"{first.name}, then {second.name} after one reset")
    lines += benches.solve(first) + swapper.shifts() + marked("swapping", ELAPSED)
    lines += swapper.to(second)
    lines += marked("reset", "netloadtime", "netparsetime", ELAPSED) + benches.solve(second)
    return finish(lines)


def shared_table(table, states, source):
    """A table in which every state has the node sets of one source state, at each temperature."""
    found = {}
    for temperature in st.TEMPERATURES:
        column = st.column(source, temperature)
        if column in table:
            found.update({st.column(state.name, temperature): table[column] for state in states})
    return found


def inputs_deck(table):
    states = input_states()
    shared = shared_table(table, states, "weight0")
    lines, swapper = begin(shared, states, "inputs", "the sweep's inputs as states, each from weight0's node set")
    for index, state in enumerate(states):
        lines += ["", f"* {state.name}"]
        if index:
            lines += swapper.to(state)
        lines += benches.solve(state)
        if not index:
            lines += swapper.shifts()
    return finish(lines)


SWEPT = ["v(ctl)"] + [f"v(d{k})" for k in range(1, BITS + 1)] + [f"i(vam{k})" for k in range(1, BITS + 1)] \
    + ["i(vamres)", "i(vrsense)"]


def sweep_deck(table):
    weight = state_named("weight0")
    values = benches.state_parameters(weight)
    circuit = benches.holders([f"{values[f'hold{k}_v']:g}" for k in range(1, BITS + 1)],
                              [f"{values[f'hold{k}_g']:g}" for k in range(1, BITS + 1)],
                              f"{values['hold_res_g']:g}")
    start_lsb, stop_lsb, step_lsb = SWEEP_LSB
    points = (stop_lsb - start_lsb) // step_lsb + 1
    nodes = table[weight.name]
    lines = [f"* sweep: weight0's holds with the input a dc source over {start_lsb} to {stop_lsb} LSB",
             f"* generated by {GENERATOR} from blocks/stage1/nodesets.txt",
             benches.CIRCUIT, circuit, f"Vctl ctl 0 {start_lsb}", "", "* node sets of weight0"]
    lines += [f".param {st.parameter(node)}={volts:.5g}" for node, volts in nodes.items()]
    lines += [f".nodeset v({node})={{{st.parameter(node)}}}" for node in nodes]
    lines += ["", ".option klu", ".option reltol=1e-5", "", ".control"]

    # set weight0's node set at the run's temperature, as the inputs deck does
    swapper = benches.Swapper(table, weight)
    lines += marked("loaded", "netloadtime", "netparsetime", ELAPSED)
    lines += swapper.start() + marked("started", ELAPSED)
    lines += ["", f"dc Vctl {start_lsb} {stop_lsb} {step_lsb}"]
    lines += marked("swept", "totiter", "time", ELAPSED)
    lines += ["let points = length(v(ctl))", 'echo "points = $&points"']
    for index in range(points):
        lines.append("print " + " ".join(f"{name}[{index}]" for name in SWEPT))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def step_stop_us():
    return benches.HELD_EDGE_US + benches.HELD_US


def step_deck(table, tolerance):
    """From state below, solved warm, the input stepped up across comparator 1's trip as the held bench does."""
    state = state_named("below")
    lines, swapper = begin(table, [state], "step",
                           f"{state.name} stepped to {STEP_TO_LSB:g} LSB at reltol={tolerance:g}")
    option = ".option reltol=1e-5"
    if option not in lines:
        raise CostError(f"the bench header no longer holds '{option}'")
    lines[lines.index(option)] = f".option reltol={tolerance:g}"
    stop = step_stop_us()
    lines += benches.solve(state) + swapper.shifts()
    lines += swapper.to(state, STEP_TO_LSB - state.input_lsb)
    lines.append(f"tran 0.1u {stop:g}u 0 {benches.MAX_STEP_US:g}u")
    lines += marked("stepped", "traniter", "tranpoints", "trantime", ELAPSED)
    for k in range(1, BITS + 1):
        lines.append(f"meas tran d{k}_end find v(d{k}) at={stop - 0.5:g}u")
    lines.append(f"meas tran ires_end find i(vrsense) at={stop - 0.5:g}u")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def step_bench(tolerance):
    return f"step{-round(math.log10(tolerance))}"


def decks(table):
    """{bench: deck text} of every bench but the stage bench."""
    found = {"warm": warm_deck(table), "reset": reset_deck(table), "sweep": sweep_deck(table),
             "inputs": inputs_deck(table)}
    for tolerance in TOLERANCES:
        found[step_bench(tolerance)] = step_deck(table, tolerance)
    return found


def resets_before(text, state):
    """Resets that a deck runs before it prints the state."""
    head, marker, _ = text.partition(f'echo "state {state}"')
    if not marker:
        raise CostError(f"the deck solves no state {state}")
    return sum(1 for line in head.split("\n") if line.strip() == "reset")


def swept_points(text):
    match = re.search(r"^dc Vctl (\S+) (\S+) (\S+)$", text, re.M)
    if not match:
        raise CostError("the deck sweeps no Vctl")
    first, last, step = (float(word) for word in match.groups())
    return round((last - first) / step) + 1


def committed(commit, path):
    """A file's text at a commit."""
    relative = Path(path).relative_to(ROOT).as_posix()
    result = subprocess.run(["git", "show", f"{commit}:{relative}"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode:
        raise CostError(f"git holds no {relative} at {commit}: {result.stderr.strip()}")
    return result.stdout


def written_from(text, table, first):
    """Whether a stage deck's node-set parameters are the table's values of its first state."""
    found = dict(re.findall(r"^\.param (ns_\w+)=(\S+)$", text, re.M))
    return found == {st.parameter(node): f"{volts:.5g}" for node, volts in table[first].items()}


def configuration(folder, names):
    library = tomllib.loads(STAGE_CONFIG.read_text())["library"]
    lines = [f"# Cost benches of the stage-1 warm states, written by {GENERATOR}",
             'include = "signoff/primitives.limits.toml"', 'name = "stagecost"', "", "[library]"]
    lines += [f"{key} = {json.dumps(value)}" for key, value in library.items()]
    for name in names:
        post = "python3 -m spangen.adc.stagepost" if name == "stage" else POST
        deck = f"{folder}/{STAGE_DECK.name}" if name == "stage" else f"{folder}/tb_{name}.sp"
        lines += ["", "[[bench]]", f'name = "{name}"', f'deck = "{deck}"', f'post = "{post}"', "minutes = 60"]
    return "\n".join(lines) + "\n"


# runs

@dataclass
class Sim:
    name: str
    command: list
    out: Path
    process: subprocess.Popen = None
    began: float = 0.0
    wall_s: float = None
    status: int = None
    transcript: object = None

    def start(self):
        print(f"stagecost: {' '.join(self.command)}", flush=True)
        self.out.parent.mkdir(parents=True, exist_ok=True)
        self.transcript = open(self.out.with_suffix(".txt"), "w")
        self.began = time.monotonic()
        self.process = subprocess.Popen(self.command, cwd=ROOT, stdout=self.transcript, stderr=subprocess.STDOUT)
        return self

    def wait(self):
        self.status = self.process.wait()
        self.wall_s = time.monotonic() - self.began
        self.transcript.close()
        print(f"stagecost: {self.name} exited {self.status} after {self.wall_s:.0f} s", flush=True)
        return self

    def runs(self, bench, count=None):
        """{sample: run folder}, sample 0 for a nominal run."""
        folder = self.out / "spec" / bench
        found = {}
        for path in sorted(folder.iterdir()) if folder.is_dir() else []:
            match = re.search(r"_sample_(\d+)$", path.name)
            found[int(match[1]) if match else 0] = path
        expected = set(range(1, count + 1)) if count else {0}
        if set(found) != expected:
            raise CostError(f"{self.name} left runs {sorted(found)} of {bench} in {folder}, not {sorted(expected)}")
        return found


def simulation(name, config, names, corner, temperature, out, jobs, samples=None):
    command = [SIGNOFF, "sim", str(config), *names, "--corner", corner, "--at", f"temp={temperature}",
               "-j", str(jobs)]
    if samples:
        command += ["--samples", str(samples)]
    return Sim(name, command + ["--out", str(out)], out)


def seed_of(run):
    match = re.search(r"^\.option seed=(\d+)", (run / "run.sp").read_text(), re.M)
    if not match:
        raise CostError(f"{run / 'run.sp'} sets no seed")
    return int(match[1])


def retime(run, spice):
    """Wall time of a run's ngspice process, run again in its folder with signoff's start-up file."""
    wall = run / "wall.txt"
    wall.unlink(missing_ok=True)
    command = [TIMER, "-f", "%e", "-o", str(wall), "ngspice", "-b", str(run / "run.sp")]
    print(f"stagecost: cd {run} && SPICE_USERINIT_DIR={spice} {' '.join(command)}", flush=True)
    with open(run / "rerun.log", "w") as output:
        status = subprocess.run(command, cwd=run, stdout=output, stderr=subprocess.STDOUT,
                                env=dict(os.environ, SPICE_USERINIT_DIR=str(spice))).returncode
    text = (run / "rerun.log").read_text(errors="replace")
    if status or "Compatibility modes selected: hs a" not in text or not wall.is_file():
        raise CostError(f"the timed run in {run} exited {status} or ran without signoff's start-up file")
    parse(text)
    return float(wall.read_text().split()[-1])


# figures

def warm_figures(log):
    state = f"state {WARM_STATE}"
    loaded = log.get("mark loaded", "elapsed_s")
    return {"load_s": log.get("mark loaded", "load_s"), "parse_s": log.get("mark loaded", "parse_s"),
            "ready_s": loaded, "start_s": log.get("mark started", "elapsed_s") - loaded,
            "iterations": log.get(state, "iterations"),
            "analysis_s": log.get(state, "analysis_s"), "elapsed_s": log.get("mark solved", "elapsed_s"),
            "ctl_lsb": log.get(state, "v(ctl)")}


def reset_figures(log):
    state = f"state {RESET_STATE}"
    return {"reset_s": log.get("mark reset", "elapsed_s") - log.get("mark swapping", "elapsed_s"),
            "iterations": log.get(state, "iterations"), "analysis_s": log.get(state, "analysis_s"),
            "elapsed_s": log.get("mark solved", "elapsed_s")}


def stage_figures(log, states):
    """Iterations and analysis time of every state of a stage run, and the input of each."""
    missing = [name for name in states if f"state {name}" not in log.sections]
    if missing:
        raise CostError(f"the run printed no state {', '.join(missing)}")
    return {name: (log.get(f"state {name}", "iterations"), log.get(f"state {name}", "analysis_s"),
                   log.get(f"state {name}", "v(ctl)")) for name in states}


def sweep_figures(log):
    mark = "mark swept"
    points = round(log.get(mark, "points"))
    start_lsb, stop_lsb, step_lsb = SWEEP_LSB
    expected = (stop_lsb - start_lsb) // step_lsb + 1
    if points != expected:
        raise CostError(f"the sweep ran {points} points, not {expected}")
    readings = [{name: log.get(mark, f"{name}[{index}]") for name in SWEPT} for index in range(points)]
    return {"iterations": log.get(mark, "iterations"), "analysis_s": log.get(mark, "analysis_s"),
            "elapsed_s": log.get(mark, "elapsed_s"), "points": points, "readings": readings}


def inputs_figures(log):
    names = [state.name for state in input_states()]
    counts = stage_figures(log, names)
    readings = [{name: log.get(f"state {state}", name) for name in SWEPT} for state in names]
    return {"iterations": sum(count for count, _, _ in counts.values()),
            "largest": max(count for count, _, _ in counts.values()),
            "analysis_s": sum(spent for _, spent, _ in counts.values()),
            "elapsed_s": log.get("mark solved", "elapsed_s"), "readings": readings}


def step_figures(log):
    mark = "mark stepped"
    ends = {f"d{k}": log.get(mark, f"d{k}_end") for k in range(1, BITS + 1)}
    return {"iterations": log.get(mark, "tran_iterations"), "points": log.get(mark, "tran_points"),
            "analysis_s": log.get(mark, "tran_s"), "elapsed_s": log.get(mark, "elapsed_s"),
            "code": code_of(ends), "bits": "".join("1" if ends[f"d{k}"] > VDD / 2 else "0"
                                                   for k in range(1, BITS + 1)),
            "residue_lsb": log.get(mark, "ires_end") / LSB_A}


def balance_gap(sweep, inputs):
    """Largest difference between the sweep's and the states' holder and residue currents, in LSB."""
    names = [f"i(vam{k})" for k in range(1, BITS + 1)] + ["i(vamres)", "i(vrsense)"]
    return max(abs(a[name] - b[name]) / LSB_A for a, b in zip(sweep["readings"], inputs["readings"])
               for name in names)


# post of the cost benches

def post(path):
    log = read(path).check()
    counts = [section for section in log.sections.values() if "iterations" in section or "tran_iterations" in section]
    if not counts:
        raise CostError(f"{path} holds no iteration count")
    print(f"iterations = {sum(s.get('iterations', 0) + s.get('tran_iterations', 0) for s in counts)}")
    print(f"analysis_s = {sum(s.get('analysis_s', 0) + s.get('tran_s', 0) for s in counts):.6g}")
    elapsed = [section["elapsed_s"] for section in log.sections.values() if "elapsed_s" in section]
    if not elapsed:
        raise CostError(f"{path} holds no elapsed time")
    print(f"elapsed_s = {max(elapsed):.6g}")


# the measurement

@dataclass
class Row:
    item: str
    corner: str
    case: str
    iterations: str = ""
    analysis: str = ""
    elapsed: str = ""
    wall: str = ""
    result: str = ""


def listed(numbers):
    return ", ".join(map(str, numbers)) or "none"


def seconds(value):
    return "" if value is None else f"{value:.2f}"


def table(rows):
    lines = ["| Item | Corner | Case | Iterations | Analysis (s) | Elapsed (s) | Wall (s) | Result |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row.item} | {row.corner} | {row.case} | {row.iterations} | {row.analysis} | "
                     f"{row.elapsed} | {row.wall} | {row.result} |")
    return "\n".join(lines)


class Measurement:
    def __init__(self, out, jobs, commit):
        self.out = Path(out).resolve()
        self.commit = commit
        self.jobs = jobs
        self.rows = []
        self.problems = []
        self.walls = {}
        self.sims = {}

    def attempt(self, item, corner, case, work):
        """Run one item's reading; a failure becomes a row of its own and fails the run."""
        try:
            work()
        except (CostError, OSError, ValueError, KeyError) as error:
            self.problems.append(f"item {item} at {corner}: {error}")
            self.rows.append(Row(item, corner, case, result=f"failed: {error}"))

    def flag(self, item, where, *logs):
        """A note of the ngspice errors in an item's runs; any fails the measurement."""
        lines = [line for log in logs for line in log.errors]
        if not lines:
            return ""
        self.problems.append(f"item {item} at {where}: ngspice printed {len(lines)} errors, the first '{lines[0]}'")
        return f"; {len(lines)} ngspice errors, the first '{lines[0]}'"

    def prepare(self):
        folder = self.out / "decks"
        folder.mkdir(parents=True, exist_ok=True)

        # copy the committed node sets and stage deck, so a rewrite in the tree during the run cannot mix them
        for path in (st.NODESETS, STAGE_DECK):
            (folder / path.name).write_text(committed(self.commit, path))
        table_ = st.read_nodesets(folder / st.NODESETS.name)
        stage_text = (folder / STAGE_DECK.name).read_text()
        if not written_from(stage_text, table_, st.free_states()[0].name):
            raise CostError(f"{STAGE_DECK.name} at {self.commit} was not written from the node sets at {self.commit}")

        # write the decks and the configuration
        texts = decks(table_)
        for name, text in texts.items():
            (folder / f"tb_{name}.sp").write_text(text)
        texts["stage"] = stage_text
        self.texts = texts
        relative = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder
        self.config = self.out / "stagecost.toml"
        self.config.write_text(configuration(relative, list(texts)))
        print(f"stagecost: node sets and stage deck of {self.commit}, {len(texts)} decks in {folder}", flush=True)

    def simulate(self, key, names, corner, temperature, jobs, samples=None):
        kind = f"samples{samples}" if samples else "nominal"
        where = f"{corner}-{temperature}"
        sim = simulation(f"{kind} {where}", self.config, names, corner, temperature,
                         self.out / "runs" / f"{kind}-{where}", jobs, samples)
        self.sims[key] = sim.start().wait()
        return sim

    def side_lane(self, jobs):
        """The 40 samples, then the 3 samples of the last corner."""
        self.simulate("monte carlo", ["stage"], "tt", 27, jobs, MONTE_CARLO)
        corner, temperature = CORNERS[-1]
        self.simulate(("samples", corner), ["warm", "stage"], corner, temperature, jobs, SAMPLES)

    def main_lane(self, jobs):
        """The nominal benches of every corner with their timed runs, then the 3 samples of the others."""
        nominal = [name for name in self.texts if name != "stage"]
        for corner, temperature in CORNERS:
            sim = self.simulate(("nominal", corner), nominal, corner, temperature, jobs)
            for bench in ("warm", "reset"):
                try:
                    run, = sim.runs(bench).values()
                    self.walls[bench, corner] = retime(run, sim.out / "spice")
                except (CostError, OSError, ValueError) as error:
                    self.problems.append(f"timing {bench} at {corner}, {temperature} C: {error}")
        for corner, temperature in CORNERS[:-1]:
            self.simulate(("samples", corner), ["warm", "stage"], corner, temperature, jobs, SAMPLES)

    def run(self):
        self.prepare()

        # split the simulations between two lanes, so the longest runs start first
        side = max(1, self.jobs // 2)
        lane = threading.Thread(target=self.side_lane, args=(side,))
        lane.start()
        self.main_lane(max(1, self.jobs - side))
        lane.join()

        for sim in self.sims.values():
            if sim.status:
                self.problems.append(f"{' '.join(sim.command)} exited {sim.status} (see {sim.out}.txt)")
        self.report()

    def report(self):
        for corner, temperature in CORNERS:
            where = f"{corner} {temperature}"
            self.attempt("1", where, f"{WARM_STATE}, one state", lambda: self.warm(corner, where))
            self.attempt("2", where, f"{WARM_STATE}, reset to {RESET_STATE}", lambda: self.reset(corner, where))
        for corner, temperature in CORNERS:
            where = f"{corner} {temperature}"
            self.attempt("3", where, "mismatch across resets", lambda: self.mismatch(corner, where))
        self.attempt("4", "tt 27", f"{MONTE_CARLO} samples", self.monte_carlo)
        for corner, temperature in CORNERS:
            where = f"{corner} {temperature}"
            self.attempt("5", where, "dc sweep", lambda: self.sweep(corner, where))
        for corner, temperature in CORNERS:
            where = f"{corner} {temperature}"
            self.attempt("6", where, "step", lambda: self.step(corner, where))

    def log(self, key, bench, count=None):
        return {sample: read(run / "run.log") for sample, run in self.sims[key].runs(bench, count).items()}

    def warm(self, corner, where):
        log = self.log(("nominal", corner), "warm")[0]
        figures = warm_figures(log)
        wall = self.walls.get(("warm", corner))
        self.rows.append(Row("1", where, f"{WARM_STATE}, one state", str(figures["iterations"]),
                             seconds(figures["analysis_s"]), seconds(figures["elapsed_s"]), seconds(wall),
                             f"load {figures['load_s']:.2f} s, parse {figures['parse_s']:.2f} s, loaded at "
                             f"{figures['ready_s']:.2f} s, first node set and reset {figures['start_s']:.2f} s"
                             + self.flag("1", where, log)))

    def reset(self, corner, where):
        log = self.log(("nominal", corner), "reset")[0]
        figures = reset_figures(log)
        wall, single = self.walls.get(("reset", corner)), self.walls.get(("warm", corner))
        extra = f", {wall - single:.2f} s over the one-state deck" if wall is not None and single is not None else ""
        self.rows.append(Row("2", where, f"{WARM_STATE}, reset to {RESET_STATE}", f"{figures['iterations']} "
                             f"({RESET_STATE})", seconds(figures["analysis_s"]), seconds(figures["elapsed_s"]),
                             seconds(wall), f"alterparam and reset {figures['reset_s']:.2f} s{extra}"
                             + self.flag("2", where, log)))

    def mismatch(self, corner, where):
        resets = resets_before(self.texts["stage"], WARM_STATE)
        logs = {bench: self.log(("samples", corner), bench, SAMPLES) for bench in ("warm", "stage")}
        alone = {sample: warm_figures(log) for sample, log in logs["warm"].items()}
        staged = {sample: stage_figures(log, [WARM_STATE])[WARM_STATE] for sample, log in logs["stage"].items()}
        seeds = {sample: (seed_of(run), seed_of(self.sims["samples", corner].runs("stage", SAMPLES)[sample]))
                 for sample, run in self.sims["samples", corner].runs("warm", SAMPLES).items()}
        kept = 0
        for sample in range(1, SAMPLES + 1):
            if seeds[sample][0] != seeds[sample][1]:
                raise CostError(f"sample {sample} ran the two decks with seeds {seeds[sample]}")
            first, after = alone[sample]["ctl_lsb"], staged[sample][2]
            same = abs(first - after) <= KEPT_LSB
            kept += same
            self.rows.append(Row("3", where, f"seed {seeds[sample][0]}",
                                 f"{alone[sample]['iterations']} / {staged[sample][0]}",
                                 result=f"v(ctl) {first:.5f} LSB alone, {after:.5f} LSB after {resets} resets, "
                                        f"{'equal' if same else 'different'} ({after - first:+.1e} LSB)"))
        spread = min(abs(alone[a]["ctl_lsb"] - alone[b]["ctl_lsb"]) for a in alone for b in alone if a < b)
        apart = spread > 10 * KEPT_LSB
        self.rows.append(Row("3", where, f"{SAMPLES} seeds", result=f"kept in {kept} of {SAMPLES} seeds, closest "
                             f"two seeds {spread:.3f} LSB apart, {'distinct' if apart else 'not distinct'}"
                             + self.flag("3", where, *logs["warm"].values(), *logs["stage"].values())))
        if kept != SAMPLES or not apart:
            raise CostError(f"the mismatch was kept in {kept} of {SAMPLES} seeds, closest seeds {spread:.3g} LSB apart")

    def monte_carlo(self):
        sim = self.sims["monte carlo"]
        names = [state.name for state in st.free_states()]
        per_state = {name: [] for name in names}
        voided, refused, unread, analysis = [], [], [], 0.0
        for run in sim.runs("stage", MONTE_CARLO).values():
            seed = seed_of(run)
            try:
                log = read(run / "run.log")
                figures = stage_figures(log, names)
            except CostError as error:
                unread.append(f"seed {seed}: {error}")
                continue
            if log.errors:
                voided.append(seed)
            for name, (count, spent, _) in figures.items():
                per_state[name].append((count, seed))
                analysis += spent

            # run the bench's own figures, which refuse a solution off the rails
            try:
                stagepost.figures((run / "run.log").read_text(errors="replace"))
            except stagepost.PostError as error:
                refused.append(f"seed {seed}: {error}")
        if not any(per_state.values()):
            raise CostError("no sample solved its states")

        # one row a state, then the whole run
        for name, counts in per_state.items():
            largest = max(counts)
            self.rows.append(Row("4", "tt 27", f"state {name}", f"largest {largest[0]} (seed {largest[1]}), "
                                 f"mean {sum(count for count, _ in counts) / len(counts):.1f}"))
        every = [item for counts in per_state.values() for item in counts]
        largest = max(every)
        jobs = sim.command[sim.command.index("-j") + 1]
        self.rows.append(Row("4", "tt 27", f"{MONTE_CARLO} samples x {len(names)} states",
                             f"largest {largest[0]} (seed {largest[1]}), mean "
                             f"{sum(count for count, _ in every) / len(every):.1f}", seconds(analysis), "",
                             seconds(sim.wall_s),
                             f"{len(voided)} runs printed an ngspice error (seeds {listed(voided)}), "
                             f"stagepost refused {len(refused)}, {len(unread)} unread; wall of signoff sim -j {jobs} "
                             f"beside the other items"))
        if voided:
            self.problems.append(f"item 4: seeds {listed(voided)} printed an ngspice error")
        if refused or unread:
            raise CostError("; ".join(refused + unread))

    def sweep(self, corner, where):
        logs = [self.log(("nominal", corner), bench)[0] for bench in ("sweep", "inputs")]
        sweep, inputs = sweep_figures(logs[0]), inputs_figures(logs[1])
        points = sweep["points"]
        self.rows.append(Row("5", where, f"dc sweep, {points} points", f"{sweep['iterations']} "
                             f"({sweep['iterations'] / points:.1f} a point)", seconds(sweep["analysis_s"]),
                             seconds(sweep["elapsed_s"]), result="one dc from weight0's node set"
                             + self.flag("5", where, logs[0])))
        self.rows.append(Row("5", where, f"{points} states, reset each", f"{inputs['iterations']} "
                             f"({inputs['iterations'] / points:.1f} a state, largest {inputs['largest']})",
                             seconds(inputs["analysis_s"]), seconds(inputs["elapsed_s"]),
                             result=f"holder and residue currents within {balance_gap(sweep, inputs):.2g} LSB "
                                    f"of the sweep" + self.flag("5", where, logs[1])))

    def step(self, corner, where):
        logs = {tolerance: self.log(("nominal", corner), step_bench(tolerance))[0] for tolerance in TOLERANCES}
        found = {tolerance: step_figures(log) for tolerance, log in logs.items()}
        reference = found[TOLERANCES[0]]
        for tolerance, figures in found.items():
            same = figures["code"] == reference["code"] and \
                abs(figures["residue_lsb"] - reference["residue_lsb"]) <= SAME_RESIDUE_LSB
            verdict = "" if tolerance == TOLERANCES[0] else \
                f", {'unchanged' if same else 'changed'} from reltol={TOLERANCES[0]:g}"
            self.rows.append(Row("6", where, f"reltol={tolerance:g}", str(figures["iterations"]),
                                 seconds(figures["analysis_s"]), seconds(figures["elapsed_s"]),
                                 result=f"{figures['points']} points, D1..D4 {figures['bits']}, residue "
                                        f"{figures['residue_lsb']:.4f} LSB{verdict}"
                                        + self.flag("6", where, logs[tolerance])))


def main(argv=None):
    parser = argparse.ArgumentParser(description="cost of the warm states on the extracted stage 1")
    parser.add_argument("--out", default="build/stagecost", help="folder for decks, configuration and runs")
    parser.add_argument("--jobs", type=int, default=4, help="simulations at once, split between two lanes")
    parser.add_argument("--commit", default="HEAD", help="commit whose node sets and stage deck are measured")
    parser.add_argument("--post", nargs="?", const="", metavar="LOG",
                        help="print the totals of one run (default: $SIGNOFF_DIR/run.log)")
    args = parser.parse_args(argv)

    # print the totals of one run, as a bench's post
    if args.post is not None:
        path = Path(args.post) if args.post else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
        try:
            post(path)
        except CostError as error:
            print(f"stagecost: {error}", file=sys.stderr)
            return 1
        return 0

    commit = subprocess.run(["git", "rev-parse", "--short", args.commit], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    if not commit:
        print(f"stagecost: git knows no commit {args.commit}", file=sys.stderr)
        return 1
    measurement = Measurement(args.out, args.jobs, commit)
    try:
        measurement.run()
    except (CostError, OSError, ValueError) as error:
        print(f"stagecost: {error}", file=sys.stderr)
        return 1
    text = table(measurement.rows)
    print(text, flush=True)
    (measurement.out / "stagecost.md").write_text(text + "\n")
    for problem in measurement.problems:
        print(f"stagecost: {problem}", file=sys.stderr)
    return 1 if measurement.problems else 0


if __name__ == "__main__":
    sys.exit(main())
