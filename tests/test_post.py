import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import post  # noqa: E402

TOLERANCE = 5e-4
BAND = 0.02


# writers in the ngspice wrdata layout

def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    header = " " + "".join(f"{name:<16}" for name in names)
    np.savetxt(path, data, fmt="% .8e", delimiter=" ", header=header, comments="")


def write_values(path, values):
    Path(path).write_text("".join(f"{name} = {value}\n" for name, value in values.items()))


# settle signals

DT = 0.5e-9
RAMP = 1e-9


def settle_signal(steps, initial=None, delay=3e-9, held=2e-6, tail=None):
    # each step is (final, tau) in its own held window, starting from the previous final
    pulses = [(500e-9 * cycle + 100e-9, 239e-9) for cycle in range(3)]
    start = 1.7e-6
    for _ in steps:
        pulses.append((start, held - RAMP))
        start += held + 500e-9
    pulses.append((start, 239e-9))
    stop = start + 500e-9

    points = round(stop / DT)
    time = np.arange(points) * DT
    breaks, levels = [0.0], [0.0]
    for begin, width in pulses:
        breaks += [begin, begin + RAMP, begin + RAMP + width, begin + 2 * RAMP + width]
        levels += [0.0, 1.2, 1.2, 0.0]
    phi2 = np.interp(time, breaks, levels)

    previous = -steps[0][0] if initial is None else initial
    vod = np.full(points, previous)
    for begin, width in pulses[:3]:
        inside = (time > begin) & (time < begin + width)
        vod[inside] = previous + 0.5 * (time[inside] - begin) / width

    expected = []
    for (final, tau), (begin, width) in zip(steps, pulses[3:]):
        t0 = begin + RAMP / 2
        later = time >= t0 + delay
        vod[later] = final + (previous - final) * np.exp(-(time[later] - t0 - delay) / tau)
        if tail is not None:
            vod[later] += tail[0] * np.exp(-(time[later] - t0) / tail[1])
        expected.append(delay + tau * math.log(abs(final - previous) / (TOLERANCE * abs(final))))
        previous = final
    return {"time": time, "vod": vod, "phi2": phi2}, expected


def worst(steps, expected, sign):
    return max(value for (final, _), value in zip(steps, expected) if final * sign > 0) * 1e9


@pytest.mark.parametrize("steps", [
    [(1.2, 10e-9), (-1.2, 20e-9)],
    [(1.2, 20e-9), (-1.2, 10e-9)],
    [(-1.2, 20e-9), (1.2, 10e-9)],
    [(-1.2, 10e-9), (1.2, 20e-9)],
    [(1.2, 10e-9), (-1.2, 12e-9), (1.2, 25e-9), (-1.2, 8e-9)],
    [(1.2, 25e-9), (-1.2, 8e-9), (1.2, 10e-9), (-1.2, 12e-9)],
    [(0.6, 15e-9), (-1.2, 15e-9), (0.3, 15e-9)],
])
def test_settle_known_time_constants(tmp_path, steps):
    columns, expected = settle_signal(steps)
    write_table(tmp_path / "settle.dat", columns)
    figures = post.settle(tmp_path)

    up, down = worst(steps, expected, 1), worst(steps, expected, -1)
    assert figures["settle_up_ns"] == pytest.approx(up, abs=0.05)
    assert figures["settle_down_ns"] == pytest.approx(down, abs=0.05)
    assert figures["settle_ns"] == pytest.approx(max(up, down), abs=0.05)


def test_settle_full_scale_value(tmp_path):
    columns, _ = settle_signal([(1.2, 10e-9), (-1.2, 10e-9)], delay=0.0)
    write_table(tmp_path / "settle.dat", columns)
    figures = post.settle(tmp_path)
    assert figures["settle_ns"] == pytest.approx(10 * math.log(2.4 / 0.6e-3), abs=0.05)


def test_settle_rejects_slow_tail(tmp_path):
    columns, _ = settle_signal([(1.2, 10e-9), (-1.2, 10e-9)], tail=(5e-3, 1e-6))
    write_table(tmp_path / "settle.dat", columns)
    with pytest.raises(post.MeasurementError, match="still moves"):
        post.settle(tmp_path)


def test_settle_tail_inside_drift_limit(tmp_path):
    amplitude, slow, tau, delay, held = 1e-3, 0.3e-6, 10e-9, 3e-9, 2e-6
    columns, _ = settle_signal([(1.2, tau), (-1.2, tau)], delay=delay, held=held, tail=(amplitude, slow))
    write_table(tmp_path / "settle.dat", columns)
    figures = post.settle(tmp_path)

    residue = amplitude * slow * (np.exp(-(held - 100e-9) / slow) - np.exp(-held / slow)) / 100e-9
    tolerance = 1.2 * TOLERANCE

    def deviation(x, sign):
        return sign * 2.4 * np.exp(-(x - delay) / tau) + amplitude * np.exp(-x / slow) - residue

    up = brentq(lambda x: deviation(x, -1) - tolerance, 120e-9, 1e-6)
    down = brentq(lambda x: deviation(x, 1) - tolerance, delay, 1e-6)
    assert figures["settle_up_ns"] == pytest.approx(up * 1e9, abs=0.05)
    assert figures["settle_down_ns"] == pytest.approx(down * 1e9, abs=0.05)


@pytest.mark.parametrize("steps, missing", [
    ([(1.2, 10e-9), (0.8, 10e-9)], "negative"),
    ([(-1.2, 10e-9), (-0.5, 10e-9)], "positive"),
])
def test_settle_needs_both_polarities(tmp_path, steps, missing):
    columns, _ = settle_signal(steps)
    write_table(tmp_path / "settle.dat", columns)
    with pytest.raises(post.MeasurementError, match=missing):
        post.settle(tmp_path)


def test_settle_ignores_ordinary_phases_only(tmp_path):
    columns, _ = settle_signal([(1.2, 10e-9), (-1.2, 10e-9)], held=0.9e-6)
    write_table(tmp_path / "settle.dat", columns)
    with pytest.raises(post.MeasurementError, match="no held window"):
        post.settle(tmp_path)


def test_settle_window_open_at_the_end(tmp_path):
    steps = [(1.2, 10e-9), (-1.2, 20e-9)]
    columns, expected = settle_signal(steps)
    keep = columns["time"] < 6.0e-6
    write_table(tmp_path / "settle.dat", {name: values[keep] for name, values in columns.items()})
    assert post.settle(tmp_path)["settle_down_ns"] == pytest.approx(expected[1] * 1e9, abs=0.05)


def test_settle_data_starting_inside_a_held_window(tmp_path):
    columns, _ = settle_signal([(1.2, 10e-9), (-1.2, 10e-9), (1.2, 10e-9)])
    keep = columns["time"] > 1.8e-6
    write_table(tmp_path / "settle.dat", {name: values[keep] for name, values in columns.items()})
    with pytest.raises(post.MeasurementError, match="starts inside"):
        post.settle(tmp_path)


def test_settle_time_going_backwards(tmp_path):
    columns, _ = settle_signal([(1.2, 10e-9), (-1.2, 10e-9)])
    columns["time"][[100, 101]] = columns["time"][[101, 100]]
    write_table(tmp_path / "settle.dat", columns)
    with pytest.raises(post.MeasurementError, match="monotonic"):
        post.settle(tmp_path)


def test_settle_rejects_coarse_sampling(tmp_path):
    columns, _ = settle_signal([(1.2, 10e-9), (-1.2, 10e-9)])
    coarse = {name: values[::60] for name, values in columns.items()}
    write_table(tmp_path / "settle.dat", coarse)
    with pytest.raises(post.MeasurementError, match="samples between"):
        post.settle(tmp_path)


def test_settle_late_glitch_sets_the_time(tmp_path):
    columns, _ = settle_signal([(1.2, 10e-9), (-1.2, 10e-9)])
    time, vod = columns["time"], columns["vod"]
    glitch = np.argmin(np.abs(time - 3.5e-6))
    vod[glitch] += 0.1
    write_table(tmp_path / "settle.dat", columns)

    tolerance = 1.2 * TOLERANCE
    expected = time[glitch] + DT * (0.1 - tolerance) / 0.1 - (1.7e-6 + RAMP / 2)
    assert post.settle(tmp_path)["settle_up_ns"] == pytest.approx(expected * 1e9, abs=0.01)


# startup signals

def startup_ramp(ramp, begin, tau, live=100e-6, vdd_final=3.3, step=1e-9, stop=5e-6, level=1.0):
    time = np.arange(round(stop / step) + 1) * step
    vdd = vdd_final * np.clip(time / ramp, 0, 1)
    iref = live * level * (1 - np.exp(-np.clip(time - begin, 0, None) / tau))
    expected = max(0.0, begin + tau * math.log(1 / BAND) - 0.9 * ramp) * 1e6
    return {"time": time, "vdd": vdd, "iref": iref}, expected


def write_startup(folder, fast, slow, live=100e-6, vdd_final=3.3):
    write_table(folder / "startup_fast.dat", fast)
    write_table(folder / "startup_slow.dat", slow)
    write_values(folder / "startup_live.txt", {"iref_live": live, "vdd_final": vdd_final})


@pytest.mark.parametrize("fast_tau, slow_tau", [(0.2e-6, 0.5e-6), (0.6e-6, 0.2e-6)])
@pytest.mark.parametrize("live", [100e-6, -40e-6])
def test_startup_delayed_exponential(tmp_path, fast_tau, slow_tau, live):
    fast, fast_time = startup_ramp(100e-9, 0.3e-6, fast_tau, live=live)
    slow, slow_time = startup_ramp(10e-6, 8e-6, slow_tau, live=live, step=5e-9, stop=20e-6)
    write_startup(tmp_path, fast, slow, live=live)
    figures = post.startup(tmp_path)

    assert figures["time_fast_us"] == pytest.approx(fast_time, abs=1e-3)
    assert figures["time_slow_us"] == pytest.approx(slow_time, abs=1e-3)
    assert figures["time_us"] == pytest.approx(max(fast_time, slow_time), abs=1e-3)
    assert figures["started_fast"] == 1 and figures["started_slow"] == 1


def test_startup_settled_before_t90(tmp_path):
    fast, _ = startup_ramp(100e-9, 0.3e-6, 0.2e-6)
    slow, slow_time = startup_ramp(10e-6, 2e-6, 0.2e-6, step=5e-9, stop=20e-6)
    write_startup(tmp_path, fast, slow)
    assert slow_time == 0
    assert post.startup(tmp_path)["time_slow_us"] == 0


def test_startup_uses_first_crossing(tmp_path):
    fast, fast_time = startup_ramp(100e-9, 0.3e-6, 0.2e-6)
    dip = (fast["time"] > 150e-9) & (fast["time"] < 250e-9)
    fast["vdd"][dip] = 2.5
    slow, _ = startup_ramp(10e-6, 8e-6, 0.2e-6, step=5e-9, stop=20e-6)
    write_startup(tmp_path, fast, slow)
    assert post.startup(tmp_path)["time_fast_us"] == pytest.approx(fast_time, abs=1e-3)


@pytest.mark.parametrize("stuck", ["fast", "slow"])
def test_startup_never_started(tmp_path, stuck):
    fast, fast_time = startup_ramp(100e-9, 0.3e-6, 0.2e-6, level=0.5 if stuck == "fast" else 1.0)
    slow, slow_time = startup_ramp(10e-6, 8e-6, 0.2e-6, step=5e-9, stop=20e-6,
                                   level=0.5 if stuck == "slow" else 1.0)
    write_startup(tmp_path, fast, slow)
    figures = post.startup(tmp_path)

    whole = {"fast": 5.0 - 0.09, "slow": 20.0 - 9.0}
    assert figures[f"started_{stuck}"] == 0
    assert figures[f"time_{stuck}_us"] == pytest.approx(whole[stuck], abs=1e-6)
    other = "slow" if stuck == "fast" else "fast"
    assert figures[f"started_{other}"] == 1
    assert figures["time_us"] == pytest.approx(max(figures["time_fast_us"], figures["time_slow_us"]))


def test_startup_ramp_short_of_ninety_percent(tmp_path):
    fast, _ = startup_ramp(100e-9, 0.3e-6, 0.2e-6)
    slow, _ = startup_ramp(10e-6, 8e-6, 0.2e-6, step=5e-9, stop=8e-6)
    write_startup(tmp_path, fast, slow)
    with pytest.raises(post.MeasurementError, match="never reaches"):
        post.startup(tmp_path)


def test_startup_supply_already_up(tmp_path):
    fast, _ = startup_ramp(100e-9, 0.3e-6, 0.2e-6)
    slow, _ = startup_ramp(10e-6, 8e-6, 0.2e-6, step=5e-9, stop=20e-6)
    fast["vdd"][:] = 3.3
    write_startup(tmp_path, fast, slow)
    with pytest.raises(post.MeasurementError, match="already above"):
        post.startup(tmp_path)


# inl, stage and cm

LEVELS = np.linspace(-0.6, 0.6, 17)
SHUFFLE = np.random.default_rng(7).permutation(17)


@pytest.mark.parametrize("bow", [0.002, -0.002])
def test_inl_known_bow(tmp_path, bow):
    vid = LEVELS[SHUFFLE]
    vod = 1.98 * vid + 0.01 + bow * (vid**2 - 0.36)
    write_table(tmp_path / "inl.dat", {"vid": vid, "vod": vod})
    assert post.inl(tmp_path)["inl_pct"] == pytest.approx(0.002 * 0.36 / 2.4 * 100, rel=1e-6)


def test_inl_s_curve_reversed_rows(tmp_path):
    vid = LEVELS[::-1]
    vod = 2 * vid - 0.05 * vid * (vid**2 - 0.36)
    write_table(tmp_path / "inl.dat", {"vid": vid, "vod": vod})
    expected = np.max(np.abs(0.05 * vid * (vid**2 - 0.36))) / 2.4 * 100
    assert post.inl(tmp_path)["inl_pct"] == pytest.approx(expected, rel=1e-6)


def test_inl_duplicate_levels(tmp_path):
    vid = np.concatenate([LEVELS[:8], [LEVELS[7]], LEVELS[9:]])
    write_table(tmp_path / "inl.dat", {"vid": vid, "vod": 2 * vid})
    with pytest.raises(post.MeasurementError, match="distinct"):
        post.inl(tmp_path)


@pytest.mark.parametrize("ideal, error, offset, function", [
    (2, -0.004, 0.002, 0.0068 / 2.4 * 100),
    (2, 0.003, -0.001, 0.0046 / 2.4 * 100),
    (4, 0.003, -0.001, 0.0046 / 2.4 * 100),
    (1, -0.004, 0.002, 0.0068 / 2.4 * 100),
])
def test_stage_gain_and_function(tmp_path, ideal, error, offset, function):
    vid = np.linspace(-1.2, 0.9, 8)[::-1] / ideal
    write_table(tmp_path / "stage.dat",
                {"vid": vid, "vod": ideal * (1 + error) * vid + offset, "gain": np.full(8, ideal)})
    figures = post.stage(tmp_path)
    assert figures["function_pct"] == pytest.approx(function, rel=1e-6)
    assert figures["gain_error_pct"] == pytest.approx(error * 100, rel=1e-6)


def test_stage_wrong_gain_column_reads_a_large_error(tmp_path):
    # a stage at four judged as if at two: the function error is the whole difference
    vid = np.array([-0.3, -0.1, 0.1, 0.3])
    write_table(tmp_path / "stage.dat", {"vid": vid, "vod": 4 * vid, "gain": np.full(4, 2.0)})
    figures = post.stage(tmp_path)
    assert figures["function_pct"] == pytest.approx(0.6 / 2.4 * 100, rel=1e-6)
    assert figures["gain_error_pct"] == pytest.approx(100, rel=1e-6)


@pytest.mark.parametrize("gain", [[2, 2, 4], [0, 0, 0], [-2, -2, -2]])
def test_stage_gain_column_not_one_positive_value(tmp_path, gain):
    write_table(tmp_path / "stage.dat", {"vid": [-0.3, 0.0, 0.3], "vod": [-0.6, 0.0, 0.6], "gain": gain})
    with pytest.raises(post.MeasurementError, match="one positive value"):
        post.stage(tmp_path)


def test_stage_single_level(tmp_path):
    write_table(tmp_path / "stage.dat", {"vid": [0.3, 0.3, 0.3], "vod": [0.6, 0.6, 0.6], "gain": [2, 2, 2]})
    with pytest.raises(post.MeasurementError, match="single value"):
        post.stage(tmp_path)


def alternating(decay, positive, negative, cycles, start=8e-3, first_sign=1):
    # one common-mode state closing by decay each cycle toward the level of that cycle's input sign
    level = {1: positive, -1: negative}
    vid, voc = [], []
    sign, value = first_sign, start
    for _ in range(cycles):
        vid.append(0.6 * sign)
        voc.append(value)
        sign = -sign
        value = level[sign] + decay * (value - level[-sign])
    return np.array(vid), np.array(voc)


def write_cm(folder, vid, voc, cycle=None):
    cycle = np.arange(len(voc)) if cycle is None else np.asarray(cycle)
    write_table(folder / "stage_cm.dat", {"cycle": cycle, "vid": vid, "voc": voc})


@pytest.mark.parametrize("decay, positive, negative, worse", [
    (0.335, 1.9e-3, 0.2e-3, 1.9e-3),
    (0.335, 0.3e-3, -2.5e-3, -2.5e-3),
    (0.2, -4e-3, 1e-3, -4e-3),
    (0.6, 0.5e-3, 3e-3, 3e-3),
])
@pytest.mark.parametrize("first_sign", [1, -1])
def test_cm_both_signs(tmp_path, decay, positive, negative, worse, first_sign):
    # rows out of cycle order
    vid, voc = alternating(decay, positive, negative, 4, first_sign=first_sign)
    assert abs(voc[-1] - voc[-3]) > 1e-4
    order = np.array([2, 0, 3, 1])
    write_cm(tmp_path, vid[order], voc[order], cycle=np.arange(4)[order])
    figures = post.cm(tmp_path)

    assert figures["vocm_pos_mv"] == pytest.approx(positive * 1e3, abs=1e-5)
    assert figures["vocm_neg_mv"] == pytest.approx(negative * 1e3, abs=1e-5)
    assert figures["vocm_mv"] == pytest.approx(worse * 1e3, abs=1e-5)
    assert figures["vocm_last_mv"] == pytest.approx(voc[-1] * 1e3, abs=1e-6)


def test_cm_uses_last_four_cycles(tmp_path):
    # an early sample off the model must not reach the figure
    vid, voc = alternating(0.3, 2e-3, -1e-3, 6, start=-5e-3)
    voc[0] += 3e-3
    write_cm(tmp_path, vid, voc, cycle=np.arange(6) + 10)
    figures = post.cm(tmp_path)
    assert figures["vocm_pos_mv"] == pytest.approx(2.0, abs=1e-5)
    assert figures["vocm_neg_mv"] == pytest.approx(-1.0, abs=1e-5)


def test_cm_worked_example(tmp_path):
    # the former fixed ratio of 0.5 on the last two cycles read 1.0 mV here
    write_cm(tmp_path, [0.6, -0.6, 0.6, -0.6], [8e-3, 3e-3, 4e-3, 2e-3])
    figures = post.cm(tmp_path)
    assert figures["vocm_pos_mv"] == pytest.approx(4 - 4 / 15, rel=1e-9)
    assert figures["vocm_neg_mv"] == pytest.approx(2 - 1 / 15, rel=1e-9)
    assert figures["vocm_mv"] == pytest.approx(4 - 4 / 15, rel=1e-9)
    assert figures["vocm_last_mv"] == pytest.approx(2, rel=1e-9)


@pytest.mark.parametrize("cycle, vid, message", [
    ([0, 1, 3, 4], [0.6, -0.6, 0.6, -0.6], "consecutive"),
    ([0, 2, 3, 4], [0.6, -0.6, 0.6, -0.6], "consecutive"),
    ([0, 1, 1, 2], [0.6, -0.6, 0.6, -0.6], "distinct"),
    ([0, 1, 2.5, 3], [0.6, -0.6, 0.6, -0.6], "whole"),
    ([0, 1, 2, 3], [0.6, 0.6, -0.6, -0.6], "alternate"),
    ([0, 1, 2, 3], [0.6, -0.6, 0, -0.6], "alternate"),
])
def test_cm_bad_cycles(tmp_path, cycle, vid, message):
    _, voc = alternating(0.335, 1.9e-3, 0.2e-3, 4)
    write_cm(tmp_path, vid, voc, cycle=cycle)
    with pytest.raises(post.MeasurementError, match=message):
        post.cm(tmp_path)


@pytest.mark.parametrize("voc", [
    [8e-3, 3e-3, 4e-3, 4e-3],
    [8e-3, 3e-3, 4e-3, -0.2e-3],
    [2e-3, 1e-3, 2.04e-3, 0.999e-3],
])
def test_cm_decay_out_of_range(tmp_path, voc):
    write_cm(tmp_path, [0.6, -0.6, 0.6, -0.6], voc)
    with pytest.raises(post.MeasurementError, match="decay"):
        post.cm(tmp_path)


@pytest.mark.parametrize("step", [0.0, 25e-6, -25e-6])
def test_cm_settled_start(tmp_path, step):
    # a step too small to give the decay: the last sample of each sign is the figure
    voc = [-1.5e-3, 0.4e-3, -1.5e-3 + step, 0.4e-3 - step]
    write_cm(tmp_path, [-0.6, 0.6, -0.6, 0.6], voc)
    figures = post.cm(tmp_path)
    assert figures["vocm_neg_mv"] == pytest.approx(voc[2] * 1e3, abs=1e-9)
    assert figures["vocm_pos_mv"] == pytest.approx(voc[3] * 1e3, abs=1e-9)
    assert figures["vocm_mv"] == pytest.approx(voc[2] * 1e3, abs=1e-9)


def test_cm_small_step_extrapolated(tmp_path):
    vid, voc = alternating(0.335, 1.9e-3, 0.2e-3, 4, start=1.9e-3 + 0.04e-3 / (1 - 0.335**2))
    assert 30e-6 < abs(voc[2] - voc[0]) < 50e-6
    write_cm(tmp_path, vid, voc)
    figures = post.cm(tmp_path)
    assert figures["vocm_pos_mv"] == pytest.approx(1.9, abs=1e-6)
    assert figures["vocm_neg_mv"] == pytest.approx(0.2, abs=1e-6)


CM_CASES = ROOT / "tests" / "cases" / "stage_cm"


@pytest.mark.parametrize("corner, positive, negative", [
    ("tt", 1.8749, 0.2470),
    ("ff_hot", 1.7325, -0.0744),
])
def test_cm_against_long_run(corner, positive, negative):
    # four-cycle runs against the last samples of 14-cycle runs of the same corner
    figures = post.cm(CM_CASES / corner)
    assert figures["vocm_pos_mv"] == pytest.approx(positive, abs=0.01)
    assert figures["vocm_neg_mv"] == pytest.approx(negative, abs=0.01)
    assert figures["vocm_mv"] == pytest.approx(positive, abs=0.01)


def test_cm_failed_measure():
    with pytest.raises(post.MeasurementError, match="fields"):
        post.cm(CM_CASES / "failed_measure")


# bad input through the command line

def good_set(kind, folder):
    if kind == "settle":
        columns, _ = settle_signal([(1.2, 10e-9), (-1.2, 10e-9)])
        write_table(folder / "settle.dat", columns)
    elif kind == "startup":
        fast, _ = startup_ramp(100e-9, 0.3e-6, 0.2e-6)
        slow, _ = startup_ramp(10e-6, 8e-6, 0.2e-6, step=5e-9, stop=20e-6)
        write_startup(folder, fast, slow)
    elif kind == "inl":
        write_table(folder / "inl.dat", {"vid": LEVELS, "vod": 2 * LEVELS})
    elif kind == "stage":
        write_table(folder / "stage.dat", {"vid": LEVELS, "vod": 2 * LEVELS, "gain": np.full(len(LEVELS), 2.0)})
    else:
        vid, voc = alternating(0.335, 1.9e-3, 0.2e-3, 4)
        write_cm(folder, vid, voc)


FILES = {
    "settle": ["settle.dat"],
    "startup": ["startup_fast.dat", "startup_slow.dat", "startup_live.txt"],
    "inl": ["inl.dat"],
    "stage": ["stage.dat"],
    "cm": ["stage_cm.dat"],
}
COLUMNS = {
    "settle.dat": ["time", "vod", "phi2"],
    "startup_fast.dat": ["time", "vdd", "iref"],
    "startup_slow.dat": ["vdd", "iref"],
    "inl.dat": ["vid", "vod"],
    "stage.dat": ["vid", "vod", "gain"],
    "stage_cm.dat": ["cycle", "vid", "voc"],
}
MINIMUM = {"settle.dat": 2, "startup_fast.dat": 2, "startup_slow.dat": 2,
           "inl.dat": 5, "stage.dat": 2, "stage_cm.dat": 4}
ALL_FILES = [(kind, name) for kind, names in FILES.items() for name in names]
DAT_FILES = [(kind, name) for kind, name in ALL_FILES if name.endswith(".dat")]


def run_failing(kind, folder, capsys):
    status = post.main([kind, "--dir", str(folder)])
    captured = capsys.readouterr()
    assert status != 0
    assert captured.out == ""
    assert len(captured.err.strip().splitlines()) == 1
    return captured.err


@pytest.mark.parametrize("kind", sorted(FILES))
def test_cli_good_set(tmp_path, capsys, kind):
    good_set(kind, tmp_path)
    assert post.main([kind, "--dir", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines
    for line in lines:
        name, value = line.split(" = ")
        assert name.isidentifier() and math.isfinite(float(value))


@pytest.mark.parametrize("kind, name", ALL_FILES)
def test_cli_missing_file(tmp_path, capsys, kind, name):
    good_set(kind, tmp_path)
    (tmp_path / name).unlink()
    assert name in run_failing(kind, tmp_path, capsys)


@pytest.mark.parametrize("kind, name, column",
                         [(kind, name, column) for kind, name in DAT_FILES for column in COLUMNS[name]])
def test_cli_missing_column(tmp_path, capsys, kind, name, column):
    good_set(kind, tmp_path)
    path = tmp_path / name
    lines = path.read_text().splitlines()
    lines[0] = " ".join("other" if field == column else field for field in lines[0].split())
    path.write_text("\n".join(lines) + "\n")
    assert column in run_failing(kind, tmp_path, capsys)


@pytest.mark.parametrize("garble", ["1.2.3e-3", "abc", "nan", "inf", "-"])
@pytest.mark.parametrize("kind, name", DAT_FILES)
def test_cli_garbled_number(tmp_path, capsys, kind, name, garble):
    good_set(kind, tmp_path)
    path = tmp_path / name
    lines = path.read_text().splitlines()
    row = len(lines) // 2
    fields = lines[row].split()
    fields[-1] = garble
    lines[row] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    run_failing(kind, tmp_path, capsys)


@pytest.mark.parametrize("kind, name", DAT_FILES)
def test_cli_short_line(tmp_path, capsys, kind, name):
    good_set(kind, tmp_path)
    path = tmp_path / name
    lines = path.read_text().splitlines()
    lines[-1] = lines[-1].split()[0]
    path.write_text("\n".join(lines) + "\n")
    run_failing(kind, tmp_path, capsys)


@pytest.mark.parametrize("kind, name", DAT_FILES)
def test_cli_too_few_points(tmp_path, capsys, kind, name):
    good_set(kind, tmp_path)
    path = tmp_path / name
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:MINIMUM[name]]) + "\n")
    assert "rows" in run_failing(kind, tmp_path, capsys)


@pytest.mark.parametrize("kind, name, text", [
    ("startup", "startup_live.txt", "iref_live = 1e-4\n"),
    ("startup", "startup_live.txt", "iref_live = 1e-4\nvdd_final = 3.3V\n"),
    ("startup", "startup_live.txt", "iref_live = 1e-4\nvdd_final 3.3\n"),
    ("startup", "startup_live.txt", "iref_live = 0\nvdd_final = 3.3\n"),
])
def test_cli_bad_values_file(tmp_path, capsys, kind, name, text):
    good_set(kind, tmp_path)
    (tmp_path / name).write_text(text)
    run_failing(kind, tmp_path, capsys)


def test_cli_no_folder(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["inl"]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_DIR" in captured.err and len(captured.err.strip().splitlines()) == 1


def test_cli_bad_kind(tmp_path, capsys):
    run_failing("noise", tmp_path, capsys)


# the script as the sign-off tool calls it

def run_script(arguments, folder=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "scripts/post.py", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, check=False)


def test_script_reads_signoff_dir(tmp_path):
    good_set("stage", tmp_path)
    result = run_script(["stage"], tmp_path)
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["function_pct = 0", "gain_error_pct = 0"]


def test_script_dir_option_wins(tmp_path):
    (tmp_path / "run").mkdir()
    (tmp_path / "empty").mkdir()
    good_set("cm", tmp_path / "run")
    result = run_script(["cm", "--dir", str(tmp_path / "run")], tmp_path / "empty")
    assert result.returncode == 0
    assert result.stdout.startswith("vocm_last_mv = ")


def test_script_without_folder_fails():
    result = run_script(["stage"])
    assert result.returncode != 0 and result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


def test_script_missing_data_fails(tmp_path):
    result = run_script(["settle"], tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "settle.dat" in result.stderr and len(result.stderr.strip().splitlines()) == 1
