"""DTC sweep of the bang-bang detector (bbpd): delay from the ref_clk rising edge to the main
sampler's clock against dtc_c (fine 0) and dtc_f (at coarse 0, 15 and 31), at one corner.

It reads the range, the LSBs and monotonicity at tt, ss and ff. The bench is the plain deck
benches/bbpd_dtc.sp: the code pins step once a reference cycle through PWL sources (written by this
script with --write-deck), and the deck writes the reference pin and the three sampler clocks with
wrdata. This script runs it at the corner, finds the 50 % crossings and prints:

  range_ps          delay(coarse 31, fine 63) - delay(coarse 0, fine 0)
  coarse_lsb_ps     largest coarse step (fine 0)
  fine_lsb_ps       largest fine step (at each coarse code swept)
  fine_over_coarse  smallest fine range (over the coarse codes swept) / largest coarse step
  monotonic         1 when every coarse and every fine step is positive, else 0
  code_memory_ps    first cycle after a code jump against the next cycle at that code
  div_path_ps       div_clk pin to the main branch's sampler input (dm, 50 %), mode_hi high
  w_hi_early_ps ... window at the branch level: early - main and main - late branch delay of the
                    div_clk rising edge (dm, de, dl at 50 %), mode_hi high and low

At tt it writes benches/tables/dtc_tt.csv (delay against code). Usage:

  cd /work/main && PYTHONPATH=. python3 benches/dtc.py --corner tt
  PYTHONPATH=. python3 benches/dtc.py --write-deck        # regenerate benches/bbpd_dtc.sp
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import numpy as np

from model import ngspice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "bbpd_dtc.sp"
TABLE = ROOT / "benches" / "tables" / "dtc_tt.csv"

T_REF = 4e-9          # 250 MHz reference
T0 = 1e-9             # first rising edge of the reference source
T_EDGE = 30e-12       # div_clk source edges: 30 ps
T_REF_EDGE = 50e-12   # reference: 0 to vdd, 50 ps edges, 50 % duty, through 50 ohm
T_CODE = 50e-12       # code bit edges (logic over 150 um)
WARM = 2              # cycles at code 0 before the sweep
FINE_AT = (0, 15, 31)  # coarse codes at which the fine segment is swept
N_MODE = 3            # cycles a mode at the end for the clock-level window


def sequence() -> list[tuple[int, int, int, str]]:
    """(coarse, fine, mode_hi, kind) for each reference cycle of the run. kind: "w" warm-up,
    "c" coarse sweep, "s" settling cycle after a code jump (read for code_memory_ps only),
    "f" fine sweep, "m" window cycles."""
    seq = [(0, 0, 1, "w")] * WARM
    seq += [(c, 0, 1, "c") for c in range(32)]
    for c in FINE_AT:
        seq += [(c, 0, 1, "s")]
        seq += [(c, f, 1, "f") for f in range(64)]
    seq += [(16, 32, 1, "m")] * N_MODE + [(16, 32, 0, "m")] * N_MODE
    return seq


def pwl(levels: list[int]) -> str:
    """PWL text of a logic pin that takes levels[n] from 1 ns before reference edge n."""
    pts = [(0.0, levels[0])]
    for n in range(1, len(levels)):
        if levels[n] != levels[n - 1]:
            t = T0 + n * T_REF - 1e-9
            pts += [(t, levels[n - 1]), (t + T_CODE, levels[n])]
    body = " ".join(f"{t * 1e9:.4f}n {'{vdd}' if v else '0'}" for t, v in pts)
    # wrap for readability
    words, lines, cur = body.split(" "), [], []
    for i in range(0, len(words), 2):
        cur += words[i:i + 2]
        if len(cur) >= 16:
            lines.append(" ".join(cur))
            cur = []
    if cur:
        lines.append(" ".join(cur))
    return "pwl(" + "\n+ ".join(lines) + ")"


def deck_text() -> str:
    seq = sequence()
    n = len(seq)
    t_stop = T0 + n * T_REF
    lines = [
        "* bench: bbpd DTC sweep -- delay from the ref_clk rising edge to the main sampler clock",
        "* against dtc_c (fine 0) and dtc_f (coarse 0, 15, 31); the codes step once a reference",
        "* cycle (1 ns before each rising edge). Written by benches/dtc.py --write-deck; run by",
        "* benches/dtc.py --corner CORNER, which reads the wrdata file and prints the figures.",
        f"* cycles: {WARM} warm-up at code 0, 32 coarse (fine 0), 1 settling + 64 fine at each "
        f"coarse of {', '.join(map(str, FINE_AT))},",
        f"* then {N_MODE} at coarse 16 fine 32 with mode_hi high and {N_MODE} with it low "
        "(window branches on the div_clk side).",
        ".include header.spice",
        ".include cells.spice",
        "Vdd vdd 0 {vdd}",
        "* ref_clk: 0 to vdd, 50 ps edges, 50 % duty, through 50 ohm and 100 um of wire (20 fF at",
        "* 0.2 fF/um)",
        f"Vref refsrc 0 pulse(0 {{vdd}} {T0 * 1e9:.3f}n 50p 50p {(T_REF / 2 - T_REF_EDGE) * 1e9:.3f}n "
        f"{T_REF * 1e9:.0f}n)",
        "Rref refsrc ref_clk 50",
        "Cref ref_clk 0 20f",
        "* div_clk: a 250 MHz clock rising 1.5 ns after each reference edge (sampler activity, and",
        "* the div-side window branches the figures w_* time); 30 ps edges behind 100 ohm and 100 um",
        f"Vdiv divsrc 0 pulse(0 {{vdd}} {(T0 + 1.5e-9) * 1e9:.3f}n 30p 30p "
        f"{(T_REF / 2 - T_EDGE) * 1e9:.3f}n {T_REF * 1e9:.0f}n)",
        "Rdiv divsrc div_clk 100",
        "Cdiv div_clk 0 20f",
    ]
    for b in range(4, -1, -1):
        lines.append(f"Vc{b} dtc_c{b} 0 " + pwl([(c >> b) & 1 for c, f, m, k in seq]))
    for b in range(5, -1, -1):
        lines.append(f"Vf{b} dtc_f{b} 0 " + pwl([(f >> b) & 1 for c, f, m, k in seq]))
    lines.append("Vmode mode_hi 0 " + pwl([m for c, f, m, k in seq]))
    lines += [
        "* outputs into the 150 um lines to the logic (30 fF each)",
        "Cbb bb_late 0 30f",
        "Cwe win_early 0 30f",
        "Cwl win_late 0 30f",
        "Xdut ref_clk div_clk dtc_c4 dtc_c3 dtc_c2 dtc_c1 dtc_c0 dtc_f5 dtc_f4 dtc_f3 dtc_f2 dtc_f1 "
        "dtc_f0 mode_hi bb_late win_early win_late vdd 0 bbpd",
        "* trap, reltol 1e-4, steps bounded at 5 ps: fine steps then agree with a 2 ps bound within",
        "* ~0.03 ps (runs build/runs/bbpd/acc_A, acc_D); looser settings moved them by 0.1 to 0.6 ps",
        ".option method=trap reltol=1e-4",
        f".tran 5p {t_stop * 1e9:.3f}n 0 5p",
        ".control",
        "save ref_clk div_clk xdut.clk xdut.dl xdut.dm xdut.de",
        "run",
        "wrdata dtc_wave.txt v(ref_clk) v(xdut.clk) v(div_clk) v(xdut.dl) v(xdut.dm) v(xdut.de)",
        f"echo \"cycles = {n}\"",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def rising(t: np.ndarray, v: np.ndarray, level: float) -> np.ndarray:
    """Times of the rising crossings of LEVEL, linearly interpolated."""
    i = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def after(edges: np.ndarray, t: float) -> float:
    k = np.searchsorted(edges, t)
    if k >= len(edges) or edges[k] - t > T_REF:
        raise ngspice.SimError(f"no sampler clock edge within a period after {t * 1e9:.3f} ns")
    return float(edges[k])


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="tt", choices=sorted(ngspice.CORNERS))
    ap.add_argument("--write-deck", action="store_true", help="regenerate benches/bbpd_dtc.sp and stop")
    args = ap.parse_args()
    if args.write_deck:
        DECK.write_text(deck_text())
        print(f"wrote {DECK.relative_to(ROOT)}")
        return 0
    coarse_d, fine_d, out, work = sweep(args.corner)
    for k, v in out.items():
        print(f"{k} = {v:.4g}")
    if args.corner == "tt":
        write_table(coarse_d, fine_d, work)
    return 0


def sweep(corner: str | None, folder: str | None = None):
    """Run the DTC deck at the corner (None: signoff's header when present) and return
    (coarse delays {c: s}, fine delays {(c, f): s}, figures, run folder)."""
    deck = DECK.read_text()
    if deck != deck_text():
        raise SystemExit("benches/bbpd_dtc.sp differs from this script's sequence: run --write-deck")
    corner_name = corner or ngspice.current_corner()
    work = ngspice.run_folder(folder or f"bbpd/dtc_{corner_name}")
    figs = ngspice.run(deck, work, corner=corner, name="bbpd_dtc")
    seq = sequence()
    if int(figs.get("cycles", -1)) != len(seq):
        raise ngspice.SimError("the deck did not finish its cycles")
    t, waves = ngspice.read_wrdata(work / "dtc_wave.txt")
    half = (ngspice.CORNERS[corner]["vdd"] if corner else ngspice.current_vdd()) / 2
    er, em, ediv, edl, edm, ede = (rising(t, v, half) for v in waves)
    if len(er) < len(seq):
        raise ngspice.SimError(f"{len(er)} reference edges for {len(seq)} cycles")
    coarse_d, fine_d, settle, w_early, w_late, ddiv = {}, {}, {}, {1: [], 0: []}, {1: [], 0: []}, []
    first_mode = {m: next(n for n, x in enumerate(seq) if x[3] == "m" and x[2] == m) for m in (1, 0)}
    for n, (c, f, m, kind) in enumerate(seq):
        if kind == "w":
            continue
        tm = after(em, er[n])
        if kind == "m":
            if n == first_mode[m]:
                continue          # first cycle after a mode change: settling of the switched C
            td = after(ediv, er[n])
            tdm = after(edm, td)
            w_early[m].append(after(ede, td) - tdm)
            w_late[m].append(tdm - after(edl, td))
            if m:
                ddiv.append(tdm - td)
        elif kind == "c":
            coarse_d[c] = tm - er[n]
        elif kind == "s":
            settle[c] = tm - er[n]
        else:
            fine_d[(c, f)] = tm - er[n]
    ps = 1e12
    coarse = np.array([coarse_d[c] for c in range(32)]) * ps
    dc = np.diff(coarse)
    fine = {c: np.array([fine_d[(c, f)] for f in range(64)]) * ps for c in FINE_AT}
    df = np.concatenate([np.diff(fine[c]) for c in FINE_AT])
    fine_range = min(fine[c][-1] - fine[c][0] for c in FINE_AT)
    out = {
        "range_ps": (fine_d[(31, 63)] - coarse_d[0]) * ps,
        "coarse_lsb_ps": dc.max(),
        "coarse_lsb_min_ps": dc.min(),
        "fine_lsb_ps": df.max(),
        "fine_lsb_min_ps": df.min(),
        "fine_range_ps": fine_range,
        "fine_over_coarse": fine_range / dc.max(),
        "monotonic": int(dc.min() > 0 and df.min() > 0),
        # a code jump's first cycle against the next one at the same code: the DTC's memory
        "code_memory_ps": max(abs(settle[c] - fine_d[(c, 0)]) for c in FINE_AT) * ps,
        "delay_min_ps": coarse_d[0] * ps,
        "delay_max_ps": fine_d[(31, 63)] * ps,
        "div_path_ps": np.mean(ddiv) * ps,
        "w_hi_early_ps": np.mean(w_early[1]) * ps,
        "w_hi_late_ps": np.mean(w_late[1]) * ps,
        "w_lo_early_ps": np.mean(w_early[0]) * ps,
        "w_lo_late_ps": np.mean(w_late[0]) * ps,
    }
    return coarse_d, fine_d, out, work


def write_table(coarse_d: dict, fine_d: dict, work: Path) -> None:
    """benches/tables/dtc_tt.csv: delay against code at tt."""
    ps = 1e12
    rows = [f"coarse,{c},0,{coarse_d[c] * ps:.3f}" for c in range(32)]
    rows += [f"fine,{c},{f},{fine_d[(c, f)] * ps:.3f}" for c in FINE_AT for f in range(64)]
    TABLE.write_text("\n".join([
        "# bbpd DTC: delay from the ref_clk rising edge (pin, 50 %) to the main sampler clock "
        "(50 %), mode_hi high",
        "# generator: benches/dtc.py --corner tt (deck benches/bbpd_dtc.sp, analog/bbpd.sp)",
        f"# run: {work.relative_to(ROOT) if work.is_relative_to(ROOT) else work}, corner tt "
        "(vdd 1.2 V, 25 C)",
        "# rows: sweep coarse = coarse 0..31 at fine 0; sweep fine = fine 0..63 at coarse "
        + ", ".join(map(str, FINE_AT)) + " (each after one settling cycle at its fine 0)",
        "sweep,coarse,fine,delay_ps",
        *rows, ""]))
    print(f"# wrote {TABLE.relative_to(ROOT)}")


if __name__ == "__main__":
    sys.exit(main())
