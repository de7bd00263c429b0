"""Ditmo sizing tables: gm/ID of sg13_lv MOS, inverter delay and TSPC divide-by-2 limits.

Builds the tables the blocks are sized from out of ngspice runs through model.ngspice.run, one
corner a call (tt unless --corner is given), each deck in its own run folder under build/runs/tables/.

  gmid_nmos.csv, gmid_pmos.csv  W = 1 um, ng = 1, L = 0.13/0.26/0.5/1.0 um, |VDS| = 0.6 V, source on
                                bulk, |VGS| 0.2..1.2 V in 0.05 V steps: ID/W, gm/ID, fT, Cgg, Cdd.
                                ID from the operating point; gm, Cgg, Cdd from a 10 MHz small-signal
                                AC current (gm = Re(id)/vg, Cgg = Im(ig)/(w vg), Cdd = Im(id)/(w vd)),
                                so overlap, fringe and drain junction are all in.
  delay_inv.csv                 L = 0.13 um inverter Wn/Wp = 0.5/1.0 um x1, x2, x4 into 2..50 fF, its
                                input edge from a like inverter driven by a 30 ps ramp.
  delay_tspc.csv                9-transistor TSPC D flop (Yuan-Svensson) as divide-by-2, x1 and x2,
                                Q buffered by an inverter into 2, 5, 10 fF: toggle limit, clock-to-Q.

Usage: python3 benches/tables/make_tables.py [--corner tt]   (from the repository root)
"""
from __future__ import annotations

import argparse
import datetime
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from model import ngspice  # noqa: E402

HERE = Path(__file__).resolve().parent
RUNS = ROOT / "build" / "runs" / "tables"
COMMAND = "python3 benches/tables/make_tables.py"

L_UM = [0.13, 0.26, 0.5, 1.0]
VGS = [round(0.2 + 0.05 * k, 3) for k in range(21)]      # 0.2 .. 1.2 V
VDS = 0.6
F_AC = 10e6                                               # low enough that rg (100 ohm) is invisible

INV_SCALE = [1, 2, 4]
INV_WN, INV_WP = 0.5, 1.0                                 # um at scale 1, L = 0.13 um
LOADS_INV_FF = [2, 5, 10, 20, 50]
RAMP_PS = 30.0

TSPC_SCALE = [1, 2]
LOADS_TSPC_FF = [2, 5, 10]
F_TSPC_GHZ = [float(f) for f in range(2, 31)]             # coarse input grid, 2 .. 30 GHz
F_TSPC_RES_GHZ = 0.125                                    # then bisected to this resolution
F_CKQ_GHZ = 2.0                                           # clock-to-Q measured at this input rate


def vdd_of(corner: str) -> float:
    return ngspice.CORNERS[corner]["vdd"]


def header_lines(corner: str, what: str) -> str:
    return "\n".join([
        f"# {what}",
        "# generator: benches/tables/make_tables.py (Ditmo sizing tables)",
        f"# corner: {corner} (vdd {vdd_of(corner)} V, {ngspice.CORNERS[corner]['temp']} C), "
        "ngspice with the kit's PSP103 OSDI models, sg13_lv devices",
        f"# regenerate: {COMMAND} --corner {corner}",
        f"# date: {datetime.date.today().isoformat()}",
    ]) + "\n"


def write_csv(name: str, corner: str, what: str, columns: list[str], rows: list[list]) -> None:
    lines = [header_lines(corner, what) + ",".join(columns)]
    for r in rows:
        lines.append(",".join(x if isinstance(x, str) else f"{x:.4g}" for x in r))
    (HERE / name).write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------- gm/ID ----------------------------
def gmid_table(kind: str, corner: str) -> list[list]:
    """One op and one AC run holding every (L, VGS) point as its own device pair.

    Copy a of each point carries the AC drive on its gate (gm, Cgg); copy b on its drain (Cdd).
    PMOS are run with source and bulk at 0 and negative gate and drain: magnitudes are tabled.
    """
    sgn = 1.0 if kind == "nmos" else -1.0
    dev = f"sg13_lv_{kind}"
    net, ctl = [f"* gm/ID sweep of {dev}, W = 1 um, ng = 1", ".include header.spice"], []
    pts = []
    for il, l in enumerate(L_UM):
        for iv, v in enumerate(VGS):
            p = f"{il}_{iv}"
            pts.append((il, iv, l, v, p))
            net += [
                f"XA{p} da{p} ga{p} 0 0 {dev} w=1u l={l}u ng=1",
                f"VGA{p} ga{p} 0 dc {sgn * v} ac 1",
                f"VDA{p} da{p} 0 dc {sgn * VDS}",
                f"XB{p} db{p} gb{p} 0 0 {dev} w=1u l={l}u ng=1",
                f"VGB{p} gb{p} 0 dc {sgn * v}",
                f"VDB{p} db{p} 0 dc {sgn * VDS} ac 1",
            ]
    saves = " ".join(f"vga{p}#branch vda{p}#branch vdb{p}#branch" for *_, p in pts)
    ctl += [".control", f"save {saves}", "op"]
    for *_, p in pts:
        ctl += [f"let id_{p} = abs(vda{p}#branch)", f'echo "id_{p} = $&id_{p}"']
    ctl += [f"ac lin 1 {F_AC:g} {F_AC:g}", f"let w = 2*pi*{F_AC:g}"]
    for *_, p in pts:
        ctl += [
            f"let gm_{p} = abs(real(vda{p}#branch))", f'echo "gm_{p} = $&gm_{p}"',
            f"let cgg_{p} = abs(imag(vga{p}#branch))/w", f'echo "cgg_{p} = $&cgg_{p}"',
            f"let cdd_{p} = abs(imag(vdb{p}#branch))/w", f'echo "cdd_{p} = $&cdd_{p}"',
        ]
    ctl += ["quit", ".endc", ".end"]
    fig = ngspice.run("\n".join(net + ctl) + "\n", RUNS / f"gmid_{kind}", corner=corner, cells=[],
                      name=f"gmid_{kind}")
    rows = []
    for il, iv, l, v, p in pts:
        for key in ("id", "gm", "cgg", "cdd"):
            if f"{key}_{p}" not in fig:
                raise ngspice.SimError(f"gmid_{kind}: no figure {key}_{p}")
        i_d, gm, cgg, cdd = (fig[f"{k}_{p}"] for k in ("id", "gm", "cgg", "cdd"))
        rows.append([l, v, i_d * 1e6, gm / i_d, gm / (2 * math.pi * cgg) / 1e9, cgg * 1e15, cdd * 1e15])
    return rows


# ---------------------------------------------------------------- inverter delay -------------------
def inverter(name: str, a: str, y: str, vdd: str, k: float) -> str:
    return (f"X{name}n {y} {a} 0 0 sg13_lv_nmos w={INV_WN * k}u l=0.13u ng=1\n"
            f"X{name}p {y} {a} {vdd} {vdd} sg13_lv_pmos w={INV_WP * k}u l=0.13u ng=1\n")


def crossings(t, v, level, rising):
    """Times where v crosses level (linear interpolation), rising or falling."""
    s = v - level
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) if rising else (s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[idx] + (t[idx + 1] - t[idx]) * (-s[idx]) / (s[idx + 1] - s[idx])


def first_after(times, t0):
    later = times[times > t0]
    if not len(later):
        raise ngspice.SimError("expected edge missing")
    return later[0]


def delay_inv_table(corner: str) -> list[list]:
    """Ramp -> driver inverter (same size) -> DUT inverter -> C load; DUT on its own supply."""
    vdd = vdd_of(corner)
    per, tr = 2e-9, RAMP_PS * 1e-12 / 0.8          # 30 ps 10-90 % edge: 0-100 % time 37.5 ps
    net = ["* inverter delay table", ".include header.spice", "Vdd vdd 0 {vdd}",
           f"Vin in 0 pulse(0 {{vdd}} 0.5n {tr:g} {tr:g} {per / 2 - tr:g} {per:g})"]
    cases = []
    for k in INV_SCALE:
        for c in LOADS_INV_FF:
            p = f"{k}_{c}"
            cases.append((k, c, p))
            net += [inverter(f"d{p}", "in", f"a{p}", "vdd", k).strip(),
                    inverter(f"u{p}", f"a{p}", f"y{p}", f"vu{p}", k).strip(),
                    f"Vu{p} vu{p} 0 {{vdd}}", f"CL{p} y{p} 0 {c}f"]
    vecs = " ".join(f"v(a{p}) v(y{p}) i(vu{p})" for *_, p in cases)
    net += [".control", f"save {' '.join(f'a{p} y{p} vu{p}#branch' for *_, p in cases)}",
            "tran 0.5p 4.5n 0 0.5p", f"wrdata inv.txt {vecs}", "quit", ".endc", ".end"]
    wd = RUNS / "delay_inv"
    ngspice.run("\n".join(net) + "\n", wd, corner=corner, cells=[], name="delay_inv")
    t, cols = ngspice.read_wrdata(wd / "inv.txt")
    rows = []
    t0 = 0.5e-9 + per                              # second input cycle: input rises at t0
    for j, (k, c, p) in enumerate(cases):
        a, y, i = cols[3 * j], cols[3 * j + 1], cols[3 * j + 2]
        half = vdd / 2
        a_fall = first_after(crossings(t, a, half, False), t0)      # driver output falls
        y_rise = first_after(crossings(t, y, half, True), a_fall)
        a_rise = first_after(crossings(t, a, half, True), a_fall)
        y_fall = first_after(crossings(t, y, half, False), a_rise)
        tpr, tpf = y_rise - a_fall, y_fall - a_rise
        m = (t >= t0) & (t <= t0 + per)
        e_cycle = -vdd * np.trapezoid(i[m], t[m]) if hasattr(np, "trapezoid") else \
            -vdd * np.trapz(i[m], t[m])
        rows.append([k, INV_WN * k, INV_WP * k, c, tpr * 1e12, tpf * 1e12, (tpr + tpf) / 2 * 1e12,
                     e_cycle / 2 * 1e15])
    return rows


# ---------------------------------------------------------------- TSPC divide-by-2 -----------------
def tspc_div2(p: str, ck: str, q: str, k: float) -> str:
    """Yuan-Svensson positive-edge TSPC D flop (9 T), D = qb: a divide-by-2; q = inverter of qb.

    The 9-T flop's last stage gives the complement of D, so the toggle feedback is qb -> D; the
    inverter buffers qb into q and the load (its input is part of the loop's load).
    NMOS 0.5 um x k, PMOS 1.0 um x k, all L = 0.13 um.
    """
    n, pw = 0.5 * k, 1.0 * k
    return "\n".join([
        f"X{p}m1 x{p} qb{p} vdd vdd sg13_lv_pmos w={pw}u l=0.13u",     # stage 1: D-gated pull-up
        f"X{p}m2 n1{p} {ck} x{p} vdd sg13_lv_pmos w={pw}u l=0.13u",    # clock-gated, transparent at ck low
        f"X{p}m3 n1{p} qb{p} 0 0 sg13_lv_nmos w={n}u l=0.13u",         # n1 = not D
        f"X{p}m4 n2{p} {ck} vdd vdd sg13_lv_pmos w={pw}u l=0.13u",     # stage 2: precharge at ck low
        f"X{p}m5 n2{p} n1{p} y{p} 0 sg13_lv_nmos w={n}u l=0.13u",      # evaluate: n2 = D at ck rise
        f"X{p}m6 y{p} {ck} 0 0 sg13_lv_nmos w={n}u l=0.13u",
        f"X{p}m7 qb{p} n2{p} vdd vdd sg13_lv_pmos w={pw}u l=0.13u",    # stage 3: n-latch, qb = not D
        f"X{p}m8 qb{p} {ck} z{p} 0 sg13_lv_nmos w={n}u l=0.13u",
        f"X{p}m9 z{p} n2{p} 0 0 sg13_lv_nmos w={n}u l=0.13u",
        inverter(f"o{p}", f"qb{p}", q, "vdd", k).strip(),              # output inverter, x k unit
    ])


def tspc_deck(f_ghz: float, corner: str) -> tuple[str, list]:
    per = 1e-9 / f_ghz
    tr = min(RAMP_PS * 1e-12, per / 4) / 0.8
    ncyc = 20
    net = [f"* TSPC divide-by-2 at {f_ghz} GHz", ".include header.spice", "Vdd vdd 0 {vdd}",
           f"Vck ck0 0 pulse(0 {{vdd}} {per / 2:g} {tr:g} {tr:g} {per / 2 - tr:g} {per:g})"]
    cases = []
    for k in TSPC_SCALE:
        for c in LOADS_TSPC_FF:
            p = f"t{k}_{c}"
            cases.append((k, c, p))
            # clock buffer: inverter of twice the flop's unit (1.0/2.0 um x k), 30 ps ramp in
            net += [inverter(f"b{p}", "ck0", f"ck{p}", "vdd", 2 * k).strip(),
                    tspc_div2(p, f"ck{p}", f"q{p}", k), f"CL{p} q{p} 0 {c}f"]
    # Initial state: qb low so every flop starts the same way.
    net += [".ic " + " ".join(f"v(qb{p})=0" for *_, p in cases)]
    step = per / 50                                # 50 steps a cycle
    vecs = " ".join(f"v(ck{p}) v(q{p})" for *_, p in cases)
    net += [".control", f"save {' '.join(f'ck{p} q{p}' for *_, p in cases)}",
            f"tran {step:g} {ncyc * per + per / 2:g} 0 {step:g}", f"wrdata tspc.txt {vecs}",
            "quit", ".endc", ".end"]
    return "\n".join(net) + "\n", cases


def tspc_run(f_ghz: float, corner: str):
    deck, cases = tspc_deck(f_ghz, corner)
    wd = RUNS / f"tspc_{f_ghz:g}"
    ngspice.run(deck, wd, corner=corner, cells=[], name="tspc")
    t, cols = ngspice.read_wrdata(wd / "tspc.txt")
    return t, cols, cases


def tspc_toggles(t, ck, q, f_ghz, vdd) -> bool:
    """Divides by 2 over the last 16 input cycles: 8 q edges each way, full swing, period 2 T."""
    per = 1e-9 / f_ghz
    m = t >= t[-1] - 16 * per
    up = crossings(t[m], q[m], vdd / 2, True)
    down = crossings(t[m], q[m], vdd / 2, False)
    if len(up) != 8 or len(down) != 8:
        return False
    if q[m].max() < 0.9 * vdd or q[m].min() > 0.1 * vdd:
        return False
    return bool(np.all(np.abs(np.diff(up) - 2 * per) < 0.05 * per))


def delay_tspc_table(corner: str) -> list[list]:
    vdd = vdd_of(corner)
    cache: dict = {}

    def passes(f: float) -> dict:
        """{(scale, load): divides} for every case at input frequency f (one run, cached)."""
        if f not in cache:
            t, cols, cases = tspc_run(f, corner)
            cache[f] = {(k, c): tspc_toggles(t, cols[2 * j], cols[2 * j + 1], f, vdd)
                        for j, (k, c, p) in enumerate(cases)}
        return cache[f]

    keys = [(k, c) for k in TSPC_SCALE for c in LOADS_TSPC_FF]
    # Coarse grid: the top of the contiguous dividing range from the grid's first point.
    lo, hi = {}, {}
    for f in F_TSPC_GHZ:
        ok = passes(f)
        for key in keys:
            if key in hi:
                continue
            if ok[key]:
                lo[key] = f
            else:
                hi[key] = f
        if len(hi) == len(keys):
            break
    # Bisection inside each case's bracket (assumes one pass/fail boundary inside it).
    for key in keys:
        if key not in hi or key not in lo:
            continue
        while hi[key] - lo[key] > F_TSPC_RES_GHZ * 1.001:
            mid = round((lo[key] + hi[key]) / 2, 4)
            if passes(mid)[key]:
                lo[key] = mid
            else:
                hi[key] = mid
    fmax = {key: lo.get(key, float("nan")) if key in hi else float("nan") for key in keys}
    # Clock-to-Q at F_CKQ_GHZ: ck (flop's clock pin) rising 50 % to the next q 50 % crossing.
    t, cols, cases = tspc_run(F_CKQ_GHZ, corner)
    per = 1e-9 / F_CKQ_GHZ
    rows = []
    for j, (k, c, p) in enumerate(cases):
        ck, q = cols[2 * j], cols[2 * j + 1]
        if not tspc_toggles(t, ck, q, F_CKQ_GHZ, vdd):
            raise ngspice.SimError(f"TSPC {p} does not divide at {F_CKQ_GHZ} GHz")
        ck_up = crossings(t, ck, vdd / 2, True)
        q_up, q_dn = crossings(t, q, vdd / 2, True), crossings(t, q, vdd / 2, False)
        dr, df = [], []
        for tc in ck_up[(ck_up > t[-1] - 8 * per) & (ck_up < t[-1] - per)]:
            nr, nf = q_up[q_up > tc][0], q_dn[q_dn > tc][0]
            (dr if nr < nf else df).append(min(nr, nf) - tc)
        if not dr or not df:
            raise ngspice.SimError(f"TSPC {p}: no clock-to-q edges")
        rows.append([k, c, fmax[(k, c)], np.mean(dr) * 1e12, np.mean(df) * 1e12,
                     (np.mean(dr) + np.mean(df)) / 2 * 1e12])
    return rows


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt", choices=list(ngspice.CORNERS))
    corner = ap.parse_args().corner
    RUNS.mkdir(parents=True, exist_ok=True)
    cols = ["l_um", "vgs_v", "id_ua_per_um", "gm_id_per_v", "ft_ghz", "cgg_ff_per_um", "cdd_ff_per_um"]
    for kind in ("nmos", "pmos"):
        rows = gmid_table(kind, corner)
        write_csv(f"gmid_{kind}.csv", corner,
                  f"sg13_lv_{kind}: W = 1 um, ng = 1, |VDS| = {VDS} V, source = bulk; |VGS| swept; "
                  "gm, Cgg, Cdd from a 10 MHz AC current (overlap and junction included); "
                  "fT = gm / (2 pi Cgg)", cols, rows)
        print(f"gmid_{kind}.csv: {len(rows)} rows")
    rows = delay_inv_table(corner)
    write_csv("delay_inv.csv", corner,
              f"inverter L = 0.13 um, Wn/Wp = 0.5/1.0 um x scale; input from a like inverter fed by a "
              f"{RAMP_PS:g} ps (10-90 %) ramp; delays 50 % to 50 %; energy = DUT supply energy per "
              "cycle / 2 (load and short-circuit, not the input's charge)",
              ["scale", "wn_um", "wp_um", "load_ff", "t_rise_ps", "t_fall_ps", "t_mean_ps",
               "energy_fj_per_transition"], rows)
    print(f"delay_inv.csv: {len(rows)} rows")
    rows = delay_tspc_table(corner)
    write_csv("delay_tspc.csv", corner,
              "TSPC divide-by-2: 9-T Yuan-Svensson D flop, D = qb, q = inverter(qb) into the load; "
              "NMOS 0.5 um, PMOS 1.0 um x scale, L = 0.13 um; clock through an inverter 1.0/2.0 um x "
              f"scale from a min(30 ps, T/4) ramp; divides = over the last 16 input cycles 8 q edges "
              "each way at period 2T (5 %) with q reaching 0.1 and 0.9 vdd into the load; "
              "f_toggle_max = top of the contiguous dividing "
              f"range on a 1 GHz grid from {F_TSPC_GHZ[0]:g} GHz, bisected to {F_TSPC_RES_GHZ:g} GHz "
              f"(nan: no bracket up to {F_TSPC_GHZ[-1]:g} GHz); clock-to-q at {F_CKQ_GHZ:g} GHz from "
              "the flop's clock pin", ["scale", "load_ff", "f_toggle_max_ghz", "tckq_rise_ps",
                                   "tckq_fall_ps", "tckq_mean_ps"], rows)
    print(f"delay_tspc.csv: {len(rows)} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
