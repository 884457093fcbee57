"""Warm states of stage 1"""

import argparse
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .stage import BITS

GENERATOR = "spangen.adc.states"
ROOT = Path(__file__).resolve().parents[2]
NODESETS = ROOT / "blocks" / "stage1" / "nodesets.txt"
CONFIG = ROOT / "blocks" / "stage1" / "states.toml"

CODE_LSB = 16
FULL_SCALE_LSB = 255.5
START_LSB = 0.5

# The input is servoed on the tripping comparator's OUT at 2.5 V, where its bit still
# rests at the low rail and its hysteresis current is in the rising state, so the servo
# point is the rising trip itself. The gain and the +-2 LSB clamp keep Newton inside
# the comparator's high-gain region.
SERVO_OUT_V = 2.5

# The generator samples each servo state where OUT falls through 3.0 V, ahead of the
# comparator's regenerative flip, whose fast edge falls between time points at -40 C
SAMPLE_OUT_V = 3.0
SERVO_GAIN_LSB_V = 0.5
SERVO_SPAN_LSB = 2.0

# A held summing node sits 50 mV above its replica node, which puts its bit firmly at 0
# in the rising state, or 50 mV below for a bit of 1. RES is held near where it sits free.
HOLD_V = 0.05
HOLD_RES_V = 1.6
HOLD_G = 0.1
WEIGHT_INPUT_LSB = 128


def tripping_bit(k):
    """Bit whose comparator trips at code transition k: D1 at 8, D2 at 4 and 12, D4 at every odd k."""
    zeros = (k & -k).bit_length() - 1
    return BITS - zeros


def code_bits(code):
    """D1 to D4 of a 4-bit code."""
    return tuple((code >> (BITS - b)) & 1 for b in range(1, BITS + 1))


@dataclass(frozen=True)
class State:
    """One operating point of the stage: an input, a servo or holds, and its node set.

    holds gives each summing node's bit in a held state (None where the node is free).
    """

    name: str
    input_lsb: float
    servo: int = 0
    holds: tuple = (None,) * BITS
    hold_res: bool = False

    @property
    def held(self):
        return any(bit is not None for bit in self.holds)


def trip_states():
    return [State(f"trip{k}", CODE_LSB * k, servo=tripping_bit(k)) for k in range(1, 2 ** BITS)]


def window_states():
    """The ends of the input range, where S1 carries its largest imbalance each way."""
    return [State("start", START_LSB), State("full", FULL_SCALE_LSB)]


def free_states():
    return [State("start", START_LSB)] + trip_states() + [State("full", FULL_SCALE_LSB)]


def measure_states():
    """The held states: each tripping node held with its bit at 0 at its trip current, the rest free.

    Then every node held at 128 LSB with no bit and with one bit at a time set, which
    reads each switched weight. Only the node that is read is held at the trip currents,
    because the other nodes' clamps then carry their imbalances in the rails as they do
    at the free trip.
    """
    found = []
    for k in range(1, 2 ** BITS):
        holds = tuple(0 if b == tripping_bit(k) else None for b in range(1, BITS + 1))
        found.append(State(f"held{k}", CODE_LSB * k, holds=holds))
    for m in range(BITS):
        holds = tuple(1 if b == m else 0 for b in range(1, BITS + 1))
        found.append(State(f"weight{m}", WEIGHT_INPUT_LSB, holds=holds, hold_res=True))
    return found


def weight_states():
    return [state for state in measure_states() if state.name.startswith("weight")]


# States from which the held-input case enters comparator 1's band: settled just below
# the trips at 128 and 144 LSB, codes 7 and 8
HELD_ENTRIES = {"below": 8, "above": 9}


def held_states():
    return [State(name, CODE_LSB * k - 0.5) for name, k in HELD_ENTRIES.items()]


def measure_sequence():
    """The free states, each servo state followed by the held state of the same code."""
    held = {state.name: state for state in measure_states()}
    found = []
    for state in free_states():
        found.append(state)
        if state.servo:
            found.append(held[f"held{state.name.removeprefix('trip')}"])
    return found + [held[f"weight{m}"] for m in range(BITS)]


def all_states():
    return free_states() + measure_states()


# key nodes

def _subckt(text, name):
    match = re.search(rf"(?ms)^\.subckt {name} (.*?)$(.*?)^\.ends", text)
    if not match:
        raise ValueError(f"no subcircuit {name} in the netlist")
    ports = match[1].split()
    nets = []
    for line in re.sub(r"\n\+", " ", match[2]).split("\n"):
        words = line.split()
        if not words or not words[0][0] in "xX":
            continue
        for word in words[1:]:
            if "=" in word or word.startswith("sky130_fd_pr__") or word in ("comparator",):
                break
            nets.append(word)
    return ports, list(dict.fromkeys(nets))


# Nodes of the benches' residue receiver
BENCH_NODES = ("ry",)


def key_nodes(netlist):
    """Bench-level names of the stage's key nodes: its ports, its named inner nets and each comparator's.

    The nets inside one unit's stack and the divider taps carry layout names after
    extraction, so they are left to Newton.
    """
    text = Path(netlist).read_text()
    ports, nets = _subckt(text, "stage1")
    inner = [net for net in nets if net not in ports and not re.search(r"_u\d+_\d+_m\d+$", net)]
    cports, cnets = _subckt(text, "comparator")
    comparator = [net for net in cnets if net not in cports and not net.startswith("div_")]
    nodes = [port.lower() for port in ports if port not in ("VDD", "VSS")] + list(BENCH_NODES)
    nodes += [f"xdut.{net.lower()}" for net in inner]
    nodes += [f"xdut.xcmp{k}.{net.lower()}" for k in range(1, BITS + 1) for net in comparator]
    return nodes


def parameter(node):
    """Name of the parameter that holds a node's node-set value."""
    return "ns_" + re.sub(r"\W", "_", node)


# node-set table

def read_nodesets(path=NODESETS):
    """{state: {node: volts}} from the committed table."""
    lines = [line for line in Path(path).read_text().split("\n") if line.strip() and not line.startswith("#")]
    if not lines:
        raise ValueError(f"{path} holds no node sets")
    header = lines[0].split()
    if header[0] != "node" or len(header) < 2:
        raise ValueError(f"{path}: the first row must name the states")
    if len(set(header)) != len(header):
        raise ValueError(f"{path}: a state is named twice")
    table = {state: {} for state in header[1:]}
    for line in lines[1:]:
        words = line.split()
        if len(words) != len(header):
            raise ValueError(f"{path}: row {words[0]} has {len(words) - 1} values for {len(header) - 1} states")
        if words[0] in table[header[1]]:
            raise ValueError(f"{path}: node {words[0]} has two rows")
        for state, value in zip(header[1:], words[1:]):
            table[state][words[0]] = float(value)
    return table


def write_nodesets(table, nodes, stamp, path=NODESETS):
    states = list(table)
    lines = [f"# Node sets of the stage-1 warm states, generated by {GENERATOR}; do not edit",
             f"# {stamp}",
             "node " + " ".join(states)]
    for node in nodes:
        lines.append(node + " " + " ".join(f"{table[state][node]:.5g}" for state in states))
    Path(path).write_text("\n".join(lines) + "\n")


# generator runs

GENERATOR_CONFIG = """\
# Node-set generators of the stage-1 warm states, written by {generator}
include = "signoff/primitives.limits.toml"
name = "states"

[library]
cells = ["comparator", "stage1"]
layout = "build/gds/{{cell}}.gds"
schematic = "build/xschem/{{cell}}.spice"
parasitics = "rc"

[[bench]]
name = "states_free"
deck = "{folder}/tb_states_free.sp"
minutes = 120

[[bench]]
name = "states_held"
deck = "{folder}/tb_states_held.sp"
minutes = 60
"""

VALUE = re.compile(r"^(\w+)\s*=\s*([-+\d.eE]+)\s*$")


def printed(log):
    """{name: value} of the 'name = value' lines of a log."""
    found = {}
    for line in Path(log).read_text().split("\n"):
        match = VALUE.match(line.strip())
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def sample(wave, nodes, at):
    """Every node's value at a time, interpolated between the written time points."""
    import numpy as np

    data = np.loadtxt(wave)
    if data.ndim != 2 or data.shape[1] != 2 * len(nodes):
        raise ValueError(f"{wave}: expected {2 * len(nodes)} columns")
    time = data[:, 0]
    if not time[0] <= at <= time[-1]:
        raise ValueError(f"{wave}: {at:g} s lies outside the run")
    return {node: float(np.interp(at, time, data[:, 2 * index + 1])) for index, node in enumerate(nodes)}


def run_generators(build, schematic, corner="tt", temperature=27, nominal=None):
    """Run both generator decks through signoff sim and return (key nodes, {state: {node: volts}}, samples).

    With nominal, the (solutions, samples) of the nominal temperature, each servo state
    starts from its nominal solution moved by the shift of the settled state below its
    transition. A sample of a servo state lands within a fast edge of the comparator's
    flip at -40 C, and the servo point is hard to reach from there.
    """
    from . import benches

    build = Path(build)
    build.mkdir(parents=True, exist_ok=True)
    nodes = key_nodes(ROOT / "build" / "xschem" / "stage1.spice")
    (build / "tb_states_free.sp").write_text(benches.generator_free_deck(nodes))
    (build / "tb_states_held.sp").write_text(benches.generator_held_deck(nodes))
    config = build / "states.toml"
    config.write_text(GENERATOR_CONFIG.format(generator=GENERATOR, folder=build.relative_to(ROOT)
                                              if build.is_absolute() else build))
    runs = {}
    for bench in ("states_free", "states_held"):
        out = build / bench
        command = ["signoff", "sim", str(config), bench, "--corner", corner, "--at", f"temp={temperature}",
                   "--out", str(out)] + (["--schematic"] if schematic else [])
        print(f"states: {' '.join(command)}", flush=True)
        subprocess.run(command, cwd=ROOT, check=False)
        folder = next((out / "spec" / bench).iterdir(), None)
        if folder is None:
            raise RuntimeError(f"signoff sim left no run of {bench} in {out}")
        runs[bench] = folder

    table = {}
    free = printed(runs["states_free"] / "run.log")
    for state in free_states():
        key = "start_at" if state.name == "start" else "full_at" if state.name == "full" else \
            f"cross{state.name.removeprefix('trip')}"
        if key not in free:
            raise RuntimeError(f"the free generator found no time for state {state.name} ({key})")
        table[state.name] = sample(runs["states_free"] / "states_free.txt", nodes, free[key])
    # a held state starts from the code below its transition, settled just under the trip
    settled = held_states() + [state for state in measure_states() if state.name.startswith("held")]
    for state in settled:
        key = f"{state.name}_at"
        if key not in free:
            raise RuntimeError(f"the free generator found no time for state {state.name}")
        table[state.name] = sample(runs["states_free"] / "states_free.txt", nodes, free[key])
    held = printed(runs["states_held"] / "run.log")
    for state in weight_states():
        key = f"{state.name}_at"
        if key not in held:
            raise RuntimeError(f"the held generator found no time for state {state.name}")
        table[state.name] = sample(runs["states_held"] / "states_held.txt", nodes, held[key])
    samples = {name: dict(values) for name, values in table.items()}
    if nominal is not None:
        solved, sampled = nominal
        for state in trip_states():
            below = f"held{state.name.removeprefix('trip')}"
            table[state.name] = {node: solved[state.name][node] + table[below][node] - sampled[below][node]
                                 for node in nodes}
    return nodes, refine(build, config, table, nodes, corner, temperature, schematic), samples


def refine(build, config, table, nodes, corner, temperature, schematic):
    """Every state solved once from its sampled node set, and the solution taken as its node set.

    A sample is taken from a ramp a little ahead of the servo point, and its solution
    is the servo point itself.
    """
    from . import benches

    states = [state for state in all_states() + held_states() if state.name in table]
    deck = benches.stage_deck(table, states, "states_refine",
                              "node sets of the stage-1 states solved from their samples",
                              extra=[f"v({node})" for node in nodes])
    (Path(build) / "tb_states_refine.sp").write_text(deck)
    text = Path(config).read_text()
    if "states_refine" not in text:
        Path(config).write_text(text + REFINE_BENCH.format(folder=Path(build).relative_to(ROOT)
                                                           if Path(build).is_absolute() else build))
    out = Path(build) / "states_refine"
    command = ["signoff", "sim", str(config), "states_refine", "--corner", corner, "--at", f"temp={temperature}",
               "--out", str(out)] + (["--schematic"] if schematic else [])
    print(f"states: {' '.join(command)}", flush=True)
    subprocess.run(command, cwd=ROOT, check=False)
    logs = list((out / "spec" / "states_refine").glob("*/run.log"))
    if len(logs) != 1:
        raise RuntimeError(f"signoff sim left no run of states_refine in {out}")
    solved = solutions(logs[0].read_text(), nodes)
    missing = [state.name for state in states if state.name not in solved]
    if missing:
        raise RuntimeError(f"the refining run solved no {', '.join(missing)}")
    return solved


REFINE_BENCH = """
[[bench]]
name = "states_refine"
deck = "{folder}/tb_states_refine.sp"
minutes = 60
"""


def solutions(text, nodes):
    """{state: {node: volts}} of the key nodes printed after each state's operating point.

    A state off the rails, or a servo state that ran into its clamp or shows another
    code, is refused, so a node set is never written from a wrong solution.
    """
    from . import stagepost

    try:
        _, readings = stagepost.parse(text)
        unread = [k for k, trip in stagepost.trips(readings).items() if trip == stagepost.UNREAD]
        if unread:
            raise stagepost.PostError(f"the servo states {unread} did not reach their trips")
        return {name: {node: reading[f"v({node})"] for node in nodes} for name, reading in readings.items()}
    except stagepost.PostError as error:
        raise RuntimeError(f"the refining run: {error}") from None


# Node sets are written at tt and at each temperature of the specification. A bench
# interpolates between them in temperature, and a corner's own shift is taken from its
# first state.
TEMPERATURES = (27, -40, 85)
NOMINAL_TEMPERATURE = 27


def column(state, temperature):
    return state if temperature == NOMINAL_TEMPERATURE else f"{state}@{temperature:g}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="generate the node sets of the stage-1 warm states")
    parser.add_argument("--build", default="build/states", help="run folder")
    parser.add_argument("--schematic", action="store_true", help="run the generators on the schematic")
    parser.add_argument("--out", default=str(NODESETS), help="node-set table to write")
    args = parser.parse_args(argv)
    from concurrent.futures import ThreadPoolExecutor

    nominal = run_generators(Path(args.build) / f"temp{NOMINAL_TEMPERATURE:g}", args.schematic)
    others = [temperature for temperature in TEMPERATURES if temperature != NOMINAL_TEMPERATURE]
    with ThreadPoolExecutor(len(others)) as pool:
        runs = list(pool.map(lambda temperature: run_generators(Path(args.build) / f"temp{temperature:g}",
                                                                args.schematic, temperature=temperature,
                                                                nominal=nominal[1:]),
                             others))
    table = {}
    for temperature, (nodes, found, _) in zip([NOMINAL_TEMPERATURE] + others, [nominal] + runs):
        for state, values in found.items():
            table[column(state, temperature)] = values

    # The stamp names the commit of the generator's sources; the decks it writes may differ
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", "spangen"], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
    commit += "-dirty" if changed else ""
    view = "schematic" if args.schematic else "extracted netlist"
    temperatures = ", ".join(f"{temperature:g}" for temperature in TEMPERATURES)
    stamp = (f"python -m {GENERATOR}{' --schematic' if args.schematic else ''} at {commit}, tt at {temperatures} C, "
             f"{view}")
    write_nodesets(table, nodes, stamp, args.out)
    print(f"states: wrote {len(table)} node sets of {len(nodes)} nodes to {args.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
