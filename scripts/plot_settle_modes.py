#!/usr/bin/env python3
import argparse
import re
import sys

import numpy as np

import plot_common
import plot_settle
import post
from post import MeasurementError

GAINS = (1, 2, 4)
LOADS = {"settle": "2 pF load", "settle_sar": "SAR client"}
BENCH_LINE = re.compile(r"^\* The cells of bench (\w+)\s*$")
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{}]+)")

# signoff appends the deck parameters of a row or of --at to the corner in the folder name
MODE_SUFFIX = re.compile(r"_(gain|cds)_.*$")


class ModeRun:
    def __init__(self, run, bench, gain, cds, results):
        self.run = run
        self.bench = bench
        self.gain = gain
        self.cds = cds
        self.results = results

    @property
    def label(self):
        mode = f"gain {self.gain}, {LOADS[self.bench]}"
        return mode + ", CDS" if self.cds else mode


def bench_name(folder):
    first = post.read_text(folder, "cells.spice").splitlines()[:1]
    match = BENCH_LINE.match(first[0]) if first else None
    if not match:
        raise MeasurementError("cells.spice: first line does not name the bench")
    if match.group(1) not in LOADS:
        raise MeasurementError(f"cells.spice: bench {match.group(1)} is neither settle nor settle_sar")
    return match.group(1)


def deck_parameters(folder):
    # ngspice keeps the last definition, and signoff writes the row's values after the rig's defaults
    values = {}
    for line in post.read_text(folder, "run.sp").splitlines():
        fields = line.split(None, 1)
        if len(fields) < 2 or fields[0].lower() != ".param":
            continue
        for name, value in ASSIGNMENT.findall(fields[1]):
            try:
                values[name.lower()] = float(value)
            except ValueError:
                continue
    return values


def mode(folder):
    values = deck_parameters(folder)
    for name in ("gain", "cds"):
        if name not in values:
            raise MeasurementError(f"run.sp: no numeric .param {name}")
    gain, cds = values["gain"], values["cds"]
    if gain not in GAINS:
        raise MeasurementError(f"run.sp: gain {gain:g} is not one of 1, 2 and 4")
    if cds not in (0, 1):
        raise MeasurementError(f"run.sp: cds {cds:g} is neither 0 nor 1")
    return int(gain), int(cds)


def read_mode_run(folder):
    run = plot_common.read_run(folder)
    run.corner = MODE_SUFFIX.sub("", run.corner)
    gain, cds = mode(folder)
    return ModeRun(run, bench_name(folder), gain, cds, plot_settle.steps(folder))


def settle_times(mode_run):
    times = {}
    for final, _, _, settle_time in mode_run.results:
        key = "up" if final > 0 else "down"
        times[key] = max(times.get(key, 0.0), settle_time)
    return times


def draw(mode_runs, output):
    corners = {mode_run.run.corner for mode_run in mode_runs}
    if len(corners) != 1:
        raise MeasurementError(f"the runs are at more than one corner ({', '.join(sorted(corners))})")
    runs = [mode_run.run for mode_run in mode_runs]
    netlist = plot_common.netlist_label(runs)

    figure, axes = plot_common.new_figure()
    for index, mode_run in enumerate(mode_runs):
        times = settle_times(mode_run)
        label = (f"{mode_run.label}: {times['up'] * 1e9:.1f} ns up, "
                 f"{times['down'] * 1e9:.1f} ns down")
        for number, (final, elapsed, error_pct, _) in enumerate(mode_run.results):
            shown = elapsed <= plot_settle.SPAN
            axes.semilogy(elapsed[shown] * 1e9, np.maximum(np.abs(error_pct[shown]), 1e-5), lw=0.9,
                          color=f"C{index}", ls="-" if final > 0 else "--",
                          label=label if number == 0 else None)

    axes.axhline(post.SETTLE_TOLERANCE * 100, color="C3", lw=0.8, ls=":", label="0.05% of the final value")
    axes.axvline(plot_settle.SAR_INSTANT * 1e9, color="0.3", lw=0.8, ls=":", label="SAR instant, 200 ns")
    axes.set_xlim(0, plot_settle.SPAN * 1e9)
    axes.set_ylim(1e-4, 300)
    axes.set_xlabel("time after PHI2 rises (ns), -FS to +FS solid, +FS to -FS dashed", fontsize=8)
    axes.set_ylabel("|VOD - final| / |final| (%)", fontsize=8)
    axes.legend(fontsize=7, loc="upper right")

    title = f"Settling of the 2.4 V differential step, {netlist}, {runs[0].label}"
    plot_common.save(figure, axes, title, output)


def main(argv):
    parser = argparse.ArgumentParser(description="Plot the settling error of settle and settle_sar runs in their modes.")
    parser.add_argument("output")
    parser.add_argument("runs", nargs="+", help="run folders of the settle or settle_sar bench (hold settle.dat)")
    arguments = parser.parse_args(argv)

    draw([read_mode_run(folder) for folder in arguments.runs], arguments.output)


if __name__ == "__main__":
    sys.exit(plot_common.run_main("plot_settle_modes.py", main, sys.argv[1:]))
