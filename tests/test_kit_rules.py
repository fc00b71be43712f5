"""Kit rule script on small layouts"""

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "kit_rules.py"
CASES = sorted((ROOT / "tests" / "cases" / "kit_rules").glob("*.txt"))

sys.path.insert(0, str(SCRIPT.parent))
from kit_rules import LAYERS  # noqa: E402

EXIT = {"pass": 0, "fail": 1, "error": 2}
TOLERANCE = 0.003


def read_case(path):
    case = {"expect": None, "worst": {}, "shapes": []}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "expect":
            case["expect"] = words[1]
        elif words[0] == "worst":
            case["worst"][words[1]] = None if words[2] == "none" else float(words[2])
        elif words[0] in ("box", "polygon"):
            case["shapes"].append((words[0], words[1], [float(word) for word in words[2:]]))
        else:
            raise ValueError(f"{path.name}: unknown line {line!r}")
    return case


def write_gds(shapes, path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for kind, layer, numbers in shapes:
        index = layout.layer(*LAYERS[layer])
        if kind == "box":
            top.shapes(index).insert(db.DBox(*numbers))
        else:
            points = [db.DPoint(x, y) for x, y in zip(numbers[0::2], numbers[1::2])]
            top.shapes(index).insert(db.DPolygon(points))
    layout.write(str(path))


def run(*arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                            capture_output=True, text=True, timeout=300)
    print(result.stdout, result.stderr)
    return result


def rule_line(output, rule):
    lines = [line for line in output.splitlines() if line.split()[:1] == [rule]]
    assert len(lines) == 1, f"{rule}: {len(lines)} lines"
    return lines[0]


@pytest.mark.parametrize("path", CASES, ids=lambda path: path.stem)
def test_case(path, tmp_path):
    case = read_case(path)
    gds = tmp_path / f"{path.stem}.gds"
    write_gds(case["shapes"], gds)

    result = run(gds)
    assert result.returncode == EXIT[case["expect"]]
    assert result.stdout.splitlines()[-1] == ("PASS" if case["expect"] == "pass" else "FAIL")

    for rule, expected in case["worst"].items():
        line = rule_line(result.stdout, rule)
        found = re.search(r"worst (\S+) um", line)
        if expected is None:
            assert found is None, line
        else:
            assert found, line
            assert float(found.group(1)) == pytest.approx(expected, abs=TOLERANCE)


def test_empty_layer_is_named(tmp_path):
    gds = tmp_path / "m1.gds"
    write_gds(read_case(ROOT / "tests/cases/kit_rules/m1_wide_021.txt")["shapes"], gds)
    output = run(gds).stdout
    assert "no shapes, nothing to measure" in rule_line(output, "TM2.bR")
    assert "no shapes, nothing to measure" in rule_line(output, "M5.e")


def test_missing_file(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == EXIT["error"]
    assert result.stdout.splitlines()[-1] == "FAIL"


def test_instances_are_flattened(tmp_path):
    """Two placements of one 1 um Metal1 line 0.21 um apart meet only in the flat view."""
    # Write the far tie and Metal2 of a metal case alone
    case = read_case(ROOT / "tests/cases/kit_rules/m1_wide_021.txt")
    gds = tmp_path / "placed.gds"
    write_gds([shape for shape in case["shapes"] if shape[2][0] < -50], gds)

    # Place the line twice

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    line = layout.create_cell("line")
    line.shapes(layout.layer(*LAYERS["Metal1"])).insert(db.DBox(0, 0, 1, 5))
    for x, y in ((0, 0), (1.21, 3)):
        top.insert(db.DCellInstArray(line.cell_index(), db.DTrans(x, y)))
    layout.write(str(gds))

    result = run(gds, "--top", "top")
    assert result.returncode == EXIT["fail"]
    assert "worst 0.210 um" in rule_line(result.stdout, "M1.e")


def test_two_top_cells_need_a_name(tmp_path):
    gds = tmp_path / "two.gds"
    write_gds(read_case(ROOT / "tests/cases/kit_rules/m1_wide_023.txt")["shapes"], gds)
    # Add an empty second top cell
    layout = db.Layout()
    layout.read(str(gds))
    layout.create_cell("spare")
    layout.write(str(gds))

    assert run(gds).returncode == EXIT["error"]
    assert run(gds, "--top", "top").returncode == EXIT["pass"]
