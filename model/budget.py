"""Terms of the widest code at a slot boundary, against the budget of the widest code."""

import numpy as np

from model.precision import jitter_ps
from model.transfer import PERIOD_PS, PHASES, STAGES

SLOT_PS = PERIOD_PS / PHASES
WIDEST_CODE_PS = 31.25

# (term, what the budget allows, in words)
BUDGET = [
    ("base", "250 ps - 15 T_RES, at most 13 ps (T_RES at least 15.8 ps)"),
    ("fine", "fine threshold of code 15 (cells, arbiter, bias ratio), 2.6 ps sigma"),
    ("slots", "slot widths (line cells), 2 ps sigma"),
    ("phase", "phase paths (sampler and selector against the others), 1.5 ps sigma"),
    ("u", "common offset u, within 3 ps"),
    ("spe", "static phase error, within 3 ps"),
]


def boundary_terms(converter):
    """Width and terms (ps) of the f = 16 code that opens the slot after each of the four phases.

    That code runs from the samplers' decision at edge k to the STOP whose Vernier input falls to
    the fifteenth threshold, so its width is

        E_{k+3} - E_k + h_{k+3} - d_k - theta_15 = base + fine + slots + phase + u + spe

    with the static phase error taken out of the slot widths (it all lands in slot 3).
    """
    cells = converter.cell_ps
    spe = float(np.sum(cells) - PERIOD_PS)
    mean_cell = float(np.mean(cells))
    t_res = converter.t_res()
    theta15 = float(converter.threshold_max[STAGES - 2])
    u = 2 * SLOT_PS + float(np.mean(converter.path) - np.mean(converter.decision))
    rows = []
    for s in range(PHASES):
        span = [(s + i) % PHASES for i in range(3)]
        chosen = (s + 3) % PHASES
        terms = {
            "base": SLOT_PS - (STAGES - 1) * t_res,
            "fine": (STAGES - 1) * t_res - theta15,
            "slots": float(sum(cells[i] - mean_cell for i in span)),
            "phase": float((converter.path[chosen] - np.mean(converter.path))
                           - (converter.decision[s] - np.mean(converter.decision))),
            "u": u,
            "spe": 3 * spe / PHASES - (spe if PHASES - 1 in span else 0.0),
        }
        width = (converter.edge(s + 3) - converter.edge(s) + converter.path[chosen]
                 - converter.decision[s] - theta15)
        rows.append((s, float(width), terms, chosen))
    return rows


def widest_boundary(converter, noise):
    """(phase, width, terms, jitter) of the widest f = 16 boundary code."""
    rows = boundary_terms(converter)
    s, width, terms, chosen = max(rows, key=lambda row: row[1])
    jitter = float(jitter_ps(noise, chosen, STAGES)) if noise else float("nan")
    return s, width, terms, jitter
