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


def main():
    env = converter.environment()
    vc = converter.settled_vc(env)
    edge = FIRST_START_EDGE
    starts, stops = [converter.clock_edge_ns(edge)], [converter.clock_edge_ns(edge) + SECOND_INTERVAL_NS]
    second_starts = []
    for gap in GAPS_NS:
        edge = round(stops[-1] + PAIR_SPACING_NS - converter.CLOCK_PHASE_NS)
        first = converter.clock_edge_ns(edge)
        starts.append(first)
        stops.append(first + FIRST_INTERVAL_NS)
        # the earliest clock edge at least gap after that STOP
        second = converter.clock_edge_ns(round(first + FIRST_INTERVAL_NS + gap - converter.CLOCK_PHASE_NS + 0.5))
        second_starts.append(second - (first + FIRST_INTERVAL_NS))
        starts.append(second)
        stops.append(second + SECOND_INTERVAL_NS)
    text = converter.deck(env, "Banvern dead time", starts, stops, stops[-1] + 15, vc=vc)
    output = converter.run(env, text, "deadtime", allow_missing=True)
    found = converter.assign(converter.parse_conversions(output, env["vdd"]), stops)
    if 0 not in found:
        raise converter.RunError("the reference conversion was lost")
    reference = found[0][0]
    correct = []
    for pair in range(len(GAPS_NS)):
        second = 2 + 2 * pair
        correct.append(second in found and abs(found[second][0] - reference) <= TOLERANCE_LSB)
    for gap, ok in zip(second_starts, correct):
        print(f"START {gap:.2f} ns after STOP: {'correct' if ok else 'wrong or lost'}")
    print(f"dead_ns = {dead_time(second_starts, correct):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (converter.RunError, ValueError, OSError) as error:
        print(f"deadtime: {error}", file=sys.stderr)
        sys.exit(1)
