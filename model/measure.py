"""Measurements on simulated edge trains and waveform files.

Every function here is pure and uses numpy only. Edge times are in seconds, frequencies in hertz.
A waveform or an edge train that cannot give an honest figure raises WaveformError: no figure is
ever made from an empty, garbled, truncated or disordered input.

Definitions: the time-interval error (TIE) of edge n is t_n - (n / f0 + t0); deterministic
jitter is its peak-to-peak over the window; the reference spur is the single sideband of the
phase modulation phi = 2 pi f0 TIE at the offset.
"""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform file that is empty, garbled or holds too few edges: no figure is made from it."""


# ---------------------------------------------------------------------------------------------
# Input checks shared by the measurements


def _edge_array(edge_times) -> np.ndarray:
    """The edge times as a float array; WaveformError unless >= 2, finite and strictly increasing."""
    t = np.asarray(edge_times, dtype=float)
    if t.ndim != 1:
        raise WaveformError(f"edge times must be one-dimensional, got shape {t.shape}")
    if t.size < 2:
        raise WaveformError(f"{t.size} edge(s): at least 2 are needed")
    if not np.all(np.isfinite(t)):
        raise WaveformError("edge times hold NaN or infinite values")
    steps = np.diff(t)
    if np.any(steps <= 0):
        n = int(np.argmax(steps <= 0))
        raise WaveformError(f"edge times are not strictly increasing: edge {n + 1} at {t[n + 1]!r} s "
                            f"is not after edge {n} at {t[n]!r} s (swapped or repeated edges)")
    return t


def _positive(name: str, x: float) -> float:
    """X as a float; ValueError unless finite and > 0."""
    x = float(x)
    if not (math.isfinite(x) and x > 0):
        raise ValueError(f"{name} must be finite and > 0, got {x!r}")
    return x


# ---------------------------------------------------------------------------------------------
# Edges from a waveform


def edges(t, v, level: float, rising: bool = True) -> np.ndarray:
    """Times at which v crosses `level`, by linear interpolation between the two samples around it.

    A rising edge is a step with v[i] < level <= v[i+1]; a falling edge one with
    v[i] > level >= v[i+1]. Its time is

        t_edge = t[i] + (level - v[i]) / (v[i+1] - v[i]) * (t[i+1] - t[i]).

    There is no hysteresis: the waveform is a simulated one, and noise near the level would count
    as extra edges. The result is strictly increasing. Raises WaveformError if t and v are empty,
    of unequal length, not one-dimensional or not finite, if t is not strictly increasing, or if
    fewer than 2 edges are found.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise WaveformError(f"time and value must be one-dimensional, got shapes {t.shape}, {v.shape}")
    if t.size == 0 or v.size == 0:
        raise WaveformError("empty waveform")
    if t.size != v.size:
        raise WaveformError(f"time has {t.size} samples, value has {v.size}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise WaveformError("waveform holds NaN or infinite samples")
    if not math.isfinite(float(level)):
        raise ValueError(f"level must be finite, got {level!r}")
    if np.any(np.diff(t) <= 0):
        n = int(np.argmax(np.diff(t) <= 0))
        raise WaveformError(f"time is not strictly increasing at sample {n + 1} ({t[n + 1]!r} s)")
    a, b = v[:-1], v[1:]
    if rising:
        i = np.flatnonzero((a < level) & (b >= level))
    else:
        i = np.flatnonzero((a > level) & (b <= level))
    if i.size < 2:
        kind = "rising" if rising else "falling"
        raise WaveformError(f"{i.size} {kind} edge(s) through {level!r}: at least 2 are needed")
    t_edge = t[i] + (level - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i])
    return _edge_array(t_edge)


# ---------------------------------------------------------------------------------------------
# Waveform files


def read_waveform(path, column: int = 1) -> tuple[np.ndarray, np.ndarray]:
    """(t, v) of one signal from an ngspice wrdata file or an ngspice ascii raw file.

    `column` numbers the signals as they were written, 1 for the first after the time scale:
    in a wrdata file (columns time value [time value ...]) signal k is the pair of file columns
    2k-2 (time) and 2k-1 (value); in a raw file it is variable k (variable 0 is time).

    wrdata: an optional first line of names (`set wr_vecnames`, time in every other column); every
    row must hold the same even number of columns, every time column must equal the first, and the
    file must end with a line end. `set wr_singlescale` files are not read (no time/value pairs).
    Raw: `write` with `set filetype=ascii`, one real transient plot (variable 0 named time);
    binary, complex and several-plot files are refused.

    Raises WaveformError, saying what is wrong, for a missing, empty, truncated or garbled file,
    for a signal or time value that is not finite, and for a column that the file does not hold.
    Whether time increases is left to edges().
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    data = path.read_bytes()
    if not data.strip():
        raise WaveformError(f"{path}: empty waveform file")
    try:
        text = data.decode("ascii")
    except UnicodeDecodeError as exc:
        raise WaveformError(f"{path}: not a text waveform file (byte {exc.start} is not ASCII; "
                            f"a binary raw file needs `set filetype=ascii`)") from exc
    if not text.endswith("\n"):
        raise WaveformError(f"{path}: the last line has no line end: the file was cut short")
    if text.lstrip().startswith("Title:"):
        t, v = _read_raw_ascii(path, text, column)
    else:
        t, v = _read_wrdata(path, text, column)
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise WaveformError(f"{path}: signal {column} holds NaN or infinite values")
    return t, v


def _floats(path: Path, tokens: list[str], where: str) -> np.ndarray:
    """The tokens as floats; WaveformError naming the first that is not a number."""
    try:
        return np.array(tokens, dtype=float)
    except ValueError:
        for tok in tokens:
            try:
                float(tok)
            except ValueError:
                raise WaveformError(f"{path}: {where}: {tok[:40]!r} is not a number") from None
        raise WaveformError(f"{path}: {where}: not all numbers") from None


def _read_wrdata(path: Path, text: str, column: int) -> tuple[np.ndarray, np.ndarray]:
    """(t, v) of signal `column` of a wrdata table (time value pairs); see read_waveform."""
    rows = [(n + 1, line) for n, line in enumerate(text.splitlines()) if line.strip()]
    header = None
    names = rows[0][1].split()
    if len(names) >= 2 and all(name.lower() == "time" for name in names[0::2]):
        header, rows = rows[0], rows[1:]                 # `set wr_vecnames`: time v1 time v2 ...
    if not rows:
        raise WaveformError(f"{path}: no data rows (not a wrdata file)")
    first = rows[0][1].split()
    _floats(path, first, f"line {rows[0][0]} (not a wrdata file)")
    ncol = len(first)
    if ncol < 2 or ncol % 2:
        raise WaveformError(f"{path}: line {rows[0][0]} has {ncol} columns; wrdata writes "
                            f"time/value pairs, an even number")
    counts = np.array([len(line.split()) for _, line in rows])
    if np.any(counts != ncol):
        bad = int(np.argmax(counts != ncol))
        raise WaveformError(f"{path}: line {rows[bad][0]} has {counts[bad]} columns, the first row "
                            f"{ncol} (truncated or garbled line)")
    if header is not None and len(header[1].split()) != ncol:
        raise WaveformError(f"{path}: the names on line {header[0]} are {len(header[1].split())}, "
                            f"the columns {ncol}")
    if len(rows) < 2:
        raise WaveformError(f"{path}: one data row: a waveform needs at least 2")
    body = text if header is None else text.split("\n", header[0])[-1]
    table = _floats(path, body.split(), "data").reshape(len(rows), ncol)
    for k in range(2, ncol, 2):
        if not np.array_equal(table[:, k], table[:, 0]):
            raise WaveformError(f"{path}: column {k + 1} is not the time scale of column 1 "
                                f"(wr_singlescale or garbled file)")
    nsig = ncol // 2
    if not 1 <= column <= nsig:
        raise WaveformError(f"{path}: holds {nsig} signal(s); signal {column} was asked for")
    return table[:, 2 * column - 2].copy(), table[:, 2 * column - 1].copy()


def _read_raw_ascii(path: Path, text: str, column: int) -> tuple[np.ndarray, np.ndarray]:
    """(t, v) of variable `column` of an ngspice ascii raw file; see read_waveform."""
    plots = text.count("\nTitle:") + (1 if text.lstrip().startswith("Title:") else 0)
    if plots != 1:
        raise WaveformError(f"{path}: holds {plots} plots; write one transient plot a file")
    if "\nBinary:" in text:
        raise WaveformError(f"{path}: a binary raw file; write it with `set filetype=ascii`")
    head, sep, body = text.partition("\nValues:\n")
    if not sep:
        raise WaveformError(f"{path}: raw file without a `Values:` section (cut short or garbled)")
    fields: dict[str, str] = {}
    lines = head.splitlines()
    for n, line in enumerate(lines):
        key, colon, value = line.partition(":")
        if colon and not line.startswith((" ", "\t")):
            fields[key.strip()] = value.strip()
            if key.strip() == "Variables":
                var_lines = lines[n + 1:]
                break
    else:
        raise WaveformError(f"{path}: raw file without a `Variables:` list")
    try:
        nvar = int(fields["No. Variables"])
        npts = int(fields["No. Points"])
    except (KeyError, ValueError) as exc:
        raise WaveformError(f"{path}: raw header lacks a readable `No. Variables` or `No. Points`") from exc
    if "complex" in fields.get("Flags", "").lower():
        raise WaveformError(f"{path}: complex raw data; a transient waveform is real")
    variables = [line.split() for line in var_lines if line.strip()]
    if len(variables) != nvar or any(len(var) < 3 or var[0] != str(k) for k, var in enumerate(variables)):
        raise WaveformError(f"{path}: the variable list does not hold the {nvar} variables declared")
    if variables[0][1].lower() != "time":
        raise WaveformError(f"{path}: variable 0 is {variables[0][1]!r}, not time: not a transient")
    if npts < 2:
        raise WaveformError(f"{path}: {npts} point(s): a waveform needs at least 2")
    values = _floats(path, body.split(), "values")
    per_point = nvar + 1                                  # the point index, then each variable
    if values.size < npts * per_point:
        got = values.size // per_point
        raise WaveformError(f"{path}: raw file cut short: {got} of {npts} points "
                            f"({values.size} of {npts * per_point} numbers)")
    if values.size > npts * per_point:
        raise WaveformError(f"{path}: {values.size} numbers after `Values:`, more than the "
                            f"{npts} points x {per_point} declared (garbled)")
    table = values.reshape(npts, per_point)
    if not np.array_equal(table[:, 0], np.arange(npts)):
        bad = int(np.argmax(table[:, 0] != np.arange(npts)))
        raise WaveformError(f"{path}: point {bad} is numbered {table[bad, 0]!r} (garbled)")
    if not 1 <= column < nvar:
        raise WaveformError(f"{path}: holds {nvar - 1} signal(s); signal {column} was asked for")
    return table[:, 1].copy(), table[:, 1 + column].copy()


# ---------------------------------------------------------------------------------------------
# Frequency, time-interval error, deterministic jitter


def freq_count(edge_times) -> float:
    """Mean frequency of an edge train from its first and last edge and the count of edges:

        f = (N - 1) / (t[N-1] - t[0])

    Raises WaveformError for fewer than 2 edges or non-increasing times.
    """
    t = _edge_array(edge_times)
    return (t.size - 1) / (t[-1] - t[0])


def tie(edge_times, f0: float, t0: float | None = None) -> np.ndarray:
    """Time-interval error of each edge against an ideal clock at f0:

        TIE[n] = t[n] - (n / f0 + t0),     n = 0 .. N-1

    With t0 None, t0 is fitted as the mean of t[n] - n / f0, so the TIE has zero mean. A positive
    TIE is a late edge. Raises WaveformError for fewer than 2 edges or times that are not strictly
    increasing (a swapped or repeated edge); ValueError for f0 not > 0.
    """
    return _tie(_edge_array(edge_times), _positive("f0", f0), t0)


def _tie(t: np.ndarray, f0: float, t0: float | None = None) -> np.ndarray:
    """The TIE equation of tie() on edge times already checked."""
    ideal = np.arange(t.size) / f0
    if t0 is None:
        t0 = float(np.mean(t - ideal))                # fitted: the TIE has zero mean
    return t - (ideal + t0)


def dj_pp(edge_times, f0: float) -> float:
    """Deterministic jitter: the peak-to-peak of the TIE against f0 over the whole window,

        DJpp = max(TIE) - min(TIE).

    No trend is removed: an edge train whose mean frequency is not f0 reads as a ramp, as it
    should for a clock that is meant to be locked at f0. The window is the caller's. Raises
    WaveformError for fewer than 2 edges or non-increasing times.
    """
    t = _edge_array(edge_times)
    e = _tie(t, _positive("f0", f0))
    return float(np.max(e) - np.min(e))


def lock_ppm(vco_edges, ref_edges, ratio: int, n_ref: int = 20) -> float:
    """Mean frequency error of a clock meant to run at ratio x fref, in ppm, over the last n_ref
    reference periods, read at the same place in each reference period so that the sawtooth of
    an injection-locked clock cancels:

        a = first VCO edge after reference edge K - n_ref,  b = first VCO edge after edge K,
        f = (count of VCO edges from a to b) / (t_b - t_a),
        ppm = (f / (ratio x fref) - 1) x 1e6,  fref from the same reference edges.

    A locked clock reads 0 (exactly ratio x n_ref edges in exactly n_ref reference periods).
    Raises WaveformError when the window is not covered by both edge trains.
    """
    v = _edge_array(vco_edges)
    r = _edge_array(ref_edges)
    if r.size < n_ref + 1:
        raise WaveformError(f"lock_ppm needs {n_ref + 1} reference edges, got {r.size}")
    ia = int(np.searchsorted(v, r[-1 - n_ref]))
    ib = int(np.searchsorted(v, r[-1]))
    if ib >= v.size or ia >= ib:
        raise WaveformError("lock_ppm: the VCO edges do not cover the last reference periods")
    f = (ib - ia) / (v[ib] - v[ia])
    fref = n_ref / (r[-1] - r[-1 - n_ref])
    return (f / (ratio * fref) - 1.0) * 1e6


# ---------------------------------------------------------------------------------------------
# Spur


def spur_dbc(edge_times, f0: float, f_offset: float) -> float:
    """Single-sideband spur at f_offset from the carrier f0, in dBc, from the edge-time error.

    Definition. The TIE sequence x[n] (one sample a VCO edge, i.e. sampled at rate f0) is a phase
    modulation phi[n] = 2 pi f0 x[n]. For small modulation phi(t) = phi_p cos(2 pi f_offset t + a)
    each sideband is J1(phi_p) / J0(phi_p) ~ phi_p / 2 of the carrier, so

        spur = 20 log10(phi_p / 2) dBc.

    phi_p is read by a coherent single-bin DFT at exactly f_offset:

        phi_p = | (2 / L) sum_{n=0}^{L-1} phi[n] exp(-j 2 pi (f_offset / f0) n) |

    over the first L edges, L = P f0 / f_offset the longest whole number P of modulation periods
    that is a whole number of edges and fits in the train (24 edges a period at 6.0 GHz and
    250 MHz). The mean and the least-squares linear trend of phi over those L edges are removed
    first, so a small frequency error of the train does not leak into the bin. The fitted trend also
    takes up to about 6 / (pi P)^2 of phi_p with it: 5e-4 dB at 100 periods, 0.05 dB at 10, several
    dB at 1 period, so give it tens of periods.

    Raises WaveformError for fewer than 2 edges, non-increasing times or a train shorter than one
    modulation period; ValueError unless 0 < f_offset < f0 / 2 and some whole number of periods is
    a whole number of edges.
    """
    t = _edge_array(edge_times)
    f0 = _positive("f0", f0)
    f_offset = _positive("f_offset", f_offset)
    if f_offset >= f0 / 2:
        raise ValueError(f"f_offset {f_offset!r} Hz is not below f0 / 2 = {f0 / 2!r} Hz, the Nyquist "
                         f"frequency of one sample an edge")
    edges_per_period = f0 / f_offset
    periods = int(t.size / edges_per_period + 1e-9)
    if periods < 1:
        raise WaveformError(f"{t.size} edges: shorter than one modulation period "
                            f"({edges_per_period:g} edges)")
    for p in range(periods, 0, -1):
        length = p * edges_per_period
        if abs(length - round(length)) < 1e-6:
            break
    else:
        raise ValueError(f"no whole number of periods of {f_offset!r} Hz is a whole number of edges "
                         f"of {f0!r} Hz within {t.size} edges")
    n = np.arange(int(round(length)))
    phi = 2 * np.pi * f0 * _tie(t[:n.size], f0)           # phase error, rad, one sample an edge
    phi = phi - np.polyval(np.polyfit(n, phi, 1), n)      # remove mean and linear trend
    phi_p = abs(2 / n.size * np.sum(phi * np.exp(-2j * np.pi * (f_offset / f0) * n)))
    if phi_p == 0:
        return -math.inf
    return 20 * math.log10(phi_p / 2)


# ---------------------------------------------------------------------------------------------
# Corners


def worst_corner(values: dict, bigger_is_worse: bool = True) -> tuple:
    """(corner, value) of the worst figure in {corner: value}.

    Worst is the largest value when bigger_is_worse, else the smallest. A NaN value (a figure that
    could not be measured) is worse than any number. Ties go to the corner whose name sorts first
    (str order), so the pick does not depend on the order of the mapping. Raises ValueError for an
    empty mapping.
    """
    if not values:
        raise ValueError("no corners to pick the worst from")

    def badness(item):
        corner, value = item
        value = float(value)
        if math.isnan(value):
            return (0, 0.0, str(corner))
        return (1, -value if bigger_is_worse else value, str(corner))

    corner, value = min(values.items(), key=badness)
    return corner, value


# ---------------------------------------------------------------------------------------------
# Class-C devices


def sat_margins(vdd: float, a, b, gp, gn, sn, vtp, vtn) -> tuple[float, float]:
    """Least saturation margin (V) of one class-C core's PMOS and NMOS while each conducts.

    The PMOS (source vdd, gate gp, drain a) keeps vsd - (vsg - |vtp|); the NMOS (source sn, gate
    gn, drain b) keeps vds - (vgs - vtn). Samples where a device is off do not count; a device
    that never conducts returns its least vsd or vds. All arguments but vdd are arrays of the same
    samples; vtp may be given signed.
    """
    a, b, gp, gn, sn = (np.asarray(x, dtype=float) for x in (a, b, gp, gn, sn))
    vtp, vtn = np.abs(np.asarray(vtp, dtype=float)), np.asarray(vtn, dtype=float)
    vsg, vsd = vdd - gp, vdd - a
    on = vsg > vtp
    p = np.min(vsd[on] - (vsg[on] - vtp[on])) if on.any() else np.min(vsd)
    vgs, vds = gn - sn, b - sn
    on = vgs > vtn
    n = np.min(vds[on] - (vgs[on] - vtn[on])) if on.any() else np.min(vds)
    return float(p), float(n)
