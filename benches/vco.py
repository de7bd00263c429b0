#!/usr/bin/env python3
"""vco bench: tuning, coverage, start-up gain, saturation margin, fine overlap and mode purity.

The deck is the VCO level (benches/levels/vco.sp: vco_core + coil_pair) with bias_beta for vbn/vbp
and a capacitive stand-in on each tank node for the tank loads: div2_cml / outbuf_cml input 10 fF
plus 60 um of wire at 0.2 fF/um = 12 fF (Ditmo architecture, Blocks and ports, wire loads), until
those blocks' input capacitance is measured.

Figures, in the row units (signoff/ditmo.limits.toml):
  cover_hi_pct    6.0 GHz mode, fine 32: min(f(coarse 0)/6.0 - 1, 1 - f(coarse 31)/6.0), %  (tran)
  cover_lo_pct    same at 4.0 GHz                                                          (tran)
  startup_gain    least small-signal loop gain at the start-up operating point, both modes,
                  coarse 0/31 x fine 0/63: G = G_A / (G_A + Re Y), where Re Y is the measured
                  differential conductance of the biased tank at its resonance (AC) and
                  G_A = (gm_p Av_p + gm_n Av_n) / 4 the cores' negative conductance (gm from the
                  operating point, Av the in-phase gate-to-tank gain measured in the same AC run;
                  Class-C MS-SEC VCO paper, section II-B)                                (op + AC)
  sat_margin_mv   least over the last 2 ns of vds - (vgs - vth) of the four class-C devices while
                  vgs > vth (vth is the device's own, saved along the transient), both modes,
                  coarse 0, 16, 31 at fine 32                                              (tran)
  fine_over_step  fine range (fine 0 -> 63, %) at coarse 16 over the largest coarse step (%) of
                  the 31 steps at fine 32, least of both modes                            (AC)
  mode_purity_db  wanted over unwanted mode amplitude (largest DFT line in 0.3-1.7 f0 of
                  (v1 -+ v2)/2 over the last 5 ns, v_k = a_k - b_k) after 25 ns started from
                  initial conditions that put the tanks in the unwanted mode, least of both
                  modes                                                                    (tran)
Also printed: the frequencies of the transient runs, the VCO core's power in each mode, the
strict fine overlap (least fine range over coarse 0/16/31 against the largest step) and the
largest coarse steps. The tuning curves (AC, all coarse codes at fine 0/32/63, both modes, with
the transient points) go to tuning.csv in the run folder.

Frequencies that set a row come from transients at 50 steps a cycle (trap; kit notes). The AC
tuning curves are small-signal resonances: they carry relative steps and ranges; the CSV lists
the transient frequency beside them where one was run.

Run: python3 benches/vco.py [--corner tt|ss|ff] [--temp T]. Under signoff the header, netlist,
run folder and temperature come from $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR and
$SIGNOFF_TEMP. Exits non-zero when any simulation fails or any figure is missing.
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

import numpy as np  # noqa: E402

from model import ngspice  # noqa: E402

LEVEL = ROOT / "benches" / "levels" / "vco.sp"
RATE = {"hi": 6.0e9, "lo": 4.0e9}          # Ditmo architecture, Frequency plan
LOAD_F = 22e-15                            # 12 fF wire (60 um x 0.2 fF/um) + 10 fF input, each node
STEPS_PER_CYCLE = 50                       # kit notes: 50 steps a cycle for frequency
T_SETTLE = {"hi": 50e-9, "lo": 70e-9}      # first run of a mode: start-up and amplitude loop
T_SHORT = 25e-9                            # runs started from the settled loop state
T_PURITY = 25e-9
WINDOW = 2e-9                              # measurement window at the end of a run
PURITY_WINDOW = 5e-9                       # mode amplitudes: DFT over the last 5 ns
DEV = ["MP1", "MN1", "MP2", "MN2"]         # the class-C devices


def band_amp(t, y, t0: float, t1: float, f0: float) -> float:
    """Largest sine amplitude of Y in 0.3 f0 .. 1.7 f0 over [t0, t1] (Hann-windowed DFT).

    The band holds both modes (the other mode sits at f0 x 1.5 or f0 / 1.5) and leaves out the
    second harmonic, which the PMOS and NMOS tank ends carry unequally in their common mode.
    """
    n = 2048
    tu = np.linspace(t0, t1, n)
    yu = np.interp(tu, t, y)
    yu = yu - yu.mean()
    win = np.hanning(n)
    freqs = np.linspace(0.3 * f0, 1.7 * f0, 281)
    ph = np.exp(-2j * np.pi * np.outer(freqs, tu))
    return float(np.max(np.abs(ph @ (yu * win))) * 2 / win.sum())


def bits(value: int, n: int) -> list[int]:
    return [(value >> (n - 1 - i)) & 1 for i in range(n)]


class Bench:
    def __init__(self, corner: str | None, temp: float | None):
        self.corner = corner
        self.temp = temp
        self.header = ngspice.header_text(corner, temp)
        m = re.search(r"(?m)^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", self.header)
        if not m:
            raise ngspice.SimError("no .param vdd in the header")
        self.vdd = float(m.group(1))
        self.folder = ngspice.run_folder("vco")
        self.runs = 0

    # ---- deck text ----
    def deck(self, title: str, mode: str, coarse: int, fine: int, body: str) -> str:
        v = self.vdd
        cb = bits(coarse, 5)
        fb = bits(fine, 6)
        lines = [
            f"* vco bench: {title}",
            ".include header.spice",
            ".include cells.spice",
            f".include {LEVEL}",
            "Vdd vdd 0 {vdd}",
            "Vmv vdd vddv 0                  ; VCO supply current",
            "Ven en 0 {vdd}",
            "XB en vbn vbp icml vdd 0 bias_beta",
            f"Vmh mode_hi 0 {v if mode == 'hi' else 0}",
        ]
        for i, b in enumerate(cb):
            lines.append(f"Vc{4 - i} c{4 - i} 0 {v * b}")
        for i, b in enumerate(fb):
            lines.append(f"Vf{5 - i} f{5 - i} 0 {v * b}")
        lines += [
            "XV a1 b1 a2 b2 vbn vbp mode_hi c4 c3 c2 c1 c0 f5 f4 f3 f2 f1 f0 f5 f4 f3 f2 f1 f0"
            " en vddv 0 vco",
            f"Cla1 a1 0 {LOAD_F}              ; tank loads: 12 fF wire + 10 fF input",
            f"Clb1 b1 0 {LOAD_F}",
            f"Cla2 a2 0 {LOAD_F}",
            f"Clb2 b2 0 {LOAD_F}",
            ".options method=trap",
            body,
            ".end",
            "",
        ]
        return "\n".join(lines)

    def run(self, deck: str, name: str) -> dict:
        self.runs += 1
        return ngspice.run(deck, self.folder, corner=self.corner, temp=self.temp, name=name)

    # ---- transient: frequency, margins, power, mode amplitudes ----
    def tran(self, name: str, mode: str, coarse: int, fine: int, tstop: float,
             ic: dict | None = None, kick: str = "wanted") -> dict:
        f0 = RATE[mode]
        tstep = 1.0 / (STEPS_PER_CYCLE * f0)
        core = "xv.xcore"
        vecs = ["v(a1)", "v(b1)", "v(a2)", "v(b2)",
                f"v({core}.gp1)", f"v({core}.gn1)", f"v({core}.sn1)",
                f"v({core}.gp2)", f"v({core}.gn2)", f"v({core}.sn2)",
                f"v({core}.tg1)", f"v({core}.tg2)", "i(vmv)"]
        vecs += [f"@n.{core}.x{d.lower()}.nsg13_lv_{'pmos' if d[1] == 'P' else 'nmos'}[vth]"
                 for d in DEV]
        body = []
        if ic:
            body.append(".ic " + " ".join(f"v({k})={val:.6f}" for k, val in ic.items()))
        else:
            # a 30 ps, 2 mA current kick into the tanks in the wanted mode's pattern
            sign = 1 if (mode == "hi") == (kick == "wanted") else -1
            body.append("Ik1 b1 a1 pulse(0 2m 50p 10p 10p 30p 1)")
            body.append(("Ik2 a2 b2" if sign > 0 else "Ik2 b2 a2") + " pulse(0 2m 50p 10p 10p 30p 1)")
        body += [
            ".control",
            "save " + " ".join(vecs),
            f"tran {tstep:.4e} {tstop:.4e} 0 {tstep:.4e}",
            f"wrdata {name}.dat " + " ".join(vecs),
            "echo \"done = 1\"",
            "quit",
            ".endc",
        ]
        figs = self.run(self.deck(name, mode, coarse, fine, "\n".join(body)), name)
        if figs.get("done") != 1:
            raise ngspice.SimError(f"{name}: transient did not finish")
        t, cols = ngspice.read_wrdata(self.folder / f"{name}.dat")
        names = ["a1", "b1", "a2", "b2", "gp1", "gn1", "sn1", "gp2", "gn2", "sn2",
                 "tg1", "tg2", "imv"] + [f"vth_{d}" for d in DEV]
        if len(cols) != len(names):
            raise ngspice.SimError(f"{name}: expected {len(names)} vectors, got {len(cols)}")
        w = dict(zip(names, cols))
        return self.measure(name, mode, t, w)

    def measure(self, name: str, mode: str, t, w) -> dict:
        end = t[-1]
        m = t >= end - WINDOW
        if m.sum() < 20:
            raise ngspice.SimError(f"{name}: too few points in the measurement window")
        v1 = w["a1"] - w["b1"]
        v2 = w["a2"] - w["b2"]
        # frequency: rising zero crossings of v1 in the window, interpolated
        tw, yw = t[m], v1[m]
        idx = np.where((yw[:-1] < 0) & (yw[1:] >= 0))[0]
        if len(idx) < 4:
            raise ngspice.SimError(f"{name}: no oscillation in the window")
        tc = tw[idx] - yw[idx] * (tw[idx + 1] - tw[idx]) / (yw[idx + 1] - yw[idx])
        freq = (len(tc) - 1) / (tc[-1] - tc[0])
        # saturation margin of the class-C devices while conducting (vgs beyond vth)
        vdd = self.vdd
        margins = []
        for k in ("1", "2"):
            a, b = w["a" + k][m], w["b" + k][m]
            gp, gn, sn = w["gp" + k][m], w["gn" + k][m], w["sn" + k][m]
            vtp = np.abs(w["vth_MP" + k][m])
            vtn = w["vth_MN" + k][m]
            vsg, vsd = vdd - gp, vdd - a
            on = vsg > vtp
            margins.append(np.min(vsd[on] - (vsg[on] - vtp[on])) if on.any() else np.min(vsd))
            vgs, vds = gn - sn, b - sn
            on = vgs > vtn
            margins.append(np.min(vds[on] - (vgs[on] - vtn[on])) if on.any() else np.min(vds))
        hi_amp = band_amp(t, (v1 - v2) / 2, end - PURITY_WINDOW, end, RATE[mode])
        lo_amp = band_amp(t, (v1 + v2) / 2, end - PURITY_WINDOW, end, RATE[mode])
        wanted, unwanted = (hi_amp, lo_amp) if mode == "hi" else (lo_amp, hi_amp)
        return {
            "f": freq,
            "margin": min(margins),
            "power": vdd * float(np.mean(w["imv"][m])),
            "amp": wanted,
            "purity_db": 20 * math.log10(wanted / max(unwanted, 1e-12)),
            "ic": {
                "xv.xcore.tg1": float(np.mean(w["tg1"][m])),
                "xv.xcore.tg2": float(np.mean(w["tg2"][m])),
                "xv.xcore.sn1": float(np.mean(w["sn1"][m])),
                "xv.xcore.sn2": float(np.mean(w["sn2"][m])),
                "vcm": float(np.mean((w["a1"] + w["b1"] + w["a2"] + w["b2"])[m] / 4)),
                "amp": wanted,
            },
        }

    @staticmethod
    def start_ic(settled: dict, mode: str, pattern: str) -> dict:
        """Initial conditions: the settled loop state, tanks at the settled swing in PATTERN."""
        ic = {k: v for k, v in settled.items() if k.startswith("xv.")}
        vcm, h = settled["vcm"], settled["amp"] / 2
        s2 = -1 if pattern == "hi" else 1          # hi: v2 = -v1; lo: v2 = v1
        ic.update({"a1": vcm + h, "b1": vcm - h, "a2": vcm + s2 * h, "b2": vcm - s2 * h})
        return ic

    # ---- AC: tuning curves and start-up gain ----
    def ac_block(self, mode: str) -> str:
        """A .control loop over codes; prints ROW lines (code, fine, resonance, Re Y, gains)."""
        v = self.vdd
        f0 = RATE[mode]
        lo, hi = 0.78 * f0, 1.22 * f0
        core = "xv.xcore"
        gm = lambda d, t: f"@n.{core}.x{d}.nsg13_lv_{t}[gm]"  # noqa: E731
        src = ["Ia1 b1 a1 dc 0 ac 1m                 ; differential drive of tank 1",
               ("Ia2 a2 b2" if mode == "hi" else "Ia2 b2 a2") + " dc 0 ac 1m   ; tank 2 in the mode's pattern"]
        ctl = [".control"]

        def setcode(var: str, n: int, prefix: str) -> list[str]:
            out = [f"let cv = {var}"]
            for i in range(n):
                out.append(f"alter {prefix}{i} dc = {v}*(floor(cv/{2 ** i}) - 2*floor(cv/{2 ** (i + 1)}))")
            return out

        # tuning: all coarse codes at fine 0/32/63
        ctl += ["foreach ff 0 32 63"] + ["  " + s for s in setcode("$ff", 6, "vf")]
        ctl += ["  let cc = 0", "  while cc < 32"] + ["    " + s for s in setcode("cc", 5, "vc")]
        ctl += [f"    ac lin 61 {lo:.4e} {hi:.4e}",
                "    let yi = imag(1/((v(a1)-v(b1))/1m))",
                "    meas ac fr when yi=0 rise=1",
                "    echo \"TUNE $ff $&cc $&fr\"",
                "    let cc = cc + 1",
                "  end",
                "end"]
        # start-up gain at the code extremes
        ctl += ["foreach cx 0 31"] + ["  " + s for s in setcode("$cx", 5, "vc")]
        ctl += ["  foreach fx 0 63"] + ["    " + s for s in setcode("$fx", 6, "vf")]
        ctl += ["    op",
                f"    let gmp = {gm('mp1', 'pmos')}",
                f"    let gmn = {gm('mn1', 'nmos')}",
                "    echo \"GM $cx $fx $&gmp $&gmn\"",
                f"    ac lin 121 {lo:.4e} {hi:.4e}",
                "    let z = (v(a1)-v(b1))/1m",
                "    let yi = imag(1/z)",
                "    let yr = real(1/z)",
                f"    let avp = real(v({core}.gp1)/v(b1))",
                f"    let avn = real(v({core}.gn1)/v(a1))",
                "    meas ac fr when yi=0 rise=1",
                "    meas ac gon find yr at=fr",
                "    meas ac avp0 find avp at=fr",
                "    meas ac avn0 find avn at=fr",
                "    echo \"GAIN $cx $fx $&fr $&gon $&avp0 $&avn0\"",
                "  end",
                "end",
                "echo \"done = 1\"",
                "quit",
                ".endc"]
        return "\n".join(src + ctl)

    def ac(self, mode: str) -> tuple[dict, list]:
        name = f"ac_{mode}"
        deck = self.deck(f"tuning and start-up gain, {mode} mode", mode, 16, 32, self.ac_block(mode))
        figs = self.run(deck, name)
        if figs.get("done") != 1:
            raise ngspice.SimError(f"{name}: AC loop did not finish")
        log = (self.folder / f"{name}.log").read_text()
        tune = {}
        for ff, cc, fr in re.findall(r"(?m)^TUNE (\d+) (\d+) (\S+)\s*$", log):
            tune[(int(cc), int(ff))] = float(fr)
        gms = {}
        for cx, fx, gmp, gmn in re.findall(r"(?m)^GM (\d+) (\d+) (\S+) (\S+)\s*$", log):
            gms[(int(cx), int(fx))] = (float(gmp), float(gmn))
        gains = []
        for row in re.findall(r"(?m)^GAIN (.+)$", log):
            cx, fx, fr, gon, avp, avn = row.split()
            gmp, gmn = gms[(int(cx), int(fx))]
            ga = (gmp * float(avp) + gmn * float(avn)) / 4
            gains.append((int(cx), int(fx), float(fr), ga / (ga + float(gon))))
        if len(tune) != 96 or len(gains) != 4:
            raise ngspice.SimError(f"{name}: {len(tune)} of 96 tuning points, {len(gains)} of 4 gains")
        return tune, gains


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default=None, help="standalone corner (tt, ss, ff); default tt")
    ap.add_argument("--temp", type=float, default=None, help="temperature override, C")
    args = ap.parse_args()
    corner = args.corner
    if corner is None and not os.environ.get("SIGNOFF_HEADER"):
        corner = "tt"
    temp = args.temp
    if temp is None and os.environ.get("SIGNOFF_TEMP"):
        temp = float(os.environ["SIGNOFF_TEMP"])
    t0 = time.time()
    b = Bench(corner, temp)
    res: dict = {}
    rows = []
    try:
        for mode in ("hi", "lo"):
            tune, gains = b.ac(mode)
            settled = b.tran(f"tr_{mode}_c16", mode, 16, 32, T_SETTLE[mode])
            r0 = b.tran(f"tr_{mode}_c0", mode, 0, 32, T_SHORT, ic=b.start_ic(settled["ic"], mode, mode))
            r31 = b.tran(f"tr_{mode}_c31", mode, 31, 32, T_SHORT, ic=b.start_ic(settled["ic"], mode, mode))
            other = "lo" if mode == "hi" else "hi"
            pur = b.tran(f"tr_{mode}_purity", mode, 16, 32, T_PURITY,
                         ic=b.start_ic(settled["ic"], mode, other))
            rate = RATE[mode]
            cover = min(r0["f"] / rate - 1, 1 - r31["f"] / rate) * 100
            f32 = [tune[(c, 32)] for c in range(32)]
            steps = [(f32[c] - f32[c + 1]) / f32[c + 1] * 100 for c in range(31)]
            fine_pct = {c: (tune[(c, 0)] - tune[(c, 63)]) / tune[(c, 63)] * 100 for c in (0, 16, 31)}
            res[mode] = dict(
                cover=cover,
                gain=min(g[3] for g in gains),
                margin=min(settled["margin"], r0["margin"], r31["margin"]),
                fos=fine_pct[16] / max(steps),
                fos_strict=min(fine_pct.values()) / max(steps),
                purity=pur["purity_db"],
                power=settled["power"],
                f=(r0["f"], settled["f"], r31["f"]),
                step=max(steps),
                amp=settled["amp"],
            )
            tran_f = {0: r0["f"], 16: settled["f"], 31: r31["f"]}
            for ff in (0, 32, 63):
                for c in range(32):
                    ft = tran_f.get(c) if ff == 32 else None
                    rows.append((mode, c, ff, tune[(c, ff)], ft))
    except ngspice.SimError as exc:
        print(f"vco bench: simulation failed: {exc}", file=sys.stderr)
        return 1
    except (ValueError, OSError) as exc:
        print(f"vco bench: bad waveform or file: {exc}", file=sys.stderr)
        return 1

    with open(b.folder / "tuning.csv", "w") as fh:
        fh.write("mode,coarse,fine,f_ac_ghz,f_tran_ghz\n")
        for mode, c, ff, fa, ft in rows:
            fh.write(f"{mode},{c},{ff},{fa / 1e9:.5f},{'' if ft is None else f'{ft / 1e9:.5f}'}\n")

    hi, lo = res["hi"], res["lo"]
    figures = {
        "cover_hi_pct": hi["cover"],
        "cover_lo_pct": lo["cover"],
        "startup_gain": min(hi["gain"], lo["gain"]),
        "sat_margin_mv": min(hi["margin"], lo["margin"]) * 1e3,
        "fine_over_step": min(hi["fos"], lo["fos"]),
        "mode_purity_db": min(hi["purity"], lo["purity"]),
        "fine_over_step_strict": min(hi["fos_strict"], lo["fos_strict"]),
        "startup_gain_hi": hi["gain"],
        "startup_gain_lo": lo["gain"],
        "sat_margin_hi_mv": hi["margin"] * 1e3,
        "sat_margin_lo_mv": lo["margin"] * 1e3,
        "mode_purity_hi_db": hi["purity"],
        "mode_purity_lo_db": lo["purity"],
        "max_step_hi_pct": hi["step"],
        "max_step_lo_pct": lo["step"],
        "f_hi_c0_ghz": hi["f"][0] / 1e9,
        "f_hi_c16_ghz": hi["f"][1] / 1e9,
        "f_hi_c31_ghz": hi["f"][2] / 1e9,
        "f_lo_c0_ghz": lo["f"][0] / 1e9,
        "f_lo_c16_ghz": lo["f"][1] / 1e9,
        "f_lo_c31_ghz": lo["f"][2] / 1e9,
        "amp_hi_v": hi["amp"],
        "amp_lo_v": lo["amp"],
        "power_hi_mw": hi["power"] * 1e3,
        "power_lo_mw": lo["power"] * 1e3,
        "bench_minutes": (time.time() - t0) / 60,
    }
    bad = [k for k, val in figures.items() if val is None or not math.isfinite(val)]
    if bad:
        print(f"vco bench: missing figures {bad}", file=sys.stderr)
        return 1
    for k, val in figures.items():
        print(f"{k} = {val:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
