#!/usr/bin/env python3
"""vco_mm bench: the two cores mutually locked under seeded mismatch, both modes, one sample a run.

The deck is the vco bench's (benches/vco.py: vco_core and coil_pair from benches/levels/vco.sp,
bias_beta, the stand-in tank loads, the tail bits as ditmo_ctrl's flop outputs drive them, the
coarse and fine bits through 20 kohm) with the kit's mismatch models. Each mode runs one transient
at 50 steps a cycle (trap), coarse 16, fine 32:
  start       tail code 15 and a differential current kick into both tanks in the mode's pattern,
              8 ns
  hold        SETTLE_NS and then 100 cycles at code 12, the vco bench's 4-step successive
              approximation's result at ss (EXPECT, 14, less the back-off of two): codes 8, 12 and
              14 pass and 15, the start-up code, fails at -40 and 125 C without mismatch. From
              code 15 the swing is within 0.1 % a 2 ns window 36 to 37 ns into the hold (ss,
              125 C, both modes), and the drift read from the hold's start falls from 2.47 deg to
              0.01 deg (high mode, seed 1) as it settles
  check       the search's last two steps on this sample: code 14 after 12, then 15 after 14,
              20 ns each, sat_ok taken at the end of each. With sat_ok rising with the code, as
              the search assumes, the search ends at 14 exactly when 14 passes and 15 fails; when
              the check does not hold, the mode runs again with the search and the hold after it
              (searched_MODE = 1), and the figures are that run's
Settled check: the swing over the last window before the read against the one over the window
before it; more than 0.1 % apart prints a LATE line (the figures are still printed).
The phase of core 2 against core 1 is taken at each rising zero crossing of v1 = a1 - b1 against
the nearest rising crossing of s v2 (v2 = a2 - b2; s = -1 in the high mode, where a1 runs with b2,
+1 in the low mode), unwrapped over the hold.

Figures:
  core_drift_deg      largest of both modes: peak-to-peak of that phase over the last 100 cycles
                      (a slip of the cores counts 360 degrees)
  core_drift_MODE_deg the same per mode; core_phase_MODE_deg its mean (a static offset, the
                      mismatch's and the cores' own), core_slope_MODE_deg its straight-line
                      change over the 100 cycles, f_MODE_ghz, tail_code_MODE, swing_MODE_v,
                      swing_change_MODE_pct (the settled check), sat_margin_MODE_mv,
                      searched_MODE (1: the check failed and the 4-step search ran),
                      sar_last_edge_MODE_ns (the latest edge of sat_ok in a check trial, or a
                      search step, after its code change, against its 20 ns)
  mm_check            the mismatch draw of one core device, the same in both modes' decks (the
                      bench exits non-zero when the two decks did not run the same sample)

One sample takes two transients of ~32 k and ~23 k steps at ss (the search adds ~27 k and ~20 k).
Cost and the history of the check: doc/vco_mm_calibration.md.

Mismatch: under signoff the header ($SIGNOFF_HEADER) carries the kit's mismatch libraries and the
sample's seed, and the run folder is $SIGNOFF_DIR. Standalone: python3 benches/vco_mm.py [--corner
ss] [--seed N] writes the corner's header with the mismatch libraries and .option seed=N. Exits
non-zero when a simulation fails or a figure is missing.
"""
from __future__ import annotations

import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402

import vco  # noqa: E402
from model import measure, ngspice  # noqa: E402

CYCLES = 100
SPAN = 1.1 * CYCLES + 4       # nominal cycles read: the code-16 rate may sit a few % below nominal
SETTLE_NS = {"hi": 40.0, "lo": 40.0}   # hold before the read, after 8 ns at code 15
EXPECT = {"hi": 14, "lo": 14}  # the 4-step search's code at ss, -40 and 125 C, no mismatch
CHECK = "@n.xv.xcore.xmp1.nsg13_lv_pmos[delvto]"   # one device's mismatch draw


def mismatch_header(corner: str, seed: int) -> str:
    """The corner's header with the kit's mismatch libraries and a fixed seed (standalone runs)."""
    text = ngspice.corner_header(corner)
    text = re.sub(r"(?m)^(\.lib \S+cornerMOS[lh]v\.lib mos_\w+)$", r"\1_mismatch", text)
    text = re.sub(r"(?m)^(\.lib \S+corner(?:RES|CAP|HBT)\.lib \w+)$", r"\1_mismatch", text)
    text = re.sub(r"(?m)^\.option seed=.*$", f".option seed={seed}", text)
    if text.count("_mismatch") != 5:
        raise ngspice.SimError("mismatch header: the kit's corner libraries were not found")
    return text


def check_trials(b: vco.Bench, c: dict, trials: list) -> tuple[list, float]:
    """sat_ok at the end of each trial segment of the run C, (code, V), and its latest edge in a
    trial after the code change (s)."""
    t, w = c["wave"]
    up = (w["sat"] > b.vdd / 2).astype(int)
    te = t[1:][np.diff(up) != 0]
    sar, edge = [], 0.0
    for k, seg in enumerate(trials):
        t0, t1 = c["t_seg"][k + 1] * 1e-9, c["t_seg"][k + 2] * 1e-9
        sar.append((seg[4], float(np.interp(t1, t, w["sat"]))))
        late = te[(te > t0) & (te <= t1)]
        if len(late):
            edge = max(edge, float(late[-1] - t0))
    return sar, edge


def core_phase(t, w, mode: str, t0: float, t1: float) -> np.ndarray:
    """Phase of core 2 against core 1 (degrees, unwrapped) at each rising crossing of v1 in [t0, t1]."""
    s = -1.0 if mode == "hi" else 1.0
    m = (t >= t0) & (t <= t1)
    e1 = measure.edges(t[m], (w["a1"] - w["b1"])[m], 0.0)
    e2 = measure.edges(t[m], s * (w["a2"] - w["b2"])[m], 0.0)
    period = float(np.median(np.diff(e1)))
    k = np.clip(np.searchsorted(e2, e1), 1, len(e2) - 1)
    near = np.where(np.abs(e2[k] - e1) < np.abs(e2[k - 1] - e1), e2[k], e2[k - 1])
    ph = 2 * np.pi * (near - e1) / period
    return np.degrees(np.unwrap(ph))


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default=None, help="standalone corner (tt, ss, ff); default ss")
    ap.add_argument("--seed", type=int, default=1, help="standalone mismatch seed")
    ap.add_argument("--modes", default="hi,lo", help=argparse.SUPPRESS)
    args = ap.parse_args()
    t_begin = time.time()
    ngspice.report_cpu_minutes("vco_mm", args.corner)
    try:
        if os.environ.get("SIGNOFF_HEADER") and args.corner is None:
            header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            if "_mismatch" not in header:
                raise ngspice.SimError("$SIGNOFF_HEADER holds no mismatch libraries")
        else:
            header = mismatch_header(args.corner or "ss", args.seed)
        b = vco.Bench(None, None, header=header, folder="vco_mm")
    except (ngspice.SimError, OSError) as exc:
        print(f"vco_mm bench: {exc}", file=sys.stderr)
        return 1
    figures: dict = {}
    checks = []
    late: list[str] = []
    modes = args.modes.split(",")
    try:
        for mode in modes:
            hold = SETTLE_NS[mode] + SPAN / vco.RATE[mode] * 1e9
            trials = [("t14", vco.T_SAR[2], 16, 32, EXPECT[mode]),        # the search's third step
                      ("t15", vco.T_SAR[3], 16, 32, EXPECT[mode] + 1)]    # and its last
            c = b.cal_run(mode, [("hold", hold, 16, 32)] + trials, name=f"mm_{mode}",
                          code=EXPECT[mode] - vco.BACK_OFF, extra=[f"print {CHECK}"])
            t, w = c["wave"]
            t_end = c["t_seg"][1] * 1e-9
            sar, sar_edge = check_trials(b, c, trials)
            print(f"# {mode}: check trials (code, sat_ok) {sar}", flush=True)
            searched = not (sar[0][1] > b.vdd / 2 and sar[1][1] < b.vdd / 2)
            if searched:    # the check did not hold on this sample: the 4-step search
                c = b.cal_run(mode, [("hold", hold, 16, 32)], name=f"mm_{mode}_search",
                              extra=[f"print {CHECK}"])
                print(f"# {mode}: search steps (code, sat_ok) {c['sar']}", flush=True)
                t, w = c["wave"]
                t_end = c["t_seg"][-1] * 1e-9
                sar_edge = c["sar_edge"]
            t_read = t_end - SPAN / vco.RATE[mode]
            change = b.swing_change(f"mm_{mode}", mode, t, w, t_read)
            if abs(change) * 100 > vco.SETTLE_TOL:
                late.append(f"LATE {mode}: the swing changed {change * 100:+.3f} % between the last two "
                            f"{vco.WINDOW * 1e9:g} ns windows before the read from {t_read * 1e9:.1f} ns "
                            f"(tolerance {vco.SETTLE_TOL:g} %): the drift is read on a swing not settled")
            ph = core_phase(t, w, mode, t_read, t_end)
            ph = ph[-CYCLES:]
            if len(ph) < CYCLES:
                raise measure.WaveformError(f"{mode}: {len(ph)} of {CYCLES} cycles in the window")
            m = re.search(r"(?m)^\S*delvto\S*\s*=\s*(\S+)", c["log"])
            if not m:
                raise ngspice.SimError(f"{mode}: the deck printed no mismatch draw")
            checks.append(float(m.group(1)))
            figures.update({
                f"core_drift_{mode}_deg": float(np.ptp(ph)),
                f"core_phase_{mode}_deg": float(np.mean(ph)),
                f"core_slope_{mode}_deg": float(np.polyfit(np.arange(len(ph)), ph, 1)[0] * CYCLES),
                f"f_{mode}_ghz": c["hold"]["f"] / 1e9,
                f"tail_code_{mode}": c["code"],
                f"searched_{mode}": float(searched),
                f"sar_last_edge_{mode}_ns": sar_edge * 1e9,
                f"swing_change_{mode}_pct": change * 100,
                f"swing_{mode}_v": c["hold"]["amp"],
                f"sat_margin_{mode}_mv": c["hold"]["margin"] * 1e3,
            })
    except ngspice.SimError as exc:
        print(f"vco_mm bench: simulation failed: {exc}", file=sys.stderr)
        return 1
    except (ValueError, OSError, KeyError) as exc:
        print(f"vco_mm bench: bad waveform or file: {exc}", file=sys.stderr)
        return 1
    if len(set(checks)) != 1:
        print(f"vco_mm bench: the modes' decks drew different samples ({checks})", file=sys.stderr)
        return 1
    figures["core_drift_deg"] = max(figures[f"core_drift_{m}_deg"] for m in modes)
    figures["mm_check"] = checks[0]
    figures["ms_per_step"] = float(np.mean(b.ms_step))
    figures["bench_minutes"] = (time.time() - t_begin) / 60
    bad = [k for k, v in figures.items() if not math.isfinite(v)]
    if bad:
        print(f"vco_mm bench: missing figures {bad}", file=sys.stderr)
        return 1
    for line in late:
        print(line)
    for k, v in figures.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
