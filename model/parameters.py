"""Block parameters of one corner and sample, from the model's own block simulations."""

import json
import os

from model import arbiter, line, noise, paths, vernier


def measure(env):
    """Line, paths, Vernier and noise parameters, in ps, V and mV; also written to params.json.

    The line servo aims P4 - P0 at one period plus the pump's static phase error, so that error is
    P4 - P0 - 1000 ps of the phases it returns.
    """
    line_params = line.measure(env)
    vctrl = line_params["vctrl_v"]
    vernier_params = vernier.measure(env, vctrl)
    vernier_params["arbiter_offset_ps"] = arbiter.offsets(env, vctrl)
    phase = line_params["phase_ps"]
    params = {
        "corner": env.get("corner", ""),
        "seed": env.get("seed", ""),
        "static_phase_error_ps": phase[4] - phase[0] - 1000.0,
        "line": line_params,
        "paths": paths.measure(env, vctrl),
        "vernier": vernier_params,
        "noise": noise.measure(env, vctrl),
    }
    with open(os.path.join(env["folder"], "params.json"), "w") as handle:
        json.dump(params, handle, indent=1)
    return params
