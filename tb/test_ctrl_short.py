"""cocotb tests of ditmo_ctrl built with the short tracking timing that the transistor loop's
tracking run loads (benches/cosim/ctrl_short.mk: a skip request every second clk_lg cycle, a
fine-code window of two skip pairs), with its loops closed around the edge-by-edge model as in
test_ctrl.py. Calibration keeps its real timing."""
from __future__ import annotations

import cocotb

from ditmo_env import Loop
from test_ctrl import check_skip_pattern, cold_lock, df_now

SKIP_N = 2


@cocotb.test()
async def test_short_skip_pattern(dut):
    """In lock the skip request is high every second cycle, inj_en stays high, and both
    decisions of each pair run at one DTC code."""
    loop = Loop(dut)
    await loop.start()
    await cold_lock(loop, "lock")
    await check_skip_pattern(loop, 200, SKIP_N)
    assert loop.locked()


@cocotb.test()
async def test_short_code_steps_back(dut):
    """Locked, the split code is put two steps above its place (as the transistor run starts):
    the tracker steps it back down, and df returns to within a split step of where it was."""
    loop = Loop(dut)
    await loop.start()
    await cold_lock(loop, "lock")
    await loop.cycles(200)
    s0, df0 = loop.split(), df_now(loop)
    dut.u_track.code_q.value = s0 + 2
    trace: list = []
    loop.hooks.append(lambda l: trace.append(l.codes.split))
    await loop.cycles(400)
    first_back = next((i for i, s in enumerate(trace) if s < s0 + 2), None)
    dut._log.info("short timing: split %d (df %+.3f MHz) put at %d; first step back after %s "
                  "cycles; split %d after 400 cycles, df %+.3f MHz", s0, df0 / 1e6, s0 + 2,
                  first_back, loop.split(), df_now(loop) / 1e6)
    assert first_back is not None, "the code did not step back"
    assert abs(loop.split() - s0) <= 1, f"split {loop.split()}, placed {s0}"
    assert loop.locked()
