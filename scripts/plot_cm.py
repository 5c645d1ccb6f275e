#!/usr/bin/env python3
import argparse
import sys

import numpy as np

import plot_common
import post
from post import MeasurementError

SAR_DELAY = 200e-9
LIMIT_MV = 15


def phase2_rises(time, phi2):
    peak = phi2.max()
    if peak <= 0:
        raise MeasurementError("cm_wave.dat: phi2 never goes above 0 V")
    threshold = peak / 2
    high = phi2 > threshold
    rises = np.flatnonzero(~high[:-1] & high[1:]) + 1
    return np.array([post.interpolate_time(time[index - 1], time[index], phi2[index - 1], phi2[index],
                                           threshold) for index in rises])


def common_mode(folder):
    name = "cm_wave.dat"
    table = post.read_table(folder, name, ["time", "voc", "phi1", "phi2"], 2)
    time = table["time"]
    post.check_time(name, time)

    instants = phase2_rises(time, table["phi2"]) + SAR_DELAY
    instants = instants[instants <= time[-1]]
    if instants.size == 0:
        raise MeasurementError(f"{name}: no SAR instant inside the run")
    return {
        "time": time,
        "voc_mv": table["voc"] * 1e3,
        "phi1": table["phi1"],
        "phi2": table["phi2"],
        "instants": instants,
        "sampled_mv": np.interp(instants, time, table["voc"]) * 1e3,
    }


def draw(runs, waves, output):
    figure, axes = plot_common.new_figure()

    # phase 2 shaded from the first run's clock
    first = waves[0]
    high = first["phi2"] > first["phi2"].max() / 2
    axes.fill_between(first["time"] * 1e6, 0, 1, where=high, color="0.92", lw=0,
                      transform=axes.get_xaxis_transform(), label="PHI2 high")

    for run, wave in zip(runs, waves):
        line, = axes.plot(wave["time"] * 1e6, wave["voc_mv"], lw=0.9, label=run.label)
        axes.plot(wave["instants"] * 1e6, wave["sampled_mv"], "o", ms=4, mfc="none",
                  color=line.get_color())

    axes.plot([], [], "o", ms=4, mfc="none", color="0.3", label="SAR instants")
    for sign in (1, -1):
        axes.axhline(sign * LIMIT_MV, color="C3", lw=0.8, ls="--",
                     label="limit at the SAR instants" if sign > 0 else None)
    bottom, top = axes.get_ylim()
    axes.set_ylim(min(bottom, -1.2 * LIMIT_MV), max(top, 1.2 * LIMIT_MV))
    axes.set_xlabel("time (us)", fontsize=8)
    axes.set_ylabel("(VOUTP + VOUTN) / 2 - VCMO (mV)", fontsize=8)
    axes.legend(fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.16), ncol=4, frameon=False)

    title = (f"Output common mode through the phases, {plot_common.netlist_label(runs)}, "
             f"{plot_common.corner_names(runs)}")
    plot_common.save(figure, axes, title, output)


def main(argv):
    parser = argparse.ArgumentParser(description="Plot the output common mode of cm_wave runs.")
    parser.add_argument("output")
    parser.add_argument("runs", nargs="+", help="run folders of the cm_wave bench")
    arguments = parser.parse_args(argv)

    runs = [plot_common.read_run(folder) for folder in arguments.runs]
    draw(runs, [common_mode(folder) for folder in arguments.runs], arguments.output)


if __name__ == "__main__":
    sys.exit(plot_common.run_main("plot_cm.py", main, sys.argv[1:]))
