"""Whole-converter runs: a deck around tdc_top, ngspice, and the codes read at VALID."""

import atexit
import fcntl
import math
import os
import re
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor

LSB_PS = 15.625
# Bench deadtime converts correctly from 4 ns after STOP at every corner, so the next START
# takes the first clock edge from 6 ns. The tail leaves room for the last VALID and its readout.
DEAD_NS = 6.0
TAIL_NS = 15.0
# VALID rises three DIV edges after the Vernier's decision has crossed into the DIV domain, at
# least 6.8 ns after STOP, so a VALID can follow the next conversion's STOP when they are close
VALID_LATENCY_NS = 6.0
# Every run pays about 70 CPU-seconds of model expansion, and about 30 ns of settling, reference and
# tail, about 7 CPU-minutes in all, so runs go up to 210 ns and the eight intervals and the transfer
# sweep take two runs a corner. At 10 to 12 CPU-seconds a simulated ns the longest is 40 to 45.
MAX_RUN_NS = 210.0
CLOCK_NS = 1.0
CLOCK_PHASE_NS = 0.5
EDGE_NS = 0.05
CODE_BITS = 12

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), os.pardir))
LEVELS = ["spice/tdc_line.spice", "spice/tdc_dll.spice", "spice/tdc_vernier.spice", "spice/tdc_top.spice"]


SLOT_FOLDER = "/tmp/banvern-ngspice-slots"
GB_PER_RUN = 1.5


class RunError(RuntimeError):
    """A simulation that did not run, or gave no usable result."""


# CPU seconds of every ngspice run of this bench, printed when it exits, so that the CI log
# holds each bench's CPU time
RUN_CPU_S = []


def print_cpu():
    if RUN_CPU_S:
        print(f"cpu_min = {sum(RUN_CPU_S) / 60:.2f}")
        print(f"cpu_longest_run_min = {max(RUN_CPU_S) / 60:.2f}")


atexit.register(print_cpu)


def environment():
    """Corner settings that signoff passes to a command bench."""
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "folder": os.environ["SIGNOFF_DIR"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
        }
    except KeyError as missing:
        raise RunError(f"{missing.args[0]} is not set; run this through signoff") from None


def clock_edge_ns(index):
    """Time of clock rising edge number index at the pins."""
    return CLOCK_PHASE_NS + index * CLOCK_NS


def pulse_train(times_ns, width_ns, vdd):
    """PWL text for rising edges at times_ns, each high for width_ns, 50 ps edges."""
    points = ["0 0"]
    last = 0.0
    for start in times_ns:
        if start <= last + EDGE_NS:
            raise ValueError(f"pulse at {start} ns overlaps the one before")
        points += [f"{start:.6f}n 0", f"{start + EDGE_NS:.6f}n {vdd}",
                   f"{start + width_ns:.6f}n {vdd}", f"{start + width_ns + EDGE_NS:.6f}n 0"]
        last = start + width_ns + EDGE_NS
    return "pwl(" + " ".join(points) + ")"


def logic_level(folder):
    """The logic level with $ROOT resolved, since a command bench is not preprocessed."""
    with open(os.path.join(ROOT, "spice/tdc_logic.spice")) as handle:
        text = handle.read().replace("$ROOT", ROOT)
    path = os.path.join(folder, "tdc_logic.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


# A settled start runs with the PFD shut, because tdc_dllen waits for VCTRL at its fast end, so
# the loop capacitor keeps whatever the reset leaves on it. While RSTB is low the pump pulls VC to
# VDDA: a 50 ps reset with 50 ps edges raised VC by 43 mV at tt and 78 mV at ff, and 5 ps with
# 5 ps edges raises it by 6 and 12 mV.
RESET_NS = 0.005
RESET_EDGE_NS = 0.005


def deck(env, title, starts_ns, stops_ns, stop_time_ns, supply="", max_step_ps=20,
         extra_save="", extra_control="", vc=None, conversions=None):
    """Text of a whole-converter deck with START and STOP edges and code readout.

    With vc given, the loop capacitor starts there and reset is a short pulse, so the DLL
    starts at its locked delay and holds it with the PFD shut (its acquisition from power-up is
    bench lock's subject). conversions is how many VALIDs to read, one per START by default.
    """
    vdd = env["vdd"]
    reset_ns = RESET_NS if vc is not None else 4.0
    reset_edge_ns = RESET_EDGE_NS if vc is not None else EDGE_NS
    includes = [env["header"], env["netlist"], logic_level(env["folder"])]
    includes += [os.path.join(ROOT, level) for level in LEVELS]
    lines = [f"* {title}", f".param vdd={vdd}"]
    lines += [f'.include "{path}"' for path in includes]
    lines += [
        supply or f"vdda vdda 0 {vdd}",
        f"vddd vddd 0 {vdd}",
        f"vclk csrc 0 pulse(0 {vdd} {CLOCK_PHASE_NS}n {EDGE_NS}n {EDGE_NS}n "
        f"{CLOCK_NS / 2 - EDGE_NS}n {CLOCK_NS}n)",
        "rclk csrc clk 50",
        f"vstart asrc 0 {pulse_train(starts_ns, 2.0, vdd)}",
        "rstart asrc start 50",
        f"vstop bsrc 0 {pulse_train(stops_ns, 1.0, vdd)}",
        "rstop bsrc stop 50",
        f"vrst rsrc 0 pwl(0 0 {reset_ns}n 0 {reset_ns + reset_edge_ns}n {vdd})",
        "rrst rsrc rstb 50",
        "xdut vdda 0 vddd 0 clk start stop rstb " + " ".join(f"code{k}" for k in range(CODE_BITS))
        + " valid ovf miss ready vctrl tdc_top",
        f".ic v(xdut.xdll.vc)={vc}" if vc is not None else "",
        f".ic v(xdut.vpr)={env['vpr']:.6f}" if vc is not None and "vpr" in env else "",
        ".control",
        "set num_threads=1",
        "save v(valid) v(ovf) " + " ".join(f"v(code{k})" for k in range(CODE_BITS)) + " " + extra_save,
        f"tran 5p {stop_time_ns:.3f}n 0 {max_step_ps}p",
        "let k = 1",
        f"while k <= {conversions or len(starts_ns)}",
        "  let tv = -1",
        "  meas tran tv when v(valid)=0.9 rise=$&k",
        "  if tv < 0",
        "    echo \"conversion $&k: no VALID\"",
        "    break",
        "  end",
        "  let ts = tv + 0.5e-9",
        "  let o = -1",
        "  meas tran o find v(ovf) at=$&ts",
    ]
    for bit in range(CODE_BITS):
        lines += [f"  let b{bit} = -1", f"  meas tran b{bit} find v(code{bit}) at=$&ts"]
    lines += [
        "  echo \"conversion $&k $&tv $&o " + " ".join(f"$&b{bit}" for bit in range(CODE_BITS)) + "\"",
        "  let k = k + 1",
        "end",
        extra_control,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def with_levels(text, copies):
    """A deck's text with some levels included from other files; copies maps a level to its file."""
    for level, path in copies.items():
        original = f'.include "{os.path.join(ROOT, "spice", level + ".spice")}"'
        if text.count(original) != 1:
            raise RunError(f"the deck does not include {level} exactly once")
        text = text.replace(original, f'.include "{path}"')
    return text


def parse_conversions(log_text, vdd):
    """(time_ns, code, ovf) of every conversion that the control loop echoed."""
    results = []
    for line in log_text.splitlines():
        fields = line.split()
        if len(fields) < 2 or fields[0] != "conversion":
            continue
        if line.rstrip().endswith("no VALID"):
            continue
        if len(fields) != 4 + CODE_BITS:
            raise RunError(f"garbled conversion line: {line.strip()}")
        levels = [float(x) for x in fields[3:]]
        if any(v < -0.2 * vdd or v > 1.2 * vdd for v in levels):
            raise RunError(f"a code bit was not measured: {line.strip()}")
        bits = [v > vdd / 2 for v in levels]
        code = sum(1 << k for k, b in enumerate(bits[1:]) if b)
        results.append((float(fields[2]) * 1e9, code, int(bits[0])))
    return results


def slot_count():
    """How many converter runs may share the machine: one per core, about 1 GB of memory each."""
    with open("/proc/meminfo") as handle:
        total_kb = next(int(line.split()[1]) for line in handle if line.startswith("MemTotal:"))
    by_memory = int(total_kb / 1024 / 1024 / GB_PER_RUN)
    return max(1, min(os.cpu_count() or 1, by_memory))


def run_weight(text):
    """Simulated ns of a deck's first transient, by which waiting runs are ordered; 0 without one."""
    match = re.search(r"^\s*tran\s+\S+\s+([0-9.]+)n", text, re.M)
    return float(match.group(1)) if match else 0.0


def pid_alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def runs_ahead(folder, ticket, weight):
    """How many live waiting runs come before this one: heavier ones, and equal ones that came first.
    A ticket left by a process that has gone is removed."""
    mine = int(os.path.basename(ticket).split("-")[2])
    ahead = 0
    for name in os.listdir(folder):
        path = os.path.join(folder, name)
        if path == ticket or name.endswith(".part"):
            continue
        try:
            pid, _, since = (int(part) for part in name.split("-"))
            with open(path) as handle:
                other = float(handle.read())
        except (OSError, ValueError):
            continue
        if not pid_alive(pid):
            try:
                os.remove(path)
            except OSError:
                pass
            continue
        if other > weight or (other == weight and since < mine):
            ahead += 1
    return ahead


def acquire_slot(weight=0.0):
    """Block until one of the machine-wide run slots is free and no heavier run waits for one;
    returns its locked file.

    Every bench of a signoff run starts at once, at every corner, and each converter run holds
    about 1 GB, so runs wait for a slot rather than overload memory and cores. The longest runs
    take the free slots first and the short ones fill in after them, so that no long run starts
    late and ends the sign-off alone.
    """
    folder = os.path.join(SLOT_FOLDER, "waiting")
    os.makedirs(folder, exist_ok=True)
    count = slot_count()
    ticket = os.path.join(folder, f"{os.getpid()}-{threading.get_ident()}-{time.monotonic_ns()}")
    with open(ticket + ".part", "w") as handle:
        handle.write(f"{weight}\n")
    os.replace(ticket + ".part", ticket)
    try:
        while True:
            ahead = runs_ahead(folder, ticket, weight)
            taken = []
            for number in range(count):
                handle = open(os.path.join(SLOT_FOLDER, f"slot{number}"), "w")
                try:
                    fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    taken.append(handle)
                except OSError:
                    handle.close()
                if len(taken) > ahead:
                    break
            kept = taken.pop() if len(taken) > ahead else None
            for handle in taken:
                handle.close()
            if kept is not None:
                return kept
            time.sleep(2)
    finally:
        os.remove(ticket)


def run_many(env, jobs, allow_missing=False, first=False):
    """Run several decks side by side, one ngspice process (one thread) each.

    jobs is a list of (text, name); returns their outputs in the same order. Each job takes a
    machine-wide slot only while its own simulation runs, so no bench holds slots while it waits.
    Jobs that others wait for (the settling runs) go first; the rest go longest first.
    """
    def one(job):
        text, name = job
        path = os.path.join(env["folder"], f"{name}.sp")
        with open(path, "w") as handle:
            handle.write(text)
        slot = acquire_slot(math.inf if first else run_weight(text))
        try:
            with open(os.path.join(env["folder"], f"{name}.log"), "w") as log:
                process = subprocess.Popen(["ngspice", "-b", path], cwd=env["folder"], stdout=log,
                                           stderr=subprocess.STDOUT)
                _, status, usage = os.wait4(process.pid, 0)
                process.returncode = code = os.waitstatus_to_exitcode(status)
                RUN_CPU_S.append(usage.ru_utime + usage.ru_stime)
        finally:
            slot.close()
        with open(os.path.join(env["folder"], f"{name}.log")) as handle:
            return code, handle.read()

    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        done = list(pool.map(one, jobs))
    outputs, failures = [], []
    for (_, name), (code, output) in zip(jobs, done):
        if code != 0:
            failures.append(f"{name}: ngspice exited with {code}")
        elif "no VALID" in output and not allow_missing:
            failures.append(f"{name}: a conversion gave no VALID")
        outputs.append(output)
    if failures:
        raise RunError("; ".join(failures) + "; see the .log files in the run folder")
    return outputs


def run(env, text, name, allow_missing=False, first=False):
    """Run ngspice on a deck in the run folder; return its output.

    A lost conversion is an error unless the bench expects some (allow_missing).
    """
    return run_many(env, [(text, name)], allow_missing=allow_missing, first=first)[0]


def ideal_lsb(interval_ns):
    """Interval in LSB."""
    return interval_ns * 1000.0 / LSB_PS


def schedule(intervals_ns, first_edge, gap_ns=DEAD_NS, parities=None):
    """START on clock edges and STOP after each interval, conversions apart by gap_ns.

    parities, if given, forces START on an even (0) or odd (1) clock edge for each conversion.
    """
    starts, stops = [], []
    edge = first_edge
    for number, interval in enumerate(intervals_ns):
        if parities is not None and edge % 2 != parities[number]:
            edge += 1
        start = clock_edge_ns(edge)
        starts.append(start)
        stops.append(start + interval)
        edge = math.ceil((start + interval + gap_ns - CLOCK_PHASE_NS) / CLOCK_NS)
    return starts, stops


def assign(results, stops_ns):
    """Map each conversion to the last STOP at least VALID_LATENCY_NS before its VALID; returns
    {stop index: (code, ovf)}."""
    assigned = {}
    for time_ns, code, ovf in results:
        earlier = [k for k, stop in enumerate(stops_ns) if stop <= time_ns - VALID_LATENCY_NS]
        if not earlier:
            raise RunError(f"VALID at {time_ns:.2f} ns comes too soon after every STOP")
        assigned[earlier[-1]] = (code, ovf)
    return assigned


def run_plan(intervals_ns, first_edge, number, reference_ns=2.0):
    """START and STOP edges of run number (from 0) of split_runs: the reference, then intervals_ns.

    Runs alternate the parity of their first START, and every START takes the other parity from
    the one before, so both DIV phases are visited.
    """
    intervals = [reference_ns] + list(intervals_ns)
    parities = [(number + k) % 2 for k in range(len(intervals))]
    return schedule(intervals, first_edge, parities=parities)


def run_end_ns(intervals_ns, first_edge, reference_ns=2.0):
    """Simulated time of a split run with these intervals, at the worse of the two parities."""
    return max(run_plan(intervals_ns, first_edge, number, reference_ns)[1][-1] + TAIL_NS
               for number in (0, 1))


def pack_runs(intervals_ns, first_edge, max_ns=MAX_RUN_NS, reference_ns=2.0):
    """Intervals in as few runs as fit within max_ns each: longest first, each into the first run
    that still has room for it. An interval too long for max_ns even alone gets a run of its own."""
    groups = []
    for interval in sorted(intervals_ns, reverse=True):
        for group in groups:
            if run_end_ns(group + [interval], first_edge, reference_ns) <= max_ns:
                group.append(interval)
                break
        else:
            groups.append([interval])
    return groups


def strided_runs(points, first_edge, max_ns=MAX_RUN_NS, reference_ns=2.0):
    """Points dealt in turn to the fewest runs that each fit within max_ns, so that neighbours in a
    run lie as far apart in the list as the run count allows."""
    for count in range(1, len(points)):
        groups = [points[k::count] for k in range(count)]
        if all(run_end_ns(group, first_edge, reference_ns) <= max_ns for group in groups):
            return groups
    return [[point] for point in points]


def split_runs(env, title, name, groups, vc, first_edge, reference_ns=2.0, allow_missing=False):
    """One run per group of intervals, each opened by its own reference interval.

    Returns, for each group, the list of (time_ns, code, ovf) of its conversions, reference first.
    """
    jobs, expected = [], []
    for number, group in enumerate(groups):
        starts, stops = run_plan(group, first_edge, number, reference_ns)
        jobs.append((deck(env, f"{title}, run {number + 1}", starts, stops, stops[-1] + TAIL_NS, vc=vc),
                     f"{name}{number + 1}"))
        expected.append(len(starts))
    outputs = run_many(env, jobs, allow_missing=allow_missing)
    results = []
    for output, count, (_, run_name) in zip(outputs, expected, jobs):
        found = parse_conversions(output, env["vdd"])
        if len(found) != count and not allow_missing:
            raise RunError(f"{run_name}: {len(found)} conversions for {count} STOPs")
        results.append(found)
    return results
