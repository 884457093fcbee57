"""Linearity from code transitions"""

import math
from dataclasses import dataclass

import numpy as np

CODES = 256
TRANSITIONS = CODES - 1
DNL_LIMIT_LSB = 0.75
INL_LIMIT_LSB = 1.0

# The definitions follow eq. 10 to 14 and 20 of "Test Algorithm and Measurement of
# Housekeeping A/D Converter", section 4.2, which the histogram measurement also uses.


@dataclass(frozen=True)
class Linearity:
    dnl: np.ndarray
    inl: np.ndarray
    dnl_max_lsb: float
    dnl_worst_code: int
    inl_max_lsb: float
    inl_worst_code: int
    gain_error_pct: float
    offset_error_pct: float
    linear_pass: int


def ideal(lsb=1.0):
    return np.arange(1, CODES) * lsb


def checked(transitions, lsb):
    try:
        lsb = float(lsb)
    except (TypeError, ValueError):
        raise ValueError(f"lsb must be a positive finite number, got {lsb!r}") from None
    if not math.isfinite(lsb) or lsb <= 0:
        raise ValueError(f"lsb must be a positive finite number, got {lsb!r}")

    try:
        values = np.asarray(transitions, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"transitions are not numbers: {error}") from None
    if values.ndim != 1:
        raise ValueError(f"transitions must be a flat list, got shape {values.shape}")
    if values.size == 0:
        raise ValueError("transitions are empty")
    if values.size != TRANSITIONS:
        raise ValueError(f"expected {TRANSITIONS} transitions, got {values.size}")

    bad = np.flatnonzero(~np.isfinite(values))
    if bad.size:
        code = bad[0] + 1
        raise ValueError(f"transition T{code} is not finite ({values[bad[0]]})")

    falling = np.flatnonzero(np.diff(values) < 0)
    if falling.size:
        code = falling[0] + 1
        raise ValueError(f"transitions are non-monotonic: T{code + 1} = {values[code]} "
                         f"is below T{code} = {values[code - 1]}")

    if values[-1] <= values[0]:
        raise ValueError(f"T{TRANSITIONS} = {values[-1]} must lie above T1 = {values[0]}")
    return values, lsb


def measure(transitions, lsb=1.0):
    values, lsb = checked(transitions, lsb)

    # Normalise code widths to their mean
    widths = np.diff(values)
    mean_width = (values[-1] - values[0]) / (TRANSITIONS - 1)
    dnl = widths / mean_width - 1
    inl = np.cumsum(dnl)

    # Find worst codes, counted from code 1
    dnl_index = int(np.argmax(np.abs(dnl)))
    inl_index = int(np.argmax(np.abs(inl)))
    dnl_max = float(abs(dnl[dnl_index]))
    inl_max = float(abs(inl[inl_index]))

    # Express gain and offset in percent of full scale
    gain = (1 - mean_width / lsb) * 100
    middle = (values[0] + values[-1]) / 2
    offset = (middle - CODES / 2 * lsb) / (CODES * lsb) * 100

    passed = dnl_max <= DNL_LIMIT_LSB and inl_max <= INL_LIMIT_LSB
    return Linearity(
        dnl=dnl,
        inl=inl,
        dnl_max_lsb=dnl_max,
        dnl_worst_code=dnl_index + 1,
        inl_max_lsb=inl_max,
        inl_worst_code=inl_index + 1,
        gain_error_pct=float(gain),
        offset_error_pct=float(offset),
        linear_pass=int(passed),
    )
