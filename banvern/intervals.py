"""Eight intervals across the range against a 2 ns reference, on the whole converter."""

import sys

from banvern import converter

REFERENCE_NS = 2.0
INTERVALS_NS = [3.73, 11.27, 18.94, 26.62, 35.18, 43.85, 52.46, 63.42]
# four runs of two intervals, long with short, so that each run stays under ten minutes
GROUPS = [(63.42, 3.73), (52.46, 11.27), (43.85, 18.94), (35.18, 26.62)]
FIRST_START_EDGE = 40


def errors(reference_code, codes, intervals_ns, reference_ns=REFERENCE_NS):
    """Error of each code in LSB after removing the reference code."""
    if len(codes) != len(intervals_ns):
        raise ValueError(f"{len(codes)} codes for {len(intervals_ns)} intervals")
    return [(code - reference_code) - converter.ideal_lsb(t - reference_ns)
            for code, t in zip(codes, intervals_ns)]


def fold(groups, runs, reference_ns=REFERENCE_NS):
    """Codes of split runs, each against its own reference conversion.

    Returns the (interval, code) points sorted by interval, and the error of each in LSB.
    """
    points, errs = [], []
    for group, found in zip(groups, runs):
        codes = [code for _, code, _ in found]
        errs += errors(codes[0], codes[1:], list(group), reference_ns)
        points += list(zip(group, codes[1:]))
    return sorted(points), errs


def worst(values):
    """Largest magnitude, sign kept out."""
    if not values:
        raise ValueError("no values")
    return max(abs(v) for v in values)


def main():
    env = converter.environment()
    vc = converter.settled_vc(env)
    runs = converter.split_runs(env, "Banvern intervals", "intervals", GROUPS, vc, FIRST_START_EDGE)
    errs = []
    for group, found in zip(GROUPS, runs):
        codes = [code for _, code, _ in found]
        if any(ovf for _, _, ovf in found):
            raise converter.RunError("an interval inside the range overflowed")
        group_errs = errors(codes[0], codes[1:], list(group))
        print(f"reference {REFERENCE_NS:.2f} ns code {codes[0]}")
        for interval, code, err in zip(group, codes[1:], group_errs):
            print(f"interval {interval:.2f} ns code {code} error {err:+.2f} LSB")
        errs += group_errs
    print(f"err_max_lsb = {worst(errs):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (converter.RunError, ValueError, OSError) as error:
        print(f"intervals: {error}", file=sys.stderr)
        sys.exit(1)
