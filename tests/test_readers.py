"""Bench readers on written tables"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

CLEAN_LOG = "Note: Dynamic gmin stepping completed\n"


def write_table(path, columns):
    """A wrdata table: the scale, then each vector, complex ones as two columns of the same name."""
    names, data = [], []
    for name, values in columns:
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    rows = "\n".join(" ".join(f"{value:.12e}" for value in row) for row in zip(*data))
    path.write_text(" " + " ".join(names) + "\n" + rows + "\n")


def edge(time, at, low, high, rise=100e-9):
    return np.interp(time, [0, at, at + rise, time[-1] + 1], [low, low, high, high])


# enable

ENABLE_TIME = np.arange(0, 250e-6 + 1e-9, 20e-9)
ENABLE_EDGE = 5.05e-6


def charge(time, start, final, tau):
    after = np.clip(time - start, 0, None)
    return np.where(time < start, 0.0, final * (1 - np.exp(-after / tau)))


def enable_supply(time):
    """1 mA drawn from vsupply after the edge, as ngspice signs it."""
    return -np.where(time < ENABLE_EDGE, 1e-9, 1e-3)


def write_enable(folder, vout, en=None, supply=None, name="enable.txt", log=CLEAN_LOG):
    time = ENABLE_TIME
    en = edge(time, 5e-6, 0, 1.2) if en is None else en
    supply = enable_supply(time) if supply is None else supply
    vea = np.full_like(time, 1.3)
    write_table(folder / name, [("time", time), ("v(vout)", vout), ("v(en)", en), ("vea", vea), ("i(vsupply)", supply)])
    (folder / "run.log").write_text(log)


def test_enable_settles_against_2v5_not_its_own_end(tmp_path):
    print("exponential start-up to 2.52 V: settled when it passes 2.45 V")
    tau = 10e-6
    write_enable(tmp_path, charge(ENABLE_TIME, ENABLE_EDGE, 2.52, tau))
    figures = measure.bench_enable(tmp_path)
    assert figures["settle_us"] == pytest.approx(1e6 * tau * math.log(2.52 / 0.07), rel=2e-3)
    assert figures["vout_end_v"] == pytest.approx(2.52, abs=1e-6)


def test_enable_settles_from_above(tmp_path):
    print("ramp to 2.8 V in 20 us, then down to 2.5 V: settled when it passes 2.55 V")
    tau = 10e-6
    after = ENABLE_TIME - ENABLE_EDGE
    vout = np.where(after < 0, 0.0, np.where(after < 20e-6, 2.8 * after / 20e-6, 2.5 + 0.3 * np.exp(-(after - 20e-6) / tau)))
    write_enable(tmp_path, vout)
    figures = measure.bench_enable(tmp_path)
    assert figures["settle_us"] == pytest.approx(20 + 1e6 * tau * math.log(6), rel=2e-3)


def test_enable_times_from_the_last_rising_edge(tmp_path):
    print("released run: en low at 100 us, high at 150 us, output back within 2% 3.4 us later")
    time, tau = ENABLE_TIME, 10e-6
    en = edge(time, 0, 1.2, 1.2) - edge(time, 100e-6, 0, 1.2) + edge(time, 150e-6, 0, 1.2)
    droop = np.interp(time, [0, 100e-6, 150.05e-6, 1], [2.5, 2.5, 2.43, 2.43])
    vout = np.where(time < 150.05e-6, droop, 2.5 - 0.07 * np.exp(-(time - 150.05e-6) / tau))
    write_enable(tmp_path, vout, en=en, supply=np.full_like(time, -1e-3), name="enable_released.txt")
    figures = measure.bench_enable(tmp_path)
    assert figures["settle_us"] == pytest.approx(1e6 * tau * math.log(0.07 / 0.05), rel=5e-3)


def test_enable_reads_the_supply_peak(tmp_path):
    supply = -(1e-3 + 60e-3 * np.exp(-(((ENABLE_TIME - 30e-6) / 5e-6) ** 2)))
    write_enable(tmp_path, charge(ENABLE_TIME, ENABLE_EDGE, 2.5, 10e-6), supply=supply)
    assert measure.bench_enable(tmp_path)["inrush_ma"] == pytest.approx(61, rel=1e-3)


@pytest.mark.parametrize("final, why", [
    (0.0, "stuck at 0 V"),
    (1.75, "hung at 1.75 V"),
    (2.44, "ends under the band"),
    (2.56, "ends over the band"),
])
def test_enable_refuses_an_output_outside_the_band(tmp_path, final, why):
    print(f"output {why}")
    write_enable(tmp_path, charge(ENABLE_TIME, ENABLE_EDGE, final, 10e-6))
    with pytest.raises(measure.MeasureError, match="2% of 2.5 V"):
        measure.bench_enable(tmp_path)
    assert measure.main(["measure.py", "enable", str(tmp_path)]) == 1


def test_enable_refuses_an_output_still_moving(tmp_path):
    vout = charge(ENABLE_TIME, ENABLE_EDGE, 2.45, 10e-6) + np.clip(ENABLE_TIME - 200e-6, 0, None) * 1e3
    write_enable(tmp_path, vout)
    with pytest.raises(measure.MeasureError, match="still moving"):
        measure.bench_enable(tmp_path)


@pytest.mark.parametrize("case", ["all zeros", "flat at 2.5 V from rest", "no supply current", "swapped supply sign"])
def test_enable_refuses_dead_tables(tmp_path, case):
    print(f"enable table: {case}")
    time, zeros = ENABLE_TIME, np.zeros_like(ENABLE_TIME)
    good = charge(time, ENABLE_EDGE, 2.5, 10e-6)
    if case == "all zeros":
        write_enable(tmp_path, zeros, en=zeros, supply=zeros)
    elif case == "flat at 2.5 V from rest":
        write_enable(tmp_path, np.full_like(time, 2.5))
    elif case == "no supply current":
        write_enable(tmp_path, good, supply=zeros)
    else:
        write_enable(tmp_path, good, supply=-enable_supply(time))
    with pytest.raises(measure.MeasureError):
        measure.bench_enable(tmp_path)


# hold

HOLD_TIME = np.arange(0, 210e-6 + 1e-9, 10e-9)


def kick_response(time, start, end, current, amplitude, tau, frequency=2.4e6):
    """vout's answer to a kick: a ramp while it lasts, then a ring decaying with tau."""
    sign = 1 if current > 0 else -1
    during = (time >= start) & (time < end)
    after = time >= end
    response = np.zeros_like(time)
    response[during] = -sign * amplitude * (time[during] - start) / (end - start)
    elapsed = time[after] - end
    response[after] = -sign * amplitude * np.exp(-elapsed / tau) * np.cos(2 * np.pi * frequency * elapsed)
    return response


def write_hold(folder, kicks, taus, vg_taus=None, extra=None, iload=1e-3, zc=None, amplitude=1e-3):
    """A hold run with kicks as (start, end, current); each kick rings with its own tau on vout and vg."""
    time = HOLD_TIME
    vout = np.full_like(time, 2.5)
    vg = np.full_like(time, 2.6)
    vg_taus = taus if vg_taus is None else vg_taus
    for (start, end, current), tau, vg_tau in zip(kicks, taus, vg_taus):
        vout += kick_response(time, start, end, current, amplitude, tau)
        vg += 10 * kick_response(time, start, end, current, amplitude, vg_tau)
    if extra is not None:
        vout += extra
    zc = np.full_like(time, 1.0) if zc is None else zc
    write_table(folder / "hold.txt", [("time", time), ("v(vout)", vout), ("vg", vg), ("vea", np.full_like(time, 1.3)), ("zc", zc), ("i(vsupply)", np.full_like(time, -1e-3))])
    lines = [f"iload {iload}", "vdd 3.3"] + [f"kick {start} {end} {current}" for start, end, current in kicks]
    (folder / "hold_kick.txt").write_text("\n".join(lines) + "\n")
    (folder / "run.log").write_text(CLEAN_LOG)


DRAW = (10.05e-6, 11.05e-6, 1e-3)
LIFT = (110.05e-6, 111.05e-6, -1e-3)


def expected_decay(tau, span=100e-6 - 1e-6):
    return math.exp(-2 * span / 3 / tau)


def test_hold_decay_of_a_single_kick(tmp_path):
    print("one kick at 10 mA, ring decaying with 60 us")
    write_hold(tmp_path, [DRAW], [60e-6], iload=10e-3)
    figures = measure.bench_hold(tmp_path)
    assert figures["ring_decay"] == pytest.approx(expected_decay(60e-6, 199e-6), rel=0.03)
    # the ring's own envelope at the start of the last third, both ways
    assert figures["ring_late_mv"] == pytest.approx(2 * math.exp(-2 * 199e-6 / 3 / 60e-6), rel=0.03)


@pytest.mark.parametrize("taus", [(20e-6, 60e-6), (60e-6, 20e-6)])
def test_hold_takes_the_slower_kick_in_either_order(tmp_path, taus):
    print(f"draw and lift kicks ringing with {taus} s")
    write_hold(tmp_path, [DRAW, LIFT], taus)
    assert measure.bench_hold(tmp_path)["ring_decay"] == pytest.approx(expected_decay(60e-6), rel=0.03)


@pytest.mark.parametrize("vout_tau, vg_tau", [(20e-6, 60e-6), (60e-6, 20e-6)])
def test_hold_takes_the_slower_of_vout_and_vg(tmp_path, vout_tau, vg_tau):
    write_hold(tmp_path, [DRAW, LIFT], [vout_tau, vout_tau], vg_taus=[vg_tau, vg_tau])
    assert measure.bench_hold(tmp_path)["ring_decay"] == pytest.approx(expected_decay(60e-6), rel=0.03)


@pytest.mark.parametrize("after", [DRAW, LIFT])
def test_hold_catches_a_sustained_ring(tmp_path, after):
    print(f"2.4 MHz ring of 0.5 mV peak to peak, sustained after the kick at {after[0]:.4g} s")
    ring = 0.25e-3 * np.sin(2 * np.pi * 2.4e6 * HOLD_TIME) * (HOLD_TIME >= after[1])
    write_hold(tmp_path, [DRAW, LIFT], [10e-6, 10e-6], extra=ring)
    figures = measure.bench_hold(tmp_path)
    print(f"ring_decay {figures['ring_decay']:.3g}, ring_late_mv {figures['ring_late_mv']:.3g}")
    # the ratio alone would pass it
    assert figures["ring_decay"] < 0.5
    assert figures["ring_late_mv"] == pytest.approx(0.5, rel=0.03)


def test_hold_takes_the_drift_out_of_the_late_ring(tmp_path):
    print("quiet ring on a settling level that drifts 0.5 mV with 300 us")
    drift = 0.5e-3 * np.exp(-HOLD_TIME / 300e-6)
    write_hold(tmp_path, [DRAW, LIFT], [5e-6, 5e-6], extra=drift)
    assert measure.bench_hold(tmp_path)["ring_late_mv"] < 1e-3


def test_hold_counts_zc_edges(tmp_path):
    zc = np.where((HOLD_TIME > 50e-6) & (HOLD_TIME < 60e-6), 3.0, 0.2)
    write_hold(tmp_path, [DRAW, LIFT], [10e-6, 10e-6], zc=zc)
    figures = measure.bench_hold(tmp_path)
    assert figures["zc_edges"] == 2
    assert figures["zc_pp_mv"] == pytest.approx(2800)


@pytest.mark.parametrize("kicks, why", [
    ([(10.05e-6, 11.05e-6, -1e-3), LIFT], "a draw that lifts vout"),
    ([DRAW, (110.05e-6, 111.05e-6, 1e-3)], "a lift that pulls vout down"),
])
def test_hold_refuses_a_response_of_the_wrong_sign(tmp_path, kicks, why):
    print(why)
    write_hold(tmp_path, [DRAW, LIFT], [10e-6, 10e-6])
    # at 10 mA, where a lift is not required
    lines = ["iload 0.01", "vdd 3.3"] + [f"kick {start} {end} {current}" for start, end, current in kicks]
    (tmp_path / "hold_kick.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="moved against it"):
        measure.bench_hold(tmp_path)


@pytest.mark.parametrize("kicks, iload, why", [
    ([(10.05e-6, 11.05e-6, 10e-6)], 10e-3, "a kick of 10 uA"),
    ([DRAW], 1e-3, "no lift at 1 mA"),
    ([DRAW], 0.0, "no lift at no load"),
    ([LIFT, DRAW], 1e-3, "kicks out of order"),
])
def test_hold_refuses_kicks_that_miss_the_rules(tmp_path, kicks, iload, why):
    print(why)
    write_hold(tmp_path, kicks, [10e-6] * len(kicks), iload=iload)
    with pytest.raises(measure.MeasureError):
        measure.bench_hold(tmp_path)


@pytest.mark.parametrize("case", ["all zeros", "flat at 2.5 V", "hung at 1.75 V"])
def test_hold_refuses_dead_and_hung_tables(tmp_path, case):
    print(f"hold table: {case}")
    level = {"all zeros": 0.0, "flat at 2.5 V": 2.5, "hung at 1.75 V": 1.75}[case]
    write_hold(tmp_path, [DRAW, LIFT], [10e-6, 10e-6], amplitude=0.0)
    flat = np.full_like(HOLD_TIME, level)
    write_table(tmp_path / "hold.txt", [("time", HOLD_TIME), ("v(vout)", flat), ("vg", flat), ("vea", flat), ("zc", flat), ("i(vsupply)", flat)])
    with pytest.raises(measure.MeasureError):
        measure.bench_hold(tmp_path)


@pytest.mark.parametrize("text", ["", "iload 0.001\nvdd 3.3\n", "iload 0.001\nvdd 3.3\nkick 1e-5 1.1e-5\n", "iload 0.001\nkick 1e-5 1.1e-5 1e-3\n", "start 10.05e-6\nend 11.05e-6\n"])
def test_hold_refuses_a_garbled_kick_file(tmp_path, text):
    write_hold(tmp_path, [DRAW, LIFT], [10e-6, 10e-6])
    (tmp_path / "hold_kick.txt").write_text(text)
    with pytest.raises(measure.MeasureError) as error:
        measure.bench_hold(tmp_path)
    print(error.value)


# shb

SENSE = np.arange(0, 10e-6 + 1e-12, 0.05e-6)
SHB_TIME = np.arange(0, 9e-6 + 1e-12, 5e-9)


def write_shb(folder, bias=None, rising=None, enable=None):
    """I_B = 1.5 uA + the sense current, clamped at 4 uA; start-up to 3.6 uA with 0.5 us after the edge at 2.5 us."""
    bias = np.minimum(1.5e-6 + SENSE, 4e-6) if bias is None else bias
    enable = np.interp(SHB_TIME, [0, 2e-6, 3e-6, 9e-6], [0, 0, 3.3, 3.3]) if enable is None else enable
    rising = charge(SHB_TIME, 2.5e-6, 3.6e-6, 0.5e-6) if rising is None else rising
    write_table(folder / "shb_dc.txt", [("i-sweep", SENSE), ("ib", bias)])
    write_table(folder / "shb_tran.txt", [("time", SHB_TIME), ("ib", rising), ("v(en_i)", enable)])


def test_shb_figures(tmp_path):
    print("clamp reached 95% at 2.3 uA of sense current, 11.5 mA of load")
    write_shb(tmp_path)
    figures = measure.bench_shb(tmp_path)
    assert figures["imin_ua"] == pytest.approx(1.5)
    assert figures["imax_ua"] == pytest.approx(4.0)
    assert figures["knee_ma"] == pytest.approx(11.5, abs=0.01)
    assert figures["start_us"] == pytest.approx(0.5 * math.log(10), rel=0.01)


def test_shb_starts_from_the_last_edge(tmp_path):
    enable = np.interp(SHB_TIME, [0, 0.5e-6, 0.6e-6, 1e-6, 1.1e-6, 2e-6, 3e-6, 9e-6], [0, 0, 3.3, 3.3, 0, 0, 3.3, 3.3])
    write_shb(tmp_path, enable=enable)
    assert measure.bench_shb(tmp_path)["start_us"] == pytest.approx(0.5 * math.log(10), rel=0.01)


@pytest.mark.parametrize("case", ["never rises", "rises under I_min", "on before the edge", "en_i never rises", "all zeros"])
def test_shb_refuses_a_bias_that_does_not_start(tmp_path, case):
    print(f"start-up: {case}")
    rising, enable = None, None
    if case == "never rises":
        rising = np.full_like(SHB_TIME, 1.2e-13)
    elif case == "rises under I_min":
        rising = charge(SHB_TIME, 2.5e-6, 0.5e-6, 0.5e-6)
    elif case == "on before the edge":
        rising = np.full_like(SHB_TIME, 3.6e-6)
    elif case == "en_i never rises":
        enable = np.zeros_like(SHB_TIME)
    else:
        rising, enable = np.zeros_like(SHB_TIME), np.zeros_like(SHB_TIME)
    write_shb(tmp_path, rising=rising, enable=enable)
    with pytest.raises(measure.MeasureError):
        measure.bench_shb(tmp_path)
    assert measure.main(["measure.py", "shb", str(tmp_path)]) == 1


@pytest.mark.parametrize("case", ["all zeros", "flat", "swapped sign", "no clamp in the sweep"])
def test_shb_refuses_a_dead_sweep(tmp_path, case):
    bias = {
        "all zeros": np.zeros_like(SENSE),
        "flat": np.full_like(SENSE, 1.5e-6),
        "swapped sign": -np.minimum(1.5e-6 + SENSE, 4e-6),
        "no clamp in the sweep": 1.5e-6 + 0.25 * SENSE,
    }[case]
    write_shb(tmp_path, bias=bias)
    with pytest.raises(measure.MeasureError):
        measure.bench_shb(tmp_path)


# dc

def write_dc(folder, text="2.4951\n", log=CLEAN_LOG):
    (folder / "dc_vout.txt").write_text(text)
    (folder / "run.log").write_text(log)


def test_dc_figures(tmp_path):
    write_dc(tmp_path)
    assert measure.bench_dc(tmp_path) == pytest.approx({"vout_v": 2.4951, "vout_mv": 2495.1})


@pytest.mark.parametrize("text", ["0\n", "-2.8e-30\n", "0.007\n", "nan\n", "", "garbled\n"])
def test_dc_refuses_a_dead_or_garbled_value(tmp_path, text):
    print(f"dc_vout.txt holding {text!r}")
    write_dc(tmp_path, text)
    with pytest.raises(measure.MeasureError):
        measure.bench_dc(tmp_path)
    assert measure.main(["measure.py", "dc", str(tmp_path)]) == 1


# iq and shutdown

SUPPLY_TIME = np.arange(0, 200e-6 + 1e-12, 100e-9)


def write_iq(folder, current, vout=None):
    vout = np.full_like(SUPPLY_TIME, 2.497) if vout is None else vout
    write_table(folder / "iq.txt", [("time", SUPPLY_TIME), ("i(vsupply)", -np.broadcast_to(current, SUPPLY_TIME.shape)), ("v(vout)", vout)])
    (folder / "run.log").write_text(CLEAN_LOG)


def test_iq_is_the_mean_of_the_last_50us(tmp_path):
    print("30 uA, then 35 uA over the last 50 us")
    write_iq(tmp_path, np.where(SUPPLY_TIME < 150e-6, 30e-6, 35e-6))
    assert measure.bench_iq(tmp_path)["iq_ua"] == pytest.approx(35, rel=0.01)


@pytest.mark.parametrize("case", ["all zeros", "swapped sign", "hung at 1.75 V", "falls out mid-run"])
def test_iq_refuses_dead_and_hung_tables(tmp_path, case):
    print(f"iq table: {case}")
    if case == "all zeros":
        write_iq(tmp_path, 0.0, np.zeros_like(SUPPLY_TIME))
    elif case == "swapped sign":
        write_iq(tmp_path, -32.8e-6)
    elif case == "hung at 1.75 V":
        write_iq(tmp_path, 32.8e-6, np.full_like(SUPPLY_TIME, 1.75))
    else:
        write_iq(tmp_path, 32.8e-6, np.where(SUPPLY_TIME < 100e-6, 2.497, 2.2))
    with pytest.raises(measure.MeasureError):
        measure.bench_iq(tmp_path)


def write_ishdn(folder, current):
    write_table(folder / "ishdn.txt", [("time", SUPPLY_TIME[:1001]), ("i(vsupply)", -np.broadcast_to(current, SUPPLY_TIME[:1001].shape))])
    (folder / "run.log").write_text(CLEAN_LOG)


def test_ishdn_is_the_mean_of_the_last_50us(tmp_path):
    write_ishdn(tmp_path, np.where(SUPPLY_TIME[:1001] < 50e-6, 2e-6, 0.29e-6))
    assert measure.bench_ishdn(tmp_path)["ishdn_ua"] == pytest.approx(0.29, rel=0.01)


@pytest.mark.parametrize("current", [0.0, -0.29e-6])
def test_ishdn_refuses_a_dead_table_or_a_swapped_sign(tmp_path, current):
    write_ishdn(tmp_path, current)
    with pytest.raises(measure.MeasureError):
        measure.bench_ishdn(tmp_path)


# psr

PSR_FREQUENCY = np.logspace(2, 7, 101)


def supply_response(frequency):
    """55 dB of rejection at low frequency, a zero at 100 kHz and a pole at 10 MHz."""
    s = 1j * frequency
    return 10 ** (-55 / 20) * (1 + s / 1e5) / (1 + s / 1e7)


def write_psr(folder, vout=None, vin=None, frequency=PSR_FREQUENCY, operating_point="2.4951\n"):
    vout = supply_response(frequency) if vout is None else vout
    vin = np.ones_like(frequency) + 0j if vin is None else vin
    write_table(folder / "psr.txt", [("frequency", frequency), ("v(vout)", vout), ("v(vin)", vin)])
    (folder / "op_vout.txt").write_text(operating_point)
    (folder / "run.log").write_text(CLEAN_LOG)


def test_psr_at_10khz(tmp_path):
    write_psr(tmp_path)
    expected = -20 * math.log10(abs(supply_response(1e4)))
    print(f"expected {expected:.3f} dB")
    assert measure.bench_psr(tmp_path)["psr_10k_db"] == pytest.approx(expected, abs=0.01)


def test_psr_scales_with_the_drive(tmp_path):
    write_psr(tmp_path, vout=0.5 * supply_response(PSR_FREQUENCY), vin=0.5 * np.ones_like(PSR_FREQUENCY) + 0j)
    assert measure.bench_psr(tmp_path)["psr_10k_db"] == pytest.approx(-20 * math.log10(abs(supply_response(1e4))), abs=0.01)


@pytest.mark.parametrize("case", ["no drive", "no response", "sweep short of 10 kHz", "operating point out of regulation"])
def test_psr_refuses_dead_runs(tmp_path, case):
    print(f"psr run: {case}")
    if case == "no drive":
        write_psr(tmp_path, vin=np.zeros_like(PSR_FREQUENCY) + 0j)
    elif case == "no response":
        write_psr(tmp_path, vout=np.zeros_like(PSR_FREQUENCY) + 0j)
    elif case == "sweep short of 10 kHz":
        short = np.logspace(2, 3.9, 40)
        write_psr(tmp_path, vout=supply_response(short), vin=np.ones_like(short) + 0j, frequency=short)
    else:
        write_psr(tmp_path, operating_point="7e-3\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_psr(tmp_path)


# step

STEP_TIME = np.arange(0, 200e-6 + 1e-12, 10e-9)


def pulse(time, at, size, tau):
    """A jump of size at at, decaying with tau."""
    return np.where(time < at, 0.0, size * np.exp(-np.clip(time - at, 0, None) / tau))


def write_step(folder, vout=None, tail=None, vea=None):
    time = STEP_TIME
    vout = 2.497 - 0.003 * edge(time, 20e-6, 0, 1, 300e-9) + 0.003 * edge(time, 100e-6, 0, 1, 300e-9) - pulse(time, 20.3e-6, 45e-3, 3e-6) + pulse(time, 100.3e-6, 38e-3, 3e-6) if vout is None else vout
    if tail is None:
        tail = 1.7e-6 + 2.3e-6 * edge(time, 20e-6, 0, 1, 300e-9) - 2.3e-6 * edge(time, 100e-6, 0, 1, 300e-9) + pulse(time, 20.3e-6, 0.2e-6, 2e-6) - pulse(time, 100.3e-6, 0.25e-6, 2e-6)
    if vea is None:
        vea = 1.3 + 0.05e-3 * np.sin(2 * np.pi * 1e6 * time) * (time > 90e-6) * (time < 100e-6) + 0.02e-3 * np.sin(2 * np.pi * 1e6 * time) * (time > 190e-6)
    write_table(folder / "step.txt", [("time", time), ("v(vout)", vout), ("vea", vea), ("tail", tail)])
    (folder / "run.log").write_text(CLEAN_LOG)


def test_step_figures(tmp_path):
    print("45 mV down at 20 us, 38 mV up at 100 us, tail 1.7 to 4 uA")
    write_step(tmp_path)
    figures = measure.bench_step(tmp_path)
    assert figures["undershoot_mv"] == pytest.approx(48, abs=0.05)
    assert figures["overshoot_mv"] == pytest.approx(41, abs=0.05)
    assert figures["tail_peak_pct"] == pytest.approx(105, abs=0.1)
    assert figures["tail_dip_pct"] == pytest.approx(100 * 1.45 / 1.7, abs=0.1)
    assert figures["vea_ring_mv"] == pytest.approx(0.1, rel=0.01)


def test_step_takes_the_larger_vea_ring_in_either_window(tmp_path):
    time = STEP_TIME
    vea = 1.3 + 0.02e-3 * np.sin(2 * np.pi * 1e6 * time) * (time > 90e-6) * (time < 100e-6) + 0.05e-3 * np.sin(2 * np.pi * 1e6 * time) * (time > 190e-6)
    write_step(tmp_path, vea=vea)
    assert measure.bench_step(tmp_path)["vea_ring_mv"] == pytest.approx(0.1, rel=0.01)


@pytest.mark.parametrize("case", ["all zeros", "flat at 2.5 V", "edges swapped", "hung at 1.75 V"])
def test_step_refuses_dead_and_swapped_tables(tmp_path, case):
    print(f"step table: {case}")
    time = STEP_TIME
    if case == "all zeros":
        write_step(tmp_path, vout=np.zeros_like(time), tail=np.zeros_like(time), vea=np.zeros_like(time))
    elif case == "flat at 2.5 V":
        write_step(tmp_path, vout=np.full_like(time, 2.5))
    elif case == "edges swapped":
        tail = 4e-6 - 2.3e-6 * edge(time, 20e-6, 0, 1, 300e-9) + 2.3e-6 * edge(time, 100e-6, 0, 1, 300e-9)
        write_step(tmp_path, tail=tail)
    else:
        write_step(tmp_path, vout=np.full_like(time, 1.75))
    with pytest.raises(measure.MeasureError):
        measure.bench_step(tmp_path)


# loop, from both injections written out

LOOP_FREQUENCY = np.logspace(0, 8, 1601)


def write_loop(folder, scale_current=1.0, zero=False):
    s = 1j * LOOP_FREQUENCY
    forward = 1000 / ((1 + s / 100) * (1 + s / 1e5))
    output_impedance, input_impedance = 1e3, 10e3
    vb1 = 1 / (1 + forward + output_impedance / input_impedance)
    va1 = vb1 - 1
    va2 = input_impedance * output_impedance / (output_impedance + (1 + forward) * input_impedance)
    current = -scale_current * va2 / input_impedance
    if zero:
        va1, vb1, current = 0 * va1, 0 * vb1, 0 * current
    write_table(folder / "loop_v.txt", [("frequency", LOOP_FREQUENCY), ("v(vea)", va1), ("v(bufin)", vb1)])
    write_table(folder / "loop_i.txt", [("frequency", LOOP_FREQUENCY), ("i(vprobe)", current)])
    (folder / "op_vout.txt").write_text("2.4951\n2.4951\n")
    (folder / "run.log").write_text(CLEAN_LOG)


def test_loop_figures_from_written_tables(tmp_path):
    write_loop(tmp_path)
    figures = measure.bench_loop(tmp_path)
    loaded = 1000 * 10 / 11
    frequency = np.logspace(0, 8, 400001)
    loop = loaded / ((1 + 1j * frequency / 100) * (1 + 1j * frequency / 1e5))
    index = np.argmin(np.abs(np.abs(loop) - 1))
    print(f"pm {figures['pm_deg']:.2f} deg at {figures['ugb_hz']:.4g} Hz")
    assert figures["pm_deg"] == pytest.approx(180 + np.degrees(np.angle(loop[index])), abs=0.2)
    assert figures["ugb_hz"] == pytest.approx(frequency[index], rel=0.01)


def test_loop_refuses_dead_tables(tmp_path):
    write_loop(tmp_path, zero=True)
    with pytest.raises(measure.MeasureError):
        measure.bench_loop(tmp_path)
    assert measure.main(["measure.py", "loop", str(tmp_path)]) == 1


# missing and garbled files, every reader

RUNS = {
    "enable": (lambda folder: write_enable(folder, charge(ENABLE_TIME, ENABLE_EDGE, 2.5, 10e-6)), ["enable.txt", "run.log"]),
    "hold": (lambda folder: write_hold(folder, [DRAW, LIFT], [10e-6, 10e-6]), ["hold.txt", "hold_kick.txt", "run.log"]),
    "shb": (write_shb, ["shb_dc.txt", "shb_tran.txt"]),
    "dc": (write_dc, ["dc_vout.txt", "run.log"]),
    "step": (write_step, ["step.txt", "run.log"]),
    "psr": (write_psr, ["psr.txt", "op_vout.txt", "run.log"]),
    "iq": (lambda folder: write_iq(folder, 32.8e-6), ["iq.txt", "run.log"]),
    "ishdn": (lambda folder: write_ishdn(folder, 0.29e-6), ["ishdn.txt", "run.log"]),
    "loop": (write_loop, ["loop_v.txt", "loop_i.txt", "op_vout.txt", "run.log"]),
}
FILES = [(bench, name) for bench, (_, names) in RUNS.items() for name in names]
TABLES = [(bench, name) for bench, name in FILES if name.endswith(".txt") and name not in ("op_vout.txt", "hold_kick.txt", "dc_vout.txt")]


@pytest.mark.parametrize("bench", RUNS)
def test_every_reader_reads_its_written_run(tmp_path, bench, capsys):
    RUNS[bench][0](tmp_path)
    assert measure.main(["measure.py", bench, str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    with capsys.disabled():
        print(f"\n{bench}: {' '.join(printed.split())}")


@pytest.mark.parametrize("bench, name", FILES)
def test_every_reader_fails_on_a_missing_file(tmp_path, bench, name):
    RUNS[bench][0](tmp_path)
    (tmp_path / name).unlink()
    assert measure.main(["measure.py", bench, str(tmp_path)]) == 1


@pytest.mark.parametrize("bench, name", TABLES)
@pytest.mark.parametrize("garble", ["a word in a row", "a short row", "header only", "empty"])
def test_every_reader_fails_on_a_garbled_table(tmp_path, bench, name, garble):
    RUNS[bench][0](tmp_path)
    path = tmp_path / name
    lines = path.read_text().splitlines()
    middle = len(lines) // 2
    if garble == "a word in a row":
        lines[middle] = lines[middle].rsplit(" ", 1)[0] + " garbled"
    elif garble == "a short row":
        lines[middle] = lines[middle].rsplit(" ", 1)[0]
    elif garble == "header only":
        lines = lines[:1]
    else:
        lines = []
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.BENCHES[bench](tmp_path)


@pytest.mark.parametrize("bench", ["enable", "hold", "step", "iq", "ishdn", "psr", "loop"])
def test_every_reader_refuses_the_transient_fallback(tmp_path, bench):
    RUNS[bench][0](tmp_path)
    (tmp_path / "run.log").write_text(CLEAN_LOG + "Note: Transient op started\nNote: Transient op finished successfully\n")
    with pytest.raises(measure.MeasureError, match="transient fallback"):
        measure.BENCHES[bench](tmp_path)


@pytest.mark.parametrize("bench", ["enable", "hold", "step", "iq", "ishdn", "psr", "loop"])
def test_a_fallback_before_the_start_up_pass_is_not_held_against_the_run(tmp_path, bench):
    RUNS[bench][0](tmp_path)
    probe = "Note: Transient op started\nNote: Transient op finished successfully\n"
    (tmp_path / "run.log").write_text(probe + "Circuit: second pass\n" + CLEAN_LOG)
    measure.BENCHES[bench](tmp_path)
    (tmp_path / "run.log").write_text(probe + "Circuit: second pass\n" + probe)
    with pytest.raises(measure.MeasureError, match="transient fallback"):
        measure.BENCHES[bench](tmp_path)


@pytest.mark.parametrize("bench, name", TABLES)
def test_every_reader_refuses_an_all_zero_table(tmp_path, bench, name):
    RUNS[bench][0](tmp_path)
    path = tmp_path / name
    lines = path.read_text().splitlines()
    width = len(lines[0].split())
    scale = [line.split()[0] for line in lines[1:]]
    path.write_text(lines[0] + "\n" + "\n".join(" ".join([first] + ["0"] * (width - 1)) for first in scale) + "\n")
    with pytest.raises(measure.MeasureError) as error:
        measure.BENCHES[bench](tmp_path)
    print(f"{bench} {name}: {error.value}")


def test_late_ring_row_fails_a_sustained_ring_and_passes_a_quiet_one(tmp_path):
    import tomllib

    rows = tomllib.loads((Path(__file__).resolve().parents[1] / "signoff/vesper-rail.toml").read_text())["spec"]
    floor = next(row["max"] for row in rows if row["name"] == "hold_ring_late")
    ring = 0.25e-3 * np.sin(2 * np.pi * 2.4e6 * HOLD_TIME) * (HOLD_TIME >= DRAW[1])
    write_hold(tmp_path, [DRAW, LIFT], [5e-6, 5e-6], extra=ring)
    ringing = measure.bench_hold(tmp_path)["ring_late_mv"]
    write_hold(tmp_path, [DRAW, LIFT], [5e-6, 5e-6])
    quiet = measure.bench_hold(tmp_path)["ring_late_mv"]
    print(f"floor {floor} mV: sustained ring {ringing:.3g} mV, quiet run {quiet:.3g} mV")
    assert ringing > 5 * floor
    assert quiet < floor / 100
