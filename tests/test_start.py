"""The operating point of benches/start.inc and start.sh on decks with a known answer."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402


def run_case(folder, case):
    """Run the case as signoff would: the deck as run.sp, with start.inc beside it, ROOT set and run.log kept."""
    print(f"running {case} in {folder}")
    shutil.copy(ROOT / "tests/cases" / case, folder / "run.sp")
    shutil.copy(ROOT / "benches/start.inc", folder / "start.inc")
    run = subprocess.run(["ngspice", "-b", "-D", f"ROOT={ROOT}", "run.sp"], cwd=folder,
                         capture_output=True, text=True, timeout=120)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    return run.returncode, run.stdout + run.stderr


def node_set(folder):
    return {node: float(value) for node, value in
            re.findall(r"(?m)^\.nodeset v\((\S+)\) = (\S+)", (folder / "start.nodeset").read_text())}


def test_op_in_regulation_gives_the_node_set(tmp_path):
    code, log = run_case(tmp_path, "start_regulated.sp")
    assert code == 0, log
    assert (tmp_path / "start.txt").read_text().split()[0] == "op"
    assert "Circuit: second pass" in log
    assert "Transient op started" not in log
    assert node_set(tmp_path) == {"vsup": pytest.approx(3.0, abs=1e-9), "vout": pytest.approx(2.5, abs=1e-6)}
    assert float((tmp_path / "op_vout.txt").read_text()) == pytest.approx(2.5, abs=1e-6)
    measure.check_operating_point(tmp_path)


def test_op_out_of_regulation_fails_the_run(tmp_path):
    code, log = run_case(tmp_path, "start_divider.sp")
    assert code == 0, log
    # the probe's op gives 2 V, outside 2.4 to 2.6 V
    text = (tmp_path / "start.txt").read_text()
    assert text.startswith("failed")
    assert "vout = 2" in text and "regulated" in text
    assert not (tmp_path / "start.nodeset").exists()
    assert not (tmp_path / "op_vout.txt").exists()
    with pytest.raises(measure.MeasureError, match="outside 2.4 to 2.6 V"):
        measure.check_operating_point(tmp_path)


def test_op_that_does_not_converge_fails_the_run(tmp_path):
    code, log = run_case(tmp_path, "start_no_op.sp")
    assert code == 0, log
    assert "could not be simulated" in (tmp_path / "probe.log").read_text()
    assert (tmp_path / "start.txt").read_text().startswith("failed: ngspice's own op did not converge")
    assert not (tmp_path / "op_vout.txt").exists()
    with pytest.raises(measure.MeasureError, match="did not converge"):
        measure.check_operating_point(tmp_path)


def test_disabled_state_takes_its_own_band(tmp_path):
    shutil.copy(ROOT / "tests/cases/start_divider.sp", tmp_path / "run.sp")
    shutil.copy(ROOT / "benches/start.inc", tmp_path / "start.inc")
    print(f"running start.sh disabled in {tmp_path}")
    subprocess.run(["sh", str(ROOT / "benches/start.sh"), "disabled"], cwd=tmp_path, check=True,
                   capture_output=True, text=True, timeout=120)
    text = (tmp_path / "start.txt").read_text()
    assert "outside -0.1 to 0.3 V for disabled" in text
