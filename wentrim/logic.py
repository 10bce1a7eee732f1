# ======================================================================
# logic.py  trim-search testbench and reset test in Icarus
# ======================================================================
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ["rtl/trim_search.sv"]

# ----------------------------------------------------------------------
# Runs and the figure each one prints
# ----------------------------------------------------------------------

RUNS = [
    ("trim_search_tb", ["benches/osc_model.sv", *RTL, "benches/trim_search_tb.sv"], "failures"),
    ("trim_search_reset_tb", [*RTL, "benches/trim_search_reset_tb.sv"], "unknown_outputs"),
]


class LogicError(RuntimeError):
    pass


def read_figure(text, name):
    """Return N from the single line 'logic.NAME = N' of a bench's output."""
    prefix = f"logic.{name}"
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(prefix)]
    if not lines:
        raise LogicError(f"no line {prefix} in the output")
    if len(lines) > 1:
        raise LogicError(f"{len(lines)} lines {prefix} in the output")
    found = re.fullmatch(rf"{re.escape(prefix)} = (\d+)", lines[0])
    if not found:
        raise LogicError(f"unreadable line: {lines[0]!r}")
    return int(found.group(1))


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not on PATH")
    return path


def run(command, log):
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise LogicError(f"{Path(command[0]).name} exited with {done.returncode}, see {log}")
    return done.stdout


def simulate(folder, top, sources, name):
    compiled = folder / f"{top}.vvp"
    run([tool("iverilog"), "-g2012", "-o", str(compiled), *sources], folder / f"{top}.compile.log")
    output = run([tool("vvp"), "-n", str(compiled)], folder / f"{top}.log")
    for line in output.splitlines():
        if " = " not in line:
            print(line)
    return read_figure(output, name)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    status = 0
    for top, sources, name in RUNS:
        try:
            value = simulate(folder, top, sources, name)
        except LogicError as error:
            print(f"{top}: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{name} = {value}")
    return status


if __name__ == "__main__":
    sys.exit(main())
