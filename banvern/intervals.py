"""Eight intervals across the range against a 2 ns reference, on the whole converter."""

import sys
from concurrent.futures import ThreadPoolExecutor

from banvern import converter, settle
from model import agreement, parameters, sim
from model.transfer import ModelError

REFERENCE_NS = 2.0
INTERVALS_NS = [3.73, 11.27, 18.94, 26.62, 35.18, 43.85, 52.46, 63.42]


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


def convert(env, vc, first_edge):
    """Codes of the eight intervals in short runs: for each run, its reference code and the
    (interval, code) pairs that follow it."""
    groups = converter.pack_runs(INTERVALS_NS, first_edge, reference_ns=REFERENCE_NS)
    runs = converter.split_runs(env, "Banvern intervals", "intervals", groups, vc, first_edge,
                                reference_ns=REFERENCE_NS)
    converted = []
    for group, found in zip(groups, runs):
        if any(ovf for _, _, ovf in found):
            raise converter.RunError("an interval inside the range overflowed")
        codes = [code for _, code, _ in found]
        converted.append((codes[0], list(zip(group, codes[1:]))))
    return converted


def main():
    env = converter.environment()
    vc, first_edge = settle.prepare(env)

    # the model's block simulations at this corner run beside the converter's own runs
    with ThreadPoolExecutor(max_workers=1) as pool:
        model_params = pool.submit(parameters.measure, env)
        runs = convert(env, vc, first_edge)
        params = model_params.result()

    errs = []
    for reference, pairs in runs:
        run_errs = errors(reference, [code for _, code in pairs], [interval for interval, _ in pairs])
        print(f"reference {REFERENCE_NS:.2f} ns code {reference}")
        for (interval, code), err in zip(pairs, run_errs):
            print(f"interval {interval:.2f} ns code {code} error {err:+.2f} LSB")
        errs += run_errs
    print(f"err_max_lsb = {worst(errs):.3f}")

    gaps = agreement.gaps_lsb(params, REFERENCE_NS, runs)
    model = agreement.model_codes(params, [REFERENCE_NS] + INTERVALS_NS)
    print(f"model codes (reference first): {' '.join(str(code) for code in model)}")
    print("model gaps (model - transistors, each against its reference): "
          + " ".join(f"{gap:+d}" for gap in gaps))
    print(f"model_gap_lsb = {worst(gaps)}")


if __name__ == "__main__":
    try:
        main()
    except (converter.RunError, sim.SimError, ModelError, KeyError, ValueError, OSError) as error:
        print(f"intervals: {error}", file=sys.stderr)
        sys.exit(1)
