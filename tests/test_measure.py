"""Tests of the Python measurements (model.measure) on synthetic edge trains and waveform files.

Fast and without ngspice. The trains are those of the measurement rows: a 6.0 GHz
(x24) or 4.0 GHz (x16) clock from a 250 MHz reference, with known sinusoidal phase modulation or a
known free-running error df.
"""
from __future__ import annotations

import math

import numpy as np
import pytest

from model import measure
from model.measure import (WaveformError, dj_pp, edges, freq_count, read_waveform, spur_dbc, tie,
                           worst_corner)

F_REF = 250e6
T_REF = 1 / F_REF
MODES = {"hi": 24 * F_REF, "lo": 16 * F_REF}          # 6.0 GHz and 4.0 GHz


def pm_train(f0, a_pk, f_m=F_REF, periods=100, phase=0.0, t_start=3e-9):
    """Edges of a clock at f0 with sinusoidal phase modulation of peak a_pk (seconds) at f_m:

        t_n = t_start + n / f0 + a_pk sin(2 pi f_m n / f0 + phase),  over `periods` reference periods
    """
    n = np.arange(int(round(periods * f0 / F_REF)) + 1)
    return t_start + n / f0 + a_pk * np.sin(2 * np.pi * f_m * n / f0 + phase)


def sawtooth_train(f0, df, periods=100, t_start=3e-9):
    """Edges of a clock at f0 + df, re-aligned at every reference edge (N = f0 / f_ref edges a period)."""
    per = int(round(f0 / F_REF))
    k, m = np.divmod(np.arange(periods * per + 1), per)
    return t_start + k * T_REF + m / (f0 + df)


def ssb_dbc(f0, a_pk):
    """The known spur of a sinusoidal edge-time modulation of peak a_pk: 20 log10(2 pi f0 a_pk / 2)."""
    return 20 * math.log10(2 * math.pi * f0 * a_pk / 2)


def swap_pair(t, k):
    t = np.array(t, dtype=float)
    t[[k, k + 1]] = t[[k + 1, k]]
    return t


# --- spur and deterministic jitter on a known sinusoidal modulation --------------------------

@pytest.mark.parametrize("mode", MODES)
@pytest.mark.parametrize("phase", [0.0, 0.4, 1.9])
@pytest.mark.parametrize("periods", [100, 10])
def test_spur_of_known_modulation(mode, phase, periods):
    f0 = MODES[mode]
    spur = spur_dbc(pm_train(f0, 1e-12, phase=phase, periods=periods), f0, F_REF)
    assert spur == pytest.approx(ssb_dbc(f0, 1e-12), abs=0.2)      # -34.49 dBc at 6.0 GHz


def test_spur_value_at_6ghz():
    assert ssb_dbc(6e9, 1e-12) == pytest.approx(-34.49, abs=0.01)
    assert spur_dbc(pm_train(6e9, 1e-12), 6e9, F_REF) == pytest.approx(-34.49, abs=0.2)


@pytest.mark.parametrize("mode", MODES)
def test_spur_doubles_with_modulation(mode):
    """Twice the modulation is +6.02 dB: a factor of 2 anywhere in the chain is caught."""
    f0 = MODES[mode]
    one = spur_dbc(pm_train(f0, 1e-12, phase=0.7), f0, F_REF)
    two = spur_dbc(pm_train(f0, 2e-12, phase=0.7), f0, F_REF)
    assert two - one == pytest.approx(20 * math.log10(2), abs=0.1)


@pytest.mark.parametrize("mode", MODES)
def test_dj_of_known_modulation(mode):
    """Phase 0 puts samples on both peaks of the sine: DJ pp = 2 x 1 ps."""
    f0 = MODES[mode]
    assert dj_pp(pm_train(f0, 1e-12), f0) == pytest.approx(2e-12, rel=0.01)
    assert dj_pp(pm_train(f0, 2e-12), f0) == pytest.approx(4e-12, rel=0.01)


def test_spur_is_read_at_its_offset_only():
    """A 250 MHz tone reads nothing at 125 MHz or 500 MHz (whole periods of each are used)."""
    f0 = 6e9
    t = pm_train(f0, 1e-12, phase=0.4)
    assert spur_dbc(t, f0, 125e6) < ssb_dbc(f0, 1e-12) - 60
    assert spur_dbc(t, f0, 500e6) < ssb_dbc(f0, 1e-12) - 60
    assert spur_dbc(pm_train(f0, 1e-12, f_m=500e6), f0, 500e6) == pytest.approx(ssb_dbc(f0, 1e-12), abs=0.2)


def test_spur_with_a_non_integer_period():
    """f0 / f_offset = 24.5 edges: two modulation periods make a whole number of edges."""
    f0 = 6e9
    f_m = f0 / 24.5
    t = pm_train(f0, 1e-12, f_m=f_m, phase=1.1)
    assert spur_dbc(t, f0, f_m) == pytest.approx(ssb_dbc(f0, 1e-12), abs=0.2)


def test_spur_ignores_a_frequency_error():
    """A 1 ppm frequency error is a TIE ramp, which the trend removal keeps out of the bin."""
    f0 = 6e9
    t = pm_train(f0, 1e-12, phase=0.4)
    ramp = 1e-6 * (t - t[0])
    assert spur_dbc(t + ramp, f0, F_REF) == pytest.approx(ssb_dbc(f0, 1e-12), abs=0.05)


# --- the sawtooth of a free-running error df ---------------------------------------------------

@pytest.mark.parametrize("mode", MODES)
@pytest.mark.parametrize("df", [1e6, 2e6, -0.7e6])
def test_sawtooth_dj(mode, df):
    """DJ of N edges a reference period, each df / f0^2 earlier than the last: (N - 1) / N df Tref / f0.

    DJpp = |df| / f0 x Tref is the drift over a whole period; the edges sample
    the sawtooth N times a period, so their peak-to-peak is (N - 1) of the N steps (failure note
    "meas: the sawtooth DJ reads (N - 1) / N of df Tref / f0").
    """
    f0 = MODES[mode]
    n_per = f0 / F_REF
    expected = (n_per - 1) / n_per * abs(df) * T_REF / f0
    assert dj_pp(sawtooth_train(f0, df), f0) == pytest.approx(expected, rel=0.02)
    assert dj_pp(sawtooth_train(f0, df), f0) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("mode", MODES)
def test_sawtooth_spur_and_doubling(mode):
    """The sawtooth spur is about 20 log10(|df| Tref) dBc (-48 dBc at 1 MHz); twice df is +6.02 dB."""
    f0 = MODES[mode]
    one = spur_dbc(sawtooth_train(f0, 1e6), f0, F_REF)
    two = spur_dbc(sawtooth_train(f0, 2e6), f0, F_REF)
    assert one == pytest.approx(20 * math.log10(1e6 * T_REF), abs=0.1)
    assert two - one == pytest.approx(20 * math.log10(2), abs=0.1)
    ratio = dj_pp(sawtooth_train(f0, 2e6), f0) / dj_pp(sawtooth_train(f0, 1e6), f0)
    assert ratio == pytest.approx(2, rel=1e-3)


# --- a swapped edge ---------------------------------------------------------------------------

@pytest.mark.parametrize("k", [0, 1200, 2399])
def test_swapped_edges_are_rejected(k):
    t = swap_pair(pm_train(6e9, 1e-12), k)
    for measure in (lambda: tie(t, 6e9), lambda: dj_pp(t, 6e9), lambda: spur_dbc(t, 6e9, F_REF),
                    lambda: freq_count(t)):
        with pytest.raises(WaveformError, match="not strictly increasing"):
            measure()


def test_repeated_edge_is_rejected():
    t = pm_train(6e9, 1e-12)
    t[7] = t[6]
    with pytest.raises(WaveformError):
        dj_pp(t, 6e9)


def test_edges_output_is_always_increasing():
    """Also on a noisy waveform that crosses the level many times in a row."""
    rng = np.random.default_rng(1)
    t = np.arange(20000) * 1e-12
    v = np.sin(2 * np.pi * 6e9 * t) + 0.3 * rng.standard_normal(t.size)
    for rising in (True, False):
        e = edges(t, v, 0.0, rising)
        assert e.size > 100
        assert np.all(np.diff(e) > 0)
        assert np.all((e >= t[0]) & (e <= t[-1]))


# --- edges of a generated waveform ------------------------------------------------------------

@pytest.mark.parametrize("level", [0.0, 0.5])
@pytest.mark.parametrize("rising", [True, False])
def test_edges_of_a_sine(level, rising):
    """Count and times of the crossings of sin(2 pi f t + p), 50 samples a cycle, 20 cycles.

    Linear interpolation errs by at most h^2 (2 pi f)^2 / 8 in value, that is h^2 2 pi f / (8 cos)
    in time at a crossing where the slope is 2 pi f cos: 0.06 ps at 6 GHz and level 0.5.
    """
    f, p, h = 6e9, 0.3, 1 / 6e9 / 50
    t = 0.1e-12 + np.arange(20 * 50) * h
    v = np.sin(2 * np.pi * f * t + p)
    a = math.asin(level)
    first = a if rising else math.pi - a                  # sine phase of the crossing
    k = np.arange(-1, 22)
    expected = ((first - p) / (2 * math.pi) + k) / f
    expected = expected[(expected > t[0]) & (expected < t[-1])]
    got = edges(t, v, level, rising)
    assert got.size == expected.size == 20
    bound = h ** 2 * 2 * math.pi * f / (8 * math.cos(a))
    assert np.max(np.abs(got - expected)) < bound
    assert freq_count(got) == pytest.approx(f, rel=1e-6)


def test_edges_exact_on_a_straight_ramp():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0, 1.0])
    assert edges(t, v, 0.25).tolist() == [0.25, 2.25, 4.25]
    assert edges(t, v, 0.25, rising=False).tolist() == [1.75, 3.75]


@pytest.mark.parametrize("t, v, what", [
    ([], [], "empty"),
    ([0.0, 1.0, 2.0], [0.0, 1.0], "unequal"),
    ([0.0, 1.0, 2.0, 3.0, 4.0], [0.0, 1.0, np.nan, 1.0, 0.0], "NaN"),
    ([0.0, 1.0, 2.0, 3.0, np.inf], [0.0, 1.0, 0.0, 1.0, 0.0], "infinite"),
    ([0.0, 1.0, 3.0, 2.0, 4.0], [0.0, 1.0, 0.0, 1.0, 0.0], "not increasing"),
    ([0.0, 1.0, 1.0, 2.0, 4.0], [0.0, 1.0, 0.0, 1.0, 0.0], "repeated time"),
    ([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 1.0, 1.0], "one edge"),
    ([0.0, 1.0, 2.0, 3.0], [0.5, 0.5, 0.5, 0.5], "no edge"),
])
def test_edges_rejects(t, v, what):
    with pytest.raises(WaveformError):
        edges(np.array(t), np.array(v), 0.25)


# --- frequency count and TIE ------------------------------------------------------------------

@pytest.mark.parametrize("f", [6e9, 4e9, 250e6])
def test_freq_count_of_a_known_train(f):
    assert freq_count(5e-9 + np.arange(1001) / f) == pytest.approx(f, rel=1e-9)


def test_freq_count_uses_first_and_last_edge():
    """Modulation zero at both ends leaves the count exact; a 1 ppm offset reads as 1 ppm."""
    assert freq_count(pm_train(6e9, 1e-12, t_start=0.0)) == pytest.approx(6e9, rel=1e-9)
    assert freq_count(np.arange(2401) / (6e9 * (1 + 1e-6))) == pytest.approx(6e9 * (1 + 1e-6), rel=1e-10)


@pytest.mark.parametrize("t", [[], [1e-9], [1e-9, 1e-9], [2e-9, 1e-9], [0.0, np.nan, 1e-9]])
def test_freq_count_rejects(t):
    with pytest.raises(WaveformError):
        freq_count(t)


def test_tie_against_a_given_and_a_fitted_t0():
    f0 = 6e9
    n = np.arange(48)
    offset = 0.2e-12 * np.cos(2 * np.pi * n / 24)
    t = 1e-9 + n / f0 + offset
    assert tie(t, f0, t0=1e-9) == pytest.approx(offset, abs=1e-18)
    fitted = tie(t, f0)
    assert np.mean(fitted) == pytest.approx(0, abs=1e-18)
    assert fitted == pytest.approx(offset - np.mean(offset), abs=1e-18)


def test_bad_arguments():
    t = pm_train(6e9, 1e-12)
    with pytest.raises(ValueError):
        tie(t, 0.0)
    with pytest.raises(ValueError):
        spur_dbc(t, 6e9, 3e9)                          # at the Nyquist frequency of the edge rate
    with pytest.raises(ValueError):
        spur_dbc(t, 6e9, 6e9 / math.pi)                # no whole number of periods is whole edges
    with pytest.raises(WaveformError):
        spur_dbc(t[:20], 6e9, F_REF)                   # shorter than one modulation period


# --- worst corner -----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [["tt", "ss", "ff"], ["ff", "ss", "tt"], ["ss", "ff", "tt"]])
def test_worst_corner_both_senses_any_order(order):
    dj = {"tt": 0.61, "ss": 0.93, "ff": 0.48}
    spur = {"tt": -51.2, "ss": -46.8, "ff": -55.0}
    cover = {"tt": 2.4, "ss": 1.7, "ff": 3.1}
    assert worst_corner({c: dj[c] for c in order}) == ("ss", 0.93)
    assert worst_corner({c: spur[c] for c in order}, bigger_is_worse=True) == ("ss", -46.8)
    assert worst_corner({c: cover[c] for c in order}, bigger_is_worse=False) == ("ss", 1.7)
    assert worst_corner({c: dj[c] for c in order}, bigger_is_worse=False) == ("ff", 0.48)


@pytest.mark.parametrize("items", [[("tt", 1.0), ("ss", 2.0)], [("ss", 2.0), ("tt", 1.0)]])
def test_worst_corner_two_unequal_in_both_orders(items):
    assert worst_corner(dict(items)) == ("ss", 2.0)
    assert worst_corner(dict(items), bigger_is_worse=False) == ("tt", 1.0)


def test_worst_corner_ties_and_nan():
    """Ties go to the corner name that sorts first; a NaN figure is the worst of all."""
    assert worst_corner({"tt": 1.0, "ss": 1.0, "ff": 0.5}) == ("ss", 1.0)
    assert worst_corner({"ss": 1.0, "tt": 1.0, "ff": 0.5}) == ("ss", 1.0)
    assert worst_corner({"tt": 0.5, "ff": 0.5}, bigger_is_worse=False) == ("ff", 0.5)
    got = worst_corner({"tt": 1.0, "ss": float("nan"), "ff": 9.0})
    assert got[0] == "ss" and math.isnan(got[1])
    assert worst_corner({"tt": 1.0, "ss": float("nan")}, bigger_is_worse=False)[0] == "ss"


def test_worst_corner_empty():
    with pytest.raises(ValueError):
        worst_corner({})


# --- waveform files ---------------------------------------------------------------------------

def wrdata_text(t, signals, names=False):
    """A wrdata table as ngspice writes it: time value pairs, '%15.8e' columns, a space at the end."""
    rows = []
    if names:
        rows.append(" ".join(f"{'time':<15s} {f'v({k})':<15s}" for k in range(len(signals))) + " ")
    for i in range(len(t)):
        rows.append(" ".join(f"{t[i]: .8e} {s[i]: .8e}" for s in signals) + " ")
    return "\n".join(rows) + "\n"


def raw_text(t, signals):
    """An ascii raw file as ngspice `write` makes it with `set filetype=ascii`."""
    head = ["Title: * bench", "Date: Sun Dec 20 15:16:46  2026", "Command: ngspice-45",
            "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(signals) + 1}",
            f"No. Points: {len(t)}", "Variables:", "\t0\ttime\ttime"]
    head += [f"\t{k + 1}\tv({k})\tvoltage" for k in range(len(signals))]
    body = []
    for i in range(len(t)):
        body.append(f" {i}\t{t[i]:.15e}")
        body += [f"\t{s[i]:.15e}" for s in signals]
        body.append("")
    return "\n".join(head + ["Values:"] + body) + "\n"


F_WAVE = 6e9
T_WAVE = np.arange(1000) * (1 / F_WAVE / 50)
V_CLK = 0.6 + 0.5 * np.sin(2 * np.pi * F_WAVE * T_WAVE + 0.3)
V_SLOW = 0.6 + 0.5 * np.sin(2 * np.pi * 1e9 * T_WAVE + 0.3)


@pytest.fixture
def good_files(tmp_path):
    paths = {}
    for name, text in [("wr.txt", wrdata_text(T_WAVE, [V_CLK, V_SLOW])),
                       ("wr_names.txt", wrdata_text(T_WAVE, [V_CLK, V_SLOW], names=True)),
                       ("wave.raw", raw_text(T_WAVE, [V_CLK, V_SLOW]))]:
        paths[name] = tmp_path / name
        paths[name].write_text(text)
    return paths


@pytest.mark.parametrize("name", ["wr.txt", "wr_names.txt", "wave.raw"])
def test_read_good_files(good_files, name):
    t, v = read_waveform(good_files[name])
    assert t == pytest.approx(T_WAVE, rel=1e-8, abs=1e-20)     # wrdata keeps 9 digits
    assert v == pytest.approx(V_CLK, abs=1e-8)
    t2, v2 = read_waveform(good_files[name], column=2)
    assert v2 == pytest.approx(V_SLOW, abs=1e-8)
    assert freq_count(edges(t, v, 0.6)) == pytest.approx(F_WAVE, rel=1e-5)
    assert freq_count(edges(t2, v2, 0.6)) == pytest.approx(1e9, rel=1e-5)
    with pytest.raises(WaveformError):
        read_waveform(good_files[name], column=3)


def bad_files():
    """Bad waveform files, each the bytes of a file that must not give a figure."""
    wr = wrdata_text(T_WAVE, [V_CLK])
    raw = raw_text(T_WAVE, [V_CLK])
    wr_lines = wr.splitlines(keepends=True)
    wr2_lines = wrdata_text(T_WAVE, [V_CLK, V_SLOW]).splitlines(keepends=True)
    raw_lines = raw.splitlines(keepends=True)
    return {
        "zero bytes": b"",
        "blank lines": b"\n \n\n",
        "text garbage": b"Error: no such vector v(out)\nsimulation aborted\n",
        "one garbage word": b"hello\n",
        "binary garbage": bytes(range(256)) * 4,
        "odd column count": "".join(" ".join(l.split()[:3]) + "\n" for l in wr2_lines).encode(),
        "one column": "".join(l.split()[0] + "\n" for l in wr_lines).encode(),
        "truncated last line, cut mid-number": wr[:-9].encode(),
        "truncated last line, one column lost": ("".join(wr_lines[:-1])
                                                 + " ".join(wr_lines[-1].split()[:1]) + "\n").encode(),
        "garbled number": wr.replace("e-10", "x-10", 1).encode(),
        "nan value": ("".join(wr_lines[:5]) + f"{T_WAVE[5]: .8e}  nan \n"
                      + "".join(wr_lines[6:])).encode(),
        "one row": wr_lines[0].encode(),
        "time columns differ (single scale)": "".join(f"{a: .8e} {b: .8e} {c: .8e} {b: .8e}\n"
                                                      for a, b, c in zip(T_WAVE, V_CLK, V_SLOW)).encode(),
        "raw cut short at a point": "".join(raw_lines[:len(raw_lines) // 2]).encode(),
        "raw cut short mid-line": raw[:len(raw) // 2].encode(),
        "raw cut after the header": raw[:raw.index("Values:")].encode(),
        "raw with more values than points declared": raw.replace(f"No. Points: {len(T_WAVE)}", "No. Points: 10").encode(),
        "raw point numbers garbled": raw.replace("\n 7\t", "\n 9\t", 1).encode(),
        "raw binary": raw[:raw.index("Values:")].encode() + b"Binary:\n" + np.arange(8.0).tobytes(),
        "raw complex": raw.replace("Flags: real", "Flags: complex").encode(),
        "raw not transient": raw.replace("\t0\ttime\ttime", "\t0\tv-sweep\tvoltage").encode(),
        "raw two plots": (raw + raw).encode(),
    }


@pytest.mark.parametrize("name", list(bad_files()))
def test_bad_files_fail_and_give_no_figure(tmp_path, name):
    path = tmp_path / "bad"
    path.write_bytes(bad_files()[name])
    with pytest.raises(WaveformError):
        read_waveform(path)
    figure = None
    with pytest.raises(WaveformError):
        figure = freq_count(edges(*read_waveform(path), 0.6))
    assert figure is None


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="no such"):
        read_waveform(tmp_path / "absent.txt")


def test_error_messages_say_what_is_wrong(tmp_path):
    cases = {"zero bytes": "empty", "odd column count": "even number", "one column": "even number",
             "truncated last line, cut mid-number": "cut short",
             "truncated last line, one column lost": "columns",
             "raw cut short at a point": "cut short", "raw cut short mid-line": "cut short",
             "text garbage": "not a number", "raw binary": "ASCII"}
    files = bad_files()
    for name, words in cases.items():
        path = tmp_path / "bad"
        path.write_bytes(files[name])
        with pytest.raises(WaveformError, match=words):
            read_waveform(path)


# ---------------------------------------------------------------------------------------------
# lock_ppm: the lock figure of the loop bench


def _locked_train(f0, fref, n_ref, df):
    """Edges of an injection-locked clock: free-running at f0 + df between reference edges and
    realigned at each one (the sawtooth), ratio = f0 / fref edges a reference period."""
    ratio = round(f0 / fref)
    per = 1.0 / (f0 + df)
    return np.concatenate([k / fref + np.arange(ratio) * per for k in range(n_ref)])


def test_lock_ppm_reads_zero_for_a_locked_sawtooth():
    from model.measure import lock_ppm
    vco = _locked_train(6.0e9, 250e6, 40, df=2e6)
    ref = np.arange(40) / 250e6 + 1e-12              # the edges a picosecond after realignment
    assert abs(lock_ppm(vco, ref, 24)) < 0.01


def test_lock_ppm_reads_a_free_running_offset():
    from model.measure import lock_ppm
    vco = np.arange(24 * 40) / (6.0e9 * (1 + 100e-6))
    ref = np.arange(41) / 250e6 + 1e-12
    assert lock_ppm(vco, ref[:-2], 24) == pytest.approx(100, abs=2)


def test_lock_ppm_needs_the_window():
    from model.measure import lock_ppm
    with pytest.raises(WaveformError):
        lock_ppm(np.arange(10) / 6e9, np.arange(5) / 250e6 + 1e-12, 24)


# ---- class-C saturation margins ----

def test_sat_margins_pick_the_conducting_samples():
    vdd = 1.2
    # PMOS: vsg 0.5 > |vtp| 0.4 in the first two samples, off in the third (vsd would read -1)
    a = np.array([0.9, 0.8, 2.2])
    gp = np.array([0.7, 0.7, 1.2])
    # NMOS: vgs 0.5 > vtn 0.4 in the last two samples, off in the first
    b = np.array([-1.0, 0.3, 0.2])
    gn = np.array([0.2, 0.5, 0.5])
    sn = np.zeros(3)
    p, n = measure.sat_margins(vdd, a, b, gp, gn, sn, -0.4 * np.ones(3), 0.4 * np.ones(3))
    assert p == pytest.approx(min(0.3 - 0.1, 0.4 - 0.1))     # vsd - (vsg - |vtp|)
    assert n == pytest.approx(min(0.3 - 0.1, 0.2 - 0.1))     # vds - (vgs - vtn)


def test_sat_margins_device_never_on():
    p, n = measure.sat_margins(1.2, np.array([0.5, 0.6]), np.array([0.3, 0.4]),
                               np.array([1.2, 1.2]), np.array([0.0, 0.0]), np.zeros(2),
                               np.array([0.4, 0.4]), np.array([0.4, 0.4]))
    assert p == pytest.approx(0.6) and n == pytest.approx(0.3)
