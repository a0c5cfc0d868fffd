"""STOP swept across every slot of one DIV period (both DIV phases), and through every fine code of one
slot, on the whole converter."""

import sys

from banvern import converter, intervals, settle

REFERENCE_NS = 2.0
BASE_NS = 3.0
STEP_NS = 0.125
POINTS = 16
FINE_BASE_NS = 3.504
FINE_STEP_NS = 0.015625


def sweep_intervals():
    """Sixteen intervals 125 ps apart: two in every slot of a 2 ns DIV period."""
    return [BASE_NS + 0.04 + k * STEP_NS for k in range(POINTS)]


def fine_intervals():
    """Sixteen intervals one LSB apart, through every fine code of one slot."""
    return [FINE_BASE_NS + k * FINE_STEP_NS for k in range(POINTS)]


def nonmonotonic_steps(codes):
    """Steps at which the code falls as the interval grows."""
    return sum(1 for a, b in zip(codes, codes[1:]) if b < a)


def missing_coarse_codes(codes):
    """Coarse codes (code // 16) between the first and last one that no conversion produced."""
    if not codes:
        raise ValueError("no codes")
    coarse = {code // 16 for code in codes}
    low, high = min(coarse), max(coarse)
    return sum(1 for c in range(low, high + 1) if c not in coarse)


def main():
    env = converter.environment()
    vc, first_edge = settle.prepare(env)
    # short runs, each with points from across the slot sweep and the fine sweep
    groups = converter.strided_runs(sweep_intervals() + fine_intervals(), first_edge, reference_ns=REFERENCE_NS)
    runs = converter.split_runs(env, "Banvern transfer sweep", "transfer", groups, vc, first_edge,
                                reference_ns=REFERENCE_NS)
    points, errs = intervals.fold(groups, runs, REFERENCE_NS)
    codes = [code for _, code in points]
    for interval, code in points:
        print(f"interval {interval:.3f} ns code {code}")
    print(f"err_max_lsb = {intervals.worst(errs):.3f}")
    print(f"nonmonotonic_steps = {nonmonotonic_steps(codes)}")
    print(f"missing_coarse_codes = {missing_coarse_codes(codes)}")


if __name__ == "__main__":
    try:
        main()
    except (converter.RunError, ValueError, OSError) as error:
        print(f"transfer: {error}", file=sys.stderr)
        sys.exit(1)
