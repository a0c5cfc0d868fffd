"""Fine code and resolution of the Vernier from its per-conversion decision records."""

import os
import sys

import numpy as np

LOGIC_HIGH = 0.9


def fine_code(stage, lapa, lapb, carry):
    """Fine code f (1..16) the way the conversion logic forms it.

    A carry that is already set when the first arbiter fires came first, so f = 16.
    Stages 3 and 4 read the lap copy clocked by slow cell 2, one lap ahead there.
    """
    if carry or stage == 0:
        return 16
    if stage not in (1, 2, 3, 4):
        raise ValueError(f"stage {stage} is not 0..4")
    lap = (lapb - 1) % 4 if stage >= 3 else lapa
    return 4 * lap + stage


def read_steps(path):
    """Rows of (delta_ps, f) from the bench's record file."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if len(fields) != 7:
                raise ValueError(f"{path}:{number}: expected 7 fields, got {len(fields)}")
            delta, stage, la0, la1, lb0, lb1, carry = (float(x) for x in fields)
            if min(la0, la1, lb0, lb1, carry) < -0.5:
                raise ValueError(f"{path}:{number}: a lap or carry level was not measured")
            bit = lambda v: int(v > LOGIC_HIGH)
            f = fine_code(int(stage), bit(la0) + 2 * bit(la1), bit(lb0) + 2 * bit(lb1), bit(carry))
            rows.append((delta, f))
    if len(rows) < 4:
        raise ValueError(f"{path}: only {len(rows)} conversions")
    return rows


def fit_resolution(rows):
    """Least-squares slope of delta against f over the unsaturated codes, in ps per code."""
    delta = np.array([r[0] for r in rows])
    code = np.array([r[1] for r in rows])
    inside = (code > 1) & (code < 16)
    if np.count_nonzero(inside) < 3 or np.ptp(code[inside]) == 0:
        raise ValueError("too few unsaturated fine codes to fit a resolution")
    slope, _ = np.polyfit(code[inside], delta[inside], 1)
    return float(slope)


def largest_decided(rows):
    """Largest delta that an arbiter still decided (f below 16)."""
    decided = [delta for delta, f in rows if f < 16]
    if not decided:
        raise ValueError("no conversion was decided by an arbiter")
    return max(decided)


def backsteps(rows):
    """Steps at which f falls as delta grows."""
    ordered = sorted(rows)
    return sum(1 for a, b in zip(ordered, ordered[1:]) if b[1] < a[1])


def threshold(rows, code):
    """Midpoint between the last delta below code and the first at which f reaches code or more."""
    ordered = sorted(rows)
    for (below, f_below), (delta, f) in zip(ordered, ordered[1:]):
        if f >= code and f_below < code:
            return (below + delta) / 2
    raise ValueError(f"the fine code never steps up to {code}")


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    rows = read_steps(os.path.join(folder, "vernier_steps.txt"))
    print(f"tres_ps = {fit_resolution(rows):.3f}")
    print(f"delta_decided_ps = {largest_decided(rows):.1f}")
    print(f"fine_backsteps = {backsteps(rows)}")

    # No row judges stage15_ps, so a sweep whose code stays below 15 must not void the figures above.
    try:
        print(f"stage15_ps = {threshold(rows, 15):.1f}")
    except ValueError as error:
        print(f"vernier: {error}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"vernier: {error}", file=sys.stderr)
        sys.exit(1)
