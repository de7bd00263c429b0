"""The `loop` bench: codes placed in the tank deck, then the whole transistor loop and the output
path's deterministic-jitter run, at one corner (tt, ss or ff). How and why: doc/loop_bench.md.

    python3 benches/loop.py [--corner tt|ss|ff] [--table] [--only hi|lo] [--no-jitter] [--reuse]
                            [--resume] [--no-lock]
"""
from __future__ import annotations

import argparse
import contextlib
import heapq
import json
import math
import os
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

from model import measure, ngspice  # noqa: E402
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
APPROACH_CYCLES = 40     # whole-deck approach run from the predicted lock phase: its trajectory's
                         # two-exponential fit gives the lock phase and the swing's kick
LOCK_RUN_SETTLE = 20     # lock run started where the approach fit puts the slow part at zero:
LOCK_RUN_CYCLES = 20     # cycles to settle, then the cycles the rows read
LOCK_LIMIT = 0.8e-12     # the rows' 10 ppm at 6.0 GHz: a phase move of 0.8 ps over 20 cycles
SETTLED_SHARE = 0.6      # a lock run whose phase line moves more than this share of it over the
                         # measured cycles has not settled: a third run from the joint fit
FIT_RMS = 0.1e-12        # a fit worse than this (s rms) is not used
# Jitter run started at the lock phase, then measured. The settle's drift is fitted on its phases
# before the window: fitted on 9 to 15 of them at ss, it missed the window's motion by 0.1 ps.
DJ_SETTLE, DJ_MEASURED = 20, 10
SKIP_EVERY = 32          # reference cycles a skip request (once in 8 clk_lg cycles)
SKIP_DELAY = 0.25e-9     # the request rises this long after a reference rising edge (clk_lg flops)
SKIP_IN_WINDOW = 5       # the dropped pulse: this many cycles into the measured window
STEP_AT, STEP_PS = 8, 20.0   # phase step twins: the stepped reference edge, the step (ps)
LOCK_CYCLES = 70         # lock run from the free-running phase (--pullin), the last 20 measured
SPLIT_MID = 63           # split fine code S: fine_a = ceil(S/2), fine_b = floor(S/2)
SPLIT_MAX = 126
MIN_SWING = 0.2          # V peak-to-peak of tank 1: less is no oscillation
WORKERS = 3              # ngspice processes at once
RUN_CORNERS = ("tt", "ss", "ff")
DJ_CORNERS = ("ss",)                 # the output path's jitter run (row dj at ss)
STEP_CORNERS = ("ss",)               # the phase step run (row step_model at ss)
LOCK_FROM_ERROR_CORNERS = ()         # lock runs from the free-running phase: by --pullin only

# Amplitude calibration in the tank deck: d_cosim clocked at FCAL with short waits compiled in
# (benches/cosim/README.md), so that a start-up of 20 ns and four steps of 40 ns fit one run.
FCAL = 250e6
# A step samples sat_ok STEP_WAIT cycles (32 ns) after its code change: the swing settles through
# the tail capacitor and the gate networks, and sat_ok comes back up to ~20 ns after a drop from
# code 15 (doc/failures/vco-calibration-step-short.md); the run prints the latest sat_ok edge of
# any step after its code change.
CAL_PARAMS = dict(OFF_WAIT=1, START_WAIT=5, STEP_WAIT=8, SAT_LOW_CYCLES=4)
CAL_BACKOFF = 2
CAL_NS = 280.0           # done 228 ns after the clock edge that sees start, 268 ns if code 0 is tried
CAL_RESET_NS = 5.0       # reset held over the first clock edges (d_cosim acts on an edge)
CAL_START_NS = 9.0       # start_i rises here; vco_en follows two clock cycles after it is seen
# The tank's swing builds from the start kick and its free-running frequency settles within
# 0.3 MHz only ~10 ns after it, so injection starts after that: the reference edge at REF0_NS is
# not injected, the next (REF0_NS + 4 ns, shifted to the lock phase) is the first pulse.
TINJ_NS = 12.0           # injection enabled here, the reference low (edges at 9 and 13 ns)
REF0_NS = 9.0

# Slow nodes of the VCO (gate RC networks, tail capacitors): their levels at the end of the
# calibration start every later run of that mode, so that a run spends its steps on its figure.
CORE_NODES = ["gp1", "gn1", "sn1", "gp2", "gn2", "sn2"]
# priorities of the runs for a free ngspice slot (lower first): the jitter chain is the longest
PRIO_DJ, PRIO_HI, PRIO_LO = 0, 1, 2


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
        self.resume = False
        self.cal_edge: dict[str, float] = {}

    def folder(self, tag: str) -> Path:
        """The run folder of a run of this bench (ngspice.run_folder)."""
        base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") \
            else ROOT / "build" / "runs"
        return base / self.base / tag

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
    def _done(self, kind: str, deck: str, tag: str) -> Path | None:
        """With --resume: the run folder of an earlier run of this very deck (the same deck, cells
        and header text, and a log that ended clean), else None."""
        folder = self.folder(tag)
        log = folder / f"{kind}.log"
        try:
            same = ((folder / f"{kind}.sp").read_text() == deck
                    and (folder / "cells.spice").read_text() == ngspice.cells_netlist()
                    and (folder / "header.spice").read_text() == ngspice.header_text())
        except OSError:
            return None
        if not same or not log.exists() or ngspice._ERROR.search(log.read_text()):
            return None
        return folder

    def _run(self, kind: str, deck: str, tag: str, tstep: float, tstop: float,
             logic: tuple[str, dict] | None, prio: int) -> Path:
        done = self._done(kind, deck, tag) if self.resume else None
        if done is not None:
            line = f"run {tag}: {kind} deck, the earlier run of the same deck reused (--resume)"
            with self.lock:
                self.log.append(line)
                print(line, flush=True)
            return done
        folder = ngspice.run_folder(f"{self.base}/{tag}")
        if logic:
            self.compile(logic[0], folder, logic[1])
        steps = round(tstop / tstep)
        with self.gate.slot(prio):
            t0 = time.monotonic()
            # a run stuck on tiny time steps fails in minutes, not at CI's end: 0.2 s a step is
            # five times the slowest step seen under CI's load
            ngspice.run(deck, folder, name=kind, timeout_s=max(900, round(0.2 * steps)))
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
        return deck.replace("*IC", ".ic " + " ".join(
            f"v({prefix}{n})={v:.5f}" for n, v in self.ic[mode].items()))

    def tank(self, tag: str, *, mode: str, coarse: int, split: int, tail: int | None,
             inj: bool, steps: int, ns: float, prio: int, shift: float = 0.0,
             ref: np.ndarray | None = None) -> Path:
        """One tank-deck run; tail=None runs the amplitude calibration in d_cosim; the reference's
        edges shift later (none before TINJ_NS is injected), or are ref's rising edges (a PWL)."""
        f0 = MODES[mode]["ratio"] * FREF
        tstep, tstop = 1.0 / (f0 * steps), ns * 1e-9
        p = dict(mode_hi=MODES[mode]["mode_hi"], inj=int(inj), tstep=f"{tstep:.5e}",
                 tstop=f"{tstop:.5e}", tref0=f"{REF0_NS * 1e-9 + shift:.6e}", tinj=f"{TINJ_NS}n",
                 tkick="50p", fcal=f"{FCAL:.5g}", trst=f"{CAL_RESET_NS}n", tstart=f"{CAL_START_NS}n",
                 bo1=(CAL_BACKOFF >> 1) & 1, bo0=CAL_BACKOFF & 1,
                 **code_params(coarse, split, 0 if tail is None else tail))
        deck = self._params(self.tank_text, p)
        if ref is not None:
            line = "Vref ref_src 0 pulse(0 {vdd} {tref0} 50p 50p {2n - 50p} 4n)"
            if line not in deck:
                raise ngspice.SimError("benches/loop_tank.sp: the reference source is not found")
            deck = deck.replace(line, "Vref ref_src 0 " + ref_pwl(ref, ngspice.current_vdd()))
        slow = " ".join(f"v(xtank.xvco.xcore.{n})" for n in CORE_NODES)
        deck = deck.replace("SLOW_NODES", slow)
        if tail is None:
            a, b = deck.index("*TAIL_BEGIN"), deck.index("*TAIL_END")
            deck = deck[:a] + deck[b + len("*TAIL_END"):]
            deck = deck.replace("CAL_NODES", "v(done) v(fail)")
            # the kick 1 ns after vco_en rises: start is seen at the next rising clock edge
            # (the first at half a clock period), vco_en rises 1 + OFF_WAIT cycles later
            t_seen = 0.5 / FCAL + math.ceil((CAL_START_NS * 1e-9 - 0.5 / FCAL) * FCAL) / FCAL
            kick = t_seen + (1 + CAL_PARAMS["OFF_WAIT"]) / FCAL + 1e-9
            deck = deck.replace("{tkick}", f"{kick:.5e}")
            logic = ("ditmo_ampcal", CAL_PARAMS)
        else:
            a, b = deck.index("*CAL_BEGIN"), deck.index("*CAL_END")
            deck = deck[:a] + deck[b + len("*CAL_END"):]
            deck = deck.replace("CAL_NODES", "")
            deck = self._ic(deck, mode, "xtank.xvco.xcore.")
            logic = None
        return self._run("tank", deck, tag, tstep, tstop, logic, prio)

    def whole(self, tag: str, *, mode: str, coarse: int, split: int, tail: int, steps: int,
              cycles: float, shift: float = 0.0, inj: bool = True, step_at: int | None = None,
              ic: dict | None = None, prio: int = PRIO_HI) -> Path:
        """One run of the whole deck, the tracking filter loaded with split, the reference's
        edges from ref_edges_at(shift), up to 0.6 ns after reference edge `cycles` (a fraction
        of a cycle: a run that ends before an edge); ic: the slow nodes' levels (default the
        calibration's)."""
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
        p.update({f"dc{4 - i}": b for i, b in enumerate(bits(16, 5))})
        p.update({f"df{5 - i}": b for i, b in enumerate(bits(32, 6))})
        deck = self._params(self.loop_text, p)
        line = "Vref ref_src 0 REF_SOURCE"
        if line not in deck:
            raise ngspice.SimError("benches/loop.sp: the reference source line is not found")
        deck = deck.replace(line, "Vref ref_src 0 " + ref_pwl(starts, ngspice.current_vdd()))
        slow = " ".join(f"v(xloop.xtank.xvco.xcore.{n})" for n in CORE_NODES)
        deck = deck.replace("SLOW_NODES", slow)
        levels = ic if ic is not None else self.ic.get(mode)
        if levels:
            deck = deck.replace("*IC", ".ic " + " ".join(
                f"v(xloop.xtank.xvco.xcore.{k})={v:.5f}" for k, v in levels.items()))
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
        deck = self._ic(deck, mode, "xout.xtank.xvco.xcore.")
        return self._run("out", deck, tag, tstep, tstop, None, prio)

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
def calibrate_tail(bench: Bench, mode: str, prio: int) -> int:
    """The amplitude calibration in the tank deck: the code it holds, and the slow nodes' levels
    at the end of the run as the initial conditions of the later runs of this mode."""
    folder = bench.tank(f"{mode}_tail", mode=mode, coarse=16, split=SPLIT_MID, tail=None,
                        inj=False, steps=FREQ_STEPS, ns=CAL_NS, prio=prio)
    t, cols = ngspice.read_wrdata(folder / "tail.txt")
    half = ngspice.current_vdd() / 2
    code = sum(int(cols[i][-1] > half) << (3 - i) for i in range(4))
    done, fail = cols[6][-1] > half, cols[7][-1] > half
    if not done:
        raise measure.WaveformError(f"{mode}: the amplitude calibration did not finish in "
                                    f"{CAL_NS:g} ns")
    if fail:
        raise measure.WaveformError(f"{mode}: the amplitude calibration found no code with sat_ok")
    sat_high = float(np.mean(cols[5][t >= t[-1] - 20e-9] > half))
    # the latest sat_ok edge of any step after its code change, against the sample
    tail_code = sum((cols[i] > half).astype(int) << (3 - i) for i in range(4))
    changes = t[1:][np.diff(tail_code) != 0]
    sat_edges = t[1:][np.diff((cols[5] > half).astype(int)) != 0]
    late = [float(e - c) for c, c2 in zip(changes, list(changes[1:]) + [t[-1]])
            for e in sat_edges if c < e < c2]
    last_edge = max(late) if late else 0.0
    sample = CAL_PARAMS["STEP_WAIT"] / FCAL
    tt, v1 = measure.read_waveform(folder / "tank1.txt")
    last = tt >= tt[-1] - 4e-9
    amp = float(np.ptp(v1[last])) / 2
    if amp < MIN_SWING / 2:
        raise measure.WaveformError(f"{mode}: the VCO does not oscillate at tail code {code}")
    _, (cm,) = ngspice.read_wrdata(folder / "tank_cm.txt")
    st, cols = ngspice.read_wrdata(folder / "slow.txt")
    sel = st >= st[-1] - 4e-9
    bench.ic[mode] = {n: float(np.mean(c[sel])) for n, c in zip(CORE_NODES, cols)}
    bench.cal_edge[mode] = last_edge * 1e9
    bench.say(f"{mode}: amplitude calibration: latest sat_ok edge {last_edge * 1e9:.1f} ns after "
              f"a code change (sampled {sample * 1e9:.0f} ns after it)"
              + ("; LATE: the step is shorter than the swing's settling" if last_edge > sample
                 else ""))
    bench.say(f"{mode}: amplitude calibration: tail code {code} (back-off {CAL_BACKOFF}); tank 1 "
          f"amplitude {amp:.3f} V peak, common mode {float(np.mean(cm[-400:])):.3f} V, sat_ok high "
          f"{sat_high * 100:.0f} % of the last 20 ns")
    return code


def place_coarse(bench: Bench, mode: str, tail: int, prio: int) -> tuple[int, float]:
    """Coarse code nearest N fref (more code, more capacitance, lower frequency): runs at codes 8
    and 24, interpolation, then the two codes around the estimate. Returns the code and the mean
    coarse step (Hz)."""
    target = MODES[mode]["ratio"] * FREF
    seen: dict[int, float] = {}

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
               prio: int) -> tuple[int, float, float, float]:
    """Split fine code at this step from the tank deck's free-running frequency: runs at
    mid-code and 32 half-LSBs away, interpolation, a run at the placed code, one secant step
    more when that is off by a step. Returns (S, df before, df after, Hz a half LSB),
    df = f - N fref."""
    rate = MODES[mode]["ratio"] * FREF

    def run(split: int):
        return lambda: free_frequency(bench.tank(
            f"{mode}_fine{split}_{steps}", mode=mode, coarse=coarse, split=split, tail=tail,
            inj=False, steps=steps, ns=FREE_NS, prio=prio))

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


def detector_offset(folder: Path, figures: dict) -> None:
    """The detector's zero against the divided edge in the locked deck: at the main sampler, the
    crossing of its inputs minus its clock edge (the DTC-delayed reference), median over the last
    ten reference cycles, and the share of late decisions there."""
    t, (clk, dm, dmb) = ngspice.read_wrdata(folder / "sampler.txt")
    half = ngspice.current_vdd() / 2
    ck = measure.edges(t, clk, half)
    cross = measure.edges(t, dm - dmb, 0.0)
    ref_e = ref_edges(folder, "clocks.txt")
    deltas = [float(cross[np.argmin(np.abs(cross - c))] - c) for c in ck[ck > ref_e[-11]]]
    td, bb = measure.read_waveform(folder / "decisions.txt", column=1)
    late = [float(np.interp(e + 3e-9, td, bb) > half) for e in ref_e[-11:-1]]
    figures.update(dtc_offset_ps=float(np.median(deltas)) * 1e12,
                   bb_late_share=float(np.mean(late)))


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


def fit_approach(rel: np.ndarray) -> dict:
    """A run's phase before each injected edge against its start's lock phase (s), fitted as
    L + A r1^k + B r2^k: L the lock phase, A r1^k the slow approach the injection restores,
    B r2^k the fast part (the pulses building their kick into the swing). r1 and r2 on a grid,
    L, A and B by least squares. Returns L, A, r1, B, r2 and the rms residual (s)."""
    k = np.arange(rel.size)
    best = None
    for r1 in np.linspace(0.90, 0.9995, 200):
        for r2 in np.linspace(0.30, 0.95, 66):
            if r2 > r1 - 0.005:
                continue
            a = np.column_stack([np.ones(k.size), r1 ** k, r2 ** k])
            c, *_ = np.linalg.lstsq(a, rel, rcond=None)
            err = float(np.sum((a @ c - rel) ** 2))
            if best is None or err < best[0]:
                best = (err, c, r1, r2)
    err, c, r1, r2 = best
    return dict(L=float(c[0]), A=float(c[1]), r1=float(r1), B=float(c[2]), r2=float(r2),
                rms=math.sqrt(err / rel.size))


def fit_joint(rel0: np.ndarray, rel1: np.ndarray, move: float | None) -> dict:
    """Two runs of the same deck fitted together: the approach run rel0 = L + A1 r1^k + B r2^k
    and the lock run rel1 = L + A2 r1^k + B r2^k (phases against the same predicted lock phase,
    s), sharing the lock phase L, the ratios r1 and r2 and the kick B. move: the lock run's
    start moved against the approach run's (s), so that A2 = A1 + move (a start moved by d
    changes the slow part alone); None fits A2 free. r1 and r2 on fit_approach's grid, the rest
    by least squares. Returns L, A1, A2, B, r1, r2, the rms residual over both runs and each
    run's (s)."""
    k0, k1 = np.arange(rel0.size), np.arange(rel1.size)
    one = np.ones(k0.size + k1.size)
    best = None
    for r1 in np.linspace(0.90, 0.9995, 200):
        s0, s1 = r1 ** k0, r1 ** k1
        if move is None:          # A1 and A2 each their own column
            y = np.concatenate([rel0, rel1])
            slow = [np.concatenate([s0, 0 * s1]), np.concatenate([0 * s0, s1])]
        else:                     # one slow column; the lock run's known part moved to the left
            y = np.concatenate([rel0, rel1 - move * s1])
            slow = [np.concatenate([s0, s1])]
        for r2 in np.linspace(0.30, 0.95, 66):
            if r2 > r1 - 0.005:
                continue
            a = np.column_stack([one, *slow, np.concatenate([r2 ** k0, r2 ** k1])])
            c, *_ = np.linalg.lstsq(a, y, rcond=None)
            res = a @ c - y
            err = float(np.sum(res ** 2))
            if best is None or err < best[0]:
                best = (err, c, r1, r2, res)
    err, c, r1, r2, res = best
    a1 = float(c[1])
    a2 = a1 + move if move is not None else float(c[2])
    return dict(L=float(c[0]), A1=a1, A2=a2, B=float(c[-1]), r1=float(r1), r2=float(r2),
                rms=math.sqrt(err / res.size), rms0=float(np.sqrt(np.mean(res[:k0.size] ** 2))),
                rms1=float(np.sqrt(np.mean(res[k0.size:] ** 2))), linear_start=move is not None)


def settled_move(rel: np.ndarray, cycles: int) -> float:
    """A run's own move over its last `cycles` cycles: the straight line fitted to its phases
    there (cycles + 1 of them), its slope times cycles (s). Unlike the end points it does not
    read one cycle's noise."""
    k = np.arange(cycles + 1)
    return float(np.polyfit(k, rel[-1 - cycles:], 1)[0] * cycles)


def start_move(fit: dict, settle: int, cycles: int) -> float:
    """The move d of a run's start (s) that leaves the fitted trajectory L + (A + d) r1^k +
    B r2^k flattest over cycles settle .. settle + cycles (least squares of its steps)."""
    k = np.arange(settle, settle + cycles + 1)
    a = np.diff(fit["r1"] ** k)
    b = np.diff(fit["r2"] ** k)
    return float(-fit["A"] - fit["B"] * np.dot(a, b) / np.dot(a, a))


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


class Done:
    """A result already at hand, read like a future."""

    def __init__(self, value):
        self.value = value

    def result(self):
        return self.value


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
            b.ic[m] = d["ic"]
            b.say(f"{m}: placement reused from {path}: tail {self.tail}, coarse {self.coarse}, "
                  f"split {self.split}, df after {self.dfa / 1e6:+.3f} MHz")
            self.placed.set_result(True)
            return
        self.tail = calibrate_tail(b, m, prio)
        self.coarse, self.coarse_step = place_coarse(b, m, self.tail, prio)
        self.placed.set_result(True)
        self.split, self.dfb, self.dfa, self.slope = place_fine(
            b, m, self.coarse, self.tail, FREQ_STEPS, prio)
        self.f_early = free_frequency(b.folder(f"{m}_fine{self.split}_{FREQ_STEPS}"),
                                      EARLY_WINDOW_NS)
        path.write_text(json.dumps(dict(
            tail=self.tail, coarse=self.coarse, split=self.split, dfb=self.dfb, dfa=self.dfa,
            f_early=self.f_early, coarse_step=self.coarse_step, slope=self.slope, ic=b.ic[m]),
            indent=1))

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

    def behavioural(self, resp: dict) -> None:
        """The settling run on the behavioural loop fitted at the corner: f0 to the placement, the
        injector to the tank deck's lock phase and strength from the phase response."""
        b, m, ratio = self.b, self.mode, MODES[self.mode]["ratio"]
        bhv = loop_bhv.Bhv(b.base, m, self.split_t, ngspice.current_vdd())
        bhv.gate = lambda: b.gate.slot(self.prio)
        f_bhv = bhv.fit_f0(ratio * FREF + self.dfa_t)
        b.say(f"{m} behavioural: free-running {f_bhv / 1e9:.6f} GHz (transistor tank deck "
              f"{(ratio * FREF + self.dfa_t) / 1e9:.6f}) at cfix {bhv.cfix * 1e15:.2f} fF")
        p_tank = (resp["p_tank"] + resp.get("offset", 0.0)) % self.tvco
        target = dict(p_lock=p_tank, strength=resp["strength"],
                      start_off=0.1 * self.tvco)
        try:
            bhv.fit_injection(target, log=b.say)
            st = bhv.settle(log=b.say, target=p_tank)
        except measure.WaveformError as exc:
            # no row reads the behavioural figures: the failure is printed as a figure of its own
            b.say(f"{m} behavioural: the fit failed after {bhv.runs} runs: {exc}")
            self.put("bhv_fit_failed", 1, f"behavioural runs bhv_{m}_*, corner {self.corner}")
            return
        what = (f"behavioural runs bhv_{m}_* (f0 fitted to the placement, the injector to "
                f"{m}_pulse's lock phase and strength; settling run from the free-running "
                f"phase, {loop_bhv.SETTLE_CYCLES} cycles), corner {self.corner}")
        self.put("bhv_lock_phase_ps", st["p_lock"] * 1e12, what)
        self.put("bhv_settle_cycles", st["settle_cycles"], what)
        self.put("bhv_lock_ppm", st["lock_ppm"], what)
        self.put("bhv_tdel_ps", bhv.tdel * 1e12, what)
        self.put("bhv_iinj_ma", bhv.iinj * 1e3, what)
        self.put("bhv_runs", bhv.runs, what)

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

    def _lock_whole(self, tag: str, start: float, cycles: int, p_lock: float,
                    note: str) -> tuple[Path, np.ndarray]:
        """One whole-deck run of `cycles` injected reference cycles with the reference shifted
        by start; its tank phase before each injected edge against the predicted lock phase p_lock
        (s, unwrapped from the first), printed."""
        m = self.mode
        run = self.b.whole(tag, mode=m, coarse=self.coarse, split=self.split_w, tail=self.tail,
                           steps=FREQ_STEPS, cycles=cycles + 1, shift=start, prio=self.prio)
        ph = tank_phases(run, m, source(start, cycles + 2)[1:])
        if not np.all(np.isfinite(ph)):
            raise measure.WaveformError(f"{tag}: a reference edge without a tank edge before it")
        rel = loop_bhv.wrap(ph[0] - p_lock, self.tvco) + (ph - ph[0])
        self.b.say(f"{tag}: tank phase before each injected reference edge against the predicted "
                   f"lock phase {p_lock * 1e12:.2f} ps, {note}, ps: "
                   + " ".join(f"{x * 1e12:+.2f}" for x in rel))
        return run, rel

    def _say_fit(self, name: str, fit: dict) -> None:
        if "A1" in fit:
            start = "A2 = A1 + the start move" if fit["linear_start"] else "A2 free"
            self.b.say(f"{name}: L {fit['L'] * 1e12:+.2f} ps, A1 {fit['A1'] * 1e12:+.2f} ps, A2 "
                       f"{fit['A2'] * 1e12:+.2f} ps ({start}), r1 {fit['r1']:.4f}, B "
                       f"{fit['B'] * 1e12:+.2f} ps, r2 {fit['r2']:.3f}, rms "
                       f"{fit['rms'] * 1e12:.3f} ps (approach {fit['rms0'] * 1e12:.3f}, lock "
                       f"{fit['rms1'] * 1e12:.3f})")
        else:
            self.b.say(f"{name}: L {fit['L'] * 1e12:+.2f} ps, A {fit['A'] * 1e12:+.2f} ps, r1 "
                       f"{fit['r1']:.4f}, B {fit['B'] * 1e12:+.2f} ps, r2 {fit['r2']:.3f}, rms "
                       f"{fit['rms'] * 1e12:.3f} ps")

    def lock_run(self, tag: str, shift: float, p_lock: float) -> None:
        """The lock rows' runs, each whole deck.

        1. The approach run, APPROACH_CYCLES injected reference cycles started at the predicted
           lock phase (shift): its trajectory's fit (fit_approach) gives the deck's lock phase L,
           the slow approach A r1^k the injection restores (1 to 6 % a cycle at a quarter
           strength) and the part B r2^k the pulses' kick into the swing adds.
        2. The lock run `tag`, LOCK_RUN_SETTLE + LOCK_RUN_CYCLES cycles, started moved by the d
           (start_move) that leaves the fitted phase flattest over the cycles the rows read (a
           start moved by d changes A alone, to A + d; d = -A where the kick has died out). A fit
           worse than FIT_RMS or a move of more than a quarter VCO period is not used: the lock
           run then starts at the prediction.
        3. The two runs fitted together (fit_joint: shared L, r1, r2 and B, A2 = A1 + d; A2 free
           where that fit is worse than FIT_RMS). The lock run has settled when its own phase,
           a straight line fitted over the measured cycles (settled_move), moves by at most
           SETTLED_SHARE of LOCK_LIMIT there (6 ppm of the rows' 10 ppm); then the rows read
           it. Else a third run `tag`3 of the same length starts where the joint fit puts the
           lock run's slow part at zero (start_move on A2, B, r1, r2), and the rows read that run.
           Where neither joint fit holds, the lock run's own fit (fit_approach) places it; where
           that fails too, or the total move passes a quarter VCO period, no third run is made and
           the rows read the lock run, said so.
        Every run's lock error over its last LOCK_RUN_CYCLES (lock2_ppm, lock3_ppm) and its
        trajectory are printed; inlock_ppm and the outputs' figures name the run the rows read."""
        m = self.mode
        n = LOCK_RUN_SETTLE + LOCK_RUN_CYCLES
        first, rel0 = self._lock_whole(f"{m}_approach", shift, APPROACH_CYCLES, p_lock,
                                       "started at it")
        fit = fit_approach(rel0)
        what0 = (f"run {m}_approach (whole deck, {APPROACH_CYCLES} reference cycles from the "
                 f"predicted lock phase, {FREQ_STEPS} steps), corner {self.corner}")
        self._say_fit(f"{m}_approach: fit L + A r1^k + B r2^k", fit)
        for k, v in dict(approach_lock_ps=fit["L"], approach_slow_ps=fit["A"],
                         approach_kick_ps=fit["B"], approach_rms_ps=fit["rms"]).items():
            self.put(k, v * 1e12, what0)
        self.put("approach_slow_ratio", fit["r1"], what0)
        self.put("approach_kick_ratio", fit["r2"], what0)
        move = start_move(fit, LOCK_RUN_SETTLE, LOCK_RUN_CYCLES)
        if fit["rms"] > FIT_RMS or abs(move) > self.tvco / 4:
            self.b.say(f"{m}_approach: the fit does not hold (rms {fit['rms'] * 1e12:.3f} ps, "
                       f"start move {move * 1e12:+.2f} ps); the lock run starts at the prediction")
            move = 0.0
        self.put("lock_start_move_ps", move * 1e12, what0)

        start = shift - move
        run2, rel2 = self._lock_whole(tag, start, n, p_lock,
                                      f"started {move * 1e12:+.2f} ps from it")
        what2 = (f"run {tag} (whole deck, started where run {m}_approach's fit puts the slow "
                 f"part at zero, {LOCK_RUN_SETTLE} + {LOCK_RUN_CYCLES} reference cycles, the last "
                 f"{LOCK_RUN_CYCLES} measured, {FREQ_STEPS} steps a cycle), corner {self.corner}")
        fig2 = locked_figures(run2, m, LOCK_RUN_CYCLES)
        moved2 = settled_move(rel2, LOCK_RUN_CYCLES)
        self.put("lock2_ppm", fig2["lock_ppm"], what2)
        self.put("lock2_line_move_ps", moved2 * 1e12, what2)
        self.put("lock2_end_ps", rel2[-1] * 1e12, what2)
        self._read_rows(run2, rel2, fig2, tag, what2)

        joint = fit_joint(rel0, rel2, move)
        self._say_fit(f"{m}: joint fit of runs {m}_approach and {tag}", joint)
        if joint["rms"] > FIT_RMS:
            free = fit_joint(rel0, rel2, None)
            self._say_fit(f"{m}: joint fit of runs {m}_approach and {tag}, A2 free", free)
            joint = free
        whatj = (f"runs {m}_approach and {tag} fitted together (shared L, r1, r2, B), corner "
                 f"{self.corner}")
        for k, v in dict(joint_lock_ps=joint["L"], joint_slow1_ps=joint["A1"],
                         joint_slow2_ps=joint["A2"], joint_kick_ps=joint["B"],
                         joint_rms_ps=joint["rms"]).items():
            self.put(k, v * 1e12, whatj)
        self.put("joint_slow_ratio", joint["r1"], whatj)
        self.put("joint_kick_ratio", joint["r2"], whatj)
        self.put("joint_linear_start", int(joint["linear_start"]), whatj)

        limit = SETTLED_SHARE * LOCK_LIMIT
        if abs(moved2) <= limit:
            self.b.say(f"{tag}: settled (its phase line moves {moved2 * 1e12:+.3f} ps over the "
                       f"measured {LOCK_RUN_CYCLES} cycles, within {limit * 1e12:.2f} ps); the "
                       f"rows read it, no third run")
            self.put("lock_rows_run", 2, what2)
            return
        used, basis = joint, f"the joint fit of runs {m}_approach and {tag}"
        if joint["rms"] > FIT_RMS:
            own = fit_approach(rel2)
            self._say_fit(f"{tag}: the joint fits do not hold; its own fit", own)
            used = dict(own, A2=own["A"])
            basis = f"run {tag}'s own fit (the joint fits do not hold)"
        d3 = start_move(dict(used, A=used["A2"]), LOCK_RUN_SETTLE, LOCK_RUN_CYCLES)
        if used["rms"] > FIT_RMS or abs(move + d3) > self.tvco / 4:
            self.b.say(f"{tag}: not settled (its phase line moves {moved2 * 1e12:+.3f} ps over "
                       f"the measured cycles), but no fit holds (rms {used['rms'] * 1e12:.3f} ps, "
                       f"total start move {(move + d3) * 1e12:+.2f} ps): no third run, the rows "
                       f"read run {tag}")
            self.put("lock_rows_run", 2, what2)
            return
        tag3 = f"{tag}3"
        self.b.say(f"{tag}: not settled (its phase line moves {moved2 * 1e12:+.3f} ps over the "
                   f"measured {LOCK_RUN_CYCLES} cycles, beyond {limit * 1e12:.2f} ps): run {tag3} "
                   f"starts {d3 * 1e12:+.2f} ps in phase from run {tag}'s start, by {basis}")
        start3 = start - d3
        run3, rel3 = self._lock_whole(tag3, start3, n, p_lock,
                                      f"started {(move + d3) * 1e12:+.2f} ps from it")
        what3 = (f"run {tag3} (whole deck, started where {basis} puts the slow part at zero, "
                 f"{LOCK_RUN_SETTLE} + {LOCK_RUN_CYCLES} reference cycles, the last "
                 f"{LOCK_RUN_CYCLES} measured, {FREQ_STEPS} steps a cycle), corner {self.corner}")
        fig3 = locked_figures(run3, m, LOCK_RUN_CYCLES)
        moved3 = settled_move(rel3, LOCK_RUN_CYCLES)
        self.put("lock3_start_move_ps", (move + d3) * 1e12, what3)
        self.put("lock3_ppm", fig3["lock_ppm"], what3)
        self.put("lock3_line_move_ps", moved3 * 1e12, what3)
        self.put("lock3_end_ps", rel3[-1] * 1e12, what3)
        self.b.say(f"{tag3}: lock error {fig3['lock_ppm']:+.2f} ppm (run {tag}: "
                   f"{fig2['lock_ppm']:+.2f}); its phase line moves {moved3 * 1e12:+.3f} ps over "
                   f"the measured cycles; the rows read run {tag3}")
        self._read_rows(run3, rel3, fig3, tag3, what3)
        self.put("lock_rows_run", 3, what3)

    def _read_rows(self, run: Path, rel: np.ndarray, fig: dict, tag: str, what: str) -> None:
        """The figures of the run the lock rows read (a later call replaces an earlier one's)."""
        self.put("inlock_ppm", fig["lock_ppm"], what)
        self.put("tank_inlock_ppm", fig["tank_lock_ppm"], what)
        self.locked_outputs(run, fig, tag, what)
        self.put("dj_pp_ps_50steps", fig["dj_pp_ps"], what)
        self.put("inlock_start_off_ps", rel[1] * 1e12, what)
        self.put("inlock_phase_move_ps", (rel[-1] - rel[-1 - LOCK_RUN_CYCLES]) * 1e12, what)
        # the injection's correction over the run: each pulse's phase move against the phase's
        # offset from the run's end, regressed; > 0 restores (the right sign)
        x = rel[:-1] - rel[-1]
        if np.ptp(x) > 0.2e-12:
            self.put("inlock_restoring", -float(np.polyfit(x, np.diff(rel), 1)[0]), what)
        else:                     # an earlier run's regression does not stand for this one
            with self.b.lock:
                self.out.pop("inlock_restoring", None)
                self.src.pop("inlock_restoring", None)

    def locked_outputs(self, run: Path, fig: dict, tag: str, what: str) -> None:
        """The figures of a run in lock besides its lock error: output swing and duty error,
        sat_ok's share, and at 6.0 GHz power and the detector's offset against the divided edge."""
        self.put("out_swing_mv", fig["out_swing_mv"], what)
        self.put("out_duty_err_pct", fig["out_duty_err_pct"], what)
        self.put("sat_ok_share", fig["sat_ok_share"], what)
        if self.hi:
            self.put("power_mw", fig["power_mw"], what)
            det: dict = {}
            try:
                detector_offset(run, det)
            except measure.WaveformError as exc:
                self.b.say(f"{tag}: no detector offset: {exc} (no divided clock at the sampler)")
            for k, v in det.items():
                self.put(k, v, what)

    def lock_from_error(self) -> None:
        m = self.mode
        run = self.b.whole(f"{m}_pullin", mode=m, coarse=self.coarse, split=self.split,
                           tail=self.tail, steps=FREQ_STEPS, cycles=LOCK_CYCLES - 0.75,
                           prio=PRIO_LO)
        fig = locked_figures(run, m, LOCK_RUN_CYCLES)
        ph = tank_phases(run, m, source(0.0, LOCK_CYCLES)[1:])
        what = (f"run {m}_pullin (whole deck, {LOCK_CYCLES} reference cycles from the "
                f"free-running phase, last {LOCK_RUN_CYCLES} measured, {FREQ_STEPS} steps), "
                f"corner {self.corner}")
        self.b.say(f"{m}_pullin: tank phase before each reference edge, ps: "
                   + " ".join(f"{x * 1e12:.2f}" for x in loop_bhv.unwrap(ph, self.tvco)))
        self.put("pullin_ppm", fig["lock_ppm"], what)
        self.locked_outputs(run, fig, f"{m}_pullin", what)
        self.put("pullin_move_ps", (ph[-1] - ph[0]) * 1e12, what)
        self.put("pullin_end_phase_ps", float(ph[-1] % self.tvco) * 1e12, what)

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

    def __call__(self) -> None:
        b, m = self.b, self.mode
        pool = ThreadPoolExecutor(5)
        jobs = []
        try:
            if "dj" in self.runs:
                jobs.append(pool.submit(self.jitter_run))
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
            if "pullin" in self.runs:
                # the loop pulls in from the free-running phase: its last 20 cycles give every
                # figure of the mode
                if "dj" in self.runs:
                    try:
                        self.resp.set_result(self.response_run())
                    except BaseException as exc:
                        self.resp.set_exception(exc)
                        raise
                self.lock_from_error()
                for job in jobs:
                    job.result()
                return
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
            if "step" in self.runs:
                jobs.append(pool.submit(self.step_run, resp))
            if "nolock" in self.runs:           # --no-lock: the jitter and step runs alone
                for job in jobs:
                    job.result()
                return
            jobs.append(pool.submit(self.behavioural, resp))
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
            self.put("lock_shift_ps", shift * 1e12, what)
            jobs.append(pool.submit(self.lock_run, f"{m}_lock", shift, p_lock))
            for job in jobs:
                job.result()
        finally:
            pool.shutdown(wait=True, cancel_futures=True)


def run_corner(corner: str, work: str | None = None, modes=("hi", "lo"),
               runs: set[str] | None = None, reuse: bool = False,
               workers: int | None = None, keep_going: bool = False,
               resume: bool = False) -> dict:
    """Every run of this bench at one corner; returns the figures ({mode}_{name} and the rows'
    names), '_runs': the run behind each figure, and '_errors': each chain that failed (with
    keep_going; else the first failure raises once every chain has ended). runs picks among
    'dj', 'step', 'pullin', 'nolock' (default: as the corner's lists above)."""
    os.environ["SIGNOFF_CORNER"] = corner
    if runs is None:
        runs = {r for r, where in (("dj", DJ_CORNERS), ("step", STEP_CORNERS),
                                   ("pullin", LOCK_FROM_ERROR_CORNERS)) if corner in where}
    bench = Bench(work or f"loop_{corner}")
    bench.reuse, bench.resume = reuse, resume
    bench.gate = Gate(workers or WORKERS)
    chains = {m: Chain(bench, m, corner, runs if m == "hi" else runs & {"pullin", "nolock"})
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
    # the rows' figures (signoff/ditmo.limits.toml); swing and duty are each mode's: the worse
    rows = {"lock_hi_ppm": "hi_pullin_ppm" if "hi_pullin_ppm" in figures else "hi_inlock_ppm",
            "lock_lo_ppm": "lo_pullin_ppm" if "lo_pullin_ppm" in figures else "lo_inlock_ppm",
            "dj_pp_ps": "hi_dj_pp_ps", "dj_lock_ppm": "hi_dj_lock_ppm",
            "dj_df_mhz": "hi_dj_df_mhz", "dj_spur_dbc": "hi_dj_spur_dbc",
            "dj_creep_ps": "hi_dj_creep_ps", "power_mw": "hi_power_mw",
            "step_err_pct": "hi_step_err_pct"}
    for row, key in rows.items():
        if key in figures:
            figures[row], src[row] = figures[key], src[key]
    for row, key in (("out_swing_mv", min), ("out_duty_err_pct", max)):
        have = [m for m in modes if f"{m}_{row}" in figures]
        if have:
            worst = key(have, key=lambda m: figures[f"{m}_{row}"])
            figures[row], src[row] = figures[f"{worst}_{row}"], src[f"{worst}_{row}"]
    figures["ms_per_step_tank"] = bench.ms_per_step("tank")
    figures["ms_per_step"] = bench.ms_per_step("whole")
    figures["ms_per_step_out"] = bench.ms_per_step("out")
    figures["wall_minutes"] = (time.monotonic() - t0) / 60
    figures["_runs"] = src
    figures["_log"] = bench.log
    figures["_errors"] = errors
    return figures


ROW_NAMES = ("lock_hi_ppm", "lock_lo_ppm", "out_swing_mv", "out_duty_err_pct", "power_mw",
             "dj_pp_ps", "dj_lock_ppm", "dj_df_mhz", "dj_spur_dbc", "dj_creep_ps", "step_err_pct")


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
    ap.add_argument("--step", action="store_true", help="add the phase step twins (row "
                    "step_model) at a corner that has none by default")
    ap.add_argument("--no-lock", action="store_true", help="leave out the whole-deck runs and the "
                    "behavioural settle: placement, phase response, jitter and step runs alone "
                    "(while designing)")
    ap.add_argument("--pullin", action="store_true", help="pull in from the free-running phase "
                    "over LOCK_CYCLES instead of the runs started at the lock phase")
    ap.add_argument("--base", default=None, help="run folder name (default loop_CORNER)")
    ap.add_argument("--workers", type=int, default=None,
                    help=f"ngspice processes at once (default {WORKERS})")
    ap.add_argument("--reuse", action="store_true",
                    help="reuse the placement of the last run in the same folder (while designing)")
    ap.add_argument("--resume", action="store_true",
                    help="with --reuse, also take every run whose folder holds the same deck, "
                    "cells and header and a clean log from that folder instead of running it "
                    "again (while designing: an interrupted or changed chain goes on from there)")
    args = ap.parse_args()
    corner = args.corner or ngspice.current_corner()
    if corner not in RUN_CORNERS:
        print(f"loop bench: no runs defined at corner {corner}", file=sys.stderr)
        return 3
    ngspice.report_cpu_minutes("loop", corner)
    modes = tuple(m for m in ("hi", "lo") if args.only in (None, m))
    runs = {r for r, where in (("dj", DJ_CORNERS), ("step", STEP_CORNERS),
                               ("pullin", LOCK_FROM_ERROR_CORNERS)) if corner in where}
    if args.jitter:
        runs.add("dj")
    if args.no_jitter:
        runs.discard("dj")
    if args.pullin:
        runs.add("pullin")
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
    figures = run_corner(corner, args.base, modes, runs, args.reuse or args.resume, args.workers,
                         keep_going=True, resume=args.resume)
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
        ("dj_pp_ps", "6.0 GHz deterministic jitter, 10 cycles, a skipped pulse among them", "ps",
         "<= 1.2 (row at ss)"),
        ("dj_lock_ppm", "lock error over the jitter run's window", "ppm", ""),
        ("dj_df_mhz", "residual df of the jitter run's placed code", "MHz", ""),
        ("dj_spur_dbc", "250 MHz spur of the jitter run's output edges", "dBc", ""),
        ("dj_creep_ps", "tank phase move over the jitter run's window", "ps", ""),
        ("out_swing_mv", "output swing at the serializer, worse mode", "mVppd", ">= 500"),
        ("out_duty_err_pct", "output duty-cycle error, worse mode", "%", "<= 2"),
        ("power_mw", "power of the transistor blocks, 6.0 GHz", "mW", "<= 24"),
        ("hi_lock2_ppm", "6.0 GHz lock error of the lock run, last 20 cycles", "ppm", ""),
        ("hi_lock3_ppm", "6.0 GHz lock error of the third run, last 20 cycles", "ppm", ""),
        ("lo_lock2_ppm", "4.0 GHz lock error of the lock run, last 20 cycles", "ppm", ""),
        ("lo_lock3_ppm", "4.0 GHz lock error of the third run, last 20 cycles", "ppm", ""),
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
