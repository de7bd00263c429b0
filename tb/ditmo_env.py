"""Closed-loop harness of ditmo_ctrl around the edge-by-edge model (model/edge.py, class Ilcm).

At each rising edge of clk_lg the harness reads the codes the logic drives (the skip request
among them: the model drops the pulse of the second reference edge of a run whose skip rises),
runs the model four reference cycles with them, drives bb_late, win_early, win_late and sat_ok from the last of the
four (the logic samples them at the next edge, as it samples the retimed decisions), and toggles
dq = {q1, q0} (the divided clock's /4 Johnson phase) at the model's divided-edge times, mapped
onto the simulator's time so that four reference cycles are one clk_lg period. The fit comes
from the path in DITMO_FIT (default model/fit_tt.json); DITMO_RESULTS names a JSON file that the
model bench's figures are merged into.
"""
from __future__ import annotations

import copy
import json
import os
from collections import deque
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import Event, FallingEdge, ReadOnly, RisingEdge, Timer

ROOT = Path(__file__).resolve().parent.parent

import sys  # noqa: E402
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import edge  # noqa: E402

T_CLK_PS = 16000                      # clk_lg at the nominal reference: 4 x 4 ns
JOHNSON = [(0, 0), (0, 1), (1, 1), (1, 0)]   # {q1, q0} by phase

# register map (rtl/ditmo_pkg.sv)
ADDR = dict(CTRL=0x0, CMD=0x1, STATUS=0x2, FLAGS=0x3, CODES=0x4, DTC=0x5, TAIL=0x6, FSTAR=0x7,
            COUNT=0x8, MONITOR=0x9, TARGET=0xA)
CTRL_MODE_HI, CTRL_RERUN_LOL, CTRL_RERUN_RAIL, CTRL_RERUN_SAT = 0, 1, 2, 3
CTRL_RESET = 0x00A3
CMD_RESTART, CMD_SELFTEST = 1, 2
FL_LOL, FL_RAIL, FL_SAT, FL_DEAD, FL_MISS = 1, 2, 4, 8, 16
STEP_MONITOR, STEP_FAULT = 6, 7

OUTPUTS = ["coarse_o", "fine_a_o", "fine_b_o", "tail_o", "mode_hi_o", "inj_en_o", "skip_o",
           "dtc_c_o", "dtc_f_o", "vco_en_o", "bias_en_o", "locked_o", "fault_o", "flags_o",
           "reg_rdata_o"]


def load_fit() -> dict:
    path = os.environ.get("DITMO_FIT", str(ROOT / "model" / "fit_tt.json"))
    with open(path) as f:
        return json.load(f)


def write_result(key: str, value) -> None:
    """Merge one figure into the JSON file named by DITMO_RESULTS (if set)."""
    path = os.environ.get("DITMO_RESULTS")
    if not path:
        return
    try:
        with open(path) as f:
            data = json.load(f)
    except (OSError, ValueError):
        data = {}
    data[key] = value
    with open(path, "w") as f:
        json.dump(data, f, indent=1, sort_keys=True)


def wrong_mode_fit(fit: dict) -> dict:
    """A fit whose high mode oscillates on the low mode's tank (the unwanted mode started) while
    the divider still divides by 24."""
    bad = copy.deepcopy(fit)
    lo = copy.deepcopy(fit["modes"]["lo"])
    lo["ratio"] = fit["modes"]["hi"]["ratio"]
    lo["template_s"] = [0.0] * lo["ratio"]
    bad["modes"]["hi"] = lo
    return bad


class Loop:
    """The model and its drive of the logic's inputs; one a test."""

    def __init__(self, dut, fit: dict | None = None, seed: int = 1):
        self.dut = dut
        self.fit = fit or load_fit()
        self.seed = seed
        self.model = edge.Ilcm(self.fit, "hi", seed=seed)
        self.johnson = 0
        self.events: deque = deque()          # (sim time ps, phase)
        self.kick = Event()
        self.cycle = 0
        self.starts = 0                       # vco_en rising edges seen
        self.vco_en_prev = 0
        # overrides of the plant
        self.dead_starts = 0                  # the first N starts have no divided clock
        self.wrong_starts = 0                 # the first N high-mode starts run on the low tank
        self.dead_now = False                 # divided clock stopped from now on
        self.sat_force = None                 # None: the model's sat_ok, else 0 or 1
        self.freeze = None                    # None, or a Codes the model runs with
        self.last = None                      # last Step
        self.codes = None                     # last Codes
        self.hooks: list = []                 # each called every cycle with self
        self.t_now_ps = 0

    # ---- start ----
    async def start(self, reset_cycles: int = 4) -> None:
        dut = self.dut
        dut.rst_ni.value = 0
        dut.bb_late_i.value = 0
        dut.win_early_i.value = 0
        dut.win_late_i.value = 0
        dut.dq_i.value = 0
        dut.sat_ok_i.value = 0
        dut.reg_we_i.value = 0
        dut.reg_addr_i.value = 0
        dut.reg_wdata_i.value = 0
        Clock(dut.clk_i, T_CLK_PS, unit="ps").start()
        cocotb.start_soon(self._dq_driver())
        for _ in range(reset_cycles):
            await FallingEdge(dut.clk_i)
        dut.rst_ni.value = 1
        cocotb.start_soon(self._run())

    def _model_for_start(self) -> edge.Ilcm:
        if self.starts <= self.wrong_starts:
            return edge.Ilcm(wrong_mode_fit(self.fit), "hi", seed=self.seed + self.starts)
        if self.model.fit is not self.fit:
            m = edge.Ilcm(self.fit, "hi", seed=self.seed + self.starts)
            m.ref_offset_hz = self.model.ref_offset_hz
            m.temp_shift = self.model.temp_shift
            return m
        return self.model

    def read_codes(self) -> edge.Codes:
        d = self.dut
        return edge.Codes(coarse=int(d.coarse_o.value),
                          fine_a=int(d.fine_a_o.value),
                          fine_b=int(d.fine_b_o.value),
                          tail=int(d.tail_o.value),
                          mode_hi=int(d.mode_hi_o.value),
                          inj_en=int(d.inj_en_o.value),
                          skip=int(d.skip_o.value),
                          dtc_c=int(d.dtc_c_o.value),
                          dtc_f=int(d.dtc_f_o.value),
                          vco_en=int(d.vco_en_o.value))

    async def _run(self) -> None:
        dut = self.dut
        while True:
            await RisingEdge(dut.clk_i)
            await ReadOnly()
            t_edge = get_sim_time("ps")
            self.t_now_ps = t_edge
            if str(dut.rst_ni.value) != "1":
                continue
            codes = self.read_codes()
            if codes.vco_en and not self.vco_en_prev:
                self.starts += 1
                if codes.mode_hi:
                    new = self._model_for_start()
                    if new is not self.model:
                        self.model = new
            self.vco_en_prev = codes.vco_en
            if self.freeze is not None:
                codes = self.freeze
            self.codes = codes
            st = self.model.run(4, codes)
            self.last = st
            dead = self.dead_now or (self.starts <= self.dead_starts and self.starts > 0)
            if st.ref_edges_s and not dead:
                t0 = st.ref_edges_s[0]
                tref = 1.0 / (self.model.fref_hz + self.model.ref_offset_hz)
                scale = T_CLK_PS / (4 * tref)
                for t in st.div_edges_s:
                    self.johnson = (self.johnson + 1) % 4
                    self.events.append((t_edge + max(1, int(round((t - t0) * scale))),
                                        self.johnson))
                self.kick.set()
            sat = st.sat_ok if self.sat_force is None else self.sat_force
            if dead and self.sat_force is None:
                sat = 1                      # no swing: the saturation detector sees margin
            self.cycle += 1
            for hook in self.hooks:
                hook(self)
            await Timer(100, unit="ps")
            dut.bb_late_i.value = st.bb_late[-1]
            dut.win_early_i.value = st.win_early[-1]
            dut.win_late_i.value = st.win_late[-1]
            dut.sat_ok_i.value = sat

    async def _dq_driver(self) -> None:
        while True:
            if not self.events:
                self.kick.clear()
                await self.kick.wait()
                continue
            t, ph = self.events.popleft()
            now = get_sim_time("ps")
            if t > now:
                await Timer(t - now, unit="ps")
            q1, q0 = JOHNSON[ph]
            self.dut.dq_i.value = (q1 << 1) | q0

    # ---- register port ----
    async def reg_write(self, addr: int, data: int) -> None:
        dut = self.dut
        await FallingEdge(dut.clk_i)
        dut.reg_we_i.value = 1
        dut.reg_addr_i.value = addr
        dut.reg_wdata_i.value = data
        await FallingEdge(dut.clk_i)
        dut.reg_we_i.value = 0

    async def reg_read(self, addr: int) -> int:
        dut = self.dut
        await FallingEdge(dut.clk_i)
        dut.reg_addr_i.value = addr
        await FallingEdge(dut.clk_i)
        await FallingEdge(dut.clk_i)
        return int(dut.reg_rdata_o.value)

    # ---- waits ----
    def step(self) -> int:
        return int(self.dut.step.value)

    async def wait_for(self, cond, max_cycles: int, what: str = "") -> int:
        """Wait (on falling edges) until cond() holds; return the cycles waited; fail at the end."""
        for n in range(max_cycles):
            await FallingEdge(self.dut.clk_i)
            if cond():
                return n + 1
        raise AssertionError(f"timed out after {max_cycles} cycles waiting for {what}")

    async def cycles(self, n: int) -> None:
        for _ in range(n):
            await FallingEdge(self.dut.clk_i)

    def locked(self) -> bool:
        return self.dut.locked_o.value == 1

    def fault(self) -> bool:
        return self.dut.fault_o.value == 1

    def flags(self) -> int:
        return int(self.dut.flags_o.value)

    def split(self) -> int:
        return int(self.dut.fine_a_o.value) + int(self.dut.fine_b_o.value)

    def f_free_hz(self, codes: edge.Codes | None = None) -> float:
        """The model's free-running VCO frequency at the given (default: the last) codes."""
        c = codes or self.codes
        return self.model.f_free(c)
