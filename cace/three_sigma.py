"""CACE post-processing of mismatch samples, 3 sigma about the mean"""

import math
import statistics


def postprocess(results, conditions):
    # Give both bounds, as signoff's 3sigma statistic does, so a lone maximum meets mean + 3 sigma
    bounds = {}
    for name, samples in results.items():
        if len(samples) < 2:
            raise ValueError(f"3 sigma of {name} needs at least two samples, got {len(samples)}")
        if not all(math.isfinite(value) for value in samples):
            raise ValueError(f"a sample of {name} is not a finite number")
        mean = statistics.fmean(samples)
        sigma = statistics.stdev(samples)
        if sigma == 0:
            raise ValueError(f"all {len(samples)} samples of {name} are equal, so mismatch did not act")
        bounds[f"{name}_3sigma"] = [mean - 3 * sigma, mean + 3 * sigma]
    return bounds
