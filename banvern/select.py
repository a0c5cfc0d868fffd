"""Selector and replica paths: STOP_F - START_F against the time from STOP to the next phase edge."""

import os
import sys

SLOT_PS = 250.0
WINDOW_PS = 2500.0
EDGE_GUARD_PS = 10.0


def read_steps(path):
    """Rows of edge times in ps: stop, first and second STOP_F, START_F, and the next edge of P0..P3."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if len(fields) != 8:
                raise ValueError(f"{path}:{number}: expected 8 fields, got {len(fields)}")
            values = [float(x) * 1e12 for x in fields]
            stop = values[0]
            if stop <= 0 or values[3] <= 0 or min(values[4:]) <= 0:
                raise ValueError(f"{path}:{number}: an edge was not measured")
            rows.append(values)
    if not rows:
        raise ValueError(f"{path}: no STOPs")
    return rows


def one_stopf(stop, first, second):
    """True when exactly one STOP_F edge follows this STOP."""
    return sum(1 for t in (first, second) if stop < t < stop + WINDOW_PS) == 1


def scored(rows):
    """(next phase, signed path error in ps) for each STOP with one STOP_F edge, away from phase edges."""
    for stop, first, second, start, *phases in rows:
        if not one_stopf(stop, first, second):
            continue
        ideal = min(phases) - stop
        if ideal < EDGE_GUARD_PS or ideal > SLOT_PS - EDGE_GUARD_PS:
            continue
        # a STOP judged into the neighbouring slot is one slot off, which f absorbs; what is left
        # is the offset between the sampler's decision point and the paths
        error = (first - start) - ideal
        error -= SLOT_PS * round(error / SLOT_PS)
        yield phases.index(min(phases)), error


def judge(rows):
    """(worst path error in ps away from phase edges, STOPs without exactly one STOP_F edge)."""
    bad_edges = sum(1 for stop, first, second, *_ in rows if not one_stopf(stop, first, second))
    worst = max((abs(error) for _, error in scored(rows)), default=0.0)
    return worst, bad_edges


def offsets(rows):
    """Mean signed path error in ps over every scored STOP, and for each next phase P0..P3 (None where none)."""
    errors = list(scored(rows))
    by_phase = []
    for phase in range(4):
        own = [error for index, error in errors if index == phase]
        by_phase.append(sum(own) / len(own) if own else None)
    return (sum(error for _, error in errors) / len(errors) if errors else None), by_phase


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    rows = read_steps(os.path.join(folder, "select_steps.txt"))
    worst, bad = judge(rows)
    print(f"path_error_ps = {worst:.2f}")
    print(f"stopf_edge_faults = {bad}")

    # signed offsets, for the mismatch samples
    mean, by_phase = offsets(rows)
    for name, value in [("path_offset_ps", mean), *((f"path_offset_p{phase}_ps", value) for phase, value in enumerate(by_phase))]:
        if value is not None:
            print(f"{name} = {value:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"select: {error}", file=sys.stderr)
        sys.exit(1)
