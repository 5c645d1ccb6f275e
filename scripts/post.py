#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

HELD_MIN = 1e-6
AVERAGE = 100e-9
DRIFT_GAP = 300e-9
AVERAGE_POINTS = 5
SETTLE_TOLERANCE = 5e-4
STARTUP_BAND = 0.02
FULL_SCALE = 2.4
DECAY_MAX = 0.7
# Some mismatch samples start within a few microvolts of their steady common mode, and the
# decay is then lost in the noise of the samples. Below this step the samples are taken as
# settled, which is wrong by under 4 uV at a decay of 1/3.
STEP_MIN = 30e-6
VALUE_LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


class MeasurementError(Exception):
    pass


# file readers

def read_text(folder, name):
    path = Path(folder) / name
    try:
        return path.read_text()
    except FileNotFoundError:
        raise MeasurementError(f"{name}: file not found in {folder}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{name}: cannot read ({error})") from None


def read_table(folder, name, columns, minimum):
    text = read_text(folder, name)

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasurementError(f"{name}: empty file")
    header = [field.lower() for field in lines[0][1]]
    for column in columns:
        if header.count(column) == 0:
            raise MeasurementError(f"{name}: no column '{column}' (has {' '.join(header)})")
        if header.count(column) > 1:
            raise MeasurementError(f"{name}: column '{column}' appears more than once")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise MeasurementError(
                f"{name}: line {number} has {len(fields)} fields, the header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{name}: line {number} holds a value that is not a number") from None
    if len(rows) < minimum:
        raise MeasurementError(f"{name}: {len(rows)} rows of data, at least {minimum} needed")

    data = np.array(rows, dtype=float)
    table = {}
    for column in columns:
        values = data[:, header.index(column)]
        bad = np.flatnonzero(~np.isfinite(values))
        if bad.size:
            raise MeasurementError(f"{name}: column '{column}' is not finite in data row {bad[0] + 1}")
        table[column] = values
    return table


def read_values(folder, name, keys):
    text = read_text(folder, name)

    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = VALUE_LINE.match(line)
        if not match:
            raise MeasurementError(f"{name}: line {number} is not of the form 'name = number'")
        key = match.group(1).lower()
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasurementError(f"{name}: '{key}' is not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{name}: '{key}' is not finite")
        if key in values:
            raise MeasurementError(f"{name}: '{key}' is given twice")
        values[key] = value

    for key in keys:
        if key not in values:
            raise MeasurementError(f"{name}: no value '{key}'")
    return {key: values[key] for key in keys}


# waveform helpers

def check_time(name, time):
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{name}: time is not monotonic")


def interpolate_time(t_before, t_after, y_before, y_after, level):
    if y_after == y_before:
        return t_after
    return t_before + (t_after - t_before) * (level - y_before) / (y_after - y_before)


def segment(time, values, start, stop):
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return points, np.interp(points, time, values)


def window_mean(name, time, values, start, stop):
    count = np.count_nonzero((time >= start) & (time <= stop))
    if count < AVERAGE_POINTS:
        raise MeasurementError(
            f"{name}: {count} samples between {start * 1e6:.4f} us and {stop * 1e6:.4f} us, "
            f"at least {AVERAGE_POINTS} needed for an average")
    points, samples = segment(time, values, start, stop)
    area = np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2
    return area / (stop - start)


def settling(time, values, start, stop, target, band):
    # a signal still outside the band at stop is charged the whole span
    points, samples = segment(time, values, start, stop)
    deviation = samples - target
    outside = np.flatnonzero(np.abs(deviation) > band)
    if outside.size == 0:
        return 0.0, True
    last = outside[-1]
    if last == len(points) - 1:
        return stop - start, False
    edge = target + math.copysign(band, deviation[last])
    crossing = interpolate_time(points[last], points[last + 1], samples[last], samples[last + 1], edge)
    return crossing - start, True


# figures

def settle(folder):
    name = "settle.dat"
    table = read_table(folder, name, ["time", "vod", "phi2"], 2)
    time, vod, phi2 = table["time"], table["vod"], table["phi2"]
    check_time(name, time)
    peak = phi2.max()
    if peak <= 0:
        raise MeasurementError(f"{name}: phi2 never goes above 0 V")
    threshold = peak / 2

    # high windows of phi2
    high = (phi2 > threshold).astype(int)
    edges = np.diff(high)
    rises = list(np.flatnonzero(edges == 1) + 1)
    falls = list(np.flatnonzero(edges == -1) + 1)
    if high[0]:
        first_end = time[falls[0]] if falls else time[-1]
        if first_end - time[0] >= HELD_MIN:
            raise MeasurementError(f"{name}: the data starts inside a held window")
        falls = falls[1:]

    up, down = [], []
    for index, rise in enumerate(rises):
        t0 = interpolate_time(time[rise - 1], time[rise], phi2[rise - 1], phi2[rise], threshold)
        if index < len(falls):
            fall = falls[index]
            end = interpolate_time(time[fall - 1], time[fall], phi2[fall - 1], phi2[fall], threshold)
        else:
            # a window still open when the data stops ends at the last sample
            end = time[-1]
        if end - t0 < HELD_MIN:
            continue

        # final value and drift check
        final = window_mean(name, time, vod, end - AVERAGE, end)
        earlier = window_mean(name, time, vod, end - DRIFT_GAP - AVERAGE, end - DRIFT_GAP)
        if final == 0:
            raise MeasurementError(f"{name}: final value of the window at {t0 * 1e6:.4f} us is zero")
        tolerance = SETTLE_TOLERANCE * abs(final)
        if abs(final - earlier) > tolerance / 4:
            raise MeasurementError(
                f"{name}: vod still moves at the end of the window at {t0 * 1e6:.4f} us "
                f"({(final - earlier) * 1e3:.4g} mV in 300 ns, tolerance {tolerance * 1e3:.4g} mV)")

        # The search stops where the final average starts: the output leaves as soon as the
        # clock ends the window, and the drift check above covers the last 100 ns.
        elapsed, _ = settling(time, vod, t0, end - AVERAGE, final, tolerance)
        (up if final > 0 else down).append(elapsed)

    if not up:
        raise MeasurementError(f"{name}: no held window with a positive final value")
    if not down:
        raise MeasurementError(f"{name}: no held window with a negative final value")
    up_ns, down_ns = max(up) * 1e9, max(down) * 1e9
    return {"settle_up_ns": up_ns, "settle_down_ns": down_ns, "settle_ns": max(up_ns, down_ns)}


def startup(folder):
    live = read_values(folder, "startup_live.txt", ["iref_live", "vdd_final"])
    iref_live, vdd_final = live["iref_live"], live["vdd_final"]
    if vdd_final <= 0:
        raise MeasurementError("startup_live.txt: vdd_final must be positive")
    if iref_live == 0:
        raise MeasurementError("startup_live.txt: iref_live is zero")

    figures = {}
    for ramp in ("fast", "slow"):
        name = f"startup_{ramp}.dat"
        table = read_table(folder, name, ["time", "vdd", "iref"], 2)
        time, vdd, iref = table["time"], table["vdd"], table["iref"]
        check_time(name, time)

        level = 0.9 * vdd_final
        reached = np.flatnonzero(vdd >= level)
        if reached.size == 0:
            raise MeasurementError(f"{name}: vdd never reaches 90% of {vdd_final:g} V")
        first = reached[0]
        if first == 0:
            raise MeasurementError(f"{name}: vdd is already above 90% at the first sample")
        t90 = interpolate_time(time[first - 1], time[first], vdd[first - 1], vdd[first], level)

        elapsed, started = settling(time, iref, t90, time[-1], iref_live, STARTUP_BAND * abs(iref_live))
        figures[f"time_{ramp}_us"] = elapsed * 1e6
        figures[f"started_{ramp}"] = int(started)

    figures["time_us"] = max(figures["time_fast_us"], figures["time_slow_us"])
    return figures


def inl(folder):
    name = "inl.dat"
    table = read_table(folder, name, ["vid", "vod"], 5)
    order = np.argsort(table["vid"], kind="stable")
    vid, vod = table["vid"][order], table["vod"][order]
    if np.any(np.diff(vid) == 0):
        raise MeasurementError(f"{name}: vid values are not distinct")

    slope = (vod[-1] - vod[0]) / (vid[-1] - vid[0])
    line = vod[0] + slope * (vid - vid[0])
    return {"inl_pct": np.max(np.abs(vod - line)) / FULL_SCALE * 100}


def stage(folder):
    name = "stage.dat"
    table = read_table(folder, name, ["vid", "vod", "gain"], 2)
    vid, vod, gain = table["vid"], table["vod"], table["gain"]
    if np.any(gain != gain[0]) or gain[0] <= 0:
        raise MeasurementError(f"{name}: the gain column must hold one positive value")
    gain = gain[0]
    spread = vid - vid.mean()
    if not np.any(spread):
        raise MeasurementError(f"{name}: vid has a single value, so no slope")

    slope = np.sum(spread * (vod - vod.mean())) / np.sum(spread**2)
    return {
        "function_pct": np.max(np.abs(vod - gain * vid)) / FULL_SCALE * 100,
        "gain_error_pct": (slope / gain - 1) * 100,
    }


def cm(folder):
    name = "stage_cm.dat"
    table = read_table(folder, name, ["cycle", "vid", "voc"], 4)

    order = np.argsort(table["cycle"], kind="stable")
    cycle, vid, voc = table["cycle"][order], table["vid"][order], table["voc"][order]
    if np.any(cycle != np.round(cycle)) or np.any(np.diff(cycle) == 0):
        raise MeasurementError(f"{name}: cycle numbers must be distinct whole numbers")
    if np.any(np.diff(cycle[-4:]) != 1):
        raise MeasurementError(
            f"{name}: the last four cycles ({', '.join(f'{value:g}' for value in cycle[-4:])}) "
            "are not consecutive")
    sign = np.sign(vid[-4:])
    if np.any(sign == 0) or np.any(sign[1:] == sign[:-1]):
        raise MeasurementError(f"{name}: the input sign must alternate over the last four cycles")

    # The CMFB closes the same fraction every cycle whatever the input sign, so each sign settles
    # to its own level by decay**2 over two cycles. The decay is the step of the later sign over
    # the step of the earlier one, about 1/3.
    first, second, third, fourth = voc[-4:]
    gain = 0.0
    if abs(third - first) >= STEP_MIN:
        decay = (fourth - second) / (third - first)
        if not 0 < decay < DECAY_MAX:
            raise MeasurementError(
                f"{name}: common-mode decay per cycle {decay:.4g} is outside 0 to {DECAY_MAX:g}")
        gain = decay**2 / (1 - decay**2)

    steady = {sign[-2]: third + (third - first) * gain, sign[-1]: fourth + (fourth - second) * gain}
    positive, negative = steady[1.0] * 1e3, steady[-1.0] * 1e3
    return {
        "vocm_last_mv": voc[-1] * 1e3,
        "vocm_pos_mv": positive,
        "vocm_neg_mv": negative,
        "vocm_mv": positive if abs(positive) >= abs(negative) else negative,
    }


KINDS = {"settle": settle, "startup": startup, "inl": inl, "stage": stage, "cm": cm}


# command line

class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasurementError(message)


def format_figure(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.6g}"


def main(argv=None):
    parser = Parser(prog="post.py", description="Reduce the data files of a sign-off run to figures.")
    parser.add_argument("kind", choices=sorted(KINDS))
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    try:
        arguments = parser.parse_args(argv)
        folder = arguments.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasurementError("no run folder: set SIGNOFF_DIR or pass --dir")
        if not Path(folder).is_dir():
            raise MeasurementError(f"run folder {folder} does not exist")
        figures = KINDS[arguments.kind](folder)
    except MeasurementError as error:
        print(f"post.py: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        # keep the one-line contract even for an unforeseen failure
        print(f"post.py: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    for key, value in figures.items():
        print(f"{key} = {format_figure(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
