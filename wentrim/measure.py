# ======================================================================
# measure.py  waveform and sweep measurements for the benches
# ======================================================================
import math


class MeasureError(ValueError):
    pass


def _check_series(times, values):
    if len(times) != len(values):
        raise MeasureError(f"{len(times)} times but {len(values)} values")
    if len(times) < 2:
        raise MeasureError("fewer than two samples")
    for t, v in zip(times, values):
        if not (math.isfinite(t) and math.isfinite(v)):
            raise MeasureError("a sample is not a finite number")
    if any(b < a for a, b in zip(times, times[1:])):
        raise MeasureError("times are not in order")


def crossings(times, values, level, edge):
    """Times where values cross level, rising or falling, interpolated."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge!r}")
    _check_series(times, values)
    found = []
    for i in range(1, len(values)):
        before, after = values[i - 1] - level, values[i] - level
        rising = before < 0 <= after
        falling = before > 0 >= after
        if (edge == "rise" and rising) or (edge == "fall" and falling):
            share = before / (before - after)
            found.append(times[i - 1] + share * (times[i] - times[i - 1]))
    return found


def period_and_duty(times, values, level, skip, cycles):
    """Mean period and high share over whole cycles, after skipping the first edges.

    A cycle runs from one rising crossing to the next. The first `skip`
    rising edges are start-up and are left out.
    """
    if cycles < 1 or skip < 0:
        raise MeasureError("cycles must be at least 1 and skip not negative")
    rises = crossings(times, values, level, "rise")
    falls = crossings(times, values, level, "fall")
    if len(rises) < skip + cycles + 1:
        raise MeasureError(f"{len(rises)} rising edges, {skip + cycles + 1} needed")
    start, stop = rises[skip], rises[skip + cycles]
    period = (stop - start) / cycles
    high = 0.0
    for k in range(skip, skip + cycles):
        following = [f for f in falls if rises[k] < f < rises[k + 1]]
        if len(following) != 1:
            raise MeasureError(f"cycle {k} has {len(following)} falling edges")
        high += following[0] - rises[k]
    return period, high / (stop - start)


def first_edge(times, values, level, after):
    """Time from `after` to the first full-swing rising crossing of level."""
    rises = [t for t in crossings(times, values, level, "rise") if t >= after]
    if not rises:
        raise MeasureError("no rising edge after the start time")
    return rises[0] - after


def steps_percent(currents):
    """Relative steps between adjacent codes, in percent."""
    if len(currents) < 2:
        raise MeasureError("fewer than two codes")
    for current in currents:
        if not math.isfinite(current) or current <= 0:
            raise MeasureError("a current is not a positive finite number")
    return [(b / a - 1) * 100 for a, b in zip(currents, currents[1:])]


def least_margin(margins):
    """Least value of a mapping name -> sequence, and the name that has it."""
    worst_name, worst = None, math.inf
    for name, series in margins.items():
        if len(series) == 0:
            raise MeasureError(f"{name} has no samples")
        low = min(series)
        if not math.isfinite(low):
            raise MeasureError(f"{name} has a sample that is not finite")
        if low < worst:
            worst_name, worst = name, low
    if worst_name is None:
        raise MeasureError("no devices")
    return worst_name, worst


def worst_error(errors):
    """The error of largest magnitude, keeping its sign."""
    if not errors:
        raise MeasureError("no errors to compare")
    for error in errors:
        if not math.isfinite(error):
            raise MeasureError("an error is not finite")
    return max(errors, key=abs)
