"""The loop on behavioural blocks (analog/behavioural): the settling run of the loop bench.

The behavioural oscillator, injector and dividers are fitted at the corner to the transistor runs
of benches/loop.py:
  f0     cfix, so that the behavioural tank runs free at the transistor tank deck's free-running
         frequency at the placed code (two free-running runs at the bench's own step);
  lock   tdel (the pulse's delay from the reference) and iinj (the charge), so that the injector's
         phase map -- the tank's phase before each reference edge against the next one, fitted as
         dp = c + B sin(2 pi (p - p0) / Tvco) -- matches the transistor tank deck's pulse run: the
         same lock phase and the same strength B (the lock range fL = B f0 fref).
The settling run (dividers, detector and tracking on) from the free-running phase then gives the
lock phase the transistor runs start at. Standalone it fits to the typical corner's target values.

    python3 benches/loop_bhv.py            prints lock_hi_ppm, lock_lo_ppm of the settling runs
"""
from __future__ import annotations

import contextlib
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import measure, ngspice  # noqa: E402

FREF = 250e6
TREF = 1.0 / FREF
MODES = {"hi": dict(mode_hi=1, ndiv=24, wpulse=0.4 / 6.0e9),    # 0.4 Tvco at 6.0 GHz
         "lo": dict(mode_hi=0, ndiv=16, wpulse=0.4 / 4.0e9)}    # 0.4 Tvco at 4.0 GHz
STEPS = 50               # steps a VCO cycle (the transistor runs' step)
TREF0 = 3e-9             # first reference edge (the first pulse)
EDGE_MID = 25e-12        # the source's 50 ps edge crosses vdd / 2 here
LC, KC, CC, CFS = 1.2e-9, 0.35, 0.075e-12, 0.38e-15    # as analog/behavioural/vco_bhv.sp
FREE_CYCLES = 12         # free-running runs (reference cycles)
PULSE_CYCLES = 80        # pulse runs for the fit
SETTLE_CYCLES = 100      # settling run
FIT_ITER = 8
BEFORE, GUARD = 0.6e-9, 0.02e-9   # tank edges in [s - BEFORE, s - GUARD] give the phase at edge s


# ---- phase of a tank against the reference source ----
def source_edges(tref0: float, n: int) -> np.ndarray:
    """Mid-swing times of the reference source's first n rising edges."""
    return tref0 + EDGE_MID + TREF * np.arange(n)


def phases(tank_edges: np.ndarray, src: np.ndarray, tvco: float) -> np.ndarray:
    """The tank's phase (s, 0..tvco) before each reference edge: circular mean of its rising zero
    crossings in [s - BEFORE, s - GUARD] against s; nan where there are none."""
    out = np.full(src.size, np.nan)
    for k, s in enumerate(src):
        e = tank_edges[(tank_edges >= s - BEFORE) & (tank_edges <= s - GUARD)]
        if e.size:
            z = np.mean(np.exp(2j * np.pi * (e - s) / tvco))
            out[k] = (np.angle(z) / (2 * np.pi) % 1.0) * tvco
    return out


def unwrap(p: np.ndarray, tvco: float) -> np.ndarray:
    return np.unwrap(p * 2 * np.pi / tvco) * tvco / (2 * np.pi)


def wrap(x: float, period: float) -> float:
    """x into (-period/2, period/2]."""
    return -((-x + period / 2) % period - period / 2)


def phase_map(p: np.ndarray, tvco: float, skip: int = 2) -> dict:
    """Fit of the per-reference-cycle phase map dp = c + a sin(w p) + b cos(w p), w = 2 pi / tvco,
    to a pull-in trajectory p (s, unwrapped). Returns the lock phase p_lock (0..tvco; the fit's
    stable zero p_lock_fit, or the extrapolated end of a geometric approach), the strength
    B = hypot(a, b) (s a cycle), the drift c, the restoring gain at lock (rad a rad, > 0 is a
    correction of the right sign), the fit's rms residual and the phases' span. A trajectory over
    less than a quarter of a cycle that a line fits with a restoring slope, or one the sine does
    not fit with a stable zero, takes the line dp = c + g p instead: its zero, and B = -g / w (the
    sine's slope at its zero, c = 0). The first skip moves are left out of the fits: until the
    pulses have built their kick into the swing, it is the free-running one."""
    p = unwrap(p[~np.isnan(p)], tvco)
    if p.size < skip + 5:
        raise measure.WaveformError(f"phase map: {p.size} phases, {skip + 5} needed")
    x, dp = p[skip:-1], np.diff(p)[skip:]
    w = 2 * np.pi / tvco
    m = np.column_stack([np.ones_like(x), np.sin(w * x), np.cos(w * x)])
    (c, a, b), *_ = np.linalg.lstsq(m, dp, rcond=None)
    big_b = math.hypot(a, b)
    g, c_line = np.polyfit(x, dp, 1)
    # a sine over a quarter cycle or more; also a shorter pull-in still speeding up toward lock
    # (a line through it would slope away), where the sine has a stable zero
    if big_b > abs(c) and (np.ptp(p) >= tvco / 4 or g >= 0):
        kind = "sine"
        phi = math.atan2(b, a)                       # dp = c + B sin(w x + phi)
        theta = math.pi + math.asin(c / big_b)       # stable zero: falling slope
        p_lock = ((theta - phi) / w) % tvco
        gain = -big_b * w * math.cos(theta)          # -d(dp)/dp at lock
        resid = float(np.sqrt(np.mean((m @ np.array([c, a, b]) - dp) ** 2)))
    else:
        kind, c = "line", c_line
        if g >= 0:
            raise measure.WaveformError(f"phase map: the phase moves away from lock (slope "
                                        f"{g:+.3f} a cycle): no lock")
        p_lock = float(-c / g) % tvco
        big_b, gain = -g / w, -g
        resid = float(np.sqrt(np.mean((np.polyval([g, c], x) - dp) ** 2)))
    fit = p_lock
    # near lock the approach is geometric: Aitken's extrapolation of the last three phases is
    # the lock phase where it applies (a ratio between 0 and 0.95), the fit's zero elsewhere
    d1, d2 = p[-2] - p[-3], p[-1] - p[-2]
    if d1 != 0 and 0 < d2 / d1 < 0.95:
        r = d2 / d1
        p_lock = float(p[-1] + d2 * r / (1 - r)) % tvco
    return dict(p_lock=p_lock, p_lock_fit=fit, strength=big_b, drift=float(c), gain=gain,
                resid=resid, span=float(np.ptp(p)), end=float(p[-1] % tvco), kind=kind)


# ---- the behavioural deck ----
class Bhv:
    """Runs of benches/loop_bhv.sp for one mode at the bench's corner."""

    def __init__(self, base: str, mode: str, split: int, vdd: float):
        self.base, self.mode, self.split, self.vdd = base, mode, split, vdd
        self.m = MODES[mode]
        self.tvco = 1.0 / (self.m["ndiv"] * FREF)
        self.text = (ROOT / "benches" / "loop_bhv.sp").read_text()
        self.cfix = self.cfix_for(self.m["ndiv"] * FREF)
        self.tdel, self.iinj = 100e-12, 1e-3
        self.runs = 0
        self.gate = contextlib.nullcontext     # a slot among the bench's ngspice processes

    def cfix_for(self, f0: float) -> float:
        leff = LC * (1 - KC) if self.m["mode_hi"] else LC * (1 + KC)
        ctot = 1.0 / ((2 * np.pi * f0) ** 2 * leff)
        return ctot - CFS * self.split / 2 - (0 if self.m["mode_hi"] else CC)

    def run(self, tag: str, *, inj: bool, track: bool, cycles: float,
            tref0: float = TREF0) -> np.ndarray:
        """One run; returns tank 1's rising zero crossings."""
        rp = 320 if self.m["mode_hi"] else 450
        p = dict(vdd=self.vdd, tref0=f"{tref0:.6e}", mode_hi=self.m["mode_hi"],
                 ndiv=self.m["ndiv"], wpulse=f"{self.m['wpulse']:.4e}",
                 iinj=f"{self.iinj:.5g}" if inj else "0", tdel=f"{self.tdel:.5e}",
                 cfix=f"{self.cfix:.6e}", rp=rp, tdtc="100p", s0=self.split,
                 rate="1e5" if track else "0", tstep=f"{self.tvco / STEPS:.6e}",
                 tstop=f"{tref0 + cycles * TREF + 0.3e-9:.6e}")
        deck = self.text.replace(".param PARAMS",
                                 ".param " + " ".join(f"{k}={v}" for k, v in p.items()))
        work = ngspice.run_folder(f"{self.base}/bhv_{self.mode}_{tag}")
        with self.gate():
            ngspice.run(deck, work, cells=[], name="bhv")
        self.runs += 1
        t, v = measure.read_waveform(work / "tank1.txt")
        return measure.edges(t, v, 0.0)

    def free(self) -> float:
        e = self.run("free", inj=False, track=False, cycles=FREE_CYCLES)
        return measure.freq_count(e[e > e[-1] - 4 * TREF])

    def fit_f0(self, f_target: float) -> float:
        """cfix for the target free-running frequency: one run, one secant step, a check."""
        f1 = self.free()
        self.cfix *= (f1 / f_target) ** 2
        f2 = self.free()
        self.cfix *= (f2 / f_target) ** 2
        self.free_edges = None
        return self.free()

    def start_tref0(self, q: float) -> float:
        """tref0 that puts the tank's free-running phase at q at the first reference edge (the
        first pulse), from a free-running run of this deck."""
        e = self.run("phase", inj=False, track=False, cycles=0.5)
        p = phases(e, source_edges(TREF0, 1), self.tvco)[0]
        return TREF0 + wrap(p - q, self.tvco)

    def fit_injection(self, target: dict, log=print) -> dict:
        """tdel and iinj so that the behavioural injector matches the transistor's (target from
        phase_map): each pulse run starts as far from the lock phase as the transistor pulse run
        did, its lock phase is where it ends (converged) and its strength the phase map's fit."""
        got = None
        for it in range(FIT_ITER):
            q = (got["p_lock"] if got else target["p_lock"]) + target["start_off"]
            tref0 = self.start_tref0(q % self.tvco)
            e = self.run(f"pulse{it}", inj=True, track=False, cycles=PULSE_CYCLES, tref0=tref0)
            p = phases(e, source_edges(tref0, PULSE_CYCLES + 1), self.tvco)
            got = phase_map(p, self.tvco)
            tail = unwrap(p[~np.isnan(p)], self.tvco)[-3:]
            if np.ptp(tail) < 0.3e-12:
                got["p_lock"] = float(np.mean(tail)) % self.tvco
            d = wrap(target["p_lock"] - got["p_lock"], self.tvco)
            log(f"{self.mode} behavioural fit {it}: tdel {self.tdel * 1e12:.2f} ps, iinj "
                f"{self.iinj * 1e3:.3g} mA: lock phase {got['p_lock'] * 1e12:.2f} ps (transistors "
                f"{target['p_lock'] * 1e12:.2f}), strength {got['strength'] * 1e12:.3f} ps a cycle "
                f"(transistors {target['strength'] * 1e12:.3f})")
            if abs(d) < 0.1e-12 and abs(got["strength"] / target["strength"] - 1) < 0.1:
                break
            self.tdel = 1e-12 + (self.tdel - 1e-12 + d) % self.tvco
            self.iinj = min(50e-3, max(1e-6, self.iinj * target["strength"] / got["strength"]))
        return got

    def settle(self, log=print, target: float | None = None) -> dict:
        """The settling run: dividers, detector and tracking on, from the free-running phase.
        Returns the lock phase (mean of the last five cycles), the cycles to settle within 0.5 ps
        of it and the lock error over the last 20 cycles. With a target lock phase, tdel is
        trimmed by the miss and the run repeated (up to five times) until within 0.1 ps."""
        for _ in range(5):
            e = self.run("settle", inj=True, track=True, cycles=SETTLE_CYCLES)
            src = source_edges(TREF0, SETTLE_CYCLES + 1)
            p = unwrap(phases(e, src, self.tvco)[1:], self.tvco)
            p_lock = float(np.mean(p[-5:]))
            if target is None:
                break
            d = wrap(target - p_lock, self.tvco)
            if abs(d) < 0.1e-12:
                break
            self.tdel = 1e-12 + (self.tdel - 1e-12 + d) % self.tvco
        off = np.abs(p - p_lock)
        far = np.nonzero(off > 0.5e-12)[0]
        n_settle = int(far[-1] + 1) if far.size else 0
        ppm = measure.lock_ppm(e, src, self.m["ndiv"], 20)
        out = dict(p_lock=p_lock % self.tvco, settle_cycles=n_settle, lock_ppm=ppm,
                   start_off=float(p[0] - p_lock), last5_pp=float(np.ptp(p[-5:])))
        log(f"{self.mode} behavioural settling: lock phase {out['p_lock'] * 1e12:.2f} ps from "
            f"{out['start_off'] * 1e12:+.1f} ps off in {n_settle} cycles (0.5 ps), lock error "
            f"{ppm:+.2f} ppm over the last 20 of {SETTLE_CYCLES}; tdel {self.tdel * 1e12:.2f} ps, "
            f"iinj {self.iinj * 1e3:.3g} mA")
        return out


def approach(p: np.ndarray) -> tuple[float, float]:
    """The end of a geometric approach p_k = p_end + e0 r^k fitted to a phase trajectory (s),
    r from 0.3 to 0.98; where the trajectory moves less than 0.5 ps, the mean of its last four
    (the divided clock's /4 stages kick the phase with a four-cycle pattern). Returns (p_end,
    r)."""
    p = p[~np.isnan(p)]
    if np.ptp(p) < 0.5e-12:
        return float(np.mean(p[-4:])), float("nan")
    k = np.arange(p.size)
    best = None
    for r in np.linspace(0.3, 0.98, 69):
        m = np.column_stack([np.ones_like(p), r ** k])
        coef, *_ = np.linalg.lstsq(m, p, rcond=None)
        res = float(np.sum((m @ coef - p) ** 2))
        if best is None or res < best[0]:
            best = (res, float(coef[0]), float(r))
    return best[1], best[2]


def main() -> int:
    """Standalone: the typical corner's target values (fL 10 MHz one-sided, lock phase mid-cycle)."""
    out = {}
    for mode in MODES:
        bhv = Bhv(f"loop_bhv_{ngspice.current_corner()}", mode, 63, ngspice.current_vdd())
        f = bhv.fit_f0(MODES[mode]["ndiv"] * FREF)
        print(f"{mode}: behavioural free-running {f / 1e9:.6f} GHz at cfix {bhv.cfix * 1e15:.2f} fF")
        target = dict(p_lock=0.5 * bhv.tvco, start_off=0.25 * bhv.tvco,
                      strength=10e6 / (MODES[mode]["ndiv"] * FREF * FREF))
        bhv.fit_injection(target)
        out[mode] = bhv.settle()["lock_ppm"]
    print(f"lock_hi_ppm = {out['hi']:.3f}")
    print(f"lock_lo_ppm = {out['lo']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
