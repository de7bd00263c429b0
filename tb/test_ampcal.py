"""cocotb tests of ditmo_ampcal, the amplitude calibration of the VCO's tail code.

A small model of the cores' saturation detector stands in for the VCO: sat_ok is high while the
tail code is at or below a threshold (more code, more current, more swing), and follows each
code change after a delay that ends between clock edges. While the VCO starts at full code,
sat_ok chatters at random. The tests hold the logic to: the largest passing code for every
threshold, less the back-off and floored at 0; fail when code 0 fails too; the output sequence
cycle by cycle (vco_en low, full code, vco_en high, the steps, done); sat_ok read STEP_WAIT
cycles after a code change through two flops; the flag after SAT_LOW_CYCLES low cycles in hold,
its clear, and a rerun only with hold_rerun_i set; start as a pulse or a level; reset at every
cycle of a calibration back to idle, and no X or Z on an output once reset has been applied.

tb/Makefile runs these tests on two builds: the default parameters at 62.5 MHz, and the short
timing that the transistor decks load, at 250 MHz. Parameters are read from the build.
Timing: synchronous inputs change on the falling edge of clk_i; outputs are read there too.
"""
from __future__ import annotations

import os
import random
from dataclasses import dataclass

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer, ValueChange
from cocotb.utils import get_sim_time

T_CLK_NS = float(os.environ.get("AMPCAL_T_CLK_NS", "16"))
T_CLK_PS = round(T_CLK_NS * 1000)
SYNC_STAGES = 2
OUTPUTS = ("tail_o", "vco_en_o", "done_o", "fail_o", "sat_flag_o")


@dataclass(frozen=True)
class Params:
    tail_w: int
    backoff_w: int
    off_wait: int
    start_wait: int
    step_wait: int
    sat_low: int

    @property
    def full(self) -> int:
        return (1 << self.tail_w) - 1

    @property
    def step_len(self) -> int:
        return self.step_wait + SYNC_STAGES


def params(dut) -> Params:
    return Params(int(dut.TAIL_W.value), int(dut.BACKOFF_W.value), int(dut.OFF_WAIT.value),
                  int(dut.START_WAIT.value), int(dut.STEP_WAIT.value),
                  int(dut.SAT_LOW_CYCLES.value))


# ---- reference ----

def search(threshold: int, p: Params, read=None) -> tuple[list[int], int | None]:
    """Trial codes, most significant bit first, and the largest passing code (None: none passes).

    read(trial, previous) says whether the trial is kept; by default sat_ok at the trial itself.
    """
    def ok(code: int) -> bool:
        return code <= threshold
    read = read or (lambda trial, previous: ok(trial))
    kept, trials, previous = 0, [], p.full
    for b in reversed(range(p.tail_w)):
        trial = kept | (1 << b)
        trials.append(trial)
        if read(trial, previous):
            kept = trial
        previous = trial
    if kept == 0:
        trials.append(0)
        if not read(0, previous):
            return trials, None
    return trials, kept


def expected_rows(threshold: int, backoff: int, p: Params, read=None) -> list[tuple]:
    """(tail, vco_en, done, fail) for each cycle from the edge that takes start until done."""
    rows = [(p.full, 0, 0, 0)] * p.off_wait + [(p.full, 1, 0, 0)] * p.start_wait
    trials, kept = search(threshold, p, read)
    for trial in trials:
        rows += [(trial, 1, 0, 0)] * p.step_len
    if kept is None:
        return rows + [(0, 1, 1, 1)]
    final = max(kept - backoff, 0)
    return rows + [(final, 1, 0, 0)] * p.step_len + [(final, 1, 1, 0)]


def final_code(threshold: int, backoff: int) -> int:
    return max(threshold - backoff, 0)


# ---- the VCO's saturation detector, a model ----

class Core:
    """sat_ok = (tail code <= threshold), delay_ps after each code change (a transport delay).
    From a fall of vco_en until the first code below full, sat_ok chatters at random."""

    def __init__(self, dut, p: Params, threshold: int, rng: random.Random,
                 delay_ps: tuple[int, int] | None = None, chatter: bool = True):
        self.dut, self.p, self._threshold, self.rng = dut, p, threshold, rng
        # default: anywhere in the first 95 % of STEP_WAIT cycles, mostly between edges
        self.delay_ps = delay_ps or (T_CLK_PS // 10, p.step_wait * T_CLK_PS - T_CLK_PS // 20)
        self.chatter_on = chatter
        self.chattering = False
        self.running = True
        dut.sat_ok_i.value = 0
        cocotb.start_soon(self._follow())
        cocotb.start_soon(self._stop_start())

    @property
    def threshold(self) -> int:
        return self._threshold

    @threshold.setter
    def threshold(self, value: int) -> None:
        """The bound moves (temperature, supply): sat_ok follows after the same delay."""
        self._threshold = value
        if self.running and self.dut.tail_o.value.is_resolvable:
            cocotb.start_soon(self._settle(self.dut.tail_o.value.to_unsigned()))

    def ok(self, code: int) -> int:
        return int(code <= self._threshold)

    async def _follow(self) -> None:
        while self.running:
            await ValueChange(self.dut.tail_o)
            if not self.running or not self.dut.tail_o.value.is_resolvable:
                continue
            code = self.dut.tail_o.value.to_unsigned()
            if code != self.p.full:
                self.chattering = False
            cocotb.start_soon(self._settle(code))

    async def _stop_start(self) -> None:
        """vco_en falls: the VCO stops, then starts again at full code; sat_ok chatters."""
        while self.running:
            await FallingEdge(self.dut.vco_en_o)
            if self.running and self.chatter_on and not self.chattering:
                self.chattering = True
                cocotb.start_soon(self._chatter())

    async def _settle(self, code: int) -> None:
        await Timer(self.rng.randint(*self.delay_ps), unit="ps")
        if self.running and not self.chattering:
            self.dut.sat_ok_i.value = self.ok(code)

    async def _chatter(self) -> None:
        while self.running and self.chattering:
            await Timer(self.rng.randint(T_CLK_PS // 5, 2 * T_CLK_PS), unit="ps")
            if self.running and self.chattering:
                self.dut.sat_ok_i.value = self.rng.getrandbits(1)

    def stop(self) -> None:
        self.running = False
        self.chattering = False


# ---- harness ----

def unsigned(handle) -> int:
    v = handle.value
    return v.to_unsigned() if hasattr(v, "to_unsigned") else int(v)


def rows_of(dut) -> tuple:
    return tuple(unsigned(getattr(dut, n)) for n in OUTPUTS[:4])


def idle_row(p: Params) -> tuple:
    return (p.full, 0, 0, 0, 0)


def all_outputs(dut) -> tuple:
    return tuple(unsigned(getattr(dut, n)) for n in OUTPUTS)


def check_resolved(dut, where: str) -> None:
    for n in OUTPUTS:
        v = getattr(dut, n).value
        assert v.is_resolvable, f"{n} = {v} ({where})"


async def watch_outputs(dut) -> None:
    """No X or Z on any output at any clock edge once reset has been applied."""
    while True:
        await ValueChange(dut.clk_i)
        await ReadOnly()
        check_resolved(dut, f"clk_i edge at {get_sim_time(unit='ns')} ns")


async def start(dut, rng_salt: int) -> tuple[Params, random.Random]:
    """Reset (checked while the clock is still), clock, inputs idle; ends on a falling edge."""
    p = params(dut)
    rng = random.Random(cocotb.RANDOM_SEED * 1000 + rng_salt)
    dut.rst_ni.value = 0
    dut.start_i.value = 0
    dut.sat_ok_i.value = 0
    dut.backoff_i.value = 0
    dut.hold_rerun_i.value = 0
    dut.sat_flag_clr_i.value = 0
    await Timer(1, unit="ns")
    check_resolved(dut, "reset before the first clock edge")
    assert all_outputs(dut) == idle_row(p), f"reset gave {all_outputs(dut)}"
    Clock(dut.clk_i, T_CLK_PS, unit="ps").start()
    cocotb.start_soon(watch_outputs(dut))
    for _ in range(2):
        await FallingEdge(dut.clk_i)
    dut.rst_ni.value = 1
    await FallingEdge(dut.clk_i)
    dut._log.info("T_CLK %.1f ns, %s, seed %d", T_CLK_NS, p, cocotb.RANDOM_SEED)
    return p, rng


async def pulse_start(dut) -> None:
    """One cycle of start_i, from a falling edge to the next; returns at the falling edge of the
    calibration's first cycle (start_i is registered: one cycle later than the edge that sees it)."""
    dut.start_i.value = 1
    await FallingEdge(dut.clk_i)
    dut.start_i.value = 0
    await FallingEdge(dut.clk_i)


async def rows_until_done(dut, limit: int) -> list[tuple]:
    """(tail, vco_en, done, fail) at each falling edge, up to the first with done_o high."""
    rows = []
    for _ in range(limit):
        rows.append(rows_of(dut))
        if rows[-1][2]:
            break
        await FallingEdge(dut.clk_i)
    return rows


async def calibrate(dut, p: Params, threshold: int, backoff: int, read=None) -> list[tuple]:
    """Start a calibration and check its cycle-by-cycle outputs against the reference."""
    dut.backoff_i.value = backoff
    want = expected_rows(threshold, backoff, p, read)
    await pulse_start(dut)
    rows = await rows_until_done(dut, len(want) + 10)
    assert rows == want, (
        f"threshold {threshold}, back-off {backoff}: first difference at cycle "
        f"{next(i for i, (a, b) in enumerate(zip(rows + [None] * len(want), want)) if a != b)}"
        f": got {rows[:len(want)]}, want {want}")
    return rows


async def cycles(dut, n: int) -> None:
    for _ in range(n):
        await FallingEdge(dut.clk_i)


async def hold_sat_ok(dut, level: int, n: int) -> None:
    """Drive sat_ok_i to level for n clock cycles, from a falling edge."""
    dut.sat_ok_i.value = level
    await cycles(dut, n)


# ---- tests ----

@cocotb.test()
async def test_reset_state(dut):
    """Reset: VCO off, full code, no done, fail or flag; the reset is asynchronous."""
    p, rng = await start(dut, 1)
    assert all_outputs(dut) == idle_row(p)
    await cycles(dut, 3 * p.step_len)
    assert all_outputs(dut) == idle_row(p), "left idle without start_i"
    core = Core(dut, p, 9, rng)
    await calibrate(dut, p, 9, 2)
    await Timer(T_CLK_PS // 3, unit="ps")          # away from any clock edge
    dut.rst_ni.value = 0
    await Timer(1, unit="ps")
    assert all_outputs(dut) == idle_row(p), f"asynchronous reset gave {all_outputs(dut)}"
    core.stop()


@cocotb.test()
async def test_every_threshold(dut):
    """Back-off 0: the largest passing code for every threshold 0..15, cycle by cycle."""
    p, rng = await start(dut, 2)
    core = Core(dut, p, 0, rng)
    for threshold in range(p.full + 1):
        core.threshold = threshold
        rows = await calibrate(dut, p, threshold, 0)
        assert rows[-1] == (threshold, 1, 1, 0)
        await cycles(dut, 2)
    core.stop()


@cocotb.test()
async def test_backoff(dut):
    """Back-off 0, 1, 2 and 3 from every threshold, floored at 0."""
    p, rng = await start(dut, 3)
    core = Core(dut, p, 0, rng)
    for backoff in range(1 << p.backoff_w):
        for threshold in range(p.full + 1):
            core.threshold = threshold
            rows = await calibrate(dut, p, threshold, backoff)
            assert rows[-1][0] == final_code(threshold, backoff)
            assert not rows[-1][3]
            await cycles(dut, 1)
    core.stop()


@cocotb.test()
async def test_fail_when_no_code_passes(dut):
    """Code 0 fails too: fail and done, code 0 held; no flag and no rerun, even with
    hold_rerun_i set; only code 0 passes: code 0, no fail, whatever the back-off."""
    p, rng = await start(dut, 4)
    core = Core(dut, p, -1, rng)
    dut.hold_rerun_i.value = 1
    rows = await calibrate(dut, p, -1, 2)
    assert [r[0] for r in rows[p.off_wait + p.start_wait::p.step_len]][:p.tail_w + 1] == \
        [1 << b for b in reversed(range(p.tail_w))] + [0], "trial codes"
    for _ in range(4 * p.sat_low + 2 * p.step_len):
        assert all_outputs(dut) == (0, 1, 1, 1, 0), f"after fail: {all_outputs(dut)}"
        await FallingEdge(dut.clk_i)
    dut.hold_rerun_i.value = 0
    for backoff in (0, 3):
        core.threshold = 0
        rows = await calibrate(dut, p, 0, backoff)
        assert rows[-1] == (0, 1, 1, 0)
    core.stop()


@cocotb.test()
async def test_synchroniser_two_flops(dut):
    """sat_ok changing at random times between edges reaches the logic through exactly two
    flops: after each rising edge the synchronised value is sat_ok as it stood at the edge
    before; a pulse between two edges never reaches it."""
    p, rng = await start(dut, 5)
    sampled = []

    async def sample() -> None:
        while True:
            await RisingEdge(dut.clk_i)
            sampled.append(int(dut.sat_ok_i.value))     # before the edge's own updates
            await ReadOnly()
            got = int(dut.sat_ok_sync_q.value)
            if len(sampled) >= 3:
                assert got == sampled[-2], (
                    f"edge {len(sampled)}: synchronised {got}, sat_ok at the edge before "
                    f"{sampled[-2]}")

    async def drive(n: int) -> None:
        for _ in range(n):
            # somewhere in the cycle, never within a twentieth of a period of a rising edge
            await FallingEdge(dut.clk_i)
            at = rng.randint(-(T_CLK_PS * 9) // 20, (T_CLK_PS * 7) // 20)
            if at > 0:
                await Timer(at, unit="ps")
            level = rng.getrandbits(1)
            dut.sat_ok_i.value = level
            if rng.random() < 0.3:                       # a pulse back, before the next edge
                await Timer(rng.randint(1, T_CLK_PS // 20), unit="ps")
                dut.sat_ok_i.value = 1 - level
                await Timer(rng.randint(1, T_CLK_PS // 20), unit="ps")
                dut.sat_ok_i.value = level

    task = cocotb.start_soon(sample())
    await drive(400)
    task.cancel()
    assert len(sampled) >= 400


@cocotb.test()
async def test_read_time(dut):
    """sat_ok is read at the pin STEP_WAIT cycles after a code change: a detector that settles
    just before that edge gives the right code for every threshold; one that settles just after
    it gives what a read of the previous code's sat_ok gives."""
    p, rng = await start(dut, 6)
    span = p.step_wait * T_CLK_PS
    core = Core(dut, p, 0, rng, delay_ps=(span - T_CLK_PS // 20, span - 1), chatter=False)
    for threshold in range(p.full + 1):
        core.threshold = threshold
        await calibrate(dut, p, threshold, 0)
        await cycles(dut, 2)
    core.stop()
    late = Core(dut, p, 0, rng, delay_ps=(span + 1, span + T_CLK_PS // 20), chatter=False)
    wrong = 0
    for threshold in range(p.full + 1):
        late.threshold = threshold
        stale = lambda trial, previous, t=threshold: previous <= t   # noqa: E731
        rows = await calibrate(dut, p, threshold, 0, read=stale)
        wrong += rows[-1][0] != threshold or rows[-1][3] == 1
        await cycles(dut, 2)
    late.stop()
    dut._log.info("late detector: %d of %d thresholds read wrong", wrong, p.full + 1)
    assert wrong > 0


@cocotb.test()
async def test_code_held(dut):
    """After done the code holds while sat_ok stays high, and through lows shorter than
    SAT_LOW_CYCLES (whole cycles, or pulses between edges): no flag, no change."""
    p, rng = await start(dut, 7)
    core = Core(dut, p, 9, rng)
    dut.hold_rerun_i.value = 1
    await calibrate(dut, p, 9, 2)
    core.stop()
    held = (final_code(9, 2), 1, 1, 0, 0)
    dut.sat_ok_i.value = 1
    for _ in range(20 * p.sat_low + 50):
        assert all_outputs(dut) == held, f"moved with sat_ok high: {all_outputs(dut)}"
        await FallingEdge(dut.clk_i)
    for _ in range(10):
        await hold_sat_ok(dut, 0, p.sat_low - 1)
        await hold_sat_ok(dut, 1, 1)
    for _ in range(50):                                   # low pulses between rising edges
        dut.sat_ok_i.value = 0
        await Timer(rng.randint(1, T_CLK_PS // 2 - 1), unit="ps")
        dut.sat_ok_i.value = 1
        await FallingEdge(dut.clk_i)
    for _ in range(SYNC_STAGES + 2):
        assert all_outputs(dut) == held, f"moved under short lows: {all_outputs(dut)}"
        await FallingEdge(dut.clk_i)


@cocotb.test()
async def test_flag_without_rerun(dut):
    """hold_rerun_i clear: SAT_LOW_CYCLES low cycles set the flag two cycles after the last
    (the synchroniser), the code and done stay; the flag is sticky until sat_flag_clr_i."""
    p, rng = await start(dut, 8)
    core = Core(dut, p, 9, rng)
    await calibrate(dut, p, 9, 2)
    core.stop()
    code = final_code(9, 2)
    dut.sat_ok_i.value = 0
    for k in range(p.sat_low + SYNC_STAGES + 1):
        flag = all_outputs(dut)[4]
        assert flag == (k >= p.sat_low + SYNC_STAGES), f"flag {flag} after {k} low cycles"
        await FallingEdge(dut.clk_i)
    assert all_outputs(dut) == (code, 1, 1, 0, 1)
    await hold_sat_ok(dut, 0, 3 * p.sat_low)
    await hold_sat_ok(dut, 1, 3 * p.sat_low)
    assert all_outputs(dut) == (code, 1, 1, 0, 1), "the flag is not sticky or the code moved"
    dut.sat_flag_clr_i.value = 1
    await FallingEdge(dut.clk_i)
    dut.sat_flag_clr_i.value = 0
    assert all_outputs(dut) == (code, 1, 1, 0, 0), "sat_flag_clr_i did not clear the flag"
    await cycles(dut, 5)
    assert all_outputs(dut) == (code, 1, 1, 0, 0)


@cocotb.test()
async def test_flag_phase_between_edges(dut):
    """A low that covers SAT_LOW_CYCLES - 1 rising edges, starting and ending between edges at
    random, leaves the flag clear; one that covers SAT_LOW_CYCLES edges sets it."""
    p, rng = await start(dut, 9)
    core = Core(dut, p, 12, rng)
    await calibrate(dut, p, 12, 3)
    core.stop()
    dut.sat_ok_i.value = 1
    for edges in [p.sat_low - 1] * 20 + [p.sat_low]:
        await RisingEdge(dut.clk_i)
        await Timer(rng.randint(T_CLK_PS // 20, T_CLK_PS - T_CLK_PS // 20), unit="ps")
        dut.sat_ok_i.value = 0
        await RisingEdge(dut.clk_i)                       # the first low edge
        for _ in range(edges - 1):
            await RisingEdge(dut.clk_i)
        await Timer(rng.randint(T_CLK_PS // 20, T_CLK_PS - T_CLK_PS // 20), unit="ps")
        dut.sat_ok_i.value = 1
        await cycles(dut, SYNC_STAGES + 2)
        assert all_outputs(dut)[4] == (edges >= p.sat_low), f"{edges} low edges"
    assert all_outputs(dut) == (final_code(12, 3), 1, 1, 0, 1)


@cocotb.test()
async def test_flag_with_rerun(dut):
    """hold_rerun_i set: SAT_LOW_CYCLES low cycles set the flag and rerun the calibration from
    vco_en low; a detector that now passes less (warmer) gives a lower code; the flag stays."""
    p, rng = await start(dut, 10)
    dut.hold_rerun_i.value = 1
    core = Core(dut, p, 11, rng)
    await calibrate(dut, p, 11, 2)
    core.stop()
    dut.sat_ok_i.value = 1
    await hold_sat_ok(dut, 0, p.sat_low - 1)               # one short of the count: nothing
    await hold_sat_ok(dut, 1, 1)
    await cycles(dut, SYNC_STAGES)
    assert all_outputs(dut) == (final_code(11, 2), 1, 1, 0, 0)
    core = Core(dut, p, 6, rng)
    dut.sat_ok_i.value = 0
    for _ in range(p.sat_low + SYNC_STAGES - 1):
        await FallingEdge(dut.clk_i)
        assert rows_of(dut) == (final_code(11, 2), 1, 1, 0), "left hold too early"
    await FallingEdge(dut.clk_i)                            # the rerun's first cycle
    want = expected_rows(6, 2, p)
    rows = await rows_until_done(dut, len(want) + 10)
    assert rows == want, f"rerun: got {rows}, want {want}"
    assert all_outputs(dut) == (final_code(6, 2), 1, 1, 0, 1), "flag lost in the rerun"
    core.stop()


@cocotb.test()
async def test_start_pulse_and_level(dut):
    """start_i as a level calibrates once; a new rising edge restarts from any state (mid-step,
    in hold, after fail), one cycle after the edge that sees it; start_i held high through reset
    calibrates after the release."""
    p, rng = await start(dut, 11)
    core = Core(dut, p, 10, rng)
    want = expected_rows(10, 2, p)
    dut.backoff_i.value = 2
    dut.start_i.value = 1                                  # a level from here on
    await cycles(dut, 2)
    rows = await rows_until_done(dut, len(want) + 10)
    assert rows == want, f"level start: {rows}"
    for _ in range(2 * len(want)):
        assert all_outputs(dut) == (8, 1, 1, 0, 0), "a level start ran again"
        await FallingEdge(dut.clk_i)
    dut.start_i.value = 0
    await FallingEdge(dut.clk_i)
    # restart in the middle of the second step
    await pulse_start(dut)
    await cycles(dut, p.off_wait + p.start_wait + p.step_len + p.step_len // 2 - 1)
    assert rows_of(dut)[0] in (4, 12)
    core.threshold = 5
    dut.start_i.value = 1
    await FallingEdge(dut.clk_i)
    assert rows_of(dut)[0] in (4, 12), "start_i acted before it was registered"
    dut.start_i.value = 0
    await FallingEdge(dut.clk_i)
    want = expected_rows(5, 2, p)
    rows = await rows_until_done(dut, len(want) + 10)
    assert rows == want, f"restart mid-step: {rows}"
    # restart from hold, and from fail
    core.threshold = -1
    await calibrate(dut, p, -1, 2)
    core.threshold = 14
    await calibrate(dut, p, 14, 1)
    # start_i high through reset
    dut.start_i.value = 1
    dut.rst_ni.value = 0
    await cycles(dut, 2)
    assert all_outputs(dut) == idle_row(p)
    dut.rst_ni.value = 1
    await cycles(dut, 2)
    rows = await rows_until_done(dut, len(expected_rows(14, 1, p)) + 10)
    assert rows == expected_rows(14, 1, p), "no calibration after reset with start_i high"
    dut.start_i.value = 0
    core.stop()


@cocotb.test()
async def test_reset_at_every_cycle(dut):
    """A reset at every cycle of a calibration (the longest, through the code-0 step and the
    watch in hold), at a random point in the cycle, gives idle at once and stays there; the next
    calibration is whole. Also reset after fail and with the flag set."""
    p, rng = await start(dut, 12)
    core = Core(dut, p, 0, rng)
    dut.hold_rerun_i.value = 1
    done_at = len(expected_rows(0, 1, p)) - 1
    for k in range(done_at + p.sat_low + SYNC_STAGES + p.off_wait + 3):
        core.threshold = 0
        dut.backoff_i.value = 1
        await pulse_start(dut)
        for i in range(k):
            if i == done_at:                               # in hold: sat_ok falls, a rerun
                core.threshold = -1
                dut.sat_ok_i.value = 0
            await FallingEdge(dut.clk_i)
        await Timer(rng.randint(1, T_CLK_PS - 1), unit="ps")
        dut.rst_ni.value = 0
        await Timer(1, unit="ps")
        check_resolved(dut, f"reset at cycle {k}")
        assert all_outputs(dut) == idle_row(p), f"reset at cycle {k}: {all_outputs(dut)}"
        await FallingEdge(dut.clk_i)
        await FallingEdge(dut.clk_i)
        dut.rst_ni.value = 1
        for _ in range(p.step_len + 2):
            await FallingEdge(dut.clk_i)
            assert all_outputs(dut) == idle_row(p), f"left idle after the reset at cycle {k}"
        threshold = rng.randint(0, p.full)
        core.threshold = threshold
        await calibrate(dut, p, threshold, 2)
    # after fail, and with the flag set
    core.threshold = -1
    await calibrate(dut, p, -1, 0)
    dut.rst_ni.value = 0
    await FallingEdge(dut.clk_i)
    assert all_outputs(dut) == idle_row(p)
    dut.rst_ni.value = 1
    dut.hold_rerun_i.value = 0
    core.threshold = 7
    await calibrate(dut, p, 7, 0)
    core.stop()
    await hold_sat_ok(dut, 0, p.sat_low + SYNC_STAGES + 1)
    assert all_outputs(dut)[4] == 1
    dut.rst_ni.value = 0
    await Timer(1, unit="ps")
    assert all_outputs(dut) == idle_row(p), "the flag survived reset"
    dut.rst_ni.value = 1
