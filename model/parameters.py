"""Block parameters of one corner and sample, from the model's own block simulations."""

import json
import os

from model import arbiter, line, noise, paths, pump, vernier


def measure(env):
    """Line, paths, Vernier and noise parameters, in ps, V and mV; also written to params.json."""
    spe = pump.static_phase_error_near_lock(env)
    line_params = line.measure(env, spe)
    vctrl = line_params["vctrl_v"]
    vernier_params = vernier.measure(env, vctrl)
    vernier_params["arbiter_offset_ps"] = arbiter.offsets(env, vctrl)
    params = {
        "corner": env.get("corner", ""),
        "seed": env.get("seed", ""),
        "static_phase_error_ps": spe,
        "line": line_params,
        "paths": paths.measure(env, vctrl),
        "vernier": vernier_params,
        "noise": noise.measure(env, vctrl),
    }
    with open(os.path.join(env["folder"], "params.json"), "w") as handle:
        json.dump(params, handle, indent=1)
    return params
