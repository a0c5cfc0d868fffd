"""STOP stepped by 10 ps through the 200 ps around the DIV edge, in cycles of both DIV phases."""

import sys

from banvern import converter, intervals, settle, transfer

REFERENCE_NS = 2.0
# DIV toggles about 400 ps after a clock edge at the pins (P0 about 300 ps, then the divider)
WINDOW_NS = [0.30 + 0.01 * k for k in range(21)]
CYCLES = [3, 4]


def points():
    """Intervals of the sweep, cycle by cycle."""
    return [cycle + offset for cycle in CYCLES for offset in WINDOW_NS]


def main():
    env = converter.environment()
    vc, first_edge = settle.prepare(env)
    groups = converter.strided_runs(points(), first_edge, reference_ns=REFERENCE_NS)
    runs = converter.split_runs(env, "Banvern DIV edge sweep", "divedge", groups, vc, first_edge,
                                reference_ns=REFERENCE_NS)
    found, errs = intervals.fold(groups, runs, REFERENCE_NS)
    for interval, code in found:
        print(f"interval {interval:.3f} ns code {code}")
    for cycle in CYCLES:
        codes = [code for interval, code in found if cycle <= interval < cycle + 1]
        print(f"cycle {cycle}: nonmonotonic steps {transfer.nonmonotonic_steps(codes)}")
    print(f"divedge_err_max_lsb = {intervals.worst(errs):.3f}")
    print(f"divedge_nonmonotonic = {transfer.nonmonotonic_steps([code for _, code in found])}")


if __name__ == "__main__":
    try:
        main()
    except (converter.RunError, ValueError, OSError) as error:
        print(f"divedge: {error}", file=sys.stderr)
        sys.exit(1)
