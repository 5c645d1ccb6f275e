#!/usr/bin/env python3
import argparse
import sys

import numpy as np

import plot_common
import post
from post import MeasurementError

SAR_INSTANT = 200e-9
SPAN = 400e-9


def held_windows(time, phi2):
    peak = phi2.max()
    if peak <= 0:
        raise MeasurementError("settle.dat: phi2 never goes above 0 V")
    threshold = peak / 2

    high = (phi2 > threshold).astype(int)
    edges = np.diff(high)
    rises = np.flatnonzero(edges == 1) + 1
    falls = np.flatnonzero(edges == -1) + 1

    windows = []
    for rise in rises:
        start = post.interpolate_time(time[rise - 1], time[rise], phi2[rise - 1], phi2[rise], threshold)
        later = falls[falls > rise]
        if later.size == 0:
            continue
        fall = later[0]
        end = post.interpolate_time(time[fall - 1], time[fall], phi2[fall - 1], phi2[fall], threshold)
        if end - start >= post.HELD_MIN:
            windows.append((start, end))
    return windows


def settling_error(time, vod, start, end):
    # final value as post.py takes it, the mean of the last 100 ns of the held phase 2
    final = post.window_mean("settle.dat", time, vod, end - post.AVERAGE, end)
    if final == 0:
        raise MeasurementError(f"settle.dat: final value of the window at {start * 1e6:.4f} us is zero")

    inside = (time >= start) & (time <= end - post.AVERAGE)
    error_pct = (vod[inside] - final) / abs(final) * 100
    elapsed, settled = post.settling(time, vod, start, end - post.AVERAGE, final,
                                     post.SETTLE_TOLERANCE * abs(final))
    if not settled:
        raise MeasurementError(f"settle.dat: the window at {start * 1e6:.4f} us never settles")
    return final, time[inside] - start, error_pct, elapsed


def steps(folder):
    table = post.read_table(folder, "settle.dat", ["time", "vod", "phi2"], 2)
    time, vod, phi2 = table["time"], table["vod"], table["phi2"]
    post.check_time("settle.dat", time)

    results = [settling_error(time, vod, start, end) for start, end in held_windows(time, phi2)]
    if not any(final > 0 for final, *_ in results):
        raise MeasurementError("settle.dat: no held window with a positive final value")
    if not any(final < 0 for final, *_ in results):
        raise MeasurementError("settle.dat: no held window with a negative final value")
    return results


def draw(run, results, output):
    figure, axes = plot_common.new_figure()
    tolerance_pct = post.SETTLE_TOLERANCE * 100

    for final, elapsed, error_pct, settle_time in results:
        name = "-FS to +FS" if final > 0 else "+FS to -FS"
        shown = elapsed <= SPAN
        at_sar = abs(np.interp(SAR_INSTANT, elapsed, error_pct))
        at_sar_text = "under 0.001%" if at_sar < 1e-3 else f"{at_sar:.2g}%"
        axes.semilogy(elapsed[shown] * 1e9, np.maximum(np.abs(error_pct[shown]), 1e-5), lw=0.9,
                      ls="-" if final > 0 else "--",
                      label=f"{name}, final {final:+.4f} V, settled at {settle_time * 1e9:.1f} ns, "
                            f"{at_sar_text} at 200 ns")

    axes.axhline(tolerance_pct, color="C3", lw=0.8, ls="--", label="0.05% of the final value")
    axes.axvline(SAR_INSTANT * 1e9, color="0.3", lw=0.8, ls=":", label="SAR instant, 200 ns")
    axes.set_xlim(0, SPAN * 1e9)
    axes.set_ylim(1e-4, 300)
    axes.set_xlabel("time after PHI2 rises (ns)", fontsize=8)
    axes.set_ylabel("|VOD - final| / |final| (%)", fontsize=8)
    axes.legend(fontsize=7, loc="upper right")

    title = (f"Settling of the 2.4 V differential step, {plot_common.netlist_label([run])}, "
             f"{run.label}")
    plot_common.save(figure, axes, title, output)


def main(argv):
    parser = argparse.ArgumentParser(description="Plot the settling error of a settle run.")
    parser.add_argument("run", help="run folder of the settle bench (holds settle.dat)")
    parser.add_argument("output")
    arguments = parser.parse_args(argv)

    run = plot_common.read_run(arguments.run)
    draw(run, steps(arguments.run), arguments.output)


if __name__ == "__main__":
    sys.exit(plot_common.run_main("plot_settle.py", main, sys.argv[1:]))
