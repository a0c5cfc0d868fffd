"""Front end of the model: where each STOP sampler decides, and each phase's path against the replica.

Both come from transistor-level transients of the schematic at one corner and one mismatch sample.
"""

import math

from model import sim

PHASES = 4
EDGE_PS = 50.0
FIRST_CLOCK_NS = 0.1

# The cells' ramps need a fine step. At tt a 20 ps largest step put a line cell's delay about 4 ps
# early, 10 ps 2 ps early, and 5 ps within 0.3 ps of a 2 ps step. It costs about 4 CPU-s per
# simulated ns of the front end.
PATH_STEP_PS = 5
DECISION_STEP_PS = 5

# The phase latches start cleared, so every phase has a clean rising edge in the first cycle.
EDGE_SEARCH_NS = 0.2
EDGE_RUN_NS = 1.55

# Each sampler is probed once a cycle, first widely and then around the first guess. The decision
# lay between -9 ps at ff and +17 ps at ss in the first runs, beyond +18 ps in one of ten ss
# mismatch samples, and at ss the edges moved by about 8 ps between the first cycle, which places
# the probes, and the later ones.
DECISION_READ_PS = 200.0
COARSE_PROBES = (-24.0, 12.0, 6)
FINE_PROBES = (-2.5, 2.5, 3)
USABLE_FRACTION = 0.005
LOGIT_PS = 1.0
EVENT_SPACING_NS = 2.25

ARM_AFTER_EDGE_PS = 400.0
ARM_LOW_PS = 50.0
# about the gated STOP's width: the gate closes 100 ps or more after STOP passes
STOP_HIGH_PS = 150.0


# circuit text

def phase_loads(phase):
    """Loads on P<phase> beyond its sampler and selector flop, where tdc_top and tdc_dll place them.

    The PFD input and the divider clock on P0, the START sampler clock on P1 and the retimer clock on
    P2 are each one flop clock input, so each is a tdc_load here.
    """
    count = {0: 3, 1: 2, 2: 2, 3: 2}[phase]
    lines = [f"xk{phase}{n} vdda 0 p{phase} tdc_load" for n in range(count)]
    return lines + [f"cwp{phase} p{phase} 0 20f"]


def line_text(vctrl_v):
    lines = [
        f"vctl vctrl 0 {vctrl_v}",
        f"vclk csrc 0 pulse(0 {{vdd}} {FIRST_CLOCK_NS}n {EDGE_PS}p {EDGE_PS}p {500 - EDGE_PS}p 1n)",
        "rclk csrc ck 50",
        "xline vdda 0 ck vctrl p0 p1 p2 p3 p4 tdc_line",
    ]
    lines += [line for phase in range(PHASES) for line in phase_loads(phase)]
    latches = " ".join(f"v(xline.xp{n}.q)=0 v(xline.xp{n}.qb)={{vdd}}" for n in range(PHASES + 1))
    return lines + [".ic " + latches]


def stopg_wire_load():
    """The logic's input buffer and the wire on the samplers' node, as tdc_top has them."""
    return [
        "xbstopg stopg 0 0 vdda vdda stopg_logic sky130_fd_sc_hd__buf_2",
        "cw1 stopg 0 30f",
    ]


def stop_load():
    """The STOP gate's output devices, held off, the logic's input buffer and the wire on STOP.

    STOP drives the samplers' node through 50 ohm in place of the gate, whose delay (about 150 ps
    at tt from its STOP pin) would otherwise have to be known before a STOP can be placed in a slot.
    """
    return [
        "xgn stopg 0 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xgp stopg vdda vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
    ] + stopg_wire_load()


def pwl(points):
    return "pwl(" + " ".join(f"{t:.3f}p {v}" for t, v in points) + ")"


def pulses(times_ps, width_ps, vdd, low=0.0):
    """PWL points for pulses away from a resting level, each starting at its time with 50 ps edges."""
    high = vdd if low == 0.0 else 0.0
    points = [(0.0, low)]
    for t in times_ps:
        if t <= points[-1][0]:
            raise sim.SimError(f"pulse at {t:.1f} ps overlaps the one before")
        points += [(t, low), (t + EDGE_PS, high), (t + EDGE_PS + width_ps, high),
                   (t + 2 * EDGE_PS + width_ps, low)]
    return points


def deck(env, title, body, control):
    lines = [f"* {title}"] + sim.includes(env, ["tdc_line"]) + ["vdd vdda 0 {vdd}"] + body
    lines += [".control", "set num_threads=1"] + control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def preset_meas(name, condition):
    """A meas line whose result starts at -1, so that a failed measure is seen."""
    return [f"let {name} = -1", f"meas tran {name} {condition}"]


# sampler decisions

def decision_deck(env, vctrl_v, starts_ps, step_ps, count, edges_ps=None):
    """Line, samplers and their loads, probed once a slot by a STOP near the next phase's edge.

    STOP drives the samplers' node through 50 ohm, with the replica flop's clock and stop_load(). A
    TSPC sampler takes a fresh sample on every STOP edge, so the probes need no re-arm. Probe k of
    sampler s comes k + 1 cycles after the first edge of P<s>, at starts_ps[s] + k step_ps from it.
    Without edges_ps a first run finds the first cycle's edges, and they are printed.
    """
    vdd = env["vdd"]
    half = vdd / 2
    body = line_text(vctrl_v)
    for phase in range(PHASES):
        body += [f"xs{phase} vdda 0 p{phase} stopg armb s{phase} tdc_sampler"]
        # the selector's slot inverter and NOR input
        body += [f"xq{phase}{n} vdda 0 s{phase} tdc_gload" for n in range(3)]
    body += ["xkr vdda 0 stopg tdc_load"] + stop_load() + [
        # one probe source per sampler, in series, so that their pulses add up on one STOP
        "vprobe0 psrc n1 0", "vprobe1 n1 n2 0", "vprobe2 n2 n3 0", "vprobe3 n3 0 0",
        "rprobe psrc stopg 50",
        # the samplers start cleared, as ARMB leaves them before a conversion
        f"varm asrc 0 {pwl(pulses([50.0], ARM_LOW_PS, vdd, low=vdd))}",
        "rarm asrc armb 50",
    ]
    control = ["save " + " ".join(f"v(p{phase}) v(s{phase})" for phase in range(PHASES)) + " v(stopg)"]
    if edges_ps is None:
        control += [f"tran 5p {EDGE_RUN_NS}n 0 {DECISION_STEP_PS}p"]
        for phase in range(PHASES):
            control += preset_meas(f"e{phase}", f"when v(p{phase})={half} rise=1 td={EDGE_SEARCH_NS}n")
            control += [f"if e{phase} < 0", "  quit 1", "end", f'echo "edge{phase}_ps = $&e{phase}"']
    else:
        control += [f"let e{phase} = {edge * 1e-12:.6e}" for phase, edge in enumerate(edges_ps)]

    # A probe in the first cycle read 1 at -8 ps where later cycles read 0.1 V, so none goes there.
    period_s = 1e-9 + step_ps * 1e-12
    for phase in range(PHASES):
        control += [
            f"let td{phase} = e{phase} + 1e-9 + {starts_ps[phase] * 1e-12:.6e} - {EDGE_PS / 2 * 1e-12}",
            f"alter @vprobe{phase}[pulse] = [ 0 {vdd} $&td{phase} {EDGE_PS}p {EDGE_PS}p {EDGE_PS}p {period_s} ]",
            # the next run starts a new plot, so the probe times are kept as variables
            f"set td{phase} = $&td{phase}",
        ]
    control += [f"let tend = e3 + {count + 0.25}e-9", "tran 5p $&tend 0 " + f"{DECISION_STEP_PS}p"]
    for phase in range(PHASES):
        control += [f"let k = 0", f"while k < {count}",
                    f"  let tp = $td{phase} + k * {period_s} - 20e-12"]
        control += ["  " + line for line in preset_meas("ts", f"when v(stopg)={half} rise=1 td=$&tp")]
        control += ["  let tq = ts - 150e-12"]
        control += ["  " + line for line in preset_meas("te", f"when v(p{phase})={half} rise=1 td=$&tq")]
        control += [f"  let tr = ts + {DECISION_READ_PS * 1e-12}"]
        control += ["  " + line for line in preset_meas("q", f"find v(s{phase}) at=$&tr")]
        control += [f'  echo "probe {phase} $&k $&ts $&te $&q"', "  let k = k + 1", "end"]
    return deck(env, "Banvern model: STOP sampler decisions", body, control)


def read_probes(log_text, vdd):
    """{sampler: [(STOP - edge in ps, sampler output in V), ...]} from the probe lines of a log."""
    probes = {phase: [] for phase in range(PHASES)}
    for phase, _, stop, edge, level in sim.tagged_rows(log_text, "probe", 5, whole=(0, 1)):
        if phase not in probes or stop <= 0 or edge <= 0 or not -0.2 * vdd < level < 1.2 * vdd:
            raise sim.SimError(f"a probe was not measured: probe {phase} {stop:g} {edge:g} {level:g}")
        probes[phase].append(((stop - edge) * 1e12, level))
    return probes


def usable(probes, vdd):
    """(offset, logit) of the probes whose output is far enough from both rails to take a logit."""
    margin = USABLE_FRACTION * vdd
    return sorted((offset, math.log(level / (vdd - level))) for offset, level in probes
                  if margin < level < vdd - margin)


def rough_decision(probes, vdd):
    """A first guess at the decision from widely spaced probes.

    A probe near VDD/2 gives it through the logit's usual slope of one per ps; otherwise the
    decision lies between the last probe that reads 0 and the first that reads 1.
    """
    near = usable(probes, vdd)
    if near:
        offset, z = min(near, key=lambda point: abs(point[1]))
        return offset - z * LOGIT_PS
    ordered = sorted(probes)
    for (x0, y0), (x1, y1) in zip(ordered, ordered[1:]):
        if y0 < vdd / 2 <= y1:
            return (x0 + x1) / 2
    raise sim.SimError(f"no probe brackets the decision: {ordered}")


def probe_shift(probes, start_ps, step_ps):
    """Mean of (measured - requested) STOP offset over one pass's probes, in ps.

    A probe is placed from the P edge of the deck's first cycle, and is measured against the edge
    of its own cycle, so a line whose edges drift after the first cycle shifts every probe. The
    fine pass is placed in requested offsets, so the guess taken from measured ones is shifted
    back by this. With the line's edges 10 ps later in the probe cycles than in the first one at
    tt, the fine probes all landed beyond the decision.
    """
    if not probes:
        raise sim.SimError("no probes to place the fine pass from")
    return sum(offset - (start_ps + k * step_ps) for k, (offset, _) in enumerate(probes)) / len(probes)


def decision_point(probes, vdd):
    """STOP - edge in ps at which the sampler's output, read after the STOP, crosses VDD/2.

    Near its decision a TSPC sampler's output is an analog level, and its logit, ln(Q / (VDD - Q)),
    is close to a straight line in the offset over about 10 ps. The decision is where a
    least-squares line through the usable probes crosses zero. At ss the output stayed between
    0.8 and 1.1 V for STOPs from 9 to 15 ps after the edge, and the fit then gives the middle of
    that grey zone. Fewer than two usable probes, or a line that falls, give no decision.
    """
    near = usable(probes, vdd)
    if len({offset for offset, _ in near}) < 2:
        raise sim.SimError(f"fewer than two probes near the decision: {sorted(probes)}")
    mean_x = sum(x for x, _ in near) / len(near)
    mean_z = sum(z for _, z in near) / len(near)
    slope = sum((x - mean_x) * (z - mean_z) for x, z in near) / sum((x - mean_x) ** 2 for x, _ in near)
    if slope <= 0:
        raise sim.SimError(f"the sampler does not read 1 for a later STOP: {sorted(probes)}")
    return mean_x - mean_z / slope


# selector and replica paths

def path_stops(edges_ps):
    """STOP times (ps, at the source) and chosen phases for one STOP in the middle of a slot per phase.

    The first STOP sits half a slot after the second cycle's P0 edge, so it falls in slot 0 and
    launches on P3. At ff the first cycle's P3 edge was missing in this deck, so the first cycle
    carries no STOP. Each later STOP comes 2.25 ns on, one slot further round, so the four STOPs launch on P3,
    P0, P1 and P2. At 1.25 ns the next STOP came 130 ps after ARMB at ss, while a sampler's clear was
    still falling, and launched from the wrong phase; in the converter a STOP comes nanoseconds
    after ARMB.
    """
    if len(edges_ps) != PHASES or any(b <= a for a, b in zip(edges_ps, edges_ps[1:])):
        raise sim.SimError(f"phase edges out of order: {edges_ps}")
    slot = (edges_ps[3] - edges_ps[0]) / 3
    first = edges_ps[0] + 1e3 + slot / 2
    spacing = EVENT_SPACING_NS * 1e3
    return [(first + k * spacing, (k + 3) % PHASES) for k in range(PHASES)], slot


def path_deck(env, vctrl_v, edges_ps):
    """The front end as tdc_top wires it, with four STOPs, each re-armed after its launch."""
    vdd = env["vdd"]
    half = vdd / 2
    stops, slot = path_stops(edges_ps)
    spacing = EVENT_SPACING_NS * 1e3
    stop_times = [t - EDGE_PS / 2 for t, _ in stops]
    # ARMB clears the op's latch states once, then follows each launch
    arm_times = [50.0] + [t + 2.5 * slot + ARM_AFTER_EDGE_PS for t in stop_times]
    body = line_text(vctrl_v) + stop_load() + [
        f"vstop bsrc 0 {pwl(pulses(stop_times, STOP_HIGH_PS, vdd))}",
        "rstop bsrc stopg 50",
        f"varm csrc2 0 {pwl(pulses(arm_times, ARM_LOW_PS, vdd, low=vdd))}",
        "rarm csrc2 armb 50",
    ]
    body += [f"xs{phase} vdda 0 p{phase} stopg armb s{phase} tdc_sampler" for phase in range(PHASES)]
    body += [
        "xsel vdda 0 stopg p0 p1 p2 p3 s0 s1 s2 s3 armb sel0 sel1 sel2 sel3 repq repin msel mrep tdc_select",
        "xbr vdda 0 vctrl vpr tdc_cbias_low",
        "xr1 vdda 0 repq rep1 vpr tdc_dcell",
        "xr2 vdda 0 rep1 repin vpr tdc_dcell",
        "xls vdda 0 mrep startf vpr tdc_dcell",
        "xlf vdda 0 msel stopf vpr tdc_dcell",
    ]
    body += [f"xrb{node}{n} vdda 0 {node} tdc_gload" for node in ("rep1", "repin") for n in range(3)]
    # the logic's input buffers on STOP and the selections, and the Vernier's injection inputs
    body += [f"xb{node} {node} 0 0 vdda vdda {node}_logic sky130_fd_sc_hd__buf_2"
             for node in ("sel0", "sel1", "sel2", "sel3")]
    for node in ("startf", "stopf"):
        body += [f"xi{node} vdda 0 {node} tdc_load"] + [f"xi{node}{n} vdda 0 {node} tdc_gload" for n in range(2)]
    body += ["cw2 startf 0 10f", "cw3 stopf 0 10f", "cw4 rep1 0 10f", "cw5 repin 0 10f"]

    end_ps = stop_times[-1] + spacing
    control = ["save v(stopg) v(stopf) v(startf) " + " ".join(f"v(p{phase})" for phase in range(PHASES)),
               f"tran 5p {end_ps:.1f}p 0 {PATH_STEP_PS}p"]
    for k, (stop, phase) in enumerate(stops):
        control += preset_meas("ts", f"when v(stopg)={half} rise=1 td={stop - 100.0:.1f}p")
        control += preset_meas("te", f"when v(p{phase})={half} rise=1 td=$&ts")
        control += preset_meas("f1", f"when v(stopf)={half} rise=1 td=$&ts")
        control += preset_meas("f2", f"when v(stopf)={half} rise=2 td=$&ts")
        control += preset_meas("r1", f"when v(startf)={half} rise=1 td=$&ts")
        control += [f'echo "event {k} {phase} $&ts $&te $&f1 $&f2 $&r1"']
    return deck(env, "Banvern model: selector and replica paths", body, control), stops


# STOP gate

GATE_START_NS = 1.0
GATE_STOP_NS = 3.0
GATE_RUN_NS = 4.0


def gate_deck(env):
    """tdc_gate opened by START, with the loads that the samplers' node carries in tdc_top.

    The decision and path decks drive that node through 50 ohm from the STOP source, so their STOP
    times are taken there. In the converter STOP reaches it through the gate, and the interval is
    STOP less START at their sources; the gate's delay is the difference.
    """
    vdd = env["vdd"]
    half = vdd / 2
    body = [
        f"vstart asrc 0 {pwl(pulses([GATE_START_NS * 1e3], GATE_RUN_NS * 1e3, vdd))}",
        "rstart asrc start 50",
        f"vstop bsrc 0 {pwl(pulses([GATE_STOP_NS * 1e3], 300.0, vdd))}",
        "rstop bsrc stop 50",
        "xgate vdda 0 start stop vdda stopg tdc_gate",
    ]
    # the four samplers, the selector, the replica flop's clock, the logic's buffer and the wire
    body += [f"xs{phase} vdda 0 0 stopg vdda s{phase} tdc_sampler" for phase in range(PHASES)]
    body += ["xsel vdda 0 stopg 0 0 0 0 s0 s1 s2 s3 vdda sel0 sel1 sel2 sel3 repq repin msel mrep tdc_select",
             "xkr vdda 0 stopg tdc_load"] + stopg_wire_load()
    control = ["save v(bsrc) v(stopg)", f"tran 5p {GATE_RUN_NS}n 0 {DECISION_STEP_PS}p"]
    control += preset_meas("tsrc", f"when v(bsrc)={half} rise=1 td={GATE_STOP_NS - 0.5}n")
    control += preset_meas("tgate", f"when v(stopg)={half} rise=1 td={GATE_STOP_NS - 0.5}n")
    control += ["if tsrc < 0 or tgate < tsrc", "  quit 1", "end",
                "let gate_ps = (tgate - tsrc) * 1e12", 'echo "gate_ps = $&gate_ps"']
    return deck(env, "Banvern model: STOP gate", body, control)


def read_events(log_text):
    """[(phase, stop, edge, first STOP_F, second STOP_F, START_F), ...] in ps from the event lines of a log."""
    return [(phase, *(value * 1e12 for value in times))
            for _, phase, *times in sim.tagged_rows(log_text, "event", 7, whole=(0, 1))]


def path_offset(stop, edge, stop_f, start_f):
    """h = (STOP_F - START_F) - (E - STOP): the paths' offset from the time they stand for."""
    return (stop_f - start_f) - (edge - stop)


def check_event(event, window_ps, slot_ps):
    """Raise unless the event launched a STOP_F and a START_F from the chosen edge; True when it
    launched a second STOP_F within the window.

    A second STOP_F is the circuit's own fault, seen in mismatch samples at ss for STOPs near a
    phase edge, not a failed simulation, so the caller records it and goes on with the first.
    """
    phase, stop, edge, first, second, start = event
    if not 1.5 * slot_ps < edge - stop < 3.5 * slot_ps:
        raise sim.SimError(f"P{phase} edge {edge - stop:.1f} ps after STOP is not two slots past the next edge")
    if not stop < first < stop + window_ps or not stop < start < stop + window_ps:
        raise sim.SimError(f"no STOP_F or START_F within {window_ps:.0f} ps of the STOP launched on P{phase}")
    return stop < second < stop + window_ps


def measure(env, vctrl_v):
    """Sampler decisions and path offsets at this corner and sample, with VCTRL held at vctrl_v.

    decision_ps[s]: sampler s reads 1 when STOP at the samplers' node rises more than this after
    the rising edge of P<s> (both at VDD/2). path_ps[j]: (STOP_F - START_F) - (E - STOP) for a STOP
    in the middle of a slot that launches on P<j>, with E that edge, from the first STOP_F.
    double_launch: the phases whose STOP launched a second STOP_F. stop_delay_ps: the STOP gate's
    delay from the STOP source to the samplers' node, which the converter adds to every interval.
    """
    vdd = env["vdd"]
    start, step, count = COARSE_PROBES
    log = sim.run_deck(env, decision_deck(env, vctrl_v, [start] * PHASES, step, count), "model_decisions")
    edges = [sim.figures(log, [f"edge{phase}_ps"])[f"edge{phase}_ps"] * 1e12 for phase in range(PHASES)]
    coarse = read_probes(log, vdd)
    shifts = [probe_shift(coarse[phase], start, step) for phase in range(PHASES)]
    start, step, count = FINE_PROBES
    guesses = [rough_decision(coarse[phase], vdd) - shifts[phase] + start for phase in range(PHASES)]

    text, stops = path_deck(env, vctrl_v, edges)
    fine_log, path_log, gate_log = sim.run_decks(
        env, [(decision_deck(env, vctrl_v, guesses, step, count, edges), "model_fine"), (text, "model_paths"),
              (gate_deck(env), "model_gate")])
    gate_ps = sim.figures(gate_log, ["gate_ps"])["gate_ps"]
    fine = read_probes(fine_log, vdd)
    decisions = [decision_point(coarse[phase] + fine[phase], vdd) for phase in range(PHASES)]

    events = read_events(path_log)
    if [event[0] for event in events] != [phase for _, phase in stops]:
        raise sim.SimError(f"expected events on phases {[p for _, p in stops]}, got {len(events)}")
    slot = (edges[3] - edges[0]) / 3
    paths = [None] * PHASES
    double = []
    for event in events:
        if check_event(event, EVENT_SPACING_NS * 1e3, slot):
            double.append(event[0])
        phase, stop, edge, first, _, start = event
        paths[phase] = path_offset(stop, edge, first, start)
    return {"decision_ps": decisions, "path_ps": paths, "double_launch": double, "stop_delay_ps": gate_ps}
