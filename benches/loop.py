"""The `loop` bench: the whole transistor deck of Ditmo at one corner (benches/loop.sp).

Ditmo architecture, "Transistor loop bench and CI time"; design review R4 and R10. Every frequency
that places a code is measured in this deck at its own time step. Two inputs come from other
benches, as generated files or design values, not as codes: the lock range's centre from the
injector's phase-response table (step 2), and the tank dummies' capacitance (DUMMIES, from the
divider bench).
  1. coarse code: free-running runs at codes 8 and 24, interpolation, then the two codes around
     the estimate; injection off, 50 steps a cycle (frequency runs, kit notes);
  2. split fine code: free-running runs at two split codes and at the interpolated one, at the
     step of the jitter run (200 steps a cycle), place the code (df before and after) at the
     centre of the injection lock range, which the injector's phase-response curve at tt
     (benches/tables/inj_prc_tt.csv, from benches/inj.py) puts above N fref;
  3. the locked run, the tracking filter in d_cosim loaded with the placed code: lock error over
     the last 20 reference cycles, deterministic jitter over ten cycles in lock, output swing and
     duty error at the serializer input, power; and the detector's zero against the divided edge
     at the main sampler (DTC at mid-code 16/32), with the share of late decisions. The DTC search
     that nulls that offset is the logic's (next issue): it is measured here, not trimmed. Within
     a run this short the tracking filter's 256-decision window ends no step, so the lock and DJ
     figures do not depend on the DTC code;
  4. the 4.0 GHz mode: coarse and fine placed the same way at 50 steps a cycle, lock error.
It prints the loop.* figures of the limits file as `name = number`, and the milliseconds a step
of the whole deck (R10). A failed simulation or measurement exits non-zero.

Milliseconds a step, measured first (R10): 20 to 25 ms a step of the whole deck at tt (smoke runs
of benches/loop.sp, 2026-12-20: about 550 PSP devices at some 10 us a device evaluation, 3.4
Newton iterations a step with xtrtol = 7), against the plan's 1 to 3 ms. Hence: each run starts
from the VCO's settled state, the placement runs are short, the 6.0 GHz chain and the 4.0 GHz
chain run side by side, and the bench runs at tt only so far (RUN_CORNERS).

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
FREE_NS = 6.0            # free-running run from the settled state, the last FREE_WINDOW_NS measured
FREE_WINDOW_NS = 2.0
LOCK_CYCLES = 26         # reference cycles of a locked run: settling, then the last 20 measured
SPLIT_MAX = 126          # split fine code S: fine_a = ceil(S/2), fine_b = floor(S/2)
# Corners this bench runs at so far: one corner costs about an hour of CI at ~20 ms a step of the
# whole deck (R10); the slow and fast corners come with the corners issue. At any other corner
# the bench says so and exits non-zero: its rows there fail and stand on signoff/pending.
RUN_CORNERS = ("tt",)

# Input capacitance of the other tank's block, placed as a dummy so the two tanks' loads match
# (Ditmo architecture, Blocks and ports): outbuf_cml 27.5 fF and div2_cml 17.4 fF a tank node at
# 6.0 GHz, from benches/div_tank_loads.sp at tt (benches/div.py --corner tt). A capacitor copies
# the capacitance, not the input's loss (81 uS a node less on tank 1): on signoff/pending.
DUMMIES = dict(cin_ob="27.5f", cin_div2="17.4f")


# The VCO's slow nodes: gate RC networks (RB CB = 14 ns) and the tail with its capacitor. A settled
# run of the deck at each mode gives their mean levels, and later runs start from them (.ic), so
# that a run spends its steps on the figure and not on the start-up (R10). The amplitude loop's
# own nodes are left free (set, they made the low mode collapse and restart), and so are the tank
# nodes (a differential .ic across a coil forces a current through it at the operating point).
CORE = "xloop.xvco.xcore"
SLOW = [f"{CORE}.{n}{k}" for k in (1, 2) for n in ("gp", "gn", "sn")]
SETTLE_NS = {"hi": 30.0, "lo": 50.0}


PRC_TABLE = ROOT / "benches" / "tables" / "inj_prc_tt.csv"


def lock_centre(mode: str) -> float:
    """Free-running offset (Hz, VCO fast) at the centre of the injection lock range, from the
    injector's phase-response curve g(theta) at tt (benches/tables/inj_prc_tt.csv, written by
    benches/inj.py): lock holds for min g <= -2 pi (f0 - N fref) Tref <= max g, so the centre is
    f0 - N fref = -(max g + min g) / 2 x fref / (2 pi). Every pulse of this injector retards the
    VCO (g < 0 over the whole cycle), so the centre lies above N fref, not at it."""
    g = [float(r.split(",")[2]) for r in PRC_TABLE.read_text().splitlines()
         if r.startswith(mode + ",")]
    if len(g) < 8:
        raise ngspice.SimError(f"{PRC_TABLE.name}: {len(g)} points of mode {mode}")
    return -(max(g) + min(g)) / 2 * FREF / (2 * math.pi)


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
        self.ic: dict[str, dict[str, float]] = {}
        slow = " ".join(f"v({n})" for n in SLOW)
        self.text = self.text.replace("SLOW_NODES", slow)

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
        """One run; track=False is a free-running placement run with the fine code from DC
        sources, track=True has the tracking filter in d_cosim (loaded with split)."""
        f0 = MODES[mode]["ratio"] * FREF
        tstep = 1.0 / (f0 * steps)
        tstop = cycles_ref / FREF
        p = dict(mode_hi=MODES[mode]["mode_hi"], inj=int(inj), track=int(track),
                 tstep=f"{tstep:.5e}", tstop=f"{tstop:.5e}", tref0="1n", tinj="2n",
                 trst="0.5n", tload="20n", **DUMMIES)
        p.update({f"c{4 - i}": b for i, b in enumerate(bits(coarse, 5))})
        p.update({f"s{6 - i}": b for i, b in enumerate(bits(split, 7))})
        p.update({f"dc{4 - i}": b for i, b in enumerate(bits(dtc[0], 5))})
        p.update({f"df{5 - i}": b for i, b in enumerate(bits(dtc[1], 6))})
        deck = self.text.replace(".param PARAMS",
                                 ".param " + " ".join(f"{k}={v}" for k, v in p.items()))
        if not track:
            # the code from DC sources: no logic in a free-running run
            a, b = deck.index("*COSIM_BEGIN"), deck.index("*COSIM_END")
            fa, fb = math.ceil(split / 2), split // 2
            dc = [f"Vfa{5 - i} fine_a{5 - i} 0 {{vdd * {x}}}" for i, x in enumerate(bits(fa, 6))]
            dc += [f"Vfb{5 - i} fine_b{5 - i} 0 {{vdd * {x}}}" for i, x in enumerate(bits(fb, 6))]
            dc += [f"Vs{6 - i} s{6 - i} 0 {{vdd * {x}}}" for i, x in enumerate(bits(split, 7))]
            deck = deck[:a] + "\n".join(dc) + "\n" + deck[b + len("*COSIM_END"):]
        if mode in self.ic:
            deck = deck.replace("*IC", ".ic " + " ".join(f"v({n})={v:.5f}"
                                                       for n, v in self.ic[mode].items()))
        folder = ngspice.run_folder(f"{self.base}/{tag}")
        if track:
            shutil.copy(self.vvp, folder / "ditmo_track.vvp")
        t0 = time.monotonic()
        ngspice.run(deck, folder, name="loop")
        with self.lock:
            self.seconds += time.monotonic() - t0
            self.steps += round(tstop / tstep)
        return folder


def settle(deck: Deck, mode: str) -> None:
    """A free-running run long enough for the amplitude loop to settle (50 steps a cycle); the
    mean levels of the slow nodes over its last 2 ns become the initial conditions of the later
    runs of this mode."""
    folder = deck.run(f"{mode}_settle", mode=mode, coarse=16, split=63, dtc=(16, 32), inj=False,
                      track=False, steps=FREQ_STEPS, cycles_ref=SETTLE_NS[mode] * FREF * 1e-9)
    t, cols = ngspice.read_wrdata(folder / "slow.txt")
    last = t >= t[-1] - 2e-9
    ic = {n: float(np.mean(c[last])) for n, c in zip(SLOW, cols)}
    tt, v1 = measure.read_waveform(folder / "tank1.txt")
    amp = float(np.ptp(v1[tt >= tt[-1] - 2e-9])) / 2
    if amp < MIN_SWING / 2:
        raise measure.WaveformError(f"{mode}: the VCO does not oscillate after {SETTLE_NS[mode]} ns")
    _, (a1,) = ngspice.read_wrdata(folder / "tank_cm.txt")
    vcm = float(np.mean(a1[-200:]))
    deck.ic[mode] = ic
    print(f"{mode}: settled after {SETTLE_NS[mode]:g} ns: tank 1 amplitude {amp:.3f} V, "
          f"common mode {vcm:.3f} V")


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
    target = MODES[mode]["ratio"] * FREF + lock_centre(mode)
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
    one secant step more if that is off by more than one step. The target is N fref plus the
    offset of the lock range's centre (lock_centre). Returns (S, df before, df after), df being
    the free-running frequency less N fref."""
    rate = MODES[mode]["ratio"] * FREF
    target = rate + lock_centre(mode)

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
          f"fine_b {placed // 2}) for the lock range's centre, {(target - rate) / 1e6:+.2f} MHz; "
          f"df before {(f_mid - rate) / 1e6:+.3f} MHz (mid-code), after {(f_placed - rate) / 1e6:+.3f} MHz")
    return placed, f_mid - rate, f_placed - rate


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


def detector_offset(folder: Path, figures: dict) -> None:
    """The detector's zero against the divided edge, in the locked deck: at the main sampler of
    the bbpd, the crossing of its inputs (dm = dmb, the divided edge through its branch) minus its
    clock edge (the DTC-delayed reference), median over the last ten reference cycles; and the
    share of late decisions there. The DTC search that nulls it runs in the logic (the next
    issue): here it is measured, not trimmed (signoff/pending)."""
    t, (clk, dm, dmb) = ngspice.read_wrdata(folder / "sampler.txt")
    half = ngspice.current_vdd() / 2
    ck = measure.edges(t, clk, half)
    cross = measure.edges(t, dm - dmb, 0.0)
    ref_e = ref_edges(folder)
    deltas = [float(cross[np.argmin(np.abs(cross - e))] - e) for e in ck[ck > ref_e[-11]]]
    td, bb = measure.read_waveform(folder / "decisions.txt", column=1)
    late = [float(np.interp(e + 3e-9, td, bb) > half) for e in ref_e[-11:-1]]
    figures.update(dtc_offset_ps=float(np.median(deltas)) * 1e12,
                   bb_late_share=float(np.mean(late)))


def place_and_lock(deck: Deck, mode: str, steps: int) -> tuple[dict, Path]:
    """One mode: settle, coarse, split fine code at `steps` a cycle, then the locked run with the
    tracking filter in d_cosim loaded with the placed code. Returns its figures and its folder."""
    settle(deck, mode)
    coarse, _ = place_coarse(deck, mode)
    split, df_before, df_after = place_fine(deck, mode, coarse, steps)
    run = deck.run(f"{mode}_locked", mode=mode, coarse=coarse, split=split, dtc=(16, 32),
                   inj=True, track=True, steps=steps, cycles_ref=LOCK_CYCLES)
    fig = locked_figures(run, mode)
    fig.update(coarse=coarse, split=split, df_before_mhz=df_before / 1e6,
               df_after_mhz=df_after / 1e6)
    return fig, run


def chain_hi(deck: Deck, figures: dict) -> None:
    """6.0 GHz at the jitter run's step (200 steps a cycle)."""
    hi, run = place_and_lock(deck, "hi", JITTER_STEPS)
    detector_offset(run, figures)
    figures.update(lock_hi_ppm=hi["lock_ppm"], dj_pp_ps=hi["dj_pp_ps"],
                   out_swing_mv=hi["out_swing_mv"], out_duty_err_pct=hi["out_duty_err_pct"],
                   power_mw=hi["power_mw"], hi_coarse=hi["coarse"], hi_split=hi["split"],
                   hi_df_before_mhz=hi["df_before_mhz"], hi_df_after_mhz=hi["df_after_mhz"],
                   hi_tank_lock_ppm=hi["tank_lock_ppm"])


def chain_lo(deck: Deck, figures: dict) -> None:
    """4.0 GHz at 50 steps a cycle (R10)."""
    lo, _ = place_and_lock(deck, "lo", FREQ_STEPS)
    figures.update(lock_lo_ppm=lo["lock_ppm"], lo_coarse=lo["coarse"], lo_split=lo["split"],
                   lo_df_before_mhz=lo["df_before_mhz"], lo_df_after_mhz=lo["df_after_mhz"],
                   out_swing_lo_mv=lo["out_swing_mv"], out_duty_err_lo_pct=lo["out_duty_err_pct"])


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default=None, choices=sorted(ngspice.CORNERS),
                    help="standalone corner (under signoff the corner comes from its header)")
    ap.add_argument("--table", action="store_true", help="print a table of the figures")
    ap.add_argument("--only", choices=("hi", "lo"), help="one mode only (while designing)")
    ap.add_argument("--base", default=None, help="run folder name (default loop_CORNER)")
    args = ap.parse_args()
    if args.corner:
        os.environ["SIGNOFF_CORNER"] = args.corner
    corner = ngspice.current_corner()
    if corner not in RUN_CORNERS:
        print(f"loop bench: not run at corner {corner}: it runs at {', '.join(RUN_CORNERS)} so far "
              "(signoff/pending)", file=sys.stderr)
        return 3
    deck = Deck(args.base or f"loop_{corner}")
    deck.build_logic()
    figures: dict = {}
    chains = [c for m, c in (("hi", chain_hi), ("lo", chain_lo)) if args.only in (None, m)]
    with ThreadPoolExecutor(len(chains)) as pool:
        for job in [pool.submit(c, deck, figures) for c in chains]:
            job.result()
    figures["ms_per_step"] = deck.seconds / deck.steps * 1e3
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if args.table:
        print_table(figures, corner)
    return 0


ROWS = [("lock_hi_ppm", "6.0 GHz lock error, last 20 reference cycles", "ppm", "<= 10"),
        ("lock_lo_ppm", "4.0 GHz lock error, last 20 reference cycles", "ppm", "<= 10"),
        ("dj_pp_ps", "6.0 GHz deterministic jitter, 10 cycles in lock", "ps", "<= 1.2 (row at ss)"),
        ("out_swing_mv", "output swing at the serializer, 6.0 GHz", "mVppd", ">= 500"),
        ("out_duty_err_pct", "output duty-cycle error, 6.0 GHz", "%", "<= 2"),
        ("power_mw", "power of the transistor blocks, 6.0 GHz", "mW", "<= 24"),
        ("hi_df_before_mhz", "6.0 GHz free-running df at mid fine code", "MHz", ""),
        ("hi_df_after_mhz", "6.0 GHz free-running df at the placed code", "MHz", ""),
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
