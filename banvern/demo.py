"""One interval through the whole converter: the code that make demo prints."""

import sys

from banvern import converter, settle

INTERVAL_NS = 10.37


def main():
    env = converter.environment()
    vc, first_edge = settle.prepare(env)
    start = converter.clock_edge_ns(first_edge)
    text = converter.deck(env, "Banvern demo", [start], [start + INTERVAL_NS], start + INTERVAL_NS + converter.TAIL_NS,
                          vc=vc)
    results = converter.parse_conversions(converter.run(env, text, "demo"), env["vdd"])
    if len(results) != 1:
        raise converter.RunError(f"{len(results)} conversions for one STOP")
    _, code, ovf = results[0]
    print(f"interval {INTERVAL_NS} ns: code {code}, OVF {ovf}, ideal after the -19 LSB offset about "
          f"{converter.ideal_lsb(INTERVAL_NS) - 19.2:.0f}")
    print(f"code = {code}")


if __name__ == "__main__":
    try:
        main()
    except (converter.RunError, ValueError, OSError) as error:
        print(f"demo: {error}", file=sys.stderr)
        sys.exit(1)
