"""The `loop` bench: codes placed in the tank deck, then the whole transistor loop, at one corner
(tt, ss or ff): pulled in from the free-running phase at tt and ff, started at the lock phase of
the behavioural loop fitted at the corner at ss.

Every code that places the loop is found in this bench's own decks, at the time step of the run
it serves; none is taken from another bench's table or typed in from another run.
  1. Placement, per mode, in the tank deck (benches/loop_tank.sp, every device that touches the two
     tanks): the tail code by the amplitude calibration (rtl/ditmo_ampcal.sv in d_cosim, short
     waits, injection off; the slow nodes' levels at its end start the later tank-deck runs, .ic);
     the coarse code from free-running runs at codes 8 and 24 and the two codes around the
     estimate; the split fine code from free-running runs at the step of each run it serves (50
     steps a cycle; 200 for the jitter run). The target is N fref.
  2. At tt and ff (LOCK_FROM_ERROR_CORNERS), each mode: the whole deck (benches/loop.sp, the tracking
     filter in d_cosim loaded with the placed code) from the free-running phase, LOCK_CYCLES
     reference cycles; over the last 20 the lock error (rows lock_typ, lock_hi, lock_lo), output
     swing and duty error, power (6.0 GHz) and the detector's offset against the divided edge.
  3. At the other corners (ss), each mode:
       pulse run, tank deck, injection on from the free-running phase, PULSE_CYCLES reference
         cycles: the injector's phase map at the corner, fitted as dp = c + B sin(2 pi p / Tvco
         + phi) (strength B, lock range fL = B f0 fref, restoring gain) and its lock phase; the
         slow nodes' levels at its end start the whole-deck runs;
       the behavioural loop (benches/loop_bhv.py): f0 fitted to the tank deck's free-running
         frequency at the placed code, the injector's delay and charge to the pulse run's lock
         phase and strength; its settling run (dividers, detector, tracking) gives the lock phase;
       at ss (LOCK1_CORNERS) a lock-phase run, whole deck, LOCK1_CYCLES[mode] cycles started
         there: the whole deck's own lock phase, from the geometric approach of its tank phase
         (the full divider and buffer and the reference clock's loads move it by a few ps from
         the tank deck's); the behavioural injector refitted to it and settled again: the lock
         phase of the runs below, whose slow nodes start at this run's final levels; they start
         before it by this run's first pulse's move beyond a pulse in lock (the swing is the
         free-running one until then);
       whole deck, every run started at the lock phase: a probe run (the same deck and levels up
         to the first injected reference edge) gives the tank's phase there, and the reference's
         injected edges are shifted so that the first meets it (the edge before injection stays
         put). The whole deck approaches its own lock phase at 0.92 to 0.95 of the error left a
         cycle, so these runs carry what is left of the approach
         (doc/failures/loop-start-in-lock.md):
       lock runs, 50 steps: LOCK_RUN_SETTLE + LOCK_RUN_CYCLES reference cycles; over the last
         LOCK_RUN_CYCLES the lock error (rows lock_hi, lock_lo), the tank's phase move and the
         injection's restoring sign, output swing and duty error, power (6.0 GHz), the detector's
         offset;
       jitter run (--jitter), 6.0 GHz, 200 steps: DJ_SETTLE cycles, then DJ over DJ_MEASURED (row dj);
       phase step run (ss), 6.0 GHz, 50 steps, STEP_CYCLES cycles, the reference's phase stepped
         by STEP_PS from edge STEP_AT on: the divided edge's phase error against the reference
         per cycle in step_hi.csv (row step_model: benches/model_bench.py compares; run_corner()
         returns the CSV's path, the step's size and cycle).
     Within runs this short the tracking filter's 256-decision window ends no step, so these
     figures do not depend on the DTC code.
It prints every run's minutes and milliseconds a step, the loop.* figures of the limits file as
`name = number`, each after a comment line naming its run, and the placed codes with df before
and after. At most WORKERS ngspice processes run at once. A failed simulation or measurement
exits non-zero.

    python3 benches/loop.py [--corner tt|ss|ff] [--table] [--only hi|lo]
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
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import measure, ngspice  # noqa: E402
import loop_bhv  # noqa: E402

FREF = 250e6
TREF = 1.0 / FREF
MODES = {"hi": dict(mode_hi=1, ratio=24), "lo": dict(mode_hi=0, ratio=16)}
FREQ_STEPS = 50          # steps a VCO cycle for frequency and lock runs (kit notes)
JITTER_STEPS = 200       # steps a VCO cycle for the jitter run (kit notes)
FREE_NS = 14.0           # free-running placement run from the calibrated state
FREE_WINDOW_NS = 4.0     # ... its last 4 ns measured
PULSE_CYCLES = 12        # tank-deck pulse run: injected reference cycles from the free-running phase
LOCK1_CYCLES = {"hi": 12, "lo": 24}    # the whole deck's lock-phase run: injected cycles
                                         # (4.0 GHz approaches its lock phase more slowly at ss)
LOCK_RUN_SETTLE = 2      # lock runs started in lock: the first pulses' transient (the swing
LOCK_RUN_CYCLES = 20     # is the free-running one until then), then the cycles measured (the rows
                         # read the last 20 reference cycles)
DJ_SETTLE, DJ_MEASURED = 5, 10    # jitter run started in lock
STEP_CYCLES, STEP_AT, STEP_PS = 20, 8, 20.0   # phase step run: cycles, stepped edge, size (ps)
LOCK_CYCLES = 70         # lock run from the free-running phase, the last 20 measured
SPLIT_MID = 63           # split fine code S: fine_a = ceil(S/2), fine_b = floor(S/2)
SPLIT_MAX = 126
MIN_SWING = 0.2          # V peak-to-peak of tank 1: less is no oscillation
WORKERS = 3              # ngspice processes at once
RUN_CORNERS = ("tt", "ss", "ff")
DJ_CORNERS = ()                      # the jitter run: by --jitter only (30 minutes at ss)
STEP_CORNERS = ("ss",)               # the phase step run (row step_model at ss)
LOCK_FROM_ERROR_CORNERS = ("tt", "ff")   # lock runs from the free-running phase
LOCK1_CORNERS = ("ss",)              # the whole deck's lock-phase run before the runs in lock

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
# 0.3 MHz only ~10 ns after it (10 to 20 MHz low before: beyond the lock range), so injection
# starts after that: the reference edge at REF0_NS is not injected, the next (REF0_NS + 4 ns,
# shifted to the lock phase) is the first pulse.
TINJ_NS = 10.0           # injection enabled here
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


class Bench:
    """Runs of the tank deck and the whole deck at this corner, each in a run folder of its own."""

    def __init__(self, base: str):
        self.base = base
        self.tank_text = (ROOT / "benches" / "loop_tank.sp").read_text()
        self.loop_text = (ROOT / "benches" / "loop.sp").read_text()
        self.cost = {"tank": [0, 0.0], "whole": [0, 0.0]}     # steps, seconds
        self.lock = threading.Lock()
        self.gate = Gate(WORKERS)
        self.ic: dict[str, dict[str, float]] = {}
        self.log: list[str] = []
        self.reuse = False
        self.cal_edge: dict[str, float] = {}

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
             logic: tuple[str, dict] | None, prio: int) -> Path:
        folder = ngspice.run_folder(f"{self.base}/{tag}")
        if logic:
            self.compile(logic[0], folder, logic[1])
        with self.gate.slot(prio):
            t0 = time.monotonic()
            ngspice.run(deck, folder, name=kind)
            sec = time.monotonic() - t0
        steps = round(tstop / tstep)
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
             inj: bool, steps: int, ns: float, prio: int) -> Path:
        """One tank-deck run; tail=None runs the amplitude calibration in d_cosim."""
        f0 = MODES[mode]["ratio"] * FREF
        tstep, tstop = 1.0 / (f0 * steps), ns * 1e-9
        p = dict(mode_hi=MODES[mode]["mode_hi"], inj=int(inj), tstep=f"{tstep:.5e}",
                 tstop=f"{tstop:.5e}", tref0=f"{REF0_NS:.5g}n", tinj=f"{TINJ_NS}n",
                 tkick="50p", fcal=f"{FCAL:.5g}", trst=f"{CAL_RESET_NS}n", tstart=f"{CAL_START_NS}n",
                 bo1=(CAL_BACKOFF >> 1) & 1, bo0=CAL_BACKOFF & 1,
                 **code_params(coarse, split, 0 if tail is None else tail))
        deck = self._params(self.tank_text, p)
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


def free_frequency(folder: Path) -> float:
    """Free-running frequency of tank 1 over the last FREE_WINDOW_NS of the run."""
    t, v = measure.read_waveform(folder / "tank1.txt")
    sel = t >= t[-1] - FREE_WINDOW_NS * 1e-9
    if np.ptp(v[sel]) < MIN_SWING:
        raise measure.WaveformError(f"{folder.name}: tank 1 swings {np.ptp(v[sel]) * 1e3:.0f} mV "
                                    f"pp in the last {FREE_WINDOW_NS} ns: no oscillation")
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


def place_coarse(bench: Bench, mode: str, tail: int, prio: int) -> int:
    """Coarse code nearest N fref (more code, more capacitance, lower frequency): runs at codes 8
    and 24, interpolation, then the two codes around the estimate."""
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
    return code


def place_fine(bench: Bench, mode: str, coarse: int, tail: int, steps: int,
               prio: int) -> tuple[int, float, float]:
    """Split fine code at this step from the tank deck's free-running frequency: runs at
    mid-code and 32 half-LSBs away, interpolation, a run at the placed code, one secant step
    more when that is off by a step. Returns (S, df before, df after), df = f - N fref."""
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
    return placed, f_mid - rate, f_placed - rate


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


def step_response(folder: Path, mode: str, shift: float) -> tuple[Path, dict]:
    """The phase step run's response: per reference cycle, the divided edge's time against the
    (stepped) reference source edge (div_err_ps) and tank 1's phase against it (tank_err_ps),
    each less its mean over the three cycles before the step, so that a reference STEP_PS later
    reads -STEP_PS at the step and returns to 0 as the loop follows; written to step_hi.csv
    (step_lo.csv) in the run folder. Where the divided clock does not run, its columns are nan
    and step_div_dead = 1."""
    src = source(shift, STEP_CYCLES + 2, STEP_AT)
    ph = tank_phases(folder, mode, src)
    try:
        div = ref_edges(folder, "clocks.txt", column=2)
    except measure.WaveformError:
        div = np.array([])
    late = div[(div > src[1]) & (div < src[STEP_AT - 1])]
    dead = late.size < STEP_AT - 3
    off = 0.0 if dead else float(np.angle(np.mean(np.exp(2j * np.pi * (late - src[1]) / TREF)))
                                  / (2 * np.pi) % 1.0 * TREF)
    rows = []
    for k in range(1, STEP_CYCLES + 1):
        d = np.nan
        if not dead:
            d = div[np.argmin(np.abs(div - (src[k] + off)))]
            if abs(d - src[k] - off) > TREF / 4:
                if k >= STEP_AT - 3:
                    raise measure.WaveformError(f"{folder.name}: no divided edge near reference "
                                                f"edge {k}")
                continue                              # the divider's first cycles
        rows.append((k, src[k], d, d - src[k], ph[k]))
    rows = np.array(rows)
    pre = (rows[:, 0] >= STEP_AT - 3) & (rows[:, 0] < STEP_AT)
    err = (rows[:, 3] - rows[pre, 3].mean()) * 1e12
    # tank phase against the stepped reference: the phase (measured against the stepped edge)
    tank = (rows[:, 4] - rows[pre, 4].mean()) * 1e12
    path = folder / f"step_{mode}.csv"
    with path.open("w") as fh:
        fh.write("cycle,t_ref_s,t_div_s,div_err_ps,tank_err_ps\n")
        for r, e, p in zip(rows, err, tank):
            fh.write(f"{int(r[0])},{r[1]:.6e},{r[2]:.6e},{e:.4f},{p:.4f}\n")
    resp = tank if dead else err
    after = resp[rows[:, 0] >= STEP_AT]
    # cycles after the step until the response is within 10 % of the step for good
    outside = np.nonzero(np.abs(after) > 0.1 * STEP_PS)[0]
    fig = dict(step_csv=str(path), step_ps=STEP_PS, step_cycle=STEP_AT, step_div_dead=int(dead),
               step_first_err_ps=float(after[0]), step_last_err_ps=float(after[-1]),
               step_settle_cycles=int(outside[-1] + 1) if outside.size else 0)
    return path, fig


class Done:
    """A result already at hand, read like a future."""

    def __init__(self, value):
        self.value = value

    def result(self):
        return self.value


class Chain:
    """One mode at this corner: placement, the lock phase, the runs started in lock."""

    def __init__(self, bench: Bench, mode: str, corner: str, runs: set[str]):
        self.b, self.mode, self.corner, self.runs = bench, mode, corner, runs
        self.hi = mode == "hi"
        self.prio = PRIO_HI if self.hi else PRIO_LO
        self.tvco = 1.0 / (MODES[mode]["ratio"] * FREF)
        self.out: dict = {}
        self.src: dict = {}        # figure -> the run that made it
        self.probe: dict[tuple, float] = {}
        self.ic_lock: dict | None = None

    def put(self, key: str, value, what: str) -> None:
        self.out[key] = value
        self.src[key] = what

    # ---- placement (tank deck), kept in placement_MODE.json for --reuse ----
    def _base_dir(self) -> Path:
        base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") \
            else ROOT / "build" / "runs"
        return base / self.b.base

    def place(self, pool) -> None:
        b, m, prio = self.b, self.mode, self.prio
        path = self._base_dir() / f"placement_{m}.json"
        if b.reuse and path.exists():
            d = json.loads(path.read_text())
            self.tail, self.coarse, self.split = d["tail"], d["coarse"], d["split"]
            self.dfb, self.dfa = d["dfb"], d["dfa"]
            b.ic[m] = d["ic"]
            self.fine200 = Done(tuple(d["fine200"])) if d.get("fine200") else None
            b.say(f"{m}: placement reused from {path}: tail {self.tail}, coarse {self.coarse}, "
                  f"split {self.split}, df after {self.dfa / 1e6:+.3f} MHz"
                  + (f", split at 200 steps {d['fine200'][0]}" if d.get("fine200") else ""))
            if "dj" in self.runs and self.fine200 is None:
                raise ngspice.SimError(f"{path}: no placement at {JITTER_STEPS} steps")
            return
        self.tail = calibrate_tail(b, m, prio)
        self.coarse = place_coarse(b, m, self.tail, prio)
        self.fine200 = (pool.submit(place_fine, b, m, self.coarse, self.tail, JITTER_STEPS,
                                    PRIO_DJ) if "dj" in self.runs else None)
        self.split, self.dfb, self.dfa = place_fine(b, m, self.coarse, self.tail, FREQ_STEPS, prio)

        def save():
            d = dict(tail=self.tail, coarse=self.coarse, split=self.split, dfb=self.dfb,
                     dfa=self.dfa, ic=b.ic[m],
                     fine200=list(self.fine200.result()) if self.fine200 else None)
            path.write_text(json.dumps(d, indent=1))
        pool.submit(save)

    # ---- whole-deck runs ----
    def start_shift(self, steps: int, split: int, p_lock: float, prio: int) -> float:
        """The shift of the reference's injected edges (ref_edges_at) that puts the first one at
        the lock phase. The tank's phase there comes from a probe run: the same deck, the same
        slow-node levels, the reference edge at REF0_NS, injection enabled at TINJ_NS, up to the
        first injected edge."""
        key = (steps, split, id(self.ic_lock))
        if key not in self.probe:
            s1 = source(0.0, 2)[1:]
            probe = self.b.whole(f"{self.mode}_probe{steps}_{len(self.probe)}", mode=self.mode,
                                 coarse=self.coarse, split=split, tail=self.tail, steps=steps,
                                 cycles=1.0 - 0.01e-9 / TREF, ic=self.ic_lock, prio=prio)
            p = loop_bhv.phases(tank_edges(probe), s1, self.tvco)[0]
            if np.isnan(p):
                raise measure.WaveformError(f"{probe.name}: no tank edge before the first pulse")
            self.probe[key] = p
        return loop_bhv.wrap(self.probe[key] - p_lock, self.tvco)

    def slow_levels(self, folder: Path) -> dict:
        """The slow nodes' levels over the last 4 ns of a run."""
        st, cols = ngspice.read_wrdata(folder / "slow.txt")
        sel = st >= st[-1] - 4e-9
        return {n: float(np.mean(c[sel])) for n, c in zip(CORE_NODES, cols)}

    def lock_run(self, tag: str, shift: float, p_lock: float, figures: bool) -> tuple:
        """A run started in lock: LOCK_RUN_SETTLE + LOCK_RUN_CYCLES injected reference cycles (the
        lock-phase run: LOCK1_CYCLES), the first at shift; returns the tank's phase before each
        injected edge (and the next) and the run folder. figures: the run the rows read (lock
        error, swing, duty and power over the last LOCK_RUN_CYCLES cycles)."""
        m = self.mode
        n = LOCK_RUN_SETTLE + LOCK_RUN_CYCLES if figures else LOCK1_CYCLES[m]
        run = self.b.whole(tag, mode=m, coarse=self.coarse, split=self.split, tail=self.tail,
                           steps=FREQ_STEPS, cycles=n + 1, shift=shift, ic=self.ic_lock,
                           prio=self.prio)
        ph = tank_phases(run, m, source(shift, n + 2)[1:])
        self.b.say(f"{tag}: tank phase before each injected reference edge against the lock "
                   f"phase {p_lock * 1e12:.2f} ps, ps: "
                   + " ".join(f"{loop_bhv.wrap(x - p_lock, self.tvco) * 1e12:+.2f}" for x in ph))
        if not figures:
            return ph, run
        fig = locked_figures(run, m, LOCK_RUN_CYCLES)
        what = (f"run {tag} (whole deck, started in lock, {LOCK_RUN_SETTLE} + {LOCK_RUN_CYCLES} "
                f"reference cycles, the last {LOCK_RUN_CYCLES} measured, {FREQ_STEPS} steps a "
                f"cycle), corner {self.corner}")
        self.put("inlock_ppm", fig["lock_ppm"], what)
        self.put("tank_inlock_ppm", fig["tank_lock_ppm"], what)
        self.locked_outputs(run, fig, tag, what)
        self.put("dj_pp_ps_50steps", fig["dj_pp_ps"], what)
        self.put("inlock_start_off_ps", loop_bhv.wrap(ph[1] - p_lock, self.tvco) * 1e12, what)
        self.put("inlock_phase_move_ps", (ph[-1] - ph[LOCK_RUN_SETTLE]) * 1e12, what)
        # the injection's correction over the run: each pulse's phase move against the phase's
        # offset from the run's end, regressed; > 0 restores (the right sign)
        x = ph[:-1] - ph[-1]
        if np.ptp(x) > 0.2e-12:
            slope = float(np.polyfit(x, np.diff(ph), 1)[0])
            self.put("inlock_restoring", -slope, what)
        return ph, run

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

    def jitter_run(self, p_lock: float, jump: float) -> None:
        m = self.mode
        split_j, _, dfa_j = self.fine200.result()
        shift = self.start_shift(JITTER_STEPS, split_j, p_lock - jump, PRIO_DJ)
        cycles = DJ_SETTLE + DJ_MEASURED
        run = self.b.whole(f"{m}_jitter", mode=m, coarse=self.coarse, split=split_j,
                           tail=self.tail, steps=JITTER_STEPS, cycles=cycles + 1, shift=shift,
                           ic=self.ic_lock, prio=PRIO_DJ)
        fig = locked_figures(run, m, DJ_MEASURED)
        ph = tank_phases(run, m, source(shift, cycles + 2)[1:])
        self.b.say(f"{m}_jitter: tank phase before each injected reference edge against the lock "
                   "phase, ps: " + " ".join(f"{loop_bhv.wrap(x - p_lock, self.tvco) * 1e12:+.2f}"
                                            for x in ph))
        what = (f"run {m}_jitter (whole deck, {JITTER_STEPS} steps a cycle, started in lock, "
                f"{DJ_SETTLE} cycles to settle, DJ over the next {DJ_MEASURED}), corner {self.corner}")
        self.put("dj_pp_ps", fig["dj_pp_ps"], what)
        self.put("jitter_lock_ppm", fig["lock_ppm"], what)
        self.put("split_jitter", split_j, what)
        self.put("df_after_jitter_mhz", dfa_j / 1e6, what)
        self.put("jitter_start_off_ps", loop_bhv.wrap(ph[1] - p_lock, self.tvco) * 1e12, what)

    def step_run(self, shift: float) -> None:
        m = self.mode
        run = self.b.whole(f"{m}_step", mode=m, coarse=self.coarse, split=self.split,
                           tail=self.tail, steps=FREQ_STEPS, cycles=STEP_CYCLES + 1, shift=shift,
                           step_at=STEP_AT, ic=self.ic_lock, prio=self.prio)
        _, fig = step_response(run, m, shift)
        what = (f"run {m}_step (whole deck, {STEP_CYCLES} reference cycles started in lock, "
                f"{FREQ_STEPS} steps, the reference {STEP_PS:g} ps later from edge {STEP_AT}), "
                f"corner {self.corner}")
        for k, v in fig.items():
            self.put(k, v, what)

    def __call__(self) -> None:
        b, m, prio = self.b, self.mode, self.prio
        ratio = MODES[m]["ratio"]
        pool = ThreadPoolExecutor(4)
        try:
            self.place(pool)
            place = f"tank-deck placement runs {m}_tail, {m}_coarse*, {m}_fine*, corner {self.corner}"
            if m in b.cal_edge:
                self.put("cal_sat_edge_ns", b.cal_edge[m], f"run {m}_tail, corner {self.corner}")
            for k, v in dict(tail=self.tail, coarse=self.coarse, split=self.split,
                             df_before_mhz=self.dfb / 1e6, df_after_mhz=self.dfa / 1e6).items():
                self.put(k, v, place)
            if "pullin" in self.runs:
                # the loop pulls in from the free-running phase: its last 20 cycles give every
                # figure of the mode, and no run started in lock is made
                self.lock_from_error()
                return
            jobs = []
            # the injector's phase map at the corner: tank-deck pulse run
            ns = REF0_NS + (PULSE_CYCLES + 1) * TREF * 1e9 + 0.05
            pulse = b.tank(f"{m}_pulse", mode=m, coarse=self.coarse, split=self.split,
                           tail=self.tail, inj=True, steps=FREQ_STEPS, ns=ns, prio=prio)
            p = loop_bhv.phases(tank_edges(pulse), source(0.0, PULSE_CYCLES + 2)[1:],
                                self.tvco)
            pm = loop_bhv.phase_map(p, self.tvco)
            # the slow nodes' levels under injection start the whole-deck runs
            self.ic_lock = self.slow_levels(pulse)
            pm["start_off"] = loop_bhv.wrap(p[0] - pm["p_lock"], self.tvco)
            what = (f"run {m}_pulse (tank deck, injection on from the free-running phase, "
                    f"{PULSE_CYCLES} reference cycles, {FREQ_STEPS} steps), corner {self.corner}")
            fl = pm["strength"] * ratio * FREF * FREF
            b.say(f"{m}_pulse: tank phase before each reference edge, ps: "
                  + " ".join(f"{x * 1e12:.2f}" for x in loop_bhv.unwrap(p, self.tvco)))
            b.say(f"{m}_pulse: lock phase {pm['p_lock'] * 1e12:.2f} ps (fit's zero "
                  f"{pm['p_lock_fit'] * 1e12:.2f}), strength {pm['strength'] * 1e12:.3f} ps a cycle "
                  f"(fL {fl / 1e6:.2f} MHz one-sided), drift {pm['drift'] * 1e12:+.3f} ps a cycle, "
                  f"restoring gain {pm['gain']:.3f} rad a rad, residual {pm['resid'] * 1e12:.3f} "
                  f"ps, span {pm['span'] * 1e12:.1f} ps ({pm['kind']} fit)")
            self.put("pulse_lock_phase_ps", pm["p_lock"] * 1e12, what)
            self.put("fl_mhz", fl / 1e6, what)
            self.put("inj_gain", pm["gain"], what)
            # the behavioural loop fitted at the corner: f0, then the injector to the pulse run
            bhv = loop_bhv.Bhv(b.base, m, self.split, ngspice.current_vdd())
            bhv.gate = lambda: b.gate.slot(prio)
            f_bhv = bhv.fit_f0(ratio * FREF + self.dfa)
            b.say(f"{m} behavioural: free-running {f_bhv / 1e9:.6f} GHz (transistor tank deck "
                  f"{(ratio * FREF + self.dfa) / 1e9:.6f}) at cfix {bhv.cfix * 1e15:.2f} fF")
            bhv.fit_injection(pm, log=b.say)
            st = bhv.settle(log=b.say, target=pm["p_lock"])
            jump = 0.0
            if self.corner in LOCK1_CORNERS:
                # the whole deck's own lock phase: a first lock run from the tank deck's, its
                # approach extrapolated; the behavioural injector refitted to it and settled
                shift = self.start_shift(FREQ_STEPS, self.split, st["p_lock"], prio)
                ph1, run1 = self.lock_run(f"{m}_lock1", shift, st["p_lock"], figures=False)
                p_whole, ratio_r = loop_bhv.approach(ph1[len(ph1) // 3:])
                self.ic_lock = self.slow_levels(run1)
                b.say(f"{m}_lock1: the whole deck's lock phase {p_whole % self.tvco * 1e12:.2f} "
                      f"ps (approach ratio {ratio_r:.2f} a cycle), the tank deck's "
                      f"{pm['p_lock'] * 1e12:.2f}")
                self.put("whole_lock_phase_ps", p_whole % self.tvco * 1e12,
                         f"run {m}_lock1 (whole deck, {LOCK1_CYCLES[m]} cycles from the tank "
                         f"deck's lock phase), corner {self.corner}")
                st = bhv.settle(log=b.say, target=p_whole % self.tvco)
                # the first pulse after the free-running cycles moves the phase by more than a
                # pulse in lock does (the swing is the free-running one until then): the runs
                # below start that much before the lock phase, so that the first pulse brings
                # the tank to it
                r = ratio_r if np.isfinite(ratio_r) else 0.0
                jump = float(ph1[1] - ph1[0] + (1 - r) * (ph1[0] - p_whole))
                self.put("first_pulse_jump_ps", jump * 1e12,
                         f"run {m}_lock1, corner {self.corner}")
            self.p_lock = st["p_lock"]
            what = (f"behavioural runs bhv_{m}_* (f0 fitted to the placement, the injector to "
                    f"{m}_pulse" + (f" and {m}_lock1" if self.corner in LOCK1_CORNERS else "")
                    + f"), corner {self.corner}")
            self.put("bhv_lock_phase_ps", st["p_lock"] * 1e12, what)
            self.put("bhv_settle_cycles", st["settle_cycles"], what)
            self.put("bhv_lock_ppm", st["lock_ppm"], what)
            self.put("bhv_tdel_ps", bhv.tdel * 1e12, what)
            self.put("bhv_iinj_ma", bhv.iinj * 1e3, what)
            self.put("bhv_runs", bhv.runs, what)
            if "dj" in self.runs:
                jobs.append(pool.submit(self.jitter_run, self.p_lock, jump))
            shift = self.start_shift(FREQ_STEPS, self.split, self.p_lock - jump, prio)
            self.put("lock_shift_ps", shift * 1e12, f"probe run {m}_probe50, corner {self.corner}")
            jobs.append(pool.submit(self.lock_run, f"{m}_lock", shift, self.p_lock, True))
            if "step" in self.runs:
                jobs.append(pool.submit(self.step_run, shift))
            for job in jobs:
                job.result()
        finally:
            pool.shutdown(wait=True, cancel_futures=True)


def run_corner(corner: str, work: str | None = None, modes=("hi", "lo"),
               runs: set[str] | None = None, reuse: bool = False,
               workers: int | None = None) -> dict:
    """Every run of this bench at one corner; returns the figures ({mode}_{name} and the rows'
    names), and '_runs': the run behind each figure. runs picks among 'dj', 'step', 'pullin'
    (default: as the corner's lists above). The step run's figures: hi_step_csv (the CSV's
    path), hi_step_ps (size), hi_step_cycle (the first stepped reference edge)."""
    os.environ["SIGNOFF_CORNER"] = corner
    if runs is None:
        runs = {r for r, where in (("dj", DJ_CORNERS), ("step", STEP_CORNERS),
                                   ("pullin", LOCK_FROM_ERROR_CORNERS)) if corner in where}
    bench = Bench(work or f"loop_{corner}")
    bench.reuse = reuse
    bench.gate = Gate(workers or WORKERS)
    chains = {m: Chain(bench, m, corner, runs if m == "hi" else runs & {"pullin"})
              for m in modes}
    t0 = time.monotonic()
    with ThreadPoolExecutor(len(chains)) as pool:
        jobs = [pool.submit(c) for c in chains.values()]
        for job in jobs:
            job.result()
    figures: dict = {}
    src: dict = {}
    for m, c in chains.items():
        figures.update({f"{m}_{k}": v for k, v in c.out.items()})
        src.update({f"{m}_{k}": v for k, v in c.src.items()})
    # the rows' figures (signoff/ditmo.limits.toml); swing and duty are each mode's: the worse
    rows = {"lock_hi_ppm": "hi_pullin_ppm" if "hi_pullin_ppm" in figures else "hi_inlock_ppm",
            "lock_lo_ppm": "lo_pullin_ppm" if "lo_pullin_ppm" in figures else "lo_inlock_ppm",
            "dj_pp_ps": "hi_dj_pp_ps", "power_mw": "hi_power_mw"}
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
    figures["wall_minutes"] = (time.monotonic() - t0) / 60
    figures["_runs"] = src
    figures["_log"] = bench.log
    return figures


ROW_NAMES = ("lock_hi_ppm", "lock_lo_ppm", "out_swing_mv", "out_duty_err_pct", "power_mw",
             "dj_pp_ps")


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default=None, choices=sorted(ngspice.CORNERS),
                    help="standalone corner (under signoff the corner comes from its header)")
    ap.add_argument("--table", action="store_true", help="print a table of the figures")
    ap.add_argument("--only", choices=("hi", "lo"), help="one mode only (while designing)")
    ap.add_argument("--no-jitter", action="store_true", help="skip the 200-step jitter run")
    ap.add_argument("--jitter", action="store_true", help="add the 200-step jitter run (row dj)")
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
    modes = tuple(m for m in ("hi", "lo") if args.only in (None, m))
    runs = {r for r, where in (("dj", DJ_CORNERS), ("step", STEP_CORNERS),
                               ("pullin", LOCK_FROM_ERROR_CORNERS)) if corner in where}
    if args.jitter:
        runs.add("dj")
    if args.no_jitter:
        runs.discard("dj")
    if not os.environ.get("SIGNOFF_NETLIST"):
        # one netlist for every run of this invocation: a block edited meanwhile does not mix in
        snap = ROOT / "build" / "runs" / (args.base or f"loop_{corner}") / "cells_snapshot.spice"
        snap.parent.mkdir(parents=True, exist_ok=True)
        snap.write_text(ngspice.cells_netlist())
        os.environ["SIGNOFF_NETLIST"] = str(snap)
    figures = run_corner(corner, args.base, modes, runs, args.reuse, args.workers)
    src = figures.pop("_runs")
    log = figures.pop("_log")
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
        print_table(figures, corner)
    return 0


ROWS = [("lock_hi_ppm", "6.0 GHz lock error", "ppm", "<= 10"),
        ("lock_lo_ppm", "4.0 GHz lock error, last 20 cycles of a run started in lock", "ppm",
         "<= 10"),
        ("dj_pp_ps", "6.0 GHz deterministic jitter, 10 cycles in lock, 200 steps a cycle", "ps",
         "<= 1.2 (row at ss)"),
        ("out_swing_mv", "output swing at the serializer, worse mode", "mVppd", ">= 500"),
        ("out_duty_err_pct", "output duty-cycle error, worse mode", "%", "<= 2"),
        ("power_mw", "power of the transistor blocks, 6.0 GHz", "mW", "<= 24"),
        ("hi_fl_mhz", "6.0 GHz one-sided lock range from the pulse run", "MHz", ""),
        ("hi_step_settle_cycles", "6.0 GHz cycles to settle within 10 % after a reference step",
         "", ""),
        ("ms_per_step_tank", "milliseconds a step of the tank deck", "ms", ""),
        ("ms_per_step", "milliseconds a step of the whole deck", "ms", "")]


def print_table(figures: dict, corner: str) -> None:
    print(f"\n| figure ({corner}, benches/loop.py) | value | unit | limit |")
    print("|---|---|---|---|")
    for key, what, unit, limit in ROWS:
        if key in figures:
            print(f"| {what} | {figures[key]:.4g} | {unit} | {limit} |")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimError, measure.WaveformError) as exc:
        print(f"loop bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
