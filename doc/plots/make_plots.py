"""Generator of the committed plots in doc/plots (small PNGs):

  tuning_tt.png  coarse-bank tuning curve, both modes, at fine 32 (fine 0 and 63 at coarse 16), from
                 the tuning.csv that the vco bench writes into its run folder
                 (python3 benches/vco.py --corner tt)
  lock_tt.png    the transistor loop's lock transient at tt: the time from each reference edge to
                 the next output edge (flat when locked), and the tracking code, from the locked run's folder of
                 the loop bench (python3 benches/loop.py --corner tt)

    python3 doc/plots/make_plots.py --vco build/runs/vco_tt_25 --loop build/runs/loop_tt/hi_locked

Each PNG names, in its title, the run folder it was drawn from.
"""
from __future__ import annotations

import argparse
import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
from model import measure  # noqa: E402

OUT = ROOT / "doc" / "plots"


def tuning(folder: Path) -> Path:
    rows = list(csv.DictReader(open(folder / "tuning.csv")))
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    for ax, mode, rate in zip(axes, ("hi", "lo"), (6.0, 4.0)):
        for fine in ("0", "32", "63"):
            pts = [(int(r["coarse"]), float(r["f_ac_ghz"])) for r in rows
                   if r["mode"] == mode and r["fine"] == fine]
            pts.sort()
            ax.plot([p[0] for p in pts], [p[1] for p in pts], marker=".", lw=1,
                    label=f"fine {fine} (AC)")
        tran = [(int(r["coarse"]), float(r["f_tran_ghz"])) for r in rows
                if r["mode"] == mode and r.get("f_tran_ghz")]
        if tran:
            ax.plot([p[0] for p in tran], [p[1] for p in tran], "ks", ms=4,
                    label="fine 32 (transient)")
        for k in (-1.5, 0, 1.5):
            ax.axhline(rate * (1 + k / 100), color="grey", lw=0.6, ls="-" if k == 0 else ":")
        ax.set_xlabel("coarse code")
        ax.set_ylabel("frequency (GHz)")
        ax.set_title(f"{rate:.1f} GHz mode", fontsize=9)
        ax.legend(fontsize=7)
    fig.suptitle(f"VCO tuning curves, tt ({folder.relative_to(ROOT)})", fontsize=9)
    fig.tight_layout()
    path = OUT / "tuning_tt.png"
    fig.savefig(path, dpi=90)
    return path


def lock(folder: Path) -> Path:
    t, v = measure.read_waveform(folder / "out.txt")
    e = measure.edges(t, v, 0.0)
    tr, vr = measure.read_waveform(folder / "clocks.txt", column=1)
    ref = measure.edges(tr, vr, vr.max() / 2)
    # phase of the output: its first rising edge after each reference edge, in ps; locked, it
    # stands still (the sawtooth repeats); a slip jumps by one VCO period
    k = np.searchsorted(e, ref)
    ok = k < e.size
    phase = (e[k[ok]] - ref[ok]) * 1e12
    tc, code = measure.read_waveform(folder / "code.txt", column=1)
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(8, 4), sharex=True)
    a1.plot(ref[ok] * 1e9, phase, ".-", lw=0.8)
    a1.set_ylabel("output edge after\nreference edge (ps)")
    a1.grid(alpha=0.3)
    # the split code from the d_cosim outputs (s6..s0 as voltages)
    bits = [measure.read_waveform(folder / "code.txt", column=k)[1] for k in range(1, 8)]
    vdd = max(b.max() for b in bits) or 1.0
    s = sum((b > vdd / 2).astype(int) << (6 - i) for i, b in enumerate(bits))
    a2.step(tc * 1e9, s, where="post")
    a2.set_ylabel("split fine code")
    a2.set_xlabel("time (ns)")
    a2.grid(alpha=0.3)
    fig.suptitle(f"Transistor loop lock transient at 6.0 GHz, tt ({folder.relative_to(ROOT)})",
                 fontsize=9)
    fig.tight_layout()
    path = OUT / "lock_tt.png"
    fig.savefig(path, dpi=90)
    return path


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--vco", type=Path, help="run folder of the vco bench at tt")
    ap.add_argument("--loop", type=Path, help="locked-run folder of the loop bench at tt")
    args = ap.parse_args()
    if args.vco:
        print(tuning(args.vco.resolve()))
    if args.loop:
        print(lock(args.loop.resolve()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
