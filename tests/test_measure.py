# ======================================================================
# test_measure.py  known-answer tests of the bench measurements
# ======================================================================
import math

import pytest

from wentrim import measure


def square_wave(period, high, cycles, step=1e-10, delay=0.0, amplitude=1.2, edge=1e-10):
    """Trapezoid clock with given period and high time, sampled finely."""
    times, values = [], []
    t = 0.0
    while t < delay + cycles * period:
        phase = (t - delay) % period if t >= delay else -1
        if phase < 0:
            v = 0.0
        elif phase < edge:
            v = amplitude * phase / edge
        elif phase < high:
            v = amplitude
        elif phase < high + edge:
            v = amplitude * (1 - (phase - high) / edge)
        else:
            v = 0.0
        times.append(t)
        values.append(v)
        t += step
    return times, values


def test_period_and_duty_known_clock():
    times, values = square_wave(250e-9, 100e-9, 8, step=0.5e-9)
    period, duty = measure.period_and_duty(times, values, 0.6, 1, 5)
    assert period == pytest.approx(250e-9, rel=1e-4)
    assert duty == pytest.approx(0.4, abs=2e-3)


def test_period_catches_factor_of_two():
    times, values = square_wave(125e-9, 60e-9, 16, step=0.25e-9)
    period, _ = measure.period_and_duty(times, values, 0.6, 1, 8)
    assert period == pytest.approx(125e-9, rel=1e-4)
    assert not period == pytest.approx(250e-9, rel=0.1)


def test_duty_not_swapped():
    times, values = square_wave(250e-9, 175e-9, 8, step=0.5e-9)
    _, duty = measure.period_and_duty(times, values, 0.6, 1, 5)
    assert duty == pytest.approx(0.7, abs=2e-3)


def test_first_edge_after_delay():
    times, values = square_wave(250e-9, 125e-9, 4, step=0.5e-9, delay=700e-9)
    assert measure.first_edge(times, values, 0.6, 50e-9) == pytest.approx(650e-9, abs=1e-9)


def test_crossings_rise_and_fall_differ():
    times = [0, 1, 2, 3, 4]
    values = [0, 1, 0, 1, 0]
    assert measure.crossings(times, values, 0.5, "rise") == [0.5, 2.5]
    assert measure.crossings(times, values, 0.5, "fall") == [1.5, 3.5]


def test_too_few_edges_fails():
    times, values = square_wave(250e-9, 125e-9, 2, step=0.5e-9)
    with pytest.raises(measure.MeasureError):
        measure.period_and_duty(times, values, 0.6, 1, 5)


def test_stuck_clock_fails():
    with pytest.raises(measure.MeasureError):
        measure.period_and_duty([0, 1e-6, 2e-6], [0, 0, 0], 0.6, 0, 1)


def test_garbled_samples_fail():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1, 2], [0, math.nan, 1], 0.5, "rise")
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0, 1, 2], 0.5, "rise")
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 2, 1], [0, 1, 0], 0.5, "rise")
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "up")


def test_steps_known_values():
    steps = measure.steps_percent([10.0, 10.03, 10.05])
    assert steps[0] == pytest.approx(0.3)
    assert steps[1] == pytest.approx(100 * (10.05 / 10.03 - 1))


def test_steps_sign_of_a_reversal():
    steps = measure.steps_percent([10.0, 9.99])
    assert steps[0] < 0


def test_steps_reject_bad_currents():
    for currents in ([1.0], [1.0, 0.0], [1.0, math.inf], [1.0, -2.0]):
        with pytest.raises(measure.MeasureError):
            measure.steps_percent(currents)


def test_least_margin_either_order():
    first = {"a": [80.0, 60.0], "b": [70.0, 75.0]}
    second = {"b": [70.0, 75.0], "a": [80.0, 60.0]}
    assert measure.least_margin(first) == ("a", 60.0)
    assert measure.least_margin(second) == ("a", 60.0)


def test_least_margin_rejects_missing():
    with pytest.raises(measure.MeasureError):
        measure.least_margin({})
    with pytest.raises(measure.MeasureError):
        measure.least_margin({"a": []})
    with pytest.raises(measure.MeasureError):
        measure.least_margin({"a": [math.nan]})


def test_worst_error_keeps_sign_either_order():
    assert measure.worst_error([0.5, -1.2, 1.0]) == -1.2
    assert measure.worst_error([1.0, -1.2, 0.5]) == -1.2
    assert measure.worst_error([-0.3, 2.0]) == 2.0
    assert measure.worst_error([2.0, -0.3]) == 2.0
    with pytest.raises(measure.MeasureError):
        measure.worst_error([])
