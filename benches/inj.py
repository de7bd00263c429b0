#!/usr/bin/env python3
"""Injector bench: ref_buf_inj's pulse, its switches' load on the tank, the phase-response curve
g(theta) of one injection pulse, and the one-sided lock range, at one corner (tt while designing).

Decks (plain ngspice, benches/):
  inj_pulse.sp  the block alone: pulse width in each mode, edges, delays, power (own supplies).
  inj_cap.sp    the block alone, tanks biased at their common mode: small-signal capacitance the
                switches (off) add across a tank and from each tank node to ground, at 6 and 4 GHz.
  inj_vco.sp    the block on the VCO (vco_core + coil_pair + bias_beta). Runs of it:
    free   injection off, 50 steps a cycle: f0, swing, common mode; also with the block removed
           (same codes) for the frequency the block's load costs.
    prc    pulses every ~8 ns (two reference periods, so the tank's amplitude and common mode
           have settled) with the spacing a tenth of a VCO cycle off a whole number of cycles,
           so each pulse lands at a new tank phase: two runs of a warm-up pulse (not used: the
           tank's mean amplitude and common mode settle under the first pulse) and 12 measured
           ones, the second run half a step on: 24 points over a cycle, 200 steps a cycle (a
           phase measurement).
    lock   reference at f_ref = (f0 + df) / N (N = 24 or 16), one pulse a reference period, 50
           steps a cycle; locked when the VCO's mean frequency over the last 20 reference
           periods is N f_ref within 20 ppm and the tank phase at the pulses drifts < 0.2 rad.

Phase response (Ditmo architecture, Model): theta is the tank phase at the pulse centre (midpoint of
the switch gate's 50 % crossings), in rad after the last rising zero crossing of v(a1) - v(b1) of
the free-running run extrapolated from the 2.5 ns before the pulse. g(theta) is the phase advance
(rad of the VCO, positive = edges earlier) of the zero crossings 0.5 to 3.5 ns after the pulse
(within the next reference period) against that extrapolation.

Lock range: locked, each pulse must make up the phase the free-running VCO loses in a reference
period, 2 pi df / f_ref = g(theta) (df = N f_ref - f0), so lock holds for
    min(g) f_ref / (2 pi) <= df <= max(g) f_ref / (2 pi),
and the one-sided lock range is fL = (max g - min g) / 2 x f_ref / (2 pi) about the centre
df_c = (max g + min g) / 2 x f_ref / (2 pi) (a g with zero mean gives fL = max|g| f_ref / (2 pi);
0.5 rad gives 19.9 MHz). The lock runs check it at df_c + 0.8 fL (must lock) and df_c - 1.3 fL
(must not). At tt the upper edge lies ~2 MHz beyond the single-pulse estimate (a run at
df_c + 1.25 fL locked): under a pulse every 4 ns the tank's amplitude sits lower than between
isolated pulses, and the retard near the peaks shrinks.

Writes benches/tables/inj_prc_<corner>.csv (columns mode, theta_rad, g_rad). Prints inj.* figures
as `name = number`. One thread a ngspice run, at most two runs at once. Exits non-zero when a run
or a figure fails.

    python3 benches/inj.py [--corner tt] [--modes hi,lo] [--skip-lock] [--steps-prc 200]
"""
from __future__ import annotations

import argparse
import datetime
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import ngspice  # noqa: E402

BENCHES = ROOT / "benches"
FREF = 250e6                                   # Ditmo architecture, Frequency plan
MODES = {"hi": dict(mode=1, ratio=24, f_target=6.0e9),
         "lo": dict(mode=0, ratio=16, f_target=4.0e9)}
# Codes for about 6.0 / 4.0 GHz free-running at tt (coarse, split fine as fine_a = fine_b), from
# the free runs of this bench (inj.free_*_ghz); the phase response does not depend on them.
CODES = {"hi": dict(coarse=10, fine=32), "lo": dict(coarse=10, fine=32)}
T_SETTLE = 40e-9                               # VCO start-up and amplitude loop (as the vco bench)
FREE_WINDOW = 10e-9                            # free run: frequency over the last 10 ns
PRC_POINTS = 24                                # points over a cycle, two runs of 12
PRC_STEP = 0.1                                 # tank-phase step a pulse, cycles: 12 steps of 0.1
#                                                less the pulses' mean retard (~0.02) cover a cycle
PRC_SPACING = 8e-9                             # about two reference periods between pulses
PRE = (2.5e-9, 0.3e-9)                         # fit window before the pulse's start
POST = (0.5e-9, 3.5e-9)                        # measured window after the pulse's end
LOCK_PERIODS = 60                              # reference periods of a lock run
LOCK_MEASURED = 20                             # the last ones, measured
WORKERS = 2                                    # at most two ngspice processes at once


def bits(value: int, n: int) -> list[int]:
    return [(value >> k) & 1 for k in range(n - 1, -1, -1)]


def set_params(deck: str, **params) -> str:
    """Replace `name=value` in the deck's .param lines."""
    for name, value in params.items():
        pat = re.compile(rf"(^\.param[^\n]*\s){name}=\S+", re.M)
        if not pat.search(deck):
            raise ngspice.SimError(f"inj_vco.sp has no parameter {name}")
        deck = pat.sub(lambda m: f"{m.group(1)}{name}={value}", deck)
    return deck


def trap_frequency(f: float, steps_from: int, steps_to: int) -> float:
    """An LC tank's frequency under trap at another step: trap runs it slow by (w h)^2 / 12
    (Ditmo architecture, Transistor loop bench and CI time)."""
    slow = lambda n: 1 - (2 * math.pi / n) ** 2 / 12
    return f / slow(steps_from) * slow(steps_to)


def code_params(coarse: int, fine: int) -> dict:
    p = {f"c{4 - i}": b for i, b in enumerate(bits(coarse, 5))}
    for i, b in enumerate(bits(fine, 6)):
        p[f"fa{5 - i}"] = b
        p[f"fb{5 - i}"] = b
    return p


def crossings(t: np.ndarray, v: np.ndarray, level: float = 0.0, rising: bool = True) -> np.ndarray:
    s = v - level
    if rising:
        idx = np.where((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        idx = np.where((s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[idx] - s[idx] * (t[idx + 1] - t[idx]) / (s[idx + 1] - s[idx])


class Bench:
    def __init__(self, corner: str):
        self.corner = corner
        self.vco_deck = (BENCHES / "inj_vco.sp").read_text()
        self.level = (BENCHES / "levels" / "vco.sp").read_text()
        self.base = f"inj/{corner}"

    def run_vco(self, tag: str, *, without_block: bool = False, **params) -> tuple:
        deck = set_params(self.vco_deck, **params)
        if without_block:
            deck = re.sub(r"(?m)^(Xinj|Cref) .*$", "* (block removed for this run)", deck)
            deck = deck.replace("v(xinj.pulse)", "v(ref_in)")
        folder = ngspice.run_folder(f"{self.base}/{tag}")
        (folder / "levels_vco.sp").write_text(self.level)
        ngspice.run(deck, folder, corner=self.corner, name="inj_vco")
        t, cols = ngspice.read_wrdata(folder / "tank1.txt")
        return t, cols[0], cols[1], cols[2]

    # ---- free-running ----
    def free(self, mode: str, *, without_block: bool = False, steps: int = 50) -> dict:
        f_guess = MODES[mode]["f_target"]
        c = CODES[mode]
        tstop = T_SETTLE + FREE_WINDOW
        t, vd, _, vs = self.run_vco(
            f"free_{mode}{'_noblk' if without_block else ''}", without_block=without_block,
            mode=MODES[mode]["mode"], injen=0, tinj=f"{tstop + 1e-9:.4e}", tstop=f"{tstop:.4e}",
            tstep=f"{1 / (f_guess * steps):.4e}", **code_params(c["coarse"], c["fine"]))
        zc = crossings(t, vd)
        zc = zc[zc > tstop - FREE_WINDOW]
        if len(zc) < 10:
            raise ngspice.SimError(f"free {mode}: the VCO does not oscillate ({len(zc)} crossings)")
        m = t > tstop - FREE_WINDOW
        return dict(f0=(len(zc) - 1) / (zc[-1] - zc[0]), amp=0.5 * (vd[m].max() - vd[m].min()),
                    cm=0.5 * float(np.mean(vs[m])))

    # ---- phase response ----
    def prc_run(self, mode: str, f0: float, part: int, npts: int, steps: int) -> list:
        """One run: a warm-up pulse, then npts measured pulses, each PRC_STEP of a cycle later in
        tank phase than the one before (less the pulses' own mean retard); part 1 starts half a
        step on, so the two runs interleave."""
        c = CODES[mode]
        f0 = trap_frequency(f0, 50, steps)               # f0 was measured at 50 steps a cycle
        n_cyc = round(PRC_SPACING * f0)
        tref = (n_cyc + PRC_STEP) / f0
        tinj = T_SETTLE + part * 0.5 * PRC_STEP / f0
        tstop = tinj + (npts + 1) * tref
        t, vd, vg, _ = self.run_vco(
            f"prc_{mode}_{part}", mode=MODES[mode]["mode"], injen=1, tinj=f"{tinj:.6e}",
            tref=f"{tref:.6e}", tstop=f"{tstop:.6e}", tstep=f"{1 / (f0 * steps):.4e}",
            **code_params(c["coarse"], c["fine"]))
        return self.prc_points(t, vd, vg)[1:]            # the first pulse is the warm-up

    @staticmethod
    def prc_points(t, vd, vg) -> list:
        vdd = float(np.max(vg))
        if vdd < 0.5:
            raise ngspice.SimError("prc: no pulse on the switch gate")
        zc = crossings(t, vd)
        up = crossings(t, vg, vdd / 2, True)
        down = crossings(t, vg, vdd / 2, False)
        pts = []
        for r in up:
            later = down[down > r]
            if not len(later):
                continue
            f = later[0]
            before = zc[(zc > r - PRE[0]) & (zc < r - PRE[1])]
            after = zc[(zc > f + POST[0]) & (zc < f + POST[1])]
            if len(before) < 5 or len(after) < 5:
                continue
            period, c0 = np.polyfit(np.arange(len(before)), before, 1)
            theta = 2 * math.pi * (((0.5 * (r + f) - c0) / period) % 1.0)
            n = (after - c0) / period                   # cycle index, as if unperturbed
            late = float(np.mean(n - np.round(n)))
            late = (late + 0.5) % 1.0 - 0.5
            pts.append((theta, -2 * math.pi * late, (f - r) * 1e12))
        return pts

    # ---- lock ----
    def lock(self, mode: str, f0: float, df: float, steps: int = 50) -> dict:
        c = CODES[mode]
        ratio = MODES[mode]["ratio"]
        fref = (f0 + df) / ratio
        tref = 1 / fref
        tstop = T_SETTLE + LOCK_PERIODS * tref
        t, vd, vg, _ = self.run_vco(
            f"lock_{mode}_{df / 1e6:+.1f}", mode=MODES[mode]["mode"], injen=1,
            tinj=f"{T_SETTLE:.6e}", tref=f"{tref:.6e}", tstop=f"{tstop:.6e}",
            tstep=f"{1 / (f0 * steps):.4e}", **code_params(c["coarse"], c["fine"]))
        zc = crossings(t, vd)
        t_meas = tstop - LOCK_MEASURED * tref
        z = zc[zc > t_meas]
        f_vco = (len(z) - 1) / (z[-1] - z[0])
        # tank phase at each reference edge of the measured part (edges at tinj + k tref)
        edges = T_SETTLE + tref * np.arange(LOCK_PERIODS - LOCK_MEASURED, LOCK_PERIODS)
        phases = []
        for e in edges:
            k = np.searchsorted(zc, e)
            if 0 < k < len(zc):
                phases.append((e - zc[k - 1]) / (zc[k] - zc[k - 1]))
        ph = np.unwrap(2 * math.pi * np.array(phases))
        drift = float(ph.max() - ph.min())
        err_ppm = (f_vco / (ratio * fref) - 1) * 1e6
        return dict(df=df, f_vco=f_vco, err_ppm=err_ppm, drift=drift,
                    locked=abs(err_ppm) < 20 and drift < 0.2)


def csv_meta(corner: str, steps: int, modes: list, figures: dict) -> list:
    """Header lines of the PRC table: generator, run, conventions, codes and figures of each mode."""
    meta = [
        "phase-response curve g(theta) of one ref_buf_inj pulse on the VCO (vco_core + coil_pair + bias_beta)",
        "generator: benches/inj.py (Ditmo injector bench), deck benches/inj_vco.sp",
        f"corner: {corner}; {steps} steps a VCO cycle (trap); {PRC_POINTS} measured pulses a mode (two runs, "
        f"each after a warm-up pulse), {PRC_SPACING * 1e9:.0f} ns apart, after {T_SETTLE * 1e9:.0f} ns of start-up",
        "theta: tank phase at the pulse centre (midpoint of the switch gate's 50 % crossings), rad after a "
        "rising zero crossing of v(a1) - v(b1)",
        f"g: phase advance of the VCO (rad, positive = edges earlier), zero crossings {POST[0] * 1e9:.1f} to "
        f"{POST[1] * 1e9:.1f} ns after the pulse against the free-running extrapolation",
    ]
    for m in modes:
        if f"inj.free_{m}_ghz" in figures:
            meta.append(f"mode {m}: coarse {CODES[m]['coarse']}, fine {CODES[m]['fine']}/{CODES[m]['fine']}, "
                        f"f0 {figures[f'inj.free_{m}_ghz']:.4f} GHz (injection off, 50 steps a cycle), "
                        f"swing {figures[f'inj.swing_{m}_vpk']:.3f} V peak differential, pulse "
                        f"{figures.get(f'inj.pulse_in_prc_{m}_ps', float('nan')):.1f} ps at the gate, its centre "
                        f"{figures.get(f'inj.ref_to_centre_{m}_ps', float('nan')):.0f} ps after ref_in's 50 % rise "
                        f"(inj_pulse.sp)")
        if f"inj.fl_{m}_mhz" in figures:
            meta.append(f"mode {m}: g from {figures[f'inj.g_{m}_min_rad']:.3f} to {figures[f'inj.g_{m}_max_rad']:.3f} rad: "
                        f"fL {figures[f'inj.fl_{m}_mhz']:.2f} MHz one-sided about df "
                        f"{figures[f'inj.fc_{m}_mhz']:.2f} MHz (df = N f_ref - f0)")
    meta.append(f"date: {datetime.date.today().isoformat()}; regenerate: python3 benches/inj.py --corner {corner}")
    return meta


def write_csv(path: Path, rows: list, meta: list[str]) -> None:
    lines = [f"# {m}" for m in meta] + ["mode,theta_rad,g_rad"]
    lines += [f"{m},{th:.4f},{g:.5f}" for m, th, g in rows]
    path.write_text("\n".join(lines) + "\n")


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default=ngspice.current_corner())
    ap.add_argument("--modes", default="hi,lo")
    ap.add_argument("--steps-prc", type=int, default=200)
    ap.add_argument("--skip-lock", action="store_true")
    ap.add_argument("--no-csv", action="store_true")
    args = ap.parse_args()
    modes = args.modes.split(",")
    bench = Bench(args.corner)
    figures: dict[str, float] = {}
    failed = []
    ex = ThreadPoolExecutor(WORKERS)

    # block alone: pulse and capacitance
    pulse = ex.submit(ngspice.run, (BENCHES / "inj_pulse.sp").read_text(),
                      ngspice.run_folder(f"{bench.base}/pulse"), corner=args.corner, name="inj_pulse")
    cap = ex.submit(ngspice.run, (BENCHES / "inj_cap.sp").read_text(),
                    ngspice.run_folder(f"{bench.base}/cap"), corner=args.corner, name="inj_cap")
    for fut in (pulse, cap):
        for k, v in fut.result().items():
            if k.startswith("inj."):
                figures[k] = v
    for k in ("inj.pulse_hi_ps", "inj.pulse_lo_ps", "inj.power_hi_mw", "inj.cdiff_hi_ff",
              "inj.ref_to_centre_hi_ps", "inj.ref_to_centre_lo_ps"):
        if k not in figures:
            failed.append(k)

    rows = []
    fut_free = {(m, nb): ex.submit(bench.free, m, without_block=nb) for m in modes for nb in (False, True)}
    free = {}
    for (m, nb), fut in fut_free.items():
        free[(m, nb)] = fut.result()
    for m in modes:
        f0, f0n = free[(m, False)]["f0"], free[(m, True)]["f0"]
        figures[f"inj.free_{m}_ghz"] = f0 / 1e9
        figures[f"inj.free_{m}_noblock_ghz"] = f0n / 1e9
        figures[f"inj.fshift_{m}_pct"] = (f0 / f0n - 1) * 100
        figures[f"inj.swing_{m}_vpk"] = free[(m, False)]["amp"]
        figures[f"inj.swing_{m}_noblock_vpk"] = free[(m, True)]["amp"]
        figures[f"inj.tank_cm_{m}_v"] = free[(m, False)]["cm"]

    npts = PRC_POINTS // 2
    parts = {(m, p): ex.submit(bench.prc_run, m, free[(m, False)]["f0"], p, npts, args.steps_prc)
             for m in modes for p in (0, 1)}
    prc = {m: sorted(parts[(m, 0)].result() + parts[(m, 1)].result()) for m in modes}
    for m in modes:
        pts = prc[m]
        if len(pts) < 20:
            failed.append(f"prc_{m} ({len(pts)} points)")
            continue
        g = np.array([p[1] for p in pts])
        ratio = MODES[m]["ratio"]
        figures[f"inj.prc_{m}_points"] = len(pts)
        figures[f"inj.g_{m}_max_rad"] = float(g.max())
        figures[f"inj.g_{m}_min_rad"] = float(g.min())
        figures[f"inj.fl_{m}_mhz"] = (g.max() - g.min()) / 2 * FREF / (2 * math.pi) / 1e6
        figures[f"inj.fc_{m}_mhz"] = (g.max() + g.min()) / 2 * FREF / (2 * math.pi) / 1e6
        figures[f"inj.fl_{m}_maxabs_mhz"] = float(np.abs(g).max()) * FREF / (2 * math.pi) / 1e6
        figures[f"inj.pulse_in_prc_{m}_ps"] = float(np.mean([p[2] for p in pts]))
        rows += [(m, th, gg) for th, gg, _ in pts]

    if not args.skip_lock:
        runs = {}
        for m in modes:
            fl = figures.get(f"inj.fl_{m}_mhz")
            fc = figures.get(f"inj.fc_{m}_mhz")
            if fl is None:
                continue
            for name, k in (("in", 0.8), ("out", -1.3)):
                df = (fc + k * fl) * 1e6
                runs[(m, name)] = ex.submit(bench.lock, m, free[(m, False)]["f0"], df)
        for (m, name), fut in runs.items():
            r = fut.result()
            figures[f"inj.lock_{m}_{name}_df_mhz"] = r["df"] / 1e6
            figures[f"inj.lock_{m}_{name}_locked"] = 1.0 if r["locked"] else 0.0
            figures[f"inj.lock_{m}_{name}_err_ppm"] = r["err_ppm"]
            figures[f"inj.lock_{m}_{name}_drift_rad"] = r["drift"]
            if r["locked"] != (name == "in"):
                failed.append(f"lock_{m}_{name}")
    ex.shutdown()

    if rows and not args.no_csv:
        meta = csv_meta(args.corner, args.steps_prc, modes, figures)
        write_csv(BENCHES / "tables" / f"inj_prc_{args.corner}.csv", rows, meta)

    for k, v in figures.items():
        print(f"{k} = {v:.6g}")
    if failed:
        print("FAILED: " + ", ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
