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


def loop_phase(gain):
    """Unwrapped phase of a loop gain in degrees, with the lowest frequency's phase near 0."""
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * round(phase[0] / 360)
    if abs(phase[0]) > 60:
        raise MeasureError(f"loop phase {phase[0]:.0f} deg at the lowest frequency: not negative feedback")
    return phase


def crossings(values, level):
    """Indices i where values passes level between samples i and i + 1, with the share of the way."""
    above = values - level
    found = np.nonzero(np.sign(above[:-1]) != np.sign(above[1:]))[0]
    return [(index, above[index] / (above[index] - above[index + 1])) for index in found]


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
    phase = loop_phase(gain)
    log_magnitude = np.log10(magnitude)
    log_frequency = np.log10(frequency)
    margins, downward = [], []
    for index, share in crossings(log_magnitude, 0.0):
        crossing = 10 ** (log_frequency[index] + share * (log_frequency[index + 1] - log_frequency[index]))
        phase_there = phase[index] + share * (phase[index + 1] - phase[index])
        margins.append(180 + phase_there)
        if log_magnitude[index] > 0:
            downward.append(crossing)
    return min(margins), downward[-1]


def gain_margin(frequency, gain, phase_step=10.0):
    """Gain margin and the largest loop gain above the first unity-gain crossing, both in dB.

    The margin is the least of -20 log10|T| wherever the phase is at or beyond -180 degrees above
    that crossing. Where the phase never gets there, the margin is minus the peak.
    """
    magnitude = np.abs(gain)
    phase = loop_phase(gain)
    level_db = 20 * np.log10(magnitude)

    # refuse a sweep that steps over a resonance
    audible = np.maximum(magnitude[:-1], magnitude[1:]) > 0.1
    jumps = np.abs(np.diff(phase)) > phase_step
    coarse = np.nonzero(audible & jumps)[0]
    if coarse.size:
        index = coarse[0]
        raise MeasureError(
            f"the phase moves {phase[index + 1] - phase[index]:.1f} deg between {frequency[index]:.4g} and "
            f"{frequency[index + 1]:.4g} Hz where |T| is above 0.1: the sweep is too coarse")

    downward = [index for index, _ in crossings(level_db, 0.0) if level_db[index] > 0]
    if not downward:
        raise MeasureError("the loop gain never falls through 1")
    first = downward[0] + 1
    peak_db = level_db[first:].max()

    # sampled points beyond -180 degrees, and the interpolated passes through it
    beyond = -level_db[first:][phase[first:] <= -180]
    margins = list(beyond)
    for index, share in crossings(phase[first:], -180.0):
        low, high = level_db[first + index], level_db[first + index + 1]
        margins.append(-(low + share * (high - low)))
    if not margins:
        return -peak_db, peak_db
    return min(margins), peak_db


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


def settle_in_band(time, value, start, low, high):
    """Time after start from which value stays between low and high to the end of the run."""
    if not low <= value[-1] <= high:
        raise MeasureError(f"the run ends at {value[-1]:.4g}, outside {low:g} to {high:g}")
    tail = value[time >= time[-1] - 0.1 * (time[-1] - start)]
    if tail.max() - tail.min() > 0.125 * (high - low):
        raise MeasureError("the signal is still moving at the end of the window")
    outside = np.nonzero((value < low) | (value > high))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    edge = low if value[last] < low else high
    share = (edge - value[last]) / (value[last + 1] - value[last])
    return max(time[last] + share * (time[last + 1] - time[last]) - start, 0.0)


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


def ring_decay(time, value, start, stop):
    """Peak-to-peak of value in the last third of start..stop over that in the first third."""
    third = (stop - start) / 3
    first = peak_to_peak(time, value, start, start + third)
    last = peak_to_peak(time, value, stop - third, stop)
    if first <= 0:
        raise MeasureError("the signal does not move in the first third of the window")
    return last / first


def late_ring(time, value, start, stop):
    """Peak-to-peak of value in the last third of start..stop, less a quadratic fit of its drift there."""
    times, values = window(time, value, stop - (stop - start) / 3, stop)
    if times.size < 8:
        raise MeasureError(f"only {times.size} samples in the last third of {start:g} to {stop:g} s")
    scaled = (times - times[0]) / (times[-1] - times[0])
    residual = values - np.polyval(np.polyfit(scaled, values, 2), scaled)
    return residual.max() - residual.min()


def crossing_count(time, value, threshold, start):
    """Times value passes threshold from start on."""
    _, values = window(time, value, start, time[-1])
    side = values >= threshold
    return int(np.count_nonzero(side[1:] != side[:-1]))


# benches

REGULATION = (2.4, 2.6)

# 2.5 V within 2%
SETTLED = (2.45, 2.55)

# The divider and its bleed alone draw 15 uA at 2.5 V.
LEAST_SUPPLY = 10e-6


def check_vout(vout, where):
    low, high = REGULATION
    if not low <= vout <= high:
        raise MeasureError(f"{where} has vout at {vout:.4g} V, out of regulation")


def check_regulation(folder, analyses=1):
    """An AC or small-signal bench means nothing unless every analysis starts from regulation."""
    path = folder / "op_vout.txt"
    if not path.is_file():
        raise MeasureError(f"{path}: no operating point was written")
    try:
        values = [float(line.split()[0]) for line in path.read_text().splitlines() if line.strip()]
    except (IndexError, ValueError):
        raise MeasureError(f"{path}: unreadable operating point") from None
    if len(values) != analyses:
        raise MeasureError(f"{path}: {len(values)} operating points for {analyses} analyses")
    for number, vout in enumerate(values, 1):
        check_vout(vout, f"operating point {number}")


def check_operating_point(folder):
    """Refuse a run whose op failed in start.sh's child or came from ngspice's transient fallback."""
    start = folder / "start.txt"
    verdict = start.read_text().strip() if start.is_file() else ""
    if verdict.startswith("failed"):
        raise MeasureError(f"{start}: {verdict}")
    path = folder / "run.log"
    if not path.is_file():
        raise MeasureError(f"{path}: no simulator log")
    # judge the second pass alone, where start.inc read the deck afresh
    log = path.read_text(errors="replace")
    marker = "Circuit: second pass"
    if marker in log:
        log = log[log.rindex(marker):]
    if "Transient op started" in log:
        raise MeasureError("the operating point came from the transient fallback, not from a DC solution")


def bench_loop(folder):
    check_operating_point(folder)
    check_regulation(folder, analyses=2)
    run1 = read_table(folder / "loop_v.txt")
    run2 = read_table(folder / "loop_i.txt")
    frequency = column(run1, "frequency")
    if not np.allclose(frequency, column(run2, "frequency")):
        raise MeasureError("the two injections were run at different frequencies")
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = tian_loop_gain(column(run1, "v(vea)"), column(run1, "v(bufin)"), column(run2, "i(vprobe)"))
    if not np.all(np.isfinite(gain)):
        raise MeasureError("the probe's voltages or current are zero somewhere, so the loop gain is not finite")
    margin, bandwidth = phase_margin(frequency, gain)
    gain_db, peak_db = gain_margin(frequency, gain)
    return {"pm_deg": margin, "ugb_hz": bandwidth, "gm_db": gain_db, "peak_db": peak_db}


def bench_psr(folder):
    check_operating_point(folder)
    check_regulation(folder)
    table = read_table(folder / "psr.txt")
    frequency = column(table, "frequency")
    drive, output = np.abs(column(table, "v(vin)")), np.abs(column(table, "v(vout)"))
    if not frequency[0] <= 1e4 <= frequency[-1]:
        raise MeasureError("the sweep does not reach 10 kHz")
    if drive.min() <= 0:
        raise MeasureError("vin carries no AC drive")
    if output.min() <= 0:
        raise MeasureError("vout has no AC response at all")
    ratio = output / drive
    gain = np.interp(4.0, np.log10(frequency), np.log10(ratio))
    return {"psr_10k_db": -20 * gain}


def bench_step(folder):
    check_operating_point(folder)
    table = read_table(folder / "step.txt")
    time, vout, vea = column(table, "time"), column(table, "v(vout)"), column(table, "vea")
    tail = column(table, "tail")
    check_vout(vout[0], "the first sample")
    rise, fall, settle = 20e-6, 100e-6, 5e-6
    under, over = step_excursions(time, vout, rise, fall, settle)

    # tail against its settled levels at 1 and 50 mA
    light = level(time, tail, rise - settle, rise)
    heavy = level(time, tail, fall - settle, fall)
    if light <= 0 or heavy <= 0:
        raise MeasureError(f"settled tail currents {light:.3g} and {heavy:.3g} A are not positive")
    if heavy <= light:
        raise MeasureError(f"the tail settles at {heavy:.3g} A at 50 mA, not above its {light:.3g} A at 1 mA")

    # The ESR alone moves vout by 0.49 mV on each 49 mA edge, so a smaller excursion means the step
    # never reached the output.
    if min(under, over) < 0.25e-3:
        raise MeasureError(f"vout moves only {1e3 * under:.3g} mV down and {1e3 * over:.3g} mV up on the load edges")
    _, during = window(time, tail, rise, time[-1])
    return {
        "undershoot_mv": 1e3 * under,
        "overshoot_mv": 1e3 * over,
        "vea_ring_mv": 1e3 * max(peak_to_peak(time, vea, fall - 10e-6, fall), peak_to_peak(time, vea, time[-1] - 10e-6, time[-1])),
        "tail_peak_pct": 100 * during.max() / heavy,
        "tail_dip_pct": 100 * during.min() / light,
    }


def bench_enable(folder):
    """Start-up figures. A deck that starts in regulation names its table enable_released.txt.

    Settling is judged against 2.5 V within 2%, not against the run's own end. An output that is not
    inside that band at the end raises rather than printing a stand-in time, because only the enable
    bench has a row on settle_us, and a stand-in would pass any row whose limit lies above it.
    """
    check_operating_point(folder)
    tables = [path for path in (folder / "enable.txt", folder / "enable_released.txt") if path.is_file()]
    if len(tables) != 1:
        raise MeasureError(f"{folder}: expected exactly one of enable.txt and enable_released.txt")
    table = read_table(tables[0])
    time, vout, vea = column(table, "time"), column(table, "v(vout)"), column(table, "vea")
    supply = -column(table, "i(vsupply)")
    edge = last_rising_edge(time, column(table, "v(en)"), 0.6)

    # start state: regulating for a released deck, below the band otherwise
    if tables[0].name == "enable_released.txt":
        check_vout(vout[0], "the first sample")
    else:
        at_edge = np.interp(edge, time, vout)
        if at_edge >= SETTLED[0]:
            raise MeasureError(f"vout is already {at_edge:.4g} V at the enable edge")

    # supply alive at the end
    drawn = level(time, supply, time[-1] - 10e-6, time[-1])
    if drawn < LEAST_SUPPLY:
        raise MeasureError(f"the supply delivers {drawn:.3g} A at the end, under the {LEAST_SUPPLY:g} A of the divider")

    try:
        settle = settle_in_band(time, vout, edge, *SETTLED)
    except MeasureError as error:
        raise MeasureError(f"vout does not settle within 2% of 2.5 V: {error}") from None
    return {
        "settle_us": 1e6 * settle,
        "inrush_ma": 1e3 * supply.max(),
        "vout_end_v": vout[-1],
        "vea_ring_mv": 1e3 * peak_to_peak(time, vea, time[-1] - 10e-6, time[-1]),
    }


def supply_current(table):
    """Mean input current over the last 50 us."""
    time = column(table, "time")
    return level(time, -column(table, "i(vsupply)"), time[-1] - 50e-6, time[-1])


def bench_iq(folder):
    check_operating_point(folder)
    table = read_table(folder / "iq.txt")
    vout = column(table, "v(vout)")
    check_vout(vout.min(), "the run")
    check_vout(vout.max(), "the run")
    current = supply_current(table)
    if current < LEAST_SUPPLY:
        raise MeasureError(f"the supply delivers {current:.3g} A, under the {LEAST_SUPPLY:g} A of the divider")
    return {"iq_ua": 1e6 * current}


def bench_ishdn(folder):
    check_operating_point(folder)
    current = supply_current(read_table(folder / "ishdn.txt"))
    if current <= 0:
        raise MeasureError(f"the supply delivers {current:.3g} A with en low: a dead table or a swapped sign")
    return {"ishdn_ua": 1e6 * current}


def bench_dc(folder):
    check_operating_point(folder)
    path = folder / "dc_vout.txt"
    if not path.is_file():
        raise MeasureError(f"{path}: no output voltage was written")
    try:
        vout = float(path.read_text().split()[0])
    except (IndexError, ValueError):
        raise MeasureError(f"{path}: unreadable output voltage") from None
    if not math.isfinite(vout) or vout < 1.0:
        raise MeasureError(f"{path}: vout at {vout:.4g} V, so the regulator is not running")
    return {"vout_v": vout, "vout_mv": 1e3 * vout}


def read_kicks(folder, least=1e-3):
    """The hold bench's load, supply and kicks as the deck wrote them.

    Each kick line gives its start and end at half height and its current, positive when drawn from
    vout. Every kick must be at least least, and at 0 to 1 mA the deck must both draw and drive.
    """
    path = folder / "hold_kick.txt"
    if not path.is_file():
        raise MeasureError(f"{path}: the deck wrote no kick")
    fields, kicks = {}, []
    for line in path.read_text().splitlines():
        words = line.split()
        try:
            numbers = [float(word) for word in words[1:]]
        except ValueError:
            raise MeasureError(f"{path}: unreadable line {line!r}") from None
        if words and words[0] == "kick" and len(numbers) == 3:
            kicks.append(dict(zip(("start", "end", "current"), numbers)))
        elif words and words[0] in ("iload", "vdd") and len(numbers) == 1:
            fields[words[0]] = numbers[0]
        else:
            raise MeasureError(f"{path}: unreadable line {line!r}")
    missing = {"iload", "vdd"} - set(fields)
    if missing:
        raise MeasureError(f"{path}: no {', '.join(sorted(missing))}")
    if not kicks:
        raise MeasureError(f"{path}: no kick")

    # kicks in order, each large enough
    for before, after in zip(kicks, kicks[1:]):
        if after["start"] <= before["end"]:
            raise MeasureError(f"{path}: the kicks overlap or are out of order")
    for kick in kicks:
        if not kick["start"] < kick["end"]:
            raise MeasureError(f"{path}: a kick ends before it starts")
        if abs(kick["current"]) < least:
            raise MeasureError(f"{path}: a kick of {kick['current']:.3g} A, under {least:g} A")
    if fields["iload"] <= 1e-3 and not (any(kick["current"] > 0 for kick in kicks) and any(kick["current"] < 0 for kick in kicks)):
        raise MeasureError(f"{path}: at {fields['iload']:g} A the kicks must both draw from vout and drive into it")
    fields["kicks"] = kicks
    return fields


def bench_hold(folder, output_capacitance=1e-6, visible=0.2):
    """Ring after each kick, over the window up to the next kick or the end of the run.

    ring_decay is the larger of vout's and vg's peak-to-peak in the window's last third over its first,
    and ring_late_mv is vout's peak-to-peak in the last third with the slow drift taken out, so a ring
    that neither grows nor decays is caught by its size. Each kick must move vout its own way by at
    least a share visible of the step that its charge alone would give on the output capacitor.
    """
    check_operating_point(folder)
    setup = read_kicks(folder)
    kicks = setup["kicks"]
    table = read_table(folder / "hold.txt")
    time, vout, vg = column(table, "time"), column(table, "v(vout)"), column(table, "vg")
    check_vout(vout[0], "the first sample")
    if time[-1] <= kicks[-1]["end"]:
        raise MeasureError("the run ends before the last kick does")

    # End each window one kick's width before the next kick's half height, clear of its edge.
    decays, late = [], []
    stops = [kick["start"] - (kick["end"] - kick["start"]) for kick in kicks[1:]] + [time[-1]]
    for kick, stop in zip(kicks, stops):
        # response against the kick's charge, in its own direction
        third = (stop - kick["end"]) / 3
        before = np.interp(kick["start"], time, vout)
        _, response = window(time, vout, kick["start"], kick["end"] + third)
        sign = 1 if kick["current"] > 0 else -1
        moved = before - response.min() if sign > 0 else response.max() - before
        expected = abs(kick["current"]) * (kick["end"] - kick["start"]) / output_capacitance
        if moved < visible * expected:
            raise MeasureError(f"the kick at {kick['start']:.4g} s moved vout its way by {moved:.3g} V, under {visible:g} of its {expected:.3g} V")
        if sign * (before - np.interp(kick["end"], time, vout)) <= 0:
            raise MeasureError(f"the kick at {kick['start']:.4g} s ends with vout moved against it")

        decays.append(max(ring_decay(time, vout, kick["end"], stop), ring_decay(time, vg, kick["end"], stop)))
        late.append(late_ring(time, vout, kick["end"], stop))

    zc = column(table, "zc")
    return {
        "ring_decay": max(decays),
        "ring_late_mv": 1e3 * max(late),
        "zc_edges": crossing_count(time, zc, setup["vdd"] / 2, kicks[0]["start"]),
        "zc_pp_mv": 1e3 * peak_to_peak(time, zc, kicks[0]["start"], time[-1]),
    }


def read_values(path):
    """Names and values, one pair a line, as a deck echoes them."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    values = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        try:
            name, value = words[0], float(words[1])
        except (IndexError, ValueError):
            raise MeasureError(f"{path}: unreadable line {line!r}") from None
        if len(words) != 2 or not math.isfinite(value):
            raise MeasureError(f"{path}: unreadable line {line!r}")
        values[name] = value
    return values


def step_responses(time, drive, response, holdoff):
    """Each edge of a drive that steps between flat levels, with its response's overshoot.

    The levels are the means from holdoff after one edge to just before the next, and an edge's
    overshoot is its response's farthest excursion past the new level, in percent of the change.
    """
    middle = (drive.max() + drive.min()) / 2
    above = drive > middle
    passes = np.nonzero(above[:-1] != above[1:])[0]
    if passes.size == 0:
        raise MeasureError("the drive has no edge")
    if passes.size > 10:
        raise MeasureError(f"the drive crosses its middle {passes.size} times, so it is no clean step")
    edges = [time[index] + (middle - drive[index]) / (drive[index + 1] - drive[index]) * (time[index + 1] - time[index]) for index in passes]
    # End each window 1% of the hold-off before the next edge's middle, clear of its first half.
    starts = [time[0] + holdoff] + [edge + holdoff for edge in edges]
    stops = [edge - 0.01 * holdoff for edge in edges] + [time[-1]]
    for start, stop in zip(starts, stops):
        if stop - start < holdoff:
            raise MeasureError(f"only {stop - start + holdoff:.3g} s between edges, under twice the hold-off of {holdoff:g} s")
    drive_levels = [level(time, drive, start, stop) for start, stop in zip(starts, stops)]
    levels = [level(time, response, start, stop) for start, stop in zip(starts, stops)]

    steps = []
    for number, (edge, index) in enumerate(zip(edges, passes)):
        before, after = drive_levels[number], drive_levels[number + 1]
        size = after - before
        share = (drive - before) / size
        start = np.nonzero(share[: index + 1] <= 0.02)[0]
        stop = np.nonzero(share[index + 1 :] >= 0.98)[0]
        if start.size == 0 or stop.size == 0:
            raise MeasureError(f"the drive's edge at {edge:.4g} s does not go from level to level")
        rise = time[index + 1 + stop[0]] - time[start[-1]]

        change = levels[number + 1] - levels[number]
        gain = change / size
        if not 0.5 <= gain <= 1.5:
            raise MeasureError(f"the response moved {change:.3g} V for the {size:.3g} V step at {edge:.4g} s, a gain of {gain:.3g}")
        _, held = window(time, response, starts[number + 1], stops[number + 1])
        if np.abs(held - levels[number + 1]).max() > 0.1 * abs(change):
            raise MeasureError(f"the response to the step at {edge:.4g} s is still moving {holdoff:g} s later")
        _, following = window(time, response, edge, stops[number + 1])
        peak = following.max() if change > 0 else following.min()
        steps.append({"time": edge, "size": size, "rise": rise, "overshoot": max(0.0, 100 * (peak - levels[number + 1]) / change)})
    return steps


def bench_buffer(folder, holdoff=1e-6, largest_step=1e-3, longest_edge=5e-9):
    check_operating_point(folder)
    point = read_values(folder / "buffer_op.txt")
    if "iload" not in point:
        raise MeasureError("buffer_op.txt has no iload")
    for state in ("released", "armed"):
        current = point.get(f"{state}_ipass")
        if current is None:
            raise MeasureError(f"buffer_op.txt has no {state}_ipass")
        if not abs(current - point["iload"]) <= 0.05 * point["iload"]:
            raise MeasureError(f"the {state} pass carries {current:.4g} A, not within 5% of iload {point['iload']:.4g} A")

    table = read_table(folder / "buffer.txt")
    time = column(table, "time")
    figures = {}
    for state, name in (("released", "overshoot_pct"), ("armed", "armed_overshoot_pct")):
        steps = step_responses(time, column(table, f"{state}_in"), column(table, f"{state}_vg"), holdoff)
        for step in steps:
            if not 0 < abs(step["size"]) <= largest_step:
                raise MeasureError(f"the {state} step at {step['time']:.4g} s is {step['size']:.3g} V, not up to {largest_step:g} V")
            if step["rise"] >= longest_edge:
                raise MeasureError(f"the {state} step at {step['time']:.4g} s takes {step['rise']:.3g} s, not under {longest_edge:g} s")
        if not any(step["size"] > 0 for step in steps) or not any(step["size"] < 0 for step in steps):
            raise MeasureError(f"the {state} drive does not step both ways")
        figures[name] = max(step["overshoot"] for step in steps)
    return figures


def bench_shb(folder, units=5000):
    """I_B against the load (units times the sense current) and its start-up after en_i rises.

    The sweep must climb from I_min to a clamp inside its range. The start-up counts only if I_B
    rises from off at the edge to at least I_min, and settles within 10% of its end level.
    """
    static = read_table(folder / "shb_dc.txt")
    sense, bias = column(static, "i-sweep"), column(static, "ib")
    least, clamp = bias[0], bias[-1]
    if least <= 0:
        raise MeasureError(f"I_B at no load is {least:.3g} A, not positive")
    if clamp < 1.2 * least:
        raise MeasureError(f"I_B climbs only from {least:.3g} to {clamp:.3g} A over the sweep")
    flat = bias[sense >= sense[-1] - 0.25 * (sense[-1] - sense[0])]
    if flat.max() - flat.min() > 0.02 * clamp:
        raise MeasureError("I_B is still climbing over the last quarter of the sweep, so no clamp is reached")
    knee = np.nonzero(bias >= 0.95 * clamp)[0][0]

    # start-up from the en_i edge
    start = read_table(folder / "shb_tran.txt")
    time, rising = column(start, "time"), column(start, "ib")
    enable = column(start, "v(en_i)")
    if enable.max() <= 0:
        raise MeasureError("en_i never rises")
    edge = last_rising_edge(time, enable, 0.5 * enable.max())
    at_edge = np.interp(edge, time, rising)
    if at_edge > 0.5 * least:
        raise MeasureError(f"I_B is already {at_edge:.3g} A at the en_i edge")
    final = rising[-1]
    if final < 0.9 * least:
        raise MeasureError(f"I_B ends at {final:.3g} A after en_i rises, under I_min of {least:.3g} A: the bias never started")
    return {
        "imin_ua": 1e6 * least,
        "imax_ua": 1e6 * clamp,
        "knee_ma": 1e3 * units * sense[knee],
        "start_us": 1e6 * settle_time(time, rising, edge, 0.1),
    }


def bench_op(folder, sweep_points=101, sweep_stop=50e-3):
    """ngspice's own operating point of a plain deck, and the least and greatest vout of its load sweep.

    The deck takes its op as a user's deck would, without start.inc, so a transient fallback anywhere
    in its log, at the op or at any point of the sweep, fails the run.
    """
    log = folder / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log}: no simulator log")
    fallbacks = log.read_text(errors="replace").count("Transient op started")
    if fallbacks:
        raise MeasureError(f"ngspice fell back to its transient op {fallbacks} times: no DC solution there")
    path = folder / "op_vout.txt"
    if not path.is_file():
        raise MeasureError(f"{path}: no operating point was written")
    fields = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) != 2:
            raise MeasureError(f"{path}: unreadable line {line!r}")
        try:
            fields[words[0]] = float(words[1])
        except ValueError:
            raise MeasureError(f"{path}: unreadable line {line!r}") from None
    if set(fields) != {"vout", "sweep"}:
        raise MeasureError(f"{path}: wants vout and sweep, has {', '.join(fields) or 'nothing'}")
    figures = {"vout_v": fields["vout"]}
    if fields["sweep"] > 0:
        table = read_table(folder / "op_sweep.txt")
        load = next(iter(table.values()))
        vout = column(table, "v(vout)")
        if len(load) != sweep_points or abs(load[0]) > 1e-9 or abs(load[-1] - sweep_stop) > 1e-9:
            raise MeasureError(f"the sweep has {len(load)} points from {load[0]:.3g} to {load[-1]:.3g} A, "
                               f"not {sweep_points} from 0 to {sweep_stop:g} A")
        figures["vout_min_v"] = float(vout.min())
        figures["vout_max_v"] = float(vout.max())
    return figures


def bench_step_rest(folder, settle=5e-6, after=50e-6):
    """Overshoot after the unload, and the output's least value through the wake-up, each against
    the level that held for settle seconds before its edge. The load column gives both edges."""
    check_operating_point(folder)
    table = read_table(folder / "step_rest.txt")
    time, vout, load = column(table, "time"), column(table, "v(vout)"), column(table, "load")
    drain = column(table, "drain")
    check_vout(vout[0], "the first sample")

    # one unload, then one wake-up
    heavy = load.max()
    if heavy <= 0:
        raise MeasureError("the load never draws current")
    above = load > heavy / 2
    passes = np.nonzero(above[:-1] != above[1:])[0]
    if passes.size != 2 or not above[0] or above[passes[0] + 1]:
        raise MeasureError(f"the load crosses half its peak {passes.size} times, not once down and once up from the start")
    unload, wake = (time[index + 1] for index in passes)
    _, resting = window(time, load, unload + settle, wake - settle)
    if resting.max() > 0.01 * heavy:
        raise MeasureError(f"the load rests at up to {resting.max():.3g} A, not near zero")
    if time[-1] - wake < after:
        raise MeasureError(f"the run ends {time[-1] - wake:.3g} s after the wake-up, under {after:g} s")

    before_unload = level(time, vout, unload - settle, unload)
    before_wake = level(time, vout, wake - settle, wake)
    _, rest = window(time, vout, unload, wake)
    _, waking = window(time, vout, wake, time[-1])
    return {
        "vout_min_v": waking.min(),
        "undershoot_mv": 1e3 * (before_wake - waking.min()),
        "overshoot_mv": 1e3 * (rest.max() - before_unload),
        "drain_peak_ma": 1e3 * window(time, drain, unload, wake)[1].max(),
    }


BENCHES = {
    "loop": bench_loop,
    "psr": bench_psr,
    "step": bench_step,
    "enable": bench_enable,
    "iq": bench_iq,
    "ishdn": bench_ishdn,
    "dc": bench_dc,
    "hold": bench_hold,
    "buffer": bench_buffer,
    "shb": bench_shb,
    "op": bench_op,
    "step_rest": bench_step_rest,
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
