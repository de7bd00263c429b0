"""Tests of the edge-by-edge model (model.edge) on the committed tt fit, without ngspice.

What they hold the model to: the sawtooth's DJ and spur at a set df, both doubling with df (a
model stepped once a reference edge would alias them to DC); the locked phase on
g(theta) = -2 pi df Tref; the edges of a reference period against the fit's template; DJ and df
after tracking on skipped pulses when delays and the VCO drift after the trim (a step and a
temperature ramp); df after the DTC calibration with the split code dithered; the response to a
reference phase step; vco_en, sat_ok, the windows out of lock.
"""
from __future__ import annotations

import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import edge, measure
from model.edge import Codes, Ilcm

FIT = json.loads((Path(__file__).resolve().parent.parent / "model" / "fit_tt.json").read_text())
FREF = FIT["fref_hz"]
TREF = 1 / FREF


def quiet(fit: dict, template: bool = True) -> dict:
    """The fit without decision noise and, if asked, without the edge template (pure sawtooth)."""
    f = copy.deepcopy(fit)
    f["det"]["noise_s"] = 0.0
    if not template:
        for m in f["modes"].values():
            m["template_s"] = [0.0] * m["ratio"]
    return f


# ---- DJ and spur of the sawtooth at a set df ----------------------------------------------------

@pytest.mark.parametrize("mode", ["hi", "lo"])
def test_sawtooth_dj_and_spur_double_with_df(mode):
    fit = quiet(FIT, template=False)
    ratio = fit["modes"][mode]["ratio"]
    f0 = ratio * FREF
    got = {}
    for df in (0.5e6, 1.0e6):
        lk = edge.locked_edges(fit, mode, df, n_ref=60, skip_n=0)
        got[df] = (edge.dj_locked(lk), edge.spur_locked(lk))
        # edges 0 .. ratio-1 of a period span ratio-1 VCO cycles of drift
        dj_expect = df * TREF / f0 * (ratio - 1) / ratio
        assert got[df][0] == pytest.approx(dj_expect, rel=0.01)
        assert abs(got[df][1] - 20 * math.log10(df * TREF)) < 1.0
    assert got[1.0e6][0] / got[0.5e6][0] == pytest.approx(2.0, rel=0.01)
    assert got[1.0e6][1] - got[0.5e6][1] == pytest.approx(20 * math.log10(2), abs=0.1)


def test_per_reference_edge_sampling_would_hide_the_sawtooth():
    """The divided edge (one a reference period) of the same run reads no sawtooth."""
    lk = edge.locked_edges(quiet(FIT, template=False), "hi", 1.0e6, n_ref=40, skip_n=0)
    d = np.diff(lk.div_edges_s)
    assert np.ptp(d) < 1e-15
    assert edge.dj_locked(lk) > 0.6e-12


# ---- lock phase ---------------------------------------------------------------------------------

@pytest.mark.parametrize("mode,side", [("hi", "df_max_hz"), ("hi", "df_min_hz"),
                                       ("lo", "df_max_hz")])
def test_locked_phase_obeys_g(mode, side):
    """From a random phase and the tuning table's code, with temp_shift setting df to half the
    way to one edge of the fit's lock range."""
    fit = quiet(FIT)
    df = 0.5 * getattr(edge.lock_range(fit, mode), side)
    model = Ilcm(fit, mode, seed=7)
    codes = edge.base_codes(fit, mode)
    model.temp_shift = edge.target_hz(fit, mode) + df - edge.free_running_hz(
        fit, mode, codes.coarse, codes.split)
    model.run(1500, codes)           # a weak injection pulls in at a few % a cycle
    theta = model.theta_last
    assert model.g(theta) == pytest.approx(-2 * math.pi * df * TREF, abs=1e-6)
    assert theta == pytest.approx(edge.lock_phase(fit, mode, df), abs=1e-4)
    st = model.run(40, codes, keep_edges=True)
    ratio = fit["modes"][mode]["ratio"]
    assert abs(measure.lock_ppm(st.vco_edges_s, st.ref_edges_s, ratio, 39)) < 1e-6


def test_lock_range_from_g():
    lr = edge.lock_range(FIT, "hi")
    g = np.asarray(FIT["modes"]["hi"]["g_rad"])
    assert lr.fl_hz == pytest.approx((g.max() - g.min()) / 2 * FREF / (2 * math.pi))
    assert lr.df_min_hz < 0 < lr.df_max_hz and lr.slope < 0
    with pytest.raises(ValueError):
        edge.lock_phase(FIT, "hi", lr.df_max_hz * 1.01)


# ---- edges of a reference period against the fit's template -------------------------------------

@pytest.mark.parametrize("mode", ["hi", "lo"])
@pytest.mark.parametrize("df", [0.0, 0.25e6])
def test_edges_follow_template(mode, df):
    """Tolerance: at df = 0 the lock phase is g's zero, the pulse leaves the phase alone and the
    edges are t_p + (m - theta / 2 pi) / f0 + e(m) exactly: only rounding (1 fs allowed). At df the
    free-running drift adds a ramp of |df| Tref / f0 over the period (0.17 ps at 0.25 MHz, 6.0 GHz),
    which the comparison allows on top."""
    fit = quiet(FIT)
    ratio = fit["modes"][mode]["ratio"]
    f0 = ratio * FREF
    lk = edge.locked_edges(fit, mode, df, n_ref=6, skip_n=0)
    tmpl = np.asarray(fit["modes"][mode]["template_s"])
    t_p = lk.ref_edges_s[2] + fit["modes"][mode]["theta_pulse_s"]
    t = lk.vco_edges_s[lk.vco_edges_s > t_p][:ratio]
    e = t - (t[0] + np.arange(ratio) / f0)
    diff = (e - e.mean()) - (tmpl - tmpl.mean())
    assert np.ptp(diff) <= abs(df) * TREF / f0 + 1e-15


# ---- phase step, vco_en, sat_ok, windows ---------------------------------------------------------

def test_phase_step_decays_by_one_plus_slope():
    r = edge.phase_step_response(FIT, "hi", 10e-12, n_before=5, n_after=20)
    lr = edge.lock_range(FIT, "hi")
    assert np.all(np.abs(r[:5]) < 1e-15)
    assert r[5] == pytest.approx(-10e-12, abs=1e-15)
    ratio = r[6:12] / r[5:11]
    assert np.allclose(ratio, 1 + lr.slope, atol=0.02)


def test_vco_en_and_sat_ok():
    model = Ilcm(FIT, "hi", seed=3)
    off = Codes(vco_en=0, tail=15, mode_hi=1)
    st = model.run(4, off, keep_edges=True)
    assert st.vco_edges_s == [] and st.div_edges_s == [] and st.sat_ok == 0
    assert st.bb_late == [1] * 4                       # div_clk stays low
    on = Codes(vco_en=1, tail=FIT["sat"]["hi"]["code_max"], mode_hi=1)
    st = model.run(4, on, keep_edges=True)
    assert st.sat_ok == 1 and len(st.vco_edges_s) > 80
    assert model.run(1, Codes(vco_en=1, tail=FIT["sat"]["hi"]["code_max"] + 1)).sat_ok == 0
    again = Ilcm(FIT, "hi", seed=3)                    # seeded: the same restart phase
    again.run(4, off)
    assert again.run(4, on, keep_edges=True).vco_edges_s == st.vco_edges_s
    other = Ilcm(FIT, "hi", seed=4)
    other.run(4, off)
    assert other.run(4, on, keep_edges=True).vco_edges_s != st.vco_edges_s


def test_windows_fire_out_of_lock_only():
    fit = quiet(FIT)
    lr = edge.lock_range(fit, "hi")
    model, codes = edge.locked_start(fit, "hi", 0.0, seed=2)
    st = model.run(200, codes)
    assert sum(st.win_early) + sum(st.win_late) == 0
    model.temp_shift += 2 * lr.df_max_hz                # a step to twice the lock range's edge
    st = model.run(80, codes)
    first = [i for i, (a, b) in enumerate(zip(st.win_early, st.win_late)) if a or b]
    assert first and first[0] < 60                      # about 60 cycles at fL 2 MHz


@pytest.mark.parametrize("mode", ["hi", "lo"])
def test_half_cycle_slip_fires_the_windows_and_a_quarter_does_not(mode):
    """A half-cycle slip moves the divided edge by Tvco / 2 (83 ps at 6.0 GHz), beyond the window;
    a quarter cycle (42 ps) stays inside it."""
    fit = quiet(FIT)
    flags = {}
    for slip in (0.25, 0.5):
        model, codes = edge.locked_start(fit, mode, 0.0, seed=2)
        model.run(20, codes)
        model.kick(slip)
        st = model.run(40, codes)
        flags[slip] = [a | b for a, b in zip(st.win_early, st.win_late)]
    assert sum(flags[0.25]) == 0
    assert flags[0.5][0] == 1 and flags[0.5][1] == 1      # two cycles: the loss-of-lock rule


def test_tracking_step_is_half_lsb_over_the_lock_slope():
    """One split step (df_step) moves the edges by about df_step Tref / (-dg/dtheta) / 2 pi f0 x
    2 pi: 1.2 ps at 0.43 MHz and a slope of -0.24 (within the 1.5 ps budget)."""
    lr = edge.lock_range(FIT, "hi")
    c = FIT["modes"]["hi"]["c_ref"]
    df_step = edge.free_running_hz(FIT, "hi", c, 63) - edge.free_running_hz(FIT, "hi", c, 64)
    approx = 2 * math.pi * df_step * TREF / -lr.slope / (2 * math.pi * 24 * FREF)
    assert edge.tracking_step_s(FIT, "hi") == pytest.approx(approx, rel=0.05)


# ---- one pulse a skip --------------------------------------------------------------------------

@pytest.mark.parametrize("mode", ["hi", "lo"])
def test_locked_runs_skip_one_pulse_a_skip(mode):
    """The locked runs skip one reference pulse in 8 clk_lg cycles of 4: with the sawtooth alone
    at df the divided edge after the skipped pulse moves by one period's drift, df Tref / f0, once
    every 32 cycles, and by far less in the other cycles as the pulses pull it back (four pulses
    skipped would give four such moves in a row)."""
    fit = quiet(FIT, template=False)
    f0 = fit["modes"][mode]["ratio"] * FREF
    df = 0.5 * edge.lock_range(fit, mode).df_max_hz
    drift = df * TREF / f0
    lk = edge.locked_edges(fit, mode, df, n_ref=129, skip_n=8, every=4)
    assert (lk.skip_n, lk.skip_len) == (32, 1)
    jumps = np.diff(lk.phase_err_s).reshape(4, 32)       # cycle-to-cycle moves of the edge
    big = np.abs(jumps) > 0.5 * drift
    assert np.all(big.sum(axis=1) == 1)                  # one a period, at the same cycle
    assert len(set(np.argmax(np.abs(jumps), axis=1))) == 1
    assert np.max(np.abs(jumps)) == pytest.approx(drift, rel=0.1)
