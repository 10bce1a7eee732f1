# ======================================================================
# test_steps.py  dac bench current file reading
# ======================================================================
import pytest

from wentrim import measure, steps


def write(path, currents):
    path.write_text("".join(f"current = {c:.6e}\n" for c in currents))


def test_reads_all_codes(tmp_path):
    currents = [-(8e-6 * 1.003 ** k) for k in range(128)]
    write(tmp_path / "dac.txt", currents)
    read = steps.read_currents(tmp_path / "dac.txt")
    assert len(read) == 128
    assert read[5] == pytest.approx(8e-6 * 1.003 ** 5, rel=1e-6)
    assert measure.steps_percent(read)[0] == pytest.approx(0.3, rel=1e-3)


def test_short_file_fails(tmp_path):
    write(tmp_path / "dac.txt", [-1e-5] * 127)
    with pytest.raises(measure.MeasureError):
        steps.read_currents(tmp_path / "dac.txt")


def test_garbled_line_fails(tmp_path):
    write(tmp_path / "dac.txt", [-1e-5] * 128)
    text = (tmp_path / "dac.txt").read_text().replace("current = -1.000000e-05", "current = oops", 1)
    (tmp_path / "dac.txt").write_text(text)
    with pytest.raises(measure.MeasureError):
        steps.read_currents(tmp_path / "dac.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        steps.read_currents(tmp_path / "absent.txt")
