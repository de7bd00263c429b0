"""The `loop` bench: codes placed in the tank deck, then the whole transistor loop, at one corner.

Every code that places the loop is found in this bench's own decks, at the time step of the run
it serves; none is taken from another bench's table or typed in from another run.
  1. Tail code, per mode: the tank deck (benches/loop_tank.sp, every device that touches the two
     tanks) runs the amplitude calibration (rtl/ditmo_ampcal.sv in d_cosim, short waits) from a
     cold start with injection off, coarse 16, fine mid-code. The code it holds is the loop's tail
     code; the slow nodes' levels at its end start every later run (.ic).
  2. Coarse code: free-running tank-deck runs at codes 8 and 24, interpolation, then the two codes
     around the estimate (50 steps a cycle).
  3. Split fine code: free-running tank-deck runs at mid-code and a second code, interpolation and
     a run at the placed code (df before and after), at the step of the run the code serves: 50
     steps a cycle for the lock runs, 200 for the jitter run. The target is N fref: the injector's
     phase response crosses zero, so the lock range's centre sits at the free-running rate.
  4. Whole deck (benches/loop.sp), injection on, the tracking filter in d_cosim loaded with the
     placed code, tail code held:
       lock run, 6.0 GHz, 50 steps a cycle, LOCK_CYCLES reference cycles from the pulses' start
       (lock from the free-running phase): lock error over the last 20 reference cycles, the
       output's swing and duty error, power;
       jitter run, 6.0 GHz, 200 steps a cycle, the reference started at the lock phase that the
       lock run found, DJ_CYCLES reference cycles: deterministic jitter over the last ten;
       lock run, 4.0 GHz, 50 steps a cycle: lock error, swing and duty error.
     Within runs this short the tracking filter's 256-decision window ends no step, so these
     figures do not depend on the DTC code; the detector's offset against the divided edge is
     measured in the 6.0 GHz lock run and printed (the DTC search is the calibration logic's).
It prints the loop.* figures of the limits file as `name = number`, the placed codes with df
before and after (R4), and the milliseconds a step of each deck (R10). A failed simulation or
measurement exits non-zero.

    python3 benches/loop.py [--corner tt] [--table] [--only hi|lo]
"""
from __future__ import annotations

import argparse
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

from model import measure, ngspice  # noqa: E402

FREF = 250e6
MODES = {"hi": dict(mode_hi=1, ratio=24), "lo": dict(mode_hi=0, ratio=16)}
FREQ_STEPS = 50          # steps a VCO cycle for frequency and lock runs (kit notes)
JITTER_STEPS = 200       # steps a VCO cycle for the jitter run (kit notes, R4)
FREE_NS = 14.0           # free-running placement run from the calibrated state
FREE_WINDOW_NS = 4.0     # ... its last 4 ns measured
LOCK_CYCLES = 45         # reference cycles of a lock run: pull-in (~20 cycles at tt), then the last 20 measured
DJ_CYCLES = 20           # reference cycles of the jitter run: settling, then the last ten
SPLIT_MID = 63           # split fine code S: fine_a = ceil(S/2), fine_b = floor(S/2)
SPLIT_MAX = 126
MIN_SWING = 0.2          # V peak-to-peak of tank 1: less is no oscillation
# Corners this bench runs at so far. At ss and ff the loop's rows take other runs (settling with
# the behavioural oscillator fitted at the corner, ten cycles on transistors started in lock),
# not built yet: there the bench says so and exits non-zero, and the rows stand on
# signoff/pending.
RUN_CORNERS = ("tt",)

# Amplitude calibration in the tank deck: d_cosim clocked at FCAL with short waits compiled in
# (benches/cosim/README.md), so that a start-up of 40 ns and four steps of 20 ns fit one run.
FCAL = 250e6
CAL_PARAMS = dict(OFF_WAIT=1, START_WAIT=10, STEP_WAIT=3, SAT_LOW_CYCLES=4)
CAL_BACKOFF = 2
CAL_NS = 190.0           # done 148 ns after the clock edge that sees start, 168 ns if code 0 is tried
CAL_RESET_NS = 5.0       # reset held over the first clock edges (d_cosim acts on an edge)
CAL_START_NS = 9.0       # start_i rises here; vco_en follows two clock cycles after it is seen
TINJ_NS = 2.0            # injection enabled here in the whole deck
REF0_NS = 1.0            # first reference edge of a run

# Slow nodes of the VCO (gate RC networks, tail capacitors): their levels at the end of the
# calibration start every later run of that mode, so that a run spends its steps on its figure.
CORE_NODES = ["gp1", "gn1", "sn1", "gp2", "gn2", "sn2"]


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


class Bench:
    """Runs of the tank deck and the whole deck at this corner, each in a run folder of its own."""

    def __init__(self, base: str):
        self.base = base
        self.tank_text = (ROOT / "benches" / "loop_tank.sp").read_text()
        self.loop_text = (ROOT / "benches" / "loop.sp").read_text()
        self.cost = {"tank": [0, 0.0], "whole": [0, 0.0]}     # steps, seconds
        self.lock = threading.Lock()
        self.ic: dict[str, dict[str, float]] = {}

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
             logic: tuple[str, dict] | None) -> Path:
        folder = ngspice.run_folder(f"{self.base}/{tag}")
        if logic:
            self.compile(logic[0], folder, logic[1])
        t0 = time.monotonic()
        ngspice.run(deck, folder, name=kind)
        with self.lock:
            self.cost[kind][0] += round(tstop / tstep)
            self.cost[kind][1] += time.monotonic() - t0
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
             inj: bool, steps: int, ns: float) -> Path:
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
        return self._run("tank", deck, tag, tstep, tstop, logic)

    def whole(self, tag: str, *, mode: str, coarse: int, split: int, tail: int, steps: int,
              cycles: float, tref0_ns: float = REF0_NS) -> Path:
        """One run of the whole deck, injection on, the tracking filter loaded with split."""
        f0 = MODES[mode]["ratio"] * FREF
        tstep, tstop = 1.0 / (f0 * steps), cycles / FREF
        p = dict(mode_hi=MODES[mode]["mode_hi"], inj=1, track=1, tstep=f"{tstep:.5e}",
                 tstop=f"{tstop:.5e}", tref0=f"{tref0_ns:.5g}n", tinj=f"{TINJ_NS}n",
                 trst="10n", tload="40n", **code_params(coarse, split, tail))
        p.update({f"dc{4 - i}": b for i, b in enumerate(bits(16, 5))})
        p.update({f"df{5 - i}": b for i, b in enumerate(bits(32, 6))})
        deck = self._params(self.loop_text, p)
        slow = " ".join(f"v(xloop.xtank.xvco.xcore.{n})" for n in CORE_NODES)
        deck = deck.replace("SLOW_NODES", slow)
        deck = self._ic(deck, mode, "xloop.xtank.xvco.xcore.")
        # the placed code is the filter's reset value, so it holds from the first clk_lg edge
        return self._run("whole", deck, tag, tstep, tstop, ("ditmo_track", {"CODE_RST": split}))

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
    """Independent runs side by side (each ngspice run has one thread)."""
    with ThreadPoolExecutor(workers) as pool:
        return list(pool.map(lambda job: job(), jobs))


# ---- placement ----
def calibrate_tail(bench: Bench, mode: str) -> int:
    """The amplitude calibration in the tank deck: the code it holds, and the slow nodes' levels
    at the end of the run as the initial conditions of the later runs of this mode."""
    folder = bench.tank(f"{mode}_tail", mode=mode, coarse=16, split=SPLIT_MID, tail=None,
                        inj=False, steps=FREQ_STEPS, ns=CAL_NS)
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
    tt, v1 = measure.read_waveform(folder / "tank1.txt")
    last = tt >= tt[-1] - 4e-9
    amp = float(np.ptp(v1[last])) / 2
    if amp < MIN_SWING / 2:
        raise measure.WaveformError(f"{mode}: the VCO does not oscillate at tail code {code}")
    _, (cm,) = ngspice.read_wrdata(folder / "tank_cm.txt")
    st, cols = ngspice.read_wrdata(folder / "slow.txt")
    sel = st >= st[-1] - 4e-9
    bench.ic[mode] = {n: float(np.mean(c[sel])) for n, c in zip(CORE_NODES, cols)}
    print(f"{mode}: amplitude calibration: tail code {code} (back-off {CAL_BACKOFF}); tank 1 "
          f"amplitude {amp:.3f} V peak, common mode {float(np.mean(cm[-400:])):.3f} V, sat_ok high "
          f"{sat_high * 100:.0f} % of the last 20 ns")
    return code


def place_coarse(bench: Bench, mode: str, tail: int) -> int:
    """Coarse code nearest N fref (more code, more capacitance, lower frequency): runs at codes 8
    and 24, interpolation, then the two codes around the estimate."""
    target = MODES[mode]["ratio"] * FREF
    seen: dict[int, float] = {}

    def runs(codes):
        codes = [c for c in dict.fromkeys(codes) if c not in seen and 0 <= c <= 31]
        freqs = parallel([lambda c=c: free_frequency(bench.tank(
            f"{mode}_coarse{c}", mode=mode, coarse=c, split=SPLIT_MID, tail=tail, inj=False,
            steps=FREQ_STEPS, ns=FREE_NS)) for c in codes])
        seen.update(zip(codes, freqs))

    runs([8, 24])
    guess = 8 + (target - seen[8]) / ((seen[24] - seen[8]) / 16)
    runs([math.floor(guess), math.floor(guess) + 1])
    code = min(seen, key=lambda c: abs(seen[c] - target))
    print(f"{mode}: coarse runs " + ", ".join(f"{c}: {seen[c] / 1e9:.5f} GHz"
                                               for c in sorted(seen)) + f"; placed {code}")
    return code


def place_fine(bench: Bench, mode: str, coarse: int, tail: int, steps: int) -> tuple[int, float, float]:
    """Split fine code at this step from the tank deck's free-running frequency (R4): runs at
    mid-code and 32 half-LSBs away, interpolation, a run at the placed code, one secant step
    more when that is off by a step. Returns (S, df before, df after), df = f - N fref."""
    rate = MODES[mode]["ratio"] * FREF

    def run(split: int):
        return lambda: free_frequency(bench.tank(
            f"{mode}_fine{split}_{steps}", mode=mode, coarse=coarse, split=split, tail=tail,
            inj=False, steps=steps, ns=FREE_NS))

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
    print(f"{mode} @{steps}: fine runs {note}; {slope / 1e3:.1f} kHz a half LSB")
    print(f"{mode} @{steps}: placed split fine code {placed} (fine_a {math.ceil(placed / 2)}, "
          f"fine_b {placed // 2}); df before {(f_mid - rate) / 1e6:+.3f} MHz (mid-code), "
          f"after {(f_placed - rate) / 1e6:+.3f} MHz")
    return placed, f_mid - rate, f_placed - rate


# ---- locked runs ----
def locked_figures(folder: Path, mode: str, n_lock: int = 20) -> dict:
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


def lock_shift(folder: Path, mode: str) -> float:
    """How far (s, within half a VCO period) the pulses moved the tank's zero crossings from
    their free-running extrapolation by the end of a lock run. A later run with the reference
    moved by minus this starts at the lock phase."""
    t0 = 1.0 / (MODES[mode]["ratio"] * FREF)
    e = tank_edges(folder)
    free = e[(e > TINJ_NS * 1e-9 - 1.5e-9) & (e < TINJ_NS * 1e-9)]
    if free.size < 4:
        raise measure.WaveformError(f"{folder.name}: too few free-running edges before injection")
    k = np.arange(free.size)
    period, start = np.polyfit(k, free, 1)
    last = e[-6:]
    n = np.round((last - start) / period)
    shift = float(np.mean(last - (start + n * period)))
    return (shift + t0 / 2) % t0 - t0 / 2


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


def chain(bench: Bench, mode: str, figures: dict, jitter: bool) -> None:
    """One mode: tail code, coarse code, fine codes, the lock run, then (6.0 GHz) the jitter run."""
    tail = calibrate_tail(bench, mode)
    coarse = place_coarse(bench, mode, tail)
    steps = [FREQ_STEPS, JITTER_STEPS] if jitter else [FREQ_STEPS]
    placed = dict(zip(steps, parallel([lambda s=s: place_fine(bench, mode, coarse, tail, s)
                                       for s in steps])))
    split, df_before, df_after = placed[FREQ_STEPS]
    run = bench.whole(f"{mode}_lock", mode=mode, coarse=coarse, split=split, tail=tail,
                      steps=FREQ_STEPS, cycles=LOCK_CYCLES)
    fig = locked_figures(run, mode)
    out = {"lock_ppm": fig["lock_ppm"], "tank_lock_ppm": fig["tank_lock_ppm"],
           "out_swing_mv": fig["out_swing_mv"], "out_duty_err_pct": fig["out_duty_err_pct"],
           "tail": tail, "coarse": coarse, "split": split, "df_before_mhz": df_before / 1e6,
           "df_after_mhz": df_after / 1e6, "sat_ok_share": fig["sat_ok_share"],
           "dj_pp_ps_50steps": fig["dj_pp_ps"]}
    if mode == "hi":
        out["power_mw"] = fig["power_mw"]
        detector_offset(run, out)
    if jitter:
        shift = lock_shift(run, mode)
        split_j, dfb_j, dfa_j = placed[JITTER_STEPS]
        jrun = bench.whole(f"{mode}_jitter", mode=mode, coarse=coarse, split=split_j, tail=tail,
                           steps=JITTER_STEPS, cycles=DJ_CYCLES, tref0_ns=REF0_NS - shift * 1e9)
        jfig = locked_figures(jrun, mode, n_lock=10)
        out.update(dj_pp_ps=jfig["dj_pp_ps"], split_jitter=split_j,
                   df_after_jitter_mhz=dfa_j / 1e6, lock_shift_ps=shift * 1e12,
                   jitter_run_lock10_ppm=jfig["lock_ppm"])
    with bench.lock:
        figures.update({f"{mode}_{k}": v for k, v in out.items()})


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default=None, choices=sorted(ngspice.CORNERS),
                    help="standalone corner (under signoff the corner comes from its header)")
    ap.add_argument("--table", action="store_true", help="print a table of the figures")
    ap.add_argument("--only", choices=("hi", "lo"), help="one mode only (while designing)")
    ap.add_argument("--no-jitter", action="store_true", help="skip the 200-step jitter run")
    ap.add_argument("--base", default=None, help="run folder name (default loop_CORNER)")
    args = ap.parse_args()
    if args.corner:
        os.environ["SIGNOFF_CORNER"] = args.corner
    corner = ngspice.current_corner()
    if corner not in RUN_CORNERS:
        print(f"loop bench: not run at corner {corner}: it runs at {', '.join(RUN_CORNERS)} so far "
              "(signoff/pending)", file=sys.stderr)
        return 3
    bench = Bench(args.base or f"loop_{corner}")
    figures: dict = {}
    modes = [m for m in ("hi", "lo") if args.only in (None, m)]
    with ThreadPoolExecutor(len(modes)) as pool:
        jobs = [pool.submit(chain, bench, m, figures, m == "hi" and not args.no_jitter)
                for m in modes]
        for job in jobs:
            job.result()
    # the rows' figures (signoff/ditmo.limits.toml); swing and duty are each mode's: the worse
    rows = {"lock_hi_ppm": "hi_lock_ppm", "lock_lo_ppm": "lo_lock_ppm", "dj_pp_ps": "hi_dj_pp_ps",
            "power_mw": "hi_power_mw"}
    figures.update({row: figures[key] for row, key in rows.items() if key in figures})
    swing = [figures[f"{m}_out_swing_mv"] for m in modes]
    duty = [figures[f"{m}_out_duty_err_pct"] for m in modes]
    figures.update(out_swing_mv=min(swing), out_duty_err_pct=max(duty))
    figures["ms_per_step_tank"] = bench.ms_per_step("tank")
    figures["ms_per_step"] = bench.ms_per_step("whole")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if args.table:
        print_table(figures, corner)
    return 0


ROWS = [("lock_hi_ppm", "6.0 GHz lock error, last 20 reference cycles", "ppm", "<= 10"),
        ("lock_lo_ppm", "4.0 GHz lock error, last 20 reference cycles", "ppm", "<= 10"),
        ("dj_pp_ps", "6.0 GHz deterministic jitter, 10 cycles in lock, 200 steps a cycle", "ps",
         "<= 1.2 (row at ss)"),
        ("out_swing_mv", "output swing at the serializer, worse mode", "mVppd", ">= 500"),
        ("out_duty_err_pct", "output duty-cycle error, worse mode", "%", "<= 2"),
        ("power_mw", "power of the transistor blocks, 6.0 GHz", "mW", "<= 24"),
        ("hi_tail", "6.0 GHz tail code from the amplitude calibration", "", ""),
        ("hi_df_before_mhz", "6.0 GHz free-running df at mid fine code", "MHz", ""),
        ("hi_df_after_mhz", "6.0 GHz free-running df at the placed code", "MHz", ""),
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
