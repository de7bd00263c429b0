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


def test_step_comparison(tmp_path):
    import json
    from model import edge
    fit = json.loads((ROOT / "model" / "fit_tt.json").read_text())
    at, n, step = 8, 20, 20.0
    resp = edge.phase_step_response(fit, "hi", step * 1e-12, n_before=at, n_after=n - at) * 1e12
    cycles = np.arange(1, n)
    csv = tmp_path / "step_hi.csv"
    lines = ["cycle,t_ref_s,t_div_s,div_err_ps,tank_phase_ps"]
    lines += [f"{k},0,0,{resp[k]:.6f},0" for k in cycles]
    csv.write_text("\n".join(lines) + "\n")
    err, _, _ = mb.compare_step(fit, csv, step, at)
    assert err < 0.01
    # the transistor response one cycle late: the error is the largest cycle-to-cycle move
    lines = ["cycle,t_ref_s,t_div_s,div_err_ps,tank_phase_ps"]
    lines += [f"{k},0,0,{resp[k - 1]:.6f},0" for k in cycles]
    csv.write_text("\n".join(lines) + "\n")
    err, _, _ = mb.compare_step(fit, csv, step, at)
    want = np.max(np.abs(resp[at:n] - resp[at - 1:n - 1])) / step * 100
    assert err == pytest.approx(want, rel=1e-3)
    assert err > 20
