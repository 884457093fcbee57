"""Concurrent histogram"""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from spangen.linearity import loop
from spangen.linearity.transitions import CODES, DNL_LIMIT_LSB, INL_LIMIT_LSB, Linearity

# The method is the concurrent histogram test of "Test Algorithm and Measurement of
# Housekeeping A/D Converter", section 4.2, with eq. 10 to 14 as printed. Its eq. 20
# gives the offset in volts of a 4 V ramp over a 2 V full scale, so the same counts
# are divided by 6800, not 3400, to give a share of full scale.
SAMPLES = 6800
RAMP_LOW = -0.5
RAMP_HIGH = 1.5
IDEAL_COUNT = SAMPLES / (RAMP_HIGH - RAMP_LOW) / CODES
INNER = CODES - 2
DEGENERATE = 255.0
RESOLUTION_LSB = 1 / IDEAL_COUNT


@dataclass(frozen=True)
class Histogram(Linearity):
    counts: np.ndarray
    lsb_avg: float
    degenerate: str


def ramp(full_scale=1.0):
    """Input of each sample, at the centre of each of the 6800 equal steps."""
    step = (RAMP_HIGH - RAMP_LOW) / SAMPLES
    return (RAMP_LOW + (np.arange(SAMPLES) + 0.5) * step) * full_scale


def checked(codes):
    try:
        values = np.asarray(codes, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"codes are not numbers: {error}") from None
    if values.ndim != 1:
        raise ValueError(f"codes must be a flat list, got shape {values.shape}")
    if values.size == 0:
        raise ValueError("codes are empty")
    if values.size != SAMPLES:
        raise ValueError(f"expected {SAMPLES} codes, one a ramp step, got {values.size}")

    bad = np.flatnonzero(~np.isfinite(values) | (values != np.round(values))
                         | (values < 0) | (values > CODES - 1))
    if bad.size:
        raise ValueError(f"sample {bad[0]} holds {values[bad[0]]!r}, "
                         f"which is not a code from 0 to {CODES - 1}")
    return values.astype(int)


def measure(codes):
    counts = np.bincount(checked(codes), minlength=CODES)
    n0, n255 = int(counts[0]), int(counts[-1])
    inner = SAMPLES - n0 - n255

    # Average, gain and offset, eq. 10, 14 and 20
    lsb_avg = inner / INNER
    gain = (1 - lsb_avg / IDEAL_COUNT) * 100
    offset = (n0 - n255) / SAMPLES * 100

    # A ramp that never leaves code 0 or never reaches code 255 clips an inner code
    if inner == 0:
        degenerate = "no sample lies in codes 1 to 254"
    elif n0 == 0:
        degenerate = "code 0 never occurs, so code 1 is clipped by the ramp"
    elif n255 == 0:
        degenerate = "code 255 never occurs, so code 254 is clipped by the ramp"
    else:
        degenerate = ""

    # Per-code DNL and INL, eq. 11 and 12
    if lsb_avg > 0:
        dnl = (counts[1:-1] - lsb_avg) / lsb_avg
        inl = np.cumsum(dnl)
    else:
        dnl = np.full(INNER, np.nan)
        inl = np.full(INNER, np.nan)

    if degenerate:
        dnl_max = inl_max = DEGENERATE
        dnl_code = inl_code = 0
    else:
        dnl_index = int(np.argmax(np.abs(dnl)))
        inl_index = int(np.argmax(np.abs(inl)))
        dnl_max = float(abs(dnl[dnl_index]))
        inl_max = float(abs(inl[inl_index]))
        dnl_code = dnl_index + 1
        inl_code = inl_index + 1

    passed = not degenerate and dnl_max <= DNL_LIMIT_LSB and inl_max <= INL_LIMIT_LSB
    return Histogram(
        dnl=dnl,
        inl=inl,
        dnl_max_lsb=dnl_max,
        dnl_worst_code=dnl_code,
        inl_max_lsb=inl_max,
        inl_worst_code=inl_code,
        gain_error_pct=float(gain),
        offset_error_pct=float(offset),
        linear_pass=int(passed),
        counts=counts,
        lsb_avg=float(lsb_avg),
        degenerate=degenerate,
    )


def convert(currents):
    """Histogram of each converter of a batch on the ramp of one full scale, I_ref."""
    inputs = np.tile(ramp(loop.I_REF), (currents.samples, 1))
    return [measure(codes) for codes in loop.convert(currents, inputs)]


def figures(result):
    return {
        "dnl_max_lsb": result.dnl_max_lsb,
        "dnl_worst_code": result.dnl_worst_code,
        "inl_max_lsb": result.inl_max_lsb,
        "inl_worst_code": result.inl_worst_code,
        "gain_error_pct": result.gain_error_pct,
        "offset_error_pct": result.offset_error_pct,
        "linear_pass": result.linear_pass,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m spangen.linearity.histogram",
        description="Run the loop of one converter description on the 6800-sample ramp "
                    "and print its histogram figures")
    parser.add_argument("description", help="converter description (doc/linearity.md)")
    arguments = parser.parse_args(argv)

    # Print failing figures and an error when the description cannot be used
    try:
        currents = loop.read(arguments.description)
    except (OSError, ValueError) as error:
        print(f"histogram: error: {error}", file=sys.stderr)
        print(f"dnl_max_lsb = {DEGENERATE}\ninl_max_lsb = {DEGENERATE}\nlinear_pass = 0")
        return 2

    result = convert(currents)[0]
    if result.degenerate:
        print(f"histogram: degenerate: {result.degenerate}", file=sys.stderr)
    for name, value in figures(result).items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"n0 = {result.counts[0]}\nn255 = {result.counts[-1]}\nlsb_avg = {result.lsb_avg:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
