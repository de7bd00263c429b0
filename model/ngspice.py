"""Run one ngspice deck at one corner, in a run folder of its own, and read what it printed.

A bench deck under benches/ is a plain ngspice deck that includes two files from its run folder:
`header.spice` (models, temperature, .param vdd) and `cells.spice` (the leaf blocks). Under
signoff these are $SIGNOFF_HEADER and $SIGNOFF_NETLIST; standalone they are written here for the
corner, from the kit under $PDK_ROOT and the files under analog/. One thread a run (num_threads=1).
"""
from __future__ import annotations

import atexit
import contextlib
import os
import re
import resource
import shutil
import subprocess
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ANALOG = ROOT / "analog"

# Corners: process, supply, temperature and passives (as in signoff/ditmo.limits.toml).
CORNERS = {
    "tt": dict(process="tt", vdd=1.2, temp=25, res="typ", cap="typ", hbt="typ"),
    "ss": dict(process="ss", vdd=1.14, temp=125, res="wcs", cap="wcs", hbt="wcs"),
    "ff": dict(process="ff", vdd=1.26, temp=-40, res="bcs", cap="bcs", hbt="bcs"),
}

# Leaf blocks, the cells of signoff/ditmo.toml, in the order a netlist lists them.
CELLS = ["coil_pair", "vco_core", "ref_buf_inj", "div2_cml", "div_tspc_812", "div_tspc_4",
         "bbpd", "bias_beta", "outbuf_cml"]


class SimError(RuntimeError):
    """A simulation that failed: a non-zero exit, an error line, or a missing figure."""


def pdk_models() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimError("PDK_ROOT is not set: the kit ihp-sg13g2 is needed")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not path.is_dir():
        raise SimError(f"no ihp-sg13g2 ngspice models under {path}")
    return path


def corner_header(corner: str, temp: float | None = None, vdd: float | None = None) -> str:
    """The header signoff writes for a corner (models, temperature, vdd), for standalone runs."""
    if corner not in CORNERS:
        raise SimError(f"unknown corner {corner!r}; corners are {', '.join(CORNERS)}")
    c = CORNERS[corner]
    m = pdk_models()
    t = c["temp"] if temp is None else temp
    v = c["vdd"] if vdd is None else vdd
    return "\n".join([
        f"* {corner} temp={t}",
        f".lib {m}/cornerMOSlv.lib mos_{c['process']}",
        f".lib {m}/cornerMOShv.lib mos_{c['process']}",
        f".lib {m}/cornerRES.lib res_{c['res']}",
        f".lib {m}/cornerCAP.lib cap_{c['cap']}",
        f".lib {m}/cornerHBT.lib hbt_{c['hbt']}",
        f".lib {m}/cornerDIO.lib dio_{c['process']}",
        f".include {m}/sg13g2_bondpad.lib",
        ".option seed=1",
        f".temp {t}",
        f".param vdd={v}",
        "",
    ])


def crossed_header(corner: str, temp: float | None, vdd: float | None, passives: str | None) -> str:
    """The corner's header with another supply and another resistor and capacitor corner."""
    return cross(corner_header(corner, temp=temp, vdd=vdd), passives=passives)


def cross(text: str, temp: float | None = None, vdd: float | None = None,
          passives: str | None = None) -> str:
    """A header (signoff's or corner_header's) at another temperature, supply or resistor and
    capacitor corner, the transistors kept."""
    edits = []
    if temp is not None:
        edits.append((r"(?m)^\.temp .*$", f".temp {temp:g}"))
    if vdd is not None:
        edits.append((r"(?m)^\.param vdd\s*=\s*\S+$", f".param vdd={vdd:g}"))
    if passives is not None:
        edits += [(r"cornerRES\.lib res_[a-z]+", f"cornerRES.lib res_{passives}"),
                  (r"cornerCAP\.lib cap_[a-z]+", f"cornerCAP.lib cap_{passives}")]
    for pattern, line in edits:
        text, n = re.subn(pattern, line, text)
        if n != 1:
            raise SimError(f"header: {n} lines match {pattern!r}, expected one")
    return text


def cells_netlist(cells: list[str] | None = None) -> str:
    """The leaf blocks' subcircuits: $SIGNOFF_NETLIST under signoff, else analog/*.sp."""
    env = os.environ.get("SIGNOFF_NETLIST")
    if env:
        return Path(env).read_text()
    parts = []
    for cell in CELLS if cells is None else cells:
        path = ANALOG / f"{cell}.sp"
        if path.exists():
            parts.append(path.read_text())
    return "\n".join(parts)


_local = threading.local()


@contextlib.contextmanager
def temperature(temp: float):
    """Runs started in this thread inside the block simulate at temp (deg C) instead of the
    header's own, unless a run names its temperature."""
    before = getattr(_local, "temp", None)
    _local.temp = float(temp)
    try:
        yield
    finally:
        _local.temp = before


def header_text(corner: str | None = None, temp: float | None = None) -> str:
    """$SIGNOFF_HEADER under signoff (with a temperature override), else the corner's own; the
    temperature of an enclosing temperature() block when temp is None."""
    if temp is None:
        temp = getattr(_local, "temp", None)
    env = os.environ.get("SIGNOFF_HEADER")
    if env and corner is None:
        text = Path(env).read_text()
        if temp is not None:
            text = re.sub(r"(?m)^\.temp .*$", f".temp {temp}", text)
        return text
    return corner_header(corner or os.environ.get("SIGNOFF_CORNER", "tt"), temp=temp)


def current_corner() -> str:
    return os.environ.get("SIGNOFF_CORNER", "tt")


def current_vdd() -> float:
    env = os.environ.get("SIGNOFF_VDD")
    return float(env) if env else CORNERS[current_corner()]["vdd"]


def current_temp() -> float:
    env = os.environ.get("SIGNOFF_TEMP")
    return float(env) if env else CORNERS[current_corner()]["temp"]


def spiceinit() -> str:
    """The kit's .spiceinit (OSDI models), one thread a run, and the project's root on the
    sourcepath so that decks include levels by their path in the project (benches/levels/vco.sp)."""
    src = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    return src.read_text() + (f"\nset num_threads=1\nset numdgt=15\n"
                              f"setcs sourcepath = ( $sourcepath {ROOT} )\n")


_ERROR = re.compile(r"^(?:Error|ERROR)\b|fatal|Simulation interrupted|timestep too small"
                    r"|singular matrix|could not find a valid modelname|unknown subckt|"
                    r"Transient op failed|doAnalyses: TRAN:", re.I | re.M)
_FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.M)


# a deck's own breakpoint: ngspice notes the stop, the paused analysis and the interruption (the
# first, from `run`, as "Too many iterations without convergence")
_STOPPED = re.compile(r"^\s*\d+: condition met: stop .*\n"
                      r"(?:doAnalyses: (?:pause requested|Too many iterations without convergence)"
                      r"\s*\n)?(?:\s*\n)?(?:run )?simulation interrupted\s*$", re.I | re.M)


def run(deck: str, workdir: Path, *, corner: str | None = None, temp: float | None = None,
        cells: list[str] | None = None, timeout_s: int = 3600, name: str = "deck",
        stops: int = 0) -> dict:
    """Write header.spice, cells.spice, .spiceinit and DECK into WORKDIR, run ngspice in batch.

    Returns the figures printed as 'name = number'. Raises SimError on any failure. stops: the
    deck's own `stop when` breakpoints; exactly that many "simulation interrupted" notes, each
    right after its "condition met: stop" line, are not failures.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "header.spice").write_text(header_text(corner, temp))
    (workdir / "cells.spice").write_text(cells_netlist(cells))
    (workdir / ".spiceinit").write_text(spiceinit())
    (workdir / f"{name}.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        # Not -b: in batch mode a deck with a .control block runs its analysis twice.
        proc = subprocess.run(["ngspice", f"{name}.sp"], cwd=workdir, env=env,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True,
                              timeout=timeout_s)
    except subprocess.TimeoutExpired as exc:
        raise SimError(f"{name}: ngspice timed out after {timeout_s} s in {workdir}") from exc
    log = proc.stdout + proc.stderr
    (workdir / f"{name}.log").write_text(log)
    if proc.returncode != 0:
        raise SimError(f"{name}: ngspice exited {proc.returncode}; see {workdir / (name + '.log')}")
    checked = log
    if stops:
        checked, n = _STOPPED.subn("", log)
        if n != stops:
            raise SimError(f"{name}: {n} of the deck's {stops} stops seen; see "
                           f"{workdir / (name + '.log')}")
    bad = _ERROR.search(checked)
    if bad:
        raise SimError(f"{name}: ngspice reported '{bad.group(0)}'; see {workdir / (name + '.log')}")
    return {k: float(v) for k, v in _FIGURE.findall(proc.stdout)}


def read_wrdata(path: Path) -> "tuple":
    """Columns of an ngspice wrdata file (time, value pairs): returns (time, [values...])."""
    import numpy as np
    from model.measure import WaveformError
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise WaveformError(f"{path}: empty or missing waveform file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise WaveformError(f"{path}: not a wrdata file ({exc})") from exc
    if data.shape[0] < 2 or data.shape[1] < 2 or data.shape[1] % 2:
        raise WaveformError(f"{path}: wrdata needs time/value column pairs, got shape {data.shape}")
    return data[:, 0], [data[:, i] for i in range(1, data.shape[1], 2)]


def run_folder(name: str) -> Path:
    """A run folder: $SIGNOFF_DIR/NAME under signoff, else build/runs/NAME."""
    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "runs"
    path = base / name
    if path.exists():
        shutil.rmtree(path)
    path.mkdir(parents=True)
    return path


def cpu_minutes() -> float:
    """CPU minutes of this process and of every child it has waited for (ngspice, Icarus)."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime) / 60


def report_cpu_minutes(bench: str, corner: str | None = None) -> None:
    """At exit, print this bench's CPU minutes on a comment line, which .ci/run adds up."""
    corner = corner or current_corner()
    atexit.register(lambda: print(f"# cpu_minutes {bench} {corner}: {cpu_minutes():.1f}",
                                  flush=True))
