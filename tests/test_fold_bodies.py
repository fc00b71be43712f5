"""Tests of layout/fold_bodies.py on a small extracted netlist"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout/fold_bodies.py"
CASE = ROOT / "tests/cases/extracted_bodies.spice"


def fold(source, tmp_path):
    target = tmp_path / "folded.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)],
                            capture_output=True, text=True)
    return result, target


def capacitors(path):
    found = {}
    for line in path.read_text().splitlines():
        if line.startswith("Cw"):
            _, a, b, value = line.split()
            found[tuple(sorted((a, b)))] = float(value)
    return found


def test_bodies_fold_onto_their_own_ends(tmp_path):
    result, target = fold(CASE, tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "3 resistor bodies" in result.stdout
    text = target.read_text()
    assert "body" not in text and "Rfloat" not in text
    found = capacitors(target)
    # each strip's 10 fF to the substrate lands half on each of its ends, and the 2 fF between
    # the second strip's body and the dummy's goes from the second strip's ends to gnd
    assert abs(found[("a", "gnd")] - 5e-15) < 1e-21
    assert abs(found[("gnd", "j")] - 11e-15) < 1e-21
    assert abs(found[("b", "gnd")] - 6e-15) < 1e-21
    # the two bodies' 2 fF splits over their ends, beside the direct 1 fF from a to b, and the first
    # body's overlaps of its own ends join a to j
    assert abs(found[("a", "b")] - 1.5e-15) < 1e-21
    assert abs(found[("a", "j")] - 0.53e-15) < 1e-21
    assert sum(1 for line in text.splitlines() if line.startswith("X")) == 3


def test_body_that_fits_two_strips_fails(tmp_path):
    source = tmp_path / "ambiguous.spice"
    source.write_text(CASE.read_text().replace("Cw5 b body2 3e-17", "Cw5 b body2 3e-17\nCw10 a body2 3e-17\nX4 a b gnd rppd l=100u w=0.5u"))
    result, _ = fold(source, tmp_path)
    assert result.returncode != 0
    assert "cannot be folded" in result.stderr + result.stdout
