#!/usr/bin/env python3
# ======================================================================
# plots.py  datasheet curves from a sign-off run
# ======================================================================
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from wentrim import measure, steps  # noqa: E402

CORNERS = ("slow", "tt", "fast")
COLOURS = {"slow": "tab:blue", "tt": "tab:green", "fast": "tab:red"}
POINT = re.compile(r"^point ([0-9.]+) V (-?[0-9]+) C: ([-+][0-9.]+) %$", re.M)


def corner_folder(spec, bench, corner):
    """The run folder of a bench at a corner, without supply or temperature points."""
    folder = spec / bench / corner
    if not folder.is_dir():
        raise SystemExit(f"no run folder {folder}")
    return folder


def figure(title, xlabel, ylabel):
    fig, axes = plt.subplots(figsize=(5.2, 3.4), dpi=110)
    axes.set_title(title, fontsize=10)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, alpha=0.3)
    return fig, axes


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print(f"wrote {path}")


# ----------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------

def code_curves(spec, out, label):
    currents = {corner: steps.read_currents(corner_folder(spec, "dac", corner) / "dac_currents.txt")
                for corner in CORNERS}

    fig, axes = figure(f"Charge current against code ({label})", "TRIM code", "I / I(64)")
    for corner, values in currents.items():
        axes.plot(range(128), [value / values[64] for value in values], color=COLOURS[corner],
                  label=corner)
    axes.legend()
    save(fig, out / "code.png")

    fig, axes = figure(f"Step between adjacent codes ({label})", "lower code", "step (%)")
    for corner, values in currents.items():
        axes.plot(range(127), measure.steps_percent(values), ".", markersize=3,
                  color=COLOURS[corner], label=corner)
    axes.axhline(0.4, color="black", linewidth=0.8)
    axes.axhline(0.1, color="black", linewidth=0.8)
    axes.legend()
    save(fig, out / "steps.png")


def drift_curves(spec, out, label):
    fig, axes = figure(f"Error after trim ({label})", "temperature (C)",
                       "error (%)")
    for corner in CORNERS:
        log = (corner_folder(spec, "drift", corner) / "command.log").read_text()
        points = [(float(vdd), int(temp), float(error)) for vdd, temp, error in POINT.findall(log)]
        if len(points) != 9:
            raise SystemExit(f"drift at {corner}: {len(points)} points, 9 expected")
        for vdd, style in ((1.08, ":"), (1.2, "-"), (1.32, "--")):
            line = sorted((temp, error) for v, temp, error in points if v == vdd)
            axes.plot(*zip(*line), style, marker="o", markersize=3, color=COLOURS[corner],
                      label=f"{corner}, {vdd} V" if vdd == 1.2 else None)
    axes.axhline(3, color="black", linewidth=0.8)
    axes.axhline(-3, color="black", linewidth=0.8)
    axes.legend(fontsize=8)
    save(fig, out / "drift.png")


def startup_curves(spec, out, label):
    fig, axes = plt.subplots(3, 1, sharex=True, figsize=(5.2, 4.6), dpi=110)
    axes[0].set_title(f"Start-up after EN ({label})", fontsize=10)
    for row, corner in enumerate(CORNERS):
        path = corner_folder(spec, "startup", corner) / "startup_wave.txt"
        rows = [line.split() for line in path.read_text().splitlines()[1:] if line.strip()]
        if not rows:
            raise SystemExit(f"no samples in {path}")
        time_us = [float(row[0]) * 1e6 for row in rows]
        for column, name in ((2, "CLK"), (3, "IA"), (4, "IB")):
            axes[row].plot(time_us, [float(r[column]) for r in rows], linewidth=0.8, label=name)
        axes[row].set_ylabel(f"{corner} (V)")
        axes[row].grid(True, alpha=0.3)
    axes[0].legend(fontsize=7, ncol=3)
    axes[-1].set_xlabel("time (us)")
    save(fig, out / "startup.png")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--spec", default=str(ROOT / "build/signoff/wentrim/spec"),
                        help="the spec folder of a sign-off run")
    parser.add_argument("--label", required=True, help="the run named on every plot")
    parser.add_argument("--out", default=str(ROOT / "doc/plots"))
    args = parser.parse_args()
    spec, out = Path(args.spec), Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    code_curves(spec, out, args.label)
    drift_curves(spec, out, args.label)
    startup_curves(spec, out, args.label)
    return 0


if __name__ == "__main__":
    sys.exit(main())
