"""The converter's transfer function, built from the block parameters as the logic forms the code."""

import numpy as np

LSB_PS = 15.625
PERIOD_PS = 1000.0
PHASES = 4
STAGES = 16
CODE_MAX = 4095
RANGE_PS = 64000.0


class ModelError(ValueError):
    """Block parameters that cannot make a converter."""


class Converter:
    """Code of a START-to-STOP interval from the measured edges, paths and thresholds.

    Times are in ps from START's clock edge at its source. Phase edge k is phase k mod 4 of clock
    cycle k // 4; the clock re-anchors the line, so every cycle repeats the measured edges. A STOP
    at x falls in the slot of the latest edge k with E_k + d_{k mod 4} < x. The selector launches
    STOP_F from edge k + 3, so the Vernier sees

        delta = E_{k+3} - x + h_{(k+3) mod 4}

    and f is the first stage n whose threshold theta_n = G_n + o_n exceeds delta (16 when none
    does). The code is 16 (N - 2) - f with N = k + 3, clipped to 0..4095.
    """

    def __init__(self, params):
        phase = np.asarray(params["line"]["phase_ps"], dtype=float)
        if phase.shape != (PHASES + 1,) or np.any(np.diff(phase) <= 0):
            raise ModelError(f"phase edges must be five rising times, got {params['line']['phase_ps']}")
        if phase[PHASES - 1] - phase[0] >= PERIOD_PS:
            raise ModelError("phases P0 to P3 span more than a clock period")
        self.phase = phase[:PHASES]
        self.cell_ps = np.diff(phase)
        self.decision = self._four(params["paths"]["decision_ps"], "decision_ps")
        self.path = self._four(params["paths"]["path_ps"], "path_ps")
        gain = np.asarray(params["vernier"]["gain_ps"], dtype=float)
        if gain.shape != (PHASES, PHASES):
            raise ModelError(f"gain_ps must be 4 laps of 4 stages, got shape {gain.shape}")
        if not np.all(np.isfinite(gain)):
            raise ModelError("a Vernier stage gain is not finite")
        self.gain = gain.reshape(STAGES)
        self.offset = self._four(params["vernier"]["arbiter_offset_ps"], "arbiter_offset_ps")
        self.threshold = np.cumsum(self.gain) + np.tile(self.offset, PHASES)
        self.threshold_max = np.maximum.accumulate(self.threshold)
        self.stop_delay = float(params["paths"].get("stop_delay_ps", 0.0))

    @staticmethod
    def _four(values, name):
        array = np.asarray(values, dtype=float)
        if array.shape != (PHASES,) or not np.all(np.isfinite(array)):
            raise ModelError(f"{name} must be four finite values, got {values}")
        return array

    def edge(self, k):
        """Time of phase edge k."""
        k = np.asarray(k)
        return (k // PHASES) * PERIOD_PS + self.phase[k % PHASES]

    def slot(self, x):
        """Index of the latest phase edge that the samplers see before a STOP at x."""
        x = np.asarray(x, dtype=float)
        cycle = np.floor((x - self.phase[0]) / PERIOD_PS).astype(int)
        k = np.full(x.shape, -10**9)
        for back in range(-1, 2):
            for s in range(PHASES):
                candidate = (cycle + back) * PHASES + s
                seen = self.edge(candidate) + self.decision[s] < x
                k = np.where(seen & (candidate > k), candidate, k)
        return k

    def fine(self, delta):
        """First stage whose threshold exceeds delta, 16 if none."""
        stage = np.searchsorted(self.threshold_max, np.asarray(delta, dtype=float), side="right") + 1
        return np.minimum(stage, STAGES)

    def convert(self, interval_ps):
        """(code, f, delta) of each interval; code clips to 0..4095."""
        x = np.asarray(interval_ps, dtype=float) + self.stop_delay
        k = self.slot(x)
        chosen = k + 3
        delta = self.edge(chosen) - x + self.path[chosen % PHASES]
        f = self.fine(delta)
        code = np.clip(16 * (chosen - 2) - f, 0, CODE_MAX)
        return code, f, delta

    def codes(self, interval_ps):
        return self.convert(interval_ps)[0]

    def t_res(self):
        """Mean gain of the sixteen stages."""
        return float(np.mean(self.gain))


def ideal(interval_ps):
    return np.asarray(interval_ps, dtype=float) / LSB_PS
