"""Tests of the phase step comparison (benches/loop_step.py): the twins' difference, the fit from
the phase response and the edge model's response on it."""
from __future__ import annotations

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop_step  # noqa: E402
from model import measure  # noqa: E402

F_REF = 250e6
N = 24
TVCO = 1 / (N * F_REF)


def sine_map(gain: float, c: float = 0.0) -> dict:
    """A phase response dp = c + a sin(w p) whose stable zero restores `gain` a cycle."""
    a = gain / (2 * math.pi / TVCO)
    return dict(c=c, coef=np.array([c, a, 0.0]), f_beat=N * F_REF)


def test_model_recovers_at_the_restoring_share():
    gain = 0.06
    fit = loop_step.minimal_fit(sine_map(gain), "hi", N * F_REF, N, F_REF)
    r = loop_step.model_response(fit, "hi", 0.5e-12, 20, 0.0)
    want = -0.5e-12 * (1 - gain) ** np.arange(21)
    assert r[0] == pytest.approx(-0.5e-12, abs=1e-16)            # the step, not yet answered
    assert np.max(np.abs(r - want)) < 0.01e-12


def test_model_locks_off_centre_with_drift():
    # a deck 0.5 MHz fast locks where the map cancels its drift; it still recovers the step
    fit = loop_step.minimal_fit(sine_map(0.06), "hi", N * F_REF + 0.5e6, N, F_REF)
    r = loop_step.model_response(fit, "hi", 1e-12, 30, 0.5e6)
    assert r[0] == pytest.approx(-1e-12, abs=1e-16)
    assert -0.3e-12 < r[-1] < 0.0


def test_twin_response_sign_and_wrap():
    # the stepped twin's tank reads 20 ps earlier against its later reference, then recovers;
    # near phase 0 its phases wrap to just under a VCO period
    plain = np.full(12, 5e-12)
    want = -20e-12 * 0.9 ** np.arange(8)
    stepped = plain.copy()
    stepped[4:] = (5e-12 + want) % TVCO
    assert stepped[4] > TVCO / 2
    r = loop_step.twin_response(stepped, plain, 4, TVCO)
    assert np.allclose(r, want, atol=1e-18)


def test_twins_that_differ_before_the_step_fail():
    plain = np.full(12, 80e-12)
    stepped = plain.copy()
    stepped[2] += 0.5e-12
    with pytest.raises(measure.WaveformError):
        loop_step.twin_response(stepped, plain, 4, TVCO)
    stepped = plain.copy()
    stepped[6] = np.nan
    with pytest.raises(measure.WaveformError):
        loop_step.twin_response(stepped, plain, 4, TVCO)


def test_error_and_recovery():
    tr = np.array([-20, -18, -15, -12, -9.5]) * 1e-12
    mo = np.array([-20, -17, -14, -13, -10]) * 1e-12
    assert loop_step.step_error_pct(mo, tr, 20e-12) == pytest.approx(5.0)
    assert loop_step.recovered_share(tr, 20e-12) == pytest.approx(0.525)
    with pytest.raises(ValueError):
        loop_step.step_error_pct(mo[:3], tr, 20e-12)


def test_cycles_after_from_the_share():
    assert loop_step.cycles_after(0.061) == 28
    assert loop_step.cycles_after(0.5) == loop_step.MIN_AFTER
    with pytest.raises(ValueError):
        loop_step.cycles_after(-0.01)
