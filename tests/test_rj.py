"""Tests of the random-jitter estimate (model.rj) on synthetic ISFs and noise densities whose
integrals are known in closed form; inputs that cannot give an estimate must fail."""
from __future__ import annotations

import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import rj

F0 = 6.0e9
FC = 9.4e6
BAND = (1e4, 1e8)
F1, F2 = BAND
TH = np.linspace(0, 2 * math.pi, 36, endpoint=False)
A, B = 2.0e12, 0.5e12            # Gq = B + A cos(theta), rad/C (Gamma ~ 0.2 at q_max ~ 100 fC)


def mode_inputs(sw=1e-22, kf=None, count=1):
    src = {"name": "core", "theta_rad": TH.tolist(), "psd_white_a2_hz": [sw] * TH.size,
           "count": count}
    if kf is not None:
        src["kf_a2"] = [kf] * TH.size
    return {"isf_theta_rad": TH.tolist(), "isf_rad_per_c": (B + A * np.cos(TH)).tolist(),
            "sources": [src]}


def atan_band(fc):
    return math.atan(F2 / fc) - math.atan(F1 / fc)


def test_white_source_gives_the_analytic_integral():
    """L = (A^2/2 + B^2) Sw / (2 (2 pi f)^2) x f^2 / (f^2 + fc^2) integrates to
    C / fc x (atan(f2/fc) - atan(f1/fc)), C = (A^2/2 + B^2) Sw / (8 pi^2)."""
    sw = 1e-22
    est = rj.estimate(mode_inputs(sw, count=2), F0, FC, ref_rms_s=0.0, band_hz=BAND)
    c = 2 * (A ** 2 / 2 + B ** 2) * sw / (8 * math.pi ** 2)
    want = math.sqrt(2 * c / FC * atan_band(FC)) / (2 * math.pi * F0)
    assert est.rj_s == pytest.approx(want, rel=1e-4)
    assert est.rj_by_source_s["core"] == pytest.approx(want, rel=1e-4)
    assert est.label == "estimate"


def test_flicker_source_gives_the_analytic_integral():
    """Only Gq's mean B carries flicker: L = B^2 Kf / (8 pi^2 f (f^2 + fc^2)), whose integral is
    B^2 Kf / (8 pi^2) x ln(f^2 / (f^2 + fc^2)) / (2 fc^2) between the band's ends."""
    kf = 1e-15
    est = rj.estimate(mode_inputs(sw=0.0, kf=kf), F0, FC, ref_rms_s=0.0, band_hz=BAND)
    prim = lambda f: math.log(f ** 2 / (f ** 2 + FC ** 2)) / (2 * FC ** 2)
    area = B ** 2 * kf / (8 * math.pi ** 2) * (prim(F2) - prim(F1))
    assert est.rj_s == pytest.approx(math.sqrt(2 * area) / (2 * math.pi * F0), rel=1e-4)


def test_reference_alone_is_its_rms_low_passed():
    """100 fs flat over the band, low-passed at fc:
    rms^2 x fc (atan(f2/fc) - atan(f1/fc)) / (f2 - f1);
    with fc far above the band it is the 100 fs itself."""
    est = rj.estimate(mode_inputs(sw=0.0), F0, FC, ref_rms_s=100e-15, band_hz=BAND)
    want = 100e-15 * math.sqrt(FC * atan_band(FC) / (F2 - F1))
    assert est.rj_by_source_s["reference"] == pytest.approx(want, rel=1e-4)
    wide = rj.estimate(mode_inputs(sw=0.0), F0, 1e13, ref_rms_s=100e-15, band_hz=BAND)
    assert wide.rj_s == pytest.approx(100e-15, rel=1e-4)


def test_wander_and_floor():
    """Random telegraph of +-step/2 at rate r:
    (2 pi f0)^2 (step/2)^2 (atan(pi f2/r) - atan(pi f1/r)) / pi
    integrated; a flat floor L0 gives L0 (f2 - f1)."""
    inputs = mode_inputs(sw=0.0)
    inputs["wander"] = {"step_s": 1.2e-12, "rate_hz": 2e4}
    inputs["floors_dbc_hz"] = {"output buffer": -160.0}
    est = rj.estimate(inputs, F0, FC, ref_rms_s=0.0, band_hz=BAND)
    r = 2e4
    area = (2 * math.pi * F0) ** 2 * 0.6e-12 ** 2 * (math.atan(math.pi * F2 / r)
                                                     - math.atan(math.pi * F1 / r)) / math.pi
    assert est.rj_by_source_s["tracking wander"] == pytest.approx(
        math.sqrt(2 * area) / (2 * math.pi * F0), rel=1e-3)
    floor = math.sqrt(2 * 1e-16 * (F2 - F1)) / (2 * math.pi * F0)
    assert est.rj_by_source_s["output buffer"] == pytest.approx(floor, rel=1e-4)
    parts = sum(v ** 2 for v in est.rj_by_source_s.values())
    assert est.rj_s == pytest.approx(math.sqrt(parts), rel=1e-6)


def test_normalised_isf_with_q_max_reads_the_same():
    alt = mode_inputs()
    q = 1e-13
    alt["isf"] = (np.asarray(alt.pop("isf_rad_per_c")) * q).tolist()
    alt["q_max_c"] = q
    assert rj.estimate(alt, F0, FC).rj_s == pytest.approx(rj.estimate(mode_inputs(), F0, FC).rj_s)


def test_cyclostationary_noise_weights_the_isf():
    """Noise only while Gq is large reads more than the same mean noise spread evenly."""
    even = rj.estimate(mode_inputs(sw=1e-22), F0, FC, ref_rms_s=0.0)
    inputs = mode_inputs()
    inputs["sources"][0]["psd_white_a2_hz"] = (2e-22 * (np.cos(TH) ** 2 > 0.5)).tolist()
    peaked = rj.estimate(inputs, F0, FC, ref_rms_s=0.0)
    assert peaked.rj_s > even.rj_s


def test_curves_for_the_plot():
    est = rj.estimate(mode_inputs(kf=1e-15), F0, FC)
    c = rj.curves_dbc(est)
    assert {"core (free)", "core", "reference", "total"} <= set(c)
    assert all(v.shape == est.f_hz.shape for v in c.values())
    assert c["core (free)"][0] > c["core"][0] + 50      # 10 kHz, deep inside fc
    assert np.all(c["total"] >= c["core"] - 1e-9)


def test_isf_from_kicks_and_white_flicker_fit():
    th, gq = rj.isf_from_kicks(TH[::-1], 1e-3 * np.cos(TH[::-1]), 1e-15)
    assert np.all(np.diff(th) > 0) and gq[0] == pytest.approx(1e12)
    f = np.logspace(3, 8, 11)
    sw, kf = rj.fit_white_flicker(f, 3e-23 + 2e-17 / f)
    assert sw == pytest.approx(3e-23, rel=1e-6) and kf == pytest.approx(2e-17, rel=1e-6)


@pytest.mark.parametrize("bad", [
    {},                                                                  # nothing measured
    {"isf_theta_rad": TH.tolist(), "isf_rad_per_c": [float("nan")] * TH.size,
     "sources": mode_inputs()["sources"]},                               # garbled ISF
    {**mode_inputs(), "sources": []},                                    # no sources
])
def test_missing_or_garbled_inputs_fail(bad):
    with pytest.raises((ValueError, KeyError)):
        rj.estimate(bad, F0, FC)


def test_fit_without_rj_inputs_fails():
    fit = json.loads((Path(__file__).resolve().parent.parent / "model" / "fit_tt.json").read_text())
    fit["rj"] = {}
    with pytest.raises(ValueError):
        rj.estimate_from_fit(fit, "hi")


# ---- tracking steps under a temperature slew -----------------------------------------------------

def test_steps_rms_sums_the_sawtooth_lines_in_band():
    """A sawtooth of step A at rate r: line n carries A / (pi n sqrt 2) rms. With r = 40 MHz only
    n = 1 and 2 lie in 10 kHz - 100 MHz; with fc far above, rms = A / pi sqrt((1 + 1/4) / 2)."""
    a = 3e-12
    got = rj.steps_rms(a, 40e6, 1e15, BAND)
    assert got == pytest.approx(a / math.pi * math.sqrt(1.25 / 2), rel=1e-9)
    # through the pull-in at fc = r: line 1 halved in power, line 2 a fifth
    got = rj.steps_rms(a, 40e6, 40e6, BAND)
    assert got == pytest.approx(a / math.pi * math.sqrt((1 / 2 + 1 / 4 / 5) / 2), rel=1e-9)


def test_steps_rms_at_a_slow_rate_follows_its_jumps():
    """Many lines: sum over n >= f1 / r of 1 / n^2 ~ r / f1, so rms ~ A / (pi sqrt(2 f1 / r));
    doubling the rate gives sqrt 2, doubling the step gives 2."""
    a, r = 4e-12, 700.0
    got = rj.steps_rms(a, r, 1e15, BAND)
    assert got == pytest.approx(a / (math.pi * math.sqrt(2 * F1 / r)), rel=0.05)
    assert rj.steps_rms(a, 2 * r, 1e15, BAND) / got == pytest.approx(math.sqrt(2), rel=0.05)
    assert rj.steps_rms(2 * a, r, 1e15, BAND) / got == pytest.approx(2.0, rel=1e-9)
    assert rj.steps_rms(a, 0.0, 1e6, BAND) == 0.0


@pytest.mark.parametrize("bad", [(1e-12, -1.0, 1e6), (1e-12, 100.0, 0.0),
                                 (float("nan"), 100.0, 1e6)])
def test_steps_rms_refuses_bad_inputs(bad):
    with pytest.raises(ValueError):
        rj.steps_rms(*bad, BAND)


def test_steps_add_in_power_to_the_estimate():
    inputs = mode_inputs(sw=1e-22)
    base = rj.estimate(inputs, F0, FC)
    inputs["steps"] = {"step_s": 4e-12, "rate_hz": 700.0}
    est = rj.estimate(inputs, F0, FC)
    steps = rj.steps_rms(4e-12, 700.0, FC, BAND)
    assert est.rj_by_source_s["tracking steps"] == pytest.approx(steps)
    assert est.rj_s == pytest.approx(math.sqrt(base.rj_s ** 2 + steps ** 2), rel=1e-9)


def _fit():
    return json.loads((Path(__file__).resolve().parent.parent / "model" / "fit_tt.json").read_text())


def test_step_rate_from_the_drift_and_slew():
    """rate = slew |drift| / df_step, df_step one split step at c_ref; the sign of the drift
    does not matter, its size does."""
    from model import edge
    fit = _fit()
    c = fit["modes"]["hi"]["c_ref"]
    df_step = edge.free_running_hz(fit, "hi", c, 63) - edge.free_running_hz(fit, "hi", c, 64)
    for drift in (-0.3e6, 0.6e6):
        fit["rj"]["hi"].update(drift_hz_per_k=drift, slew_k_per_s=1000.0)
        st = rj.step_inputs(fit, "hi")
        assert st["rate_hz"] == pytest.approx(1000.0 * abs(drift) / df_step, rel=1e-9)
        assert st["step_s"] == pytest.approx(edge.tracking_step_s(fit, "hi"))
    est = rj.estimate_from_fit(fit, "hi")
    assert "tracking steps" in est.rj_by_source_s and est.label == "estimate"


def test_estimate_without_a_measured_drift_fails():
    fit = _fit()
    fit["rj"]["hi"].pop("drift_hz_per_k", None)
    with pytest.raises(ValueError):
        rj.estimate_from_fit(fit, "hi")
