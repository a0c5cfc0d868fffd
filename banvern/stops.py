"""Stray and second STOPs: the same interval converted clean, then between a stray STOP and a second STOP."""

import math
import sys

from banvern import converter, settle

INTERVAL_NS = 10.37
# the stray STOP on the same phase of the clock as the interval's STOPs, one cycle after the first edge
STRAY_NS = 1.37
START_AFTER_STRAY_NS = 24.0
SECOND_STOP_NS = 3.25


def schedule(first_edge):
    """The two runs, side by side from the same settled start: the clean conversion alone, and a
    stray STOP, START at least START_AFTER_STRAY_NS later, its STOP and a second STOP.

    Both STARTs take the first edge, or an edge of the same parity, so both read the same DIV
    phase. Returns ((starts, stops) of the clean run, (starts, stops) of the other, stray, second).
    """
    clean = converter.clock_edge_ns(first_edge)
    stray = clean + STRAY_NS
    edge = first_edge + 2 * math.ceil((STRAY_NS + START_AFTER_STRAY_NS) / (2 * converter.CLOCK_NS) - 1e-9)
    start = converter.clock_edge_ns(edge)
    stop = start + INTERVAL_NS
    second = stop + SECOND_STOP_NS
    return ([clean], [clean + INTERVAL_NS]), ([start], [stray, stop, second]), stray, second


def shift(clean_results, results, start):
    """(clean code, code between the extra STOPs, VALIDs beyond one per START) from both runs."""
    later = [code for time_ns, code, _ in results if time_ns > start]
    if not clean_results or not later:
        raise converter.RunError(f"{len(clean_results)} clean and {len(later)} later conversions, one of each wanted")
    return clean_results[0][1], later[0], len(clean_results) + len(results) - 2


def main():
    env = converter.environment()
    vc, first_edge = settle.prepare(env)
    (clean_starts, clean_stops), (starts, stops), stray, second = schedule(first_edge)
    # a second VALID of the clean conversion, or one for a stray or a second STOP, would be wrong,
    # so each deck looks for more VALIDs than it has STARTs
    jobs = [(converter.deck(env, "Banvern clean conversion", clean_starts, clean_stops,
                            clean_stops[-1] + converter.TAIL_NS, vc=vc, conversions=2), "stops_clean"),
            (converter.deck(env, "Banvern stray and second STOP", starts, stops, second + converter.TAIL_NS, vc=vc,
                            conversions=len(stops)), "stops")]
    outputs = converter.run_many(env, jobs, allow_missing=True)
    clean_results, results = (converter.parse_conversions(output, env["vdd"]) for output in outputs)
    clean, later, extra = shift(clean_results, results, starts[0])
    print(f"clean {INTERVAL_NS} ns: code {clean}; after a stray STOP {starts[0] - stray:.2f} ns before "
          f"START and with a second STOP {SECOND_STOP_NS} ns late: code {later}")
    print(f"shift_lsb = {abs(later - clean)}")
    print(f"extra_valids = {extra}")


if __name__ == "__main__":
    try:
        main()
    except (converter.RunError, ValueError, OSError) as error:
        print(f"stops: {error}", file=sys.stderr)
        sys.exit(1)
