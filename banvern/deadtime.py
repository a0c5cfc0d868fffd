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


def chain_plan(first_edge, gaps_ns=GAPS_NS):
    """START and STOP times of one run: a reference conversion of the second interval, then for each
    gap, largest first, a conversion whose STOP is followed by START exactly gap later and that second
    conversion. Each pair starts on the first clock edge DEAD_NS after the STOP before it, so a pair
    that goes wrong can only disturb those of shorter gaps, which the dead time does not count once a
    longer gap has failed."""
    reference = converter.clock_edge_ns(first_edge)
    starts, stops = [reference], [reference + SECOND_INTERVAL_NS]
    for gap in sorted(gaps_ns, reverse=True):
        first = converter.clock_edge_ns(math.ceil(stops[-1] + converter.DEAD_NS - converter.CLOCK_PHASE_NS - 1e-9))
        second = converter.clock_edge_ns(math.ceil(first + FIRST_INTERVAL_NS + gap - converter.CLOCK_PHASE_NS - 1e-9))
        starts += [first, second]
        stops += [first + FIRST_INTERVAL_NS, second + SECOND_INTERVAL_NS]
    return starts, stops


def verdicts(found, starts, stops):
    """(START offset from the STOP before it, converted correctly) of each pair's second conversion,
    against the reference; found maps a STOP's index to its (code, ovf)."""
    if 0 not in found:
        raise converter.RunError("the reference conversion was lost")
    pairs = []
    for second in range(2, len(stops), 2):
        ok = second in found and abs(found[second][0] - found[0][0]) <= TOLERANCE_LSB
        pairs.append((starts[second] - stops[second - 1], ok))
    return pairs


def main():
    env = converter.environment()
    vc, first_edge = settle.prepare(env)
    starts, stops = chain_plan(first_edge)
    text = converter.deck(env, "Banvern dead time, gaps " + ", ".join(f"{gap} ns" for gap in sorted(GAPS_NS, reverse=True)),
                          starts, stops, stops[-1] + converter.TAIL_NS, vc=vc)
    output = converter.run(env, text, "deadtime", allow_missing=True)
    found = converter.assign(converter.parse_conversions(output, env["vdd"]), stops)
    pairs = verdicts(found, starts, stops)
    for gap, ok in pairs:
        print(f"START {gap:.2f} ns after STOP: {'correct' if ok else 'wrong or lost'}")
    print(f"dead_ns = {dead_time([gap for gap, _ in pairs], [ok for _, ok in pairs]):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (converter.RunError, ValueError, OSError) as error:
        print(f"deadtime: {error}", file=sys.stderr)
        sys.exit(1)
