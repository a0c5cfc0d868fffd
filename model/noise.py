"""Jitter of the model: each cell's own noise at its switching point, and the noise of VCTRL.

ngspice has no periodic noise analysis and its devices are silent in a transient, so the noise of
these clocked circuits is an estimate from .noise at an operating point. A current-starved cell is
held where it switches: its ramp node x sits at the detector's threshold on a DC source, the
starving source conducts its operating current into that source, and the dump and reset devices
are held off. The noise current into the source, integrated over the ramp time T, is a charge
error q; the noise voltage at x is q / C with C = I / slope, and the jitter is that voltage over
the slope, q / I. A T-long integration passes noise up to 1 / (2 T), so the band runs from
BAND_LOW_HZ to 1 / (2 T). VCTRL noise is integrated from BAND_LOW_HZ to BAND_HIGH_HZ and enters a
cell's delay through dTd/dVCTRL.
"""

import math
import os

from model import sim

BAND_LOW_HZ = 1e5
BAND_HIGH_HZ = 1e10
POINTS_PER_DECADE = 10
STEP_PS = 5
VCTRL_STEP_V = 0.01
EDGE_PS = 50.0
# The second input edge is measured: at ff the Vernier cells missed the first one after the op.
INPUT_NS = 0.1
RUN_NS = 1.55
SECOND_EDGE_NS = 1.0
FOLLOWER_LOOP_OHM = 1e7

# kind of cell: (cell, starving bias)
CELLS = {
    "line": ("tdc_dcell", "tdc_cbias"),
    "slow": ("tdc_vcell", "tdc_cbias"),
    "fast": ("tdc_vcell", "tdc_cbias_fast"),
    "replica": ("tdc_dcell", "tdc_cbias_low"),
}


def cell_text(kind, vctrl_node, drive=True):
    """A cell of this kind on its own bias, loaded as in the converter: the next cell's input, three
    small gates and 10 fF of wire."""
    cell, bias = CELLS[kind]
    lines = [f"xb{kind} vdda 0 {vctrl_node} vp{kind} {bias}",
             f"xt{kind} vdda 0 in{kind} out{kind} vp{kind} {cell}",
             f"xn{kind} vdda 0 out{kind} tdc_inload",
             f"cw{kind} out{kind} 0 10f"]
    lines += [f"xg{kind}{n} vdda 0 out{kind} tdc_gload" for n in range(3)]
    if drive:
        lines += [f"rin{kind} csrc in{kind} 50"]
    return lines


def deck(env, title, header, body, control):
    lines = [f"* {title}"] + sim.includes(env, header=header) + ["vdd vdda 0 {vdd}"] + body
    lines += [".control", "set num_threads=1"] + control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def preset_meas(name, condition):
    return [f"let {name} = -1", f"meas tran {name} {condition}"]


# transients: delay, threshold, slope and ramp time

SLOPE_WINDOW_PS = 10.0


def timing_deck(env, vctrl_v):
    """Each kind of cell fired by two 50 ps edges at VCTRL - 10 mV and at VCTRL + 10 mV.

    For each it prints the input and output times, the time at which the detector's output a
    crosses VDD/2, and the ramp x then and SLOPE_WINDOW_PS before.
    """
    vdd = env["vdd"]
    half = vdd / 2
    body = [f"vctl vctrl 0 {vctrl_v}",
            f"vclk csrc 0 pulse(0 {{vdd}} {INPUT_NS}n {EDGE_PS}p {EDGE_PS}p 450p 1n)"]
    for kind in CELLS:
        body += cell_text(kind, "vctrl")
    saves = " ".join(f"v(in{kind}) v(out{kind}) v(xt{kind}.x) v(xt{kind}.a)" for kind in CELLS)
    control = ["save " + saves]
    for side, sign in (("lo", -1), ("hi", 1)):
        control += [f"alter vctl dc = {vctrl_v + sign * VCTRL_STEP_V}",
                    f"tran 5p {RUN_NS}n 0 {STEP_PS}p"]
        for kind in CELLS:
            control += preset_meas("tin", f"when v(in{kind})={half} rise=1 td={SECOND_EDGE_NS}n")
            control += preset_meas("tout", f"when v(out{kind})={half} rise=1 td=$&tin")
            control += preset_meas("ta", f"when v(xt{kind}.a)={half} fall=1 td=$&tin")
            control += ["let vx = -1", "let vb = -1", "if ta > 0",
                        f"  let tb = ta - {SLOPE_WINDOW_PS * 1e-12}"]
            control += ["  " + line for line in preset_meas("vx", f"find v(xt{kind}.x) at=$&ta")]
            control += ["  " + line for line in preset_meas("vb", f"find v(xt{kind}.x) at=$&tb")]
            control += ["end", f'echo "timing {kind} {side} $&tin $&tout $&ta $&vb $&vx"']
    return deck(env, "Banvern model: cell timing", env["header"], body, control)


def read_timing(log_text):
    """{kind: {side: (Td, ramp time T, threshold V, slope V/s)}} from the timing lines of a log."""
    found = {kind: {} for kind in CELLS}
    for line in log_text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "timing":
            continue
        if len(fields) != 8 or fields[1] not in found or fields[2] not in ("lo", "hi"):
            raise sim.SimError(f"garbled timing line: {line.strip()}")
        try:
            tin, tout, ta, before, threshold = (float(x) for x in fields[3:])
        except ValueError:
            raise sim.SimError(f"garbled timing line: {line.strip()}") from None
        # at ff OUT, on its 12 um pull-up, crosses VDD/2 a few ps before a does
        if tin <= 0 or not tin < ta < tout + 0.5 * (tout - tin) or tout <= tin or not 0 < before < threshold:
            raise sim.SimError(f"a cell did not fire as expected: {line.strip()}")
        slope = (threshold - before) / (SLOPE_WINDOW_PS * 1e-12)
        found[fields[1]][fields[2]] = (tout - tin, ta - tin, threshold, slope)
    for kind, sides in found.items():
        if set(sides) != {"lo", "hi"}:
            raise sim.SimError(f"no timing for the {kind} cell")
    return found


def delay_slope(delay_low, delay_high, step_v):
    """dTd/dVCTRL from delays at VCTRL - step and VCTRL + step."""
    if step_v <= 0:
        raise sim.SimError("the VCTRL step must be positive")
    return (delay_high - delay_low) / (2 * step_v)


# .noise at the switching point

def noise_deck(env, vctrl_v, operating):
    """VCTRL's sources, and each kind of cell held at its switching point, on the default solver.

    operating maps a kind to (threshold V, band top Hz). Each cell's x is held at its threshold by
    a DC source, and a 1 V/A current-controlled source turns the noise current into that source
    into a voltage.
    """
    header = sim.header_without_klu(env)
    vdd = env["vdd"]
    body = [
        # VC is set through a noiseless resistor that holds it only far below the band, as the loop does
        f"vset vcset 0 {vctrl_v} ac 1",
        f"rset vcset vc {FOLLOWER_LOOP_OHM} noisy=0",
        "xbias vdda 0 nbias pbias tdc_bias",
        "vup up 0 0", f"vupb upb 0 {vdd}", "vdn dn 0 0", f"vdnb dnb 0 {vdd}", f"vrst rstb 0 {vdd}",
        "xcp vdda 0 up upb dn dnb nbias vc rstb tdc_cp",
        "xfol vdda 0 vc vctrl nbias tdc_follower",
        "xlb vdda 0 vctrl vpl tdc_cbias",
        "xsb vdda 0 vctrl vps tdc_cbias",
        "xfb vdda 0 vctrl vpf tdc_cbias_fast",
        "xrb vdda 0 vctrl vpr tdc_cbias_low",
        f"vreq req 0 {vdd}", "vdiv div 0 0",
        "xen vdda 0 req nbias vctrl div rstb en tdc_dllen",
        "cwv vctrl 0 100f",
        f"vcell vcn 0 {vctrl_v} ac 1",
    ]
    for kind, (threshold, _) in operating.items():
        body += cell_text(kind, "vcn", drive=False)
        body += [f"vin{kind} in{kind} 0 {vdd}",
                 f"vhold{kind} hold{kind} 0 {threshold}",
                 f"vx{kind} xt{kind}.x hold{kind} 0",
                 f"vgb{kind} xt{kind}.gb 0 0",
                 f"vrs{kind} xt{kind}.rst 0 0",
                 f"hn{kind} noise{kind} 0 vx{kind} 1"]

    control = ["op", "let vout = v(vctrl)", f"set vcnow = {vctrl_v}"]
    # VC that puts VCTRL at its value, through the follower's offset
    for _ in range(4):
        control += [f"let vcnow = $vcnow + ({vctrl_v} - vout)", "set vcnow = $&vcnow", "alter vset dc = $vcnow",
                    "op", "let vout = v(vctrl)"]
    control += ['echo "vctrl_v = $&vout"']
    for kind in operating:
        control += [f"let i{kind} = i(vx{kind})", f'echo "current_{kind}_a = $&i{kind}"']
    control += [f"noise v(vctrl) vset dec {POINTS_PER_DECADE} {BAND_LOW_HZ} {BAND_HIGH_HZ} 1",
                "print all > noise_vctrl.txt"]
    for kind, (_, top) in operating.items():
        control += [f"noise v(noise{kind}) vcell dec {POINTS_PER_DECADE} {BAND_LOW_HZ} {top:.6e} 1",
                    f"print all > noise_{kind}.txt"]
    return deck(env, "Banvern model: noise at the switching points", header, body, control)


def read_noise(text):
    """{contributor: rms} from the integrated noise of one analysis, as 'print all' writes it.

    Contributor '' is the total, 'm.x...' a device and 'r.x...' or a name a resistor's part. The
    parts of a device (its .id, .1overf, ...) are kept apart, so device totals add in power.
    """
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("onoise_total"):
            continue
        name, _, value = line.partition(" = ")
        try:
            number = float(value)
        except ValueError:
            raise sim.SimError(f"garbled noise line: {line}") from None
        found[name[len("onoise_total"):].lstrip("._")] = number
    if "" not in found:
        raise sim.SimError("no total in a noise analysis")
    return found


def noise_file(env, name):
    try:
        with open(os.path.join(env["folder"], f"noise_{name}.txt")) as handle:
            return read_noise(handle.read())
    except OSError as error:
        raise sim.SimError(f"no noise results for {name}: {error}") from None


def device_totals(contributions, prefix):
    """Root-sum-square of the device totals whose path starts with prefix (m.x<cell>.)."""
    chosen = [value for name, value in contributions.items()
              if name.startswith(prefix) and name.count(".") == prefix.count(".") + 1]
    if not chosen:
        raise sim.SimError(f"no noise from devices under {prefix}")
    return math.sqrt(sum(value * value for value in chosen))


def ramp_jitter(current_rms_a, ramp_s, current_a):
    """Timing jitter of a ramp: the charge error T i_n over the ramp's current I."""
    if ramp_s <= 0 or current_a <= 0 or current_rms_a < 0:
        raise sim.SimError("a ramp needs a positive time and current and a real noise")
    return ramp_s * current_rms_a / current_a


def ramp_voltage(current_rms_a, ramp_s, current_a, slope_v_per_s):
    """Noise voltage at the switching point: the charge error over C = I / slope."""
    return ramp_jitter(current_rms_a, ramp_s, current_a) * slope_v_per_s


def band_top(ramp_s):
    """Top of the band that a T-long integration passes: 1 / (2 T)."""
    if ramp_s <= 0:
        raise sim.SimError("the ramp time must be positive")
    return 1 / (2 * ramp_s)


def measure(env, vctrl_v):
    """Rms jitter of each kind of cell from its own devices, VCTRL noise and each cell's dTd/dVCTRL."""
    timing = read_timing(sim.run_deck(env, timing_deck(env, vctrl_v), "model_timing"))
    operating, ramps, slopes = {}, {}, {}
    for kind, sides in timing.items():
        ramps[kind] = (sides["lo"][1] + sides["hi"][1]) / 2
        slopes[kind] = (sides["lo"][3] + sides["hi"][3]) / 2
        operating[kind] = ((sides["lo"][2] + sides["hi"][2]) / 2, band_top(ramps[kind]))

    log = sim.run_deck(env, noise_deck(env, vctrl_v, operating), "model_noise")
    figures = sim.figures(log, [f"current_{kind}_a" for kind in CELLS] + ["vctrl_v"])
    if abs(figures["vctrl_v"] - vctrl_v) > 0.002:
        raise sim.SimError(f"VCTRL settled at {figures['vctrl_v']:.4f} V, not {vctrl_v} V")
    noise = {name: noise_file(env, name) for name in ["vctrl", *CELLS]}

    result = {}
    for kind in CELLS:
        current = abs(figures[f"current_{kind}_a"])
        own = device_totals(noise[kind], f"m.xt{kind}.")
        bias = device_totals(noise[kind], f"m.xb{kind}.")
        result[f"{kind}_cell_ps"] = ramp_jitter(own, ramps[kind], current) * 1e12
        print(f"{kind}_threshold_v = {operating[kind][0]:.3f}")
        print(f"{kind}_ramp_ps = {ramps[kind] * 1e12:.1f}")
        print(f"{kind}_band_top_ghz = {operating[kind][1] / 1e9:.3f}")
        print(f"{kind}_switch_noise_mv = {ramp_voltage(own, ramps[kind], current, slopes[kind]) * 1e3:.4f}")
        print(f"{kind}_bias_share_ps = {ramp_jitter(bias, ramps[kind], current) * 1e12:.4f}")

    contributions = noise["vctrl"]
    resistor = math.sqrt(sum(value * value for name, value in contributions.items()
                             if name.startswith("r.xbias.") and "_" not in name))
    if not resistor > 0:
        raise sim.SimError("the bias's poly resistor makes no noise at VCTRL")
    print(f"vctrl_resistor_share_mv = {resistor * 1e3:.5f}")
    result["vctrl_mv"] = contributions[""] * 1e3

    for kind in CELLS:
        result[f"dtd_dv_{kind}_ps_per_v"] = delay_slope(timing[kind]["lo"][0], timing[kind]["hi"][0],
                                                        VCTRL_STEP_V) * 1e12
    print(f"noise: an estimate from .noise at each circuit's operating point, since ngspice has no "
          f"periodic noise analysis; VCTRL integrated from {BAND_LOW_HZ:.0e} to {BAND_HIGH_HZ:.0e} Hz, "
          f"each cell from {BAND_LOW_HZ:.0e} Hz to 1/(2 T) of its ramp")
    return result
