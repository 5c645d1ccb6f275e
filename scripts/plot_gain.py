#!/usr/bin/env python3
import argparse
import sys

import numpy as np

import plot_common
import post
from post import MeasurementError

LIMIT_DB = 66
LEVEL_TOLERANCE = 5e-3


def gain_sweep(folder):
    name = "gain_sweep.dat"
    table = post.read_table(folder, name, ["target", "vod", "gain_re", "gain_im"], 3)
    order = np.argsort(table["target"], kind="stable")
    target, vod = table["target"][order], table["vod"][order]
    magnitude = np.hypot(table["gain_re"][order], table["gain_im"][order])

    # a failed operating point falls back to a transient one and leaves the output elsewhere
    missed = np.flatnonzero(np.abs(vod - target) > LEVEL_TOLERANCE)
    if missed.size:
        first = missed[0]
        raise MeasurementError(
            f"{name}: output at {vod[first]:.4f} V where the sweep asked for {target[first]:.4f} V")
    if np.any(magnitude <= 0):
        raise MeasurementError(f"{name}: gain of zero")
    return vod, 20 * np.log10(magnitude)


def lowest(vod, gain_db):
    index = int(np.argmin(gain_db))
    return vod[index], gain_db[index]


def draw(runs, curves, output):
    figure, axes = plot_common.new_figure()
    for run, (vod, gain_db) in zip(runs, curves):
        level, worst = lowest(vod, gain_db)
        axes.plot(vod, gain_db, "o-", ms=3, lw=0.9,
                  label=f"{run.label}, lowest {worst:.1f} dB at {level:+.1f} V")

    axes.axhline(LIMIT_DB, color="C3", lw=0.8, ls="--", label="limit, 66 dB")
    axes.set_xlabel("differential output level, VOUTP - VOUTN (V)", fontsize=8)
    axes.set_ylabel("open-loop differential gain (dB)", fontsize=8)
    bottom, top = axes.get_ylim()
    axes.set_ylim(min(bottom, LIMIT_DB - 2), top)
    axes.legend(fontsize=7, loc="lower center")

    title = (f"Open-loop gain against output level, {plot_common.netlist_label(runs)}, "
             f"{plot_common.corner_names(runs)}")
    plot_common.save(figure, axes, title, output)


def main(argv):
    parser = argparse.ArgumentParser(description="Plot the open-loop gain of gain_sweep runs.")
    parser.add_argument("output")
    parser.add_argument("runs", nargs="+", help="run folders of the gain_sweep bench")
    arguments = parser.parse_args(argv)

    runs = [plot_common.read_run(folder) for folder in arguments.runs]
    draw(runs, [gain_sweep(folder) for folder in arguments.runs], arguments.output)


if __name__ == "__main__":
    sys.exit(plot_common.run_main("plot_gain.py", main, sys.argv[1:]))
