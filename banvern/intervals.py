"""Eight intervals across the range against a 2 ns reference, on the whole converter."""

import sys

from banvern import converter

REFERENCE_NS = 2.0
INTERVALS_NS = [5.37, 12.61, 19.84, 27.13, 34.92, 42.28, 50.45, 63.42]
FIRST_START_EDGE = 40


def errors(reference_code, codes, intervals_ns, reference_ns=REFERENCE_NS):
    """Error of each code in LSB after removing the reference code."""
    if len(codes) != len(intervals_ns):
        raise ValueError(f"{len(codes)} codes for {len(intervals_ns)} intervals")
    return [(code - reference_code) - converter.ideal_lsb(t - reference_ns)
            for code, t in zip(codes, intervals_ns)]


def worst(values):
    """Largest magnitude, sign kept out."""
    if not values:
        raise ValueError("no values")
    return max(abs(v) for v in values)


def main():
    env = converter.environment()
    vc = converter.settled_vc(env)
    intervals = [REFERENCE_NS] + INTERVALS_NS
    parities = [k % 2 for k in range(len(intervals))]
    starts, stops = converter.schedule(intervals, FIRST_START_EDGE, parities=parities)
    text = converter.deck(env, "Banvern intervals", starts, stops, stops[-1] + 15, vc=vc)
    output = converter.run(env, text, "intervals")
    results = converter.parse_conversions(output, env["vdd"])
    if len(results) != len(intervals):
        raise converter.RunError(f"{len(results)} conversions for {len(intervals)} intervals")
    codes = [code for _, code, _ in results]
    if any(ovf for _, _, ovf in results):
        raise converter.RunError("an interval inside the range overflowed")
    errs = errors(codes[0], codes[1:], INTERVALS_NS)
    print(f"reference {REFERENCE_NS:.2f} ns code {codes[0]}")
    for interval, code, err, start in zip(INTERVALS_NS, codes[1:], errs, starts[1:]):
        edge = round((start - converter.CLOCK_PHASE_NS) / converter.CLOCK_NS)
        print(f"interval {interval:.2f} ns code {code} error {err:+.2f} LSB start edge {edge}")
    print(f"err_max_lsb = {worst(errs):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (converter.RunError, ValueError, OSError) as error:
        print(f"intervals: {error}", file=sys.stderr)
        sys.exit(1)
