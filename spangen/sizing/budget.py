"""Matching budget from the behavioural converter"""

from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass

import numpy as np

from ..linearity import loop, transitions

YIELD_GOAL = 0.97
SAMPLES = 4000
SEED = 1
WORKERS = 4

# One-sided 90 % confidence: a Monte Carlo figure meets its goal only when its bound does
CONFIDENCE_Z = 1.2816


@dataclass(frozen=True)
class YieldPoint:
    sigma1: float
    sigma2: float
    samples: int
    passed: int

    @property
    def fraction(self):
        return self.passed / self.samples

    @property
    def lower(self):
        p = self.fraction
        return p - CONFIDENCE_Z * np.sqrt(p * (1 - p) / self.samples)


def sigma_upper(sigma, samples):
    """Upper confidence bound of a sample sigma from this many samples."""
    if samples < 2:
        raise ValueError(f"{samples} samples give no sigma")
    return sigma * (1 + CONFIDENCE_Z / np.sqrt(2 * (samples - 1)))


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
    passed = sum(f.linear_pass for f in figures if f is not None)
    return YieldPoint(sigma1, sigma2, samples, int(passed))


def curve(sigmas1, sigmas2, samples=SAMPLES, seed=SEED, progress=print, workers=WORKERS):
    """Yield at every pair of unit sigmas, every point from the same seed."""
    pairs = [(s1, s2) for s2 in sigmas2 for s1 in sigmas1]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        points = list(pool.map(model_yield, [p[0] for p in pairs], [p[1] for p in pairs],
                               [samples] * len(pairs), [seed] * len(pairs)))
    for point in points:
        progress(f"budget: sigma1 {point.sigma1 * 100:.4f} %, sigma2 {point.sigma2 * 100:.2f} %: "
                 f"yield {point.fraction:.4f}, lower bound {point.lower:.4f}")
    return points
