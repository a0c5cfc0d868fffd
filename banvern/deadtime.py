"""Dead time: STOP, then START on ever earlier clock edges, until a conversion goes wrong."""

import math
import sys

from banvern import converter, settle

FIRST_INTERVAL_NS = 4.0
SECOND_INTERVAL_NS = 5.37
# START exactly this long after the first STOP; the other converter benches use 6 ns
GAPS_NS = [4, 5, 7]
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


def pair_plan(first_edge, gap):
    """START and STOP times of a reference conversion, a conversion whose STOP is followed by START
    on the first clock edge at least gap later, and that second conversion."""
    reference = converter.clock_edge_ns(first_edge)
    first = converter.clock_edge_ns(math.ceil(reference + SECOND_INTERVAL_NS + converter.DEAD_NS
                                              - converter.CLOCK_PHASE_NS - 1e-9))
    second = converter.clock_edge_ns(math.ceil(first + FIRST_INTERVAL_NS + gap - converter.CLOCK_PHASE_NS - 1e-9))
    starts = [reference, first, second]
    stops = [reference + SECOND_INTERVAL_NS, first + FIRST_INTERVAL_NS, second + SECOND_INTERVAL_NS]
    return starts, stops


def pair_run(env, vc, first_edge, gap):
    """Deck of one pair; returns (text, stops, START offset from the STOP before it)."""
    starts, stops = pair_plan(first_edge, gap)
    text = converter.deck(env, f"Banvern dead time, gap {gap} ns", starts, stops, stops[-1] + converter.TAIL_NS,
                          vc=vc)
    return text, stops, starts[2] - stops[1]


def main():
    env = converter.environment()
    vc, first_edge = settle.prepare(env)
    runs = [pair_run(env, vc, first_edge, gap) for gap in GAPS_NS]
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
