# ======================================================================
# steps.py  trim steps from the dac bench currents
# ======================================================================
import os
import re
import sys
from pathlib import Path

from . import measure

CODES = 128
BOUNDARIES = (31, 63, 95)


def read_currents(path):
    path = Path(path)
    if not path.exists():
        raise measure.MeasureError(f"no file {path}")
    currents = []
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        found = re.fullmatch(r"\s*current\s*=\s*([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)\s*", line)
        if not found:
            raise measure.MeasureError(f"unreadable line: {line!r}")
        currents.append(abs(float(found.group(1))))
    if len(currents) != CODES:
        raise measure.MeasureError(f"{len(currents)} codes in {path}, {CODES} expected")
    return currents


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    currents = read_currents(folder / "dac_currents.txt")
    steps = measure.steps_percent(currents)
    low = min(range(len(steps)), key=lambda k: steps[k])
    high = max(range(len(steps)), key=lambda k: steps[k])
    print(f"smallest at code {low}, largest at code {high}")
    print(f"current_code0_ua = {currents[0] * 1e6:.4f}")
    print(f"current_code127_ua = {currents[-1] * 1e6:.4f}")
    for code in BOUNDARIES:
        print(f"step_{code}_pct = {steps[code]:.4f}")
    print(f"step_min_pct = {steps[low]:.4f}")
    print(f"step_max_pct = {steps[high]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
