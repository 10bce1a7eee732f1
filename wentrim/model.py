# ======================================================================
# model.py  frequency and jitter model of the oscillator
# ======================================================================
import math
from dataclasses import dataclass

import numpy

from . import search

BOLTZMANN = 1.380649e-23
TARGET_HZ = 4e6

# Three-point Gauss-Legendre nodes and weights as shares of the ramp,
# exact for C / I up to a fifth-order polynomial in the ramp voltage.
GAUSS_SHARES = (0.5 - 0.5 * math.sqrt(0.6), 0.5, 0.5 + 0.5 * math.sqrt(0.6))
GAUSS_WEIGHTS = (5 / 18, 8 / 18, 5 / 18)


class ModelError(ValueError):
    pass


def _positive(name, value):
    if not (math.isfinite(value) and value > 0):
        raise ModelError(f"{name} = {value} is not a positive finite number")


# ----------------------------------------------------------------------
# Frequency
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Half:
    """One half period: a capacitor ramps from its reset level to its threshold."""
    capacitance: tuple         # F, at the Gauss voltages
    current: tuple             # A, at the same voltages
    threshold: float           # V, VREF at the comparator input at the crossing
    start: float               # V, reset level extrapolated to the release
    comparator_delay: float    # s, from the crossing to the comparator output
    latch_delay: float         # s, from the comparator output to the other release


def ramp_time(capacitance, current, threshold, start):
    """C (V_th - V_0) / I, with C / I averaged over the ramp at the Gauss nodes."""
    if not len(capacitance) == len(current) == len(GAUSS_WEIGHTS):
        raise ModelError(f"capacitance and current need one value at each of "
                         f"{len(GAUSS_WEIGHTS)} nodes")
    for value in (*capacitance, *current):
        _positive("capacitance or current", value)
    if not threshold > start:
        raise ModelError(f"threshold {threshold} V is not above the start level {start} V")
    ratio = sum(w * c / i for w, c, i in zip(GAUSS_WEIGHTS, capacitance, current))
    return ratio * (threshold - start)


def half_period(half):
    """C (V_th - V_0) / I_charge + t_d + t_latch."""
    return (ramp_time(half.capacitance, half.current, half.threshold, half.start)
            + half.comparator_delay + half.latch_delay)


def frequency(half_a, half_b):
    """f = 1 / (T_A + T_B)."""
    period = half_period(half_a) + half_period(half_b)
    _positive("period", period)
    return 1 / period


def slope(half):
    """Mean ramp slope in V/s."""
    return (half.threshold - half.start) / ramp_time(half.capacitance, half.current,
                                                     half.threshold, half.start)


def interpolate(slopes, values, at):
    """A block figure at one slope, quadratic through three measured slopes, linear through two."""
    if len(slopes) != len(values) or len(slopes) < 1:
        raise ModelError("one value per slope is needed")
    if len(set(slopes)) != len(slopes):
        raise ModelError("the slopes are not distinct")
    if len(slopes) == 1:
        return values[0]
    degree = min(2, len(slopes) - 1)
    return float(numpy.polyval(numpy.polyfit(slopes, values, degree), at))


def trim(frequency_of, target_hz=TARGET_HZ):
    """The trim search of the logic, run on model frequencies."""
    return search.binary_search(frequency_of, target_hz)


def error_percent(model_hz, transistor_hz):
    """Model against transistors, in percent."""
    _positive("transistor frequency", transistor_hz)
    return (model_hz / transistor_hz - 1) * 100


# ----------------------------------------------------------------------
# Jitter
# ----------------------------------------------------------------------
# Every term is a variance of the cycle-to-cycle period difference,
# T(k+1) - T(k), in s^2. Its figure per half period is sqrt(var) / 2,
# which for white noise is the plain rms of one half period.

def cycle_difference(frequencies, period):
    """|1 - exp(-j 2 pi f T)|^2 = 4 sin^2(pi f T)."""
    return 4 * numpy.sin(numpy.pi * numpy.asarray(frequencies) * period) ** 2


def window(frequencies, length):
    """|integral of exp(-j 2 pi f t) over one window|^2, in s^2."""
    f = numpy.asarray(frequencies, dtype=float)
    return (numpy.sin(numpy.pi * f * length) / (numpy.pi * f)) ** 2


def integrate(frequencies, density, signed=False):
    """Trapezoidal integral of a one-sided density; signed allows a cross-spectrum."""
    f = numpy.asarray(frequencies, dtype=float)
    s = numpy.asarray(density, dtype=float)
    if f.shape != s.shape or f.size < 2:
        raise ModelError("a spectrum needs matching frequency and density arrays")
    if not (numpy.all(numpy.isfinite(f)) and numpy.all(numpy.isfinite(s))):
        raise ModelError("a spectrum holds a value that is not finite")
    if numpy.any(numpy.diff(f) <= 0) or f[0] <= 0:
        raise ModelError("spectrum frequencies are not positive and rising")
    if not signed and numpy.any(s < 0):
        raise ModelError("a power density is negative")
    return float(numpy.sum((s[1:] + s[:-1]) / 2 * numpy.diff(f)))


def charge_split(density_a, density_b, density_difference):
    """Own and common parts of two outputs from the spectra of A, B and A - B."""
    a, b, d = (numpy.asarray(x, dtype=float) for x in (density_a, density_b, density_difference))
    common = (a + b - d) / 2
    return a - common, b - common, common


def charge_variance(frequencies, density, current, period, common):
    """Charge noise (A^2/Hz) over one half period (own) or one period (common), per I^2.

    The parts come from a split of two spectra, so a part may dip below
    zero where the outputs are anticorrelated (above about 20 MHz on the
    extracted core); it is integrated with its sign.
    """
    _positive("charge current", current)
    length = period if common else period / 2
    weight = window(frequencies, length) * cycle_difference(frequencies, period)
    return integrate(frequencies, numpy.asarray(density) * weight / current ** 2, signed=True)


def crossing_variance(frequencies, density, ramp_slope, period, crossings=1):
    """Threshold noise (V^2/Hz) sampled at a crossing, divided by the slope.

    With crossings=2 one source is sampled at both crossings of a period,
    half a period apart, as the VREF noise is.
    """
    _positive("slope", ramp_slope)
    f = numpy.asarray(frequencies, dtype=float)
    weight = cycle_difference(f, period) / ramp_slope ** 2
    if crossings == 2:
        weight = weight * 4 * numpy.cos(numpy.pi * f * period / 2) ** 2
    elif crossings != 1:
        raise ModelError("one or two crossings a period")
    return integrate(f, numpy.asarray(density) * weight)


def reset_variance(capacitance, ramp_slope, temperature_c):
    """kT/C left at each release, a fresh draw every half period, one capacitor."""
    _positive("capacitance", capacitance)
    _positive("slope", ramp_slope)
    return 2 * BOLTZMANN * (273.15 + temperature_c) / capacitance / ramp_slope ** 2


def half_period_ps(variance):
    """Figure per half period, keeping the sign of a negative cross term."""
    return math.copysign(math.sqrt(abs(variance)) / 2 * 1e12, variance)


def jitter_percent(variances, period):
    """Cycle-to-cycle rms as a share of the period."""
    total = sum(variances)
    if not (math.isfinite(total) and total >= 0):
        raise ModelError("the variances do not add to a finite value")
    _positive("period", period)
    return math.sqrt(total) / period * 100
