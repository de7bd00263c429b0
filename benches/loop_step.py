"""The reference phase step (row step_model): the transistor's response from a stepped and an
unstepped twin of the tank deck, and the edge model's response to the same step at a fit. How and
why: doc/loop_bench.md, "The phase step"."""
from __future__ import annotations

import copy
import math

import numpy as np

from model import edge, measure

TWO_PI = 2 * math.pi
# The twins run this many half-lives at the restoring share of the phase response after the step:
# the tank deck's twins restored 0.8 of that share (ss, 6.0 GHz), and a response at half of it
# still recovers 58 % of the step in that time.
HALF_LIVES = 2.5
MIN_AFTER, MAX_AFTER = 16, 60
PRE_STEP_TOL = 0.05e-12  # the twins differ by less than this before the step (s)


def cycles_after(gain: float, half_lives: float = HALF_LIVES) -> int:
    """Reference cycles after the step that let the transistor recover half of it, with margin:
    half_lives half-lives at the phase response's restoring share `gain` a cycle."""
    if not 0.0 < gain < 1.0:
        raise ValueError(f"restoring share {gain:.4g} a cycle: no approach to lock")
    half = math.log(0.5) / math.log(1.0 - gain)
    return int(min(MAX_AFTER, max(MIN_AFTER, math.ceil(half * half_lives))))


def twin_response(stepped: np.ndarray, plain: np.ndarray, first: int, tvco: float) -> np.ndarray:
    """The transistor's step response: tank phase before each reference edge (s), stepped twin
    minus unstepped twin, from the stepped edge (index first of both arrays) on. The twins are one
    deck from one state, so before the step they must agree."""
    s, u = np.asarray(stepped, float), np.asarray(plain, float)
    if s.size != u.size or first < 1 or first >= s.size:
        raise measure.WaveformError(f"step twins: {s.size} and {u.size} phases, step at {first}")
    d = -((-(s - u) + tvco / 2) % tvco - tvco / 2)
    if not np.all(np.isfinite(d)):
        raise measure.WaveformError("step twins: a reference edge without a tank edge before it")
    before = float(np.max(np.abs(d[:first])))
    if before > PRE_STEP_TOL:
        raise measure.WaveformError(f"step twins differ by {before * 1e12:.3f} ps before the "
                                    f"step: not one state")
    return d[first:]


def minimal_fit(resp: dict, mode: str, f_free: float, ratio: int, fref: float,
                points: int = 72) -> dict:
    """A model/edge.py fit from the phase response alone: g(theta) from the tank deck's phase
    map, the placement's frequency, no edge template, all delays zero.

    The map gives the tank's phase p before each reference edge (s, a tank edge at p before the
    edge) and its move a cycle, dp = c + harmonics(p), at the slipping run's frequency f_beat.
    The injection's own part is dp + (f_beat - ratio fref) Tref Tvco. The model's phase theta is
    the VCO's at the pulse, 2 pi frac(Phi), so theta = -2 pi p / Tvco, and g > 0 moves edges
    earlier: g(theta) = -2 pi (injection's part of dp) / Tvco."""
    tvco = 1.0 / (ratio * fref)
    tref = 1.0 / fref
    theta = np.linspace(0.0, TWO_PI, points, endpoint=False)
    p = (-theta / TWO_PI * tvco) % tvco
    coef = np.asarray(resp["coef"], float)
    harm = np.zeros_like(p)
    for k in range(1, (coef.size - 1) // 2 + 1):
        w = k * TWO_PI / tvco
        harm += coef[2 * k - 1] * np.sin(w * p) + coef[2 * k] * np.cos(w * p)
    own = resp["c"] + harm + (resp["f_beat"] - ratio * fref) * tref * tvco
    g = -TWO_PI * own / tvco
    mode_fit = dict(ratio=ratio, coarse=[16], f_coarse_hz=[f_free], split=[edge.SPLIT_MID],
                    f_split_hz=[f_free], c_ref=16, g_theta_rad=theta.tolist(), g_rad=g.tolist(),
                    template_s=[0.0] * ratio, theta_pulse_s=0.0, div_delay_s=0.0,
                    ref_delay_s=0.0, det_offset_s=0.0)
    det = dict(dtc_base_s=0.0, dtc_c_step_s=[0.0] * 32, dtc_f_step_s=[0.0] * 64, noise_s=0.0,
               window_early_s=1e-9, window_late_s=1e-9, polarity=1)
    return dict(corner="bench", fref_hz=fref, modes={mode: mode_fit}, det=det,
                sat={mode: dict(code_max=15)})


def model_response(fit: dict, mode: str, step_s: float, cycles: int, df_hz: float) -> np.ndarray:
    """The edge model's step response in the twins' terms: started in lock at the free-running
    error df_hz, a stepped and an unstepped copy, the VCO's phase at each pulse as a tank phase
    (s, the transistor's sign), stepped minus unstepped, from the stepped edge on (cycles + 1
    values)."""
    model, codes = edge.locked_start(fit, mode, df_hz)
    plain, stepped = model, copy.deepcopy(model)
    stepped.ref_phase_s += step_s
    tvco = 1.0 / edge.target_hz(fit, mode)
    out = []
    for _ in range(cycles + 1):
        plain.run(1, codes)
        stepped.run(1, codes)
        d = (stepped.theta_last - plain.theta_last + math.pi) % TWO_PI - math.pi
        out.append(-d / TWO_PI * tvco)
    return np.asarray(out)


def step_error_pct(model: np.ndarray, transistor: np.ndarray, step_s: float) -> float:
    """The largest |model - transistor| over the cycles after the stepped edge, % of the step."""
    m, t = np.asarray(model, float), np.asarray(transistor, float)
    if m.size != t.size or m.size < 2:
        raise ValueError(f"step responses of {m.size} and {t.size} cycles")
    return float(np.max(np.abs(m[1:] - t[1:])) / abs(step_s) * 100)


def recovered_share(transistor: np.ndarray, step_s: float) -> float:
    """The share of the step the transistor has recovered by its last cycle (the response starts
    at -step_s at the stepped edge and returns toward 0)."""
    t = np.asarray(transistor, float)
    return float(1.0 - t[-1] / -step_s)
