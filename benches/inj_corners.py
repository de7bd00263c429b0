#!/usr/bin/env python3
"""Writes doc/injector_corners.md from the injector bench's tables (benches/tables/inj_prc_*.csv).

Each table's header holds its command, its start and end, the digests of the netlists it ran,
every figure of the run and the bounds it missed (benches/inj.py writes them). Tables whose
ref_buf_inj digest differs from the one in analog/ today are listed apart, as older runs.

    python3 benches/inj_corners.py
"""
from __future__ import annotations

import datetime
import hashlib
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "benches" / "tables"
DOC = ROOT / "doc" / "injector_corners.md"
ORDER = {"tt": 0, "ss": 1, "ff": 2}


def digest_of(text: str) -> str:
    m = re.search(r"(?ms)^\.subckt ref_buf_inj .*?^\.ends", text)
    return hashlib.sha1(m.group(0).encode()).hexdigest()[:12] if m else ""


def block_digest() -> str:
    return digest_of((ROOT / "analog" / "ref_buf_inj.sp").read_text())


def commits_of_block() -> dict:
    """Digest of ref_buf_inj's .subckt text at each commit that changed the file: its commit."""
    out = {}
    log = subprocess.run(["git", "log", "--format=%h", "--", "analog/ref_buf_inj.sp"], cwd=ROOT,
                         capture_output=True, text=True).stdout.split()
    for h in log:
        text = subprocess.run(["git", "show", f"{h}:analog/ref_buf_inj.sp"], cwd=ROOT,
                              capture_output=True, text=True).stdout
        out.setdefault(digest_of(text), h)
    return out


def read_table(path: Path) -> dict:
    meta = {"file": path.name, "fig": {}, "failed": None, "run": None, "cmd": None,
            "block": None, "header": None}
    for line in path.read_text().splitlines():
        if not line.startswith("#"):
            continue
        body = line[1:].strip()
        m = re.match(r"figure (\S+) = (\S+)$", body)
        if m:
            meta["fig"][m.group(1)] = float(m.group(2))
        elif body.startswith("ref_buf_inj netlist digest"):
            meta["block"] = body.split(":")[-1].strip()
        elif body.startswith("corner_header:"):
            meta["header"] = body.split(":", 1)[1].strip()
        elif body.startswith("run:"):
            meta["run"] = body[4:].strip()
        elif body.startswith("failed:"):
            meta["failed"] = body[7:].strip()
        elif "regenerate:" in body:
            meta["cmd"] = body.split("regenerate:", 1)[1].strip()
    return meta


def fmt(v, spec=".3f") -> str:
    return "-" if v is None else format(v, spec)


def rows_of(t: dict, commits: dict) -> list:
    f = t["fig"]
    h = dict(kv.split("=") for kv in t["header"].split()[1:])
    out = []
    for m in ("hi", "lo"):
        if f"inj.spread_{m}_rad" not in f:
            continue
        g = lambda k: f.get(f"inj.{k}")
        tp = max(g(f"template_pp_{m}_t1_ps") or 0, g(f"template_pp_{m}_t2_ps") or 0) or None
        out.append("| " + " | ".join([
            commits.get(t["block"], t["block"]),
            t["header"].split()[0], h["temp"], h["vdd"], h["passives"], m,
            fmt(g(f"tail_code_{m}"), ".0f"), fmt(g(f"free_{m}_ghz"), ".3f"),
            fmt(g(f"swing_{m}_vpk"), ".3f"),
            f"{fmt(g(f'zeros_{m}'), '.0f')} / {fmt(g(f'zero_{m}_rad'), '.2f')}",
            fmt(g(f"zero_slope_{m}"), ".3f"),
            f"{fmt(g(f'spread_{m}_rad'), '.3f')} ({fmt(g(f'prc_{m}_points'), '.0f')} pts)",
            fmt(g(f"fl_{m}_mhz"), ".2f"),
            fmt(g(f"drift_{m}_max_rad"), ".3f"),
            fmt(tp, ".2f"), fmt(g(f"template_{m}_ps_per_rad"), ".2f"),
            fmt(g(f"template_lock_err_{m}_ppm"), ".1f"),
            fmt(g(f"sat_margin_{m}_mv"), ".0f"),
            f"{fmt(g(f'pulse_{m}_n_ps'), '.1f')} / {fmt(g(f'pulse_on_vco_{m}_ps'), '.1f')}",
            fmt(g(f"power_{m}_mw"), ".2f")]) + " |")
    return out


def toggle_row(t: dict, commits: dict) -> str | None:
    f = t["fig"]
    if "inj.toggle_pulses" not in f:
        return None
    h = dict(kv.split("=") for kv in t["header"].split()[1:])
    g = lambda k: f.get(f"inj.toggle_{k}")
    return "| " + " | ".join([
        commits.get(t["block"], t["block"]), t["header"].split()[0], h["temp"], h["vdd"], h["passives"],
        f"{g('pulses'):.0f} / {g('expected'):.0f}", f"{g('skip_requests'):.0f}",
        f"{g('dropped_per_skip_min'):.0f} to {g('dropped_per_skip_max'):.0f}",
        f"{g('missing'):.0f} / {g('extra'):.0f}", f"{g('runts'):.0f}", f"{g('late'):.0f}",
        f"{g('hi_gnb1_delay_ps'):.0f}", f"{g('hi_gnb1_width_ps'):.1f} / {g('lo_gnb1_width_ps'):.1f}"
    ]) + " |"


def main() -> int:
    digest = block_digest()
    commits = commits_of_block()
    tables = [read_table(p) for p in sorted(TABLES.glob("inj_prc_*.csv"))]
    old = [t for t in tables if not (t["header"] and t["run"] and t["block"] in commits)]
    now = [t for t in tables if t["header"] and t["run"] and t["block"] in commits]
    key = lambda t: (ORDER.get(t["header"].split()[0], 9), t["file"])
    now.sort(key=key)
    if not now:
        print(f"no table of a committed ref_buf_inj under {TABLES}", file=sys.stderr)
        return 1
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    L = [
        "# Injector at the corners",
        "",
        f"Generated by `python3 benches/inj_corners.py` on {stamp} from the injector bench's tables",
        "(benches/tables/inj_prc_*.csv, each written by `benches/inj.py`; the command of each is listed",
        "below). Each row names the commit whose analog/ref_buf_inj.sp it ran (by the digest of the",
        f".subckt text in the table); the block in analog/ today is {commits.get(digest, digest)}'s.",
        "These runs are outside CI; the injector bench is not a sign-off bench.",
        "",
        "ref_buf_inj on the VCO (vco_core, coil_pair and bias_beta; benches/inj_vco.sp) and alone",
        "(benches/inj_pulse.sp, inj_cap.sp, inj_toggle.sp). The reference enters every deck as a 0 to",
        "vdd square wave with 50 ps edges and 50 % duty through 50 ohm; inj_en and skip through 50 ohm",
        "into 30 fF. Columns (benches/inj.py's docstring has the definitions):",
        "",
        "- tail: the tail code of the amplitude calibration (largest passing code less two),",
        "  injection off; f0, swing: free-running at coarse 14, fine 32/32 and that code.",
        "- zeros / stable at: zero crossings of g(theta) over a cycle and the stable zero's phase;",
        "  slope: dg/dtheta there. spread: max g - min g over 16 pulses, read at the next reference",
        "  edge; fL the one-sided lock range it gives; g drift: the change of g from 4 to 6 ns.",
        "- template: peak-to-peak edge error over the reference period (the larger tank), locked at",
        "  df = 0 over 40 reference periods with the first pulse at the stable zero, averaged over",
        "  the last 4; lock err: the run's own frequency error over those 4 periods.",
        "- sat margin: least vds - (vgs - vth) of the class-C devices while they conduct, locked.",
        "- pulse: sink gate pulse width alone / on the VCO; power of the block alone.",
        "",
        "| block | corner | T (C) | vdd | passives | mode | tail | f0 (GHz) | swing (V pk) | zeros / stable at (rad) "
        "| slope | spread (rad) | fL (MHz) | g drift (rad) | template pp (ps) | ps/rad | lock err (ppm) "
        "| sat margin (mV) | pulse alone / on VCO (ps) | power (mW) |",
        "|" + "---|" * 20,
    ]
    for t in now:
        L += rows_of(t, commits)
    tog = [r for r in (toggle_row(t, commits) for t in now) if r]
    if tog:
        L += ["", "## Enable and skip toggled after reference edges", "",
              "inj_toggle.sp: inj_en and skip change 0.20 to 0.30 ns after reference rising edges "
              "(three skip requests while enabled, one while disabled, two enable changes); every "
              "gate pulse of the four driven switches of both modes is matched to its reference edge.",
              "",
              "| block | corner | T (C) | vdd | passives | pulses / expected | skip requests | dropped per "
              "request | missing / extra | runts | late | delay ref to b1 gate (ps) | gate width hi / lo (ps) |",
              "|" + "---|" * 13]
        L += tog
    L += ["", "A dash: not run (`--no-template` or `--no-toggle`). The toggle case at tt 25 C ran block-alone",
          "(`--no-vco`, which writes no table): see doc/failures/inj-enable-not-retimed.md."]
    L += ["", "## Operating point", "",
          "inj_cap.sp opens with an operating point without rshunt: the low-mode MIM node cl and the",
          "delay node c in the high mode, cl in the low mode and with injection off (V).", "",
          "| block | corner | T (C) | vdd | passives | cl hi | c hi | cl lo | cl off |", "|" + "---|" * 9]
    for t in now:
        f, h = t["fig"], dict(kv.split("=") for kv in t["header"].split()[1:])
        if "inj.op_cl_hi_v" in f:
            L.append("| " + " | ".join([commits.get(t["block"], t["block"]), t["header"].split()[0],
                                        h["temp"], h["vdd"], h["passives"]]
                                       + [f"{f.get('inj.' + k, float('nan')):.3f}" for k in
                                          ("op_cl_hi_v", "op_c_hi_v", "op_cl_lo_v", "op_cl_off_v")])
                     + " |")
    L += ["", "## Runs", ""]
    for t in now:
        L.append(f"- `python3 benches/inj.py {t['cmd'].split('benches/inj.py', 1)[-1].strip()}` "
                 f"(block {commits.get(t['block'], t['block'])}): {t['run']}; bounds missed: "
                 f"{t['failed']} ({t['file']})")
    if old:
        L += ["", "Tables of an uncommitted or older ref_buf_inj netlist, left out above: "
              + ", ".join(t["file"] for t in old) + "."]
    DOC.write_text("\n".join(L) + "\n")
    print(f"wrote {DOC.relative_to(ROOT)}: {len(now)} runs of ref_buf_inj {digest}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
