# ======================================================================
# modelrecords.py  temperature sweep and trim yield from the model
# ======================================================================
import argparse
import sys
import time
from pathlib import Path

import numpy

from . import model
from .modelbench import Corner
from .spice import ROOT, Setup, SimulationError, own_header

EXTRACTED = ROOT / "build/extracted/vtoi_reduced.spice"
RECORDS = ROOT / "build/records"
TEMPERATURES = tuple(range(-40, 126, 5))
WINDOW_PCT = 0.5
DRAWS = 1000
SEED = 1

# Block mismatch, sigma at tt (signoff sim of the matching and comp
# benches, ten fixed-seed samples of the extracted core)
OTA_OFFSET_MV = 0.39
COMPARATOR_THRESHOLD_MV = 0.68
MIRROR_ERROR_PCT = 0.34
BIAS_GOOD_SHARE_PCT = 0.019

# Sensitivities of f (architecture, section 4.6)
OTA_PCT_PER_MV = 0.4
COMPARATOR_PCT_PER_MV = 0.2


def setup_for(corner, folder, vdd=1.2, temp=27):
    """Own setup on the reduced extraction of the drawn core, as sign-off simulates it."""
    if not EXTRACTED.exists():
        raise SimulationError(f"no {EXTRACTED.relative_to(ROOT)}: run make extracted first")
    header = own_header(corner) + "\n.option reltol=1e-4 rshunt=1e12"
    cells = [EXTRACTED] + [ROOT / f"spice/{cell}.spice" for cell in ("ramp", "comp", "latch")]
    netlist = "\n".join(f".include {path}" for path in cells)
    return Setup(header, netlist, folder).at(vdd=vdd, temp=temp)


# ----------------------------------------------------------------------
# Temperature sweep after trim at 27 C
# ----------------------------------------------------------------------

def temperature(corner, out):
    folder = RECORDS / f"temperature_{corner}"
    trimmed = Corner(setup_for(corner, folder / "trim"), "trim")
    trimmed.calibrate()
    code, hertz, _ = model.trim(trimmed.frequency)
    out.write(f"# corner {corner}, trimmed at 27 C and 1.2 V: code {code}, "
              f"{hertz / 1e6:.5f} MHz\n")
    out.write("temperature_c,frequency_mhz,error_pct\n")
    out.flush()
    errors = []
    for temp in TEMPERATURES:
        point = Corner(setup_for(corner, folder / f"t{temp}", temp=temp), f"t{temp}")
        point.calibrate(ends=(code,), copies=1)
        frequency = point.frequency(code)
        error = (frequency / model.TARGET_HZ - 1) * 100
        errors.append(error)
        out.write(f"{temp},{frequency / 1e6:.5f},{error:+.3f}\n")
        out.flush()
    worst = max(errors, key=abs)
    out.write(f"# worst {worst:+.3f} %, span {max(errors) - min(errors):.3f} %\n")


# ----------------------------------------------------------------------
# Trim yield over mismatch draws
# ----------------------------------------------------------------------

def draw_factors(count, seed=SEED):
    """Relative change of f for each draw, from the block sigmas and sensitivities."""
    generator = numpy.random.default_rng(seed)
    shift = (OTA_PCT_PER_MV * generator.normal(0, OTA_OFFSET_MV, count)
             - COMPARATOR_PCT_PER_MV * generator.normal(0, COMPARATOR_THRESHOLD_MV, count)
             - COMPARATOR_PCT_PER_MV * generator.normal(0, COMPARATOR_THRESHOLD_MV, count)
             + generator.normal(0, MIRROR_ERROR_PCT, count)
             + generator.normal(0, BIAS_GOOD_SHARE_PCT, count))
    return 1 + shift / 100


def trim_yield(frequencies, factors, window_pct=WINDOW_PCT):
    """Share of draws whose trim search ends within the window, and every draw's error."""
    errors = []
    for factor in factors:
        code, hertz, _ = model.trim(lambda c: frequencies[c] * factor)
        errors.append((hertz / model.TARGET_HZ - 1) * 100)
    errors = numpy.array(errors)
    return float(numpy.mean(numpy.abs(errors) <= window_pct)), errors


def yield_record(corner, out):
    folder = RECORDS / f"yield_{corner}"
    point = Corner(setup_for(corner, folder), "yield")
    point.calibrate()
    point.measure(range(128))
    frequencies = [point.frequency(code) for code in range(128)]
    share, errors = trim_yield(frequencies, draw_factors(DRAWS))
    nominal, hertz, _ = model.trim(lambda c: frequencies[c])
    out.write(f"{corner},{frequencies[0] / 1e6:.5f},{frequencies[127] / 1e6:.5f},{nominal},"
              f"{(hertz / model.TARGET_HZ - 1) * 100:+.3f},{share * 100:.1f},"
              f"{errors.min():+.3f},{errors.max():+.3f}\n")
    out.flush()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Records of the Wentrim model.")
    parser.add_argument("record", choices=["temperature", "yield"])
    parser.add_argument("--corner", choices=["tt", "slow", "fast"], required=True)
    options = parser.parse_args(argv)
    RECORDS.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    path = RECORDS / f"model_{options.record}_{options.corner}.csv"
    with open(path, "w") as out:
        if options.record == "temperature":
            temperature(options.corner, out)
        else:
            out.write("corner,f_code0_mhz,f_code127_mhz,nominal_code,nominal_error_pct,"
                      "yield_pct,error_min_pct,error_max_pct\n")
            yield_record(options.corner, out)
        out.write(f"# took {time.monotonic() - started:.0f} s\n")
    print(Path(path).read_text(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
