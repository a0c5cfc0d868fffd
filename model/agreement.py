"""The model's codes for the intervals that a converter bench ran, against the transistors' codes."""

import numpy as np

from model.transfer import Converter


def model_codes(params, intervals_ns):
    """Model codes of intervals given in ns."""
    return [int(code) for code in Converter(params).codes(np.asarray(intervals_ns, dtype=float) * 1000.0)]


def gaps_lsb(params, reference_ns, runs):
    """Model code less transistor code for every interval, each taken against its own 2 ns reference.

    runs holds, for each converter run, its reference code and its (interval_ns, code) pairs.
    """
    model_reference = model_codes(params, [reference_ns])[0]
    gaps = []
    for reference_code, points in runs:
        intervals = [interval for interval, _ in points]
        for model_code, (_, code) in zip(model_codes(params, intervals), points):
            gaps.append((model_code - model_reference) - (code - reference_code))
    if not gaps:
        raise ValueError("no intervals to compare")
    return gaps
