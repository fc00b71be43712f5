"""Tests of the bench measurements"""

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


def two_pole(frequency, gain, first, second):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def exact_margin(gain, first, second):
    frequency = np.logspace(0, 8, 200001)
    loop = two_pole(frequency, gain, first, second)
    index = np.argmin(np.abs(np.abs(loop) - 1))
    return 180 + np.degrees(np.angle(loop[index])), frequency[index]


def probe_runs(forward, output_impedance, input_impedance):
    """Node voltages and probe current of both injections for a loop of gain -forward."""
    # series source of 1 V from vea to bufin
    vb1 = 1 / (1 + forward + output_impedance / input_impedance)
    va1 = vb1 - 1
    # 1 A into vea
    va2 = input_impedance * output_impedance / (output_impedance + (1 + forward) * input_impedance)
    return va1, vb1, -va2 / input_impedance


def test_tian_matches_a_known_loop():
    print("checking Tian's combination on an amplifier with output and input impedance")
    frequency = np.logspace(0, 7, 300)
    forward = two_pole(frequency, 2000, 100, 1e5)
    output_impedance = 1e3 * (1 + 1j * frequency / 1e6)
    input_impedance = 10e3 / (1 + 1j * frequency / 3e5)
    va1, vb1, current = probe_runs(forward, output_impedance, input_impedance)
    expected = forward * input_impedance / (input_impedance + output_impedance)
    measured = measure.tian_loop_gain(va1, vb1, current)
    assert np.allclose(measured, expected, rtol=1e-9)


def test_tian_rejects_a_swapped_sign():
    frequency = np.logspace(0, 7, 50)
    forward = two_pole(frequency, 2000, 100, 1e5)
    va1, vb1, current = probe_runs(forward, 1e3, 10e3)
    good = measure.tian_loop_gain(va1, vb1, current)
    flipped = measure.tian_loop_gain(va1, vb1, -current)
    assert not np.allclose(good, flipped, rtol=0.1)


@pytest.mark.parametrize("gain, first, second", [(1000, 100, 1e5), (1000, 100, 3e5), (300, 10, 2e4)])
def test_phase_margin_of_two_poles(gain, first, second):
    print(f"two-pole loop, gain {gain}, poles {first} and {second} Hz")
    frequency = np.logspace(-1, 8, 901)
    margin, bandwidth = measure.phase_margin(frequency, two_pole(frequency, gain, first, second))
    expected_margin, expected_bandwidth = exact_margin(gain, first, second)
    assert margin == pytest.approx(expected_margin, abs=0.5)
    assert bandwidth == pytest.approx(expected_bandwidth, rel=0.02)


def test_margin_takes_the_worst_crossing_in_either_order():
    frequency = np.logspace(0, 8, 1601)
    s = 1j * frequency
    # gain dips below 1 then rises again: two crossings with different margins
    worse_first = 50 * (1 + s / 3e3) ** 2 / ((1 + s / 10) * (1 + s / 30) * (1 + s / 1e6) ** 2)
    better_first = 50 * (1 + s / 30) * (1 + s / 3e3) / ((1 + s / 10) * (1 + s / 100) * (1 + s / 1e6) ** 2)
    for loop in (worse_first, better_first):
        magnitude = np.abs(loop)
        crossings = np.nonzero(np.diff(np.sign(np.log(magnitude))) != 0)[0]
        phase = np.degrees(np.unwrap(np.angle(loop)))
        margins = [180 + phase[i] for i in crossings]
        margin, _ = measure.phase_margin(frequency, loop)
        assert margin == pytest.approx(min(margins), abs=1.0)


def test_phase_margin_refuses_positive_feedback_and_no_crossing():
    frequency = np.logspace(0, 8, 200)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, -two_pole(frequency, 1000, 100, 1e5))
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, two_pole(frequency, 0.5, 100, 1e5))
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency[:20], two_pole(frequency[:20], 1000, 100, 1e5))


def simulate(case, folder, operating_points="2.5\n2.5\n"):
    """Run a case deck in folder as signoff would, with its log and operating points."""
    shutil.copy(CASES / case, folder)
    run = subprocess.run(["ngspice", "-b", case], cwd=folder, check=True, capture_output=True, text=True)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    (folder / "op_vout.txt").write_text(operating_points)


def test_loop_bench_reading_on_a_simulated_loop(tmp_path):
    print("running ngspice on tests/cases/loop_two_pole.sp")
    simulate("loop_two_pole.sp", tmp_path)
    figures = measure.bench_loop(tmp_path)
    expected_margin, expected_bandwidth = exact_margin(1000 * 10 / 11, 100, 1e5)
    assert figures["pm_deg"] == pytest.approx(expected_margin, abs=0.5)
    assert figures["ugb_hz"] == pytest.approx(expected_bandwidth, rel=0.02)
    # the phase of two poles never reaches -180 degrees
    # within one sample of 200 a decade on a slope of up to 40 dB a decade
    assert figures["peak_db"] == pytest.approx(0, abs=0.25)
    assert figures["gm_db"] == -figures["peak_db"]


def test_loop_bench_gain_margin_on_a_simulated_loop(tmp_path):
    print("running ngspice on tests/cases/loop_three_pole.sp")
    simulate("loop_three_pole.sp", tmp_path)
    figures = measure.bench_loop(tmp_path)
    frequency = np.logspace(4, 7, 300001)
    s = 1j * frequency
    loop = 1000 * 10 / 11 / ((1 + s / 100) * (1 + s / 1e5) * (1 + s / 1e6))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    expected = -20 * np.log10(np.abs(loop[np.argmin(np.abs(phase + 180))]))
    print(f"gain margin {figures['gm_db']:.3f} dB, expected {expected:.3f} dB")
    assert figures["gm_db"] == pytest.approx(expected, abs=0.05)
    # within one sample of 200 a decade on a slope of up to 40 dB a decade
    assert figures["peak_db"] == pytest.approx(0, abs=0.25)


def test_loop_bench_refuses_a_fallback_or_a_missing_log(tmp_path):
    simulate("loop_three_pole.sp", tmp_path)
    log = (tmp_path / "run.log").read_text()
    (tmp_path / "run.log").write_text(log + "\nTransient op started\nTransient op finished successfully\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_loop(tmp_path)
    (tmp_path / "run.log").unlink()
    with pytest.raises(measure.MeasureError):
        measure.bench_loop(tmp_path)


@pytest.mark.parametrize("points", ["2.5\n", "2.5\n-2.8e-30\n", "-2.8e-30\n2.5\n", "2.5\n2.5\n2.5\n"])
def test_loop_bench_checks_both_operating_points(tmp_path, points):
    simulate("loop_three_pole.sp", tmp_path, points)
    with pytest.raises(measure.MeasureError):
        measure.bench_loop(tmp_path)


def test_settle_time_of_rising_and_falling_exponentials():
    time = np.linspace(0, 100e-6, 100001)
    tau, start = 5e-6, 10e-6
    shape = np.where(time < start, 0, 1 - np.exp(-(time - start) / tau))
    rising = 2.5 * shape
    assert measure.settle_time(time, 1.0 + rising, start, 0.02) == pytest.approx(tau * math.log(2.5 / (0.02 * 3.5)), rel=0.01)
    falling = 3.5 - rising
    assert measure.settle_time(time, falling, start, 0.02) == pytest.approx(tau * math.log(2.5 / (0.02 * 1.0)), rel=0.01)


def test_settle_time_fails_when_still_moving():
    time = np.linspace(0, 1, 101)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, np.where(time < 1, 0.0, 1.0), 0, 0.02)


def test_step_excursions():
    time = np.linspace(0, 200e-6, 20001)
    value = np.full_like(time, 2.5)
    value[(time > 21e-6) & (time < 22e-6)] = 2.45
    value[(time > 101e-6) & (time < 102e-6)] = 2.53
    under, over = measure.step_excursions(time, value, 20e-6, 100e-6, 5e-6)
    assert under == pytest.approx(0.05, abs=1e-9)
    assert over == pytest.approx(0.03, abs=1e-9)


@pytest.mark.parametrize("direction", [1, -1])
def test_overshoot_of_a_second_order_step(direction):
    zeta, natural = 0.42, 2 * math.pi * 1e6
    time = np.linspace(0, 20e-6, 200001)
    after = np.clip(time - 10e-6, 0, None)
    damped = natural * math.sqrt(1 - zeta**2)
    response = 1 - np.exp(-zeta * natural * after) * (np.cos(damped * after) + zeta / math.sqrt(1 - zeta**2) * np.sin(damped * after))
    value = 1.8 + direction * 0.01 * np.where(time < 10e-6, 0, response)
    expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2))
    assert measure.overshoot_percent(time, value, 10e-6, 1e-6) == pytest.approx(expected, abs=0.5)


def test_level_is_time_weighted():
    time = np.array([0.0, 1.0, 1.1, 2.0])
    value = np.array([1.0, 1.0, 3.0, 3.0])
    assert measure.level(time, value, 0, 2) == pytest.approx((1.0 + 0.2 + 2.7) / 2)


def test_read_table_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v(vout)\n 0 2.5\n 1e-6 nan-ish\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(garbled)
    headless = tmp_path / "headless.txt"
    headless.write_text(" 0 2.5\n 1e-6 2.5\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(headless)
    short = tmp_path / "short.txt"
    short.write_text(" time v(vout)\n 0 2.5 1.0\n 1e-6 2.5 1.0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(short)


def test_command_fails_on_a_missing_run(tmp_path):
    assert measure.main(["measure.py", "loop", str(tmp_path)]) == 1
    assert measure.main(["measure.py", "nonsense", str(tmp_path)]) == 2


def test_regulation_check(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.check_regulation(tmp_path)
    (tmp_path / "op_vout.txt").write_text("2.4951\n")
    measure.check_regulation(tmp_path)
    for wrong in ("-1.02\n", "0.0\n", "3.3\n", "garbled\n", ""):
        (tmp_path / "op_vout.txt").write_text(wrong)
        with pytest.raises(measure.MeasureError):
            measure.check_regulation(tmp_path)


def test_loop_bench_refuses_an_operating_point_out_of_regulation(tmp_path):
    simulate("loop_two_pole.sp", tmp_path, "1.75\n1.75\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_loop(tmp_path)
