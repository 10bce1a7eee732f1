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


# ----------------------------------------------------------------------
# Predicted search
# ----------------------------------------------------------------------

def rising(steps, scale):
    """Frequency law from a list of relative steps, scaled."""
    values = [scale]
    for step in steps:
        values.append(values[-1] * (1 + step))
    return lambda code: values[code]


@pytest.mark.parametrize("zero_code", [0.3, 17.6, 63.5, 64.2, 100.9, 126.7, 140, -20])
def test_predicted_matches_binary(zero_code):
    law = linear(0.3, zero_code)
    assert search.predicted_search(law, TARGET)[:2] == search.binary_search(law, TARGET)[:2]


def test_predicted_matches_binary_on_uneven_steps():
    random = __import__("random").Random(7)
    runs = []
    for _ in range(300):
        steps = [random.uniform(0.0024, 0.0042) for _ in range(127)]
        law = rising(steps, TARGET / (1.0035 ** random.uniform(-5, 132)))
        found = search.predicted_search(law, TARGET)
        assert found[:2] == search.binary_search(law, TARGET)[:2]
        runs.append(len(found[2]))
    assert sum(runs) / len(runs) < 4.5
    assert max(runs) <= 8


def test_predicted_ends_at_both_ends():
    assert search.predicted_search(linear(0.3, 140), TARGET)[0] == 127
    assert search.predicted_search(linear(0.3, -20), TARGET)[0] == 0


def test_predicted_measures_each_code_once():
    calls = []

    def law(code):
        calls.append(code)
        return linear(0.35, 93.4)(code)

    search.predicted_search(law, TARGET)
    assert len(calls) == len(set(calls))


def test_predicted_failure_propagates():
    def broken(code):
        raise RuntimeError("simulation failed")

    with pytest.raises(RuntimeError):
        search.predicted_search(broken, TARGET)
