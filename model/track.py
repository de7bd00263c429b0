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
    """Tracking on skipped pulses, on the model: the rule of the logic's skip tracker. One
    reference pulse in a period of skip_n clk_lg cycles (each `every` reference cycles) is
    skipped, that of the second reference edge of the skip's clk_lg cycle, and the logic takes
    one decision a clk_lg cycle, that of the cycle's last reference edge. The decision of the
    skip's own clk_lg cycle is the "after" (the edge displaced by the free-running error alone);
    the one of the cycle before is the "other". Every decision of a period that is not an after
    votes on dtc_f, which moves one code at the period's end toward their majority beyond th_o
    (late: more delay), with a carry of `carry` fine codes into dtc_c at dtc_f's rails. Over a
    window of `window` pairs, d = sum(after - other) of the late decisions beyond +th_d (late
    after a skip: the VCO runs slow) lowers the split code, below -th_d raises it. The detector's
    position (dtc_c x carry + dtc_f) is marked rev_wait windows after each move, once the DTC has
    followed the edge's jump; a window that asks to undo the move is taken only when the position
    has left the mark by `rev` codes the way a real reversal moves the locked edge (a slower VCO
    locks later), so two codes whose dead zones miss each other keep the second: no toggle."""

    def __init__(self, model: Ilcm, codes: Codes, skip_n: int = 8, every: int = 4,
                 window: int = 16, th_d: int = 4, th_o: int = 0, carry: int = 32,
                 rev: int = 8, rev_wait: int = 2):
        self.model = model
        self.codes = codes
        self.skip_n, self.every = skip_n, every
        self.period = skip_n * every                      # reference cycles
        self.window, self.th_d, self.th_o, self.carry = window, th_d, th_o, carry
        self.rev, self.rev_wait = rev, rev_wait
        self.last_move = 0                                # split step of the last move
        self.since = 0                                    # windows since it, up to rev_wait
        self.mark = 0                                     # position rev_wait windows after it
        model.skip_n, model.skip_len = self.period, 1
        # the skipped pulse is k = period - 1 (mod period), the second edge of the skip's
        # clk_lg cycle; that cycle's decision, the after, comes every - 2 edges later
        self.after_at = (every - 3) % self.period if self.period else 0
        self.other = None
        self.pairs = self.acc_d = self.acc_o = 0
        self.split_changes = self.dtc_changes = 0
        self.split_log: list = []                         # (reference cycle, new split code)

    def _phase(self, k: int) -> int:
        """The decision's clk_lg cycle in the period, 0 = the skip's own (the after) or -1."""
        if (k - self.after_at) % self.every:
            return -1
        return ((k - self.after_at) // self.every) % self.skip_n

    def _decision(self, k: int, late: int) -> None:
        j = self._phase(k)
        if j < 0:
            return
        if j == 0:
            if self.other is not None:
                self.acc_d += late - self.other
                self.pairs += 1
            self._vote_end()
            if self.pairs == self.window:
                want = -1 if self.acc_d > self.th_d else +1 if self.acc_d < -self.th_d else 0
                self._window_end(want)
                self.pairs = self.acc_d = 0
            return
        self.acc_o += 1 if late else -1
        if j == self.skip_n - 1:
            self.other = late

    def position(self) -> int:
        """The detector's delay in fine codes, dtc_c counted as `carry` codes."""
        return self.codes.dtc_c * self.carry + self.codes.dtc_f

    def _window_end(self, want: int) -> None:
        """want: the split step the window asks for (0: none)."""
        undo = want != 0 and want == -self.last_move
        # undoing a move: a slower VCO (want -1) locks its edge later (position up)
        rev_ok = (self.since == self.rev_wait
                  and (self.position() - self.mark) * -want >= self.rev)
        if want and (not undo or rev_ok) and self._move_split(want):
            self.last_move, self.since = want, 0
        elif self.since < self.rev_wait:
            self.since += 1
            if self.since == self.rev_wait:
                self.mark = self.position()

    def _vote_end(self) -> None:
        if self.acc_o > self.th_o:
            self._move_dtc(+1)
        elif self.acc_o < -self.th_o:
            self._move_dtc(-1)
        self.acc_o = 0

    def _move_split(self, step: int) -> bool:
        s = min(max(self.codes.split + step, 0), SPLIT_MAX)
        if s == self.codes.split:
            return False
        self.codes = self.codes.with_split(s)
        self.split_changes += 1
        self.split_log.append((self.model.k, s))
        return True

    def _move_dtc(self, step: int) -> None:
        c, f = self.codes.dtc_c, self.codes.dtc_f + step
        if f > 63 and c < 31:
            c, f = c + 1, 63 - self.carry
        elif f < 0 and c > 0:
            c, f = c - 1, self.carry
        f = min(max(f, 0), 63)
        if (c, f) != (self.codes.dtc_c, self.codes.dtc_f):
            self.codes = _with(self.codes, dtc_c=c, dtc_f=f)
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
                      n_ref: int = 160, steady: int = 8192, **rule) -> dict:
    """Trimmed in lock at df = 0, tracked for 4096 cycles; then the VCO drifts by drift_hz and the
    delays by shift (s per key of Ilcm.shift) and the tracker runs `cycles` more. Returns the
    locked records before and after ("before", "after"), the residual df at the end ("df_hz"),
    the per-cycle traces of the tracking run ("trace": split, dtc_f, phase_err_s, df_hz), the
    split-code changes in its last `steady` cycles ("steady_changes") and the tracker. skip_n = 0: the plain tracker, for comparison; rule: the tracker's other arguments."""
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
    steady_changes = int(np.count_nonzero(np.diff(trace["split"][-steady:])))
    return dict(before=before, after=after, tracker=tracker, trace=trace,
                steady_changes=steady_changes,
                df_hz=model.f_free(tracker.codes) - target_hz(fit, mode))
