#!/usr/bin/env python3
import argparse
import sys

import numpy as np

import plot_common
import post
from post import MeasurementError

LIMIT_PCT = 0.05


def endpoint_inl(folder):
    table = post.read_table(folder, "inl.dat", ["vid", "vod"], 5)
    order = np.argsort(table["vid"], kind="stable")
    vid, vod = table["vid"][order], table["vod"][order]
    if np.any(np.diff(vid) == 0):
        raise MeasurementError("inl.dat: vid values are not distinct")

    slope = (vod[-1] - vod[0]) / (vid[-1] - vid[0])
    line = vod[0] + slope * (vid - vid[0])
    return vid, (vod - line) / post.FULL_SCALE * 100


def draw(runs, curves, output):
    figure, axes = plot_common.new_figure()
    for run, (vid, inl_pct) in zip(runs, curves):
        worst = np.max(np.abs(inl_pct))
        axes.plot(2 * vid, inl_pct, "o-", ms=3, lw=0.9, label=f"{run.label}, worst {worst:.4f} % FS")

    for sign in (1, -1):
        axes.axhline(sign * LIMIT_PCT, color="C3", lw=0.8, ls="--",
                     label="limit, 0.05 % FS" if sign > 0 else None)
    axes.set_ylim(-1.4 * LIMIT_PCT, 1.4 * LIMIT_PCT)
    axes.set_xlabel("ideal differential output, 2 VID (V)", fontsize=8)
    axes.set_ylabel("endpoint INL (% of 2.4 V)", fontsize=8)
    axes.legend(fontsize=7, loc="lower right")

    title = (f"INL over the 17-level staircase, {plot_common.netlist_label(runs)}, "
             f"{plot_common.corner_names(runs)}")
    plot_common.save(figure, axes, title, output)


def main(argv):
    parser = argparse.ArgumentParser(description="Plot the endpoint INL of inl runs.")
    parser.add_argument("output")
    parser.add_argument("runs", nargs="+", help="run folders of the inl bench (each holds inl.dat)")
    arguments = parser.parse_args(argv)

    runs = [plot_common.read_run(folder) for folder in arguments.runs]
    draw(runs, [endpoint_inl(folder) for folder in arguments.runs], arguments.output)


if __name__ == "__main__":
    sys.exit(plot_common.run_main("plot_inl.py", main, sys.argv[1:]))
