"""Starting point of the converter runs: the settled VC and the first START edge."""

import fcntl
import hashlib
import json
import math
import os

import numpy as np

from banvern import converter, lock

# replica line
REPLICA_VC = [0.95, 1.05, 1.15]
# tried only when fewer than two of the first points fire, as a slow line does at 0.95 V
REPLICA_VC_HIGH = [1.25, 1.35]
REPLICA_RUN_NS = 9.0
REPLICA_EDGE = 5

# settling run
WINDOW_CYCLES = 16
STILL_PS = 0.25
MAX_CYCLES = 150
PAUSE_PHASE_NS = 0.3

# steady probe
PROBE_NS = 40.0
PRESET_PROBE_NS = 20.0
STEADY_PS = 1.0
STEADY_CYCLES_AT_END = 3
MARGIN_NS = converter.CLOCK_NS
# The replica and launch cells' bias (tdc_cbias_low, at a sixth of the current) follows the reset's
# step in VCTRL with a time constant of about 8 ns at tt. A demo conversion with START at 7.5 ns
# read one code above the same conversion at 40.5 ns: VPR stood 2.4 mV from its final value and
# STOP_F - START_F was 4.5 ps shorter. 0.5 mV therefore keeps that path within 1 ps.
BIAS_MV = 0.5
BIAS_FINAL_CYCLES = 4


def dll_deck(env, title, vc, request, control, settle=False, extra=()):
    """A DLL-only run from VC with the converter's phase loads and the 5 ps reset.

    request holds REQ high from the start (the loop closes) or low (the PFD stays shut).
    """
    vdd = env["vdd"]
    lines = [f"* {title}", f".param vdd={vdd}"]
    lines += [f'.include "{path}"' for path in [env["header"], env["netlist"]]
              + [os.path.join(converter.ROOT, level) for level in converter.LEVELS[:2]]]
    lines += [
        f"vdda vdda 0 {vdd}",
        "xbias vdda 0 nbias pbias tdc_bias",
        f"vclk csrc 0 pulse(0 {vdd} {converter.CLOCK_PHASE_NS}n {converter.EDGE_NS}n "
        f"{converter.EDGE_NS}n {converter.CLOCK_NS / 2 - converter.EDGE_NS}n {converter.CLOCK_NS}n)",
        "rclk csrc clk 50",
        f"vrst rsrc 0 pwl(0 0 {converter.RESET_NS}n 0 "
        f"{converter.RESET_NS + converter.RESET_EDGE_NS}n {vdd})",
        "rrst rsrc rstb 50",
        f"vreq qsrc 0 {vdd if request else 0}",
        "rreq qsrc req 50",
        "xen vdda 0 req nbias vctrl div rstb en tdc_dllen",
        "xdll vdda 0 clk rstb en nbias p0 p1 p2 p3 div divq vctrl tdc_dll",
    ]
    for phase in range(4):
        lines += [f"xs{phase} vdda 0 p{phase} stopg rstb sq{phase} tdc_sampler",
                  f"xk{phase} vdda 0 p{phase} tdc_load", f"xm{phase} vdda 0 p{phase} tdc_load"]
    lines += ["vstop stopg 0 0", f".ic v(xdll.vc)={vc:.6f}"] + list(extra)

    # The enable waits for VCTRL at its fast end, which a start near lock never shows. Its ready
    # latch is therefore preset to the state that it holds after a power-up acquisition (held by
    # REQ and the bias all the way down to lock), and the enable sampler itself still retimes it
    # on DIV after the reset, so the PFD opens just after a P0 edge as it does in the product.
    if settle:
        lines.append(f".ic v(xen.rdyb)=0 v(xen.rdy)={vdd}")
    lines += [".control", "set num_threads=1", control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


# replica line

def chained_delay_control(half, edge):
    """Control lines that follow P0 edge number edge through P1 to P4 and echo 4 Td."""
    lines = ["let t0 = -1", f"meas tran t0 when v(p0)={half} rise={edge}"]
    previous = "t0"
    for phase, node in enumerate(["p1", "p2", "p3", "xdll.p4"], start=1):
        lines += [f"let t{phase} = -1", f"if {previous} > 0",
                  f"  meas tran t{phase} when v({node})={half} rise=1 td=$&{previous}", "end"]
        previous = f"t{phase}"
    lines += ["if t4 > 0", "  let d = t4 - t0", "  let vcm = -1", "  meas tran vcm avg v(xdll.vc) from=$&t0 to=$&t4",
              '  echo "replica_4td $&d"', '  echo "replica_vc $&vcm"', "end"]
    return "\n".join(lines)


def replica_deck(env, vc):
    control = "\n".join(["save v(p0) v(p1) v(p2) v(p3) v(xdll.p4) v(xdll.vc)",
                         f"tran 5p {REPLICA_RUN_NS}n 0 20p",
                         chained_delay_control(env["vdd"] / 2, REPLICA_EDGE)])
    return dll_deck(env, f"Banvern replica line at VC = {vc:.4f} V", vc, False, control)


def parse_figure(output, name):
    """The value of the one line 'name value' in a run's output."""
    values = []
    for line in output.splitlines():
        fields = line.split()
        if fields and fields[0] == name:
            try:
                if len(fields) != 2:
                    raise ValueError
                values.append(float(fields[1]))
            except ValueError:
                raise converter.RunError(f"garbled {name} line: {line.strip()}") from None
    if len(values) != 1:
        raise converter.RunError(f"{len(values)} {name} lines, one expected")
    return values[0]


def replica_point(output):
    """(VC, 4 Td) of a replica run, or None where its P0 edge never came and it echoed neither."""
    if not any(line.split()[:1] in (["replica_vc"], ["replica_4td"]) for line in output.splitlines()):
        return None
    return parse_figure(output, "replica_vc"), parse_figure(output, "replica_4td")


def secant(v0, d0, v1, d1, target):
    """VC at which the line delay reaches target, on the line through two points."""
    if d1 == d0:
        raise ValueError("two equal delays give no slope")
    return v1 + (target - d1) * (v1 - v0) / (d1 - d0)


def nearest_pair(points, target):
    """The two (VC, delay, ...) points nearest the target delay, bracketing it where two do."""
    if len(points) < 2:
        raise ValueError("at least two points are needed")
    ordered = sorted(points)
    for low, high in zip(ordered, ordered[1:]):
        if (low[1] - target) * (high[1] - target) <= 0:
            return low, high
    ranked = sorted(points, key=lambda point: abs(point[1] - target))
    return ranked[0], ranked[1]


def replica_vc(env):
    """VC to start the settling run from: three replica points, then one secant step.

    Returns (VC at which the replica line's 4 Td is one clock period, starting VC). The reset
    raises VC by a few mV, so the points take the VC measured over the measured cycle, and the
    starting VC is the estimate less the rise seen at the last point.
    """
    target = converter.CLOCK_NS * 1e-9

    def measure(values, round_name):
        jobs = [(replica_deck(env, vc), f"replica_{round_name}{k + 1}") for k, vc in enumerate(values)]
        outputs = converter.run_many(env, jobs, first=True)
        points = []
        for vc, output in zip(values, outputs):
            point = replica_point(output)
            if point is None:
                continue
            measured, delay = point
            if not (0 < measured < env["vdd"] and 0 < delay < 2 * target):
                raise converter.RunError(f"replica point not measured: VC {measured} V, 4 Td {delay} s")
            points.append((measured, delay, vc))
        return points

    points = measure(REPLICA_VC, "a")
    if len(points) < 2:
        points += measure(REPLICA_VC_HIGH, "h")
    if len(points) < 2:
        raise converter.RunError(f"the replica line fired at only {len(points)} of "
                                 f"{len(REPLICA_VC + REPLICA_VC_HIGH)} VC points")
    low, high = nearest_pair(points, target)
    estimate = secant(low[0], low[1], high[0], high[1], target)
    start = estimate - (low[0] - low[2] + high[0] - high[2]) / 2
    points += measure([start], "b")
    low, high = nearest_pair(points, target)
    estimate = secant(low[0], low[1], high[0], high[1], target)
    return estimate, estimate - (points[-1][0] - points[-1][2])


# settling run

def settled_cycle(errors_ps, window=WINDOW_CYCLES, still_ps=STILL_PS):
    """Number of cycles after which the phase error has stopped moving, or None.

    The error has stopped moving once the mean of the last window cycles differs from the mean of
    the window before by no more than still_ps.
    """
    for count in range(2 * window, len(errors_ps) + 1):
        last = errors_ps[count - window:count]
        before = errors_ps[count - 2 * window:count - window]
        if abs(sum(last) - sum(before)) / window <= still_ps:
            return count
    return None


def settle_control(vdd):
    """Control lines that pause each cycle, echo the phase error and stop once it is still.

    The same rule as settled_cycle, on a history of the last two windows of errors.
    """
    half = vdd / 2
    history = 2 * WINDOW_CYCLES
    lines = ["save v(p0) v(xdll.p4) v(xdll.vc) v(en)"]
    lines += [f"let h{k} = 0" for k in range(1, history + 1)]
    lines += [
        "let n = 0",
        "let settled = 0",
        f"let tpause = {2 * converter.CLOCK_NS + PAUSE_PHASE_NS}e-9",
        "stop when time > $&tpause",
        f"tran 5p {MAX_CYCLES + 3}n 0 20p",
        f"while n < {MAX_CYCLES}",
        "  let ten = -1",
        f"  meas tran ten when v(en)={half} rise=1",
        "  let tp0 = -1",
        "  let tp4 = -1",
        f"  meas tran tp0 when v(p0)={half} rise=last",
        f"  meas tran tp4 when v(xdll.p4)={half} rise=last",
        "  if ten > 0 and tp0 > ten and tp4 > 0",
        "    let e = (tp4 - tp0) * 1e12",
        "    let vcnow = -1",
        f"    let tfrom = tpause - {converter.CLOCK_NS}e-9",
        "    meas tran vcnow avg v(xdll.vc) from=$&tfrom to=$&tpause",
    ]
    lines += [f"    let h{k} = h{k - 1}" for k in range(history, 1, -1)]
    lines += [
        "    let h1 = e",
        "    let n = n + 1",
        '    echo "settle_cycle $&n $&e $&vcnow"',
        f"    if n >= {history}",
        "      let moved = abs(" + " + ".join(f"h{k}" for k in range(1, WINDOW_CYCLES + 1)) + " - "
        + "(" + " + ".join(f"h{k}" for k in range(WINDOW_CYCLES + 1, history + 1)) + f")) / {WINDOW_CYCLES}",
        f"      if moved <= {STILL_PS}",
        "        let settled = 1",
        "        break",
        "      end",
        "    end",
        "  end",
        f"  let tpause = tpause + {converter.CLOCK_NS}e-9",
        "  delete all",
        "  stop when time > $&tpause",
        "  resume",
        "end",
        "if settled > 0",
        "  let vcset = -1",
        f"  let tfrom = tpause - {WINDOW_CYCLES * converter.CLOCK_NS}e-9",
        "  meas tran vcset avg v(xdll.vc) from=$&tfrom to=$&tpause",
        '  echo "settle_done $&n $&vcset"',
        "end",
    ]
    return "\n".join(lines)


def parse_settle(output):
    """Phase error (ps) and VC of each cycle, the cycle count and the settled VC of a settling run."""
    errors, vcs, done = [], [], []
    for line in output.splitlines():
        fields = line.split()
        if not fields or fields[0] not in ("settle_cycle", "settle_done"):
            continue
        try:
            if fields[0] == "settle_cycle":
                if len(fields) != 4 or int(fields[1]) != len(errors) + 1:
                    raise ValueError
                errors.append(float(fields[2]))
                vcs.append(float(fields[3]))
            else:
                if len(fields) != 3:
                    raise ValueError
                done.append((int(fields[1]), float(fields[2])))
        except ValueError:
            raise converter.RunError(f"garbled settling line: {line.strip()}") from None
    if len(done) != 1:
        raise converter.RunError(f"the DLL did not settle within {MAX_CYCLES} cycles")
    return errors, vcs, done[0][0], done[0][1]


def settled_vc(env):
    """VC of the locked DLL: a replica estimate, then the loop closed from there until it is still.

    Returns (replica VC, settled VC, cycles, last phase error in ps).
    """
    estimate, start = replica_vc(env)
    if not 0.2 < start < env["vdd"]:
        raise converter.RunError(f"the replica line gave an implausible VC of {start} V")
    control = settle_control(env["vdd"])
    output = converter.run(env, dll_deck(env, "Banvern DLL settling from the replica's VC", start, True, control,
                                         settle=True), "dll_settle", first=True)
    errors, vcs, cycles, vc = parse_settle(output)
    if settled_cycle(errors) != cycles:
        raise converter.RunError(f"the run stopped after {cycles} cycles, the settling rule says "
                                 f"{settled_cycle(errors)}")
    if not 0.2 < vc < env["vdd"]:
        raise converter.RunError(f"the DLL settled at an implausible VC of {vc} V")
    error = sum(errors[-WINDOW_CYCLES:]) / WINDOW_CYCLES
    return estimate, vc, cycles, error


# steady probe

def falling_edges(time, value, threshold):
    """Times at which value falls through threshold, linearly interpolated."""
    return lock.rising_edges(time, -np.asarray(value), -threshold)


def cycles_of(phases):
    """Rising edge times of P0 to P3 grouped by cycle: row k holds P0 edge k and the next P1 to P3 edges."""
    p0 = np.asarray(phases[0], dtype=float)
    rows = []
    for launch in p0:
        row = [launch]
        for edges in phases[1:]:
            later = np.asarray(edges, dtype=float)
            later = later[later > row[-1]]
            if len(later) == 0:
                break
            row.append(float(later[0]))
        if len(row) == len(phases):
            rows.append(row)
    return np.array(rows)


def steady_time(phases, period=converter.CLOCK_NS * 1e-9, tolerance=STEADY_PS * 1e-12,
                at_end=STEADY_CYCLES_AT_END):
    """Time of the first P0 edge from which every phase edge lies within tolerance of where it sits
    at the end of the run, against the clock.

    The divider loads P0 and the retimer P2 differently on alternate cycles, so each cycle is held
    to the last cycle of its own DIV parity, which holds the periods and the phase spacing alike.
    """
    rows = cycles_of(phases)
    if len(rows) < 2 + at_end:
        raise ValueError(f"{len(rows)} whole cycles are too few to judge the line")
    offsets = rows - period * np.arange(len(rows))[:, None]
    final = np.array([offsets[-1 - (len(rows) - 1 - k) % 2] for k in range(len(rows))])
    good = (np.abs(offsets - final) <= tolerance).all(axis=1)
    first = len(good)
    while first > 0 and good[first - 1]:
        first -= 1
    if len(good) - first < at_end:
        raise ValueError(f"only {len(good) - first} steady cycles at the end of the run")
    return float(rows[first, 0])


def ready_time(div, divq, after=converter.CLOCK_PHASE_NS * 1e-9):
    """When the logic can take a START: its DIVQ count copy is right from the first DIVQ rise that
    follows a DIVQ fall, and GATE_CLRB has risen on the first DIV edge well before that.

    Edges before the first clock edge belong to the reset and are left out.
    """
    div = np.asarray(div, dtype=float)
    div = div[div > after]
    rises, falls = np.asarray(divq[0], dtype=float), np.asarray(divq[1], dtype=float)
    falls = falls[falls > after]
    if len(div) == 0 or len(falls) == 0:
        raise ValueError("DIV or DIVQ never toggled")
    later = rises[rises > falls[0]]
    if len(later) == 0:
        raise ValueError("no DIVQ rise after its first fall")
    return float(max(later[0], div[0]))


def first_start_edge(steady_s, ready_s, margin_ns=MARGIN_NS):
    """Index of the first clock edge at least margin_ns after both the line and the logic are ready."""
    earliest = max(steady_s, ready_s) * 1e9 + margin_ns
    return math.ceil((earliest - converter.CLOCK_PHASE_NS) / converter.CLOCK_NS - 1e-9)


def cycle_means(time, value, first_ns, cycles, period_ns=converter.CLOCK_NS):
    """Mean of value over each clock cycle from first_ns on."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    means = []
    for k in range(cycles):
        start, end = (first_ns + k * period_ns) * 1e-9, (first_ns + (k + 1) * period_ns) * 1e-9
        inside = (time >= start) & (time <= end)
        if np.count_nonzero(inside) < 2:
            raise ValueError(f"no samples in the cycle from {start * 1e9:.2f} ns")
        means.append(float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0])))
    return np.array(means)


def bias_steady_time(means, first_ns, tolerance_v=BIAS_MV * 1e-3, final=BIAS_FINAL_CYCLES,
                     at_end=STEADY_CYCLES_AT_END, period_ns=converter.CLOCK_NS):
    """Start (s) of the first cycle from which every cycle's mean bias lies within tolerance_v of the
    mean of the last final cycles."""
    means = np.asarray(means, dtype=float)
    if len(means) < final + at_end:
        raise ValueError(f"{len(means)} cycles are too few to judge the bias")
    good = np.abs(means - means[-final:].mean()) <= tolerance_v
    first = len(good)
    while first > 0 and good[first - 1]:
        first -= 1
    if len(good) - first < final + at_end:
        raise ValueError(f"the bias is steady for only {len(good) - first} cycles at the end of the probe")
    return (first_ns + first * period_ns) * 1e-9


# The converter's other loads on VCTRL (the replica and launch bias, whose four cells load VPR
# with their gates, and the Vernier's two biases), so that VCTRL and VPR move as they do there
PROBE_LOADS = [
    "xbr vdda 0 vctrl vpr tdc_cbias_low",
    "xbs vdda 0 vctrl vps tdc_cbias",
    "xbf vdda 0 vctrl vpf tdc_cbias_fast",
] + [f"xrl{k} vdda 0 0 rlout{k} vpr tdc_dcell" for k in range(4)]


def probe(env, vc, vpr=None, length_ns=PROBE_NS, name="probe", step_ps=5):
    """A DLL-only run as the converter starts, with no START: (line steady, bias steady, logic ready)
    in seconds, and VPR's settled level in V. With vpr given, VPR starts there."""
    nodes = ["p0", "p1", "p2", "p3", "div", "divq", "vpr"]
    vectors = " ".join(f"v({node})" for node in nodes)
    # a 5 ps step keeps the edge times within about 0.1 ps, against about 2 ps at 20 ps
    control = "\n".join([f"save {vectors}", f"tran 1p {length_ns}n 0 {step_ps}p", f"wrdata {name}_edges.txt {vectors}"])
    extra = PROBE_LOADS + ([f".ic v(vpr)={vpr:.6f}"] if vpr is not None else [])
    converter.run(env, dll_deck(env, "Banvern steady probe", vc, False, control, extra=extra), name, first=True)
    time, columns = lock.read_wrdata(os.path.join(env["folder"], f"{name}_edges.txt"))
    if len(columns) != len(nodes):
        raise converter.RunError(f"the probe wrote {len(columns)} columns for {len(nodes)} nodes")
    half = env["vdd"] / 2
    phases = [lock.rising_edges(time, column, half) for column in columns[:4]]
    div = lock.rising_edges(time, columns[4], half)
    divq = (lock.rising_edges(time, columns[5], half), falling_edges(time, columns[5], half))
    first = converter.CLOCK_PHASE_NS
    cycles = int((length_ns - first) / converter.CLOCK_NS)
    means = cycle_means(time, columns[6], first, cycles)
    bias = bias_steady_time(means, first)
    # edges at a 20 ps step scatter by about 2 ps, too much to judge the line's steady time
    steady = steady_time(phases) if step_ps <= 5 else float("nan")
    return steady, bias, ready_time(div, divq), float(means[-BIAS_FINAL_CYCLES:].mean())


# Every converter bench at a corner settles the same circuit from the same start, so the first bench
# of a signoff run to settle leaves its result beside the run's benches and the others read it. The
# key covers every file that the settling runs read and the code that makes them, so a changed
# circuit, corner or planted fault settles again.
SHARED_FOLDER = "settled"
SHARED_FIGURES = ["estimate", "vc", "cycles", "error", "steady", "vpr", "slow_bias", "bias", "ready", "edge"]


def shared_key(env):
    """Hash of the files and code that decide the settling runs' result. The netlists' comment lines
    are left out, because signoff heads each bench's cells with the bench's name."""
    digest = hashlib.sha256(repr(env["vdd"]).encode())
    paths = [env["header"], env["netlist"]] + [os.path.join(converter.ROOT, level) for level in converter.LEVELS[:2]]
    for path in paths:
        with open(path) as handle:
            digest.update("".join(line for line in handle if not line.startswith("*")).encode())
    for path in [__file__, converter.__file__, lock.__file__]:
        with open(path, "rb") as handle:
            digest.update(handle.read())
    return digest.hexdigest()[:24]


def shared_folder(env):
    """Folder of the shared results: beside spec/BENCH/CORNER, in the signoff run's own folder."""
    return os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(env["folder"])))),
                        SHARED_FOLDER)


def settle_here(env):
    """The settling runs in this bench's folder: {name: value} of SHARED_FIGURES."""
    estimate, vc, cycles, error = settled_vc(env)
    # VPR, at a sixth of the cells' current, takes about 17 ns at tt to settle from the operating
    # point, longer than the line. A first probe finds its settled level, and the converter's runs
    # start VPR there; a second probe measures the steady times with that start. The first needs
    # only VPR's level, so it runs at the converter's own 20 ps step.
    _, slow_bias, _, vpr = probe(env, vc, step_ps=20)
    steady, bias, ready, _ = probe(env, vc, vpr, PRESET_PROBE_NS, "preset_probe")
    edge = first_start_edge(max(steady, bias), ready)
    return dict(zip(SHARED_FIGURES, [estimate, vc, cycles, error, steady, vpr, slow_bias, bias, ready, edge]))


def settle_shared(env):
    """The settled point of this circuit and corner: read if another bench of the run has found it,
    else found here and left for the others. Benches that need it while it is being found wait."""
    folder = shared_folder(env)
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, shared_key(env))
    with open(path + ".lock", "w") as guard:
        fcntl.flock(guard, fcntl.LOCK_EX)
        if os.path.exists(path + ".json"):
            with open(path + ".json") as handle:
                found = json.load(handle)
            if sorted(found) != sorted(SHARED_FIGURES + ["folder"]):
                raise converter.RunError(f"{path}.json does not hold the settled point")
            print(f"settling runs: those of {found['folder']}, which settled the same circuit at this corner")
            return found
        found = settle_here(env)
        with open(path + ".json.part", "w") as handle:
            json.dump(found | {"folder": os.path.abspath(env["folder"])}, handle)
        os.replace(path + ".json.part", path + ".json")
        return found


def prepare(env):
    """Settled VC and first START edge of this bench, printed as its figures; VPR's settled level goes
    into env, where the converter's decks take it."""
    found = settle_shared(env)
    print(f"replica_vc = {found['estimate']:.5f}")
    print(f"settled_vc = {found['vc']:.5f}")
    print(f"settle_cycles = {found['cycles']}")
    print(f"settle_phase_error_ps = {found['error']:.2f}")
    print(f"steady_ns = {found['steady'] * 1e9:.3f}")
    print(f"vpr_v = {found['vpr']:.5f}")
    print(f"bias_steady_unset_ns = {found['slow_bias'] * 1e9:.3f}")
    print(f"bias_steady_ns = {found['bias'] * 1e9:.3f}")
    print(f"logic_ready_ns = {found['ready'] * 1e9:.3f}")
    print(f"first_start_ns = {converter.clock_edge_ns(found['edge']):.3f}")
    env["vpr"] = found["vpr"]
    return found["vc"], found["edge"]
