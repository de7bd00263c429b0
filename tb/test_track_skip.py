"""cocotb tests of ditmo_track_skip, the tracking on skipped pulses, with directed decisions.

The bench plays the detector: each cycle it drives a decision for the cycle SKIP_LAT after the
logic's skip, so that the decision tagged "skip" (the after) is the one the bench chose for the
skip and the one tagged "other" the one of the cycle before; the others of the period ("rest")
come from a third source. Default parameters: SKIP_N 8, SKIP_LAT 3, a window of 16 pairs for the
fine code (dead zone 4), one dtc_f move a period on the majority of its seven votes, a carry of
32 fine codes into dtc_c, a move undone only once the DTC position has left its mark by 8 codes.
"""
from __future__ import annotations

import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

SKIP_N, SKIP_LAT = 8, 3
WIN, TH_D = 16, 4
CARRY, REV, REV_WAIT = 32, 8, 2
PERIOD = SKIP_N                      # clk_lg cycles a skip period
WINDOW = WIN * SKIP_N                # clk_lg cycles a window of the fine code


async def start(dut, code: int = 70, dtc_f: int = 30, dtc_c: int = 10) -> None:
    Clock(dut.clk_i, 16, unit="ns").start()
    dut.rst_ni.value = 0
    dut.en_i.value = 0
    dut.load_i.value = 0
    dut.code_init_i.value = 0
    dut.dtc_c_init_i.value = 0
    dut.dtc_f_init_i.value = 0
    dut.bb_late_i.value = 0
    dut.nudge_up_i.value = 0
    dut.nudge_dn_i.value = 0
    for _ in range(2):
        await FallingEdge(dut.clk_i)
    dut.rst_ni.value = 1
    await reload(dut, code, dtc_f, dtc_c)


async def reload(dut, code: int, dtc_f: int, dtc_c: int = 10) -> None:
    """Load the codes (the windows clear and the skips restart), then enable."""
    dut.load_i.value = 1
    dut.code_init_i.value = code
    dut.dtc_c_init_i.value = dtc_c
    dut.dtc_f_init_i.value = dtc_f
    await FallingEdge(dut.clk_i)
    dut.load_i.value = 0
    dut.en_i.value = 1


def alternating():
    """A source that alternates 1, 0, 1, ..."""
    state = {"n": 0}

    def f() -> int:
        state["n"] += 1
        return state["n"] % 2
    return f


async def play(dut, cycles: int, skip_late, other_late, rest_late=lambda: 0) -> dict:
    """Drive decisions: skip_late() for the decision that follows a skip, other_late() for the
    one before it, rest_late() otherwise. Returns the skip cycles, tags and code traces."""
    skips, tags_s, tags_o, codes, dtcs, dtcc = [], [], [], [], [], []
    pending: dict = {}
    for n in range(cycles):
        await RisingEdge(dut.clk_i)
        await ReadOnly()
        if int(dut.skip_o.value):
            skips.append(n)
            pending[n + SKIP_LAT] = "skip"
            pending[n + SKIP_LAT - 1] = "other"
        if int(dut.tag_skip_o.value):
            tags_s.append(n)
        if int(dut.tag_other_o.value):
            tags_o.append(n)
        codes.append(int(dut.code_o.value))
        dtcs.append(int(dut.dtc_f_o.value))
        dtcc.append(int(dut.dtc_c_o.value))
        await FallingEdge(dut.clk_i)
        kind = pending.pop(n, None)              # taken at the next edge, with this cycle's tag
        dut.bb_late_i.value = (skip_late() if kind == "skip" else
                               other_late() if kind == "other" else rest_late())
    return dict(skips=skips, tags_s=tags_s, tags_o=tags_o, codes=codes, dtcs=dtcs, dtcc=dtcc)


def positions(r: dict) -> list[int]:
    return [c * CARRY + f for c, f in zip(r["dtcc"], r["dtcs"])]


@cocotb.test()
async def test_skip_pattern_and_tags(dut):
    """One skip every SKIP_N cycles, one cycle long; the skip tag SKIP_LAT cycles after it and
    the other tag the cycle before."""
    await start(dut)
    r = await play(dut, 8 * 50, lambda: 0, lambda: 0)
    gaps = {b - a for a, b in zip(r["skips"], r["skips"][1:])}
    assert gaps == {SKIP_N}, f"skip gaps {gaps}"
    assert [t - SKIP_LAT for t in r["tags_s"]] == r["skips"][:len(r["tags_s"])]
    assert [t + 1 for t in r["tags_o"]] == r["tags_s"][:len(r["tags_o"])]


@cocotb.test()
async def test_difference_moves_fine(dut):
    """Skip decisions late, others half late: the fine code steps down one a window (the
    oscillator runs slow); skip decisions early: it steps up. The DTC position stays within a
    code of its start."""
    await start(dut, code=70, dtc_f=30)
    alt = alternating()
    r = await play(dut, WINDOW * 3 + 40, lambda: 1, alt, alternating())
    assert r["codes"][-1] == 67, f"fine code {r['codes'][-1]} after 3 windows of late skips"
    await reload(dut, 67, 30)
    r = await play(dut, WINDOW * 2 + 40, lambda: 0, alt, alternating())
    assert r["codes"][-1] == 69, f"fine code {r['codes'][-1]} after 2 windows of early skips"


@cocotb.test()
async def test_others_move_dtc(dut):
    """Every decision late: dtc_f steps up one a period and the fine code (equal pairs) stays;
    all early: it steps down one a period."""
    await start(dut, code=70, dtc_f=30)
    r = await play(dut, PERIOD * 4 + SKIP_LAT + 1, lambda: 1, lambda: 1, lambda: 1)
    assert r["dtcs"][-1] == 34, f"dtc_f {r['dtcs'][-1]} after 4 periods of late decisions"
    assert set(r["codes"]) == {70}, "fine code moved"
    await reload(dut, 70, 34)
    r = await play(dut, PERIOD * 2 + SKIP_LAT + 1, lambda: 0, lambda: 0, lambda: 0)
    assert r["dtcs"][-1] == 32


@cocotb.test()
async def test_dtc_carry(dut):
    """dtc_f at its upper rail with late decisions: dtc_c steps up and dtc_f goes back by CARRY
    codes; at its lower rail with early decisions the reverse."""
    await start(dut, code=70, dtc_f=62, dtc_c=10)
    r = await play(dut, PERIOD * 3 + SKIP_LAT + 1, lambda: 1, lambda: 1, lambda: 1)
    assert (r["dtcc"][-1], r["dtcs"][-1]) == (11, 63 - CARRY + 1), (
        f"dtc {r['dtcc'][-1]}/{r['dtcs'][-1]} after the upper rail")
    await reload(dut, 70, 1, 10)
    r = await play(dut, PERIOD * 3 + SKIP_LAT + 1, lambda: 0, lambda: 0, lambda: 0)
    assert (r["dtcc"][-1], r["dtcs"][-1]) == (9, CARRY - 1), (
        f"dtc {r['dtcc'][-1]}/{r['dtcs'][-1]} after the lower rail")


@cocotb.test()
async def test_dead_zone(dut):
    """Pairs whose after equals its other (random values) for 6 windows leave the fine code
    still; a difference of exactly TH_D a window leaves it still, TH_D + 1 moves it."""
    await start(dut, code=60, dtc_f=40)
    rng = random.Random(11)
    last = {"v": 0}

    def other() -> int:
        last["v"] = rng.getrandbits(1)
        return last["v"]
    r = await play(dut, WINDOW * 6, lambda: last["v"], other, lambda: rng.getrandbits(1))
    assert set(r["codes"]) == {60}, f"fine code moved: {sorted(set(r['codes']))}"
    for d, want in ((TH_D, 60), (TH_D + 1, 59)):
        await reload(dut, 60, 40)
        k = {"n": 0}

        def skip():                              # the first d pairs late after the skip
            k["n"] += 1
            return int(k["n"] <= d)
        r = await play(dut, WINDOW + PERIOD * 4, skip, lambda: 0, alternating())
        assert r["codes"][-1] == want, f"difference {d}: code {r['codes'][-1]}, want {want}"


@cocotb.test()
async def test_undo_waits_for_the_edge(dut):
    """A window moves the code down; the following windows ask to undo it while the DTC
    position stays: the code stays down for 8 windows. Then the decisions move the DTC
    position the way a faster oscillator's edge moves (earlier, fewer codes) by more than REV
    codes, and the code goes back up (and on, the wish standing); a position moved the other
    way does not undo it."""
    await start(dut, code=60, dtc_f=40)
    # others and rest alternating: the period's votes alternate, dtc_f between two codes
    r = await play(dut, WINDOW + PERIOD * 2, lambda: 1, alternating(), alternating())
    assert r["codes"][-1] == 59, f"code {r['codes'][-1]} after a late window"
    # undo wished (early after the skip, half the others late), position held
    r = await play(dut, WINDOW * 8, lambda: 0, alternating(), alternating())
    pos = positions(r)
    assert set(r["codes"]) == {59}, f"the move was undone with the edge still: {set(r['codes'])}"
    assert max(pos) - min(pos) <= 2, f"the DTC position wandered: {min(pos)} .. {max(pos)}"
    # the position moves up (a slower oscillator's edge): still no undo
    r = await play(dut, WINDOW * 2, lambda: 0, lambda: 1, lambda: 1)
    assert set(r["codes"]) == {59}, "undone on a position that moved the wrong way"
    # then well down, REV codes below the mark: the code goes back up
    r = await play(dut, WINDOW * 5, lambda: 0, lambda: 1, lambda: 0)
    pos = positions(r)
    dut._log.info("undo: position %d -> %d, code %d -> %d", pos[0], pos[-1], r["codes"][0],
                  r["codes"][-1])
    assert r["codes"][-1] >= 60, f"code {r['codes'][-1]}: the move was not undone"


@cocotb.test()
async def test_disable_holds(dut):
    """en low: no skips, codes held, windows cleared."""
    await start(dut, code=50, dtc_f=20)
    dut.en_i.value = 0
    r = await play(dut, WINDOW * 2, lambda: 1, lambda: 1, lambda: 1)
    assert not r["skips"] and set(r["codes"]) == {50} and set(r["dtcs"]) == {20}
    assert set(r["dtcc"]) == {10}
