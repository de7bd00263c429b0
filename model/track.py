"""The logic's calibration and tracking rules on the model (model/edge.py): the DTC search of
sequencer step 4 and the tracking on skipped pulses, each the rule of its module in rtl/."""
from __future__ import annotations

import math

import numpy as np

from model.edge import (Codes, Ilcm, SPLIT_MAX, free_running_hz, locked_start, record,
                        target_hz)

def dtc_search(model: Ilcm, codes: Codes, decisions: int = 16, every: int = 4, settle: int = 4,
               f_coarse: int = 16, f_star: float | None = None) -> Codes:
    """Sequencer step 4 on the model, the rule of the logic's DTC search: dtc_c MSB first with
    dtc_f at f_coarse, then dtc_f MSB first with dtc_c held; each trial code is out for `settle`
    clk_lg cycles, then `decisions` main decisions (one a clk_lg cycle: every `every` reference
    cycles) are counted, and the bit stays when more than half say late (the divided edge after
    the zero: the zero needs more delay). f_star: the split code is dithered between floor and
    ceil of f_star with duty frac(f_star), one first-order sigma-delta step a clk_lg cycle, so
    that the trim marks df ~ 0; None: held."""
    acc = 0.0

    def lg_cycle(c: Codes) -> int:
        nonlocal acc
        if f_star is not None:
            acc += f_star - math.floor(f_star)
            up = acc >= 1.0
            acc -= 1.0 if up else 0.0
            c = c.with_split(math.floor(f_star) + int(up))
        return model.run(every, c).bb_late[-1]

    def late(c: Codes) -> bool:
        for _ in range(settle):
            lg_cycle(c)
        return 2 * sum(lg_cycle(c) for _ in range(decisions)) > decisions

    c = _with(codes, dtc_c=0, dtc_f=f_coarse)
    for bit in (16, 8, 4, 2, 1):
        if late(_with(c, dtc_c=c.dtc_c | bit)):
            c = _with(c, dtc_c=c.dtc_c | bit)
    c = _with(c, dtc_f=0)
    for bit in (32, 16, 8, 4, 2, 1):
        if late(_with(c, dtc_f=c.dtc_f | bit)):
            c = _with(c, dtc_f=c.dtc_f | bit)
    return c


def _with(codes: Codes, **kw) -> Codes:
    return Codes(**{**codes.__dict__, **kw})


class SkipTracker:
    """Tracking on skipped pulses, on the model: the rule of the logic's skip tracker. The `every`
    pulses of one clk_lg cycle in skip_n are skipped (one clk_lg cycle is `every` reference
    cycles). Each skip period gives a pair: the decision of the cycle before the group ("other",
    the usual place of the edge) and of the first cycle after it ("after", the edge displaced by
    the free-running error alone). Over a window of `window` pairs, d = sum(after - other) of
    the late decisions beyond +th_d (late after a skip: the VCO runs slow) lowers the split code,
    below -th_d raises it; o = sum of +-1 of the others beyond +th_o raises dtc_f (more delay),
    below -th_o lowers it. Balanced decisions leave both still."""

    def __init__(self, model: Ilcm, codes: Codes, skip_n: int = 8, every: int = 4,
                 window: int = 64, th_d: int = 16, th_o: int = 24):
        self.model = model
        self.codes = codes
        self.period, self.group = skip_n * every, every          # reference cycles
        self.window, self.th_d, self.th_o = window, th_d, th_o
        model.skip_n, model.skip_len = self.period, self.group
        self.other = None
        self.pairs = self.acc_d = self.acc_o = 0
        self.split_changes = self.dtc_changes = 0

    def _decision(self, k: int, late: int) -> None:
        phase = k % self.period
        if phase == self.period - self.group - 1:
            self.other = late
            self.acc_o += 1 if late else -1
        elif phase == 0 and self.other is not None:
            self.acc_d += late - self.other
            self.pairs += 1
            if self.pairs == self.window:
                if abs(self.acc_d) > self.th_d:
                    self._move_split(-1 if self.acc_d > 0 else +1)
                if abs(self.acc_o) > self.th_o:
                    self._move_dtc_f(+1 if self.acc_o > 0 else -1)
                self.pairs = self.acc_d = self.acc_o = 0

    def _move_split(self, step: int) -> None:
        s = min(max(self.codes.split + step, 0), SPLIT_MAX)
        if s != self.codes.split:
            self.codes = self.codes.with_split(s)
            self.split_changes += 1

    def _move_dtc_f(self, step: int) -> None:
        f = min(max(self.codes.dtc_f + step, 0), 63)
        if f != self.codes.dtc_f:
            self.codes = _with(self.codes, dtc_f=f)
            self.dtc_changes += 1

    def run(self, n_ref: int) -> dict:
        """n_ref reference cycles; traces per cycle of the split code, dtc_f and phase error."""
        split, dtc_f, err = [], [], []
        for _ in range(n_ref):
            k = self.model.k
            st = self.model.run(1, self.codes)
            split.append(self.codes.split)
            dtc_f.append(self.codes.dtc_f)
            err.append(st.phase_err_s[0])
            self._decision(k, st.bb_late[0])
        return dict(split=np.array(split), dtc_f=np.array(dtc_f), phase_err_s=np.array(err))


class PlainTracker(SkipTracker):
    """Tracking that nulls the detector alone (the rule of the logic's plain tracker, no skips):
    one decision every `every` reference cycles; over `window` decisions, late - early beyond
    +thresh lowers the split code, below -thresh raises it; the DTC stays. A drift of the
    detector's offset after the trim then becomes df."""

    def __init__(self, model: Ilcm, codes: Codes, window: int = 256, thresh: int = 64,
                 every: int = 4):
        super().__init__(model, codes, skip_n=0, every=0, window=window, th_d=thresh)
        self.every = every
        self.count = 0

    def _decision(self, k: int, late: int) -> None:
        if k % self.every:
            return
        self.acc_d += 1 if late else -1
        self.count += 1
        if self.count == self.window:
            if abs(self.acc_d) > self.th_d:
                self._move_split(-1 if self.acc_d > 0 else +1)
            self.count = self.acc_d = 0


def track_after_drift(fit: dict, mode: str, drift_hz: float = 0.0, shift: dict | None = None,
                      cycles: int = 24000, skip_n: int = 8, every: int = 4, seed: int = 1,
                      n_ref: int = 160, **rule) -> dict:
    """Trimmed in lock at df = 0, tracked for 4096 cycles; then the VCO drifts by drift_hz and the
    delays by shift (s per key of Ilcm.shift) and the tracker runs `cycles` more. Returns the
    locked records before and after ("before", "after"), the residual df at the end ("df_hz"),
    the per-cycle traces of the tracking run ("trace": split, dtc_f, phase_err_s, df_hz) and the
    tracker. skip_n = 0: the plain tracker, for comparison; rule: the tracker's other arguments."""
    model, codes = locked_start(fit, mode, 0.0, seed=seed)
    tracker = (SkipTracker(model, codes, skip_n=skip_n, every=every, **rule) if skip_n
               else PlainTracker(model, codes, every=every, **rule))
    tracker.run(4096)
    before = record(model, tracker.codes, n_ref)
    model.temp_shift += drift_hz
    for k, v in (shift or {}).items():
        model.shift[k] += v
    trace = tracker.run(cycles)
    after = record(model, tracker.codes, n_ref)
    c = tracker.codes
    trace["df_hz"] = np.array([free_running_hz(fit, mode, c.coarse, s) for s in trace["split"]])
    trace["df_hz"] += model.temp_shift - target_hz(fit, mode)
    return dict(before=before, after=after, tracker=tracker, trace=trace,
                df_hz=model.f_free(tracker.codes) - target_hz(fit, mode))
