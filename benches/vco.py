#!/usr/bin/env python3
"""vco bench: tail calibration, coverage, start-up gain, saturation margin, fine overlap, mode purity.

The deck is the VCO level (benches/levels/vco.sp: vco_core + coil_pair) with bias_beta for vbn/vbp
and 45 fF on each tank node for what the loop puts there (benches/levels/tank.sp): 30 fF of
div2_cml and outbuf_cml input stages, 12 fF of wire and 3 fF of the injector, off. The input
stages load more when cold: in AC the loop's tank level resonates 0.00 to 0.05 % below this deck
at 125 C and 0.08 to 0.15 % below it at -40 C (2026-12-23).
The tail bits come as ditmo_ctrl's flop outputs do, through 100 ohm and 20 fF of wire (edges of
~0.1 ns); the coarse and fine bits through 20 kohm and 10 fF (twelve fine inverters switched at
once in 20 ps stopped trap).

Each mode runs one transient at 50 steps a cycle (trap; kit notes), coarse 16, fine 32:
  start       tail code 15 and a current kick into the tanks in the mode's pattern, 8 ns
  calibration a 4-step successive approximation of the largest tail code with sat_ok high, run
              inside the deck on sat_ok as the sequencer runs it (sat_ok taken at the end of each
              step: 30 ns for the first, the fall from code 15, and 20 ns for the others), then
              two codes down
  segments    at the calibrated code: the settled point (SETTLE_NS "cal"); a differential charge
              kick centred on a crest of v1 = a1 - b1, so that it lifts the swing as the injector's
              pulse does at lock (the common mode's and the swing's recovery)
Coarse 0 and coarse 31 (coverage, margins) have a transient each per mode, started there: 8 ns at
code 15, then SETTLE_NS "started" at the calibrated code (switched in a run, the coarse bits dip
the swing and hot nearly stop it). The holds are the settling measured with these bits: from code
15 the swing falls towards the calibrated code's with a time constant of 6 to 9 ns, longest at
125 C, so the lengths are per mode and per temperature end (cold at or below COLD_C). Settled
check: the swing over the last window before each read against the one over the window before
it; more than SETTLE_TOL (0.1 %) apart prints a LATE line (the figures are still printed), and so
does an edge of sat_ok in the last quarter of a calibration step. A row read on a swing below 30 %
of the settled one's (settled point, coarse 0, coarse 31) stops the bench: no steady oscillation to
read it on. A third transient starts from a kick in the other mode's pattern (mode purity), and an
AC deck per mode gives the tuning curve (every coarse code at fine 32, coarse 16 at fine 0 and 63)
and the start-up gain.

Figures (rows of signoff/ditmo.limits.toml first):
  cover_hi_pct    6.0 GHz mode, fine 32: min(f(coarse 0)/6.0 - 1, 1 - f(coarse 31)/6.0), %
  cover_lo_pct    same at 4.0 GHz
  startup_gain    least small-signal loop gain at tail code 15, both modes, coarse 0/31 x fine 0/63:
                  G = G_A / (G_A + Re Y); Re Y is the differential conductance of the biased tank at
                  its resonance (AC) and G_A = (gm_p Av_p + gm_n Av_n) / 4 the cores' negative
                  conductance (gm from the operating point, Av the gate-to-tank gain of the same AC)
  sat_margin_mv   least of vds - (vgs - vth) of the four class-C devices while vgs > vth, over the
                  last 2 ns of the settled, coarse 0 and coarse 31 segments, both modes
  fine_over_step  fine range (fine 0 -> 63 at coarse 16, AC, %) over the largest step (%) of the
                  31 coarse steps at fine 32 (AC), least of both modes
  mode_purity_db  wanted over unwanted mode amplitude (largest DFT line in 0.3-1.7 f0 of
                  (v1 -+ v2)/2 over the last 5 ns, v_k = a_k - b_k) after a start kicked into the
                  unwanted mode's pattern: 12 ns at tail code 15, then 10 ns at the calibrated code
Also: the calibrated tail code per mode, the running current, the swing and its change from the
window before at the settled point (swing_change_MODE_pct); after the kick the common mode's
settling time (cycle-averaged, to within 10 % of its peak excursion or 1 mV) and excursion, the
swing step half a nanosecond after it, and the swing's recovery time (swing_recover_MODE_ns: its
cycle envelope back within 10 % of its largest excursion from the level before the kick;
swing_left_MODE is the part of that excursion left in the segment's last cycle, so a recovery time
with |swing_left| above 0.1 is the segment's end, not a settled figure); in the coarse 0 and
coarse 31 runs the least margin, sat_ok, the swing and its change from the window before
(sat_margin_MODE_cK_mv, sat_ok_MODE_cK_v, swing_MODE_cK_v, swing_change_MODE_cK_pct); the latest
edge of sat_ok after the code change in the first calibration step and in the others
(sar_first_edge_MODE_ns, sar_next_edge_MODE_ns, against 30 and 20 ns); common mode, frequencies,
the largest coarse steps, the ms a step of the transients. The tuning curve (AC) goes to
tuning.csv in the run folder.

With --crossings (bench vco_cross) it reads coverage alone at the crossings of
doc/crossing_runs.md that derive from the corner: at ss, ss transistors with bcs resistors and
capacitors; at ff, ff transistors hot at low supply (125 C, 1.14 V) and ff transistors with wcs
resistors and capacitors, side by side. The slow and cold crossing is the ss corner at -40 C,
which the rows above read. In place of the 45 fF, each tank node there carries what the loop puts
on it: the real input stages of div2_cml and outbuf_cml (each tank a block's and the other's
dummy, as in benches/levels/tank.sp), 12 fF of wire and the injector's 3 fF. In AC this deck
resonates within 0.007 % of the loop's tank level (injector, reference and all) at the three
corners, -40 and 125 C, and the three crossings (2026-12-23). Per mode: the calibration at coarse
16 with a 2 ns hold, then coarse 0 and 31 started as above at the kept code and read after
SETTLE_NS "started" (LATE lines as above). cover_MODE_pct is the least of the corner's crossings;
each crossing prints its sides (top_MODE_X_pct, bottom_MODE_X_pct), the kept code, the swing and
its change, and the saturation margin.

Run: python3 benches/vco.py [--corner tt|ss|ff] [--temp T] [--crossings]. Under signoff the header,
netlist, run folder and temperature come from $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR and
$SIGNOFF_TEMP. Exits non-zero when any simulation fails or any figure is missing.
"""
from __future__ import annotations

import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from model import measure, ngspice  # noqa: E402

LEVEL = ROOT / "benches" / "levels" / "vco.sp"
RATE = {"hi": 6.0e9, "lo": 4.0e9}          # output frequency a mode
LOAD_F = 45e-15                            # a node: 30 fF of input stages, 12 fF of wire, 3 fF of injector
WIRE_F = 12e-15                            # a node, to the input stages (benches/levels/tank.sp)
INJ_F = 3e-15                              # a node, the injector off (benches/inj.py)
STEPS_PER_CYCLE = 50                       # kit notes: 50 steps a cycle for frequency
BACK_OFF = 2                               # codes below the largest passing one (sequencer default)
DEV = ["MP1", "MN1", "MP2", "MN2"]         # the class-C devices
CORE = "xv.xcore"
WINDOW = 2e-9                              # measurement window at the end of a segment
PURITY_WINDOW = 5e-9

# transient schedule (ns): start at code 15, four calibration steps, then the segments
T_START = 8.0
T_SAR = (30.0, 20.0, 20.0, 20.0)   # calibration steps: sat_ok came back 20.2 ns after the first, the
                                   # fall from code 15 (lo, tt, -40 C); 11.6 ns at most after the others
SETTLE_NS = {           # at the calibrated code before a read, hot (above COLD_C) and cold
    "cal": {"hi": (40.0, 30.0), "lo": (48.0, 48.0)},      # after the last calibration step
    "started": {"hi": (48.0, 48.0), "lo": (48.0, 48.0)},  # after 8 ns at code 15 (coarse 0 and 31)
}   # the swing within 0.1 % a window from 34 to 36 ns (cal) and 36 to 45 ns (started) on, the high
    # mode's cal 19 to 27 ns at -40 C; the low mode rings at ss, -40 C (cal 50 ns, coarse 31 42)
COLD_C = 0.0            # C: a run at or below it takes the cold lengths
SETTLE_TOL = 0.1        # %: largest swing change between the last two windows before a read
KICK_DELAY = 0.5        # ns into the kick segment
KICK_NS = {"hi": 12.0, "lo": 16.0}  # kick segment: the swing came back in 8.4 / 12.8 ns (tt)
KICK_Q = 60e-15         # C: differential charge of the kick, about the injector's at lock
STARTED = {"c0": 0, "c31": 31}      # coarse 0 and 31 in runs of their own, started there
SAR_LATE = 0.75         # an edge of sat_ok after this part of its step prints a LATE line
T_PURITY_START = 12.0
T_PURITY_CAL = 10.0

# the crossings of doc/crossing_runs.md: the corner's transistors at another temperature, supply
# or resistor and capacitor corner (ss at -40 C is a corner-temperature of its own)
CROSSINGS = {
    "ss": {"bcs": dict(passives="bcs")},
    "ff": {"hot_low": dict(temp=125, vdd=1.14), "wcs": dict(passives="wcs")},
}

_ERROR = re.compile(r"^(?:Error|ERROR)\b|fatal|timestep too small|singular matrix"
                    r"|could not find a valid modelname|unknown subckt|Transient op failed"
                    r"|doAnalyses: TRAN:", re.I | re.M)
_FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.M)


def bits(value: int, n: int) -> list[int]:
    return [(value >> (n - 1 - i)) & 1 for i in range(n)]


def band_amp(t, y, t0: float, t1: float, f0: float) -> float:
    """Largest sine amplitude of Y in 0.3 f0 .. 1.7 f0 over [t0, t1] (Hann-windowed DFT)."""
    n = 2048
    tu = np.linspace(t0, t1, n)
    yu = np.interp(tu, t, y)
    yu = yu - yu.mean()
    win = np.hanning(n)
    freqs = np.linspace(0.3 * f0, 1.7 * f0, 281)
    ph = np.exp(-2j * np.pi * np.outer(freqs, tu))
    return float(np.max(np.abs(ph @ (yu * win))) * 2 / win.sum())


def cycle_mean(t, y, period: float):
    """Y averaged over one period ending at each sample (uniform resampling)."""
    dt = period / 50
    tu = np.arange(t[0], t[-1], dt)
    yu = np.interp(tu, t, y)
    k = np.ones(50) / 50
    ym = np.convolve(yu, k, mode="full")[: len(yu)]
    return tu[49:], ym[49:]


def cycle_envelope(t, y, period: float):
    """Half the peak-to-peak of Y over one period ending at each sample (uniform resampling)."""
    dt = period / 50
    tu = np.arange(t[0], t[-1], dt)
    yu = np.interp(tu, t, y)
    win = np.lib.stride_tricks.sliding_window_view(yu, 50)
    return tu[49:], (win.max(axis=1) - win.min(axis=1)) / 2


class Bench:
    def __init__(self, corner: str | None, temp: float | None, header: str | None = None,
                 folder: str = "vco", stages: bool = False):
        self.corner = corner
        self.stages = stages
        self.header = ngspice.header_text(corner, temp) if header is None else header
        m = re.search(r"(?m)^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", self.header)
        if not m:
            raise ngspice.SimError("no .param vdd in the header")
        self.vdd = float(m.group(1))
        m = re.search(r"(?m)^\.temp\s+([-+0-9.eE]+)", self.header)
        if not m:
            raise ngspice.SimError("no .temp in the header")
        self.temp = float(m.group(1))
        self.folder = ngspice.run_folder(folder)
        self.ms_step: list[float] = []

    # ---- one ngspice run; a deck may stop and resume its transient (calibration) ----
    def run(self, deck: str, name: str) -> tuple[dict, str]:
        """Run DECK in the run folder."""
        w = self.folder
        (w / "header.spice").write_text(self.header)
        (w / "cells.spice").write_text(ngspice.cells_netlist())
        (w / ".spiceinit").write_text(ngspice.spiceinit())
        (w / f"{name}.sp").write_text(deck)
        env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        try:
            proc = subprocess.run(["ngspice", f"{name}.sp"], cwd=w, env=env, stdin=subprocess.DEVNULL,
                                  capture_output=True, text=True, timeout=3600)
        except subprocess.TimeoutExpired as exc:
            raise ngspice.SimError(f"{name}: ngspice timed out") from exc
        log = proc.stdout + proc.stderr
        (w / f"{name}.log").write_text(log)
        if proc.returncode != 0:
            raise ngspice.SimError(f"{name}: ngspice exited {proc.returncode}; see {w / (name + '.log')}")
        bad = _ERROR.search(log)
        if bad:
            raise ngspice.SimError(f"{name}: ngspice reported '{bad.group(0)}'; see {w / (name + '.log')}")
        figs = {k: float(v) for k, v in _FIGURE.findall(proc.stdout)}
        if figs.get("done") != 1:
            raise ngspice.SimError(f"{name}: deck did not finish; see {w / (name + '.log')}")
        return figs, log

    def deck(self, title: str, mode: str, coarse: int, fine: int, tail: int, body: str) -> str:
        v = self.vdd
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
        codes = [(f"c{4 - i}", b) for i, b in enumerate(bits(coarse, 5))]
        codes += [(f"f{5 - i}", b) for i, b in enumerate(bits(fine, 6))]
        codes += [(f"t{3 - i}", b) for i, b in enumerate(bits(tail, 4))]
        for n, b in codes:
            if n[0] == "t":     # ditmo_ctrl's flop output and its wire: ~0.1 ns edges
                lines += [f"V{n} {n}s 0 {v * b}", f"R{n} {n}s {n} 100", f"C{n} {n} 0 20f"]
            else:               # 20 kohm: twelve fine inverters switched in 20 ps stopped trap
                lines += [f"V{n} {n}s 0 {v * b}", f"R{n} {n}s {n} 20k", f"C{n} {n} 0 10f"]
        lines.append("XV a1 b1 a2 b2 vbn vbp mode_hi c4 c3 c2 c1 c0 f5 f4 f3 f2 f1 f0 f5 f4 f3 f2 f1 f0"
                     " t3 t2 t1 t0 en sat_ok vddv 0 vco")
        if self.stages:   # the loop's input stages, as benches/levels/tank.sp and loop_tank.sp place them
            c = WIRE_F + INJ_F
            lines += [
                f"Cla1 a1 0 {c}              ; wire and injector",
                f"Clb1 b1 0 {c}",
                f"Cla2 a2 0 {c}",
                f"Clb2 b2 0 {c}",
                "Cwi icml 0 40f",
                "Xd1 a1 b1 icml d1p d1n vddv 0 outbuf_cml_in",
                "Xd2 a2 b2 icml d2p d2n vddv 0 div2_cml_in",
                "Xi1 a1 b1 icml i1p i1n vddv 0 div2_cml_in",
                "Xi2 a2 b2 icml i2p i2n vddv 0 outbuf_cml_in",
                # without a start on the stages' bias nodes the first Newton step is singular at
                # some corners and gmin stepping takes over
                ".nodeset v(xd1.vb)={0.9*vdd} v(xi2.vb)={0.9*vdd} v(xd2.vb)={0.8*vdd} v(xi1.vb)={0.8*vdd}",
            ]
        else:
            lines += [
                f"Cla1 a1 0 {LOAD_F}              ; input stages, wire, injector",
                f"Clb1 b1 0 {LOAD_F}",
                f"Cla2 a2 0 {LOAD_F}",
                f"Clb2 b2 0 {LOAD_F}",
            ]
        lines += [
            ".options method=trap",
            body,
            ".end",
            "",
        ]
        return "\n".join(lines)

    @staticmethod
    def kick(mode: str, pattern: str, t0: float, q: float, name: str) -> list[str]:
        """Differential current pulses (no common-mode charge) into both tanks in PATTERN."""
        i = q / 30e-12
        p = f"pulse(0 {i:.4e} {t0:.4e} 5p 5p 30p 1)"
        second = f"I{name}2 a2 b2 {p}" if pattern == "hi" else f"I{name}2 b2 a2 {p}"
        return [f"I{name}1 b1 a1 {p}", second]

    def crest_kick(self, t_min_ns: float, mode: str) -> list[str]:
        """Control lines that time the kick sources (Is1, Is2) to centre on the first positive
        crest of v1 = a1 - b1 after T_MIN_NS, from the last two rising zero crossings: the kick
        then lifts the swing, as the injector's pulse does at the lock point."""
        i = KICK_Q / 30e-12
        lines = ["let vv = v(a1) - v(b1)", "let tt = time", "let ix = length(tt) - 1",
                 "let nz = 0", "let tz = 0", "let tp = 0",
                 "while ix > 1",
                 "  if vv[ix] >= 0",
                 "    if vv[ix - 1] < 0",
                 "      let tx = tt[ix - 1] - vv[ix - 1] * (tt[ix] - tt[ix - 1]) / (vv[ix] - vv[ix - 1])",
                 "      if nz = 0",
                 "        let tz = tx",
                 "      else",
                 "        let tp = tz - tx",
                 "        break",
                 "      end",
                 "      let nz = 1",
                 "    end",
                 "  end",
                 "  let ix = ix - 1",
                 "end",
                 "let tkick = tz + tp / 4",
                 f"while tkick < {t_min_ns}n",
                 "  let tkick = tkick + tp",
                 "end",
                 "let tk0 = tkick - 20p",
                 "echo \"tkick = $&tkick\""]
        for n in ("is1", "is2"):
            lines.append(f"alter @{n}[pulse] = [ 0 {i:.4e} $&tk0 5p 5p 30p 1 ]")
        return lines

    def vectors(self) -> list[str]:
        vecs = ["v(a1)", "v(b1)", "v(a2)", "v(b2)",
                f"v({CORE}.gp1)", f"v({CORE}.gn1)", f"v({CORE}.sn1)",
                f"v({CORE}.gp2)", f"v({CORE}.gn2)", f"v({CORE}.sn2)",
                "v(sat_ok)", "v(t3)", "v(t2)", "v(t1)", "v(t0)", "i(vmv)"]
        vecs += [f"@n.{CORE}.x{d.lower()}.nsg13_lv_{'pmos' if d[1] == 'P' else 'nmos'}[vth]"
                 for d in DEV]
        return vecs

    NAMES = ["a1", "b1", "a2", "b2", "gp1", "gn1", "sn1", "gp2", "gn2", "sn2",
             "sat", "t3", "t2", "t1", "t0", "imv"] + [f"vth_{d}" for d in DEV]

    def set_tail(self, expr: str) -> list[str]:
        v = self.vdd
        out = [f"let tc = {expr}"]
        for i in range(4):
            out.append(f"alter vt{i} dc = {v}*(floor(tc/{2 ** i}) - 2*floor(tc/{2 ** (i + 1)}))")
        return out

    def set_code(self, prefix: str, n: int, value: int) -> list[str]:
        return [f"alter v{prefix}{n - 1 - i} dc = {self.vdd * b}" for i, b in enumerate(bits(value, n))]

    # ---- the calibration transient ----
    def settle_ns(self, kind: str, mode: str) -> float:
        """Hold at the calibrated code before a read (SETTLE_NS): "cal" after the calibration,
        "started" after 8 ns at code 15."""
        hot, cold = SETTLE_NS[kind][mode]
        return cold if self.temp <= COLD_C else hot

    def cal_run(self, mode: str, segments, name: str | None = None, code: int | None = None,
                extra: list[str] | tuple = (), coarse0: int = 16,
                expect: int | None = None, check_ns: tuple = ()) -> dict:
        """Start at tail code 15, then the calibration (or CODE, when given), then SEGMENTS
        (name, ns, coarse, fine and, where given, a tail code in place of the calibrated one; a
        segment named "kick" gets the swing-lifting kick); EXTRA control lines at the end. The waveforms come back in "wave", ngspice's output in "log".

        EXPECT (a tail code) replaces the 4-step search by its check: trials EXPECT and EXPECT + 1,
        CHECK_NS long (the search's steps when not given); with sat_ok rising with the code, as the
        search assumes, the search ends at EXPECT exactly when the first passes and the second
        fails ("confirmed" in the result; the code held is EXPECT less the back-off either way, and
        the caller runs the search when the check is not confirmed)."""
        f0 = RATE[mode]
        step = 1.0 / (STEPS_PER_CYCLE * f0)
        name = name or f"cal_{mode}"
        trials = None if expect is None else [expect] + ([expect + 1] if expect < 15 else [])
        if code is not None:
            step_ns = []
        elif trials is None:
            step_ns = list(T_SAR)
        else:
            step_ns = [float(x) for x in check_ns] if check_ns else list(T_SAR[:len(trials)])
            if len(step_ns) != len(trials):
                raise ngspice.SimError(f"{name}: {len(trials)} check trials, {len(step_ns)} lengths")
        n_trials = len(step_ns)
        t_step = [T_START + sum(step_ns[:k]) for k in range(n_trials + 1)]   # step starts, then the end
        t_seg = [t_step[-1]]
        for s in segments:
            t_seg.append(t_seg[-1] + s[1])
        tstop = t_seg[-1] * 1e-9
        names = [s[0] for s in segments]
        i_kick = names.index("kick") if "kick" in names else None
        body = self.kick(mode, mode, 50e-12, 60e-15, "k")
        if i_kick is not None:    # placed at a crest of v1 by the control block below
            body += self.kick(mode, mode, 1.0, KICK_Q, "s")
        ctl = [".control", "save " + " ".join(self.vectors()),
               f"stop when time > {T_START}n",
               f"tran {step:.4e} {tstop:.4e} 0 {step:.4e}"]
        if code is None and trials is not None:
            for k, tc in enumerate(trials):
                ctl += self.set_tail(str(tc))
                ctl += ["delete all", f"stop when time > {t_step[k + 1]}n", "resume",
                        "let sv = v(sat_ok)[length(v(sat_ok)) - 1]", "echo \"SAR $&tc $&sv\""]
            ctl += [f"let cal = {max(expect - BACK_OFF, 0)}"]
        elif code is None:
            ctl += ["let code = 0", "let bw = 8"]
            for k in range(4):
                tk = t_step[k + 1]
                ctl += self.set_tail("code + bw")
                ctl += ["delete all", f"stop when time > {tk}n", "resume",
                        "let sv = v(sat_ok)[length(v(sat_ok)) - 1]",
                        f"if sv > {self.vdd / 2}", "  let code = code + bw", "end",
                        "echo \"SAR $&tc $&sv\"",
                        "let bw = bw / 2"]
            ctl += [f"let cal = code - {BACK_OFF}", "if cal < 0", "  let cal = 0", "end",
                    "echo \"sarcode = $&code\""]
        else:
            ctl += [f"let cal = {code}"]
        ctl += ["echo \"calcode = $&cal\""]
        for j, (_, _, coarse, fine, *tail) in enumerate(segments):
            ctl += self.set_tail(str(tail[0]) if tail else "cal")
            ctl += self.set_code("c", 5, coarse) + self.set_code("f", 6, fine)
            if j == i_kick:
                ctl += self.crest_kick(t_seg[j] + KICK_DELAY, mode)
            ctl += ["delete all"]
            if j < len(segments) - 1:
                ctl += [f"stop when time > {t_seg[j + 1]}n"]
            ctl += ["resume"]
        ctl += list(extra) + [f"wrdata {name}.dat " + " ".join(self.vectors()),
                              "echo \"done = 1\"", "quit", ".endc"]
        t0 = time.time()
        figs, log = self.run(self.deck(f"calibration and segments, {mode} mode", mode, coarse0, 32, 15,
                                       "\n".join(body + ctl)), name)
        self.ms_step.append((time.time() - t0) * 1e3 / (tstop / step))
        t, cols = ngspice.read_wrdata(self.folder / f"{name}.dat")
        if len(cols) != len(self.NAMES):
            raise ngspice.SimError(f"{name}: expected {len(self.NAMES)} vectors, got {len(cols)}")
        w = dict(zip(self.NAMES, cols))
        cal = int(round(figs["calcode"]))
        sar = [(int(a), float(b)) for a, b in re.findall(r"(?m)^SAR (\S+) (\S+)\s*$", log)]
        if len(sar) != n_trials:
            raise ngspice.SimError(f"{name}: {len(sar)} of {n_trials} calibration steps")
        confirmed = None
        if trials is not None and code is None:
            confirmed = sar[0][1] > self.vdd / 2 and (len(sar) < 2 or sar[1][1] < self.vdd / 2)
        edges = []            # the latest edge of sat_ok in each calibration step, after its code change
        if code is None:
            up = (w["sat"] > self.vdd / 2).astype(int)
            te = t[1:][np.diff(up) != 0]
            for k in range(n_trials):
                t_k = t_step[k] * 1e-9
                late = te[(te > t_k) & (te <= t_step[k + 1] * 1e-9)]
                edges.append(float(late[-1] - t_k) if len(late) else 0.0)
        res = {"code": cal, "sar": sar, "t_seg": t_seg, "wave": (t, w), "log": log,
               "sar_edges": edges, "step_ns": step_ns, "sar_edge": max(edges, default=0.0),
               "confirmed": confirmed}
        for j, s in enumerate(segments):
            res[s[0]] = self.measure(name, mode, t, w, t_seg[j] * 1e-9, t_seg[j + 1] * 1e-9)
        if i_kick is not None:
            t_kick = figs["tkick"]
            (res["cm_settle"], res["cm_kick"], res["swing_step"],
             res["swing_recover"], res["swing_left"]) = self.kick_response(
                t, w, t_kick, t_seg[i_kick + 1] * 1e-9, f0)
        return res

    def measure(self, name: str, mode: str, t, w, t_begin: float, t_end: float) -> dict:
        m = (t >= t_end - WINDOW) & (t <= t_end)
        if m.sum() < 20:
            raise ngspice.SimError(f"{name}: too few points before {t_end * 1e9:.1f} ns")
        v1 = w["a1"] - w["b1"]
        v2 = w["a2"] - w["b2"]
        tw, yw = t[m], v1[m]
        idx = np.where((yw[:-1] < 0) & (yw[1:] >= 0))[0]
        if len(idx) < 4:
            raise ngspice.SimError(f"{name}: no oscillation before {t_end * 1e9:.1f} ns")
        tc = tw[idx] - yw[idx] * (tw[idx + 1] - tw[idx]) / (yw[idx + 1] - yw[idx])
        freq = (len(tc) - 1) / (tc[-1] - tc[0])
        vdd = self.vdd
        margins = []
        for k in ("1", "2"):
            margins += measure.sat_margins(vdd, *(w[n + k][m] for n in
                                                  ("a", "b", "gp", "gn", "sn", "vth_MP", "vth_MN")))
        hi_amp = band_amp(t, (v1 - v2) / 2, t_end - WINDOW, t_end, RATE[mode])
        lo_amp = band_amp(t, (v1 + v2) / 2, t_end - WINDOW, t_end, RATE[mode])
        wanted, unwanted = (hi_amp, lo_amp) if mode == "hi" else (lo_amp, hi_amp)
        return {
            "f": freq,
            "margin": min(margins),
            "margins": margins,
            "current": float(np.mean(w["imv"][m])),
            "amp": wanted,
            "unwanted": unwanted,
            "sat": float(np.mean(w["sat"][m])),
            "vcm": float(np.mean((w["a1"] + w["b1"] + w["a2"] + w["b2"])[m] / 4)),
        }

    def swing_change(self, name: str, mode: str, t, w, t_end: float) -> float:
        """Fractional change of the swing from the window before the last one to the last one
        before T_END (the settled check)."""
        before = self.measure(name, mode, t, w, t_end - 2 * WINDOW, t_end - WINDOW)["amp"]
        last = self.measure(name, mode, t, w, t_end - WINDOW, t_end)["amp"]
        return last / before - 1

    @staticmethod
    def kick_response(t, w, t_kick: float, t_end: float, f0: float):
        """After the kick: the settling time of the tanks' cycle-averaged common mode (to within
        10 % of its peak excursion or 1 mV of its final level) and that excursion; the fractional
        swing step half a nanosecond after the kick; the recovery time of the swing (its
        cycle envelope back within 10 % of the step of its level before the kick) and the part
        of the step left at the end of the segment."""
        cm = (w["a1"] + w["b1"] + w["a2"] + w["b2"]) / 4
        tu, cmu = cycle_mean(t, cm, 1.0 / f0)
        before = cmu[(tu > t_kick - 0.6e-9) & (tu <= t_kick)]
        after = (tu > t_kick) & (tu <= t_end)
        if len(before) < 5 or after.sum() < 50:
            raise ngspice.SimError("kick: too few points around the kick")
        final = float(np.mean(cmu[(tu > t_end - 1e-9) & (tu <= t_end)]))
        dev = np.abs(cmu[after] - final)
        peak = float(np.max(np.abs(cmu[after] - np.mean(before))))
        band = max(0.1 * peak, 1e-3)
        outside = np.where(dev > band)[0]
        settle = float(tu[after][outside[-1]] - t_kick) if len(outside) else 0.0
        v1 = w["a1"] - w["b1"]
        amp = lambda a, b: float(np.ptp(v1[(t > a) & (t <= b)]) / 2)  # noqa: E731
        step = amp(t_kick + 0.3e-9, t_kick + 0.3e-9 + 2 / f0) / amp(t_kick - 2 / f0, t_kick) - 1
        te, env = cycle_envelope(t, v1, 1.0 / f0)
        ref = float(np.mean(env[(te > t_kick - 1e-9) & (te <= t_kick)]))
        sel = (te > t_kick + 1.0 / f0) & (te <= t_end)
        dev = env[sel] - ref
        big = float(np.max(np.abs(dev)))
        outside = np.where(np.abs(dev) > 0.1 * big)[0]
        recover = float(te[sel][outside[-1]] - t_kick) if len(outside) else 0.0
        left = float(np.mean(dev[te[sel] > t_end - 1.0 / f0]) / big)
        return settle, peak, step, recover, left

    # ---- mode purity ----
    def purity_run(self, mode: str, cal: int) -> dict:
        f0 = RATE[mode]
        step = 1.0 / (STEPS_PER_CYCLE * f0)
        name = f"purity_{mode}"
        other = "lo" if mode == "hi" else "hi"
        tstop = (T_PURITY_START + T_PURITY_CAL) * 1e-9
        body = self.kick(mode, other, 50e-12, 60e-15, "k")
        ctl = [".control", "save " + " ".join(self.vectors()),
               f"stop when time > {T_PURITY_START}n",
               f"tran {step:.4e} {tstop:.4e} 0 {step:.4e}"]
        ctl += self.set_tail(str(cal)) + ["delete all", "resume",
                                          f"wrdata {name}.dat " + " ".join(self.vectors()),
                                          "echo \"done = 1\"", "quit", ".endc"]
        figs, _ = self.run(self.deck(f"mode purity, {mode} mode", mode, 16, 32, 15,
                                     "\n".join(body + ctl)), name)
        t, cols = ngspice.read_wrdata(self.folder / f"{name}.dat")
        w = dict(zip(self.NAMES, cols))
        v1 = w["a1"] - w["b1"]
        v2 = w["a2"] - w["b2"]
        end = t[-1]
        hi_amp = band_amp(t, (v1 - v2) / 2, end - PURITY_WINDOW, end, f0)
        lo_amp = band_amp(t, (v1 + v2) / 2, end - PURITY_WINDOW, end, f0)
        wanted, unwanted = (hi_amp, lo_amp) if mode == "hi" else (lo_amp, hi_amp)
        return {"purity_db": 20 * math.log10(wanted / max(unwanted, 1e-12)), "amp": wanted}

    # ---- AC: tuning curves (at the calibrated code) and start-up gain (code 15) ----
    def ac_block(self, mode: str, cal: int) -> str:
        v = self.vdd
        f0 = RATE[mode]
        lo, hi = 0.78 * f0, 1.25 * f0
        gm = lambda d, t: f"@n.{CORE}.x{d}.nsg13_lv_{t}[gm]"  # noqa: E731
        src = ["Ia1 b1 a1 dc 0 ac 1m                 ; differential drive of tank 1",
               ("Ia2 a2 b2" if mode == "hi" else "Ia2 b2 a2") + " dc 0 ac 1m   ; tank 2 in the mode's pattern"]
        ctl = [".control"]

        def setcode(var: str, n: int, prefix: str) -> list[str]:
            out = [f"let cv = {var}"]
            for i in range(n):
                out.append(f"alter {prefix}{i} dc = {v}*(floor(cv/{2 ** i}) - 2*floor(cv/{2 ** (i + 1)}))")
            return out

        tune = [f"  ac lin 61 {lo:.4e} {hi:.4e}",
                "  let yi = imag(1/((v(a1)-v(b1))/1m))",
                "  meas ac fr when yi=0 rise=1"]
        ctl += setcode(str(cal), 4, "vt") + setcode("32", 6, "vf")
        ctl += ["let cc = 0", "while cc < 32"] + ["  " + s for s in setcode("cc", 5, "vc")]
        ctl += tune + ["  echo \"TUNE 32 $&cc $&fr\"", "  let cc = cc + 1", "end"]
        ctl += setcode("16", 5, "vc")
        ctl += ["foreach ff 0 63"] + ["  " + s for s in setcode("$ff", 6, "vf")]
        ctl += tune + ["  echo \"TUNE $ff 16 $&fr\"", "end"]
        ctl += setcode("15", 4, "vt")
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
                f"    let avp = real(v({CORE}.gp1)/v(b1))",
                f"    let avn = real(v({CORE}.gn1)/v(a1))",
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

    def ac(self, mode: str, cal: int) -> tuple[dict, list]:
        name = f"ac_{mode}"
        deck = self.deck(f"tuning and start-up gain, {mode} mode", mode, 16, 32, cal,
                         self.ac_block(mode, cal))
        _, log = self.run(deck, name)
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
        if len(tune) != 34 or len(gains) != 4:
            raise ngspice.SimError(f"{name}: {len(tune)} of 34 tuning points, {len(gains)} of 4 gains")
        return tune, gains


def settled_check(b: Bench, mode: str, key: str, name: str, r: dict, late: list[str],
                  where: str = "") -> None:
    """The settled check of the read at the end of the run R (segment KEY): a LATE line in LATE
    when the swing moved more than SETTLE_TOL between the last two windows."""
    t_read = r["t_seg"][r["names"].index(key) + 1] * 1e-9
    change = b.swing_change(name, mode, *r["wave"], t_read)
    r[key]["change"] = change
    if abs(change) * 100 > SETTLE_TOL:
        late.append(f"LATE {where}{mode} {key}: the swing changed {change * 100:+.3f} % between the last "
                    f"two {WINDOW * 1e9:g} ns windows before the read at {t_read * 1e9:g} ns "
                    f"(tolerance {SETTLE_TOL:g} %): its figures are read on a swing not settled")


def crossing(header: str, cross: str) -> tuple[dict, list[str], list[float]]:
    """Coverage at one crossing with the loop's input stages: per mode the calibration at coarse 16,
    then coarse 0 and 31 in runs of their own at the kept code, read on the settled swing."""
    b = Bench(None, None, header=header, folder=f"vco_cross_{cross}", stages=True)
    figures: dict = {}
    late: list[str] = []
    for mode in ("hi", "lo"):
        cal = b.cal_run(mode, [("kept", 2.0, 16, 32)], name=f"cal_{mode}")["code"]
        reads = {}
        for key, coarse in STARTED.items():
            r = b.cal_run(mode, [(key, b.settle_ns("started", mode), coarse, 32)],
                          name=f"{key}_{mode}", code=cal, coarse0=coarse)
            r["names"] = [key]
            settled_check(b, mode, key, f"{key}_{mode}", r, late, where=f"{cross} ")
            reads[key] = r[key]
        floor = 0.3 * max(reads["c0"]["amp"], reads["c31"]["amp"])
        low = [k for k in reads if reads[k]["amp"] < floor]
        if low:
            raise ngspice.SimError(f"{cross} {mode}: swing below 30 % of the other side's in "
                                   f"{low}: no steady oscillation to read the row on")
        top = (reads["c0"]["f"] / RATE[mode] - 1) * 100
        bottom = (1 - reads["c31"]["f"] / RATE[mode]) * 100
        figures.update({
            f"cover_{mode}_{cross}_pct": min(top, bottom),
            f"top_{mode}_{cross}_pct": top,
            f"bottom_{mode}_{cross}_pct": bottom,
            f"tail_code_{mode}_{cross}": cal,
        })
        for key in reads:
            figures[f"swing_{mode}_{cross}_{key}_v"] = reads[key]["amp"]
            figures[f"swing_change_{mode}_{cross}_{key}_pct"] = reads[key]["change"] * 100
            figures[f"sat_margin_{mode}_{cross}_{key}_mv"] = reads[key]["margin"] * 1e3
    return figures, late, b.ms_step


def crossing_coverage(corner: str) -> int:
    """The corner's crossings side by side, one ngspice run at a time each."""
    base = (Path(os.environ["SIGNOFF_HEADER"]).read_text() if os.environ.get("SIGNOFF_HEADER")
            else ngspice.corner_header(corner))
    t0 = time.time()
    crossings = CROSSINGS[corner]
    with ThreadPoolExecutor(max_workers=len(crossings)) as pool:
        jobs = [pool.submit(crossing, ngspice.cross(base, **change), cross)
                for cross, change in crossings.items()]
        results = [job.result() for job in jobs]
    figures: dict = {}
    late: list[str] = []
    ms_step: list[float] = []
    for f, lines, ms in results:
        figures.update(f)
        late += lines
        ms_step += ms
    for mode in ("hi", "lo"):
        figures[f"cover_{mode}_pct"] = min(figures[f"cover_{mode}_{x}_pct"] for x in crossings)
    figures["ms_per_step"] = float(np.mean(ms_step))
    figures["bench_minutes"] = (time.time() - t0) / 60
    for line in late:
        print(line)
    bad = [k for k, val in figures.items() if not math.isfinite(val)]
    if bad:
        print(f"vco bench, crossings: missing figures {bad}", file=sys.stderr)
        return 1
    for k, val in figures.items():
        print(f"{k} = {val:.6g}")
    return 0


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default=None, help="standalone corner (tt, ss, ff); default tt")
    ap.add_argument("--temp", type=float, default=None, help="temperature override, C")
    ap.add_argument("--modes", default="hi,lo", help=argparse.SUPPRESS)
    ap.add_argument("--crossings", action="store_true",
                    help="coverage alone, at the corner's crossings (ss and ff)")
    args = ap.parse_args()
    corner = args.corner
    if args.crossings:
        corner = corner or ngspice.current_corner()
        ngspice.report_cpu_minutes("vco_cross", corner)
        if corner not in CROSSINGS:
            print(f"vco bench: no crossings derive from corner {corner}", file=sys.stderr)
            return 1
        try:
            return crossing_coverage(corner)
        except ngspice.SimError as exc:
            print(f"vco bench, crossings: simulation failed: {exc}", file=sys.stderr)
            return 1
        except (ValueError, OSError, KeyError) as exc:
            print(f"vco bench, crossings: bad waveform or file: {exc}", file=sys.stderr)
            return 1
    ngspice.report_cpu_minutes("vco", args.corner)
    if corner is None and not os.environ.get("SIGNOFF_HEADER"):
        corner = "tt"
    temp = args.temp
    if temp is None and os.environ.get("SIGNOFF_TEMP"):
        temp = float(os.environ["SIGNOFF_TEMP"])
    modes = args.modes.split(",")
    t0 = time.time()
    folder = "vco" if corner is None else f"vco_{corner}" + ("" if temp is None else f"_{temp:g}")
    b = Bench(corner, temp, folder=folder)
    res: dict = {}
    rows = []
    late: list[str] = []

    try:
        for mode in modes:
            segments = [("cal", b.settle_ns("cal", mode), 16, 32), ("kick", KICK_NS[mode], 16, 32)]
            c = b.cal_run(mode, segments)
            c["names"] = [s[0] for s in segments]
            settled_check(b, mode, "cal", f"cal_{mode}", c, late)
            for k, (edge, length) in enumerate(zip(c["sar_edges"], c["step_ns"])):
                if edge > SAR_LATE * length * 1e-9:
                    late.append(f"LATE {mode} calibration step {k + 1}: sat_ok moved {edge * 1e9:.1f} ns "
                                f"into the {length:g} ns step")
            cal = c["code"]
            for key, coarse in STARTED.items():
                r = b.cal_run(mode, [(key, b.settle_ns("started", mode), coarse, 32)],
                              name=f"{key}_{mode}", code=cal, coarse0=coarse)
                r["names"] = [key]
                settled_check(b, mode, key, f"{key}_{mode}", r, late)
                c[key] = r[key]
            floor = 0.3 * c["cal"]["amp"]
            low = [s for s in ("cal", "c0", "c31") if c[s]["amp"] < floor]
            if low:
                raise ngspice.SimError(f"{mode}: swing below 30 % of the settled one's in {low}: "
                                       "no steady oscillation to read the rows on")
            tune, gains = b.ac(mode, cal)
            pur = b.purity_run(mode, cal)
            rate = RATE[mode]
            f32 = [tune[(k, 32)] for k in range(32)]
            steps = [(f32[k] - f32[k + 1]) / f32[k + 1] * 100 for k in range(31)]
            fine_ac = (tune[(16, 0)] - tune[(16, 63)]) / tune[(16, 63)] * 100
            res[mode] = dict(
                cover=min(c["c0"]["f"] / rate - 1, 1 - c["c31"]["f"] / rate) * 100,
                gain=min(g[3] for g in gains),
                margin=min(c["cal"]["margin"], c["c0"]["margin"], c["c31"]["margin"]),
                fos=fine_ac / max(steps),
                fine_ac=fine_ac,
                purity=pur["purity_db"],
                cal=cal, sar=c["sar"],
                current=c["cal"]["current"],
                amp=c["cal"]["amp"], vcm=c["cal"]["vcm"], sat=c["cal"]["sat"],
                change=c["cal"]["change"],
                f=(c["c0"]["f"], c["cal"]["f"], c["c31"]["f"]),
                step=max(steps), step_at=int(np.argmax(steps)),
                cm_settle=c["cm_settle"], cm_kick=c["cm_kick"], swing_step=c["swing_step"],
                recover=c["swing_recover"], left=c["swing_left"],
                sar_first=c["sar_edges"][0], sar_next=max(c["sar_edges"][1:]),
                started={k: c[k] for k in STARTED},
            )
            rows += [(mode, k, ff, f) for (k, ff), f in sorted(tune.items())]
    except ngspice.SimError as exc:
        print(f"vco bench: simulation failed: {exc}", file=sys.stderr)
        return 1
    except (ValueError, OSError, KeyError) as exc:
        print(f"vco bench: bad waveform or file: {exc}", file=sys.stderr)
        return 1

    with open(b.folder / "tuning.csv", "w") as fh:
        fh.write("mode,coarse,fine,f_ac_ghz\n")
        for mode, k, ff, fa in rows:
            fh.write(f"{mode},{k},{ff},{fa / 1e9:.5f}\n")

    figures: dict = {}
    if set(modes) == {"hi", "lo"}:
        hi, lo = res["hi"], res["lo"]
        figures.update({
            "cover_hi_pct": hi["cover"],
            "cover_lo_pct": lo["cover"],
            "startup_gain": min(hi["gain"], lo["gain"]),
            "sat_margin_mv": min(hi["margin"], lo["margin"]) * 1e3,
            "fine_over_step": min(hi["fos"], lo["fos"]),
            "mode_purity_db": min(hi["purity"], lo["purity"]),
        })
    for mode in modes:
        r = res[mode]
        figures.update({
            f"tail_code_{mode}": r["cal"],
            f"startup_gain_{mode}": r["gain"],
            f"sat_margin_{mode}_mv": r["margin"] * 1e3,
            f"mode_purity_{mode}_db": r["purity"],
            f"running_current_{mode}_ma": r["current"] * 1e3,
            f"swing_{mode}_v": r["amp"],
            f"swing_change_{mode}_pct": r["change"] * 100,
            f"vcm_{mode}_v": r["vcm"],
            f"cm_settle_{mode}_ns": r["cm_settle"] * 1e9,
            f"cm_kick_{mode}_mv": r["cm_kick"] * 1e3,
            f"swing_step_{mode}": r["swing_step"],
            f"f_{mode}_c0_ghz": r["f"][0] / 1e9,
            f"f_{mode}_c16_ghz": r["f"][1] / 1e9,
            f"f_{mode}_c31_ghz": r["f"][2] / 1e9,
            f"fine_range_{mode}_pct": r["fine_ac"],
            f"max_step_{mode}_pct": r["step"],
            f"max_step_at_{mode}": r["step_at"],
            f"sat_ok_{mode}_v": r["sat"],
            f"sar_first_edge_{mode}_ns": r["sar_first"] * 1e9,
            f"sar_next_edge_{mode}_ns": r["sar_next"] * 1e9,
            f"swing_recover_{mode}_ns": r["recover"] * 1e9,
            f"swing_left_{mode}": r["left"],
        })
        for k, s in r["started"].items():
            figures.update({
                f"sat_margin_{mode}_{k}_mv": s["margin"] * 1e3,
                f"sat_ok_{mode}_{k}_v": s["sat"],
                f"swing_{mode}_{k}_v": s["amp"],
                f"swing_change_{mode}_{k}_pct": s["change"] * 100,
            })
    figures["ms_per_step"] = float(np.mean(b.ms_step))
    figures["bench_minutes"] = (time.time() - t0) / 60
    bad = [k for k, val in figures.items() if val is None or not math.isfinite(val)]
    for mode in modes:
        print(f"# {mode}: calibration steps (code, sat_ok) {res[mode]['sar']}")
    for line in late:
        print(line)
    if bad:
        print(f"vco bench: missing figures {bad}", file=sys.stderr)
        return 1
    for k, val in figures.items():
        print(f"{k} = {val:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
