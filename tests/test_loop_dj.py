"""Tests of the jitter run's drift removal (benches/loop_dj.py) on synthetic phases and edges."""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop_dj  # noqa: E402
from model import measure  # noqa: E402

F_REF = 250e6
T_REF = 1 / F_REF
F0 = 24 * F_REF


def approach(k, L=5e-12, A=-3e-12, r1=0.97, B=2e-12, r2=0.75):
    return L + A * r1 ** np.asarray(k, float) + B * r2 ** np.asarray(k, float)


def test_fit_recovers_two_motions_and_extrapolates():
    k = np.arange(21)
    fit = loop_dj.drift_fit(approach(k))
    assert fit["rms"] < 2e-15
    later = np.arange(21, 31)
    assert np.max(np.abs(loop_dj.trajectory(fit, later) - approach(later))) < 0.02e-12


def test_holdout_small_on_a_clean_approach():
    assert loop_dj.holdout_error(approach(np.arange(21))) < 0.02e-12


def test_drift_sign_falling_phase_is_fast():
    k = np.arange(21)
    falling = loop_dj.drift_fit(1e-12 - 0.02e-12 * k)          # 0.02 ps a cycle earlier
    assert loop_dj.drift_ppm(falling, 20, 10, T_REF) == pytest.approx(5.0, rel=0.02)
    rising = loop_dj.drift_fit(1e-12 + 0.02e-12 * k)
    assert loop_dj.drift_ppm(rising, 20, 10, T_REF) == pytest.approx(-5.0, rel=0.02)


def test_removal_leaves_the_settled_clock_and_keeps_a_step():
    # ten reference cycles of edges riding on the settle's drift, a 0.15 ps step at cycle 5
    k_settle = np.arange(21)
    fit = loop_dj.drift_fit(approach(k_settle))
    t0 = 100e-9
    n = np.arange(240)
    ideal = t0 + 0.01e-9 + n / F0
    k = 20 + (ideal - t0) / T_REF
    step = np.where(n >= 120, 0.15e-12, 0.0)
    edges = ideal + (approach(k) - approach(20)) + step
    assert measure.dj_pp(edges, F0) > 0.5e-12                    # the drift reads as DJ raw
    settled = loop_dj.remove_drift(edges, fit, t0, 20, T_REF)
    assert measure.dj_pp(settled, F0) == pytest.approx(0.15e-12, abs=0.01e-12)


def test_garbled_phases_fail():
    with pytest.raises(measure.WaveformError):
        loop_dj.drift_fit(np.array([1e-12, np.nan] + [2e-12] * 10))
    with pytest.raises(measure.WaveformError):
        loop_dj.drift_fit(np.zeros(5))


def test_one_rising_crossing_is_read():
    t = np.linspace(0, 10e-9, 1001)
    v = np.where((t > 4e-9) & (t < 8e-9), 1.2, 0.0)
    assert loop_dj.rising_crossings(t, v, 0.6) == pytest.approx([4.005e-9], abs=1e-12)
    assert loop_dj.rising_crossings(t, np.zeros_like(t), 0.6).size == 0
    with pytest.raises(measure.WaveformError):
        loop_dj.rising_crossings(t[::-1], v, 0.6)
