"""Tests of the buffer bench's measurement"""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
NATURAL = 2 * math.pi * 5e6
EDGES = (5e-6, 10e-6)


def expected_overshoot(zeta):
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2))


def second_order(time, start, zeta):
    after = np.clip(time - start, 0, None)
    damped = NATURAL * math.sqrt(1 - zeta**2)
    decay = np.exp(-zeta * NATURAL * after)
    return 1 - decay * (np.cos(damped * after) + zeta / math.sqrt(1 - zeta**2) * np.sin(damped * after))


def drive_and_response(zetas=(0.4, 0.4), step=0.5e-3, edge=2e-9, gain=1.0):
    """A step out at 5 us and back at 10 us, each edge answered by its own second-order response."""
    time = np.arange(0, 15e-6 + 0.5e-9, 1e-9)
    drive = np.interp(time, [0, EDGES[0], EDGES[0] + edge, EDGES[1], EDGES[1] + edge, 15e-6], [0, 0, step, step, 0, 0])
    middles = [start + edge / 2 for start in EDGES]
    response = 2.6 + gain * step * (second_order(time, middles[0], zetas[0]) - second_order(time, middles[1], zetas[1]))
    return time, drive, response


def write_run(folder, released, armed, ipass=(10.02e-3, 10.01e-3), log="Note: Dynamic gmin stepping completed\n"):
    time, released_in, released_vg = released
    _, armed_in, armed_vg = armed
    rows = "\n".join(" ".join(f"{value:.12e}" for value in row) for row in zip(time, released_in, released_vg, armed_in, armed_vg))
    (folder / "buffer.txt").write_text(" time released_in released_vg armed_in armed_vg\n" + rows + "\n")
    (folder / "buffer_op.txt").write_text(f"released_ipass {ipass[0]}\narmed_ipass {ipass[1]}\niload 0.01\n")
    (folder / "run.log").write_text(log)


@pytest.mark.parametrize("step", [0.5e-3, -0.5e-3])
def test_second_order_steps_both_ways(step):
    print(f"zeta 0.4 on both edges of a {1e3 * step:+.1f} mV step")
    steps = measure.step_responses(*drive_and_response(step=step), 1e-6)
    assert [math.copysign(1, item["size"]) for item in steps] == [math.copysign(1, step), -math.copysign(1, step)]
    for item in steps:
        assert item["size"] == pytest.approx(math.copysign(0.5e-3, item["size"]), rel=1e-6)
        assert item["rise"] == pytest.approx(2e-9, abs=1e-12)
        assert item["overshoot"] == pytest.approx(expected_overshoot(0.4), abs=0.2)


@pytest.mark.parametrize("zetas", [(0.4, 0.6), (0.6, 0.4)])
def test_bench_takes_the_worse_edge_in_either_order(tmp_path, zetas):
    print(f"released edges with zeta {zetas}, armed edges the other way round")
    write_run(tmp_path, drive_and_response(zetas), drive_and_response(zetas[::-1], step=-0.5e-3))
    figures = measure.bench_buffer(tmp_path)
    assert figures["overshoot_pct"] == pytest.approx(expected_overshoot(0.4), abs=0.2)
    assert figures["armed_overshoot_pct"] == pytest.approx(expected_overshoot(0.4), abs=0.2)


def test_released_and_armed_are_kept_apart(tmp_path):
    write_run(tmp_path, drive_and_response((0.2, 0.2)), drive_and_response((0.7, 0.7)))
    figures = measure.bench_buffer(tmp_path)
    assert figures["overshoot_pct"] == pytest.approx(expected_overshoot(0.2), abs=0.3)
    assert figures["armed_overshoot_pct"] == pytest.approx(expected_overshoot(0.7), abs=0.2)


def test_overdamped_edges_read_zero():
    steps = measure.step_responses(*drive_and_response((1.0 - 1e-9, 1.0 - 1e-9)), 1e-6)
    assert [item["overshoot"] for item in steps] == pytest.approx([0, 0], abs=0.05)


@pytest.mark.parametrize("gain, why", [(0.0, "no step"), (-1.0, "swapped sign"), (0.3, "a fraction of the step"), (2.0, "twice the step")])
def test_responses_that_do_not_follow_fail(gain, why):
    print(f"response with {why}")
    with pytest.raises(measure.MeasureError):
        measure.step_responses(*drive_and_response(gain=gain), 1e-6)


def test_a_ring_that_has_not_settled_fails():
    with pytest.raises(measure.MeasureError):
        measure.step_responses(*drive_and_response((0.0005, 0.0005)), 1e-6)


def test_a_drive_without_an_edge_fails():
    time, drive, response = drive_and_response()
    with pytest.raises(measure.MeasureError):
        measure.step_responses(time, np.zeros_like(drive), response, 1e-6)
    with pytest.raises(measure.MeasureError):
        measure.step_responses(time, 1e-12 * np.sin(2 * np.pi * 3e7 * time), response, 1e-6)


@pytest.mark.parametrize("step, edge, why", [(2e-3, 2e-9, "up to"), (-2e-3, 2e-9, "up to"), (0.5e-3, 100e-9, "under"), (0.5e-3, 6e-9, "under")])
def test_bench_refuses_a_drive_out_of_its_limits(tmp_path, step, edge, why):
    print(f"drive of {1e3 * step:g} mV with {1e9 * edge:g} ns edges")
    write_run(tmp_path, drive_and_response(), drive_and_response(step=step, edge=edge))
    with pytest.raises(measure.MeasureError, match=f"armed step .* not {why}"):
        measure.bench_buffer(tmp_path)


def test_bench_refuses_a_single_polarity(tmp_path):
    time, drive, response = drive_and_response()
    late = time >= EDGES[1]
    drive[late] = 0.5e-3
    response[late] = response[time < EDGES[1]][-1]
    write_run(tmp_path, (time, drive, response), drive_and_response())
    with pytest.raises(measure.MeasureError):
        measure.bench_buffer(tmp_path)


@pytest.mark.parametrize("ipass", [(9.4e-3, 10e-3), (10e-3, 10.6e-3), (0.0, 10e-3)])
def test_bench_refuses_a_pass_away_from_iload(tmp_path, ipass):
    write_run(tmp_path, drive_and_response(), drive_and_response(), ipass=ipass)
    with pytest.raises(measure.MeasureError):
        measure.bench_buffer(tmp_path)


def test_bench_refuses_the_transient_fallback(tmp_path):
    log = "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"
    write_run(tmp_path, drive_and_response(), drive_and_response(), log=log)
    with pytest.raises(measure.MeasureError):
        measure.bench_buffer(tmp_path)


@pytest.mark.parametrize("name", ["buffer.txt", "buffer_op.txt", "run.log"])
def test_bench_fails_on_a_missing_file(tmp_path, name):
    write_run(tmp_path, drive_and_response(), drive_and_response())
    (tmp_path / name).unlink()
    with pytest.raises(measure.MeasureError):
        measure.bench_buffer(tmp_path)
    assert measure.main(["measure.py", "buffer", str(tmp_path)]) == 1


def garble_row(text):
    lines = text.splitlines()
    lines[5000] = lines[5000][:-8] + "garbled"
    return "\n".join(lines) + "\n"


def drop_armed(text):
    return "\n".join(" ".join(line.split()[:3]) for line in text.splitlines()) + "\n"


@pytest.mark.parametrize("name, garble", [
    ("buffer.txt", garble_row),
    ("buffer.txt", drop_armed),
    ("buffer.txt", lambda text: text.splitlines()[0] + "\n"),
    ("buffer_op.txt", lambda text: text.replace("armed_ipass 0.01001", "armed_ipass")),
    ("buffer_op.txt", lambda text: text.replace("armed_ipass 0.01001", "armed_ipass nan")),
    ("buffer_op.txt", lambda text: text.replace("iload 0.01", "")),
    ("buffer_op.txt", lambda text: ""),
])
def test_bench_fails_on_a_garbled_file(tmp_path, name, garble):
    write_run(tmp_path, drive_and_response(), drive_and_response())
    path = tmp_path / name
    path.write_text(garble(path.read_text()))
    with pytest.raises(measure.MeasureError) as error:
        measure.bench_buffer(tmp_path)
    print(f"{name}: {error.value}")


def test_command_prints_both_figures(tmp_path, capsys):
    write_run(tmp_path, drive_and_response((0.4, 0.5)), drive_and_response((0.6, 0.5)))
    assert measure.main(["measure.py", "buffer", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["overshoot_pct"]) == pytest.approx(expected_overshoot(0.4), abs=0.2)
    assert float(printed["armed_overshoot_pct"]) == pytest.approx(expected_overshoot(0.5), abs=0.2)


def test_bench_reading_on_simulated_second_order_steps(tmp_path):
    print("running ngspice on tests/cases/buffer_second_order.sp")
    shutil.copy(CASES / "buffer_second_order.sp", tmp_path)
    run = subprocess.run(["ngspice", "-b", "buffer_second_order.sp"], cwd=tmp_path, capture_output=True, text=True, check=True)
    (tmp_path / "run.log").write_text(run.stdout + run.stderr)
    figures = measure.bench_buffer(tmp_path)
    assert figures["overshoot_pct"] == pytest.approx(expected_overshoot(0.4), abs=0.3)
    assert figures["armed_overshoot_pct"] == pytest.approx(expected_overshoot(0.6), abs=0.3)


@pytest.mark.parametrize("case", ["all zeros", "flat at 2.6 V"])
def test_bench_refuses_dead_tables(tmp_path, case):
    print(f"buffer table: {case}")
    time, _, _ = drive_and_response()
    flat = np.zeros_like(time) if case == "all zeros" else np.full_like(time, 2.6)
    write_run(tmp_path, (time, flat, flat), (time, flat, flat))
    with pytest.raises(measure.MeasureError):
        measure.bench_buffer(tmp_path)
    assert measure.main(["measure.py", "buffer", str(tmp_path)]) == 1
