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
