"""Random-jitter estimate of the injection-locked oscillator: an estimate from phase-noise
densities, not a simulation of noise in the time domain.

Free-running phase noise of each source (Hajimiri and Lee's impulse sensitivity function, ISF):
a charge dq at tank phase x moves the phase by Gq(x) dq, Gq = Gamma / q_max (rad/C, measured by
20 to 50 charge kicks in one transient). A source's current noise density at the cycle's bias
points (one-sided, from .noise) is S(f, x) = Sw(x) + Kf(x) / f. Taking the noise as one process
modulated over the cycle, its single-sideband phase noise at offset f is

    L_white(f)   = mean_x(Gq(x)^2 Sw(x))          / (2 (2 pi f)^2)
    L_flicker(f) = mean_x(Gq(x) sqrt(Kf(x)))^2 / f / (2 (2 pi f)^2)

(white noise reaches the phase through every harmonic of Gq, flicker only through its mean), times
the count of like, uncorrelated sources.

Locked (first-order injection, corner fc = -dg/dtheta x fref / 2 pi at the lock point):
    VCO sources    L x f^2 / (f^2 + fc^2)                 high-passed by the injection
                   x f^2 / (f^2 + ft^2)                   and by the tracking loop (ft, if given)
    reference      L_ref = (2 pi f0 s_ref)^2 / (2 (f2 - f1)),  flat over the band, the reference's
                   rms s_ref (100 fs, 10 kHz - 100 MHz) multiplied up to f0 (same time jitter),
                   x fc^2 / (f^2 + fc^2)                  low-passed by the injection
    wander         tracking steps as a random telegraph of +-step/2 at `rate` changes a second:
                   L = (2 pi f0)^2 (step/2)^2 4 rate / (4 rate^2 + (2 pi f)^2)
    tracking steps under a steady temperature slew: df drifts at slew x drift (Hz/s), the lock
                   phase follows it and jumps back by one split step's phase step at each code
                   change, rate = slew x |drift| / df_step a second: a sawtooth of step peak-to-
                   peak at that rate, through the injection's pull-in (first order, corner fc).
                   Its lines at n x rate each carry step / (pi n sqrt 2) rms x |1 / (1 + j n rate
                   / fc)|; those inside the band add in power:
                   rms_steps^2 = sum_n (step / (pi n))^2 / 2 / (1 + (n rate / fc)^2)
    floors         flat added sources (buffers), dBc/Hz, not shaped
    rj = sqrt(2 integral_{f1}^{f2} L df + rms_steps^2) / (2 pi f0)

The fit's "rj" section (written by the model bench), per mode:
    {"isf_theta_rad": [..], "isf_rad_per_c": [..],             tank node's Gq over the cycle
                                     (or "isf": [Gamma ..] with "q_max_c": ..)
     "sources": [{"name": .., "theta_rad": [bias points], "psd_white_a2_hz": [..],
                  "kf_a2": [..] (optional), "count": 1, "isf_rad_per_c": [..] (optional, on
                  isf_theta_rad: the source's own node)}, ..],
     "f_track_hz": 0.0, "wander": {"step_s": .., "rate_hz": ..}, "floors_dbc_hz": {name: ..},
     "steps": {"step_s": .., "rate_hz": ..},               tracking steps (estimate())
     "drift_hz_per_k": .., "slew_k_per_s": 1000.0}          their inputs (estimate_from_fit())
and at its top "ref_rms_s" (100e-15) and "band_hz" ([1e4, 1e8]). Phases are the injector bench's:
rad after a rising zero crossing of v(a1) - v(b1). The wander's step is model.edge.tracking_step_s,
its rate the split-code changes a second of a steady-state tracking run (SkipTracker). The steps'
step is model.edge.tracking_step_s too; their rate comes from the VCO's free-running drift per
kelvin at fixed codes (the model bench's tank-deck runs at the corner's temperature and a few
kelvin away) at Ditmo's stated temperature slew, over the split step at c_ref. Missing or
non-finite inputs raise ValueError: no estimate is made from them.

    estimate(rj_mode, f0_hz, fc_hz, ref_rms_s=100e-15, band_hz=(1e4, 1e8)) -> Estimate
    estimate_from_fit(fit, mode="hi") -> Estimate     fc from model.edge.lock_range, steps
                                                       from the measured drift per kelvin
    steps_rms(step_s, rate_hz, fc_hz, band_hz) -> s    the tracking steps' jitter in the band
    curves_dbc(est) -> {name: dBc/Hz array} on est.f_hz (free-running and locked, for a plot)
    isf_from_kicks(theta_rad, dphi_rad, dq_c) -> (theta, Gq)
    fit_white_flicker(freq_hz, psd_a2_hz) -> (Sw, Kf)
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np

TWO_PI = 2 * math.pi


# ---------------------------------------------------------------------------------------------
# Inputs


def _finite(name: str, x) -> np.ndarray:
    a = np.asarray(x, dtype=float)
    if a.ndim != 1 or a.size == 0 or not np.all(np.isfinite(a)):
        raise ValueError(f"{name}: needs a non-empty one-dimensional array of finite numbers")
    return a


def isf_from_kicks(theta_rad, dphi_rad, dq_c) -> tuple[np.ndarray, np.ndarray]:
    """Gq = dphi / dq (rad/C) of charge kicks at tank phases theta, sorted over [0, 2 pi)."""
    th = np.mod(_finite("theta_rad", theta_rad), TWO_PI)
    dphi = _finite("dphi_rad", dphi_rad)
    if th.size != dphi.size or th.size < 8:
        raise ValueError(f"{th.size} kick phases and {dphi.size} phase shifts: need >= 8 pairs")
    if not (math.isfinite(dq_c) and dq_c != 0):
        raise ValueError(f"kick charge {dq_c!r} C")
    order = np.argsort(th)
    return th[order], dphi[order] / dq_c


def fit_white_flicker(freq_hz, psd_a2_hz) -> tuple[float, float]:
    """S(f) = Sw + Kf / f, least squares on a source's one-sided noise density (A^2/Hz) at a bias
    point, weighted relatively (each point counts by its own size)."""
    f = _finite("freq_hz", freq_hz)
    s = _finite("psd_a2_hz", psd_a2_hz)
    if f.size != s.size or f.size < 2 or np.any(f <= 0) or np.any(s <= 0):
        raise ValueError("need >= 2 positive frequencies and densities of equal count")
    a = np.column_stack([np.ones_like(f), 1 / f]) / s[:, None]
    (sw, kf), *_ = np.linalg.lstsq(a, np.ones_like(s), rcond=None)
    return float(max(sw, 0.0)), float(max(kf, 0.0))


def _on_grid(theta_pts, values, grid) -> np.ndarray:
    """Values at bias points over the cycle, periodically interpolated onto the ISF's grid."""
    th = np.mod(_finite("theta_rad", theta_pts), TWO_PI)
    v = _finite("values", values)
    if th.size != v.size:
        raise ValueError(f"{th.size} bias points, {v.size} values")
    order = np.argsort(th)
    return np.interp(grid, th[order], v[order], period=TWO_PI)


# ---------------------------------------------------------------------------------------------
# Phase noise


def free_running_l(f_hz, gq_grid, sw_grid, kf_grid=None, count: int = 1) -> np.ndarray:
    """Free-running single-sideband phase noise (1/Hz, linear) of one source: see the module."""
    f = np.asarray(f_hz, dtype=float)
    w = TWO_PI * f
    white = np.mean(gq_grid ** 2 * sw_grid) / (2 * w ** 2)
    flicker = 0.0
    if kf_grid is not None:
        flicker = np.mean(gq_grid * np.sqrt(kf_grid)) ** 2 / f / (2 * w ** 2)
    return count * (white + flicker)


def injection_highpass(f_hz, fc_hz) -> np.ndarray:
    f = np.asarray(f_hz, dtype=float)
    return f ** 2 / (f ** 2 + fc_hz ** 2)


def reference_l(f_hz, f0_hz, ref_rms_s, band_hz, fc_hz) -> np.ndarray:
    """The reference's flat phase noise at f0 (its rms over the band), low-passed by injection."""
    f1, f2 = band_hz
    level = (TWO_PI * f0_hz * ref_rms_s) ** 2 / (2 * (f2 - f1))
    return level * (1 - injection_highpass(f_hz, fc_hz))


def wander_l(f_hz, f0_hz, step_s, rate_hz) -> np.ndarray:
    """Tracking steps as a random telegraph of +-step/2 at rate_hz changes a second."""
    f = np.asarray(f_hz, dtype=float)
    if rate_hz <= 0 or step_s == 0:
        return np.zeros_like(f)
    a = step_s / 2
    return (TWO_PI * f0_hz) ** 2 * a ** 2 * 4 * rate_hz / (4 * rate_hz ** 2 + (TWO_PI * f) ** 2)


STEP_LINES_CHUNK = 1_000_000


def steps_rms(step_s: float, rate_hz: float, fc_hz: float, band_hz=(1e4, 1e8)) -> float:
    """rms time jitter (s) in the band of a sawtooth of step_s peak-to-peak at rate_hz seen
    through a first-order low-pass at fc_hz: the sum over its lines n rate inside the band of
    (step / (pi n))^2 / 2 / (1 + (n rate / fc)^2), square-rooted."""
    if not all(math.isfinite(x) for x in (step_s, rate_hz, fc_hz)):
        raise ValueError(f"steps: step {step_s!r} s, rate {rate_hz!r} Hz, fc {fc_hz!r} Hz")
    if rate_hz < 0 or fc_hz <= 0:
        raise ValueError(f"steps: rate {rate_hz!r} Hz must be >= 0 and fc {fc_hz!r} Hz > 0")
    if rate_hz == 0 or step_s == 0:
        return 0.0
    f1, f2 = band_hz
    n1 = max(1, math.ceil(f1 / rate_hz - 1e-9))
    n2 = math.floor(f2 / rate_hz + 1e-9)
    total = 0.0
    for a in range(n1, n2 + 1, STEP_LINES_CHUNK):
        n = np.arange(a, min(a + STEP_LINES_CHUNK, n2 + 1), dtype=float)
        total += float(np.sum(1.0 / n ** 2 / (1.0 + (n * rate_hz / fc_hz) ** 2)))
    return abs(step_s) / math.pi * math.sqrt(total / 2)


def integrate_rj(f_hz, l_lin, f0_hz) -> float:
    """rms jitter (s) of a single-sideband phase noise over f: sqrt(2 int L df) / (2 pi f0),
    trapezoids in log f (the grid is logarithmic)."""
    f = np.asarray(f_hz, dtype=float)
    y = np.asarray(l_lin, dtype=float) * f                  # L df = L f dln f
    area = float(np.sum((y[1:] + y[:-1]) / 2 * np.diff(np.log(f))))
    return math.sqrt(2 * area) / (TWO_PI * f0_hz)


@dataclass
class Estimate:
    """The RJ estimate: per-source curves on f_hz (1/Hz, linear), free-running and locked."""
    f_hz: np.ndarray
    f0_hz: float
    fc_hz: float
    free: dict = field(default_factory=dict)       # VCO sources, free-running
    locked: dict = field(default_factory=dict)     # every contribution, as it reaches the output
    rj_s: float = float("nan")
    rj_by_source_s: dict = field(default_factory=dict)
    steps: dict = field(default_factory=dict)      # step_s, rate_hz of the tracking steps
    label: str = "estimate"


def _gq(rj_mode: dict) -> np.ndarray:
    """The tank node's Gq, rad/C: isf_rad_per_c, or a normalised isf (Gamma) over q_max_c."""
    if "isf_rad_per_c" in rj_mode:
        return _finite("isf_rad_per_c", rj_mode["isf_rad_per_c"])
    q = float(rj_mode.get("q_max_c", float("nan")))
    if not (math.isfinite(q) and q > 0):
        raise ValueError("rj inputs need isf_rad_per_c, or isf with q_max_c > 0")
    return _finite("isf", rj_mode["isf"]) / q


def estimate(rj_mode: dict, f0_hz: float, fc_hz: float, ref_rms_s: float = 100e-15,
             band_hz=(1e4, 1e8), points_per_decade: int = 400) -> Estimate:
    """The RJ estimate of one mode from its "rj" inputs (see the module), at f0 with the
    injection's corner fc."""
    if not rj_mode or "sources" not in rj_mode or not rj_mode["sources"]:
        raise ValueError("rj inputs without noise sources: no estimate")
    if not (fc_hz > 0 and f0_hz > 0):
        raise ValueError(f"fc {fc_hz!r} Hz and f0 {f0_hz!r} Hz must be > 0")
    f1, f2 = band_hz
    n = int(points_per_decade * math.log10(f2 / f1)) + 1
    f = np.logspace(math.log10(f1), math.log10(f2), n)
    grid = np.mod(_finite("isf_theta_rad", rj_mode["isf_theta_rad"]), TWO_PI)
    order = np.argsort(grid)
    grid = grid[order]
    gq_tank = _gq(rj_mode)[order]
    if gq_tank.size != grid.size:
        raise ValueError("isf_rad_per_c and isf_theta_rad differ in length")
    est = Estimate(f_hz=f, f0_hz=f0_hz, fc_hz=fc_hz)
    hp = injection_highpass(f, fc_hz)
    ft = float(rj_mode.get("f_track_hz", 0.0))
    if ft > 0:
        hp = hp * injection_highpass(f, ft)
    for src in rj_mode["sources"]:
        name = src["name"]
        gq = gq_tank if src.get("isf_rad_per_c") is None else \
            _finite(f"{name}: isf_rad_per_c", src["isf_rad_per_c"])[order]
        sw = _on_grid(src["theta_rad"], src["psd_white_a2_hz"], grid)
        kf = None
        if src.get("kf_a2") is not None:
            kf = _on_grid(src["theta_rad"], src["kf_a2"], grid)
        est.free[name] = free_running_l(f, gq, sw, kf, int(src.get("count", 1)))
        est.locked[name] = est.free[name] * hp
    est.locked["reference"] = reference_l(f, f0_hz, ref_rms_s, band_hz, fc_hz)
    w = rj_mode.get("wander") or {}
    if w:
        est.locked["tracking wander"] = wander_l(f, f0_hz, float(w["step_s"]), float(w["rate_hz"]))
    for name, dbc in (rj_mode.get("floors_dbc_hz") or {}).items():
        est.locked[name] = np.full_like(f, 10 ** (float(dbc) / 10))
    total = sum(est.locked.values())
    est.rj_by_source_s = {k: integrate_rj(f, v, f0_hz) for k, v in est.locked.items()}
    st = rj_mode.get("steps") or {}
    rms_steps = 0.0
    if st:
        est.steps = {"step_s": float(st["step_s"]), "rate_hz": float(st["rate_hz"])}
        rms_steps = steps_rms(est.steps["step_s"], est.steps["rate_hz"], fc_hz, band_hz)
        est.rj_by_source_s["tracking steps"] = rms_steps
    est.rj_s = math.sqrt(integrate_rj(f, total, f0_hz) ** 2 + rms_steps ** 2)
    return est


def step_inputs(fit: dict, mode: str) -> dict:
    """The tracking steps of a mode under the stated temperature slew: step_s (one split step's
    phase step, model.edge.tracking_step_s), rate_hz = slew x |drift| / df_step (df_step: one
    split step at c_ref, split 63), and the drift and slew they came from."""
    from model import edge
    rj_mode = (fit.get("rj") or {}).get(mode) or {}
    drift = float(rj_mode.get("drift_hz_per_k", float("nan")))
    slew = float(rj_mode.get("slew_k_per_s", float("nan")))
    if not (math.isfinite(drift) and math.isfinite(slew) and slew > 0):
        raise ValueError(f"mode {mode}: the fit has no measured drift per kelvin and slew "
                         f"(drift_hz_per_k {drift!r}, slew_k_per_s {slew!r}): no step rate")
    c = int(fit["modes"][mode]["c_ref"])
    df_step = abs(edge.free_running_hz(fit, mode, c, edge.SPLIT_MID)
                  - edge.free_running_hz(fit, mode, c, edge.SPLIT_MID + 1))
    if not df_step > 0:
        raise ValueError(f"mode {mode}: the split step at coarse {c} is {df_step!r} Hz")
    return {"step_s": edge.tracking_step_s(fit, mode), "rate_hz": slew * abs(drift) / df_step,
            "df_step_hz": df_step, "drift_hz_per_k": drift, "slew_k_per_s": slew}


def estimate_from_fit(fit: dict, mode: str = "hi") -> Estimate:
    """The estimate of a mode from a fit: f0 = ratio fref, fc from g's slope at the lock point,
    the tracking steps from the measured drift per kelvin at the stated slew."""
    from model import edge
    rj = fit.get("rj") or {}
    if mode not in rj:
        raise ValueError(f"the fit has no rj inputs for mode {mode!r}")
    f0 = edge.target_hz(fit, mode)
    fc = edge.lock_range(fit, mode).fl_slope_hz
    st = step_inputs(fit, mode)
    inputs = {**rj[mode], "steps": {"step_s": st["step_s"], "rate_hz": st["rate_hz"]}}
    return estimate(inputs, f0, fc, float(rj.get("ref_rms_s", 100e-15)),
                    tuple(rj.get("band_hz", (1e4, 1e8))))


def curves_dbc(est: Estimate) -> dict:
    """Phase noise by source in dBc/Hz on est.f_hz, for a plot: "<name> (free)" for each VCO
    source free-running, "<name>" as it reaches the output, and "total"."""
    out = {f"{k} (free)": 10 * np.log10(np.maximum(v, 1e-300)) for k, v in est.free.items()}
    out.update({k: 10 * np.log10(np.maximum(v, 1e-300)) for k, v in est.locked.items()})
    out["total"] = 10 * np.log10(sum(est.locked.values()))
    return out
