"""cocotb tests of ditmo_track_skip, the tracking on skipped pulses, with directed decisions.

The bench plays the detector: each cycle it drives a decision for the cycle SKIP_LAT after the
logic's skip, so that the decision tagged "skip" is the one the bench chose for the skip and the
one tagged "other" the one of the cycle before. Default parameters: SKIP_N 8, SKIP_LAT 3, a
window of 64 pairs for the fine code (dead zone 24), 16 others for dtc_f (dead zone 8).
"""
from __future__ import annotations

import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

SKIP_N, SKIP_LAT = 8, 3
WIN, TH_D = 64, 24
WIN_O, TH_O = 16, 8


async def start(dut, code: int = 70, dtc_f: int = 30) -> None:
    Clock(dut.clk_i, 16, unit="ns").start()
    dut.rst_ni.value = 0
    dut.en_i.value = 0
    dut.load_i.value = 0
    dut.code_init_i.value = 0
    dut.dtc_f_init_i.value = 0
    dut.bb_late_i.value = 0
    for _ in range(2):
        await FallingEdge(dut.clk_i)
    dut.rst_ni.value = 1
    await reload(dut, code, dtc_f)


async def reload(dut, code: int, dtc_f: int) -> None:
    """Load both codes (the windows clear and the skips restart), then enable."""
    dut.load_i.value = 1
    dut.code_init_i.value = code
    dut.dtc_f_init_i.value = dtc_f
    await FallingEdge(dut.clk_i)
    dut.load_i.value = 0
    dut.en_i.value = 1


async def play(dut, cycles: int, skip_late, other_late, rest_late=lambda: 0) -> dict:
    """Drive decisions: skip_late() for the decision that follows a skip, other_late() for the
    one before it, rest_late() otherwise. Returns the skip cycles, tags and code traces."""
    skips, tags_s, tags_o, codes, dtcs = [], [], [], [], []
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
        await FallingEdge(dut.clk_i)
        kind = pending.pop(n, None)              # taken at the next edge, with this cycle's tag
        dut.bb_late_i.value = (skip_late() if kind == "skip" else
                               other_late() if kind == "other" else rest_late())
    return dict(skips=skips, tags_s=tags_s, tags_o=tags_o, codes=codes, dtcs=dtcs)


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
    """Skip decisions late, others balanced: the fine code steps down one a window (the
    oscillator runs slow); skip decisions early: it steps up. dtc_f stays."""
    await start(dut, code=70, dtc_f=30)
    rng = random.Random(5)
    alt = iter(int(i % 2) for i in range(10 ** 6))
    r = await play(dut, 8 * WIN * 3 + 40, lambda: 1, lambda: next(alt), lambda: rng.getrandbits(1))
    assert r["codes"][-1] == 67, f"fine code {r['codes'][-1]} after 3 windows of late skips"
    assert set(r["dtcs"]) == {30}, f"dtc_f moved: {sorted(set(r['dtcs']))}"
    await reload(dut, 67, 30)
    r = await play(dut, 8 * WIN * 2 + 40, lambda: 0, lambda: next(alt))
    assert r["codes"][-1] == 69, f"fine code {r['codes'][-1]} after 2 windows of early skips"


@cocotb.test()
async def test_others_move_dtc(dut):
    """Others all late: dtc_f steps up one a window of WIN_O others; the skip decisions equal to
    the others leave the fine code still. All early: it steps down."""
    await start(dut, code=70, dtc_f=30)
    r = await play(dut, 8 * WIN_O * 4 + 40, lambda: 1, lambda: 1)
    assert r["dtcs"][-1] == 34, f"dtc_f {r['dtcs'][-1]} after 4 windows of late others"
    assert set(r["codes"]) == {70}, "fine code moved"
    await reload(dut, 70, 34)
    r = await play(dut, 8 * WIN_O * 2 + 40, lambda: 0, lambda: 0)
    assert r["dtcs"][-1] == 32


@cocotb.test()
async def test_dead_zone(dut):
    """Balanced random decisions (seed 11) for 6 fine windows: the fine code stays and dtc_f
    stays within 2 codes; a difference
    of exactly TH_D a window leaves the fine code still, TH_D + 1 moves it."""
    await start(dut, code=60, dtc_f=40)
    rng = random.Random(11)
    r = await play(dut, 8 * WIN * 6, lambda: rng.getrandbits(1), lambda: rng.getrandbits(1))
    assert set(r["codes"]) == {60}, f"fine code moved: {sorted(set(r['codes']))}"
    assert all(abs(d - 40) <= 2 for d in r["dtcs"]), f"dtc_f wandered: {sorted(set(r['dtcs']))}"
    for d, want in ((TH_D, 60), (TH_D + 1, 59)):
        await reload(dut, 60, 40)
        k = {"n": 0}

        def skip():                              # the first d pairs late after the skip
            k["n"] += 1
            return int(k["n"] <= d)
        r = await play(dut, 8 * WIN + 8 * 4, skip, lambda: 0)
        assert r["codes"][-1] == want, f"difference {d}: code {r['codes'][-1]}, want {want}"


@cocotb.test()
async def test_disable_holds(dut):
    """en low: no skips, codes held, windows cleared."""
    await start(dut, code=50, dtc_f=20)
    dut.en_i.value = 0
    r = await play(dut, 8 * WIN * 2, lambda: 1, lambda: 1, lambda: 1)
    assert not r["skips"] and set(r["codes"]) == {50} and set(r["dtcs"]) == {20}
