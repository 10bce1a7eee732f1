# =============================================================================
# test_flow.py  figures read from the OpenROAD flow reports
# =============================================================================
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import run_flow  # noqa: E402


def report_folder(tmp_path):
    shutil.copy(CASES / "flow_corners.rpt", tmp_path / "6_finish_corners.rpt")
    shutil.copy(CASES / "flow_finish.rpt", tmp_path / "6_finish.rpt")
    shutil.copy(CASES / "flow_route_drc.rpt", tmp_path / "5_route_drc.rpt")
    return tmp_path


# -----------------------------------------------------------------------------
# Known figures
# -----------------------------------------------------------------------------

def test_slack_is_worst_of_setup_and_hold_per_corner():
    slacks = run_flow.corner_slacks(CASES / "flow_corners.rpt")
    assert slacks["slow"] == pytest.approx(0.2873, abs=1e-6)
    assert slacks["fast"] == pytest.approx(0.1213, abs=1e-6)


def test_negative_slack_keeps_its_sign(tmp_path):
    report = tmp_path / "corners.rpt"
    report.write_text("corner slow setup -0.0420\ncorner slow hold 0.3000\n"
                      "corner fast setup 1.5000\ncorner fast hold -0.0015\n")
    slacks = run_flow.corner_slacks(report)
    assert slacks["slow"] == pytest.approx(-0.042, abs=1e-6)
    assert slacks["fast"] == pytest.approx(-0.0015, abs=1e-6)


def test_router_entries_counted():
    assert run_flow.route_violations(CASES / "flow_route_drc.rpt") == 1


def test_empty_router_report_is_clean(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    assert run_flow.route_violations(report) == 0


def test_final_report_counts_summed():
    assert run_flow.final_violations(CASES / "flow_finish.rpt") == 1


def test_figures_of_a_report_folder(tmp_path):
    values = run_flow.figures(report_folder(tmp_path))
    assert values["slack_slow_ns"] == pytest.approx(0.2873, abs=1e-6)
    assert values["slack_fast_ns"] == pytest.approx(0.1213, abs=1e-6)
    assert values["violations"] == 2


# -----------------------------------------------------------------------------
# Missing or garbled reports
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["6_finish_corners.rpt", "6_finish.rpt", "5_route_drc.rpt"])
def test_missing_report_fails(tmp_path, name):
    folder = report_folder(tmp_path)
    (folder / name).unlink()
    with pytest.raises(run_flow.ReportError):
        run_flow.figures(folder)


@pytest.mark.parametrize("text", [
    "corner slow setup 0.9706\ncorner fast setup 4.6415\ncorner fast hold 0.1213\n",
    "corner slow setup 0.9706\ncorner slow hold INF\ncorner fast setup 4.6415\ncorner fast hold 0.1213\n",
    "corner slow setup 0.9706\ncorner slow hold nan\ncorner fast setup 4.6415\ncorner fast hold 0.1213\n",
    "",
])
def test_garbled_corner_report_fails(tmp_path, text):
    report = tmp_path / "corners.rpt"
    report.write_text(text)
    with pytest.raises(run_flow.ReportError):
        run_flow.corner_slacks(report)


def test_garbled_router_report_fails(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("bbox = (1.0600, 97.9600) - (1.3600, 98.1800) on Layer Metal3\n")
    with pytest.raises(run_flow.ReportError):
        run_flow.route_violations(report)


def test_final_report_without_a_count_fails(tmp_path):
    text = (CASES / "flow_finish.rpt").read_text().replace("max cap violation count 0", "")
    report = tmp_path / "6_finish.rpt"
    report.write_text(text)
    with pytest.raises(run_flow.ReportError):
        run_flow.final_violations(report)


def test_missing_flow_fails_before_running(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    assert run_flow.main() != 0
    assert "=" not in capsys.readouterr().out
