"""Tests of the model bench's own arithmetic (benches/model_bench.py): table interpolation, the
template's roll, the ASCII raw reader and the grouping of noise sources."""
from __future__ import annotations

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model_bench.py")
mb = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(mb)


def test_interp_is_linear_in_inverse_square():
    f = [6.2e9, 6.0e9, 5.8e9]
    codes = [0, 10, 20]
    assert mb.inv_sq_interp(10, codes, f) == pytest.approx(6.0e9, rel=1e-12)
    mid = mb.inv_sq_interp(5, codes, f)
    want = 1 / math.sqrt((1 / 6.2e9 ** 2 + 1 / 6.0e9 ** 2) / 2)
    assert mid == pytest.approx(want, rel=1e-12)
    assert mb.nearest_code(6.0e9, codes, f, 0, 20) == 10
    assert mb.nearest_code(5.79e9, codes, f, 0, 20) == 20


def test_template_roll_starts_after_the_pulse_centre():
    f0 = 6e9
    raw = np.arange(24.0)
    # pulse centre 0.2 ns + 30 ps after the template's start, tank phase 0 there: edges at
    # 0, 1/f0, ... before it: 0.23 ns x 6 GHz = 1.38 -> edges 0 and 1 lie before, 2 is first after
    assert mb.rolled_template(raw, f0, 0.0, 60e-12)[0] == 2.0
    # the same with the last edge 0.9 of a cycle before the centre
    assert mb.rolled_template(raw, f0, 0.9 * 2 * math.pi, 60e-12)[0] == 1.0
    assert sorted(mb.rolled_template(raw, f0, 0.0, 60e-12)) == list(raw)


def test_raw_reader(tmp_path):
    text = ("Title: t\nDate: x\nPlotname: Noise Spectral Density Curves\nFlags: real\n"
            "No. Variables: 3\nNo. Points: 2\nVariables:\n\t0\tfrequency\tfrequency\n"
            "\t1\tonoise_spectrum\tvoltage-density\n\t2\tonoise_r1\tvoltage-density\n"
            "Values:\n 0\t1e3\n\t2e-9\n\t1e-9\n 1\t1e4\n\t3e-9\n\t2e-9\n")
    p = tmp_path / "n.raw"
    p.write_text(text)
    v = mb.read_raw_ascii(p)
    assert list(v) == ["frequency", "onoise_spectrum", "onoise_r1"]
    assert v["frequency"].tolist() == [1e3, 1e4]
    assert v["onoise_r1"].tolist() == [1e-9, 2e-9]


@pytest.mark.parametrize("text", ["", "Title: t\nNo. Variables: 2\n", "garbage\n" * 5])
def test_raw_reader_rejects_empty_or_garbled(tmp_path, text):
    p = tmp_path / "bad.raw"
    p.write_text(text)
    with pytest.raises(Exception):
        mb.read_raw_ascii(p)


def test_source_groups():
    assert mb.group_of("n.xvco.xcore.xmn1.nsg13_lv_nmos") == "core devices"
    assert mb.group_of("n.xvco.xcore.xt2.xmub.nsg13_lv_nmos") == "tail"
    assert mb.group_of("l.xvco.xcoils.l1") == "coils"
    assert mb.group_of("n.xinj.xnb1.nsg13_lv_nmos") == "injector"
    assert mb.group_of("n.xvco.xcore.xk14.xm1.nsg13_lv_nmos") == "banks"
    assert mb.group_of("rin") == "other"


# ---- the template run's start and its lock error ------------------------------------------------

def test_start_shift_places_the_first_pulse_at_the_phase():
    period = 1 / 6e9
    c0, t_inj, delay = 1.0e-9, 30e-9, 0.44e-9
    for theta in (0.3, 2.0, 5.9):
        dt = mb.start_shift(c0, period, delay, t_inj, theta)
        assert 0 <= dt < period
        phase = ((t_inj + dt + delay - c0) / period) % 1.0
        assert phase * 2 * math.pi == pytest.approx(theta, abs=1e-9)
    # a crossing one period later is the same tank phase
    assert mb.start_shift(c0 + period, period, delay, t_inj, 2.0) == pytest.approx(
        mb.start_shift(c0, period, delay, t_inj, 2.0), abs=1e-18)


@pytest.mark.parametrize("ppm", [0.0, 19.9, -19.9])
def test_settled_template_within_20_ppm_is_used(ppm):
    assert mb.settled_ppm(ppm, "t") == ppm


@pytest.mark.parametrize("ppm", [20.1, -40.0, -314.0, float("nan")])
def test_template_read_during_a_pull_in_fails(ppm):
    with pytest.raises(mb.ngspice.SimError):
        mb.settled_ppm(ppm, "t")


def test_lock_error_of_a_template_run_reads_a_pull_in():
    """Edges at 24 fref with a periodic template read 0 ppm; edges 300 ppm slow read -300."""
    fref, ratio = 250e6, 24
    rises = np.arange(41) / fref + 0.4e-9
    m = np.arange(41 * ratio + 10)
    tmpl = 1e-12 * np.sin(2 * np.pi * m / ratio)
    for ppm in (0.0, -300.0):
        vco = m / (ratio * fref * (1 + ppm * 1e-6)) + tmpl
        assert mb.measure.lock_ppm(vco, rises, ratio, mb.TEMPLATE_LOCK_CYCLES) == pytest.approx(
            ppm, abs=0.5)


# ---- drift per kelvin -----------------------------------------------------------------------------

def test_drift_per_kelvin_known_answer_and_sign():
    d = mb.drift_figures(125.0, 6.0e9, 6.0e9, 120.0, 6.0015e9, 6.0015e9)
    assert d["hz_per_k"] == pytest.approx(-0.3e6)
    d = mb.drift_figures(25.0, 6.0e9, 6.0e9, 30.0, 6.0015e9, 6.0015e9)
    assert d["hz_per_k"] == pytest.approx(+0.3e6)


def test_drift_run_still_settling_fails():
    # the run away from the calibration moves 0.5 MHz between its windows, the drift is 1.5 MHz
    with pytest.raises(mb.ngspice.SimError):
        mb.drift_figures(25.0, 6.0e9, 6.0e9, 30.0, 6.0015e9, 6.0010e9)
    # the same move in both runs is the bench's own, not the temperature's
    d = mb.drift_figures(25.0, 6.0e9, 5.9995e9, 30.0, 6.0015e9, 6.0010e9)
    assert d["unsettled_hz"] == pytest.approx(0.0, abs=1.0)


# ---- the dead zone's edge and the DJ run's case --------------------------------------------------

def test_dead_zone_edge_finds_the_least_moving_df():
    edge_hz = 0.37e6
    got = mb.dead_zone_edge({}, "hi", moves=lambda fit, mode, df: df >= edge_hz, top=2e6)
    assert edge_hz <= got <= edge_hz + 2e6 / 2 ** mb.DEAD_STEPS


def test_dead_zone_search_fails_when_the_tracker_never_or_always_moves():
    with pytest.raises(mb.NoDeadZone):
        mb.dead_zone_edge({}, "hi", moves=lambda fit, mode, df: False, top=2e6)
    with pytest.raises(mb.NoDeadZone):
        mb.dead_zone_edge({}, "hi", moves=lambda fit, mode, df: True, top=2e6)


def _quiet_fit(template: bool = True):
    import json
    fit = json.loads((ROOT / "model" / "fit_tt.json").read_text())
    fit["det"]["noise_s"] = 0.0
    if not template:
        for m in fit["modes"].values():
            m["template_s"] = [0.0] * m["ratio"]
    return fit


def test_dj_case_window_holds_the_skipped_pulse():
    """Sawtooth alone at df: the window with a skipped pulse reads DJ about twice one period's
    drift df Tref / f0 (the skipped period doubles it); the spur grows with df."""
    fit = _quiet_fit(template=False)
    f0, tref = 6.0e9, 4e-9
    a = mb.dj_case(fit, 0.5e6)
    b = mb.dj_case(fit, 1.0e6)
    assert a["dj_ps"] == pytest.approx(2 * 0.5e6 * tref / f0 * 1e12, rel=0.15)
    assert b["dj_ps"] == pytest.approx(2 * a["dj_ps"], rel=0.05)
    assert b["spur_dbc"] - a["spur_dbc"] == pytest.approx(20 * math.log10(2), abs=0.3)
    assert a["df_mhz"] == 0.5


# ---- the spur against the transistor DJ run ------------------------------------------------------

def _out(tmp_path, name, lines):
    p = tmp_path / name
    p.write_text("\n".join(lines) + "\n")
    return p


def test_compare_spur_both_orders(tmp_path):
    model = _out(tmp_path, "m.log", ["# x", "spur_dj_hi_dbc = -47.0", "df_dj_hi_mhz = 0.2"])
    loop = _out(tmp_path, "l.log", ["hi_dj_spur_dbc = -45.0", "hi_dj_df_mhz = 0.21"])
    c = mb.compare_spur(model, loop)
    assert c["diff_db"] == pytest.approx(-2.0) and c["within"]
    loop2 = _out(tmp_path, "l2.log", ["hi_dj_spur_dbc = -51.5", "hi_dj_df_mhz = 0.2"])
    c = mb.compare_spur(model, loop2)
    assert c["diff_db"] == pytest.approx(4.5) and not c["within"]
    model2 = _out(tmp_path, "m2.log", ["spur_dj_hi_dbc = -42.0", "df_dj_hi_mhz = 0.2"])
    c = mb.compare_spur(model2, loop)
    assert c["diff_db"] == pytest.approx(3.0) and c["within"]


def test_compare_spur_refuses_another_case_or_a_missing_figure(tmp_path):
    model = _out(tmp_path, "m.log", ["spur_dj_hi_dbc = -47.0", "df_dj_hi_mhz = 0.2"])
    far = _out(tmp_path, "l.log", ["hi_dj_spur_dbc = -45.0", "hi_dj_df_mhz = 0.5"])
    with pytest.raises(ValueError):
        mb.compare_spur(model, far)
    bare = _out(tmp_path, "b.log", ["hi_dj_df_mhz = 0.2"])
    with pytest.raises(ValueError):
        mb.compare_spur(model, bare)
    with pytest.raises(mb.measure.WaveformError):
        mb.compare_spur(model, tmp_path / "none.log")


def test_tran_steps_counts_loops():
    deck = ("* deck\n.tran 5p 10n 0 5p\n.control\nlet k = 0\nwhile k lt 3\n  if k eq 1\n"
            "    echo one\n  end\n  tran 1p 1n\n  let k = k + 1\nend\ntran 2p 4n\n.endc\n")
    assert mb.tran_steps(deck) == pytest.approx(2000 + 3 * 1000 + 2000)
    with pytest.raises(ValueError):
        mb.tran_steps(".tran {tstep} {tstop}\n")
