"""The operating point of the whole transistor deck (benches/loop.sp) at one corner, codes and mode.

    python3 benches/loop_op.py --corner ff [--mode hi|lo] [--coarse N] [--split S] [--tail T]

The deck is built as benches/loop.py builds it (Bench.whole: the tracking filter in d_cosim, the
reference source, the codes), then cut to its transient operating point and two time steps, and
its .control block replaced by one that prints the operating point of the dividers' dynamic nodes
and of bbpd's gated capacitor nodes. The bench prints which convergence aids ngspice needed
(direct Newton, gmin stepping, source stepping, the transient operating point) and the time the
operating point took. No deck sets rshunt: the bench fails if the deck does. Codes default to
coarse 16, split 58, tail code 8; the VCO's slow nodes start at the operating point (no
calibration levels are read).
"""
from __future__ import annotations

import argparse
import os
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import ngspice  # noqa: E402
import loop  # noqa: E402

# nodes printed at the operating point: the dividers' dynamic nodes and bbpd's gated capacitors
NODES = (
    [f"xloop.xdiv.{n}" for n in ("px1", "pn1", "pn2", "px2", "p", "px3", "ck2", "y0", "f1m",
                                  "f1c", "s", "y2", "d0")]
    + [f"xloop.xlg.{n}" for n in ("f0n2", "y0", "f1n2", "y1")]
    + [f"xloop.xdq.{n}" for n in ("f0n2", "y0", "f1n2", "y1")]
    + [f"xloop.xpd.{n}" for n in ("cxl", "cxm", "cxe", "cl", "cm", "ce")]
    + ["xloop.div2_out", "ref_clk", "div_clk"]
)

CONTROL = """.control
run
echo "op_nodes_begin"
{prints}
echo "op_nodes_end"
quit
.endc
"""


class OpBench(loop.Bench):
    """Bench.whole's deck, run to its operating point only."""

    def _run(self, kind, deck, tag, tstep, tstop, logic, prio):
        if re.search(r"(?im)^\.options?\b.*\brshunt\b", deck):
            raise ngspice.SimError("the deck sets rshunt, which hides nodes with no DC path")
        deck = re.sub(r"\btstop=[-+0-9.eE]+", f"tstop={2 * tstep:.5e}", deck, count=1)
        prints = "\n".join(f"print v({n})[0]" for n in NODES)
        a, b = deck.index(".control"), deck.index(".endc") + len(".endc")
        deck = deck[:a] + CONTROL.format(prints=prints) + deck[b:]
        folder = ngspice.run_folder(f"{self.base}/{tag}")
        if logic:
            self.compile(logic[0], folder, logic[1])
        t0 = time.monotonic()
        try:
            ngspice.run(deck, folder, name=kind, timeout_s=self.timeout)
        finally:
            self.seconds = time.monotonic() - t0
        return folder


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="tt", choices=sorted(ngspice.CORNERS))
    ap.add_argument("--mode", default="hi", choices=("hi", "lo"))
    ap.add_argument("--coarse", type=int, default=16)
    ap.add_argument("--split", type=int, default=58)
    ap.add_argument("--tail", type=int, default=8)
    ap.add_argument("--timeout", type=int, default=900, help="seconds before the run is cut")
    ap.add_argument("--base", default=None, help="run folder name (default loop_op_CORNER)")
    args = ap.parse_args()
    os.environ["SIGNOFF_CORNER"] = args.corner
    bench = OpBench(args.base or f"loop_op_{args.corner}")
    bench.timeout = args.timeout
    tag = f"{args.mode}_c{args.coarse}_s{args.split}_t{args.tail}"
    print(f"# loop_op {args.corner} {tag}", flush=True)
    try:
        folder = bench.whole(tag, mode=args.mode, coarse=args.coarse, split=args.split,
                             tail=args.tail, steps=loop.FREQ_STEPS, cycles=1)
    except ngspice.SimError as exc:
        print(f"op_ok = 0\nop_seconds = {getattr(bench, 'seconds', float('nan')):.1f}")
        print(f"# {exc}")
        return 1
    log = (folder / "whole.log").read_text()
    aids = [name for name, pat in (("gmin_dynamic", r"dynamic gmin stepping"),
                                   ("gmin_true", r"true gmin stepping"),
                                   ("source", r"source stepping"),
                                   ("tran_op", r"transient op|Transient op"))
            if re.search(pat, log, re.I)]
    body = log[log.index("op_nodes_begin"):log.index("op_nodes_end")]
    for name, value in re.findall(r"v\((\S+)\)\[0\]\s*=\s*([-+0-9.eE]+)", body):
        print(f"# {name:24s} {float(value):8.4f} V")
    print(f"# convergence aids named in the log: {', '.join(aids) or 'none (direct Newton)'}")
    print(f"op_ok = 1\nop_seconds = {bench.seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
