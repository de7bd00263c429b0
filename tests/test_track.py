"""Tests of the logic's rules on the model (model/track.py): tracking on skipped pulses after a
drift, and the DTC search."""
from __future__ import annotations

import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import edge, measure, track
from model.edge import Codes, Ilcm

FIT = json.loads((Path(__file__).resolve().parent.parent / "model" / "fit_tt.json").read_text())


def quiet(fit: dict) -> dict:
    """The fit without detector noise."""
    out = json.loads(json.dumps(fit))
    out["det"]["noise_s"] = 0.0
    return out


# ---- delays and df drift after the trim ----------------------------------------------------------

STEADY = 16384          # reference cycles of steady state read at the end: 8 tracking windows

# Listed misses (signoff/pending): they run and print, and do not fail CI.
MISS_SKIP = pytest.mark.xfail(strict=False, reason="listed miss review_R26_skip: on "
                              "model/fit_tt.json of 80e93b5 |df| 0.17 MHz and no toggle, but DJ "
                              "0.61 ps after the drift against 0.40 + 0.17 before it")


@MISS_SKIP
def test_skip_tracking_holds_df_and_dj_after_drift():
    """Trimmed at one supply and temperature, then the divided edge 3 ps later (as at vdd - 30 mV,
    +20 K) and the VCO 1 MHz faster. Over the last 8 tracking windows: |df| within the budget's
    0.25 MHz, no code toggles (steady state has none), and DJ within the 0.17 ps that 0.25 MHz of
    sawtooth adds to the value before the drift."""
    r = track.track_after_drift(FIT, "hi", 1.0e6, {"div_delay_s": 3e-12}, cycles=24000 + STEADY,
                               seed=5)
    split = r["trace"]["split"][-STEADY:]
    assert r["tracker"].split_changes >= 2            # it followed the 1 MHz drift
    assert np.max(np.abs(r["trace"]["df_hz"][-STEADY:])) <= 0.25e6
    assert np.count_nonzero(np.diff(split)) == 0
    assert edge.dj_locked(r["after"]) <= edge.dj_locked(r["before"]) + 0.17e-12


def test_temperature_ramp_after_lock():
    """A temperature ramp after lock: the VCO drifts 2 MHz and the divided edge 5 ps, in a ramp
    over 40 000 reference cycles; tracking on skipped pulses keeps |df| within 0.25 MHz over the
    steady state after it with no code change there, and DJ within 0.17 ps and the 250 MHz spur
    within 1 dB of their values before the ramp."""
    model, codes = edge.locked_start(FIT, "hi", 0.0, seed=9)
    tracker = track.SkipTracker(model, codes)
    tracker.run(4096)
    before = edge.record(model, tracker.codes, 160)
    for _ in range(40):
        model.temp_shift += 2.0e6 / 40
        model.shift["div_delay_s"] += 5e-12 / 40
        tracker.run(1000)
    tracker.run(8192)
    split = tracker.run(STEADY)["split"]
    assert np.count_nonzero(np.diff(split)) == 0
    c = tracker.codes
    df = [edge.free_running_hz(FIT, "hi", c.coarse, s) + model.temp_shift
          - edge.target_hz(FIT, "hi") for s in np.unique(split)]
    after = edge.record(model, tracker.codes, 160)
    assert np.max(np.abs(df)) <= 0.25e6
    assert edge.dj_locked(after) <= edge.dj_locked(before) + 0.17e-12
    assert edge.spur_locked(after) <= edge.spur_locked(before) + 1.0


@pytest.mark.xfail(strict=False, reason="listed miss model_plain_tracking: on model/fit_tt.json "
                   "of 80e93b5 the tracked df is 0.42 MHz where -g(theta0 + 2 pi f0 tau) / (2 pi "
                   "Tref) gives 0.14 MHz, under the case's 0.8 MHz premise")
def test_plain_tracking_turns_delay_drift_into_df():
    """Tracking that nulls the detector alone: the split code follows it, so the 3 ps becomes
    df = -g(theta0 + 2 pi f0 tau) / (2 pi Tref), within one half-LSB step (0.43 MHz)."""
    r = track.track_after_drift(FIT, "hi", 0.0, {"div_delay_s": 3e-12}, cycles=12000, skip_n=0,
                               seed=5)
    expect = edge.df_of_offset(FIT, "hi", -3e-12)
    assert expect > 0.8e6
    assert r["df_hz"] == pytest.approx(expect, abs=0.45e6)


# ---- df after the DTC calibration -------------------------------------------------------------

@pytest.mark.parametrize("mode", ["hi", "lo"])
@pytest.mark.parametrize("frac", [0.4, 0.5, 0.8])
def test_dtc_calibration_leaves_df_within_0p15_mhz(mode, frac):
    """Step 4 with the split code dithered between floor and ceil of F* (duty frac(F*)), ratio
    fref placed at F* = 77 + frac; afterwards, at df = 0 exactly, the detector's zero must mark a
    lock with |df| <= 0.15 MHz (df = -g(theta0 - 2 pi f0 tau) / (2 pi Tref), tau its offset), for
    each of six seeds of the decision noise."""
    base = edge.base_codes(FIT, mode, 77)
    f77 = edge.free_running_hz(FIT, mode, base.coarse, 77)
    f78 = edge.free_running_hz(FIT, mode, base.coarse, 78)
    worst = 0.0
    for seed in range(11, 17):
        model, codes = edge.locked_start(FIT, mode, 0.0, codes=base, seed=seed)
        model.temp_shift = edge.target_hz(FIT, mode) - (f77 + frac * (f78 - f77))
        model.run(200, codes)
        found = track.dtc_search(model, codes, f_star=77 + frac)
        model.temp_shift = edge.target_hz(FIT, mode) - f77
        model.fit = quiet(FIT)
        tau = -float(np.mean(model.run(300, found).phase_err_s[-100:]))
        worst = max(worst, abs(edge.df_of_offset(FIT, mode, tau)))
    assert worst <= 0.15e6




# ---- no toggle over a scan of drifts -------------------------------------------------------------

def test_skip_tracking_no_toggle_over_drifts():
    """After a drift anywhere from -0.8 to +0.8 MHz in 0.2 MHz steps the tracker settles: over the
    last 16384 of 30000 cycles no move undoes the one before it (a toggle), whatever the place of
    the locked edge in the DTC's grid. The moves and the residual df are printed."""
    toggles = []
    for d in np.arange(-0.8, 0.81, 0.2):
        r = track.track_after_drift(FIT, "hi", d * 1e6, None, cycles=30000, seed=5,
                                    steady=STEADY)
        split = r["trace"]["split"][-STEADY:]
        steps = np.diff(split)[np.diff(split) != 0]
        undone = int(np.count_nonzero(steps[1:] * steps[:-1] < 0))
        print(f"drift {d:+.1f} MHz: df {r['df_hz'] / 1e6:+.3f} MHz, {r['steady_changes']} "
              f"changes and {undone} undone in the steady state")
        toggles.append(undone)
    assert sum(toggles) == 0
