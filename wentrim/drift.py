# ======================================================================
# drift.py  frequency drift after trim, command bench
# ======================================================================
import sys

from . import measure, oscillator
from .spice import Setup, in_parallel
from .trim import trim

SUPPLIES = (1.08, 1.2, 1.32)
TEMPERATURES = (-40, 27, 125)


def drift(setup):
    """Trim at 27 C and 1.2 V, then the error at every supply and temperature.

    The trim point itself is the last run of the search, so it is not run
    again. The other points run side by side, each in its own folder.
    """
    code, trimmed_hz, _ = trim(setup.at(vdd=1.2, temp=27), "drift_trim")
    points = [(vdd, temp) for vdd in SUPPLIES for temp in TEMPERATURES if (vdd, temp) != (1.2, 27)]

    def error_at(vdd, temp):
        name = f"drift_{vdd}V_{temp}C"
        hertz, _ = oscillator.frequency(setup.at(vdd=vdd, temp=temp).within(name), code, name)
        return oscillator.error_percent(hertz)

    found = in_parallel([lambda point=point: error_at(*point) for point in points])
    errors = dict(zip(points, found))
    errors[(1.2, 27)] = oscillator.error_percent(trimmed_hz)
    return code, trimmed_hz, {(vdd, temp): errors[(vdd, temp)]
                              for vdd in SUPPLIES for temp in TEMPERATURES}


def main():
    setup = Setup.from_environment()
    code, trimmed_hz, errors = drift(setup)
    print(f"code = {code}")
    print(f"trimmed_mhz = {trimmed_hz / 1e6:.6f}")
    for (vdd, temp), error in errors.items():
        print(f"point {vdd} V {temp} C: {error:+.3f} %")
    print(f"error_pct = {measure.worst_error(list(errors.values())):.4f}")
    at_nominal = [errors[(1.2, temp)] for temp in TEMPERATURES]
    print(f"temp_error_pct = {measure.worst_error(at_nominal):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
