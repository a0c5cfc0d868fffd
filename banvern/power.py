"""Power of the analog supply over one 100 ns period of conversions at 10 MS/s."""

import sys

from banvern import converter

PERIOD_NS = 100.0
INTERVAL_NS = 32.4
FIRST_START_EDGE = 40
CONVERSIONS = 1


def average_power_mw(charge_c, vdd, window_ns):
    """Average power from the charge drawn from a supply over a window."""
    if window_ns <= 0:
        raise ValueError("empty window")
    if charge_c <= 0:
        raise ValueError(f"the supply delivered no charge ({charge_c} C)")
    return charge_c * vdd / (window_ns * 1e-9) * 1e3


def main():
    env = converter.environment()
    vc = converter.settled_vc(env)
    starts = [converter.clock_edge_ns(FIRST_START_EDGE + round(k * PERIOD_NS)) for k in range(CONVERSIONS)]
    stops = [s + INTERVAL_NS for s in starts]
    window_start = starts[-1] - 1.0
    window_end = window_start + PERIOD_NS
    control = (f"let q = 0\nmeas tran q integ i(vdda) from={window_start}n to={window_end}n\n"
               "echo \"analog_charge $&q\"")
    text = converter.deck(env, "Banvern analog power at 10 MS/s", starts, stops, window_end + 0.5,
                          extra_save="i(vdda)", extra_control=control, vc=vc)
    output = converter.run(env, text, "power")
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
    print(f"analog_mw = {average_power_mw(charge, env['vdd'], PERIOD_NS):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (converter.RunError, ValueError, OSError) as error:
        print(f"power: {error}", file=sys.stderr)
        sys.exit(1)
