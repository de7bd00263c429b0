"""The `loop` bench: codes placed in the tank deck, then the whole transistor loop and the output
path's deterministic-jitter run, at one corner (tt, ss or ff). How and why: doc/loop_bench.md.

    python3 benches/loop.py [--corner tt|ss|ff] [--table] [--only hi|lo] [--no-jitter]
                            [--no-settle] [--no-lock] [--reuse]
"""
from __future__ import annotations

import argparse
import contextlib
import copy
import heapq
import json
import math
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import Future, ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import edge, measure, ngspice, track  # noqa: E402
import loop_bhv  # noqa: E402
import loop_dj  # noqa: E402
import loop_step  # noqa: E402

FREF = 250e6
TREF = 1.0 / FREF
MODES = {"hi": dict(mode_hi=1, ratio=24), "lo": dict(mode_hi=0, ratio=16)}
FREQ_STEPS = 50          # steps a VCO cycle for frequency and lock runs (kit notes)
JITTER_STEPS = 200       # steps a VCO cycle for the jitter run (kit notes)
FREE_NS = 14.0           # free-running placement run from the calibrated state
FREE_WINDOW_NS = 4.0     # ... its last 4 ns measured
# Free-running frequency that sets a deck's lock phase: the same window before the first injected
# edge in every run that gives it (placement, probe and phase-response runs), so that the swing's
# settling after the start kick is the same in each.
EARLY_WINDOW_NS = (9.0, 12.9)
PULSE_CYCLES = 24        # phase-response run: injected reference cycles, slipping
PULSE_SLIP = 14          # ... its drift, a VCO period in this many reference cycles
REACH = 0.7              # a deck's drift within this share of the injection's reach about its
                         # middle, else its split code moves toward it (as the logic's step 5 does)
SIGN_CYCLES = 10         # the two whole-deck runs a mode, started at +e and -e about the lock phase
SIGN_E = 4e-12           # e: 3 to 5 ps (Ditmo architecture, Sign-off in CI)
TRIM_CYCLES = 4          # the run that trims the DTC before them: one four-cycle pattern
SIGN_MIN_RESTORING = 0.005   # the difference must shrink by this share a cycle at least: without
                             # pulses it holds (ratio 1 within noise); the weakest measured is 0.01
SETTLE_CYCLES, SETTLE_READ = 8, 20    # tt, 6.0 GHz: the whole-deck settle, cycles to settle, read;
                                       # from the fitted start the phase moved 0.46 ps over the
                                       # first 8 cycles and 0.15 ps over the next 20 (tt,
                                       # build/runs/loop_tt_cm, tanks' common mode carried)
EDGE_PULL = 512          # edge model: the pull-in's wait (sequencer step 3), reference cycles
EDGE_TRACK = 16384       # ... tracking on skipped pulses after the DTC search (step 5):
                         # up to 32 decision windows of the split code
# Jitter run started at the lock phase, then measured. The settle's drift is fitted on its phases
# before the window: fitted on 9 to 15 of them at ss, it missed the window's motion by 0.1 ps.
DJ_SETTLE, DJ_MEASURED = 20, 10
SKIP_EVERY = 32          # reference cycles a skip request (once in 8 clk_lg cycles)
SKIP_DELAY = 0.25e-9     # the request rises this long after a reference rising edge (clk_lg flops)
SKIP_IN_WINDOW = 5       # the dropped pulse: this many cycles into the measured window
STEP_AT, STEP_PS = 8, 20.0   # phase step twins: the stepped reference edge, the step (ps)
SPLIT_MID = 63           # split fine code S: fine_a = ceil(S/2), fine_b = floor(S/2)
SPLIT_MAX = 126
DTC_MID = (16, 32)       # the whole deck's DTC codes before the trim
DECISION_AFTER = 2.5e-9  # a cycle's decisions read this long after the sampler's clock edge
MIN_SWING = 0.2          # V peak-to-peak of tank 1: less is no oscillation
WORKERS = 3              # ngspice processes at once
RUN_CORNERS = ("tt", "ss", "ff")
DJ_CORNERS = ("ss",)                 # the output path's jitter run (row dj at ss)
STEP_CORNERS = ("ss",)               # the phase step run (row step_model at ss)
SETTLE_CORNERS = ("tt",)             # the 6.0 GHz whole-deck settle (row lock_typ)

# Amplitude search in the tank deck, as rtl/ditmo_ampcal.sv runs it: tail code 15 from the start
# kick for SEARCH_START_NS, then four trials, most significant bit first, each SEARCH_TRIAL_NS with
# sat_ok read at its end, then the held code (the largest passing one less CAL_BACKOFF, floored at
# 0) for one trial's time, which is also the trial of code 0 when no other code passed. sat_ok
# comes back 11 to 25 ns after a code change (doc/failures/vco-calibration-step-short.md,
# doc/failures/vco-calibration-step-20ns.md); the run prints the latest edge of any trial.
SEARCH_START_NS = 8.0
SEARCH_TRIAL_NS = 30.0
CAL_BACKOFF = 2
SEARCH_NS = SEARCH_START_NS + 5 * SEARCH_TRIAL_NS
# The tank's swing builds from the start kick and its free-running frequency settles within
# 0.3 MHz only ~10 ns after it, so injection starts after that: the reference edge at REF0_NS is
# not injected, the next (REF0_NS + 4 ns, shifted to the lock phase) is the first pulse.
TINJ_NS = 12.0           # injection enabled here, the reference low (edges at 9 and 13 ns)
REF0_NS = 9.0

# Slow nodes of the VCO (gate RC networks, tail capacitors): their levels at the end of the
# amplitude search start every later run of that mode, so that a run spends its steps on its figure.
CORE_NODES = ["gp1", "gn1", "sn1", "gp2", "gn2", "sn2"]
TANK_NODES = ("a1", "b1", "a2", "b2")   # the tanks' common mode, also carried: it settles with a
                                       # time constant of about 20 ns (ss 125 C) after a start from
                                       # its operating point, and moves the tank ~2 MHz meanwhile


def ic_line(levels: dict, top: str = "", core: str = "xtank.xvco.xcore.") -> str:
    """The .ic line of a deck from a mode's levels: the slow core nodes under TOP + CORE, the
    tank nodes (their common mode) under TOP."""
    return ".ic " + " ".join(f"v({top}{n if n in TANK_NODES else core + n})={v:.5f}"
                             for n, v in levels.items())


# priorities of the runs for a free ngspice slot (lower first): the jitter chain is the longest
PRIO_DJ, PRIO_HI, PRIO_LO = 0, 1, 2
# The edge model's detector figures that this bench does not measure: noise, window samplers,
# polarity and the DTC's curve (scaled to the DTC's delay measured in the whole deck) from the
# model's fit at tt (model/fit_tt.json, benches/model_bench.py).
MODEL_FIT_TT = ROOT / "model" / "fit_tt.json"
# The main sampler decides after its clock edge (doc/detector.md): its inputs' crossing at the
# flip against its clock edge, sa_offset_ps of benches/bbpd_decide.sp, run once a corner.
APERTURE_DECK = ROOT / "benches" / "bbpd_decide.sp"


def bits(value: int, n: int) -> list[int]:
    """The n bits of value, most significant first."""
    return [(value >> k) & 1 for k in range(n - 1, -1, -1)]


def code_params(coarse: int, split: int, tail: int) -> dict:
    p = {f"c{4 - i}": b for i, b in enumerate(bits(coarse, 5))}
    p.update({f"fa{5 - i}": b for i, b in enumerate(bits(math.ceil(split / 2), 6))})
    p.update({f"fb{5 - i}": b for i, b in enumerate(bits(split // 2, 6))})
    p.update({f"t{3 - i}": b for i, b in enumerate(bits(tail, 4))})
    p.update({f"s{6 - i}": b for i, b in enumerate(bits(split, 7))})
    return p


class Gate:
    """At most n ngspice processes at once; a free slot goes to the waiting run of lowest
    priority number, then the earliest."""

    def __init__(self, n: int):
        self.free, self.cv, self.waiting, self.seq = n, threading.Condition(), [], 0

    @contextlib.contextmanager
    def slot(self, prio: int):
        with self.cv:
            me = (prio, self.seq)
            self.seq += 1
            heapq.heappush(self.waiting, me)
            while not (self.free > 0 and self.waiting[0] == me):
                self.cv.wait()
            heapq.heappop(self.waiting)
            self.free -= 1
            self.cv.notify_all()
        try:
            yield
        finally:
            with self.cv:
                self.free += 1
                self.cv.notify_all()


def ref_edges_at(shift: float, n: int, step_at: int | None = None) -> np.ndarray:
    """Start times of the whole deck's first n reference edges: the first at REF0_NS (not
    injected), the others a reference period apart from REF0_NS + 4 ns + shift, so that the
    first injected edge meets the lock phase while the tank's history up to it is the probe run's;
    from edge step_at on STEP_PS later."""
    t = REF0_NS * 1e-9 + TREF * np.arange(n) + np.where(np.arange(n) >= 1, shift, 0.0)
    if step_at is not None:
        t[step_at:] += STEP_PS * 1e-12
    return t


def ref_pwl(starts: np.ndarray, vdd: float) -> str:
    """The reference source as a PWL: 0 to vdd, 50 ps edges, 50 % duty, rising edges at starts."""
    pts = ["0 0"]
    for t in starts:
        pts += [f"{t:.6e} 0", f"{t + 50e-12:.6e} {vdd:.4f}", f"{t + TREF / 2:.6e} {vdd:.4f}",
                f"{t + TREF / 2 + 50e-12:.6e} 0"]
    return "pwl(" + " ".join(pts) + ")"


def skip_pwl(starts: np.ndarray, drops, vdd: float) -> str:
    """The logic's skip request as a PWL: for each dropped injected edge j, high from SKIP_DELAY
    after reference edge j - 1 for one clk_lg cycle (four reference cycles), 50 ps edges."""
    pts = ["0 0"]
    for j in sorted(drops):
        if j < 2 or j + 3 >= starts.size:
            raise ValueError(f"skip request for edge {j}: outside the run's edges")
        t1, t2 = starts[j - 1] + SKIP_DELAY, starts[j + 3] + SKIP_DELAY
        pts += [f"{t1:.6e} 0", f"{t1 + 50e-12:.6e} {vdd:.4f}", f"{t2:.6e} {vdd:.4f}",
                f"{t2 + 50e-12:.6e} 0"]
    return "pwl(" + " ".join(pts) + ")"


def skip_drops(n_inj: int, in_window: int) -> tuple:
    """The dropped pulses of a run of n_inj injected edges whose measured window holds its last
    edges: one in_window into the window's ten cycles, the others SKIP_EVERY apart before it."""
    j = n_inj - DJ_MEASURED + in_window
    return tuple(range(j, 1, -SKIP_EVERY))[::-1]


class Bench:
    """Runs of the tank deck and the whole deck at this corner, each in a run folder of its own."""

    def __init__(self, base: str):
        self.base = base
        self.tank_text = (ROOT / "benches" / "loop_tank.sp").read_text()
        self.loop_text = (ROOT / "benches" / "loop.sp").read_text()
        self.out_text = (ROOT / "benches" / "loop_out.sp").read_text()
        self.cost = {"tank": [0, 0.0], "whole": [0, 0.0], "out": [0, 0.0]}  # steps, seconds
        self.lock = threading.Lock()
        self.gate = Gate(WORKERS)
        self.ic: dict[str, dict[str, float]] = {}
        self.log: list[str] = []
        self.reuse = False
        self.cal_edge: dict[str, float] = {}
        self.alias: dict[str, str] = {}          # a run's tag -> the tag of the same deck's run
        self.aperture_job: Future | None = None

    def folder(self, tag: str) -> Path:
        """The run folder of a run of this bench (ngspice.run_folder), or of the run of the same
        deck it stands for (alias)."""
        base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") \
            else ROOT / "build" / "runs"
        return base / self.base / self.alias.get(tag, tag)

    def say(self, text: str) -> None:
        with self.lock:
            print(text, flush=True)

    # ---- logic ----
    @staticmethod
    def compile(top: str, folder: Path, params: dict) -> None:
        """Compile one module for d_cosim into a run folder (Icarus; parameters compiled in, as
        d_cosim cannot pass them)."""
        vvp = folder / f"{top}.vvp"
        cmd = ["iverilog", "-g2012", "-f", str(ROOT / "benches/cosim/timescale.f"),
               *[f"-P{top}.{k}={v}" for k, v in params.items()],
               "-s", top, "-o", str(vvp), str(ROOT / f"rtl/{top}.sv")]
        proc = subprocess.run(cmd, capture_output=True, text=True)
        if proc.returncode != 0 or not vvp.exists():
            raise ngspice.SimError(f"iverilog {top} failed: {proc.stderr.strip()}")

    # ---- runs ----
    def _run(self, kind: str, deck: str, tag: str, tstep: float, tstop: float,
             logic: tuple[str, dict] | None, prio: int, stops: int = 0) -> Path:
        folder = ngspice.run_folder(f"{self.base}/{tag}")
        if logic:
            self.compile(logic[0], folder, logic[1])
        steps = round(tstop / tstep)
        with self.gate.slot(prio):
            t0 = time.monotonic()
            # a run stuck on tiny time steps fails in minutes, not at CI's end: 0.2 s a step is
            # five times the slowest step seen under CI's load
            ngspice.run(deck, folder, name=kind, timeout_s=max(900, round(0.2 * steps)),
                        stops=stops)
            sec = time.monotonic() - t0
        with self.lock:
            self.cost[kind][0] += steps
            self.cost[kind][1] += sec
            line = (f"run {tag}: {kind} deck, {steps} steps ({tstop * 1e9:.1f} ns), "
                    f"{sec / 60:.2f} min, {sec / steps * 1e3:.2f} ms a step")
            self.log.append(line)
            print(line, flush=True)
        return folder

    def _params(self, deck: str, p: dict) -> str:
        return deck.replace(".param PARAMS",
                            ".param " + " ".join(f"{k}={v}" for k, v in p.items()))

    def _ic(self, deck: str, mode: str, prefix: str) -> str:
        if mode not in self.ic:
            return deck
        return deck.replace("*IC", ic_line(self.ic[mode], prefix))

    def tank(self, tag: str, *, mode: str, coarse: int, split: int, tail: int | None,
             inj: bool, steps: int, ns: float, prio: int, shift: float = 0.0,
             ref: np.ndarray | None = None) -> Path:
        """One tank-deck run; tail=None runs the amplitude search (search_control); the
        reference's edges shift later (none before TINJ_NS is injected), or are ref's rising edges
        (a PWL)."""
        f0 = MODES[mode]["ratio"] * FREF
        tstep, tstop = 1.0 / (f0 * steps), ns * 1e-9
        p = dict(mode_hi=MODES[mode]["mode_hi"], inj=int(inj), tstep=f"{tstep:.5e}",
                 tstop=f"{tstop:.5e}", tref0=f"{REF0_NS * 1e-9 + shift:.6e}", tinj=f"{TINJ_NS}n",
                 tkick="50p", **code_params(coarse, split, 15 if tail is None else tail))
        deck = self._params(self.tank_text, p)
        if ref is not None:
            line = "Vref ref_src 0 pulse(0 {vdd} {tref0} 50p 50p {2n - 50p} 4n)"
            if line not in deck:
                raise ngspice.SimError("benches/loop_tank.sp: the reference source is not found")
            deck = deck.replace(line, "Vref ref_src 0 " + ref_pwl(ref, ngspice.current_vdd()))
        slow = " ".join(f"v(xtank.xvco.xcore.{n})" for n in CORE_NODES)
        deck = deck.replace("SLOW_NODES", slow)
        if tail is None:
            if "\nrun\n" not in deck:
                raise ngspice.SimError("benches/loop_tank.sp: the control block's run line is "
                                       "not found")
            deck = deck.replace("\nrun\n", "\n" + "\n".join(search_control()) + "\n")
        else:
            deck = self._ic(deck, mode, "")
        return self._run("tank", deck, tag, tstep, tstop, None, prio,
                         stops=5 if tail is None else 0)

    def whole(self, tag: str, *, mode: str, coarse: int, split: int, tail: int, steps: int,
              cycles: float, shift: float = 0.0, inj: bool = True, step_at: int | None = None,
              ic: dict | None = None, prio: int = PRIO_HI, dtc: tuple = DTC_MID) -> Path:
        """One run of the whole deck, the tracking filter loaded with split, the reference's
        edges from ref_edges_at(shift), up to 0.6 ns after reference edge `cycles` (a fraction
        of a cycle: a run that ends before an edge); ic: the slow nodes' levels (default the
        amplitude search's); dtc: the DTC's coarse and fine codes."""
        f0 = MODES[mode]["ratio"] * FREF
        tstep = 1.0 / (f0 * steps)
        n = math.ceil(cycles) + 2
        starts = ref_edges_at(shift, n, step_at)
        whole_cycles = float(cycles).is_integer()
        tstop = float(starts[int(cycles)] + 0.6e-9) if whole_cycles else \
            REF0_NS * 1e-9 + cycles * TREF + shift
        p = dict(mode_hi=MODES[mode]["mode_hi"], inj=int(inj), track=1, tstep=f"{tstep:.5e}",
                 tstop=f"{tstop:.5e}", tinj=f"{TINJ_NS}n", trst="30n", tload="40n",
                 **code_params(coarse, split, tail))
        p.update({f"dc{4 - i}": b for i, b in enumerate(bits(dtc[0], 5))})
        p.update({f"df{5 - i}": b for i, b in enumerate(bits(dtc[1], 6))})
        deck = self._params(self.loop_text, p)
        line = "Vref ref_src 0 REF_SOURCE"
        if line not in deck:
            raise ngspice.SimError("benches/loop.sp: the reference source line is not found")
        deck = deck.replace(line, "Vref ref_src 0 " + ref_pwl(starts, ngspice.current_vdd()))
        slow = " ".join(f"v(xloop.xtank.xvco.xcore.{n})" for n in CORE_NODES)
        deck = deck.replace("SLOW_NODES", slow)
        levels = ic if ic is not None else self.ic.get(mode)
        if levels:
            deck = deck.replace("*IC", ic_line(levels, "xloop."))
        # the placed code is the filter's reset value, so it holds from the first clk_lg edge
        return self._run("whole", deck, tag, tstep, tstop, ("ditmo_track", {"CODE_RST": split}),
                         prio)

    def out(self, tag: str, *, mode: str, coarse: int, split: int, tail: int, steps: int,
            cycles: int, shift: float = 0.0, inj: bool = True, drops: tuple = (),
            prio: int = PRIO_DJ) -> Path:
        """One run of the output-path deck (benches/loop_out.sp): the reference's edges from
        ref_edges_at(shift), up to 0.6 ns after reference edge `cycles`; a skip request for each
        injected edge in drops (that edge's pulse is the one dropped); the slow nodes start at
        the calibration's levels."""
        f0 = MODES[mode]["ratio"] * FREF
        tstep = 1.0 / (f0 * steps)
        starts = ref_edges_at(shift, cycles + 2)
        tstop = float(starts[cycles] + 0.6e-9)
        p = dict(mode_hi=MODES[mode]["mode_hi"], inj=int(inj), tstep=f"{tstep:.5e}",
                 tstop=f"{tstop:.5e}", tinj=f"{TINJ_NS}n", **code_params(coarse, split, tail))
        deck = self._params(self.out_text, p)
        for line, text in (("Vref ref_src 0 REF_SOURCE", ref_pwl(starts, ngspice.current_vdd())),
                           ("Vskip skip_src 0 SKIP_SOURCE",
                            skip_pwl(starts, drops, ngspice.current_vdd()))):
            if line not in deck:
                raise ngspice.SimError(f"benches/loop_out.sp: the line '{line}' is not found")
            deck = deck.replace(line, line.rsplit(" ", 1)[0] + " " + text)
        deck = deck.replace("SLOW_NODES", " ".join(f"v(xout.xtank.xvco.xcore.{n})"
                                                   for n in CORE_NODES))
        deck = self._ic(deck, mode, "xout.")
        return self._run("out", deck, tag, tstep, tstop, None, prio)

    def aperture(self) -> float:
        """The main sampler's decision against its inputs' crossing, after its clock edge (s):
        sa_offset_ps of benches/bbpd_decide.sp at this corner (bbpd alone, mode_hi high, codes
        16 and 32), run once for both modes."""
        with self.lock:
            job = self.aperture_job
            if job is None:
                job = self.aperture_job = Future()
                mine = True
            else:
                mine = False
        if mine:
            try:
                folder = ngspice.run_folder(f"{self.base}/bbpd_decide")
                with self.gate.slot(PRIO_DJ):
                    t0 = time.monotonic()
                    figs = ngspice.run(APERTURE_DECK.read_text(), folder, cells=["bbpd"],
                                       name="bbpd_decide", timeout_s=1800)
                    sec = time.monotonic() - t0
                if figs.get("errors", 1) != 0 or "sa_offset_ps" not in figs:
                    raise ngspice.SimError(f"bbpd_decide: no clean sa_offset_ps ({figs})")
                with self.lock:
                    line = f"run bbpd_decide: bbpd deck, the sampler's aperture, {sec / 60:.2f} min"
                    self.log.append(line)
                    print(line, flush=True)
                job.set_result(figs["sa_offset_ps"] * 1e-12)
            except BaseException as exc:
                job.set_exception(exc)
                raise
        return job.result()

    def ms_per_step(self, kind: str) -> float:
        steps, seconds = self.cost[kind]
        return seconds / steps * 1e3 if steps else float("nan")


# ---- measurements on the waveforms ----
def tank_edges(folder: Path, name: str = "tank1.txt") -> np.ndarray:
    t, v = measure.read_waveform(folder / name)
    return measure.edges(t, v, 0.0)


def ref_edges(folder: Path, name: str, column: int = 1) -> np.ndarray:
    t, v = measure.read_waveform(folder / name, column=column)
    return measure.edges(t, v, ngspice.current_vdd() / 2)


def free_frequency(folder: Path, window: tuple | None = None) -> float:
    """Free-running frequency of tank 1 over the last FREE_WINDOW_NS of the run, or over
    window (ns, ns)."""
    t, v = measure.read_waveform(folder / "tank1.txt")
    sel = t >= t[-1] - FREE_WINDOW_NS * 1e-9
    if window is not None:
        if t[-1] < window[1] * 1e-9:
            raise measure.WaveformError(f"{folder.name}: the run ends before {window[1]} ns")
        sel = (t >= window[0] * 1e-9) & (t <= window[1] * 1e-9)
    if np.ptp(v[sel]) < MIN_SWING:
        raise measure.WaveformError(f"{folder.name}: tank 1 swings {np.ptp(v[sel]) * 1e3:.0f} mV "
                                    f"pp in its window: no oscillation")
    return measure.freq_count(measure.edges(t[sel], v[sel], 0.0))


def parallel(jobs, workers: int = 2):
    """Independent runs side by side (each ngspice run has one thread; the gate limits them)."""
    with ThreadPoolExecutor(workers) as pool:
        return list(pool.map(lambda job: job(), jobs))


# ---- placement ----
def search_control() -> list[str]:
    """Control lines of the amplitude search in place of the tank deck's `run`: tail code 15 until
    SEARCH_START_NS, then four trials of SEARCH_TRIAL_NS, most significant bit first, each kept
    when sat_ok is high at its end, then the held code. Each trial echoes "SAR code sat_ok"."""
    vdd = ngspice.current_vdd()

    def tail(expr: str) -> list[str]:
        out = [f"let tc = {expr}"]
        for i in range(4):
            out.append(f"alter vt{i} dc = {vdd:.4f}*(floor(tc/{2 ** i}) - 2*floor(tc/{2 ** (i + 1)}))")
        return out

    t = SEARCH_START_NS
    lines = [f"stop when time > {t:g}n", "run", "let code = 0", "let bw = 8"]
    for _ in range(4):
        t += SEARCH_TRIAL_NS
        lines += tail("code + bw")
        lines += ["delete all", f"stop when time > {t:g}n", "resume",
                  "let sv = v(sat_ok)[length(v(sat_ok)) - 1]",
                  f"if sv > {vdd / 2:.4f}", "  let code = code + bw", "end",
                  'echo "SAR $&tc $&sv"', "let bw = bw / 2"]
    lines += [f"let cal = code - {CAL_BACKOFF}", "if cal < 0", "  let cal = 0", "end"]
    lines += tail("cal")
    lines += ["delete all", "resume", 'echo "sarcode = $&code"', 'echo "calcode = $&cal"']
    return lines


def calibrate_tail(bench: Bench, mode: str, prio: int) -> int:
    """The amplitude search in the tank deck (search_control), injection off, at coarse 16 and
    mid fine: the code it holds. Side effect: bench.ic[mode], the slow core nodes' levels over
    the last 4 ns at the held code, which start every later run of this mode. No code passing,
    code 0 included, is a failure."""
    folder = bench.tank(f"{mode}_tail", mode=mode, coarse=16, split=SPLIT_MID, tail=None,
                        inj=False, steps=FREQ_STEPS, ns=SEARCH_NS, prio=prio)
    log = (folder / "tank.log").read_text()

    sar = [(int(float(c)), float(v)) for c, v in re.findall(r"(?m)^SAR (\S+) (\S+)\s*$", log)]
    got = {k: float(v) for k, v in re.findall(r"(?m)^(sarcode|calcode) = (\S+)\s*$", log)}
    if len(sar) != 4 or len(got) != 2:
        raise measure.WaveformError(f"{mode}_tail: {len(sar)} of 4 search trials and "
                                    f"{len(got)} of 2 codes in {folder / 'tank.log'}")
    found, code = int(round(got["sarcode"])), int(round(got["calcode"]))
    half = ngspice.current_vdd() / 2
    t, cols = ngspice.read_wrdata(folder / "tail.txt")
    held = [int(cols[i][-1] > half) for i in range(4)]
    if sum(b << (3 - i) for i, b in enumerate(held)) != code:
        raise measure.WaveformError(f"{mode}_tail: the tail bits at the end read {held}, not code "
                                    f"{code}")
    sat_end = float(cols[5][-1])
    if found == 0 and sat_end <= half:
        raise measure.WaveformError(f"{mode}: the amplitude search found no code with sat_ok, "
                                    f"code 0 included (trials {sar}, code 0: {sat_end:.3f} V)")
    # the latest sat_ok edge of any trial after its code change, against the trial's length
    starts = SEARCH_START_NS * 1e-9 + SEARCH_TRIAL_NS * 1e-9 * np.arange(5)
    sat_edges = t[1:][np.diff((cols[5] > half).astype(int)) != 0]
    late = [float(e - c) for c in starts for e in sat_edges if c < e <= c + SEARCH_TRIAL_NS * 1e-9]
    last_edge = max(late) if late else 0.0
    tt, v1 = measure.read_waveform(folder / "tank1.txt")
    amp = float(np.ptp(v1[tt >= tt[-1] - 4e-9])) / 2
    if amp < MIN_SWING / 2:
        raise measure.WaveformError(f"{mode}: the VCO does not oscillate at tail code {code}")
    ct, (cm, cm2) = ngspice.read_wrdata(folder / "tank_cm.txt")
    st, cols = ngspice.read_wrdata(folder / "slow.txt")
    sel = st >= st[-1] - 4e-9
    bench.ic[mode] = {n: float(np.mean(c[sel])) for n, c in zip(CORE_NODES, cols)}
    # the tanks' common mode over the same whole cycles (doc/failures/loop-tank-cm-start.md)
    csel = ct >= ct[-1] - 4e-9
    cm1_v, cm2_v = float(np.mean(cm[csel])), float(np.mean(cm2[csel]))
    bench.ic[mode].update(a1=cm1_v, b1=cm1_v, a2=cm2_v, b2=cm2_v)
    bench.cal_edge[mode] = last_edge * 1e9
    bench.say(f"{mode}: amplitude search: trials (code, sat_ok V) "
              + ", ".join(f"({c}, {v:.3f})" for c, v in sar)
              + f"; largest passing {found}, held {code} (back-off {CAL_BACKOFF}); latest sat_ok "
              f"edge {last_edge * 1e9:.1f} ns after a code change, trials {SEARCH_TRIAL_NS:g} ns"
              + ("; LATE: a trial is shorter than the swing's settling"
                 if last_edge > 0.8 * SEARCH_TRIAL_NS * 1e-9 else ""))
    bench.say(f"{mode}: amplitude search: tank 1 amplitude {amp:.3f} V peak, common mode "
              f"{float(np.mean(cm[-400:])):.3f} V, sat_ok {sat_end:.3f} V at the end")
    return code


def place_coarse(bench: Bench, mode: str, tail: int, prio: int,
                 seen: dict | None = None) -> tuple[int, float]:
    """Coarse code nearest N fref (more code, more capacitance, lower frequency): runs at codes 8
    and 24, interpolation, then the two codes around the estimate. Returns the code and the mean
    coarse step (Hz); seen: filled with each run's code and frequency."""
    target = MODES[mode]["ratio"] * FREF
    seen = {} if seen is None else seen

    def runs(codes):
        codes = [c for c in dict.fromkeys(codes) if c not in seen and 0 <= c <= 31]
        freqs = parallel([lambda c=c: free_frequency(bench.tank(
            f"{mode}_coarse{c}", mode=mode, coarse=c, split=SPLIT_MID, tail=tail, inj=False,
            steps=FREQ_STEPS, ns=FREE_NS, prio=prio)) for c in codes])
        seen.update(zip(codes, freqs))

    runs([8, 24])
    guess = 8 + (target - seen[8]) / ((seen[24] - seen[8]) / 16)
    runs([math.floor(guess), math.floor(guess) + 1])
    code = min(seen, key=lambda c: abs(seen[c] - target))
    bench.say(f"{mode}: coarse runs " + ", ".join(f"{c}: {seen[c] / 1e9:.5f} GHz"
                                               for c in sorted(seen)) + f"; placed {code}")
    return code, abs(seen[8] - seen[24]) / 16


def place_fine(bench: Bench, mode: str, coarse: int, tail: int, steps: int,
               prio: int, seen: list | None = None) -> tuple[int, float, float, float]:
    """Split fine code at this step from the tank deck's free-running frequency: runs at
    mid-code and 32 half-LSBs away, interpolation, a run at the placed code, one secant step
    more when that is off by a step. Returns (S, df before, df after, Hz a half LSB),
    df = f - N fref; seen: filled with the split codes run."""
    rate = MODES[mode]["ratio"] * FREF
    seen = [] if seen is None else seen

    def run(split: int):
        seen.append(split)
        tag = f"{mode}_fine{split}_{steps}"
        if tag in bench.alias:
            return lambda: free_frequency(bench.folder(tag))
        return lambda: free_frequency(bench.tank(
            tag, mode=mode, coarse=coarse, split=split, tail=tail,
            inj=False, steps=steps, ns=FREE_NS, prio=prio))

    # mid-code at this coarse code: the coarse placement's run of the same deck
    if steps == FREQ_STEPS and bench.folder(f"{mode}_coarse{coarse}").is_dir():
        bench.alias[f"{mode}_fine{SPLIT_MID}_{steps}"] = f"{mode}_coarse{coarse}"

    f_mid, f_hi = parallel([run(SPLIT_MID), run(SPLIT_MID + 32)])
    slope = (f_hi - f_mid) / 32                      # Hz a half LSB (negative)
    placed = min(SPLIT_MAX, max(0, round(SPLIT_MID + (rate - f_mid) / slope)))
    f_placed = run(placed)()
    note = f"S {SPLIT_MID}: {f_mid / 1e9:.6f}, S {SPLIT_MID + 32}: {f_hi / 1e9:.6f}, " \
           f"S {placed}: {f_placed / 1e9:.6f} GHz"
    again = min(SPLIT_MAX, max(0, round(placed + (rate - f_placed) / slope)))
    if again != placed:
        placed, f_placed = again, run(again)()
        note += f", S {placed}: {f_placed / 1e9:.6f} GHz"
    bench.say(f"{mode} @{steps}: fine runs {note}; {slope / 1e3:.1f} kHz a half LSB")
    bench.say(f"{mode} @{steps}: placed split fine code {placed} (fine_a {math.ceil(placed / 2)}, "
          f"fine_b {placed // 2}); df before {(f_mid - rate) / 1e6:+.3f} MHz (mid-code), "
          f"after {(f_placed - rate) / 1e6:+.3f} MHz")
    return placed, f_mid - rate, f_placed - rate, slope


# ---- locked runs ----
def locked_figures(folder: Path, mode: str, n_lock: int) -> dict:
    """Lock error over the last n_lock reference cycles; DJ, output swing and duty error, power
    and sat_ok over the last ten."""
    ratio = MODES[mode]["ratio"]
    f0 = ratio * FREF
    ref = ref_edges(folder, "clocks.txt")
    out_t, out_v = measure.read_waveform(folder / "out.txt")
    out = measure.edges(out_t, out_v, 0.0)
    out_fall = measure.edges(out_t, out_v, 0.0, rising=False)
    fig = {"lock_ppm": measure.lock_ppm(out, ref, ratio, n_lock),
           "tank_lock_ppm": measure.lock_ppm(tank_edges(folder), ref, ratio, n_lock)}
    win = out[(out >= ref[-11]) & (out < ref[-1])]
    fig["dj_pp_ps"] = measure.dj_pp(win, f0) * 1e12
    sel = (out_t >= ref[-11]) & (out_t < ref[-1])
    fig["out_swing_mv"] = (out_v[sel].max() - out_v[sel].min()) * 1e3
    falls = out_fall[(out_fall > win[0]) & (out_fall < win[-1])]
    fig["out_duty_err_pct"] = abs(np.mean(falls - win[:falls.size]) * f0 - 0.5) * 100
    st, si = measure.read_waveform(folder / "supply.txt")
    sel = (st >= ref[-11]) & (st < ref[-1])
    fig["power_mw"] = float(np.trapezoid(si[sel], st[sel]) / (st[sel][-1] - st[sel][0])) \
        * ngspice.current_vdd() * 1e3
    tsat, vsat = measure.read_waveform(folder / "sat.txt")
    sel = (tsat >= ref[-11]) & (tsat < ref[-1])
    fig["sat_ok_share"] = float(np.mean(vsat[sel] > ngspice.current_vdd() / 2))
    return fig


def source(shift: float, n: int, step_at: int | None = None) -> np.ndarray:
    """Mid-swing times of the reference source's first n rising edges (ref_edges_at)."""
    return ref_edges_at(shift, n, step_at) + loop_bhv.EDGE_MID


def tank_phases(folder: Path, mode: str, src: np.ndarray) -> np.ndarray:
    """Tank 1's phase before each source edge (loop_bhv.phases), unwrapped, s."""
    tvco = 1.0 / (MODES[mode]["ratio"] * FREF)
    return loop_bhv.unwrap(loop_bhv.phases(tank_edges(folder), src, tvco), tvco)




# ---- the injector's phase response and a deck's lock phase ----
def phase_response(p: np.ndarray, tvco: float, skip: int = 2) -> dict:
    """Fit of the phase map dp = c + sum_k (a_k sin(k w p) + b_k cos(k w p)), w = 2 pi / tvco, to
    a slipping trajectory p (the tank's phase before each injected edge, s, unwrapped), the first
    skip moves left out (until the pulses have built their kick into the swing it is the
    free-running one). Two harmonics over most of a VCO period, one over less; a trajectory over
    less than a third of a period does not give the map. c holds the drift and the mean move."""
    p = loop_bhv.unwrap(p[~np.isnan(p)], tvco)
    if p.size < skip + 7:
        raise measure.WaveformError(f"phase response: {p.size} phases, {skip + 7} needed")
    x, dp = p[skip:-1], np.diff(p)[skip:]
    span = float(np.ptp(x))
    if span < tvco / 3:
        raise measure.WaveformError(f"phase response: the run slipped {span * 1e12:.1f} ps, less "
                                    f"than a third of a VCO period ({tvco * 1e12:.1f} ps)")
    nh = 2 if span >= 0.8 * tvco else 1
    w = 2 * np.pi / tvco
    cols = [np.ones_like(x)]
    for k in range(1, nh + 1):
        cols += [np.sin(k * w * x), np.cos(k * w * x)]
    m = np.column_stack(cols)
    coef, *_ = np.linalg.lstsq(m, dp, rcond=None)
    resid = float(np.sqrt(np.mean((m @ coef - dp) ** 2)))
    grid = np.linspace(0.0, tvco, 721)[:-1]
    h = harmonics(coef, grid, tvco)
    return dict(c=float(coef[0]), coef=coef, nh=nh, resid=resid, span=span,
                strength=float(np.ptp(h)) / 2, mean_move=float(np.mean(dp)))


def harmonics(coef: np.ndarray, x: np.ndarray, tvco: float) -> np.ndarray:
    """The phase map's periodic part at x."""
    w = 2 * np.pi / tvco
    out = np.zeros_like(x, dtype=float)
    for k in range(1, (coef.size - 1) // 2 + 1):
        out += coef[2 * k - 1] * np.sin(k * w * x) + coef[2 * k] * np.cos(k * w * x)
    return out


def lock_phase(resp: dict, f_deck: float, tvco: float) -> tuple[float, float]:
    """The lock phase (0..tvco) of a deck whose free-running frequency over EARLY_WINDOW_NS is
    f_deck, from the phase response measured at f_beat: the drift moves by (f_beat - f_deck)
    Tref Tvco a cycle; the lock phase is the stable zero of the map (the falling one, the
    steepest of several), moved by resp's offset (where a run started there settled). Returns it
    and the restoring gain there (share of the error a cycle)."""
    c = resp["c"] + (resp["f_beat"] - f_deck) * TREF * tvco
    x = np.linspace(0.0, tvco, 3601)
    y = c + harmonics(resp["coef"], x, tvco)
    down = np.nonzero((y[:-1] > 0) & (y[1:] <= 0))[0]
    if down.size == 0:
        raise measure.WaveformError(
            f"lock phase: a drift of {c * 1e12:+.3f} ps a cycle is beyond the injection's reach "
            f"({resp['strength'] * 1e12:.3f} ps a cycle): no lock at this code")
    slopes = (y[down + 1] - y[down]) / (x[down + 1] - x[down])
    i = int(down[np.argmin(slopes)])
    p = x[i] + y[i] / (y[i] - y[i + 1]) * (x[i + 1] - x[i]) + resp.get("offset", 0.0)
    return float(p % tvco), float(-np.min(slopes))


def start_move(fit: dict, settle: int, cycles: int) -> float:
    """The move d of a run's start (s) that leaves the fitted trajectory L + (A + d) r1^k +
    B r2^k flattest over cycles settle .. settle + cycles (least squares of its steps)."""
    k = np.arange(settle, settle + cycles + 1)
    a = np.diff(fit["r1"] ** k)
    b = np.diff(fit["r2"] ** k)
    return float(-fit["A"] - fit["B"] * np.dot(a, b) / np.dot(a, a))


def phase_before(theta: float, theta_pulse: float, tvco: float) -> float:
    """The tank's phase before the source edge (s, 0..tvco, as loop_bhv.phases) whose pulse,
    theta_pulse after it, meets the tank at theta (rad, edge.Ilcm's phase)."""
    return float((tvco + theta_pulse - theta / (2 * math.pi) * tvco) % tvco)


def decay_ratio(d: np.ndarray) -> float:
    """The ratio r of d_k = d_0 r^k fitted by least squares on successive pairs: r < 1 shrinks."""
    return float(np.dot(d[1:], d[:-1]) / np.dot(d[:-1], d[:-1]))


def fit_mean(mean: np.ndarray, r1: float) -> dict:
    """The two runs' mean phase against the prediction (s) fitted as L + A r1^k + B r2^k with r1
    from their difference: L the lock phase, A the slow part the injection restores, B the
    pulses' kick into the swing; r2 on a grid, L, A and B by least squares. Returns L, A, B, r1,
    r2 and the rms residual (s)."""
    k = np.arange(mean.size)
    best = None
    for r2 in np.linspace(0.30, 0.95, 66):
        if r2 > r1 - 0.005:
            continue
        a = np.column_stack([np.ones(k.size), r1 ** k, r2 ** k])
        c, *_ = np.linalg.lstsq(a, mean, rcond=None)
        err = float(np.sum((a @ c - mean) ** 2))
        if best is None or err < best[0]:
            best = (err, c, r2)
    if best is None:
        raise measure.WaveformError(f"mean fit: no kick ratio below the slow ratio {r1:.4f}")
    err, c, r2 = best
    return dict(L=float(c[0]), A=float(c[1]), B=float(c[2]), r1=float(r1), r2=float(r2),
                rms=math.sqrt(err / mean.size))


def level_crossings(t: np.ndarray, v: np.ndarray, level: float,
                    rising: bool = True) -> np.ndarray:
    """Times where v crosses level (linear between samples), rising or falling; any number."""
    a, b = v[:-1] - level, v[1:] - level
    i = np.nonzero((a < 0) & (b >= 0))[0] if rising else np.nonzero((a >= 0) & (b < 0))[0]
    return t[i] + (t[i + 1] - t[i]) * (-a[i]) / (b[i] - a[i])


def crossings(folder: Path, name: str, column: int, rising: bool = True) -> np.ndarray:
    """Mid-supply crossings of one column of a logic-level waveform."""
    t, v = measure.read_waveform(folder / name, column=column)
    return level_crossings(t, v, ngspice.current_vdd() / 2, rising)


def cycle_checks(folder: Path, mode: str, src: np.ndarray) -> tuple[list[str], np.ndarray,
                                                                  list[int]]:
    """The lock_count checks of a whole-deck run, one reference cycle per source edge of src but
    the last (which closes the run's last cycle). A cycle's detector zero is the sampler's first
    clock edge within 3 ns after its source edge; the cycle holds exactly one div_clk rising edge
    within half a reference period of it, the ratio's tank 1 rising edges from that edge to the next
    cycle's, and no window flag at its decision. Returns, per cycle, '' or what failed, the zeros
    (nan where there is none) and the main decisions (bb_late, 1 late)."""
    ratio = MODES[mode]["ratio"]
    half = ngspice.current_vdd() / 2
    ck = crossings(folder, "sampler.txt", 1)
    div = crossings(folder, "clocks.txt", 2)
    tank = tank_edges(folder)
    td, cols = ngspice.read_wrdata(folder / "decisions.txt")
    zeros = np.array([float(ck[(ck > x) & (ck < x + 3e-9)][0])
                      if np.any((ck > x) & (ck < x + 3e-9)) else np.nan for x in src])
    found = np.isfinite(zeros)
    off = float(np.median(zeros[found] - src[found])) if found.any() else 1e-9
    centre = np.where(found, zeros, src + off)
    mine, why = [], []
    for z in centre:
        d = div[(div >= z - TREF / 2) & (div < z + TREF / 2)]
        mine.append(float(d[0]) if d.size == 1 else None)
        why.append([] if d.size == 1 else [f"{d.size} div_clk edges"])
    late = []
    for k in range(src.size - 1):
        if not found[k]:
            why[k].append("no sampler clock edge")
        if mine[k] is not None and mine[k + 1] is not None:
            n = int(np.count_nonzero((tank > mine[k]) & (tank <= mine[k + 1])))
            if n != ratio:
                why[k].append(f"{n} tank edges to the next div_clk edge")
        elif not why[k]:
            why[k].append("no single div_clk edge in the next cycle")
        # the cycle's decisions, retimed (bbpd_dffn) about 2 ns after the reference edge
        at = centre[k] + DECISION_AFTER
        for col, flag in ((1, "win_early"), (2, "win_late")):
            if np.interp(at, td, cols[col]) > half:
                why[k].append(flag)
        late.append(int(np.interp(at, td, cols[0]) > half))
    return [", ".join(w) for w in why[:-1]], zeros, late


def deck_timing(folder: Path, mode: str, src: np.ndarray, aperture: float) -> dict:
    """Delays in a whole-deck run, each the median over its injected cycles (source edges src[1:],
    mid-swing): ref_clk after the source (ref_delay); the injector's pulse centre after it, the
    pulse on from x rising to er rising (theta_pulse); the sampler's clock after ref_clk (the DTC's
    delay, dtc); the divided edge at the sampler, dm - dmb crossing zero, after the last tank 1
    rising edge before it (div_delay); and, per cycle, the divided edge against the sampler's
    decision (err, > 0 late: the inputs' crossing less the sampler's aperture after its clock) and
    the clock edges themselves (zeros)."""
    tvco = 1.0 / (MODES[mode]["ratio"] * FREF)
    ref = crossings(folder, "clocks.txt", 1)
    xs, ers = crossings(folder, "inj.txt", 1), crossings(folder, "inj.txt", 2)
    t, (clk, dm, dmb) = ngspice.read_wrdata(folder / "sampler.txt")
    ck = level_crossings(t, clk, ngspice.current_vdd() / 2)
    cross = level_crossings(t, dm - dmb, 0.0)
    tank = tank_edges(folder)

    def after(edges: np.ndarray, s: float, limit: float) -> float:
        e = edges[(edges > s) & (edges < s + limit)]
        if not e.size:
            raise measure.WaveformError(f"{folder.name}: no edge within {limit * 1e9:.1f} ns "
                                        f"after {s * 1e9:.3f} ns")
        return float(e[0])

    if not cross.size or not ck.size:
        raise measure.WaveformError(f"{folder.name}: no divided edge or no clock at the sampler")
    rd, tp, dt, dd, err, zeros = [], [], [], [], [], []
    for s in src[1:]:
        r = after(ref, s, 1e-9)
        x = after(xs, s, 2e-9)
        rd.append(r - s)
        tp.append(0.5 * (x + after(ers, x, 1e-9)) - s)
        c = after(ck, r, 3e-9)
        dt.append(c - r)
        zeros.append(c)
        near = cross[np.argmin(np.abs(cross - c))]
        err.append(float(near - c - aperture))
        last = tank[tank < near]
        dd.append(float(near - last[-1]) if last.size else np.nan)
    return dict(ref_delay=float(np.median(rd)), theta_pulse=float(np.median(tp)),
                dtc=float(np.median(dt)), div_delay=float(np.nanmedian(dd)) % tvco,
                err=np.array(err), zeros=np.array(zeros))


def probe_detector(folder: Path, mode: str) -> dict:
    """At the probe's reference edge before the first injected one (REF0_NS, the tank running
    free): the DTC's delay (the sampler's clock after ref_clk), the divided edge against that
    clock (err, s, > 0 late) and the tank's phase before the edge (p, s)."""
    tvco = 1.0 / (MODES[mode]["ratio"] * FREF)
    src = source(0.0, 1)
    ref = crossings(folder, "clocks.txt", 1)
    r = ref[(ref > src[0]) & (ref < src[0] + 1e-9)]
    t, (clk, dm, dmb) = ngspice.read_wrdata(folder / "sampler.txt")
    ck = level_crossings(t, clk, ngspice.current_vdd() / 2)
    cross = level_crossings(t, dm - dmb, 0.0)
    if not r.size:
        raise measure.WaveformError(f"{folder.name}: no ref_clk edge after {REF0_NS} ns")
    c = ck[(ck > r[0]) & (ck < r[0] + 3e-9)]
    if not c.size or not cross.size:
        raise measure.WaveformError(f"{folder.name}: no sampler clock or divided edge after "
                                    f"{REF0_NS} ns")
    p = loop_bhv.phases(tank_edges(folder), src, tvco)[0]
    return dict(dtc=float(c[0] - r[0]), err=float(cross[np.argmin(np.abs(cross - c[0]))] - c[0]),
                p=float(p))


def dtc_curve(scale: float) -> tuple[float, np.ndarray, np.ndarray]:
    """The DTC's curve (base, coarse steps, fine steps, s) of the model's fit at tt, scaled."""
    d = json.loads(MODEL_FIT_TT.read_text())["det"]
    return (scale * d["dtc_base_s"], scale * np.asarray(d["dtc_c_step_s"]),
            scale * np.asarray(d["dtc_f_step_s"]))


def dtc_codes(want: float, curve: tuple) -> tuple[int, int]:
    """The DTC codes whose delay on curve is nearest want: coarse with fine at mid-code, then
    fine (edge.centre_dtc's rule)."""
    base, cs, fs = curve
    c = int(np.argmin(np.abs(base + cs + fs[32] - want)))
    f = int(np.argmin(np.abs(base + cs[c] + fs - want)))
    return c, f


def dj_parts(win: np.ndarray, f0: float, ratio: int) -> dict:
    """The window's TIE (one row a reference cycle of ratio edges) split into its parts: the mean
    cycle's straight line (the sawtooth of the drift between pulses), the mean cycle less that line
    (the pulse's edge template), and each cycle's mean (the skipped pulse and any creep), each
    peak-to-peak in s."""
    e = measure.tie(win, f0).reshape(-1, ratio)
    mean = e.mean(axis=0)
    k = np.arange(ratio)
    line = np.polyval(np.polyfit(k, mean, 1), k)
    return dict(sawtooth=float(np.ptp(line)), template=float(np.ptp(mean - line)),
                cycles=float(np.ptp(e.mean(axis=1))))


def reach_steps(resp: dict, f_deck: float, slope: float, tvco: float) -> int:
    """Split-code steps that bring a deck's drift (lock_phase) within REACH of the middle of the
    injection's reach, to half of it; 0 when it is within already. slope: Hz a half LSB."""
    c = resp["c"] + (resp["f_beat"] - f_deck) * TREF * tvco
    h = harmonics(resp["coef"], np.linspace(0.0, tvco, 721)[:-1], tvco)
    mid, half = -(h.max() + h.min()) / 2, (h.max() - h.min()) / 2
    if abs(c - mid) <= REACH * half:
        return 0
    target = mid + np.sign(c - mid) * 0.5 * half
    return int(round((target - c) / (-slope * TREF * tvco)))


class Chain:
    """One mode at this corner: placement, the injector's phase response, the runs started at the
    lock phase, and at 6.0 GHz the output path's jitter run."""

    def __init__(self, bench: Bench, mode: str, corner: str, runs: set[str]):
        self.b, self.mode, self.corner, self.runs = bench, mode, corner, runs
        self.hi = mode == "hi"
        self.prio = PRIO_HI if self.hi else PRIO_LO
        self.tvco = 1.0 / (MODES[mode]["ratio"] * FREF)
        self.out: dict = {}
        self.src: dict = {}        # figure -> the run that made it
        self.resp: Future = Future()
        self.placed: Future = Future()

    def put(self, key: str, value, what: str) -> None:
        with self.b.lock:
            self.out[key] = value
            self.src[key] = what

    # ---- placement (tank deck), kept in placement_MODE.json for --reuse ----
    def _base_dir(self) -> Path:
        base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") \
            else ROOT / "build" / "runs"
        return base / self.b.base

    def place(self) -> None:
        b, m, prio = self.b, self.mode, self.prio
        path = self._base_dir() / f"placement_{m}.json"
        if b.reuse and path.exists():
            d = json.loads(path.read_text())
            self.tail, self.coarse, self.split = d["tail"], d["coarse"], d["split"]
            self.dfb, self.dfa, self.f_early = d["dfb"], d["dfa"], d["f_early"]
            self.coarse_step, self.slope = d["coarse_step"], d["slope"]
            self.tuning = {k: {int(c): f for c, f in v.items()} for k, v in d["tuning"].items()}
            b.ic[m] = d["ic"]
            b.say(f"{m}: placement reused from {path}: tail {self.tail}, coarse {self.coarse}, "
                  f"split {self.split}, df after {self.dfa / 1e6:+.3f} MHz")
            self.placed.set_result(True)
            return
        self.tail = calibrate_tail(b, m, prio)
        coarse_runs: dict = {}
        self.coarse, self.coarse_step = place_coarse(b, m, self.tail, prio, coarse_runs)
        self.placed.set_result(True)
        fine_runs: list = []
        self.split, self.dfb, self.dfa, self.slope = place_fine(
            b, m, self.coarse, self.tail, FREQ_STEPS, prio, fine_runs)
        self.f_early = free_frequency(b.folder(f"{m}_fine{self.split}_{FREQ_STEPS}"),
                                      EARLY_WINDOW_NS)
        # the tuning for the edge model, over the window that sets a deck's lock phase
        self.tuning = {
            "coarse": {c: free_frequency(b.folder(f"{m}_coarse{c}"), EARLY_WINDOW_NS)
                       for c in coarse_runs},
            "split": {x: free_frequency(b.folder(f"{m}_fine{x}_{FREQ_STEPS}"), EARLY_WINDOW_NS)
                      for x in dict.fromkeys(fine_runs)}}
        path.write_text(json.dumps(dict(
            tail=self.tail, coarse=self.coarse, split=self.split, dfb=self.dfb, dfa=self.dfa,
            f_early=self.f_early, coarse_step=self.coarse_step, slope=self.slope, ic=b.ic[m],
            tuning=self.tuning), indent=1))

    # ---- the injector's phase response at the corner (tank deck) ----
    def response_run(self) -> dict:
        """Tank deck, injection on, at a split code PULSE_SLIP's drift away from the placed one,
        so that the tank slips through the pulse's whole phase response: the map's fit, and the
        free-running frequency before the first pulse (f_beat)."""
        b, m = self.b, self.mode
        ratio = MODES[m]["ratio"]
        want = 1.0 / (PULSE_SLIP * TREF)                   # Hz of drift
        n_off = max(8, round(want / abs(self.slope)))
        up = self.split + n_off <= SPLIT_MAX
        split = min(SPLIT_MAX, self.split + n_off) if up or self.split - n_off < 0 \
            else self.split - n_off
        if not up and self.split - n_off < 0:
            split = SPLIT_MAX if SPLIT_MAX - self.split > self.split else 0
        ns = REF0_NS + (PULSE_CYCLES + 1) * TREF * 1e9 + 0.05
        run = b.tank(f"{m}_pulse", mode=m, coarse=self.coarse, split=split, tail=self.tail,
                     inj=True, steps=FREQ_STEPS, ns=ns, prio=self.prio)
        p = loop_bhv.phases(tank_edges(run), source(0.0, PULSE_CYCLES + 2)[1:], self.tvco)
        resp = phase_response(p, self.tvco)
        resp["f_beat"] = free_frequency(run, EARLY_WINDOW_NS)
        resp["split"] = split
        resp["fl"] = resp["strength"] * ratio * FREF * FREF
        # the tank deck's code, moved toward the reach's middle when the placed one is off it
        self.split_t, self.f_t, self.dfa_t = self.split, self.f_early, self.dfa
        n = reach_steps(resp, self.f_early, self.slope, self.tvco)
        if n:
            self.split_t = min(SPLIT_MAX, max(0, self.split + n))
            free = b.tank(f"{m}_fine{self.split_t}_{FREQ_STEPS}", mode=m, coarse=self.coarse,
                          split=self.split_t, tail=self.tail, inj=False, steps=FREQ_STEPS,
                          ns=FREE_NS, prio=self.prio)
            self.f_t = free_frequency(free, EARLY_WINDOW_NS)
            self.dfa_t = free_frequency(free) - ratio * FREF
            b.say(f"{m}: the tank deck's placed code {self.split} is beyond {REACH} of the "
                  f"injection's reach; split {self.split_t}, df {self.dfa_t / 1e6:+.3f} MHz")
        self.put("split_reach", self.split_t, f"run {m}_pulse and the tank deck's free-running "
                 f"runs, corner {self.corner}")
        p_tank, gain = lock_phase(resp, self.f_t, self.tvco)
        resp["p_tank"], resp["gain_tank"] = p_tank, gain
        b.say(f"{m}_pulse: split {split}, free-running {(resp['f_beat'] - ratio * FREF) / 1e6:+.2f}"
              f" MHz off N fref; tank phase before each injected edge, ps: "
              + " ".join(f"{x * 1e12:.2f}" for x in loop_bhv.unwrap(p, self.tvco)))
        b.say(f"{m}_pulse: phase response over {resp['span'] * 1e12:.0f} ps ({resp['nh']} "
              f"harmonics): strength {resp['strength'] * 1e12:.3f} ps a cycle (fL "
              f"{resp['fl'] / 1e6:.2f} MHz one-sided), drift and mean {resp['c'] * 1e12:+.3f} ps a "
              f"cycle, residual {resp['resid'] * 1e12:.3f} ps; the tank deck's lock phase at the "
              f"placed code {p_tank * 1e12:.2f} ps, restoring {gain:.3f} a cycle")
        what = (f"run {m}_pulse (tank deck, injection on at split {split}, slipping, "
                f"{PULSE_CYCLES} reference cycles, {FREQ_STEPS} steps), corner {self.corner}")
        self.put("fl_mhz", resp["fl"] / 1e6, what)
        self.put("inj_strength_ps", resp["strength"] * 1e12, what)
        self.put("pulse_lock_phase_ps", p_tank * 1e12, what)
        self.put("inj_gain", gain, what)
        return resp

    def checked(self, resp: dict) -> None:
        """The phase response for the jitter run. No check run moves its lock phase: the jitter
        run's own settle gives its drift, which is removed."""
        self.resp.set_result(resp)


    # ---- whole-deck runs ----
    def probe(self, split: int | None = None) -> tuple[float, float]:
        """The whole deck up to its first injected edge (the same deck, codes and slow-node levels
        as the runs, injection enabled, the reference unshifted): the tank's phase before that
        edge and the free-running frequency over EARLY_WINDOW_NS."""
        split = self.split if split is None else split
        run = self.b.whole(f"{self.mode}_probe{split}", mode=self.mode, coarse=self.coarse,
                           split=split, tail=self.tail, steps=FREQ_STEPS,
                           cycles=1.0 - 0.01e-9 / TREF, prio=self.prio)
        p = loop_bhv.phases(tank_edges(run), source(0.0, 2)[1:], self.tvco)[0]
        if np.isnan(p):
            raise measure.WaveformError(f"{run.name}: no tank edge before the first pulse")
        return float(p), free_frequency(run, EARLY_WINDOW_NS)

    def _start_run(self, tag: str, start: float, cycles: float, p_lock: float, note: str,
                   dtc: tuple = DTC_MID) -> tuple[Path, np.ndarray]:
        """One whole-deck run with the reference shifted by start, up to `cycles` (whole.cycles);
        its tank phase before each injected edge that the run holds whole, against the predicted
        lock phase p_lock (s, unwrapped from the first), printed."""
        m = self.mode
        run = self.b.whole(tag, mode=m, coarse=self.coarse, split=self.split_w, tail=self.tail,
                           steps=FREQ_STEPS, cycles=cycles, shift=start, prio=self.prio, dtc=dtc)
        ph = tank_phases(run, m, source(start, int(cycles) + 1)[1:])
        if not np.all(np.isfinite(ph)):
            raise measure.WaveformError(f"{tag}: a reference edge without a tank edge before it")
        rel = loop_bhv.wrap(ph[0] - p_lock, self.tvco) + (ph - ph[0])
        self.b.say(f"{tag}: tank phase before each injected reference edge against the predicted "
                   f"lock phase {p_lock * 1e12:.2f} ps, {note}, ps: "
                   + " ".join(f"{x * 1e12:+.2f}" for x in rel))
        return run, rel

    def align(self, shift: float, p_lock: float) -> tuple[tuple[int, int], float]:
        """The DTC codes and the reference's shift for the runs started at the lock phase. The
        divider starts in any of its states, so the divided edge can sit anywhere in the reference
        period; the logic's acquire brings it to the detector (Ditmo architecture, calibration
        step 2), and the bench does it by shifting the injected edges later by whole VCO periods,
        which leaves the tank's phase at the pulses as it was (less the free-running drift over
        the added delay, taken out), until the divided edge at the lock phase sits within half a
        VCO period of the detector's zero; the DTC then takes the rest. The divided edge against
        the sampler's clock is read at the probe's edge before the first injected one and moved
        by the phase from there to the lock phase; the DTC's curve is model/fit_tt.json's scaled
        to the delay measured there (dtc_curve), and the zero lies the sampler's aperture after its
        clock edge (Bench.aperture). Returns the codes and the shift; where the probe
        has no sampler clock or divided edge, DTC_MID and the shift given, said on stderr."""
        m, tvco = self.mode, self.tvco
        base, cs, fs = dtc_curve(1.0)
        try:
            pr = probe_detector(self.b.folder(f"{m}_probe{self.split_w}"), m)
        except measure.WaveformError as exc:
            # the runs still run, at the DTC's mid codes, so that the count sees the fault
            print(f"loop bench: {m}: no alignment or DTC trim: {exc}; the runs take codes "
                  f"{DTC_MID}", file=sys.stderr, flush=True)
            self.curve = dtc_curve(1.0)
            self.aperture = self.b.aperture()
            return DTC_MID, shift
        scale = pr["dtc"] / (base + cs[DTC_MID[0]] + fs[DTC_MID[1]])
        self.curve = dtc_curve(scale)
        self.aperture = self.b.aperture()
        err = pr["err"] - self.aperture + loop_bhv.wrap(p_lock - pr["p"], tvco)
        err_p = (err + tvco / 2) % TREF - tvco / 2          # -tvco/2 .. TREF - tvco/2
        periods = int(round(err_p / tvco)) % MODES[m]["ratio"]
        delay = periods * tvco
        drift = -delay * (self.f_whole - MODES[m]["ratio"] * FREF) / self.f_whole
        aligned = delay + loop_bhv.wrap(self.p_probe + drift - p_lock, tvco)
        rest = err_p - delay
        codes = dtc_codes(pr["dtc"] + rest, self.curve)
        self.probe_det = dict(pr, err_lock=err, scale=scale)
        self.b.say(f"{m}: alignment: at the probe's edge {REF0_NS:g} ns the DTC delays "
                   f"{pr['dtc'] * 1e12:.1f} ps at codes {DTC_MID} (the tt curve times "
                   f"{scale:.3f}) and the divided edge is {(pr['err'] - self.aperture) * 1e12:+.1f} "
                   f"ps from the zero (the sampler's decision {self.aperture * 1e12:.1f} ps after "
                   f"its inputs cross), {err * 1e12:+.1f} ps at the lock phase; the injected edges "
                   f"{periods} VCO periods later (drift {drift * 1e12:+.2f} ps), the rest "
                   f"{rest * 1e12:+.1f} ps to the DTC, codes {codes}; reference shifted "
                   f"{aligned * 1e12:+.2f} ps")
        what = (f"probe run {m}_probe{self.split_w} and the DTC's curve of model/fit_tt.json "
                f"scaled to its delay there, corner {self.corner}")
        self.put("dtc_scale", scale, what)
        self.put("align_periods", periods, what)
        self.put("dtc_trim_ps", rest * 1e12, what)
        self.put("dtc_c", codes[0], what)
        self.put("dtc_f", codes[1], what)
        return codes, aligned

    def lock_rows(self, shift: float, p_lock: float) -> None:
        """The specification's second run: two whole-deck runs of SIGN_CYCLES reference cycles
        from the same probe, started at +e and -e about the predicted lock phase, the DTC trimmed
        onto it after a run of TRIM_CYCLES from the prediction (MODE_trim). lock_count: each
        cycle of each run holds one divided edge, the ratio's tank edges between divided edges
        and both window samplers in. lock_sign: the pair's difference, about 2 e r1^k (the
        pulses' kick and the prediction's miss cancel in it), must shrink, and the detector's
        decisions must point against e (most of them late at +e, early at -e). The output's
        swing, duty and power come from the pair, the edge model's fit from its delays; at
        SETTLE_CORNERS the 6.0 GHz whole-deck settle follows (settle_run), then the edge model's
        settling run (edge_settle)."""
        b, m, e = self.b, self.mode, SIGN_E
        dtc, shift = self.align(shift, p_lock)
        n = SIGN_CYCLES + 1.5          # ends 2 ns after injected edge SIGN_CYCLES + 1

        def checked(tag: str, run: Path, start: float, cycles: float) -> tuple:
            """A whole-deck run's cycle checks (lock_count), decisions and timing, printed."""
            src = source(start, int(cycles) + 1)
            chk, _, dec = cycle_checks(run, m, src[1:])
            tim = deck_timing(run, m, src, self.aperture)
            bad = [f"cycle {k + 1}: {w}" for k, w in enumerate(chk) if w]
            b.say(f"{tag}: lock_count " + ("; ".join(bad) if bad else
                                           f"all {len(chk)} cycles hold")
                  + "; bb_late " + "".join(map(str, dec)))
            b.say(f"{tag}: divided edge against the detector's zero, ps: "
                  + " ".join(f"{x * 1e12:+.1f}" for x in tim["err"][:-1]))
            return bad, dec, tim

        # The divided edge carries a four-cycle pattern (the /4 stages, several ps) and moves
        # under injection, and the probe reads one free-running edge, so its trim misses the zero
        # under injection by up to the size of e. A run started at the prediction, TRIM_CYCLES
        # long (one whole pattern), gives the miss; the DTC is trimmed by it, as the logic's DTC
        # search trims it under injection, before the pair.
        nt = TRIM_CYCLES + 1.5
        trim, _ = self._start_run(f"{m}_trim", shift, nt, p_lock, "started at it", dtc)
        bad, _, tim = checked(f"{m}_trim", trim, shift, nt)
        fails = len(bad)
        miss = float(np.mean(tim["err"][:TRIM_CYCLES]))
        base, cs, fs = self.curve
        dtc2 = dtc_codes(base + cs[dtc[0]] + fs[dtc[1]] + miss, self.curve)
        b.say(f"{m}_trim: mean {miss * 1e12:+.2f} ps: the DTC ({tim['dtc'] * 1e12:.1f} ps) moved "
              f"by it on its curve, codes {dtc} -> {dtc2}")
        self.put("align_miss_ps", miss * 1e12,
                 f"run {m}_trim (whole deck, {TRIM_CYCLES} reference cycles from the probe run's "
                 f"prediction, DTC {dtc}): the divided edge against the detector's zero, mean, "
                 f"corner {self.corner}")
        dtc = dtc2
        # the pair, side by side at the trimmed codes
        runs = parallel([lambda sgn=sgn, name=name: self._start_run(
            f"{m}_{name}", shift - sgn * e, n, p_lock, f"started {sgn * e * 1e12:+.1f} ps from it",
            dtc) for sgn, name in ((1, "plus"), (-1, "minus"))])
        late, timing = [], []
        for (run, _), sgn, name in zip(runs, (1, -1), ("plus", "minus")):
            bad, dec, tim = checked(f"{m}_{name}", run, shift - sgn * e, n)
            fails += len(bad)
            late.append(dec)
            timing.append(tim)
        names = f"{m}_trim, {m}_plus and {m}_minus"
        # each run's mean over its first two whole four-cycle patterns
        means = [float(np.mean(t["err"][:2 * TRIM_CYCLES])) for t in timing]
        b.say(f"{m}: the pair's mean divided edge against the detector's zero: "
              f"{means[0] * 1e12:+.2f} ps at +e, {means[1] * 1e12:+.2f} ps at -e")
        self.dtc, self.aligned = dtc, shift
        self.put("dtc_c_runs", dtc[0], f"runs {names}, corner {self.corner}")
        self.put("dtc_f_runs", dtc[1], f"runs {names}, corner {self.corner}")
        what = (f"runs {names} (whole deck, {SIGN_CYCLES} reference cycles from "
                f"the probe run's prediction +-{e * 1e12:g} ps, DTC {dtc} after the trim run, "
                f"{FREQ_STEPS} steps a cycle), corner {self.corner}")
        self.put("count_err_cycles", fails, what)
        # the correction's sign: the injection's (the difference shrinks) and the detector's (its
        # decisions point against e, most of the ten: one decision alone sits on the divided
        # edge's four-cycle pattern)
        (_, rp), (_, rm) = runs
        d = rp - rm
        r1 = decay_ratio(d)
        n_late = [int(sum(x)) for x in late]
        half = len(late[0]) / 2
        dec_ok = n_late[0] > half and n_late[1] < half
        wrong = int(not (r1 < 1.0 - SIGN_MIN_RESTORING and d[0] > 0 and dec_ok))
        b.say(f"{m}: sign: the runs' difference, ps: " + " ".join(f"{x * 1e12:+.2f}" for x in d)
              + f"; ratio {r1:.4f} a cycle ("
              + ("shrinks" if r1 < 1.0 - SIGN_MIN_RESTORING else "does NOT shrink")
              + f" by {SIGN_MIN_RESTORING:g} a cycle); decisions late {n_late[0]} of "
              f"{len(late[0])} at +e, {n_late[1]} of {len(late[1])} at -e "
              f"({'against e' if dec_ok else 'NOT against e'}): "
              + ("right sign" if not wrong else "WRONG SIGN"))
        self.put("sign_wrong", wrong, what)
        self.put("sign_ratio", r1, what)
        self.put("sign_diff_start_ps", d[0] * 1e12, what)
        self.put("sign_diff_end_ps", d[-1] * 1e12, what)
        self.put("sign_late_plus", n_late[0], what)
        self.put("sign_late_minus", n_late[1], what)
        # the outputs: the worse run of the pair; the deck's delays for the edge model
        figs = [locked_figures(run, m, SIGN_CYCLES) for run, _ in runs]
        self.put("out_swing_mv", min(f["out_swing_mv"] for f in figs), what)
        self.put("out_duty_err_pct", max(f["out_duty_err_pct"] for f in figs), what)
        self.put("sat_ok_share", min(f["sat_ok_share"] for f in figs), what)
        self.put("dj_pp_ps_50steps", max(f["dj_pp_ps"] for f in figs), what)
        if self.hi:
            self.put("power_mw", float(np.mean([f["power_mw"] for f in figs])), what)
        self.timing = {k: float(np.mean([t[k] for t in timing]))
                       for k in ("ref_delay", "theta_pulse", "dtc", "div_delay")}
        for k, v in self.timing.items():
            self.put(f"{k}_ps", v * 1e12, what)
        # the mean of the two runs: the prediction's miss and the kick
        fit = fit_mean(0.5 * (rp + rm), r1)
        self.mean_fit = fit
        b.say(f"{m}: the runs' mean fitted as L + A r1^k + B r2^k: L {fit['L'] * 1e12:+.2f} ps, "
              f"A {fit['A'] * 1e12:+.2f} ps, r1 {fit['r1']:.4f} (from the difference), B "
              f"{fit['B'] * 1e12:+.2f} ps, r2 {fit['r2']:.3f}, rms {fit['rms'] * 1e12:.3f} ps")
        whatm = f"the mean of runs {m}_plus and {m}_minus fitted, corner {self.corner}"
        self.put("runs_lock_phase_ps", ((p_lock + fit["L"]) % self.tvco) * 1e12, whatm)
        self.put("runs_miss_ps", fit["L"] * 1e12, whatm)
        self.put("runs_restoring", 1.0 - r1, whatm)
        self.put("runs_fit_rms_ps", fit["rms"] * 1e12, whatm)

    def settle_run(self, shift: float, p_lock: float, fit: dict) -> None:
        """At SETTLE_CORNERS, 6.0 GHz (row lock_typ): one whole-deck run started where the fit of
        the two runs' mean puts the slow part at zero (start_move: the phase flattest over the
        cycles read), SETTLE_CYCLES to settle, the last SETTLE_READ read. A fit worse than 0.1 ps
        rms or a move of more than a quarter VCO period starts it at the prediction."""
        m = self.mode
        move = start_move(fit, SETTLE_CYCLES, SETTLE_READ)
        if fit["rms"] > 0.1e-12 or abs(move) > self.tvco / 4:
            self.b.say(f"{m}_settle: the mean's fit does not hold (rms {fit['rms'] * 1e12:.3f} ps, "
                       f"move {move * 1e12:+.2f} ps); started at the prediction")
            move = 0.0
        n = SETTLE_CYCLES + SETTLE_READ
        run, rel = self._start_run(f"{m}_settle", shift - move, n + 1, p_lock,
                                   f"started {move * 1e12:+.2f} ps from it", self.dtc)
        fig = locked_figures(run, m, SETTLE_READ)
        what = (f"run {m}_settle (whole deck, started where the mean of runs {m}_plus and "
                f"{m}_minus puts the slow part at zero, {SETTLE_CYCLES} + {SETTLE_READ} reference "
                f"cycles, the last {SETTLE_READ} read, {FREQ_STEPS} steps a cycle), corner "
                f"{self.corner}")
        self.put("settle_ppm", fig["lock_ppm"], what)
        self.put("settle_tank_ppm", fig["tank_lock_ppm"], what)
        self.put("settle_start_move_ps", move * 1e12, what)
        self.put("settle_read_move_ps", (rel[-1] - rel[-1 - SETTLE_READ]) * 1e12, what)

    # ---- the edge model's settling run ----
    def edge_fit(self) -> dict:
        """The model/edge.py fit of this chain's mode from this bench's runs at the corner: g from
        the phase response (the pulse's move with the drift taken out, the tank's phase at the
        pulse from the phase before the source edge and the injector's delay), the tuning from the
        placement runs (their frequency over EARLY_WINDOW_NS), the delays and the detector's zero
        from runs MODE_plus and MODE_minus; the DTC's curve scaled as in align; noise, window
        samplers and polarity from model/fit_tt.json; no edge template (zeros)."""
        m, tvco, ratio = self.mode, self.tvco, MODES[self.mode]["ratio"]
        resp, tim = self.resp_dict, self.timing
        p = np.linspace(0.0, tvco, 48, endpoint=False)
        move = (resp["c"] + (resp["f_beat"] - ratio * FREF) * TREF * tvco
                + harmonics(resp["coef"], p, tvco))
        theta = 2 * math.pi * (((tvco - p + tim["theta_pulse"]) / tvco) % 1.0)
        g = -2 * math.pi * move / tvco
        base, cs, fs = self.curve
        tt = json.loads(MODEL_FIT_TT.read_text())["det"]
        pick = lambda v: v[m] if isinstance(v, dict) else v        # noqa: E731
        dtc_now = base + cs[self.dtc[0]] + fs[self.dtc[1]]
        return {
            "corner": self.corner, "fref_hz": FREF,
            "modes": {m: {
                "ratio": ratio, "c_ref": self.coarse,
                "coarse": sorted(self.tuning["coarse"]),
                "f_coarse_hz": [self.tuning["coarse"][c] for c in sorted(self.tuning["coarse"])],
                "split": sorted(self.tuning["split"]),
                "f_split_hz": [self.tuning["split"][x] for x in sorted(self.tuning["split"])],
                "g_theta_rad": theta.tolist(), "g_rad": g.tolist(),
                "template_s": [0.0] * ratio,
                "theta_pulse_s": tim["theta_pulse"], "div_delay_s": tim["div_delay"],
                "ref_delay_s": tim["ref_delay"],
                "det_offset_s": tim["dtc"] - dtc_now + self.aperture}},
            "det": {"dtc_base_s": float(base), "dtc_c_step_s": cs.tolist(),
                    "dtc_f_step_s": fs.tolist(), "noise_s": pick(tt["noise_s"]),
                    "window_early_s": pick(tt["window_early_s"]),
                    "window_late_s": pick(tt["window_late_s"]), "polarity": tt["polarity"]},
            "sat": {m: {"code_max": self.tail + CAL_BACKOFF}}}

    def edge_settle(self) -> None:
        """The specification's first run: the edge model at edge_fit, started from the whole
        deck's free-running phase (the probe's) with its divided edge nearest the detector's zero
        (as align leaves the deck's), EDGE_PULL reference cycles of pull-in at the placed codes, the logic's DTC search
        (model/track.py dtc_search), then EDGE_TRACK cycles of the logic's tracking on skipped
        pulses (SkipTracker, as the model bench runs it); the lock error over the last
        SETTLE_READ cycles. It prints its lock phase and restoring share beside the phase
        response's and the two runs'."""
        m, tvco, ratio = self.mode, self.tvco, MODES[self.mode]["ratio"]
        fit = self.edge_fit()
        codes = edge.Codes(coarse=self.coarse, tail=self.tail, mode_hi=MODES[m]["mode_hi"],
                           inj_en=1, vco_en=1, dtc_c=self.dtc[0],
                           dtc_f=self.dtc[1]).with_split(self.split_w)
        phase0 = ((tvco - self.p_probe) / tvco) % 1.0

        def model_at(div_start: int) -> edge.Ilcm:
            model = edge.Ilcm(fit, m, seed=1)
            model.temp_shift = self.f_whole - edge.free_running_hz(fit, m, self.coarse,
                                                                    self.split_w)
            model.start_vco(0.0, phase=phase0, div_start=div_start)
            return model

        # the divider's state that puts the divided edge nearest the detector's zero, as the
        # logic's acquire leaves it (align)
        first = [model_at(k).run(1, codes).phase_err_s[0] for k in range(ratio)]
        k0 = int(np.argmin([abs(x) if np.isfinite(x) else np.inf for x in first]))
        model = model_at(k0)
        model.run(EDGE_PULL, codes)
        codes = track.dtc_search(model, codes)
        # beside it, the same state with the codes held and no skips (as the transistor runs)
        held = copy.deepcopy(model)
        hs = held.run(SETTLE_READ + 2, codes, keep_edges=True)
        ppm_held = measure.lock_ppm(hs.vco_edges_s, hs.ref_edges_s[:-1], ratio, SETTLE_READ)
        tracker = track.SkipTracker(model, codes)
        tracker.run(EDGE_TRACK)
        st = model.run(SETTLE_READ + 2, tracker.codes, keep_edges=True)
        ppm = measure.lock_ppm(st.vco_edges_s, st.ref_edges_s[:-1], ratio, SETTLE_READ)
        th = model.theta_last
        p_model = phase_before(th, self.timing["theta_pulse"], tvco)
        dth = 1e-3
        restoring = -(model.g(th + dth) - model.g(th - dth)) / (2 * dth)
        cycles = model.k
        what = (f"edge model (model/edge.py) on this bench's fit at the corner (edge_fit: runs "
                f"{m}_pulse, the placement runs, {m}_plus and {m}_minus), from the probe's "
                f"free-running phase: {EDGE_PULL} cycles of pull-in, the logic's DTC search, "
                f"{EDGE_TRACK} cycles of tracking on skipped pulses, the last {SETTLE_READ} "
                f"read ({cycles} cycles), corner {self.corner}")
        self.put("edge_lock_ppm", ppm, what)
        self.put("edge_held_lock_ppm", ppm_held, what.replace(
            f"{EDGE_TRACK} cycles of tracking on skipped pulses", "the codes then held, no skips"))
        self.put("edge_held_lock_phase_ps", phase_before(held.theta_last,
                                                         self.timing["theta_pulse"], tvco) * 1e12,
                 what)
        self.put("edge_lock_phase_ps", p_model * 1e12, what)
        self.put("edge_restoring", restoring, what)
        self.put("edge_split_changes", tracker.split_changes, what)
        self.put("edge_split_end", tracker.codes.split, what)
        self.b.say(f"{m} edge model: lock error {ppm:+.3f} ppm over its last {SETTLE_READ} "
                   f"cycles of {cycles} ({ppm_held:+.3f} ppm with the codes held after the DTC "
                   f"search, no skips); lock phase {p_model * 1e12:.2f} ps (phase response "
                   f"{self.p_lock * 1e12:.2f}, the two runs' "
                   f"{((self.p_lock + self.mean_fit['L']) % tvco) * 1e12:.2f}); restoring "
                   f"{restoring:.3f} a cycle (phase response {self.gain:.3f}, the two runs' "
                   f"{1 - self.mean_fit['r1']:.3f}); divider start {k0}, DTC "
                   f"{(tracker.codes.dtc_c, tracker.codes.dtc_f)}, split {self.split_w} -> "
                   f"{tracker.codes.split} ({tracker.split_changes} moves)")

    # ---- the phase step (row step_model) ----
    def step_run(self, resp: dict) -> None:
        """Row step_model: a stepped and an unstepped twin of the tank deck at the placed code,
        side by side from the same state (the tank deck's lock phase from the phase response),
        where the injection lock acts alone; the reference STEP_PS later from edge STEP_AT in the
        stepped one. Their difference (tank phase before each reference edge, stepped minus
        unstepped) is the transistor's response, run until it has recovered half the step
        (loop_step.cycles_after); the model's response to the same step at a fit from this
        bench's phase response (loop_step.minimal_fit) is compared cycle by cycle. A response
        that has not recovered half the step gives no figure and says so on stderr."""
        b, m = self.b, self.mode
        ratio = MODES[m]["ratio"]
        after = loop_step.cycles_after(resp["gain_tank"])
        n = STEP_AT + after                     # the last reference edge read
        free = b.folder(f"{m}_fine{self.split_t}_{FREQ_STEPS}")
        p0 = loop_bhv.phases(tank_edges(free), source(0.0, 2)[1:], self.tvco)[0]
        if np.isnan(p0):
            raise measure.WaveformError(f"{free.name}: no tank edge before the first pulse")
        shift = loop_bhv.wrap(p0 - resp["p_tank"], self.tvco)
        ns = (REF0_NS * 1e-9 + n * TREF + shift) * 1e9 + 0.1

        def twin(tag: str, step_at: int | None):
            return lambda: b.tank(tag, mode=m, coarse=self.coarse, split=self.split_t,
                                  tail=self.tail, inj=True, steps=FREQ_STEPS, ns=ns,
                                  prio=self.prio, ref=ref_edges_at(shift, n + 2, step_at))

        plain, stepped = parallel([twin(f"{m}_step_plain", None), twin(f"{m}_step", STEP_AT)])
        ph_u = loop_bhv.phases(tank_edges(plain), source(shift, n + 1)[1:], self.tvco)
        ph_s = loop_bhv.phases(tank_edges(stepped), source(shift, n + 1, STEP_AT)[1:], self.tvco)
        step = STEP_PS * 1e-12
        tr = loop_step.twin_response(ph_s, ph_u, STEP_AT - 1, self.tvco)
        fit = loop_step.minimal_fit(resp, m, self.f_t, ratio, FREF)
        model = loop_step.model_response(fit, m, step, after, self.f_t - ratio * FREF)
        share = loop_step.recovered_share(tr, step)
        b.say(f"{m}_step: tank phase of the unstepped twin before each injected edge, ps: "
              + " ".join(f"{x * 1e12:.2f}" for x in loop_bhv.unwrap(ph_u, self.tvco)))
        b.say(f"{m}_step: response to a {STEP_PS:g} ps step from edge {STEP_AT} (stepped minus "
              f"unstepped twin; model at the phase response's fit), cycle: transistor / model, "
              f"ps: " + " ".join(f"{j}: {t * 1e12:+.2f} / {x * 1e12:+.2f}"
                                 for j, (t, x) in enumerate(zip(tr, model))))
        what = (f"runs {m}_step and {m}_step_plain (tank deck twins at split {self.split_t}, "
                f"started at the tank deck's lock phase, the reference {STEP_PS:g} ps later from "
                f"edge {STEP_AT} in one, {after} cycles after it, {FREQ_STEPS} steps), against the "
                f"edge model at run {m}_pulse's phase response, corner {self.corner}")
        self.put("step_cycles_after", after, what)
        self.put("step_recovered_pct", share * 100, what)
        self.put("step_model_recovered_pct", loop_step.recovered_share(model, step) * 100, what)
        self.put("step_last_ps", tr[-1] * 1e12, what)
        err = loop_step.step_error_pct(model, tr, step)
        b.say(f"{m}_step: recovered {share * 100:.1f} % of the step in {after} cycles; largest "
              f"model-to-transistor difference {err:.1f} % of the step")
        if share < 0.5:
            print(f"loop bench: {m}_step recovered {share * 100:.1f} % of the step in {after} "
                  f"cycles, less than half: no step_err_pct", file=sys.stderr, flush=True)
            return
        self.put("step_err_pct", err, what)

    # ---- the output path's jitter run (6.0 GHz) ----
    def dj_place(self) -> dict:
        """Coarse and split fine code in the output-path deck at JITTER_STEPS (the tail code is the
        tank deck's amplitude calibration's): free-running runs at mid-code on the tank deck's
        coarse code (and its neighbour when that is off by more than half a coarse step), 32 half
        LSBs away, the interpolated code, a secant step more when that is off by a step."""
        b, m = self.b, self.mode
        rate = MODES[m]["ratio"] * FREF
        path = self._base_dir() / f"placement_{m}_dj.json"
        if b.reuse and path.exists():
            d = json.loads(path.read_text())
            b.say(f"{m}_dj: placement reused from {path}: coarse {d['coarse']}, split "
                  f"{d['split']}, df {d['df'] / 1e6:+.3f} MHz")
            return d
        seen: dict[tuple, float] = {}

        def runs(codes):
            codes = [c for c in dict.fromkeys(codes) if c not in seen]
            folders = parallel([lambda c=c: b.out(
                f"{m}_dj_free_c{c[0]}_s{c[1]}", mode=m, coarse=c[0], split=c[1], tail=self.tail,
                steps=JITTER_STEPS, cycles=1, inj=False) for c in codes], workers=3)
            seen.update({c: free_frequency(f) for c, f in zip(codes, folders)})

        coarse = self.coarse
        runs([(coarse, SPLIT_MID), (coarse, SPLIT_MID + 32)])
        err = seen[(coarse, SPLIT_MID)] - rate
        if abs(err) > self.coarse_step / 2:
            nb = min(31, max(0, coarse + (1 if err > 0 else -1)))
            runs([(nb, SPLIT_MID), (nb, SPLIT_MID + 32)])
            if abs(seen[(nb, SPLIT_MID)] - rate) < abs(err):
                coarse = nb
        f_mid, f_hi = seen[(coarse, SPLIT_MID)], seen[(coarse, SPLIT_MID + 32)]
        slope = (f_hi - f_mid) / 32
        placed = min(SPLIT_MAX, max(0, round(SPLIT_MID + (rate - f_mid) / slope)))
        runs([(coarse, placed)])
        again = min(SPLIT_MAX, max(0, round(placed + (rate - seen[(coarse, placed)]) / slope)))
        if again != placed:
            runs([(coarse, again)])
            if abs(seen[(coarse, again)] - rate) < abs(seen[(coarse, placed)] - rate):
                placed = again
        folder = b.folder(f"{m}_dj_free_c{coarse}_s{placed}")
        p0 = loop_bhv.phases(tank_edges(folder), source(0.0, 2)[1:], self.tvco)[0]
        if np.isnan(p0):
            raise measure.WaveformError(f"{folder.name}: no tank edge before the first pulse")
        d = dict(coarse=coarse, split=placed, df=seen[(coarse, placed)] - rate, slope=slope,
                 df_mid=f_mid - rate, f_early=free_frequency(folder, EARLY_WINDOW_NS),
                 p_probe=float(p0), runs=len(seen))
        b.say(f"{m}_dj @{JITTER_STEPS}: output-path free-running runs "
              + ", ".join(f"coarse {c} S {s}: {f / 1e9:.6f} GHz" for (c, s), f in seen.items())
              + f"; placed coarse {coarse}, split {placed}, df {d['df'] / 1e6:+.3f} MHz")
        path.write_text(json.dumps(d, indent=1))
        return d

    def jitter_run(self) -> None:
        """The output path at JITTER_STEPS: codes placed there, DJ_SETTLE cycles started at its
        lock phase, then DJ_MEASURED measured with a skipped pulse among them."""
        b, m = self.b, self.mode
        ratio, f0 = MODES[m]["ratio"], MODES[m]["ratio"] * FREF
        self.placed.result()
        d = self.dj_place()
        resp = self.resp.result()
        n = reach_steps(resp, d["f_early"], d.get("slope", self.slope), self.tvco)
        if n:
            split = min(SPLIT_MAX, max(0, d["split"] + n))
            b.say(f"{m}_dj: the placed code {d['split']} is beyond {REACH} of the injection's "
                  f"reach; split {split}")
            free = b.out(f"{m}_dj_free_c{d['coarse']}_s{split}", mode=m, coarse=d["coarse"],
                         split=split, tail=self.tail, steps=JITTER_STEPS, cycles=1, inj=False)
            p0 = loop_bhv.phases(tank_edges(free), source(0.0, 2)[1:], self.tvco)[0]
            d.update(split=split, df=free_frequency(free) - f0, p_probe=float(p0),
                     f_early=free_frequency(free, EARLY_WINDOW_NS))
        p_lock, gain = lock_phase(resp, d["f_early"], self.tvco)
        shift = loop_bhv.wrap(d["p_probe"] - p_lock, self.tvco)
        n = DJ_SETTLE + DJ_MEASURED
        drops = skip_drops(n, SKIP_IN_WINDOW)
        run = b.out(f"{m}_jitter", mode=m, coarse=d["coarse"], split=d["split"], tail=self.tail,
                    steps=JITTER_STEPS, cycles=n + 1, shift=shift, drops=drops)
        ph = tank_phases(run, m, source(shift, n + 2)[1:])
        b.say(f"{m}_jitter: tank phase before each injected reference edge against the lock "
              f"phase {p_lock * 1e12:.2f} ps, ps: "
              + " ".join(f"{loop_bhv.wrap(x - p_lock, self.tvco) * 1e12:+.2f}" for x in ph))
        ref = ref_edges(run, "clocks.txt")
        out_t, out_v = measure.read_waveform(run / "out.txt")
        out = measure.edges(out_t, out_v, 0.0)
        win = out[(out >= ref[-1 - DJ_MEASURED]) & (out < ref[-1])]
        if win.size != ratio * DJ_MEASURED:
            raise measure.WaveformError(f"{run.name}: {win.size} output edges in the window, "
                                        f"{ratio * DJ_MEASURED} expected")
        # the skip request as the deck drove it, against the window
        ts, vs = measure.read_waveform(run / "clocks.txt", column=3)
        req = loop_dj.rising_crossings(ts, vs, ngspice.current_vdd() / 2)
        in_win = [t for t in req if ref[-2 - DJ_MEASURED] < t < ref[-1]]
        if not in_win:
            raise measure.WaveformError(f"{run.name}: no skip request before a pulse of the window")
        # the settle's drift: fitted on the skip-free cycles before the window, removed there
        first = n - DJ_MEASURED                 # the phase before the window's first edge
        if min(drops) - 1 < first:
            raise ValueError(f"{m}_jitter: a skipped pulse before the window ({drops})")
        settle = ph[:first + 1]
        fit = loop_dj.drift_fit(settle)
        holdout = loop_dj.holdout_error(settle)
        ppm = loop_dj.drift_ppm(fit, first, DJ_MEASURED, TREF)
        b.say(f"{m}_jitter: the settle's drift fit over its {first + 1} phases: L "
              f"{loop_bhv.wrap(fit['L'] - p_lock, self.tvco) * 1e12:+.2f} ps from the lock phase,"
              f" A {fit['A'] * 1e12:+.2f} ps, r1 {fit['r1']:.4f}, B {fit['B'] * 1e12:+.2f} ps, r2 "
              f"{fit['r2']:.3f}, rms {fit['rms'] * 1e12:.3f} ps; its last {loop_dj.HOLDOUT} "
              f"phases from the ones before within {holdout * 1e12:.3f} ps; over the window "
              f"{ppm:+.2f} ppm")
        raw = measure.dj_pp(win, f0)
        run_text = (f"run {m}_jitter (output-path deck, {JITTER_STEPS} steps a cycle, codes placed "
                    f"there, started at its lock phase, {DJ_SETTLE} cycles to settle, then "
                    f"{DJ_MEASURED} measured; skip request for the pulse of injected edge "
                    f"{', '.join(map(str, drops))}")
        what_raw = f"{run_text}), corner {self.corner}"
        self.put("dj_raw_pp_ps", raw * 1e12, what_raw)
        self.put("dj_drift_ppm", ppm, what_raw + ", the settle's drift fitted over its "
                 f"{first + 1} skip-free phases before the window")
        self.put("dj_fit_rms_ps", fit["rms"] * 1e12, what_raw)
        self.put("dj_fit_holdout_ps", holdout * 1e12, what_raw)
        self.put("dj_lock_ppm", measure.lock_ppm(out, ref, ratio, DJ_MEASURED), what_raw)
        self.put("dj_spur_dbc", measure.spur_dbc(win, f0, FREF), what_raw)
        self.put("dj_creep_ps", float(ph[-1] - ph[-1 - DJ_MEASURED]) * 1e12, what_raw)
        self.put("dj_start_off_ps", loop_bhv.wrap(ph[0] - p_lock, self.tvco) * 1e12, what_raw)
        self.put("dj_settle_move_ps", float(ph[first] - ph[0]) * 1e12, what_raw)
        self.put("dj_lock_phase_ps", p_lock * 1e12,
                 f"phase response of run {m}_pulse and the output path's free-running run at the "
                 f"placed code, corner {self.corner}")
        placed = (f"output-path free-running runs {m}_dj_free_* ({JITTER_STEPS} steps a cycle, "
                  f"14 ns, the last 4 ns measured; tail code from run {m}_tail), corner "
                  f"{self.corner}")
        self.put("dj_df_mhz", d["df"] / 1e6, placed)
        self.put("dj_coarse", d["coarse"], placed)
        self.put("dj_split", d["split"], placed)
        if fit["rms"] > loop_dj.FIT_RMS:
            raise measure.WaveformError(
                f"{run.name}: the settle's drift fit does not hold (rms {fit['rms'] * 1e12:.3f} "
                f"ps): no DJ against the settled clock")
        settled = loop_dj.remove_drift(win, fit, ref[-1 - DJ_MEASURED], first, TREF)
        what = (f"{run_text}; DJ read against the settled clock: the settle's drift ({ppm:+.2f} "
                f"ppm over the window), fitted over its {first + 1} skip-free phases before the "
                f"window, removed, the skipped pulse's step kept), corner {self.corner}")
        corrected = measure.dj_pp(settled, f0)
        b.say(f"{m}_jitter: DJ {raw * 1e12:.3f} ps raw, {corrected * 1e12:.3f} ps against the "
              f"settled clock (drift {ppm:+.2f} ppm removed)")
        self.put("dj_pp_ps", corrected * 1e12, what)
        for k, v in dj_parts(settled, f0, ratio).items():
            self.put(f"dj_{k}_pp_ps", v * 1e12, what)

    def lock_job(self, shift: float, p_lock: float) -> None:
        """The lock rows' runs in order: the two runs, the edge model's settle (a failure leaves
        its figure out and is said on stderr), and at SETTLE_CORNERS the 6.0 GHz settle."""
        self.lock_rows(shift, p_lock)
        try:
            self.edge_settle()
        except Exception as exc:                 # noqa: BLE001 - the row fails for want of it
            print(f"loop bench: {self.mode}: the edge model's settling run failed: "
                  f"{type(exc).__name__}: {exc}", file=sys.stderr, flush=True)
        if self.hi and "settle" in self.runs:
            self.settle_run(self.aligned, p_lock, self.mean_fit)

    def __call__(self) -> None:
        b, m = self.b, self.mode
        pool = ThreadPoolExecutor(5)
        jobs = []
        try:
            if "dj" in self.runs:
                jobs.append(pool.submit(self.jitter_run))
            aperture = pool.submit(b.aperture)
            try:
                self.place()
            except BaseException as exc:
                if not self.placed.done():
                    self.placed.set_exception(exc)
                self.resp.set_exception(exc)
                raise
            place = f"tank-deck placement runs {m}_tail, {m}_coarse*, {m}_fine*, corner {self.corner}"
            if m in b.cal_edge:
                self.put("cal_sat_edge_ns", b.cal_edge[m], f"run {m}_tail, corner {self.corner}")
            for k, v in dict(tail=self.tail, coarse=self.coarse, split=self.split,
                             df_before_mhz=self.dfb / 1e6, df_after_mhz=self.dfa / 1e6).items():
                self.put(k, v, place)
            probe = pool.submit(self.probe) if "nolock" not in self.runs else None
            try:
                resp = self.response_run()
            except BaseException as exc:
                self.resp.set_exception(exc)
                raise
            if "dj" in self.runs:
                jobs.append(pool.submit(self.checked, dict(resp)))
            else:
                self.resp.set_result(resp)
            self.resp_dict = resp
            if "step" in self.runs:
                jobs.append(pool.submit(self.step_run, resp))
            if "nolock" in self.runs:           # --no-lock: the jitter and step runs alone
                for job in jobs + [aperture]:
                    job.result()
                return
            p_probe, f_whole = probe.result()
            self.split_w = self.split
            n = reach_steps(resp, f_whole, self.slope, self.tvco)
            if n:
                self.split_w = min(SPLIT_MAX, max(0, self.split + n))
                b.say(f"{m}: the whole deck's placed code {self.split} is beyond {REACH} of the "
                      f"injection's reach; split {self.split_w}")
                p_probe, f_whole = self.probe(self.split_w)
            self.put("split_whole", self.split_w, f"run {m}_pulse and probe runs {m}_probe*, "
                     f"corner {self.corner}")
            p_lock, gain = lock_phase(resp, f_whole, self.tvco)
            shift = loop_bhv.wrap(p_probe - p_lock, self.tvco)
            what = (f"phase response of run {m}_pulse and probe run {m}_probe{self.split_w} "
                    f"(whole deck free-running up to the first injected edge), corner {self.corner}")
            b.say(f"{m}: the whole deck's lock phase {p_lock * 1e12:.2f} ps (free-running "
                  f"{(f_whole - self.f_early) / 1e6:+.3f} MHz from the tank deck's), restoring "
                  f"{gain:.3f} a cycle; reference shifted {shift * 1e12:+.2f} ps")
            self.put("whole_lock_phase_ps", p_lock * 1e12, what)
            self.put("whole_restoring", gain, what)
            self.put("lock_shift_ps", shift * 1e12, what)
            self.p_probe, self.f_whole, self.p_lock, self.gain = p_probe, f_whole, p_lock, gain
            jobs.append(pool.submit(self.lock_job, shift, p_lock))
            for job in jobs + [aperture]:
                job.result()
        finally:
            pool.shutdown(wait=True, cancel_futures=True)


def run_corner(corner: str, work: str | None = None, modes=("hi", "lo"),
               runs: set[str] | None = None, reuse: bool = False,
               workers: int | None = None, keep_going: bool = False) -> dict:
    """Every run of this bench at one corner; returns the figures ({mode}_{name} and the rows'
    names), '_runs': the run behind each figure, and '_errors': each chain that failed (with
    keep_going; else the first failure raises once every chain has ended). runs picks among
    'dj', 'step', 'settle', 'nolock' (default: as the corner's lists above)."""
    os.environ["SIGNOFF_CORNER"] = corner
    if runs is None:
        runs = {r for r, where in (("dj", DJ_CORNERS), ("step", STEP_CORNERS),
                                   ("settle", SETTLE_CORNERS)) if corner in where}
    bench = Bench(work or f"loop_{corner}")
    bench.reuse = reuse
    bench.gate = Gate(workers or WORKERS)
    chains = {m: Chain(bench, m, corner, runs if m == "hi" else runs & {"nolock"})
              for m in modes}
    t0 = time.monotonic()
    errors = []
    with ThreadPoolExecutor(len(chains)) as pool:
        jobs = {m: pool.submit(c) for m, c in chains.items()}
        for m, job in jobs.items():
            try:
                job.result()
            except (ngspice.SimError, measure.WaveformError) as exc:
                if not keep_going:
                    raise
                errors.append(f"{m}: {exc}")
    figures: dict = {}
    src: dict = {}
    for m, c in chains.items():
        figures.update({f"{m}_{k}": v for k, v in c.out.items()})
        src.update({f"{m}_{k}": v for k, v in c.src.items()})
    # the rows' figures (signoff/ditmo.limits.toml): the lock errors from the edge model's
    # settling runs, at SETTLE_CORNERS the 6.0 GHz one from the whole-deck settle
    rows = {"lock_hi_ppm": "hi_settle_ppm" if "settle" in runs else "hi_edge_lock_ppm",
            "lock_lo_ppm": "lo_edge_lock_ppm",
            "dj_pp_ps": "hi_dj_pp_ps", "dj_lock_ppm": "hi_dj_lock_ppm",
            "dj_df_mhz": "hi_dj_df_mhz", "dj_spur_dbc": "hi_dj_spur_dbc",
            "dj_creep_ps": "hi_dj_creep_ps", "power_mw": "hi_power_mw",
            "step_err_pct": "hi_step_err_pct"}
    for row, key in rows.items():
        if key in figures:
            figures[row], src[row] = figures[key], src[key]
    # swing and duty: the worse mode; count and sign over every mode run, or no figure
    for row, key in (("out_swing_mv", min), ("out_duty_err_pct", max)):
        have = [m for m in modes if f"{m}_{row}" in figures]
        if have:
            worst = key(have, key=lambda m: figures[f"{m}_{row}"])
            figures[row], src[row] = figures[f"{worst}_{row}"], src[f"{worst}_{row}"]
    for row, key, join in (("count_err_cycles", "count_err_cycles", max),
                           ("sign_err", "sign_wrong", sum)):
        if all(f"{m}_{key}" in figures for m in modes):
            figures[row] = join(figures[f"{m}_{key}"] for m in modes)
            src[row] = "; ".join(src[f"{m}_{key}"] for m in modes)
    figures["ms_per_step_tank"] = bench.ms_per_step("tank")
    figures["ms_per_step"] = bench.ms_per_step("whole")
    figures["ms_per_step_out"] = bench.ms_per_step("out")
    figures["wall_minutes"] = (time.monotonic() - t0) / 60
    figures["_runs"] = src
    figures["_log"] = bench.log
    figures["_errors"] = errors
    return figures


ROW_NAMES = ("lock_hi_ppm", "lock_lo_ppm", "count_err_cycles", "sign_err", "out_swing_mv",
             "out_duty_err_pct", "power_mw", "dj_pp_ps", "dj_lock_ppm", "dj_df_mhz", "dj_spur_dbc",
             "dj_creep_ps", "step_err_pct")


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default=None, choices=sorted(ngspice.CORNERS),
                    help="standalone corner (under signoff the corner comes from its header)")
    ap.add_argument("--table", action="store_true", help="print a table of the figures")
    ap.add_argument("--only", choices=("hi", "lo"), help="one mode only (while designing)")
    ap.add_argument("--no-jitter", action="store_true", help="leave out the output path's jitter "
                    "run (while designing)")
    ap.add_argument("--jitter", action="store_true", help="add the output path's jitter run at "
                    "a corner that has none by default")
    ap.add_argument("--no-settle", action="store_true", help="leave out the 6.0 GHz whole-deck "
                    "settle at tt (while designing)")
    ap.add_argument("--step", action="store_true", help="add the phase step twins (row "
                    "step_model) at a corner that has none by default")
    ap.add_argument("--no-lock", action="store_true", help="leave out the whole-deck runs and the "
                    "edge model's settle: placement, phase response, jitter and step runs alone "
                    "(while designing)")
    ap.add_argument("--base", default=None, help="run folder name (default loop_CORNER)")
    ap.add_argument("--workers", type=int, default=None,
                    help=f"ngspice processes at once (default {WORKERS})")
    ap.add_argument("--reuse", action="store_true",
                    help="reuse the placement of the last run in the same folder (while designing)")
    args = ap.parse_args()
    corner = args.corner or ngspice.current_corner()
    if corner not in RUN_CORNERS:
        print(f"loop bench: no runs defined at corner {corner}", file=sys.stderr)
        return 3
    ngspice.report_cpu_minutes("loop", corner)
    modes = tuple(m for m in ("hi", "lo") if args.only in (None, m))
    runs = {r for r, where in (("dj", DJ_CORNERS), ("step", STEP_CORNERS),
                               ("settle", SETTLE_CORNERS)) if corner in where}
    if args.jitter:
        runs.add("dj")
    if args.no_jitter:
        runs.discard("dj")
    if args.no_settle:
        runs.discard("settle")
    if args.step:
        runs.add("step")
    if args.no_lock:
        runs.add("nolock")
    if not os.environ.get("SIGNOFF_NETLIST"):
        # one netlist for every run of this invocation: a block edited meanwhile does not mix in
        snap = ROOT / "build" / "runs" / (args.base or f"loop_{corner}") / "cells_snapshot.spice"
        snap.parent.mkdir(parents=True, exist_ok=True)
        snap.write_text(ngspice.cells_netlist())
        os.environ["SIGNOFF_NETLIST"] = str(snap)
    figures = run_corner(corner, args.base, modes, runs, args.reuse, args.workers,
                         keep_going=True)
    src = figures.pop("_runs")
    log = figures.pop("_log")
    errors = figures.pop("_errors")
    print("\n# runs (minutes, ms a step):")
    for line in log:
        print(f"#   {line}")
    for name, value in figures.items():
        if name in ROW_NAMES:
            continue
        if isinstance(value, str):
            print(f"# {name}: {value}")
        else:
            print(f"{name} = {value:.6g}")
    print()
    for name in ROW_NAMES:
        if name in figures:
            print(f"# {name}: {src[name]}")
            print(f"{name} = {figures[name]:.6g}")
    if args.table:
        print_table(figures, src, corner)
    for err in errors:
        print(f"loop bench failed: {err}", file=sys.stderr)
    return 1 if errors else 0


ROWS = [("lock_hi_ppm", "6.0 GHz lock error, last 20 cycles", "ppm", "<= 10"),
        ("lock_lo_ppm", "4.0 GHz lock error, last 20 cycles", "ppm", "<= 10"),
        ("count_err_cycles", "cycles failing the count, ten-cycle runs, worse mode", "", "0"),
        ("sign_err", "modes whose correction has the wrong sign", "", "0"),
        ("dj_pp_ps", "6.0 GHz deterministic jitter, 10 cycles, a skipped pulse among them", "ps",
         "<= 1.2 (row at ss)"),
        ("dj_lock_ppm", "lock error over the jitter run's window", "ppm", ""),
        ("dj_df_mhz", "residual df of the jitter run's placed code", "MHz", ""),
        ("dj_spur_dbc", "250 MHz spur of the jitter run's output edges", "dBc", ""),
        ("dj_creep_ps", "tank phase move over the jitter run's window", "ps", ""),
        ("out_swing_mv", "output swing at the serializer, worse mode", "mVppd", ">= 500"),
        ("out_duty_err_pct", "output duty-cycle error, worse mode", "%", "<= 2"),
        ("power_mw", "power of the transistor blocks, 6.0 GHz", "mW", "<= 24"),
        ("hi_edge_lock_ppm", "6.0 GHz lock error of the edge model's settle", "ppm", ""),
        ("hi_settle_ppm", "6.0 GHz lock error of the whole-deck settle (tt)", "ppm", ""),
        ("lo_edge_lock_ppm", "4.0 GHz lock error of the edge model's settle", "ppm", ""),
        ("hi_fl_mhz", "6.0 GHz one-sided lock range from the phase-response run", "MHz", ""),
        ("step_err_pct", "model against transistors, 20 ps reference step, largest difference",
         "%", "<= 20 (row at ss)"),
        ("ms_per_step_tank", "milliseconds a step of the tank deck", "ms", ""),
        ("ms_per_step", "milliseconds a step of the whole deck", "ms", ""),
        ("ms_per_step_out", "milliseconds a step of the output-path deck", "ms", "")]


def print_table(figures: dict, src: dict, corner: str) -> None:
    """The figures as a table, each with the run that made it."""
    print(f"\n| figure ({corner}, benches/loop.py) | value | unit | limit | run |")
    print("|---|---|---|---|---|")
    for key, what, unit, limit in ROWS:
        if key in figures:
            run = src.get(key, "this bench")
            print(f"| {what} | {figures[key]:.4g} | {unit} | {limit} | {run} |")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimError, measure.WaveformError) as exc:
        print(f"loop bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
