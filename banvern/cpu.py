"""CPU table of a signoff run, from the cpu_min lines that the converter benches print."""

import os
import re
import sys

FIGURE = re.compile(r"^(cpu_min|cpu_longest_run_min) = ([0-9.]+)$")


def read(log_path):
    """(total, longest run) in CPU-minutes from one command log, or None if it has no CPU lines."""
    found = {}
    with open(log_path) as handle:
        for line in handle:
            match = FIGURE.match(line.strip())
            if match:
                found[match.group(1)] = float(match.group(2))
    if not found:
        return None
    if len(found) != 2:
        raise ValueError(f"{log_path}: one of the two CPU lines is missing")
    return found["cpu_min"], found["cpu_longest_run_min"]


def table(run_folder):
    """Rows (bench, corner, total, longest) for every command bench of a run; None where not logged."""
    spec = os.path.join(run_folder, "spec")
    if not os.path.isdir(spec):
        raise ValueError(f"{spec} does not exist")
    rows = []
    for bench in sorted(os.listdir(spec)):
        if not os.path.isdir(os.path.join(spec, bench)):
            continue
        for corner in sorted(os.listdir(os.path.join(spec, bench))):
            log = os.path.join(spec, bench, corner, "command.log")
            if os.path.isfile(log):
                rows.append((bench, corner, read(log)))
    return rows


def main():
    rows = table(sys.argv[1])
    total = 0.0
    print(f"{'bench':<12} {'corner':<16} {'CPU-min':>8} {'longest run':>12}")
    for bench, corner, cpu in rows:
        if cpu is None:
            print(f"{bench:<12} {corner:<16} {'not logged':>8}")
            continue
        total += cpu[0]
        print(f"{bench:<12} {corner:<16} {cpu[0]:8.1f} {cpu[1]:12.1f}")
    print(f"converter benches: {total:.1f} CPU-minutes; deck benches are not logged")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError, IndexError) as error:
        print(f"cpu: {error}", file=sys.stderr)
        sys.exit(1)
