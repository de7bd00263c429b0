#!/usr/bin/env python3
"""vco_mm bench: the two cores mutually locked under seeded mismatch, both modes, one sample a run.

The deck is the vco bench's (benches/vco.py: vco_core and coil_pair from benches/levels/vco.sp,
bias_beta, the stand-in tank loads, logic bits through 20 kohm and 10 fF) with the kit's mismatch
models. Each mode runs one transient at 50 steps a cycle (trap), coarse 16, fine 32:
  start       tail code 15 and a differential current kick into both tanks in the mode's pattern
  calibration 8 ns at code 15, then the check of the vco bench's 4-step successive approximation
              (the largest tail code with sat_ok high) on this sample: a trial at EXPECT (code 14)
              and one at 15, then two codes down. With sat_ok rising with the code, as the search
              assumes, the search ends at 14 exactly when 14 passes and 15 fails; its last trial
              is the search's (code 15 after 14, 30 ns), and the hold follows it (in six
              samples the high mode's drift read -0.02 to +0.13 deg from the search's, the low
              mode's within 0.002 deg). EXPECT is the search's code at ss, both modes, -40 and 125 C,
              without mismatch (codes 8, 12 and 14 pass; 15, the start-up code, fails). The
              trial at 14 comes from above, and sat_ok comes back only as the swing nears code
              14's (CHECK_NS: 34 ns in the high mode, 50 in the low). When the check does not
              hold on a sample, the mode runs again with the search (30 ns a step;
              searched_MODE = 1)
  hold        SETTLE_NS and then 100 cycles at the calibrated code
The tail bits' 20 kohm into ~0.6 pF of tail-switch gates is ~12 ns: the code still moves as the
hold begins. --stiff-tail drives them as the logic does (100 ohm and 20 fF; CHECK_NS_STIFF), the
open question of the vco bench's tail bits; its figures are not the row's.
The phase of core 2 against core 1 is taken at each rising zero crossing of v1 = a1 - b1 against
the nearest rising crossing of s v2 (v2 = a2 - b2; s = -1 in the high mode, where a1 runs with b2,
+1 in the low mode), unwrapped over the hold.

Figures:
  core_drift_deg      largest of both modes: peak-to-peak of that phase over the last 100 cycles
                      (a slip of the cores counts 360 degrees)
  core_drift_MODE_deg the same per mode; core_phase_MODE_deg its mean (a static offset, the
                      mismatch's and the cores' own), core_slope_MODE_deg its straight-line
                      change over the 100 cycles, f_MODE_ghz, tail_code_MODE, swing_MODE_v,
                      sat_margin_MODE_mv, searched_MODE (1: the check failed and the 4-step
                      search ran), sar_last_edge_MODE_ns (the latest edge of sat_ok in a trial
                      after its code change, against the trial's length)
  mm_check            the mismatch draw of one core device, the same in both modes' decks (the
                      bench exits non-zero when the two decks did not run the same sample)

One sample takes two transients of ~30 k and ~25 k steps at ss (80 k with the 4-step search):
4.4 to 6.6 CPU-minutes on a shared 8-core machine, 5.0 against the search's 7.1 under the same
load (one ngspice process at a time).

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
SETTLE_NS = 10.0
EXPECT = {"hi": 14, "lo": 14}  # the 4-step search's code at ss, -40 and 125 C, no mismatch
CHECK_NS = {                   # the check's trials, ns: EXPECT, then EXPECT + 1 for the search's step
    "hi": (34.0, vco.T_SAR),   # sat_ok back 25.3 ns after 15 -> 14 (ss, 125 C): tail bit 0 through 20 kohm
    "lo": (50.0, vco.T_SAR),   # back 36.9 ns: the swing nears code 14's from above as bit 0 falls
}
CHECK_NS_STIFF = {             # the same with the tail bits driven as the logic drives them (--stiff-tail)
    "hi": (22.0, vco.T_SAR),   # back 13.7 ns (14.4 and 14.8 in two mismatch samples)
    "lo": (40.0, vco.T_SAR),   # back 24.6 ns (27.0 and 28.9)
}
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
    ap.add_argument("--stiff-tail", action="store_true",
                    help="tail bits as the logic drives them (100 ohm), not the vco bench's 20 kohm")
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
        b = vco.Bench(None, None, header=header, folder="vco_mm", stiff_tail=args.stiff_tail)
        check_ns = CHECK_NS_STIFF if args.stiff_tail else CHECK_NS
    except (ngspice.SimError, OSError) as exc:
        print(f"vco_mm bench: {exc}", file=sys.stderr)
        return 1
    figures: dict = {}
    checks = []
    modes = args.modes.split(",")
    try:
        for mode in modes:
            hold = SETTLE_NS + SPAN / vco.RATE[mode] * 1e9
            c = b.cal_run(mode, [("hold", hold, 0, 16, 32)], name=f"mm_{mode}",
                          extra=[f"print {CHECK}"], expect=EXPECT[mode], check_ns=check_ns[mode])
            searched = not c["confirmed"]
            print(f"# {mode}: check trials (code, sat_ok) {c['sar']}", flush=True)
            if searched:    # the check did not hold on this sample: the 4-step search
                c = b.cal_run(mode, [("hold", hold, 0, 16, 32)], name=f"mm_{mode}_search",
                              extra=[f"print {CHECK}"])
                print(f"# {mode}: search steps (code, sat_ok) {c['sar']}", flush=True)
            t, w = c["wave"]
            t_end = c["t_seg"][-1] * 1e-9
            ph = core_phase(t, w, mode, t_end - SPAN / vco.RATE[mode], t_end)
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
                f"sar_last_edge_{mode}_ns": c["sar_edge"] * 1e9,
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
    for k, v in figures.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
