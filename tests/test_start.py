"""The start-up pass of benches/start.inc on a deck with a known operating point."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def run_case(folder):
    """Run the case as signoff would: the deck as run.sp, with start.inc beside it."""
    shutil.copy(ROOT / "tests/cases/start_divider.sp", folder / "run.sp")
    shutil.copy(ROOT / "benches/start.inc", folder / "start.inc")
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    return run.returncode, run.stdout + run.stderr


def test_second_pass_takes_the_operating_point_by_newton(tmp_path):
    code, log = run_case(tmp_path)
    assert code == 0, log
    # the start-up pass is a transient from rest, and the second pass a DC solve
    assert "skipped by 'uic'" in log
    assert "Circuit: second pass" in log
    assert "Transient op started" not in log
    assert float((tmp_path / "op_vout.txt").read_text()) == pytest.approx(2.0, abs=1e-6)


def test_node_set_is_complete_and_from_the_end_of_the_start_up(tmp_path):
    run_case(tmp_path)
    sets = dict(re.findall(r"(?m)^\.nodeset v\((\S+)\) = (\S+)", (tmp_path / "start.nodeset").read_text()))
    assert set(sets) == {"vsup", "vout"}
    # 80 us after the 20 us ramp is 120 time constants of 1 nF and 667 Ohm
    assert float(sets["vout"]) == pytest.approx(2.0, abs=1e-3)
    assert float(sets["vsup"]) == pytest.approx(3.0, abs=1e-9)
