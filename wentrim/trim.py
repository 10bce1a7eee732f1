# ======================================================================
# trim.py  trim search on transistors, command bench
# ======================================================================
import sys

from . import oscillator, search
from .spice import Setup


def trim(setup, label="trim"):
    """Search the code on transistors; return code, frequency and all codes run.

    The predicted search ends on the code of the logic's binary search,
    with about half the whole-circuit runs.
    """
    def frequency_of(code):
        hertz, _ = oscillator.frequency(setup, code, f"{label}_code{code}")
        return hertz

    return search.predicted_search(frequency_of, oscillator.TARGET_HZ)


def main():
    setup = Setup.from_environment()
    code, hertz, measured = trim(setup)
    for tried in sorted(measured):
        print(f"tried code {tried}: {measured[tried] / 1e6:.5f} MHz")
    print(f"code = {code}")
    print(f"frequency_mhz = {hertz / 1e6:.6f}")
    print(f"error_pct = {oscillator.error_percent(hertz):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
