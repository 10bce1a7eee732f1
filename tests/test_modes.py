# ======================================================================
# test_modes.py  mode-case measurements with known answers
# ======================================================================
import pytest

from wentrim import measure, modes


def test_deviation_picks_fast_clock_either_order():
    settled = 250e-9
    assert modes.worst_deviation([250e-9, 125e-9, 260e-9], settled) == pytest.approx(-50)
    assert modes.worst_deviation([260e-9, 125e-9, 250e-9], settled) == pytest.approx(-50)
    assert modes.worst_deviation([250e-9, 300e-9], settled) == pytest.approx(20)


def test_deviation_of_no_periods_is_zero():
    assert modes.worst_deviation([], 250e-9) == 0.0


def test_deviation_rejects_bad_settled_period():
    with pytest.raises(measure.MeasureError):
        modes.worst_deviation([250e-9], 0.0)


def test_shortest_after_step_skips_earlier_periods():
    rises = [100e-9, 325e-9, 575e-9, 700e-9, 950e-9]
    assert modes.shortest_after(rises, 600e-9, 250e-9) == pytest.approx(-50)
    assert modes.shortest_after(rises, 720e-9, 250e-9) == 0.0


def test_shortest_after_step_counts_the_period_across_it():
    rises = [100e-9, 350e-9, 475e-9]
    assert modes.shortest_after(rises, 400e-9, 250e-9) == pytest.approx(-50)


def test_shortest_after_step_ignores_long_periods():
    assert modes.shortest_after([100e-9, 600e-9], 200e-9, 250e-9) == 0.0


def test_shortest_after_step_rejects_bad_settled_period():
    with pytest.raises(measure.MeasureError):
        modes.shortest_after([100e-9, 350e-9], 200e-9, -1.0)


def test_whole_last_pulse():
    rises = [100e-9, 350e-9, 600e-9]
    falls = [225e-9, 475e-9, 725e-9]
    share, extra = modes.last_high_share(rises, falls, 605e-9, 250e-9)
    assert share == pytest.approx(50)
    assert extra == 0


def test_runt_last_pulse_is_short():
    rises = [100e-9, 350e-9, 600e-9]
    falls = [225e-9, 475e-9, 640e-9]
    share, _ = modes.last_high_share(rises, falls, 605e-9, 250e-9)
    assert share == pytest.approx(16)


def test_edges_after_stop_are_counted():
    rises = [100e-9, 350e-9, 600e-9, 850e-9]
    falls = [225e-9, 475e-9, 725e-9, 975e-9]
    share, extra = modes.last_high_share(rises, falls, 605e-9, 250e-9)
    assert share == 0.0
    assert extra == 1


def test_clock_that_never_falls_fails():
    with pytest.raises(measure.MeasureError):
        modes.last_high_share([100e-9, 350e-9], [225e-9], 355e-9, 250e-9)


def test_no_edge_before_stop_fails():
    with pytest.raises(measure.MeasureError):
        modes.last_high_share([400e-9], [500e-9], 300e-9, 250e-9)
