#!/usr/bin/env python3
"""Bench measurements"""

import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# wrdata tables

def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    try:
        float(names[0])
    except (IndexError, ValueError):
        pass
    else:
        raise MeasureError(f"{path}: no wrdata header")
    if not names:
        raise MeasureError(f"{path}: empty")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable row ({error})") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: {data.shape} values under {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")
    table = {names[0]: data[:, 0]}
    column = 1
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            table[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            table[name] = data[:, column]
            column += 1
    return table


def column(table, name):
    if name not in table:
        raise MeasureError(f"no vector {name} in the table (has {', '.join(table)})")
    return table[name]


# loop gain

def tian_loop_gain(v_return, v_forward, i_probe):
    """Loop gain from the two injections of Tian's method.

    v_return and v_forward are the voltages on the return and forward sides of the opening with the
    series source driven (run 1); i_probe is the current through that source, from the forward to the
    return side, with the shunt source driving the return side (run 2). The double-injection result is
    exact for a bilateral loop.
    """
    voltage_ratio = -v_return / v_forward
    forward_current = -i_probe
    current_ratio = (1 - forward_current) / forward_current
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequency, gain):
    """Phase margin in degrees and unity-gain frequency of a loop gain with negative feedback at DC.

    Where |T| crosses 1 more than once, the margin is the least of them and the bandwidth the last
    downward crossing.
    """
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain {magnitude[0]:.3g} at the lowest frequency is not above 1")
    if magnitude[-1] >= 1:
        raise MeasureError(f"loop gain {magnitude[-1]:.3g} at the highest frequency is still above 1")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    turns = round(phase[0] / 360)
    phase -= 360 * turns
    if abs(phase[0]) > 60:
        raise MeasureError(f"loop phase {phase[0]:.0f} deg at the lowest frequency: not negative feedback")
    log_magnitude = np.log10(magnitude)
    log_frequency = np.log10(frequency)
    margins, downward = [], []
    for index in np.nonzero(np.diff(np.sign(log_magnitude)) != 0)[0]:
        share = log_magnitude[index] / (log_magnitude[index] - log_magnitude[index + 1])
        crossing = 10 ** (log_frequency[index] + share * (log_frequency[index + 1] - log_frequency[index]))
        phase_there = phase[index] + share * (phase[index + 1] - phase[index])
        margins.append(180 + phase_there)
        if log_magnitude[index] > 0:
            downward.append(crossing)
    return min(margins), downward[-1]


# transients

def settle_time(time, value, start, band):
    """Time after start from which value stays within band (a share) of its last sample."""
    final = value[-1]
    tail = value[time >= time[-1] - 0.1 * (time[-1] - start)]
    if tail.max() - tail.min() > 0.25 * band * abs(final):
        raise MeasureError("the signal is still moving at the end of the window")
    outside = np.nonzero(np.abs(value - final) > band * abs(final))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(time):
        raise MeasureError("the signal never settles inside the window")
    return max(time[last + 1] - start, 0.0)


def window(time, value, start, stop):
    chosen = (time >= start) & (time <= stop)
    if np.count_nonzero(chosen) < 2:
        raise MeasureError(f"fewer than two samples between {start:g} and {stop:g} s")
    return time[chosen], value[chosen]


def level(time, value, start, stop):
    """Time-weighted mean over a window."""
    times, values = window(time, value, start, stop)
    return np.trapezoid(values, times) / (times[-1] - times[0])


def step_excursions(time, value, rise, fall, settle):
    """Undershoot after the load rises at rise, overshoot after it falls at fall, both against the
    level that held for settle seconds before each edge."""
    before_rise = level(time, value, rise - settle, rise)
    before_fall = level(time, value, fall - settle, fall)
    _, after_rise = window(time, value, rise, fall)
    _, after_fall = window(time, value, fall, time[-1])
    return before_rise - after_rise.min(), after_fall.max() - before_fall


def overshoot_percent(time, value, step, settle):
    """Overshoot of a step response at step, against its new level (the mean of the last settle seconds)."""
    start = level(time, value, step - settle, step)
    final = level(time, value, time[-1] - settle, time[-1])
    change = final - start
    if abs(change) < 1e-9:
        raise MeasureError("the step moved the signal by less than 1 nV")
    _, after = window(time, value, step, time[-1])
    peak = after.max() if change > 0 else after.min()
    return max(0.0, 100 * (peak - final) / change)


def peak_to_peak(time, value, start, stop):
    _, values = window(time, value, start, stop)
    return values.max() - values.min()


def last_rising_edge(time, value, threshold):
    """Time of the last rise through threshold, or the start where value never rises through it but starts above."""
    below = value < threshold
    rises = np.nonzero(below[:-1] & ~below[1:])[0]
    if rises.size == 0:
        if below[0]:
            raise MeasureError(f"never rises through {threshold:g}")
        return time[0]
    index = rises[-1]
    share = (threshold - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


# benches

def check_regulation(folder):
    """An AC or small-signal bench means nothing unless its operating point regulates."""
    path = folder / "op_vout.txt"
    if not path.is_file():
        raise MeasureError(f"{path}: no operating point was written")
    try:
        vout = float(path.read_text().split()[0])
    except (IndexError, ValueError):
        raise MeasureError(f"{path}: unreadable operating point") from None
    if not 2.4 <= vout <= 2.6:
        raise MeasureError(f"the operating point has vout at {vout:.4g} V, out of regulation")



def bench_loop(folder):
    check_regulation(folder)
    run1 = read_table(folder / "loop_v.txt")
    run2 = read_table(folder / "loop_i.txt")
    frequency = column(run1, "frequency")
    if not np.allclose(frequency, column(run2, "frequency")):
        raise MeasureError("the two injections were run at different frequencies")
    gain = tian_loop_gain(column(run1, "v(vea)"), column(run1, "v(bufin)"), column(run2, "i(vprobe)"))
    margin, bandwidth = phase_margin(frequency, gain)
    return {"pm_deg": margin, "ugb_hz": bandwidth}


def bench_psr(folder):
    check_regulation(folder)
    table = read_table(folder / "psr.txt")
    frequency = column(table, "frequency")
    ratio = np.abs(column(table, "v(vout)")) / np.abs(column(table, "v(vin)"))
    if not frequency[0] <= 1e4 <= frequency[-1]:
        raise MeasureError("the sweep does not reach 10 kHz")
    gain = np.interp(4.0, np.log10(frequency), np.log10(ratio))
    return {"psr_10k_db": -20 * gain}


def bench_step(folder):
    table = read_table(folder / "step.txt")
    time, vout, vea = column(table, "time"), column(table, "v(vout)"), column(table, "vea")
    rise, fall, settle = 20e-6, 100e-6, 5e-6
    under, over = step_excursions(time, vout, rise, fall, settle)
    return {
        "undershoot_mv": 1e3 * under,
        "overshoot_mv": 1e3 * over,
        "vea_ring_mv": 1e3 * max(peak_to_peak(time, vea, fall - 10e-6, fall), peak_to_peak(time, vea, time[-1] - 10e-6, time[-1])),
    }


def bench_enable(folder):
    table = read_table(folder / "enable.txt")
    time, vout, vea = column(table, "time"), column(table, "v(vout)"), column(table, "vea")
    supply = column(table, "i(vsupply)")
    edge = last_rising_edge(time, column(table, "v(en)"), 0.6)
    return {
        "settle_us": 1e6 * settle_time(time, vout, edge, 0.02),
        "inrush_ma": 1e3 * (-supply).max(),
        "vout_end_v": vout[-1],
        "vea_ring_mv": 1e3 * peak_to_peak(time, vea, time[-1] - 10e-6, time[-1]),
    }


def bench_supply_current(folder, name):
    table = read_table(folder / f"{name}.txt")
    time = column(table, "time")
    current = -column(table, "i(vsupply)")
    return {f"{name}_ua": 1e6 * level(time, current, time[-1] - 50e-6, time[-1])}


def bench_buffer(folder):
    check_regulation(folder)
    table = read_table(folder / "buffer.txt")
    time = column(table, "time")
    return {"overshoot_pct": overshoot_percent(time, column(table, "vg"), 10e-6, 1e-6)}


def bench_shb(folder):
    static = read_table(folder / "shb_dc.txt")
    sense, bias = column(static, "i-sweep"), column(static, "ib")
    clamp = bias[-1]
    knee = np.nonzero(bias >= 0.95 * clamp)[0][0]
    start = read_table(folder / "shb_tran.txt")
    time = column(start, "time")
    edge = last_rising_edge(time, column(start, "v(en_i)"), 0.5 * column(start, "v(en_i)").max())
    return {
        "imin_ua": 1e6 * bias[0],
        "imax_ua": 1e6 * clamp,
        "knee_ma": 1e3 * 5000 * sense[knee],
        "start_us": 1e6 * settle_time(time, column(start, "ib"), edge, 0.1),
    }


BENCHES = {
    "loop": bench_loop,
    "psr": bench_psr,
    "step": bench_step,
    "enable": bench_enable,
    "iq": lambda folder: {"iq_ua": bench_supply_current(folder, "iq")["iq_ua"]},
    "ishdn": lambda folder: {"ishdn_ua": bench_supply_current(folder, "ishdn")["ishdn_ua"]},
    "buffer": bench_buffer,
    "shb": bench_shb,
}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{'|'.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"measure.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"measure.py {argv[1]}: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
