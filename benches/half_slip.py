"""Command bench `bbpd_window` (second review of the plan, case 3: a half-cycle slip of the VCO
must show on a window sampler; the phase moves of lock must not). Runs benches/bbpd_window.sp at
the corner and prints its figures: the window W at the samplers for each mode and `errors`, the
wrong flag readings for div_clk edges at +-40 / +-83 ps (6.0 GHz: lock moves <= Tvco/4 = 42 ps,
half a cycle is 83 ps) and +-60 / +-125 ps (4.0 GHz). The deck's thresholds are set for the tt
supply, so the bench runs at tt (its rows say so). Exits non-zero when the simulation fails or a
figure is missing.
"""
from __future__ import annotations

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import ngspice  # noqa: E402

FIGURES = ("w_hi_early_ps", "w_hi_late_ps", "w_lo_early_ps", "w_lo_late_ps", "errors")


def main() -> int:
    work = ngspice.run_folder("bbpd_window")
    try:
        figs = ngspice.run((ROOT / "benches" / "bbpd_window.sp").read_text(), work,
                           name="bbpd_window")
    except ngspice.SimError as exc:
        print(f"bbpd_window bench: {exc}", file=sys.stderr)
        return 1
    missing = [f for f in FIGURES if f not in figs]
    if missing:
        print(f"bbpd_window bench: no figure {', '.join(missing)}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {figs[name]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
