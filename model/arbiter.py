"""Offsets of the four stage arbiters, each found by bisection on its own FAST edge."""

from model import sim

ARBITERS = 4
# An arbiter's offset sigma is 3.2 ps at ss, and one of ten ss samples put an offset beyond 10 ps,
# so the window is 30 ps each way; eight halvings of it leave the flip point within 0.12 ps
WINDOW_PS = 30
ITERATIONS = 8
MAX_STEP_PS = 10

# one run: RSTB arms, a lap in which SLOW wins by 250 ps, then the lap under test
ARM_NS = 0.05
LAP1_NS = 0.1
LAP2_NS = 1.1
READ_NS = 1.7
PULSE_PS = 400
EDGE_PS = 50


def stage_loads(node, stage):
    """What a Vernier cell output carries besides its arbiter: the next cell's input (the loop
    head's gate after stage 4), the cell's own hold inverter, dummies, a lap counter clock on
    stages 2 and 4, and the wire outside the core."""
    lines = [f"xh{node} vdda 0 {node} tdc_gload"]
    if stage < 4:
        lines.append(f"xn{node} vdda 0 {node} tdc_inload")
    else:
        lines.append(f"xn{node} vdda 0 {node} tdc_gload")
    dummies = {1: 2, 2: 2, 3: 2, 4: 3}[stage]
    lines += [f"xg{node}{k} vdda 0 {node} tdc_gload" for k in range(dummies)]
    if stage in (2, 4):
        lines.append(f"cw{node} {node} 0 10f")
    return lines


def source(name, lap2_ps, vdd):
    """Inverted pulse for a driver: its output rises at LAP1 (slow) or 250 ps later (fast) and
    again lap2_ps after the slow lap-2 edge."""
    return f"v{name} src{name} 0 pulse({vdd} 0 {pulse_args(name, lap2_ps)})"


def pulse_args(name, lap2_ps):
    first_ps = LAP1_NS * 1000 + (250 if name.startswith("f") else 0)
    second_ps = LAP2_NS * 1000 + (lap2_ps if name.startswith("f") else 0)
    return f"{first_ps}e-12 {EDGE_PS}e-12 {EDGE_PS}e-12 {PULSE_PS - EDGE_PS}e-12 {second_ps - first_ps}e-12"


def deck(env):
    vdd = env["vdd"]
    half = vdd / 2
    lines = ["* Arbiters: offset of each, bisection on the FAST edge of the lap under test", f".param vdd={vdd}"]
    lines += sim.includes(env)
    lines += [f"vdda vdda 0 {vdd}", f"vrst rsrc 0 pwl(0 0 {ARM_NS}n 0 {ARM_NS + 0.02}n {vdd})",
              "rrst rsrc rstb 50"]
    for j in range(1, ARBITERS + 1):
        for side in ("s", "f"):
            name = f"{side}{j}"
            # The driver's 7 um pull-up gives the 30 ps rise (20 to 80%) of a Vernier cell's
            # output at tt; the cell's own 12 um pfet, gated by its slower node a, is no faster.
            lines += [
                source(name, 0, vdd),
                f"r{name} src{name} g{name} 50",
                f"xmp{name} {name} g{name} vdda vdda sky130_fd_pr__pfet_01v8 W=7 L=0.15 nf=1 "
                "ad=2.03 as=2.03 pd=14.58 ps=14.58",
                f"xmn{name} {name} g{name} 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 "
                "ad=0.58 as=0.58 pd=4.58 ps=4.58",
            ]
            lines += stage_loads(name, j)
        lines += [f"xa{j} vdda 0 s{j} f{j} rstb q{j} tdc_arbiter", f"xlq{j} vdda 0 q{j} tdc_load",
                  f"cwq{j} q{j} 0 5f"]
    saved = " ".join(f"v(s{j}) v(f{j}) v(q{j})" for j in range(1, ARBITERS + 1))
    lines += [
        ".control",
        "set num_threads=1",
        sim.OPERATING_POINT,
        f"save {saved}",
        "let lo = vector(4)",
        "let hi = vector(4)",
        "let x = vector(4)",
        "let j = 0",
        "while j < 4",
        f"  let lo[j] = {-WINDOW_PS}e-12",
        f"  let hi[j] = {WINDOW_PS}e-12",
        "  let j = j + 1",
        "end",
        "let ts = -1",
        "let tf = -1",
        "let qread = -1",
        "let xa = 0",
        "let second = 0",
        "let n = 0",
        f"while n < {ITERATIONS}",
    ]
    for j in range(1, ARBITERS + 1):
        first_ps = LAP1_NS * 1000 + 250
        lines += [
            f"  let x[{j - 1}] = (lo[{j - 1}] + hi[{j - 1}]) / 2",
            f"  let second = {LAP2_NS}e-9 + x[{j - 1}] - {first_ps}e-12",
            f"  alter @vf{j}[pulse] = [ {vdd} 0 {first_ps}e-12 {EDGE_PS}e-12 {EDGE_PS}e-12 "
            f"{PULSE_PS - EDGE_PS}e-12 $&second ]",
        ]
    lines += [f"  tran 5p {READ_NS + 0.02}n 0 {MAX_STEP_PS}p"]
    for j in range(1, ARBITERS + 1):
        lines += [
            "  let ts = -1",
            "  let tf = -1",
            "  let qread = -1",
            "  let qfirst = -1",
            f"  meas tran ts when v(s{j})={half} rise=2",
            f"  meas tran tf when v(f{j})={half} rise=2",
            f"  meas tran qfirst find v(q{j}) at={LAP2_NS - 0.05}n",
            f"  meas tran qread find v(q{j}) at={READ_NS}n",
            "  if ts < 0 or tf < 0 or qread < -0.5 or qfirst < -0.5",
            f'    echo "arbiter {j}: a measure failed"',
            "    quit 1",
            "  end",
            f"  if qfirst > {half}",
            f'    echo "arbiter {j}: Q rose in the lap that SLOW wins"',
            "    quit 1",
            "  end",
            "  let xa = (tf - ts) * 1e12",
            f"  echo \"arbiter_event {j} $&xa $&qread\"",
            f"  if qread > {half}",
            f"    let lo[{j - 1}] = x[{j - 1}]",
            "  else",
            f"    let hi[{j - 1}] = x[{j - 1}]",
            "  end",
        ]
    lines += ["  let n = n + 1", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def events(log_text):
    """{arbiter: [(fast - slow at the pins in ps, fired)]} from the log."""
    found = {}
    for number, lead, level in sim.tagged_rows(log_text, "arbiter_event", 3):
        found.setdefault(number, []).append((lead, level))
    return found


def flip_point(points, half):
    """The fast - slow lead at which Q flips: midway between the largest lead that fired and the
    smallest that did not. A fire above a miss is a broken arbiter or a broken bench."""
    fired = [lead for lead, level in points if level > half]
    missed = [lead for lead, level in points if level <= half]
    if not fired or not missed:
        raise sim.SimError("the offset lies outside the searched window")
    if max(fired) >= min(missed):
        raise sim.SimError("an arbiter fired at a larger fast - slow lead than one it missed")
    return (max(fired) + min(missed)) / 2


def offsets(env, vctrl_v):
    """Fast - slow edge time (ps, at the arbiter's pins) below which each arbiter fires.

    The inputs come from 50 ohm sources through copies of the cells' output stage, so vctrl_v
    sets nothing here yet.
    """
    del vctrl_v
    log = sim.run_deck(env, deck(env), "arbiter")
    found = events(log)
    if sorted(found) != list(range(1, ARBITERS + 1)):
        raise sim.SimError("the arbiter run logged events for the wrong arbiters")
    return [flip_point(found[j], env["vdd"] / 2) for j in range(1, ARBITERS + 1)]
