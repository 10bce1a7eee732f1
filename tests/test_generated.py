# ======================================================================
# test_generated.py  committed netlists equal their generators' output
# ======================================================================
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_rdac_netlist_is_current(tmp_path):
    output = tmp_path / "rdac.spice"
    subprocess.run([sys.executable, str(ROOT / "scripts/gen_rdac.py"), str(output)], check=True)
    assert output.read_text() == (ROOT / "spice/rdac.spice").read_text()
