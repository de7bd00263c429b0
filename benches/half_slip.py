"""Command bench `bbpd_window`: a half-cycle slip of the VCO must show on a window sampler, the
phase moves of lock must not. Runs benches/bbpd_window.sp at the corner, one ngspice run a mode, the
two side by side, and prints its figures: the window W at the samplers for each mode and `errors`,
the wrong flag readings for div_clk edges at +-40 / +-83 ps (6.0 GHz: lock moves <= Tvco/4 = 42 ps,
half a cycle is 83 ps) and +-60 / +-125 ps (4.0 GHz), with the bisections' bracket misses. Every
threshold of the deck is the run's own vdd / 2, so the bench runs at any corner. Each mode takes 12
transients from an operating point with the clocks high (20 reference cycles): a guess cycle that
places the brackets, 7 halvings of the main flip, 4 of the window flips run two by two with the
half-slip cycles in the first of them, and the bracket ends that no halving moved; each W is within
0.61 ps. It also prints the time points of both runs and the CPU milliseconds a time point. Exits
non-zero when a simulation fails or a figure is missing.

    python3 benches/half_slip.py [--corner ss] [--temp T]

Without --corner it runs at signoff's corner ($SIGNOFF_HEADER), else at tt.
"""
from __future__ import annotations

import argparse
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import ngspice  # noqa: E402

FIGURES = ("w_hi_early_ps", "w_hi_late_ps", "w_lo_early_ps", "w_lo_late_ps", "errors", "steps_hi",
           "steps_lo")
MODES = (("hi", 0), ("lo", 1))


def children_cpu_seconds() -> float:
    """CPU seconds of the ngspice runs this process has waited for."""
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    return kids.ru_utime + kids.ru_stime


def run_mode(deck: str, tag: str, m: int, corner: str | None, temp: float | None) -> dict:
    text = re.sub(r"(?m)^(\.param .*)\bm0=\S+ m1=\S+", rf"\g<1>m0={m} m1={m + 1}", deck)
    if f"m0={m} m1={m + 1}" not in text:
        raise ngspice.SimError("bbpd_window.sp: no parameters m0 and m1")
    folder = ngspice.run_folder(f"bbpd_window/{tag}")
    return ngspice.run(text, folder, corner=corner, temp=temp, name="bbpd_window")


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default=None, choices=sorted(ngspice.CORNERS))
    ap.add_argument("--temp", type=float, default=None)
    args = ap.parse_args()
    ngspice.report_cpu_minutes("bbpd_window", args.corner)
    deck = (ROOT / "benches" / "bbpd_window.sp").read_text()
    t0 = time.time()
    figs: dict[str, float] = {}
    with ThreadPoolExecutor(len(MODES)) as pool:
        jobs = [pool.submit(run_mode, deck, tag, m, args.corner, args.temp) for tag, m in MODES]
        for (tag, _), job in zip(MODES, jobs):
            try:
                res = job.result()
            except ngspice.SimError as exc:
                print(f"bbpd_window bench ({tag}): {exc}", file=sys.stderr)
                return 1
            if f"errors_{tag}" not in res:
                print(f"bbpd_window bench ({tag}): no figure errors_{tag}", file=sys.stderr)
                return 1
            figs.update({k: v for k, v in res.items() if k != "errors"})
    figs["errors"] = figs["errors_hi"] + figs["errors_lo"]
    if "steps_hi" in figs and "steps_lo" in figs:
        figs["steps"] = figs["steps_hi"] + figs["steps_lo"]
        figs["ms_per_step"] = children_cpu_seconds() * 1e3 / figs["steps"]
    missing = [f for f in FIGURES if f not in figs]
    if missing:
        print(f"bbpd_window bench: no figure {', '.join(missing)}", file=sys.stderr)
        return 1
    for name in FIGURES + ("flip_hi_ps", "flip_lo_ps", "steps", "ms_per_step", "vdd_v"):
        if name in figs:
            print(f"{name} = {figs[name]:.4g}")
    print(f"# {(time.time() - t0) / 60:.3g} minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
