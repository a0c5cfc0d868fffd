"""Code-density DNL and INL of a converter model over the full range."""

import numpy as np

from model.transfer import LSB_PS, ModelError

# 2^20 intervals, about 256 a code. Each is drawn uniformly inside its own 1/2^20 of the range
# (a stratified draw): plain uniform draws would put a random walk of about one LSB into the INL of
# 4,000 codes, while here each code's count is off by one interval at most.
HISTOGRAM_COUNT = 1 << 20
LOW_PS = 1000.0
HIGH_PS = 64000.0


def histogram(codes):
    """Hits of each code from the lowest to the highest one seen, with that lowest code."""
    codes = np.asarray(codes)
    if codes.size == 0:
        raise ModelError("no codes")
    low = int(codes.min())
    return np.bincount(codes - low), low


def dnl_inl(hits):
    """DNL and INL in LSB of the inner codes, from their hits.

    The first and last codes are cut off by the range, so they are dropped. INL is the running sum
    of DNL at each code's lower transition, less its least-squares straight line.
    """
    inner = np.asarray(hits, dtype=float)[1:-1]
    if inner.size < 3 or inner.sum() == 0:
        raise ModelError("too few codes for a code density")
    dnl = inner / inner.mean() - 1.0
    transitions = np.concatenate([[0.0], np.cumsum(dnl)[:-1]])
    index = np.arange(transitions.size)
    slope, intercept = np.polyfit(index, transitions, 1)
    inl = transitions - (slope * index + intercept)
    return dnl, inl


def measure(converter, seed, count=HISTOGRAM_COUNT, low_ps=LOW_PS, high_ps=HIGH_PS):
    """(dnl, inl, first inner code) from a seeded uniform histogram of intervals."""
    generator = np.random.default_rng(seed)
    step = (high_ps - low_ps) / count
    intervals = low_ps + step * (np.arange(count) + generator.uniform(0.0, 1.0, count))
    hits, low = histogram(converter.codes(intervals))
    dnl, inl = dnl_inl(hits)
    return dnl, inl, low + 1


def widths_ps(dnl):
    """Code widths in ps from the DNL."""
    return (np.asarray(dnl) + 1.0) * LSB_PS
