"""Table of the model's figures and the widest code's terms, from the logs of a signoff run."""

import os
import re
import statistics
import sys

from model.budget import BUDGET

TERM = re.compile(r"^model:\s+(" + "|".join(name for name, _ in BUDGET) + r")\s+([+-]?\d+\.\d+)\s")
FIGURE = re.compile(r"^(dnl_max_lsb|inl_max_lsb|ssp_60ns_lsb|widest_code_ps|tres_ps) = (\S+)$")
SAMPLE = re.compile(r"^(.+?)(?:_sample_(\d+))?$")


def read(log_path):
    """Figures and widest-code terms that one model run printed: none for a run that failed before
    its figures, and an error for one that printed only some."""
    found = {}
    with open(log_path) as handle:
        for line in handle:
            for pattern in (TERM, FIGURE):
                match = pattern.match(line.strip() if pattern is FIGURE else line.rstrip())
                if match:
                    found[match.group(1)] = float(match.group(2))
    missing = [name for name, _ in BUDGET if name not in found] + [
        name for name in ("dnl_max_lsb", "inl_max_lsb", "ssp_60ns_lsb") if name not in found]
    if found and missing:
        raise ValueError(f"{log_path}: no {', '.join(missing)}")
    return found


def collect(bench_folder):
    """{corner: {"nominal": figures or None, "samples": [figures, ...]}} from a bench's run folders."""
    if not os.path.isdir(bench_folder):
        raise ValueError(f"{bench_folder} does not exist")
    corners = {}
    for run in sorted(os.listdir(bench_folder)):
        log = os.path.join(bench_folder, run, "command.log")
        if not os.path.isfile(log):
            continue
        corner, sample = SAMPLE.match(run).groups()
        entry = corners.setdefault(corner, {"nominal": None, "samples": [], "failed": []})
        figures = read(log)
        if not figures:
            # a run that printed no figures at all is listed with the model's own words, never dropped
            entry["failed"].append((run, first_words(log)))
            continue
        if sample is None:
            entry["nominal"] = figures
        else:
            entry["samples"].append(figures)
    if not corners:
        raise ValueError(f"{bench_folder}: no model runs")
    return corners


def first_words(log_path):
    """The model's error line in a run that failed, or a note that there is none."""
    with open(log_path) as handle:
        for line in handle:
            if line.startswith("model: "):
                return line[len("model: "):].strip()
    return "no error line in its log"


def spread(values):
    """(lowest, highest, sigma) of a list; sigma needs two values."""
    return min(values), max(values), statistics.stdev(values) if len(values) > 1 else float("nan")


def table(corners):
    lines = ["| Corner | Runs | DNL (LSB) | INL (LSB) | Precision at 60 ns (LSB rms) | T_RES (ps) | "
             + " | ".join(f"{name} (ps)" for name, _ in BUDGET) + " |",
             "|" + "---|" * (6 + len(BUDGET))]
    for corner, entry in corners.items():
        nominal = entry["nominal"]
        if nominal:
            lines.append(f"| {corner} | nominal | {nominal['dnl_max_lsb']:.2f} | {nominal['inl_max_lsb']:.2f} | "
                         f"{nominal['ssp_60ns_lsb']:.2f} | {nominal.get('tres_ps', float('nan')):.2f} | "
                         + " | ".join(f"{nominal[name]:+.1f}" for name, _ in BUDGET) + " |")
        samples = entry["samples"]
        if samples:
            cells = []
            for key in ("dnl_max_lsb", "inl_max_lsb", "ssp_60ns_lsb", "tres_ps"):
                low, high, _ = spread([run.get(key, float("nan")) for run in samples])
                cells.append(f"{low:.2f} to {high:.2f}")
            for name, _ in BUDGET:
                _, _, sigma = spread([run[name] for run in samples])
                mean = statistics.mean(run[name] for run in samples)
                cells.append(f"{mean:+.1f}, sigma {sigma:.1f}")
            lines.append(f"| {corner} | {len(samples)} samples | " + " | ".join(cells) + " |")
    notes = [f"{run} gave no figures: {words}" for entry in corners.values() for run, words in entry["failed"]]
    return "\n".join(lines + ([""] + notes if notes else []))


def main():
    print(table(collect(os.path.join(sys.argv[1], "spec", "model"))))


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError, IndexError) as error:
        print(f"summary: {error}", file=sys.stderr)
        sys.exit(1)
