#!/usr/bin/env python3
# =============================================================================
# run_flow.py  trim_search through the kit's OpenROAD flow
# =============================================================================
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
ROOT = FLOW_DIR.parent
DESIGN = "trim_search"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
CORES = 2
NUMBER = re.compile(r"[-+]?\d+(\.\d+)?")

# The violations figure adds these counts of the final report (6_finish.rpt)
# to the DRC entries that detailed routing leaves (5_route_drc.rpt).
FINAL_COUNTS = (
    "max slew violation count",
    "max fanout violation count",
    "max cap violation count",
    "setup violation count",
    "hold violation count",
)


class ReportError(Exception):
    pass


# -----------------------------------------------------------------------------
# Report reading
# -----------------------------------------------------------------------------

def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text()


def corner_slacks(path):
    """Worst of setup and hold slack for each corner, in ns."""
    text = read_report(path)
    slacks = {}
    for corner in CORNERS:
        checks = []
        for check in ("setup", "hold"):
            found = re.findall(rf"^corner {corner} {check} (\S+)\s*$", text, re.M)
            if len(found) != 1 or not NUMBER.fullmatch(found[0]):
                raise ReportError(f"{path}: no single readable {check} slack for corner {corner}")
            checks.append(float(found[0]))
        slacks[corner] = min(checks)
    return slacks


def route_violations(path):
    """Violations left by the detailed router; an empty report means none."""
    text = read_report(path)
    if not text.strip():
        return 0
    count = len(re.findall(r"^\s*violation type:", text, re.M))
    if count == 0:
        raise ReportError(f"{path}: text but no violation entries")
    return count


def final_violations(path):
    text = read_report(path)
    total = 0
    for label in FINAL_COUNTS:
        found = re.findall(rf"^{label} (\d+)\s*$", text, re.M)
        if len(found) != 1:
            raise ReportError(f"{path}: no single line '{label} N'")
        total += int(found[0])
    return total


def figures(reports):
    reports = Path(reports)
    slacks = corner_slacks(reports / "6_finish_corners.rpt")
    violations = (route_violations(reports / "5_route_drc.rpt")
                  + final_violations(reports / "6_finish.rpt"))
    return {
        "slack_slow_ns": slacks["slow"],
        "slack_fast_ns": slacks["fast"],
        "violations": violations,
    }


# -----------------------------------------------------------------------------
# Flow run
# -----------------------------------------------------------------------------

def work_home():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    if signoff_dir:
        return Path(signoff_dir).resolve() / "orfs"
    return ROOT / "build" / "flow"


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise RuntimeError("FLOW_HOME does not point at the ORFS flow folder")
    if not os.environ.get("PDK_ROOT"):
        raise RuntimeError("PDK_ROOT is not set")
    rtl = ROOT / "rtl" / f"{DESIGN}.sv"
    if not rtl.is_file():
        raise RuntimeError(f"missing RTL {rtl}")

    # The run starts in an empty WORK_HOME, because ORFS keeps results of
    # an earlier run whose inputs look older than its outputs.
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    command = [
        "make", "--no-print-directory",
        "-f", str(Path(flow_home) / "Makefile"),
        f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
        f"WORK_HOME={work}",
        f"NUM_CORES={CORES}",
        "finish",
    ]
    # Sign-off runs under the project's make -j, whose job flags would pass
    # down to the flow. Some of its results (2_1_floorplan.sdc) are made as
    # a side effect of another target, so in parallel make stops on "no rule"
    # for them. The flow runs serially; NUM_CORES sets the tools' threads.
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    log_path = work / "flow.log"
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT,
                                env=environment)
    if result.returncode != 0:
        tail = log_path.read_text().splitlines()[-30:]
        raise RuntimeError(f"flow failed (exit {result.returncode}), log {log_path}:\n"
                           + "\n".join(tail))


def main():
    work = work_home()
    start = time.monotonic()
    try:
        run_flow(work)
    except RuntimeError as error:
        print(error, file=sys.stderr)
        return 1
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow run in {work}: wall {wall:.0f} s, CPU {usage.ru_utime + usage.ru_stime:.0f} s")

    try:
        values = figures(work / "reports" / PLATFORM / DESIGN / "base")
    except ReportError as error:
        print(error, file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
