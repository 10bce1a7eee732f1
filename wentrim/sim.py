# ======================================================================
# sim.py  one free run of the oscillator at a chosen code
# ======================================================================
import argparse
import os
import sys

from . import measure, oscillator
from .spice import CORNERS, Setup


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run Wentrim at one trim code.")
    parser.add_argument("--code", type=int, default=66)
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    options = parser.parse_args(argv)
    os.environ["WENTRIM_CORNER"] = options.corner
    setup = Setup.from_environment()
    circuit = oscillator.rig(options.code) + "\n.save v(clk) i(vidd)"
    data = setup.run(f"sim_code{options.code}", f"* wentrim at code {options.code}", circuit,
                     ["v(clk)", "i(vidd)"], 3e-6)
    times, clock = data["scale"], data["v(clk)"]
    period, duty = measure.period_and_duty(times, clock, setup.vdd() / 2,
                                           oscillator.SKIP_EDGES, oscillator.CYCLES)
    rises = measure.crossings(times, clock, setup.vdd() / 2, "rise")
    start, stop = rises[oscillator.SKIP_EDGES], rises[oscillator.SKIP_EDGES + oscillator.CYCLES]
    window = [i for i, t in enumerate(times) if start <= t <= stop]
    charge = sum((times[i + 1] - times[i]) * (data["i(vidd)"][i] + data["i(vidd)"][i + 1]) / 2
                 for i in window[:-1])
    print(f"corner {options.corner}, code {options.code}")
    print(f"frequency_mhz = {1e-6 / period:.5f}")
    print(f"error_pct = {oscillator.error_percent(1 / period):.3f}")
    print(f"duty_pct = {duty * 100:.2f}")
    print(f"idd_ua = {charge / (stop - start) * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
