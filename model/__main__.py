"""Model bench: block simulations at the corner, then code density, precision and the widest code."""

import sys

from banvern import converter as runs
from model import budget, density, parameters, precision, sim
from model.transfer import LSB_PS, Converter, ModelError

HISTOGRAM_SEED = 1
PRECISION_SEED = 2
PRECISION_NS = 60.0
SHORT_NS = 2.0


def report(params):
    """Print the model's figures for one set of block parameters."""
    converter = Converter(params)
    dnl, inl, first = density.measure(converter, HISTOGRAM_SEED)
    worst_dnl = int(abs(dnl).argmax())
    worst_inl = int(abs(inl).argmax())
    print(f"model: {params['corner']} seed {params['seed'] or 'none'}, figures from the model")
    print(f"model: T_RES {converter.t_res():.3f} ps, static phase error {params['static_phase_error_ps']:.2f} ps")
    print(f"model: worst DNL {dnl[worst_dnl]:+.3f} LSB at code {first + worst_dnl}, "
          f"worst INL {inl[worst_inl]:+.3f} LSB at code {first + worst_inl}")
    print(f"model: widest code {density.widths_ps(dnl).max():.2f} ps against {budget.WIDEST_CODE_PS} ps")
    double = params["paths"].get("double_launch", [])
    if double:
        print("model: the STOP launched on " + ", ".join(f"P{phase}" for phase in double)
              + " also launched a second STOP_F; the model takes the first, and does not model what "
              "the second does in the Vernier")

    phase, width, terms, jitter = budget.widest_boundary(converter, params["noise"])
    print(f"model: widest slot-boundary code after P{phase}: {width:.2f} ps, terms in ps:")
    for name, words in budget.BUDGET:
        print(f"model:   {name:<6} {terms[name]:+7.2f}   {words}")
    print(f"model:   jitter {jitter:7.2f}   rms at that code, not part of its width")

    noise = params["noise"]
    ssp, sigma = precision.single_shot(converter, noise, PRECISION_NS * 1000, PRECISION_SEED)
    ssp_short, _ = precision.single_shot(converter, noise, SHORT_NS * 1000, PRECISION_SEED)
    print("model: jitter is an estimate from .noise (no periodic noise analysis); the clock re-anchors "
          "the line, so 60 ns and 2 ns differ only through the VCTRL term")
    print(f"model: precision {ssp_short:.3f} LSB rms at {SHORT_NS:g} ns, jitter {sigma:.2f} ps rms "
          f"({sigma / LSB_PS:.3f} LSB) at {PRECISION_NS:g} ns")
    print(f"dnl_max_lsb = {abs(dnl).max():.4f}")
    print(f"inl_max_lsb = {abs(inl).max():.4f}")
    print(f"ssp_60ns_lsb = {ssp:.4f}")
    print(f"widest_code_ps = {density.widths_ps(dnl).max():.3f}")
    print(f"tres_ps = {converter.t_res():.3f}")
    print(f"double_launches = {len(double)}")


def main():
    env = sim.environment()
    report(parameters.measure(env))


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, ModelError, runs.RunError, KeyError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
