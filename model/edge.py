"""Edge-by-edge model of Ditmo: every VCO edge, the divider and the bang-bang detector, one
reference period at a time.

Equations (SI units; the VCO's phase Phi in cycles, its rising edges at whole Phi):
    free-running f     1/fv^2 = 1/fc(coarse)^2 + 1/fs(split)^2 - 1/fs(63)^2,  f = fv + temp_shift
                       (split = fine_a + fine_b; fc, fs linear in 1/f^2 between table points)
    reference edge k   t_k = t_(k-1) + 1 / (fref + ref_offset_hz), seen at t_k + ref_phase_s
    pulse              t_p = t_k + theta_pulse_s;  theta = 2 pi frac(Phi(t_p));
                       Phi += g(theta) / 2 pi
    VCO edge n         t_n = t_a + (n - Phi_a) / f + e(m),  (t_a, Phi_a) the last pulse or
                       reference edge, e the edge template, m the edges since the last pulse
    divided edge       every ratio-th VCO edge + div_delay_s
    detector zero      t_s = t_k + ref_delay_s + dtc(dtc_c, dtc_f) + det_offset_s
    dtc(c, f)          dtc_base_s + dtc_c_step_s[c] + dtc_f_step_s[f]
    decisions          x = polarity (t_div - t_s + noise), t_div the divided edge nearest t_s
                       (div_clk, a 50 % clock, sampled at t_s: late while it is still low),
                       one Gaussian draw of noise_s a sampler; bb_late = x > 0,
                       win_early = x < -window_early_s, win_late = x > window_late_s
Locked, g(theta) = -2 pi df Tref with df = f - ratio fref, and the edges drift by df Tref / f0 a
reference period.

The fit (one corner's block figures; model/fit_tt.json at tt) gives g, the edge template, the
tuning table, the delays and the DTC curve. template_s[0] belongs to the first VCO edge after the
pulse centre (an injector bench's template that starts at an edge before the pulse is rolled to
start there); edges past the template's end keep its last value until the next pulse. A window
or noise figure may be one number or one per mode ({"hi": .., "lo": ..}).
"""
from __future__ import annotations

import bisect
import math
from collections import deque
from dataclasses import dataclass, field

import numpy as np

from model import measure

TWO_PI = 2 * math.pi
SPLIT_MID = 63                     # split fine code of the coarse table (fine 32 + 31)
SPLIT_MAX = 126


# ---------------------------------------------------------------------------------------------
# Codes in, decisions out


@dataclass
class Codes:
    coarse: int = 16
    fine_a: int = 32
    fine_b: int = 31
    tail: int = 15
    mode_hi: int = 1
    inj_en: int = 0
    dtc_c: int = 16
    dtc_f: int = 32
    vco_en: int = 1
    skip: int = 0                  # skip request: ref_buf_inj drops one pulse as it rises

    @property
    def split(self) -> int:
        return self.fine_a + self.fine_b

    def with_split(self, s: int) -> "Codes":
        """The same codes at split code s: fine_a = ceil(s/2), fine_b = floor(s/2)."""
        s = min(max(int(s), 0), SPLIT_MAX)
        return Codes(**{**self.__dict__, "fine_a": (s + 1) // 2, "fine_b": s // 2})


@dataclass
class Step:
    """One entry per reference cycle of the run, in order."""
    bb_late: list[int]
    win_early: list[int]
    win_late: list[int]
    div_edges_s: list[float]
    sat_ok: int
    vco_edges_s: list[float]
    phase_err_s: list[float]
    ref_edges_s: list[float] = field(default_factory=list)   # reference edges of the run (pin)


# ---------------------------------------------------------------------------------------------
# The fit's curves


def mode_name(mode_hi: int) -> str:
    return "hi" if mode_hi else "lo"


def _inv_sq(f):
    return 1.0 / np.asarray(f, dtype=float) ** 2


def _interp_lin(x, xs, ys):
    """Linear interpolation in xs (sorted), extrapolated linearly beyond both ends."""
    xs = np.asarray(xs, dtype=float)
    ys = np.asarray(ys, dtype=float)
    if xs.size == 1:
        return float(ys[0])
    i = int(np.clip(np.searchsorted(xs, x) - 1, 0, xs.size - 2))
    return float(ys[i] + (ys[i + 1] - ys[i]) * (x - xs[i]) / (xs[i + 1] - xs[i]))


def free_running_hz(fit: dict, mode: str, coarse: int, split: int) -> float:
    """Free-running frequency at (coarse, split): capacitances add, so in 1/f^2
        1/f^2 = 1/fc(coarse)^2 + 1/fs(split)^2 - 1/fs(63)^2,
    fc and fs interpolated linearly in 1/f^2 from the tables (extrapolated beyond them)."""
    m = fit["modes"][mode]
    oc = np.argsort(m["coarse"])
    os_ = np.argsort(m["split"])
    c_x, c_y = np.asarray(m["coarse"], float)[oc], _inv_sq(m["f_coarse_hz"])[oc]
    s_x, s_y = np.asarray(m["split"], float)[os_], _inv_sq(m["f_split_hz"])[os_]
    inv = (_interp_lin(coarse, c_x, c_y) + _interp_lin(split, s_x, s_y)
           - _interp_lin(SPLIT_MID, s_x, s_y))
    return 1.0 / math.sqrt(inv)


def _det(fit: dict, key: str, mode: str) -> float:
    v = fit["det"][key]
    return float(v[mode]) if isinstance(v, dict) else float(v)


def dtc_s(fit: dict, dtc_c: int, dtc_f: int) -> float:
    """DTC delay: base plus the coarse and fine codes' steps above code 0."""
    d = fit["det"]
    return d["dtc_base_s"] + d["dtc_c_step_s"][int(dtc_c)] + d["dtc_f_step_s"][int(dtc_f)]


def _g_table(fit: dict, mode: str) -> tuple[np.ndarray, np.ndarray]:
    m = fit["modes"][mode]
    th = np.mod(np.asarray(m["g_theta_rad"], float), TWO_PI)
    order = np.argsort(th)
    return th[order], np.asarray(m["g_rad"], float)[order]


def g_of(fit: dict, mode: str, theta):
    """g(theta), rad (> 0: edges earlier): periodic linear interpolation of the fit's points."""
    th, g = _g_table(fit, mode)
    return np.interp(np.mod(theta, TWO_PI), th, g, period=TWO_PI)


@dataclass
class LockRange:
    df_min_hz: float          # lock holds for df_min <= df <= df_max (df = f_free - ratio fref)
    df_max_hz: float
    fl_hz: float              # one-sided lock range (max g - min g) / 2 x fref / 2 pi
    fc_hz: float              # centre of the range
    theta0_rad: float         # stable zero of g (df = 0)
    slope: float              # dg/dtheta there (< 0)
    fl_slope_hz: float        # -slope x fref / 2 pi: the injection's first-order corner


def _descending_crossings(th, g, target):
    """(theta, slope) where the periodic piecewise-linear g falls through target."""
    th2 = np.append(th, th[0] + TWO_PI)
    g2 = np.append(g, g[0]) - target
    out = []
    for i in range(th.size):
        a, b = g2[i], g2[i + 1]
        if a >= 0 > b:
            slope = (b - a) / (th2[i + 1] - th2[i])
            out.append(((th2[i] - a / slope) % TWO_PI, slope))
    return out


def _fundamental_zero(th, g) -> float:
    """Stable zero of the first harmonic of g: a guide among noisy crossings."""
    c = np.mean(g * np.cos(th)) * 2
    s = np.mean(g * np.sin(th)) * 2
    # g1 = c cos + s sin = R cos(theta - a); falls through zero at theta = a + pi/2
    return (math.atan2(s, c) + math.pi / 2) % TWO_PI


def _circ_dist(a, b):
    d = (a - b) % TWO_PI
    return min(d, TWO_PI - d)


def lock_phase(fit: dict, mode: str, df_hz: float) -> float:
    """Stable lock phase: g(theta) = -2 pi df Tref with dg/dtheta < 0 (the crossing nearest the
    stable zero of g's first harmonic). ValueError outside the lock range."""
    th, g = _g_table(fit, mode)
    target = -TWO_PI * df_hz / fit["fref_hz"]
    xs = _descending_crossings(th, g, target)
    if not xs:
        raise ValueError(f"df {df_hz:.4g} Hz is outside the lock range of mode {mode}")
    guide = _fundamental_zero(th, g)
    return float(min(xs, key=lambda x: _circ_dist(x[0], guide))[0])


def lock_range(fit: dict, mode: str) -> LockRange:
    """Lock range from g: locked, -2 pi df Tref lies between min g and max g."""
    th, g = _g_table(fit, mode)
    fref = fit["fref_hz"]
    k = fref / TWO_PI
    theta0 = lock_phase(fit, mode, 0.0)
    xs = _descending_crossings(th, g, 0.0)
    slope = min(xs, key=lambda x: _circ_dist(x[0], theta0))[1]
    return LockRange(df_min_hz=float(-g.max() * k), df_max_hz=float(-g.min() * k),
                     fl_hz=float((g.max() - g.min()) / 2 * k),
                     fc_hz=float(-(g.max() + g.min()) / 2 * k),
                     theta0_rad=float(theta0), slope=float(slope), fl_slope_hz=float(-slope * k))


def df_of_offset(fit: dict, mode: str, tau_s: float, df0_hz: float = 0.0) -> float:
    """df that a tracking loop nulling the detector alone leaves when the detector's zero lies
    tau_s later than the locked divided edge at df0: the edge must move tau later, so the VCO's
    phase at the pulse falls by 2 pi f0 tau and df = -g(theta0 - 2 pi f0 tau) / (2 pi Tref)."""
    m = fit["modes"][mode]
    f0 = m["ratio"] * fit["fref_hz"]
    theta = lock_phase(fit, mode, df0_hz) - TWO_PI * f0 * tau_s
    return -float(g_of(fit, mode, theta)) * fit["fref_hz"] / TWO_PI


def tracking_step_s(fit: dict, mode: str, split: int = SPLIT_MID) -> float:
    """How far one step of the split code (half a fine LSB) moves every locked edge, s: the lock
    phase moves from g(theta) = 0 to g(theta) = -2 pi df_step Tref (the tracking's phase step,
    wander in the random-jitter estimate)."""
    c = int(fit["modes"][mode]["c_ref"])
    df_step = free_running_hz(fit, mode, c, split) - free_running_hz(fit, mode, c, split + 1)
    dtheta = lock_phase(fit, mode, df_step) - lock_phase(fit, mode, 0.0)
    return abs(dtheta) / (TWO_PI * target_hz(fit, mode))


# ---------------------------------------------------------------------------------------------
# The model


SHIFT_KEYS = ("div_delay_s", "ref_delay_s", "theta_pulse_s", "det_offset_s", "dtc_s")


class Ilcm:
    """The injection-locked clock multiplier, edge by edge, one reference period at a time.

    run(n_ref, codes, keep_edges=False) returns a Step. Settable between runs: ref_offset_hz,
    ref_phase_s (a phase step), temp_shift (Hz added to the VCO: drift with temperature),
    shift[key] (s added to div_delay_s, ref_delay_s, theta_pulse_s, det_offset_s or dtc_s: delays
    as at another supply or temperature), skip_n and skip_len (reference cycles: pulse k skipped
    when k % skip_n >= skip_n - skip_len; skip_n 0: none). A run whose codes raise skip (it was
    low in the run before) drops one pulse, that of the run's second reference edge, as
    ref_buf_inj's one-shot does with a request that rises just after a reference edge.
    kick(cycles) moves the VCO's phase at once (a half-cycle slip: 0.5). The locked runs below
    count skip_n in clk_lg cycles as the logic's skip tracker does, each of `every` reference
    cycles, and drop one reference pulse a skip (skip_len 1)."""

    def __init__(self, fit: dict, mode: str, seed: int = 1, ref_offset_hz: float = 0.0):
        if mode not in fit["modes"]:
            raise ValueError(f"mode {mode!r} is not in the fit ({sorted(fit['modes'])})")
        self.fit = fit
        self.mode = mode
        self.rng = np.random.default_rng(seed)
        self.fref_hz = float(fit["fref_hz"])
        self.ref_offset_hz = float(ref_offset_hz)
        self.ref_phase_s = 0.0
        self.temp_shift = 0.0
        self.shift = {k: 0.0 for k in SHIFT_KEYS}
        self.skip_n = 0                 # pulse k skipped when k % skip_n >= skip_n - skip_len
        self.skip_len = 1
        self.skip_req = 0               # the skip request of the last run
        self.skip_at = -1               # reference edge whose pulse the request drops
        self.k = 0                      # reference edges so far
        self.t_ref = 0.0                # next reference edge, before ref_phase_s
        self.running = False            # VCO oscillating
        self.t_a = 0.0                  # anchor: phase phi_a (cycles) at t_a, frequency f
        self.phi_a = 0.0
        self.f = 0.0
        self.n_next = 1                 # index of the next VCO edge
        self.m = 0                      # VCO edges since the last pulse
        self.div_start = 0              # VCO edge n is divided when (n - div_start) % ratio == 0
        self.div_recent: deque = deque(maxlen=8)
        self.theta_last = float("nan")  # tank phase at the last pulse, rad
        self._f_table: dict = {}
        self._load_mode()

    # ---- per-mode figures ----
    def _load_mode(self) -> None:
        m = self.fit["modes"][self.mode]
        self.ratio = int(m["ratio"])
        self.template = np.asarray(m["template_s"], float)
        if self.template.size != self.ratio:
            raise ValueError(f"template of mode {self.mode}: {self.template.size} values, "
                             f"ratio {self.ratio}")
        th, g = _g_table(self.fit, self.mode)
        self._g_ext = ([th[-1] - TWO_PI] + th.tolist() + [th[0] + TWO_PI],
                       [g[-1]] + g.tolist() + [g[0]])
        self.m = self.ratio

    def delay(self, key: str) -> float:
        """A delay of the current mode with its settable shift."""
        return float(self.fit["modes"][self.mode][key]) + self.shift[key]

    def f_free(self, codes: Codes) -> float:
        key = (self.mode, codes.coarse, codes.split)
        if key not in self._f_table:
            self._f_table[key] = free_running_hz(self.fit, self.mode, codes.coarse, codes.split)
        return self._f_table[key] + self.temp_shift

    def detector_zero(self, t_ref: float, codes: Codes) -> float:
        return (t_ref + self.delay("ref_delay_s") + dtc_s(self.fit, codes.dtc_c, codes.dtc_f)
                + self.shift["dtc_s"] + self.delay("det_offset_s"))

    def g(self, theta: float) -> float:
        """g(theta): periodic linear interpolation of the fit's points."""
        x = theta % TWO_PI
        th, g = self._g_ext
        i = bisect.bisect_right(th, x) - 1
        return g[i] + (g[i + 1] - g[i]) * (x - th[i]) / (th[i + 1] - th[i])

    def phase_at(self, t: float) -> float:
        return self.phi_a + self.f * (t - self.t_a)

    def start_vco(self, t: float, phase: float | None = None, div_start: int | None = None) -> None:
        """VCO starts at t with a random (seeded) phase and divider state unless given."""
        self.running = True
        self.t_a = t
        self.phi_a = float(self.rng.uniform()) if phase is None else float(phase)
        self.n_next = math.floor(self.phi_a) + 1
        self.div_start = int(self.rng.integers(self.ratio)) if div_start is None else div_start
        self.m = self.ratio
        self.div_recent.clear()

    def kick(self, cycles: float) -> None:
        """Move the VCO's phase by `cycles` now (a half-cycle slip: 0.5); edges passed are lost."""
        self.phi_a += cycles
        self.n_next = max(self.n_next, math.floor(self.phi_a) + 1)

    # ---- one run ----
    def run(self, n_ref: int, codes: Codes, keep_edges: bool = False) -> Step:
        if mode_name(codes.mode_hi) != self.mode:        # a mode change restarts the VCO
            self.mode = mode_name(codes.mode_hi)
            self._load_mode()
            self.running = False
        if codes.skip and not self.skip_req:
            # latched on the reference's falling edge after the request rose: the next pulse goes
            self.skip_at = self.k + 1
        self.skip_req = int(bool(codes.skip))
        sat_max = self.fit["sat"][self.mode]["code_max"]
        step = Step([], [], [], [], int(bool(codes.vco_en) and codes.tail <= sat_max), [], [])
        for _ in range(int(n_ref)):
            self._period(codes, keep_edges, step)
        return step

    def _edges_until(self, t_end: float, out_t: list, out_n: list) -> None:
        """VCO edges from n_next while before t_end, each with the template of its m."""
        last = math.ceil(self.phase_at(t_end)) - 1
        if last < self.n_next:
            return
        n = np.arange(self.n_next, last + 1)
        m = np.minimum(self.m + np.arange(n.size), self.ratio - 1)
        out_t.append(self.t_a + (n - self.phi_a) / self.f + self.template[m])
        out_n.append(n)
        self.n_next = last + 1
        self.m += n.size

    def _period(self, codes: Codes, keep_edges: bool, step: Step) -> None:
        t0 = self.t_ref + self.ref_phase_s
        tref = 1.0 / (self.fref_hz + self.ref_offset_hz)
        t1 = t0 + tref
        k = self.k
        self.t_ref += tref
        self.k += 1
        step.ref_edges_s.append(t0)
        if not codes.vco_en:
            self.running = False
        elif not self.running:
            self.start_vco(t0)
        edges_t: list = []
        edges_n: list = []
        if self.running:
            # new codes or temp_shift take effect at the reference edge
            self.phi_a = self.phase_at(t0) if self.t_a < t0 else self.phi_a
            self.t_a = max(self.t_a, t0)
            self.f = self.f_free(codes)
            skipped = (self.skip_n > 0 and k % self.skip_n >= self.skip_n - self.skip_len
                       or k == self.skip_at)
            if codes.inj_en and not skipped:
                t_p = max(t0 + self.delay("theta_pulse_s"), self.t_a)
                self._edges_until(t_p, edges_t, edges_n)
                self._pulse(t_p, edges_t, edges_n)
            self._edges_until(t1, edges_t, edges_n)
        if edges_t:
            t = np.concatenate(edges_t)
            n = np.concatenate(edges_n)
            div = t[(n - self.div_start) % self.ratio == 0] + self.delay("div_delay_s")
            self.div_recent.extend(div.tolist())
            step.div_edges_s.extend(div.tolist())
            if keep_edges:
                step.vco_edges_s.extend(t.tolist())
        self._decide(t0, t1, codes, step)

    def _pulse(self, t_p: float, edges_t: list, edges_n: list) -> None:
        """The pulse moves the phase by g(theta); edges it carries the phase past fall at t_p."""
        phi_p = self.phase_at(t_p)
        theta = TWO_PI * (phi_p % 1.0)
        self.theta_last = theta
        phi_new = phi_p + self.g(theta) / TWO_PI
        passed = math.floor(phi_new)
        if passed >= self.n_next:
            n = np.arange(self.n_next, passed + 1)
            m = np.minimum(self.m + np.arange(n.size), self.ratio - 1)
            edges_t.append(t_p + self.template[m])
            edges_n.append(n)
            self.n_next = passed + 1
        self.t_a, self.phi_a = t_p, phi_new
        self.m = 0

    def _decide(self, t0: float, t1: float, codes: Codes, step: Step) -> None:
        """Main and window samplers at the detector's zero, against the nearest divided edge."""
        t_s = self.detector_zero(t0, codes)
        tref = t1 - t0
        if t_s + tref / 2 > t1 + self.delay("div_delay_s"):
            raise ValueError("detector delay beyond half a reference period: not modelled")
        pol = int(self.fit["det"].get("polarity", 1))
        noise = _det(self.fit, "noise_s", self.mode)
        late = early = math.inf
        for t in self.div_recent:                         # time order
            if t <= t_s:
                early = t_s - t
            else:
                late = t - t_s
                break
        if early < min(late, tref / 2):                  # div_clk high: the edge came early
            err = -early
        else:                                             # div_clk still low: late
            err = late
        n3 = self.rng.normal(0.0, noise, 3) if noise > 0 else np.zeros(3)
        x = pol * (err + n3)
        step.bb_late.append(int(x[0] > 0))
        step.win_early.append(int(x[1] < -_det(self.fit, "window_early_s", self.mode)))
        step.win_late.append(int(x[2] > _det(self.fit, "window_late_s", self.mode)))
        step.phase_err_s.append(err if math.isfinite(err) else float("nan"))


# ---------------------------------------------------------------------------------------------
# Locked runs for the model bench


def target_hz(fit: dict, mode: str) -> float:
    """ratio x fref: the locked output frequency."""
    return fit["modes"][mode]["ratio"] * fit["fref_hz"]


def base_codes(fit: dict, mode: str, split: int = SPLIT_MID) -> Codes:
    """Codes of a locked run: coarse c_ref, the given split code, injection on, tail at sat max."""
    m = fit["modes"][mode]
    return Codes(coarse=int(m["c_ref"]), mode_hi=int(mode == "hi"), inj_en=1, vco_en=1,
                 tail=int(fit["sat"][mode]["code_max"])).with_split(split)


def centre_dtc(model: Ilcm, codes: Codes, n_ref: int = 16) -> Codes:
    """The DTC codes whose zero lies nearest the divided edge (mean over n_ref cycles): coarse
    with fine at mid-code, then fine; an ideal trim, for runs that start in lock."""
    st = model.run(n_ref, codes)
    err = float(np.nanmean(st.phase_err_s))
    want = dtc_s(model.fit, codes.dtc_c, codes.dtc_f) + err
    d = model.fit["det"]
    c_steps = np.asarray(d["dtc_c_step_s"])
    f_steps = np.asarray(d["dtc_f_step_s"])
    c = int(np.argmin(np.abs(d["dtc_base_s"] + c_steps + f_steps[32] - want)))   # fine near mid
    f = int(np.argmin(np.abs(d["dtc_base_s"] + c_steps[c] + f_steps - want)))
    return Codes(**{**codes.__dict__, "dtc_c": c, "dtc_f": f})


def locked_start(fit: dict, mode: str, df_hz: float, codes: Codes | None = None,
                 seed: int = 1, settle: int = 40, skip_n: int = 0,
                 every: int = 4) -> tuple[Ilcm, Codes]:
    """A model started at the lock phase for a free-running error df (set through temp_shift),
    the divider on the edge nearest the DTC's mid-code zero and the DTC trimmed onto it; then
    `settle` cycles with one reference pulse skipped in skip_n clk_lg cycles of `every`
    reference cycles each (skip_n 0: none)."""
    codes = codes or base_codes(fit, mode)
    model = Ilcm(fit, mode, seed=seed)
    model.temp_shift = target_hz(fit, mode) + df_hz - free_running_hz(fit, mode, codes.coarse,
                                                                       codes.split)
    f = target_hz(fit, mode) + df_hz
    theta = lock_phase(fit, mode, df_hz)
    t_p = model.delay("theta_pulse_s")
    model.start_vco(0.0, phase=(theta / TWO_PI - f * t_p) % 1.0, div_start=0)
    st = model.run(1, codes, keep_edges=True)
    t_vco = np.asarray(st.vco_edges_s)
    mid = Codes(**{**codes.__dict__, "dtc_c": 16, "dtc_f": 32})
    zero = model.detector_zero(st.ref_edges_s[0] + 1.0 / model.fref_hz, mid)
    t_div = t_vco + model.delay("div_delay_s") + 1.0 / model.fref_hz
    n0 = model.n_next - t_vco.size
    best = int(np.argmin(np.abs(t_div - zero)))
    model.div_start = (n0 + best) % model.ratio
    model.div_recent.clear()
    codes = centre_dtc(model, mid)
    model.skip_n, model.skip_len = skip_n * every, 1 if skip_n else 0
    model.run(settle, codes)
    return model, codes


@dataclass
class Locked:
    """A locked run: every VCO edge, the reference edges and the per-cycle detector record
    (skip_n, skip_len in reference cycles: pulse k skipped when k % skip_n >= skip_n - skip_len)."""
    vco_edges_s: np.ndarray
    ref_edges_s: np.ndarray
    div_edges_s: np.ndarray
    phase_err_s: np.ndarray
    bb_late: np.ndarray
    f0_hz: float
    fref_hz: float
    ratio: int
    skip_n: int
    skip_len: int
    codes: Codes


def locked_edges(fit: dict, mode: str, df_hz: float, n_ref: int = 160, skip_n: int = 8,
                 every: int = 4, settle: int = 40, seed: int = 1,
                 shift: dict | None = None) -> Locked:
    """Steady state in lock at a free-running error df, with the tracking's skip pattern (one
    reference pulse skipped in skip_n clk_lg cycles of `every` reference cycles; 0: none), n_ref
    reference cycles from the cycle after a skipped pulse."""
    model, codes = locked_start(fit, mode, df_hz, seed=seed, settle=settle, skip_n=skip_n,
                                every=every)
    for k, v in (shift or {}).items():
        model.shift[k] += v
    return record(model, codes, n_ref)


def record(model: Ilcm, codes: Codes, n_ref: int) -> Locked:
    """n_ref cycles of a running model with every edge kept, from the cycle after a skipped
    pulse when the model skips pulses."""
    if model.skip_n:
        model.run((-model.k) % model.skip_n, codes)
    st = model.run(n_ref, codes, keep_edges=True)
    return Locked(np.asarray(st.vco_edges_s), np.asarray(st.ref_edges_s),
                  np.asarray(st.div_edges_s), np.asarray(st.phase_err_s),
                  np.asarray(st.bb_late), target_hz(model.fit, model.mode), model.fref_hz,
                  model.ratio, model.skip_n, model.skip_len, codes)


def window_edges(locked: Locked, k0: int, n_ref: int) -> np.ndarray:
    """VCO edges of reference cycles k0 .. k0 + n_ref - 1 of a locked run."""
    r = locked.ref_edges_s
    t = locked.vco_edges_s
    t_end = r[k0 + n_ref] if k0 + n_ref < r.size else r[-1] + 1.0 / locked.fref_hz
    return t[(t >= r[k0]) & (t < t_end)]


def spur_locked(locked: Locked, f_offset: float | None = None) -> float:
    """Spur (dBc) at f_offset (default fref) from the edge-time error of the locked edges
    (measure.spur_dbc; the skip pattern puts another at fref / locked.skip_n)."""
    return measure.spur_dbc(locked.vco_edges_s, locked.f0_hz, f_offset or locked.fref_hz)


def spur_window(locked: Locked, k0: int, n_ref: int, f_offset: float | None = None) -> float:
    """Spur (dBc) at f_offset (default fref) of the VCO edges of reference cycles k0 .. k0 +
    n_ref - 1 alone: the record a short transistor run gives."""
    return measure.spur_dbc(window_edges(locked, k0, n_ref), locked.f0_hz,
                            f_offset or locked.fref_hz)


def dj_locked(locked: Locked, n_ref: int = 10) -> float:
    """Deterministic jitter: the largest measure.dj_pp over every window of n_ref reference
    cycles of the locked run (the largest comes from a window that holds a skipped pulse)."""
    n = locked.ref_edges_s.size
    return max(measure.dj_pp(window_edges(locked, k, n_ref), locked.f0_hz)
               for k in range(0, n - n_ref + 1))


def phase_step_response(fit: dict, mode: str, step_s: float, n_before: int = 10,
                        n_after: int = 30, df_hz: float = 0.0, seed: int = 1) -> np.ndarray:
    """Response to a reference phase step started in lock: per reference cycle, the divided edge
    minus the detector's zero (which moves with the reference), less its mean before the step.
    The step (reference later by step_s) comes at cycle n_before; the result starts at about
    -step_s there and returns to 0 as the pulses pull the VCO (by (1 + dg/dtheta) a cycle)."""
    model, codes = locked_start(fit, mode, df_hz, seed=seed)
    before = model.run(n_before, codes).phase_err_s
    model.ref_phase_s += step_s
    after = model.run(n_after, codes).phase_err_s
    return np.asarray(before + after) - float(np.mean(before))


def locked_figures(fit: dict, mode: str, df_hz: float, skip_n: int = 8, every: int = 4,
                   n_ref: int = 160, seed: int = 1) -> dict:
    """The model's figures in steady state at a free-running error df with the skip pattern (one
    pulse in skip_n x every reference cycles): spur at fref and at the skip period's rate (dBc),
    DJ over ten cycles (s), lock range."""
    lk = locked_edges(fit, mode, df_hz, n_ref=n_ref, skip_n=skip_n, every=every, seed=seed)
    lr = lock_range(fit, mode)
    out = dict(spur_dbc=spur_locked(lk), dj_pp_s=dj_locked(lk), fl_hz=lr.fl_hz,
               fl_slope_hz=lr.fl_slope_hz, fc_hz=lr.fc_hz,
               theta_rad=lock_phase(fit, mode, df_hz))
    if lk.skip_n:
        out["spur_skip_dbc"] = spur_locked(lk, lk.fref_hz / lk.skip_n)
    return out
