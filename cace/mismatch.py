"""CACE post-processing of mismatch samples"""

import statistics


def postprocess(results, conditions):
    samples = results["ratio_err"]
    if len(samples) < 2:
        raise ValueError(f"sigma needs at least two samples, got {len(samples)}")
    return {"ratio_sigma": [statistics.stdev(samples)]}
