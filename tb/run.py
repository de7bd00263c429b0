"""The logic bench for signoff: runs the cocotb tests (make -C tb) and prints `failures = N`.

A failing test is a figure (failures > 0). A listed miss (below) is a case that fails and stays in,
with its row on signoff/pending; any other failing case, or a build or simulation that gives no
readable results file, exits non-zero.
"""
from __future__ import annotations

import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import ngspice  # noqa: E402
RESULTS = ROOT / "build" / "tb" / "results.xml"

# listed misses: case -> its row on signoff/pending
LISTED: dict[str, str] = {
    # model/fit_tt.json of 80e93b5: one move (49 to 48, not undone) in 256 us of steady state;
    # one fine DTC code is 0.56 MHz of df after one skipped pulse, so the dead zone's edge sits
    # where the DTC's grid puts it
    "ctrl.test_ctrl.test_track_steady_no_toggle": "review_R26_skip",
    # model/fit_tt.json of 80e93b5: the tank 30 MHz faster from step 2 locks at split 121,
    # beyond the case's 118
    "ctrl.test_ctrl.test_acquire_moves_coarse": "review_C2_fine_rail",
}


def main() -> int:
    ngspice.report_cpu_minutes("logic", "-")
    if RESULTS.exists():
        RESULTS.unlink()
    proc = subprocess.run(["make", "-C", str(ROOT / "tb")], capture_output=True, text=True)
    sys.stdout.write(proc.stdout[-3000:])
    try:
        cases = list(ET.parse(RESULTS).getroot().iter("testcase"))
    except (OSError, ET.ParseError) as exc:
        print(f"logic bench: no readable results ({exc}); make exited {proc.returncode}",
              file=sys.stderr)
        sys.stderr.write(proc.stderr[-3000:])
        return 1
    if not cases:
        print("logic bench: the results file holds no test case", file=sys.stderr)
        return 1
    failed = [f"{c.get('classname', '')}.{c.get('name', '')}" for c in cases
              if c.find("failure") is not None or c.find("error") is not None]
    for name in failed:
        print(f"failed: {name}" + (f" (listed miss, {LISTED[name]})" if name in LISTED else ""))
    print(f"tests = {len(cases)}")
    print(f"failures = {len(failed)}")
    unlisted = [n for n in failed if n not in LISTED]
    if unlisted:
        print(f"logic bench: {len(unlisted)} failing case(s) not listed: {', '.join(unlisted)}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
