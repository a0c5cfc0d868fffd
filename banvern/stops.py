"""Stray and second STOPs: the same interval converted clean, then between a stray STOP and a second STOP."""

import sys

from banvern import converter, settle

INTERVAL_NS = 10.37
START_AFTER_STRAY_NS = 24.0
SECOND_STOP_NS = 3.25


def schedule(first_edge):
    """START and STOP edges of the run, and the times of the stray and the second STOP.

    The stray STOP comes once the clean conversion has given its VALID.
    """
    clean = converter.clock_edge_ns(first_edge)
    stray = clean + INTERVAL_NS + converter.TAIL_NS
    # same START parity as the clean conversion, so both read the same DIV phase
    edge = round(stray + START_AFTER_STRAY_NS - converter.CLOCK_PHASE_NS)
    if (edge - first_edge) % 2:
        edge += 1
    start = converter.clock_edge_ns(edge)
    stop = start + INTERVAL_NS
    second = stop + SECOND_STOP_NS
    return [clean, start], [clean + INTERVAL_NS, stray, stop, second], stray, second


def shift(results, starts, stray, second):
    """(clean code, code between the extra STOPs, VALID count) from the run's conversions."""
    clean = [code for time_ns, code, _ in results if starts[0] < time_ns < stray]
    later = [code for time_ns, code, _ in results if time_ns > starts[1]]
    if len(clean) != 1 or not later:
        raise converter.RunError(f"{len(clean)} clean and {len(later)} later conversions, one of each wanted")
    return clean[0], later[0], len(results)


def main():
    env = converter.environment()
    vc, first_edge = settle.prepare(env)
    starts, stops, stray, second = schedule(first_edge)
    text = converter.deck(env, "Banvern stray and second STOP", starts, stops, second + converter.TAIL_NS, vc=vc,
                          conversions=len(stops))
    # a VALID for a stray or a second STOP would be wrong, so the deck looks for one per STOP
    results = converter.parse_conversions(converter.run(env, text, "stops", allow_missing=True),
                                          env["vdd"])
    clean, later, valids = shift(results, starts, stray, second)
    print(f"clean {INTERVAL_NS} ns: code {clean}; after a stray STOP {starts[1] - stray:.1f} ns before "
          f"START and with a second STOP {SECOND_STOP_NS} ns late: code {later}")
    print(f"shift_lsb = {abs(later - clean)}")
    print(f"extra_valids = {valids - len(starts)}")


if __name__ == "__main__":
    try:
        main()
    except (converter.RunError, ValueError, OSError) as error:
        print(f"stops: {error}", file=sys.stderr)
        sys.exit(1)
