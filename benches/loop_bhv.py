"""The whole loop on behavioural blocks, at 6.0 and 4.0 GHz: a fast bench (Ditmo issue "The whole
loop", step 1). For each mode: two free-running runs place the coarse code for the target by
linear interpolation and two secant runs refine it (the deck's own frequency, at the deck's own
step: Ditmo architecture, "Transistor loop bench and CI time"), then a run with
injection on measures the lock error over the last 20 reference cycles.

    python3 benches/loop_bhv.py            prints lock_hi_ppm, lock_lo_ppm and the placements
"""
from __future__ import annotations

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import measure, ngspice  # noqa: E402

FREF = 250e6
MODES = {"hi": dict(mode_hi=1, ndiv=24, wpulse="67p"),     # 0.4 Tvco at 6.0 GHz
         "lo": dict(mode_hi=0, ndiv=16, wpulse="100p")}    # 0.4 Tvco at 4.0 GHz
STEPS_A_CYCLE = 50                                         # frequency runs (kit notes)
N_REF = 40                                                 # reference cycles a run


def run(mode: str, tag: str, coarse: float, ron: str) -> tuple[float, float]:
    """One deck run; returns (free-running frequency over the last 20 cycles, lock error ppm)."""
    p = dict(MODES[mode], ron=ron, coarse=f"{coarse:.4f}", tdtc="100p", s0=63)
    f_target = p["ndiv"] * FREF
    p["tstep"] = f"{1 / (f_target * STEPS_A_CYCLE):.4e}"
    p["tstop"] = f"{(N_REF + 1) / FREF:.4e}"
    deck = (ROOT / "benches" / "loop_bhv.sp").read_text()
    deck = deck.replace(".param PARAMS", ".param " + " ".join(f"{k}={v}" for k, v in p.items()))
    work = ngspice.run_folder(f"loop_bhv/{mode}_{tag}")
    ngspice.run(deck, work, cells=[])
    t, v = measure.read_waveform(work / "vout.txt")
    tr, vr = measure.read_waveform(work / "ref.txt")
    vco = measure.edges(t, v, 0.0)
    ref = measure.edges(tr, vr, 0.6)
    tail = vco[vco > ref[-21]]
    return measure.freq_count(tail), measure.lock_ppm(vco, ref, p["ndiv"])


def place(mode: str) -> tuple[float, float]:
    """Coarse code for the target: two free-running runs (injection off) and one secant step
    from the nearer; returns (code, free-running frequency there)."""
    target = MODES[mode]["ndiv"] * FREF
    codes = (12.0, 19.0)
    with ThreadPoolExecutor(2) as ex:
        (f1, _), (f2, _) = ex.map(lambda c: run(mode, f"free{c:g}", c, "1e9"), codes)
    slope = (f2 - f1) / (codes[1] - codes[0])
    code = codes[0] + (target - f1) / slope
    f3, _ = run(mode, "free_a", code, "1e9")
    code2 = code + (target - f3) / slope
    f4, _ = run(mode, "free_b", code2, "1e9")
    print(f"{mode}: free-running {f1 / 1e9:.5f} GHz at coarse {codes[0]:g}, "
          f"{f2 / 1e9:.5f} at {codes[1]:g}, {f3 / 1e9:.5f} at {code:.3f}, "
          f"{f4 / 1e9:.5f} at {code2:.3f}: placed {code2:.3f}, df {(f4 - target) / 1e6:+.2f} MHz")
    return code2, f4


def main() -> int:
    out = {}
    for mode in MODES:
        code, _ = place(mode)
        _, ppm = run(mode, "locked", code, "15")
        out[mode] = ppm
    print(f"lock_hi_ppm = {out['hi']:.3f}")
    print(f"lock_lo_ppm = {out['lo']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
