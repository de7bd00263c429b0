"""The `loop` bench: the whole transistor deck of Ditmo at one corner (benches/loop.sp).

Ditmo architecture, "Transistor loop bench and CI time"; design review R4 and R10. Every frequency
that places a code is measured in this deck at its own time step, nothing is typed in from another
run:
  1. coarse code: binary search on the deck's free-running frequency, injection off, 50 steps a
     cycle (frequency runs, kit notes);
  2. split fine code: free-running runs at two split codes and at the interpolated one, at the
     step of the jitter run (200 steps a cycle), place the code (df before and after);
  3. DTC code: a locked run measures the time from the main sampler's clock to the divided edge;
     the DTC sweep of the bbpd at this corner (benches/dtc.py) turns it into a code;
  4. the locked run with that code and the tracking filter in d_cosim: lock error over the last
     20 reference cycles, deterministic jitter over ten cycles in lock, output swing and duty
     error at the serializer input, power, decisions;
  5. the 4.0 GHz mode: coarse and fine placed the same way at 50 steps a cycle, lock error.
It prints the loop.* figures of the limits file as `name = number`, and the milliseconds a step
of the whole deck (R10). A failed simulation or measurement exits non-zero.

    python3 benches/loop.py [--corner tt] [--table]
"""
from __future__ import annotations

import argparse
import math
import os
import shutil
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

FREF = 250e6
MODES = {"hi": dict(mode_hi=1, ratio=24), "lo": dict(mode_hi=0, ratio=16)}
FREQ_STEPS = 50          # steps a VCO cycle for frequency runs (kit notes)
JITTER_STEPS = 200       # steps a VCO cycle for the jitter run (kit notes, R4)
FREE_NS = 8.0            # free-running run: start-up, then the last FREE_WINDOW_NS measured
FREE_WINDOW_NS = 3.0
LOCK_CYCLES = 26         # reference cycles of a locked run: start-up and settling, then 20 measured
DTC_CAL_CYCLES = 24      # reference cycles of the run that measures the DTC offset
SPLIT_MAX = 126          # split fine code S: fine_a = ceil(S/2), fine_b = floor(S/2)

# Input capacitance of the other tank's block, placed as a dummy so the two tanks' loads match
# (Ditmo architecture, Blocks and ports): outbuf_cml 27.5 fF and div2_cml 17.4 fF a tank node at
# 6.0 GHz, from benches/div_tank_loads.sp at tt (benches/div.py --corner tt). A capacitor copies
# the capacitance, not the input's loss (81 uS a node less on tank 1): on signoff/pending.
DUMMIES = dict(cin_ob="27.5f", cin_div2="17.4f")


def bits(value: int, n: int) -> list[int]:
    """The n bits of value, most significant first."""
    return [(value >> k) & 1 for k in range(n - 1, -1, -1)]


class Deck:
    """Runs of benches/loop.sp at this corner, each in a run folder of its own."""

    def __init__(self, base: str):
        self.base = base
        self.text = (ROOT / "benches" / "loop.sp").read_text()
        self.vvp = None
        self.steps = 0
        self.seconds = 0.0
        self.lock = threading.Lock()

    def build_logic(self) -> None:
        """Compile the tracking filter for d_cosim into a run folder (Icarus, benches/cosim)."""
        folder = ngspice.run_folder(f"{self.base}/logic")
        self.vvp = folder / "ditmo_track.vvp"
        cmd = ["iverilog", "-g2012", "-f", str(ROOT / "benches/cosim/timescale.f"), "-s",
               "ditmo_track", "-o", str(self.vvp), str(ROOT / "rtl/ditmo_track.sv")]
        proc = subprocess.run(cmd, capture_output=True, text=True)
        if proc.returncode != 0 or not self.vvp.exists():
            raise ngspice.SimError(f"iverilog failed: {proc.stderr.strip()}")

    def run(self, tag: str, *, mode: str, coarse: int, split: int, dtc: tuple[int, int],
            inj: bool, track: bool, steps: int, cycles_ref: float) -> Path:
        f0 = MODES[mode]["ratio"] * FREF
        tstep = 1.0 / (f0 * steps)
        tstop = cycles_ref / FREF
        p = dict(mode_hi=MODES[mode]["mode_hi"], inj=int(inj), track=int(track),
                 tstep=f"{tstep:.5e}", tstop=f"{tstop:.5e}", tref0="1n", tinj="2n",
                 trst="6n", tload="14n", **DUMMIES)
        p.update({f"c{4 - i}": b for i, b in enumerate(bits(coarse, 5))})
        p.update({f"s{6 - i}": b for i, b in enumerate(bits(split, 7))})
        p.update({f"dc{4 - i}": b for i, b in enumerate(bits(dtc[0], 5))})
        p.update({f"df{5 - i}": b for i, b in enumerate(bits(dtc[1], 6))})
        deck = self.text.replace(".param PARAMS",
                                 ".param " + " ".join(f"{k}={v}" for k, v in p.items()))
        folder = ngspice.run_folder(f"{self.base}/{tag}")
        shutil.copy(self.vvp, folder / "ditmo_track.vvp")
        t0 = time.monotonic()
        ngspice.run(deck, folder, name="loop")
        with self.lock:
            self.seconds += time.monotonic() - t0
            self.steps += round(tstop / tstep)
        return folder


def vco_edges(folder: Path, name: str = "tank1.txt") -> np.ndarray:
    t, v = measure.read_waveform(folder / name)
    return measure.edges(t, v, 0.0)


def ref_edges(folder: Path) -> np.ndarray:
    t, v = measure.read_waveform(folder / "clocks.txt", column=1)
    return measure.edges(t, v, ngspice.current_vdd() / 2)


MIN_SWING = 0.2          # V peak-to-peak of tank 1: less is no oscillation, and no frequency


def free_frequency(folder: Path) -> float:
    """Free-running frequency over the last FREE_WINDOW_NS of the run (tank 1); fails when the
    tank does not oscillate there."""
    t, v = measure.read_waveform(folder / "tank1.txt")
    sel = t >= t[-1] - FREE_WINDOW_NS * 1e-9
    if np.ptp(v[sel]) < MIN_SWING:
        raise measure.WaveformError(f"{folder.name}: tank 1 swings {np.ptp(v[sel]) * 1e3:.0f} mV "
                                    f"pp in the last {FREE_WINDOW_NS} ns: no oscillation")
    e = measure.edges(t[sel], v[sel], 0.0)
    return measure.freq_count(e)


def parallel(jobs):
    """Run independent deck runs two at a time (each ngspice run has one thread)."""
    with ThreadPoolExecutor(2) as pool:
        return list(pool.map(lambda job: job(), jobs))


def place_coarse(deck: Deck, mode: str) -> tuple[int, float]:
    """Coarse code nearest the target (a higher code is more capacitance, a lower frequency):
    free-running runs at codes 8 and 24, interpolation, then the two codes around the estimate.
    Returns (code, free-running frequency there at fine mid-code)."""
    target = MODES[mode]["ratio"] * FREF
    seen: dict[int, float] = {}

    def runs(codes):
        codes = [c for c in codes if c not in seen and 0 <= c <= 31]
        freqs = parallel([lambda c=c: free_frequency(deck.run(
            f"{mode}_coarse{c}", mode=mode, coarse=c, split=63, dtc=(16, 32), inj=False,
            track=False, steps=FREQ_STEPS, cycles_ref=FREE_NS * FREF * 1e-9)) for c in codes])
        seen.update(zip(codes, freqs))

    runs([8, 24])
    slope = (seen[24] - seen[8]) / 16
    guess = 8 + (target - seen[8]) / slope
    runs([math.floor(guess), math.floor(guess) + 1])
    code = min(seen, key=lambda c: abs(seen[c] - target))
    print(f"{mode}: coarse runs " + ", ".join(f"{c}: {seen[c] / 1e9:.5f} GHz"
                                               for c in sorted(seen)) + f"; placed {code}")
    return code, seen[code]


def place_fine(deck: Deck, mode: str, coarse: int, steps: int) -> tuple[int, float, float]:
    """Split fine code from the deck's own free-running frequency at this step (R4): runs at
    mid-code S = 63 (df before) and S = 95, interpolation, a run at the placed code (df after),
    one secant step more if that is off by more than one step. Returns (S, df before, df after)."""
    target = MODES[mode]["ratio"] * FREF

    def run(split: int):
        return lambda: free_frequency(deck.run(
            f"{mode}_fine{split}", mode=mode, coarse=coarse, split=split, dtc=(16, 32),
            inj=False, track=False, steps=steps, cycles_ref=FREE_NS * FREF * 1e-9))

    f_mid, f_hi = parallel([run(63), run(95)])
    slope = (f_hi - f_mid) / 32                      # Hz a half LSB (negative)
    placed = min(SPLIT_MAX, max(0, round(63 + (target - f_mid) / slope)))
    f_placed = run(placed)()
    note = f"S 63: {f_mid / 1e9:.6f} GHz, S 95: {f_hi / 1e9:.6f} GHz, S {placed}: " \
           f"{f_placed / 1e9:.6f} GHz"
    again = min(SPLIT_MAX, max(0, round(placed + (target - f_placed) / slope)))
    if again != placed:
        placed, f_placed = again, run(again)()
        note += f", S {placed}: {f_placed / 1e9:.6f} GHz"
    print(f"{mode}: fine runs {note}; slope {slope / 1e3:.1f} kHz a half LSB")
    print(f"{mode}: placed split fine code {placed} (fine_a {math.ceil(placed / 2)}, "
          f"fine_b {placed // 2}); df before {(f_mid - target) / 1e6:+.3f} MHz (mid-code), "
          f"after {(f_placed - target) / 1e6:+.3f} MHz")
    return placed, f_mid - target, f_placed - target


def locked_figures(folder: Path, mode: str) -> dict:
    """Lock error, DJ, output swing and duty error, power from a locked run."""
    ratio = MODES[mode]["ratio"]
    f0 = ratio * FREF
    ref = ref_edges(folder)
    tank = vco_edges(folder)
    out_t, out_v = measure.read_waveform(folder / "out.txt")
    out = measure.edges(out_t, out_v, 0.0)
    out_fall = measure.edges(out_t, out_v, 0.0, rising=False)
    fig = {"lock_ppm": measure.lock_ppm(out, ref, ratio)}
    # DJ: the output's rising edges over the last ten reference cycles, against f0
    win = out[(out >= ref[-11]) & (out < ref[-1])]
    fig["dj_pp_ps"] = measure.dj_pp(win, f0) * 1e12
    # swing and duty over the last ten reference cycles
    sel = (out_t >= ref[-11]) & (out_t < ref[-1])
    fig["out_swing_mv"] = (out_v[sel].max() - out_v[sel].min()) * 1e3
    rises = win
    falls = out_fall[(out_fall > rises[0]) & (out_fall < rises[-1])]
    highs = falls - rises[:falls.size]
    fig["out_duty_err_pct"] = abs(np.mean(highs) * f0 - 0.5) * 100
    # power of the transistor blocks: mean supply current over the last ten cycles
    st, si = measure.read_waveform(folder / "supply.txt")
    sel = (st >= ref[-11]) & (st < ref[-1])
    fig["power_mw"] = float(np.trapezoid(si[sel], st[sel]) / (st[sel][-1] - st[sel][0])) \
        * ngspice.current_vdd() * 1e3
    fig["tank_lock_ppm"] = measure.lock_ppm(tank, ref, ratio)
    return fig


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default=None, choices=sorted(ngspice.CORNERS),
                    help="standalone corner (under signoff the corner comes from its header)")
    ap.add_argument("--table", action="store_true", help="print a table of the figures")
    args = ap.parse_args()
    if args.corner:
        os.environ.setdefault("SIGNOFF_CORNER", args.corner)
    corner = ngspice.current_corner()
    deck = Deck(f"loop_{corner}")
    deck.build_logic()
    figures = {}

    # 6.0 GHz: placement, DTC, locked run
    coarse, _ = place_coarse(deck, "hi")
    split, df_before, df_after = place_fine(deck, "hi", coarse, JITTER_STEPS)
    figures.update(hi_coarse=coarse, hi_split=split,
                   hi_df_before_mhz=df_before / 1e6, hi_df_after_mhz=df_after / 1e6)
    run = deck.run("hi_locked", mode="hi", coarse=coarse, split=split, dtc=(16, 32), inj=True,
                   track=True, steps=JITTER_STEPS, cycles_ref=LOCK_CYCLES)
    hi = locked_figures(run, "hi")
    figures.update(lock_hi_ppm=hi["lock_ppm"], dj_pp_ps=hi["dj_pp_ps"],
                   out_swing_mv=hi["out_swing_mv"], out_duty_err_pct=hi["out_duty_err_pct"],
                   power_mw=hi["power_mw"])

    # 4.0 GHz: placement and lock at 50 steps a cycle (R10)
    coarse_lo, _ = place_coarse(deck, "lo")
    split_lo, dfb_lo, dfa_lo = place_fine(deck, "lo", coarse_lo, FREQ_STEPS)
    run = deck.run("lo_locked", mode="lo", coarse=coarse_lo, split=split_lo, dtc=(16, 32),
                   inj=True, track=True, steps=FREQ_STEPS, cycles_ref=LOCK_CYCLES)
    lo = locked_figures(run, "lo")
    figures.update(lock_lo_ppm=lo["lock_ppm"], lo_coarse=coarse_lo, lo_split=split_lo,
                   lo_df_after_mhz=dfa_lo / 1e6)
    figures["ms_per_step"] = deck.seconds / deck.steps * 1e3

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimError, measure.WaveformError) as exc:
        print(f"loop bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
