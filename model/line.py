"""The line at lock: VCTRL, the phase edges and the cell's delay slope, from a servo on tdc_line."""

from model import pump, sim

CLOCK_DELAY_NS = 0
EDGE_PS = 50
PERIOD_PS = 1000.0
STEPS = 8
TOLERANCE_PS = 0.5
# a two-chain P4 - P0 scatters by about 0.3 ps from step to step at a 10 ps largest step
SCATTER_PS = 1.0
RUN_NS = 8
CLOSE_PS = 3
MAX_STEP_PS = 10

# first guess of VCTRL at lock: the nominal schematic locks at 1.051, 1.021 and 0.988 V at ss,
# tt and ff, close to a line in the supply
LOCK_V = 1.021
LOCK_V_PER_SUPPLY_V = -0.175
NOMINAL_SUPPLY_V = 1.8

# P4 - P0 per volt of VCTRL near lock, -2800 to -3100 ps/V at the three corners
LINE_PS_PER_V = -2900
# the pump's static phase error per volt of VC, 42 ps/V at tt and 46 ps/V at ss
PUMP_PS_PER_V = 45
# secant partners and the delay slope come from steps at least this far apart
SPACING_V = 0.002
SLOPE_STEP_V = 0.004
MOVE_V = 0.1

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


def first_point(vdd):
    """VCTRL of the first servo step, SLOPE_STEP_V above the expected lock, so that this step
    usually gives the delay slope as well."""
    return LOCK_V + LOCK_V_PER_SUPPLY_V * (vdd - NOMINAL_SUPPLY_V) + SLOPE_STEP_V


def step_block(half, both=False):
    """One step at VCTRL = vnow: a transient from the operating point, the chain of the second
    clock edge in dnow, and the mean with the third edge's chain once near the target (or always,
    with both)."""
    close = "1" if both else f"abs(dnow - target) lt {CLOSE_PS}e-12"
    return [
        "  alter vctl dc = vnow",
        f"  let edge = {MEASURED_EDGE_NS}e-9",
        "  let tstop = edge + 1.2e-9",
        "  delete all",
        "  stop when time = $&tstop",
        f"  tran 5p {RUN_NS}n 0 {MAX_STEP_PS}p",
        *chain_block(half, "dnow"),
        "  if t4 > 0",
        f"    if {close}",
        "      let edge = edge + 1e-9",
        *["  " + line for line in chain_block(half, "dtwo")],
        "      if t4 < 0",
        '        echo "line servo: no P0 to P4 edge after $&edge s at VCTRL $&vnow"',
        "        quit 1",
        "      end",
        "      let dnow = (dnow + dtwo) / 2",
        "    end",
        "  end",
    ]


def deck(env, target_ps, slope_ps_per_v=0.0, first_v=None):
    """A servo on P4 - P0, one short transient a step from the operating point.

    The target may move with VCTRL (slope_ps_per_v, from first_v), as the pump's static phase
    error does. Each step starts over, because the line's bias takes about a nanosecond to follow
    a step of VCTRL, while from the operating point the edge of the second clock period is already
    settled. The second step moves by the line's nominal gain, later steps take a secant on
    1 / (P4 - P0), which is close to linear in VCTRL, through the latest step that lies at least
    SPACING_V away, or through the latest step on the other side of the target if there is one.
    If the servo ends with no step that far away, one more step, SLOPE_STEP_V above, gives the
    delay slope.
    """
    vdd = env["vdd"]
    half = vdd / 2
    first_v = first_point(vdd) if first_v is None else first_v
    lines = ["* Line servo: VCTRL at which P4 - P0 reaches its lock target", f".param vdd={vdd}"]
    lines += sim.includes(env, ["tdc_line"])
    lines += [
        f"vdda vdda 0 {vdd}",
        f"vctl vctrl 0 {first_v}",
        f"vclk csrc 0 pulse(0 {vdd} {CLOCK_DELAY_NS}n {EDGE_PS}p {EDGE_PS}p {500 - EDGE_PS}p 1n)",
        "rclk csrc clk 50",
        "xbuf clk 0 0 vdda vdda ck sky130_fd_sc_hd__buf_4",
        "xline vdda 0 ck vctrl p0 p1 p2 p3 p4 tdc_line",
    ]
    lines += loads()
    lines += [
        ".control",
        "set num_threads=1",
        sim.OPERATING_POINT,
        "save " + " ".join(f"v({name})" for name in PHASES),
        f"let vstep = vector({STEPS})",
        f"let hstep = vector({STEPS})",
        "let target = 0",
        "let gnow = 0",
        "let dnow = 0",
        "let dtwo = 0",
        f"let vnow = {first_v}",
        "let vlast = 0",
        "let vnext = 0",
        "let edge = 0",
        "let tstop = 0",
        "let partner = -1",
        "let j = 0",
        "let k = 0",
        "let retry = 0",
        "let done = 0",
        f"while k < {STEPS}",
        f"  let target = {target_ps}e-12 + {slope_ps_per_v}e-12 * (vnow - {first_v})",
        *step_block(half),
        # A first point at which the line misses a clock edge moves up by 0.1 V.
        "  if t4 < 0",
        "    if k = 0 and retry < 2",
        "      let vnow = vnow + 0.1",
        "      let retry = retry + 1",
        "      continue",
        "    end",
        '    echo "line servo: no P0 to P4 edge after $&edge s at VCTRL $&vnow"',
        "    quit 1",
        "  end",
        "  let gnow = dnow - target",
        "  let tnow_ps = target * 1e12",
        '  echo "servo_step $&vnow $&dnow $&tnow_ps"',
        "  let vlast = vnow",
        f"  if abs(gnow) lt {TOLERANCE_PS}e-12",
        "    let done = 1",
        "    break",
        "  end",
        "  let vstep[k] = vnow",
        "  let hstep[k] = 1 / dnow - 1 / target",
        # secant partner: the latest earlier step on the other side of the target, else the
        # latest at least SPACING_V away
        "  let partner = -1",
        "  let j = k - 1",
        "  while j ge 0",
        "    if hstep[j] * hstep[k] lt 0",
        "      let partner = j",
        "      break",
        "    end",
        "    let j = j - 1",
        "  end",
        "  let j = k - 1",
        "  while j ge 0 and partner lt 0",
        f"    if abs(vstep[j] - vnow) ge {SPACING_V}",
        "      let partner = j",
        "    end",
        "    let j = j - 1",
        "  end",
        f"  let vnext = vnow - gnow / ({LINE_PS_PER_V}e-12)",
        "  if partner ge 0",
        # 1 / (P4 - P0) rises with VCTRL; a secant that says otherwise is noise, and the nominal
        # gain is kept
        "    if (hstep[k] - hstep[partner]) / (vnow - vstep[partner]) gt 0",
        "      let vnext = vnow - hstep[k] * (vnow - vstep[partner]) / (hstep[k] - hstep[partner])",
        "    end",
        "  end",
        f"  if vnext - vnow gt {MOVE_V}",
        f"    let vnext = vnow + {MOVE_V}",
        "  end",
        f"  if vnow - vnext gt {MOVE_V}",
        f"    let vnext = vnow - {MOVE_V}",
        "  end",
        "  let vnow = vnext",
        "  let k = k + 1",
        "end",
        # At the last step the servo stops within the integration's own scatter of the target.
        f"if done = 0 and abs(gnow) gt {SCATTER_PS}e-12",
        '  echo "line servo: not within the tolerance after the last step"',
        "  quit 1",
        "end",
        "let far = 0",
        "let j = 0",
        "while j < k",
        f"  if abs(vstep[j] - vlast) ge {SPACING_V}",
        "    let far = 1",
        "  end",
        "  let j = j + 1",
        "end",
        "if far = 0",
        f"  let vnow = vlast + {SLOPE_STEP_V}",
        "  let target = 0",
        *step_block(half),
        "  if t4 < 0",
        '    echo "line servo: no P0 to P4 edge after $&edge s at VCTRL $&vnow"',
        "    quit 1",
        "  end",
        '  echo "slope_step $&vnow $&dnow"',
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
    if not steps:
        raise sim.SimError("the line servo logged no step")
    return steps


def delay_slope(chain_list, vctrl_v, spacing_v=SPACING_V):
    """Mean cell delay change per volt (ps/V) between a chain at the final VCTRL and the latest
    chain at least spacing_v away that followed a clock edge of the same divider phase.

    Chains of the two divider phases differ by up to 3 ps at ff, as much as a few mV of VCTRL
    moves P4 - P0, so only chains of one phase are compared.
    """
    finals = [chain for chain in chain_list if chain[1] == vctrl_v]
    for edge, v, times in reversed(chain_list):
        if abs(v - vctrl_v) < spacing_v:
            continue
        for final_edge, _, final_times in finals:
            if round((edge - final_edge) / 1e-9) % 2 == 0:
                change = (times[4] - times[0]) - (final_times[4] - final_times[0])
                return change * 1e12 / (v - vctrl_v) / 4
    raise sim.SimError("no two chains far enough apart for a delay slope")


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


def final_chains(chain_list, vctrl_v):
    """The last two chains followed at the servo's final VCTRL."""
    return [chain for chain in chain_list if chain[1] == vctrl_v][-2:]


def servo(env, target_ps, slope_ps_per_v, first_v):
    log = sim.run_deck(env, deck(env, target_ps, slope_ps_per_v, first_v), "line")
    steps = servo_steps(log)
    chain_list = chains(log)
    times = phases(final_chains(chain_list, steps[-1][0]))
    if abs(times[4] - times[0] - steps[-1][2]) > SCATTER_PS:
        raise sim.SimError(f"line: P4 - P0 = {times[4] - times[0]:.3f} ps against {steps[-1][2]:.3f} ps")
    return steps, chain_list, times


def measure(env, static_phase_error_ps=None):
    """VCTRL at lock, the phase edges P0..P4 (ps from the clock edge at its source) and the line
    cell's delay change per volt of VCTRL.

    Without a static phase error given, the pump's error is taken at the servo's first point, and
    the servo's target follows it at the pump's nominal 45 ps/V. Lock lies within about 10 mV of
    that point, so a 10% error in that slope moves the target by less than 0.05 ps.
    """
    first_v = first_point(env["vdd"])
    if static_phase_error_ps is None:
        static_phase_error_ps, slope = pump.static_phase_error(env, first_v), PUMP_PS_PER_V
    else:
        slope = 0.0
    steps, chain_list, times = servo(env, PERIOD_PS + static_phase_error_ps, slope, first_v)
    return {
        "vctrl_v": steps[-1][0],
        "phase_ps": times,
        "dtd_dv_ps_per_v": delay_slope(chain_list, steps[-1][0]),
    }
