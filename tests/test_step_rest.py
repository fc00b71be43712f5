"""Tests of the step_rest bench's measurement"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

UNLOAD, WAKE, STOP = 20e-6, 1.02e-3, 1.2e-3
EDGE = 0.3e-6


def load_of(time, heavy=50e-3):
    return np.interp(time, [0, UNLOAD, UNLOAD + EDGE, WAKE, WAKE + EDGE, STOP], [heavy, heavy, 0, 0, heavy, heavy])


def bump(time, start, height, width):
    """A raised-cosine pulse of the given height and width from start."""
    phase = np.clip((time - start) / width, 0, 1)
    return height * 0.5 * (1 - np.cos(2 * np.pi * phase))


def waveforms(overshoot=0.04, undershoot=0.06, level=2.495, drain_peak=0.2e-3):
    time = np.arange(0, STOP + 0.05e-6, 0.1e-6)
    vout = level + bump(time, UNLOAD, overshoot, 400e-6) - bump(time, WAKE, undershoot, 20e-6)
    drain = bump(time, UNLOAD + 50e-6, drain_peak, 500e-6)
    return time, vout, load_of(time), drain


def write_run(folder, time, vout, load, drain, log="Note: Dynamic gmin stepping completed\n", names=("time", "v(vout)", "load", "vea", "vg", "drain")):
    rows = np.column_stack([time, vout, load, np.full_like(time, 2.3), np.full_like(time, 2.9), drain])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    (folder / "step_rest.txt").write_text("\n".join(lines) + "\n")
    (folder / "run.log").write_text(log)


def test_known_excursions(tmp_path):
    print("raised-cosine overshoot of 40 mV after the unload and dip of 60 mV after the wake-up")
    write_run(tmp_path, *waveforms())
    figures = measure.bench_step_rest(tmp_path)
    print(figures)
    assert figures["vout_min_v"] == pytest.approx(2.435, abs=1e-5)
    assert figures["undershoot_mv"] == pytest.approx(60, abs=0.01)
    assert figures["overshoot_mv"] == pytest.approx(40, abs=0.01)
    assert figures["drain_peak_ma"] == pytest.approx(0.2, abs=1e-4)


def test_levels_are_taken_before_each_edge(tmp_path):
    print("output 10 mV higher from late in the rest on: each excursion is against its own edge's level")
    time, vout, load, drain = waveforms()
    vout = vout + np.where(time > UNLOAD + 500e-6, 0.01, 0.0)
    write_run(tmp_path, time, vout, load, drain)
    figures = measure.bench_step_rest(tmp_path)
    assert figures["undershoot_mv"] == pytest.approx(60, abs=0.01)
    assert figures["vout_min_v"] == pytest.approx(2.445, abs=1e-5)
    assert figures["overshoot_mv"] == pytest.approx(40, abs=0.01)


@pytest.mark.parametrize("order", ["deeper first", "deeper second"])
def test_the_worst_dip_and_peak_in_either_order(tmp_path, order):
    print(f"two dips after the wake-up and two peaks after the unload, {order}")
    time, vout, load, drain = waveforms(overshoot=0.0, undershoot=0.0)
    depths, heights = ((0.07, 0.03), (0.045, 0.02)) if order == "deeper first" else ((0.03, 0.07), (0.02, 0.045))
    vout = vout - bump(time, WAKE + 5e-6, depths[0], 20e-6) - bump(time, WAKE + 80e-6, depths[1], 20e-6)
    vout = vout + bump(time, UNLOAD + 10e-6, heights[0], 100e-6) + bump(time, UNLOAD + 400e-6, heights[1], 100e-6)
    write_run(tmp_path, time, vout, load, drain)
    figures = measure.bench_step_rest(tmp_path)
    assert figures["undershoot_mv"] == pytest.approx(70, abs=0.01)
    assert figures["overshoot_mv"] == pytest.approx(45, abs=0.01)


def test_refuses_edges_in_the_wrong_order(tmp_path):
    print("a load that wakes first and rests afterwards is not this bench")
    time, vout, _, drain = waveforms()
    swapped = 50e-3 - load_of(time)
    write_run(tmp_path, time, vout, swapped, drain)
    with pytest.raises(measure.MeasureError):
        measure.bench_step_rest(tmp_path)


def test_refuses_a_load_that_never_rests_or_a_short_run(tmp_path):
    print("a load that only falls to 5 mA, and a run that stops 10 us after the wake-up")
    time, vout, load, drain = waveforms()
    write_run(tmp_path, time, vout, np.maximum(load, 5e-3), drain)
    with pytest.raises(measure.MeasureError):
        measure.bench_step_rest(tmp_path)
    short = time <= WAKE + 10e-6
    write_run(tmp_path, time[short], vout[short], load[short], drain[short])
    with pytest.raises(measure.MeasureError):
        measure.bench_step_rest(tmp_path)


def test_refuses_a_start_out_of_regulation_or_a_fallback(tmp_path):
    print("first sample at 1.8 V, then a run whose operating point came from the transient fallback")
    time, vout, load, drain = waveforms()
    write_run(tmp_path, time, vout - 0.7, load, drain)
    with pytest.raises(measure.MeasureError):
        measure.bench_step_rest(tmp_path)
    write_run(tmp_path, time, vout, load, drain, log="Transient op started\nTransient op finished successfully\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_step_rest(tmp_path)


def test_refuses_missing_or_garbled_tables(tmp_path):
    print("no table, a table without the load column, and a table with a garbled row")
    (tmp_path / "run.log").write_text("")
    with pytest.raises(measure.MeasureError):
        measure.bench_step_rest(tmp_path)
    write_run(tmp_path, *waveforms(), names=("time", "v(vout)", "iload", "vea", "vg", "drain"))
    with pytest.raises(measure.MeasureError):
        measure.bench_step_rest(tmp_path)
    write_run(tmp_path, *waveforms())
    path = tmp_path / "step_rest.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_step_rest(tmp_path)
    assert measure.main(["measure.py", "step_rest", str(tmp_path / "absent")]) == 1
