"""Code shift of a 5 ns interval under 20 mV pp, 100 MHz supply ripple, at eight phases."""

import sys

from banvern import converter, settle

INTERVAL_NS = 5.0
RIPPLE_PERIOD_NS = 10.0
RIPPLE_PP_V = 0.020
RIPPLE_EDGE_NS = 1.0
PHASES = 8
# one ripple period and 1 ns, so that each START lands 1 ns later in the period
SPACING_NS = 11.0


def ripple_supply(vdd, on_ns, stop_ns):
    """PWL of the supply: steady until on_ns, then a 100 MHz trapezoid of 20 mV pp with 1 ns edges."""
    high, low = vdd + RIPPLE_PP_V / 2, vdd - RIPPLE_PP_V / 2
    half = RIPPLE_PERIOD_NS / 2
    points = [(0.0, vdd), (on_ns, vdd)]
    t = on_ns
    while t < stop_ns:
        points += [(t + RIPPLE_EDGE_NS / 2, high), (t + half - RIPPLE_EDGE_NS / 2, high),
                   (t + half + RIPPLE_EDGE_NS / 2, low), (t + RIPPLE_PERIOD_NS - RIPPLE_EDGE_NS / 2, low),
                   (t + RIPPLE_PERIOD_NS, vdd)]
        t += RIPPLE_PERIOD_NS
    return "vdda vdda 0 pwl(" + " ".join(f"{time:.4f}n {level:.5f}" for time, level in points) + ")"


def shifts(quiet_code, ripple_codes):
    """Code shift of each rippled conversion from the quiet one."""
    if not ripple_codes:
        raise ValueError("no rippled conversions")
    return [code - quiet_code for code in ripple_codes]


def rippled_starts(ripple_on, phases):
    """START times at the given ripple phases (ns into the period), SPACING_NS apart where the
    phases rise by 1 ns from one to the next."""
    return [ripple_on + (phase - k) % RIPPLE_PERIOD_NS + k * SPACING_NS for k, phase in enumerate(phases)]


def run_plan(first_edge, phases):
    """(starts, ripple_on) of a run: a quiet conversion, then the rippled ones in rising phase order.

    The ripple comes on once the quiet conversion is past its dead time, on a clock edge, so every
    rippled START is on a clock edge too.
    """
    quiet = converter.clock_edge_ns(first_edge)
    ripple_on = converter.clock_edge_ns(
        converter.math.ceil(quiet + INTERVAL_NS + converter.DEAD_NS - converter.CLOCK_PHASE_NS))
    return [quiet] + rippled_starts(ripple_on, sorted(phases)), ripple_on


def one_run(env, vc, first_edge, phases, name):
    """A deck with a quiet 5 ns conversion, then one conversion at each given ripple phase (ns)."""
    starts, ripple_on = run_plan(first_edge, phases)
    stops = [s + INTERVAL_NS for s in starts]
    stop_time = stops[-1] + converter.TAIL_NS
    supply = ripple_supply(env["vdd"], ripple_on - converter.CLOCK_PHASE_NS, stop_time + 1)
    return converter.deck(env, f"Banvern supply ripple, {name}", starts, stops, stop_time,
                          supply=supply, vc=vc), len(starts)


def main():
    env = converter.environment()
    vc, first_edge = settle.prepare(env)
    text, count = one_run(env, vc, first_edge, list(range(PHASES)), "ripple")
    found = converter.parse_conversions(converter.run(env, text, "ripple"), env["vdd"])
    if len(found) != count:
        raise converter.RunError(f"{len(found)} conversions for {count} STOPs")
    codes = [code for _, code, _ in found]
    print(f"quiet code {codes[0]}, rippled codes {' '.join(str(c) for c in codes[1:])}")
    values = shifts(codes[0], codes[1:])
    print(f"shift_max_lsb = {max(abs(v) for v in values)}")


if __name__ == "__main__":
    try:
        main()
    except (converter.RunError, ValueError, OSError) as error:
        print(f"ripple: {error}", file=sys.stderr)
        sys.exit(1)
