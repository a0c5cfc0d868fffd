"""CPU time of the benches: the lines that each run prints, and the table of a signoff run."""

import os
import re
import subprocess
import sys

FIGURE = re.compile(r"^(cpu_min|cpu_longest_run_min) = (\S+)$")
LOGS = ("run.log", "command.log")


def cpu_lines(seconds, longest_seconds=None):
    """The two CPU lines of one bench run."""
    longest = seconds if longest_seconds is None else longest_seconds
    return [f"cpu_min = {seconds / 60:.3f}", f"cpu_longest_run_min = {longest / 60:.3f}"]


def read(log_path):
    """(total, longest run) in CPU-minutes from one bench log, or None if it has no CPU lines."""
    found = {}
    with open(log_path, errors="replace") as handle:
        for line in handle:
            match = FIGURE.match(line.strip())
            if not match:
                continue
            name = match.group(1)
            try:
                value = float(match.group(2))
            except ValueError:
                raise ValueError(f"{log_path}: garbled CPU line: {line.strip()}") from None
            if name in found or value < 0:
                raise ValueError(f"{log_path}: {name} given twice or negative")
            found[name] = value
    if not found:
        return None
    if len(found) != 2:
        raise ValueError(f"{log_path}: one of the two CPU lines is missing")
    if found["cpu_longest_run_min"] > found["cpu_min"] + 1e-6:
        raise ValueError(f"{log_path}: the longest run exceeds the total")
    return found["cpu_min"], found["cpu_longest_run_min"]


def bench_of(relative):
    """(bench, corner) of a log folder relative to the run folder: spec/BENCH/CORNER, with any
    folders in front of spec (a planted fault's copy) added to the bench's name."""
    parts = relative.split(os.sep)
    if "spec" not in parts:
        return None
    index = len(parts) - 1 - parts[::-1].index("spec")
    if len(parts) - index != 3:
        return None
    prefix = "/".join(parts[:index])
    bench = f"{prefix}/{parts[index + 1]}" if prefix else parts[index + 1]
    return bench, parts[index + 2]


def table(run_folder):
    """Rows (bench, corner, (total, longest) or None) for every bench run of a signoff run."""
    if not os.path.isdir(os.path.join(run_folder, "spec")):
        raise ValueError(f"{run_folder} holds no spec folder")
    rows = []
    for folder, _, files in sorted(os.walk(run_folder)):
        names = bench_of(os.path.relpath(folder, run_folder))
        logs = [name for name in LOGS if name in files]
        if names is None or not logs:
            continue
        cpu = [read(os.path.join(folder, name)) for name in logs]
        cpu = [figures for figures in cpu if figures is not None]
        if len(cpu) > 1:
            raise ValueError(f"{folder}: CPU lines in more than one log")
        rows.append((names[0], names[1], cpu[0] if cpu else None))
    if not rows:
        raise ValueError(f"{run_folder}: no bench logs")
    return sorted(rows)


def summary(rows):
    """(total CPU-minutes, longest single run, bench and corner of that run, rows not logged)."""
    logged = [row for row in rows if row[2] is not None]
    missing = [row for row in rows if row[2] is None]
    if not logged:
        raise ValueError("no bench logged its CPU time")
    total = sum(row[2][0] for row in logged)
    longest = max(logged, key=lambda row: row[2][1])
    return total, longest[2][1], (longest[0], longest[1]), missing


def ngspice_cpu_s(pid, proc="/proc"):
    """CPU seconds (user and system) of the nearest ngspice process above pid."""
    ticks = os.sysconf("SC_CLK_TCK")
    while pid > 1:
        with open(os.path.join(proc, str(pid), "stat")) as handle:
            text = handle.read()
        # the command name may hold spaces, so the fields are counted from its closing bracket
        name = text[text.index("(") + 1:text.rindex(")")]
        fields = text[text.rindex(")") + 2:].split()
        if name == "ngspice":
            return (int(fields[11]) + int(fields[12])) / ticks
        pid = int(fields[1])
    raise ValueError("no ngspice process above this one")


def run_command(command):
    """Run a command bench, then print its CPU lines; returns the command's exit code."""
    process = subprocess.Popen(command)
    _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    sys.stdout.flush()
    print("\n".join(cpu_lines(usage.ru_utime + usage.ru_stime)))
    return code


def print_table(run_folder):
    rows = table(run_folder)
    print(f"{'bench':<24} {'corner':<16} {'CPU-min':>8} {'longest run':>12}")
    for bench, corner, cpu in rows:
        if cpu is None:
            print(f"{bench:<24} {corner:<16} {'not logged':>8}")
        else:
            print(f"{bench:<24} {corner:<16} {cpu[0]:8.1f} {cpu[1]:12.1f}")
    total, longest, (bench, corner), missing = summary(rows)
    print(f"{os.path.basename(os.path.normpath(run_folder))}: {total:.1f} CPU-minutes in all, "
          f"longest single run {longest:.1f} ({bench} at {corner})")
    if missing:
        raise ValueError(f"{len(missing)} bench runs did not log their CPU time")


def main(argv):
    if argv[:1] == ["ngspice"] and len(argv) == 1:
        print("\n".join(cpu_lines(ngspice_cpu_s(os.getppid()))))
        return 0
    if argv[:1] == ["run"] and len(argv) > 1:
        return run_command(argv[1:])
    if len(argv) == 1:
        print_table(argv[0])
        return 0
    raise ValueError("usage: cpu.py RUN_FOLDER | ngspice | run COMMAND...")


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (ValueError, OSError, IndexError) as error:
        print(f"cpu: {error}", file=sys.stderr)
        sys.exit(1)
