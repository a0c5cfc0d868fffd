"""DLL lock figures from the P0 and P4 waveforms of the lock bench."""

import argparse
import math
import os
import sys

import numpy as np

LSB = 15.625e-12
PERIOD = 1e-9
TAIL_CYCLES = 20


class LockError(ValueError):
    pass


def read_wrdata(path):
    """Return the time axis and the value columns of a wrdata file."""
    if not os.path.isfile(path):
        raise LockError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as err:
        raise LockError(f"{path}: not numeric ({err})") from err
    if data.shape[0] < 2 or data.shape[1] < 2 or data.shape[1] % 2:
        raise LockError(f"{path}: expected time and value column pairs, got shape {data.shape}")
    time = data[:, 0]
    for col in range(2, data.shape[1], 2):
        if not np.array_equal(data[:, col], time):
            raise LockError(f"{path}: time columns differ")
    if np.any(np.diff(time) < 0):
        raise LockError(f"{path}: time is not increasing")

    # Steps below the printed resolution of time, where ngspice cuts its step, repeat a time.
    keep = np.concatenate([[True], np.diff(time) > 0])
    data = data[keep]
    return data[:, 0], [data[:, col] for col in range(1, data.shape[1], 2)]


def rising_edges(time, value, threshold):
    """Times at which value rises through threshold, linearly interpolated."""
    below = value < threshold
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (threshold - v0) / (v1 - v0) * (t1 - t0)


def line_delays(p0, p4, enable, period):
    """Pair every P4 edge after the enable with the P0 edge that launched it.

    The enable rises just after a P0 edge, and the first P4 edge after it comes from that P0 edge.
    From there the edges pair by index, so both trains must keep the clock's rate; a lost or extra
    edge after the enable raises. Edges before it (supply ramp, line start) are not judged.
    """
    p0 = np.asarray(p0, dtype=float)
    p4 = np.asarray(p4, dtype=float)
    before = np.nonzero(p0 <= enable)[0]
    if len(before) == 0:
        raise LockError("no P0 edge before the enable")
    p0 = p0[before[-1]:]
    p4 = p4[p4 > enable]
    if len(p0) < 2 or len(p4) < 2:
        raise LockError(f"too few edges after the enable: {len(p0)} on P0, {len(p4)} on P4")
    if not period / 4 <= p4[0] - p0[0] < 5 * period / 4:
        raise LockError(f"first line delay of {(p4[0] - p0[0]) * 1e12:.1f} ps is out of range")

    for name, edges in (("P0", p0), ("P4", p4)):
        spacing = np.diff(edges)
        bad = np.nonzero((spacing < 0.8 * period) | (spacing > 1.2 * period))[0]
        if len(bad):
            raise LockError(f"{name} edge spacing of {spacing[bad[0]] * 1e12:.1f} ps "
                            f"at {edges[bad[0]] * 1e9:.3f} ns: an edge was lost or added")
    count = min(len(p0), len(p4))
    return p0[:count], p4[:count] - p0[:count]


def chained_delay(launch, phases):
    """Time from a P0 edge to the P4 edge that it launches, followed cell by cell.

    Each of P1 to P4 takes its first rising edge after the edge found on the phase before. A cell is
    always faster than a period, so this follows one edge even while the line is longer than a
    period, where pairing P0 and P4 edges by time would take an older P4 edge.
    """
    time = float(launch)
    for number, edges in enumerate(phases, start=1):
        later = np.asarray(edges, dtype=float)
        later = later[later > time]
        if len(later) == 0:
            raise LockError(f"no P{number} edge after {time * 1e9:.3f} ns")
        time = float(later[0])
    return time - launch


def pfd_open_delay(p0, phases, enable):
    """Line delay P0 to P4 for the last P0 edge before the enable, when the PFD opens."""
    if len(phases) != 4:
        raise LockError(f"expected P1 to P4, got {len(phases)} phases")
    p0 = np.asarray(p0, dtype=float)
    before = p0[p0 <= enable]
    if len(before) == 0:
        raise LockError("no P0 edge before the enable")
    return chained_delay(before[-1], phases)


def check_pairing(launch, delay, phases, period=PERIOD):
    """Raise unless the edge-by-edge delay agrees with the paired one at the end of the run.

    Pairing by index cannot tell a line locked to two periods from one locked to one.
    """
    followed = chained_delay(launch[-1], phases)
    if abs(followed - delay[-1]) > period / 4:
        raise LockError(f"the line is {followed * 1e12:.1f} ps long at the end, "
                        f"not {delay[-1] * 1e12:.1f} ps: locked to the wrong edge")


def lock_figures(p0, p4, enable, period=PERIOD, lsb=LSB, tail=TAIL_CYCLES):
    """Lock time in clock cycles, overshoot in locked cell delays, and static phase error in ps."""
    launch, delay = line_delays(p0, p4, enable, period)
    p0 = np.asarray(p0, dtype=float)

    outside = np.nonzero(np.abs(delay - period) > lsb)[0]
    start = outside[-1] + 1 if len(outside) else 0
    if len(delay) - start < tail:
        raise LockError(f"not locked: only {len(delay) - start} of {len(delay)} cycles "
                        f"at the end lie within {lsb * 1e12:.3f} ps of the period")

    locked = float(np.mean(delay[-tail:]))
    cell = locked / 4
    excess = delay[:start] - locked
    overshoot = max(0.0, float(np.max(excess))) / cell if start else 0.0

    # phase error: P4 against the next P0 edge, over the last cycles that have one
    arrive = launch + delay
    following = np.searchsorted(p0, launch, side="right")
    has_next = following < len(p0)
    if np.count_nonzero(has_next) < tail:
        raise LockError("too few locked cycles with a following P0 edge")
    error = (arrive - p0[np.minimum(following, len(p0) - 1)])[has_next][-tail:]

    return {
        "lock_cycles": math.ceil(arrive[start] / period - 1e-9),
        "overshoot_cells": overshoot,
        "phase_error_ps": abs(float(np.mean(error))) * 1e12,
        "cell_ps": cell * 1e12,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--file", default="lock_edges.txt")
    parser.add_argument("--vdd", type=float, default=None, help="supply in V (default: $SIGNOFF_VDD)")
    parser.add_argument("--period-ps", type=float, default=PERIOD * 1e12)
    args = parser.parse_args(argv)

    vdd = args.vdd
    if vdd is None:
        if "SIGNOFF_VDD" not in os.environ:
            raise LockError("no supply given: set SIGNOFF_VDD or pass --vdd")
        vdd = float(os.environ["SIGNOFF_VDD"])
    if not vdd > 0:
        raise LockError(f"bad supply {vdd}")

    time, columns = read_wrdata(os.path.join(args.dir, args.file))
    if len(columns) != 6:
        raise LockError(f"expected v(p0) to v(p4) and v(en), got {len(columns)} columns")
    edges = [rising_edges(time, column, vdd / 2) for column in columns]
    p0, phases, enable = edges[0], edges[1:5], edges[5]
    if len(enable) != 1:
        raise LockError(f"expected one rising enable edge, found {len(enable)}")
    period = args.period_ps * 1e-12

    # printed first, because a line that is too slow when the PFD opens may never lock
    pfd_open = pfd_open_delay(p0, phases, enable[0])
    print(f"pfd_open_4td_ns = {pfd_open * 1e9:.4f}")

    figures = lock_figures(p0, phases[3], enable[0], period=period)
    launch, delay = line_delays(p0, phases[3], enable[0], period)
    check_pairing(launch, delay, phases, period)

    print(f"lock_cycles = {figures['lock_cycles']}")
    print(f"overshoot_cells = {figures['overshoot_cells']:.4f}")
    print(f"phase_error_ps = {figures['phase_error_ps']:.3f}")
    print(f"cell_ps = {figures['cell_ps']:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except LockError as err:
        print(f"lock: {err}", file=sys.stderr)
        sys.exit(1)
