"""The operating point of benches/start.inc and start.sh on decks with a known answer."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def run_case(folder, case):
    """Run the case as signoff would: the deck as run.sp, with start.inc beside it and ROOT set."""
    print(f"running {case} in {folder}")
    shutil.copy(ROOT / "tests/cases" / case, folder / "run.sp")
    shutil.copy(ROOT / "benches/start.inc", folder / "start.inc")
    run = subprocess.run(["ngspice", "-b", "-D", f"ROOT={ROOT}", "run.sp"], cwd=folder,
                         capture_output=True, text=True, timeout=120)
    return run.returncode, run.stdout + run.stderr


def node_set(folder):
    return {node: float(value) for node, value in
            re.findall(r"(?m)^\.nodeset v\((\S+)\) = (\S+)", (folder / "start.nodeset").read_text())}


def test_op_in_regulation_needs_no_pass(tmp_path):
    code, log = run_case(tmp_path, "start_regulated.sp")
    assert code == 0, log
    assert (tmp_path / "start.txt").read_text().split()[0] == "op"
    assert not (tmp_path / "pass.log").exists()
    assert "rshunt" not in (tmp_path / "start.cir").read_text()
    assert "Circuit: second pass" in log
    assert "Transient op started" not in log
    assert node_set(tmp_path) == {"vsup": pytest.approx(3.0, abs=1e-9), "vout": pytest.approx(2.5, abs=1e-6)}
    assert float((tmp_path / "op_vout.txt").read_text()) == pytest.approx(2.5, abs=1e-6)


def test_out_of_regulation_takes_the_start_up_pass(tmp_path):
    code, log = run_case(tmp_path, "start_divider.sp")
    assert code == 0, log
    # the probe's op gives 2 V, out of the band, so the pass from rest follows
    words = (tmp_path / "start.txt").read_text().split()
    assert words[0] == "pass"
    assert float(words[1]) == pytest.approx(2.0, abs=1e-6)
    assert "skipped by 'uic'" in (tmp_path / "pass.log").read_text()
    assert ".options rshunt=1e12" in (tmp_path / "start.cir").read_text()
    assert "Circuit: second pass" in log
    assert "Transient op started" not in log
    assert float((tmp_path / "op_vout.txt").read_text()) == pytest.approx(2.0, abs=1e-6)


def test_node_set_is_complete_and_from_the_end_of_the_start_up(tmp_path):
    run_case(tmp_path, "start_divider.sp")
    sets = node_set(tmp_path)
    assert set(sets) == {"vsup", "vout"}
    # 80 us after the 20 us ramp is 120 time constants of 1 nF and 667 Ohm
    assert sets["vout"] == pytest.approx(2.0, abs=1e-3)
    assert sets["vsup"] == pytest.approx(3.0, abs=1e-9)

