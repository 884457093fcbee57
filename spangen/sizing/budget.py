"""Matching budget from the behavioural converter"""

from dataclasses import dataclass

import numpy as np

from ..linearity import loop, transitions

YIELD_GOAL = 0.97
SAMPLES = 2000
SEED = 1


@dataclass(frozen=True)
class YieldPoint:
    sigma1: float
    sigma2: float
    samples: int
    passed: int
    dnl_p97_lsb: float
    inl_p97_lsb: float

    @property
    def fraction(self):
        return self.passed / self.samples


def linearity(currents):
    """Transition-level figures of every sample; a sample that misses a code at full scale fails."""
    figures = []
    for row in loop.transitions(currents):
        if not np.all(np.isfinite(row)):
            figures.append(None)
            continue
        figures.append(transitions.measure(row, loop.LSB))
    return figures


def model_yield(sigma1, sigma2, samples=SAMPLES, seed=SEED, sigma_offset=loop.CMP_OFFSET_SIGMA):
    """Share of converters meeting the DNL and INL rows together."""
    figures = linearity(loop.draw(sigma1, sigma2, samples, seed, sigma_offset))
    dnl = np.array([np.inf if f is None else f.dnl_max_lsb for f in figures])
    inl = np.array([np.inf if f is None else f.inl_max_lsb for f in figures])
    passed = sum(f.linear_pass for f in figures if f is not None)
    return YieldPoint(sigma1, sigma2, samples, int(passed),
                      float(np.quantile(dnl, YIELD_GOAL)), float(np.quantile(inl, YIELD_GOAL)))


def curve(sigmas1, sigmas2, samples=SAMPLES, seed=SEED, progress=print):
    """Yield at every pair of unit sigmas, every point from the same seed."""
    points = []
    for sigma2 in sigmas2:
        for sigma1 in sigmas1:
            point = model_yield(sigma1, sigma2, samples, seed)
            progress(f"budget: sigma1 {sigma1 * 100:.3f} %, sigma2 {sigma2 * 100:.2f} %: "
                     f"yield {point.fraction:.4f}")
            points.append(point)
    return points

