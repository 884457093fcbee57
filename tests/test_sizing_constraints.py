"""Settling and window measures"""

import math

import pytest

from spangen.sizing import constraints
from spangen.sizing.constraints import LSB, OUTPUT_CURRENT, settle_time, window_error

THRESHOLD = 1.25 * LSB
DRAINS = [round(0.5 + 0.025 * k, 3) for k in range(93)]
MID_INDEX = DRAINS.index(1.525)


def ramp(peak, points=101, t_step=1e-6, rise=10e-6):
    # Build a ramp from zero at t_step to peak at t_step + rise, flat after
    times = [k * 0.2e-6 for k in range(points)]
    currents = [peak * min(max((t - t_step) / rise, 0.0), 1.0) for t in times]
    return times, currents


def sweep(profiles):
    # Flatten drain sweeps nested in bias sweeps, one profile a bias
    vd, vb, current = [], [], []
    for bias, profile in profiles:
        for drain in DRAINS:
            vd.append(drain)
            vb.append(bias)
            current.append(OUTPUT_CURRENT + profile(drain))
    return vd, vb, current


def tilt(low_err, high_err=0.0):
    # Fall to low_err below mid at 1.1 V and rise to high_err above it at 1.95 V
    def profile(drain):
        if drain <= 1.525:
            return -low_err * (1.525 - drain) / (1.525 - 1.1)
        return high_err * (drain - 1.525) / (1.95 - 1.525)
    return profile


def test_crossing_just_above_threshold():
    times, currents = ramp(THRESHOLD * 1.001)
    result = settle_time(times, currents, THRESHOLD, 1e-6)
    print(f"constraints: peak 0.1 % above threshold settles in {result * 1e6:.4f} us")
    assert result == pytest.approx(10e-6 / 1.001, rel=1e-9)


def test_crossing_just_below_threshold_never_settles():
    times, currents = ramp(THRESHOLD * 0.999)
    result = settle_time(times, currents, THRESHOLD, 1e-6)
    print(f"constraints: peak 0.1 % below threshold gives {result}")
    assert result == math.inf


def test_crossing_is_interpolated():
    result = settle_time([0.0, 1e-6, 2e-6, 3e-6], [0.0, 0.0, 1.0, 2.0], 1.5, 1e-6)
    print(f"constraints: interpolated crossing {result * 1e6:.4f} us")
    assert result == pytest.approx(1.5e-6)


def test_crossing_before_step_is_ignored():
    times = [0.0, 0.5e-6, 1e-6, 2e-6, 3e-6, 4e-6]
    currents = [0.0, 2.0, 0.0, 0.0, 1.0, 2.0]
    result = settle_time(times, currents, 1.5, 1e-6)
    print(f"constraints: crossing after a spike before the step {result * 1e6:.4f} us")
    assert result == pytest.approx(2.5e-6)


def test_flat_curve_never_settles():
    result = settle_time([0.0, 1e-6, 2e-6], [0.0, 0.0, 0.0], THRESHOLD, 1e-6)
    print(f"constraints: flat curve gives {result}")
    assert result == math.inf
    assert not constraints.settle_passes(result)


def test_settle_limit():
    just_past = constraints.SETTLE_LIMIT_US * 1.0001
    just_inside = constraints.SETTLE_LIMIT_US * 0.9999
    print(f"constraints: settle {just_past} us and {just_inside} us against {constraints.SETTLE_LIMIT_US} us")
    assert not constraints.settle_passes(just_past)
    assert constraints.settle_passes(just_inside)
    with pytest.raises(ValueError):
        constraints.settle_passes(math.nan)


@pytest.mark.parametrize("times, currents", [
    ([], []),
    ([0.0, 1e-6], [0.0]),
    ([0.0, 2e-6, 1e-6], [0.0, 1.0, 2.0]),
    ([0.0, 1e-6, 1e-6], [0.0, 1.0, 2.0]),
    ([0.0, 1e-6, 2e-6], [0.0, math.nan, 2.0]),
])
def test_garbled_transient_rejected(times, currents):
    with pytest.raises(ValueError) as error:
        settle_time(times, currents, 1.0, 0.5e-6)
    print(f"constraints: settle_time({times}, {currents}) gives: {error.value}")


@pytest.mark.parametrize("order", ["better first", "better second"])
def test_best_bias_is_the_least_error(order):
    better, worse = tilt(0.03 * LSB), tilt(0.08 * LSB)
    if order == "better first":
        profiles, expected = [(1.0, better), (1.2, worse)], 1.0
    else:
        profiles, expected = [(1.0, worse), (1.2, better)], 1.2
    fit = window_error(*sweep(profiles))
    print(f"constraints: {order}: best bias {fit.best_vb} V, {fit.err_lsb:.4f} LSB")
    assert fit.best_vb == expected
    assert fit.err_lsb == pytest.approx(0.03)
    assert dict(fit.errors)[1.0 if expected == 1.2 else 1.2] == pytest.approx(0.08)


@pytest.mark.parametrize("order", ["larger first", "larger second"])
def test_error_is_the_largest_departure(order):
    low, high = (0.07 * LSB, 0.02 * LSB) if order == "larger first" else (0.02 * LSB, 0.07 * LSB)
    fit = window_error(*sweep([(1.0, tilt(low, high))]))
    print(f"constraints: {order}: {fit.err_lsb:.4f} LSB")
    assert fit.err_lsb == pytest.approx(0.07)


def test_window_limit():
    past = window_error(*sweep([(1.0, tilt(0.1001 * LSB))]))
    inside = window_error(*sweep([(1.0, tilt(0.0999 * LSB))]))
    print(f"constraints: {past.err_lsb:.5f} LSB and {inside.err_lsb:.5f} LSB against "
          f"{constraints.WINDOW_LIMIT_LSB} LSB")
    assert not constraints.window_passes(past.err_lsb)
    assert constraints.window_passes(inside.err_lsb)


def test_starved_bias_is_not_chosen():
    # Drop the flat bias 2 % below nominal, so the tilted one must win
    profiles = [(0.8, lambda drain: -0.02 * OUTPUT_CURRENT), (1.2, tilt(0.05 * LSB))]
    fit = window_error(*sweep(profiles))
    print(f"constraints: starved bias skipped, best {fit.best_vb} V, {fit.err_lsb:.4f} LSB")
    assert fit.best_vb == 1.2
    assert fit.err_lsb == pytest.approx(0.05)


def test_all_starved_fails():
    fit = window_error(*sweep([(0.8, lambda drain: -0.02 * OUTPUT_CURRENT)]))
    print(f"constraints: every bias starved gives {fit.err_lsb} LSB at {fit.best_vb} V")
    assert fit.err_lsb == math.inf
    assert math.isnan(fit.best_vb)
    assert not constraints.window_passes(fit.err_lsb)


def test_headroom_edges():
    # Fall 0.08 LSB per 25 mV below 1.3 V and rise 0.06 LSB per 50 mV above 2.2 V
    def profile(drain):
        if drain < 1.3:
            return -0.08 * LSB * (1.3 - drain) / 0.025
        if drain > 2.2:
            return 0.06 * LSB * (drain - 2.2) / 0.05
        return 0.0
    fit = window_error(*sweep([(1.0, profile)]))
    print(f"constraints: headroom {fit.v_low} V to {fit.v_high} V")
    assert fit.v_low == pytest.approx(1.275)
    assert fit.v_high == pytest.approx(2.275)


def test_headroom_reaches_sweep_ends():
    fit = window_error(*sweep([(1.0, lambda drain: 0.0)]))
    print(f"constraints: flat output headroom {fit.v_low} V to {fit.v_high} V")
    assert fit.v_low == pytest.approx(0.5)
    assert fit.v_high == pytest.approx(2.8)


def garbled(kind):
    vd, vb, current = sweep([(1.0, tilt(0.05 * LSB)), (1.2, tilt(0.03 * LSB))])
    if kind == "missing mid point":
        keep = [k for k in range(len(vd)) if vd[k] != 1.525]
        return [vd[k] for k in keep], [vb[k] for k in keep], [current[k] for k in keep]
    if kind == "missing window end":
        keep = [k for k in range(len(vd)) if vd[k] != 1.95]
        return [vd[k] for k in keep], [vb[k] for k in keep], [current[k] for k in keep]
    if kind == "ragged sweep":
        return vd[:-1], vb[:-1], current[:-1]
    if kind == "unequal lengths":
        return vd, vb, current[:-1]
    if kind == "nan":
        current[MID_INDEX] = math.nan
        return vd, vb, current
    if kind == "infinite":
        current[3] = math.inf
        return vd, vb, current
    if kind == "repeated bias":
        return vd + vd[:93], vb + vb[:93], current + current[:93]
    if kind == "falling drain sweep":
        return vd[::-1], vb[::-1], current[::-1]
    if kind == "text":
        return vd, vb, ["x"] * len(current)
    return [], [], []


@pytest.mark.parametrize("kind", ["missing mid point", "missing window end", "ragged sweep",
                                  "unequal lengths", "nan", "infinite", "repeated bias",
                                  "falling drain sweep", "text", "empty"])
def test_garbled_sweep_rejected(kind):
    with pytest.raises(ValueError) as error:
        window_error(*garbled(kind))
    print(f"constraints: {kind} gives: {error.value}")


@pytest.mark.parametrize("offset", [0.1001, -0.1001])
def test_flat_output_off_its_ideal_current_fails(offset):
    # A flat output 0.1001 LSB from 8 x I_ref/16 is a weight error, even with no slope
    fit = window_error(*sweep([(1.0, lambda drain: offset * LSB)]))
    print(f"constraints: flat output {offset:+} LSB off reads {fit.err_lsb:.4f} LSB")
    assert fit.err_lsb == pytest.approx(0.1001)
    assert not constraints.window_passes(fit.err_lsb)
