"""Deterministic jitter read against the settled clock: the settle's own drift, fitted on the
skip-free cycles before the window, removed from the window's edges (Ditmo architecture, Sign-off
in CI). How and why: doc/loop_bench.md, "The deterministic-jitter run"."""
from __future__ import annotations

import math

import numpy as np

from model import measure

FIT_RMS = 0.1e-12        # a drift fit worse than this (s rms) is not used
HOLDOUT = 5              # the fit's last cycles, predicted from the ones before as a check


def drift_fit(phases: np.ndarray) -> dict:
    """The tank's phase before each injected edge over the skip-free settle (s, one a cycle, from
    the first injected edge), fitted as L + A r1^k + B r2^k: the slow approach to lock and the
    pulses building their kick into the swing. r1 and r2 on a grid, L, A and B by least squares;
    one exponential where r1 = r2 leaves nothing. Returns L, A, r1, B, r2 and the rms residual."""
    p = np.asarray(phases, dtype=float)
    if p.size < 8 or not np.all(np.isfinite(p)):
        raise measure.WaveformError(f"drift fit: {p.size} phases, at least 8 finite ones needed")
    k = np.arange(p.size)
    best = None
    for r1 in np.linspace(0.80, 0.9995, 160):
        for r2 in np.linspace(0.30, 0.95, 66):
            if r2 > r1 - 0.005:
                continue
            a = np.column_stack([np.ones(k.size), r1 ** k, r2 ** k])
            c, *_ = np.linalg.lstsq(a, p, rcond=None)
            err = float(np.sum((a @ c - p) ** 2))
            if best is None or err < best[0]:
                best = (err, c, r1, r2)
    err, c, r1, r2 = best
    return dict(L=float(c[0]), A=float(c[1]), r1=float(r1), B=float(c[2]), r2=float(r2),
                rms=math.sqrt(err / p.size))


def trajectory(fit: dict, k) -> np.ndarray:
    """The fitted phase at cycle k (fractional cycles allowed), s."""
    k = np.asarray(k, dtype=float)
    return fit["L"] + fit["A"] * fit["r1"] ** k + fit["B"] * fit["r2"] ** k


def holdout_error(phases: np.ndarray, n: int = HOLDOUT) -> float:
    """The largest miss of the fit to all but the last n phases on those n, s: how well the fit
    carries past the cycles it saw."""
    p = np.asarray(phases, dtype=float)
    fit = drift_fit(p[:-n])
    return float(np.max(np.abs(trajectory(fit, np.arange(p.size - n, p.size)) - p[-n:])))


def drift_ppm(fit: dict, k0: float, cycles: int, tref: float) -> float:
    """The fitted drift over cycles k0 .. k0 + cycles as a frequency error, ppm (a falling phase
    is an early, fast clock: > 0)."""
    move = float(trajectory(fit, k0 + cycles) - trajectory(fit, k0))
    return -move / (cycles * tref) * 1e6


def remove_drift(edges: np.ndarray, fit: dict, t0: float, k0: float, tref: float) -> np.ndarray:
    """Edge times less the fitted drift since the window's start: an edge at t is moved back by
    trajectory(k0 + (t - t0) / tref) - trajectory(k0), t0 the window's first reference edge and
    k0 its cycle in the fit's count."""
    e = np.asarray(edges, dtype=float)
    k = k0 + (e - t0) / tref
    return e - (trajectory(fit, k) - trajectory(fit, k0))


def rising_crossings(t: np.ndarray, v: np.ndarray, level: float) -> np.ndarray:
    """Times where v rises through level, linearly interpolated; any number, none included (the
    skip request of a run may rise once)."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.size != v.size or t.size < 2 or np.any(np.diff(t) <= 0) or not np.all(np.isfinite(v)):
        raise measure.WaveformError("rising crossings: a waveform without increasing times and "
                                    "finite values")
    i = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
