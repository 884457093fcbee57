"""Behavioural two-stage converter"""

from dataclasses import dataclass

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
    input-referred offset of comparator b + 1, positive when it trips late.
    """

    weights1: np.ndarray
    copies1: np.ndarray
    returns1: np.ndarray
    keep_alive: np.ndarray
    weights2: np.ndarray
    copies2: np.ndarray
    offsets: np.ndarray
    residue_max: np.ndarray

    def __post_init__(self):
        shapes = {"weights1": (BANKS, STAGE_BITS), "copies1": (BANKS,), "returns1": (BANKS,),
                  "keep_alive": (), "weights2": (STAGE_BITS, STAGE_BITS),
                  "copies2": (STAGE_BITS,), "offsets": (BITS,), "residue_max": ()}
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


def convert(currents, i_in):
    """Codes of input currents i_in, shape (samples, points)."""
    i_in = np.asarray(i_in, dtype=float)
    if i_in.ndim != 2 or i_in.shape[0] != currents.samples:
        raise ValueError(f"i_in must have shape ({currents.samples}, points), not {i_in.shape}")
    column = (slice(None), None)
    code = np.zeros(i_in.shape, dtype=int)
    bits = []

    # stage 1: the input is held and each comparator sees its copy against its bank
    diode = i_in + currents.keep_alive[column]
    for k in range(STAGE_BITS):
        node = currents.copies1[:, k][column] * diode - currents.returns1[:, k][column]
        reference = currents.weights1[:, k, k][column] + currents.offsets[:, k][column]
        for m, bit in enumerate(bits):
            reference = reference + bit * currents.weights1[:, k, m][column]
        bits.append((node > reference).astype(float))
    residue = currents.copies1[:, STAGE_BITS][column] * diode \
        - currents.returns1[:, STAGE_BITS][column]
    for m, bit in enumerate(bits):
        residue = residue - bit * currents.weights1[:, STAGE_BITS, m][column]
    residue = np.clip(residue, 0, currents.residue_max[column])

    # stage 2: copies of the clipped residue against the stage-2 banks
    bits2 = []
    for j in range(STAGE_BITS):
        node = currents.copies2[:, j][column] * residue
        reference = currents.weights2[:, j, j][column] \
            + currents.offsets[:, STAGE_BITS + j][column]
        for m, bit in enumerate(bits2):
            reference = reference + bit * currents.weights2[:, j, m][column]
        bits2.append((node > reference).astype(float))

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
