# ======================================================================
# test_spice.py  end-of-transient check of the simulation runner
# ======================================================================
import pytest

from wentrim import spice


def test_whole_transient_passes():
    spice.check_end("run", [0.0, 1.5e-6, 3e-6], 3e-6)


def test_transient_that_stops_short_fails():
    with pytest.raises(spice.SimulationError):
        spice.check_end("run", [0.0, 1.5e-6, 2.9e-6], 3e-6)


def test_empty_time_axis_fails():
    with pytest.raises(spice.SimulationError):
        spice.check_end("run", [], 3e-6)


def test_printed_values_are_read_by_name():
    text = "Note: no compatibility mode\ninput = 1.25e-05\ncopy = 9.8e-08\n"
    values = spice.read_values(text, ["copy", "input"])
    assert values == {"copy": pytest.approx(9.8e-08), "input": pytest.approx(1.25e-05)}


def test_missing_or_repeated_value_fails():
    with pytest.raises(spice.SimulationError):
        spice.read_values("input = 1e-05\n", ["input", "copy"])
    with pytest.raises(spice.SimulationError):
        spice.read_values("input = 1e-05\ninput = 2e-05\n", ["input"])


def test_garbled_value_fails():
    with pytest.raises(spice.SimulationError):
        spice.read_values("input = nan(ind)x\n", ["input"])
