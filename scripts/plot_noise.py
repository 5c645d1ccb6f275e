#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

import plot_common
from post import MeasurementError

KEYS = ("vn_phase1_uv", "vn_phase2_uv", "vn_uvrms")
LIMIT_UV = 300
SUM_TOLERANCE = 1e-3
PRINTED = re.compile(r"^\s*(vn_phase1_uv|vn_phase2_uv|vn_uvrms)\s*=\s*(\S+)\s*$")


def noise_parts(folder):
    log = Path(folder) / "run.log"
    try:
        text = log.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{log}: cannot read ({error})") from None

    values = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if not match:
            continue
        key = match.group(1)
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasurementError(f"{log}: '{key}' is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise MeasurementError(f"{log}: '{key}' is {value}, not a positive noise")
        if key in values:
            raise MeasurementError(f"{log}: '{key}' is printed twice")
        values[key] = value

    missing = [key for key in KEYS if key not in values]
    if missing:
        raise MeasurementError(f"{log}: no {', '.join(missing)}")

    # the total is the root sum square of the parts, or the log is not one run of bench/noise.sp
    total = math.hypot(values["vn_phase1_uv"], values["vn_phase2_uv"])
    if abs(total - values["vn_uvrms"]) > SUM_TOLERANCE * total:
        raise MeasurementError(
            f"{log}: vn_uvrms {values['vn_uvrms']:.4g} is not the root sum square of its parts ({total:.4g})")
    return values


def draw(runs, parts, output):
    figure, axes = plot_common.new_figure()
    positions = np.arange(len(runs))
    width = 0.26
    names = {"vn_phase1_uv": "phase 1, sampled charge", "vn_phase2_uv": "phase 2, OTA and switches",
             "vn_uvrms": "total"}
    for offset, key in zip((-width, 0, width), KEYS):
        heights = [values[key] for values in parts]
        bars = axes.bar(positions + offset, heights, width, label=names[key])
        axes.bar_label(bars, fmt="%.0f", fontsize=6.5, padding=1)

    axes.axhline(LIMIT_UV, color="C3", lw=0.8, ls="--", label="limit, 300 uVrms")
    axes.set_xticks(positions, [f"{run.corner}\n{run.vdd:g} V, {run.temp:g} C" for run in runs])
    axes.set_ylim(0, LIMIT_UV * 1.4)
    axes.set_ylabel("differential output noise (uVrms)", fontsize=8)
    axes.legend(fontsize=7, loc="upper left", ncol=2)
    axes.grid(axis="x", visible=False)

    title = f"Output noise, estimate from .noise, {plot_common.netlist_label(runs)}"
    plot_common.save(figure, axes, title, output)


def main(argv):
    parser = argparse.ArgumentParser(description="Plot the noise parts that bench/noise.sp prints.")
    parser.add_argument("output")
    parser.add_argument("runs", nargs="+", help="run folders of the noise bench (each holds run.log)")
    arguments = parser.parse_args(argv)

    runs = [plot_common.read_run(folder) for folder in arguments.runs]
    draw(runs, [noise_parts(folder) for folder in arguments.runs], arguments.output)


if __name__ == "__main__":
    sys.exit(plot_common.run_main("plot_noise.py", main, sys.argv[1:]))
