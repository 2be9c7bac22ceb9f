# Mean and sigma of the mismatch samples

import math
import statistics


def postprocess(results, conditions):
    """Return each figure's mean and sample sigma over the collated seeds."""
    figures = {}
    for name, values in results.items():
        if len(values) < 2:
            raise ValueError(f"{name} has {len(values)} samples, two or more needed")
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{name} holds a value that is not finite")
        figures[f"{name}_mean"] = [statistics.mean(values)]
        figures[f"{name}_sigma"] = [statistics.stdev(values)]
    return figures
