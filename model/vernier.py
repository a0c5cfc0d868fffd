"""Stage gains and cell delays of the looped Vernier, from one conversion that runs all four laps."""

import os

from model import edges, sim

LAPS = 4
STAGES = 4
DELTA_PS = 350
INJECT_NS = 0.2
RUN_NS = 5.2
MAX_STEP_PS = 10

SLOW = ["startf"] + [f"xv.s{j}" for j in range(1, STAGES + 1)]
FAST = ["stopf"] + [f"xv.f{j}" for j in range(1, STAGES + 1)]


def deck(env, vctrl_v):
    vdd = env["vdd"]
    start = f"pwl(0 0 {INJECT_NS}n 0 {INJECT_NS + 0.05}n {vdd} {INJECT_NS + 1}n {vdd} {INJECT_NS + 1.05}n 0)"
    stop_ns = INJECT_NS + DELTA_PS / 1000
    stop = f"pwl(0 0 {stop_ns}n 0 {stop_ns + 0.05}n {vdd} {stop_ns + 1}n {vdd} {stop_ns + 1.05}n 0)"
    nodes = " ".join(f"v({name})" for name in SLOW + FAST)
    lines = ["* Vernier: one conversion with START_F far ahead of STOP_F, so all four laps run",
             f".param vdd={vdd}"]
    lines += sim.includes(env, ["tdc_vernier"])
    lines += [
        f"vdda vdda 0 {vdd}",
        f"vctl vctrl 0 {vctrl_v}",
        f"vrst rsrc 0 pwl(0 0 0.05n 0 0.1n {vdd})",
        "rrst rsrc rstb 50",
        # launch cells as the converter's, on the replica's low-current bias
        f"vsa sa 0 {start}",
        f"vsb sb 0 {stop}",
        "rsa sa mrep 50",
        "rsb sb msel 50",
        "xbr vdda 0 vctrl vpr tdc_cbias_low",
        "xls vdda 0 mrep startf vpr tdc_dcell",
        "xlf vdda 0 msel stopf vpr tdc_dcell",
        "cw2 startf 0 10f",
        "cw3 stopf 0 10f",
        "xv vdda 0 rstb vctrl startf stopf a0 a1 a2 a3 la0 la1 lb0 lb1 cy vdone armb tdc_vernier",
        ".control",
        "set num_threads=1",
        sim.OPERATING_POINT,
        *edges.WRDATA_SETTINGS,
        f"save {nodes} v(vdone)",
        f"tran 5p {RUN_NS}n 0 {MAX_STEP_PS}p",
        f"wrdata vernier_edges.txt {nodes} v(vdone)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def chain_edges(table, names, half, laps=LAPS):
    """Rising edges of one edge followed round a loop: [injected, lap 1 stages, lap 2 stages, ...]."""
    time = edges.column(table, "time")
    lists = [edges.crossings(time, edges.column(table, f"v({name})"), half) for name in names]
    found = edges.follow(lists[:1], 0.0)
    for lap in range(1, laps + 1):
        for name, crossings in zip(names[1:], lists[1:]):
            try:
                found.append(edges.first_after(crossings, found[-1]))
            except sim.SimError:
                raise sim.SimError(f"{name} has no edge in lap {lap} after {found[-1] * 1e12:.0f} ps: the loop "
                                   "stopped, so this sample does not convert") from None
    return found


def stage_gains(slow, fast, stages=STAGES):
    """gain[L][j]: how much (fast - slow) shrank from the stage before to stage j + 1 of lap L + 1.

    slow and fast are [injected edge, then every stage of every lap in order].
    """
    if len(slow) != len(fast) or len(slow) < stages + 1 or (len(slow) - 1) % stages:
        raise sim.SimError("slow and fast edge lists must hold the injection and whole laps")
    lags = [f - s for s, f in zip(slow, fast)]
    drops = [before - after for before, after in zip(lags, lags[1:])]
    return [drops[k:k + stages] for k in range(0, len(drops), stages)]


def cell_delays(edges_in_order, stages=STAGES, first_lap=2):
    """Mean delay of each stage from the stage before it (the head included for stage 1), over
    the laps from first_lap on."""
    steps = [after - before for before, after in zip(edges_in_order, edges_in_order[1:])]
    laps = [steps[k:k + stages] for k in range(0, len(steps), stages)]
    later = laps[first_lap - 1:]
    if not later or any(len(lap) != stages for lap in later):
        raise sim.SimError("too few whole laps for the cell delays")
    return [sum(lap[j] for lap in later) / len(later) for j in range(stages)]


def measure(env, vctrl_v):
    sim.run_deck(env, deck(env, vctrl_v), "vernier")
    table = edges.read_table(os.path.join(env["folder"], "vernier_edges.txt"))
    half = env["vdd"] / 2
    slow = chain_edges(table, SLOW, half)
    fast = chain_edges(table, FAST, half)
    if any(f <= s for s, f in zip(slow, fast)):
        raise sim.SimError("a fast edge caught up with its slow edge, so the laps did not all run")
    slow_ps = [t * 1e12 for t in slow]
    fast_ps = [t * 1e12 for t in fast]
    gains = stage_gains(slow_ps, fast_ps)
    later = [gain for lap in gains[1:] for gain in lap]
    return {
        "gain_ps": gains,
        "td_slow_ps": cell_delays(slow_ps),
        "td_fast_ps": cell_delays(fast_ps),
        "t_res_ps": sum(later) / len(later),
    }
