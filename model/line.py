"""The line at lock: VCTRL, the phase edges and the cell's delay slope, from a servo on tdc_line."""

from model import pump, sim

CLOCK_DELAY_NS = 0
EDGE_PS = 50
PERIOD_PS = 1000.0
STARTS_V = (1.0, 1.08)
STEPS = 8
TOLERANCE_PS = 0.2
# the step-to-step scatter of P4 - P0 at a 10 ps largest step reaches 0.3 ps at ss
SCATTER_PS = 1.0
RUN_NS = 8
CLOSE_PS = 3
MAX_STEP_PS = 10

# the clock edge that starts the measured period, at VDD/2 of the source
MEASURED_EDGE_NS = CLOCK_DELAY_NS + EDGE_PS / 2000 + 1.0

PHASES = ["p0", "p1", "p2", "p3", "p4"]


def loads(names="p0 p1 p2 p3 p4"):
    """tdc_dll's own loads on the phases, and the converter's samplers and clock loads (as the
    converter's DLL settling run has them)."""
    p0, p1, p2, p3, p4 = names.split()
    lines = [
        f"xpfd vdda 0 {p0} {p4} vdda up upb dn dnb tdc_pfd",
        f"xdiv vdda 0 {p0} vdda div divb tdc_div2",
        f"xrt vdda 0 div {p2} vdda divq tdc_sampler",
        f"xd4a vdda 0 {p4} tdc_load",
        f"xd4b vdda 0 {p4} tdc_load",
        f"xd4c vdda 0 {p4} tdc_load",
        f"xd4s vdda 0 {p4} 0 vdda d4q tdc_sampler",
        f"xd1 vdda 0 {p1} tdc_load",
        f"xd3 vdda 0 {p3} tdc_load",
    ]
    lines += [f"cw{k} {name} 0 20f" for k, name in enumerate((p0, p1, p2, p3, p4))]
    for k, name in enumerate((p0, p1, p2, p3)):
        lines += [f"xs{k} vdda 0 {name} 0 vdda sq{k} tdc_sampler",
                  f"xk{k} vdda 0 {name} tdc_load", f"xm{k} vdda 0 {name} tdc_load"]
    return lines


def chain_block(half, out):
    """Control lines that follow one clock edge from P0 to P4 (after the source edge at
    'edge'), extending the paused run until P4 is there; the edges land in t0..t4."""
    lines = [f"  let {name} = -1" for name in ("t0", "t1", "t2", "t3", "t4")]
    lines += [
        "  let wait = 0",
        "  while wait < 30",
        f"    meas tran t0 when v(p0)={half} rise=1 td=$&edge",
        "    if t0 > 0",
        f"      meas tran t1 when v(p1)={half} rise=1 td=$&t0",
        "    end",
        "    if t1 > 0",
        f"      meas tran t2 when v(p2)={half} rise=1 td=$&t1",
        "    end",
        "    if t2 > 0",
        f"      meas tran t3 when v(p3)={half} rise=1 td=$&t2",
        "    end",
        "    if t3 > 0",
        f"      meas tran t4 when v(p4)={half} rise=1 td=$&t3",
        "    end",
        "    if t4 > 0",
        # A cell that skipped an edge leaves a gap of a period in the chain. That happened on
        # the first edges out of the operating point at ff, so the next clock edge is taken.
        "      if t1 - t0 < 0.6e-9 and t2 - t1 < 0.6e-9 and t3 - t2 < 0.6e-9 and t4 - t3 < 0.6e-9",
        "        break",
        "      end",
        "      let edge = edge + 1e-9",
        *[f"      let {name} = -1" for name in ("t0", "t1", "t2", "t3", "t4")],
        "    end",
        "    let tstop = time[length(time) - 1] + 100e-12",
        "    stop when time = $&tstop",
        "    resume",
        "    let wait = wait + 1",
        "  end",
        f"  let {out} = t4 - t0",
        '  echo "chain $&edge $&vnow $&t0 $&t1 $&t2 $&t3 $&t4"',
    ]
    return lines


def deck(env, target_ps, slope_ps_per_v=0.0, starts_v=STARTS_V):
    """A secant servo on P4 - P0, one short transient a step from the operating point.

    The target may move with VCTRL (slope_ps_per_v, from starts_v[0]), as the pump's static
    phase error does. Each step starts over, because the line's bias takes about a nanosecond to
    follow a step of VCTRL, while from the operating point the edge of the second clock period is
    already settled. Steps near the target also follow the third period's edge and take the
    mean, so the two phases of the divider on P0 count alike.
    """
    vdd = env["vdd"]
    half = vdd / 2
    lines = ["* Line servo: VCTRL at which P4 - P0 reaches its lock target", f".param vdd={vdd}"]
    lines += sim.includes(env, ["tdc_line"])
    lines += [
        f"vdda vdda 0 {vdd}",
        f"vctl vctrl 0 {starts_v[0]}",
        f"vclk csrc 0 pulse(0 {vdd} {CLOCK_DELAY_NS}n {EDGE_PS}p {EDGE_PS}p {500 - EDGE_PS}p 1n)",
        "rclk csrc clk 50",
        "xbuf clk 0 0 vdda vdda ck sky130_fd_sc_hd__buf_4",
        "xline vdda 0 ck vctrl p0 p1 p2 p3 p4 tdc_line",
    ]
    lines += loads()
    lines += [
        ".control",
        "set num_threads=1",
        "save " + " ".join(f"v({name})" for name in PHASES),
        f"let target = {target_ps}e-12",
        f"let va = {starts_v[0]}",
        f"let vb = {starts_v[1]}",
        "let ga = 0",
        "let gb = 0",
        "let gnow = 0",
        "let dnow = 0",
        "let dtwo = 0",
        f"let vnow = {starts_v[0]}",
        "let edge = 0",
        "let tstop = 0",
        "let k = 0",
        "let retry = 0",
        "let done = 0",
        f"while k < {STEPS}",
        "  alter vctl dc = vnow",
        f"  let target = {target_ps}e-12 + {slope_ps_per_v}e-12 * (vnow - {starts_v[0]})",
        f"  let edge = {MEASURED_EDGE_NS}e-9",
        "  let tstop = edge + 1.2e-9",
        "  delete all",
        "  stop when time = $&tstop",
        f"  tran 5p {RUN_NS}n 0 {MAX_STEP_PS}p",
        *chain_block(half, "dnow"),
        # A start point at which the line misses a clock edge moves both start points up by 0.1 V.
        "  if t4 < 0",
        "    if k < 2 and retry < 2",
        "      let va = va + 0.1",
        "      let vb = vb + 0.1",
        "      let vnow = va",
        "      let retry = retry + 1",
        "      let k = 0",
        "      continue",
        "    end",
        '    echo "line servo: no P0 to P4 edge after $&edge s at VCTRL $&vnow"',
        "    quit 1",
        "  end",
        f"  if abs(dnow - target) lt {CLOSE_PS}e-12",
        "    let edge = edge + 1e-9",
        *chain_block(half, "dtwo"),
        "    if t4 < 0",
        '      echo "line servo: no P0 to P4 edge after $&edge s at VCTRL $&vnow"',
        "      quit 1",
        "    end",
        "    let dnow = (dnow + dtwo) / 2",
        "  end",
        "  let gnow = dnow - target",
        "  let tnow_ps = target * 1e12",
        '  echo "servo_step $&vnow $&dnow $&tnow_ps"',
        "  if k = 0",
        "    let ga = gnow",
        "    let vnow = vb",
        "  else",
        "    if k = 1",
        "      let gb = gnow",
        "    else",
        "      let va = vb",
        "      let ga = gb",
        "      let vb = vnow",
        "      let gb = gnow",
        "    end",
        f"    if abs(gnow) lt {TOLERANCE_PS}e-12",
        "      let done = 1",
        "      break",
        "    end",
        "    let vnow = vb - gb * (vb - va) / (gb - ga)",
        "  end",
        "  let k = k + 1",
        "end",
        # At the last step the servo stops within the integration's own scatter of the target.
        f"if done = 0 and abs(gnow) gt {SCATTER_PS}e-12",
        '  echo "line servo: not within the tolerance after the last step"',
        "  quit 1",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def servo_steps(log_text):
    """(VCTRL, P4 - P0 in ps, target in ps) of every servo step in the log."""
    steps = []
    for line in log_text.splitlines():
        fields = line.split()
        if fields[:1] == ["servo_step"]:
            if len(fields) != 4:
                raise sim.SimError(f"garbled servo line: {line.strip()}")
            try:
                steps.append((float(fields[1]), float(fields[2]) * 1e12, float(fields[3])))
            except ValueError:
                raise sim.SimError(f"garbled servo line: {line.strip()}") from None
    if len(steps) < 2:
        raise sim.SimError("the line servo logged fewer than two steps")
    return steps


def slope_near_lock(steps, spacing_v=0.002):
    """Mean cell delay change per volt (ps/V) between the last step and the latest step before it
    that lies at least spacing_v away, so a converged secant's tiny last move does not set it."""
    v_last, d_last = steps[-1][:2]
    for v, d, *_ in reversed(steps[:-1]):
        if abs(v - v_last) >= spacing_v:
            return (d_last - d) / (v_last - v) / 4
    raise sim.SimError("no two servo steps far enough apart for a delay slope")


def chains(log_text):
    """(clock edge, VCTRL, [P0..P4]) of every chain the servo followed, times in seconds."""
    found = []
    for line in log_text.splitlines():
        fields = line.split()
        if fields[:1] != ["chain"]:
            continue
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise sim.SimError(f"garbled chain line: {line.strip()}") from None
        if len(values) != 7:
            raise sim.SimError(f"garbled chain line: {line.strip()}")
        found.append((values[0], values[1], values[2:]))
    return found


def phases(chain_list):
    """Mean P0..P4 (ps from each chain's clock edge) over chains of one VCTRL, both divider phases."""
    if len(chain_list) != 2 or chain_list[0][1] != chain_list[1][1]:
        raise sim.SimError("the phases need two chains at one VCTRL")
    for edge, _, times in chain_list:
        if any(later <= earlier for earlier, later in zip([edge] + times, times)):
            raise sim.SimError("a chain's edges are out of order")
    return [sum((times[k] - edge) * 1e12 for edge, _, times in chain_list) / 2 for k in range(5)]


def servo(env, target_ps, slope_ps_per_v=0.0):
    log = sim.run_deck(env, deck(env, target_ps, slope_ps_per_v), "line")
    steps = servo_steps(log)
    if len(steps) < 3:
        raise sim.SimError("the line servo stopped before its secant steps")
    times = phases(chains(log)[-2:])
    if abs(times[4] - times[0] - steps[-1][2]) > SCATTER_PS:
        raise sim.SimError(f"line: P4 - P0 = {times[4] - times[0]:.3f} ps against {steps[-1][2]:.3f} ps")
    return steps, times


def measure(env, static_phase_error_ps=None):
    """VCTRL at lock, the phase edges P0..P4 (ps from the clock edge at its source) and the line
    cell's delay change per volt of VCTRL.

    Without a static phase error given, the pump's error is taken at the servo's two start
    points, and the servo's target follows the line through them: the error moves by about
    45 ps/V of VC at tt, too much to take it at a guessed VCTRL.
    """
    if static_phase_error_ps is None:
        low, high = (pump.static_phase_error(env, v) for v in STARTS_V)
        target_ps, slope = PERIOD_PS + low, (high - low) / (STARTS_V[1] - STARTS_V[0])
    else:
        target_ps, slope = PERIOD_PS + static_phase_error_ps, 0.0
    steps, times = servo(env, target_ps, slope)
    return {
        "vctrl_v": steps[-1][0],
        "phase_ps": times,
        "dtd_dv_ps_per_v": slope_near_lock(steps),
    }
