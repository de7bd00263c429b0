"""cocotb tests of ditmo_track, the fine-code tracking with a dead zone.

What they hold the logic to: balanced decisions leave the split code still over many windows;
a one-sided window moves it by exactly one half-LSB step, at the window's end, in the right
direction (a late-heavy window lowers the code with the default LATE_LOWERS = 1); it saturates
at 0 and 126 without wrapping; load, enable and reset behave; fine_a = ceil(S/2) and
fine_b = floor(S/2). Only the default parameters are built and tested here.

Timing: inputs change on the falling edge of clk_i and are taken on the rising edge; outputs
are read on the falling edge, half a cycle after the rising edge that set them.
"""
from __future__ import annotations

import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

T_CLK_NS = 16            # clk_lg, 62.5 MHz
WINDOW = 256             # the module's default WINDOW
THRESH = 64              # the module's default THRESH
CODE_MAX = 126           # 2 x 63
CODE_RST = 32            # the module's default CODE_RST: fine 16 + 16


def window_step(code: int, decisions: list[int]) -> int:
    """Reference: the split code after one full window of decisions (1 = late)."""
    count = sum(1 if d else -1 for d in decisions)        # late minus early
    if count > THRESH:                                    # clearly late: speed up, lower S
        return max(code - 1, 0)
    if count < -THRESH:                                   # clearly early: slow down, raise S
        return min(code + 1, CODE_MAX)
    return code                                           # dead zone: still


def read(dut) -> tuple[int, int, int]:
    return (dut.code_o.value.to_unsigned(), dut.fine_a_o.value.to_unsigned(),
            dut.fine_b_o.value.to_unsigned())


async def start(dut) -> None:
    """Clock, inputs idle, reset for two cycles; leaves the time at a falling edge."""
    Clock(dut.clk_i, T_CLK_NS, unit="ns").start()
    dut.rst_ni.value = 0
    dut.en_i.value = 0
    dut.bb_late_i.value = 0
    dut.load_i.value = 0
    dut.code_init_i.value = 0
    for _ in range(2):
        await FallingEdge(dut.clk_i)
    dut.rst_ni.value = 1
    await FallingEdge(dut.clk_i)


async def load(dut, code: int) -> None:
    """Load a split code (one cycle of load_i); leaves en_i low and the window clear."""
    dut.en_i.value = 0
    dut.load_i.value = 1
    dut.code_init_i.value = code
    await FallingEdge(dut.clk_i)
    dut.load_i.value = 0
    await FallingEdge(dut.clk_i)


async def run(dut, decisions: list[int], en: int = 1) -> list[int]:
    """Drive one decision a cycle; return the code after each decision's rising edge."""
    trace = []
    dut.en_i.value = en
    for i, d in enumerate(decisions):
        if i:
            trace.append(dut.code_o.value.to_unsigned())
        dut.bb_late_i.value = d
        await FallingEdge(dut.clk_i)
    trace.append(dut.code_o.value.to_unsigned())
    return trace


def check_split(code: int, fine_a: int, fine_b: int) -> None:
    assert fine_a == (code + 1) // 2, f"fine_a {fine_a} != ceil({code}/2)"
    assert fine_b == code // 2, f"fine_b {fine_b} != floor({code}/2)"


def check_trace(trace: list[int], code0: int, decisions: list[int]) -> None:
    """The code may change only at a window's last decision, and then as the reference says."""
    code = code0
    for k in range(len(decisions) // WINDOW):
        lo, hi = k * WINDOW, (k + 1) * WINDOW
        inside = trace[lo:hi - 1]
        assert all(c == code for c in inside), (
            f"window {k}: code moved inside the window: {sorted(set(inside))} (held {code})")
        code = window_step(code, decisions[lo:hi])
        assert trace[hi - 1] == code, f"window {k}: code {trace[hi - 1]}, expected {code}"


@cocotb.test()
async def test_reset_state(dut):
    """Reset gives S = 32 (fine 16 + 16); the reset is asynchronous."""
    await start(dut)
    assert read(dut) == (CODE_RST, 16, 16), f"after reset {read(dut)}"
    await load(dut, 101)
    assert read(dut)[0] == 101
    await Timer(3, unit="ns")                  # away from any clock edge
    dut.rst_ni.value = 0
    await Timer(1, unit="ns")
    assert read(dut) == (CODE_RST, 16, 16), f"asynchronous reset gave {read(dut)}"
    dut.rst_ni.value = 1


@cocotb.test()
async def test_split_rule_and_load(dut):
    """Every code 0..126 loads, and fine_a = ceil(S/2), fine_b = floor(S/2); 127 clamps to 126."""
    await start(dut)
    for code in range(CODE_MAX + 1):
        await load(dut, code)
        got, fine_a, fine_b = read(dut)
        assert got == code, f"loaded {code}, read {got}"
        check_split(code, fine_a, fine_b)
        assert abs(fine_a - fine_b) <= 1
    await load(dut, 127)
    assert read(dut) == (CODE_MAX, 63, 63), f"127 loaded as {read(dut)}"


@cocotb.test()
async def test_balanced_alternating_still(dut):
    """Alternating late/early over 20 windows: no code change at all."""
    await start(dut)
    await load(dut, 57)
    decisions = [i % 2 for i in range(20 * WINDOW)]
    trace = await run(dut, decisions)
    assert set(trace) == {57}, f"code moved under balanced decisions: {sorted(set(trace))}"


@cocotb.test()
async def test_balanced_random_still(dut):
    """Fair random decisions (seed 1) over 40 windows: no code change at all."""
    await start(dut)
    await load(dut, 64)
    rng = random.Random(1)
    decisions = [rng.getrandbits(1) for _ in range(40 * WINDOW)]
    counts = [sum(1 if d else -1 for d in decisions[k:k + WINDOW])
              for k in range(0, len(decisions), WINDOW)]
    assert max(abs(c) for c in counts) <= THRESH, "the seed gave a one-sided window"
    trace = await run(dut, decisions)
    assert set(trace) == {64}, f"code moved under balanced decisions: {sorted(set(trace))}"
    dut._log.info("largest |late - early| of a window: %d", max(abs(c) for c in counts))


@cocotb.test()
async def test_one_sided_steps(dut):
    """All-late windows lower S by one a window, all-early raise it, only at the window's end."""
    await start(dut)
    await load(dut, 40)
    late = [1] * (5 * WINDOW)
    trace = await run(dut, late)
    check_trace(trace, 40, late)
    assert trace[-1] == 35
    check_split(*read(dut))
    await load(dut, 40)
    early = [0] * (5 * WINDOW)
    trace = await run(dut, early)
    check_trace(trace, 40, early)
    assert trace[-1] == 45
    check_split(*read(dut))


@cocotb.test()
async def test_dead_zone_edge(dut):
    """|late - early| = THRESH leaves S still; THRESH + 2 moves it, both signs."""
    await start(dut)
    await load(dut, 50)
    rng = random.Random(7)
    decisions = []
    for count in (THRESH, THRESH + 2, -THRESH, -(THRESH + 2)):
        n_late = (WINDOW + count) // 2
        w = [1] * n_late + [0] * (WINDOW - n_late)
        rng.shuffle(w)
        decisions += w
    trace = await run(dut, decisions)
    check_trace(trace, 50, decisions)
    ends = [trace[k * WINDOW + WINDOW - 1] for k in range(4)]
    assert ends == [50, 49, 49, 50], f"codes at the window ends {ends}"


@cocotb.test()
async def test_biased_random_matches_reference(dut):
    """Decisions late with p = 0.62 (mean count 61, at the dead zone's edge), seed 3, 30 windows:
    the code follows the reference window by window."""
    await start(dut)
    await load(dut, 70)
    rng = random.Random(3)
    decisions = [int(rng.random() < 0.62) for _ in range(30 * WINDOW)]
    trace = await run(dut, decisions)
    check_trace(trace, 70, decisions)
    moves = sum(1 for a, b in zip(trace, trace[1:]) if a != b)
    dut._log.info("code %d -> %d, %d moves in 30 windows", 70, trace[-1], moves)
    assert 0 < moves < 30, "the case should mix moving and still windows"


@cocotb.test()
async def test_saturation(dut):
    """S stops at 0 under late windows and at 126 under early windows; it never wraps."""
    await start(dut)
    await load(dut, 2)
    late = [1] * (6 * WINDOW)
    trace = await run(dut, late)
    check_trace(trace, 2, late)
    assert min(trace) == 0 and trace[-1] == 0 and max(trace) <= 2, "wrapped below 0"
    assert read(dut) == (0, 0, 0)
    await load(dut, 124)
    early = [0] * (6 * WINDOW)
    trace = await run(dut, early)
    check_trace(trace, 124, early)
    assert trace[-1] == CODE_MAX and min(trace) >= 124, "wrapped above 126"
    assert read(dut) == (CODE_MAX, 63, 63)


@cocotb.test()
async def test_enable_freezes_and_clears(dut):
    """en_i low holds S under one-sided decisions and drops the partial window; so does load."""
    await start(dut)
    await load(dut, 80)
    trace = await run(dut, [1] * (3 * WINDOW), en=0)
    assert set(trace) == {80}, "code moved with en_i low"
    # 200 late decisions, then en_i low for a cycle: a balanced window after it stays still.
    await run(dut, [1] * 200)
    dut.en_i.value = 0
    await FallingEdge(dut.clk_i)
    balanced = [i % 2 for i in range(WINDOW)]
    trace = await run(dut, balanced)
    assert set(trace) == {80}, "the partial window survived en_i low"
    # 200 late decisions, then a load: a balanced window after it stays still.
    await run(dut, [1] * 200)
    await load(dut, 90)
    trace = await run(dut, balanced)
    assert set(trace) == {90}, "the partial window survived load_i"
