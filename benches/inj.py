#!/usr/bin/env python3
"""Injector bench: ref_buf_inj alone and on the VCO, at one corner.

Decks (plain ngspice, benches/):
  inj_pulse.sp  the block alone: gate pulse widths and their skew by mode, the charge a pulse puts
                into tank nodes held at their lock-phase levels, ref_clk delay, power.
  inj_cap.sp    the block alone: its operating point (the low-mode MIM node in each mode, the
                enable latch) and the load it puts on each tank node (fF), off and idle.
  inj_toggle.sp the block alone, both modes: inj_en and skip toggled 0.2 to 0.3 ns after reference
                rising edges (TOGGLE), as the logic on clk_lg moves them. Every gate pulse of the
                four driven switches is matched to its reference edge and checked against the
                edges the latch and the skip one-shot should let through: pulses counted, pulses
                dropped per skip request (exactly 1), missing or extra pulses, runts (a gate pulse
                narrower than RUNT_WIDTH or lower than RUNT_PEAK of the run's median) and late
                pulses (starting LATE_PS after the run's median delay from the reference edge).
  inj_vco.sp    the block on the VCO (benches/levels/vco.sp with bias_beta). Runs of it:
    cal       injection off: the amplitude calibration (sequencer step 0) on sat_ok, 4 steps
              from code 15, less CAL_BACKOFF codes: the tail code of every other run.
    free      injection off: f0, swing, tank common mode, at the phase runs' step.
    prc       isolated pulses 7 ns apart, each a fraction of a VCO cycle later in tank phase
              than the one before; two interleaved runs give PRC_POINTS points over a cycle.
    template  locked at df = 0 (reference = f0 / N), TEMPLATE_PERIODS periods, the first pulse
              placed at the stable zero of the phase response (from the first pulse of the prc
              run, which starts at the same time and step): the edge template, its run's lock
              error, the common-mode kick, the swing step and the saturation margin after the
              pulse.
    lock      reference at (f0 + df) / N about the lock range's centre: inside the range must
              lock, outside must not.

Phase response: theta is the tank phase at the pulse centre (the
mid-point of the b1 sink's gate pulse at vdd/2), rad after a rising zero crossing of v(a1) - v(b1)
extrapolated from the crossings 2.5 to 0.3 ns before the pulse. g(theta) is the phase advance (rad
of the VCO, positive = edges earlier) of the crossings READ[0] to READ[1] after the pulse centre,
i.e. at the next reference edge; the same read CHECK later must agree within DRIFT_MAX rad (the
edges have stopped drifting). Locked, g(theta) = -2 pi df / fref, so the one-sided lock range is
fL = (max g - min g) / 2 x fref / (2 pi) about df_c = -(max g + min g) / 2 x fref / (2 pi), where
df = f0 - N fref is the free-running error, and the stable lock phase is the zero of g with
dg/dtheta < 0.

Edge template: locked at df = 0, e(m) = t_m - (t_0 + m Tref / N), the time error of each rising
zero crossing of the tank's differential voltage over the reference period, mean removed, averaged
over the last TEMPLATE_AVG periods; its peak-to-peak is printed per radian of the mode's spread.
Saturation margin: least vds - (vgs - vth) of the four class-C devices while they conduct, over
the last TEMPLATE_AVG periods (the vco bench's measure), at the tail code of CODES.

Writes benches/tables/inj_prc_<tag>.csv (mode, theta_rad, g_rad; its header holds the command,
its start and end, every figure and the failures, which benches/inj_corners.py reads into
doc/injector_corners.md) and, in the run folder, template_<mode>.csv. Prints inj.* figures as
`name = number`. One thread a ngspice run, at most three at once. Exits non-zero when a run fails
or a figure is missing or out of its bound.

Bounds (BOUNDS): spread 0.09 to 0.11 rad at ss 125 C in the high mode, at most 0.20 rad in every
run; template at most 0.6 ps peak-to-peak at ss 125 C and 0.78 ps elsewhere, its run's lock error
at most 20 ppm; saturation margin after the pulse at least 30 mV; power at most 2 mW.
--vdd and --passives (typ, wcs, bcs) cross the corner's supply and resistor and capacitor corner
(the crossings of the plan); --block runs another ref_buf_inj netlist in place of analog/'s.

Every run of one invocation uses one snapshot of the cells (build/runs/inj_<corner>/), so a block
edited meanwhile does not mix two netlists; the CSV names the VCO core's digest.

    python3 benches/inj.py [--corner tt] [--temp T] [--vdd V] [--passives bcs] [--modes hi,lo]
                           [--tail 5,5] [--lock] [--no-vco] [--block FILE]
"""
from __future__ import annotations

import argparse
import datetime
import hashlib
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import measure, ngspice  # noqa: E402

BENCHES = ROOT / "benches"
BLOCK = ["ref_buf_inj"]
VCO_CELLS = ["coil_pair", "vco_core", "ref_buf_inj", "bias_beta"]
FREF = 250e6                                   # reference frequency
MODES = {"hi": dict(mode=1, ratio=24, f_target=6.0e9),
         "lo": dict(mode=0, ratio=16, f_target=4.0e9)}
# Codes of the VCO core for these runs (coarse, split fine, calibrated tail).
CODES = {"hi": dict(coarse=14, fine_a=32, fine_b=32, tail=5),
         "lo": dict(coarse=14, fine_a=32, fine_b=32, tail=5)}
T_SETTLE = {"hi": 30e-9, "lo": 40e-9}          # VCO start-up at the fixed tail code
STEPS = 60                                     # steps a VCO cycle of the phase and template runs
FREE_WINDOW = 10e-9
PRC_POINTS = 16                                # two interleaved runs of 8 pulses
PRC_SPACING = 7e-9
PRE = (2.5e-9, 0.3e-9)                         # fit window before the pulse centre
READ = (3.6e-9, 4.4e-9)                        # g: at the next reference edge
CHECK = (5.6e-9, 6.4e-9)                       # the same, 2 ns later: drift check
DRIFT_MAX = 0.02                               # rad
TEMPLATE_PERIODS = 40
TEMPLATE_AVG = 4
LOCK_PERIODS = 40
LOCK_MEASURED = 15
WORKERS = 3
CAL_START = 8e-9                               # start-up at code 15, then 4 steps
CAL_STEP = 15e-9
CAL_BACKOFF = 2                                # codes below the largest passing one
# bounds the bench checks
BOUNDS = {"spread_ss_hi": (0.09, 0.11), "spread_max": 0.20, "template_ss_ps": 0.6,
          "template_ps": 0.78, "lock_err_ppm": 20.0, "sat_margin_mv": 30.0, "power_mw": 2.0}
# toggle case: reference rising edges at TOGGLE_T0 + k TREF; (edge, ns after it, level) of each
# inj_en and skip change; a skip request is high for one clk_lg cycle (4 reference cycles)
TOGGLE_T0 = 1.025e-9                           # mid-edge of the first rising edge at ref_in
TOGGLE_CYCLES = 28
TOGGLE_EN = [(2, 0.20, 1), (17, 0.25, 0), (20, 0.30, 1)]
TOGGLE_SKIP = [(5, 0.25, 1), (9, 0.25, 0), (11, 0.30, 1), (15, 0.30, 0), (18, 0.25, 1),
               (22, 0.25, 0), (23, 0.20, 1), (27, 0.20, 0)]
TOGGLE_GATES = {"hi": ["gnb1", "gpa1", "gna2", "gpb2"], "lo": ["gnb1", "gpa1", "gnb2", "gpa2"]}
RUNT_WIDTH = 0.8                               # of the run's median gate pulse width
RUNT_PEAK = 0.9                                # of the run's median gate pulse height
LATE_PS = 20.0                                 # after the run's median delay from the edge


def bits(value: int, n: int) -> list[int]:
    return [(value >> k) & 1 for k in range(n - 1, -1, -1)]


def code_params(c: dict) -> dict:
    p = {f"c{4 - i}": b for i, b in enumerate(bits(c["coarse"], 5))}
    p.update({f"fa{5 - i}": b for i, b in enumerate(bits(c["fine_a"], 6))})
    p.update({f"fb{5 - i}": b for i, b in enumerate(bits(c["fine_b"], 6))})
    p.update({f"t{3 - i}": b for i, b in enumerate(bits(c["tail"], 4))})
    return p


def set_params(deck: str, **params) -> str:
    """Replace `name=value` in the deck's .param lines."""
    for name, value in params.items():
        pat = re.compile(rf"(^\.param[^\n]*\s){name}=\S+", re.M)
        if not pat.search(deck):
            raise ngspice.SimError(f"inj_vco.sp has no parameter {name}")
        deck = pat.sub(lambda m: f"{m.group(1)}{name}={value}", deck)
    return deck


def trap_frequency(f: float, steps_from: int, steps_to: int) -> float:
    """An LC tank's frequency under trap at another step: slow by (w h)^2 / 12."""
    slow = lambda n: 1 - (2 * math.pi / n) ** 2 / 12
    return f / slow(steps_from) * slow(steps_to)


def crossings(t: np.ndarray, v: np.ndarray, level: float = 0.0, rising: bool = True) -> np.ndarray:
    s = v - level
    idx = np.where((s[:-1] < 0) & (s[1:] >= 0))[0] if rising else \
        np.where((s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[idx] - s[idx] * (t[idx + 1] - t[idx]) / (s[idx + 1] - s[idx])


def cycle_mean(t: np.ndarray, v: np.ndarray, period: float) -> tuple:
    """v averaged over one period about each point of a uniform resampling."""
    tu = np.arange(t[0], t[-1], period / 50)
    vu = np.interp(tu, t, v)
    k = np.ones(50) / 50
    return tu[25:-25], np.convolve(vu, k, mode="same")[25:-25]


def zero_crossings(theta: np.ndarray, g: np.ndarray) -> list:
    """Zeros of g over one cycle (theta sorted, wrapping): (theta0, slope) each."""
    th = np.append(theta, theta[0] + 2 * math.pi)
    gg = np.append(g, g[0])
    out = []
    for i in range(len(g)):
        if gg[i] == 0 or gg[i] * gg[i + 1] < 0:
            slope = (gg[i + 1] - gg[i]) / (th[i + 1] - th[i])
            th0 = th[i] - gg[i] / slope if slope else th[i]
            out.append((th0 % (2 * math.pi), slope))
    return out


class Bench:
    def __init__(self, corner: str, temp: float | None, vdd: float | None = None,
                 passives: str | None = None):
        self.corner = corner
        self.temp = temp
        self.vdd_x = vdd
        self.passives = passives
        self.vdd = ngspice.CORNERS[corner]["vdd"] if vdd is None else vdd
        self.vco_deck = (BENCHES / "inj_vco.sp").read_text()
        t = "" if temp is None else f"_{temp:g}C"
        t += ("" if vdd is None else f"_{vdd:g}V") + ("" if passives is None else f"_rc{passives}")
        self.tag = f"{corner}{t}"
        self.base = f"inj_{corner}{t}"

    def run(self, deck: str, tag: str, name: str, cells: list) -> tuple:
        folder = ngspice.run_folder(f"{self.base}/{tag}")
        if self.vdd_x is not None or self.passives is not None:
            if ".include header.spice" not in deck:
                raise ngspice.SimError(f"{name}: the deck does not include header.spice")
            (folder / "crossed_header.spice").write_text(
                ngspice.crossed_header(self.corner, self.temp, self.vdd_x, self.passives))
            deck = deck.replace(".include header.spice", ".include crossed_header.spice")
        figs = ngspice.run(deck, folder, corner=self.corner, temp=self.temp, cells=cells, name=name)
        return figs, folder

    def run_vco(self, tag: str, mode: str, **params) -> dict:
        deck = set_params(self.vco_deck, mode=MODES[mode]["mode"], **code_params(CODES[mode]),
                          **params)
        figs, folder = self.run(deck, tag, "inj_vco", VCO_CELLS)
        if figs.get("done") != 1:
            raise ngspice.SimError(f"{tag}: transient did not finish")
        t, cols = ngspice.read_wrdata(folder / "tank.txt")
        names = ["a1", "b1", "a2", "b2", "gate", "sat_ok", "gp1", "gn1", "sn1", "gp2", "gn2",
                 "sn2", "vtp1", "vtn1", "vtp2", "vtn2"]
        if len(cols) != len(names):
            raise ngspice.SimError(f"{tag}: expected {len(names)} vectors, got {len(cols)}")
        w = dict(zip(names, cols))
        w["t"] = t
        w["vd1"] = w["a1"] - w["b1"]
        w["vd2"] = w["a2"] - w["b2"]
        return w

    # ---- amplitude calibration (sequencer step 0), injection off ----
    def calibrate(self, mode: str) -> int:
        """Largest tail code with sat_ok high after CAL_STEP at that code (4-step successive
        approximation from code 15), less CAL_BACKOFF: the code the sequencer runs at."""
        v = self.vdd
        f_guess = MODES[mode]["f_target"]
        step = 1 / (f_guess * 50)
        tstop = CAL_START + 4 * CAL_STEP
        ctl = [".control", "save v(sat_ok) v(hi)", f"stop when time > {CAL_START:.4e}",
               f"tran {step:.4e} {tstop:.4e} 0 {step:.4e}", "let code = 0", "let bw = 8"]
        for k in range(4):
            ctl += ["let tc = code + bw"]
            ctl += [f"alter vt{i} dc = {v}*(floor(tc/{2 ** i}) - 2*floor(tc/{2 ** (i + 1)}))"
                    for i in range(4)]
            ctl += ["delete all", f"stop when time > {CAL_START + (k + 1) * CAL_STEP:.4e}", "resume",
                    "let sv = v(sat_ok)[length(v(sat_ok)) - 1]",
                    f"if sv > {v / 2}", "  let code = code + bw", "end", "let bw = bw / 2"]
        ctl += [f"let cal = code - {CAL_BACKOFF}", "if cal < 0", "  let cal = 0", "end",
                "echo \"inj.cal_code = $&cal\"", "echo \"inj.sar_code = $&code\"", "quit", ".endc"]
        deck = set_params(self.vco_deck, mode=MODES[mode]["mode"],
                          **code_params(dict(CODES[mode], tail=15)), injen=0,
                          tinj=f"{tstop + 2e-9:.4e}", tstop=f"{tstop:.4e}", tstep=f"{step:.4e}")
        deck = deck[:deck.index(".control")] + "\n".join(ctl) + "\n.end\n"
        try:
            figs, _ = self.run(deck, f"cal_{mode}", "inj_cal", VCO_CELLS)
        except ngspice.SimError as exc:
            # each `stop` prints "simulation interrupted"; any other error still fails
            log = ROOT / "build" / "runs" / self.base / f"cal_{mode}" / "inj_cal.log"
            if os.environ.get("SIGNOFF_DIR"):
                log = Path(os.environ["SIGNOFF_DIR"]) / self.base / f"cal_{mode}" / "inj_cal.log"
            text = log.read_text() if log.exists() else ""
            rest = re.sub(r"(?im)^.*simulation interrupted.*$", "", text)
            if "simulation interrupted" not in str(exc) or ngspice._ERROR.search(rest):
                raise
            figs = {k: float(v) for k, v in ngspice._FIGURE.findall(text)}
        if "inj.cal_code" not in figs:
            raise ngspice.SimError(f"cal_{mode}: no calibrated code")
        return int(round(figs["inj.cal_code"]))

    # ---- free-running ----
    def free(self, mode: str) -> dict:
        """f0, swing and common mode over FREE_WINDOW after the start-up."""
        f_guess = MODES[mode]["f_target"]
        tstop = T_SETTLE[mode] + FREE_WINDOW
        w = self.run_vco(f"free_{mode}", mode, injen=0, tinj=f"{tstop + 2e-9:.4e}",
                         tstop=f"{tstop:.4e}", tstep=f"{1 / (f_guess * STEPS):.4e}")
        t = w["t"]
        zc = crossings(t, w["vd1"])
        zc = zc[zc > T_SETTLE[mode]]
        if len(zc) < 10:
            raise ngspice.SimError(f"free {mode}: the VCO does not oscillate ({len(zc)} crossings)")
        m = t > tstop - FREE_WINDOW
        h = t > tstop - FREE_WINDOW / 2
        amp = 0.5 * (w["vd1"][m].max() - w["vd1"][m].min())
        amp_late = 0.5 * (w["vd1"][h].max() - w["vd1"][h].min())
        return dict(f0=(len(zc) - 1) / (zc[-1] - zc[0]), amp=amp, amp_drift=amp_late / amp - 1,
                    cm=0.25 * float(np.mean((w["a1"] + w["b1"] + w["a2"] + w["b2"])[m])),
                    cm_a=float(np.mean(w["a1"][m])), cm_b=float(np.mean(w["b1"][m])))

    # ---- phase response ----
    def prc_run(self, mode: str, f0: float, part: int) -> list:
        n = PRC_POINTS // 2
        step = 1.0 / n
        n_cyc = round(PRC_SPACING * f0)
        tref = (n_cyc + step) / f0
        tinj = T_SETTLE[mode] + part * 0.5 * step / f0
        tstop = tinj + (n - 1) * tref + CHECK[1] + 1e-9
        w = self.run_vco(f"prc_{mode}_{part}", mode, injen=1, tinj=f"{tinj:.6e}",
                         tref=f"{tref:.6e}", tstop=f"{tstop:.6e}", tstep=f"{1 / (f0 * STEPS):.4e}")
        return self.prc_points(w)

    @staticmethod
    def pulses(w) -> list:
        vdd = float(np.max(w["gate"]))
        if vdd < 0.5:
            raise ngspice.SimError("no pulse on the sink's gate")
        up = crossings(w["t"], w["gate"], vdd / 2, True)
        down = crossings(w["t"], w["gate"], vdd / 2, False)
        out = []
        for r in up:
            later = down[down > r]
            if len(later):
                out.append((r, later[0]))
        return out

    @staticmethod
    def phase_at(zc, c0, period, t0, t1) -> float:
        after = zc[(zc > t0) & (zc < t1)]
        if len(after) < 2:
            return float("nan")
        n = (after - c0) / period
        late = float(np.mean(n - np.round(n)))
        return -2 * math.pi * ((late + 0.5) % 1.0 - 0.5)

    def prc_points(self, w) -> list:
        zc = crossings(w["t"], w["vd1"])
        pts = []
        for r, f in self.pulses(w):
            tc = 0.5 * (r + f)
            before = zc[(zc > tc - PRE[0]) & (zc < tc - PRE[1])]
            if len(before) < 5:
                continue
            period, c0 = np.polyfit(np.arange(len(before)), before, 1)
            theta = 2 * math.pi * (((tc - c0) / period) % 1.0)
            g = self.phase_at(zc, c0, period, tc + READ[0], tc + READ[1])
            g2 = self.phase_at(zc, c0, period, tc + CHECK[0], tc + CHECK[1])
            if math.isnan(g) or math.isnan(g2):
                continue
            pts.append((theta, g, g2 - g, (f - r) * 1e12, tc))
        return pts

    # ---- locked at df = 0: template, common mode, swing, margin ----
    def template(self, mode: str, f0: float, vdd: float, shift: float = 0.0) -> dict:
        ratio = MODES[mode]["ratio"]
        tref = ratio / f0
        tinj = T_SETTLE[mode] + shift
        tstop = tinj + TEMPLATE_PERIODS * tref
        w = self.run_vco(f"template_{mode}", mode, injen=1, tinj=f"{tinj:.6e}",
                         tref=f"{tref:.6e}", tstop=f"{tstop:.6e}", tstep=f"{1 / (f0 * STEPS):.4e}")
        t = w["t"]
        pulses = [p for p in self.pulses(w) if p[0] > tstop - (TEMPLATE_AVG + 1) * tref]
        if len(pulses) < TEMPLATE_AVG + 1:
            raise ngspice.SimError(f"template {mode}: {len(pulses)} pulses in the window")
        pulses = pulses[-(TEMPLATE_AVG + 1):]
        out = {}
        t0 = pulses[0][0] - 0.2e-9                # window: from just before the first pulse
        t1 = t0 + TEMPLATE_AVG * tref
        for k in ("1", "2"):
            zc = crossings(t, w["vd" + k])
            z = zc[(zc >= t0) & (zc < t1)]
            if len(z) != TEMPLATE_AVG * ratio:
                raise ngspice.SimError(f"template {mode}: {len(z)} edges in {TEMPLATE_AVG} periods "
                                       f"(not locked)")
            m = np.arange(len(z))
            slope, c = np.polyfit(m, z, 1)
            out[f"err_ppm_{k}"] = (tref / ratio / slope - 1) * 1e6
            e = z - (z[0] + m * tref / ratio)
            e = e - e.mean()
            per = e.reshape(TEMPLATE_AVG, ratio)
            out[f"repeat_ps_{k}"] = float(np.max(np.ptp(per, axis=0))) * 1e12
            tmpl = per.mean(axis=0)
            out[f"template_{k}"] = tmpl
            out[f"pp_ps_{k}"] = float(np.ptp(tmpl)) * 1e12
        # lock phase: tank phase at each pulse centre
        zc = crossings(t, w["vd1"])
        ths = []
        for r, f in pulses[:-1]:
            tc = 0.5 * (r + f)
            k = np.searchsorted(zc, tc)
            ths.append(2 * math.pi * (tc - zc[k - 1]) / (zc[k] - zc[k - 1]))
        out["theta_lock"] = float(np.angle(np.mean(np.exp(1j * np.array(ths)))) % (2 * math.pi))
        # common mode of each tank, cycle-averaged: its kick after the pulse
        per = 1 / f0
        kicks, steps = [], []
        for a, b in (("a1", "b1"), ("a2", "b2")):
            tu, cm = cycle_mean(t, 0.5 * (w[a] + w[b]), per)
            for r, f in pulses[:-1]:
                pre = cm[(tu > r - 1.0e-9) & (tu < r - 0.2e-9)].mean()
                post = cm[(tu > r) & (tu < r + tref - 0.3e-9)]
                kicks.append(float(np.max(np.abs(post - pre))))
        out["cm_kick_mv"] = max(kicks) * 1e3
        # swing step: peak differential swing a cycle before and after the pulse
        vd = w["vd1"]
        for r, f in pulses[:-1]:
            pre = np.max(np.abs(vd[(t > r - 2 * per) & (t < r - per)]))
            post = np.max(np.abs(vd[(t > f + 0.5 * per) & (t < f + 1.5 * per)]))
            steps.append(post / pre - 1)
        out["swing_step_pct"] = float(np.mean(steps)) * 100
        out["swing_vpk"] = float(np.max(np.abs(vd[t > t0])))
        # saturation margin of the class-C devices while they conduct
        m = (t >= t0) & (t < t1)
        margins = []
        for k in ("1", "2"):
            margins += measure.sat_margins(vdd, *(w[n + k][m] for n in
                                                  ("a", "b", "gp", "gn", "sn", "vtp", "vtn")))
        out["sat_margin_mv"] = float(min(margins)) * 1e3
        out["sat_ok_min_v"] = float(np.min(w["sat_ok"][m]))
        return out


    # ---- inj_en and skip toggled after reference edges ----
    def toggle(self) -> dict:
        """Runs inj_toggle.sp and checks every gate pulse against the edges that should fire."""
        vdd = self.vdd
        tref = 1 / FREF
        tstop = TOGGLE_T0 + TOGGLE_CYCLES * tref + 1e-9

        def pwl(changes):
            pts, level = ["0 0"], 0
            for k, dt, new in changes:
                t = TOGGLE_T0 + k * tref + dt * 1e-9 - 25e-12      # 50 ps edge centred there
                pts += [f"{t:.5e} {level * vdd:.4g}", f"{t + 50e-12:.5e} {new * vdd:.4g}"]
                level = new
            return " ".join(pts)

        deck = (BENCHES / "inj_toggle.sp").read_text()
        deck = deck.replace("EN_PWL", pwl(TOGGLE_EN)).replace("SKIP_PWL", pwl(TOGGLE_SKIP))
        deck = deck.replace("TSTOP", f"{tstop:.5e}")
        figs, folder = self.run(deck, "toggle", "inj_toggle", BLOCK)
        if figs.get("done") != 1:
            raise ngspice.SimError("toggle: transient did not finish")
        t, cols = ngspice.read_wrdata(folder / "toggle.txt")
        names = ["ref"] + [f"{m}_{g}" for m in ("hi", "lo") for g in TOGGLE_GATES[m]]
        if len(cols) != len(names):
            raise ngspice.SimError(f"toggle: expected {len(names)} vectors, got {len(cols)}")
        w = dict(zip(names, cols))

        # what should fire: inj_en as latched at the falling edge before each rising edge; the
        # first rising edge after a skip request rises is dropped
        def level(changes, time):
            v = 0
            for k, dt, new in changes:
                if TOGGLE_T0 + k * tref + dt * 1e-9 <= time:
                    v = new
            return v
        edges = TOGGLE_T0 + tref * np.arange(TOGGLE_CYCLES)
        want, dropped_by = [], {}
        for k, te in enumerate(edges):
            en = level(TOGGLE_EN, te - tref / 2)
            sk_now, sk_before = level(TOGGLE_SKIP, te - tref / 2), level(TOGGLE_SKIP, te - 1.5 * tref)
            kill = sk_now and not sk_before
            if kill:
                dropped_by[k] = en
            want.append(bool(en and not kill))
        out = {"toggle_expected": float(sum(want)) * 8}
        ref_up = crossings(t, w["ref"], vdd / 2, True)
        if len(ref_up) < TOGGLE_CYCLES:
            raise ngspice.SimError(f"toggle: {len(ref_up)} reference edges")
        counted = runts = late = missing = extra = 0
        per_skip = []
        for m in ("hi", "lo"):
            for g in TOGGLE_GATES[m]:
                v = w[f"{m}_{g}"]
                x = v if g.startswith("gn") else vdd - v           # excursion from the off level
                ev = []                                           # (edge, start delay, width, peak)
                above = x > 0.1 * vdd
                rise = np.where(~above[:-1] & above[1:])[0]
                fall = np.where(above[:-1] & ~above[1:])[0]
                for i0 in rise:
                    later = fall[fall > i0]
                    i1 = int(later[0]) + 1 if len(later) else len(x) - 1
                    seg = slice(i0, i1 + 1)
                    peak = float(np.max(x[seg]))
                    up = crossings(t[seg], x[seg], vdd / 2, True)
                    dn = crossings(t[seg], x[seg], vdd / 2, False)
                    t_start = up[0] if len(up) else t[i0]
                    width = (dn[0] - up[0]) if len(up) and len(dn) else 0.0
                    k = int(np.searchsorted(ref_up, t_start)) - 1
                    ev.append((k, t_start - ref_up[k] if k >= 0 else float("nan"), width, peak))
                fired = {}
                for e in ev:
                    fired.setdefault(e[0], []).append(e)
                good = [e for e in ev if e[2] > 0]
                med_d = float(np.median([e[1] for e in good])) if good else float("nan")
                med_w = float(np.median([e[2] for e in good])) if good else float("nan")
                med_p = float(np.median([e[3] for e in good])) if good else float("nan")
                out[f"toggle_{m}_{g}_delay_ps"] = med_d * 1e12
                out[f"toggle_{m}_{g}_width_ps"] = med_w * 1e12
                for k in range(TOGGLE_CYCLES):
                    got = fired.get(k, [])
                    if want[k] and not got:
                        missing += 1
                    if not want[k] and got:
                        extra += len(got)
                    if want[k] and len(got) > 1:
                        extra += len(got) - 1
                    for e in got:
                        counted += 1
                        if e[2] < RUNT_WIDTH * med_w or e[3] < RUNT_PEAK * med_p:
                            runts += 1
                        if e[1] > med_d + LATE_PS * 1e-12:
                            late += 1
                for k, en in dropped_by.items():
                    if en:          # a request while enabled: pulses that edge lost, and the next
                        per_skip.append(int(not fired.get(k)) +
                                        int(k + 1 < TOGGLE_CYCLES and want[k + 1]
                                            and not fired.get(k + 1)))
        out.update(toggle_pulses=float(counted), toggle_missing=float(missing),
                   toggle_extra=float(extra), toggle_runts=float(runts), toggle_late=float(late),
                   toggle_skip_requests=float(len([1 for en in dropped_by.values() if en])),
                   toggle_dropped_per_skip_min=float(min(per_skip)) if per_skip else float("nan"),
                   toggle_dropped_per_skip_max=float(max(per_skip)) if per_skip else float("nan"))
        out.update({k[4:]: v for k, v in figs.items() if k.startswith("inj.")})
        return out

    # ---- lock ----
    def lock(self, mode: str, f0_50: float, df: float, tag: str) -> dict:
        ratio = MODES[mode]["ratio"]
        fref = (f0_50 - df) / ratio                  # df = f0 - N fref
        tref = 1 / fref
        tinj = T_SETTLE[mode]
        tstop = tinj + LOCK_PERIODS * tref
        w = self.run_vco(f"lock_{mode}_{tag}", mode, injen=1, tinj=f"{tinj:.6e}",
                         tref=f"{tref:.6e}", tstop=f"{tstop:.6e}",
                         tstep=f"{1 / (f0_50 * 50):.4e}")
        zc = crossings(w["t"], w["vd1"])
        t_meas = tstop - LOCK_MEASURED * tref
        z = zc[zc > t_meas]
        f_vco = (len(z) - 1) / (z[-1] - z[0])
        edges = tinj + tref * np.arange(LOCK_PERIODS - LOCK_MEASURED, LOCK_PERIODS)
        phases = []
        for e in edges:
            k = np.searchsorted(zc, e)
            if 0 < k < len(zc):
                phases.append((e - zc[k - 1]) / (zc[k] - zc[k - 1]))
        ph = np.unwrap(2 * math.pi * np.array(phases))
        drift = float(ph.max() - ph.min())
        err_ppm = (f_vco / (ratio * fref) - 1) * 1e6
        return dict(df=df, err_ppm=err_ppm, drift=drift, locked=abs(err_ppm) < 20 and drift < 0.2)


def snapshot_cells(bench: Bench, block: str | None = None) -> str:
    """One netlist for every run of this bench: a block edited while the bench runs must not mix
    two versions. Under signoff the netlist is already fixed. BLOCK: a ref_buf_inj netlist (with
    its helper subcircuits) in place of analog/'s. Returns the VCO core's digest."""
    if block:
        text = ngspice.cells_netlist([c for c in VCO_CELLS if c != "ref_buf_inj"])
        text += "\n" + Path(block).read_text()
    else:
        text = ngspice.cells_netlist(VCO_CELLS)
    if block or not os.environ.get("SIGNOFF_NETLIST"):
        path = ROOT / "build" / "runs" / bench.base / "cells_snapshot.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        os.environ["SIGNOFF_NETLIST"] = str(path)
    m = re.search(r"(?ms)^\.subckt vco_core .*?^\.ends", text)
    return hashlib.sha1((m.group(0) if m else "").encode()).hexdigest()[:12]


def csv_meta(bench: Bench, modes: list, figures: dict, digest: str) -> list:
    t = ngspice.CORNERS[bench.corner]["temp"] if bench.temp is None else bench.temp
    meta = [
        "phase-response curve g(theta) of one ref_buf_inj pulse on the VCO (vco_core + coil_pair + bias_beta)",
        "generator: benches/inj.py (Ditmo injector bench), deck benches/inj_vco.sp",
        f"corner: {bench.corner}, {t:g} C; {STEPS} steps a VCO cycle (trap); {PRC_POINTS} isolated "
        f"pulses a mode, {PRC_SPACING * 1e9:.0f} ns apart, after {T_SETTLE['hi'] * 1e9:.0f}/"
        f"{T_SETTLE['lo'] * 1e9:.0f} ns of start-up",
        f"vco_core netlist digest (sha1 of its .subckt text): {digest}",
        "theta: tank phase at the pulse centre (mid-point of the b1 sink's gate pulse), rad after a "
        "rising zero crossing of v(a1) - v(b1)",
        f"g: phase advance (rad, positive = edges earlier) of the crossings {READ[0] * 1e9:.1f} to "
        f"{READ[1] * 1e9:.1f} ns after the pulse centre against the extrapolation from before it",
    ]
    for m in modes:
        c = CODES[m]
        if f"inj.free_{m}_ghz" in figures:
            meta.append(f"mode {m}: coarse {c['coarse']}, fine {c['fine_a']}/{c['fine_b']}, tail "
                        f"{c['tail']}, f0 {figures[f'inj.free_{m}_ghz']:.4f} GHz, swing "
                        f"{figures[f'inj.swing_{m}_vpk']:.3f} V peak differential")
        if f"inj.spread_{m}_rad" in figures:
            meta.append(f"mode {m}: spread {figures[f'inj.spread_{m}_rad']:.3f} rad, mean "
                        f"{figures[f'inj.g_{m}_mean_rad']:.3f} rad, stable zero at theta "
                        f"{figures.get(f'inj.zero_{m}_rad', float('nan')):.3f} rad")
    meta.append(f"date: {datetime.date.today().isoformat()}; regenerate: python3 benches/inj.py "
                + " ".join(sys.argv[1:]))
    return meta


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default=ngspice.current_corner())
    ap.add_argument("--temp", type=float, default=None)
    ap.add_argument("--vdd", type=float, default=None, help="supply in V (default: the corner's)")
    ap.add_argument("--passives", default=None, choices=["typ", "wcs", "bcs"],
                    help="resistor and capacitor corner (default: the corner's)")
    ap.add_argument("--block", default=None, help="a ref_buf_inj netlist in place of analog/'s")
    ap.add_argument("--no-toggle", action="store_true", help="leave out the toggle case")
    ap.add_argument("--modes", default="hi,lo")
    ap.add_argument("--lock", action="store_true", help="also the lock runs")
    ap.add_argument("--no-vco", action="store_true", help="the block alone")
    ap.add_argument("--no-template", action="store_true")
    ap.add_argument("--no-csv", action="store_true")
    ap.add_argument("--points", type=int, default=PRC_POINTS,
                    help="16: two interleaved runs; 8: one run (a quicker, coarser curve)")
    ap.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs at once (<= 3)")
    ap.add_argument("--tail", default=None, help="tail codes hi,lo instead of the calibration")
    args = ap.parse_args()
    modes = args.modes.split(",")
    started = datetime.datetime.now(datetime.timezone.utc)
    bench = Bench(args.corner, args.temp, args.vdd, args.passives)
    vdd = bench.vdd
    temp_c = ngspice.CORNERS[args.corner]["temp"] if args.temp is None else args.temp
    ss_hot = (args.corner == "ss" and temp_c == 125 and args.vdd in (None, 1.14)
              and args.passives in (None, "wcs"))
    figures: dict[str, float] = {}
    failed: list[str] = []
    digest = snapshot_cells(bench, args.block)
    block_digest = hashlib.sha1(re.search(r"(?ms)^\.subckt ref_buf_inj .*?^\.ends", Path(
        os.environ["SIGNOFF_NETLIST"]).read_text()).group(0).encode()).hexdigest()[:12]
    print(f"# vco_core digest {digest}, ref_buf_inj digest {block_digest}", flush=True)
    ex = ThreadPoolExecutor(max(1, min(args.workers, WORKERS)))

    # block alone
    jobs = [ex.submit(bench.run, (BENCHES / d).read_text(), tag, name, BLOCK)
            for d, tag, name in (("inj_pulse.sp", "pulse", "inj_pulse"), ("inj_cap.sp", "cap", "inj_cap"))]
    tog = None if args.no_toggle else ex.submit(bench.toggle)
    for j in jobs:
        figures.update({k: v for k, v in j.result()[0].items() if k.startswith("inj.")})
    need = ["inj.pulse_hi_n_ps", "inj.pulse_hi_p_ps", "inj.pulse_lo_n_ps", "inj.pulse_lo_p_ps",
            "inj.power_hi_mw", "inj.power_lo_mw", "inj.cnode_off_a1_ff", "inj.cnode_off_b2_ff",
            "inj.q_src_hi_fc", "inj.q_snk_hi_fc", "inj.op_cl_hi_v", "inj.op_cl_lo_v"]
    failed += [k for k in need if k not in figures]
    if tog is not None:
        tf = tog.result()
        figures.update({f"inj.{k}": v for k, v in tf.items()})
        if tf["toggle_missing"] or tf["toggle_extra"] or tf["toggle_runts"] or tf["toggle_late"] \
                or tf["toggle_pulses"] != tf["toggle_expected"] \
                or tf["toggle_dropped_per_skip_min"] != 1 or tf["toggle_dropped_per_skip_max"] != 1:
            failed.append("toggle")
    for m in ("hi", "lo"):
        if f"inj.power_{m}_mw" in figures and figures[f"inj.power_{m}_mw"] > BOUNDS["power_mw"]:
            failed.append(f"power_{m}")
    cn = [v for k, v in figures.items() if k.startswith("inj.cnode_")]
    if cn:
        figures["inj.cnode_max_ff"] = max(cn)
        figures["inj.cnode_mismatch_ff"] = max(cn) - min(cn)

    rows = []
    if not args.no_vco:
        if args.tail:
            for m, c in zip(("hi", "lo"), args.tail.split(",")):
                CODES[m]["tail"] = int(c)
        else:
            cal = {m: ex.submit(bench.calibrate, m) for m in modes}
            for m in modes:
                CODES[m]["tail"] = cal[m].result()
        for m in modes:
            figures[f"inj.tail_code_{m}"] = CODES[m]["tail"]
        free = {m: ex.submit(bench.free, m) for m in modes}
        free = {m: f.result() for m, f in free.items()}
        for m in modes:
            figures[f"inj.free_{m}_ghz"] = free[m]["f0"] / 1e9
            figures[f"inj.swing_{m}_vpk"] = free[m]["amp"]
            figures[f"inj.swing_drift_{m}_pct"] = free[m]["amp_drift"] * 100
            figures[f"inj.tank_cm_{m}_v"] = free[m]["cm"]
        nparts = 2 if args.points >= PRC_POINTS else 1
        parts = {(m, p): ex.submit(bench.prc_run, m, free[m]["f0"], p) for m in modes
                 for p in range(nparts)}
        tmpl = {}
        for m in modes:
            first = [q for q in parts[(m, 0)].result() if q[4] < T_SETTLE[m] + 1e-9]
            zs = zero_crossings(*map(np.array, zip(*sorted((q[0], q[1]) for q in
                                                           sum((parts[(m, p)].result()
                                                                for p in range(nparts)), [])))))
            stable = [z for z in zs if z[1] < 0]
            if args.no_template or not first or not stable:
                continue
            # the first pulse of prc part 0 starts at the same time and step: move it to the zero
            shift = ((stable[0][0] - first[0][0]) % (2 * math.pi)) / (2 * math.pi * free[m]["f0"])
            figures[f"inj.template_{m}_shift_ps"] = shift * 1e12
            tmpl[m] = ex.submit(bench.template, m, free[m]["f0"], vdd, shift)
        for m in modes:
            pts = sorted(sum((parts[(m, p)].result() for p in range(nparts)), []))
            if len(pts) < nparts * PRC_POINTS // 2 - 1:
                failed.append(f"prc_{m} ({len(pts)} points)")
                continue
            th = np.array([p[0] for p in pts])
            g = np.array([p[1] for p in pts])
            drift = np.array([p[2] for p in pts])
            figures[f"inj.prc_{m}_points"] = len(pts)
            figures[f"inj.g_{m}_max_rad"] = float(g.max())
            figures[f"inj.g_{m}_min_rad"] = float(g.min())
            figures[f"inj.spread_{m}_rad"] = float(g.max() - g.min())
            figures[f"inj.g_{m}_mean_rad"] = float(g.mean())
            figures[f"inj.drift_{m}_max_rad"] = float(np.abs(drift).max())
            figures[f"inj.fl_{m}_mhz"] = (g.max() - g.min()) / 2 * FREF / (2 * math.pi) / 1e6
            figures[f"inj.fc_{m}_mhz"] = -(g.max() + g.min()) / 2 * FREF / (2 * math.pi) / 1e6
            figures[f"inj.pulse_on_vco_{m}_ps"] = float(np.mean([p[3] for p in pts]))
            if np.abs(drift).max() > DRIFT_MAX:
                failed.append(f"drift_{m}")
            sp = float(g.max() - g.min())
            if sp > BOUNDS["spread_max"]:
                failed.append(f"spread_{m}")
            if ss_hot and m == "hi" and not (BOUNDS["spread_ss_hi"][0] <= sp
                                             <= BOUNDS["spread_ss_hi"][1]):
                failed.append(f"spread_ss_{m}")
            zs = zero_crossings(th, g)
            stable = [z for z in zs if z[1] < 0]
            figures[f"inj.zeros_{m}"] = len(zs)
            if len(stable) != 1 or len(zs) != 2:
                failed.append(f"zero_{m} ({len(zs)} zeros, {len(stable)} stable)")
            if stable:
                figures[f"inj.zero_{m}_rad"] = stable[0][0]
                figures[f"inj.zero_slope_{m}"] = stable[0][1]
            rows += [(m, a, b) for a, b, _, _, _ in pts]
        for m, fut in tmpl.items():
            r = fut.result()
            for k in ("1", "2"):
                figures[f"inj.template_pp_{m}_t{k}_ps"] = r[f"pp_ps_{k}"]
                figures[f"inj.template_repeat_{m}_t{k}_ps"] = r[f"repeat_ps_{k}"]
                figures[f"inj.locked_err_{m}_t{k}_ppm"] = r[f"err_ppm_{k}"]
            pp = max(r["pp_ps_1"], r["pp_ps_2"])
            figures[f"inj.template_pp_{m}_ps"] = pp
            sp = figures.get(f"inj.spread_{m}_rad")
            if sp:
                figures[f"inj.template_{m}_ps_per_rad"] = pp / sp
            if pp > (BOUNDS["template_ss_ps"] if ss_hot else BOUNDS["template_ps"]):
                failed.append(f"template_{m}")
            err = max(abs(r["err_ppm_1"]), abs(r["err_ppm_2"]))
            figures[f"inj.template_lock_err_{m}_ppm"] = err
            figures[f"inj.template_periods_{m}"] = TEMPLATE_PERIODS
            if err > BOUNDS["lock_err_ppm"]:
                failed.append(f"template_lock_err_{m}")
            figures[f"inj.theta_lock_{m}_rad"] = r["theta_lock"]
            figures[f"inj.cm_kick_{m}_mv"] = r["cm_kick_mv"]
            figures[f"inj.swing_step_{m}_pct"] = r["swing_step_pct"]
            figures[f"inj.swing_locked_{m}_vpk"] = r["swing_vpk"]
            figures[f"inj.sat_margin_{m}_mv"] = r["sat_margin_mv"]
            figures[f"inj.sat_ok_min_{m}_v"] = r["sat_ok_min_v"]
            if r["sat_margin_mv"] < BOUNDS["sat_margin_mv"]:
                failed.append(f"sat_margin_{m}")
            folder = ngspice.run_folder(f"{bench.base}/template_{m}_table")
            lines = ["m,e_tank1_ps,e_tank2_ps"] + [
                f"{i},{a * 1e12:.4f},{b * 1e12:.4f}"
                for i, (a, b) in enumerate(zip(r["template_1"], r["template_2"]))]
            (folder / f"template_{m}.csv").write_text("\n".join(lines) + "\n")

        if args.lock:
            runs = {}
            for m in modes:
                fl, fc = figures.get(f"inj.fl_{m}_mhz"), figures.get(f"inj.fc_{m}_mhz")
                if fl is None:
                    continue
                f0_50 = trap_frequency(free[m]["f0"], STEPS, 50)
                for tag, k in (("in_up", 0.8), ("in_dn", -0.8), ("out_up", 1.3)):
                    df = (fc + k * fl) * 1e6
                    runs[(m, tag)] = ex.submit(bench.lock, m, f0_50, df, tag)
            for (m, tag), fut in runs.items():
                r = fut.result()
                figures[f"inj.lock_{m}_{tag}_df_mhz"] = r["df"] / 1e6
                figures[f"inj.lock_{m}_{tag}_locked"] = 1.0 if r["locked"] else 0.0
                figures[f"inj.lock_{m}_{tag}_err_ppm"] = r["err_ppm"]
                if r["locked"] != tag.startswith("in"):
                    failed.append(f"lock_{m}_{tag}")
    ex.shutdown()

    ended = datetime.datetime.now(datetime.timezone.utc)
    if rows and not args.no_csv:
        lines = [f"# {x}" for x in csv_meta(bench, modes, figures, digest)]
        lines += [f"# ref_buf_inj netlist digest (sha1 of its .subckt text): {block_digest}",
                  f"# corner_header: {bench.corner} vdd={vdd:g} temp={temp_c:g} passives="
                  f"{args.passives or ngspice.CORNERS[bench.corner]['res']}",
                  f"# run: {started:%Y-%m-%d %H:%M:%S} to {ended:%H:%M:%S} UTC, "
                  f"{args.workers} ngspice runs at once, cpu {ngspice.cpu_minutes():.1f} min",
                  "# failed: " + (", ".join(failed) if failed else "none")]
        lines += [f"# figure {k} = {v:.6g}" for k, v in figures.items()]
        lines += ["mode,theta_rad,g_rad"] + [f"{m},{a:.4f},{b:.5f}" for m, a, b in rows]
        (BENCHES / "tables" / f"inj_prc_{bench.tag}.csv").write_text("\n".join(lines) + "\n")

    for k, v in figures.items():
        print(f"{k} = {v:.6g}")
    if failed:
        print("FAILED: " + ", ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
