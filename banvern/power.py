"""Power of the analog supply over one 100 ns period of conversions at 10 MS/s, by block group."""

import os
import sys

from banvern import converter, settle

PERIOD_NS = 100.0
INTERVAL_NS = 32.4
CONVERSIONS = 1

DUT = "xdut"
TOP_LEVEL = "tdc_top"
LEVEL_GROUPS = {"tdc_line": "line_dll", "tdc_dll": "line_dll", "tdc_top": "front_end", "tdc_vernier": "fine_stage"}
BIAS_CELLS = {"tdc_bias", "tdc_follower", "tdc_cbias", "tdc_cbias_low", "tdc_cbias_fast", "tdc_dllen"}
GROUPS = ["line_dll", "front_end", "fine_stage", "bias_follower"]
REMAINDER_SHARE = 0.02

# Each charge measure is preset to 1 C, so one that fails keeps a value that no supply pin can
# reach in 100 ns, and anything from 1 uC up is read as unmeasured.
PRESET_C = 1.0
LARGEST_C = 1e-6


def charge_to_mw(charge_c, vdd, window_ns):
    """Power in mW of a charge drawn from a supply over a window, of either sign."""
    return charge_c * vdd / (window_ns * 1e-9) * 1e3


def average_power_mw(charge_c, vdd, window_ns):
    """Average power from the charge drawn from a supply over a window."""
    if window_ns <= 0:
        raise ValueError("empty window")
    if charge_c <= 0:
        raise ValueError(f"the supply delivered no charge ({charge_c} C)")
    return charge_to_mw(charge_c, vdd, window_ns)


def statements(text):
    """SPICE lines with their continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def instance_fields(line):
    """Fields of a subcircuit instance line, or None for any other line."""
    fields = line.split()
    if not fields or fields[0][0].lower() != "x":
        return None
    if len([field for field in fields if "=" not in field]) < 3:
        raise ValueError(f"instance without nodes or cell: {line.strip()}")
    return fields


def cell_of(fields):
    """Subcircuit that an instance places: its last field that is not a parameter."""
    return next(field for field in reversed(fields) if "=" not in field).lower()


def meter_level(text, levels):
    """A level whose leaf instances each take VDDA through their own zero-volt source.

    Returns the new text and the (instance, cell) of every metered instance. Instances of other
    levels keep VDDA, because their own copies are metered inside.
    """
    lines, metered = [], []
    for line in statements(text):
        fields = instance_fields(line)
        if fields is None or cell_of(fields) in levels or "VDDA" not in [f.upper() for f in fields[1:]]:
            lines.append(line)
            continue
        name = fields[0].lower()
        net = f"sup_{name}"
        lines.append(f"vsup_{name} VDDA {net} 0")
        lines.append(" ".join(net if field.upper() == "VDDA" else field for field in fields))
        metered.append((name, cell_of(fields)))
    if not metered:
        raise ValueError("no instance of the level is on VDDA")
    return "\n".join(lines) + "\n", metered


def level_paths(texts):
    """Hierarchical path of each level in the deck, from the instances that place it."""
    paths = {TOP_LEVEL: DUT}
    pending = [TOP_LEVEL]
    while pending:
        level = pending.pop()
        for line in statements(texts[level]):
            fields = instance_fields(line)
            if fields is not None and cell_of(fields) in texts:
                paths[cell_of(fields)] = f"{paths[level]}.{fields[0].lower()}"
                pending.append(cell_of(fields))
    missing = sorted(set(texts) - set(paths))
    if missing:
        raise ValueError(f"not placed under {TOP_LEVEL}: {', '.join(missing)}")
    return paths


def metered_levels(folder):
    """Metered copies of the levels, written to folder.

    Returns {level: copy} and (path, cell, group) for every metered instance.
    """
    texts = {}
    for relative in converter.LEVELS:
        with open(os.path.join(converter.ROOT, relative)) as handle:
            texts[os.path.splitext(os.path.basename(relative))[0]] = handle.read()
    paths = level_paths(texts)

    copies, instances = {}, []
    for level, text in texts.items():
        metered_text, metered = meter_level(text, set(texts))
        copies[level] = os.path.join(folder, f"{level}_metered.spice")
        with open(copies[level], "w") as handle:
            handle.write(metered_text)
        for name, cell in metered:
            group = "bias_follower" if cell in BIAS_CELLS else LEVEL_GROUPS[level]
            instances.append((f"{paths[level]}.{name}", cell, group))
    return copies, instances


def current_vector(path):
    """Current of the zero-volt source in front of an instance, entering at VDDA."""
    parent, name = path.rsplit(".", 1)
    return f"i(v.{parent}.vsup_{name})"


def charge_measures(instances, start_ns, end_ns):
    """Control lines that integrate the whole supply current and that of each metered instance."""
    window = f"from={start_ns}n to={end_ns}n"
    lines = ["let q = 0", f"meas tran q integ i(vdda) {window}", 'echo "analog_charge $&q"']
    for k, (path, _, _) in enumerate(instances):
        lines += [f"let qs{k} = {PRESET_C}", f"meas tran qs{k} integ {current_vector(path)} {window}",
                  f'echo "supply_charge {path} $&qs{k}"']
    return "\n".join(lines)


def parse_charges(log_text, paths):
    """Charge drawn through each metered instance's supply pin, from the echoed lines."""
    charges = {}
    for line in log_text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "supply_charge":
            continue
        try:
            if len(fields) != 3:
                raise ValueError
            value = float(fields[2])
        except ValueError:
            raise converter.RunError(f"garbled supply charge line: {line.strip()}") from None
        if abs(value) >= LARGEST_C:
            raise converter.RunError(f"the supply charge of {fields[1]} was not measured")
        charges[fields[1]] = value
    missing = [path for path in paths if path not in charges]
    if missing:
        raise converter.RunError(f"no supply charge for {len(missing)} instances, first {missing[0]}")
    return charges


def group_split(total_c, charges, groups):
    """Charge of each group and the remainder; fails when the groups miss the total by over 2%."""
    sums = {group: 0.0 for group in GROUPS}
    for path, charge in charges.items():
        sums[groups[path]] += charge
    remainder = total_c - sum(sums.values())
    if abs(remainder) > REMAINDER_SHARE * abs(total_c):
        raise ValueError(f"the groups miss the supply total by {remainder / total_c:.1%}")
    return sums, remainder


def write_table(path, instances, charges, vdd):
    """Power of every metered instance, by group, largest first."""
    rows = sorted(instances, key=lambda row: (GROUPS.index(row[2]), -charges[row[0]]))
    with open(path, "w") as handle:
        handle.write(f"{'group':<14} {'instance':<24} {'cell':<16} {'mW':>8}\n")
        for name, cell, group in rows:
            handle.write(f"{group:<14} {name:<24} {cell:<16} {charge_to_mw(charges[name], vdd, PERIOD_NS):8.4f}\n")


def main():
    env = converter.environment()
    vc, first_edge = settle.prepare(env)
    starts = [converter.clock_edge_ns(first_edge + round(k * PERIOD_NS)) for k in range(CONVERSIONS)]
    stops = [s + INTERVAL_NS for s in starts]
    window_start = starts[-1] - 1.0
    window_end = window_start + PERIOD_NS

    copies, instances = metered_levels(env["folder"])
    save = " ".join(["i(vdda)"] + [current_vector(path) for path, _, _ in instances])
    text = converter.deck(env, "Banvern analog power at 10 MS/s", starts, stops, window_end + 0.5,
                          extra_save=save, extra_control=charge_measures(instances, window_start, window_end),
                          vc=vc)
    output = converter.run(env, converter.with_levels(text, copies), "power")

    results = converter.parse_conversions(output, env["vdd"])
    if len(results) != CONVERSIONS:
        raise converter.RunError(f"{len(results)} conversions for {CONVERSIONS} STOPs")
    charge = None
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] == "analog_charge":
            charge = -float(fields[1])
    if charge is None:
        raise converter.RunError("no analog charge was measured")
    total_mw = average_power_mw(charge, env["vdd"], PERIOD_NS)

    charges = parse_charges(output, [path for path, _, _ in instances])
    sums, remainder = group_split(charge, charges, {path: group for path, _, group in instances})
    write_table(os.path.join(env["folder"], "power_split.txt"), instances, charges, env["vdd"])
    print(f"analog_mw = {total_mw:.3f}")
    for group in GROUPS:
        print(f"{group}_mw = {charge_to_mw(sums[group], env['vdd'], PERIOD_NS):.3f}")
    print(f"remainder_mw = {charge_to_mw(remainder, env['vdd'], PERIOD_NS):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (converter.RunError, ValueError, OSError) as error:
        print(f"power: {error}", file=sys.stderr)
        sys.exit(1)
