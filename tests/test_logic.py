# ======================================================================
# test_logic.py  Icarus output reading of the logic bench
# ======================================================================
import pytest

from wentrim import logic

OUTPUT = """\
case tt                 trim  67 (expected  67)  done 1 (1)  fail 0 (0)  pass
case slow               trim 124 (expected 125)  done 1 (1)  fail 0 (0)  FAIL
logic.failures = 1
benches/trim_search_tb.sv:230: $finish called at 64346550000 (1ps)
"""


def test_reads_known_output():
    assert logic.read_figure(OUTPUT, "failures") == 1


def test_reads_reset_figure():
    assert logic.read_figure("logic.unknown_outputs = 12\n", "unknown_outputs") == 12


def test_missing_line_fails():
    with pytest.raises(logic.LogicError):
        logic.read_figure(OUTPUT, "unknown_outputs")


def test_garbled_line_fails():
    with pytest.raises(logic.LogicError):
        logic.read_figure(OUTPUT.replace("logic.failures = 1", "logic.failures = x1"), "failures")


def test_negative_count_fails():
    with pytest.raises(logic.LogicError):
        logic.read_figure("logic.failures = -1\n", "failures")


def test_second_line_fails():
    with pytest.raises(logic.LogicError):
        logic.read_figure(OUTPUT + "logic.failures = 0\n", "failures")


def test_missing_simulator_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main() != 0


def fake_tools(folder, compile_status, output):
    for name, text in (("iverilog", f"exit {compile_status}\n"), ("vvp", f"echo '{output}'\n")):
        script = folder / name
        script.write_text("#!/bin/sh\n" + text)
        script.chmod(0o755)


def test_failed_compile_fails(monkeypatch, tmp_path):
    fake_tools(tmp_path, 1, "logic.failures = 0")
    monkeypatch.setenv("PATH", f"{tmp_path}:/usr/bin:/bin")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main() != 0


def test_run_without_figure_fails(monkeypatch, tmp_path):
    fake_tools(tmp_path, 0, "VCD info: nothing")
    monkeypatch.setenv("PATH", f"{tmp_path}:/usr/bin:/bin")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main() != 0
