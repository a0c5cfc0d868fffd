"""Fine code, resolution and lap-by-lap stage gains of the Vernier from bench vernier's records."""

import os
import sys

import numpy as np

from model.vernier import stage_gains

LOGIC_HIGH = 0.9
LAPS = 4
STAGES = 4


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


def read_laps(path):
    """Slow and fast edge times in ps: the injected edges, then each stage of each lap in order.

    Each row is lap, stage, slow edge and fast edge (s); the injection is lap 0, stage 4.
    """
    expected = [(0, STAGES)] + [(lap, stage) for lap in range(1, LAPS + 1) for stage in range(1, STAGES + 1)]
    slow, fast, seen = [], [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if len(fields) != 4:
                raise ValueError(f"{path}:{number}: expected 4 fields, got {len(fields)}")
            lap, stage = int(float(fields[0])), int(float(fields[1]))
            t_slow, t_fast = float(fields[2]), float(fields[3])
            if t_slow <= 0 or t_fast <= 0:
                raise ValueError(f"{path}:{number}: lap {lap} stage {stage} has an edge that was not measured")
            seen.append((lap, stage))
            slow.append(t_slow * 1e12)
            fast.append(t_fast * 1e12)
    if seen != expected:
        raise ValueError(f"{path}: expected the injection and {LAPS} laps of {STAGES} stages in order")
    for name, edges in (("slow", slow), ("fast", fast)):
        if any(after <= before for before, after in zip(edges, edges[1:])):
            raise ValueError(f"{path}: the {name} edges do not follow each other round the loop")
    return slow, fast


def first_lap_offset(gains):
    """Largest gap between a stage's lap-1 gain and its mean over the later laps, in ps."""
    later = np.mean(np.array(gains[1:]), axis=0)
    return float(np.max(np.abs(np.array(gains[0]) - later)))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    rows = read_steps(os.path.join(folder, "vernier_steps.txt"))
    print(f"tres_ps = {fit_resolution(rows):.3f}")
    print(f"delta_decided_ps = {largest_decided(rows):.1f}")
    print(f"fine_backsteps = {backsteps(rows)}")

    gains = stage_gains(*read_laps(os.path.join(folder, "vernier_laps.txt")))
    for lap, row in enumerate(gains, 1):
        for stage, gain in enumerate(row, 1):
            print(f"gain_lap{lap}_stage{stage}_ps = {gain:.2f}")
    print(f"gain_lap1_ps = {np.mean(gains[0]):.2f}")
    print(f"gain_later_laps_ps = {np.mean(gains[1:]):.2f}")
    print(f"first_lap_offset_ps = {first_lap_offset(gains):.2f}")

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
