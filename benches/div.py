"""Run the bias, divider and output-buffer benches at one corner and print their figures.

    cd /work/main && PYTHONPATH=. python3 benches/div.py [--corner tt] [--temp T] [--jobs 2] [BENCH ...]
    PYTHONPATH=. python3 benches/div.py --corner ff --temp 125 --vdd 1.14 [--passives wcs] BENCH ...

Each bench is a plain ngspice deck under benches/ (bias_beta_op for bias_beta, div_cml_* for
div2_cml, div_tspc_*, div_chain_*, div_tank_loads, outbuf_cml_*); each runs in its own folder
build/runs/div/<bench>_<corner>[_<temp>] (or under $SIGNOFF_DIR), one thread a run, at most
--jobs runs at once. --temp overrides the corner's temperature (the other end: ss at -40 C, ff
at 125 C). --vdd and --passives (typ, wcs or bcs: the resistor and capacitor corner) cross the
corner for one-off runs: the deck then includes crossed_header.spice, written beside it, and the
run folder names them. Any deck under benches/ that includes header.spice and cells.spice runs by
its name (bbpd_decide, inj_pulse). Figures print as 'bench.name = number'. Exits non-zero if any
bench fails (a failed measure is an ngspice error).
"""
from __future__ import annotations

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from model import ngspice

BENCHES = ["bias_beta_op", "div_cml_tran", "div_cml_fmax", "div_tspc_812_tran", "div_tspc_812_fmax",
           "div_tspc_812_start", "div_tspc_4_tran", "div_chain_tran", "div_tank_loads", "outbuf_cml_tran"]
HERE = Path(__file__).resolve().parent


def run_bench(bench: str, corner: str, temp: float | None = None, vdd: float | None = None,
              passives: str | None = None) -> tuple[str, dict | str]:
    deck = (HERE / f"{bench}.sp").read_text()
    folder = f"div/{bench}_{corner}" + ("" if temp is None else f"_{temp:g}")
    folder += ("" if vdd is None else f"_{vdd:g}V") + ("" if passives is None else f"_rc{passives}")
    try:
        work = ngspice.run_folder(folder)
        if vdd is not None or passives is not None:
            if ".include header.spice" not in deck:
                raise ngspice.SimError(f"{bench}.sp does not include header.spice")
            (work / "crossed_header.spice").write_text(ngspice.crossed_header(corner, temp, vdd, passives))
            deck = deck.replace(".include header.spice", ".include crossed_header.spice")
        return bench, ngspice.run(deck, work, corner=corner, temp=temp)
    except ngspice.SimError as exc:
        return bench, str(exc)


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("benches", nargs="*", default=BENCHES)
    ap.add_argument("--corner", default="tt", choices=sorted(ngspice.CORNERS))
    ap.add_argument("--temp", type=float, default=None, help="temperature in C (default: the corner's)")
    ap.add_argument("--jobs", type=int, default=2, help="ngspice runs at once (machine rule: 2)")
    ap.add_argument("--vdd", type=float, default=None, help="supply in V (default: the corner's)")
    ap.add_argument("--passives", default=None, choices=["typ", "wcs", "bcs"],
                    help="resistor and capacitor corner (default: the corner's)")
    args = ap.parse_args()
    failed = 0
    with ThreadPoolExecutor(max(1, min(args.jobs, 2))) as pool:
        for bench, res in pool.map(lambda b: run_bench(b, args.corner, args.temp, args.vdd,
                                                       args.passives), args.benches):
            if isinstance(res, str):
                failed += 1
                print(f"{bench}: FAILED: {res}")
                continue
            for name, value in res.items():
                if name.islower() and "_" in name:      # figures, not the raw meas lines
                    print(f"{bench}.{name} = {value:.6g}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
