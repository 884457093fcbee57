"""Behavioural two-stage converter"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

I_REF = 50e-6
LSB = I_REF / 256
BITS = 8
STAGE_BITS = 4
STAGE_UNITS = 16
KEEP_ALIVE = I_REF / 64
CMP_OFFSET_SIGMA = 50e-9 / 3

# Units of the weight I_ref/2^m (stage 1) or I_ref/2^(4+m) (stage 2), m = 1..4
WEIGHT_UNITS = (8, 4, 2, 1)
BANKS = STAGE_BITS + 1
SEARCH_STEPS = 48


@dataclass(frozen=True)
class Currents:
    """Branch currents of a batch of converters, amperes, one row a sample.

    weights1[s, k, m] is the current of weight m (I_ref/2^(m+1) nominal) in stage-1
    bank k, where banks 0 to 3 serve comparators 1 to 4 and bank 4 the residue node.
    Bank k < 4 has weights 0..k and bank 4 has all four. copies1[s, k] is the gain from
    the input diode to copy k, and returns1[s, k] the keep-alive current returned at
    copy node k. weights2 and copies2 are the same for stage 2 (banks 0 to 3 serve
    comparators 5 to 8, copies2 are gains from the residue diode). offsets[s, b] is the
    input-referred offset of comparator b + 1, positive when it trips late. The residue
    is clipped at 0 and at residue_max, and residue_gain is the gain from the clipped
    residue to the residue diode.
    """

    weights1: np.ndarray
    copies1: np.ndarray
    returns1: np.ndarray
    keep_alive: np.ndarray
    weights2: np.ndarray
    copies2: np.ndarray
    offsets: np.ndarray
    residue_max: np.ndarray
    residue_gain: np.ndarray = None

    def __post_init__(self):
        if self.residue_gain is None:
            object.__setattr__(self, "residue_gain", np.ones(np.shape(self.residue_max)))
        shapes = {"weights1": (BANKS, STAGE_BITS), "copies1": (BANKS,), "returns1": (BANKS,),
                  "keep_alive": (), "weights2": (STAGE_BITS, STAGE_BITS),
                  "copies2": (STAGE_BITS,), "offsets": (BITS,), "residue_max": (),
                  "residue_gain": ()}
        samples = None
        for name, shape in shapes.items():
            value = np.asarray(getattr(self, name), dtype=float)
            if value.ndim != len(shape) + 1 or value.shape[1:] != shape:
                raise ValueError(f"{name} must have shape (samples, {', '.join(map(str, shape))}),"
                                 f" not {value.shape}")
            if samples is None:
                samples = value.shape[0]
            elif value.shape[0] != samples:
                raise ValueError(f"{name} has {value.shape[0]} samples, expected {samples}")
            if not np.all(np.isfinite(value)):
                raise ValueError(f"{name} holds a value that is not finite")
            object.__setattr__(self, name, value)
        if samples == 0:
            raise ValueError("no samples")

    @property
    def samples(self):
        return self.weights1.shape[0]

    @classmethod
    def ideal(cls, samples=1, keep_alive=KEEP_ALIVE):
        weights1 = np.zeros((samples, BANKS, STAGE_BITS))
        weights2 = np.zeros((samples, STAGE_BITS, STAGE_BITS))
        for k in range(BANKS):
            for m in range(min(k + 1, STAGE_BITS)):
                weights1[:, k, m] = I_REF / 2 ** (m + 1)
        for j in range(STAGE_BITS):
            for m in range(j + 1):
                weights2[:, j, m] = I_REF / 2 ** (STAGE_BITS + m + 1)
        return cls(weights1=weights1, copies1=np.ones((samples, BANKS)),
                   returns1=np.full((samples, BANKS), keep_alive),
                   keep_alive=np.full(samples, keep_alive), weights2=weights2,
                   copies2=np.ones((samples, STAGE_BITS)), offsets=np.zeros((samples, BITS)),
                   residue_max=np.full(samples, I_REF / STAGE_UNITS))


def mirror(rng, samples, sigma, diode_units, groups):
    """Output currents a unit of diode current, each group a sum of its own unit draws."""
    diode = (1 + sigma * rng.standard_normal((samples, diode_units))).sum(axis=1)
    return [(1 + sigma * rng.standard_normal((samples, units))).sum(axis=1) / diode
            for units in groups]


def draw(sigma1, sigma2, samples, seed, sigma_offset=CMP_OFFSET_SIGMA, keep_alive=KEEP_ALIVE):
    """Converters whose units carry relative current errors of sigma1 (stage 1) and sigma2 (stage 2).

    Every unit is its own draw. The stage-1 weights and the conversion unit mirror the
    16-unit reference diode, the copies mirror the 16-unit input diode, and the stage-2
    weights mirror a 16-unit diode fed by the conversion unit. The residue diode and the
    stage-2 copies are 16 stage-2 units each. The keep-alive returns are units of stage 1.
    """
    if sigma1 < 0 or sigma2 < 0 or sigma_offset < 0:
        raise ValueError("sigmas must not be negative")
    if samples < 1:
        raise ValueError(f"samples must be at least 1, not {samples}")
    rng = np.random.default_rng(seed)
    ideal = Currents.ideal(samples, keep_alive)

    # stage-1 weights, then the conversion unit, from the reference diode
    weights1 = np.zeros_like(ideal.weights1)
    counts = [(k, m) for k in range(BANKS) for m in range(min(k + 1, STAGE_BITS))]
    outputs = mirror(rng, samples, sigma1, STAGE_UNITS,
                     [WEIGHT_UNITS[m] for k, m in counts] + [1])
    for (k, m), gain in zip(counts, outputs):
        weights1[:, k, m] = I_REF * gain
    conversion = I_REF * outputs[-1]

    # input copies and keep-alive returns
    copies1 = np.stack(mirror(rng, samples, sigma1, STAGE_UNITS, [STAGE_UNITS] * BANKS), axis=1)
    returns1 = keep_alive * (1 + sigma1 * rng.standard_normal((samples, BANKS)))

    # stage-2 weights through the conversion diode
    weights2 = np.zeros_like(ideal.weights2)
    counts2 = [(j, m) for j in range(STAGE_BITS) for m in range(j + 1)]
    outputs2 = mirror(rng, samples, sigma2, STAGE_UNITS, [WEIGHT_UNITS[m] for j, m in counts2])
    for (j, m), gain in zip(counts2, outputs2):
        weights2[:, j, m] = conversion * gain

    copies2 = np.stack(mirror(rng, samples, sigma2, STAGE_UNITS, [STAGE_UNITS] * STAGE_BITS),
                       axis=1)
    offsets = sigma_offset * rng.standard_normal((samples, BITS))
    return Currents(weights1=weights1, copies1=copies1, returns1=returns1,
                    keep_alive=ideal.keep_alive, weights2=weights2, copies2=copies2,
                    offsets=offsets, residue_max=ideal.residue_max)


def checked_inputs(currents, i_in):
    i_in = np.asarray(i_in, dtype=float)
    if i_in.ndim != 2 or i_in.shape[0] != currents.samples:
        raise ValueError(f"i_in must have shape ({currents.samples}, points), not {i_in.shape}")
    return i_in


def stage1(currents, i_in):
    """Stage-1 bits and the residue clipped at 0 and at residue_max."""
    i_in = checked_inputs(currents, i_in)
    column = (slice(None), None)
    bits = []

    # Hold the input and compare each copy against its bank
    diode = i_in + currents.keep_alive[column]
    for k in range(STAGE_BITS):
        node = currents.copies1[:, k][column] * diode - currents.returns1[:, k][column]
        reference = currents.weights1[:, k, k][column] + currents.offsets[:, k][column]
        for m, bit in enumerate(bits):
            reference = reference + bit * currents.weights1[:, k, m][column]
        bits.append((node > reference).astype(float))

    # Subtract the selected residue weights
    residue = currents.copies1[:, STAGE_BITS][column] * diode \
        - currents.returns1[:, STAGE_BITS][column]
    for m, bit in enumerate(bits):
        residue = residue - bit * currents.weights1[:, STAGE_BITS, m][column]
    return bits, np.clip(residue, 0, currents.residue_max[column])


def residue(currents, i_in):
    """Residue at the residue node, clipped as the receiver clips it."""
    return stage1(currents, i_in)[1]


def convert(currents, i_in):
    """Codes of input currents i_in, shape (samples, points)."""
    bits, clipped = stage1(currents, i_in)
    column = (slice(None), None)
    received = clipped * currents.residue_gain[column]

    # Compare copies of the received residue against the stage-2 banks
    bits2 = []
    for j in range(STAGE_BITS):
        node = currents.copies2[:, j][column] * received
        reference = currents.weights2[:, j, j][column] \
            + currents.offsets[:, STAGE_BITS + j][column]
        for m, bit in enumerate(bits2):
            reference = reference + bit * currents.weights2[:, j, m][column]
        bits2.append((node > reference).astype(float))

    code = np.zeros(clipped.shape, dtype=int)
    for position, bit in enumerate(bits + bits2):
        code += bit.astype(int) << (BITS - 1 - position)
    return code


def transitions(currents, low=-128 * LSB, high=384 * LSB, steps=SEARCH_STEPS):
    """Transitions T1..T255, shape (samples, 255): the least input that reaches each code.

    The code rises monotonically with the input, so each transition is found by
    bisection between low and high. A code not reached at high gives inf.
    """
    codes = np.arange(1, 2 ** BITS)
    shape = (currents.samples, codes.size)
    lower = np.full(shape, float(low))
    upper = np.full(shape, float(high))
    if np.any(convert(currents, lower) >= codes):
        raise ValueError(f"a code above 0 is reached at the lower search bound {low} A")
    reached = convert(currents, upper) >= codes
    for _ in range(steps):
        middle = (lower + upper) / 2
        above = convert(currents, middle) >= codes
        upper = np.where(above, middle, upper)
        lower = np.where(above, lower, middle)
    return np.where(reached, upper, np.inf)


# Converter description: one measured converter, as the linearity bench writes it
FORMAT = 1
RESIDUE = "r"
STAGE2_FULL_SCALE = I_REF / STAGE_UNITS


def bank_names(stage):
    """(key, bank index, weight index) of every weight of a stage, in file order."""
    names = []
    if stage == 1:
        for k, bank in enumerate([str(b) for b in range(1, STAGE_BITS + 1)] + [RESIDUE]):
            for m in range(min(k + 1, STAGE_BITS)):
                names.append((f"weight1_{bank}_{m + 1}", k, m))
    else:
        for j in range(STAGE_BITS):
            for m in range(j + 1):
                names.append((f"weight2_{STAGE_BITS + j + 1}_{STAGE_BITS + m + 1}", j, m))
    return names


def copy_names():
    return [str(b) for b in range(1, STAGE_BITS + 1)] + [RESIDUE]


def description_keys():
    keys = ["format", "keep_alive"]
    keys += [f"copy1_{bank}" for bank in copy_names()]
    keys += [f"return1_{bank}" for bank in copy_names()]
    keys += [name for name, _, _ in bank_names(1)]
    keys += ["residue_gain", "conversion"]
    keys += [f"copy2_{b}" for b in range(STAGE_BITS + 1, BITS + 1)]
    keys += [name for name, _, _ in bank_names(2)]
    keys += [f"offset_{b}" for b in range(1, BITS + 1)]
    keys += [f"fit_{b}" for b in range(1, BITS + 1)]
    return keys


def deciding_comparator(code):
    """The comparator whose bit is the highest to change from code - 1 to code."""
    if not 1 <= code < 2 ** BITS:
        raise ValueError(f"code {code} has no transition below it")
    return BITS - int(math.log2(code ^ (code - 1)))


def parse_values(text, source, keys):
    """Values of a file of 'name = value' lines, each name of keys exactly once."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        name, equals, value = (part.strip() for part in line.partition("="))
        if not equals or not name or not value:
            raise ValueError(f"{source}:{number}: expected 'name = value', got {line!r}")
        if name not in keys:
            raise ValueError(f"{source}:{number}: unknown name {name!r}")
        if name in values:
            raise ValueError(f"{source}:{number}: {name} is given twice")
        try:
            values[name] = float(value)
        except ValueError:
            raise ValueError(f"{source}:{number}: {name} = {value!r} is not a number") from None
        if not math.isfinite(values[name]):
            raise ValueError(f"{source}:{number}: {name} = {value} is not finite")

    if not values:
        raise ValueError(f"{source}: no values")
    missing = [name for name in keys if name not in values]
    if missing:
        raise ValueError(f"{source}: missing {', '.join(missing)}")
    if values["format"] != FORMAT:
        raise ValueError(f"{source}: format {values['format']:g} is not {FORMAT}")
    return values


def parse(text, source="description"):
    values = parse_values(text, source, description_keys())

    # Each offset must come from a transition that its own comparator decides
    fits = []
    for b in range(1, BITS + 1):
        code = values[f"fit_{b}"]
        if code != int(code) or not 1 <= code < 2 ** BITS or deciding_comparator(int(code)) != b:
            raise ValueError(f"{source}: fit_{b} = {code:g} is not a transition that "
                             f"comparator {b} decides")
        fits.append(int(code))
    return values, fits


def from_values(values):
    weights1 = np.zeros((1, BANKS, STAGE_BITS))
    for name, k, m in bank_names(1):
        weights1[0, k, m] = values[name]
    weights2 = np.zeros((1, STAGE_BITS, STAGE_BITS))
    for name, j, m in bank_names(2):
        weights2[0, j, m] = values[name]
    return Currents(
        weights1=weights1,
        copies1=[[values[f"copy1_{bank}"] for bank in copy_names()]],
        returns1=[[values[f"return1_{bank}"] for bank in copy_names()]],
        keep_alive=[values["keep_alive"]],
        weights2=weights2,
        copies2=[[values[f"copy2_{b}"] for b in range(STAGE_BITS + 1, BITS + 1)]],
        offsets=[[values[f"offset_{b}"] for b in range(1, BITS + 1)]],
        residue_max=[values["conversion"] * STAGE2_FULL_SCALE],
        residue_gain=[values["residue_gain"]],
    )


def read_described(path):
    """Currents of one described converter and the transition each offset was fitted at."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such converter description")
    values, fits = parse(path.read_text(), str(path))
    return from_values(values), fits


def read(path):
    return read_described(path)[0]


def write(currents, fits, path, title="converter description", sample=0):
    """Write one converter of a batch in the description format."""
    if len(fits) != BITS:
        raise ValueError(f"expected {BITS} fitted transitions, got {len(fits)}")
    values = {"format": FORMAT, "keep_alive": currents.keep_alive[sample]}
    for index, bank in enumerate(copy_names()):
        values[f"copy1_{bank}"] = currents.copies1[sample, index]
    for index, bank in enumerate(copy_names()):
        values[f"return1_{bank}"] = currents.returns1[sample, index]
    for name, k, m in bank_names(1):
        values[name] = currents.weights1[sample, k, m]
    values["residue_gain"] = currents.residue_gain[sample]
    values["conversion"] = currents.residue_max[sample] / STAGE2_FULL_SCALE
    for j in range(STAGE_BITS):
        values[f"copy2_{STAGE_BITS + j + 1}"] = currents.copies2[sample, j]
    for name, j, m in bank_names(2):
        values[name] = currents.weights2[sample, j, m]
    for b in range(BITS):
        values[f"offset_{b + 1}"] = currents.offsets[sample, b]
    for b, code in enumerate(fits):
        values[f"fit_{b + 1}"] = code

    lines = [f"# {title}"]
    lines += [f"{name} = {value:.12g}" for name, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")
