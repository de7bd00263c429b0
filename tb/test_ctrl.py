"""cocotb tests of ditmo_ctrl with its loops closed around the edge-by-edge model.

The harness (ditmo_env.Loop) runs model/edge.py's Ilcm on the codes the logic drives, four
reference cycles a clk_lg cycle, and feeds back the detector's decisions and windows, sat_ok and
the divided clock's /4 Johnson phase. ditmo_ctrl is built with its default timing parameters, the
real ones: 1024-reference-cycle search windows, 4096-cycle self-test. Figures for the model bench
go to the JSON file named by DITMO_RESULTS: lock time (us) a mode, the self-test's reading and its
error against the model's free-running frequency, and the reference cycles from a step to twice
the lock-range edge to the loss-of-lock flag, a mode.
"""
from __future__ import annotations

import cocotb
from cocotb.triggers import FallingEdge, Timer

from ditmo_env import (ADDR, CMD_RESTART, CMD_SELFTEST, CTRL_RERUN_SAT, CTRL_RESET, FL_DEAD,
                       FL_LOL, FL_MISS, FL_RAIL, FL_SAT, OUTPUTS, STEP_FAULT, STEP_MONITOR, Loop,
                       edge, write_result)

US_PER_CYCLE = 16e-3                 # clk_lg at 62.5 MHz
SEARCH_WIN_REF = 1024                # reference cycles a search window (default parameters)
SEARCH_TOL = 8                       # counts (ditmo_pkg N_SEARCH_TOL)
MON_REF = 4096                       # self-test window at the reset value of CTRL (k = 2)
SKIP_N = 8
COLD_CYCLES = 4000                   # 64 us: generous bound for one calibration
RESET_VALUES = dict(coarse_o=16, fine_a_o=32, fine_b_o=31, tail_o=15, mode_hi_o=1, inj_en_o=0,
                    skip_o=0, dtc_c_o=16, dtc_f_o=32, vco_en_o=0, bias_en_o=0, locked_o=0, fault_o=0,
                    flags_o=0, reg_rdata_o=0)


def preset_hook(bad: list):
    """A hook: from the second cycle of step 2 to the end of step 3 the DTC holds its preset
    (16, 32); the codes leave through a register, a cycle after the sequencer's state."""
    since = {"n": 0}

    def hook(loop: Loop) -> None:
        since["n"] = since["n"] + 1 if loop.step() in (2, 3) else 0
        if since["n"] > 2 and (loop.codes.dtc_c, loop.codes.dtc_f) != (16, 32):
            bad.append((loop.cycle, loop.step(), loop.codes.dtc_c, loop.codes.dtc_f))
    return hook


async def cold_lock(loop: Loop, what: str, max_cycles: int = COLD_CYCLES) -> int:
    return await loop.wait_for(loop.locked, max_cycles, what)


async def timed_cold_lock(loop: Loop, key: str, what: str) -> float:
    """A cold start's lock time (us) into the results file; with no lock in COLD_CYCLES the
    figure is that bound, marked unlocked (the lock time exceeds it), and the test fails."""
    try:
        n = await cold_lock(loop, what)
    except AssertionError:
        write_result(key, round(COLD_CYCLES * US_PER_CYCLE, 3))
        write_result(f"{key}_unlocked", True)
        raise
    t_us = n * US_PER_CYCLE
    write_result(key, round(t_us, 3))
    return t_us


def target_count(loop: Loop, f_vco: float, n_ref: int, mode: str = "hi") -> float:
    """Divided cycles in n_ref reference cycles at a VCO frequency."""
    ratio = loop.fit["modes"][mode]["ratio"]
    fref = loop.fit["fref_hz"] + loop.model.ref_offset_hz
    return f_vco / ratio / fref * n_ref


def reachable(loop: Loop, mode: str, shift_hz: float) -> bool:
    """The coarse bank brings the count within the tolerance at fine mid-code."""
    fit = loop.fit
    target = edge.target_hz(fit, mode)
    f_hi = edge.free_running_hz(fit, mode, 0, 63) + shift_hz
    f_lo = edge.free_running_hz(fit, mode, 31, 63) + shift_hz
    tol = SEARCH_TOL / SEARCH_WIN_REF * target
    return f_lo - tol <= target <= f_hi + tol


def window_log(loop: Loop, log: list) -> None:
    """Hook: every search window's count with the codes it ran at and the model's frequency."""
    d = loop.dut
    if int(d.cnt_done.value) and loop.step() == 1:
        log.append((loop.codes.coarse, int(d.count.value), loop.model.f_free(loop.codes)
                    if loop.codes.vco_en else 0.0))


def check_locked_state(loop: Loop) -> None:
    split = loop.split()
    assert 8 <= split <= 118, f"split fine code {split} at lock is near a rail"
    assert not loop.fault(), "fault bit set in lock"


# ---------------------------------------------------------------------------------------------
# reset


@cocotb.test()
async def test_reset_no_x(dut):
    """Every output is 0 or 1 from the first reset edge on, holds its reset value during reset,
    and stays known for 200 cycles after the release."""
    from cocotb.clock import Clock
    dut.rst_ni.value = 0
    for name in ("bb_late_i", "win_early_i", "win_late_i", "dq_i", "sat_ok_i", "reg_we_i",
                 "reg_addr_i", "reg_wdata_i"):
        getattr(dut, name).value = 0
    await Timer(1, unit="ns")
    Clock(dut.clk_i, 16, unit="ns").start()
    for _ in range(3):
        await FallingEdge(dut.clk_i)
        for name in OUTPUTS:
            v = getattr(dut, name).value
            assert v.is_resolvable, f"{name} = {v} in reset"
            assert int(v) == RESET_VALUES[name], f"{name} = {int(v)} in reset"
    dut.rst_ni.value = 1
    for n in range(200):
        await FallingEdge(dut.clk_i)
        for name in OUTPUTS:
            v = getattr(dut, name).value
            assert v.is_resolvable, f"{name} = {v} {n} cycles after reset"


@cocotb.test()
async def test_register_map(dut):
    """Reset values of the registers; CTRL reads back what was written (its used bits); CMD
    reads 0; a write to FLAGS clears only the bits written as 1."""
    loop = Loop(dut)
    await loop.start()
    assert await loop.reg_read(ADDR["CTRL"]) == CTRL_RESET
    status = await loop.reg_read(ADDR["STATUS"])
    assert status & 0x7 == 0 and not status & (1 << 3) and not status & (1 << 4), f"{status:#x}"
    assert status & (1 << 9), "mode not high after reset"
    assert await loop.reg_read(ADDR["FLAGS"]) == 0
    assert await loop.reg_read(ADDR["CODES"]) == (63 << 8) | 16
    assert await loop.reg_read(ADDR["DTC"]) == (32 << 8) | 16
    assert await loop.reg_read(ADDR["FSTAR"]) == 63 << 4
    assert await loop.reg_read(ADDR["MONITOR"]) == 0
    assert await loop.reg_read(ADDR["CMD"]) == 0
    await loop.reg_write(ADDR["CTRL"], 0xFFFF)
    assert await loop.reg_read(ADDR["CTRL"]) == 0x00FF
    await loop.reg_write(ADDR["CTRL"], CTRL_RESET)
    dut.flags_q.value = 0x1F
    await loop.reg_write(ADDR["FLAGS"], 0x05)
    assert await loop.reg_read(ADDR["FLAGS"]) == 0x1A


# ---------------------------------------------------------------------------------------------
# cold start


@cocotb.test()
async def test_cold_start_hi(dut):
    """Cold start to lock at 6.0 GHz: lock time, codes off the rails, the count on target, the
    DTC preset through steps 2 and 3, no flag, tail at the largest passing code less 2."""
    loop = Loop(dut)
    bad: list = []
    loop.hooks.append(preset_hook(bad))
    await loop.start()
    t_us = await timed_cold_lock(loop, "lock_us_hi", "lock at 6.0 GHz")
    dut._log.info("6.0 GHz: locked %.2f us after reset; coarse %d split %d dtc %d/%d tail %d",
                  t_us, loop.codes.coarse, loop.split(), loop.codes.dtc_c, loop.codes.dtc_f,
                  loop.codes.tail)
    check_locked_state(loop)
    assert not bad, f"DTC not at its preset in steps 2-3: {bad[:5]}"
    assert loop.flags() == 0, f"flags {loop.flags():#x} after a clean lock"
    assert loop.codes.tail == loop.fit["sat"]["hi"]["code_max"] - 2, f"tail {loop.codes.tail}"
    assert t_us <= 40.0, f"lock took {t_us:.2f} us"
    f = loop.model.f_free(loop.codes)
    df = f - edge.target_hz(loop.fit, "hi")
    lr = edge.lock_range(loop.fit, "hi")
    assert lr.df_min_hz < df < lr.df_max_hz, f"free-running df {df/1e6:.2f} MHz out of lock range"
    await loop.cycles(200)
    assert loop.locked(), "lock lost in the 200 cycles after lock"


@cocotb.test()
async def test_cold_start_lo(dut):
    """Cold start to lock at 4.0 GHz: the mode written right after reset restarts step 0."""
    loop = Loop(dut)
    bad: list = []
    loop.hooks.append(preset_hook(bad))
    await loop.start()
    await loop.reg_write(ADDR["CTRL"], CTRL_RESET & ~1)
    t_us = await timed_cold_lock(loop, "lock_us_lo", "lock at 4.0 GHz")
    dut._log.info("4.0 GHz: locked %.2f us after the mode write; coarse %d split %d dtc %d/%d",
                  t_us, loop.codes.coarse, loop.split(), loop.codes.dtc_c, loop.codes.dtc_f)
    assert loop.codes.mode_hi == 0
    check_locked_state(loop)
    assert not bad, f"DTC not at its preset in steps 2-3: {bad[:5]}"
    assert loop.flags() == 0, f"flags {loop.flags():#x}"
    assert t_us <= 40.0, f"lock took {t_us:.2f} us"


async def nearer_code_case(dut, where: float) -> None:
    """The tank moved so that the rate lies `where` of the way from coarse 15 to 16 at fine
    mid-code: the search keeps the code nearer the rate, so the acquired F* is near mid-code."""
    loop = Loop(dut)
    fit, mode = loop.fit, "hi"
    f15 = edge.free_running_hz(fit, mode, 15, 63)
    f16 = edge.free_running_hz(fit, mode, 16, 63)
    loop.model.temp_shift = edge.target_hz(fit, mode) - f15 + where * (f15 - f16)
    await loop.start()
    await cold_lock(loop, f"lock, rate {where:.1f} of a step below coarse 15")
    fstar = await loop.reg_read(ADDR["FSTAR"]) / 16
    want = 16 if where > 0.5 else 15
    dut._log.info("rate %.1f of a step past coarse 15: kept coarse %d, F* %.2f, lock split %d",
                  where, loop.codes.coarse, fstar, loop.split())
    assert loop.codes.coarse == want, f"kept coarse {loop.codes.coarse}, want {want}"
    assert abs(fstar - 63) <= 20, f"F* {fstar:.2f} is far from mid-code"
    check_locked_state(loop)


@cocotb.test()
async def test_search_keeps_lower_code(dut):
    """Rate 0.2 of a coarse step past code 15: code 15 kept, F* near mid-code."""
    await nearer_code_case(dut, 0.2)


@cocotb.test()
async def test_search_keeps_upper_code(dut):
    """Rate 0.8 of a coarse step past code 15: code 16 kept (not the search's 15), F* near
    mid-code."""
    await nearer_code_case(dut, 0.8)


# ---------------------------------------------------------------------------------------------
# search and counter


async def search_case(dut, shift_hz: float | None, dead: bool, label: str):
    """Cold start with the tank moved by shift_hz (or a dead divided clock); returns the loop and
    the search windows' log. Waits for lock or the fault bit."""
    loop = Loop(dut)
    log: list = []
    loop.hooks.append(lambda l: window_log(l, log))
    if shift_hz is not None:
        loop.model.temp_shift = shift_hz
    loop.dead_now = dead
    await loop.start()
    await loop.wait_for(lambda: loop.locked() or loop.fault(), 3 * COLD_CYCLES, label)
    return loop, log


def check_counts(loop: Loop, log: list, label: str) -> None:
    for coarse, count, f in log:
        want = target_count(loop, f, SEARCH_WIN_REF)
        assert abs(count - want) <= 1.01, (
            f"{label}: count {count} at coarse {coarse}, the model's {want:.1f}")


@cocotb.test()
async def test_search_out_of_range(dut):
    """The tank 8 % above the rate: the search ends off target three times, then the fault bit."""
    shift = 0.08 * edge.target_hz(load_fit_hi(), "hi")
    loop, log = await search_case(dut, shift, False, "fault, tank beyond the coarse range")
    assert not reachable(loop, "hi", shift)
    assert loop.fault(), "no fault bit"
    assert loop.flags() & FL_MISS, "no miss flag"
    assert int(dut.step.value) == STEP_FAULT
    check_counts(loop, log, "out of range")
    assert len(log) == 15, f"{len(log)} search windows, expected 3 x 5"
    dut._log.info("search ends: coarse %s, counts %s", [c for c, _, _ in log[4::5]],
                  [n for _, n, _ in log[4::5]])


def load_fit_hi() -> dict:
    from ditmo_env import load_fit
    return load_fit()


async def counter_case(dut, frac: float, label: str) -> None:
    fit = load_fit_hi()
    f0 = edge.target_hz(fit, "hi")
    shift = frac * f0
    loop, log = await search_case(dut, shift, False, label)
    check_counts(loop, log, label)
    ok = reachable(loop, "hi", shift)
    dut._log.info("%s: %d windows, last code %d count %d, reachable %s, fault %s, locked %s",
                  label, len(log), log[-1][0], log[-1][1], ok, loop.fault(), loop.locked())
    if ok:
        assert loop.locked() and not loop.fault(), f"{label}: reachable, but no lock"
    else:
        assert loop.fault() and not loop.locked(), f"{label}: unreachable, but no fault bit"
        assert loop.flags() & FL_MISS


@cocotb.test()
async def test_counter_minus_7pct(dut):
    """The VCO 7 % slow: counts match the model's frequency, search result and fault bit."""
    await counter_case(dut, -0.07, "-7 %")


@cocotb.test()
async def test_counter_plus_7pct(dut):
    """The VCO 7 % fast: counts match the model's frequency, search result and fault bit."""
    await counter_case(dut, +0.07, "+7 %")


@cocotb.test()
async def test_counter_twice(dut):
    """The VCO at twice the rate (8 divided cycles a clk_lg cycle): no aliasing, fault bit."""
    await counter_case(dut, +1.0, "2x")


@cocotb.test()
async def test_counter_zero_hz(dut):
    """No divided clock at all: the dead watch reruns step 0 three times, then the fault bit."""
    loop, log = await search_case(dut, None, True, "fault, dead oscillator")
    assert loop.fault(), "no fault bit"
    assert loop.flags() & FL_DEAD, "no dead flag"
    assert not log, f"a search window completed on a dead clock: {log}"


# ---------------------------------------------------------------------------------------------
# retries


@cocotb.test()
async def test_wrong_mode_retry(dut):
    """The first start runs in the unwanted mode: the search misses, step 0 restarts the core,
    the second start locks."""
    loop = Loop(dut)
    loop.wrong_starts = 1
    log: list = []
    loop.hooks.append(lambda l: window_log(l, log))
    await loop.start()
    await cold_lock(loop, "lock after a wrong-mode start", 2 * COLD_CYCLES)
    assert loop.starts >= 2
    assert loop.flags() & FL_MISS, "no miss flag from the wrong-mode try"
    assert log[4][1] < 0.8 * SEARCH_WIN_REF, f"wrong-mode search count {log[4][1]}"
    assert not loop.fault()
    check_locked_state(loop)


@cocotb.test()
async def test_wrong_mode_fault(dut):
    """Every start runs in the unwanted mode: three tries, then the fault bit."""
    loop = Loop(dut)
    loop.wrong_starts = 99
    await loop.start()
    await loop.wait_for(loop.fault, 3 * COLD_CYCLES, "fault bit")
    assert loop.starts == 3, f"{loop.starts} starts"
    assert loop.flags() & FL_MISS
    assert int(dut.step.value) == STEP_FAULT
    await loop.cycles(500)
    assert loop.starts == 3 and loop.fault(), "the fault state did not hold"


@cocotb.test()
async def test_dead_start_retry(dut):
    """The first start gives no divided clock: the dead watch reruns step 0, the second locks."""
    loop = Loop(dut)
    loop.dead_starts = 1
    await loop.start()
    await cold_lock(loop, "lock after a dead start", 2 * COLD_CYCLES)
    assert loop.starts == 2, f"{loop.starts} starts"
    assert loop.flags() & FL_DEAD
    assert not loop.fault()


# ---------------------------------------------------------------------------------------------
# self-test


@cocotb.test()
async def test_selftest_from_lock(dut):
    """Self-test in lock: fine frozen, injection off, 4096 reference cycles counted, no flag,
    then steps 2 to 5 again and lock; the reading against the model's free-running frequency."""
    loop = Loop(dut)
    await loop.start()
    await cold_lock(loop, "lock")
    seen: dict = {"inj": 0, "codes": set(), "f": [], "n": 0}

    def mon(l: Loop) -> None:
        seen["n"] = seen["n"] + 1 if l.step() == STEP_MONITOR else 0
        if seen["n"] > 1:                        # the codes leave a cycle after the state
            seen["inj"] |= l.codes.inj_en
            seen["codes"].add((l.codes.coarse, l.codes.split))
            seen["f"].append(l.model.f_free(l.codes))
    loop.hooks.append(mon)
    await loop.reg_write(ADDR["CMD"], CMD_SELFTEST)
    await loop.wait_for(lambda: loop.step() == STEP_MONITOR, 20, "self-test state")
    await loop.wait_for(lambda: loop.step() != STEP_MONITOR, 1200, "self-test end")
    n = await cold_lock(loop, "lock after the self-test", 1500)
    status = await loop.reg_read(ADDR["STATUS"])
    reading = await loop.reg_read(ADDR["MONITOR"])
    ratio = loop.fit["modes"]["hi"]["ratio"]
    f_meas = reading / MON_REF * loop.fit["fref_hz"] * ratio
    f_model = sum(seen["f"]) / len(seen["f"])
    err = 100.0 * (f_meas - f_model) / f_model
    write_result("monitor_count", reading)
    write_result("monitor_error_pct", round(err, 5))
    dut._log.info("self-test: count %d -> %.6f GHz, model %.6f GHz, error %+.4f %%; relock %.2f us",
                  reading, f_meas / 1e9, f_model / 1e9, err, n * US_PER_CYCLE)
    assert status & (1 << 6), "MONITOR not valid"
    assert seen["inj"] == 0, "injection on during the self-test"
    assert len(seen["codes"]) == 1, f"codes moved in the self-test: {seen['codes']}"
    assert abs(err) <= 0.05, f"monitor error {err:.4f} %"
    assert loop.flags() == 0, f"flags {loop.flags():#x} after the self-test"


# ---------------------------------------------------------------------------------------------
# loss of lock


async def lol_case(dut, mode: str) -> None:
    """Lock, step df to twice the lock range's upper edge, wait for the flag and the relock;
    clear the flag, then the same to twice the lower edge."""
    loop = Loop(dut)
    await loop.start()
    if mode == "lo":
        await loop.reg_write(ADDR["CTRL"], CTRL_RESET & ~1)
    await cold_lock(loop, f"lock at {mode}")
    lr = edge.lock_range(loop.fit, mode)
    ratio = loop.fit["modes"][mode]["ratio"]
    worst = 0
    for edge_hz in (lr.df_max_hz, lr.df_min_hz):
        await loop.cycles(100)
        fref = loop.fit["fref_hz"] + loop.model.ref_offset_hz
        df_now = loop.model.f_free(loop.codes) - ratio * fref
        loop.model.ref_offset_hz -= (2 * edge_hz - df_now) / ratio     # df becomes 2 x the edge
        n = await loop.wait_for(lambda: bool(loop.flags() & FL_LOL), 400, "loss-of-lock flag")
        n_ref = 4 * n
        worst = max(worst, n_ref)
        dut._log.info("%s: df stepped to %+.2f MHz (2 x the edge): flag after %d reference "
                      "cycles", mode, 2 * edge_hz / 1e6, n_ref)
        assert n_ref <= 256, f"loss of lock flagged after {n_ref} reference cycles"
        await cold_lock(loop, "lock again after the rerun", COLD_CYCLES)
        assert loop.flags() & FL_LOL, "the flag is not sticky"
        check_locked_state(loop)
        await loop.reg_write(ADDR["FLAGS"], FL_LOL)
        assert not loop.flags() & FL_LOL, "the flag did not clear"
    write_result(f"lol_ref_cycles_{mode}", worst)


@cocotb.test()
async def test_lol_hi(dut):
    """6.0 GHz: a step of df to twice either edge of the lock range raises the loss-of-lock
    flag within 256 reference cycles; the rerun from step 1 locks again."""
    await lol_case(dut, "hi")


@cocotb.test()
async def test_lol_lo(dut):
    """4.0 GHz: the same."""
    await lol_case(dut, "lo")


@cocotb.test()
async def test_half_slip_flag(dut):
    """6.0 GHz, locked: the injection's lock point moves half a VCO period (the tank relocks on
    the other zero crossing, 83 ps): the loss-of-lock flag within 256 reference cycles, then the
    rerun locks again with the detector on the new edge."""
    loop = Loop(dut)
    await loop.start()
    await cold_lock(loop, "lock")
    await loop.cycles(100)
    f0 = edge.target_hz(loop.fit, "hi")
    loop.model.shift["theta_pulse_s"] += 1 / (2 * f0)
    n = await loop.wait_for(lambda: bool(loop.flags() & FL_LOL), 400, "loss-of-lock flag")
    dut._log.info("half-cycle slip: flag after %d reference cycles", 4 * n)
    assert 4 * n <= 256
    await cold_lock(loop, "lock again after the rerun")
    check_locked_state(loop)


# ---------------------------------------------------------------------------------------------
# mode change, sat_ok


@cocotb.test()
async def test_mode_change_locked(dut):
    """Locked at 6.0 GHz, a write of the low mode: vco_en falls before the mode moves, the
    sequence runs from step 0, and it locks at 4.0 GHz."""
    loop = Loop(dut)
    await loop.start()
    await cold_lock(loop, "lock at 6.0 GHz")
    order: list = []

    def watch(l: Loop) -> None:
        c = l.codes
        if not order or order[-1] != (c.mode_hi, c.vco_en):
            order.append((c.mode_hi, c.vco_en))
    loop.hooks.append(watch)
    await loop.reg_write(ADDR["CTRL"], CTRL_RESET & ~1)
    await loop.wait_for(lambda: not loop.locked(), 10, "lock to drop")
    n = await cold_lock(loop, "lock at 4.0 GHz")
    assert order[:3] == [(1, 1), (1, 0), (0, 0)], f"mode and vco_en went {order[:4]}"
    assert loop.codes.mode_hi == 0
    dut._log.info("mode change: locked at 4.0 GHz %.2f us after the write", n * US_PER_CYCLE)
    check_locked_state(loop)


@cocotb.test()
async def test_sat_low_in_lock(dut):
    """sat_ok low for 20 cycles in lock: the flag; no rerun at the reset value of CTRL; with
    the rerun bit set a second fall reruns from step 0 and locks again."""
    loop = Loop(dut)
    await loop.start()
    await cold_lock(loop, "lock")
    loop.sat_force = 0
    await loop.cycles(24)
    loop.sat_force = None
    await loop.cycles(4)
    assert loop.flags() & FL_SAT, "no sat flag"
    assert loop.locked() and loop.step() == 5, "left lock without the rerun bit"
    await loop.reg_write(ADDR["FLAGS"], FL_SAT)
    assert not loop.flags() & FL_SAT, "flag did not clear"
    await loop.reg_write(ADDR["CTRL"], CTRL_RESET | (1 << CTRL_RERUN_SAT))
    loop.sat_force = 0
    await loop.wait_for(lambda: loop.step() == 0, 40, "rerun from step 0")
    loop.sat_force = None
    await cold_lock(loop, "lock after the rerun")
    assert loop.flags() & FL_SAT


async def phase_move_case(dut, mode: str, sign: int) -> None:
    """The injection's lock point a quarter VCO period from where the PLL acquire left the
    divided edge: step 3 moves the phase by Tvco/4, and the DTC search from its preset still
    ends with the detector's zero on the locked edge."""
    loop = Loop(dut)
    f0 = edge.target_hz(loop.fit, mode)
    loop.model.shift["theta_pulse_s"] = sign / (4 * f0)
    await loop.start()
    if mode == "lo":
        await loop.reg_write(ADDR["CTRL"], CTRL_RESET & ~1)
    await cold_lock(loop, f"lock, pulse moved {sign:+d} Tvco/4")
    errs: list = []
    loop.hooks.append(lambda l: errs.extend(l.last.phase_err_s))
    await loop.cycles(64)
    err_ps = 1e12 * sum(errs) / len(errs)
    lsb_ps = 1e12 * (loop.fit["det"]["dtc_f_step_s"][33] - loop.fit["det"]["dtc_f_step_s"][32])
    dut._log.info("%s, pulse %+d Tvco/4 (%.1f ps): dtc %d/%d, detector zero %.2f ps off the "
                  "edge", mode, sign, sign * 1e12 / (4 * f0), loop.codes.dtc_c, loop.codes.dtc_f,
                  err_ps)
    assert abs(err_ps) <= 3 * lsb_ps, f"detector zero {err_ps:.2f} ps off the locked edge"
    assert 2 <= loop.codes.dtc_f <= 61, f"dtc_f {loop.codes.dtc_f} at a rail"


@cocotb.test()
async def test_dtc_after_phase_move_plus(dut):
    """6.0 GHz: a step-3 phase move of +Tvco/4; the DTC ends on the locked edge."""
    await phase_move_case(dut, "hi", +1)


@cocotb.test()
async def test_dtc_after_phase_move_minus(dut):
    """6.0 GHz: a step-3 phase move of -Tvco/4; the DTC ends on the locked edge."""
    await phase_move_case(dut, "hi", -1)


@cocotb.test()
async def test_dtc_after_phase_move_lo(dut):
    """4.0 GHz: a step-3 phase move of -Tvco/4 (62 ps); the DTC ends on the locked edge."""
    await phase_move_case(dut, "lo", -1)


@cocotb.test()
async def test_backoff_register(dut):
    """The amplitude calibration's back-off: 2 codes at reset, 0 and 3 when written (then a
    restart); the tail is the largest passing code less the back-off."""
    loop = Loop(dut)
    await loop.start()
    await cold_lock(loop, "lock")
    top = loop.fit["sat"]["hi"]["code_max"]
    assert loop.codes.tail == top - 2
    assert await loop.reg_read(ADDR["TAIL"]) == top - 2
    for backoff in (0, 3):
        await loop.reg_write(ADDR["CTRL"], (CTRL_RESET & ~0x30) | (backoff << 4))
        await loop.reg_write(ADDR["CMD"], CMD_RESTART)
        await loop.wait_for(lambda: loop.step() == 0, 10, "restart")
        await cold_lock(loop, f"lock with back-off {backoff}")
        assert loop.codes.tail == top - backoff, f"back-off {backoff}: tail {loop.codes.tail}"


@cocotb.test()
async def test_acquire_moves_coarse(dut):
    """The tank runs 30 MHz faster from the start of step 2 on, beyond what the fine bank can
    take back: F* ends at the upper rail, the coarse code steps up one and the acquire runs
    again, and the loop locks with the fine code off its rails."""
    loop = Loop(dut)
    await loop.start()
    await loop.wait_for(lambda: loop.step() == 2, COLD_CYCLES, "step 2")
    searched = int(dut.coarse_o.value)
    loop.model.temp_shift += 30e6
    await cold_lock(loop, "lock after the coarse move")
    dut._log.info("acquire: coarse %d from the search, %d at lock, split %d", searched,
                  loop.codes.coarse, loop.split())
    assert loop.codes.coarse == searched + 1, f"coarse {loop.codes.coarse}, searched {searched}"
    check_locked_state(loop)


@cocotb.test()
async def test_rail_flag(dut):
    """The tracked fine code held at the upper rail in lock (a drift the bank cannot follow):
    the rail flag after RAIL_CYCLES; with its rerun bit set, step 0 and lock again."""
    loop = Loop(dut)
    await loop.start()
    await cold_lock(loop, "lock")
    await loop.reg_write(ADDR["CTRL"], (CTRL_RESET & ~(1 << 1)) | (1 << 2))   # rail reruns
    dut.u_track.code_q.value = 126
    n = await loop.wait_for(lambda: bool(loop.flags() & FL_RAIL), 40, "rail flag")
    dut._log.info("rail flag %d cycles after the code reached the rail", n)
    assert n >= 16, f"rail flag after {n} cycles, before 16"
    await loop.wait_for(lambda: loop.step() == 0, 5, "rerun from step 0")
    await cold_lock(loop, "lock after the rail rerun")
    check_locked_state(loop)


# ---------------------------------------------------------------------------------------------
# tracking on skipped pulses


async def check_skip_pattern(loop, cycles: int, skip_n: int) -> None:
    """Over `cycles` clk_lg cycles in lock: one skip request of one cycle every skip_n cycles,
    inj_en high throughout, and the two decisions of every pair at one DTC code."""
    seen: list = []
    loop.hooks.append(lambda l: seen.append((l.codes.inj_en, l.codes.skip, l.codes.dtc_c,
                                             l.codes.dtc_f)))
    await loop.cycles(cycles)
    skips = [i for i, v in enumerate(seen) if v[1]]
    gaps = {b - a for a, b in zip(skips, skips[1:])}
    assert gaps == {skip_n}, f"skips {len(skips)} at gaps {gaps}"
    assert all(not seen[i + 1][1] for i in skips if i + 1 < len(seen)), "a skip of two cycles"
    assert all(v[0] for v in seen), "inj_en fell in lock"
    split_dtc = [i for i in skips if i > 0 and seen[i][2:] != seen[i - 1][2:]]
    assert not split_dtc, f"a pair split across two DTC codes at cycles {split_dtc[:5]}"


@cocotb.test()
async def test_skip_tracking(dut):
    """In lock the skip request is high exactly one cycle in 8 and inj_en stays high; the two
    decisions of every pair (the skip's cycle and the one before) run at one DTC code; a step of
    the free-running frequency moves the fine code through the skip difference, and a shift of
    the detector's zero moves the DTC through the others while the fine code stays."""
    loop = Loop(dut)
    await loop.start()
    await cold_lock(loop, "lock")
    await check_skip_pattern(loop, 8 * 40, SKIP_N)
    # a step of the free-running frequency: +1.3 MHz, three split steps
    split0 = loop.split()
    step_hz = 3 * 0.43e6
    loop.model.temp_shift += step_hz
    await loop.cycles(512 * 8)
    split1 = loop.split()
    dut._log.info("free-running step +%.2f MHz: split %d -> %d, df after %.2f MHz",
                  step_hz / 1e6, split0, split1, df_now(loop) / 1e6)
    assert split1 > split0, "the fine code did not follow a faster oscillator"
    assert loop.locked()
    # the detector's zero moves 3 ps later: the DTC steps down by about eight fine codes
    p0, s0 = dtc_position(loop), loop.split()
    loop.model.shift["dtc_s"] += 3e-12
    await loop.cycles(512 * 4)
    p1, s1 = dtc_position(loop), loop.split()
    dut._log.info("detector zero +3 ps: DTC position %d -> %d, split %d -> %d", p0, p1, s0, s1)
    assert p1 <= p0 - 4, "the DTC did not follow the detector's zero"
    assert abs(s1 - s0) <= 1, "the fine code followed the detector's offset"
    assert loop.locked()


# ---------------------------------------------------------------------------------------------
# tracking after lock: steps, a ramp, steady state, a pull-in that fails


TRACK_DF_HZ = 0.25e6                 # |df| once a drift is followed
CARRY = 32                           # dtc_f codes a dtc_c carry (ditmo_pkg N_TRK_CARRY)


def df_now(loop: Loop, mode: str = "hi") -> float:
    """The model's free-running error at the codes the logic drives."""
    fref = loop.fit["fref_hz"] + loop.model.ref_offset_hz
    return loop.model.f_free(loop.codes) - loop.fit["modes"][mode]["ratio"] * fref


def dtc_position(loop: Loop) -> int:
    return loop.codes.dtc_c * CARRY + loop.codes.dtc_f


def split_log(log: list):
    """Hook: (cycle, split code) at every change of the split code in step 5."""
    def hook(l: Loop) -> None:
        s = l.codes.split
        if l.step() == 5 and (not log or log[-1][1] != s):
            log.append((l.cycle, s))
    return hook


async def drift_case(dut, label: str, total_hz: float, ramp_cycles: int,
                     follow_cycles: int = 3000) -> None:
    """Locked at 6.0 GHz and settled, the free-running frequency moves by total_hz (at once, or
    in a ramp over ramp_cycles clk_lg cycles); after follow_cycles more the tracker must have
    followed it to |df| <= 0.25 MHz, in lock all the way, with no loss-of-lock flag."""
    loop = Loop(dut)
    await loop.start()
    await cold_lock(loop, "lock")
    await loop.cycles(1000)
    log: list = []
    loop.hooks.append(split_log(log))
    df0, s0 = df_now(loop), loop.split()
    lost = {"n": 0}

    def watch(l: Loop) -> None:
        lost["n"] += 0 if l.locked() else 1
    loop.hooks.append(watch)
    if ramp_cycles:
        per = total_hz / ramp_cycles
        for _ in range(ramp_cycles):
            loop.model.temp_shift += per
            await FallingEdge(dut.clk_i)
    else:
        loop.model.temp_shift += total_hz
    await loop.cycles(follow_cycles)
    df1 = df_now(loop)
    moves = [(c, s) for c, s in log]
    dut._log.info("%s: df %+.3f MHz at split %d before, %+.3f MHz at split %d after; split "
                  "moves (cycle, code) %s", label, df0 / 1e6, s0, df1 / 1e6, loop.split(),
                  moves[1:12])
    assert lost["n"] == 0, f"{label}: out of lock for {lost['n']} cycles"
    assert not loop.flags() & FL_LOL, f"{label}: loss-of-lock flag"
    assert abs(df1) <= TRACK_DF_HZ, f"{label}: df {df1 / 1e6:+.3f} MHz after it"


@cocotb.test()
async def test_track_step_plus(dut):
    """A step of +1 MHz after lock is followed to |df| <= 0.25 MHz within 48 us."""
    await drift_case(dut, "step +1 MHz", 1.0e6, 0)


@cocotb.test()
async def test_track_step_minus(dut):
    """A step of -1 MHz after lock is followed to |df| <= 0.25 MHz within 48 us."""
    await drift_case(dut, "step -1 MHz", -1.0e6, 0)


@cocotb.test()
async def test_track_ramp(dut):
    """A ramp of +2 MHz over 100 us after lock is followed, in lock all the way, to
    |df| <= 0.25 MHz within 48 us of its end."""
    await drift_case(dut, "ramp 2 MHz / 100 us", 2.0e6, int(100 / US_PER_CYCLE))


STEADY_CYCLES = 16000                # 256 us of steady state


@cocotb.test()
async def test_track_steady_no_toggle(dut):
    """Locked and settled with no drift: over 256 us the split code does not change (a code that
    toggled would be jitter); the count of changes is printed."""
    loop = Loop(dut)
    await loop.start()
    await cold_lock(loop, "lock")
    await loop.cycles(2000)
    log: list = []
    loop.hooks.append(split_log(log))
    await loop.cycles(STEADY_CYCLES)
    changes = max(len(log) - 1, 0)
    dut._log.info("steady state: %d split-code changes in %d cycles (%.0f us); split %d, "
                  "df %+.3f MHz", changes, STEADY_CYCLES, STEADY_CYCLES * US_PER_CYCLE,
                  loop.split(), df_now(loop) / 1e6)
    write_result("steady_split_changes_hi", changes)
    assert changes == 0, f"split code changed {changes} times in steady state: {log[:8]}"
    assert loop.locked()


async def fstar_off_case(dut, off_hz: float) -> None:
    """Under injection the tank runs off_hz from its free-running frequency (beyond the lock
    range), so the code nearer F* does not pull in: the detector's windows show it before lock
    is declared, an offset to F*'s code steps toward the drift and steps 2 to 5 run again until
    the loop locks; lock then holds and tracking takes df toward 0."""
    loop = Loop(dut)
    lr = edge.lock_range(loop.fit, "hi")
    state = {"retries": 0, "prev": 0}

    def hook(l: Loop) -> None:
        l.model.temp_shift = off_hz if l.codes.inj_en else 0.0
        st = l.step()
        if state["prev"] == 5 and st == 2:
            state["retries"] += 1
        state["prev"] = st
    loop.hooks.append(hook)
    await loop.start()
    n = await cold_lock(loop, "lock after failed pull-ins", 2 * COLD_CYCLES)
    fstar = await loop.reg_read(ADDR["FSTAR"]) / 16
    split, df = loop.split(), df_now(loop)
    await loop.cycles(1500)
    dut._log.info("F* %.2f, %+.1f MHz off under injection (lock range %+.2f to %+.2f MHz): %d "
                  "failed pull-ins, split %d at lock %.2f us after reset, df %+.3f MHz; 24 us "
                  "later split %d, df %+.3f MHz", fstar, off_hz / 1e6, lr.df_min_hz / 1e6,
                  lr.df_max_hz / 1e6, state["retries"], split, n * US_PER_CYCLE, df / 1e6,
                  loop.split(), df_now(loop) / 1e6)
    assert not lr.df_min_hz < off_hz < lr.df_max_hz, "the case needs F* beyond the lock range"
    assert state["retries"] >= 1, "no failed pull-in was seen"
    assert (split - round(fstar)) * off_hz > 0, "the fine code did not step toward the drift"
    assert lr.df_min_hz < df < lr.df_max_hz
    assert loop.locked() and not loop.flags() & FL_LOL, "lock did not hold"
    check_locked_state(loop)


@cocotb.test()
async def test_pull_in_fails_fstar_above(dut):
    """The tank 3 MHz above F* under injection: failed pull-ins, steps up, lock."""
    await fstar_off_case(dut, +3.0e6)


@cocotb.test()
async def test_pull_in_fails_fstar_below(dut):
    """The tank 3 MHz below F* under injection: failed pull-ins, steps down, lock."""
    await fstar_off_case(dut, -3.0e6)


# ---------------------------------------------------------------------------------------------
# reset at every step


@cocotb.test()
async def test_reset_every_step(dut):
    """A reset in each step 0 to 5 and in the self-test returns every output to its reset value
    and the sequence to step 0; after the last one the logic locks again."""
    loop = Loop(dut)
    await loop.start()
    for target in (0, 1, 2, 3, 4, 5, STEP_MONITOR):
        if target == STEP_MONITOR:
            await cold_lock(loop, "lock before the self-test")
            await loop.reg_write(ADDR["CMD"], CMD_SELFTEST)
        await loop.wait_for(lambda: loop.step() == target, COLD_CYCLES, f"step {target}")
        await loop.cycles(5)
        dut.rst_ni.value = 0
        await Timer(3, unit="ns")
        for name in OUTPUTS:
            v = getattr(dut, name).value
            assert v.is_resolvable and int(v) == RESET_VALUES[name], (
                f"reset in step {target}: {name} = {v}")
        await loop.cycles(3)
        assert loop.step() == 0
        dut.rst_ni.value = 1
        dut._log.info("reset in step %d: outputs at reset values", target)
    await cold_lock(loop, "lock after the last reset")
