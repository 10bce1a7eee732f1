# ======================================================================
# test_search.py  binary trim search against known frequency laws
# ======================================================================
import pytest

from wentrim import search

TARGET = 4e6


def linear(step_percent, zero_code):
    """Frequency rising by a fixed share a code, on target at zero_code."""
    return lambda code: TARGET * (1 + step_percent / 100 * (code - zero_code))


@pytest.mark.parametrize("zero_code", [0.3, 17.6, 63.5, 64.2, 100.9, 126.7])
def test_finds_nearest_code(zero_code):
    law = linear(0.3, zero_code)
    code, hertz, _ = search.binary_search(law, TARGET)
    best = min(range(128), key=lambda c: abs(law(c) - TARGET))
    assert code == best
    assert hertz == law(best)


def test_stops_at_top_code():
    law = linear(0.3, 140)
    code, _, measured = search.binary_search(law, TARGET)
    assert code == 127
    assert max(measured) == 127


def test_stays_at_bottom_code():
    code, _, _ = search.binary_search(linear(0.3, -20), TARGET)
    assert code == 0


def test_each_code_measured_once():
    calls = []

    def law(code):
        calls.append(code)
        return linear(0.3, 40.4)(code)

    search.binary_search(law, TARGET)
    assert len(calls) == len(set(calls))
    assert len(calls) <= 9


def test_failure_propagates():
    def broken(code):
        raise RuntimeError("simulation failed")

    with pytest.raises(RuntimeError):
        search.binary_search(broken, TARGET)
