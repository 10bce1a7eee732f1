# ======================================================================
# test_model.py  model equations, jitter weighting and bench checks
# ======================================================================
import math

import numpy
import pytest

from wentrim import model, modelbench, modelrecords
from wentrim.spice import SimulationError

FLAT_C = (5e-12, 5e-12, 5e-12)
FLAT_I = (10e-6, 10e-6, 10e-6)


def half(**change):
    values = dict(capacitance=FLAT_C, current=FLAT_I, threshold=0.25, start=0.0,
                  comparator_delay=6e-9, latch_delay=0.5e-9)
    values.update(change)
    return model.Half(**values)


# ----------------------------------------------------------------------
# Frequency
# ----------------------------------------------------------------------

def test_ramp_of_known_charge():
    # 5 pF x 0.25 V / 10 uA
    assert model.ramp_time(FLAT_C, FLAT_I, 0.25, 0.0) == pytest.approx(125e-9)


def test_start_below_zero_lengthens_the_ramp():
    assert model.ramp_time(FLAT_C, FLAT_I, 0.25, -0.002) == pytest.approx(126e-9)
    assert model.ramp_time(FLAT_C, FLAT_I, 0.25, 0.002) == pytest.approx(124e-9)


def test_quadrature_is_exact_for_a_quadratic_capacitance():
    # C = 4 pF (1 + x^2) over the ramp share x; the mean of 1 + x^2 is 4/3
    capacitance = tuple(4e-12 * (1 + x * x) for x in model.GAUSS_SHARES)
    expected = 4e-12 * 4 / 3 * 0.25 / 10e-6
    assert model.ramp_time(capacitance, FLAT_I, 0.25, 0.0) == pytest.approx(expected, rel=1e-12)


def test_half_period_adds_the_delays():
    assert model.half_period(half()) == pytest.approx(131.5e-9)


def test_frequency_of_two_halves_in_both_orders():
    fast = half(current=(12.5e-6,) * 3)
    expected = 1 / (131.5e-9 + 106.5e-9)
    assert model.frequency(half(), fast) == pytest.approx(expected)
    assert model.frequency(fast, half()) == pytest.approx(expected)


def test_slope_is_charge_over_capacitance():
    assert model.slope(half()) == pytest.approx(2e6)


def test_interpolation_through_three_slopes():
    assert model.interpolate([1.0, 2.0, 3.0], [1.0, 4.0, 9.0], 2.5) == pytest.approx(6.25)
    assert model.interpolate([3.0, 1.0], [30.0, 10.0], 2.0) == pytest.approx(20.0)


def test_error_keeps_its_sign():
    assert model.error_percent(4.04e6, 4e6) == pytest.approx(1.0)
    assert model.error_percent(3.96e6, 4e6) == pytest.approx(-1.0)


def test_search_on_model_frequencies():
    law = lambda code: 4e6 * (1 + 0.003 * (code - 70.2))  # noqa: E731
    code, hertz, _ = model.trim(law)
    assert code == 70
    assert hertz == law(70)


@pytest.mark.parametrize("change", [
    {"threshold": -0.01},
    {"current": (10e-6, 0.0, 10e-6)},
    {"capacitance": (5e-12, math.nan, 5e-12)},
    {"current": (10e-6, 10e-6)},
])
def test_impossible_half_fails(change):
    with pytest.raises(model.ModelError):
        model.half_period(half(**change))


# ----------------------------------------------------------------------
# Jitter
# ----------------------------------------------------------------------

PERIOD = 250e-9
GRID = numpy.linspace(100.0, 1e10, 2_000_001)


def test_white_charge_noise_gives_the_plain_half_period_rms():
    density = numpy.full(GRID.shape, 4e-27)
    own = model.charge_variance(GRID, density, 10e-6, PERIOD, common=False)
    plain = math.sqrt(4e-27 * PERIOD / 2 / 2) / 10e-6
    assert model.half_period_ps(2 * own) == pytest.approx(plain * 1e12, rel=0.01)


def test_white_comparator_noise_gives_threshold_over_slope():
    band = 1e9
    grid = numpy.linspace(1.0, band, 2_000_001)
    sigma = 100e-6
    density = numpy.full(grid.shape, sigma ** 2 / band)
    one = model.crossing_variance(grid, density, 2e6, PERIOD)
    assert model.half_period_ps(2 * one) == pytest.approx(50.0, rel=0.01)
    both = model.crossing_variance(grid, density, 2e6, PERIOD, crossings=2)
    assert model.half_period_ps(both) == pytest.approx(50.0, rel=0.01)


def test_slow_wander_cancels():
    # below 10 kHz the period difference keeps under 1e-4 of the plain variance
    grid = numpy.linspace(1.0, 1e4, 10_001)
    density = numpy.full(grid.shape, 1e-10)
    plain = 1e-10 * 1e4 / 2e6 ** 2
    assert model.crossing_variance(grid, density, 2e6, PERIOD) < 1e-4 * plain


def test_reset_noise_of_both_capacitors():
    # sqrt(kT/C) = 30.83 uV at 27 C and 4.36 pF, over 2.1 mV/ns
    variance = 2 * model.reset_variance(4.36e-12, 2.1e6, 27.0)
    assert model.half_period_ps(variance) == pytest.approx(14.68, rel=1e-3)


def test_split_into_own_and_common_parts():
    own_a, own_b, common = model.charge_split([3.0], [5.0], [4.0])
    assert (own_a[0], own_b[0], common[0]) == (1.0, 3.0, 2.0)


def test_jitter_share_of_the_period():
    assert model.jitter_percent([(200e-12) ** 2], PERIOD) == pytest.approx(0.08)


@pytest.mark.parametrize("frequencies, density", [
    ([1.0, 2.0, 3.0], [1.0, math.nan, 1.0]),
    ([1.0, 2.0, 3.0], [1.0, -1.0, 1.0]),
    ([1.0, 3.0, 2.0], [1.0, 1.0, 1.0]),
    ([1.0, 2.0], [1.0, 1.0, 1.0]),
    ([1.0], [1.0]),
])
def test_garbled_spectrum_fails(frequencies, density):
    with pytest.raises(model.ModelError):
        model.integrate(frequencies, density)


# ----------------------------------------------------------------------
# Bench checks on simulation output
# ----------------------------------------------------------------------

class FakeSetup:
    def __init__(self, values=None, text=None):
        self.values = values
        self.text = text

    def vdd(self):
        return 1.2

    def figures(self, name, title, circuit, commands, names, timeout=600):
        if self.text is not None:
            from wentrim.spice import read_values
            return read_values(self.text, names)
        return {key: self.values.get(key, 10e-6) for key in names}


def core_values(bias_good=1.2, current=10e-6):
    values = {}
    for node in range(3):
        values[f"bg_{node}_64"] = bias_good
        values[f"current_a{node}_64"] = current
        values[f"current_b{node}_64"] = current
    return values


def test_core_point_is_read():
    point = modelbench.charge(FakeSetup(core_values()), [64], "core")[64]
    assert point["current_a"] == [10e-6] * 3
    assert point["current_b"] == [10e-6] * 3


def test_core_without_bias_good_fails():
    with pytest.raises(SimulationError):
        modelbench.held_sweep(FakeSetup(core_values(bias_good=0.0)), 64, "core")


def test_core_with_no_current_fails():
    with pytest.raises(SimulationError):
        modelbench.held_sweep(FakeSetup(core_values(current=1e-9)), 64, "core")


def test_failed_operating_point_falls_back_to_the_sweep():
    class Twice(FakeSetup):
        calls = 0

        def figures(self, *arguments, **keywords):
            Twice.calls += 1
            self.values = core_values(current=-35e-6 if Twice.calls == 1 else 10e-6)
            return super().figures(*arguments, **keywords)

    point = modelbench.charge(Twice(), [64], "core", nodes=[1])[64]
    assert Twice.calls == 2
    assert point["current_a"] == [10e-6]


def test_missing_core_figure_fails():
    with pytest.raises(SimulationError):
        modelbench.charge(FakeSetup(text="current_a0_64 = 1e-5\n"), [64], "core")


def test_garbled_core_figure_fails():
    text = "\n".join(f"{key} = nonsense" for key in core_values())
    with pytest.raises(SimulationError):
        modelbench.charge(FakeSetup(text=text), [64], "core")


def test_timing_with_a_failed_measure_fails():
    values = {f"{figure}{n}": 1e-9 for n in range(3) for figure in modelbench.TIMING_FIGURES}
    values["delay_a1"] = -1e-9
    with pytest.raises(SimulationError):
        modelbench.timing(FakeSetup(values), [8e-6, 10e-6, 12e-6], 4.8e-12, "timing")


def test_ramp_that_never_rose_fails():
    values = {"start_a": -0.002, "start_b": -0.002, "slope_a": 2e6, "slope_b": -2e6}
    with pytest.raises(SimulationError):
        modelbench.ramp(FakeSetup(values), 64, 10e-6, "ramp")


def test_missing_spectrum_file_fails(tmp_path):
    with pytest.raises(SimulationError):
        modelbench._spectrum(tmp_path / "absent.dat")


def test_garbled_spectrum_file_fails(tmp_path):
    path = tmp_path / "spectrum.dat"
    path.write_text("frequency onoise_spectrum\n100 1e-9\n200\n")
    with pytest.raises(SimulationError):
        modelbench._spectrum(path)


# ----------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------

def test_draws_spread_by_the_block_sigmas():
    # sqrt((0.4 x 0.39)^2 + 2 (0.2 x 0.68)^2 + 0.34^2 + 0.019^2) = 0.421 %
    factors = modelrecords.draw_factors(200_000)
    assert numpy.std(factors - 1) * 100 == pytest.approx(0.421, rel=0.01)
    assert numpy.array_equal(factors[:10], modelrecords.draw_factors(200_000)[:10])


def test_yield_counts_draws_within_the_window():
    law = [4e6 * (1 + 0.003 * (code - 64)) for code in range(128)]
    share, errors = modelrecords.trim_yield(law, [1.0, 0.7, 1.3])
    assert share == pytest.approx(1 / 3)
    assert abs(errors[0]) < 0.2
    assert errors[1] < -0.5 and errors[2] > 0.5

