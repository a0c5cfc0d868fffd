"""The DLL's static phase error: the FB - REF offset at which the pump's net charge per cycle is zero."""

import os

from model import edges, sim

FIRST_EDGE_NS = 0.5
SETTLE_CYCLES = 2
# Mismatch at ss put the static phase error beyond 20 ps in one of ten samples (bench model with
# samples), so the offsets span 40 ps each way
OFFSETS_PS = [-40, -30, -20, -10, 0, 10, 20, 30, 40]
WIDTH_PS = 370
EDGE_PS = 50
MAX_STEP_PS = 10

# the pump's current, about 23 uA, as charge per picosecond of phase
GAIN_RANGE_A = (10e-6, 50e-6)


def pulses(starts_ps, vdd):
    points = ["0 0"]
    for start in starts_ps:
        points += [f"{start}p 0", f"{start + EDGE_PS}p {vdd}", f"{start + WIDTH_PS}p {vdd}",
                   f"{start + WIDTH_PS + EDGE_PS}p 0"]
    return "pwl(" + " ".join(points) + ")"


def schedule():
    """REF and FB edge starts (ps): settling cycles in phase, then one cycle per offset."""
    offsets = [0] * SETTLE_CYCLES + OFFSETS_PS
    ref = [FIRST_EDGE_NS * 1000 + 1000 * k for k in range(len(offsets))]
    return ref, [r + d for r, d in zip(ref, offsets)]


def deck(env, vctrl_v):
    vdd = env["vdd"]
    ref, fb = schedule()
    # the last cycle's charge runs to 700 ps after its REF edge; 50 ps more keeps the waveform's
    # last point past it
    stop_ns = (ref[-1] + 1000) / 1000 - 0.25
    lines = ["* PFD and pump: net charge into VC per cycle at stepped FB - REF offsets", f".param vdd={vdd}"]
    lines += sim.includes(env)
    lines += [
        f"vdda vdda 0 {vdd}",
        "xbias vdda 0 nbias pbias tdc_bias",
        f"vref rsrc 0 {pulses(ref, vdd)}",
        f"vfb fsrc 0 {pulses(fb, vdd)}",
        "rref rsrc ref 50",
        "rfb fsrc fb 50",
        # EN holds the PFD cleared through the operating point. Left to itself, the dynamic PFD
        # of a mismatch sample at ss started with a pump switch on, the buffer left vx 0.4 V off
        # VC, and its slow return added charge to every cycle.
        f"ven esrc 0 pwl(0 0 0.2n 0 0.25n {vdd})",
        "ren esrc en 50",
        "xpfd vdda 0 ref fb en up upb dn dnb tdc_pfd",
        "xcp vdda 0 up upb dn dnb nbias vc vdda tdc_cp",
        # VC is held at the lock value through 50 ohm, which takes each cycle's charge within
        # about 35 ps, so the source's current integrates to the charge into VC
        f"vvc vcs 0 {vctrl_v}",
        "rvc vc vcs 50",
        "xfol vdda 0 vc vctrl nbias tdc_follower",
        "cwv vctrl 0 100f",
        ".control",
        "set num_threads=1",
        sim.OPERATING_POINT,
        *edges.WRDATA_SETTINGS,
        "save i(vvc) v(nbias)",
        f"tran 5p {stop_ns}n 0 {MAX_STEP_PS}p",
        "wrdata pump_charge.txt i(vvc) v(nbias)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def charges(table):
    """Net charge into VC (C) of each measured cycle, from 300 ps before its REF edge."""
    time = edges.column(table, "time")
    current = edges.column(table, "i(vvc)")
    ref, fb = schedule()
    found = []
    for r, f in list(zip(ref, fb))[SETTLE_CYCLES:]:
        start = (r - 300) * 1e-12
        found.append(edges.integral(time, current, start, start + 1e-9))
    return found


def static_phase_error(env, vctrl_v):
    """P4 minus the next P0 (ps) at which the PFD and pump put no net charge on VC."""
    sim.run_deck(env, deck(env, vctrl_v), "pump")
    table = edges.read_table(os.path.join(env["folder"], "pump_charge.txt"))
    found = charges(table)
    gain = (found[-1] - found[0]) / ((OFFSETS_PS[-1] - OFFSETS_PS[0]) * 1e-12)
    if not GAIN_RANGE_A[0] < gain < GAIN_RANGE_A[1]:
        raise sim.SimError(f"pump: charge per second of phase {gain:.3g} A, not a running pump")
    return edges.zero_crossing(OFFSETS_PS, found)
