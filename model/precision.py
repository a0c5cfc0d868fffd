"""Single-shot precision: the code's scatter for intervals near one value, quantization included.

The jitter is an estimate from .noise: ngspice has no periodic noise analysis and its devices are
silent in a transient, so each cell's noise at its switching point over its slope stands in for
the noise of the clocked circuit.
"""

import numpy as np

from model.transfer import LSB_PS, PHASES

WINDOW_LSB = 8
POINTS = 1 << 16


def jitter_ps(noise, chosen_phase, f):
    """Rms timing noise of one conversion that launches STOP_F from phase chosen_phase with code f.

    The chosen edge has passed the P0 cell and chosen_phase line cells since its clock edge. The
    replica and the two launch cells add four cells on the low bias, and each Vernier stage up to f
    a slow and a fast cell. VCTRL noise moves them together, weighted by each path's sensitivity.
    """
    chosen_phase = np.asarray(chosen_phase)
    f = np.asarray(f)
    line_cells = chosen_phase + 1
    own = (line_cells * noise["line_cell_ps"] ** 2 + 4 * noise["replica_cell_ps"] ** 2
           + f * (noise["slow_cell_ps"] ** 2 + noise["fast_cell_ps"] ** 2))
    common = (line_cells * noise["dtd_dv_line_ps_per_v"] - 2 * noise["dtd_dv_replica_ps_per_v"]
              - f * (noise["dtd_dv_slow_ps_per_v"] - noise["dtd_dv_fast_ps_per_v"]))
    return np.sqrt(own + (common * noise["vctrl_mv"] * 1e-3) ** 2)


def single_shot(converter, noise, interval_ps, seed, window_lsb=WINDOW_LSB, points=POINTS):
    """(precision in LSB rms, mean jitter in ps) for intervals spread over a window around interval_ps.

    Each interval is converted once with its own noise draw. The spread of code - interval/LSB about
    its mean holds the quantization, the codes' widths inside the window and the jitter.
    """
    generator = np.random.default_rng(seed)
    half = window_lsb * LSB_PS / 2
    intervals = generator.uniform(interval_ps - half, interval_ps + half, points)
    _, f, _ = converter.convert(intervals)
    chosen = converter.slot(intervals + converter.stop_delay) + 3
    sigma = jitter_ps(noise, chosen % PHASES, f)
    noisy = intervals + sigma * generator.standard_normal(points)
    error = converter.codes(noisy) - intervals / LSB_PS
    return float(np.std(error)), float(np.sqrt(np.mean(sigma ** 2)))
