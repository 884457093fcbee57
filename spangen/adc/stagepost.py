"""Figures of the stage-1 warm-state benches"""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import states as st
from .stage import BITS

UNREAD = 255.0
RAIL_V = 0.3
VDD = 3.3

STATE = re.compile(r"^state (\w+)\s*$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
READING = re.compile(rf"^([vi]\([\w.]+\)|@iref\[dc\])\s*=\s*({NUMBER})\s*$")
# signoff flattens xdut.xcmp1.rep to xdut.xcmp1_rep in an extracted run
FLAT = re.compile(r"(xdut\.xcmp\d)_")
GARBLED = re.compile(r"^([vi]\([\w.]+\)|@iref\[dc\])\s*=")
ITERATIONS = re.compile(r"^Total iterations\s*=\s*(\d+)\s*$")
SECONDS = re.compile(rf"^Total analysis time \(seconds\)\s*=\s*({NUMBER})\s*$")


class PostError(Exception):
    pass


@dataclass
class Reading:
    """What one state printed."""

    name: str
    values: dict = field(default_factory=dict)
    iterations: int = None
    seconds: float = None

    def __getitem__(self, key):
        if key not in self.values:
            raise PostError(f"state {self.name} printed no {key}")
        return self.values[key]


def parse(text):
    """(I_ref in A, {state: Reading}) from a run's log."""
    found, current, reference = {}, None, None
    for line in text.split("\n"):
        line = line.strip()
        if match := STATE.match(line):
            if match[1] in found:
                raise PostError(f"state {match[1]} printed twice")
            current = found[match[1]] = Reading(match[1])
        elif match := ITERATIONS.match(line):
            if current is not None:
                current.iterations = int(match[1])
        elif match := SECONDS.match(line):
            if current is not None:
                current.seconds = float(match[1])
        elif match := READING.match(line):
            if match[1] == "@iref[dc]":
                reference = float(match[2])
            elif current is not None:
                current.values[FLAT.sub(r"\1.", match[1])] = float(match[2])
        elif GARBLED.match(line):
            raise PostError(f"cannot read the line '{line}'")
    if reference is None or not reference > 0:
        raise PostError("the run printed no reference current")
    for reading in found.values():
        if reading.iterations is None or reading.seconds is None:
            raise PostError(f"state {reading.name} printed no iteration count or analysis time")
        spurious(reading)
    return reference, found


def spurious(reading):
    """Refuse a solution off the rails.

    The kit's xhigh_po resistor turns negative beyond about 444 V across its body, and
    Newton can land on a branch where one divider segment of a comparator holds over a
    thousand volts and drives the rest. Its replica tap then sits above VDD and the
    supply current reverses, which no state of the stage can do.
    """
    for name in [f"v(xdut.xcmp{k}.rep)" for k in range(1, BITS + 1)]:
        reading[name]
    for name, value in reading.values.items():
        if name.startswith("v(") and name != "v(ctl)" and not -RAIL_V <= value <= VDD + RAIL_V:
            raise PostError(f"state {reading.name}: {name} = {value:g} V lies off the rails")
    if reading["i(vdd)"] >= 0:
        raise PostError(f"state {reading.name}: the supply current reads {reading['i(vdd)']:g} A into VDD")


def need(readings, names):
    missing = [name for name in names if name not in readings]
    if missing:
        raise PostError(f"the run printed no state {', '.join(missing)}")
    return [readings[name] for name in names]


def free_readings(readings):
    """The free states that a run solved: both ends of the input range, and the servo states if any."""
    need(readings, [state.name for state in st.window_states()])
    if any(state.name in readings for state in st.trip_states()):
        need(readings, [state.name for state in st.trip_states()])
    return [readings[state.name] for state in st.free_states() if state.name in readings]


def code_of(reading):
    """The decided code, or None where a bit rests off its rails."""
    code = 0
    for k in range(1, BITS + 1):
        volts = reading[f"v(d{k})"]
        if RAIL_V < volts < VDD - RAIL_V:
            return None
        code = 2 * code + int(volts > VDD / 2)
    return code


def input_lsb(reading):
    return reading["v(ctl)"]


def trips(readings):
    """{k: rising trip in LSB} of the servo states, UNREAD where a servo ran into its clamp or a state is wrong."""
    found = {}
    for k, reading in zip(range(1, 2 ** BITS), need(readings, [s.name for s in st.trip_states()])):
        trip = input_lsb(reading)
        bit = st.tripping_bit(k)
        clamped = abs(trip - st.CODE_LSB * k) >= st.SERVO_SPAN_LSB - 1e-6
        # the servo holds OUT of the tripping comparator inside its swing and the code below it
        out = reading[f"v(xdut.d{bit}b)"]
        settled = 2 * RAIL_V < out < VDD - RAIL_V and code_of(reading) == k - 1
        found[k] = trip if settled and not clamped else UNREAD
    return found


def trip_error(found):
    """(largest |trip - 16 k|, k where it lies)."""
    worst, where = -1.0, None
    for k, trip in sorted(found.items()):
        error = abs(trip - st.CODE_LSB * k) if trip != UNREAD else UNREAD
        if error > worst:
            worst, where = error, k
    return worst, where


def residues(readings, reference):
    """(input, |residue error| in LSB, RES) of every free state whose bits all rest at a rail."""
    lsb = reference / 256
    found = []
    for reading in free_readings(readings):
        code = code_of(reading)
        if code is None:
            continue
        ideal = input_lsb(reading) - st.CODE_LSB * code
        found.append((input_lsb(reading), abs(reading["i(vrsense)"] / lsb - ideal), reading["v(res)"]))
    return found


def node_window(readings):
    """(lowest, highest) summing-node voltage over the free states."""
    volts = [reading[f"v(xdut.s{k})"] for reading in free_readings(readings) for k in range(1, BITS + 1)]
    return min(volts), max(volts)


def balances(readings, reference):
    """{state: [current drawn from S1..S4 by the stage in LSB]} of the held states."""
    lsb = reference / 256
    return {name: [-reading[f"i(vam{k})"] / lsb for k in range(1, BITS + 1)]
            for name, reading in readings.items() if name.startswith(("held", "weight"))}


def fitted_transition(bit):
    """The transition of each comparator with no bit above it set, where its trip balance is fitted."""
    return 2 ** (BITS - bit)


def predicted_trips(readings, reference, found):
    """({k: trip in LSB} predicted from the held balances, largest |trip balance - balance| in LSB).

    Each comparator's trip balance is fitted once. A copy follows the input with a gain
    within 1 % of one, and the trips lie within a fraction of an LSB of k x 16 LSB, so
    the gain is taken as one; the second figure bounds what that leaves out.
    """
    held = balances(readings, reference)
    need(held, [s.name for s in st.measure_states()])
    trip_balance = {}
    for bit in range(1, BITS + 1):
        k = fitted_transition(bit)
        if found[k] == UNREAD:
            raise PostError(f"the trip at {st.CODE_LSB * k} LSB, where comparator {bit} is fitted, was not read")
        trip_balance[bit] = held[f"held{k}"][bit - 1] + (found[k] - st.CODE_LSB * k)
    predicted, span = {}, 0.0
    for k in range(1, 2 ** BITS):
        bit = st.tripping_bit(k)
        # a held state that does not show the code below its transition reads nothing
        if code_of(readings[f"held{k}"]) != k - 1:
            predicted[k] = UNREAD
            continue
        offset = trip_balance[bit] - held[f"held{k}"][bit - 1]
        predicted[k] = st.CODE_LSB * k + offset
        span = max(span, abs(offset))
    return predicted, span


def weights(readings, reference):
    """{(node, bit): switched weight into S_node that bit steers, in LSB}, from the states at 128 LSB."""
    held = balances(readings, reference)
    zero, *one = need(held, [f"weight{m}" for m in range(BITS)])
    return {(node, bit): zero[node - 1] - one[bit - 1][node - 1]
            for bit in range(1, BITS) for node in range(bit + 1, BITS + 1)}


def predict_error(found, predicted):
    """(largest |predicted - read| over the transitions that fitted nothing, k where it lies)."""
    fitted = {fitted_transition(bit) for bit in range(1, BITS + 1)}
    worst, where = -1.0, None
    for k in sorted(predicted):
        if k in fitted:
            continue
        error = UNREAD if UNREAD in (found[k], predicted[k]) else abs(predicted[k] - found[k])
        if error > worst:
            worst, where = error, k
    return worst, where


def figures(text):
    reference, readings = parse(text)
    values = {}
    if any(state.name in readings for state in st.trip_states()):
        found = trips(readings)
        for k, trip in found.items():
            values[f"trip{k}_lsb"] = trip
        values["trip_err_lsb"], values["trip_err_at"] = trip_error(found)

    read = residues(readings, reference)
    if not read:
        values["residue_err_lsb"] = UNREAD
    else:
        at, worst, _ = max(read, key=lambda item: item[1])
        values["residue_err_lsb"], values["residue_err_at_lsb"] = worst, at
        values["res_min_v"] = min(volts for _, _, volts in read)
        values["res_max_v"] = max(volts for _, _, volts in read)
    values["residue_reads"] = len(read)
    values["node_min_v"], values["node_max_v"] = node_window(readings)
    full, = need(readings, ["full"])
    values["i_vdd_ua"] = -full["i(vdd)"] * 1e6

    if any(name.startswith("held") for name in readings):
        predicted, span = predicted_trips(readings, reference, found)
        for k, trip in predicted.items():
            values[f"predict{k}_lsb"] = trip
        values["predict_err_lsb"], values["predict_err_at"] = predict_error(found, predicted)
        values["predict_span_lsb"] = span
        for (node, bit), weight in weights(readings, reference).items():
            values[f"weight_s{node}_d{bit}_lsb"] = weight

    counts = [reading.iterations for reading in readings.values()]
    values["states"] = len(readings)
    values["iterations"] = sum(counts)
    values["iterations_max"] = max(counts)
    values["analysis_s"] = sum(reading.seconds for reading in readings.values())
    return values


HOLD = re.compile(rf"^hold (\d+) from (\w+) at ({NUMBER})\s*$")
MEASURE = re.compile(rf"^(h\d+_\w+)\s*=\s*({NUMBER})(?:\s|$)")
TRANSIENT = re.compile(r"^Transient (iterations|timepoints)\s*=\s*(\d+)\s*$")


def held_figures(text, holds=10):
    """Comparator 1's trip and the largest distance of D1 to D4 from a rail at the end of every hold."""
    _, readings = parse(text)
    servo, = need(readings, ["trip8"])
    found, measured, cost, current = {}, {}, {}, None
    for line in text.split("\n"):
        line = line.strip()
        if match := HOLD.match(line):
            current = int(match[1])
            found[current] = (match[2], float(match[3]))
        elif match := MEASURE.match(line):
            measured[match[1].lower()] = float(match[2])
        elif (match := TRANSIENT.match(line)) and current is not None:
            cost[current, match[1]] = int(match[2])
    if sorted(found) != list(range(holds)):
        raise PostError(f"the run held the input {len(found)} times, not {holds}")
    for index in range(holds):
        for kind in ("iterations", "timepoints"):
            if (index, kind) not in cost:
                raise PostError(f"hold {index} printed no transient {kind}")
    worst = 0.0
    for index in range(holds):
        for k in range(1, BITS + 1):
            for name in (f"h{index}_{k}", f"h{index}_rep{k}", f"h{index}_vgp{k}"):
                if name not in measured:
                    raise PostError(f"hold {index} measured no {name}")
            if max(measured[f"h{index}_rep{k}"], measured[f"h{index}_vgp{k}"]) > VDD + RAIL_V:
                raise PostError(f"hold {index}: comparator {k}'s replica stack left the rails")
            volts = measured[f"h{index}_{k}"]
            worst = max(worst, min(volts, VDD - volts))
        if measured.get(f"h{index}_ivdd", 1.0) >= 0:
            raise PostError(f"hold {index}: the supply current turned into VDD or was not measured")
    trip = input_lsb(servo)
    settled = (2 * RAIL_V < servo["v(xdut.d1b)"] < VDD - RAIL_V and code_of(servo) == 7
               and abs(trip - 128) < st.SERVO_SPAN_LSB - 1e-6)
    return {"held_trip_lsb": trip if settled else UNREAD, "held_rail_v": worst,
            "held_iterations": sum(value for (_, kind), value in cost.items() if kind == "iterations"),
            "held_timepoints": sum(value for (_, kind), value in cost.items() if kind == "timepoints")}


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of a stage-1 warm-state run")
    parser.add_argument("log", nargs="?", help="run log (default: $SIGNOFF_DIR/run.log)")
    parser.add_argument("--held", action="store_true", help="figures of the held-input bench")
    args = parser.parse_args(argv)
    path = Path(args.log) if args.log else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        if not path.is_file():
            raise PostError(f"no run log at {path}")
        try:
            text = path.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise PostError(f"cannot read {path}: {error}") from None
        values = (held_figures if args.held else figures)(text)
    except PostError as error:
        print(f"stagepost: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        if isinstance(value, float) and not math.isfinite(value):
            print(f"stagepost: {name} is not a number", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
