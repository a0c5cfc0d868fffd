"""Dead time: STOP, then START on ever earlier clock edges, until a conversion goes wrong."""

import sys

from banvern import converter

FIRST_INTERVAL_NS = 4.0
SECOND_INTERVAL_NS = 5.37
GAPS_NS = [6, 9, 12]
PAIR_SPACING_NS = 30.0
FIRST_START_EDGE = 40
TOLERANCE_LSB = 2


def dead_time(gaps_ns, correct):
    """Smallest gap from which every larger gap converts correctly."""
    if len(gaps_ns) != len(correct) or not gaps_ns:
        raise ValueError("gaps and verdicts do not match")
    pairs = sorted(zip(gaps_ns, correct))
    if not pairs[-1][1]:
        raise ValueError("even the longest gap did not convert correctly")
    dead = pairs[-1][0]
    for gap, ok in reversed(pairs):
        if not ok:
            break
        dead = gap
    return dead


def pair_run(env, vc, gap):
    """Deck of a reference conversion, then a conversion whose STOP is followed by START on the
    first clock edge at least gap later, and that second conversion; returns (text, stops, offset)."""
    first_edge = FIRST_START_EDGE
    reference = converter.clock_edge_ns(first_edge)
    starts, stops = [reference], [reference + SECOND_INTERVAL_NS]
    edge = round(stops[-1] + PAIR_SPACING_NS - converter.CLOCK_PHASE_NS)
    first = converter.clock_edge_ns(edge)
    starts.append(first)
    stops.append(first + FIRST_INTERVAL_NS)
    second = converter.clock_edge_ns(round(first + FIRST_INTERVAL_NS + gap - converter.CLOCK_PHASE_NS + 0.5))
    starts.append(second)
    stops.append(second + SECOND_INTERVAL_NS)
    text = converter.deck(env, f"Banvern dead time, gap {gap} ns", starts, stops, stops[-1] + 15, vc=vc)
    return text, stops, second - (first + FIRST_INTERVAL_NS)


def main():
    env = converter.environment()
    vc = converter.settled_vc(env)
    runs = [pair_run(env, vc, gap) for gap in GAPS_NS]
    outputs = converter.run_many(env, [(text, f"deadtime{k + 1}") for k, (text, _, _) in enumerate(runs)],
                                 allow_missing=True)
    offsets, correct = [], []
    for output, (_, stops, offset) in zip(outputs, runs):
        found = converter.assign(converter.parse_conversions(output, env["vdd"]), stops)
        if 0 not in found:
            raise converter.RunError("a reference conversion was lost")
        offsets.append(offset)
        correct.append(2 in found and abs(found[2][0] - found[0][0]) <= TOLERANCE_LSB)
    for gap, ok in zip(offsets, correct):
        print(f"START {gap:.2f} ns after STOP: {'correct' if ok else 'wrong or lost'}")
    print(f"dead_ns = {dead_time(offsets, correct):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (converter.RunError, ValueError, OSError) as error:
        print(f"deadtime: {error}", file=sys.stderr)
        sys.exit(1)
