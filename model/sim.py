"""Block simulations of the model: decks through the corner's header and netlist, one ngspice run each."""

import os
import re

from banvern import converter

ROOT = converter.ROOT
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")

# The plain Newton operating point of the line and Vernier decks at tt took up to 150 iterations.
# At ngspice's default limit of 100 it fell back to gmin stepping, which took four times as long,
# so the block decks raise the limit. At ss it fails either way and costs the extra iterations.
OPERATING_POINT = "option itl1=200"


class SimError(RuntimeError):
    """A block simulation that did not run, or gave no usable figure."""


def environment():
    """Corner, sample and files that signoff passes to a command bench."""
    try:
        env = converter.environment()
    except converter.RunError as error:
        raise SimError(str(error)) from None
    env["corner"] = os.environ.get("SIGNOFF_CORNER", "")
    env["seed"] = os.environ.get("SIGNOFF_SEED", "")
    return env


def includes(env, levels=(), header=None):
    """Include lines for the corner's header, the cells and the given levels in spice/."""
    paths = [header or env["header"], env["netlist"]]
    paths += [os.path.join(ROOT, "spice", level + ".spice") for level in levels]
    return [f'.include "{path}"' for path in paths]


def header_without_klu(env):
    """A copy of the corner's header with KLU dropped from its options, for .noise.

    KLU breaks .noise, so noise decks run on ngspice's default solver.
    """
    with open(env["header"]) as handle:
        lines = handle.read().splitlines()
    kept = []
    for line in lines:
        if line.lower().startswith(".option"):
            line = " ".join(word for word in line.split() if word.lower() != "klu")
        kept.append(line)
    path = os.path.join(env["folder"], "header_noise.spice")
    with open(path, "w") as handle:
        handle.write("\n".join(kept) + "\n")
    return path


def control_errors(log_text):
    """ngspice's error lines in a log, except the failed measures that the decks poll for.

    A control line that ngspice cannot evaluate is reported and skipped, and the run goes on.
    """
    return [line.strip() for line in log_text.splitlines()
            if line.startswith("Error:") and not line.startswith("Error: measure")]


def run_decks(env, jobs):
    """Run (text, name) decks side by side; returns their logs. Any failed run raises SimError.

    Runs go through the converter's run slots, so the model's CPU time is logged with the others.
    """
    try:
        logs = converter.run_many(env, jobs, allow_missing=True)
    except converter.RunError as error:
        raise SimError(str(error)) from None
    for (_, name), log in zip(jobs, logs):
        errors = control_errors(log)
        if errors:
            raise SimError(f"{name}: {errors[0]}")
    return logs


def run_deck(env, text, name):
    return run_decks(env, [(text, name)])[0]


def figures(log_text, names):
    """The figures printed as 'name = number' in a log; every name must be there and finite."""
    found = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SimError(f"garbled figure: {line.strip()}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise SimError("no figure for " + ", ".join(missing))
    bad = [name for name, value in found.items() if value != value or abs(value) == float("inf")]
    if bad:
        raise SimError("figure not finite: " + ", ".join(bad))
    return found


def tagged_rows(log_text, tag, count, whole=(0,)):
    """The numbers after the tag of every log line that starts with it; each line must hold count of
    them, and those at the positions in whole must be integers (indices, phases)."""
    rows = []
    for line in log_text.splitlines():
        fields = line.split()
        if fields[:1] != [tag]:
            continue
        if len(fields) != count + 1:
            raise SimError(f"garbled {tag} line: {line.strip()}")
        try:
            row = [float(field) for field in fields[1:]]
        except ValueError:
            raise SimError(f"garbled {tag} line: {line.strip()}") from None
        if not all(row[k].is_integer() for k in whole):
            raise SimError(f"garbled {tag} line: {line.strip()}")
        rows.append([int(value) if k in whole else value for k, value in enumerate(row)])
    return rows
