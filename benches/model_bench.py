"""The `model` bench: the edge-by-edge model fitted to the blocks at one corner, then run.

Part 1, the fit, from this run's own decks (through $SIGNOFF_HEADER and $SIGNOFF_NETLIST under
signoff), per mode unless named:
  tail, tuning  the tank deck of the loop bench (benches/loop_tank.sp): loop.calibrate_tail (its
                held code is the tail code, plus the back-off sat code_max), then free-running
                runs at COARSE codes (split 63) and at SPLITS codes at c_ref, the coarse code
                nearest N fref (split 63 at a coarse code of the table is not run again).
  g, template   the injector bench's deck (benches/inj.py on benches/inj_vco.sp) at c_ref, the
                split code nearest N fref and the tail code: f0, two interleaved runs of isolated
                pulses (16 points of g(theta)), and the locked template over TEMPLATE_PERIODS
                reference periods, its first pulse placed at g's stable zero. The template run's
                lock error over its last TEMPLATE_LOCK_CYCLES periods (measure.lock_ppm) must be
                within TEMPLATE_LOCK_PPM, else it was read during a pull-in and the bench fails.
  drift         6.0 GHz: the tank deck free-running at the corner's temperature and DRIFT_DK
                inside the range, DRIFT_NS each; the drift per kelvin for the RJ estimate.
  delays        benches/inj_pulse.sp (reference pin to the pulse centre, to ref_clk) and
                benches/div_chain_tran.sp (tank edge to div_clk).
  detector      benches/dtc.py's deck on a short sequence (code 0, each bit alone, coarse 31,
                fine 63; the window at the samplers) and benches/model_det.sp (zero against the
                divided edge, polarity, decision noise).
  rj inputs     6.0 GHz, beside the injector runs: benches/model_isf.sp (NKICK charge kicks,
                Gq(theta)) and benches/model_noise.sp (.noise at NPT bias points of the cycle).
The fit goes to fit.json in the run folder; --write-fit also writes model/fit_tt.json.

Part 2, the model (model/edge.py, model/rj.py, model/track.py) at this fit:
  spur_hi_dbc, spur_lo_dbc   after TRACK_CYCLES of the skip tracker from lock at df = 0, the spur
                             of SPUR_CYCLES cycles; toggles_MODE, the split-code changes over
                             STEADY_CYCLES more (printed, not a row)
  spur_dj_hi_dbc             the transistor DJ run's case at the tracker's dead-zone edge (or
                             --dj-df-mhz); --compare-spur holds it against a loop bench run's
  rj_ps                      AN ESTIMATE: the VCO's sources through the ISF, the reference's
                             100 fs and the tracking's steps at 1 K per ms, 10 kHz to 100 MHz
  lock_hi_us, lock_lo_us, monitor_err_pct, lol_hi_cycles, lol_lo_cycles
                             the logic's cocotb tests that write them (tb/test_ctrl.py,
                             LOGIC_TESTS) with DITMO_FIT at this fit;
                             with no lock from a cold start the lock time is the start's bound and
                             the figures taken in lock are not measured (their rows fail)
It prints the CPU-minutes of each part, the milliseconds a step of each deck and each run.
At most WORKERS ngspice processes run at once (--workers standalone). Exits non-zero when a
simulation fails or a figure is missing. --plots writes doc/plots/rj_<corner>.csv and .png.

    python3 benches/model_bench.py [--corner ss] [--write-fit] [--plots] [--fit FILE]
        [--dj-df-mhz DF] [--workers N]
    python3 benches/model_bench.py --compare-spur MODEL_LOG LOOP_LOG
"""
from __future__ import annotations

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import argparse  # noqa: E402
import contextlib  # noqa: E402
import datetime  # noqa: E402
import json  # noqa: E402
import math  # noqa: E402
import os  # noqa: E402
import re  # noqa: E402
import shlex  # noqa: E402
import subprocess  # noqa: E402
import threading  # noqa: E402
import time  # noqa: E402
from concurrent.futures import ThreadPoolExecutor  # noqa: E402

import numpy as np  # noqa: E402

from model import measure, ngspice  # noqa: E402

dtc_bench = inj_bench = loop_bench = None      # benches/dtc.py, inj.py, loop.py: load_benches()


def load_benches() -> None:
    """The block benches this bench runs (imported at run time)."""
    global dtc_bench, inj_bench, loop_bench
    for p in (str(ROOT / "benches"), str(ROOT)):
        if p not in sys.path:
            sys.path.insert(0, p)
    import dtc as dtc_bench  # noqa: F811
    import inj as inj_bench  # noqa: F811
    import loop as loop_bench  # noqa: F811


FREF = 250e6
MODES = {"hi": dict(mode_hi=1, ratio=24), "lo": dict(mode_hi=0, ratio=16)}
WORKERS = 4                      # ngspice processes at once: the fault bbpd_polarity reruns this
                                 # bench after sign-off's main run, when most cores are free, and
                                 # its wall time there adds to CI's (53.8 minutes with 2 at ss,
                                 # beside three loop benches, 2026-12-23)
COARSE = (0, 10, 21, 31)         # coarse codes of the tuning table, split 63
SPLITS = (0, 63, 126)            # split codes of the tuning table, at c_ref
SPLIT_MID = 63
MIN_SWING_TABLE = 0.05           # V pp of tank 1 in a tuning-table run: less is no oscillation
NKICK = 20                       # charge kicks of the ISF run
KICK_Q = 5e-15                   # C, ~2 % of the tank's charge swing
KICK_W = 10e-12                  # triangle base
KICK_SPACING = 2.5e-9            # ~4 tank time constants
KICK_SETTLE = 15e-9              # start-up from the calibrated slow nodes
ISF_STEPS = 100                  # steps a VCO cycle of the ISF run
ISF_PRE = (1.0e-9, 0.05e-9)      # fit window before a kick
ISF_READ = (1.2e-9, 2.4e-9)      # read window after it
NPT = 12                         # bias points of the cycle for .noise
TRACK_CYCLES = 6144              # skip-tracker cycles before the spur is read
SPUR_CYCLES = 96                 # cycles of the spur record (a multiple of the skip period)
STEADY_CYCLES = 16384            # cycles over which steady-state code changes are counted
SKIP_N = 8                       # clk_lg cycles a skip, one reference pulse dropped
EVERY = 4                        # reference cycles a clk_lg cycle
TEMPLATE_PERIODS = 40            # reference periods of the template run
TEMPLATE_LOCK_CYCLES = 20        # its last periods, over which its lock error is read
TEMPLATE_LOCK_PPM = 20.0         # a template run further off is still pulling in
DRIFT_DK = 5.0                   # kelvin from the corner's temperature, toward the range's inside
DRIFT_NS = 24.0                  # free-running run of the drift, its last two windows of DRIFT_WIN_NS read
DRIFT_WIN_NS = 8.0
DRIFT_SETTLE = 0.25              # the windows' difference against the drift: more is not settled
TEMP_RANGE = (-40.0, 125.0)
TEMP_SLEW_K_PER_S = 1000.0       # 1 K per ms, a datasheet operating condition
DJ_SETTLE, DJ_WINDOW, DJ_SKIP_AT = 30, 10, 5   # the transistor DJ run's cycles
DEAD_CYCLES = 8192               # reference cycles a dead-zone trial
DEAD_MAX_HZ = 2.0e6              # the dead-zone search's upper end
DEAD_STEPS = 10                  # its bisection steps
DEAD_TOP = 0.8                   # ... and at most this much of the lock range's upper edge
SPUR_MATCH_DB = 3.0              # model against the transistor DJ run
DF_MATCH_MHZ = 0.02              # the two runs' df must agree this well to be compared
REF_RMS = 100e-15                # the reference's jitter, 10 kHz to 100 MHz
BAND = (1e4, 1e8)
PRIO_CHAIN, PRIO_SIDE = 0, 1


# ---------------------------------------------------------------------------------------------
# runs


class ChainsFirst:
    """The gate of loop_bench (a free slot to the lowest priority number waiting, then the
    earliest) that also tells when both modes' chains have asked for a slot: the side decks wait
    for that, so that the chains' first runs, the longest serial path, start first."""

    def __init__(self, n: int):
        self.inner = loop_bench.Gate(n)
        self.asked = 0
        self.chains = threading.Event()
        self.lock = threading.Lock()

    @contextlib.contextmanager
    def slot(self, prio: int):
        if prio == PRIO_CHAIN:
            with self.lock:
                self.asked += 1
                if self.asked >= len(MODES):
                    self.chains.set()
        with self.inner.slot(prio):
            yield


class Runs:
    """This bench's ngspice runs: one gate of WORKERS slots, and each run's minutes and steps
    by part (a run has one thread: its minutes are CPU-minutes while it has a core)."""

    def __init__(self, prefix: str):
        self.prefix = prefix                       # run folder names, under SIGNOFF_DIR or build/runs
        self.gate = ChainsFirst(WORKERS)
        self.lock = threading.Lock()
        self.log: list[str] = []
        self.parts: dict = {}                      # part -> minutes
        self.decks: dict = {}                      # deck -> [steps, seconds]

    def say(self, text: str) -> None:
        with self.lock:
            print(text, flush=True)

    def folder(self, tag: str) -> Path:
        return ngspice.run_folder(f"{self.prefix}{tag}")

    def deck(self, text: str, tag: str, name: str, part: str, prio: int = PRIO_SIDE,
             cells: list | None = None, steps: float | None = None) -> tuple[dict, Path]:
        folder = self.folder(tag)
        with self.gate.slot(prio):
            t0 = time.monotonic()
            figs = ngspice.run(text, folder, cells=cells, name=name)
            sec = time.monotonic() - t0
        self.note(tag, name, part, sec, steps)
        return figs, folder

    def note(self, tag: str, deck: str, part: str, sec: float, steps: float | None) -> None:
        with self.lock:
            self.parts[part] = self.parts.get(part, 0.0) + sec / 60
            line = f"run {tag}: {deck} deck, {sec / 60:.2f} min"
            if steps:
                cost = self.decks.setdefault(deck, [0.0, 0.0])
                cost[0] += steps
                cost[1] += sec
                line += f", {steps:.0f} steps, {sec / steps * 1e3:.2f} ms a step"
            self.log.append(line)
            print(f"# {line}", flush=True)

    def add_tank(self, tank) -> None:
        """The tank deck's runs (loop_bench.Bench's log) by part: tail calibration, tuning table,
        drift."""
        steps, sec = tank.cost["tank"]
        read = 0.0
        for line in tank.log:
            m = re.match(r"run (\S+): tank deck, (\d+) steps .*?, ([0-9.]+) min", line)
            if not m:
                print(f"# the tank deck's log line is not read: {line}", flush=True)
                continue
            tag, minutes = m.group(1), float(m.group(3))
            part = ("drift" if "_drift_" in tag else "tuning table" if
                    re.search(r"_(coarse|split)\d", tag) else "tail calibration")
            self.parts[part] = self.parts.get(part, 0.0) + minutes
            read += minutes
            self.log.append(f"{line} ({part})")
        if sec / 60 - read > 0.05:
            self.parts["tank deck, lines not read"] = sec / 60 - read
        if steps:
            self.decks["loop_tank"] = [steps, sec]

    def report(self, python: dict) -> None:
        """Minutes by part: the ngspice runs', then python's (one process each, the edge model
        and the logic's tests with Icarus)."""
        total = sum(self.parts.values())
        print(f"# ngspice runs of this bench: {total:.1f} minutes of one-thread runs (CPU-minutes "
              f"while each has a core; the cpu_minutes line is the measured total)")
        for part, minutes in list(self.parts.items()) + list(python.items()):
            print(f"#   {part}: {minutes:.1f} CPU-minutes")
        for deck, (steps, sec) in self.decks.items():
            print(f"#   {deck} deck: {sec / steps * 1e3:.2f} ms a step ({steps:.0f} steps)")
        for line in self.log:
            print(f"#   {line}")


def tran_steps(deck: str) -> float:
    """Steps of a deck's transient runs, their stop time over their step; a run inside a
    `while k lt N` loop counts N times."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

    def value(text: str) -> float:
        m = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)\w*", text)
        if not m:
            raise ValueError(f"tran_steps: cannot read {text!r}")
        return float(m.group(1)) * scale.get(m.group(2), 1.0)

    steps, repeat = 0.0, [1]
    for raw in deck.splitlines():
        words = raw.split()
        if not words:
            continue
        if words[0] in ("while", "if", "repeat", "dowhile"):
            n = int(words[3]) if words[0] == "while" and len(words) > 3 and words[2] == "lt" else 1
            repeat.append(repeat[-1] * n)
        elif words[0] == "end" and len(repeat) > 1:
            repeat.pop()
        elif words[0].lower() in ("tran", ".tran") and len(words) >= 3:
            steps += repeat[-1] * value(words[2]) / value(words[1])
    return steps


def start_shift(c0: float, period: float, delay: float, t_inj: float, theta: float) -> float:
    """How much later than t_inj (0 to one VCO period) the reference must start so that its first
    pulse centre, `delay` after the start, meets tank phase theta (rad after a rising crossing),
    the tank's free-running crossings being c0 + n period."""
    phase = (t_inj + delay - c0) / period
    return ((theta / (2 * math.pi) - phase) % 1.0) * period


def settled_ppm(ppm: float, what: str, limit: float = TEMPLATE_LOCK_PPM) -> float:
    """The lock error of a template run, or SimError beyond limit (a pull-in, not a lock)."""
    if not math.isfinite(ppm) or abs(ppm) > limit:
        raise ngspice.SimError(f"{what}: lock error {ppm:.1f} ppm over its last "
                               f"{TEMPLATE_LOCK_CYCLES} periods, beyond {limit:g}: the template "
                               f"is read during a pull-in and is not used")
    return ppm


def make_inj_bench(runs: Runs, corner: str):
    """The injector bench's runs through this bench's gate and run folder, on signoff's header
    (inj.Bench passes its corner, which would write the header from the kit); the template run
    starts at a given phase and lasts TEMPLATE_PERIODS."""
    inj_bench.TEMPLATE_PERIODS = TEMPLATE_PERIODS

    class InjBench(inj_bench.Bench):
        def __init__(self):
            super().__init__(corner, None)
            self.base = f"{runs.prefix}inj"
            self.marks: dict = {}             # tag -> tank-1 crossings and pulses of the run
            self.later: dict = {}             # mode -> the template run's start shift, s

        def run(self, deck: str, tag: str, name: str, cells: list) -> tuple:
            folder = ngspice.run_folder(f"{self.base}/{tag}")
            with runs.gate.slot(PRIO_CHAIN):
                t0 = time.monotonic()
                figs = ngspice.run(deck, folder, cells=cells, name=name)
                sec = time.monotonic() - t0
            par = dict(re.findall(r"\b(tstep|tstop)=([-+0-9.eE]+)\b", deck))
            steps = float(par["tstop"]) / float(par["tstep"]) if len(par) == 2 else None
            runs.note(f"inj/{tag}", name, "injector", sec, steps)
            return figs, folder

        def run_vco(self, tag: str, mode: str, **params) -> dict:
            dt = self.later.get(mode, 0.0) if tag == f"template_{mode}" else 0.0
            if dt:
                for k in ("tinj", "tstop"):
                    params[k] = f"{float(params[k]) + dt:.6e}"
            w = super().run_vco(tag, mode, **params)
            mark = {"zc": inj_bench.crossings(w["t"], w["vd1"])}
            if int(params.get("injen", 1)):
                mark["pulses"] = self.pulses(w)
            self.marks[tag] = mark
            return w

        def settled_template(self, mode: str, f0: float, vdd: float, theta: float) -> dict:
            """The template run with its first pulse at tank phase theta, found on the first
            pulse run (the same deck and step up to its first pulse); SimError unless its lock
            error over the last TEMPLATE_LOCK_CYCLES periods is within TEMPLATE_LOCK_PPM."""
            ratio = MODES[mode]["ratio"]
            mk = self.marks.get(f"prc_{mode}_0")
            if not mk or not mk.get("pulses"):
                raise ngspice.SimError(f"template {mode}: no first pulse run to place it")
            r, f = mk["pulses"][0]
            tc = 0.5 * (r + f)
            zc = mk["zc"]
            before = zc[(zc > tc - inj_bench.PRE[0]) & (zc < tc - inj_bench.PRE[1])]
            if before.size < 5:
                raise ngspice.SimError(f"template {mode}: {before.size} crossings before the "
                                       f"first pulse")
            period, c0 = np.polyfit(np.arange(before.size), before, 1)
            t_inj = inj_bench.T_SETTLE[mode]
            self.later[mode] = start_shift(c0, period, tc - t_inj, t_inj, theta)
            out = self.template(mode, f0, vdd)
            tm = self.marks[f"template_{mode}"]
            rises = np.array([p[0] for p in tm["pulses"]])
            if rises.size < TEMPLATE_PERIODS:
                raise ngspice.SimError(f"template {mode}: {rises.size} pulses of "
                                       f"{TEMPLATE_PERIODS}")
            ppm = measure.lock_ppm(tm["zc"], rises, ratio, TEMPLATE_LOCK_CYCLES)
            out.update(lock_ppm=settled_ppm(ppm, f"template {mode}"),
                       start_shift_s=self.later[mode], start_theta_rad=theta,
                       periods=int(rises.size))
            return out

    return InjBench()


def inv_sq_interp(x: float, xs, fs) -> float:
    """Frequency at code x, linear in 1/f^2 between the table's points (extrapolated)."""
    xs = np.asarray(xs, float)
    y = 1.0 / np.asarray(fs, float) ** 2
    i = int(np.clip(np.searchsorted(xs, x) - 1, 0, xs.size - 2))
    yi = y[i] + (y[i + 1] - y[i]) * (x - xs[i]) / (xs[i + 1] - xs[i])
    return 1.0 / math.sqrt(yi)


def nearest_code(target: float, xs, fs, lo: int, hi: int) -> int:
    return min(range(lo, hi + 1), key=lambda c: abs(inv_sq_interp(c, xs, fs) - target))


# ---------------------------------------------------------------------------------------------
# part 1: the fit, per mode


class ModeChain:
    """Tail code, tuning table and the injector's runs of one mode, in order."""

    def __init__(self, runs: Runs, tank, injb, mode: str):
        self.runs, self.tank, self.injb, self.mode = runs, tank, injb, mode
        self.out: dict = {}
        self.placed = threading.Event()           # codes and the injector deck's f0 are known

    def __call__(self) -> None:
        try:
            self.chain()
        finally:
            self.placed.set()

    def wait_placed(self) -> None:
        """Until the codes and the injector deck's f0 are known (SimError if the chain failed
        before them)."""
        self.placed.wait()
        if "f0_inj_hz" not in self.out:
            raise ngspice.SimError(f"{self.mode}: no codes and f0 for the runs that need them")

    def free(self, tag: str, coarse: int, split: int, tail: int) -> float:
        """Free-running frequency over the run's last FREE_WINDOW_NS (as loop.free_frequency),
        any swing above MIN_SWING_TABLE: a weak oscillation still has its frequency."""
        folder = self.tank.tank(tag, mode=self.mode, coarse=coarse, split=split, tail=tail,
                                inj=False, steps=loop_bench.FREQ_STEPS, ns=loop_bench.FREE_NS,
                                prio=PRIO_CHAIN)
        t, v = measure.read_waveform(folder / "tank1.txt")
        sel = t >= t[-1] - loop_bench.FREE_WINDOW_NS * 1e-9
        pp = float(np.ptp(v[sel]))
        if pp < MIN_SWING_TABLE:
            raise measure.WaveformError(f"{tag}: tank 1 swings {pp * 1e3:.0f} mV pp: no oscillation")
        if pp < loop_bench.MIN_SWING:
            self.runs.say(f"{self.mode}: {tag}: a weak oscillation, {pp * 1e3:.0f} mV pp")
        return measure.freq_count(measure.edges(t[sel], v[sel], 0.0))

    def chain(self) -> None:
        m = self.mode
        ratio = MODES[m]["ratio"]
        target = ratio * FREF
        t0 = time.monotonic()
        tail = loop_bench.calibrate_tail(self.tank, m, PRIO_CHAIN)
        with ThreadPoolExecutor(2) as pool:
            f_c = list(pool.map(lambda c: self.free(f"{m}_coarse{c}", c, SPLIT_MID, tail), COARSE))
        c_ref = nearest_code(target, COARSE, f_c, 0, 31)
        # the split code SPLIT_MID at a coarse code of the table is a run already made
        done = {SPLIT_MID: f_c[COARSE.index(c_ref)]} if c_ref in COARSE else {}
        with ThreadPoolExecutor(2) as pool:
            f_s = list(pool.map(lambda s: done[s] if s in done else
                                self.free(f"{m}_split{s}_c{c_ref}", c_ref, s, tail), SPLITS))
        # the split code nearest N fref at c_ref: the injector's runs sit there
        split = nearest_code(target, SPLITS, f_s, 0, 126)
        self.runs.say(f"{m}: tail code {tail}; coarse " + ", ".join(
            f"{c}: {f / 1e9:.5f}" for c, f in zip(COARSE, f_c)) + f" GHz; c_ref {c_ref}; split " +
            ", ".join(f"{s}: {f / 1e9:.5f}" for s, f in zip(SPLITS, f_s)) + f" GHz; split {split}")
        self.out.update(tail=tail, code_max=tail + loop_bench.CAL_BACKOFF, coarse=list(COARSE),
                        f_coarse_hz=f_c, split=list(SPLITS), f_split_hz=f_s, c_ref=c_ref,
                        split_inj=split, minutes_tank=(time.monotonic() - t0) / 60)
        side = ThreadPoolExecutor(1)
        drift_job = side.submit(self.drift, c_ref, split, tail) if m == "hi" else None
        # the injector on the VCO at these codes
        t1 = time.monotonic()
        inj_bench.CODES[m] = dict(coarse=c_ref, fine_a=(split + 1) // 2, fine_b=split // 2, tail=tail)
        free = self.injb.free(m)
        f0 = free["f0"]
        self.out["f0_inj_hz"] = f0
        self.placed.set()
        # two interleaved runs: as one run of 16 pulses (one start-up fewer) g put the 4.0 GHz
        # template's start at ss 0.085 rad from its lock phase, not 0.063: +16.6 ppm of the 20
        with ThreadPoolExecutor(2) as pool:
            parts = [pool.submit(self.injb.prc_run, m, f0, p) for p in (0, 1)]
            pts = sorted(parts[0].result() + parts[1].result())
        if len(pts) < inj_bench.PRC_POINTS - 1:
            raise ngspice.SimError(f"{m}: {len(pts)} points of g(theta)")
        th = np.array([p[0] for p in pts])
        g = np.array([p[1] for p in pts])
        drift = max(abs(p[2]) for p in pts)
        width = float(np.mean([p[3] for p in pts])) * 1e-12
        zs = inj_bench.zero_crossings(th, g)
        # the template run starts where the model locks at df = 0: g's stable zero
        from model import edge
        g_only = {"fref_hz": FREF, "modes": {m: {"g_theta_rad": th.tolist(), "g_rad": g.tolist()}}}
        try:
            theta0 = edge.lock_phase(g_only, m, 0.0)
        except ValueError as exc:
            raise ngspice.SimError(f"{m}: g(theta) has no stable zero: {exc}") from exc
        tm = self.injb.settled_template(m, f0, ngspice.current_vdd(), theta0)
        self.out.update(f0_inj_hz=f0, g_theta_rad=th.tolist(), g_rad=g.tolist(),
                        g_drift_rad=drift, pulse_on_vco_s=width, zeros=len(zs),
                        theta_lock_rad=tm["theta_lock"], template_raw_s=tm["template_1"].tolist(),
                        template_pp_s=float(np.ptp(tm["template_1"])),
                        locked_err_ppm=tm["err_ppm_1"], template_lock_ppm=tm["lock_ppm"],
                        template_periods=tm["periods"], template_start_theta_rad=theta0,
                        minutes_inj=(time.monotonic() - t1) / 60)
        self.runs.say(f"{m}: injector at c_ref {c_ref}, split {split}: f0 {f0 / 1e9:.5f} GHz, spread "
                      f"{np.ptp(g):.3f} rad, {len(zs)} zeros; template over {tm['periods']} periods "
                      f"from g's zero ({theta0:.3f} rad; the run's own lock phase "
                      f"{tm['theta_lock']:.3f} rad): {np.ptp(tm['template_1']) * 1e12:.3f} ps pp, "
                      f"lock error {tm['lock_ppm']:+.2f} ppm over its last {TEMPLATE_LOCK_CYCLES} "
                      f"periods (slope of the last {inj_bench.TEMPLATE_AVG}: "
                      f"{tm['err_ppm_1']:+.1f} ppm)")
        if drift_job is not None:
            self.out["drift"] = drift_job.result()
        side.shutdown()

    def window_hz(self, folder: Path) -> tuple[float, float]:
        """Free-running frequency of tank 1 over the run's last DRIFT_WIN_NS and the one before
        (slope of the crossing times)."""
        t, v = measure.read_waveform(folder / "tank1.txt")
        zc = measure.edges(t, v, 0.0)
        out = []
        for k in (2, 1):
            sel = (zc >= t[-1] - k * DRIFT_WIN_NS * 1e-9) & (zc < t[-1] - (k - 1) * DRIFT_WIN_NS * 1e-9)
            if sel.sum() < 10:
                raise measure.WaveformError(f"{folder.name}: {sel.sum()} edges in a drift window")
            out.append(1.0 / np.polyfit(np.arange(sel.sum()), zc[sel], 1)[0])
        return out[0], out[1]

    def drift(self, coarse: int, split: int, tail: int) -> dict:
        """The VCO's free-running drift per kelvin at fixed codes: the tank deck at the corner's
        temperature and DRIFT_DK inside the range, each over DRIFT_NS from the calibration's slow
        levels, read over its last window; SimError when the two windows of a run differ by more
        than DRIFT_SETTLE of the drift (the run is still settling)."""
        t_c = ngspice.current_temp()
        dk = -DRIFT_DK if t_c + DRIFT_DK > TEMP_RANGE[1] else DRIFT_DK

        def one(temp: float, tag: str) -> tuple[float, float]:
            with ngspice.temperature(temp):
                folder = self.tank.tank(tag, mode=self.mode, coarse=coarse, split=split, tail=tail,
                                        inj=False, steps=loop_bench.FREQ_STEPS, ns=DRIFT_NS,
                                        prio=PRIO_SIDE)
            return self.window_hz(folder)

        with ThreadPoolExecutor(2) as pool:
            at_c = pool.submit(one, t_c, f"{self.mode}_drift_t{t_c:g}")
            at_d = pool.submit(one, t_c + dk, f"{self.mode}_drift_t{t_c + dk:g}")
            (e_c, f_c), (e_d, f_d) = at_c.result(), at_d.result()
        out = drift_figures(t_c, f_c, e_c, t_c + dk, f_d, e_d)
        self.runs.say(f"{self.mode}: drift at coarse {coarse}, split {split}, tail {tail}: "
                      f"{f_c / 1e9:.6f} GHz at {t_c:g} C, {f_d / 1e9:.6f} GHz at {t_c + dk:g} C: "
                      f"{out['hz_per_k'] / 1e6:+.4f} MHz/K; the window before read "
                      f"{(f_c - e_c) / 1e3:+.1f} / {(f_d - e_d) / 1e3:+.1f} kHz less")
        return out


def drift_figures(t_a: float, f_a: float, e_a: float, t_b: float, f_b: float, e_b: float) -> dict:
    """Drift per kelvin from two free-running runs at t_a and t_b (their last windows f_a, f_b
    and the windows before, e_a, e_b); SimError when the windows' change differs between the runs
    by more than DRIFT_SETTLE of the drift: the run away from the calibration still settles."""
    hz_per_k = (f_b - f_a) / (t_b - t_a)
    unsettled = abs((f_b - e_b) - (f_a - e_a))
    if not unsettled <= DRIFT_SETTLE * abs(f_b - f_a):
        raise ngspice.SimError(f"drift: the runs at {t_a:g} and {t_b:g} C still settle "
                               f"({unsettled / 1e3:.1f} kHz between their windows against a "
                               f"drift of {abs(f_b - f_a) / 1e3:.1f} kHz)")
    return dict(hz_per_k=hz_per_k, t_c=t_a, f_c_hz=f_a, t_d=t_b, f_d_hz=f_b,
                unsettled_hz=unsettled)


def rolled_template(raw: np.ndarray, f0: float, theta_lock: float, width: float) -> list:
    """The injector bench's template starts at the first tank-1 edge after the pulse gate's rise
    less 0.2 ns; the model's starts at the first edge after the pulse centre: edges in between,
    (0.2 ns + width / 2) f0 - theta / 2 pi, rounded up."""
    n = math.floor((0.2e-9 + width / 2) * f0 - theta_lock / (2 * math.pi)) + 1
    n = max(0, n) % raw.size
    return np.roll(raw, -n).tolist()


# ---------------------------------------------------------------------------------------------
# part 1: the side decks (delays, detector)


def side_runs(runs: Runs, out: dict) -> None:
    """inj_pulse (reference path delays), div_chain_tran (divider delays), the DTC sweep and
    model_det (the detector at DTC 0)."""
    def pulse():
        text = (ROOT / "benches/inj_pulse.sp").read_text()
        figs, _ = runs.deck(text, "inj_pulse", "inj_pulse", "side decks", cells=["ref_buf_inj"],
                            steps=tran_steps(text))
        need = ["inj.ref_to_centre_hi_ps", "inj.ref_to_centre_lo_ps", "inj.ref_to_refclk_ps"]
        miss = [k for k in need if k not in figs]
        if miss:
            raise ngspice.SimError(f"inj_pulse: no {', '.join(miss)}")
        out.update({k: figs[k] for k in need})

    def div():
        text = (ROOT / "benches/div_chain_tran.sp").read_text()
        figs, _ = runs.deck(text, "div_chain", "div_chain", "side decks", steps=tran_steps(text))
        for m, r in (("hi", 24), ("lo", 16)):
            need = [f"{m}_ratio", f"{m}_tank_to_ck_mod_ps", f"{m}_ck_to_dclk_ps"]
            if any(k not in figs for k in need):
                raise ngspice.SimError(f"div_chain: figures of mode {m} missing")
            if abs(figs[f"{m}_ratio"] - r) > 0.01:
                raise ngspice.SimError(f"div_chain: mode {m} divides by {figs[f'{m}_ratio']:.3f}")
            out[f"div_delay_{m}_s"] = (figs[f"{m}_tank_to_ck_mod_ps"] + figs[f"{m}_ck_to_dclk_ps"]) * 1e-12

    def dtc():
        # the DTC bench's deck (benches/dtc.py) on a shorter sequence: code 0, each coarse bit
        # alone, coarse 31, each fine bit alone (coarse 0), fine 63, each code held two cycles
        # and read in the second; the steps are the bits' sums, scaled so that 31 and 63 meet
        # their own runs; then the window cycles of both modes
        seq = [(0, 0, 1, "w")] * 2 + [(0, 0, 1, "c")]
        for c, f in [(1 << b, 0) for b in range(5)] + [(31, 0)] + \
                [(0, 1 << b) for b in range(6)] + [(0, 63)]:
            seq += [(c, f, 1, "s"), (c, f, 1, "c")]
        seq += [(16, 32, 1, "m")] * 3 + [(16, 32, 0, "m")] * 3
        dtc_bench.sequence = lambda: seq
        text = dtc_bench.deck_text()
        figs, folder = runs.deck(text, "dtc", "model_dtc", "side decks", cells=["bbpd"],
                                 steps=tran_steps(text))
        if int(figs.get("cycles", -1)) != len(seq):
            raise ngspice.SimError("model_dtc: the deck did not finish its cycles")
        t, waves = ngspice.read_wrdata(folder / "dtc_wave.txt")
        er, em, ediv, edl, edm, ede = (dtc_bench.rising(t, v, ngspice.current_vdd() / 2)
                                       for v in waves)
        if len(er) < len(seq):
            raise ngspice.SimError(f"model_dtc: {len(er)} reference edges for {len(seq)} cycles")
        d, w_e, w_l = {}, {1: [], 0: []}, {1: [], 0: []}
        first = {m: next(n for n, x in enumerate(seq) if x[3] == "m" and x[2] == m) for m in (1, 0)}
        for n, (c, f, m, kind) in enumerate(seq):
            if kind == "c":
                d[(c, f)] = dtc_bench.after(em, er[n]) - er[n]
            elif kind == "m" and n != first[m]:
                td = dtc_bench.after(ediv, er[n])
                tdm = dtc_bench.after(edm, td)
                w_e[m].append(dtc_bench.after(ede, td) - tdm)
                w_l[m].append(tdm - dtc_bench.after(edl, td))
        base = d[(0, 0)]
        wc = [d[(1 << b, 0)] - base for b in range(5)]
        wf = [d[(0, 1 << b)] - base for b in range(6)]
        kc = (d[(31, 0)] - base) / sum(wc)
        kf = (d[(0, 63)] - base) / sum(wf)
        out["dtc_base_s"] = base
        out["dtc_c_step_s"] = [kc * sum(wc[b] for b in range(5) if c >> b & 1) for c in range(32)]
        out["dtc_f_step_s"] = [kf * sum(wf[b] for b in range(6) if f >> b & 1) for f in range(64)]
        out["dtc_sum_error"] = {"coarse": kc - 1, "fine": kf - 1}
        out["dtc_monotonic"] = int(min(wc) > 0 and min(wf) > 0 and
                                   all(wc[b] > sum(wc[:b]) * 0.8 for b in range(1, 5)))
        out["window_early_s"] = {"hi": float(np.mean(w_e[1])), "lo": float(np.mean(w_e[0]))}
        out["window_late_s"] = {"hi": float(np.mean(w_l[1])), "lo": float(np.mean(w_l[0]))}

    def det():
        text = (ROOT / "benches/model_det.sp").read_text()
        figs, _ = runs.deck(text, "det", "model_det", "side decks", cells=["bbpd"],
                            steps=tran_steps(text))
        need = ["flip_ps", "pol", "noise_ps", "errors"]
        miss = [k for k in need if k not in figs]
        if miss:
            raise ngspice.SimError(f"model_det: no {', '.join(miss)}")
        if figs["errors"] != 0:
            raise ngspice.SimError("model_det: both ends of the bracket read alike")
        out.update(det_flip_s=figs["flip_ps"] * 1e-12, polarity=int(round(figs["pol"])),
                   noise_s=figs["noise_ps"] * 1e-12)

    # a minute at most: the chains may have failed before their first run
    runs.gate.chains.wait(timeout=60)
    with ThreadPoolExecutor(4) as pool:
        for job in [pool.submit(f) for f in (det, dtc, pulse, div)]:
            job.result()


# ---------------------------------------------------------------------------------------------
# part 1: the rj inputs (6.0 GHz)


def code_sources(coarse: int, split: int, tail: int) -> str:
    lines = []
    for i in range(5):
        lines.append(f"Vc{i} coarse{i} 0 {{vdd*{(coarse >> i) & 1}}}")
    for i in range(6):
        lines.append(f"Vfa{i} fine_a{i} 0 {{vdd*{(((split + 1) // 2) >> i) & 1}}}")
        lines.append(f"Vfb{i} fine_b{i} 0 {{vdd*{((split // 2) >> i) & 1}}}")
    for i in range(4):
        lines.append(f"Vt{i} tail{i} 0 {{vdd*{(tail >> i) & 1}}}")
    return "\n".join(lines)


def isf_run(runs: Runs, chain: ModeChain, ic: dict) -> dict:
    """NKICK kicks in the high mode's pattern, KICK_Q a node (into a1 and b2, out of b1 and a2):
    Gq(theta) = dphi / dq, phase advance positive, theta the phase of tank 1; the node levels of
    one free-running cycle before the first kick (bias points)."""
    o = chain.out
    f0 = o["f0_inj_hz"]
    per = 1.0 / f0
    n_cyc = round(KICK_SPACING * f0)
    spacing = (n_cyc + 1.0 / NKICK) * per
    t_k = [KICK_SETTLE + j * spacing for j in range(NKICK)]
    amp = 2 * KICK_Q / KICK_W
    pts = ["0 0"]
    for t in t_k:
        pts += [f"{t:.6e} 0", f"{t + KICK_W / 2:.6e} {amp:.6e}", f"{t + KICK_W:.6e} 0"]
    tstop = t_k[-1] + ISF_READ[1] + 0.3e-9
    deck = (ROOT / "benches/model_isf.sp").read_text()
    deck = deck.replace(".param PARAMS", f".param mode=1 tstep={per / ISF_STEPS:.5e} tstop={tstop:.5e}")
    deck = deck.replace("VCODES", code_sources(o["c_ref"], o["split_inj"], o["tail"]))
    # the high mode's pattern: charge into a1 and b2, out of b1 and a2
    deck = deck.replace("KICKS", "Ikick1 b1 a1 pwl(" + " ".join(pts) + ")\n"
                        "Ikick2 a2 b2 pwl(" + " ".join(pts) + ")")
    deck = deck.replace("*IC", loop_bench.ic_line(ic, core="xvco.xcore."))
    figs, folder = runs.deck(deck, "isf", "model_isf", "rj decks", prio=PRIO_SIDE,
                             cells=["coil_pair", "vco_core", "ref_buf_inj", "bias_beta"],
                             steps=tstop / (per / ISF_STEPS))
    if figs.get("done") != 1:
        raise ngspice.SimError("model_isf: the transient did not finish")
    t, cols = ngspice.read_wrdata(folder / "isf.txt")
    names = ["a1", "b1", "a2", "b2"] + loop_bench.CORE_NODES
    if len(cols) != len(names):
        raise ngspice.SimError(f"model_isf: {len(cols)} vectors, expected {len(names)}")
    w = dict(zip(names, cols))
    zc = inj_bench.crossings(t, w["a1"] - w["b1"])
    th, dphi = [], []
    for tk in t_k:
        tc = tk + KICK_W / 2
        before = zc[(zc > tc - ISF_PRE[0]) & (zc < tc - ISF_PRE[1])]
        after = zc[(zc > tc + ISF_READ[0]) & (zc < tc + ISF_READ[1])]
        if before.size < 4 or after.size < 4:
            raise ngspice.SimError(f"model_isf: too few crossings about the kick at {tc * 1e9:.2f} ns")
        period, c0 = np.polyfit(np.arange(before.size), before, 1)
        th.append(2 * math.pi * (((tc - c0) / period) % 1.0))
        n = (after - c0) / period
        late = float(np.mean(n - np.round(n)))
        dphi.append(-2 * math.pi * late)
    # bias points: one cycle that ends at the last rising crossing before the first kick
    pre = zc[zc < t_k[0] - 0.1e-9]
    if pre.size < 2:
        raise ngspice.SimError("model_isf: the VCO does not oscillate before the kicks")
    c1, c2 = pre[-2], pre[-1]
    bias = []
    for k in range(NPT):
        tb = c1 + (c2 - c1) * k / NPT
        bias.append({n: float(np.interp(tb, t, w[n])) for n in names})
    amp_v = 0.5 * float(np.ptp((w["a1"] - w["b1"])[(t > c1) & (t < c2)]))
    return dict(theta=th, dphi=dphi, bias=bias, bias_theta=[2 * math.pi * k / NPT for k in range(NPT)],
                amp_v=amp_v, f0=1.0 / (c2 - c1))


SOURCE_GROUPS = [
    ("coils", r"xcoils"),
    ("core devices", r"\.xm[pn][12]\b"),
    ("tail", r"\.xt[12]\."),
    ("gate networks", r"\.xrb[pn][12]\b"),
    ("saturation detector", r"\.xm(z|w|q)|\.xiq"),
    ("mode switches", r"\.xs[xy]"),
    ("banks", r"xvco"),
    ("injector", r"xinj"),
    ("bias", r"xbias"),
]


def group_of(name: str) -> str:
    for grp, pat in SOURCE_GROUPS:
        if re.search(pat, name):
            return grp
    return "other"


def read_raw_ascii(path: Path) -> dict:
    """Vectors of an ngspice ASCII raw file (one plot, real)."""
    text = path.read_text()
    lines = text.splitlines()
    nvar = npts = None
    names: list[str] = []
    i = 0
    while i < len(lines):
        ln = lines[i]
        if ln.startswith("No. Variables:"):
            nvar = int(ln.split(":")[1])
        elif ln.startswith("No. Points:"):
            npts = int(ln.split(":")[1])
        elif ln.startswith("Variables:"):
            for j in range(nvar):
                names.append(lines[i + 1 + j].split()[1])
            i += nvar
        elif ln.startswith("Values:"):
            vals = " ".join(lines[i + 1:]).split()
            break
        i += 1
    else:
        raise measure.WaveformError(f"{path}: no values")
    if not nvar or not npts:
        raise measure.WaveformError(f"{path}: not an ASCII raw file")
    nums = []
    k = 0
    for _ in range(npts):
        k += 1                                    # the point's index
        nums.append([float(v) for v in vals[k:k + nvar]])
        k += nvar
    arr = np.array(nums)
    return {n: arr[:, j] for j, n in enumerate(names)}


def noise_run(runs: Runs, chain: ModeChain, isf: dict) -> list:
    """.noise of the current the circuit drives into the tank nodes in the high mode's pattern,
    i_a1 - i_b1 + i_b2 - i_a2, at each bias point: per source group, the one-sided white density
    at f0 of its projection on the pattern, (i_a1 - i_b1 + i_b2 - i_a2) / 4 (A^2/Hz), and Kf of
    its excess below 100 MHz. A current between two in-phase nodes (a mode switch) projects to 0."""
    o = chain.out
    f0 = isf["f0"]
    deck = (ROOT / "benches/model_noise.sp").read_text()
    deck = deck.replace(".param PARAMS", ".param mode=1")
    deck = deck.replace("VCODES", code_sources(o["c_ref"], o["split_inj"], o["tail"]))
    ctl = []
    for k, b in enumerate(isf["bias"]):
        for n in ("a1", "b1", "a2", "b2"):
            ctl.append(f"alter vh{n} dc = {b[n]:.6f}")
        for n in loop_bench.CORE_NODES:
            ctl.append(f"alter vh{n} dc = {b[n]:.6f}")
        ctl += [f"noise v(ipat,ianti) vin lin 1 {f0:.6e} {f0:.6e} 1", "setplot noise1",
                f"write noise_w{k}.raw", "destroy all",
                "noise v(ipat,ianti) vin dec 4 10k 100meg 1", "setplot noise1",
                f"write noise_f{k}.raw", "destroy all"]
    deck = deck.replace("POINTS", "\n".join(ctl))
    _, folder = runs.deck(deck, "noise", "model_noise", "rj decks", prio=PRIO_SIDE,
                          cells=["coil_pair", "vco_core", "ref_buf_inj", "bias_beta"])
    per_point = []
    for k in range(NPT):
        pw = read_raw_ascii(folder / f"noise_w{k}.raw")
        pf = read_raw_ascii(folder / f"noise_f{k}.raw")
        groups: dict = {}
        bases = {n[len("onoise_"):] for n in pw if n.startswith("onoise_") and n != "onoise_spectrum"}
        for name in pw:
            if not name.startswith("onoise_") or name == "onoise_spectrum":
                continue
            base = name[len("onoise_"):]
            # a device's parts (_thermal, _1overf, ...) when its total is there too
            cuts = [i for i, ch in enumerate(base) if ch == "_"]
            if any(base[:i] in bases for i in cuts):
                continue
            g = group_of(base.lower())
            w_ = float(pw[name][0]) ** 2 / 16
            lf = np.asarray(pf[name]) ** 2 / 16
            gw, gl = groups.get(g, (0.0, np.zeros_like(lf)))
            groups[g] = (gw + w_, gl + lf)
        tot_w = float(pw["onoise_spectrum"][0]) ** 2 / 16
        sum_w = sum(v[0] for v in groups.values())
        if not (sum_w > 0 and abs(sum_w / tot_w - 1) < 0.05):
            raise ngspice.SimError(f"model_noise: the sources add to {sum_w:.3g} of a total "
                                   f"{tot_w:.3g} A^2/Hz at bias point {k}")
        per_point.append(dict(freq=np.asarray(pf["frequency"]), groups=groups))
    return per_point


def rj_inputs(isf: dict, points: list) -> dict:
    from model import rj
    th, gq = rj.isf_from_kicks(isf["theta"], isf["dphi"], KICK_Q)
    names = sorted({g for p in points for g in p["groups"]})
    sources = []
    for g in names:
        sw, kf = [], []
        for p in points:
            w_, lf = p["groups"].get(g, (0.0, np.zeros_like(p["freq"])))
            sw.append(max(w_, 0.0))
            excess = np.maximum(lf - lf[-1], 0.0)
            sel = excess > 0
            if g != "coils" and sel.sum() >= 2:
                # (the coils' pi model has no 1/f noise: its rise below 100 MHz is the series
                # R's thermal noise no longer behind the coil's reactance)
                # Kf of the excess over the 100 MHz level: the least-squares 1/f fit
                kf.append(float(np.sum(excess[sel] / p["freq"][sel]) /
                                np.sum(1.0 / p["freq"][sel] ** 2)))
            else:
                kf.append(0.0)
        if max(sw) <= 0 and max(kf) <= 0:
            continue                               # no noise reaches the tanks from this group
        sources.append(dict(name=g, theta_rad=isf["bias_theta"], psd_white_a2_hz=sw, kf_a2=kf,
                            count=1))
    return {"isf_theta_rad": th.tolist(), "isf_rad_per_c": gq.tolist(), "sources": sources,
            "f_track_hz": 0.0, "kick_q_c": KICK_Q, "amp_v": isf["amp_v"],
            "note": "both tanks' sources projected on the high mode's pattern; Gq of a kick "
                    "in that pattern (kick_q_c a node), read 1.2 to 2.4 ns after it"}


# ---------------------------------------------------------------------------------------------
# part 1 assembled


def measure_fit(corner: str, runs: Runs) -> tuple[dict, dict]:
    """Every run of part 1; returns (fit, minutes by part)."""
    tank = loop_bench.Bench(f"{runs.prefix}tank")
    tank.gate = runs.gate
    injb = make_inj_bench(runs, corner)
    chains = {m: ModeChain(runs, tank, injb, m) for m in MODES}
    side: dict = {}
    rjd: dict = {}
    t0 = time.monotonic()

    def rj_decks():
        # beside the high mode's injector runs: they need its codes and f0 only
        chains["hi"].wait_placed()
        t1 = time.monotonic()
        isf = isf_run(runs, chains["hi"], tank.ic["hi"])
        pts = noise_run(runs, chains["hi"], isf)
        rjd["hi"] = rj_inputs(isf, pts)
        rjd["minutes"] = (time.monotonic() - t1) / 60

    with ThreadPoolExecutor(4) as pool:
        jobs = [pool.submit(chains["hi"]), pool.submit(chains["lo"]), pool.submit(rj_decks),
                pool.submit(side_runs, runs, side)]
        errors = []
        for j in jobs:
            try:
                j.result()
            except Exception as exc:             # every failure is reported, then the bench fails
                errors.append(exc)
        if errors:
            raise errors[0]
    minutes = {"fit_wall": (time.monotonic() - t0) / 60}
    runs.add_tank(tank)
    fit = {"corner": corner, "fref_hz": FREF, "modes": {}, "det": {}, "sat": {}}
    for m, c in chains.items():
        o = c.out
        fit["modes"][m] = {
            "ratio": MODES[m]["ratio"], "coarse": o["coarse"], "f_coarse_hz": o["f_coarse_hz"],
            "split": o["split"], "f_split_hz": o["f_split_hz"], "c_ref": o["c_ref"],
            "g_theta_rad": o["g_theta_rad"], "g_rad": o["g_rad"],
            "template_s": rolled_template(np.asarray(o["template_raw_s"]), o["f0_inj_hz"],
                                          o["theta_lock_rad"], o["pulse_on_vco_s"]),
            "theta_pulse_s": side[f"inj.ref_to_centre_{m}_ps"] * 1e-12,
            "div_delay_s": side[f"div_delay_{m}_s"],
            "ref_delay_s": side["inj.ref_to_refclk_ps"] * 1e-12,
            "det_offset_s": side["det_flip_s"] - side["dtc_base_s"],
        }
        fit["sat"][m] = {"code_max": o["code_max"]}
        minutes[f"tank_{m}"] = o["minutes_tank"]
        minutes[f"inj_{m}"] = o["minutes_inj"]
    fit["det"] = {"dtc_base_s": side["dtc_base_s"], "dtc_c_step_s": side["dtc_c_step_s"],
                  "dtc_f_step_s": side["dtc_f_step_s"], "noise_s": side["noise_s"],
                  "window_early_s": side["window_early_s"], "window_late_s": side["window_late_s"],
                  "polarity": side["polarity"]}
    dr = chains["hi"].out["drift"]
    fit["rj"] = {"hi": {**rjd["hi"], "drift_hz_per_k": dr["hz_per_k"],
                        "slew_k_per_s": TEMP_SLEW_K_PER_S},
                 "ref_rms_s": REF_RMS, "band_hz": list(BAND)}
    minutes["rj_decks"] = rjd["minutes"]
    fit["_measured"] = {
        m: {k: c.out[k] for k in ("tail", "split_inj", "f0_inj_hz", "g_drift_rad", "zeros",
                                  "theta_lock_rad", "template_pp_s", "locked_err_ppm",
                                  "template_lock_ppm", "template_periods",
                                  "template_start_theta_rad", "pulse_on_vco_s")}
        for m, c in chains.items()}
    fit["_measured"]["hi"]["drift"] = dr
    fit["_measured"]["det"] = {"flip_s": side["det_flip_s"], "dtc_monotonic": side["dtc_monotonic"],
                               "dtc_sum_error": side["dtc_sum_error"]}
    return fit, minutes


# ---------------------------------------------------------------------------------------------
# part 2: the model


def tracker_moves(fit: dict, mode: str, df_hz: float, seed: int = 1) -> bool:
    """Whether the skip tracker, started in lock at df with the DTC centred, moves the split
    code within DEAD_CYCLES reference cycles."""
    from model import edge, track
    model, codes = edge.locked_start(fit, mode, df_hz, seed=seed, skip_n=SKIP_N, every=EVERY)
    tracker = track.SkipTracker(model, codes)
    tracker.run(DEAD_CYCLES)
    return tracker.split_changes > 0


class NoDeadZone(ValueError):
    """The tracker moves at df = 0 or holds up to the search's top: the design has no dead-zone
    edge to find (a finding about the tracker, not a run that failed)."""


def dead_zone_edge(fit: dict, mode: str, moves=tracker_moves, top: float | None = None) -> float:
    """The least df > 0 (Hz) at which the tracker moves the split code: bisection between 0 (it
    must hold) and top (it must move; default DEAD_MAX_HZ or DEAD_TOP of the lock range's upper
    edge, the smaller) over DEAD_STEPS steps."""
    if top is None:
        from model import edge
        top = min(DEAD_MAX_HZ, DEAD_TOP * edge.lock_range(fit, mode).df_max_hz)
    if moves(fit, mode, 0.0):
        raise NoDeadZone(f"mode {mode}: the tracker moves at df = 0")
    if not moves(fit, mode, top):
        raise NoDeadZone(f"mode {mode}: the tracker does not move at df = {top / 1e6:g} MHz")
    lo, hi = 0.0, top
    for _ in range(DEAD_STEPS):
        mid = 0.5 * (lo + hi)
        lo, hi = (lo, mid) if moves(fit, mode, mid) else (mid, hi)
    return hi


def dj_case(fit: dict, df_hz: float, mode: str = "hi") -> dict:
    """The model in the transistor DJ run's case: started in lock at df, one pulse in SKIP_N x
    EVERY skipped, DJ_SETTLE cycles, then the spur and DJ of a DJ_WINDOW-cycle window whose
    DJ_SKIP_AT-th cycle has no pulse, and the spur of SPUR_CYCLES cycles (steady state)."""
    from model import edge
    period = SKIP_N * EVERY
    k0 = period - DJ_SKIP_AT            # the record starts after a skip: its cycle period - 1
    lk = edge.locked_edges(fit, mode, df_hz, n_ref=max(SPUR_CYCLES, k0 + DJ_WINDOW + 1),
                           skip_n=SKIP_N, every=EVERY, settle=DJ_SETTLE)
    window = edge.window_edges(lk, k0, DJ_WINDOW)
    return {"spur_dbc": edge.spur_window(lk, k0, DJ_WINDOW),
            "spur_steady_dbc": edge.spur_locked(lk),
            "dj_ps": measure.dj_pp(window, lk.f0_hz) * 1e12, "df_mhz": df_hz / 1e6}


def model_figures(fit: dict, plots: bool, corner: str, failed: list,
                  dj_df_hz: float | None = None) -> dict:
    """Spur after tracking and steady-state code changes (each mode), the DJ run's case, and the
    RJ estimate; a part that cannot run is named in failed and gives no figure."""
    from model import edge, rj, track
    fig: dict = {}
    for m in MODES:
        meas = fit.get("_measured", {}).get(m, {})
        if "template_lock_ppm" in meas:
            fig[f"template_lock_{m}_ppm"] = meas["template_lock_ppm"]
            fig[f"template_pp_{m}_ps"] = meas["template_pp_s"] * 1e12
        try:
            r = track.track_after_drift(fit, m, drift_hz=0.0, cycles=TRACK_CYCLES, skip_n=SKIP_N,
                                       n_ref=SPUR_CYCLES)
            fig[f"spur_{m}_dbc"] = edge.spur_locked(r["after"])
            fig[f"spur_skip_{m}_dbc"] = edge.spur_locked(r["after"], FREF / (SKIP_N * EVERY))
            fig[f"dj_{m}_ps"] = edge.dj_locked(r["after"]) * 1e12
            fig[f"df_track_{m}_mhz"] = r["df_hz"] / 1e6
            fig[f"fl_{m}_mhz"] = edge.lock_range(fit, m).fl_hz / 1e6
            tracker = r["tracker"]
            split0, dtc0 = tracker.codes.split, tracker.codes.dtc_f
            steady = tracker.run(STEADY_CYCLES)
            fig[f"toggles_{m}"] = int(np.count_nonzero(np.diff(np.r_[split0, steady["split"]])))
            fig[f"toggles_dtc_f_{m}"] = int(np.count_nonzero(np.diff(np.r_[dtc0, steady["dtc_f"]])))
        except (ValueError, KeyError, IndexError) as exc:
            print(f"model bench: the spur run of mode {m}: {exc!r}", file=sys.stderr)
            failed.append(f"spur_{m}")
    print(f"# toggles_MODE: split-code changes over {STEADY_CYCLES} reference cycles after "
          f"{4096 + TRACK_CYCLES} of tracking from lock at df = 0 (steady state)")
    try:
        df = dj_df_hz if dj_df_hz is not None else dead_zone_edge(fit, "hi")
        case = dj_case(fit, df)
        fig.update(spur_dj_hi_dbc=case["spur_dbc"], spur_dj_steady_hi_dbc=case["spur_steady_dbc"],
                   dj_dj_case_hi_ps=case["dj_ps"], df_dj_hi_mhz=case["df_mhz"])
        print(f"# spur_dj_hi_dbc: the DJ run's case at df {df / 1e6:.4f} MHz ("
              + ("--dj-df-mhz" if dj_df_hz is not None else "the tracker's dead-zone edge")
              + f"), {DJ_WINDOW} cycles after {DJ_SETTLE}, the pulse of its cycle {DJ_SKIP_AT} "
              f"skipped")
    except NoDeadZone as exc:
        # no row reads this figure; a tracker without a dead zone (as under the detector's
        # polarity fault) is said, and the rows judge the rest
        print(f"# spur_dj_hi_dbc: not measured: {exc}; give --dj-df-mhz", flush=True)
        print(f"model bench: the DJ run's case: no dead-zone edge: {exc}", file=sys.stderr)
    except (ValueError, KeyError, IndexError, measure.WaveformError) as exc:
        print(f"model bench: the DJ run's case: {exc!r}", file=sys.stderr)
        failed.append("spur_dj_hi")
    try:
        est = rj.estimate_from_fit(fit, "hi")
    except (ValueError, KeyError) as exc:
        print(f"model bench: the RJ estimate: {exc!r}", file=sys.stderr)
        failed.append("rj")
        return fig
    fig["rj_ps"] = est.rj_s * 1e12
    for name, v in est.rj_by_source_s.items():
        fig[f"rj_{re.sub(r'[^a-z0-9]+', '_', name.lower()).strip('_')}_ps"] = v * 1e12
    st = rj.step_inputs(fit, "hi")
    fig["drift_hi_mhz_per_k"] = st["drift_hz_per_k"] / 1e6
    fig["rj_step_ps"] = st["step_s"] * 1e12
    fig["rj_step_rate_hz"] = st["rate_hz"]
    fig["rj_steps_share_pct"] = 100 * (est.rj_by_source_s["tracking steps"] / est.rj_s) ** 2
    print(f"# rj_step_rate_hz: split steps a second at {TEMP_SLEW_K_PER_S / 1000:g} K per ms and "
          f"the measured drift; rj_steps_share_pct: their share of rj_ps squared")
    if plots:
        write_plots(est, rj.curves_dbc(est), corner, fit.get("_generated", "(no generator line)"))
    return fig


def write_plots(est, curves: dict, corner: str, source: str = "") -> None:
    out = ROOT / "doc" / "plots"
    out.mkdir(parents=True, exist_ok=True)
    names = list(curves)
    sel = np.unique(np.round(np.linspace(0, est.f_hz.size - 1, 121)).astype(int))
    lines = [f"# RJ estimate's phase noise by source (dBc/Hz), 6.0 GHz, corner {corner}; "
             f"benches/model_bench.py --plots, {datetime.date.today().isoformat()}; rj {est.rj_s * 1e12:.3f} "
             f"ps rms 10 kHz - 100 MHz (an estimate, the tracking steps' lines included, "
             f"{est.rj_by_source_s.get('tracking steps', 0.0) * 1e12:.3f} ps); fit {source}",
             "f_hz," + ",".join(n.replace(",", " ") for n in names)]
    for i in sel:
        lines.append(f"{est.f_hz[i]:.4e}," + ",".join(f"{curves[n][i]:.2f}" for n in names))
    (out / f"rj_{corner}.csv").write_text("\n".join(lines) + "\n")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figp, ax = plt.subplots(figsize=(6, 4), dpi=100)
    free = 10 * np.log10(sum(est.free.values()))
    top = float(np.max(free))
    ax.semilogx(est.f_hz, free, "k--", lw=1, label="VCO free-running")
    for n in names:
        if n.endswith("(free)") or np.max(curves[n]) < top - 100:
            continue
        ax.semilogx(est.f_hz, curves[n], lw=2 if n == "total" else 1, label=n)
    ax.set_ylim(top - 100, top + 5)
    ax.set_xlabel("offset (Hz)")
    ax.set_ylabel("L (dBc/Hz), as it reaches the output")
    ax.set_title(f"RJ estimate by source, 6.0 GHz, {corner}: {est.rj_s * 1e12:.2f} ps rms", fontsize=9)
    if "tracking steps" in est.rj_by_source_s:
        # the steps are lines at multiples of their rate, not a density: named, not drawn
        ax.text(0.02, 0.03, f"tracking steps (lines, not drawn): "
                f"{est.rj_by_source_s['tracking steps'] * 1e12:.3f} ps rms at "
                f"{est.steps['rate_hz']:.0f} steps/s", transform=ax.transAxes, fontsize=6)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=6)
    figp.tight_layout()
    figp.savefig(out / f"rj_{corner}.png")
    plt.close(figp)
    print(f"# wrote doc/plots/rj_{corner}.csv and .png", flush=True)


# figures of the limits file and the keys tb/test_ctrl.py writes into DITMO_RESULTS
LOGIC_FIGURES = {"lock_hi_us": "lock_us_hi", "lock_lo_us": "lock_us_lo",
                 "monitor_err_pct": "monitor_error_pct",
                 "lol_hi_cycles": "lol_ref_cycles_hi", "lol_lo_cycles": "lol_ref_cycles_lo"}
IN_LOCK = ("monitor_err_pct", "lol_hi_cycles", "lol_lo_cycles")   # taken from a locked loop


def logic_figures(fit_path: Path, work: Path) -> tuple[dict, bool]:
    """The logic's cocotb tests around the model at this fit (DITMO_FIT); their results file
    (DITMO_RESULTS) holds lock time (us) per mode, the monitor's error (%), LOL cycles per mode.
    Also returns whether a cold start found no lock within its bound."""
    results = work / "logic_results.json"
    if results.exists():
        results.unlink()
    env = dict(os.environ, DITMO_FIT=str(fit_path), DITMO_RESULTS=str(results),
               # quoted: cocotb's makefile puts it on a shell line; \Z, as make expands $
               COCOTB_TEST_FILTER="'\\.(" + "|".join(LOGIC_TESTS) + ")\\Z'")
    cmd = ["make", "-C", str(ROOT / "tb"), f"BUILD={work / 'tb'}"] + LOGIC_TARGET
    proc = subprocess.run(cmd, env=env, capture_output=True, text=True)
    (work / "logic.log").write_text(proc.stdout + proc.stderr)
    if not results.exists():
        raise ngspice.SimError(f"the logic's tests wrote no {results.name} (make exited "
                               f"{proc.returncode}; see {work / 'logic.log'})")
    data = json.loads(results.read_text())
    out = {}
    unlocked = False
    for name, key in LOGIC_FIGURES.items():
        if isinstance(data.get(key), (int, float)):
            out[name] = abs(float(data[key]))
            if data.get(f"{key}_unlocked"):
                unlocked = True
                print(f"# {name}: NOT LOCKED: no lock within the cold start's {data[key]:g} us; "
                      f"the figure is that bound (the lock time exceeds it)")
    if proc.returncode != 0:
        print(f"# the logic's tests: make exited {proc.returncode} (see {work / 'logic.log'})")
    return out, unlocked


SIGNOFF_CORNERS = ("ss",)   # under signoff: the corner its binding rows are at
LOGIC_TARGET = ["sim", "TB=ctrl"]   # tb/'s closed-loop tests of ditmo_ctrl (tb/test_ctrl.py)
# the tests that write the figures; the logic bench runs the others
LOGIC_TESTS = ("test_cold_start_hi", "test_cold_start_lo", "test_selftest_from_lock",
               "test_lol_hi", "test_lol_lo")


# ---------------------------------------------------------------------------------------------
# --compare-spur: the model against the transistor DJ run


def printed_figures(path: Path) -> dict:
    """The `name = number` lines of a bench's printed output (the last of each name)."""
    path = Path(path)
    if not path.is_file():
        raise measure.WaveformError(f"{path}: no such output file")
    return {k: float(v) for k, v in ngspice._FIGURE.findall(path.read_text())}


def compare_spur(model_out: Path, loop_out: Path, model_key: str = "spur_dj_hi_dbc",
                 model_df_key: str = "df_dj_hi_mhz", loop_key: str = "hi_dj_spur_dbc",
                 loop_df_key: str = "hi_dj_df_mhz") -> dict:
    """The model's spur in the DJ run's case against the transistor DJ run's own, from the
    printed output of a standalone model bench run and a standalone loop bench run: model_dbc,
    loop_dbc, diff_db (model - loop), both df, and whether they agree within SPUR_MATCH_DB.
    ValueError when a figure is missing or the two runs' df differ by more than DF_MATCH_MHZ
    (not the same case: run the model bench with --dj-df-mhz at the loop's df)."""
    mf, lf = printed_figures(model_out), printed_figures(loop_out)
    for key, figs, path in ((model_key, mf, model_out), (model_df_key, mf, model_out),
                            (loop_key, lf, loop_out), (loop_df_key, lf, loop_out)):
        if key not in figs or not math.isfinite(figs[key]):
            raise ValueError(f"{path}: no figure {key}")
    if abs(mf[model_df_key] - lf[loop_df_key]) > DF_MATCH_MHZ:
        raise ValueError(f"the model run {model_out} is at df {mf[model_df_key]:.4f} MHz, the loop "
                         f"run {loop_out} at {lf[loop_df_key]:.4f} MHz: rerun the model bench with "
                         f"--dj-df-mhz {lf[loop_df_key]:.4f}")
    diff = mf[model_key] - lf[loop_key]
    return {"model_dbc": mf[model_key], "loop_dbc": lf[loop_key], "diff_db": diff,
            "df_model_mhz": mf[model_df_key], "df_loop_mhz": lf[loop_df_key],
            "within": abs(diff) <= SPUR_MATCH_DB}


# ---------------------------------------------------------------------------------------------


def main() -> int:
    global WORKERS
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default=None, choices=sorted(ngspice.CORNERS),
                    help="standalone corner (under signoff it comes from SIGNOFF_CORNER)")
    ap.add_argument("--write-fit", action="store_true", help="also write model/fit_tt.json")
    ap.add_argument("--plots", action="store_true", help="phase-noise curves to doc/plots/")
    ap.add_argument("--fit", default=None, help="a fit.json to run the model on (no part 1)")
    ap.add_argument("--dj-df-mhz", type=float, default=None,
                    help="df of the DJ run's case (default: the tracker's dead-zone edge)")
    ap.add_argument("--workers", type=int, default=None,
                    help=f"ngspice processes at once, standalone (default {WORKERS}, at most 4)")
    ap.add_argument("--compare-spur", nargs=2, metavar=("MODEL_OUT", "LOOP_OUT"),
                    help="compare the spur of a model bench run's output with a loop bench run's")
    args = ap.parse_args()
    if args.compare_spur:
        c = compare_spur(Path(args.compare_spur[0]), Path(args.compare_spur[1]))
        print(f"# spur in the DJ run's case: model run {args.compare_spur[0]} at df "
              f"{c['df_model_mhz']:.4f} MHz against loop run {args.compare_spur[1]} at df "
              f"{c['df_loop_mhz']:.4f} MHz")
        for k in ("model_dbc", "loop_dbc", "diff_db"):
            print(f"spur_{k} = {c[k]:.6g}")
        print(f"# within {SPUR_MATCH_DB:g} dB: {'yes' if c['within'] else 'NO'}")
        return 0 if c["within"] else 1
    if args.corner:
        os.environ["SIGNOFF_CORNER"] = args.corner
    if args.workers is not None:
        if os.environ.get("SIGNOFF_DIR") or not 1 <= args.workers <= 4:
            print("model bench: --workers is 1 to 4, standalone only", file=sys.stderr)
            return 2
        WORKERS = args.workers
    load_benches()
    corner = ngspice.current_corner()
    ngspice.report_cpu_minutes("model", corner)
    if os.environ.get("SIGNOFF_DIR") and corner not in SIGNOFF_CORNERS:
        print(f"model bench: declines corner {corner} under signoff: its binding rows are at "
              f"{', '.join(SIGNOFF_CORNERS)}, and the stretch rows at tt and ff are a make target "
              f"(`make model-corners`, `python3 benches/model_bench.py --corner {corner}`) whose "
              f"recorded results signoff/pending names", file=sys.stderr)
        return 3
    tag = f"model_{corner}" + ("_fit" if args.fit else "")
    prefix = "" if os.environ.get("SIGNOFF_DIR") else f"{tag}/"
    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else \
        ROOT / "build" / "runs" / tag
    if not os.environ.get("SIGNOFF_DIR") and base.exists():
        import shutil
        shutil.rmtree(base)
    base.mkdir(parents=True, exist_ok=True)
    if not os.environ.get("SIGNOFF_NETLIST") and not args.fit:
        # one netlist for every run of this invocation: a block edited meanwhile does not mix in
        snap = base / "cells_snapshot.spice"
        snap.write_text(ngspice.cells_netlist())
        os.environ["SIGNOFF_NETLIST"] = str(snap)
    runs = Runs(prefix)
    t_start = time.monotonic()
    figures: dict = {}
    minutes: dict = {}
    failed: list[str] = []

    if args.fit:
        fit = json.loads(Path(args.fit).read_text())
        fit_path = Path(args.fit).resolve()
    else:
        fit, minutes = measure_fit(corner, runs)
        cmd = "python3 benches/model_bench.py " + " ".join(shlex.quote(a) for a in sys.argv[1:])
        date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        fit = {"_generated": f"generator: benches/model_bench.py (Ditmo model bench), corner {corner}; "
                             f"command: {cmd.strip()}; date: {date}",
               **fit}
        fit_path = base / "fit.json"
        fit_path.write_text(json.dumps(fit, indent=1) + "\n")
        print(f"# wrote {fit_path}", flush=True)
        if args.write_fit:
            if corner != "tt":
                print("# --write-fit writes model/fit_tt.json from a tt run only", file=sys.stderr)
                failed.append("write_fit")
            else:
                (ROOT / "model" / "fit_tt.json").write_text(json.dumps(fit, indent=1) + "\n")
                print("# wrote model/fit_tt.json", flush=True)

    t1 = time.monotonic()
    dj_df = None if args.dj_df_mhz is None else args.dj_df_mhz * 1e6
    figures.update(model_figures(fit, args.plots, corner, failed, dj_df))
    minutes["model"] = (time.monotonic() - t1) / 60

    t2 = time.monotonic()
    no_lock = False
    try:
        logic, no_lock = logic_figures(fit_path, base)
        figures.update(logic)
    except (ngspice.SimError, ValueError, OSError) as exc:
        print(f"model bench: the logic's tests: {exc}", file=sys.stderr)
        failed.append("logic")
    minutes["logic"] = (time.monotonic() - t2) / 60

    minutes["total"] = (time.monotonic() - t_start) / 60
    runs.report({"edge model (one process)": minutes["model"],
                 "logic's tests (one process)": minutes["logic"]})
    print("# minutes_*: wall minutes of each part (the fit's parts overlap)")
    for k, v in minutes.items():
        print(f"minutes_{k} = {v:.2f}")
    print("# rj_ps is an ESTIMATE (ISF and .noise, model/rj.py), not a simulated jitter")
    for k, v in figures.items():
        print(f"{k} = {v:.6g}")
    want = ["spur_hi_dbc", "spur_lo_dbc", "rj_ps", "toggles_hi", "toggles_lo"] + list(LOGIC_FIGURES)
    missing = [k for k in want if k not in figures or not math.isfinite(figures[k])]
    if missing:
        print(f"model bench: no figure {', '.join(missing)}", file=sys.stderr)
    # with no lock from a cold start the figures taken in lock cannot exist: their rows fail for
    # want of a value, while the simulations themselves ran
    unmeasured = [k for k in missing if no_lock and k in IN_LOCK]
    if unmeasured:
        print("model bench: the loop did not lock from a cold start, so "
              + ", ".join(unmeasured) + " were not measured", file=sys.stderr)
    hard = [k for k in missing if k not in unmeasured]
    return 1 if (hard or failed) else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimError, measure.WaveformError) as exc:
        print(f"model bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
